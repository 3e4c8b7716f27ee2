from dataclasses import dataclass, asdict
from pathlib import Path

import hdl21 as h
import klayout.db as db
import sky130_hdl21 as sky130

from .. import draw, magic, views
from ..pdk import COVER_LAYERS, KIT, ParameterError, check_kit, mos_device
from .guard_ring import GuardRing

UNIT_GAP = 0.6
BUS_WIDTH = 0.4
BUS_PITCH = 0.7
RAIL_WIDTH = 0.4
RAIL_PITCH = 0.8
STRIPE_PAD = 0.32
GATE_STRAP = 0.3
MARGIN = 0.6

PORTS = ("da", "db", "ga", "gb", "s", "b")
PRIMITIVES = {
    "nfet_01v8": sky130.primitives.NMOS_1p8V_STD,
    "nfet_01v8_lvt": sky130.primitives.NMOS_1p8V_LOW,
    "pfet_01v8": sky130.primitives.PMOS_1p8V_STD,
    "pfet_01v8_lvt": sky130.primitives.PMOS_1p8V_LOW,
}


@dataclass(frozen=True)
class DiffPair:
    name: str
    device: str
    w: float
    l: float
    fingers: int
    rows: int = 1
    dummies: int = 1
    ring_width: float = 0.6
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        mos = mos_device(self.device, self.kit)
        if self.w < mos.wmin:
            raise ParameterError(f"{self.name}: W = {self.w} um is under the kit minimum {mos.wmin} um for {self.device}")
        if self.l < mos.lmin:
            raise ParameterError(f"{self.name}: L = {self.l} um is under the kit minimum {mos.lmin} um for {self.device}")
        if self.fingers < 2 or self.fingers % 2:
            raise ParameterError(f"{self.name}: ABBA needs an even number of fingers a side, not {self.fingers}")
        if self.rows < 1 or (2 * self.fingers) % (4 * self.rows):
            raise ParameterError(
                f"{self.name}: {2 * self.fingers} fingers do not fill {self.rows} ABBA rows of a multiple of four")
        if self.dummies < 1:
            raise ParameterError(f"{self.name}: every row needs a dummy at both ends")

    @property
    def mos(self):
        return mos_device(self.device, self.kit)

    @property
    def ring_kind(self) -> str:
        return "ptap" if self.mos.polarity == "n" else "ntap"

    def row_patterns(self) -> list[str]:
        per_row = 2 * self.fingers // self.rows
        patterns = []
        for row in range(self.rows):
            core = "ABBA" * (per_row // 4)
            if row % 2:
                core = core.translate(str.maketrans("AB", "BA"))
            patterns.append("D" * self.dummies + core + "D" * self.dummies)
        return patterns


def body_geometry(cell: db.Cell) -> dict:
    diff = draw.shapes_of(cell, "diff")[0]
    metal = sorted(draw.shapes_of(cell, "met1"), key=lambda box: box.center().y)
    gate = metal[-1]
    stripes = sorted(metal[:-1], key=lambda box: box.center().x)
    covers = {}
    for name in COVER_LAYERS:
        boxes = draw.shapes_of(cell, name)
        if boxes:
            covers[name] = boxes[0]
            for box in boxes[1:]:
                covers[name] += box
    return {"diff": diff, "gate": gate, "source": stripes[0], "drain": stripes[-1], "covers": covers}


def schematic(params: DiffPair) -> h.Module:
    module = h.Module(name=params.name)
    for port in PORTS:
        setattr(module, port, h.Port())
    prim = PRIMITIVES[params.device]
    unit = sky130.Sky130MosParams(w=params.w, l=params.l, nf=1)
    for row, pattern in enumerate(params.row_patterns()):
        for column, kind in enumerate(pattern):
            net = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s"), "D": ("b", "b", "b")}[kind]
            d, g, s = (getattr(module, n) for n in net)
            inst = prim(unit)(d=d, g=g, s=s, b=module.b)
            setattr(module, f"m{kind.lower()}_r{row}_c{column}", inst)
    return module


def layout(params: DiffPair, devices: Path) -> tuple[db.Layout, dict]:
    mos = params.mos
    bodies = magic.generate_mos_bodies([(mos, params.w, params.l)], devices)
    body_name = magic.body_name(mos, params.w, params.l)

    ly = draw.new_layout()
    top = ly.create_cell(params.name)
    body = draw.import_cell(ly, bodies[body_name], body_name)
    geo = body_geometry(body)
    diff, gate, source, drain = geo["diff"], geo["gate"], geo["source"], geo["drain"]

    pitch = draw.snap(diff.width() + UNIT_GAP)
    patterns = params.row_patterns()
    columns = len(patterns[0])
    active = [c for c, k in enumerate(patterns[0]) if k != "D"]
    bus_x0 = draw.snap(active[0] * pitch + source.left - 0.3)
    bus_x1 = draw.snap(active[-1] * pitch + drain.right + 0.3)

    # rows, bottom up: s/d buses, devices, gate buses
    buses = {net: [] for net in ("ga", "gb", "s", "da", "db")}
    y = 0.0
    dummy_blankets = []
    for row, pattern in enumerate(patterns):
        y_db = y + BUS_WIDTH / 2
        y_da = y_db + BUS_PITCH
        y_s = y_da + BUS_PITCH
        device_y = draw.snap(y_s + BUS_WIDTH / 2 + 0.5 - diff.bottom)
        y_ga = draw.snap(device_y + gate.top + 0.5)
        y_gb = draw.snap(y_ga + BUS_PITCH)
        for net, yy in (("db", y_db), ("da", y_da), ("s", y_s), ("ga", y_ga), ("gb", y_gb)):
            yy = draw.snap(yy)
            buses[net].append(yy)
            draw.rect(top, "met2", bus_x0, yy - BUS_WIDTH / 2, bus_x1, yy + BUS_WIDTH / 2)

        for column, kind in enumerate(pattern):
            x = column * pitch
            top.insert(db.DCellInstArray(body.cell_index(), db.DTrans(x, device_y)))
            if kind == "D":
                blanket = db.DBox(x + source.left, device_y + source.bottom, x + drain.right, device_y + gate.top)
                draw.rect(top, "met1", blanket.left, blanket.bottom, blanket.right, blanket.top)
                dummy_blankets.append((column, blanket))
                continue
            drain_bus = y_da if kind == "A" else y_db
            gate_bus = y_ga if kind == "A" else y_gb
            sx = draw.snap(x + source.center().x)
            dx = draw.snap(x + drain.center().x)
            draw.rect(top, "met1", x + source.left, y_s, x + source.right, device_y + source.bottom)
            draw.via1(top, sx, draw.snap(y_s))
            draw.rect(top, "met1", x + drain.left, drain_bus, x + drain.right, device_y + drain.bottom)
            draw.via1(top, dx, draw.snap(drain_bus))
            gx = draw.snap(x + gate.center().x)
            draw.rect(top, "met1", gx - GATE_STRAP / 2, device_y + gate.bottom, gx + GATE_STRAP / 2, gate_bus)
            draw.via1(top, gx, draw.snap(gate_bus))

        # implants and wells spread over the row
        for name, cover in geo["covers"].items():
            draw.rect(top, name, cover.left, device_y + cover.bottom,
                      (columns - 1) * pitch + cover.right, device_y + cover.top)
        y = draw.snap(y_gb + BUS_WIDTH / 2 + 0.4)

    # vertical rails on met3, one per net, over the middle of the array
    nets = ["ga", "gb", "s", "da", "db"]
    centre = draw.snap((bus_x0 + bus_x1) / 2)
    rail_y0 = min(min(v) for v in buses.values()) - BUS_WIDTH / 2
    rail_y1 = max(max(v) for v in buses.values()) + BUS_WIDTH / 2
    rails = {}
    for index, net in enumerate(nets):
        rx = draw.snap(centre + (index - 2) * RAIL_PITCH)
        rails[net] = draw.rect(top, "met3", rx - RAIL_WIDTH / 2, rail_y0, rx + RAIL_WIDTH / 2, rail_y1)
        for yy in buses[net]:
            draw.via2(top, rx, yy)

    # guard ring of the cell's own
    content = top.dbbox()
    inner = content.enlarged(MARGIN, MARGIN)
    ring = GuardRing(params.ring_kind, (inner.left, inner.bottom, inner.right, inner.top), params.ring_width)
    ring.draw(top, "b")

    # dummies tied to the ring
    for column, blanket in dummy_blankets:
        if column < columns / 2:
            draw.rect(top, "met1", inner.left - 0.1, blanket.bottom, blanket.left, blanket.top)
        else:
            draw.rect(top, "met1", blanket.right, blanket.bottom, inner.right + 0.1, blanket.top)

    ports = []
    for net, rail in rails.items():
        pin = db.DBox(rail.left, rail.top - 0.4, rail.right, rail.top)
        draw.label(top, "met3", net, pin)
        ports.append({"name": net, "layer": "met3", "box": views.box_list(pin)})
    ring_pin = [p for p in top.shapes(ly.layer(68, 16)).each()][0].dbbox()
    ports.append({"name": "b", "layer": "met1", "box": views.box_list(ring_pin)})
    order = {name: i for i, name in enumerate(PORTS)}
    ports.sort(key=lambda p: order[p["name"]])

    bbox = top.dbbox()
    pins = {
        "cell": params.name,
        "primitive": "diff_pair",
        "params": {k: v for k, v in asdict(params).items() if k != "name"},
        "ring": params.ring_kind,
        "rows": patterns,
        "ports": ports,
        "size_um": [round(bbox.width(), 3), round(bbox.height(), 3)],
    }
    return ly, pins


def build(params: DiffPair, out: Path) -> dict:
    ly, pins = layout(params, Path(out) / "devices")
    return views.write_cell(out, params.name, ly, schematic(params), pins)
