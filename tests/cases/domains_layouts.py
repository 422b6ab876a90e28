import klayout.db as db

SITE = 0.48
HEIGHT = 3.78
NAME = "uc_domains_test"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)
PR_BOUNDARY = (189, 4)

# Metal2 tracks carry the nets; a terminal reaches its track by a vertical Metal1 stub and a Via1,
# and every device has a column of its own, so stubs of different nets never meet
TRACKS = (1.60, 1.90, 2.20, 1.30, 2.50, 1.00, 2.80, 0.70, 3.10)
SLOT = 1.40
NMOS_Y = 0.45
PMOS_Y = 2.30
VDDH_WELL = (1.75, 4.17)


class Sketch:
    def __init__(self, layout, name=NAME, sites=24, well=VDDH_WELL, split=None, vdd_label=True, boundary=True):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.width = sites * SITE
        self.tracks = {}
        self.next_x = 0.90
        if boundary:
            self.box(PR_BOUNDARY, 0, 0, self.width, HEIGHT)
        self.rails(vdd_label)
        if split is not None:
            # the VDDH well stops at x = split and leaves only its tap strip above an island beyond
            self.box(NWELL, -0.24, well[0], split, well[1])
            self.box(NWELL, split, 3.39, self.width + 0.24, well[1])
        elif well is not None:
            self.box(NWELL, -0.24, well[0], self.width + 0.24, well[1])

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    def rails(self, vdd_label=True):
        self.box(METAL1, 0, -0.22, self.width, 0.22)
        self.box(ACTIV, 0.10, -0.15, self.width - 0.10, 0.15)
        self.box(PSD, -0.07, -0.18, self.width + 0.07, 0.18)
        self.label(METAL1_TEXT, "VSS", self.width / 2, 0)
        self.box(METAL1, 0, 3.56, self.width, 4.00)
        self.box(ACTIV, 0.10, 3.63, self.width - 0.10, 3.93)
        if vdd_label:
            self.label(METAL1_TEXT, "VDD", self.width / 2, HEIGHT)
        for site in range(int(round(self.width / SITE))):
            self.square(CONT, 0.24 + site * SITE, 0, 0.08)
            self.square(CONT, 0.24 + site * SITE, HEIGHT, 0.08)

    def track(self, net, label=False):
        if net not in self.tracks:
            y = TRACKS[len(self.tracks)]
            self.tracks[net] = y
            self.box(METAL2, 0.10, y - 0.06, self.width - 0.10, y + 0.06)
            if label:
                self.label(METAL2_TEXT, net, 0.20, y)
        return self.tracks[net]

    def connect(self, net, x, y):
        # VDD and VSS are the Metal1 rails, every other net a Metal2 track
        if net == "VDD":
            target = HEIGHT
        elif net == "VSS":
            target = 0.0
        else:
            target = self.track(net)
            self.square(VIA1, x, target, 0.095)
        self.box(METAL1, x - 0.08, min(y, target) - 0.08, x + 0.08, max(y, target) + 0.08)

    def mos(self, kind, gate, source, drain, w=0.50, l=0.13, y=None, thick=False, x=None):
        if x is None:
            x = self.next_x
            self.next_x += SLOT
        y0 = y if y is not None else (PMOS_Y if kind == "pmos" else NMOS_Y)
        y1 = y0 + w
        self.box(ACTIV, x - 0.55, y0, x + 0.55, y1)
        if kind == "pmos":
            self.box(PSD, x - 0.65, y0 - 0.10, x + 0.65, y1 + 0.10)
        if thick:
            self.box(THICK_GATE_OX, x - 0.70, y0 - 0.30, x + 0.70, y1 + 0.30)

        # gate contact above devices in the lower half and below those in the upper half; the gate's
        # left edge stays on the grid so that L is drawn exactly
        pad = y1 + 0.35 if y0 < VDDH_WELL[0] else y0 - 0.35
        self.box(GATPOLY, x - 0.065, min(y0 - 0.18, pad), x - 0.065 + l, max(y1 + 0.18, pad))
        self.square(GATPOLY, x, pad, 0.15)
        self.square(CONT, x, pad, 0.08)
        self.square(METAL1, x, pad, 0.13)
        self.connect(gate, x, pad)

        # source on the left, drain on the right
        for net, column in ((source, x - 0.35), (drain, x + 0.35)):
            self.square(CONT, column, (y0 + y1) / 2, 0.08)
            self.square(METAL1, column, (y0 + y1) / 2, 0.13)
            self.connect(net, column, (y0 + y1) / 2)
        return x

    def tap(self, net, x, y):
        self.box(ACTIV, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.square(CONT, x, y, 0.08)
        self.square(METAL1, x, y, 0.13)
        self.connect(net, x, y)

    def island(self, x0, y0, x1, y1, tie="VDDL"):
        self.box(NWELL, x0, y0, x1, y1)
        if tie is not None:
            self.tap(tie, x1 - 0.35, y0 + 0.35)

    def island_pmos(self, gate, source, drain, x0, tie="VDDL"):
        # an island 2.0 um wide holding one PMOS beside its tie
        self.island(x0, 0.39, x0 + 2.00, 1.59, tie=tie)
        return self.mos("pmos", gate, source, drain, y=0.55, x=x0 + 0.75)

    def port(self, net):
        self.track(net)
        self.label(METAL2_TEXT, net, 0.20, self.tracks[net])


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, path):
    layout.write(str(path))
    return path


