from dataclasses import dataclass, asdict
from pathlib import Path

import hdl21 as h
import klayout.db as db
import sky130_hdl21 as sky130

from .. import draw, magic, views
from ..pdk import KIT, ParameterError, check_cell_name, check_choice, check_kit, check_number
from . import rows
from .guard_ring import MAX_WIDTH, MIN_WIDTH, check_ring_width

SIZES = {
    "W3p40L3p40": sky130.primitives.PNP_5p0V_3p40x3p40,
    "W0p68L0p68": sky130.primitives.PNP_5p0V_0p68x0p68,
}
GRID_MIN = 5
GRID_MAX = 15
DUMMY = "D"
ONE = "one"
EIGHT = "eight"
EMITTERS = {ONE: "e1", EIGHT: "e8"}
BASE = "bas"
# unit instances q_KIND_rN_cN
GENERATED = r"q_\w+_r\d+_c\d+"

# emitter straps sit halfway between the met3 rails, so no via1 lands under a via2
EMITTER_OFFSET = 0.4


@dataclass(frozen=True)
class PnpArray:
    name: str
    size: str
    rows: int = 5
    columns: int = 5
    centre: int = 3
    ring_width: float = 0.6
    body: str = "vss"
    kit: str = KIT

    def __post_init__(self):
        cell = check_cell_name(self.name)
        check_kit(self.kit, cell)
        check_choice(cell, "size", self.size, tuple(SIZES), "pnp_05v5 size")

        # the grid's own rules first, then its bounds
        for parameter in ("rows", "columns", "centre"):
            check_number(cell, parameter, getattr(self, parameter), integer=True)
        odd_grid = f"an odd int from {GRID_MIN} to {GRID_MAX}"
        for parameter in ("rows", "columns"):
            if getattr(self, parameter) % 2 == 0:
                raise ParameterError(
                    cell, parameter, getattr(self, parameter), odd_grid,
                    f"a {self.rows} x {self.columns} array has no centre unit; rows and columns must be odd")
        odd_centre = "an odd int from 3 to two less than the rows and the columns"
        if self.centre < 3 or self.centre % 2 == 0:
            raise ParameterError(cell, "centre", self.centre, odd_centre,
                                 f"the centre block side must be odd and at least 3, not {self.centre}")
        if self.centre > min(self.rows, self.columns) - 2:
            raise ParameterError(
                cell, "centre", self.centre, odd_centre,
                f"a {self.centre} x {self.centre} centre block leaves no room for a ring of dummies "
                f"in a {self.rows} x {self.columns} array")
        limits = self.limits()
        for parameter in ("rows", "columns", "centre"):
            check_number(cell, parameter, getattr(self, parameter), *limits[parameter], integer=True)

        rows.check_net(cell, "body", self.body, "body net", GENERATED)
        if self.body in (*EMITTERS.values(), BASE):
            raise ParameterError(cell, "body", self.body, f"a net other than {', '.join(EMITTERS.values())}, {BASE}",
                                 f"the body net '{self.body}' would join a port of the pair")
        check_ring_width(cell, self.ring_width)

    def limits(self) -> dict:
        """Bounds of every numeric parameter; rows, columns and centre must also be odd."""
        return {
            "rows": (GRID_MIN, GRID_MAX),
            "columns": (GRID_MIN, GRID_MAX),
            "centre": (3, GRID_MAX - 2),
            "ring_width": (MIN_WIDTH, MAX_WIDTH),
        }

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__pnp_05v5_{self.size}"

    @property
    def port_names(self) -> list[str]:
        return [*EMITTERS.values(), BASE, self.body]

    @property
    def first_row(self) -> int:
        return (self.rows - self.centre) // 2

    @property
    def first_column(self) -> int:
        return (self.columns - self.centre) // 2

    def grid(self) -> list[list[str]]:
        """Unit kinds, bottom row first."""
        found = []
        for row in range(self.rows):
            line = []
            for column in range(self.columns):
                inside = (self.first_row <= row < self.first_row + self.centre
                          and self.first_column <= column < self.first_column + self.centre)
                if not inside:
                    line.append(DUMMY)
                elif row == self.rows // 2 and column == self.columns // 2:
                    line.append(ONE)
                else:
                    line.append(EIGHT)
            found.append(line)
        return found

    def nets(self, kind: str) -> tuple[str, str]:
        """(emitter, base) of a unit."""
        if kind == DUMMY:
            return self.body, self.body
        return EMITTERS[kind], BASE

    def straps(self) -> list[tuple[int, int, str, str, int]]:
        """(row, column, terminal, net, step) of every strap, step +1 running up to the channel above the unit.

        Rows under the centre row take emitters down and bases up and rows over it the reverse, so no
        channel carries more than two buses. The centre row sends e1 up, e8 down and its bases both ways.
        """
        middle = self.rows // 2
        found = []
        for row, line in enumerate(self.grid()):
            for column, kind in enumerate(line):
                if kind == DUMMY:
                    continue
                emitter, base = self.nets(kind)
                if row < middle:
                    found += [(row, column, "emitter", emitter, -1), (row, column, "base", base, 1)]
                elif row > middle:
                    found += [(row, column, "emitter", emitter, 1), (row, column, "base", base, -1)]
                else:
                    step = 1 if kind == ONE else -1
                    found += [(row, column, "emitter", emitter, step),
                              (row, column, "base", base, -1), (row, column, "base", base, 1)]
        return found


