import argparse
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from uccelldecks import island
from uccelldecks.decks.extract import ExtractionError, extract

ROOT = Path(__file__).resolve().parents[2]
LIBRARY_INTENT = ROOT / "cells" / "domains.toml"
KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_PREFIX = "sg13g2_"
RAIL_NET = "VDD"
GROUND_NET = "VSS"

# the shared Metal1 rails and the row height of "Row and supply conventions" in the
# uccelldecks architecture
RAIL_BANDS_UM = ((-0.22, 0.22), (3.56, 4.00))
ROW_HEIGHT_UM = 3.78
SIZE_TOLERANCE_NM = 5

RULES = {
    "D1": "a lower-swing net at the gate of a PMOS whose source side is a higher supply, or a PMOS gate of "
          "unknown swing",
    "D2": "an NWell holding PMOS on different supplies, or tied to another supply than its PMOS",
    "D3": "a VDDL Metal1 shape on a shared rail band, or a net carrying two supply labels",
    "D4": "a VDDL island closer than 1.80 um to a VDDH NWell or outside the island window",
}
RESULTS = ("clean", "findings", "cannot run")


class DomainError(Exception):
    pass


@dataclass
class Supply:
    domain: str
    net: str
    level: int


@dataclass
class Converter:
    pin: str
    count: int
    w: float
    l: float


@dataclass
class CellIntent:
    pins: dict
    converters: list


@dataclass
class Intent:
    rail: str
    domains: list
    cells: dict
    ports: dict | None
    files: list


@dataclass
class Finding:
    rule: str
    message: str
    markers: list


