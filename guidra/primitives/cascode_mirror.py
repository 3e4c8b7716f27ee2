from dataclasses import dataclass, asdict
from pathlib import Path

import hdl21 as h
import klayout.db as db
import sky130_hdl21 as sky130

from .. import draw, magic, views
from ..pdk import KIT, ParameterError, check_cell_name, check_length, check_number, check_tuple, mos_device
from . import rows
from .diff_pair import PRIMITIVES
from .guard_ring import check_ring_width

DUMMY = "D"
REF = "ref"
DIODE = "diode"
REF_UNITS_MAX = 16
OUTPUTS_MAX = 16
RATIO_MAX = 16
# units of all branches together, the columns of the row
UNITS_MAX = 64
ROWS_MAX = 2
# from a bus between two tiers to the tap strip there, clear of the met1 under the buses' vias
TIER_TAP_CLEAR = 0.5


@dataclass(frozen=True)
class CascodeMirror(rows.MatchedCell):
    name: str
    device: str
    w: float
    l: float
    ratios: tuple[float, ...]
    cascode_w: float
    cascode_l: float
    ref_units: int = 2
    diode_units: int = 0
    mirrored: tuple[str, ...] = ()
    dummies: int = 1
    ring_width: float = 0.6
    kit: str = KIT
    rows: int = 1

    def __post_init__(self):
        cell = check_cell_name(self.name)
        mos_device(self.device, self.kit, cell)
        limits = self.limits()
        for parameter, label in (("w", "unit W ="), ("l", "unit L ="),
                                 ("cascode_w", "cascode W ="), ("cascode_l", "cascode L =")):
            check_length(cell, parameter, getattr(self, parameter), *limits[parameter], label=label, kit_low=True)
        check_number(cell, "ref_units", self.ref_units, *limits["ref_units"], integer=True)
        check_number(cell, "diode_units", self.diode_units, *limits["diode_units"], integer=True)

        # ratios
        if isinstance(self.ratios, tuple) and not self.ratios:
            raise ParameterError(cell, "ratios", self.ratios, f"a tuple of 1 to {OUTPUTS_MAX} ratios",
                                 "a mirror needs at least one output ratio")
        check_tuple(cell, "ratios", self.ratios, 1, OUTPUTS_MAX, "ratio")
        for ratio in self.ratios:
            check_number(cell, "ratios", ratio, 1 / self.ref_units, RATIO_MAX, label="ratio")
            units = ratio * self.ref_units
            if abs(units - round(units)) > 1e-9:
                raise ParameterError(
                    cell, "ratios", self.ratios, f"ratios that are whole multiples of 1/{self.ref_units}",
                    f"ratio {ratio} is not a whole number of units against {self.ref_units} reference units")
        total = sum(self.units().values())
        if total > UNITS_MAX:
            raise ParameterError(cell, "ratios", self.ratios,
                                 f"at most {UNITS_MAX} units with the reference and the diode, at {self.ref_units} "
                                 f"reference and {self.diode_units} diode units",
                                 f"ratios {self.ratios} need {total} units")
        odd = [name for name, count in self.units().items() if count % 2]
        if len(odd) > 1 and DIODE in odd:
            others = ", ".join(name for name in odd if name != DIODE)
            raise ParameterError(
                cell, "diode_units", self.diode_units, "an even int while another branch has an odd unit count",
                f"diode_units = {self.diode_units} is odd, as is branch {others}, and only one can sit on the centre")
        if len(odd) > 1:
            raise ParameterError(
                cell, "ratios", self.ratios, "ratios of which at most one branch has an odd unit count",
                f"branches {', '.join(odd)} have odd unit counts, and only one can sit on the centre")

        # outputs in pairs, each pair's rails mirror images about the cell's centre
        check_tuple(cell, "mirrored", self.mirrored, 0, OUTPUTS_MAX, "output")
        if len(self.mirrored) % 2:
            raise ParameterError(cell, "mirrored", self.mirrored, "outputs in pairs",
                                 f"mirrored {self.mirrored!r} holds an odd number of outputs")
        for name in self.mirrored:
            if name not in self.outputs:
                raise ParameterError(cell, "mirrored", self.mirrored, f"outputs of the mirror ({', '.join(self.outputs)})",
                                     f"{name!r} is not an output")
        if len(set(self.mirrored)) != len(self.mirrored):
            raise ParameterError(cell, "mirrored", self.mirrored, "each output at most once",
                                 "an output is named twice")

        check_number(cell, "rows", self.rows, *limits["rows"], integer=True)
        if self.rows > 1 and odd:
            raise ParameterError(
                cell, "rows", self.rows, f"an int from 1 to {ROWS_MAX}, 2 only with an even unit count in every branch",
                f"rows = {self.rows} needs an even unit count in branch {odd[0]}, which has "
                f"{self.units()[odd[0]]}, because each row takes half of every branch")

        rows.check_dummies(cell, self.dummies)
        check_ring_width(cell, self.ring_width)

    def limits(self) -> dict:
        """Bounds of every numeric parameter, the kit's minimum device below; ratios are checked on their own."""
        return {**self.device_limits("", "cascode_"), "ref_units": (1, REF_UNITS_MAX),
                "diode_units": (0, REF_UNITS_MAX), "rows": (1, ROWS_MAX)}

    @property
    def outputs(self) -> list[str]:
        return [f"out{index + 1}" for index in range(len(self.ratios))]

    @property
    def diodes(self) -> list[str]:
        return [DIODE] if self.diode_units else []

    @property
    def port_names(self) -> list[str]:
        return [REF, *self.diodes, "vc", *self.outputs, "s", "b"]

    @property
    def rail_order(self) -> list[str]:
        """Rails left to right: the unpaired ones in the middle, each matched pair one either side of them.

        Where there are pairs, the reference and diode pair wraps the middle, and a source rail on either
        side parts it from the outputs, so no output's rail lies beside the reference or the diode alone."""
        if not self.matched:
            return [net for net in self.port_names if net != "b"]
        paired = {net for pair in self.matched for net in pair}
        order = [net for net in self.port_names if net not in ("b", "s") and net not in paired]
        if self.matched[0] == (REF, DIODE):
            order = [REF, *order, DIODE]
        order = ["s", *order, "s"]
        for left, right in self.matched:
            if (left, right) != (REF, DIODE):
                order = [left, *order, right]
        return order

    @property
    def closed_top(self) -> bool:
        """A second source bus above the last output, so that it has a bus on either side like the others.

        Drawn only where the last output must match another one of the same ratio, because it adds a bus
        pitch to the cell."""
        return self.ratios.count(self.ratios[-1]) > 1

    @property
    def matched(self) -> list[tuple[str, str]]:
        """Branch pairs that must see the same neighbours: the mirrored outputs, and the reference and
        diode branches where they have as many units."""
        pairs = list(zip(self.mirrored[::2], self.mirrored[1::2]))
        if self.diode_units and self.diode_units == self.ref_units:
            pairs.insert(0, (REF, DIODE))
        return pairs

    @property
    def bus_stack(self) -> list[str]:
        """Source and drain buses bottom up.

        The reference and diode pair lies between two source buses. The mirrored outputs nest between two
        source buses (a3 a2 a1 b1 b2 b3), so each net of a pair has the partner of the other's neighbour beside
        it. The cascode straps of a pair's lower net cross the buses between it and its partner, which the
        upper net's straps do not, so the pair with the most units goes innermost, where that difference is
        one bus. The unpaired branches come last, where every pair's straps cross them alike."""
        groups = []
        if self.matched and self.matched[0] == (REF, DIODE):
            groups.append([REF, DIODE])
        counts = self.units()
        outputs = sorted(zip(self.mirrored[::2], self.mirrored[1::2]), key=lambda pair: -counts[pair[0]])
        if outputs:
            groups.append([first for first, _ in reversed(outputs)] + [second for _, second in outputs])
        paired = {net for pair in self.matched for net in pair}
        stack = ["s"]
        for group in groups:
            stack += [*group, "s"]
        stack += [net for net in [REF, *self.diodes, *self.outputs] if net not in paired]
        if not groups and stack[-1] != "s" and self.closed_top:
            stack.append("s")
        return stack

    def units(self) -> dict:
        counts = {REF: self.ref_units}
        if self.diode_units:
            counts[DIODE] = self.diode_units
        for name, ratio in zip(self.outputs, self.ratios):
            counts[name] = int(round(ratio * self.ref_units))
        return counts

    def half(self) -> list[str]:
        """Half the units of every branch, interleaved by share."""
        places = []
        for rank, (name, count) in enumerate(self.units().items()):
            for index in range(count // 2):
                places.append(((index + 0.5) / (count // 2), rank, name))
        return [name for _, _, name in sorted(places)]

    def sequence(self) -> list[str]:
        """Branch of every column of a one-row mirror: two halves mirrored about the centre."""
        counts = self.units()
        left = self.half()
        centre = [name for name in counts if counts[name] % 2]
        ends = [DUMMY] * self.dummies
        return ends + left + centre + left[::-1] + ends

    def row_sequences(self) -> list[list[str]]:
        """Branch of every column of each row, bottom row first.

        Two rows hold one half each, the upper one reversed, so every branch is centred in x and y."""
        if self.rows == 1:
            return [self.sequence()]
        ends = [DUMMY] * self.dummies
        left = self.half()
        return [ends + left + ends, ends + left[::-1] + ends]


def gate_net(branch: str) -> str:
    return DIODE if branch == DIODE else REF


def schematic(params: CascodeMirror) -> h.Module:
    module = h.Module(name=params.name)
    for port in params.port_names:
        setattr(module, port, h.Port())
    prim = PRIMITIVES[params.device]
    unit = sky130.Sky130MosParams(w=params.w, l=params.l, nf=1)
    cascode = sky130.Sky130MosParams(w=params.cascode_w, l=params.cascode_l, nf=1)
    b = module.b
    for row, sequence in enumerate(params.row_sequences()):
        for column, branch in enumerate(sequence):
            # one-row names carry no row, so the committed netlists of those mirrors stay as they are
            place = f"c{column}" if params.rows == 1 else f"r{row}_c{column}"
            if branch == DUMMY:
                setattr(module, f"mu_d_{place}", prim(unit)(d=b, g=b, s=b, b=b))
                setattr(module, f"mc_d_{place}", prim(cascode)(d=b, g=b, s=b, b=b))
                continue
            node = h.Signal(name=f"x{column}" if params.rows == 1 else f"x_{place}")
            setattr(module, node.name, node)
            gate = getattr(module, gate_net(branch))
            setattr(module, f"mu_{branch}_{place}", prim(unit)(d=node, g=gate, s=module.s, b=b))
            out = getattr(module, branch)
            setattr(module, f"mc_{branch}_{place}", prim(cascode)(d=out, g=module.vc, s=node, b=b))
    return module


def draw_tier(top: db.Cell, params: CascodeMirror, unit: rows.Body, cascode: rows.Body, sequence: list,
              pitch: float, bus_x0: float, bus_x1: float, gate_y: float, buses: dict, blankets: list,
              fenced: bool = False) -> float:
    """Draw one unit row and its cascode row with the reference gate bus at gate_y, and return the cascode gate bus."""

    # bottom up: gate buses, unit row, source and branch buses, jog level, cascode row, cascode gate bus
    gate_y = rows.bus(top, gate_y, bus_x0, bus_x1)
    buses[REF].append(gate_y)
    gates = {REF: gate_y}
    for index, net in enumerate(params.diodes):
        gates[net] = rows.bus(top, gate_y - (index + 1) * rows.BUS_PITCH, bus_x0, bus_x1)
        buses[net].append(gates[net])
    unit_y = draw.snap(gate_y + rows.BUS_WIDTH / 2 + 0.5 - unit.gate.bottom)
    level = {}
    stack_y = unit_y + unit.left.top + 0.5 + rows.BUS_WIDTH / 2
    for index, net in enumerate(params.bus_stack):
        y = rows.bus(top, stack_y + index * rows.BUS_PITCH, bus_x0, bus_x1)
        level.setdefault(net, y)
        buses[net].append(y)
    stack_top = y
    jog_y = draw.snap(stack_top + rows.BUS_PITCH)
    cascode_y = draw.snap(jog_y + 0.5 - cascode.right.bottom)
    vc_y = rows.bus(top, cascode_y + cascode.gate.top + 0.5, bus_x0, bus_x1)
    buses["vc"].append(vc_y)

    for column, branch in enumerate(sequence):
        x = column * pitch
        rows.place(top, unit, x, unit_y)
        rows.place(top, cascode, x, cascode_y)
        if branch == DUMMY:
            blankets.append(rows.dummy(top, unit, x, unit_y))
            blankets.append(rows.dummy(top, cascode, x, cascode_y))
            continue
        rows.gate_strap(top, unit, x, unit_y, gates.get(branch, gate_y))
        rows.strap(top, unit.left, x, unit_y, level["s"])
        rows.strap(top, cascode.left, x, cascode_y, level[branch])
        rows.gate_strap(top, cascode, x, cascode_y, vc_y)

        # unit drain up to the cascode source, with a jog where their stripes differ
        half = rows.GATE_STRAP / 2
        ux = x + unit.right.center().x
        cx = x + cascode.right.center().x
        draw.rect(top, "met1", x + unit.right.left, unit_y + unit.right.top, x + unit.right.right, jog_y + half)
        draw.rect(top, "met1", min(ux, cx) - half, jog_y - half, max(ux, cx) + half, jog_y + half)
        draw.rect(top, "met1", x + cascode.right.left, jog_y - half, x + cascode.right.right,
                  cascode_y + cascode.right.bottom)

    rows.covers(top, unit, 0.0, (len(sequence) - 1) * pitch, unit_y, fenced)
    rows.covers(top, cascode, 0.0, (len(sequence) - 1) * pitch, cascode_y, fenced)
    return vc_y


def layout(params: CascodeMirror, devices: Path) -> tuple[db.Layout, dict]:
    mos = params.mos
    unit_name = magic.body_name(mos, params.w, params.l, "bottom")
    cascode_name = magic.body_name(mos, params.cascode_w, params.cascode_l, "top")
    bodies = magic.generate_mos_bodies(
        [(mos, params.w, params.l, "bottom"), (mos, params.cascode_w, params.cascode_l, "top")], devices)

    return draw_mirror(params, bodies, unit_name, cascode_name)


def out_of_reach(top: db.Cell) -> bool:
    """Whether any diffusion lies beyond the latch-up reach of the tap contacts of the ring and the strips,
    the only contacts drawn in the cell itself."""
    layout = top.layout()
    contacts = db.Region(top.shapes(draw.layer(layout, "licon"))) & db.Region(top.shapes(draw.layer(layout, "tap")))
    reach = contacts.sized(round(rows.LATCHUP_REACH / layout.dbu))
    diff = db.Region(top.begin_shapes_rec(draw.layer(layout, "diff")))
    return not (diff - reach).is_empty()


def draw_mirror(params: CascodeMirror, bodies: dict, unit_name: str, cascode_name: str,
                fenced: bool = False) -> tuple[db.Layout, dict]:
    """Draw the mirror, and draw it again with a tap fence between every two columns where the ring and
    the strips between tiers leave a device out of latch-up reach."""
    ly = draw.new_layout()
    top = ly.create_cell(params.name)
    unit = rows.body(draw.import_cell(ly, bodies[unit_name], unit_name))
    cascode = rows.body(draw.import_cell(ly, bodies[cascode_name], cascode_name))

    grid = params.row_sequences()
    gap = rows.FENCE_GAP if fenced else rows.UNIT_GAP
    pitch = draw.snap(max(unit.diff.width(), cascode.diff.width()) + gap)
    active = [c for c, name in enumerate(grid[0]) if name != DUMMY]
    reach = max(unit.right.right, cascode.right.right)
    bus_x0 = draw.snap(active[0] * pitch - reach - 0.3)
    bus_x1 = draw.snap(active[-1] * pitch + reach + 0.3)

    # each tier's lowest gate bus at met2 spacing above the cascode gate bus below it
    buses = {net: [] for net in params.port_names if net != "b"}
    blankets = []
    gate_y = rows.BUS_WIDTH / 2
    strips = []
    for index, sequence in enumerate(grid):
        vc_y = draw_tier(top, params, unit, cascode, sequence, pitch, bus_x0, bus_x1, gate_y, buses, blankets,
                         fenced)
        strips.append(draw.snap(vc_y + TIER_TAP_CLEAR + params.ring_width / 2))
        gate_y = strips[-1] + params.ring_width / 2 + TIER_TAP_CLEAR + len(params.diodes) * rows.BUS_PITCH

    rail_boxes = rows.rails(top, buses, params.rail_order, bus_x0, bus_x1)
    ring, ring_pin = rows.ring_around(top, params.ring_kind, params.ring_width, blankets)

    # a tap strip between two tiers keeps every device of a tall mirror within the kit's latch-up
    # distance of a tap. like the fences it stops short of the ring's tap, so the ring stays one closed
    # band around the devices, and li and met1 join the two
    right_edge = max(unit.diff.right, cascode.diff.right)
    left_edge = min(unit.diff.left, cascode.diff.left)
    fences = [draw.snap(((column * pitch + right_edge) + ((column + 1) * pitch + left_edge)) / 2)
              for column in range(len(grid[0]) - 1)] if fenced else []
    for y in strips[:-1]:
        ring.draw_tie(top, y, False, ring.width)
    for x in fences:
        ring.draw_tie(top, x, True, rows.FENCE_WIDTH, crossings=strips[:-1])
    if not fenced and out_of_reach(top):
        return draw_mirror(params, bodies, unit_name, cascode_name, True)

    bbox = top.dbbox()
    params_view = {k: v for k, v in asdict(params).items() if k != "name"}
    # only a mirror that draws the diode branch names it, and only a two-row mirror its rows
    if not params.diode_units:
        del params_view["diode_units"]
    if params.rows == 1:
        del params_view["rows"]
    if params.mirrored:
        params_view["mirrored"] = list(params.mirrored)
    else:
        del params_view["mirrored"]
    params_view["ratios"] = list(params.ratios)
    pins = {
        "cell": params.name,
        "primitive": "cascode_mirror",
        "params": params_view,
        "ring": params.ring_kind,
        # unit and cascode row of each tier
        "rows": [line for line in grid for _ in range(2)],
        "branches": rows.branches(grid, [
            (branch, [gate_net(branch), "vc", "s", branch], 2 * count) for branch, count in params.units().items()]),
        "ports": rows.ports(top, rail_boxes, ring_pin, params.port_names),
        "size_um": [round(bbox.width(), 3), round(bbox.height(), 3)],
    }
    return ly, pins


def build(params: CascodeMirror, out: Path) -> dict:
    return views.build_cell(params, out, layout, schematic)
