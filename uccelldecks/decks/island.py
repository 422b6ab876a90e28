import math
import os
from dataclasses import dataclass

import klayout.db as db

from uccelldecks.decks.intent import DeckError
from uccelldecks.tech import ISLAND_EDGE, ISLAND_WINDOW, NWELL, PR_BOUNDARY, ROW_HEIGHT, RULES

NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dfrbp_1")
FILLERS = ("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1")


@dataclass
class Well:
    polygon: db.Polygon
    box: db.DBox
    distance: float | None
    nearest: db.DPoint | None
    cells: str | None
    too_close: bool


def read_gds(path):
    if not os.path.isfile(path):
        raise DeckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DeckError(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise DeckError(f"{path} holds no cell")
    return layout


def flat_region(layout, cell, *specs):
    region = db.Region()
    for spec in specs:
        index = layout.find_layer(*spec)
        if index is not None:
            region.insert(db.RecursiveShapeIterator(layout, cell, index))
    return region


def own_boundary(layout, cell):
    index = layout.find_layer(*PR_BOUNDARY)
    if index is None or cell.shapes(index).is_empty():
        return None
    return db.Region(cell.shapes(index)).bbox()


def is_row_cell(layout, cell):
    boundary = own_boundary(layout, cell)
    return boundary is not None and round(boundary.height() * layout.dbu * 1000) == ROW_HEIGHT


def measure_wells(layout, cell, vddh):
    # every NWell that is not on the VDDH net is measured against the VDDH wells (NW.b1)
    nwell = flat_region(layout, cell, NWELL).merged()
    wells = nwell.interacting(vddh)
    others = nwell.not_interacting(wells)
    dbu = layout.dbu
    spacing = RULES["NW_b1"] / 1000
    found = []
    for polygon in others.each():
        distance, nearest = least_distance(polygon, wells, dbu)
        found.append(Well(
            polygon=polygon, box=polygon.bbox().to_dtype(dbu),
            distance=None if distance is None else distance * dbu,
            nearest=None if nearest is None else nearest * dbu,
            cells=None if nearest is None else drawing_cells(layout, cell, nearest),
            too_close=distance is not None and distance < round(spacing / dbu)))
    return sorted(found, key=lambda item: (item.box.left, item.box.bottom))


def least_distance(polygon, wells, dbu):
    if wells.is_empty():
        return None, None
    # clip the wells to a window around the island: points of the clipped wells are real well
    # points, and any well point nearer than the window margin lies inside the window
    margin = round(2 * RULES["NW_b1"] / 1000 / dbu)
    while True:
        window = polygon.bbox().enlarged(margin, margin)
        near = wells & db.Region(window)
        covered = window.contains(wells.bbox().p1) and window.contains(wells.bbox().p2)
        best = None
        for edge in near.edges().each():
            for side in polygon.each_edge():
                candidate = edge_distance(side, edge)
                if best is None or candidate[0] < best[0]:
                    best = candidate
        if best is not None and (best[0] < margin or covered):
            return best
        margin *= 2


def edge_distance(island, well):
    if crosses(island, well):
        return 0.0, db.DPoint(island.p1.x, island.p1.y)
    best = None
    for point, edge, on_well in (
            (island.p1, well, True), (island.p2, well, True),
            (well.p1, island, False), (well.p2, island, False)):
        foot = closest_point(point, edge)
        distance = math.hypot(point.x - foot.x, point.y - foot.y)
        if best is None or distance < best[0]:
            best = (distance, foot if on_well else db.DPoint(point.x, point.y))
    return best


def closest_point(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    if length == 0:
        return db.DPoint(edge.p1.x, edge.p1.y)
    t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    t = min(1.0, max(0.0, t))
    return db.DPoint(edge.p1.x + t * dx, edge.p1.y + t * dy)


def crosses(first, second):
    def side(a, b, c):
        value = (b.x - a.x) * (c.y - a.y) - (b.y - a.y) * (c.x - a.x)
        return (value > 0) - (value < 0)

    return (side(first.p1, first.p2, second.p1) * side(first.p1, first.p2, second.p2) < 0
            and side(second.p1, second.p2, first.p1) * side(second.p1, second.p2, first.p2) < 0)


def window_findings(layout, top, polygon):
    # the window holds in the frame of each row cell that draws the island; other cells are named
    dbu = layout.dbu
    lowest = round(ISLAND_WINDOW[0] / 1000 / dbu)
    highest = round(ISLAND_WINDOW[1] / 1000 / dbu)
    edge = round(ISLAND_EDGE / 1000 / dbu)
    findings = []
    skipped = []
    for cell, trans in drawing_frames(layout, top, polygon):
        if not is_row_cell(layout, cell):
            skipped.append(cell.name)
            continue
        boundary = own_boundary(layout, cell)
        box = polygon.transformed(trans.inverted()).bbox()
        bottom = box.bottom - boundary.bottom
        top_edge = box.top - boundary.bottom
        left = box.left - boundary.left
        right = boundary.right - box.right
        frame = f"in the frame of {cell.name}"
        if bottom < lowest:
            findings.append(f"bottom at {bottom * dbu:.3f} um, below {lowest * dbu:.2f} um {frame}")
        if top_edge > highest:
            findings.append(f"top at {top_edge * dbu:.3f} um, above {highest * dbu:.2f} um {frame}")
        if left < edge:
            findings.append(f"{left * dbu:.3f} um from the left edge, under {edge * dbu:.2f} um {frame}")
        if right < edge:
            findings.append(f"{right * dbu:.3f} um from the right edge, under {edge * dbu:.2f} um {frame}")
    return findings, sorted(set(skipped))


def drawing_frames(layout, top, polygon):
    island = db.Region(polygon)
    frames = {}
    shapes = db.RecursiveShapeIterator(layout, top, layout.find_layer(*NWELL), polygon.bbox(), False)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            drawn = shape.polygon.transformed(shapes.trans())
            if not island.interacting(db.Region(drawn)).is_empty():
                frames[(shapes.cell_index(), str(shapes.trans()))] = (shapes.cell(), shapes.trans())
        shapes.next()
    return frames.values()


def drawing_cells(layout, top, point):
    probe = db.Box(math.floor(point.x) - 1, math.floor(point.y) - 1,
                   math.ceil(point.x) + 1, math.ceil(point.y) + 1)
    names = set()
    shapes = db.RecursiveShapeIterator(layout, top, layout.find_layer(*NWELL), probe, False)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            if shape.polygon.transformed(shapes.trans()).touches(db.Polygon(probe)):
                names.add(shapes.cell().name)
        shapes.next()
    return ", ".join(sorted(names))


def array_layout(layout, cell_name, kit):
    if layout.cell(cell_name) is None:
        raise DeckError(f"no cell {cell_name}")
    for name in NEIGHBOURS + FILLERS:
        if kit.cell(name) is None:
            raise DeckError(f"the kit GDS has no cell {name}")

    array = db.Layout()
    array.dbu = layout.dbu
    cells = {}
    for name, origin in [(cell_name, layout)] + [(name, kit) for name in NEIGHBOURS + FILLERS]:
        target = array.create_cell(name)
        target.copy_tree(origin.cell(name))
        boundary = own_boundary(array, target)
        if boundary is None:
            raise DeckError(f"{name} has no prBoundary")
        cells[name] = (target, boundary)

    _, row = cells[FILLERS[-1]]
    _, own = cells[cell_name]
    site = row.width()
    if own.height() != row.height():
        raise DeckError(
            f"{cell_name} is {own.height() * array.dbu:.3f} um high, the kit's rows "
            f"{row.height() * array.dbu:.3f} um")
    if own.width() % site:
        raise DeckError(f"{cell_name} is {own.width() * array.dbu:.3f} um wide, not whole sites")

    sites = own.width() // site
    fill = []
    for name in FILLERS:
        width = cells[name][1].width() // site
        fill += [name] * (sites // width)
        sites %= width

    # the bottom row holds the cell between kit neighbours in every pairing of flips; the
    # flipped row above repeats it with kit fill over the unflipped cells, so every cell
    # sees a kit cell or itself above
    bottom, above = [], []
    for flip in (False, True):
        for neighbour in NEIGHBOURS:
            for neighbour_flip in (False, True):
                bottom += [(neighbour, neighbour_flip), (cell_name, flip), (neighbour, neighbour_flip)]
                middle = [(name, False) for name in fill] if not flip else [(cell_name, False)]
                above += [(neighbour, neighbour_flip)] + middle + [(neighbour, neighbour_flip)]

    top = array.create_cell(f"{cell_name}_island_array")
    for sequence, flipped in ((bottom, False), (above, True)):
        x = 0
        for name, mirrored in sequence:
            target, boundary = cells[name]
            trans = placement(boundary, x, row.height(), mirrored, flipped)
            top.insert(db.CellInstArray(target.cell_index(), trans))
            x += boundary.width()

    for target, _ in cells.values():
        if target.parent_cells() == 0:
            array.prune_cell(target.cell_index(), -1)
    return array, top


def placement(boundary, x, height, mirrored, flipped):
    if mirrored and flipped:
        return db.Trans(db.Trans.R180, x + boundary.right, 2 * height + boundary.bottom)
    if mirrored:
        return db.Trans(db.Trans.M90, x + boundary.right, -boundary.bottom)
    if flipped:
        return db.Trans(db.Trans.M0, x - boundary.left, 2 * height + boundary.bottom)
    return db.Trans(db.Trans.R0, x - boundary.left, -boundary.bottom)
