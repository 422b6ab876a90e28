import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METALS = (
    ((8, 0), (8, 2), (8, 25)),
    ((10, 0), (10, 2), (10, 25)),
    ((30, 0), (30, 2), (30, 25)),
)
VIAS = ((19, 0), (29, 0))
PR_BOUNDARY = (189, 4)

RAIL_LABEL = "VDD"
ISLAND_LABEL = "VDDL"

# NW.b1 of the 'SG13G2 Layout Rules'; the window is the VDDL island row of "Row and supply
# conventions" in the uccelldecks architecture
SPACING_UM = 1.80
WINDOW_BOTTOM_UM = 0.39
WINDOW_TOP_UM = 1.59
WINDOW_EDGE_UM = 2.10

NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dfrbp_1")
FILLERS = ("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1")


class IslandError(Exception):
    pass


@dataclass
class Island:
    box: db.DBox
    distance: float | None
    nearest: db.DPoint | None
    nearest_cells: str | None
    too_close: bool
    window: list[str] = field(default_factory=list)

    @property
    def findings(self):
        return int(self.too_close) + len(self.window)


@dataclass
class Result:
    cell: str
    islands: list[Island]
    shorts: list[db.DPoint]

    @property
    def findings(self):
        return sum(island.findings for island in self.islands) + len(self.shorts)

    @property
    def least_distance(self):
        distances = [island.distance for island in self.islands if island.distance is not None]
        return min(distances) if distances else None