@dataclass
class CellReport:
    cell: str
    kit: bool
    devices: int
    findings: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def read_toml(path, what):
    if not Path(path).is_file():
        raise DomainError(f"no {what} {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, ValueError) as error:
        raise DomainError(f"cannot read the {what} {path}: {error}") from None


def text_table(value, where):
    if not isinstance(value, dict) or not all(isinstance(item, str) for item in value.values()):
        raise DomainError(f"{where} must be a table of names")
    return dict(value)


def cell_intent(name, entry, path):
    where = f"{path}: cell.{name}"
    if not isinstance(entry, dict):
        raise DomainError(f"{where} must be a table")
    pins = text_table(entry.get("pins", {}), f"{where}.pins")
    converters = []
    items = entry.get("converter", [])
    if not isinstance(items, list):
        raise DomainError(f"{where}.converter must be a list of tables")
    for item in items:
        if not isinstance(item, dict) or set(item) != {"pin", "count", "w", "l"}:
            raise DomainError(f"{where}.converter entries need exactly pin, count, w and l")
        pin, count, w, l = item["pin"], item["count"], item["w"], item["l"]
        if pin not in pins:
            raise DomainError(f"{where}.converter names pin {pin!r}, which pins does not declare")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DomainError(f"{where}.converter count of {pin} must be a whole number of at least 1")
        for size in (w, l):
            if isinstance(size, bool) or not isinstance(size, (int, float)) or size <= 0:
                raise DomainError(f"{where}.converter w and l of {pin} must be positive sizes in um")
        converters.append(Converter(pin, count, float(w), float(l)))
    return CellIntent(pins, converters)


def read_intent(library, extra=None):
    data = read_toml(library, "domain intent")
    supplies = data.get("supplies")
    if not isinstance(supplies, dict):
        raise DomainError(f"{library}: no [supplies] table")
    rail = supplies.get("rail")
    domains = [key for key in supplies if key != "rail"]
    if rail not in domains:
        raise DomainError(f"{library}: [supplies] rail must name one of its domains")
    cells = data.get("cell", {})
    if not isinstance(cells, dict):
        raise DomainError(f"{library}: cell must be a table of cells")
    intent = Intent(rail, domains, {name: cell_intent(name, entry, library) for name, entry in cells.items()},
                    None, [str(library)])
    if extra is None:
        return intent

    # the block intent adds ports, cells and domains to the library's
    data = read_toml(extra, "intent file")
    if not {"ports", "cell"} & set(data):
        raise DomainError(f"{extra}: no [ports] table and no [cell.NAME] table")
    if "supplies" in data:
        added = data["supplies"]
        if not isinstance(added, dict) or added.get("rail", rail) != rail:
            raise DomainError(f"{extra}: [supplies] must keep the rail domain {rail}")
        intent.domains += [key for key in added if key != "rail" and key not in intent.domains]
    cells = data.get("cell", {})
    if not isinstance(cells, dict):
        raise DomainError(f"{extra}: cell must be a table of cells")
    intent.cells.update({name: cell_intent(name, entry, extra) for name, entry in cells.items()})
    if "ports" in data:
        intent.ports = text_table(data["ports"], f"{extra}: ports")
    intent.files.append(str(extra))
    return intent


def parse_supplies(text, intent):
    items = [item.strip() for item in text.split(",")]
    if not all(items):
        raise DomainError(f"--supplies {text!r} has an empty item")
    supplies = []
    for index, item in enumerate(items):
        domain, equals, net = (part.strip() for part in item.partition("="))
        if equals and not net or not domain:
            raise DomainError(f"--supplies item {item!r} is not DOMAIN or DOMAIN=NET")
        if domain not in intent.domains:
            raise DomainError(f"unknown domain {domain} in --supplies; the domain intent knows "
                              f"{', '.join(intent.domains)}")
        supplies.append(Supply(domain, net or (RAIL_NET if index == 0 else domain), len(items) - index))
    if supplies[0].domain != intent.rail:
        raise DomainError(f"--supplies must list the rail domain {intent.rail} first")
    for key in ("domain", "net"):
        names = [getattr(supply, key) for supply in supplies]
        if len(set(names)) != len(names):
            raise DomainError(f"--supplies names a {key} twice")
    if GROUND_NET in {supply.net for supply in supplies}:
        raise DomainError(f"--supplies puts a domain on the ground net {GROUND_NET}")
    return supplies


def biconnected_blocks(count, edges):
    adjacency = [[] for _ in range(count)]
    for index, (first, second, _) in enumerate(edges):
        adjacency[first].append((second, index))
        adjacency[second].append((first, index))
    order = [-1] * count
    low = [0] * count
    counter = 0
    blocks = []
    pending = []
    for root in range(count):
        if order[root] != -1 or not adjacency[root]:
            continue
        order[root] = low[root] = counter
        counter += 1
        stack = [(root, -1, iter(adjacency[root]))]
        while stack:
            vertex, arrival, neighbours = stack[-1]
            descended = False
            for other, edge in neighbours:
                if edge == arrival:
                    continue
                if order[other] == -1:
                    pending.append(edge)
                    order[other] = low[other] = counter
                    counter += 1
                    stack.append((other, edge, iter(adjacency[other])))
                    descended = True
                    break
                if order[other] < order[vertex]:
                    pending.append(edge)
                    low[vertex] = min(low[vertex], order[other])
            if descended:
                continue
            stack.pop()
            if stack:
                parent = stack[-1][0]
                low[parent] = min(low[parent], low[vertex])
                if low[vertex] >= order[parent]:
                    block = []
                    while True:
                        edge = pending.pop()
                        block.append(edge)
                        if edge == arrival:
                            break
                    blocks.append(block)
    return blocks


def lowest_levels(count, edges, start):
    # within a biconnected block a simple path between any two of its vertices can use any of its
    # edges, so the lowest level a simple path from the start can leave on a vertex is the least cap
    # over the blocks on its path through the block tree
    blocks = biconnected_blocks(count, edges)
    vertices = []
    caps = []
    blocks_of = [[] for _ in range(count)]
    for number, block in enumerate(blocks):
        members = {vertex for edge in block for vertex in edges[edge][:2]}
        vertices.append(members)
        caps.append(min(edges[edge][2] for edge in block))
        for vertex in members:
            blocks_of[vertex].append(number)
    value = [None] * count
    value[start] = math.inf
    todo = [start]
    entered = set()
    while todo:
        vertex = todo.pop()
        for number in blocks_of[vertex]:
            if number in entered:
                continue
            entered.add(number)
            level = min(value[vertex], caps[number])
            for member in vertices[number]:
                if value[member] is None:
                    value[member] = level
                    todo.append(member)
    return value


class Groups:
    def __init__(self, count):
        self.parent = list(range(count))
        self.supplies = {}

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


class Trace:
    def __init__(self, extraction, supplies, declared, kit):
        self.extraction = extraction
        self.supplies = supplies
        self.rail = supplies[0]
        self.domain_of_level = {supply.level: supply.domain for supply in supplies}
        nets = extraction.nets
        name = extraction.cell.name
        by_net = {supply.net: supply for supply in supplies}
        by_domain = {supply.domain: supply for supply in supplies}

        # supplies, ground and shorts
        self.supply = {}
        self.ground = set()
        self.shorts = []
        for net in nets:
            names = sorted(net.labels & by_net.keys(), key=lambda label: -by_net[label].level)
            grounds = ([GROUND_NET] if GROUND_NET in net.labels else []) + (["the substrate"] if net.substrate else [])
            if names:
                self.supply[net.index] = by_net[names[0]]
                if len(names) + len(grounds) > 1:
                    self.shorts.append((net.index, names + grounds))
            elif grounds:
                self.ground.add(net.index)

        # ports and their declared domains
        reserved = set(by_net) | {GROUND_NET}
        self.ports = {}
        for net in nets:
            names = net.top_labels - reserved
            if names and net.index not in self.supply and net.index not in self.ground:
                self.ports[net.index] = sorted(names)
        self.fixed = {}
        for pin, domain in sorted(declared.items()):
            if domain not in by_domain:
                raise DomainError(f"{name}: port {pin} is declared {domain}, which --supplies does not list")
            holders = [index for index, names in self.ports.items() if pin in names]
            if not holders:
                loose = [point for text, point in extraction.loose_labels if text == pin]
                if loose:
                    raise DomainError(f"{name}: the label of declared port {pin} at ({loose[0].x:.3f}, "
                                      f"{loose[0].y:.3f}) um is on no conductor")
                raise DomainError(f"{name}: declared port {pin} has no label on a signal net of the cell")
            for index in holders:
                self.fixed[index] = min(self.fixed.get(index, math.inf), by_domain[domain].level)

        # undeclared inputs
        self.devices = [device for device in extraction.devices
                        if device.source is not None and device.drain is not None and device.gate is not None]
        self.gates = {device.gate for device in self.devices}
        self.channels = None
        groups = self._pmos_groups()
        for index, names in sorted(self.ports.items()):
            if index in self.fixed or groups.supplies.get(groups.find(index)):
                continue
            if kit:
                self.fixed[index] = self.rail.level
            elif self._reaches_gate(index):
                raise DomainError(f"{name}: input port {', '.join(names)} has no declared domain and reaches a gate")
        self.groups = self._pmos_groups()
        self.levels = self._levels()

    def terminal(self, index):
        return index in self.supply or index in self.ground or index in self.fixed

    def terminal_level(self, index):
        if index in self.supply:
            return self.supply[index].level
        return self.fixed.get(index)

    def _pmos_groups(self):
        groups = Groups(len(self.extraction.nets))
        for device in self.devices:
            if device.kind == "pmos" and not self.terminal(device.source) and not self.terminal(device.drain):
                groups.join(device.source, device.drain)
        for device in self.devices:
            if device.kind != "pmos":
                continue
            for near, far in ((device.source, device.drain), (device.drain, device.source)):
                if far in self.supply and not self.terminal(near):
                    groups.supplies.setdefault(groups.find(near), set()).add(self.supply[far].domain)
        return groups

    def _reaches_gate(self, start):
        if self.channels is None:
            self.channels = {}
            for device in self.devices:
                self.channels.setdefault(device.source, []).append(device.drain)
                self.channels.setdefault(device.drain, []).append(device.source)
        seen = {start}
        todo = [start]
        while todo:
            index = todo.pop()
            if index in self.gates:
                return True
            for other in self.channels.get(index, ()):
                if other not in seen and not self.terminal(other):
                    seen.add(other)
                    todo.append(other)
        return False

    def tied_low(self, index):
        # a tie cell holds a PMOS gate low through NMOS to ground whose gates are inner nets or the net itself
        pulls = [device for device in self.devices if index in (device.source, device.drain)]
        return bool(pulls) and all(
            device.kind == "nmos" and ({device.source, device.drain} - {index}) <= self.ground
            and (device.gate == index or device.gate not in self.ports) for device in pulls)

    def supplies_of(self, index):
        if index in self.supply:
            return {self.supply[index].domain}
        if self.terminal(index):
            return set()
        return self.groups.supplies.get(self.groups.find(index), set())

    def source_supplies(self, device):
        # a PMOS on a supply net is on that supply; one inside a stack is on the stack's supplies
        direct = {self.supply[index].domain for index in (device.source, device.drain) if index in self.supply}
        return direct or self.supplies_of(device.source) | self.supplies_of(device.drain)

    def level(self, index):
        if index in self.ground:
            return 0
        if self.terminal(index):
            return self.terminal_level(index)
        return self.levels[index]

    def _levels(self):
        count = len(self.extraction.nets)
        by_domain = {supply.domain: supply.level for supply in self.supplies}
        restored = [None] * count
        for index in range(count):
            if not self.terminal(index):
                reached = [by_domain[domain] for domain in self.supplies_of(index)]
                restored[index] = max(reached) if reached else None

        # a net without a PMOS path to a supply keeps the lowest level a path of conducting
        # channels can leave on it; NMOS pass at most their gate's level
        levels = restored
        while True:
            start = count
            vertices = count + 1
            edges = []
            for device in self.devices:
                ends = (device.source, device.drain)
                if ends[0] == ends[1] or any(index in self.ground for index in ends):
                    continue
                if all(self.terminal(index) for index in ends):
                    continue
                if device.kind == "nmos" and device.gate in self.ground:
                    continue
                cap = math.inf
                if device.kind == "nmos":
                    gate = self.terminal_level(device.gate) if self.terminal(device.gate) else levels[device.gate]
                    cap = math.inf if gate is None else gate
                vertex_ends = []
                for index in ends:
                    if self.terminal(index):
                        edges.append((start, vertices, self.terminal_level(index)))
                        vertex_ends.append(vertices)
                        vertices += 1
                    else:
                        vertex_ends.append(index)
                edges.append((vertex_ends[0], vertex_ends[1], cap))
            lowest = lowest_levels(vertices, edges, start)
            updated = [restored[index] if restored[index] is not None else lowest[index] for index in range(count)]
            if updated == levels:
                return levels
            levels = updated

    def domain(self, level):
        return self.domain_of_level.get(level, "unknown")


def device_marker(device):
    return db.DBox(device.location.x - 0.05, device.location.y - 0.05,
                   device.location.x + 0.05, device.location.y + 0.05)


def sized(device, converter):
    return (abs(round(device.w * 1000) - round(converter.w * 1000)) <= SIZE_TOLERANCE_NM
            and abs(round(device.l * 1000) - round(converter.l * 1000)) <= SIZE_TOLERANCE_NM)


def describe_device(device):
    return f"{device.model} {device.name} W/L {device.w:.3f}/{device.l:.3f} um"


@dataclass
class Allowance:
    path: tuple
    cell: str
    converter: Converter
    nets: set
    devices: list = field(default_factory=list)


def d1_findings(trace, extraction, intent, report):
    # the converter gates of a cell instance count against the innermost instance that declares them
    allowances = []
    for path, circuit in extraction.instances.items():
        entry = intent.cells.get(circuit.name)
        for converter in entry.converters if entry else ():
            allowances.append(Allowance(path, circuit.name, converter, extraction.labelled(path, converter.pin)))
    allowances.sort(key=lambda allowance: -len(allowance.path))

    for device in trace.devices:
        if device.kind != "pmos" or device.gate in trace.ground:
            continue
        gate = trace.level(device.gate)
        sides = [trace.level(index) for index in (device.source, device.drain)]
        sides = [level for level in sides if level is not None]
        side = max(sides) if sides else None
        net = extraction.name(device.gate)
        if gate is None and trace.tied_low(device.gate):
            report.notes.append(f"D1 not judged: {describe_device(device)} has its gate net {net} tied low")
            continue
        if gate is None:
            report.findings.append(Finding("D1", f"{describe_device(device)}: gate net {net} has no known high level",
                                           [device_marker(device)]))
            continue
        if side is None or gate >= side:
            continue
        swing = f"gate net {net} swings to {trace.domain(gate)}, source side {trace.domain(side)}"
        allowance = next((allowance for allowance in allowances
                          if device.path[:len(allowance.path)] == allowance.path and device.gate in allowance.nets),
                         None)
        if allowance is None:
            report.findings.append(Finding("D1", f"{describe_device(device)}: {swing}", [device_marker(device)]))
        elif not sized(device, allowance.converter):
            converter = allowance.converter
            report.findings.append(Finding(
                "D1", f"{describe_device(device)}: {swing}; the intent of {allowance.cell} allows "
                      f"{converter.pin} only at W/L {converter.w:.3f}/{converter.l:.3f} um",
                [device_marker(device)]))
        else:
            allowance.devices.append(device)

    for allowance in sorted(allowances, key=lambda allowance: (allowance.path, allowance.converter.pin)):
        devices = allowance.devices
        if not devices:
            continue
        where = "/".join(allowance.path + (allowance.converter.pin,))
        names = "; ".join(describe_device(device) for device in devices)
        plural = "" if len(devices) == 1 else "s"
        text = f"{where} reaches {len(devices)} {trace.rail.domain} PMOS gate{plural} ({names})"
        if len(devices) > allowance.converter.count:
            report.findings.append(Finding(
                "D1", f"{text} where the intent of {allowance.cell} allows {allowance.converter.count}",
                [device_marker(device) for device in devices]))
        else:
            report.notes.append(f"D1 allowed: {text}, {allowance.converter.count} allowed")


def d2_findings(trace, extraction, report):
    wells = {}
    for device in trace.devices:
        if device.kind == "pmos" and device.bulk is not None:
            wells.setdefault(device.bulk, []).append((device, trace.source_supplies(device)))
    for bulk, members in sorted(wells.items()):
        held = set().union(*(sources for _, sources in members))
        tie = trace.supply.get(bulk)
        if tie is None:
            if held:
                report.findings.append(Finding(
                    "D2", f"NWell {extraction.name(bulk)} holds PMOS on {', '.join(sorted(held))} and is tied to "
                          "no supply", [device_marker(device) for device, sources in members if sources]))
            continue
        for device, sources in members:
            if sources and sources != {tie.domain}:
                report.findings.append(Finding(
                    "D2", f"{describe_device(device)} has its source on {', '.join(sorted(sources))} in an NWell "
                          f"tied to {tie.domain}", [device_marker(device)]))


def d3_findings(trace, extraction, supplies, report):
    dbu = extraction.layout.dbu
    for index, names in trace.shorts:
        markers = [db.DBox(point, point).enlarged(0.05, 0.05) for _, point in extraction.label_points(index)]
        report.findings.append(Finding(
            "D3", f"supply short: one net carries {' and '.join(names)}", markers))

    low_nets = {supply.net for supply in supplies[1:]}
    metal = extraction.layers["metal1"]
    for net in extraction.nets:
        labels = sorted(net.labels & low_nets)
        if not labels:
            continue
        for part in net.parts:
            shapes = extraction.l2n.shapes_of_net(part.net, metal, False)
            if shapes.is_empty():
                continue
            box = shapes.bbox()
            for bottom, top in RAIL_BANDS_UM:
                band = db.Region(db.Box(box.left - 1, round(bottom / dbu), box.right + 1, round(top / dbu)))
                for polygon in shapes.interacting(band).each():
                    report.findings.append(Finding(
                        "D3", f"Metal1 of {labels[0]} in {part.circuit.name} reaches the rail band "
                              f"y {bottom:.2f} to {top:.2f} um in the frame of {part.circuit.name}",
                        [polygon.transformed(part.trans).to_dtype(dbu)]))


@dataclass
class Island:
    polygon: db.Polygon
    box: db.DBox
    distance: float | None
    nearest: db.DPoint | None
    cells: str | None
    too_close: bool


def measure_islands(layout, cell, extraction, supplies):
    # an island is an NWell tied to a low supply alone; every other NWell counts as VDDH
    low = {supply.net for supply in supplies[1:]}
    named = low | {supplies[0].net, GROUND_NET}
    ties = db.Region()
    for net in extraction.nets:
        names = net.labels & named
        if len(names) == 1 and names <= low and not net.substrate:
            ties += extraction.region(net.index, "nwell")
    nwell = island.flat_region(layout, cell, island.NWELL).merged()
    islands = nwell.interacting(ties)
    wells = nwell.not_interacting(islands)
    dbu = layout.dbu
    found = []
    for polygon in islands.each():
        distance, nearest = island.least_distance(polygon, wells, dbu)
        found.append(Island(
            polygon=polygon, box=polygon.bbox().to_dtype(dbu),
            distance=None if distance is None else distance * dbu,
            nearest=None if nearest is None else nearest * dbu,
            cells=None if nearest is None else island.drawing_cells(layout, cell, nearest),
            too_close=distance is not None and distance < round(island.SPACING_UM / dbu)))
    return sorted(found, key=lambda item: (item.box.left, item.box.bottom))


def d4_findings(layout, cell, extraction, supplies, kit_path, report):
    own = measure_islands(layout, cell, extraction, supplies)
    if not own:
        return
    dbu = layout.dbu
    measured = [(item, db.DCplxTrans()) for item in own]
    boundary = island.own_boundary(layout, cell)
    if boundary is not None and round(boundary.height() * dbu, 3) == ROW_HEIGHT_UM:
        # a row cell is measured between kit neighbours in both flips
        if kit_path is None or not Path(kit_path).is_file():
            raise DomainError(f"{cell.name}: rule D4 needs the kit's standard-cell GDS (--kit) to place "
                              "neighbours beside the island")
        array, top = island.array_layout(layout, cell.name, island.read_gds(str(kit_path)))
        placements = [instance.dcplx_trans for instance in top.each_inst() if instance.cell.name == cell.name]
        measured = []
        for item in measure_islands(array, top, extract(array, top), supplies):
            trans = next((trans for trans in placements for mine in own
                          if (trans * mine.box).to_itype(dbu) == item.box.to_itype(dbu)), None)
            if trans is None:
                raise DomainError(f"{cell.name}: an island of the abutment array matches no island of the cell")
            measured.append((item, trans))

    for mine in own:
        box = mine.box
        where = f"island ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"
        placed = [(item, trans) for item, trans in measured
                  if item.distance is not None and (trans * box).to_itype(dbu) == item.box.to_itype(dbu)]
        if not placed:
            report.notes.append(f"D4: {where}: no VDDH NWell")
        else:
            item, trans = min(placed, key=lambda entry: entry[0].distance)
            nearest = trans.inverted() * item.nearest
            text = (f"{where}: {item.distance:.3f} um to the VDDH NWell of {item.cells} at "
                    f"({nearest.x:.3f}, {nearest.y:.3f}) um")
            if item.too_close:
                report.findings.append(Finding(
                    "D4", f"{text}, closer than {island.SPACING_UM:.2f} um", [box, db.DBox(nearest, nearest)]))
            else:
                report.notes.append(f"D4: {text}")
        for text in island.window_findings(layout, cell, mine.polygon):
            report.findings.append(Finding("D4", f"{where}: {text}", [box]))


def check_cell(layout, cell, supplies, intent, kit_path):
    extraction = extract(layout, cell)
    kit = cell.name.startswith(KIT_PREFIX)
    entry = intent.cells.get(cell.name)
    declared = entry.pins if entry else intent.ports or {}
    trace = Trace(extraction, supplies, declared, kit and entry is None)
    report = CellReport(cell.name, kit, len(extraction.devices))
    d1_findings(trace, extraction, intent, report)
    d2_findings(trace, extraction, report)
    d3_findings(trace, extraction, supplies, report)
    d4_findings(layout, cell, extraction, supplies, kit_path, report)
    return report


def default_kit():
    root = os.environ.get("PDK_ROOT")
    return str(Path(root) / KIT_GDS) if root else None


def counts(reports):
    found = {rule: 0 for rule in RULES}
    for report in reports:
        for finding in report.findings:
            found[finding.rule] += 1
    return found


def marker_text(marker):
    if isinstance(marker, db.DBox):
        return f"({marker.center().x:.3f}, {marker.center().y:.3f})"
    box = marker.bbox()
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def text_report(args, supplies, intent, reports, errors, gating, status):
    lines = [f"domains check of {args.gds}",
             "supplies: " + ", ".join(f"{supply.domain} on net {supply.net}" for supply in supplies),
             "intent: " + ", ".join(intent.files) if intent else "intent: not read"]
    for report in reports:
        for note in report.notes:
            lines.append(f"{report.cell}: {note}")
        for finding in report.findings:
            where = ", ".join(marker_text(marker) for marker in finding.markers)
            line = f"{report.cell}: {finding.rule} finding: {finding.message}"
            lines.append(f"{line} at {where}" if where else line)
        lines.append(f"{report.cell}: devices {report.devices}, findings {len(report.findings)}")
    for error in errors:
        lines.append(f"cannot run: {error}")
    found = counts(reports)
    lines.append("findings by rule: " + ", ".join(f"{rule} {number}" for rule, number in found.items()))
    if not gating:
        lines.append("every checked cell is a kit cell: findings are reported and do not gate")
    lines.append(f"result: {RESULTS[status]}")
    return lines


def json_report(args, supplies, intent, reports, errors, gating, status):
    def marker(value):
        box = value if isinstance(value, db.DBox) else value.bbox()
        return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]

    return {
        "gds": args.gds,
        "supplies": [{"domain": supply.domain, "net": supply.net} for supply in supplies],
        "intent": intent.files if intent else [],
        "cells": [{"cell": report.cell, "kit": report.kit, "devices": report.devices, "notes": report.notes,
                   "findings": [{"rule": finding.rule, "message": finding.message,
                                 "markers": [marker(value) for value in finding.markers]}
                                for finding in report.findings]}
                  for report in reports],
        "counts": counts(reports),
        "gating": gating,
        "errors": errors,
        "result": RESULTS[status],
        "status": status,
    }


