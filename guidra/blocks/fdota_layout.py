import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import draw, route, views
from ..pdk import LAYERS as KIT_LAYERS
from ..primitives.guard_ring import draw_band, draw_fence
from ..route import LAYERS as LAYER_OF, PITCH, Grid, RouteError
from .fdota import PORTS

# clearance of top-level met2 and met3 from a cell's outline, and of met4 from a cell where met4 may not cross
KEEP = 0.6
# met3 of another net must stay 1.2 um from a MiM bottom plate (capm.2b) and 1.34 um from the plate (capm.11)
CAP_KEEP = 1.6
ROW_GAP = 6.4
SIDE_GAP = 6.4
MARGIN = 3.2
# corridor beside the widest cell, for the nets that leave cap_cc's side straps
SIDE_MARGIN = 6.4

# met4 may cross mirrors, pairs and device rows, never the input pair, cap_cc or a resistor body
NO_CROSSING = ("pair_in", "c_comp", "r_zero_a", "r_zero_b", "r_degenerate", "r_bias", "r_vocm")

# bands of instances bottom up: (columns left of the axis, outward), the column on the axis,
# (columns right of the axis, outward); a column is one cell or a stack of cells, bottom up
ROWS = (
    ((("pair_cm1", "row_n_left"), "r_vocm"), ("pair_in", "r_degenerate"),
     (("pair_cm2", "row_n_right"), ("row_bias", "r_bias", "row_sense"))),
    ((), "mirror_n", ()),
    ((("row_cascode_p", "row_p_left"),), "pair_cs", ("row_p_right",)),
    (("switch_x1", "r_zero_a"), "mirror_cm", ("switch_x2", "r_zero_b")),
    ((), "mirror_p", ()),
    ((), "c_comp", ()),
)

# instances drawn as the mirror image of their cell, and upside down
MIRRORED = ("pair_cm2", "switch_x2", "r_zero_b")
PARTNERS = (("pair_cm1", "pair_cm2"), ("switch_x1", "switch_x2"), ("r_zero_a", "r_zero_b"))
FLIPPED = ("mirror_n",)
STACK_GAP = 4.8

# met5 supply straps, each in the gap above the row of that index (-1: below the first row)
STRAPS = {"vss": (0, 1, 4), "vdd": (2, 3)}
STRAP_WIDTH = 3.0
BAR_INSET = {"vss": 0.0, "vdd": STRAP_WIDTH + 2.0}
VIA4 = 0.8
# the pad covers all nine nodes held for the tap, so a wire may join it at any of them
VIA4_PAD_M4 = 2.0
TAP_STEP = 6

# Magic's resistance extraction takes the open substrate beside a p-tap ring for one sheet with every
# p-tap that it reaches, which joins the rings and bodies of several cells into one dense mesh on vss. An
# n-well band on vdd across every gap beside a band of p-tap cells parts the substrate there, and a met1
# spine at either edge ties the bands to the lowest vdd strap.
BAND_WIDTH = 0.6
BAND_INSET = 0.5
SPINE_WIDTH = 1.0
VIA3 = 0.2

# ports led to the bottom edge, at these distances left (-) and right (+) of the axis
EDGE_PORTS = {"inp": -2.4, "inn": 2.4, "outp": -13.6, "outn": 13.6, "cmsp": -24.0, "cmsn": 24.0,
              "vocm": -56.0, "en": 56.0}

# nets of each differential pair, routed one after the other so the second sees the first
PAIRS = (("x1", "x2"), ("za", "zb"), ("outp", "outn"), ("inp", "inn"), ("cmsp", "cmsn"),
         ("t1a", "t2a"), ("t1b", "t2b"))
# nets whose tracks must not lie on each other across a capacitor
APART = {"za": "outp", "zb": "outn", "outp": "za", "outn": "zb"}


def label(top: db.Cell, layer: str, name: str, x: float, y: float) -> dict:
    half = route.PAD / 2
    box = db.DBox(x - half, y - half, x + half, y + half)
    draw.label(top, layer, name, box)
    return {"name": name, "layer": layer, "box": views.box_list(box)}


@dataclass
class Placed:
    name: str
    cell: str
    trans: db.DTrans
    box: db.DBox
    pins: dict
    shapes: dict = field(default_factory=dict)


