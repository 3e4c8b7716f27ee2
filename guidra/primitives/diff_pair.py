from dataclasses import dataclass, asdict
from pathlib import Path

import hdl21 as h
import klayout.db as db
import sky130_hdl21 as sky130

from .. import draw, magic, views
from ..pdk import (KIT, ParameterError, check_cell_name, check_choice, check_flag, check_length, check_number,
                   mos_device)
from . import rows
from .guard_ring import check_ring_width

PRIMITIVES = {
    "nfet_01v8": sky130.primitives.NMOS_1p8V_STD,
    "nfet_01v8_lvt": sky130.primitives.NMOS_1p8V_LOW,
    "pfet_01v8": sky130.primitives.PMOS_1p8V_STD,
    "pfet_01v8_lvt": sky130.primitives.PMOS_1p8V_LOW,
}
FINGERS_MAX = 32
ROWS_MAX = 8
GATE_EXITS = ("top", "bottom")
SHIELD = "shield"


@dataclass(frozen=True)
class DiffPair(rows.MatchedCell):
    name: str
    device: str
    w: float
    l: float
    fingers: int
    rows: int = 1
    dummies: int = 1
    split_source: bool = False
    shield: bool = False
    gate_exit: str = "top"
    ring_width: float = 0.6
    kit: str = KIT

    def __post_init__(self):
        cell = check_cell_name(self.name)
        mos_device(self.device, self.kit, cell)
        limits = self.limits()
        check_length(cell, "w", self.w, *limits["w"], label="W =", kit_low=True)
        check_length(cell, "l", self.l, *limits["l"], label="L =", kit_low=True)
        check_number(cell, "fingers", self.fingers, *limits["fingers"], integer=True)
        if self.fingers % 2:
            raise ParameterError(cell, "fingers", self.fingers, f"an even int from 2 to {FINGERS_MAX}",
                                 f"ABBA needs an even number of fingers a side, not {self.fingers}")
        check_number(cell, "rows", self.rows, *limits["rows"], integer=True)
        if (2 * self.fingers) % (4 * self.rows):
            raise ParameterError(cell, "rows", self.rows, f"an int from 1 to {ROWS_MAX} that splits the fingers into "
                                 "rows of a multiple of four",
                                 f"{2 * self.fingers} fingers do not fill {self.rows} ABBA rows of a multiple of four")
        rows.check_dummies(cell, self.dummies)
        check_flag(cell, "split_source", self.split_source)
        check_flag(cell, "shield", self.shield)
        check_choice(cell, "gate_exit", self.gate_exit, GATE_EXITS)
        check_ring_width(cell, self.ring_width)

    def limits(self) -> dict:
        """Bounds of every numeric parameter, the kit's minimum device below."""
        return {**self.device_limits(""), "fingers": (2, FINGERS_MAX), "rows": (1, ROWS_MAX)}

    @property
    def sources(self) -> tuple[str, ...]:
        """One common source, or one source for each side when the pair is degenerated outside."""
        return ("sa", "sb") if self.split_source else ("s",)

    @property
    def port_names(self) -> list[str]:
        return ["da", "db", "ga", "gb", *self.sources, "b"]

    def source_of(self, side: str) -> str:
        return f"s{side.lower()}" if self.split_source else "s"

    @property
    def rail_order(self) -> list[str]:
        """Rails left to right, each side the mirror image of the other; a shield rail on the ring's net
        parts each gate from its drain."""
        if self.shield:
            return ["ga", SHIELD, "da", *self.sources, "db", SHIELD, "gb"]
        return ["ga", "da", *self.sources, "db", "gb"]

    @property
    def bus_order(self) -> tuple[str, ...]:
        """Source and drain buses of a row, bottom up. A shielded pair puts its sources lowest, so the
        gate buses of the row below face a source, not a drain, and once more above the drains, so both
        drains have a source bus on one side and each other on the other."""
        if self.shield:
            return (*self.sources, "db", "da", *self.sources)
        return ("db", "da", *self.sources)

    def row_patterns(self) -> list[str]:
        per_row = 2 * self.fingers // self.rows
        patterns = []
        for row in range(self.rows):
            core = "ABBA" * (per_row // 4)
            if row % 2:
                core = core.translate(str.maketrans("AB", "BA"))
            patterns.append("D" * self.dummies + core + "D" * self.dummies)
        return patterns


def schematic(params: DiffPair) -> h.Module:
    module = h.Module(name=params.name)
    for port in params.port_names:
        setattr(module, port, h.Port())
    prim = PRIMITIVES[params.device]
    unit = sky130.Sky130MosParams(w=params.w, l=params.l, nf=1)
    for row, pattern in enumerate(params.row_patterns()):
        for column, kind in enumerate(pattern):
            net = {"A": ("da", "ga", params.source_of("A")), "B": ("db", "gb", params.source_of("B")),
                   "D": ("b", "b", "b")}[kind]
            d, g, s = (getattr(module, n) for n in net)
            inst = prim(unit)(d=d, g=g, s=s, b=module.b)
            setattr(module, f"m{kind.lower()}_r{row}_c{column}", inst)
    return module


def layout(params: DiffPair, devices: Path) -> tuple[db.Layout, dict]:
    mos = params.mos
    name = magic.body_name(mos, params.w, params.l)
    bodies = magic.generate_mos_bodies([(mos, params.w, params.l, "top")], devices)
    return draw_pair(params, bodies[name], name)


def draw_pair(params: DiffPair, body: Path, name: str, fenced: bool = False) -> tuple[db.Layout, dict]:
    """Draw the pair, and draw it again with a tap fence between every two columns where the ring leaves a
    finger out of latch-up reach."""
    ly = draw.new_layout()
    top = ly.create_cell(params.name)
    unit = rows.body(draw.import_cell(ly, body, name))

    gap = rows.FENCE_GAP if fenced else rows.UNIT_GAP
    pitch = draw.snap(unit.diff.width() + gap)
    patterns = params.row_patterns()
    columns = len(patterns[0])
    active = [c for c, k in enumerate(patterns[0]) if k != "D"]
    bus_x0 = draw.snap(active[0] * pitch + unit.left.left - 0.3)
    bus_x1 = draw.snap(active[-1] * pitch + unit.right.right + 0.3)

    # each row, bottom up: source and drain buses, devices, gate buses
    nets = ["ga", "gb", *params.sources, "da", "db"]
    buses = {net: [] for net in nets}
    blankets = []
    y = 0.0
    for pattern in patterns:
        # straps land on a net's uppermost bus, and the rail takes the lower one too
        level = {}
        for index, net in enumerate(params.bus_order):
            bus_y = rows.bus(top, y + rows.BUS_WIDTH / 2 + index * rows.BUS_PITCH, bus_x0, bus_x1)
            if net in level:
                buses[net].append(level[net])
            level[net] = bus_y
        device_y = draw.snap(max(level.values()) + rows.BUS_WIDTH / 2 + 0.5 - unit.diff.bottom)
        level["ga"] = rows.bus(top, device_y + unit.gate.top + 0.5, bus_x0, bus_x1)
        level["gb"] = rows.bus(top, level["ga"] + rows.BUS_PITCH, bus_x0, bus_x1)
        for net, bus_y in level.items():
            buses[net].append(bus_y)

        for column, kind in enumerate(pattern):
            x = column * pitch
            rows.place(top, unit, x, device_y)
            if kind == "D":
                blankets.append(rows.dummy(top, unit, x, device_y))
                continue
            side = kind.lower()
            rows.strap(top, unit.left, x, device_y, level[params.source_of(kind)])
            rows.strap(top, unit.right, x, device_y, level["d" + side])
            rows.gate_strap(top, unit, x, device_y, level["g" + side])
        rows.covers(top, unit, 0.0, (columns - 1) * pitch, device_y, fenced)
        y = draw.snap(level["gb"] + rows.BUS_WIDTH / 2 + 0.4)

    # each side's rail is the mirror image of the other's about the cell's centre
    rail_boxes = rows.rails(top, buses, params.rail_order, bus_x0, bus_x1)
    ring, ring_pin = rows.ring_around(top, params.ring_kind, params.ring_width, blankets)
    if not fenced and rows.out_of_reach(top, ring):
        return draw_pair(params, body, name, True)
    if fenced:
        rows.fences(top, ring, [(column * pitch + unit.diff.right, (column + 1) * pitch + unit.diff.left)
                                for column in range(columns - 1)])
    shields = rail_boxes.pop(SHIELD, [])
    for rail in shields:
        rows.tie_to_ring(top, rail, ring)

    bbox = top.dbbox()
    pins = {
        "cell": params.name,
        "primitive": "diff_pair",
        "params": {k: v for k, v in asdict(params).items() if k != "name"},
        "ring": params.ring_kind,
        "rows": patterns,
        "branches": rows.branches(patterns, [
            (side, [f"d{side.lower()}", f"g{side.lower()}", params.source_of(side)], params.fingers)
            for side in "AB"]),
        "ports": rows.ports(top, rail_boxes, ring_pin, params.port_names,
                            bottom=("ga", "gb") if params.gate_exit == "bottom" else ()),
        "size_um": [round(bbox.width(), 3), round(bbox.height(), 3)],
    }
    return ly, pins


def build(params: DiffPair, out: Path) -> dict:
    return views.build_cell(params, out, layout, schematic)
