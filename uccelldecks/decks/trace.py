import math

from uccelldecks.decks.intent import DeckError
from uccelldecks.tech import GROUND_NET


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
        self.port_shorts = []
        for net in nets:
            names = net.top_labels - reserved
            if not names:
                continue
            supplies_here = sorted(net.labels & reserved)
            if supplies_here:
                self.port_shorts.append((net.index, sorted(names), supplies_here))
            elif net.index not in self.ground:
                self.ports[net.index] = sorted(names)
        shorted = {pin for _, names, _ in self.port_shorts for pin in names}
        self.fixed = {}
        for pin, domain in sorted(declared.items()):
            if domain not in by_domain:
                raise DeckError(f"{name}: port {pin} is declared {domain}, which --supplies does not list")
            holders = [index for index, names in self.ports.items() if pin in names]
            if not holders and pin not in shorted:
                loose = [point for text, point in extraction.loose_labels if text == pin]
                if loose:
                    raise DeckError(f"{name}: the label of declared port {pin} at ({loose[0].x:.3f}, "
                                    f"{loose[0].y:.3f}) um is on no conductor")
                raise DeckError(f"{name}: declared port {pin} has no label on a signal net of the cell")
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
                raise DeckError(f"{name}: input port {', '.join(names)} has no declared domain and reaches a gate")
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