def load_cell(build: Path, cell: str) -> tuple[db.Layout, dict]:
    layout = db.Layout()
    layout.read(str(build / "gds" / f"{cell}.gds"))
    pins = json.loads((build / "pins" / f"{cell}.json").read_text())
    return layout, pins


def shapes_by_layer(layout: db.Layout) -> dict:
    top = layout.top_cell()
    found = {}
    for name in ("met1", "met2", "met3", "met4"):
        number, datatype = KIT_LAYERS[name]
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        found[name] = region
    return found


def snap_to_grid(value: float) -> float:
    return round(value / PITCH) * PITCH


def column_names(column) -> tuple:
    return (column,) if isinstance(column, str) else tuple(column)


def band_names(band) -> list:
    left, centre, right = band
    return [name for column in (*left, centre, *right) for name in column_names(column)]


def turned_box(name: str, cell: str, cells: dict) -> db.DBox:
    return transform(name) * cells[cell][0].top_cell().dbbox()


def transform(name: str, x: float = 0.0, y: float = 0.0) -> db.DTrans:
    mirror, flip = name in MIRRORED, name in FLIPPED
    rotation = db.DTrans.R180 if mirror and flip else db.DTrans.M90 if mirror else db.DTrans.M0 if flip \
        else db.DTrans.R0
    return db.DTrans(rotation, x, y)


def stack_height(names: tuple, instances: dict, cells: dict) -> float:
    heights = [turned_box(name, instances[name], cells).height() for name in names]
    gaps = [stack_gap(below, above, instances, cells) for below, above in zip(names, names[1:])]
    return sum(heights) + sum(gaps)


def exit_depth(name: str, cell: str, cells: dict, up: bool) -> int:
    """Deepest staircase step of the cell's met3 rails that leave it upward (or downward)."""
    box = cells[cell][0].top_cell().dbbox()
    item = Placed(name, cell, transform(name), transform(name) * box, cells[cell][1])
    ports = [port for port in item.pins["ports"] if port["layer"] == "met3" and rail_up(item, port) == up]
    return max(staircase(item, ports).values(), default=-1) + 1


def room(steps: int, least: float) -> float:
    """A gap that holds this many staircase steps and two free tracks, and is at least least wide."""
    return max(least, draw.snap((steps + 2) * PITCH + 2 * KEEP))


def stack_gap(below: str, above: str, instances: dict, cells: dict) -> float:
    """Room between two stacked cells for the staircases of both."""
    steps = exit_depth(below, instances[below], cells, True) + exit_depth(above, instances[above], cells, False)
    return room(steps, STACK_GAP)


def outer_edge(items, side: int) -> float:
    return min(item.box.left for item in items) if side < 0 else max(item.box.right for item in items)


def place(instances: dict, cells: dict) -> dict:
    """Bands bottom up, each centred on the axis at x = 0, rails of every cell on the routing grid.

    A column is one cell or a stack of cells, bottom up from the band's lower edge. The second cell of
    each mirrored pair is placed as the exact mirror image of the first."""
    placed = {}
    y = 0.0
    for index, (left, centre, right) in enumerate(ROWS):
        if index:
            y += band_gap(ROWS[index - 1], ROWS[index], instances, cells)
        columns = [column_names(column) for column in (*left, centre, *right)]
        height = max(stack_height(names, instances, cells) for names in columns)
        bottom = y
        found = stacked(column_names(centre), instances, cells, bottom, height, 0, None)
        placed.update(found)
        for side, group in ((-1, left), (1, right)):
            edge = outer_edge(found.values(), side)
            for column in group:
                items = stacked(column_names(column), instances, cells, bottom, height, side, edge)
                placed.update(items)
                edge = outer_edge(items.values(), side)
        for first, second in PARTNERS:
            if first in found_names(placed, left) and second in found_names(placed, right):
                image = placed[first]
                placed[second] = position_at(second, instances[second], cells, -image.trans.disp.x,
                                             image.trans.disp.y)
        y = bottom + height
    return placed


def found_names(placed: dict, group) -> list:
    return [name for column in group for name in column_names(column) if name in placed]


def band_gap(lower, upper, instances: dict, cells: dict) -> float:
    """Room between two bands for the deepest staircases that meet there."""
    up = max(exit_depth(name, instances[name], cells, True) for name in band_names(lower))
    down = max(exit_depth(name, instances[name], cells, False) for name in band_names(upper))
    return room(up + down, ROW_GAP)


