from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import klayout.db as db
import sky130_hdl21 as sky130

from .. import draw, magic, views
from ..pdk import KIT, ParameterError, check_cell_name, check_kit, check_length, check_tuple
from . import rows
from .guard_ring import MAX_WIDTH, MIN_WIDTH, check_ring_width

UNIT_MIN = 2.0
UNIT_MAX = 30.0
# rows of the core and units in a row, inside the ring of dummies
CORE_MAX = 8
GAP_X = 1.2
TRACK = 0.8
TRACK_SPACE = 0.6
# capm must stay 1.34 um from met3 of other nets, and the plate starts 0.2 um inside the unit
EDGE_SPACE = 1.3
STUB = 2.0
DUMMY = "D"
BRANCHES = ("A", "B")
PLATES = ("topa", "bota", "topb", "botb")
# unit instances c_KIND_rN_cN
GENERATED = r"c_[abd]_r\d+_c\d+"


@dataclass(frozen=True)
class CapArray:
    name: str
    w: float
    l: float
    core: tuple[str, ...]
    body: str = "vss"
    ring_width: float = 0.6
    kit: str = KIT

    def __post_init__(self):
        cell = check_cell_name(self.name)
        check_kit(self.kit, cell)
        limits = self.limits()
        for parameter, label in (("w", "unit W ="), ("l", "unit L =")):
            check_length(cell, parameter, getattr(self, parameter), *limits[parameter], label=label,
                         kit_low=True, kit_high=True)

        # core
        check_tuple(cell, "core", self.core, 1, CORE_MAX, "row")
        allowed = f"1 to {CORE_MAX} rows of 1 to {CORE_MAX} units, A or B, with one centroid"
        for row in self.core:
            if not isinstance(row, str):
                raise ParameterError(cell, "core", row, allowed, f"core row {row!r} is not a string")
        if len({len(row) for row in self.core}) != 1:
            raise ParameterError(cell, "core", self.core, allowed, "the core must be rows of equal length")
        if not 1 <= len(self.core[0]) <= CORE_MAX:
            raise ParameterError(cell, "core", self.core, allowed, f"core rows are {len(self.core[0])} units long")
        if set("".join(self.core)) - set(BRANCHES):
            raise ParameterError(cell, "core", self.core, allowed, "the core holds only branches A and B")
        centres = []
        for branch in BRANCHES:
            places = [(c, r) for r, row in enumerate(self.core) for c, k in enumerate(row) if k == branch]
            if not places:
                raise ParameterError(cell, "core", self.core, allowed, f"branch {branch} has no unit")
            centres.append((sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places)))
        if centres[0] != centres[1]:
            raise ParameterError(cell, "core", self.core, allowed, "branches A and B do not share the centroid")

        rows.check_net(cell, "body", self.body, "body net", GENERATED)
        if self.body in PLATES:
            raise ParameterError(cell, "body", self.body, f"a net other than {', '.join(PLATES)}",
                                 f"the body net {self.body!r} would join a plate")
        check_ring_width(cell, self.ring_width)

    def limits(self) -> dict:
        """Bounds of every numeric parameter; the core's size is checked on its own."""
        return {
            "w": (UNIT_MIN, UNIT_MAX),
            "l": (UNIT_MIN, UNIT_MAX),
            "ring_width": (MIN_WIDTH, MAX_WIDTH),
        }

    @property
    def port_names(self) -> list[str]:
        return ["topa", "bota", "topb", "botb", self.body]

    def grid(self) -> list[str]:
        """Every row of the array, the core inside one ring of dummy units."""
        width = len(self.core[0]) + 2
        return [DUMMY * width] + [DUMMY + row + DUMMY for row in self.core] + [DUMMY * width]

    def units(self, branch: str) -> int:
        return sum(row.count(branch) for row in self.core)


@h.paramclass
class MimParams:
    w = h.Param(dtype=h.Scalar, desc="width in um")
    l = h.Param(dtype=h.Scalar, desc="length in um")


MIM = h.ExternalModule(
    name="sky130_fd_pr__cap_mim_m3_1",
    port_list=[h.Inout(name="c0"), h.Inout(name="c1")],
    paramtype=MimParams,
)


def schematic(params: CapArray) -> h.Module:
    module = h.Module(name=params.name)
    for port in params.port_names:
        setattr(module, port, h.Port())
    unit = MimParams(w=params.w, l=params.l)
    body = getattr(module, params.body)
    for row, line in enumerate(params.grid()):
        for column, branch in enumerate(line):
            if branch == DUMMY:
                top, bottom = body, body
            else:
                top = getattr(module, f"top{branch.lower()}")
                bottom = getattr(module, f"bot{branch.lower()}")
            setattr(module, f"c_{branch.lower()}_r{row}_c{column}", MIM(unit)(c0=top, c1=bottom))
    return module


