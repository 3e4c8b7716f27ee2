import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

from . import draw

PITCH = 0.8
WIRE = 0.4
PAD = 0.5
LAYERS = ("met2", "met3", "met4")
VIAS = ("via2", "via3")
VIA_SIZE = 0.2

FREE = -1
BLOCKED = -2

# step costs by layer, along and across its preferred direction; met2 runs across, met3 up and down
ALONG = (1.0, 1.0, 1.6)
ACROSS = (4.0, 4.0, 1.6)
HORIZONTAL = (True, False, None)
VIA_COST = 5.0
# a step beside a wire of a mirrored pair, so the two nets of the pair see the same neighbours
CLEAR_COST = 12.0
# a pair's second net is drawn to the mirror image of the first
ATTRACT = 0.3


class RouteError(Exception):
    pass


@dataclass
class Net:
    name: str
    index: int
    terminals: list = field(default_factory=list)
    tree: set = field(default_factory=set)
    paths: list = field(default_factory=list)
    avoid: str | None = None
    attract: set = field(default_factory=set)
    # the first net of a mirrored pair keeps left of the axis, so its image is free to the right
    left_only: bool = False
    # nets whose neighbourhood this one avoids, so that the two nets of a pair see the same
    keep_clear: tuple = ()


class Grid:
    """Nodes PITCH apart on met2, met3 and met4; each node free, blocked or owned by one net."""

    def __init__(self, box: db.DBox):
        self.x0 = round(box.left / PITCH) * PITCH
        self.y0 = round(box.bottom / PITCH) * PITCH
        self.columns = int((box.right - self.x0) / PITCH) + 1
        self.rows = int((box.top - self.y0) / PITCH) + 1
        self.plane = self.columns * self.rows
        self.owner = [FREE] * (self.plane * len(LAYERS))
        self.nets: dict[str, Net] = {}

    # nodes
    def node(self, i: int, j: int, k: int) -> int:
        return k * self.plane + j * self.columns + i

    def place(self, node: int) -> tuple[int, int, int]:
        k, rest = divmod(node, self.plane)
        j, i = divmod(rest, self.columns)
        return i, j, k

    def xy(self, node: int) -> tuple[float, float]:
        i, j, _ = self.place(node)
        return round(self.x0 + i * PITCH, 3), round(self.y0 + j * PITCH, 3)

    def column(self, x: float) -> int:
        return round((x - self.x0) / PITCH)

    def row(self, y: float) -> int:
        return round((y - self.y0) / PITCH)

    def at(self, x: float, y: float, layer: str) -> int:
        i, j = self.column(x), self.row(y)
        if not (0 <= i < self.columns and 0 <= j < self.rows):
            raise RouteError(f"({x}, {y}) lies outside the routing grid")
        return self.node(i, j, LAYERS.index(layer))

    def on_grid(self, value: float) -> bool:
        return abs((value - self.x0) / PITCH - round((value - self.x0) / PITCH)) < 1e-6

    def net(self, name: str) -> Net:
        if name not in self.nets:
            self.nets[name] = Net(name, len(self.nets))
        return self.nets[name]

    # blocking
    def block(self, box: db.DBox, layers=LAYERS, owner: int = BLOCKED) -> None:
        """Every node of the layers whose centre lies inside box."""
        # nodes on the box's edge stay free
        i0 = max(0, math.floor((box.left - self.x0) / PITCH + 1e-6) + 1)
        i1 = min(self.columns - 1, math.ceil((box.right - self.x0) / PITCH - 1e-6) - 1)
        j0 = max(0, math.floor((box.bottom - self.y0) / PITCH + 1e-6) + 1)
        j1 = min(self.rows - 1, math.ceil((box.top - self.y0) / PITCH - 1e-6) - 1)
        for layer in layers:
            k = LAYERS.index(layer)
            for j in range(j0, j1 + 1):
                base = self.node(0, j, k)
                for i in range(i0, i1 + 1):
                    if self.owner[base + i] == FREE or owner == BLOCKED:
                        self.owner[base + i] = owner

    def claim(self, node: int, net: Net) -> None:
        held = self.owner[node]
        if held not in (FREE, net.index):
            raise RouteError(f"{net.name} needs node {self.xy(node)} on {LAYERS[self.place(node)[2]]}, "
                             f"which {self.holder(node)} holds")
        self.owner[node] = net.index

    def holder(self, node: int) -> str:
        held = self.owner[node]
        if held == BLOCKED:
            return "a cell"
        return next(net.name for net in self.nets.values() if net.index == held)

    # search
    def neighbours(self, node: int):
        i, j, k = self.place(node)
        along, across = ALONG[k], ACROSS[k]
        horizontal = HORIZONTAL[k]
        step_x = along if horizontal in (True, None) else across
        step_y = along if horizontal in (False, None) else across
        if i > 0:
            yield node - 1, step_x
        if i < self.columns - 1:
            yield node + 1, step_x
        if j > 0:
            yield node - self.columns, step_y
        if j < self.rows - 1:
            yield node + self.columns, step_y
        if k > 0:
            yield node - self.plane, VIA_COST
        if k < len(LAYERS) - 1:
            yield node + self.plane, VIA_COST

    def search(self, net: Net, starts: list[int], goal: set[int]) -> list[int]:
        """Cheapest path from any start to any goal node over free nodes and the net's own."""
        owner = self.owner
        index = net.index
        attract = net.attract
        axis = self.column(0.0) if net.left_only else None
        own = {node for group in net.terminals for node in group}
        avoid = self.nets[net.avoid] if net.avoid in self.nets else None
        near = set()
        clear = set()
        if avoid:
            for node in avoid.tree:
                rest = node % self.plane
                near.update(rest + k * self.plane for k in range(len(LAYERS)))
        # beside a kept-clear net on its own layer is barred
        barred = set()
        for name in net.keep_clear:
            for node in self.nets[name].tree:
                rest = node % self.plane
                for k in range(len(LAYERS)):
                    base = rest + k * self.plane
                    clear.update(base + di + dj * self.columns for di in (-2, -1, 0, 1, 2) for dj in (-2, -1, 0, 1, 2))
                i, j, k = self.place(node)
                barred.update(self.node(i + di, j + dj, k) for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1))
                              if 0 <= i + di < self.columns and 0 <= j + dj < self.rows)

        places = [self.place(node) for node in goal]
        left = min(p[0] for p in places)
        right = max(p[0] for p in places)
        bottom = min(p[1] for p in places)
        top = max(p[1] for p in places)
        columns, plane = self.columns, self.plane

        def estimate(node: int) -> float:
            rest = node % plane
            j, i = divmod(rest, columns)
            dx = left - i if i < left else i - right if i > right else 0
            dy = bottom - j if j < bottom else j - top if j > top else 0
            return dx + dy

        best = {}
        came = {}
        heap = []
        for node in starts:
            if owner[node] not in (FREE, index):
                continue
            best[node] = 0.0
            came[node] = None
            heapq.heappush(heap, (estimate(node), 0.0, node))
        while heap:
            _, cost, node = heapq.heappop(heap)
            if cost > best.get(node, float("inf")):
                continue
            if node in goal:
                path = []
                while node is not None:
                    path.append(node)
                    node = came[node]
                return path[::-1]
            for step, price in self.neighbours(node):
                if owner[step] not in (FREE, index):
                    continue
                if axis is not None and step % columns >= axis and step not in goal and step not in own:
                    continue
                # a plate's track never lies on or under the other plate's
                if step in near and step not in goal:
                    continue
                if step in barred and step not in goal and step not in own:
                    continue
                if step in attract:
                    price *= ATTRACT
                total = cost + price + (CLEAR_COST if step in clear else 0.0)
                if total < best.get(step, float("inf")):
                    best[step] = total
                    came[step] = node
                    heapq.heappush(heap, (total + estimate(step), total, step))
        return []

    def connect(self, net: Net) -> None:
        """Join the net's terminal groups into one tree, nearest group first."""
        groups = [list(group) for group in net.terminals if group]
        if len(groups) != len(net.terminals):
            raise RouteError(f"{net.name} has a pin with no free terminal")
        if not net.tree:
            net.tree.add(groups[0][0])
            self.claim(groups[0][0], net)
            groups = groups[1:]
        while groups:
            groups.sort(key=lambda group: min(self.distance(node, net.tree) for node in group[:8]))
            group = groups.pop(0)
            if net.tree.intersection(group):
                continue
            path = self.search(net, group, net.tree)
            if not path:
                names = ", ".join(f"{self.xy(node)}" for node in group[:3])
                raise RouteError(f"no path for {net.name} from {names}")
            for node in path:
                self.claim(node, net)
            net.tree.update(path)
            net.paths.append(path)

    def mirror_of(self, node: int) -> int | None:
        i, j, k = self.place(node)
        other = self.column(-(self.x0 + i * PITCH))
        return self.node(other, j, k) if 0 <= other < self.columns else None

    def copy_mirrored(self, net: Net, twin: Net) -> bool:
        """Give net the mirror image of its twin's wiring, then join each of its pins to that image.

        A pin of a cell on the axis can sit one track off its twin's image, and a short jog joins it.
        Returns False, and claims nothing, where the image is not free."""
        image = [[self.mirror_of(node) for node in path] for path in twin.paths]
        seeds = [self.mirror_of(node) for node in twin.tree]
        nodes = {node for path in image for node in path} | set(seeds)
        if None in nodes or any(self.owner[node] not in (FREE, net.index) for node in nodes):
            return False
        for node in nodes:
            self.owner[node] = net.index
        net.tree.update(nodes)
        net.paths.extend(image)
        self.connect(net)
        return True

    def mirrored(self, nodes) -> set:
        """Nodes mirrored about x = 0, which must be a grid line."""
        return {other for other in map(self.mirror_of, nodes) if other is not None}

    def distance(self, node: int, tree: set) -> float:
        x, y = self.xy(node)
        return min(abs(x - tx) + abs(y - ty) for tx, ty in (self.xy(t) for t in list(tree)[:64]))

    # drawing
    def draw(self, cell: db.Cell, net: Net) -> None:
        for path in net.paths:
            self.draw_path(cell, path)

    def draw_path(self, cell: db.Cell, path: list[int]) -> None:
        run = [path[0]]
        for node in path[1:]:
            if self.place(node)[2] != self.place(run[-1])[2]:
                self.draw_run(cell, run)
                self.draw_via(cell, run[-1], node)
                run = [node]
            else:
                run.append(node)
        self.draw_run(cell, run)

    def draw_run(self, cell: db.Cell, run: list[int]) -> None:
        layer = LAYERS[self.place(run[0])[2]]
        start = run[0]
        for previous, node, following in zip(run, run[1:], run[2:] + [None]):
            straight = following is not None and following - node == node - previous
            if not straight:
                self.segment(cell, layer, start, node)
                start = node
        if len(run) == 1:
            self.pad(cell, layer, run[0])

    def segment(self, cell: db.Cell, layer: str, a: int, b: int) -> None:
        (xa, ya), (xb, yb) = self.xy(a), self.xy(b)
        half = WIRE / 2
        draw.rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def pad(self, cell: db.Cell, layer: str, node: int) -> None:
        x, y = self.xy(node)
        size = WIRE if layer == "met2" else PAD
        draw.square(cell, layer, x, y, size)

    def draw_via(self, cell: db.Cell, a: int, b: int) -> None:
        low, high = sorted((a, b))
        k = self.place(low)[2]
        x, y = self.xy(low)
        draw.square(cell, VIAS[k], x, y, VIA_SIZE)
        self.pad(cell, LAYERS[k], low)
        self.pad(cell, LAYERS[k + 1], high)