def draw(path, case, name=NAME):
    options = dict(case)
    build = options.pop("build")
    layout = new_layout()
    build(Sketch(layout, name, **options))
    return write(layout, path)


def nested(path, case, rotations):
    # the case cell under a parent, once plain and once mirrored in each rotation
    options = dict(case)
    build = options.pop("build")
    layout = new_layout()
    sketch = Sketch(layout, NAME, **options)
    build(sketch)
    top = layout.create_cell(f"{NAME}_parent")
    for number, rotation in enumerate(rotations):
        for mirror, y in ((False, 10.0), (True, -10.0)):
            top.insert(db.DCellInstArray(sketch.cell.cell_index(), db.DTrans(rotation, mirror, 20.0 * number, y)))
    return write(layout, path)


def inverter(sketch, gate, output, supply="VDD"):
    sketch.mos("pmos", gate, supply, output)
    sketch.mos("nmos", gate, "VSS", output)


def vddl_into_vddh_inverter():
    def build(sketch):
        sketch.port("D")
        inverter(sketch, "D", "Y")
    return dict(build=build)


def vddl_into_nmos_only():
    # pseudo-NMOS: the load's gate sits on VSS, so D reaches no PMOS gate
    def build(sketch):
        sketch.port("D")
        sketch.mos("nmos", "D", "VSS", "Y")
        sketch.mos("pmos", "VSS", "VDD", "Y")
    return dict(build=build)


def converter(count, w=0.30, l=0.13):
    def build(sketch):
        sketch.port("D")
        for _ in range(count):
            sketch.mos("pmos", "D", "VDD", "X", w=w, l=l)
        sketch.mos("nmos", "D", "VSS", "X")
    return dict(build=build)


def nmos_pass(restore=False):
    # D passes an NMOS whose gate is on VDD into N, which drives a VDDH inverter
    def build(sketch):
        sketch.port("D")
        sketch.mos("nmos", "VDD", "D", "N")
        inverter(sketch, "N", "Y")
        if restore:
            sketch.mos("pmos", "Y", "VDD", "N")
    return dict(build=build)


def two_passes(first, second):
    # N is reached from two ports through NMOS passes, drawn in the order given
    def build(sketch):
        for port in (first, second):
            sketch.port(port)
            sketch.mos("nmos", "VDD", port, "N")
        inverter(sketch, "N", "Y")
    return dict(build=build)


def vddl_gated_pass():
    # a pass whose gate swings to VDDL leaves at most VDDL on N, even from VDD
    def build(sketch):
        sketch.port("D")
        sketch.mos("nmos", "D", "VDD", "N")
        inverter(sketch, "N", "Y")
    return dict(build=build)


def pulled_down_only():
    # N is only ever pulled to VSS, so the PMOS it drives has a gate of unknown high level
    def build(sketch):
        sketch.port("D")
        sketch.mos("nmos", "D", "VSS", "N")
        inverter(sketch, "N", "Y")
    return dict(build=build)


def tied_low():
    # a diode-connected NMOS holds N low, as in the kit's tie cells
    def build(sketch):
        sketch.mos("nmos", "N", "VSS", "N")
        inverter(sketch, "N", "Y")
    return dict(build=build)


def lone_gate():
    # a gate across the end of its active area has one diffusion, so the extractor drops it
    def build(sketch):
        sketch.mos("pmos", "VSS", "VDD", "Y")
        sketch.box(ACTIV, 5.00, 2.30, 5.50, 2.80)
        sketch.box(PSD, 4.90, 2.20, 5.70, 2.90)
        sketch.box(GATPOLY, 5.30, 2.10, 5.60, 3.00)
    return dict(build=build)


