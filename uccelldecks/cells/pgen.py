import math

from uccelldecks.layout.canvas import Canvas, LayoutError
from uccelldecks.tech import (AREAS, METAL2_KEEPOUT, NWELL_BOTTOM, PSD_BAND, PSD_BAND_OVERHANG, ROW_HEIGHT, RULES,
                              TAP_PSD_HALF)

SITES = 17

# the chain's outputs take one contact at the edge that faces the other row, so that their Metal1 stays inside the
# channel between the rows and the long Metal2 tracks above and below pass clear of it
CHAIN = {net: 1 for net in ("clkb", "slow", "clkdb", "clkd")}


def pgen2_x1(circuit):
    canvas = Canvas(circuit, sites=SITES)
    canvas.frame()
    half = RULES["M1_a"] // 2
    pad = math.isqrt(AREAS["M1_d"])
    contact = RULES["Cnt_a"]
    via_pad = RULES["V1_a"] + 2 * RULES["V1_c1"]
    via_side = RULES["V1_a"] + 2 * RULES["V1_c"]
    poly_pad = contact + 2 * RULES["Cnt_d"]
    poly_half = RULES["Gat_a"] // 2
    # Activ keeps half of Act_b to each cell edge, and the PMOS keeps pSD_c inside the pSD band's overhang
    edge = max(RULES["Act_b"] // 2, RULES["pSD_c"] - PSD_BAND_OVERHANG)
    # the Metal1 of a contact on a horizontal wire reaches this far either side
    cap = contact // 2 + RULES["M1_c1"]

    # rows the wells and implants leave to NMOS and PMOS
    nmos_floor = TAP_PSD_HALF + RULES["pSD_j"]
    nmos_ceiling = min(NWELL_BOTTOM - RULES["NW_d"], PSD_BAND[0] - RULES["pSD_j"])
    pmos_ceiling = PSD_BAND[1] - RULES["pSD_i"]

    # the XNOR's two halves stand apart, the half on clkb and clkd at the left edge beside CLK's inverter and the
    # half on CLK and clkdb in one strip with the last inverter and the driver, so that only clkd crosses the chain
    left_upper = ["y", "MP6", "n3", "MP7", "y"]
    left_lower = ["y", "MN6", "n2", "MN7", "VSS"]
    first_upper = ["clkb", "MP1", "VDD", "MP2", "slow"]
    first_lower = ["clkb", "MN1", "VSS", "MN2", "slow"]
    third_upper = ["VDD", "MP3", "clkdb"]
    third_lower = ["VSS", "MN3", "clkdb"]
    right_upper = ["clkd", "MP9", "VDD", "MP5", "n3", "MP4", "VDD", "MP8.1", "P", "MP8.2", "VDD"]
    right_lower = ["clkd", "MN9", "VSS", "MN5", "n1", "MN4", "y"]
    driver_lower = ["P", "MN8", "VSS"]

    def trial(kind, items):
        return canvas.strip(kind, 0, pmos_ceiling if kind == "p" else nmos_floor, items, draw=False, short=CHAIN)

    trials = {name: trial(kind, items) for name, kind, items in (
        ("left_upper", "p", left_upper), ("left_lower", "n", left_lower), ("first_upper", "p", first_upper),
        ("first_lower", "n", first_lower), ("third_upper", "p", third_upper), ("right_upper", "p", right_upper),
        ("right_lower", "n", right_lower), ("driver_lower", "n", driver_lower), ("third_lower", "n", third_lower))}

    # the channel between the rows; gate contacts keep Cnt_e to the Activ above and below
    pmos_bottom = pmos_ceiling - max(width for _, _, width in trials["right_upper"].gates.values())
    contact_low = nmos_ceiling + RULES["Cnt_e"] + contact // 2
    contact_high = pmos_bottom - RULES["Cnt_e"] - contact // 2
    contact_mid = (contact_low + contact_high) // 2
    # clkb passes over clkd's low contact on the highest track that keeps M1_b to the PMOS columns
    column_bottom = trials["left_upper"].metal("n3")[1]
    pass_track = column_bottom - RULES["M1_b"] - half
    # a via on a low contact shares the contact's top edge, so that the pass track above keeps M1_b to both
    low_via = contact_low + contact // 2 - via_side // 2

    # Metal2 tracks, two over the PMOS and two under the NMOS, the vias clear of the keep-out and each pair as far
    # apart as the chain's short columns let them stand
    top_track = ROW_HEIGHT - METAL2_KEEPOUT - via_pad // 2
    upper_track = trials["first_upper"].metal("clkb")[2] + RULES["Mn_a"] // 2
    low_track = METAL2_KEEPOUT + via_side // 2
    second_track = trials["third_lower"].metal("clkdb")[1] - RULES["Mn_a"] // 2

    # the left half at the edge
    left_up = canvas.strip("p", edge, pmos_ceiling, left_upper)
    left_low = canvas.strip("n", edge, nmos_floor, left_lower)

    # CLK's contact between the left half and the first inverters, its pad Gat_b clear of MP7's contact pad and its
    # Metal1 and Via1 pad M1_b clear of the left half's VSS column
    mp7_left, mp7_right, _ = left_up.gates["MP7"]
    clkd_x = (mp7_left + mp7_right) // 2
    vss_column = left_low.x["VSS"][0]
    clock_x = max(clkd_x + poly_pad + RULES["Gat_b"], vss_column + half + RULES["M1_b"] + via_pad // 2)
    # the first inverters' clkb column keeps M1_b to CLK's Via1 pad
    first_x = clock_x + via_pad // 2 + RULES["M1_b"] + half - trials["first_upper"].x["clkb"][0]
    first_up = canvas.strip("p", first_x, pmos_ceiling, first_upper, short=CHAIN)
    # MN2 reaches the NMOS ceiling, MN1 stands narrower under it
    mn2_width = trials["first_lower"].gates["MN2"][2]
    first_low = canvas.strip("n", first_x, nmos_ceiling - mn2_width, first_lower, short=CHAIN)

    # the third inverter beside them
    third_x = max(first_up.right, first_low.right) + RULES["Act_b"]
    third_up = canvas.strip("p", third_x, pmos_ceiling, third_upper, short=CHAIN)
    third_low = canvas.strip("n", third_x, nmos_floor, third_lower, short=CHAIN)

    # clkdb drops onto its poly bar right of its column, the pad Gat_b clear of MP3's gate line and the Metal1 M1_b
    # clear of clkd's column beyond
    mp3_right = third_up.gates["MP3"][1]
    clkdb_column = third_up.x["clkdb"][0]
    clkdb_x = max(mp3_right + RULES["Gat_b"] + poly_pad // 2, clkdb_column)
    right_x = max(clkdb_x + cap + RULES["M1_b"] + half - trials["right_upper"].x["clkd"][0],
                  max(third_up.right, third_low.right) + RULES["Act_b"])
    # the VDD diffusion between MP4 and MP8.1 widens until y's contact fits between MP4's gate bar and P's column,
    # its poly pad Gat_b clear of the bar and its Via1 pad M1_b clear of the column
    probe = trials["right_upper"]
    lowest = probe.gates["MP4"][1] + RULES["Gat_b"] + poly_pad // 2
    highest = probe.x["P"][0] - half - RULES["M1_b"] - via_side // 2
    spread = {"MP8.1": max(0, lowest - highest)}
    right_up = canvas.strip("p", right_x, pmos_ceiling, right_upper, spread, short=CHAIN)
    right_low = canvas.strip("n", right_x, nmos_floor, right_lower, short=CHAIN)

    # MN8 under MP8.2 and P's columns in line
    driver_x = right_up.x["P"][0] - trials["driver_lower"].x["P"][0]
    mn8_width = trials["driver_lower"].gates["MN8"][2]
    if driver_x < right_low.right + RULES["Act_b"]:
        raise LayoutError(f"MN8 does not stand clear of MN4's strip ({driver_x} nm)")
    driver_low = canvas.strip("n", driver_x, nmos_ceiling - mn8_width, driver_lower)
    if max(strip.right for strip in canvas.strips) + edge > canvas.width:
        raise LayoutError(f"uc_pgen2_x1 does not fit in {SITES} sites")
    canvas.tie(*canvas.strips)

    # gate lines of one input shared between the rows, those of unequal pitch met on bars or on their contact
    for upper, lower in (("MP6", "MN6"), ("MP1", "MN1"), ("MP2", "MN2"), ("MP3", "MN3"), ("MP9", "MN9"),
                         ("MP5", "MN5"), ("MP8.2", "MN8")):
        canvas.join_gates(upper, lower)
    # MN7 stands a contacted pitch left of MP7 and meets it on a bar as low as Gat_d allows
    bar_low = nmos_ceiling + RULES["Gat_d"] + poly_half
    canvas.join_gates("MP7", "MN7", bend=bar_low)
    canvas.join_gates("MP4", "MN4", bend=contact_mid)

    # clkb from its column to MP6 at the edge and MP2, on the pass track over clkd's contact
    mp6 = canvas.gate_contact("MP6", y=contact_high, metal_pad=False, endcaps="y")
    clkb_column = first_up.x["clkb"][0]
    slow_left = first_up.x["slow"][0] - half
    mp2_x = min(canvas.gate_x("MP2")[0], slow_left - RULES["M1_b"] - half)
    mp2 = canvas.gate_contact("MP2", y=contact_high, dx=mp2_x - canvas.gate_x("MP2")[0], metal_pad=False,
                              endcaps="y")
    canvas.m1("clkb", [(mp6[0], contact_high), (mp6[0], pass_track), (mp2[0], pass_track), (mp2[0], contact_high)])
    _, _, clkb_low_top = first_low.metal("clkb")
    _, clkb_high_bottom, _ = first_up.metal("clkb")
    canvas.m1("clkb", [(clkb_column, clkb_low_top - half), (clkb_column, clkb_high_bottom + half)])

    # slow from its columns straight across to MP3
    slow_column = (first_up.x["slow"][0] + first_low.x["slow"][0]) // 2
    _, _, slow_low_top = first_low.metal("slow")
    _, slow_high_bottom, _ = first_up.metal("slow")
    for column in (first_up.x["slow"][0], first_low.x["slow"][0]):
        canvas.m1("slow", [(column, slow_low_top - half), (column, slow_high_bottom + half)])
    mp3_x = min(canvas.gate_x("MP3")[0], clkdb_column - half - RULES["M1_b"] - cap)
    mp3 = canvas.gate_contact("MP3", y=contact_mid, dx=mp3_x - canvas.gate_x("MP3")[0], metal_pad=False)
    canvas.m1("slow", [(slow_column, contact_mid), mp3])

    # clkdb from its column onto a poly bar under clkd's column to MP9 and MP5
    _, _, clkdb_low_top = third_low.metal("clkdb")
    _, clkdb_high_bottom, _ = third_up.metal("clkdb")
    canvas.m1("clkdb", [(clkdb_column, clkdb_low_top - half), (clkdb_column, clkdb_high_bottom + half)])
    canvas.gate_contact("MP9", y=contact_mid, dx=clkdb_x - canvas.gate_x("MP9")[0], bend=contact_mid, metal_pad=False)
    mp9_x = canvas.gate_x("MP9")[0]
    mp5_right = right_up.gates["MP5"][1]
    canvas.add("poly", (mp9_x, contact_mid - poly_half, mp5_right, contact_mid + poly_half), "clkdb")
    canvas.m1("clkdb", [(clkdb_column, contact_mid), (clkdb_x, contact_mid)])

    # clkd down its column to the second low track, along it to MP7's contact at the left edge
    clkd_column = right_up.x["clkd"][0]
    _, clkd_high_bottom, _ = right_up.metal("clkd")
    canvas.m1("clkd", [(clkd_column, second_track), (clkd_column, clkd_high_bottom + half)])
    mp7 = canvas.gate_contact("MP7", y=contact_low, metal_pad=False)
    canvas.via1("clkd", clkd_column, second_track, along="x")
    canvas.via1("clkd", mp7[0], low_via, along="x")
    # the via's Metal1 grows downwards to M1_d, because the pass track lies just above it
    low_top = contact_low + contact // 2
    canvas.add("m1", (mp7[0] - pad // 2, low_top - pad, mp7[0] + pad // 2, low_top), "clkd")
    canvas.m2("clkd", [(clkd_column, second_track), (mp7[0], second_track), (mp7[0], low_via)])

    # CLK from MP1's gate line on a poly jog under clkb's column to a pin between the halves, and on the first low
    # track to MP4
    canvas.gate_contact("MN1", y=contact_low, dx=clock_x - canvas.gate_x("MN1")[0], bend=contact_low, metal_pad=False)
    mp4_x = (right_low.gates["MN4"][0] + right_up.gates["MP4"][1]) // 2
    canvas.gate_contact("MP4", y=contact_mid, dx=mp4_x - canvas.gate_x("MP4")[0], metal_pad=False)
    canvas.via1("CLK", clock_x, low_track, along="x")
    canvas.via1("CLK", mp4_x, contact_mid, along="x")
    canvas.add("m1", (mp4_x - pad // 2, contact_mid - pad // 2, mp4_x + pad // 2, contact_mid + pad // 2), "CLK")
    canvas.m2("CLK", [(clock_x, low_track), (mp4_x, low_track), (mp4_x, contact_mid)])
    canvas.pin("CLK", (clock_x - half, low_track - via_side // 2, clock_x + half, contact_low + contact // 2))

    # y from the left half's columns on the upper track to the driver's gates, which meet on a bar under P's
    # column, and down to MN4's drain
    mp8_x = right_up.gates["MP4"][1] + RULES["Gat_b"] + poly_pad // 2
    p_column = right_up.x["P"][0]
    drive = canvas.gate_contact("MP8.1", y=contact_mid, dx=mp8_x - canvas.gate_x("MP8.1")[0], metal_pad=False,
                                endcaps="y")
    mp8_right = right_up.gates["MP8.2"][1]
    canvas.add("poly", (canvas.gate_x("MP8.1")[0], contact_mid - poly_half, mp8_right, contact_mid + poly_half), "y")
    for x in (left_up.x["y"][0], left_up.x["y"][1]):
        canvas.via1("y", x, upper_track, along="square")
    left_y_low = left_low.metal("y")
    canvas.via1("y", left_low.x["y"][0], (left_y_low[1] + left_y_low[2]) // 2, along="square")
    canvas.m2("y", [(left_low.x["y"][0], (left_y_low[1] + left_y_low[2]) // 2), (left_up.x["y"][0], upper_track),
                    (mp8_x, upper_track), (mp8_x, contact_mid)])
    canvas.via1("y", mp8_x, contact_mid, along="y")
    mn4_drain, _, mn4_top = right_low.metal("y")
    canvas.m1("y", [(mn4_drain, mn4_top - half), (mn4_drain, mn4_top), (mp8_x, mn4_top), drive])

    # n3 on the top track
    for x in (left_up.x["n3"][0], right_up.x["n3"][0]):
        canvas.via1("n3", x, top_track, along="square")
    canvas.m2("n3", [(left_up.x["n3"][0], top_track), (right_up.x["n3"][0], top_track)])

    # P up its columns, the pin on the NMOS column
    _, p_low_bottom, p_low_top = driver_low.metal("P")
    _, p_high_bottom, _ = right_up.metal("P")
    canvas.m1("P", [(p_column, p_low_top - half), (p_column, p_high_bottom + half)])
    canvas.pin("P", (p_column - contact // 2, p_low_bottom, p_column + contact // 2, p_low_top))
    return canvas
