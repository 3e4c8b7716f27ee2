from collections import Counter
from dataclasses import dataclass, asdict
from pathlib import Path

import hdl21 as h
import klayout.db as db
import sky130_hdl21 as sky130

from .. import draw, magic, views
from ..pdk import (KIT, MOS, MOS_L_MAX, MOS_W_MAX, ParameterError, check_cell_name, check_length, check_name,
                   check_tuple, mos_device)
from . import rows
from .diff_pair import PRIMITIVES
from .guard_ring import MAX_WIDTH, MIN_WIDTH, check_ring_width

# 32 devices of the largest size stay under MAX_CELL_AREA_UM2 with every net on its own bus
DEVICES_MAX = 32
DUMMY = "dummy"
RING_PORT = "b"
# the smallest device any kit model takes; each row then holds its own model's minimum
W_MIN = min(mos.wmin for mos in MOS.values())
L_MIN = min(mos.lmin for mos in MOS.values())
# device instances m_NAME_cN share the subcircuit's name space with its nets
GENERATED = r"m_\w+_c\d+"
TERMINALS = ("d", "g", "s")


def check_row_net(cell, parameter: str, value, label: str) -> str:
    rows.check_net(cell, parameter, value, label, GENERATED)
    if value == RING_PORT:
        raise ParameterError(cell, parameter, value, f"a net name other than {RING_PORT}",
                             f"{label} {value!r} is the guard ring's port")
    return value


@dataclass(frozen=True)
class RowDevice:
    name: str
    w: float
    l: float
    d: str
    g: str
    s: str

    def __post_init__(self):
        self.check(None)

    def check(self, cell, prefix: str = "", w_min: float = W_MIN, l_min: float = L_MIN) -> None:
        """Check the device on its own; the row passes its own model's minimum W and L."""
        check_name(cell, prefix + "name", self.name, "device name", reserved=(DUMMY,))
        check_length(cell, prefix + "w", self.w, w_min, MOS_W_MAX, label=f"W of device {self.name} =", kit_low=True)
        check_length(cell, prefix + "l", self.l, l_min, MOS_L_MAX, label=f"L of device {self.name} =", kit_low=True)
        for terminal in TERMINALS:
            check_row_net(cell, prefix + terminal, getattr(self, terminal), f"net {terminal} of device {self.name}")
        if self.d == self.s:
            raise ParameterError(cell, prefix + "s", self.s, f"a net other than {self.d}",
                                 f"device {self.name} has drain and source on {self.d}")

    def limits(self) -> dict:
        return {"w": (W_MIN, MOS_W_MAX), "l": (L_MIN, MOS_L_MAX)}

    @property
    def nets(self) -> tuple[str, str, str]:
        return self.d, self.g, self.s