def vddl_driver():
    # an island inverter on VDDL drives a VDDH inverter; its input sits on VSS, so the cell needs no port
    def build(sketch):
        sketch.track("VDDL", label=True)
        inverter(sketch, "L", "Y")
        sketch.mos("nmos", "VSS", "VSS", "L")
        sketch.island_pmos("VSS", "VDDL", "L", 4.60)
    return dict(build=build, split=2.00, sites=20)


def pmos_between_supplies(left, right):
    def build(sketch):
        sketch.track("VDDL", label=True)
        sketch.port("D")
        sketch.mos("pmos", "D", left, right)
    return dict(build=build)


def two_pullups(first, second):
    # N is pulled up through PMOS from both supplies, drawn in the order given
    def build(sketch):
        sketch.track("VDDL", label=True)
        for supply in (first, second):
            sketch.mos("pmos", "VSS", supply, "N")
        inverter(sketch, "N", "Y")
    return dict(build=build)


def well_supplies(shared, tie="VDDL"):
    # a VDDH inverter beside a VDDL PMOS that sits in the VDDH well when shared and else in an island
    def build(sketch):
        sketch.track("VDDL", label=True)
        sketch.port("D")
        inverter(sketch, "D", "Y")
        if shared:
            sketch.mos("pmos", "VSS", "VDDL", "Z")
        else:
            sketch.island_pmos("VSS", "VDDL", "Z", 4.60, tie=tie)
    return dict(build=build) if shared else dict(build=build, split=2.00, sites=20)


def vddl_strap(bottom=None, top=None, x=3.0):
    # a Metal1 strap on VDDL from its track towards a rail band
    def build(sketch):
        y = sketch.track("VDDL", label=True)
        sketch.square(VIA1, x, y, 0.095)
        low = y - 0.10 if bottom is None else bottom
        high = y + 0.10 if top is None else top
        sketch.box(METAL1, x - 0.08, low, x + 0.08, high)
    return dict(build=build)


def vddl_label_on_rail():
    def build(sketch):
        sketch.track("VDDL", label=True)
        sketch.label(METAL1_TEXT, "VDDL", 1.0, HEIGHT)
    return dict(build=build)


def rail_short_and_inverter(order):
    # the rail carries both supply labels, drawn in the order given, beside a D inverter on the rail
    def build(sketch):
        sketch.track("VDDL", label=True)
        for number, text in enumerate(order):
            sketch.label(METAL1_TEXT, text, 1.0 + number, HEIGHT)
        sketch.port("D")
        inverter(sketch, "D", "Y")
    return dict(build=build, vdd_label=False)


def island_cell(well_bottom, island=(2.40, 0.39, 3.40, 1.59)):
    # an island tied to VDDL under a VDDH well whose bottom sets the spacing
    def build(sketch):
        x0, y0, x1, y1 = island
        sketch.track("VDDL", label=True)
        sketch.island(x0, y0, x1, y1, tie=None)
        sketch.tap("VDDL", (x0 + x1) / 2, (y0 + y1) / 2)
    return dict(build=build, well=(well_bottom, 4.17), sites=20)


def port_on_supply(supply):
    # a VDDH inverter drives port Q, whose track is strapped to a supply when one is given
    def build(sketch):
        sketch.track("VDDL", label=True)
        sketch.port("D")
        inverter(sketch, "D", "Q")
        sketch.port("Q")
        y = sketch.tracks["Q"]
        if supply is None:
            return
        x = sketch.width - 1.0
        sketch.square(VIA1, x, y, 0.095)
        sketch.connect(supply, x, y)
    return dict(build=build)


def without_boundary(case):
    return dict(case, boundary=False)


def flattened(path, case, copies=2, name="uc_domains_block"):
    # copies of the case cell side by side, flattened into one top cell that keeps only its own labels
    options = dict(case)
    build = options.pop("build")
    layout = new_layout()
    sketch = Sketch(layout, NAME, **options)
    build(sketch)
    top = layout.create_cell(name)
    for number in range(copies):
        top.insert(db.DCellInstArray(sketch.cell.cell_index(), db.DTrans(number * (sketch.width + 5.0), 0)))
    top.flatten(True)
    return write(layout, path)


def relabel(path, old, new):
    layout = db.Layout()
    layout.read(str(path))
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string == old:
                    shape.text_string = new
    return write(layout, path)


def beside_kit_cell(path, case, kit_gds, kit_cell):
    # the case cell and a copy of a kit cell as two top cells of one GDS
    options = dict(case)
    build = options.pop("build")
    layout = new_layout()
    build(Sketch(layout, NAME, **options))
    kit = db.Layout()
    kit.read(str(kit_gds))
    layout.create_cell(kit_cell).copy_tree(kit.cell(kit_cell))
    return write(layout, path)