def stacked(names: tuple, instances: dict, cells: dict, bottom: float, height: float, side: int, edge) -> dict:
    y = bottom
    found = {}
    for index, name in enumerate(names):
        item = position(name, instances[name], cells, y, side, edge)
        found[name] = item
        if index + 1 < len(names):
            y = item.box.top + stack_gap(name, names[index + 1], instances, cells)
    return found


def position(name: str, cell: str, cells: dict, low: float, side: int, edge) -> Placed:
    layout, pins = cells[cell]
    box = layout.top_cell().dbbox()
    turned = transform(name) * box
    rail = rail_offset(pins, name in MIRRORED)
    if side == 0:
        # a cell on the axis whose rails straddle it by half a track keeps its first rails left of it
        x = -turned.center().x
        x = math.floor((x + rail) / PITCH + 0.5 - 1e-6) * PITCH - rail
    else:
        x = edge - SIDE_GAP - turned.right if side < 0 else edge + SIDE_GAP - turned.left
        x = snap_to_grid(x + rail) - rail
    return position_at(name, cell, cells, x, draw.snap(low - turned.bottom))


def position_at(name: str, cell: str, cells: dict, x: float, y: float) -> Placed:
    layout, pins = cells[cell]
    trans = transform(name, x, y)
    return Placed(name, cell, trans, trans * layout.top_cell().dbbox(), pins, shapes_by_layer(layout))


def rail_offset(pins: dict, mirror: bool) -> float:
    """Offset that puts the cell's met3 rails on the grid, as the grid sees them."""
    for port in pins["ports"]:
        if port["layer"] == "met3":
            x = (port["box"][0] + port["box"][2]) / 2
            x = -x if mirror else x
            return x - snap_to_grid(x)
    return 0.0


def connections(module) -> dict:
    """Instance name, cell and the net on each port, from the schematic."""
    found = {}
    for name, instance in module.instances.items():
        found[name] = (instance.of.name, {port: signal.name for port, signal in instance.conns.items()})
    return found


# pin access
def rail_terminal(grid: Grid, top: db.Cell, placed: Placed, port: dict, net, depth: int) -> list:
    """Carry a rail out of its cell on met3, depth rows past the first free one, and keep the vias there
    for the net, so rails side by side leave in a staircase and none is walled in."""
    box = placed.trans * db.DBox(*port["box"])
    x = round(box.center().x, 3)
    if not grid.on_grid(x):
        raise RouteError(f"{placed.name}.{port['name']} rail at x = {x} is off the routing grid")
    if rail_up(placed, port):
        first = grid.y0 + math.ceil((placed.box.top + KEEP - grid.y0) / PITCH) * PITCH
        y = first + depth * PITCH
        stub = (box.bottom, y)
    else:
        first = grid.y0 + math.floor((placed.box.bottom - KEEP - grid.y0) / PITCH) * PITCH
        y = first - depth * PITCH
        stub = (y, box.top)
    column = [grid.at(x, first + step * PITCH * (1 if y >= first else -1), "met3") for step in range(depth + 1)]
    for node in column:
        grid.claim(node, net)
    end = column[-1]
    for layer in ("met2", "met4"):
        other = grid.at(x, y, layer)
        if grid.owner[other] == route.FREE:
            grid.claim(other, net)
    draw.rect(top, "met3", x - route.WIRE / 2, stub[0], x + route.WIRE / 2, stub[1])
    return [end]


def rail_up(placed: Placed, port: dict) -> bool:
    box = placed.trans * db.DBox(*port["box"])
    return box.center().y > placed.box.center().y


def staircase(placed: Placed, ports: list) -> dict:
    """Depth of each rail exit: deepest in the middle of a group, so the outer ones turn away first."""
    depths = {}
    for up in (True, False):
        group = sorted((p for p in ports if p["layer"] == "met3" and rail_up(placed, p) == up),
                       key=lambda p: (placed.trans * db.DBox(*p["box"])).center().x)
        for index, port in enumerate(group):
            depths[port["name"]] = min(index, len(group) - 1 - index)
    return depths


