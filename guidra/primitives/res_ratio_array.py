from collections import Counter
from dataclasses import dataclass, asdict
from pathlib import Path

import hdl21 as h
import klayout.db as db
import sky130_hdl21 as sky130

from .. import draw, magic, views
from ..pdk import (KIT, ParameterError, check_cell_name, check_choice, check_kit, check_length, check_name,
                   check_number, check_tuple, on_grid)
from . import rows
from .guard_ring import MAX_WIDTH, MIN_WIDTH, check_ring_width

WIDTHS = {
    "0p35": (0.35, sky130.primitives.PM_PREC_0p35),
    "0p69": (0.69, sky130.primitives.PM_PREC_0p69),
    "1p41": (1.41, sky130.primitives.PM_PREC_1p41),
    "2p85": (2.85, sky130.primitives.PM_PREC_2p85),
    "5p73": (5.73, sky130.primitives.PM_PREC_5p73),
}
# Magic reads 0.08 um at either end of the kit's body as contact head, and what is left must be 0.35 um
# long (P+poly.1a)
LMIN = 0.51
BODY_MIN = 0.35
LMAX = 200.0
LENGTH_STEP = 0.01
BRANCHES_MAX = 8
# units of all branches together, the columns of the row
UNITS_MAX = 64
JOINS = ("series", "parallel")
UNIT_GAP = 1.0
TERMINAL_STRAP = 0.5
EDGE_RAIL_GAP = 0.8
# a 0.4 um met3 rail must be at least this long to meet the 0.24 um2 minimum area
RAIL_MIN_LENGTH = 0.6
DUMMY = "dummy"
# unit instances r_BRANCH_cN and the joins BRANCH_jN of series branches
GENERATED = r"r_\w+_c\d+|\w+_j\d+"


@dataclass(frozen=True)
class ResBranch:
    name: str
    units: int
    joined: str
    a: str
    b: str

    def __post_init__(self):
        self.check(None)

    def check(self, cell, prefix: str = "") -> None:
        """Check the branch on its own; prefix places its fields inside the array's parameters."""
        check_name(cell, prefix + "name", self.name, "branch name", reserved=(DUMMY,))
        check_number(cell, prefix + "units", self.units, 1, UNITS_MAX, integer=True,
                     label=f"units of branch {self.name} =")
        check_choice(cell, prefix + "joined", self.joined, JOINS, f"join of branch {self.name}")
        for end in ("a", "b"):
            rows.check_net(cell, prefix + end, getattr(self, end), f"net {end} of branch {self.name}", GENERATED)
        if self.a == self.b:
            raise ParameterError(cell, prefix + "b", self.b, f"a net other than {self.a}",
                                 f"branch {self.name} has both ends on {self.a}")

    def limits(self) -> dict:
        return {"units": (1, UNITS_MAX)}


