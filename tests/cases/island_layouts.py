import klayout.db as db

SITE = 0.48
HEIGHT = 3.78
RAIL_CENTRE = 1.89

NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
PR_BOUNDARY = (189, 4)

NAME = "uc_island_test"
ISLAND = (2.40, 0.39, 3.40, 1.59)


def box(layout, cell, spec, x0, y0, x1, y1):
    layer = layout.layer(*spec)
    cell.shapes(layer).insert(db.DBox(x0, y0, x1, y1))


def label(layout, cell, spec, text, x, y):
    layer = layout.layer(*spec)
    cell.shapes(layer).insert(db.DText(text, db.DTrans(x, y)))


def square(layout, cell, spec, x, y, half):
    box(layout, cell, spec, x - half, y - half, x + half, y + half)


def draw_cell(layout, name=NAME, sites=20, islands=(ISLAND,), wells=None, vddl_label=True, short=False):
    width = sites * SITE
    cell = layout.create_cell(name)
    if wells is None:
        wells = [(-0.24, 3.39, width + 0.24, 4.17)]
    box(layout, cell, PR_BOUNDARY, 0, 0, width, HEIGHT)

    # rails and their taps
    box(layout, cell, METAL1, 0, -0.22, width, 0.22)
    box(layout, cell, ACTIV, 0, -0.15, width, 0.15)
    box(layout, cell, PSD, -0.07, -0.18, width + 0.07, 0.18)
    label(layout, cell, METAL1_TEXT, "VSS", width / 2, 0)
    box(layout, cell, METAL1, 0, 3.56, width, 4.00)
    box(layout, cell, ACTIV, 0, 3.63, width, 3.93)
    label(layout, cell, METAL1_TEXT, "VDD", width / 2, HEIGHT)
    for site in range(sites):
        square(layout, cell, CONT, 0.24 + site * SITE, HEIGHT, 0.08)
        square(layout, cell, CONT, 0.24 + site * SITE, 0, 0.08)
    for well in wells:
        box(layout, cell, NWELL, *well)

    # VDDL rail and islands
    box(layout, cell, METAL3, 0, 1.785, width, 1.995)
    if vddl_label:
        label(layout, cell, METAL3_TEXT, "VDDL", width / 2, RAIL_CENTRE)
    for x0, y0, x1, y1 in islands:
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        box(layout, cell, NWELL, x0, y0, x1, y1)
        box(layout, cell, ACTIV, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
        square(layout, cell, CONT, x, y, 0.08)
        square(layout, cell, METAL1, x, y, 0.13)
        square(layout, cell, VIA1, x, y, 0.095)
        box(layout, cell, METAL2, x - 0.1, min(y, RAIL_CENTRE) - 0.1, x + 0.1, max(y, RAIL_CENTRE) + 0.1)
        square(layout, cell, VIA2, x, RAIL_CENTRE, 0.095)

    if short:
        x = width - 1.0
        square(layout, cell, VIA2, x, RAIL_CENTRE, 0.095)
        box(layout, cell, METAL2, x - 0.1, RAIL_CENTRE - 0.1, x + 0.1, HEIGHT + 0.1)
        square(layout, cell, VIA1, x, HEIGHT, 0.095)
    return cell


def write(path, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_cell(layout, **options)
    layout.write(str(path))
    return path