def read_gds(path):
    if not os.path.isfile(path):
        raise IslandError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise IslandError(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise IslandError(f"{path} holds no cell")
    return layout


def flat_region(layout, cell, *specs):
    region = db.Region()
    for spec in specs:
        index = layout.find_layer(*spec)
        if index is not None:
            region.insert(db.RecursiveShapeIterator(layout, cell, index))
    return region


def flat_texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Texts()
    return db.Texts(db.RecursiveShapeIterator(layout, cell, index))


def own_boundary(layout, cell):
    index = layout.find_layer(*PR_BOUNDARY)
    if index is None or cell.shapes(index).is_empty():
        return None
    return db.Region(cell.shapes(index)).bbox()


def check_cell(layout, cell):
    nwell = flat_region(layout, cell, NWELL).merged()
    ntap = (flat_region(layout, cell, ACTIV) & nwell) - flat_region(layout, cell, PSD)
    conductors = [
        ("nwell", nwell.dup()),
        ("ntap", ntap),
        ("cont", flat_region(layout, cell, CONT)),
        ("metal1", flat_region(layout, cell, *METALS[0][:2])),
        ("via1", flat_region(layout, cell, VIAS[0])),
        ("metal2", flat_region(layout, cell, *METALS[1][:2])),
        ("via2", flat_region(layout, cell, VIAS[1])),
        ("metal3", flat_region(layout, cell, *METALS[2][:2])),
    ]

    # trace the well ties
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in conductors:
        l2n.register(region, name)
        l2n.connect(region)
    for (_, lower), (_, upper) in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    # supply labels of each net
    labels = {}
    for (_, metal), (_, _, text_layer) in zip(conductors[3::2], METALS):
        for text in flat_texts(layout, cell, text_layer).each():
            if text.string not in (RAIL_LABEL, ISLAND_LABEL):
                continue
            net = l2n.probe_net(metal, db.Point(text.x, text.y))
            if net is None:
                continue
            labels.setdefault(net.cluster_id, (net, set(), text))[1].add(text.string)

    islands = db.Region()
    rail_wells = db.Region()
    shorts = []
    island_label_found = False
    for net, names, text in labels.values():
        wells = l2n.shapes_of_net(net, conductors[0][1], True)
        if ISLAND_LABEL in names:
            island_label_found = True
        if names == {ISLAND_LABEL}:
            islands += wells
        else:
            rail_wells += wells
        if len(names) > 1:
            shorts.append(db.DPoint(text.x * layout.dbu, text.y * layout.dbu))
    islands = nwell.interacting(islands)
    vddh = nwell.not_interacting(islands)

    untied = vddh.not_interacting(rail_wells)
    if not untied.is_empty() and not island_label_found:
        corner = untied.bbox().to_dtype(layout.dbu).p1
        raise IslandError(
            f"{cell.name}: the NWell at ({corner.x:.3f}, {corner.y:.3f}) um is reached by no "
            f"{RAIL_LABEL} label and no {ISLAND_LABEL} label is on any conductor, so an island "
            "cannot be told from a VDDH well")

    found = []
    for polygon in islands.each():
        distance, nearest = least_distance(polygon, vddh, layout.dbu)
        too_close = distance is not None and distance < round(SPACING_UM / layout.dbu)
        found.append(Island(
            box=polygon.bbox().to_dtype(layout.dbu),
            distance=None if distance is None else distance * layout.dbu,
            nearest=None if nearest is None else nearest * layout.dbu,
            nearest_cells=None if nearest is None else drawing_cells(layout, cell, nearest),
            too_close=too_close,
            window=window_findings(layout, cell, polygon)))
    found.sort(key=lambda island: (island.box.left, island.box.bottom))
    return Result(cell.name, found, shorts)


def least_distance(polygon, wells, dbu):
    if wells.is_empty():
        return None, None
    # clip the wells to a window around the island: points of the clipped wells are real well
    # points, and any well point nearer than the window margin lies inside the window
    margin = round(2 * SPACING_UM / dbu)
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
    dbu = layout.dbu
    lowest = round(WINDOW_BOTTOM_UM / dbu)
    highest = round(WINDOW_TOP_UM / dbu)
    edge = round(WINDOW_EDGE_UM / dbu)
    findings = []
    for cell, trans in drawing_frames(layout, top, polygon):
        boundary = own_boundary(layout, cell)
        if boundary is None:
            raise IslandError(f"{cell.name} draws a VDDL island but has no prBoundary")
        box = polygon.transformed(trans.inverted()).bbox()
        bottom = box.bottom - boundary.bottom
        top_edge = box.top - boundary.bottom
        left = box.left - boundary.left
        right = boundary.right - box.right
        frame = f"in the frame of {cell.name}"
        if bottom < lowest:
            findings.append(f"bottom at {bottom * dbu:.3f} um, below {WINDOW_BOTTOM_UM:.2f} um {frame}")
        if top_edge > highest:
            findings.append(f"top at {top_edge * dbu:.3f} um, above {WINDOW_TOP_UM:.2f} um {frame}")
        if left < edge:
            findings.append(
                f"{left * dbu:.3f} um from the left edge, under {WINDOW_EDGE_UM:.2f} um {frame}")
        if right < edge:
            findings.append(
                f"{right * dbu:.3f} um from the right edge, under {WINDOW_EDGE_UM:.2f} um {frame}")
    return findings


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
        raise IslandError(f"no cell {cell_name}")
    for name in NEIGHBOURS + FILLERS:
        if kit.cell(name) is None:
            raise IslandError(f"the kit GDS has no cell {name}")

    array = db.Layout()
    array.dbu = layout.dbu
    cells = {}
    for name, origin in [(cell_name, layout)] + [(name, kit) for name in NEIGHBOURS + FILLERS]:
        target = array.create_cell(name)
        target.copy_tree(origin.cell(name))
        boundary = own_boundary(array, target)
        if boundary is None:
            raise IslandError(f"{name} has no prBoundary")
        cells[name] = (target, boundary)

    _, row = cells[FILLERS[-1]]
    _, own = cells[cell_name]
    site = row.width()
    if own.height() != row.height():
        raise IslandError(
            f"{cell_name} is {own.height() * array.dbu:.3f} um high, the kit's rows "
            f"{row.height() * array.dbu:.3f} um")
    if own.width() % site:
        raise IslandError(f"{cell_name} is {own.width() * array.dbu:.3f} um wide, not whole sites")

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


def build_array(gds, cell_name, kit_gds, out_gds):
    array, top = array_layout(read_gds(gds), cell_name, read_gds(kit_gds))
    array.write(out_gds)
    return top.name


def describe(result):
    lines = []
    if not result.islands:
        lines.append(f"{result.cell}: no VDDL island")
    for island in result.islands:
        box = island.box
        where = f"{result.cell}: island ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"
        if island.distance is None:
            measure = "no VDDH NWell"
        else:
            measure = (f"{island.distance:.3f} um to the VDDH NWell of {island.nearest_cells} at "
                       f"({island.nearest.x:.3f}, {island.nearest.y:.3f})")
        notes = []
        if island.too_close:
            notes.append(f"NW.b1 finding: closer than {SPACING_UM:.2f} um")
        notes += [f"window finding: {text}" for text in island.window]
        lines.append(f"{where}: {measure}: {'; '.join(notes) if notes else 'clean'}")
    for point in result.shorts:
        lines.append(
            f"{result.cell}: supply short finding: one net carries {RAIL_LABEL} and "
            f"{ISLAND_LABEL} labels (label at {point.x:.3f}, {point.y:.3f})")
    least = result.least_distance
    lines.append(
        f"{result.cell}: islands {len(result.islands)}, least distance "
        f"{'none' if least is None else f'{least:.3f} um'}, findings {result.findings}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="uccelldecks check island",
        description="VDDL island spacing to VDDH NWell (NW.b1) and the island window")
    parser.add_argument("gds")
    parser.add_argument("--cell", nargs="+", action="extend", default=[], metavar="NAME")
    parser.add_argument("--array", action="store_true", help="check each cell abutted to kit cells")
    parser.add_argument("--kit", help="the kit's standard-cell GDS, for --array")
    parser.add_argument("--report")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    lines = [f"island check of {args.gds}"]
    errors = []
    findings = 0
    try:
        if args.array and not args.kit:
            raise IslandError("--array needs --kit")
        layout = read_gds(args.gds)
        kit = read_gds(args.kit) if args.array else None
        names = args.cell or [cell.name for cell in layout.top_cells()]
        for name in names:
            if layout.cell(name) is None:
                raise IslandError(f"no cell {name} in {args.gds}")
    except IslandError as error:
        errors.append(str(error))
        names = []

    for name in names:
        try:
            if args.array:
                array, top = array_layout(layout, name, kit)
                result = check_cell(array, top)
            else:
                result = check_cell(layout, layout.cell(name))
        except IslandError as error:
            errors.append(str(error))
            continue
        findings += result.findings
        for line in describe(result):
            print(line)
            lines.append(line)

    for error in errors:
        print(f"uccelldecks check island: cannot run: {error}", file=sys.stderr)
        lines.append(f"cannot run: {error}")
    status = 2 if errors else 1 if findings else 0
    lines.append(f"result: {['clean', 'findings', 'cannot run'][status]}")

    if args.report:
        try:
            with open(args.report, "w") as report:
                report.write("\n".join(lines) + "\n")
        except OSError as error:
            print(f"uccelldecks check island: cannot write the report: {error}", file=sys.stderr)
            return 2
    return status
