from dataclasses import dataclass

import klayout.db as db


SITE = 480
HEIGHT = 3780
RAIL = 220
TAP = 150
WELL_BOTTOM = 1750
WELL_TOP = 4170
WELL_OVERHANG = 240
BAND = (1760, 3600)
TAP_BAND = 180
VDDL_RAIL = (1785, 1995)
ISLAND_WINDOW = (390, 1590)
WELL_SPACE = 1800
WELL_STRIP = 3390
METAL2_KEEPOUT = 430

CONTACT = 160
CONTACT_SPACE = 180
CONTACT_ENCLOSURE = 70
CONTACT_TO_GATE = 110
GATE_SPACE = 180
GATE_ENDCAP = 180
POLY_PAD = 300
POLY_CLEAR = 350
NMOS_CONTACT_ROW = 1400
PMOS_CONTACT_ROW = 2200
METAL1_ENDCAP = 50
METAL1 = 160
METAL2 = 200
VIA = 200
VIA_PAD = 290
SQUARE_PAD = 290
METAL1_AREA = 90000

DIFFUSION = {"n": "ndiff", "p": "pdiff"}
GATE = {"n": "nmos", "p": "pmos"}
DIFFUSION_CONTACT = {"n": "ndc", "p": "pdc"}


class LayoutError(ValueError):
    pass


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = None


class Strip:
    def __init__(self, kind, x, y, items, widths, lengths, contacted, spread):
        self.kind = kind
        self.items = items
        self.x = {}
        self.columns = []
        self.gates = {}
        self.shapes = []
        here = x
        for index, item in enumerate(items):
            if index % 2:
                length = lengths[item]
                self.gates[item] = (here, here + length, widths[item])
                here += length
                continue
            neighbours = [widths[items[j]] for j in (index - 1, index + 1) if 0 <= j < len(items)]
            height = max(neighbours)
            end = index in (0, len(items) - 1)
            if contacted[index]:
                height = max(height, CONTACT + 2 * CONTACT_ENCLOSURE)
                sides = []
                for j in (index - 1, index + 1):
                    if not 0 <= j < len(items):
                        sides.append(CONTACT_ENCLOSURE)
                        continue
                    gap = CONTACT_TO_GATE + spread.get(items[j], spread.get("*", 0))
                    # the wider diffusion steps back from a narrower gate so that its poly end keeps Gat.d
                    if widths[items[j]] < height:
                        gap = max(gap, 2 * CONTACT_ENCLOSURE)
                    sides.append(gap)
                left, right = sides
                centre = here + left + CONTACT // 2
                span = (here, here + left + CONTACT + right)
                self.columns.append((item, centre, height))
                self.x.setdefault(item, []).append(centre)
                steps = [widths[items[j]] if 0 <= j < len(items) and widths[items[j]] < height else None for j in (index - 1, index + 1)]
                inner = (span[0] + (CONTACT_ENCLOSURE if steps[0] else 0), span[1] - (CONTACT_ENCLOSURE if steps[1] else 0))
                for side, low in zip((span[0], span[1] - CONTACT_ENCLOSURE), steps):
                    if low:
                        self.shapes.append(((side, side + CONTACT_ENCLOSURE), low))
                self.shapes.append((inner, height))
                here = span[1]
                continue
            else:
                if end:
                    raise LayoutError(f"strip end {item} has no contact")
                span = (here, here + GATE_SPACE)
            self.shapes.append((span, height))
            here = span[1]
        self.right = here
        self.y = y
        for name, (left, right, width) in self.gates.items():
            self.shapes.append(((left, right), width))

    def column(self, net):
        for name, centre, height in self.columns:
            if name == net:
                return centre, self.bottom_top(height)
        raise LayoutError(f"no column of {net}")

    def top(self, net):
        return self.column(net)[1][1]

    def bottom(self, net):
        return self.column(net)[1][0]

    def bottom_top(self, height):
        if self.kind == "n":
            return self.y, self.y + height
        return self.y - height, self.y