def layout(params: CapArray, devices: Path) -> tuple[db.Layout, dict]:
    name = f"cap_mim_m3_1_w{magic.token(params.w)}_l{magic.token(params.l)}"
    bodies = magic.generate_bodies(
        [(name, "sky130_fd_pr__cap_mim_m3_1", {"w": magic.fmt(params.w), "l": magic.fmt(params.l)})], devices)

    ly = draw.new_layout()
    top = ly.create_cell(params.name)
    unit = draw.import_cell(ly, bodies[name], name)
    outline = unit.dbbox()
    plate = max(draw.shapes_of(unit, "met4"), key=lambda box: box.area())
    strip = min(draw.shapes_of(unit, "met4"), key=lambda box: box.area())

    grid = params.grid()
    columns, count = len(grid[0]), len(grid)
    channel = 2 * TRACK + TRACK_SPACE + 2 * EDGE_SPACE
    pitch_x = draw.snap(outline.width() + GAP_X)
    pitch_y = draw.snap(outline.height() + channel)
    centre_x = draw.snap(plate.center().x)

    # two track places in every channel, one on met3 and met4 for each branch
    def track(channel_index: int, upper: bool) -> float:
        base = channel_index * pitch_y - channel + outline.bottom
        return draw.snap(base + EDGE_SPACE + TRACK / 2 + (TRACK + TRACK_SPACE if upper else 0))

    core_x0 = pitch_x + outline.left
    core_x1 = (columns - 2) * pitch_x + outline.right
    rail_gap = 4.0
    left_rail = core_x0 - pitch_x - rail_gap
    right_rail = core_x1 + pitch_x + rail_gap
    rails = {"topa": ("met4", left_rail), "bota": ("met3", left_rail - 1.6),
             "topb": ("met4", right_rail), "botb": ("met3", right_rail + 1.6)}
    tracks = {net: [] for net in rails}

    ties = []
    for row, line in enumerate(grid):
        y = row * pitch_y
        for column, branch in enumerate(line):
            x = column * pitch_x
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            if branch == DUMMY:
                draw.rect(top, "met4", x + plate.right - 0.1, y + strip.bottom, x + strip.left + 0.1, y + strip.top)
                ties.append((row, column, x, y))
                continue
            # branch A runs to the channel below its row, branch B to the one above, each on
            # the track nearer its own row, so no stub crosses the other branch's track
            below = branch == "A"
            index = row if below else row + 1
            top_y = bottom_y = track(index, upper=below)
            plate_edge = plate.bottom if below else plate.top
            draw.rect(top, "met4", x + centre_x - STUB / 2, y + plate_edge, x + centre_x + STUB / 2, top_y)
            draw.rect(top, "met3", x + centre_x - STUB / 2, y + (outline.bottom if below else outline.top),
                      x + centre_x + STUB / 2, bottom_y)
            tracks[f"top{branch.lower()}"].append(top_y)
            tracks[f"bot{branch.lower()}"].append(bottom_y)

    # tracks run out to the rails of their own side, a on the left and b on the right; every rail
    # spans all the tracks, so the two sides are mirror images in length and a cell above can leave
    # both at the same heights
    rail_boxes = {}
    low = min(y for ys in tracks.values() for y in ys) - TRACK / 2
    high = max(y for ys in tracks.values() for y in ys) + TRACK / 2
    for net, (metal, rail_x) in rails.items():
        left_side = net.endswith("a")
        for y in sorted(set(tracks[net])):
            x0, x1 = (rail_x - 0.4, core_x1) if left_side else (core_x0, rail_x + 0.4)
            draw.rect(top, metal, x0, y - TRACK / 2, x1, y + TRACK / 2)
        rail_boxes[net] = draw.rect(top, metal, rail_x - 0.4, low, rail_x + 0.4, high)

    ring, ring_pin = rows.ring_around(top, "ptap", params.ring_width, [], params.body)
    inner = db.DBox(*ring.inner)

    # dummies: a met3 tab off the plate, a via2 and via1 stack on it, and met1 to the ring
    for row, column, x, y in ties:
        if column == 0 or column == columns - 1:
            edge_x = x + (outline.left if column == 0 else outline.right)
            tab_x = edge_x + (-1.0 if column == 0 else 1.0)
            draw.rect(top, "met3", min(edge_x, tab_x) - 0.5, y - 1.0, max(edge_x, tab_x) + 0.5, y + 1.0)
            draw.via2(top, tab_x, y)
            draw.via1(top, tab_x, y)
            ring_x = inner.left - 0.1 if column == 0 else inner.right + 0.1
            draw.rect(top, "met1", min(tab_x, ring_x), y - 0.5, max(tab_x, ring_x), y + 0.5)
        else:
            tab_y = y + (outline.bottom - 1.0 if row == 0 else outline.top + 1.0)
            draw.rect(top, "met3", x + centre_x - 1.0, min(y + outline.bottom, tab_y) - 0.5,
                      x + centre_x + 1.0, max(y + outline.top, tab_y) + 0.5)
            draw.via2(top, x + centre_x, tab_y)
            draw.via1(top, x + centre_x, tab_y)
            ring_y = inner.bottom - 0.1 if row == 0 else inner.top + 0.1
            draw.rect(top, "met1", x + centre_x - 0.5, min(tab_y, ring_y), x + centre_x + 0.5, max(tab_y, ring_y))

    ports = []
    for net, box in rail_boxes.items():
        metal = rails[net][0]
        pin = db.DBox(box.left, box.top - 0.8, box.right, box.top)
        draw.label(top, metal, net, pin)
        ports.append({"name": net, "layer": metal, "box": views.box_list(pin)})
    ports.append({"name": params.body, "layer": "met1", "box": views.box_list(ring_pin)})

    bbox = top.dbbox()
    pins = {
        "cell": params.name,
        "primitive": "cap_array",
        "params": {"w": params.w, "l": params.l, "core": list(params.core), "body": params.body,
                   "ring_width": params.ring_width, "kit": params.kit},
        "ring": "ptap",
        "rows": grid,
        "branches": rows.branches(grid, [
            (branch, [f"top{branch.lower()}", f"bot{branch.lower()}"], params.units(branch))
            for branch in BRANCHES]),
        "ports": ports,
        "size_um": [round(bbox.width(), 3), round(bbox.height(), 3)],
    }
    return ly, pins


def build(params: CapArray, out: Path) -> dict:
    return views.build_cell(params, out, layout, schematic)
