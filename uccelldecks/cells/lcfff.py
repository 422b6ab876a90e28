import math

from uccelldecks.layout.canvas import Canvas, LayoutError
from uccelldecks.tech import (AREAS, ISLAND_EDGE, ISLAND_WINDOW, METAL2_KEEPOUT, NWELL_BOTTOM, NWELL_OVERHANG, PSD_BAND,
                              RAIL_HALF, ROW_HEIGHT, RULES, TAP_PSD_HALF, VDDL_RAIL)

SITES = 28
ISLAND_PMOS_TOP = 1200
VDDL_STACK_OFFSET = 300
VDDL_STRETCH = 260


def lcfff_x1(circuit):
    canvas = Canvas(circuit, sites=SITES)
    pad = math.isqrt(AREAS["M1_d"])
    via_pad = RULES["V1_a"] + 2 * RULES["V1_c1"]
    half = RULES["M1_a"] // 2
    contact_clear = RULES["Cnt_a"] // 2 + RULES["Cnt_e"]
    # from a column's centre to the centre of a contact pad that keeps M1_b to the column's Metal1
    beside = half + RULES["M1_b"] + pad // 2

    # rows the wells and implants leave to NMOS and PMOS
    nmos_floor = TAP_PSD_HALF + RULES["pSD_j"]
    nmos_ceiling = min(NWELL_BOTTOM - RULES["NW_d"], PSD_BAND[0] - RULES["pSD_j"])
    above_island = ISLAND_WINDOW[1] + RULES["NW_d"]
    pmos_ceiling = PSD_BAND[1] - RULES["pSD_i"]
    rail_clear = RAIL_HALF + RULES["M1_b"] + pad // 2

    # a Metal2 track over the NMOS, its vias clear of the keep-out at the bottom edge
    low_track = METAL2_KEEPOUT + via_pad // 2

    # the gate contacts above the strips take a Via1 whose Metal2 keeps the keep-out at the top edge
    contact_row = ROW_HEIGHT - METAL2_KEEPOUT - via_pad // 2
    # a one-contact column under the contact row keeps M1_b to the contact pads
    low_top = contact_row - pad // 2 - RULES["M1_b"] - RULES["M1_c1"] + RULES["Cnt_c"]

    # the island as near the left edge as the VDDH NWell left of its notch stays NW_a wide
    x0 = max(ISLAND_EDGE, RULES["NW_b1"] + RULES["NW_a"] - NWELL_OVERHANG)
    low, high = ISLAND_WINDOW
    tap_width = RULES["Cnt_a"] + 2 * RULES["Cnt_c"]
    tap = x0 + RULES["NW_e"] + tap_width // 2
    # the input PMOS in two fingers that share the drain, their sources at the island's ends
    island_items = ["VDDL", "MP10.1", "db", "MP10.2", "VDDL"]
    island_pmos = canvas.strip("pl", tap + tap_width // 2 + RULES["Act_b"], ISLAND_PMOS_TOP, island_items)
    x1 = island_pmos.right + RULES["NW_c"]
    canvas.frame(island=(x0, x1))
    tap_y = (low + high) // 2
    canvas.island_tap(tap, tap_y)
    notch_right = canvas.notch[1]

    # VDDL from the island tie and the PMOS source to the Metal3 rail, left of the island
    source, _ = island_pmos.column("VDDL")
    rail = (VDDL_RAIL[0] + VDDL_RAIL[1]) // 2
    stack = x0 - VDDL_STACK_OFFSET
    canvas.m1("VDDL", [(source, tap_y), (stack, tap_y), (stack, rail)])
    canvas.via1("VDDL", stack, rail, along="square")
    canvas.via2("VDDL", stack, rail)

    # the far source joins on a strap under the strip, which keeps M1_e to the VSS rail
    strap_y = RAIL_HALF + RULES["M1_e"] + half
    far_source, far_bottom, _ = island_pmos.metal("VDDL", 1)
    _, near_bottom, _ = island_pmos.metal("VDDL")
    canvas.m1("VDDL", [(source, near_bottom + half), (source, strap_y), (far_source, strap_y),
                       (far_source, far_bottom + half)])

    # the Metal2 between the two vias connects nothing else and is stretched to meet Mn_d
    canvas.add("m2", (stack - via_pad // 2, rail - VDDL_STRETCH, stack + via_pad // 2, rail + VDDL_STRETCH), "VDDL")

    # X's stack above the island, its drain at the edge next to the precharge devices
    stack_items = ["VSS", "MN3", "n2", "MN1.1", "n1", "MN2", "x"]
    trial = canvas.strip("n", 0, above_island, stack_items, draw=False, contact_all=True, fingers={"MN1": 2})
    right = notch_right - RULES["NW_d"]
    upper = canvas.strip("n", right - trial.right, above_island, stack_items, contact_all=True, fingers={"MN1": 2})

    # MN1's second finger beside the island, under the first
    lower = canvas.strip("n", x1 + RULES["NW_d"], nmos_floor, ["n2", "MN1.2", "n1"], fingers={"MN1": 2})
    gap = (lower.bottom_top(upper.gates["MN1.1"][2])[1] + above_island) // 2
    canvas.join_gates("MN1.1", "MN1.2", bend=gap)
    for net in ("n2", "n1"):
        high_x, high_bottom, _ = upper.metal(net)
        low_x, _, low_top_edge = lower.metal(net)
        canvas.m1(net, [(high_x, high_bottom + half), (high_x, gap), (low_x, gap), (low_x, low_top_edge - half)])

    # the stack's VSS drops to the rail between the island's Metal1 and the finger beside it
    ground, ground_bottom, _ = upper.metal("VSS")
    drain, _ = island_pmos.column("db")
    drop = far_source + RULES["Cnt_a"] // 2 + RULES["M1_b"] + half
    canvas.m1("VSS", [(ground, ground_bottom + half), (ground, gap), (drop, gap), (drop, 0)])

    # the precharge, keeper and storage PMOS, low enough for their gate contacts above them
    pmos_left = notch_right + RULES["NW_c"]
    chain_items = ["x", "MP1", "VDD", "MP2", "x", "MP4", "VDD", "MP3", "s", "MP6", "VDD", "MP5", "qb"]
    trial = canvas.strip("p", 0, low_top, chain_items, draw=False)
    # MP4's poly end keeps Gat_b to MP2's contact pad, which stands a pad clear of the VDD column
    mp4_left = trial.x["VDD"][0] + beside + pad // 2 + RULES["Gat_b"]
    column_gap = trial.gates["MP4"][0] - trial.x["x"][1] - RULES["Cnt_a"] // 2
    chain = canvas.strip("p", pmos_left, low_top, chain_items,
                         {"MP4": max(0, column_gap + mp4_left - trial.gates["MP4"][0] - RULES["Cnt_f"])})
    output = canvas.strip("p", chain.right + RULES["Act_b"], pmos_ceiling, ["VDD", "MP7", "Q"])

    # MN5's fingers and the feedback NMOS under their PMOS, S's drains in line
    s_column, s_bottom, s_top = chain.metal("s")
    keeper_items = ["s", "MN5.2", "n3", "MN5.1", "s", "MN7", "VSS"]
    fingers = {"MN5": 2}
    trial = canvas.strip("n", 0, nmos_floor, keeper_items, draw=False, fingers=fingers)
    keeper = canvas.strip("n", s_column - trial.x["s"][1], nmos_floor, keeper_items, fingers=fingers)

    # the Qb inverter's NMOS at the top of the row under MP5, so that its gate line between the rows is short
    inverter_items = ["VSS", "MN6", "qb"]
    trial = canvas.strip("n", 0, 0, inverter_items, draw=False)
    mn6_left, mn6_right, mn6_width = trial.gates["MN6"]
    mp5_left = chain.gates["MP5"][0]
    qb_inverter = canvas.strip("n", mp5_left - mn6_left, nmos_ceiling - mn6_width, inverter_items)

    # MN8 under MP7
    trial = canvas.strip("n", 0, nmos_floor, ["VSS", "MN8", "Q"], draw=False)
    driver_left = output.x["VDD"][0] - trial.x["VSS"][0]
    if driver_left < max(keeper.right, qb_inverter.right) + RULES["Act_b"] \
            or driver_left + trial.right + RULES["Act_b"] // 2 > canvas.width:
        raise LayoutError(f"MN8 does not stand under MP7 inside the cell ({driver_left} nm)")
    driver = canvas.strip("n", driver_left, nmos_floor, ["VSS", "MN8", "Q"])

    # MN4's fingers left of them, a contact pad for MN5 between, and the input NMOS sharing MN4's source, so that db
    # runs from the island to the drain beside MN4's gates
    s_far = keeper.x["s"][0]
    # MN5's contact pad stands half a pad further left, so that P rises away from S's far drain
    p_pad = s_far - beside - pad // 2
    mn4_items = ["db", "MN10", "VSS", "MN4.1", "n3", "MN4.2", "VSS"]
    trial = canvas.strip("n", 0, nmos_floor, mn4_items, draw=False, fingers={"MN4": 2})
    mn4 = canvas.strip("n", p_pad - beside - trial.x["VSS"][1], nmos_floor, mn4_items, fingers={"MN4": 2})
    if mn4.x["db"][0] - RULES["Cnt_a"] // 2 - RULES["Cnt_c"] < lower.right + RULES["Act_b"]:
        raise LayoutError(f"the input NMOS at {mn4.x['db'][0]} comes near MN1's second finger")
    canvas.tie(*[strip for strip in canvas.strips if strip is not upper])

    # gates
    canvas.join_gates("MP5", "MN6")
    canvas.join_gates("MP7", "MN8")
    contacts = {"MN1.1": canvas.gate_contact("MN1.1", y=contact_row)}

    # MN3 takes qb left of the stack, its poly passing under the VSS column, and D rises left of it to MP10's
    # fingers, which join on a poly bar over the island's strip. D's pad keeps Gat_b to MN3's pad beside it.
    mn3_x = upper.x["VSS"][0] - beside
    d_x = mn3_x - pad - RULES["Gat_b"]
    mp10 = canvas.gate_x("MP10.1")[0]
    # D's pad keeps M1_b to the Metal1 of the drain column under it
    d_y = max(ISLAND_PMOS_TOP + contact_clear, island_pmos.metal("db")[2] + RULES["M1_b"] + pad // 2)
    d_bar = d_y - pad // 2 + RULES["Gat_a"] // 2
    contacts["MP10"] = canvas.gate_contact("MP10.1", y=d_y, dx=d_x - mp10, bend=d_bar)
    left, _, _ = island_pmos.gates["MP10.1"]
    _, right_edge, _ = island_pmos.gates["MP10.2"]
    canvas.add("poly", (left, d_bar - RULES["Gat_a"] // 2, right_edge, d_bar + RULES["Gat_a"] // 2), "D")
    mn3_y = contacts["MP10"][1] + pad + RULES["Gat_b"]
    bar = above_island - RULES["Gat_d"] - RULES["Gat_a"] // 2
    contacts["MN3"] = canvas.gate_contact("MN3", y=mn3_y, dx=mn3_x - canvas.gate_x("MN3")[0], bend=bar)

    # MN2 takes P below the stack, its poly passing under X's drain to a pad just under X's line, which leaves the
    # NMOS row beside the island to db
    x_line = chain.bottom_top(chain.gates["MP3"][2])[0] - contact_clear
    x_drain, _ = upper.column("x")
    p_x = x_drain + half + RULES["M1_b"] + pad // 2
    p_y = x_line - half - RULES["M1_b"] - pad // 2
    mn2 = canvas.gate_x("MN2")[0]
    contacts["MN2"] = canvas.gate_contact("MN2", y=p_y, dx=p_x - mn2, bend=gap)

    # precharge and feedback gates above the chain, clear of the VDD columns that rise to the rail, MP1's left of
    # X's drain column so that no D pad stands over X
    vdd = chain.x["VDD"]
    for device, x in (("MP1", chain.x["x"][0] - beside), ("MP2", vdd[0] + beside)):
        contacts[device] = canvas.gate_contact(device, y=contact_row, dx=x - canvas.gate_x(device)[0])
    # the keepers' wide gates take their contacts on bare poly lines at their far ends, away from S's columns
    mp6_top = chain.bottom_top(chain.gates["MP6"][2])[1]
    mp6_x = vdd[2] - beside
    contacts["MP6"] = canvas.gate_contact("MP6", y=contact_row, dx=mp6_x - canvas.gate_x("MP6")[0],
                                          bend=mp6_top + RULES["Gat_c"], narrow=True)
    # MN7 takes qb from MP6 on a bare poly line midway between S's column and the Qb inverter's gate line
    mn7_top = keeper.bottom_top(keeper.gates["MN7"][2])[1] + RULES["Gat_c"]
    mp6_bottom = chain.bottom_top(chain.gates["MP6"][2])[0] - RULES["Gat_c"]
    feedback = (s_column + canvas.gate_x("MP5")[0]) // 2
    canvas.add("poly", (feedback - RULES["Gat_a"] // 2, mn7_top, feedback + RULES["Gat_a"] // 2, mp6_bottom), "qb")

    # qb from MN6's drain to MN8's contact, clear above MN8's source
    q_column = driver.x["Q"][0]
    qb_y = driver.metal("VSS")[2] + RULES["M1_b"] + pad // 2
    contacts["MN8"] = canvas.gate_contact("MN8", y=qb_y, dx=q_column - beside - canvas.gate_x("MN8")[0])

    # X on one Metal1 line under the chain, from the stack's drain to MP3's gate
    mp3 = canvas.gate_x("MP3")[0]
    # MP4's poly neck comes down over S's far drain, its pad clear of MN5's via beside it, and MP3's contact stands
    # as far from S's column as the neck lets it
    neck = s_far + pad // 2 - half
    mp3_contact = neck + RULES["Gat_a"] // 2 + RULES["Gat_b"] + pad // 2
    canvas.gate_contact("MP3", y=x_line, dx=mp3_contact - mp3, metal_pad=False)
    canvas.m1("x", [(x_drain, x_line), (mp3_contact, x_line)])
    for index, column in enumerate(chain.x["x"]):
        canvas.m1("x", [(column, x_line), (column, chain.metal("x", index)[1] + half)])

    # S from its PMOS down to its NMOS, and straight across to the Qb inverter's gate line, just clear above MN8's
    # contact, which keeps it midway between MP6's and MN7's gate ends
    _, _, keeper_s_top = keeper.metal("s", 1)
    canvas.m1("s", [(s_column, s_bottom + half), (s_column, keeper_s_top - half)])
    s_line = qb_y + pad // 2 + RULES["M1_b"] + half
    s_contact = canvas.gate_contact("MN6", y=s_line, metal_pad=False)[0]
    canvas.m1("s", [(s_column, s_line), (s_contact, s_line)])

    # S over the ends of MN5's gates to their far drain, and through a poly neck under X to MP4's gate
    mn5_top = keeper.bottom_top(keeper.gates["MN5.2"][2])[1]
    strap = mn5_top + RULES["Gat_c"] + half
    _, _, far_top = keeper.metal("s")
    canvas.m1("s", [(s_far, far_top - half), (s_far, strap), (s_column, strap)])
    neck_y = mn5_top + RULES["Gat_c"] + RULES["Gat_b"] + pad // 2
    mp4_left, mp4_right, mp4_width = chain.gates["MP4"]
    if not mp4_left + pad // 2 <= neck <= mp4_right - pad // 2:
        raise LayoutError(f"MP4's gate does not reach over S's far drain at {s_far}")
    mp4_bottom = chain.bottom_top(mp4_width)[0]
    canvas.gate_contact("MP4", y=neck_y, dx=neck - (mp4_left + mp4_right) // 2, bend=mp4_bottom - RULES["Gat_c"],
                        narrow=True)
    canvas.m1("s", [(s_far, strap), (s_far, neck_y)])

    # MN5's fingers leave on a poly bar to the left of S's far drain
    bar_y = nmos_floor - RULES["Gat_d"] - RULES["Gat_a"] // 2
    left, _, _ = keeper.gates["MN5.2"]
    _, right_edge, _ = keeper.gates["MN5.1"]
    canvas.add("poly", (left, bar_y - RULES["Gat_a"] // 2, right_edge, bar_y + RULES["Gat_a"] // 2), "P")
    contacts["MN5.2"] = canvas.gate_contact("MN5.2", y=rail_clear, dx=p_pad - canvas.gate_x("MN5.2")[0], bend=bar_y)

    # D reaches the input NMOS on a poly bar under the strips from MN1's second finger
    left, _, _ = lower.gates["MN1.2"]
    _, right_edge, _ = mn4.gates["MN10"]
    canvas.add("poly", (left, bar_y - RULES["Gat_a"] // 2, right_edge, bar_y + RULES["Gat_a"] // 2), "D")

    # MN4's fingers join on a poly bar over the strip, which leaves to a pad over the input NMOS's drain, clear of
    # its gate
    mn4_top = mn4.bottom_top(mn4.gates["MN4.1"][2])[1]
    db_bar = mn4_top + RULES["Gat_d"] + RULES["Gat_a"] // 2
    db_x = mn4.gates["MN10"][0] - RULES["Gat_b"] - pad // 2
    db_y = mn4.top("db") + RULES["Cnt_e"] + RULES["Cnt_a"] // 2
    contacts["MN4.1"] = canvas.gate_contact("MN4.1", y=db_y, dx=db_x - canvas.gate_x("MN4.1")[0], bend=db_bar)
    left, _, _ = mn4.gates["MN4.1"]
    _, right_edge, _ = mn4.gates["MN4.2"]
    canvas.add("poly", (left, db_bar - RULES["Gat_a"] // 2, right_edge, db_bar + RULES["Gat_a"] // 2), "db")

    # D along the contact row from MN1 to MP1, and down to the island PMOS
    canvas.m1("D", [(d_x, contacts["MP10"][1]), (d_x, contact_row), (contacts["MP1"][0], contact_row)])

    # qb on the Metal2 track over the contact row, from MN3 over MP2, MP6 and MP5's drain, and down right of MN6's
    # drain to the NMOS side, so that no qb wire runs beside the Qb inverter's gate line
    qb_column, _, qb_top = chain.metal("qb")
    mn6_drain, _, mn6_drain_top = qb_inverter.metal("qb")
    drop = mn6_drain + half + RULES["M1_b"] + via_pad // 2
    canvas.via1("qb", mn3_x, contacts["MN3"][1], along="square")
    canvas.m2("qb", [(mn3_x, contacts["MN3"][1]), (mn3_x, contact_row), (drop, contact_row), (drop, qb_y)])
    for x in (contacts["MP2"][0], contacts["MP6"][0], qb_column):
        canvas.via1("qb", x, contact_row, along="square")
    canvas.via1("qb", drop, qb_y, along="square")
    canvas.m1("qb", [(qb_column, contact_row), (qb_column, qb_top - half)])
    canvas.m1("qb", [(mn6_drain, mn6_drain_top - half), (mn6_drain, qb_y), contacts["MN8"]])

    # Q joins its drains under the output PMOS
    _, _, q_low_top = driver.metal("Q")
    _, q_high_bottom, _ = output.metal("Q")
    canvas.m1("Q", [(q_column, q_low_top - half), (q_column, q_high_bottom + half)])

    # n3 from MN4's fingers to MN5's on the lower track
    for x in (mn4.x["n3"][0], keeper.x["n3"][0]):
        canvas.via1("n3", x, low_track, along="square")
    canvas.m2("n3", [(mn4.x["n3"][0], low_track), (keeper.x["n3"][0], low_track)])

    # db from the island's drain on one Metal2 track to MN4's pad, which the input NMOS's drain rises to. The via on
    # the island's drain takes a pad of M1_d's area between D's pad above it and the VDDL strap below.
    db_track = d_y - pad - RULES["M1_b"]
    if db_track - pad // 2 < strap_y + half + RULES["M1_b"]:
        raise LayoutError(f"db's via at {db_track} comes near the VDDL strap under the island")
    canvas.add("m1", (drain - pad // 2, db_track - pad // 2, drain + pad // 2, db_track + pad // 2), "db")
    canvas.via1("db", drain, db_track, along="square")
    canvas.via1("db", db_x, db_track, along="square")
    canvas.m2("db", [(drain, db_track), (db_x, db_track)])
    mn10_db, _, mn10_db_top = mn4.metal("db")
    canvas.m1("db", [(mn10_db, mn10_db_top - half), (mn10_db, max(db_y, db_track))])

    # P drops from MN2's pad to a Metal2 track just clear above db's, away from X's line, and runs over MN4 to MN5's pad
    p_track = db_track + via_pad // 2 + RULES["Mn_b"] + RULES["Mn_a"] // 2
    canvas.via1("P", *contacts["MN2"], along="square")
    canvas.via1("P", p_pad, p_track, along="square")
    canvas.m2("P", [contacts["MN2"], (contacts["MN2"][0], p_track), (p_pad, p_track)])
    canvas.m1("P", [contacts["MN5.2"], (p_pad, p_track)])

    # pins
    x, y = contacts["MN2"]
    canvas.pin("P", (x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2))
    canvas.pin("D", (d_x - half, contacts["MP10"][1], d_x + half, contact_row))
    contact = RULES["Cnt_a"]
    _, low_q, high_q = driver.metal("Q")
    canvas.pin("Q", (q_column - contact // 2, low_q, q_column + contact // 2, high_q))
    return canvas
