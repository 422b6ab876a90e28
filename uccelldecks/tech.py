# rule values under their names in the SG13G2 Layout Rules, as the kit's rule table spells them
RULES = {
    "Act_a": 150,     # Activ width
    "Act_b": 210,     # Activ space
    "Gat_a": 130,     # GatPoly width
    "Gat_b": 180,     # GatPoly space
    "Gat_c": 180,     # GatPoly extension over Activ
    "Gat_d": 70,      # GatPoly space to Activ
    "Cnt_a": 160,     # Cont width, minimum and maximum
    "Cnt_b": 180,     # Cont space
    "Cnt_c": 70,      # Activ enclosure of Cont
    "Cnt_d": 70,      # GatPoly enclosure of Cont
    "Cnt_e": 140,     # Cont on GatPoly space to Activ
    "Cnt_f": 110,     # Cont on Activ space to GatPoly
    "M1_a": 160,      # Metal1 width
    "M1_b": 180,      # Metal1 space
    "M1_c1": 50,      # Metal1 endcap enclosure of Cont
    "M1_e": 220,      # Metal1 space beside a line wider than M1_e_w over a run longer than M1_e_cr
    "M1_e_w": 300,
    "M1_e_cr": 1000,
    "V1_a": 190,      # Via1 width, minimum and maximum
    "V1_c": 10,       # Metal1 enclosure of Via1
    "V1_c1": 50,      # Metal1 endcap enclosure of Via1
    "Mn_a": 200,      # Metal2 to Metal5 width
    "Mn_b": 210,      # Metal2 to Metal5 space
    "Mn_c": 5,        # Metal2 to Metal5 enclosure of the via below
    "NW_a": 620,      # NWell width
    "NW_b1": 1800,    # PWell width between NWells of different nets
    "NW_c": 310,      # NWell enclosure of P+ Activ
    "NW_d": 310,      # NWell space to N+ Activ
    "NW_e": 240,      # NWell enclosure of an NWell tie in N+ Activ
    "NW_f": 240,      # NWell space to a substrate tie in P+ Activ
    "pSD_c": 180,     # pSD enclosure of P+ Activ
    "pSD_i": 300,     # pSD enclosure of a PMOS gate
    "pSD_j": 300,     # pSD space to N+ Activ
}

AREAS = {
    "M1_d": 90000,    # Metal1 area, nm2
}

# GDS layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
PR_BOUNDARY = (189, 4)
DRAWING = 0
PIN = 2
TEXT = 25
METALS = ((METAL1[0], "metal1"), (METAL2[0], "metal2"), (METAL3[0], "metal3"), (METAL4[0], "metal4"),
          (METAL5[0], "metal5"))
VIAS = ((VIA1[0], "via1"), (VIA2[0], "via2"), (VIA3[0], "via3"), (VIA4[0], "via4"))

# row template of the kit's sg13g2_stdcell rows
SITE = 480
ROW_HEIGHT = 3780
RAIL_HALF = 220
RAIL_BANDS = ((-RAIL_HALF, RAIL_HALF), (ROW_HEIGHT - RAIL_HALF, ROW_HEIGHT + RAIL_HALF))
TAP_HALF = 150
TAP_PSD_HALF = 180
TAP_CONTACT_X = 160
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PSD_BAND = (1760, 3600)
PSD_BAND_OVERHANG = 70
METAL2_KEEPOUT = 430

# a kit neighbour's NWell reaches this far past its own edge
NEIGHBOUR_NWELL_OVERHANG = 300

# the flipped row above brings its NWell down to here in this cell's frame
FLIPPED_NWELL_BOTTOM = 2 * ROW_HEIGHT - NWELL_TOP

# VDDL supply
VDDL_RAIL = (1785, 1995)
ISLAND_WINDOW = (TAP_HALF + RULES["NW_f"], FLIPPED_NWELL_BOTTOM - RULES["NW_b1"])
ISLAND_EDGE = RULES["NW_b1"] + NEIGHBOUR_NWELL_OVERHANG

# supply names
RAIL_NET = "VDD"
GROUND_NET = "VSS"
LOW_NET = "VDDL"
KIT_PREFIX = "sg13g2_"