@dataclass(frozen=True)
class ResRatioArray:
    name: str
    width: str
    l: float
    branches: tuple[ResBranch, ...]
    order: tuple[str, ...] | None = None
    dummies: int = 1
    ports: tuple[str, ...] | None = None
    body: str = "vss"
    ring_width: float = 0.6
    kit: str = KIT
    mirrored: tuple[str, ...] = ()

    def __post_init__(self):
        cell = check_cell_name(self.name)
        check_kit(self.kit, cell)
        check_choice(cell, "width", self.width, tuple(WIDTHS), "res_xhigh_po width")
        check_number(cell, "l", self.l, label="unit L =")
        if self.l < LMIN:
            raise ParameterError(cell, "l", self.l, f"a number from {LMIN} to {LMAX} um",
                                 f"P+poly.1a: unit L = {self.l} um is under {LMIN} um, which leaves the body "
                                 f"between the kit's contact heads shorter than {BODY_MIN} um")
        check_length(cell, "l", self.l, *self.limits()["l"], label="unit L =", kit_low=True)
        # the kit's generator centres the body on its origin and snaps each half, so a length on the 5 nm
        # grid but not on 10 nm is drawn 5 nm longer than the schematic says
        if not on_grid(self.l, LENGTH_STEP):
            raise ParameterError(cell, "l", self.l, f"a number from {LMIN} to {LMAX} um in steps of 10 nm",
                                 f"unit L = {self.l} um is off the 10 nm grid that the kit's generator draws "
                                 f"a resistor length on")
        rows.check_net(cell, "body", self.body, "body net", GENERATED)

        # branches
        check_tuple(cell, "branches", self.branches, 1, BRANCHES_MAX, "branch")
        for index, branch in enumerate(self.branches):
            if not isinstance(branch, ResBranch):
                raise ParameterError(cell, f"branches[{index}]", branch, "a ResBranch",
                                     f"branch {branch!r} is not a ResBranch")
            branch.check(cell, f"branches[{index}].")
        names = [branch.name for branch in self.branches]
        if len(set(names)) != len(names):
            raise ParameterError(cell, "branches", names, "branches of distinct names", "branch names repeat")
        total = sum(branch.units for branch in self.branches)
        if total > UNITS_MAX:
            raise ParameterError(cell, "branches", total, f"at most {UNITS_MAX} units in all",
                                 f"the branches hold {total} units")
        for branch in self.branches:
            if self.body in (branch.a, branch.b):
                raise ParameterError(cell, "body", self.body, "a net that no branch ends on",
                                     f"branch {branch.name} ends on the body {self.body}")

        # column order
        if self.order is not None:
            check_tuple(cell, "order", self.order, 1, UNITS_MAX, "branch name")
            for name in self.order:
                check_name(cell, "order", name, "branch name in order")
            wanted = {branch.name: branch.units for branch in self.branches}
            given = {name: list(self.order).count(name) for name in set(self.order)}
            if given != wanted:
                raise ParameterError(cell, "order", self.order, f"each branch name as often as it has units, {wanted}",
                                     f"order holds {given}")
        else:
            odd = [branch.name for branch in self.branches if branch.units % 2]
            if len(odd) > 1:
                raise ParameterError(cell, "order", None, "a column order when more than one branch is odd",
                                     f"branches {', '.join(odd)} have odd unit counts and need an order")

        # branches in pairs whose nets must see the same neighbours
        check_tuple(cell, "mirrored", self.mirrored, 0, BRANCHES_MAX, "branch name")
        if len(self.mirrored) % 2:
            raise ParameterError(cell, "mirrored", self.mirrored, "branch names in pairs",
                                 f"mirrored {self.mirrored!r} holds an odd number of branches")
        found = {branch.name: branch for branch in self.branches}
        for name in self.mirrored:
            if name not in found:
                raise ParameterError(cell, "mirrored", self.mirrored, f"branches of the array ({', '.join(found)})",
                                     f"{name!r} is not a branch")
        if len(set(self.mirrored)) != len(self.mirrored):
            raise ParameterError(cell, "mirrored", self.mirrored, "each branch at most once", "a branch is named twice")
        for first, second in zip(self.mirrored[::2], self.mirrored[1::2]):
            if (found[first].units, found[first].joined) != (found[second].units, found[second].joined):
                raise ParameterError(cell, "mirrored", self.mirrored, "pairs of branches with equal units and joining",
                                     f"{first} and {second} differ in units or joining")

        rows.check_dummies(cell, self.dummies)
        if self.ports is not None:
            check_tuple(cell, "ports", self.ports, 1, 2 * BRANCHES_MAX + 1, "net")
            for port in self.ports:
                check_name(cell, "ports", port, "port")
            if sorted(self.ports) != sorted(self.nets()):
                raise ParameterError(cell, "ports", self.ports, f"the nets {', '.join(self.nets())} in any order",
                                     f"ports {self.ports} are not the nets of the branches and the body")
        check_ring_width(cell, self.ring_width)

    def limits(self) -> dict:
        """Bounds of every numeric parameter; branch units are checked in each branch and in all."""
        return {
            "l": (LMIN, LMAX),
            "dummies": (1, rows.DUMMIES_MAX),
            "ring_width": (MIN_WIDTH, MAX_WIDTH),
        }

    @property
    def unit_width(self) -> float:
        return WIDTHS[self.width][0]

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__res_xhigh_po_{self.width}"

    def nets(self) -> list[str]:
        names = []
        for branch in self.branches:
            for net in (branch.a, branch.b):
                if net not in names:
                    names.append(net)
        return [*names, self.body]

    @property
    def port_names(self) -> list[str]:
        return list(self.ports) if self.ports is not None else self.nets()

    def net_pairs(self) -> list[tuple[str, str]]:
        """Nets of each mirrored branch pair that match: both ends and each inner join."""
        found = {branch.name: branch for branch in self.branches}
        pairs = []
        for first, second in zip(self.mirrored[::2], self.mirrored[1::2]):
            a, b = found[first], found[second]
            joins = [(f"{a.name}_j{i}", f"{b.name}_j{i}") for i in range(1, a.units)] if a.joined == "series" else []
            for pair in [(a.a, b.a), *joins, (a.b, b.b)]:
                if pair not in pairs:
                    pairs.append(pair)
        return pairs

    def bus_stack(self, nets: list[str], straps: dict) -> list[str]:
        """Buses on one side of the row, from the row outward: unpaired nets first, then the pairs nested
        (a2 a1 b1 b2) between two buses on the body net, so that neither the row nor the ring lies beside one
        net of a pair alone. The pair with the most straps goes innermost, because the straps of a pair's
        outer net cross the buses between it and the row."""
        pairs = [pair for pair in self.net_pairs() if pair[0] in nets and pair[1] in nets]
        paired = {net for pair in pairs for net in pair}
        unpaired = [net for net in nets if net not in paired]
        if not pairs:
            return unpaired
        pairs.sort(key=lambda pair: -straps[pair[0]])
        return [*unpaired, self.body, *(a for a, _ in reversed(pairs)), *(b for _, b in pairs), self.body]

    def sequence(self) -> list[str]:
        if self.order is not None:
            core = list(self.order)
        else:
            half = []
            for rank, branch in enumerate(self.branches):
                for index in range(branch.units // 2):
                    half.append(((index + 0.5) / (branch.units // 2), rank, branch.name))
            left = [name for _, _, name in sorted(half)]
            centre = [branch.name for branch in self.branches if branch.units % 2]
            core = left + centre + left[::-1]
        ends = [DUMMY] * self.dummies
        return ends + core + ends

    def terminals(self) -> list[tuple[str, str] | None]:
        """(top net, bottom net) of every column; series units alternate so joins stay on one side."""
        sequence = self.sequence()
        found = [None] * len(sequence)
        for branch in self.branches:
            columns = [c for c, name in enumerate(sequence) if name == branch.name]
            if branch.joined == "parallel":
                for column in columns:
                    found[column] = (branch.a, branch.b)
                continue
            nets = [branch.a] + [f"{branch.name}_j{i}" for i in range(1, branch.units)] + [branch.b]
            for index, column in enumerate(columns):
                first, second = nets[index], nets[index + 1]
                found[column] = (first, second) if index % 2 == 0 else (second, first)
        return found


def schematic(params: ResRatioArray) -> h.Module:
    module = h.Module(name=params.name)
    for port in params.port_names:
        setattr(module, port, h.Port())
    prim = WIDTHS[params.width][1]
    unit = sky130.Sky130PrecResParams(l=params.l)
    body = getattr(module, params.body)

    def net(name):
        if not hasattr(module, name):
            setattr(module, name, h.Signal(name=name))
        return getattr(module, name)

    for column, (branch, ends) in enumerate(zip(params.sequence(), params.terminals())):
        top, bottom = (params.body, params.body) if ends is None else ends
        setattr(module, f"r_{branch}_c{column}", prim(unit)(p=net(top), n=net(bottom), b=body))
    return module


def rails(top: db.Cell, buses: dict, above: list, below: list, across: list,
          bus_x0: float, bus_x1: float, row_x0: float, row_x1: float) -> dict:
    """Route every port to a met3 rail that stays off the resistor bodies."""
    boxes = {}
    for nets, upward in ((above, True), (below, False)):
        if not nets:
            continue
        for net, rail in rows.rails(top, buses, nets, bus_x0, bus_x1).items():
            if rail.height() < RAIL_MIN_LENGTH:
                y0, y1 = (rail.bottom, rail.bottom + RAIL_MIN_LENGTH) if upward else (rail.top - RAIL_MIN_LENGTH, rail.top)
                rail = draw.rect(top, "met3", rail.left, y0, rail.right, y1)
            boxes[net] = rail

    # nets with buses on both sides cross the row beyond the end dummies, alternately left and right
    for index, net in enumerate(across):
        offset = EDGE_RAIL_GAP + rows.RAIL_WIDTH / 2 + (index // 2) * rows.RAIL_PITCH
        if index % 2 == 0:
            x, bus_end = draw.snap(row_x0 - offset), bus_x0
        else:
            x, bus_end = draw.snap(row_x1 + offset), bus_x1
        for y in buses[net]:
            draw.rect(top, "met2", x, y - rows.BUS_WIDTH / 2, bus_end, y + rows.BUS_WIDTH / 2)
            draw.via2(top, x, y)
        y0 = min(buses[net]) - rows.BUS_WIDTH / 2
        y1 = max(buses[net]) + rows.BUS_WIDTH / 2
        boxes[net] = draw.rect(top, "met3", x - rows.RAIL_WIDTH / 2, y0, x + rows.RAIL_WIDTH / 2, y1)
    return boxes


def layout(params: ResRatioArray, devices: Path) -> tuple[db.Layout, dict]:
    name = f"res_xhigh_po_{params.width}_l{magic.token(params.l)}"
    bodies = magic.generate_bodies(
        [(name, params.model, {"w": magic.fmt(params.unit_width), "l": magic.fmt(params.l), "guard": 0})], devices)

    ly = draw.new_layout()
    top = ly.create_cell(params.name)
    unit = draw.import_cell(ly, bodies[name], name)
    outline = unit.dbbox()
    pads = sorted(draw.shapes_of(unit, "met1"), key=lambda box: box.center().y)
    bottom_pad, top_pad = pads[0], pads[-1]
    body = draw.shapes_of(unit, "polyres")[0]

    sequence = params.sequence()
    ends = params.terminals()
    pitch = draw.snap(outline.width() + UNIT_GAP)
    active = [c for c, branch in enumerate(sequence) if branch != DUMMY]
    bus_x0 = draw.snap(active[0] * pitch - top_pad.width() / 2 - 0.3)
    bus_x1 = draw.snap(active[-1] * pitch + top_pad.width() / 2 + 0.3)

    top_nets, bottom_nets = [], []
    top_straps, bottom_straps = Counter(), Counter()
    for pair in ends:
        if pair is None:
            continue
        if pair[0] not in top_nets:
            top_nets.append(pair[0])
        if pair[1] not in bottom_nets:
            bottom_nets.append(pair[1])
        top_straps[pair[0]] += 1
        bottom_straps[pair[1]] += 1
    top_nets = params.bus_stack(top_nets, top_straps)
    bottom_nets = params.bus_stack(bottom_nets, bottom_straps)
    buses = {}
    for index, net in enumerate(top_nets):
        y = outline.top + 0.8 + rows.BUS_WIDTH / 2 + index * rows.BUS_PITCH
        buses.setdefault(net, []).append(rows.bus(top, y, bus_x0, bus_x1))
    for index, net in enumerate(bottom_nets):
        y = outline.bottom - 0.8 - rows.BUS_WIDTH / 2 - index * rows.BUS_PITCH
        buses.setdefault(net, []).append(rows.bus(top, y, bus_x0, bus_x1))

    # body buses run on over the end dummies, whose pads tie them to the ring
    half = TERMINAL_STRAP / 2
    dummies = [column for column, pair in enumerate(ends) if pair is None]
    for y in buses.get(params.body, []):
        draw.rect(top, "met2", min(dummies) * pitch - half, y - rows.BUS_WIDTH / 2, max(dummies) * pitch + half,
                  y + rows.BUS_WIDTH / 2)
        for column in dummies:
            x = column * pitch
            if y > 0:
                draw.rect(top, "met1", x - half, top_pad.top, x + half, y)
            else:
                draw.rect(top, "met1", x - half, y, x + half, bottom_pad.bottom)
            draw.via1(top, x, y)

    ties = []
    for column, (branch, pair) in enumerate(zip(sequence, ends)):
        x = column * pitch
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
        if pair is None:
            # the kit's pads reach a little over the body, so the ties to the ring start at the body ends
            ties += [db.DBox(x + top_pad.left, max(top_pad.bottom, body.top), x + top_pad.right, top_pad.top),
                     db.DBox(x + bottom_pad.left, bottom_pad.bottom, x + bottom_pad.right,
                             min(bottom_pad.top, body.bottom))]
            continue
        top_y = buses[pair[0]][0]
        bottom_y = buses[pair[1]][-1]
        draw.rect(top, "met1", x - half, top_pad.top, x + half, top_y)
        draw.via1(top, x, top_y)
        draw.rect(top, "met1", x - half, bottom_y, x + half, bottom_pad.bottom)
        draw.via1(top, x, bottom_y)

    ports = [net for net in params.port_names if net != params.body]
    above = [net for net in ports if net not in bottom_nets]
    below = [net for net in ports if net not in top_nets]
    across = [net for net in ports if net in top_nets and net in bottom_nets]
    row_x1 = (len(sequence) - 1) * pitch + outline.right
    rail_boxes = rails(top, buses, above, below, across, bus_x0, bus_x1, outline.left, row_x1)
    _, ring_pin = rows.ring_around(top, "ptap", params.ring_width, ties, params.body)

    bbox = top.dbbox()
    params_view = asdict(params)
    params_view.pop("name")
    params_view["branches"] = [asdict(branch) for branch in params.branches]
    params_view["order"] = list(params.order) if params.order else None
    params_view["ports"] = params.port_names
    if params.mirrored:
        params_view["mirrored"] = list(params.mirrored)
    else:
        del params_view["mirrored"]
    pins = {
        "cell": params.name,
        "primitive": "res_ratio_array",
        "params": params_view,
        "ring": "ptap",
        "rows": [sequence],
        "branches": rows.branches([sequence], [
            (branch.name, [branch.a, branch.b], branch.units) for branch in params.branches]),
        "ports": rows.ports(top, rail_boxes, ring_pin, params.port_names, params.body, bottom=below),
        "size_um": [round(bbox.width(), 3), round(bbox.height(), 3)],
    }
    return ly, pins


def build(params: ResRatioArray, out: Path) -> dict:
    return views.build_cell(params, out, layout, schematic)