def schematic(params: PnpArray) -> h.Module:
    module = h.Module(name=params.name)
    for port in params.port_names:
        setattr(module, port, h.Port())
    prim = SIZES[params.size]
    unit = sky130.Sky130BipolarParams()
    collector = getattr(module, params.body)
    for row, line in enumerate(params.grid()):
        for column, kind in enumerate(line):
            emitter, base = (getattr(module, net) for net in params.nets(kind))
            label = "dummy" if kind == DUMMY else kind
            setattr(module, f"q_{label}_r{row}_c{column}", prim(unit)(c=collector, b=base, e=emitter))
    return module


@dataclass
class Unit:
    cell: db.Cell
    centre: db.DPoint
    collector: db.DBox
    base: db.DBox
    base_width: float
    emitter: db.DBox


def unit_body(cell: db.Cell) -> Unit:
    """Find the collector ring, base ring and emitter plate of a kit pnp body."""
    layout = cell.layout()
    taps = db.Region(cell.begin_shapes_rec(draw.layer(layout, "tap"))).merged()
    rings = sorted((polygon.to_dtype(layout.dbu) for polygon in taps.each() if polygon.holes()),
                   key=lambda polygon: polygon.bbox().width())
    if len(rings) != 2:
        raise RuntimeError(f"{cell.name}: expected a base and a collector tap ring, found {len(rings)}")
    base, collector = rings
    hole = db.DPolygon(list(base.each_point_hole(0))).bbox()
    emitter = max(draw.shapes_of(cell, "met1"), key=lambda box: box.area())
    return Unit(cell, collector.bbox().center(), collector.bbox(), base.bbox(),
                round(hole.left - base.bbox().left, 3), emitter)


def layout(params: PnpArray, devices: Path) -> tuple[db.Layout, dict]:
    name = f"pnp_05v5_{params.size}"
    bodies = magic.generate_bodies([(name, params.model, {})], devices)

    ly = draw.new_layout()
    top = ly.create_cell(params.name)
    unit = unit_body(draw.import_cell(ly, bodies[name], name))

    # neighbours share their collector ring, as in the kit's own arrays
    pitch = draw.snap(unit.collector.width())
    grid = params.grid()
    centres = {}
    for row, line in enumerate(grid):
        for column in range(len(line)):
            x, y = column * pitch, row * pitch
            centres[row, column] = (x, y)
            top.insert(db.DCellInstArray(unit.cell.cell_index(),
                                         db.DTrans(x - unit.centre.x, y - unit.centre.y)))

    reach = unit.base.width() / 2
    plate = unit.emitter.height() / 2
    base_x = reach - unit.base_width / 2
    x0 = draw.snap(params.first_column * pitch - reach)
    x1 = draw.snap((params.first_column + params.centre - 1) * pitch + reach)

    # buses in the channels between rows
    # centre-row bases go last, so they join the base bus that the row beside them laid
    straps = params.straps()
    straps.sort(key=lambda strap: strap[0] == params.rows // 2 and strap[2] == "base")
    lanes, buses, routes = {}, {}, []
    for row, column, terminal, net, step in straps:
        channel = row if step > 0 else row - 1
        lane = lanes.setdefault(channel, {})
        if net not in lane:
            middle = (channel + 0.5) * pitch
            near = draw.snap(middle - step * rows.BUS_PITCH / 2)
            y = near if near not in lane.values() else draw.snap(middle + step * rows.BUS_PITCH / 2)
            lane[net] = rows.bus(top, y, x0, x1)
            buses.setdefault(net, []).append(lane[net])
        routes.append((row, column, terminal, step, lane[net]))

    # straps to the buses
    half = draw.VIA1_PAD / 2
    for row, column, terminal, step, bus_y in routes:
        x, y = centres[row, column]
        if terminal == "emitter":
            for dx in (-EMITTER_OFFSET, EMITTER_OFFSET):
                draw.rect(top, "met1", x + dx - half, y + step * plate, x + dx + half, bus_y)
                draw.via1(top, x + dx, bus_y)
            continue
        side = y + step * (reach - unit.base_width / 2)
        for dx in (-base_x, base_x):
            draw.rect(top, "met1", x + dx - half, y + step * (reach - unit.base_width), x + dx + half, y + step * reach)
            draw.square(top, "mcon", x + dx, side, draw.MCON)
            draw.rect(top, "met1", x + dx - half, side, x + dx + half, bus_y)
            draw.via1(top, x + dx, bus_y)

    # dummies shorted and tied to the ring
    ties = []
    for (row, column), (x, y) in centres.items():
        if grid[row][column] != DUMMY:
            continue
        ties.append(draw.rect(top, "met1", x - reach, y - reach, x + reach, y + reach))
        inset = reach - unit.base_width / 2
        span = reach - unit.base_width - draw.MCON
        for along in draw.spread(-span, span, draw.MCON, draw.MCON_SPACE):
            for px, py in ((along, -inset), (along, inset), (-inset, along), (inset, along)):
                draw.square(top, "mcon", x + px, y + py, draw.MCON)

    ports = [*EMITTERS.values(), BASE]
    rail_boxes = rows.rails(top, buses, ports, x0, x1)
    _, ring_pin = rows.ring_around(top, "ptap", params.ring_width, ties, params.body)

    bbox = top.dbbox()
    params_view = asdict(params)
    params_view.pop("name")
    pins = {
        "cell": params.name,
        "primitive": "pnp_array",
        "params": params_view,
        "ring": "ptap",
        "rows": grid,
        "branches": rows.branches(grid, [
            (kind, [EMITTERS[kind], BASE], sum(line.count(kind) for line in grid)) for kind in EMITTERS]),
        "ports": rows.ports(top, rail_boxes, ring_pin, params.port_names, params.body),
        "size_um": [round(bbox.width(), 3), round(bbox.height(), 3)],
    }
    return ly, pins


def build(params: PnpArray, out: Path) -> dict:
    return views.build_cell(params, out, layout, schematic)
