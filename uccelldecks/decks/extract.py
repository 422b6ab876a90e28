from dataclasses import dataclass, field

import klayout.db as db

from uccelldecks.tech import (ACTIV, CONT, DRAWING, GATPOLY, METALS, NWELL, PIN, PSD, TEXT, THICK_GATE_OX,
                              VIAS)

SUBSTRATE = "SUBSTRATE"
MODELS = (
    ("sg13_lv_pmos", "pmos", False),
    ("sg13_hv_pmos", "pmos", True),
    ("sg13_lv_nmos", "nmos", False),
    ("sg13_hv_nmos", "nmos", True),
)


class ExtractionError(Exception):
    pass


@dataclass
class Net:
    index: int
    labels: set = field(default_factory=set)
    top_labels: set = field(default_factory=set)
    substrate: bool = False
    parts: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    source: int | None
    drain: int | None
    gate: int | None
    bulk: int | None
    location: db.DPoint
    path: tuple

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"


@dataclass
class Part:
    path: tuple
    circuit: db.Circuit
    net: db.Net
    trans: db.ICplxTrans


class Extraction:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n.include_floating_subcircuits = True
        self.layers = {}
        self.texts = []
        self._label_cache = {}
        self._connect()
        self.l2n.extract_netlist()
        # a warning here means a device was dropped (a gate with one diffusion, for example), so the
        # netlist is incomplete and nothing traced on it can be trusted
        problems = [entry.message for entry in self.l2n.each_log_entry()
                    if entry.severity in (db.Severity.Error, db.Severity.Warning)]
        if problems:
            raise ExtractionError(f"{cell.name}: cannot extract: {'; '.join(problems)}")
        self.netlist = self.l2n.netlist()
        self.top = self.netlist.circuit_by_name(cell.name)
        self._flatten()

    def _drawn(self, spec, name=None):
        region = self.l2n.make_polygon_layer(self.layout.layer(*spec))
        if name:
            self.layers[name] = region
        return region

    def _register(self, region, name):
        self.l2n.register(region, name)
        self.layers[name] = region
        return region

    def _connect(self):
        l2n = self.l2n
        activ = self._drawn(ACTIV)
        poly = self._drawn(GATPOLY, "poly")
        cont = self._drawn(CONT, "cont")
        psd = self._drawn(PSD)
        nwell = self._drawn(NWELL, "nwell")
        thick = self._drawn(THICK_GATE_OX)

        # diffusions and gates
        gate = poly & activ
        p_active = activ & psd
        n_active = activ - psd
        p_diffusion = self._register((p_active - gate) & nwell, "pdiff")
        ptap = self._register((p_active - gate) - nwell, "ptap")
        n_diffusion = self._register((n_active - gate) - nwell, "ndiff")
        ntap = self._register((n_active - gate) & nwell, "ntap")
        pmos_gate = gate & p_active & nwell
        nmos_gate = (gate & n_active) - nwell
        bulk = l2n.make_layer("bulk")

        # devices with their bulk
        for model, kind, thick_oxide in MODELS:
            gates = pmos_gate if kind == "pmos" else nmos_gate
            gates = gates & thick if thick_oxide else gates - thick
            layers = {"SD": p_diffusion if kind == "pmos" else n_diffusion, "G": gates, "P": poly,
                      "W": nwell if kind == "pmos" else bulk}
            l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model), layers)

        # front end
        for region in (poly, cont, nwell, p_diffusion, n_diffusion, ptap, ntap, bulk):
            l2n.connect(region)
        for region in (p_diffusion, n_diffusion, ptap, ntap, poly):
            l2n.connect(region, cont)
        l2n.connect(ntap, nwell)
        # the kit's cells butt source diffusion against the tap under the salicide, so they touch and connect
        l2n.connect(p_diffusion, ntap)
        l2n.connect(n_diffusion, ptap)
        l2n.connect_global(ptap, SUBSTRATE)
        l2n.connect_global(bulk, SUBSTRATE)

        # metal stack and labels
        lower = cont
        for index, (number, name) in enumerate(METALS):
            metal = self._register(self._drawn((number, DRAWING)) + self._drawn((number, PIN)), name)
            texts = l2n.make_text_layer(self.layout.layer(number, TEXT), f"{name}_text")
            self.texts.append(texts)
            l2n.connect(metal)
            l2n.connect(lower, metal)
            l2n.connect(metal, texts)
            if index < len(VIAS):
                via = self._drawn((VIAS[index][0], DRAWING), VIAS[index][1])
                l2n.connect(via)
                l2n.connect(metal, via)
                lower = via

    def _flatten(self):
        parent = []
        nodes = {}

        def node(path, net):
            key = (path, net.cluster_id)
            if key not in nodes:
                nodes[key] = len(parent)
                parent.append(len(parent))
            return nodes[key]

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        # walk the instance tree
        dbu = self.layout.dbu
        self.instances = {}
        parts = []
        raw_devices = []
        stack = [((), self.top, db.DCplxTrans())]
        while stack:
            path, circuit, trans = stack.pop()
            self.instances[path] = circuit
            for net in circuit.each_net():
                parts.append((node(path, net), Part(path, circuit, net, trans.to_itrans(dbu))))
            for device in circuit.each_device():
                raw_devices.append((path, circuit, device, trans))
            for subcircuit in circuit.each_subcircuit():
                child = subcircuit.circuit_ref()
                inner_path = path + (subcircuit.expanded_name(),)
                for pin in child.each_pin():
                    outer = subcircuit.net_for_pin(pin.id())
                    inner = child.net_for_pin(pin.id())
                    if outer is not None and inner is not None:
                        parent[find(node(inner_path, inner))] = find(node(path, outer))
                stack.append((inner_path, child, trans * subcircuit.trans))

        # one flat net per connected group of circuit nets
        flat = {}
        self.nets = []
        for key, index in nodes.items():
            root = find(index)
            if root not in flat:
                flat[root] = len(self.nets)
                self.nets.append(Net(len(self.nets)))
        self._net_of = {key: flat[find(index)] for key, index in nodes.items()}
        for index, part in parts:
            net = self.nets[flat[find(index)]]
            net.parts.append(part)
            names = self._labels(part.circuit, part.net)
            net.labels |= names
            if not part.path:
                net.top_labels |= names
            if part.net.name == SUBSTRATE:
                net.substrate = True

        # devices on the flat nets
        self.devices = []
        for path, circuit, device, trans in raw_devices:
            terminals = {}
            for terminal in ("S", "D", "G", "B"):
                net = device.net_for_terminal(device.device_class().terminal_id(terminal))
                terminals[terminal] = None if net is None else self._net_of[(path, net.cluster_id)]
            name = "/".join(path + (device.expanded_name(),))
            self.devices.append(Device(
                name=name, model=device.device_class().name,
                w=device.parameter("W"), l=device.parameter("L"),
                source=terminals["S"], drain=terminals["D"], gate=terminals["G"], bulk=terminals["B"],
                location=(trans * device.trans).disp.to_p(), path=path))
        for device in self.devices:
            if device.kind == "nmos" and device.bulk is not None:
                self.nets[device.bulk].substrate = True
        self.loose_labels = self._loose_labels()

    def _labels(self, circuit, net):
        key = (circuit.name, net.cluster_id)
        if key not in self._label_cache:
            names = set()
            for texts in self.texts:
                shapes = db.Shapes()
                self.l2n.shapes_of_net(net, texts, False, shapes)
                names.update(shape.text_string for shape in shapes.each() if shape.is_text())
            self._label_cache[key] = names
        return self._label_cache[key]

    def _loose_labels(self):
        attached = set()
        for net in self.top.each_net():
            for texts in self.texts:
                shapes = db.Shapes()
                self.l2n.shapes_of_net(net, texts, False, shapes)
                attached.update((shape.text_string, shape.text_pos.x, shape.text_pos.y)
                                for shape in shapes.each() if shape.is_text())
        loose = []
        for number, _ in METALS:
            index = self.layout.find_layer(number, TEXT)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and (shape.text_string, shape.text_pos.x, shape.text_pos.y) not in attached:
                    loose.append((shape.text_string, shape.text_pos.to_p().to_dtype(self.layout.dbu)))
        return loose

    def labelled(self, path, label):
        circuit = self.instances[path]
        found = set()
        for net in circuit.each_net():
            if label in self._labels(circuit, net):
                found.add(self._net_of[(path, net.cluster_id)])
        return found

    def name(self, index):
        part = min(self.nets[index].parts, key=lambda part: len(part.path))
        return "/".join(part.path + (part.net.expanded_name(),))

    def label_points(self, index):
        found = []
        for part in self.nets[index].parts:
            for texts in self.texts:
                shapes = db.Shapes()
                self.l2n.shapes_of_net(part.net, texts, False, shapes)
                for shape in shapes.each():
                    if shape.is_text():
                        point = part.trans * shape.text_pos.to_p()
                        found.append((shape.text_string, point.to_dtype(self.layout.dbu)))
        return found

    def region(self, index, layer):
        shapes = db.Region()
        for part in self.nets[index].parts:
            shapes += self.l2n.shapes_of_net(part.net, self.layers[layer], False).transformed(part.trans)
        return shapes


def extract(layout, cell):
    return Extraction(layout, cell)