def ring_terminals(grid: Grid, placed: Placed, port: dict) -> list:
    """Via stacks that could drop from the ring's lower side, each with its exit below the cell."""
    box = placed.trans * db.DBox(*port["box"])
    yc = box.center().y
    cap = placed.pins["primitive"] == "cap_array"
    keep, clearance = (CAP_KEEP, 1.35) if cap else (KEEP, 0.35)
    y = grid.y0 + math.floor((placed.box.bottom - keep - grid.y0) / PITCH) * PITCH
    found = []
    inverse = placed.trans.inverted()
    start = math.ceil((placed.box.left + 2.0 - grid.x0) / PITCH)
    stop = math.floor((placed.box.right - 2.0 - grid.x0) / PITCH)
    for i in range(start, stop + 1):
        x = grid.x0 + i * PITCH
        local = inverse * db.DPoint(x, yc)
        m2 = db.DBox(local.x - 0.2 - 0.3, local.y - 0.2 - 0.3, local.x + 0.2 + 0.3, local.y + 0.2 + 0.3)
        m3 = db.DBox(local.x - 0.25 - clearance, local.y - 10, local.x + 0.25 + clearance, local.y + 0.25 + clearance)
        if touches(placed.shapes["met2"], m2) or touches(placed.shapes["met3"], m3):
            continue
        found.append((grid.at(x, y, "met3"), x, yc, y))
    return found


def touches(region: db.Region, box: db.DBox) -> bool:
    probe = db.Region(db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000),
                             round(box.top * 1000)))
    return not (region & probe).is_empty()


def strap_of(placed: Placed, port: dict) -> db.DBox:
    box = placed.trans * db.DBox(*port["box"])
    region = placed.shapes[port["layer"]].transformed(db.ICplxTrans(placed.trans.to_itype(0.001)))
    strip = db.Region(db.Box(round(box.left * 1000), -10_000_000, round(box.right * 1000), 10_000_000))
    return (region & strip).bbox().to_dtype(0.001)


def side_terminals(grid: Grid, placed: Placed, port: dict, share: tuple) -> list:
    """Exits beside a capacitor's plate strap, over part of the height that it shares with the other
    branch's strap on the same layer, so the two sides leave at the same heights."""
    box = placed.trans * db.DBox(*port["box"])
    layer = port["layer"]
    straps = [strap_of(placed, other) for other in placed.pins["ports"] if other["layer"] == layer]
    bottom = max(strap.bottom for strap in straps)
    height = min(strap.top for strap in straps) - bottom
    if height < 2.0 + PITCH:
        raise RouteError(f"{placed.name}'s {layer} straps share no height to leave at")
    left = box.center().x < placed.box.center().x
    x = grid.x0 + (math.floor((placed.box.left - CAP_KEEP - grid.x0) / PITCH) if left
                   else math.ceil((placed.box.right + CAP_KEEP - grid.x0) / PITCH)) * PITCH
    low = bottom + 1.0 + share[0] * (height - 2.0)
    high = bottom + 1.0 + share[1] * (height - 2.0)
    found = []
    for j in range(math.ceil((low - grid.y0) / PITCH), math.floor((high - grid.y0) / PITCH) + 1):
        y = grid.y0 + j * PITCH
        found.append((grid.at(x, y, "met4" if layer == "met4" else "met3"), x, y, box, layer))
    return found


def build(out: Path, module) -> tuple[db.Layout, dict]:
    drawn = route_block(out, module)
    return drawn.layout, drawn.pins


@dataclass
class Drawn:
    layout: db.Layout
    pins: dict
    grid: Grid
    placed: dict


def wiring(grid: Grid) -> dict:
    """Length of each net's top-level wire on every layer, in um, and its vias."""
    found = {}
    for name in sorted(grid.nets):
        lengths = dict.fromkeys(route.LAYERS, 0.0)
        vias = 0
        for path in grid.nets[name].paths:
            for a, b in zip(path, path[1:]):
                layer_a, layer_b = grid.place(a)[2], grid.place(b)[2]
                if layer_a == layer_b:
                    lengths[route.LAYERS[layer_a]] += PITCH
                else:
                    vias += 1
        found[name] = {**{layer: round(value, 1) for layer, value in lengths.items()}, "vias": vias}
    return found


