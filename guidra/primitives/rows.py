import re
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import draw, views
from ..pdk import (COVER_LAYERS, MOS, MOS_L_MAX, MOS_W_MAX, NAME_RULE, ParameterError, check_name, check_number,
                   mos_device)
from .guard_ring import MAX_WIDTH, MIN_WIDTH, GuardRing

UNIT_GAP = 0.6
BUS_WIDTH = 0.4
BUS_PITCH = 0.7
RAIL_WIDTH = 0.4
RAIL_PITCH = 0.8
GATE_STRAP = 0.3
MARGIN = 0.6
DUMMIES_MAX = 4
# a tap fence between two columns, and its clearance to the diffusion on either side
FENCE_WIDTH = 0.42
FENCE_CLEAR = 0.3
FENCE_GAP = FENCE_WIDTH + 2 * FENCE_CLEAR
# Magic flags diffusion beyond 14.075 um of a p-tap contact or 14.915 um of an n-tap contact (LU.2,
# LU.3). The shorter reach is taken for both, with a small margin.
LATCHUP_REACH = 14.0
SD_IMPLANTS = ("nsdm", "psdm")

# hdl21 keeps these as attributes of every module, so a net of that name would overwrite one
RESERVED_NETS = frozenset(name for name in dir(h.Module(name="probe")) if not name.startswith("_"))


def check_dummies(cell, value) -> int:
    check_number(cell, "dummies", value, integer=True)
    if value < 1:
        raise ParameterError(cell, "dummies", value, f"an int from 1 to {DUMMIES_MAX}",
                             f"every row needs a dummy at both ends, not {value}")
    return check_number(cell, "dummies", value, 1, DUMMIES_MAX, integer=True)


def check_net(cell, parameter: str, value, label: str, generated: str | None = None) -> str:
    """A net name given by the user; generated is the pattern of the generator's own names."""
    check_name(cell, parameter, value, label, reserved=RESERVED_NETS)
    if generated and re.fullmatch(generated, value):
        raise ParameterError(cell, parameter, value, f"{NAME_RULE}, not matching {generated}",
                             f"{label} {value!r} is a name that the generator gives its own nets and devices")
    return value


class MatchedCell:
    """Kit device, guard-ring kind and dummy rule shared by pairs and mirrors."""

    @property
    def mos(self):
        return mos_device(self.device, self.kit, self.name)

    @property
    def ring_kind(self) -> str:
        return "ptap" if self.mos.polarity == "n" else "ntap"

    def device_limits(self, *prefixes: str) -> dict:
        """W and L bounds of each device kind named by its prefix, from the kit's minimum device,
        with the dummies and the ring."""
        mos = MOS[self.device]
        found = {}
        for prefix in prefixes:
            found[f"{prefix}w"] = (mos.wmin, MOS_W_MAX)
            found[f"{prefix}l"] = (mos.lmin, MOS_L_MAX)
        return {**found, "dummies": (1, DUMMIES_MAX), "ring_width": (MIN_WIDTH, MAX_WIDTH)}


@dataclass
class Body:
    cell: db.Cell
    diff: db.DBox
    gate: db.DBox
    left: db.DBox
    right: db.DBox
    covers: dict


def body(cell: db.Cell) -> Body:
    diff = draw.shapes_of(cell, "diff")[0]
    metal = sorted(draw.shapes_of(cell, "met1"), key=lambda box: abs(box.center().x))
    gate = metal[0]
    left, right = sorted(metal[1:], key=lambda box: box.center().x)
    covers = {}
    for name in COVER_LAYERS:
        boxes = draw.shapes_of(cell, name)
        if boxes:
            covers[name] = boxes[0]
            for box in boxes[1:]:
                covers[name] += box
    return Body(cell, diff, gate, left, right, covers)


def place(top: db.Cell, unit: Body, x: float, y: float) -> None:
    top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(x, y)))


def bus(top: db.Cell, y: float, x0: float, x1: float) -> float:
    y = draw.snap(y)
    draw.rect(top, "met2", x0, y - BUS_WIDTH / 2, x1, y + BUS_WIDTH / 2)
    return y


def strap(top: db.Cell, stripe: db.DBox, x: float, y: float, bus_y: float) -> None:
    """Run a placed stripe of the unit at (x, y) on met1 to a bus and drop a via1 there."""
    x0, x1 = x + stripe.left, x + stripe.right
    if bus_y < y + stripe.bottom:
        draw.rect(top, "met1", x0, bus_y, x1, y + stripe.bottom)
    else:
        draw.rect(top, "met1", x0, y + stripe.top, x1, bus_y)
    draw.via1(top, draw.snap(x + stripe.center().x), bus_y)


def gate_strap(top: db.Cell, unit: Body, x: float, y: float, bus_y: float) -> None:
    gx = draw.snap(x + unit.gate.center().x)
    if bus_y > y + unit.gate.center().y:
        draw.rect(top, "met1", gx - GATE_STRAP / 2, y + unit.gate.bottom, gx + GATE_STRAP / 2, bus_y)
    else:
        draw.rect(top, "met1", gx - GATE_STRAP / 2, bus_y, gx + GATE_STRAP / 2, y + unit.gate.top)
    draw.via1(top, gx, bus_y)


def dummy(top: db.Cell, unit: Body, x: float, y: float) -> db.DBox:
    """Cover gate, source and drain of a dummy with one piece of met1."""
    box = db.DBox(x + unit.left.left, y + min(unit.left.bottom, unit.gate.bottom),
                  x + unit.right.right, y + max(unit.left.top, unit.gate.top))
    draw.rect(top, "met1", box.left, box.bottom, box.right, box.top)
    return box


