import math

from uccelldecks.layout.canvas import Canvas, LayoutError
from uccelldecks.tech import (AREAS, ISLAND_EDGE, ISLAND_WINDOW, METAL2_KEEPOUT, PSD_BAND,
                              PSD_BAND_OVERHANG, RAIL_HALF, ROW_HEIGHT, RULES, TAP_PSD_HALF, VDDL_RAIL)

SITES = 33
ISLAND_PMOS_TOP = 1200
# Magic paints on a 5 nm grid and would move an edge off it, so derived sizes are rounded up to it
GRID = 5

PAD = math.isqrt(AREAS["M1_d"])
HALF = RULES["M1_a"] // 2
CONTACT = RULES["Cnt_a"]
TAP_WIDTH = CONTACT + 2 * RULES["Cnt_c"]
VIA_PAD = RULES["V1_a"] + 2 * RULES["V1_c1"]
VIA_SIDE = RULES["V1_a"] + 2 * RULES["V1_c"]
POLY_PAD = CONTACT + 2 * RULES["Cnt_d"]
POLY_HALF = RULES["Gat_a"] // 2
# the Metal1 of a contact with endcaps along one axis reaches this far along it
CAP = CONTACT // 2 + RULES["M1_c1"]
# Activ keeps half of Act_b to each cell edge, and the PMOS keeps pSD_c inside the pSD band's overhang
EDGE = max(RULES["Act_b"] // 2, RULES["pSD_c"] - PSD_BAND_OVERHANG)

# rows the wells and implants leave to NMOS and PMOS
NMOS_FLOOR = TAP_PSD_HALF + RULES["pSD_j"]
PMOS_CEILING = PSD_BAND[1] - RULES["pSD_i"]
ABOVE_ISLAND = ISLAND_WINDOW[1] + RULES["NW_d"]
RAIL = sum(VDDL_RAIL) // 2

# the lowest and highest Metal2 tracks, their vias clear of the keep-out at the edges
LOW_TRACK = METAL2_KEEPOUT + VIA_PAD // 2
TOP_TRACK = ROW_HEIGHT - METAL2_KEEPOUT - VIA_PAD // 2

SHIFTER_UPPER = ["ls", "MP4", "VDD", "MP3", "lsb"]
SHIFTER_LOWER = ["ls", "MN4.1", "VSS", "MN4.2", "ls", "MN4.3", "VSS", "MN3.1", "lsb", "MN3.2", "VSS", "MN2", "clkb"]
ISLAND = ["VDDL", "MP2.2", "clkb", "MP2.1", "VDDL", "MP1", "db"]
INPUT = ["db", "MN1", "VSS"]
CLOCK = ["VSS", "MN5", "clkh"]
PRECHARGE = ["clkh", "MP5", "VDD", "MP6", "sb", "MP8", "VDD"]
OUTPUT = ["VDD", "MP9", "rb", "MP7", "VDD", "MP12", "qb", "MP13", "VDD", "MP11", "Q", "MP10", "VDD"]
INPUT_PAIR = ["n1", "MN8", "n3", "MN10.1", "VSS", "MN10.2", "n3", "MN9", "n2"]
CROSS = ["sb", "MN6", "n1", "MN11", "n2", "MN7", "rb"]
LATCH = ["qb", "MN14", "n5", "MN15", "VSS", "MN13", "n4", "MN12", "Q"]


def lcsa_x1(circuit):
    canvas = Canvas(circuit, sites=SITES)
    strips, at = place(canvas)
    shifter(canvas, strips, at)
    island(canvas, strips, at)
    inputs(canvas, strips, at)
    clock(canvas, strips, at)
    sense(canvas, strips, at)
    latch(canvas, strips, at)
    off = [shape for shape in canvas.shapes if any(value % GRID for value in shape.box)]
    if off:
        raise LayoutError(f"{len(off)} shapes of {canvas.name} are off the {GRID} nm grid, the first {off[0]}")
    return canvas


def up(value):
    return -(-value // GRID) * GRID


def trial(canvas, kind, items, **options):
    return canvas.strip(kind, 0, 0, items, draw=False, **options)


def place(canvas):
    strips, at = {}, {}

    # the shifter at the left edge, its NMOS ending in the CLK inverter's
    upper = canvas.strip("p", EDGE, PMOS_CEILING, SHIFTER_UPPER)
    lower = canvas.strip("n", EDGE, NMOS_FLOOR, SHIFTER_LOWER)
    strips["shifter_upper"], strips["shifter_lower"] = upper, lower

    # CLK rises between the shifter and the island, a contact pad clear of the CLK inverter's clkb column
    at["clk"] = lower.x["clkb"][0] + HALF + RULES["M1_b"] + PAD // 2
    x0 = max(ISLAND_EDGE, upper.right + RULES["NW_c"] + RULES["NW_b1"], lower.right + RULES["NW_d"],
             at["clk"] + PAD // 2 + RULES["M1_b"] + HALF - RULES["NW_e"] - TAP_WIDTH // 2)
    at["tap"] = x0 + RULES["NW_e"] + TAP_WIDTH // 2
    island = canvas.strip("pl", at["tap"] + TAP_WIDTH // 2 + RULES["Act_b"], ISLAND_PMOS_TOP, ISLAND)
    strips["island"] = island
    x1 = island.right + RULES["NW_c"]
    canvas.frame(island=(x0, x1))
    at["tap_y"] = sum(ISLAND_WINDOW) // 2
    canvas.island_tap(at["tap"], at["tap_y"])

    # the input inverter's NMOS over the island's db column, and the clkh inverter's over it, their VSS dropping to
    # the rail just right of the island
    db = island.x["db"][0]
    probe = trial(canvas, "n", INPUT)
    strips["input"] = canvas.strip("n", db - probe.x["db"][0], ABOVE_ISLAND, INPUT)
    at["drop"] = strips["input"].x["VSS"][0]
    if at["drop"] - HALF - RULES["M1_b"] < island.metal("db")[0] + HALF:
        raise LayoutError("the VSS drop comes near the island's db column")
    mn1_width = strips["input"].gates["MN1"][2]
    clock_y = ABOVE_ISLAND + mn1_width + max(RULES["Act_b"], RULES["Gat_c"] + RULES["Gat_d"])
    probe = trial(canvas, "n", CLOCK)
    strips["clock"] = canvas.strip("n", at["drop"] - probe.x["VSS"][0], clock_y, CLOCK)
    if strips["clock"].right > canvas.notch[1] - RULES["NW_d"]:
        raise LayoutError("clkh's NMOS reach the VDDH NWell")

    # the sense amplifier's PMOS in two strips, the second spread at MP7 so that the latch's NMOS, aligned with its
    # PMOS, stand clear of the cross-coupled NMOS, and with MP10, the one wide PMOS, at the far end
    right = canvas.width - EDGE
    first = trial(canvas, "p", PRECHARGE)
    cross = trial(canvas, "n", CROSS)
    latch_probe = trial(canvas, "n", LATCH, contact_all=True)
    second = trial(canvas, "p", OUTPUT)
    sb = first.x["sb"][0]
    cross_right = cross.right - cross.x["sb"][0] + sb
    second_left = first.right + RULES["Act_b"]
    latch_left = second.gates["MP12"][0] + second_left - latch_probe.gates["MN14"][0]
    # MP7's pad also keeps Gat_b to MN7's line, which sb's bar joins to MP9 under it
    mn7 = cross.gates["MN7"][1] - cross.x["sb"][0] + sb
    mp7 = (second.gates["MP7"][0] + second.gates["MP7"][1]) // 2 + second_left
    spread = max(0, -(-(cross_right + RULES["Act_b"] - latch_left) // 2),
                 mn7 + RULES["Gat_b"] + POLY_PAD // 2 - mp7)
    second = trial(canvas, "p", OUTPUT, spread={"MP7": spread})
    shift = right - (second_left + second.right)
    if shift < 0 or first.x["clkh"][0] - CONTACT // 2 - RULES["Cnt_c"] + shift < canvas.notch[1] + RULES["NW_c"]:
        raise LayoutError(f"the PMOS of {canvas.name} do not fit between the island's notch and the edge")
    strips["precharge"] = canvas.strip("p", shift, PMOS_CEILING, PRECHARGE)
    strips["output"] = canvas.strip("p", second_left + shift, PMOS_CEILING, OUTPUT, spread={"MP7": spread})
    at["sb"] = strips["precharge"].x["sb"][0]

    # the cross-coupled NMOS under sb, the input pair left of them and the latch under its PMOS
    strips["cross"] = canvas.strip("n", at["sb"] - cross.x["sb"][0], NMOS_FLOOR, CROSS)
    probe = trial(canvas, "n", INPUT_PAIR)
    strips["pair"] = canvas.strip("n", strips["cross"].x["sb"][0] - CONTACT // 2 - RULES["Cnt_c"] - RULES["Act_b"]
                                  - probe.right, NMOS_FLOOR, INPUT_PAIR)
    mp12 = canvas.gate_x("MP12")[0]
    strips["latch"] = canvas.strip("n", mp12 - (latch_probe.gates["MN14"][0] + POLY_HALF), NMOS_FLOOR, LATCH,
                                   contact_all=True)
    canvas.tie(*[strip for name, strip in strips.items() if name not in ("island", "input", "clock")])
    return strips, at


def poly_contact(canvas, net, x, y, metal="pad"):
    # a contact on a poly pad, with a Metal1 pad of M1_d's area or only the endcaps along x or y
    canvas.add("poly", (x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2), net)
    canvas.add("pc", (x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2), net)
    if metal == "pad":
        canvas.add("m1", (x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2), net)
    elif metal == "x":
        canvas.add("m1", (x - CAP, y - CONTACT // 2, x + CAP, y + CONTACT // 2), net)
    else:
        canvas.add("m1", (x - CONTACT // 2, y - CAP, x + CONTACT // 2, y + CAP), net)


def line(canvas, net, x, low, high):
    canvas.add("poly", (x - POLY_HALF, low, x + POLY_HALF, high), net)


def bar(canvas, net, left, right, y):
    canvas.add("poly", (left, y - POLY_HALF, right, y + POLY_HALF), net)


def gate_span(canvas, device):
    x, strip = canvas.gate_x(device)
    left, right, width = strip.gates[device]
    bottom, top = strip.bottom_top(width)
    return x, left, right, bottom, top


def shifter(canvas, strips, at):
    upper, lower = strips["shifter_upper"], strips["shifter_lower"]
    lower_top = lower.bottom_top(lower.gates["MN4.1"][2])[1]
    upper_bottom = upper.bottom_top(upper.gates["MP4"][2])[0]

    # MN4's fingers on a bar over the strip, clkb's contact over the VSS column between the ls columns
    bar_y = lower_top + RULES["Gat_d"] + POLY_HALF
    bar(canvas, "clkb", lower.gates["MN4.1"][0], lower.gates["MN4.3"][1], bar_y)
    at["clkb"] = (lower.x["VSS"][0], lower_top + RULES["Cnt_e"] + CONTACT // 2)
    poly_contact(canvas, "clkb", *at["clkb"])
    canvas.add("poly", (at["clkb"][0] - POLY_HALF, bar_y, at["clkb"][0] + POLY_HALF, at["clkb"][1]), "clkb")

    # MN3's fingers and MN2 on a bar to CLK's contact beyond the strip
    bar(canvas, "CLK", lower.gates["MN3.1"][0], at["clk"], bar_y)
    x, left, right, bottom, top = gate_span(canvas, "MN2")
    canvas.add("poly", (left, top, right, bar_y + POLY_HALF), "CLK")
    at["clk_high"] = bar_y
    poly_contact(canvas, "CLK", at["clk"], bar_y)

    # ls joins its columns and MP3's gate on a line clear above clkb's pad
    ls_y = at["clkb"][1] + PAD // 2 + RULES["M1_b"] + HALF
    column, _, low_top = lower.metal("ls", 0)
    _, high_bottom, _ = upper.metal("ls")
    canvas.m1("ls", [(column, low_top - HALF), (column, high_bottom + HALF)])
    second, _, second_top = lower.metal("ls", 1)
    canvas.m1("ls", [(second, second_top - HALF), (second, ls_y)])
    riser = lower.x["lsb"][0]
    mp3 = riser - HALF - RULES["M1_b"] - PAD // 2
    x, left, right, bottom, top = gate_span(canvas, "MP3")
    canvas.add("poly", (left, ls_y - POLY_PAD // 2, right, bottom), "ls")
    poly_contact(canvas, "ls", mp3, ls_y)
    canvas.m1("ls", [(column, ls_y), (mp3, ls_y)])

    # lsb from its NMOS column up to its PMOS column, and MP4's gate on the Metal2 track over the PMOS
    _, _, lsb_top = lower.metal("lsb")
    lsb_column, lsb_bottom, _ = upper.metal("lsb")
    jog = lsb_bottom - RULES["M1_b"]
    canvas.m1("lsb", [(riser, lsb_top - HALF), (riser, jog), (lsb_column, jog), (lsb_column, lsb_bottom + HALF)])
    canvas.via1("lsb", lsb_column, TOP_TRACK)
    x, left, right, bottom, top = gate_span(canvas, "MP4")
    mp4_y = upper_bottom - RULES["Cnt_e"] - CONTACT // 2
    canvas.add("poly", (left, mp4_y - POLY_PAD // 2, right, bottom), "lsb")
    poly_contact(canvas, "lsb", x, mp4_y)
    canvas.via1("lsb", x, mp4_y, along="square")
    canvas.m2("lsb", [(x, mp4_y), (x, TOP_TRACK), (lsb_column, TOP_TRACK)])
    at["lsb_left"] = lsb_column


def island(canvas, strips, at):
    island, lower = strips["island"], strips["shifter_lower"]
    tap, tap_y = at["tap"], at["tap_y"]

    # VDDL from the tie to the near source, under the strip to the far one, and up to the Metal3 rail
    near, near_bottom, _ = island.metal("VDDL", 0)
    far, far_bottom, _ = island.metal("VDDL", 1)
    strap = RAIL_HALF + RULES["M1_e"] + HALF
    canvas.m1("VDDL", [(tap, tap_y), (near, tap_y)])
    canvas.m1("VDDL", [(near, near_bottom + HALF), (near, strap), (far, strap), (far, far_bottom + HALF)])
    canvas.m1("VDDL", [(tap, tap_y), (tap, RAIL)])
    canvas.via1("VDDL", tap, RAIL, along="square")
    canvas.via2("VDDL", tap, RAIL)
    # the Metal2 between the vias meets Mn_d along the rail, so that clkb's track passes under it
    canvas.add("m2", (tap - VIA_PAD // 2 - 115, RAIL - VIA_PAD // 2, tap + VIA_PAD // 2 + 115, RAIL + VIA_PAD // 2),
               "VDDL")

    # MP2's fingers on a bar under the strip, to CLK's contact left of the island
    island_bottom = island.bottom_top(island.gates["MP2.1"][2])[0]
    low_bar = island_bottom - RULES["Gat_d"] - POLY_HALF
    bar(canvas, "CLK", at["clk"], island.gates["MP2.1"][1], low_bar)
    poly_contact(canvas, "CLK", at["clk"], low_bar)
    canvas.pin("CLK", (at["clk"] - HALF, low_bar, at["clk"] + HALF, at["clk_high"]))

    # clkb from the island's column on a Metal2 track over the VDDL via pad to the CLK inverter's column and MN4's
    # pad, so that no Metal2 crosses CLK's pin
    track = RAIL + VIA_PAD // 2 + RULES["Mn_b"] + RULES["Mn_a"] // 2
    column, _, top = island.metal("clkb")
    canvas.m1("clkb", [(column, top - HALF), (column, track)])
    canvas.via1("clkb", column, track)
    inverter, _, inverter_top = lower.metal("clkb")
    canvas.m1("clkb", [(inverter, inverter_top - HALF), (inverter, track)])
    canvas.via1("clkb", inverter, track)
    x, y = at["clkb"]
    canvas.via1("clkb", x, y, along="square")
    canvas.m2("clkb", [(column, track), (x, track), (x, y)])


def inputs(canvas, strips, at):
    island, inverter, pair = strips["island"], strips["input"], strips["pair"]
    island_top = island.bottom_top(island.gates["MP1"][2])[1]
    pair_top = pair.bottom_top(pair.gates["MN8"][2])[1]

    # D on a poly bar from MP1 over the island through MN1 to MN8, under the VSS drop
    d_y = max(island_top, pair_top) + RULES["Gat_d"] + POLY_HALF
    if d_y + POLY_HALF + RULES["Gat_d"] > ABOVE_ISLAND:
        raise LayoutError(f"D's bar at {d_y} comes near the input NMOS")
    x, left, right, bottom, top = gate_span(canvas, "MP1")
    canvas.add("poly", (left, top, right, d_y + POLY_HALF), "D")
    x, left, right, bottom, top = gate_span(canvas, "MN1")
    canvas.add("poly", (left, d_y - POLY_HALF, right, bottom), "D")
    mn8 = canvas.gate_x("MN8")[0]
    bar(canvas, "D", island.gates["MP1"][0], mn8 + POLY_HALF, d_y)
    x, left, right, bottom, top = gate_span(canvas, "MN8")
    canvas.add("poly", (left, top, right, d_y + POLY_HALF), "D")

    # D's pin on a contact between the VSS drop and the input pair, a Metal1 line that reaches down under db's
    # Metal2 track, so that a router finds room for a via on it
    d_x = at["drop"] + HALF + RULES["M1_b"] + HALF
    poly_contact(canvas, "D", d_x, d_y, metal="y")
    reach = up(-(-AREAS["M1_d"] // RULES["M1_a"]) // 2 + 1)
    access = pair_top + RULES["Cnt_e"] + CONTACT // 2 - RULES["Mn_a"] // 2 - RULES["Mn_b"] - VIA_SIDE
    canvas.pin("D", (d_x - HALF, access - PAD // 2, d_x + HALF, d_y + reach))
    # the foot of the line widens to the input pair's n1 via, so that a via and its Metal1 fit off the tracks too
    n1_via = pair.x["n1"][0] - VIA_PAD // 2
    canvas.add("m1", (d_x - HALF, access - PAD // 2, n1_via - RULES["M1_b"], access + PAD // 2), "D")
    if d_x + POLY_PAD // 2 + RULES["Gat_d"] > pair.x["n1"][0] - CONTACT // 2 - RULES["Cnt_c"]:
        raise LayoutError("D's contact comes near the input pair")

    # db up from the island to the input NMOS, and on a Metal2 track over the channel to MN9
    column, _, low_top = island.metal("db")
    _, high_bottom, _ = inverter.metal("db")
    canvas.m1("db", [(column, low_top - HALF), (column, high_bottom + HALF)])
    at["db_track"] = pair_top + RULES["Cnt_e"] + CONTACT // 2
    canvas.via1("db", column, at["db_track"])
    mn9 = canvas.gate_x("MN9")[0]
    canvas.gate_contact("MN9", y=at["db_track"])
    canvas.via1("db", mn9, at["db_track"], along="square")
    canvas.m2("db", [(column, at["db_track"]), (mn9, at["db_track"])])

    # the VSS of the input and clkh inverters drops to the rail right of the island
    _, _, clock_top = strips["clock"].metal("VSS")
    canvas.m1("VSS", [(at["drop"], clock_top - HALF), (at["drop"], 0)])


def clock(canvas, strips, at):
    pair, clock_lower, precharge = strips["pair"], strips["clock"], strips["precharge"]

    # MN10's fingers on a bar over the input pair, up to a contact over MN10.1, away from MP5's pad
    pair_top = pair.bottom_top(pair.gates["MN10.1"][2])[1]
    bar_y = pair_top + RULES["Gat_d"] + POLY_HALF
    bar(canvas, "clkh", pair.gates["MN10.1"][0], pair.gates["MN10.2"][1], bar_y)
    ground = canvas.gate_x("MN10.1")[0]
    canvas.add("poly", (ground - POLY_HALF, bar_y, ground + POLY_HALF, at["db_track"]), "clkh")
    poly_contact(canvas, "clkh", ground, at["db_track"])

    # clkh from its NMOS and MN10's pad on a line over the channel to its PMOS column
    clkh_column, clkh_bottom, _ = precharge.metal("clkh")
    column, low, top = clock_lower.metal("clkh")
    line_y = (low + top) // 2
    canvas.m1("clkh", [(column, line_y), (clkh_column, line_y), (clkh_column, clkh_bottom + HALF)])
    canvas.m1("clkh", [(ground, at["db_track"]), (ground, line_y)])

    # lsb from the shifter on the track over the PMOS to MN5's pad, and down beside it to MP5 over MN9's pad
    clock_top = clock_lower.bottom_top(clock_lower.gates["MN5"][2])[1]
    mn5 = canvas.gate_x("MN5")[0]
    _, _, column_top = clock_lower.metal("VSS")
    mn5_y = max(clock_top + RULES["Cnt_e"] + CONTACT // 2, column_top + RULES["M1_b"] + PAD // 2)
    canvas.gate_contact("MN5", y=mn5_y)
    canvas.via1("lsb", mn5, mn5_y, along="square")
    canvas.m2("lsb", [(mn5, TOP_TRACK), (mn5, mn5_y)])
    # MP5's pad stands left of MN9's, far enough that the two keep Gat_b across the corner, with its via's Metal2
    # Mn_b above MN9's
    mp5_line = canvas.gate_x("MP5")[0]
    mn9_pad = canvas.gate_x("MN9")[0] - POLY_PAD // 2
    at["mp5"] = at["db_track"] + VIA_PAD // 2 + RULES["Mn_b"] + VIA_SIDE // 2
    rise = at["mp5"] - POLY_PAD // 2 - at["db_track"] - POLY_PAD // 2
    across = up(math.isqrt(max(0, RULES["Gat_b"] ** 2 - rise ** 2)) + 1)
    mp5 = min(mp5_line, mn9_pad - across - POLY_PAD // 2)
    # the jog runs along the pad's top edge, so that no notch opens between the pad and MP5's line
    canvas.gate_contact("MP5", y=at["mp5"], dx=mp5 - mp5_line, bend=at["mp5"] + POLY_PAD // 2 - POLY_HALF)
    canvas.via1("lsb", mp5, at["mp5"])
    canvas.m2("lsb", [(at["lsb_left"], TOP_TRACK), (mn5, TOP_TRACK), (mn5, at["mp5"]), (mp5, at["mp5"])])
    at["mp5_top"] = at["mp5"] + PAD // 2


def sense(canvas, strips, at):
    pair, cross, precharge, output = strips["pair"], strips["cross"], strips["precharge"], strips["output"]
    cross_top = cross.bottom_top(cross.gates["MN6"][2])[1]

    # n3 joins its columns and n2 the pair's to the cross-coupled strip on the low track, n1 on a second one
    for net, strip, index in (("n3", pair, 0), ("n3", pair, 1), ("n2", pair, 0), ("n2", cross, 0)):
        x = strip.x[net][index]
        canvas.via1(net, x, LOW_TRACK, along="y")
    # the via on the short n2 column takes a pad of M1_d's area up the column
    x, _, top = cross.metal("n2")
    low = LOW_TRACK - VIA_PAD // 2
    canvas.add("m1", (x - VIA_SIDE // 2, low, x + VIA_SIDE // 2, low + up(-(-AREAS["M1_d"] // VIA_SIDE))), "n2")
    canvas.m2("n3", [(pair.x["n3"][0], LOW_TRACK), (pair.x["n3"][1], LOW_TRACK)])
    canvas.m2("n2", [(pair.x["n2"][0], LOW_TRACK), (cross.x["n2"][0], LOW_TRACK)])
    n1_track = LOW_TRACK + VIA_PAD // 2 + RULES["Mn_b"] + VIA_SIDE // 2
    for strip in (pair, cross):
        x, _, top = strip.metal("n1")
        canvas.m1("n1", [(x, top - HALF), (x, n1_track)])
        canvas.via1("n1", x, n1_track)
    canvas.m2("n1", [(pair.x["n1"][0], n1_track), (cross.x["n1"][0], n1_track)])
    at["rb_track"] = n1_track

    # rb's gates MN6 and MP8 share a line; rb reaches it on Metal1 from its NMOS column, clear above n1's via
    canvas.join_gates("MP8", "MN6")
    sb, sb_bottom, sb_top = cross.metal("sb")
    rb_x = sb + HALF + RULES["M1_b"] + CAP
    rb_y = n1_track + VIA_SIDE // 2 + RULES["M1_b"] + CONTACT // 2
    poly_contact(canvas, "rb", rb_x, rb_y, metal="x")
    x, left, right, bottom, top = gate_span(canvas, "MN6")
    canvas.add("poly", (left, rb_y - POLY_PAD // 2, rb_x, rb_y + POLY_PAD // 2), "rb")
    rb_low, _, rb_low_top = cross.metal("rb")
    canvas.m1("rb", [(rb_x, rb_y), (rb_low, rb_y)])

    # sb's gates MN7 and MP9 meet on a bar high under MP9, above the leaker's contact; sb reaches MN7's line on
    # Metal1 clear above rb's line and clear of rb's column
    mp9, _, _, mp9_bottom, _ = gate_span(canvas, "MP9")
    mn7, mn7_left, mn7_right, _, mn7_top = gate_span(canvas, "MN7")
    sb_bar = mp9_bottom - RULES["Gat_d"] - POLY_HALF
    canvas.join_gates("MP9", "MN7", bend=sb_bar)
    sb_y = rb_y + CONTACT // 2 + RULES["M1_b"] + CAP
    sb_x = rb_low - HALF - RULES["M1_b"] - HALF
    poly_contact(canvas, "sb", sb_x, sb_y, metal="y")
    canvas.add("poly", (sb_x, sb_y - POLY_PAD // 2, mn7_right, sb_y + POLY_PAD // 2), "sb")
    canvas.m1("sb", [(sb, sb_y), (sb_x, sb_y)])

    # sb straight up to its PMOS column, rb up and over to its own
    _, high_bottom, _ = precharge.metal("sb")
    canvas.m1("sb", [(sb, sb_top - HALF), (sb, high_bottom + HALF)])
    rb_high, rb_high_bottom, _ = output.metal("rb")
    at["rb_joins"] = (rb_low, rb_low_top, rb_high, rb_high_bottom)

    # the leaker's gate rises between the cross-coupled lines to a contact under sb's bar, joined to VDD
    leaker, left, right, bottom, top = gate_span(canvas, "MN11")
    vdd_y = sb_bar - POLY_HALF - RULES["Gat_b"] - POLY_PAD // 2
    line(canvas, "VDD", leaker, top, vdd_y)
    poly_contact(canvas, "VDD", leaker, vdd_y, metal="x")
    vdd = precharge.x["VDD"][1]
    _, vdd_bottom, _ = precharge.metal("VDD", 1)
    canvas.m1("VDD", [(leaker, vdd_y), (vdd, vdd_y), (vdd, vdd_bottom + HALF)])

    # MP6 takes clkh on Metal1 from clkh's column, clear above MP5's pad and left of sb's column
    clkh_column = precharge.x["clkh"][0]
    mp6_line, _, _, _, _ = gate_span(canvas, "MP6")
    mp6_x = min(mp6_line, sb - HALF - RULES["M1_b"] - HALF)
    mp6_y = at["mp5_top"] + RULES["M1_b"] + HALF
    vdd_activ = precharge.bottom_top(precharge.gates["MP5"][2])[0]
    if mp6_y + POLY_PAD // 2 + RULES["Gat_d"] > vdd_activ:
        raise LayoutError(f"MP6's contact at {mp6_y} comes near MP5's diffusion")
    canvas.gate_contact("MP6", y=mp6_y, dx=mp6_x - mp6_line, metal_pad=False, endcaps="y")
    _, clkh_bottom, clkh_top = precharge.metal("clkh")
    canvas.m1("clkh", [(clkh_column, clkh_bottom + HALF), (clkh_column, mp6_y), (mp6_x, mp6_y)])

    # MP7's contact pad fills the gap between rb's upper column and the VDD column, under the VDD column
    mp7 = canvas.gate_x("MP7")[0]
    if mp7 - POLY_PAD // 2 - RULES["Gat_b"] < mn7 + POLY_HALF:
        raise LayoutError("MP7's pad comes near sb's bar")
    rb_right = output.x["rb"][0] + HALF + RULES["M1_b"]
    vdd_left = output.x["VDD"][1] - HALF - RULES["M1_b"]
    _, vdd_low, _ = output.metal("VDD", 1)
    pad_top = vdd_low - RULES["M1_b"]
    pad_bottom = pad_top - up(-(-AREAS["M1_d"] // (vdd_left - rb_right)))
    mp7_y = min(output.bottom_top(output.gates["MP7"][2])[0] - RULES["Cnt_e"] - CONTACT // 2,
                pad_top - VIA_PAD // 2)
    canvas.gate_contact("MP7", y=mp7_y, metal_pad=False, endcaps="y")
    canvas.add("m1", (rb_right, pad_bottom, vdd_left, pad_top), "clkh")
    canvas.via1("clkh", mp7, mp7_y, along="y")
    at["mp7_bottom"] = pad_bottom
    canvas.via1("clkh", clkh_column, (clkh_bottom + clkh_top) // 2)
    rb_low, rb_low_top, rb_high, rb_high_bottom = at["rb_joins"]
    jog = min(pad_bottom, mp7_y - VIA_PAD // 2) - RULES["M1_b"] - HALF
    canvas.m1("rb", [(rb_low, rb_low_top - HALF), (rb_low, jog), (rb_high, jog), (rb_high, rb_high_bottom + HALF)])
    canvas.m2("clkh", [(clkh_column, (clkh_bottom + clkh_top) // 2), (clkh_column, mp7_y), (mp7, mp7_y)])

    # sb and rb to the latch on Metal2
    at["sb_track"] = sb_y
    canvas.via1("sb", sb, at["sb_track"], along="y")
    canvas.via1("rb", rb_low, at["rb_track"], along="y")
    at["sb"], at["rb"] = sb, rb_low


def latch(canvas, strips, at):
    low, output = strips["latch"], strips["output"]

    # sb's, Q's and rb's pairs share straight lines, and qb's pair, 30 nm apart, meet on a bar
    for upper, lower in (("MP10", "MN12"), ("MP13", "MN15"), ("MP12", "MN14")):
        canvas.join_gates(upper, lower)
    # the bar stays below the wide Q column's diffusion beside MP11
    _, _, _, q_bottom, _ = gate_span(canvas, "MP10")
    qb_bar = q_bottom - RULES["Gat_d"] - POLY_HALF
    canvas.join_gates("MP11", "MN13", bend=qb_bar)

    # the unconnected columns n4 and n5 take pads of M1_d's area, low in the strip
    for net in ("n4", "n5"):
        x, bottom, _ = low.metal(net)
        canvas.add("m1", (x - PAD // 2, bottom, x + PAD // 2, bottom + PAD), net)

    # rb's contact right of qb's lower column, clear above n5's pad, on Metal2 from the sense amplifier
    qb_low, _, _ = low.metal("qb")
    rb_line = canvas.gate_x("MP12")[0]
    n5, n5_bottom, _ = low.metal("n5")
    mn15_left = canvas.gate_x("MN15")[0] - POLY_HALF
    rb_x = min(mn15_left - RULES["Gat_b"] - POLY_PAD // 2, qb_low + HALF + RULES["M1_b"] + PAD // 2)
    rb_y = max(n5_bottom + PAD + RULES["M1_b"] + PAD // 2, at["rb_track"])
    canvas.gate_contact("MP12", y=rb_y, dx=rb_x - rb_line, metal_pad=False, endcaps="y")
    pad_left = qb_low + HALF + RULES["M1_b"]
    canvas.add("m1", (pad_left, rb_y - PAD // 2, pad_left + PAD, rb_y + PAD // 2), "rb")
    canvas.via1("rb", rb_x, rb_y, along="y")
    canvas.m2("rb", [(at["rb"], at["rb_track"]), (rb_x, at["rb_track"]), (rb_x, rb_y)])
    at["latch_rb_top"] = rb_y + PAD // 2

    # Q from its NMOS column at the right end up to a jog under the wide VDD column above it, and over to its PMOS
    # column
    q_low, q_low_bottom, q_low_top = low.metal("Q")
    q_high, q_high_bottom, _ = output.metal("Q")
    _, vdd_bottom, _ = output.metal("VDD", 3)
    q_jog = vdd_bottom - RULES["M1_b"] - HALF
    canvas.m1("Q", [(q_low, q_low_top - HALF), (q_low, q_jog), (q_high, q_jog), (q_high, q_high_bottom + HALF)])
    canvas.pin("Q", (q_low - HALF, q_low_bottom, q_low + HALF, q_jog + HALF))

    # sb's contact left of Q's column, under the jog, reached from the sense amplifier on Metal2
    sb_line = canvas.gate_x("MP10")[0]
    n4, _, _ = low.metal("n4")
    pad_right = q_low - HALF - RULES["M1_b"]
    pad_left = n4 - HALF
    sb_y = q_jog - HALF - RULES["M1_b"] - PAD // 2
    sb_x = pad_right - VIA_SIDE // 2
    canvas.gate_contact("MP10", y=sb_y, dx=sb_x - sb_line, metal_pad=False, endcaps="y")
    canvas.add("m1", (pad_left, sb_y - PAD // 2, pad_right, sb_y + PAD // 2), "sb")
    canvas.via1("sb", sb_x, sb_y, along="y")
    canvas.m2("sb", [(at["sb"], at["sb_track"]), (sb_x, at["sb_track"]), (sb_x, sb_y)])

    # qb from both its columns to a line that runs left of Q's columns to qb's line
    qb_high, qb_high_bottom, _ = output.metal("qb")
    qb_low, _, qb_low_top = low.metal("qb")
    qb_y = at["latch_rb_top"] + RULES["M1_b"] + HALF
    qb_x = q_high - HALF - RULES["M1_b"] - CONTACT // 2
    mn13 = canvas.gate_x("MN13")[0]
    canvas.gate_contact("MN13", y=qb_y, dx=qb_x - mn13, metal_pad=False, endcaps="y")
    canvas.m1("qb", [(qb_low, qb_low_top - HALF), (qb_low, qb_y), (qb_x, qb_y)])
    canvas.m1("qb", [(qb_high, qb_y), (qb_high, qb_high_bottom + HALF)])

    # Q to its line above qb's, clear of qb's upper column
    q_line = canvas.gate_x("MP13")[0]
    q_x = qb_high + HALF + RULES["M1_b"] + CONTACT // 2
    q_y = max(qb_y + HALF + RULES["M1_b"] + CAP, q_jog)
    if q_y > output.bottom_top(output.gates["MP13"][2])[0] - RULES["Cnt_e"] - CONTACT // 2:
        raise LayoutError(f"Q's contact at {q_y} comes near MP13")
    canvas.gate_contact("MP13", y=q_y, dx=q_x - q_line, metal_pad=False, endcaps="y")
    canvas.m1("Q", [(q_high, q_y), (q_x, q_y)])