def route_block(out: Path, module) -> Drawn:
    out = Path(out)
    wired = connections(module)
    cells = {}
    instances = {}
    for name, (cell, _) in wired.items():
        if not (out / "gds" / f"{cell}.gds").is_file():
            raise RouteError(f"instance {name} is a {cell}, which has no layout")
        cells.setdefault(cell, load_cell(out, cell))
        instances[name] = cell
    placed = place(instances, cells)

    ly = draw.new_layout()
    top = ly.create_cell("fdota")
    for cell, (layout, _) in cells.items():
        target = ly.create_cell(cell)
        target.copy_tree(layout.top_cell())
    for item in placed.values():
        top.insert(db.DCellInstArray(ly.cell(item.cell).cell_index(), item.trans))

    extent = db.DBox()
    for item in placed.values():
        extent += item.box
    area = extent.enlarged(SIDE_MARGIN, MARGIN)
    grid = Grid(area)

    for item in placed.values():
        grid.block(item.box.enlarged(KEEP, KEEP), layers=("met2", "met3"))
        if item.pins["primitive"] == "cap_array":
            grid.block(item.box.enlarged(CAP_KEEP, CAP_KEEP), layers=("met3",))
        if item.name in NO_CROSSING:
            grid.block(item.box.enlarged(KEEP, KEEP), layers=("met4",))

    # the bottom two rows of the grid carry the edge ports only
    edge_y = grid.y0 + PITCH
    pending = {}
    for name, (cell, conns) in wired.items():
        item = placed[name]
        for port in item.pins["ports"]:
            net = grid.net(conns[port["name"]])
            pending.setdefault(net.name, []).append((item, port))

    # supply straps and their taps
    straps = {}
    strap_taps = {}
    for supply, gaps in STRAPS.items():
        net = grid.net(supply)
        for gap in gaps:
            y = strap_y(placed, gap)
            inset = BAR_INSET[supply]
            box = draw.rect(top, "met5", area.left + inset, y - STRAP_WIDTH / 2, area.right - inset,
                            y + STRAP_WIDTH / 2)
            straps.setdefault(supply, []).append(box)
            taps = []
            j = grid.row(y)
            # taps only where the strap's met5 encloses the via4 with room to spare
            # and at places mirrored about the axis, so the two nets of a pair find the same room
            first = max(2, math.ceil((box.left + VIA4_PAD_M4 - grid.x0) / PITCH))
            last = min(grid.columns - 3, math.floor((box.right - VIA4_PAD_M4 - grid.x0) / PITCH))
            axis = grid.column(0.0)
            reach = max(axis - first, last - axis) // TAP_STEP
            columns = [axis + step * TAP_STEP for step in range(-reach, reach + 1)]
            for i in [column for column in columns if first <= column <= last]:
                nodes = [grid.node(i + di, j + dj, 2) for di in (-1, 0, 1) for dj in (-1, 0, 1)]
                if all(grid.owner[n] == route.FREE for n in nodes):
                    for n in nodes:
                        grid.owner[n] = net.index
                    taps.append(grid.node(i, j, 2))
                    x = grid.x0 + i * PITCH
                    draw.square(top, "via4", x, grid.y0 + j * PITCH, VIA4)
                    draw.square(top, "met4", x, grid.y0 + j * PITCH, VIA4_PAD_M4)
            if not taps:
                raise RouteError(f"the {supply} strap at y = {y} has no room for a tap")
            net.tree.update(taps)
            strap_taps[supply, gap] = [grid.xy(node) for node in taps]

    # straps of one supply joined by a bar at either edge, the vdd bars inside the vss bars
    for supply, boxes in straps.items():
        low = min(box.bottom for box in boxes)
        high = max(box.top for box in boxes)
        inset = BAR_INSET[supply]
        for x in (area.left + inset, area.right - inset - STRAP_WIDTH):
            draw.rect(top, "met5", x, low, x + STRAP_WIDTH, high)

    guard_bands(top, grid, placed, area, strap_taps["vdd", min(STRAPS["vdd"])])
    guard_fences(top, placed)

    # terminals
    depths = {item.name: staircase(item, item.pins["ports"]) for item in placed.values()}
    rings = []
    sides = []
    for net_name, pins in pending.items():
        net = grid.net(net_name)
        for item, port in pins:
            if item.pins["primitive"] == "cap_array" and port["layer"] != "met1":
                # top plates high on the strap, bottom plates low, so their tracks lie apart
                share = (0.6, 1.0) if port["layer"] == "met4" else (0.0, 0.4)
                found = side_terminals(grid, item, port, share)
                sides.append((net, found))
                # held for the net from the start, so that a plate's track does not wall in the other's
                free = [node for node, *_ in found if grid.owner[node] == route.FREE]
                for node in free:
                    grid.claim(node, net)
                net.terminals.append(free)
            elif port["layer"] == "met3":
                net.terminals.append(rail_terminal(grid, top, item, port, net, depths[item.name][port["name"]]))
            elif port["layer"] == "met1":
                found = ring_terminals(grid, item, port)
                rings.append((net, found))
                net.terminals.append([node for node, *_ in found if grid.owner[node] == route.FREE])
            else:
                raise RouteError(f"{item.name}.{port['name']} is on {port['layer']}")

    for net_name in EDGE_PORTS:
        net = grid.net(net_name)
        x = EDGE_PORTS[net_name]
        node = grid.at(x, edge_y, "met3")
        grid.claim(node, net)
        net.terminals.append([node])

    order = [name for pair in PAIRS for name in pair]
    order += sorted(name for name in grid.nets if name not in order and name not in STRAPS)
    order += list(STRAPS)
    twin = {b: a for a, b in PAIRS}
    first = {a for a, _ in PAIRS}
    for name in order:
        net = grid.nets[name]
        net.avoid = APART.get(name)
        net.left_only = name in first
        if name not in twin and name not in first:
            net.keep_clear = tuple(n for pair in PAIRS for n in pair)
        if name not in twin:
            grid.connect(net)
        elif not grid.copy_mirrored(net, grid.nets[twin[name]]):
            net.attract = grid.mirrored(set().union(*grid.nets[twin[name]].paths))
            grid.connect(net)
        grid.draw(top, net)

    # ring exits that were used
    for net, found in rings:
        for node, x, yc, y in found:
            if node in net.tree:
                draw.via1(top, x, yc)
                draw.via2(top, x, yc)
                draw.rect(top, "met3", x - route.WIRE / 2, y, x + route.WIRE / 2, yc)
                draw.square(top, "met3", x, yc, route.PAD)
                break

    for net, found in sides:
        for node, x, y, box, layer in found:
            if node in net.tree:
                edge = box.center().x
                draw.rect(top, layer, x, y - route.WIRE / 2, edge, y + route.WIRE / 2)
                break

    # labels: ports at the edge and on the straps, inner nets at their first exit
    ports = []
    for name in EDGE_PORTS:
        x, y = grid.xy(grid.nets[name].terminals[-1][0])
        ports.append(label(top, "met3", name, x, y))
    for supply, boxes in straps.items():
        box = boxes[0]
        pin = db.DBox(box.center().x - 1.0, box.bottom, box.center().x + 1.0, box.top)
        draw.label(top, "met5", supply, pin)
        ports.append({"name": supply, "layer": "met5", "box": views.box_list(pin)})
    for name, net in grid.nets.items():
        if name in EDGE_PORTS or name in STRAPS:
            continue
        fixed = [group[0] for group in net.terminals if len(group) == 1]
        node = fixed[0] if fixed else net.paths[0][0]
        x, y = grid.xy(node)
        label(top, LAYER_OF[grid.place(node)[2]], name, x, y)
    order = {name: index for index, name in enumerate(PORTS)}
    ports.sort(key=lambda port: order[port["name"]])

    # where each port's wire ends at the lower edge, for the cell that places fdota
    edges = []
    for name in EDGE_PORTS:
        x, y = grid.xy(grid.nets[name].terminals[-1][0])
        half = route.PAD / 2
        edges.append({"name": name, "layer": "met3", "box": views.box_list(db.DBox(x - half, y - half, x + half, y + half))})
    pins = {"cell": "fdota", "primitive": "block", "instances": [
        {"name": item.name, "cell": item.cell, "x": round(item.trans.disp.x, 3), "y": round(item.trans.disp.y, 3),
         "mirror": item.trans.is_mirror(), "nets": wired[item.name][1]} for item in placed.values()], "ports": ports,
        "edges": edges, "size_um": [round(area.width(), 3), round(area.height(), 3)], "wiring": wiring(grid)}
    return Drawn(ly, pins, grid, placed)