def covers(top: db.Cell, unit: Body, x0: float, x1: float, y: float, fenced: bool = False) -> None:
    """Spread the unit's implants and wells over a row from unit centre x0 to x1. Between fences the
    source and drain implant stays each unit's own, because the fences carry the other one."""
    for name, cover in unit.covers.items():
        if fenced and name in SD_IMPLANTS:
            continue
        draw.rect(top, name, x0 + cover.left, y + cover.bottom, x1 + cover.right, y + cover.top)


def out_of_reach(top: db.Cell, ring: GuardRing) -> bool:
    """Whether any diffusion lies beyond the latch-up reach of the ring's tap contacts."""
    layout = top.layout()
    half = draw.LICON / 2
    contacts = db.Region()
    for x, y in ring.contact_centres(draw.LICON, draw.LICON_SPACE):
        contacts.insert(db.DBox(x - half, y - half, x + half, y + half).to_itype(layout.dbu))
    reach = contacts.sized(round(LATCHUP_REACH / layout.dbu))
    diff = db.Region(top.begin_shapes_rec(draw.layer(layout, "diff")))
    return not (diff - reach).is_empty()


def fences(top: db.Cell, ring: GuardRing, gaps: list) -> None:
    """An upright tap of the ring's kind in the middle of each gap (x0, x1) between two columns."""
    for x0, x1 in gaps:
        ring.draw_tie(top, draw.snap((x0 + x1) / 2), True, FENCE_WIDTH)


def rails(top: db.Cell, buses: dict, nets: list, x0: float, x1: float) -> dict:
    """One met3 rail per net over the middle of the buses, with a via2 on each of its buses.

    A name in nets that has no buses is a shield, drawn as often as it is named and returned as a list.
    A net with buses may be named twice, and its first rail carries the port."""
    centre = (x0 + x1) / 2
    ys = [y for net in nets for y in buses.get(net, ())]
    y0 = min(ys) - BUS_WIDTH / 2
    y1 = max(ys) + BUS_WIDTH / 2
    boxes = {}
    for index, net in enumerate(nets):
        rx = draw.snap(centre + (index - (len(nets) - 1) / 2) * RAIL_PITCH)
        box = draw.rect(top, "met3", rx - RAIL_WIDTH / 2, y0, rx + RAIL_WIDTH / 2, y1)
        if net not in buses:
            boxes.setdefault(net, []).append(box)
            continue
        boxes.setdefault(net, box)
        for y in buses[net]:
            draw.via2(top, rx, y)
    return boxes


def tie_to_ring(top: db.Cell, rail: db.DBox, ring: GuardRing) -> None:
    """Run a shield rail on to the ring's lower and upper sides and drop it there to met1."""
    x = rail.center().x
    left, bottom, right, upper = ring.inner
    half = ring.width / 2
    for y in (bottom - half, upper + half):
        draw.rect(top, "met3", rail.left, min(y, rail.bottom), rail.right, max(y, rail.top))
        draw.via2(top, x, y)
        draw.via1(top, x, y)


def ring_around(top: db.Cell, kind: str, width: float, dummies: list,
                port: str = "b") -> tuple[GuardRing, db.DBox]:
    """Close the cell in its own guard ring and tie every dummy to it."""
    inner = top.dbbox().enlarged(MARGIN, MARGIN)
    ring = GuardRing(kind, (inner.left, inner.bottom, inner.right, inner.top), width)
    pin = ring.draw(top, port)
    centre = inner.center().x
    for box in dummies:
        if box.center().x < centre:
            draw.rect(top, "met1", inner.left - 0.1, box.bottom, box.left, box.top)
        else:
            draw.rect(top, "met1", box.right, box.bottom, inner.right + 0.1, box.top)
    return ring, pin


def ports(top: db.Cell, rail_boxes: dict, ring_pin: db.DBox, order: list, body: str = "b",
          bottom: list = ()) -> list:
    """Label each rail at its top end, or at its bottom end for the nets in bottom."""
    found = []
    for net, rail in rail_boxes.items():
        if net in bottom:
            pin = db.DBox(rail.left, rail.bottom, rail.right, rail.bottom + 0.4)
        else:
            pin = db.DBox(rail.left, rail.top - 0.4, rail.right, rail.top)
        draw.label(top, "met3", net, pin)
        found.append({"name": net, "layer": "met3", "box": views.box_list(pin)})
    found.append({"name": body, "layer": "met1", "box": views.box_list(ring_pin)})
    rank = {name: i for i, name in enumerate(order)}
    return sorted(found, key=lambda p: rank[p["name"]])


def branches(grid: list, groups: list) -> list:
    """Pin-list record of every branch (name, nets, devices), placed by its name in a grid of units.

    The grid is a list of rows, bottom row first. Offsets are in grid steps from the first branch's
    centroid, so a common centroid gives zero for every branch.
    """
    def centroid(name):
        places = [(c, r) for r, line in enumerate(grid) for c, kind in enumerate(line) if kind == name]
        return sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places)

    reference = centroid(groups[0][0])
    found = []
    for name, nets, devices in groups:
        x, y = centroid(name)
        found.append({"name": name, "nets": sorted(set(nets)), "devices": devices,
                      "offset": [round(x - reference[0], 4), round(y - reference[1], 4)]})
    return found