@dataclass(frozen=True)
class DeviceRow(rows.MatchedCell):
    name: str
    device: str
    devices: tuple[RowDevice, ...]
    inner: tuple[str, ...] = ()
    dummies: int = 1
    ring_width: float = 0.6
    kit: str = KIT

    def __post_init__(self):
        cell = check_cell_name(self.name)
        mos = mos_device(self.device, self.kit, cell)

        # devices
        check_tuple(cell, "devices", self.devices, 1, DEVICES_MAX, "device")
        for index, unit in enumerate(self.devices):
            if not isinstance(unit, RowDevice):
                raise ParameterError(cell, f"devices[{index}]", unit, "a RowDevice",
                                     f"device {unit!r} is not a RowDevice")
            unit.check(cell, f"devices[{index}].", mos.wmin, mos.lmin)

        # inner nets
        check_tuple(cell, "inner", self.inner, 0, 3 * DEVICES_MAX, "net")
        uses = Counter(net for unit in self.devices for net in unit.nets)
        for net in self.inner:
            check_row_net(cell, "inner", net, "inner net")
            if uses[net] < 2:
                raise ParameterError(cell, "inner", self.inner, "nets that join two device terminals or more",
                                     f"inner net {net!r} reaches {uses[net]} device terminals")
        if len(set(self.inner)) != len(self.inner):
            raise ParameterError(cell, "inner", self.inner, "distinct nets", "inner nets repeat")

        # one name for each branch, one branch for each name
        found = self.branches()
        for name, nets, members in found:
            names = sorted({self.devices[index].name for index in members})
            if not nets:
                raise ParameterError(cell, "inner", self.inner, "nets that leave every device a port",
                                     f"devices {', '.join(names)} reach no port")
            if len(names) > 1:
                raise ParameterError(cell, "devices", names, "one device name for each set of nets",
                                     f"devices {', '.join(names)} sit on the same nets {', '.join(nets)}")
        repeated = [name for name, count in Counter(name for name, _, _ in found).items() if count > 1]
        if repeated:
            raise ParameterError(cell, "devices", repeated[0], "one set of nets for each device name",
                                 f"devices named {repeated[0]} sit on different nets")

        rows.check_dummies(cell, self.dummies)
        check_ring_width(cell, self.ring_width)

    def limits(self) -> dict:
        """Bounds of every numeric parameter; W and L are checked in each device."""
        return {"dummies": (1, rows.DUMMIES_MAX), "ring_width": (MIN_WIDTH, MAX_WIDTH)}

    @property
    def port_names(self) -> list[str]:
        names = []
        for unit in self.devices:
            for net in unit.nets:
                if net not in self.inner and net not in names:
                    names.append(net)
        return [*names, RING_PORT]

    def branches(self) -> list[tuple[str, list[str], list[int]]]:
        """(name, port nets, device indices) of every branch: devices joined by inner nets, then by equal nets."""
        parent = list(range(len(self.devices)))

        def find(index):
            while parent[index] != index:
                index = parent[index]
            return index

        first = {}
        for index, unit in enumerate(self.devices):
            for net in unit.nets:
                if net in self.inner:
                    parent[find(index)] = find(first.setdefault(net, index))
        groups = {}
        for index in range(len(self.devices)):
            groups.setdefault(find(index), []).append(index)
        by_nets = {}
        for members in groups.values():
            nets = frozenset(net for index in members for net in self.devices[index].nets if net not in self.inner)
            by_nets.setdefault(nets, []).extend(members)
        found = [(self.devices[min(members)].name, sorted(nets), sorted(members)) for nets, members in by_nets.items()]
        return sorted(found, key=lambda branch: branch[2][0])

    def columns(self) -> list[tuple[RowDevice, bool]]:
        """Every column with its device and whether it is a dummy; a dummy copies the end device next to it."""
        left = [(self.devices[0], True)] * self.dummies
        right = [(self.devices[-1], True)] * self.dummies
        return left + [(unit, False) for unit in self.devices] + right


def schematic(params: DeviceRow) -> h.Module:
    module = h.Module(name=params.name)
    for port in params.port_names:
        setattr(module, port, h.Port())
    for net in params.inner:
        setattr(module, net, h.Signal(name=net))
    prim = PRIMITIVES[params.device]
    b = getattr(module, RING_PORT)

    # the dummies are left out: lvs drops devices whose terminals all sit on one net, and a block
    # then simulates the same devices as it did with discrete ones
    for column, (unit, dummy) in enumerate(params.columns()):
        if dummy:
            continue
        d, g, s = (getattr(module, net) for net in unit.nets)
        size = sky130.Sky130MosParams(w=unit.w, l=unit.l, nf=1)
        setattr(module, f"m_{unit.name}_c{column}", prim(size)(d=d, g=g, s=s, b=b))
    return module


def layout(params: DeviceRow, devices: Path) -> tuple[db.Layout, dict]:
    sizes = sorted({(unit.w, unit.l) for unit, _ in params.columns()})
    bodies = magic.generate_mos_bodies([(params.mos, w, l, "top") for w, l in sizes], devices)
    return draw_row(params, bodies)


