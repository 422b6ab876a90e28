import klayout.db as db

NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)

# the VDDL island window of a row cell, in um
WINDOW = (0.39, 1.59)


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def cut_island_tie(source, target, cell):
    # uc_lcfff_x1 uses Via2 only to tie its VDDL net to the Metal3 rail, so deleting them cuts the tie
    layout = load(source)
    shapes = layout.cell(cell).shapes(layout.layer(*VIA2))
    count = shapes.size()
    shapes.clear()
    layout.write(str(target))
    return count


def move_island(source, target, cell, dy):
    layout = load(source)
    shapes = layout.cell(cell).shapes(layout.layer(*NWELL))
    island = db.DBox(-1e3, WINDOW[0], 1e3, WINDOW[1])
    moved = 0
    for shape in list(shapes.each()):
        box = shape.dbbox()
        if island.contains(box.p1) and island.contains(box.p2):
            shapes.transform(shape, db.DTrans(0, dy))
            moved += 1
    layout.write(str(target))
    return moved


def free_point(canvas, net, joined, reach=160):
    # a point on a Metal1 shape of the net that no Metal2 or Metal3 of a net outside the strap comes near
    others = [shape.box for shape in canvas.shapes if shape.layer in ("m2", "m3") and shape.net not in joined]
    for shape in canvas.shapes:
        if shape.layer != "m1" or shape.net != net:
            continue
        x1, y1, x2, y2 = shape.box
        for x in range(x1, x2 + 1, 20):
            for y in range(y1, y2 + 1, 20):
                if all(not (a - reach < x < c + reach and b - reach < y < d + reach) for a, b, c, d in others):
                    return x, y
    raise ValueError(f"no free point on {net}")


def strap(source, target, canvas, nets):
    # a via stack on each net up to one Metal4 strap, which shorts the nets together
    layout = load(source)
    cell = layout.cell(canvas.name)
    points = [free_point(canvas, net, set(nets)) for net in nets]
    dbu = layout.dbu
    for x, y in points:
        for spec, half in ((VIA1, 95), (METAL2, 150), (VIA2, 95), (METAL3, 150), (VIA3, 95), (METAL4, 150)):
            cell.shapes(layout.layer(*spec)).insert(db.Box(x - half, y - half, x + half, y + half))
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    cell.shapes(layout.layer(*METAL4)).insert(db.Box(min(xs) - 150, min(ys) - 150, max(xs) + 150, min(ys) + 150))
    for x, y in points:
        cell.shapes(layout.layer(*METAL4)).insert(db.Box(x - 150, min(ys) - 150, x + 150, y + 150))
    layout.write(str(target))
    return [(x * dbu, y * dbu) for x, y in points]