def marker_database(args, reports):
    database = rdb.ReportDatabase("domains")
    database.generator = "uccelldecks check domains"
    database.original_file = args.gds
    if len(reports) == 1:
        database.top_cell_name = reports[0].cell
    categories = {}
    for rule, description in RULES.items():
        categories[rule] = database.create_category(rule)
        categories[rule].description = description
    for report in reports:
        cell = database.create_cell(report.cell)
        for finding in report.findings:
            item = database.create_item(cell.rdb_id(), categories[finding.rule].rdb_id())
            item.add_value(finding.message)
            for value in finding.markers:
                item.add_value(value)
    return database


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="uccelldecks check domains",
        description="Traces every MOS gate to the supply of its driver and reports domain faults (D1 to D4). "
                    "When every checked cell is a kit cell (sg13g2_*), as on the kit's own library, findings are "
                    "reported and the exit code stays 0.")
    parser.add_argument("gds")
    parser.add_argument("--supplies", required=True,
                        help="domains from the highest supply down, the rail domain first, each DOMAIN or "
                             "DOMAIN=NET; the rail's net defaults "
                             "to VDD and every other domain's to its own name")
    parser.add_argument("--intent", metavar="FILE",
                        help="block intent read on top of cells/domains.toml: [ports] PIN = \"DOMAIN\" for the "
                             "checked block, and [cell.NAME] tables that add to the library's")
    parser.add_argument("--cell", nargs="+", action="extend", default=[], metavar="NAME")
    parser.add_argument("--report", metavar="PREFIX", help="write PREFIX.txt, PREFIX.json and PREFIX.lyrdb")
    parser.add_argument("--kit", default=default_kit(),
                        help="the kit's standard-cell GDS, whose cells neighbour an island for rule D4")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    errors = []
    reports = []
    intent = None
    supplies = []
    names = []
    try:
        intent = read_intent(LIBRARY_INTENT, args.intent)
        supplies = parse_supplies(args.supplies, intent)
        layout = island.read_gds(args.gds)
        names = args.cell or sorted(cell.name for cell in layout.top_cells())
        for name in names:
            if layout.cell(name) is None:
                raise DomainError(f"no cell {name} in {args.gds}")
    except (DomainError, island.IslandError) as error:
        errors.append(str(error))
        names = []

    for name in names:
        try:
            reports.append(check_cell(layout, layout.cell(name), supplies, intent, args.kit))
        except (DomainError, ExtractionError, island.IslandError) as error:
            errors.append(str(error))

    gating = not names or not all(name.startswith(KIT_PREFIX) for name in names)
    findings = sum(len(report.findings) for report in reports)
    status = 2 if errors else 1 if findings and gating else 0

    lines = text_report(args, supplies, intent, reports, errors, gating, status)
    print("\n".join(lines))
    for error in errors:
        print(f"uccelldecks check domains: cannot run: {error}", file=sys.stderr)
    if args.report:
        try:
            Path(args.report).parent.mkdir(parents=True, exist_ok=True)
            Path(f"{args.report}.txt").write_text("\n".join(lines) + "\n")
            Path(f"{args.report}.json").write_text(
                json.dumps(json_report(args, supplies, intent, reports, errors, gating, status), indent=2) + "\n")
            marker_database(args, reports).save(f"{args.report}.lyrdb")
        except (OSError, RuntimeError) as error:
            print(f"uccelldecks check domains: cannot write the report: {error}", file=sys.stderr)
            return 2
    return status
