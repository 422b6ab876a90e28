import math

from uccelldecks.layout.canvas import Canvas, LayoutError
from uccelldecks.layout.router import Router
from uccelldecks.tech import AREAS, ISLAND_EDGE, ISLAND_WINDOW, RULES, VDDL_RAIL

SPREAD = 100
WIDE_SPREAD = 180
ISLAND_INSET = 80
ABOVE = 1930
ISLAND_PMOS_TOP = 1200
STACK_OFFSET = 300
DROP_OFFSET = 400
MN3_SHIFT = 170
MN3_BEND = 370
STACK_CONTACTS = {"MN2": -90, "MN5": 90}
STACK_SPREAD = 160


def end_region():
    return RULES["Cnt_c"] + RULES["Cnt_a"] + RULES["Cnt_f"] + SPREAD


def lcfff_x1(circuit):
    canvas = Canvas(circuit, sites=32)
    spread = {"*": SPREAD}

    # the island sits just inside the left window edge, with the input inverter's NMOS beside it
    canvas.strip("n", 200, 480, ["VSS", "MN10", "db"], spread)
    x0 = ISLAND_EDGE + ISLAND_INSET
    low, high = ISLAND_WINDOW
    tap_width = RULES["Cnt_a"] + 2 * RULES["Cnt_c"]
    tap = x0 + RULES["NW_e"] + tap_width // 2
    island_pmos = canvas.strip("pl", tap + tap_width // 2 + RULES["Act_b"], ISLAND_PMOS_TOP, ["VDDL", "MP10", "db"], spread)
    x1 = island_pmos.right + RULES["NW_c"]
    canvas.frame(island=(x0, x1))
    tap_y = (low + high) // 2
    canvas.island_tap(tap, tap_y)

    # VDDL from the island tie and the PMOS source to the Metal3 rail, left of the island
    source, (bottom, top) = island_pmos.column("VDDL")
    rail = (VDDL_RAIL[0] + VDDL_RAIL[1]) // 2
    stack = x0 - STACK_OFFSET
    canvas.m1("VDDL", [(source, tap_y), (stack, tap_y), (stack, rail)])
    canvas.via1("VDDL", stack, rail, along="square")
    canvas.via2("VDDL", stack, rail)

    # the Metal2 between the two vias connects nothing else and is stretched to meet Mn_d
    pad = RULES["V1_a"] + 2 * RULES["V1_c1"]
    canvas.add("m2", (stack - pad // 2, rail - 260, stack + pad // 2, rail + 260), "VDDL")

    # NMOS above the island, with MN1 on the gate line of the island PMOS
    devices = ["x", "MN2", "n1", "MN1", "n2", "MN3", "VSS", "MN4", "n3", "MN5", "s"]
    trial = canvas.strip("n", 0, ABOVE, devices, {**spread, "MN3": STACK_SPREAD}, draw=False)
    start = island_pmos.gates["MP10"][0] - trial.gates["MN1"][0]
    # two contacts a column keep the stack's Metal1 below the gate contacts above it
    above = canvas.strip("n", start, ABOVE, devices, {**spread, "MN3": STACK_SPREAD}, contacts=2)
    if start < stack + 600 or above.right > x1 + RULES["NW_b1"] - RULES["NW_d"]:
        raise LayoutError(f"NMOS above the island span {start} to {above.right}, outside the island section")

    # the stack's VSS leaves on Metal2 past the island and drops to the rail
    ground, (bottom, top) = above.column("VSS")
    level = (bottom + top) // 2
    drop = above.right + DROP_OFFSET
    canvas.via1("VSS", ground, level, along="y")
    canvas.m2("VSS", [(ground, level), (drop, level)])
    canvas.via1("VSS", drop, level, along="square")
    canvas.m1("VSS", [(drop, level), (drop, 0)])

    # VDDH section, the storage inverters under their PMOS
    begin = x1 + RULES["NW_b1"] + RULES["NW_c"]
    # a wide spread keeps each column's way down clear of its neighbours' gate contacts
    wide = {"*": WIDE_SPREAD}
    precharge = canvas.strip("p", begin, 3300, ["VDD", "MP1", "x", "MP2", "VDD", "MP4", "x"], wide)
    chain = canvas.strip("p", precharge.right + RULES["Act_b"], 3300, ["VDD", "MP3", "s", "MP6", "VDD", "MP5", "qb"], spread)
    canvas.strip("n", chain.gates["MP6"][0] - end_region(), 480, ["s", "MN7", "VSS", "MN6", "qb"], spread)
    output = canvas.strip("p", chain.right + RULES["Act_b"], 3300, ["VDD", "MP7", "Q"], spread)
    canvas.strip("n", chain.right + RULES["Act_b"], 480, ["VSS", "MN8", "Q"], spread)
    if output.right + 200 > canvas.width:
        raise LayoutError(f"cell needs {output.right + 200} nm, more than {canvas.width}")
    canvas.tie(*[strip for strip in canvas.strips if strip is not above])

    # gates
    for upper, lower in (("MP5", "MN6"), ("MP6", "MN7"), ("MP7", "MN8"), ("MN1", "MP10")):
        canvas.join_gates(upper, lower)
    contacts = {}
    for device in ("MN10", "MN6", "MN7", "MN8", "MP1", "MP2", "MP4", "MP3"):
        contacts[device] = canvas.gate_contact(device)

    # gate contacts next to an Activ edge keep Cnt_e to it
    clear = RULES["Cnt_a"] // 2 + RULES["Cnt_e"]

    # stack contacts above the NMOS step away from the neighbouring gate's poly end
    for device, dx in STACK_CONTACTS.items():
        contacts[device] = canvas.gate_contact(device, y=above.bottom_top(above.gates[device][2])[1] + clear, dx=dx)

    # MN1 and MN4 take their contacts low enough to clear the poly ends of their neighbours
    channel = ISLAND_PMOS_TOP + clear
    canvas.gate_contact("MN1", y=channel)
    contacts["MN4"] = canvas.gate_contact("MN4", y=channel, dx=60)

    # MN3's contact goes below as well, its poly turning aside above MN1's contact
    canvas.gate_contact("MN3", y=channel, dx=MN3_SHIFT, bend=channel + MN3_BEND)

    # db runs from the island drain under the channel to MN4's contact
    drain, (bottom, top) = island_pmos.column("db")
    middle = (bottom + top) // 2
    canvas.m1("db", [(drain, middle), (contacts["MN4"][0], middle), contacts["MN4"]])

    # P joins its two gates over MN3's contact on Metal2
    for device in ("MN2", "MN5"):
        canvas.via1("P", *contacts[device], along="square")
    canvas.m2("P", [contacts["MN2"], contacts["MN5"]])

    # pins
    metal = math.isqrt(AREAS["M1_d"])
    for device, net in (("MN10", "D"), ("MN2", "P")):
        x, y = contacts[device]
        canvas.pin(net, (x - metal // 2, y - metal // 2, x + metal // 2, y + metal // 2))
    x, (bottom, top) = canvas.strips[-1].column("Q")
    contact = RULES["Cnt_a"]
    canvas.pin("Q", (x - contact // 2, bottom + RULES["Cnt_c"], x + contact // 2, top - RULES["Cnt_c"]))

    Router(canvas).route_all(["s", "qb", "D", "x", "db", "Q"])
    return canvas
