import math

from uccelldecks.layout.canvas import Canvas
from uccelldecks.layout.router import Router
from uccelldecks.tech import AREAS, RULES

SPREAD = 200
GAP = 600
TOP = 3300
BOTTOM = 480


def edges(strip):
    bottoms, tops = zip(*(strip.bottom_top(height) for span, height in strip.shapes))
    return min(bottoms), max(tops)


def pgen2_x1(circuit):
    canvas = Canvas(circuit, sites=28)
    canvas.frame()
    spread = {"*": SPREAD}

    # inverter pairs, the fast inverter first and the slow one second
    x = 200
    pairs = []
    for upper_items, lower_items in ((["clkb", "MP1", "VDD", "MP2", "slow"], ["clkb", "MN1", "VSS", "MN2", "slow"]),
                                     (["clkd", "MP9", "VDD", "MP3", "clkdb"], ["clkd", "MN9", "VSS", "MN3", "clkdb"])):
        upper = canvas.strip("p", x, TOP, upper_items, spread)
        lower = canvas.strip("n", x, BOTTOM, lower_items, spread)
        pairs.append((upper, lower))
        x = max(upper.right, lower.right) + GAP

    # the XNOR's pull-up and pull-down take their gates in one order, so that each pair shares a gate line
    pull_up = canvas.strip("p", x, TOP, ["n3", "MP5", "VDD", "MP4", "n3", "MP6", "y", "MP7", "n3"], spread)
    pull_down = canvas.strip("n", x, BOTTOM, ["VSS", "MN5", "n1", "MN4", "y", "MN6", "n2", "MN7", "VSS"],
                             spread, contact_all=True)
    x = max(pull_up.right, pull_down.right) + GAP

    # output driver, MP8 in two fingers
    canvas.strip("p", x, TOP, ["VDD", "MP8.1", "P", "MP8.2", "VDD"], spread)
    output_lower = canvas.strip("n", x, BOTTOM, ["VSS", "MN8", "P"], spread)
    canvas.tie(*canvas.strips)

    # gate contacts in the channel keep Cnt_e to the Activ edges
    strips = canvas.strips
    clear = RULES["Cnt_a"] // 2 + RULES["Cnt_e"]
    low = max(edges(strip)[1] for strip in strips if strip.kind == "n") + clear
    high = min(edges(strip)[0] for strip in strips if strip.kind == "p") - clear
    for upper, lower in (("MP1", "MN1"), ("MP2", "MN2"), ("MP9", "MN9"), ("MP3", "MN3"), ("MP8.1", "MN8"),
                         ("MP4", "MN4"), ("MP6", "MN6"), ("MP7", "MN7"), ("MP5", "MN5")):
        canvas.join_gates(upper, lower)
        canvas.gate_contact(lower, y=low)
    canvas.gate_contact("MP8.2", y=high)

    # pins
    clock = canvas.gate_x("MN1")[0]
    metal = math.isqrt(AREAS["M1_d"])
    canvas.pin("CLK", (clock - metal // 2, low - metal // 2, clock + metal // 2, low + metal // 2))
    centre, (bottom, top) = output_lower.column("P")
    contact = RULES["Cnt_a"]
    canvas.pin("P", (centre - contact // 2, bottom + RULES["Cnt_c"], centre + contact // 2, top - RULES["Cnt_c"]))

    Router(canvas).route_all(["n3", "y", "P", "clkb", "clkd", "clkdb", "slow", "CLK"])
    return canvas
