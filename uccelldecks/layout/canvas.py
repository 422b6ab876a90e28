import math
from dataclasses import dataclass

import klayout.db as db

from uccelldecks.tech import (AREAS, ISLAND_EDGE, ISLAND_WINDOW, METAL2_KEEPOUT, NWELL_BOTTOM, NWELL_OVERHANG,
                              NWELL_TOP, RAIL_HALF, ROW_HEIGHT, RULES, SITE, TAP_CONTACT_X, TAP_HALF, VDDL_RAIL)

# gate contacts stand this far off the strip's diffusion, so that their Metal1 pad keeps M1_b to the column Metal1
POLY_CLEAR = 350
NMOS_CONTACT_ROW = 1400
PMOS_CONTACT_ROW = 2200

# Magic paints a via Mn_c wider on each side than the V1_a cut it writes to GDS
MAGIC_VIA = RULES["V1_a"] + 2 * RULES["Mn_c"]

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
    def __init__(self, kind, x, y, items, widths, lengths, contacted, spread, contacts=None, short=None):
        self.kind = kind
        self.contacts = contacts
        self.items = items
        self.short = short or {}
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
                height = max(height, RULES["Cnt_a"] + 2 * RULES["Cnt_c"])
                sides = []
                for j in (index - 1, index + 1):
                    if not 0 <= j < len(items):
                        sides.append(RULES["Cnt_c"])
                        continue
                    gap = RULES["Cnt_f"] + spread.get(items[j], spread.get("*", 0))
                    # the wider diffusion steps back from a narrower gate so that its poly end keeps Gat.d
                    if widths[items[j]] < height:
                        gap = max(gap, RULES["Gat_d"] + RULES["Cnt_c"])
                    sides.append(gap)
                left, right = sides
                centre = here + left + RULES["Cnt_a"] // 2
                span = (here, here + left + RULES["Cnt_a"] + right)
                self.columns.append((item, centre, height))
                self.x.setdefault(item, []).append(centre)
                steps = [widths[items[j]] if 0 <= j < len(items) and widths[items[j]] < height else None for j in (index - 1, index + 1)]
                inner = (span[0] + (RULES["Gat_d"] if steps[0] else 0), span[1] - (RULES["Gat_d"] if steps[1] else 0))
                for side, low in zip((span[0], span[1] - RULES["Gat_d"]), steps):
                    if low:
                        self.shapes.append(((side, side + RULES["Gat_d"]), low))
                self.shapes.append((inner, height))
                here = span[1]
                continue
            else:
                if end:
                    raise LayoutError(f"strip end {item} has no contact")
                span = (here, here + RULES["Gat_b"])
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

    def stack(self, net, height):
        # the contacts of a column, centred and at most the strip's limit, or for a short column a few at the edge
        # that faces the other row
        bottom, top = self.bottom_top(height)
        pitch = RULES["Cnt_a"] + RULES["Cnt_b"]
        count = max(1, (height - 2 * RULES["Cnt_c"] + RULES["Cnt_b"]) // pitch)
        count = min(count, self.short.get(net) or self.contacts or count)
        length = count * RULES["Cnt_a"] + (count - 1) * RULES["Cnt_b"]
        if net in self.short:
            low = top - RULES["Cnt_c"] - length if self.kind == "n" else bottom + RULES["Cnt_c"]
        else:
            low = (bottom + top - length) // 2
        return [low + number * pitch for number in range(count)], low, low + length

    def metal(self, net, index=0):
        # the column's Metal1 as the canvas draws it over its contacts
        centre, height = [(c, h) for name, c, h in self.columns if name == net][index]
        _, low, high = self.stack(net, height)
        return centre, low - RULES["M1_c1"], high + RULES["M1_c1"]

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

    def strip(self, kind, x, y, items, spread=None, draw=True, contacts=None, contact_all=False, fingers=None,
              short=None):
        devices = self.circuit.devices
        widths, lengths = {}, {}
        # a device drawn as several fingers is named NAME.N and shares its width among them, some of which may lie
        # in other strips
        base = {item: item.split(".")[0] for item in items[1::2]}
        fingers = {**{name: list(base.values()).count(name) for name in base.values()}, **(fingers or {})}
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
        strip = Strip(kind.rstrip("l"), x, y, items, widths, lengths, flags, spread or {}, contacts, short)
        if not draw:
            return strip
        self.strips.append(strip)
        diffusion, gate = DIFFUSION[strip.kind], GATE[strip.kind]
        for (left, right), height in strip.shapes:
            bottom, top = strip.bottom_top(height)
            self.add(diffusion, (left, bottom, right, top))
        for name, (left, right, width) in strip.gates.items():
            bottom, top = strip.bottom_top(width)
            self.add("poly", (left, bottom - RULES["Gat_c"], right, top + RULES["Gat_c"]), self.gate_nets[name])
            self.add(gate, (left, bottom, right, top), self.gate_nets[name])
        contact = RULES["Cnt_a"]
        for net, centre, height in strip.columns:
            rows, low, high = strip.stack(net, height)
            for y in rows:
                self.add(DIFFUSION_CONTACT[strip.kind], (centre - contact // 2, y, centre + contact // 2, y + contact), net)
            self.add("m1", (centre - contact // 2, low - RULES["M1_c1"], centre + contact // 2, high + RULES["M1_c1"]), net)
        return strip

    def tie(self, *strips):
        for strip in strips:
            for net, centre, height in strip.columns:
                bottom, top = strip.bottom_top(height)
                if strip.kind == "p" and net == "VDD":
                    self.add("m1", (centre - RULES["Cnt_a"] // 2, top - 100, centre + RULES["Cnt_a"] // 2, ROW_HEIGHT), net)
                if strip.kind == "n" and net == "VSS":
                    self.add("m1", (centre - RULES["Cnt_a"] // 2, 0, centre + RULES["Cnt_a"] // 2, bottom + 100), net)

    def gate_x(self, device):
        for strip in self.strips:
            if device in strip.gates:
                left, right, width = strip.gates[device]
                return (left + right) // 2, strip
        raise LayoutError(f"{device} is in no strip")

    def gate_contact(self, device, y=None, dx=0, bend=None, metal_pad=True, narrow=False, endcaps="x"):
        x, strip = self.gate_x(device)
        left, right, width = strip.gates[device]
        bottom, top = strip.bottom_top(width)
        net = self.gate_nets[device]
        cx = x + dx
        pad = RULES["Cnt_a"] + 2 * RULES["Cnt_d"]
        half_line = RULES["Gat_a"] // 2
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
            self.add("poly", (min(x, cx) - half_line, y - pad // 2, max(x, cx) + half_line, y + pad // 2), net)
        elif bend is not None:
            # a bare line that leaves a wide gate's end inside its span needs no jog along the end
            inside = narrow and left <= cx - half_line and cx + half_line <= right
            if dx and not inside:
                self.add("poly", (min(x, cx) - half_line, turn - half_line, max(x, cx) + half_line, turn + half_line),
                         net)
            if turn != y:
                # as wide as the pad, so that the turn leaves no notch above it, or a bare line under a wide gate's end
                width = RULES["Gat_a"] if narrow else pad
                self.add("poly", (cx - width // 2, min(turn, y), cx + width // 2, max(turn, y) + half_line), net)
        self.add("poly", (cx - pad // 2, y - pad // 2, cx + pad // 2, y + pad // 2), net)
        contact = RULES["Cnt_a"]
        self.add("pc", (cx - contact // 2, y - contact // 2, cx + contact // 2, y + contact // 2), net)

        # the Metal1 pad is the smallest square that meets M1_d on its own
        if metal_pad:
            metal = math.isqrt(AREAS["M1_d"])
            self.add("m1", (cx - metal // 2, y - metal // 2, cx + metal // 2, y + metal // 2), net)
        elif endcaps == "x":
            # a contact on a horizontal wire of its own net takes only the endcap that M1_c1 asks for
            self.add("m1", (cx - contact // 2 - RULES["M1_c1"], y - contact // 2, cx + contact // 2 + RULES["M1_c1"],
                            y + contact // 2), net)
        else:
            # and on a vertical wire the endcaps lie along it
            self.add("m1", (cx - contact // 2, y - contact // 2 - RULES["M1_c1"], cx + contact // 2,
                            y + contact // 2 + RULES["M1_c1"]), net)
        return cx, y

    def join_gates(self, upper, lower, bend=None):
        # the gate lines join over the span they share, so gates of unequal length join too
        x1, strip1 = self.gate_x(upper)
        x2, strip2 = self.gate_x(lower)
        left, right, width1 = strip1.gates[upper]
        low, high, width2 = strip2.gates[lower]
        net = self.gate_nets[upper]
        if self.gate_nets[lower] != net:
            raise LayoutError(f"{upper} and {lower} do not share a gate net")
        bottom = strip1.bottom_top(width1)[0]
        top = strip2.bottom_top(width2)[1]
        if bend is None:
            if min(right, high) - max(left, low) < RULES["Gat_a"]:
                raise LayoutError(f"{upper} and {lower} do not share a gate line")
            self.add("poly", (max(left, low), top, min(right, high), bottom), net)
            return
        # gate lines apart in x meet on a bar at height bend
        if not top + RULES["Gat_d"] + RULES["Gat_a"] // 2 <= bend <= bottom - RULES["Gat_d"] - RULES["Gat_a"] // 2:
            raise LayoutError(f"the bar joining {upper} and {lower} at {bend} comes near their diffusion")
        half = RULES["Gat_a"] // 2
        self.add("poly", (left, bend - half, right, bottom), net)
        self.add("poly", (low, top, high, bend + half), net)
        self.add("poly", (min(left, low), bend - half, max(right, high), bend + half), net)

    def m1(self, net, points, width=RULES["M1_a"]):
        self._path("m1", net, points, width)

    def m2(self, net, points, width=RULES["Mn_a"]):
        for x, y in points:
            if y - width // 2 < METAL2_KEEPOUT or y + width // 2 > ROW_HEIGHT - METAL2_KEEPOUT:
                raise LayoutError(f"Metal2 of {net} at y {y} is in the edge keep-out")
        self._path("m2", net, points, width)

    def _path(self, layer, net, points, width):
        half = width // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise LayoutError(f"{layer} segment of {net} is not Manhattan")
            self.add(layer, (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half), net)

    def via1(self, net, x, y, along="x"):
        endcap = RULES["V1_a"] + 2 * RULES["V1_c1"]
        side = RULES["V1_a"] + 2 * RULES["V1_c"]
        long, short = {"x": (endcap, side), "y": (side, endcap), "square": (endcap, endcap)}[along]
        self.add("via1", (x - MAGIC_VIA // 2, y - MAGIC_VIA // 2, x + MAGIC_VIA // 2, y + MAGIC_VIA // 2), net)
        self.add("m1", (x - long // 2, y - short // 2, x + long // 2, y + short // 2), net)
        self.add("m2", (x - long // 2, y - short // 2, x + long // 2, y + short // 2), net)

    def via2(self, net, x, y):
        self.add("via2", (x - MAGIC_VIA // 2, y - MAGIC_VIA // 2, x + MAGIC_VIA // 2, y + MAGIC_VIA // 2), net)

        # Metal2 takes the Via1 pad along x, which also holds Vn_c and Vn_c1 around the Via2 cut
        endcap = RULES["V1_a"] + 2 * RULES["V1_c1"]
        side = RULES["V1_a"] + 2 * RULES["V1_c"]
        self.add("m2", (x - endcap // 2, y - side // 2, x + endcap // 2, y + side // 2), net)

    def pin(self, name, box, layer="m1"):
        self.add(layer, box, name)
        self.labels.append((name, layer, box))

    def close(self):
        # a net's own shapes closer than the layer's space are merged
        gaps = {"m1": RULES["M1_b"] // 2, "m2": RULES["Mn_b"] // 2}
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
                    if layer == "m1" and polygon.area() < AREAS["M1_d"]:
                        box = polygon.bbox()
                        top = box.bottom + -(-AREAS["M1_d"] // box.width()) + 10
                        kept.append(Shape(layer, (box.left, box.bottom, box.right, top), net))
                    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                        box = piece.bbox()
                        kept.append(Shape(layer, (box.left, box.bottom, box.right, box.top), net))
        self.shapes = kept

    def frame(self, island=None):
        w = self.width
        self.add("m1", (0, -RAIL_HALF, w, RAIL_HALF), "VSS")
        self.add("m1", (0, ROW_HEIGHT - RAIL_HALF, w, ROW_HEIGHT + RAIL_HALF), "VDD")
        self.add("psd", (0, -TAP_HALF, w, TAP_HALF), "VSS")
        self.add("nsd", (0, ROW_HEIGHT - TAP_HALF, w, ROW_HEIGHT + TAP_HALF), "VDD")

        # the last tap contact keeps Cnt_c inside the cell edge
        contact = RULES["Cnt_a"]
        for k in range((w - TAP_CONTACT_X - contact - RULES["Cnt_c"]) // SITE + 1):
            x = TAP_CONTACT_X + k * SITE
            self.add("psc", (x, -contact // 2, x + contact, contact // 2), "VSS")
            self.add("nsc", (x, ROW_HEIGHT - contact // 2, x + contact, ROW_HEIGHT + contact // 2), "VDD")
        self.labels.append(("VSS", "m1", (0, -RAIL_HALF, w, RAIL_HALF)))
        self.labels.append(("VDD", "m1", (0, ROW_HEIGHT - RAIL_HALF, w, ROW_HEIGHT + RAIL_HALF)))
        if "VDDL" in self.circuit.ports:
            self.add("m3", (0, VDDL_RAIL[0], w, VDDL_RAIL[1]), "VDDL")
            self.labels.append(("VDDL", "m3", (0, VDDL_RAIL[0], w, VDDL_RAIL[1])))
        left, right = -NWELL_OVERHANG, w + NWELL_OVERHANG
        if island is None:
            self.add("nwell", (left, NWELL_BOTTOM, right, NWELL_TOP), "VDD")
            return
        x0, x1 = island
        y0, y1 = ISLAND_WINDOW
        if x0 < ISLAND_EDGE or x1 > w - ISLAND_EDGE:
            raise LayoutError(f"island {x0}..{x1} is outside the window of {self.name}")
        self.island = (x0, y0, x1, y1)
        notch = (x0 - RULES["NW_b1"], x1 + RULES["NW_b1"])
        self.notch = notch
        floor = y1 + RULES["NW_b1"]
        self.add("nwell", (left, floor, right, NWELL_TOP), "VDD")
        if notch[0] > left:
            self.add("nwell", (left, NWELL_BOTTOM, notch[0], floor), "VDD")
        if notch[1] < right:
            self.add("nwell", (notch[1], NWELL_BOTTOM, right, floor), "VDD")
        self.add("nwell", (x0, y0, x1, y1), "VDDL")

    # the default height gives the tap's Activ the area that Act_d asks for
    def island_tap(self, x, y, height=420):
        half = RULES["Cnt_a"] // 2
        self.add("nsd", (x - half - RULES["Cnt_c"], y - height // 2, x + half + RULES["Cnt_c"], y + height // 2), "VDDL")
        self.add("nsc", (x - half, y - half, x + half, y + half), "VDDL")
        self.add("m1", (x - half, y - half - RULES["M1_c1"], x + half, y + half + RULES["M1_c1"]), "VDDL")