def guarded_gaps(placed: dict) -> list[int]:
    """Gaps between two bands of which either holds a p-tap cell."""
    kinds = [{placed[name].pins["ring"] for name in band_names(band)} for band in ROWS]
    return [index for index in range(len(ROWS) - 1) if "ptap" in kinds[index] | kinds[index + 1]]


def guard_bands(top: db.Cell, grid: Grid, placed: dict, area: db.DBox, taps: list) -> None:
    """Draw the n-well bands and their spines, each spine joined to the outermost tap of a vdd strap."""
    ys = [strap_y(placed, gap) for gap in guarded_gaps(placed)]
    if not ys:
        return
    for y in ys:
        draw_band(top, "ntap", area.left + BAND_INSET, area.right - BAND_INSET, y, BAND_WIDTH)

    # spines at the cell's edges, clear of every cell whatever the taps' places, each with a jog along the
    # strap's gap to a via stack up to the strap's met4 pad, whose grid nodes are held for vdd before any
    # routing
    vdd = grid.net("vdd")
    half = SPINE_WIDTH / 2
    edges = (area.left + BAND_INSET + half, area.right - BAND_INSET - half)
    for (x, y), edge in zip((taps[0], taps[-1]), edges):
        spine = db.DBox(edge - half, min(ys + [y]) - BAND_WIDTH / 2, edge + half, max(ys + [y]) + BAND_WIDTH / 2)
        jog = db.DBox(min(edge, x) - half, y - half, max(edge, x) + half, y + half)
        crossed = [name for name, item in placed.items() if item.box.overlaps(spine) or item.box.overlaps(jog)]
        if crossed:
            raise RouteError(f"the vdd spine at x = {edge} crosses {', '.join(crossed)}")
        for box in (spine, jog):
            draw.rect(top, "met1", box.left, box.bottom, box.right, box.top)
        draw.via1(top, x, y)
        draw.via2(top, x, y)
        draw.square(top, "met3", x, y, route.PAD)
        draw.square(top, "via3", x, y, VIA3)
        i, j = grid.column(x), grid.row(y)
        for k in (0, 1):
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    node = grid.node(i + di, j + dj, k)
                    if grid.owner[node] != route.FREE:
                        raise RouteError(f"the vdd spine at x = {x} has no room for its vias at y = {y}")
                    grid.owner[node] = vdd.index


