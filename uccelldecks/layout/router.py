import heapq

import numpy as np

from uccelldecks.layout.canvas import LayoutError
from uccelldecks.tech import METAL2_KEEPOUT, RAIL_HALF, ROW_HEIGHT, RULES

GRID = 20
WIDTH = {"m1": "M1_a", "m2": "Mn_a"}
SPACE = {"m1": "M1_b", "m2": "Mn_b"}
VIA_PITCH = 500
EDGE = 120
STEP = {("m1", 0): 1, ("m1", 1): 3, ("m2", 0): 3, ("m2", 1): 1}
VIA_COST = 600
CROWD_REACH = 600
CROWD_COST = 400
RIP_REACH = 700
LAYERS = ("m1", "m2")


class RouteError(LayoutError):
    def __init__(self, net, message, box=None):
        super().__init__(f"net {net}: {message}")
        self.net = net
        self.box = box


def _near(box, other, reach):
    return box[0] < other[2] + reach and other[0] < box[2] + reach and box[1] < other[3] + reach and other[1] < box[3] + reach


def _open(axis, low, high):
    return int(np.searchsorted(axis, low, side="right")), int(np.searchsorted(axis, high, side="left")) - 1


def _closed(axis, low, high):
    return int(np.searchsorted(axis, low, side="left")), int(np.searchsorted(axis, high, side="right")) - 1