def draw_row(params: DeviceRow, bodies: dict, fenced: bool = False) -> tuple[db.Layout, dict]:
    """Draw the row, and draw it again with a tap fence between every two columns where the ring leaves a
    device out of latch-up reach."""
    mos = params.mos
    columns = params.columns()
    sizes = sorted({(unit.w, unit.l) for unit, _ in columns})

    ly = draw.new_layout()
    top = ly.create_cell(params.name)
    units = {}
    for w, l in sizes:
        name = magic.body_name(mos, w, l)
        units[(w, l)] = rows.body(draw.import_cell(ly, bodies[name], name))

    # diffusions one gap apart, whatever their length
    gap = rows.FENCE_GAP if fenced else rows.UNIT_GAP
    xs = []
    gaps = []
    edge = 0.0
    for unit, _ in columns:
        body = units[(unit.w, unit.l)]
        x = draw.snap(edge - body.diff.left)
        if xs:
            gaps.append((edge - gap, x + body.diff.left))
        xs.append(x)
        edge = x + body.diff.right + gap

    # source and drain buses below the row, nearest first, and gate buses above it
    lower, upper = [], []
    for unit in params.devices:
        for net in (unit.d, unit.s):
            if net not in lower:
                lower.append(net)
        if unit.g not in upper:
            upper.append(unit.g)
    lower_y = {net: draw.snap(rows.BUS_WIDTH / 2 + (len(lower) - 1 - index) * rows.BUS_PITCH)
               for index, net in enumerate(lower)}
    floor = min(body.diff.bottom for body in units.values())
    ceiling = max(body.gate.top for body in units.values())
    device_y = draw.snap(lower_y[lower[0]] + rows.BUS_WIDTH / 2 + 0.5 - floor)
    upper_y = {net: draw.snap(device_y + ceiling + 0.5 + index * rows.BUS_PITCH) for index, net in enumerate(upper)}

    lower_reach = {net: [] for net in lower}
    upper_reach = {net: [] for net in upper}
    blankets = []
    for (unit, dummy), x in zip(columns, xs):
        body = units[(unit.w, unit.l)]
        rows.place(top, body, x, device_y)
        if dummy:
            blankets.append(rows.dummy(top, body, x, device_y))
            continue
        for stripe, net in ((body.left, unit.s), (body.right, unit.d)):
            rows.strap(top, stripe, x, device_y, lower_y[net])
            lower_reach[net].append(x + stripe.center().x)
        rows.gate_strap(top, body, x, device_y, upper_y[unit.g])
        upper_reach[unit.g].append(x + body.gate.center().x)
    for name in sorted({name for body in units.values() for name in body.covers}):
        if fenced and name in rows.SD_IMPLANTS:
            continue
        spread = None
        for (unit, _), x in zip(columns, xs):
            cover = units[(unit.w, unit.l)].covers.get(name)
            if cover is not None:
                moved = cover.moved(x, device_y)
                spread = moved if spread is None else spread + moved
        draw.rect(top, name, spread.left, spread.bottom, spread.right, spread.top)

    # a port gets a rail, and so does an inner net that is both a gate and a source or drain
    ports = [net for net in params.port_names if net != RING_PORT]
    joined = [net for net in params.inner if net in lower_y and net in upper_y]
    levels = {net: [y for y in (lower_y.get(net), upper_y.get(net)) if y is not None] for net in ports + joined}
    reach = [x for places in (*lower_reach.values(), *upper_reach.values()) for x in places]
    rail_boxes = rows.rails(top, levels, ports + joined, min(reach), max(reach))

    # each bus runs from its outermost strap to its rail
    pad = draw.VIA1_PAD / 2 + 0.14
    for found, level in ((lower_reach, lower_y), (upper_reach, upper_y)):
        for net, places in found.items():
            x0, x1 = min(places) - pad, max(places) + pad
            if net in rail_boxes:
                x0, x1 = min(x0, rail_boxes[net].left), max(x1, rail_boxes[net].right)
            rows.bus(top, level[net], draw.snap(x0), draw.snap(x1))
    ring, ring_pin = rows.ring_around(top, params.ring_kind, params.ring_width, blankets, RING_PORT)
    if not fenced and rows.out_of_reach(top, ring):
        return draw_row(params, bodies, True)
    if fenced:
        rows.fences(top, ring, gaps)

    # branch offsets are in um, because the devices have no common pitch
    centres = [x for (_, dummy), x in zip(columns, xs) if not dummy]
    records = []
    for name, nets, members in params.branches():
        centroid = sum(centres[index] for index in members) / len(members)
        records.append((name, nets, len(members), centroid))
    reference = records[0][3]
    branches = [{"name": name, "nets": nets, "devices": count, "offset": [round(centroid - reference, 4) + 0.0, 0.0]}
                for name, nets, count, centroid in records]

    bbox = top.dbbox()
    params_view = {k: v for k, v in asdict(params).items() if k != "name"}
    params_view["devices"] = [asdict(unit) for unit in params.devices]
    params_view["inner"] = list(params.inner)
    pins = {
        "cell": params.name,
        "primitive": "device_row",
        "params": params_view,
        "ring": params.ring_kind,
        "rows": [[DUMMY if dummy else unit.name for unit, dummy in columns]],
        "branches": branches,
        "ports": rows.ports(top, {net: rail_boxes[net] for net in ports}, ring_pin, params.port_names, RING_PORT),
        "size_um": [round(bbox.width(), 3), round(bbox.height(), 3)],
    }
    return ly, pins


def build(params: DeviceRow, out: Path) -> dict:
    return views.build_cell(params, out, layout, schematic)