class Canvas:
    def __init__(self, circuit, sites):
        self.circuit = circuit
        self.name = circuit.name
        self.width = sites * SITE
        self.shapes = []
        self.labels = []
        self.island = None
        self.strips = []
        self.gate_nets = {}

    def add(self, layer, box, net=None):
        x1, y1, x2, y2 = box
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box {box} in {self.name}")
        self.shapes.append(Shape(layer, (x1, y1, x2, y2), net))

    def strip(self, kind, x, y, items, spread=None, draw=True, contacts=None, contact_all=False):
        devices = self.circuit.devices
        widths, lengths = {}, {}
        # a device drawn as several fingers is named NAME.N in the strip and shares its width among them
        base = {item: item.split(".")[0] for item in items[1::2]}
        fingers = {name: list(base.values()).count(name) for name in base.values()}
        for index in range(1, len(items), 2):
            item = items[index]
            device = devices[base[item]]
            if device.kind != kind.rstrip("l"):
                raise LayoutError(f"{device.name} is not {kind}")
            ends = {items[index - 1], items[index + 1]}
            if ends != {device.drain, device.source}:
                raise LayoutError(f"{device.name} joins {device.drain} and {device.source}, not {sorted(ends)}")
            width = round(device.w / fingers[device.name] / 5) * 5
            if abs(width * fingers[device.name] - device.w) > device.w // 100:
                raise LayoutError(f"{device.name} does not split into {fingers[device.name]} fingers on the 5 nm grid")
            widths[item], lengths[item] = width, device.l
            self.gate_nets[item] = device.gate
        contacted = []
        for index in range(0, len(items), 2):
            net = items[index]
            near = {item.split(".")[0] for item in items[max(0, index - 1):index + 2]}
            outside = [t for t in self.circuit.terminals(net) if t[0] not in near]
            contacted.append(contact_all or bool(outside) or net in self.circuit.ports or index in (0, len(items) - 1))
        flags = {index: contacted[index // 2] for index in range(0, len(items), 2)}
        strip = Strip(kind.rstrip("l"), x, y, items, widths, lengths, flags, spread or {})
        if not draw:
            return strip
        self.strips.append(strip)
        diffusion, gate = DIFFUSION[strip.kind], GATE[strip.kind]
        for (left, right), height in strip.shapes:
            bottom, top = strip.bottom_top(height)
            self.add(diffusion, (left, bottom, right, top))
        for name, (left, right, width) in strip.gates.items():
            bottom, top = strip.bottom_top(width)
            self.add("poly", (left, bottom - GATE_ENDCAP, right, top + GATE_ENDCAP), self.gate_nets[name])
            self.add(gate, (left, bottom, right, top), self.gate_nets[name])
        for net, centre, height in strip.columns:
            bottom, top = strip.bottom_top(height)
            count = max(1, (height - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
            count = min(count, contacts or count)
            stack = count * CONTACT + (count - 1) * CONTACT_SPACE
            low = (bottom + top - stack) // 2
            for number in range(count):
                y = low + number * (CONTACT + CONTACT_SPACE)
                self.add(DIFFUSION_CONTACT[strip.kind], (centre - 80, y, centre + 80, y + CONTACT), net)
            self.add("m1", (centre - 80, low - METAL1_ENDCAP, centre + 80, low + stack + METAL1_ENDCAP), net)
        return strip

    def tie(self, *strips):
        for strip in strips:
            for net, centre, height in strip.columns:
                bottom, top = strip.bottom_top(height)
                if strip.kind == "p" and net == "VDD":
                    self.add("m1", (centre - 80, top - 100, centre + 80, HEIGHT), net)
                if strip.kind == "n" and net == "VSS":
                    self.add("m1", (centre - 80, 0, centre + 80, bottom + 100), net)

    def gate_x(self, device):
        for strip in self.strips:
            if device in strip.gates:
                left, right, width = strip.gates[device]
                return (left + right) // 2, strip
        raise LayoutError(f"{device} is in no strip")

    def gate_contact(self, device, y=None, dx=0, bend=None):
        x, strip = self.gate_x(device)
        left, right, width = strip.gates[device]
        bottom, top = strip.bottom_top(width)
        net = self.gate_nets[device]
        cx = x + dx
        if y is None:
            # clear the tallest diffusion of the strip, which may belong to a neighbour
            edges = [strip.bottom_top(height) for span, height in strip.shapes]
            if strip.kind == "n":
                y = max(max(edge[1] for edge in edges) + POLY_CLEAR, NMOS_CONTACT_ROW)
            else:
                y = min(min(edge[0] for edge in edges) - POLY_CLEAR, PMOS_CONTACT_ROW)
        # the jog to a shifted contact runs at the contact, or at bend to pass a neighbour's contact
        turn = y if bend is None else bend
        edge = top if y > top else bottom
        self.add("poly", (left, min(edge, turn), right, max(edge, turn)), net)
        if dx and bend is None:
            # the jog is as tall as the pad, so that no notch opens between the pad and the gate line
            self.add("poly", (min(x, cx) - 65, y - POLY_PAD // 2, max(x, cx) + 65, y + POLY_PAD // 2), net)
        elif dx:
            self.add("poly", (min(x, cx) - 65, turn - 65, max(x, cx) + 65, turn + 65), net)
            if turn != y:
                # as wide as the pad, so that the turn leaves no notch above it
                self.add("poly", (cx - POLY_PAD // 2, min(turn, y), cx + POLY_PAD // 2, max(turn, y) + 65), net)
        self.add("poly", (cx - POLY_PAD // 2, y - POLY_PAD // 2, cx + POLY_PAD // 2, y + POLY_PAD // 2), net)
        self.add("pc", (cx - 80, y - 80, cx + 80, y + 80), net)
        self.add("m1", (cx - 150, y - 150, cx + 150, y + 150), net)
        return cx, y

    def join_gates(self, upper, lower):
        # the gate lines join over the span they share, so gates of unequal length join too
        x1, strip1 = self.gate_x(upper)
        x2, strip2 = self.gate_x(lower)
        left, right, width1 = strip1.gates[upper]
        low, high, width2 = strip2.gates[lower]
        if min(right, high) - max(left, low) < 130 or self.gate_nets[upper] != self.gate_nets[lower]:
            raise LayoutError(f"{upper} and {lower} do not share a gate line")
        bottom = strip1.bottom_top(width1)[0]
        top = strip2.bottom_top(width2)[1]
        self.add("poly", (max(left, low), top, min(right, high), bottom), self.gate_nets[upper])

    def m1(self, net, points, width=METAL1):
        self._path("m1", net, points, width)

    def m2(self, net, points, width=METAL2):
        for x, y in points:
            if y - width // 2 < METAL2_KEEPOUT or y + width // 2 > HEIGHT - METAL2_KEEPOUT:
                raise LayoutError(f"Metal2 of {net} at y {y} is in the edge keep-out")
        self._path("m2", net, points, width)

    def _path(self, layer, net, points, width):
        half = width // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise LayoutError(f"{layer} segment of {net} is not Manhattan")
            self.add(layer, (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half), net)

    def via1(self, net, x, y, along="x"):
        long, short = {"x": (VIA_PAD, 210), "y": (210, VIA_PAD), "square": (SQUARE_PAD, SQUARE_PAD)}[along]
        self.add("via1", (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2), net)
        self.add("m1", (x - long // 2, y - short // 2, x + long // 2, y + short // 2), net)
        self.add("m2", (x - long // 2, y - short // 2, x + long // 2, y + short // 2), net)

    def via2(self, net, x, y):
        self.add("via2", (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2), net)
        self.add("m2", (x - VIA_PAD // 2, y - 105, x + VIA_PAD // 2, y + 105), net)

    def pin(self, name, box, layer="m1"):
        self.add(layer, box, name)
        self.labels.append((name, layer, box))

    def close(self):
        gaps = {"m1": 90, "m2": 105}
        kept = [shape for shape in self.shapes if shape.layer not in gaps or shape.net is None]
        for layer, gap in gaps.items():
            nets = sorted({shape.net for shape in self.shapes if shape.layer == layer and shape.net})
            for net in nets:
                region = db.Region()
                for shape in self.shapes:
                    if shape.layer == layer and shape.net == net:
                        region.insert(db.Box(*shape.box))
                closed = region.merged().sized(gap, gap, 6).sized(-gap, -gap, 6)
                for polygon in closed.each():
                    # a lone via pad on a one-contact column falls short of M1.d, so it is lengthened upwards
                    if layer == "m1" and polygon.area() < METAL1_AREA:
                        box = polygon.bbox()
                        top = box.bottom + -(-METAL1_AREA // box.width()) + 10
                        kept.append(Shape(layer, (box.left, box.bottom, box.right, top), net))
                    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                        box = piece.bbox()
                        kept.append(Shape(layer, (box.left, box.bottom, box.right, box.top), net))
        self.shapes = kept

    def frame(self, island=None):
        w = self.width
        self.add("m1", (0, -RAIL, w, RAIL), "VSS")
        self.add("m1", (0, HEIGHT - RAIL, w, HEIGHT + RAIL), "VDD")
        self.add("psd", (0, -TAP, w, TAP), "VSS")
        self.add("nsd", (0, HEIGHT - TAP, w, HEIGHT + TAP), "VDD")
        for k in range((w - 390) // SITE + 1):
            x = 160 + k * SITE
            self.add("psc", (x, -80, x + CONTACT, 80), "VSS")
            self.add("nsc", (x, HEIGHT - 80, x + CONTACT, HEIGHT + 80), "VDD")
        self.labels.append(("VSS", "m1", (0, -RAIL, w, RAIL)))
        self.labels.append(("VDD", "m1", (0, HEIGHT - RAIL, w, HEIGHT + RAIL)))
        if "VDDL" in self.circuit.ports:
            self.add("m3", (0, VDDL_RAIL[0], w, VDDL_RAIL[1]), "VDDL")
            self.labels.append(("VDDL", "m3", (0, VDDL_RAIL[0], w, VDDL_RAIL[1])))
        left, right = -WELL_OVERHANG, w + WELL_OVERHANG
        if island is None:
            self.add("nwell", (left, WELL_BOTTOM, right, WELL_TOP), "VDD")
            return
        x0, x1 = island
        y0, y1 = ISLAND_WINDOW
        if x0 < 2100 or x1 > w - 2100:
            raise LayoutError(f"island {x0}..{x1} is outside the window of {self.name}")
        self.island = (x0, y0, x1, y1)
        notch = (x0 - WELL_SPACE, x1 + WELL_SPACE)
        self.notch = notch
        self.add("nwell", (left, WELL_STRIP, right, WELL_TOP), "VDD")
        if notch[0] > left:
            self.add("nwell", (left, WELL_BOTTOM, notch[0], WELL_STRIP), "VDD")
        if notch[1] < right:
            self.add("nwell", (notch[1], WELL_BOTTOM, right, WELL_STRIP), "VDD")
        self.add("nwell", (x0, y0, x1, y1), "VDDL")

    def island_tap(self, x, y, height=420):
        self.add("nsd", (x - 150, y - height // 2, x + 150, y + height // 2), "VDDL")
        self.add("nsc", (x - 80, y - 80, x + 80, y + 80), "VDDL")
        self.add("m1", (x - 80, y - 130, x + 80, y + 130), "VDDL")