def guard_fences(top: db.Cell, placed: dict) -> None:
    """n-well fences on vdd between the columns of every band that holds a p-tap cell, upright from the
    band below (or the cells' foot) to the band above (or their head), and across each stack between its
    cells."""
    for index, (left, centre, right) in enumerate(ROWS):
        if "ptap" not in {placed[name].pins["ring"] for name in band_names(ROWS[index])}:
            continue
        columns = [column_names(column) for column in (*reversed(left), centre, *right)]
        spans = [(min(placed[name].box.left for name in names), max(placed[name].box.right for name in names))
                 for names in columns]
        boxes = [placed[name].box for names in columns for name in names]
        last = len(ROWS) - 1
        low = strap_y(placed, index - 1) if index else min(box.bottom for box in boxes)
        high = strap_y(placed, index) if index < last else max(box.top for box in boxes)
        fences = [draw.snap((a[1] + b[0]) / 2) for a, b in zip(spans, spans[1:])]

        # across each stack, from the fence on its left to the one on its right
        ends = [y for y, banded in ((low, index > 0), (high, index < last)) if banded]
        crossings = {x: list(ends) for x in fences}
        for position, names in enumerate(columns):
            x0 = fences[position - 1] if position > 0 else spans[position][0]
            x1 = fences[position] if position < len(fences) else spans[position][1]
            cells = sorted((placed[name].box for name in names), key=lambda box: box.bottom)
            for below, above in zip(cells, cells[1:]):
                y = draw.snap((below.top + above.bottom) / 2)
                draw_band(top, "ntap", x0, x1, y, BAND_WIDTH)
                for x in (x0, x1):
                    if x in crossings:
                        crossings[x].append(y)
        for x in fences:
            draw_fence(top, "ntap", x, low, high, BAND_WIDTH, tuple(crossings[x]))


def strap_y(placed: dict, gap: int) -> float:
    """Middle of the gap above row gap (below the first row for -1)."""
    tops = []
    for band in ROWS:
        names = band_names(band)
        tops.append((min(placed[n].box.bottom for n in names), max(placed[n].box.top for n in names)))
    if gap < 0:
        return snap_to_grid(tops[0][0] - ROW_GAP / 2)
    if gap >= len(tops) - 1:
        return snap_to_grid(tops[-1][1] + ROW_GAP / 2)
    return snap_to_grid((tops[gap][1] + tops[gap + 1][0]) / 2)