class Router:
    def __init__(self, canvas):
        self.canvas = canvas
        xs = set(range(0, canvas.width + 1, GRID))
        ys = set(range(-RAIL_HALF, ROW_HEIGHT + RAIL_HALF + 1, GRID))
        for shape in canvas.shapes:
            if shape.layer == "m1":
                x1, y1, x2, y2 = shape.box
                xs.add((x1 + x2) // 2)
                ys.add((y1 + y2) // 2)
        self.xs = np.array(sorted(xs))
        self.ys = np.array(sorted(ys))
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.vias = []
        self.crowded = []

    def _blocked(self, layer, net, reach):
        blocked = np.zeros((self.ny, self.nx), dtype=bool)
        for shape in self.canvas.shapes:
            if shape.layer != layer or shape.net == net:
                continue
            x1, y1, x2, y2 = shape.box
            space = reach
            # Metal1 beside a rail keeps M1_e
            if layer == "m1" and shape.net in ("VDD", "VSS") and x2 - x1 > RULES["M1_e_cr"] and y2 - y1 > RULES["M1_e_w"]:
                space += RULES["M1_e"] - RULES["M1_b"]
            i1, i2 = _open(self.xs, x1 - space, x2 + space)
            j1, j2 = _open(self.ys, y1 - space, y2 + space)
            if i1 <= i2 and j1 <= j2:
                blocked[j1:j2 + 1, i1:i2 + 1] = True
        return blocked

    def _frame(self, layer, margin):
        legal = np.zeros((self.ny, self.nx), dtype=bool)
        low_y = (METAL2_KEEPOUT if layer == "m2" else -RAIL_HALF) + margin
        high_y = (ROW_HEIGHT - METAL2_KEEPOUT if layer == "m2" else ROW_HEIGHT + RAIL_HALF) - margin
        i1, i2 = _closed(self.xs, EDGE + margin, self.canvas.width - EDGE - margin)
        j1, j2 = _closed(self.ys, low_y, high_y)
        legal[j1:j2 + 1, i1:i2 + 1] = True
        return legal

    def _terminals(self, net):
        boxes = [shape.box for shape in self.canvas.shapes if shape.layer == "m1" and shape.net == net]
        parent = list(range(len(boxes)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for a in range(len(boxes)):
            for b in range(a + 1, len(boxes)):
                p, q = boxes[a], boxes[b]
                if p[0] <= q[2] and q[0] <= p[2] and p[1] <= q[3] and q[1] <= p[3]:
                    parent[find(a)] = find(b)
        groups = {}
        for index, box in enumerate(boxes):
            groups.setdefault(find(index), []).append(box)
        return list(groups.values())

    def _points(self, boxes, legal):
        mask = np.zeros((self.ny, self.nx), dtype=bool)
        half = RULES["M1_a"] // 2
        for x1, y1, x2, y2 in boxes:
            i1, i2 = _closed(self.xs, x1 + half, x2 - half)
            j1, j2 = _closed(self.ys, y1 + half, y2 - half)
            mask[j1:j2 + 1, i1:i2 + 1] = True
        return mask & legal

    def _via_free(self, net):
        # vias of other nets are held apart by their pads' clearance, so only the net's own are checked here
        free = np.ones((self.ny, self.nx), dtype=bool)
        for owner, x, y in self.vias:
            if owner != net:
                continue
            i1, i2 = _open(self.xs, x - VIA_PITCH, x + VIA_PITCH)
            j1, j2 = _open(self.ys, y - VIA_PITCH, y + VIA_PITCH)
            free[j1:j2 + 1, i1:i2 + 1] = False
        return free

    def route_all(self, nets, rounds=60):
        routed = {}
        queue = list(nets)
        for _ in range(rounds):
            if not queue:
                return
            net = queue.pop(0)
            mark = len(self.canvas.shapes)
            try:
                self.route(net)
            except RouteError as error:
                self._rip(net, self.canvas.shapes[mark:])
                # other nets are charged for passing near the terminal that could not be reached
                if error.box:
                    self.crowded.append((net, error.box))
                victims = [other for other, shapes in routed.items()
                           if error.box and any(_near(shape.box, error.box, RIP_REACH) for shape in shapes)]
                victims = victims or list(routed)
                if not victims:
                    raise
                for other in victims:
                    self._rip(other, routed.pop(other))
                queue = [net] + victims + queue
                continue
            routed[net] = self.canvas.shapes[mark:]
        raise RouteError(queue[0], f"not routed after {rounds} rounds of rip-up")

    def _rip(self, net, shapes):
        doomed = {id(shape) for shape in shapes}
        self.canvas.shapes = [shape for shape in self.canvas.shapes if id(shape) not in doomed]
        self.vias = [via for via in self.vias if via[0] != net]

    def _penalty(self, net):
        penalty = np.zeros((self.ny, self.nx), dtype=np.int64)
        for owner, (x1, y1, x2, y2) in self.crowded:
            if owner == net:
                continue
            i1, i2 = _open(self.xs, x1 - CROWD_REACH, x2 + CROWD_REACH)
            j1, j2 = _open(self.ys, y1 - CROWD_REACH, y2 + CROWD_REACH)
            penalty[j1:j2 + 1, i1:i2 + 1] += CROWD_COST
        return penalty

    def route(self, net):
        terminals = self._terminals(net)
        if len(terminals) < 2:
            return
        legal, via = self._masks(net)
        tree = self._points(terminals[0], legal["m1"])
        if not tree.any():
            raise RouteError(net, "no legal point on its first terminal")
        for terminal in terminals[1:]:
            target = self._points(terminal, legal["m1"])
            if not target.any():
                raise RouteError(net, f"no legal point on the terminal at {terminal[0]}", terminal[0])
            path = self._search(tree, target, legal, via, self._penalty(net))
            if path is None:
                raise RouteError(net, f"no route to the terminal at {terminal[0]}", terminal[0])
            self._draw(net, path)
            for layer, j, i in path:
                if layer == 0:
                    tree[j, i] = True
            tree |= target
            legal, via = self._masks(net)
            tree &= legal["m1"]

    def _masks(self, net):
        legal = {}
        for layer in LAYERS:
            half = RULES[WIDTH[layer]] // 2
            legal[layer] = self._frame(layer, half) & ~self._blocked(layer, net, half + RULES[SPACE[layer]])

        # the router's vias take the square Via1 pad
        pad = (RULES["V1_a"] + 2 * RULES["V1_c1"]) // 2
        via = (self._frame("m2", pad) & self._frame("m1", pad) & self._via_free(net)
               & ~self._blocked("m1", net, pad + RULES["M1_b"]) & ~self._blocked("m2", net, pad + RULES["Mn_b"]))
        return legal, via

    def _search(self, sources, targets, legal, via, penalty):
        tj, ti = np.nonzero(targets)
        xs, ys = self.xs, self.ys
        box = (xs[ti.min()], xs[ti.max()], ys[tj.min()], ys[tj.max()])

        def guess(j, i):
            dx = max(box[0] - xs[i], 0, xs[i] - box[1])
            dy = max(box[2] - ys[j], 0, ys[j] - box[3])
            return int(dx + dy)

        cost = {}
        came = {}
        queue = []
        for j, i in zip(*np.nonzero(sources)):
            node = (0, int(j), int(i))
            cost[node] = 0
            came[node] = None
            heapq.heappush(queue, (guess(j, i), 0, node))
        masks = (legal["m1"], legal["m2"])
        while queue:
            estimate, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, 1 << 60):
                continue
            layer, j, i = node
            if layer == 0 and targets[j, i]:
                path = []
                while node is not None:
                    path.append(node)
                    node = came[node]
                return path[::-1]
            name = LAYERS[layer]
            steps = []
            if i + 1 < self.nx:
                steps.append(((layer, j, i + 1), STEP[(name, 1)] * int(xs[i + 1] - xs[i])))
            if i > 0:
                steps.append(((layer, j, i - 1), STEP[(name, 1)] * int(xs[i] - xs[i - 1])))
            if j + 1 < self.ny:
                steps.append(((layer, j + 1, i), STEP[(name, 0)] * int(ys[j + 1] - ys[j])))
            if j > 0:
                steps.append(((layer, j - 1, i), STEP[(name, 0)] * int(ys[j] - ys[j - 1])))
            if via[j, i]:
                steps.append(((1 - layer, j, i), VIA_COST))
            for (other, nj, ni), weight in steps:
                if not (0 <= nj < self.ny and 0 <= ni < self.nx) or not masks[other][nj, ni]:
                    continue
                total = spent + weight + int(penalty[nj, ni])
                following = (other, nj, ni)
                if total < cost.get(following, 1 << 60):
                    cost[following] = total
                    came[following] = node
                    heapq.heappush(queue, (total + guess(nj, ni), total, following))
        return None

    def _draw(self, net, path):
        runs = []
        for node in path:
            layer, j, i = node
            point = (int(self.xs[i]), int(self.ys[j]))
            if runs and runs[-1][0] == layer:
                runs[-1][1].append(point)
            else:
                runs.append((layer, [point]))
        for index, (layer, points) in enumerate(runs):
            name = LAYERS[layer]
            corners = [points[0]]
            for before, here, after in zip(points, points[1:], points[2:]):
                if (before[0] == here[0]) != (here[0] == after[0]):
                    corners.append(here)
            corners.append(points[-1])
            if len(corners) > 1 and corners[0] != corners[-1]:
                getattr(self.canvas, name)(net, corners)
            if index + 1 < len(runs):
                x, y = points[-1]
                self.canvas.via1(net, x, y, along="square")
                self.vias.append((net, x, y))
