import argparse
import json
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..pdk import LAYERS, LABEL_DATATYPE
from . import report
from .rings import CheckError, contact_gap_faults, lone_ring_faults, read_gds

ROWS = ("diff_pair", "cascode_mirror", "res_ratio_array", "device_row")
ARRAYS = ("cap_array", "pnp_array")
LONE_RING = ("guard_ring",)
BLOCK = "block"
# a block draws wiring only, so any of these in its own cell or in a subcell that its pin list does not
# place is a device no primitive checks
DEVICE_LAYERS = ("diff", "tap", "poly", "polyres", "capm")
# these generators always place their branches on one centroid
COMMON_CENTROID = ("diff_pair", "cap_array", "pnp_array")
# a mirror's unit and cascode rows differ in size, so each row is its own matched set
MATCHED_BY_ROW = ("cascode_mirror",)
# devices of a device row differ in size and have no common pitch: each dummy copies its neighbour,
# and the pin list gives branch offsets in um
MIXED_ROWS = ("device_row",)

ROW_TOLERANCE = 0.05
GRID_TOLERANCE = 0.5
CENTROID_BOUND = 0.05
# sizes and places must agree to the kit's 5 nm grid, so 5 nm apart is a fault
GRID_NM = 5
CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm",
              "via4", "met5")
METALS = ("li", "met1", "met2", "met3", "met4", "capm", "met5")
LABELLED = ("li", "met1", "met2", "met3", "met4", "met5")


@dataclass
class Device:
    body: db.Box
    nets: list = field(default_factory=list)
    area: int = 0

    @property
    def x(self) -> float:
        return self.body.center().x

    @property
    def y(self) -> float:
        return self.body.center().y

    @property
    def size(self) -> tuple[int, int, int]:
        return self.body.width(), self.body.height(), self.area


def load_manifest(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such manifest")
    try:
        manifest = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable manifest ({error})") from error
    if not isinstance(manifest, dict) or not isinstance(manifest.get("cell"), str) \
            or not isinstance(manifest.get("primitive"), str):
        raise CheckError(f"{path}: manifest has no cell or primitive")
    if manifest["cell"] != path.stem:
        raise CheckError(f"{path}: manifest names cell {manifest['cell']}, not {path.stem}")
    return manifest


def manifest_branches(manifest: dict, path: Path) -> list[dict]:
    branches = manifest.get("branches")
    readable = isinstance(branches, list) and branches and all(
        isinstance(b, dict) and isinstance(b.get("name"), str)
        and isinstance(b.get("nets"), list) and b["nets"] and all(isinstance(n, str) for n in b["nets"])
        and isinstance(b.get("devices"), int) and b["devices"] > 0
        and isinstance(b.get("offset"), list) and len(b["offset"]) == 2
        and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in b["offset"])
        for b in branches)
    if not readable:
        raise CheckError(f"{path}: manifest has no readable branches")
    return branches


def flat_copy(gds: Path, name: str) -> tuple[db.Layout, db.Cell, list]:
    """The named cell flattened, with the labels drawn in the cell itself."""
    layout = read_gds(gds)
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{gds}: no cell named {name}")

    # read before flattening, because kit bodies carry labels of their own (Emitter, Base)
    labels = []
    for metal in LABELLED:
        number, _ = LAYERS[metal]
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((metal, shape.text.string, db.Point(shape.text.x, shape.text.y)))
    cell.flatten(True)
    return layout, cell, labels


class Connectivity:
    """Nets of one flat cell, from the kit's conductors and contacts."""

    def __init__(self, layout: db.Layout, cell: db.Cell, labels: list | None = None):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for name in ("diff", "tap", "nwell", "nsdm", "psdm", "polyres", *CONDUCTORS):
            number, datatype = LAYERS[name]
            index = layout.find_layer(number, datatype)
            if index is None:
                index = layout.layer(number, datatype)
            self.regions[name] = self.l2n.make_layer(index, name)
        r = self.regions
        drawn_poly = r["poly"]

        # poly under the resistor marker is a device body, so it must not join its two ends
        self.resistor = drawn_poly & r["polyres"]
        r["poly"] = drawn_poly - r["polyres"]
        self.gate = r["diff"] & drawn_poly
        self.sd = r["diff"] - drawn_poly
        self.emitter = (self.sd & r["nwell"] & r["psdm"]) - self.sd.interacting(self.gate)
        # via3 over capm reaches the top plate; elsewhere it joins met3 to met4
        self.via3_top = r["via3"] & r["capm"]
        self.via3_wire = r["via3"] - r["capm"]
        self.ntap = r["tap"] & r["nsdm"]
        for region, name in ((self.gate, "gate"), (self.sd, "sd"), (self.resistor, "resistor"),
                             (r["poly"], "poly_wire"), (self.via3_top, "via3_top"),
                             (self.via3_wire, "via3_wire"), (self.ntap, "ntap"), (self.emitter, "emitter")):
            self.l2n.register(region, name)

        for name in ("tap", "nwell", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3",
                     "met4", "capm", "via4", "met5"):
            self.l2n.connect(r[name])
        self.l2n.connect(self.sd)
        for a, b in (("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                     ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
                     ("met4", "via4"), ("via4", "met5")):
            self.l2n.connect(r[a], r[b])
        self.l2n.connect(self.sd, r["licon"])
        self.l2n.connect(self.via3_wire, r["met3"])
        self.l2n.connect(self.via3_wire, r["met4"])
        self.l2n.connect(self.via3_top, r["capm"])
        self.l2n.connect(self.via3_top, r["met4"])
        self.l2n.connect(self.ntap, r["nwell"])
        self.l2n.connect(self.ntap, r["tap"])
        self.l2n.extract_netlist()

        self.names = {}
        self.label_faults = []
        places = {}
        for metal, text, point in labels or []:
            net = self.net(r[metal], point)
            if net is None:
                self.label_faults.append(f"label {text} lies on no {metal}")
                continue
            self.names.setdefault(net, set()).add(text)
            places.setdefault(text, set()).add(net)
        for net, texts in self.names.items():
            if len(texts) > 1:
                self.label_faults.append(f"one net carries the labels {', '.join(sorted(texts))}")
        for text, nets in places.items():
            if len(nets) > 1:
                self.label_faults.append(f"label {text} is on {len(nets)} separate nets")

    def net(self, region: db.Region, point: db.Point) -> int | None:
        net = self.l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

    def name(self, net: int | None) -> str | None:
        texts = self.names.get(net)
        return min(texts) if texts else None

    def flat(self, name: str) -> db.Region:
        return self.regions[name].dup()


def ring_band(conn: Connectivity, bodies: db.Region) -> tuple[db.Polygon | None, str]:
    """The tap polygon whose hole holds every device, and what is wrong when there is none."""
    tap = conn.flat("tap").merged()
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (bodies - inside).is_empty():
                return polygon, ""
    if tap.is_empty():
        return None, "no guard ring: the cell's own geometry has no tap"
    return None, "no closed guard ring around the devices in the cell's own geometry"


def ring_faults(conn: Connectivity, bodies: db.Region, pdevices: bool, dbu: float) -> tuple[list[str], int | None]:
    """Faults of the cell's own guard ring, and the ring's net."""
    band, why = ring_band(conn, bodies)
    if band is None:
        return [why], None
    faults = []
    band_region = db.Region(band)
    for layer_name in ("li", "met1"):
        piece = (conn.flat(layer_name) & band_region).merged()
        if not any(p.holes() >= 1 for p in piece.each()):
            faults.append(f"guard ring {layer_name} is not closed")
    for layer_name in ("licon", "mcon"):
        if (conn.flat(layer_name) & band_region).is_empty():
            faults.append(f"guard ring has no {layer_name}")
    contacts = {
        "licon": conn.flat("licon") & band_region & conn.flat("li"),
        "mcon": conn.flat("mcon") & band_region & conn.flat("li") & conn.flat("met1"),
    }
    faults += contact_gap_faults(band, contacts, dbu)
    ntap = not (band_region & conn.flat("nsdm")).is_empty()
    if pdevices and not ntap:
        faults.append("p-channel devices in a p-tap ring")
    if not pdevices and ntap:
        faults.append("n-channel devices in an n-tap ring")
    if ntap and not (band_region - conn.flat("nwell")).is_empty():
        faults.append("n-tap ring is not inside its n-well")
    edge = next(band.each_edge())
    return faults, conn.net(conn.regions["tap"], edge.p1)


def terminals(conn: Connectivity, region: db.Region, body: db.Box) -> list:
    touching = region.interacting(db.Region(body.enlarged(1, 1)))
    return [conn.net(region, piece.bbox().center()) for piece in touching.merged().each()]


def um(value: float, dbu: float) -> str:
    return f"{value * dbu:.3f}"


def median_step(values: list[float]) -> float | None:
    steps = [b - a for a, b in zip(values, values[1:]) if b - a > 0]
    return statistics.median(steps) if steps else None


def shape(size: tuple[int, int, int], dbu: float) -> str:
    return f"{um(size[0], dbu)} x {um(size[1], dbu)} um ({size[2] * dbu * dbu:.4f} um2)"


def size_faults(sets: list[list[Device]], dbu: float) -> list[str]:
    """Every unit of a matched set, dummies included, drawn at the size of its siblings."""
    faults = []
    for units in sets:
        sizes = {}
        for unit in units:
            sizes.setdefault(unit.size, []).append(unit)
        if len(sizes) < 2:
            continue
        common = max(sizes, key=lambda size: (len(sizes[size]), size))
        for size, odd in sorted(sizes.items()):
            if size == common:
                continue
            for unit in odd:
                faults.append(f"unit at ({um(unit.x, dbu)}, {um(unit.y, dbu)}) um is {shape(size, dbu)}, its "
                              f"{len(sizes[common])} siblings are {shape(common, dbu)}")
    return faults


def branch_faults(conn: Connectivity, devices: list[Device], ring_net: int | None, manifest: dict,
                  path: Path, pitch: tuple[float, float], unit: str = "pitch") -> list[str]:
    """Group the active units by their drawn nets and hold each group's centroid against the pin list."""
    wanted = manifest_branches(manifest, path)
    active = [d for d in devices if not is_tied(d, ring_net)]

    # units joined by an unlabelled net (a cascode stack, a series chain) belong to one branch
    parent = list(range(len(active)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    inner = {}
    for index, device in enumerate(active):
        for net in device.nets:
            if net is not None and net != ring_net and conn.name(net) is None:
                inner.setdefault(net, []).append(index)
    for members in inner.values():
        for other in members[1:]:
            parent[find(other)] = find(members[0])
    groups = {}
    for index in range(len(active)):
        groups.setdefault(find(index), []).append(active[index])
    drawn = {}
    faults = []
    for members in groups.values():
        names = frozenset(n for d in members for n in (conn.name(net) for net in d.nets) if n is not None)
        if not names:
            faults.append(f"{len(members)} devices lie on no labelled net, so they belong to no branch")
            continue
        drawn.setdefault(names, []).extend(members)

    by_nets = {frozenset(b["nets"]): b for b in wanted}
    for names, members in sorted(drawn.items(), key=lambda item: sorted(item[0])):
        if names not in by_nets:
            faults.append(f"{len(members)} devices on nets {', '.join(sorted(names))} are no branch of the pin list")
    centres = {}
    for branch in wanted:
        members = drawn.get(frozenset(branch["nets"]), [])
        if not members:
            faults.append(f"branch {branch['name']} (nets {', '.join(sorted(branch['nets']))}) has no drawn device")
            continue
        if len(members) != branch["devices"]:
            faults.append(f"branch {branch['name']} has {len(members)} drawn devices, the pin list gives "
                          f"{branch['devices']}")
        centres[branch["name"]] = (sum(d.x for d in members) / len(members), sum(d.y for d in members) / len(members))
    if len(wanted) > 1 and not (pitch[0] and pitch[1]):
        return faults + ["no unit pitch: the cell has too few units in a row"]

    reference = wanted[0]
    if reference["name"] not in centres:
        return faults
    ref_x, ref_y = centres[reference["name"]]
    for branch in wanted[1:]:
        if branch["name"] not in centres:
            continue
        x, y = centres[branch["name"]]
        drawn_offset = ((x - ref_x) / pitch[0], (y - ref_y) / pitch[1])
        for axis, measured, intended in zip("xy", drawn_offset, branch["offset"]):
            if manifest["primitive"] in COMMON_CENTROID and intended != 0:
                faults.append(f"the pin list moves branch {branch['name']} {intended:+.3f} {unit} in {axis} from "
                              f"branch {reference['name']}, but a {manifest['primitive']} shares one centroid")
            elif abs(measured - intended) > CENTROID_BOUND:
                faults.append(f"branch {branch['name']} centroid is {measured:+.3f} {unit} in {axis} from branch "
                              f"{reference['name']}, the pin list intends {intended:+.3f} (bound {CENTROID_BOUND})")
    return faults


def off_grid(delta: float, dbu: float) -> bool:
    return abs(delta) >= GRID_NM * 1e-3 / dbu


def is_tied(device: Device, ring_net: int | None) -> bool:
    return ring_net is not None and bool(device.nets) and all(n == ring_net for n in device.nets)


def body_cover_faults(conn: Connectivity, resistors: list[Device], dbu: float) -> list[str]:
    """No metal of a net other than the unit's own over a resistor body."""
    faults = []
    for unit in resistors:
        body = db.Region(unit.body)
        for metal in METALS:
            for piece in (conn.flat(metal) & body).merged().each():
                net = conn.net(conn.regions[metal], piece.bbox().center())
                if net is None or net not in unit.nets:
                    name = conn.name(net) or "unlabelled"
                    faults.append(f"{metal} of net {name} lies over the resistor body at "
                                  f"({um(unit.x, dbu)}, {um(unit.y, dbu)}) um")
    return faults


def row_faults(conn: Connectivity, dbu: float, manifest: dict, path: Path) -> list[str]:
    gates = conn.gate.merged()
    resistors = conn.resistor.merged()
    bodies = gates + resistors
    if bodies.is_empty():
        return ["no device in the cell"]
    pdevices = not (gates & conn.flat("psdm")).is_empty() or not (conn.sd & conn.flat("psdm")).is_empty()
    faults, ring_net = ring_faults(conn, bodies, pdevices, dbu)
    faults += conn.label_faults

    devices = []
    for gate in gates.each():
        box = gate.bbox()
        sd = terminals(conn, conn.sd, box)
        nets = [conn.net(conn.regions["poly"], box.center()), *sd] if len(sd) == 2 else []
        devices.append(Device(box, nets, gate.area()))
    resistor_units = []
    for body in resistors.each():
        box = body.bbox()
        ends = terminals(conn, conn.regions["poly"], box)
        resistor_units.append(Device(box, ends if len(ends) == 2 else [], body.area()))
    devices += resistor_units

    rows = []
    for device in sorted(devices, key=lambda d: d.y):
        if rows and abs(device.y - rows[-1][0].y) * dbu <= ROW_TOLERANCE:
            rows[-1].append(device)
        else:
            rows.append([device])
    steps = []
    for row in rows:
        row.sort(key=lambda d: d.x)
        active = [d.x for d in row if not is_tied(d, ring_net)]
        steps += [b - a for a, b in zip(active, active[1:])]
    pitch_x = statistics.median(steps) if steps else median_step([d.x for row in rows for d in row])

    manifest_kind = manifest["primitive"]
    mixed = manifest_kind in MIXED_ROWS
    for row in rows:
        if all(is_tied(d, ring_net) for d in row):
            continue
        y = round(row[0].y * dbu, 3)
        for side, device in (("left", row[0]), ("right", row[-1])):
            if not is_tied(device, ring_net):
                faults.append(f"row at y = {y} um has no tied dummy at its {side} end")
        if mixed:
            faults += copied_dummy_faults(row, ring_net, dbu)
        else:
            faults += dummy_place_faults(row, ring_net, pitch_x, dbu)

    if mixed:
        return faults + branch_faults(conn, devices, ring_net, manifest, path, (1 / dbu, 1 / dbu), "um")
    sets = rows if manifest_kind in MATCHED_BY_ROW else [devices]
    faults += size_faults(sets, dbu)

    # rows of one unit size stacked in y give the y pitch, as in a pair of two ABBA rows
    level = {}
    for row in rows:
        level.setdefault(statistics.mode(d.size for d in row), []).append(statistics.median(d.y for d in row))
    pitch_y = next((median_step(sorted(ys)) for ys in level.values() if len(ys) > 1), None) or pitch_x
    faults += branch_faults(conn, devices, ring_net, manifest, path, (pitch_x, pitch_y))
    faults += body_cover_faults(conn, resistor_units, dbu)
    return faults


def dummy_place_faults(row: list[Device], ring_net: int | None, pitch_x: float | None, dbu: float) -> list[str]:
    """Each end dummy one row pitch from its neighbour and on the row's own line."""
    active, ends = end_dummies(row, ring_net)
    if not active:
        return []
    xs = [row[i].x for i in active]
    pitch = median_step(xs) or pitch_x
    line = statistics.median(row[i].y for i in active)
    faults = []
    for index, neighbour in ends:
        dummy = row[index]
        where = f"end dummy at ({um(dummy.x, dbu)}, {um(dummy.y, dbu)}) um"
        if pitch is None:
            faults.append(f"{where}: the row has no pitch to hold it against")
            continue
        step = abs(dummy.x - row[neighbour].x)
        if off_grid(step - pitch, dbu):
            faults.append(f"{where} is {um(step, dbu)} um from its neighbour, the row pitch is {um(pitch, dbu)} um")
        if off_grid(dummy.y - line, dbu):
            faults.append(f"{where} is {um(dummy.y - line, dbu)} um off its row's line")
    return faults


def end_dummies(row: list[Device], ring_net: int | None) -> tuple[list[int], list[tuple[int, int]]]:
    """Places of the active devices, and each tied device outside them with the neighbour towards the row."""
    active = [i for i, d in enumerate(row) if not is_tied(d, ring_net)]
    if not active:
        return [], []
    ends = [(i, i + 1) for i in range(active[0])] + [(i, i - 1) for i in range(active[-1] + 1, len(row))]
    return active, ends


def copied_dummy_faults(row: list[Device], ring_net: int | None, dbu: float) -> list[str]:
    """End dummies of a row of mixed devices, each the size of its neighbour, one gate gap from it and on the line.

    The gate gap is the median gap between the active gates. A row of one active device has none, so there
    the dummies at its two ends must stand at equal gaps.
    """
    active, ends = end_dummies(row, ring_net)
    if not active:
        return []
    gaps = [b.body.left - a.body.right for a, b in zip(row, row[1:])]
    inner = gaps[active[0]:active[-1]]
    reference = statistics.median(inner) if inner else None
    line = statistics.median(row[i].y for i in active)
    faults = []
    for index, neighbour in ends:
        dummy = row[index]
        where = f"end dummy at ({um(dummy.x, dbu)}, {um(dummy.y, dbu)}) um"
        if dummy.size != row[neighbour].size:
            faults.append(f"{where} is {shape(dummy.size, dbu)}, the device next to it "
                          f"{shape(row[neighbour].size, dbu)}")
        gap = gaps[min(index, neighbour)]
        if reference is not None and off_grid(gap - reference, dbu):
            faults.append(f"{where} is {um(gap, dbu)} um from its neighbour's gate, the row's gate gap is "
                          f"{um(reference, dbu)} um")
        if off_grid(dummy.y - line, dbu):
            faults.append(f"{where} is {um(dummy.y - line, dbu)} um off its row's line")
    if reference is None:
        for step in range(1, min(active[0], len(row) - 1 - active[-1]) + 1):
            left, right = row[active[0] - step], row[active[-1] + step]
            a, b = gaps[active[0] - step], gaps[active[-1] + step - 1]
            if off_grid(a - b, dbu):
                faults.append(f"end dummies at ({um(left.x, dbu)}, {um(left.y, dbu)}) and ({um(right.x, dbu)}, "
                              f"{um(right.y, dbu)}) um are {um(a, dbu)} and {um(b, dbu)} um from their neighbours' "
                              f"gates, not equal")
    return faults


def cluster(values: list[float], tolerance: float) -> list[list[float]]:
    groups = []
    for value in sorted(values):
        if not groups or value - groups[-1][-1] > tolerance:
            groups.append([value])
        else:
            groups[-1].append(value)
    return groups


def grid_faults(units: list[Device], dbu: float) -> tuple[list[str], list[float], list[float]]:
    """Place every unit on an evenly spaced grid; returns the faults and the column and row lines."""
    faults = []
    lines = []
    for axis, position in (("column", lambda u: u.x), ("row", lambda u: u.y)):
        groups = cluster([position(u) for u in units], GRID_TOLERANCE / dbu)
        centres = [statistics.median(group) for group in groups]
        lines.append(centres)
        for index, (group, centre) in enumerate(zip(groups, centres)):
            worst = max(group, key=lambda value: abs(value - centre))
            if off_grid(worst - centre, dbu):
                faults.append(f"a unit of {axis} {index} is {um(worst - centre, dbu)} um off its {axis} line")
        steps = [b - a for a, b in zip(centres, centres[1:])]
        if steps and off_grid(max(steps) - min(steps), dbu):
            faults.append(f"{axis} lines are {um(min(steps), dbu)} to {um(max(steps), dbu)} um apart, not evenly")
    return faults, lines[0], lines[1]


def array_faults(conn: Connectivity, dbu: float, manifest: dict, path: Path) -> list[str]:
    capm = conn.flat("capm").merged()
    emitters = conn.emitter.merged()
    units = []
    for plate in capm.each():
        box = plate.bbox()
        units.append(Device(box, [conn.net(conn.regions["capm"], box.center()),
                                  conn.net(conn.regions["met3"], box.center())], plate.area()))
    for emitter in emitters.each():
        box = emitter.bbox()
        units.append(Device(box, [conn.net(conn.sd, box.center()),
                                  conn.net(conn.regions["nwell"], box.center())], emitter.area()))
    if not units:
        return ["no array unit (MiM plate or pnp emitter) in the cell"]
    faults, ring_net = ring_faults(conn, capm + emitters, False, dbu)
    faults += conn.label_faults

    placed, xs, ys = grid_faults(units, dbu)
    faults += placed
    if len(units) != len(xs) * len(ys):
        faults.append(f"{len(units)} units do not fill a grid of {len(ys)} rows and {len(xs)} columns")
    if len(xs) < 3 or len(ys) < 3:
        faults.append(f"a grid of {len(ys)} rows and {len(xs)} columns has no room inside a ring of dummies")
    for unit in units:
        column = min(range(len(xs)), key=lambda i: abs(xs[i] - unit.x))
        row = min(range(len(ys)), key=lambda i: abs(ys[i] - unit.y))
        outer = column in (0, len(xs) - 1) or row in (0, len(ys) - 1)
        if outer and not is_tied(unit, ring_net):
            faults.append(f"unit at row {row}, column {column} of the outer ring is not a tied dummy")
    if all(is_tied(u, ring_net) for u in units):
        faults.append("every unit is a dummy")
    faults += size_faults([units], dbu)
    faults += branch_faults(conn, units, ring_net, manifest, path, (median_step(xs), median_step(ys)))
    return faults


def check(manifest_path: Path, gds_dir: Path | None = None) -> list[str]:
    manifest = load_manifest(manifest_path)
    name = manifest["cell"]
    gds_dir = Path(gds_dir) if gds_dir else Path(manifest_path).parent.parent / "gds"
    gds = gds_dir / f"{name}.gds"
    kind = manifest["primitive"]
    if kind == BLOCK:
        return block_faults(gds, manifest, Path(manifest_path))
    if kind in LONE_RING:
        return lone_ring_faults(gds)
    if kind not in ROWS + ARRAYS:
        raise CheckError(f"{manifest_path}: unknown primitive '{kind}'")
    layout, cell, labels = flat_copy(gds, name)
    conn = Connectivity(layout, cell, labels)
    judge = row_faults if kind in ROWS else array_faults
    return judge(conn, layout.dbu, manifest, Path(manifest_path))


def block_faults(gds: Path, manifest: dict, path: Path) -> list[str]:
    """Each primitive instance of a block judged as the lone cell is, from the block's own layout, and no
    device anywhere in the block's hierarchy outside them; an instance that is a block is judged the same
    way, inside it."""
    placed = manifest.get("instances")
    if not isinstance(placed, list) or not placed or not all(
            isinstance(item, dict) and isinstance(item.get("cell"), str) and isinstance(item.get("name"), str)
            and all(isinstance(item.get(axis), (int, float)) and not isinstance(item.get(axis), bool)
                    for axis in "xy")
            and isinstance(item.get("mirror"), bool)
            for item in placed):
        raise CheckError(f"{path}: manifest has no readable instances")
    faults = []
    for cell in sorted({item["cell"] for item in placed}):
        own = load_manifest(path.parent / f"{cell}.json")
        kind = own["primitive"]
        names = ", ".join(item["name"] for item in placed if item["cell"] == cell)
        if kind == BLOCK:
            faults += [f"{names} ({cell}): {fault}" for fault in block_faults(gds, own, path.parent / f"{cell}.json")]
            continue
        if kind not in ROWS + ARRAYS:
            raise CheckError(f"{path}: instance cell {cell} is a {kind}, which the check cannot judge")
        layout, flat, labels = flat_copy(gds, cell)
        judge = row_faults if kind in ROWS else array_faults
        faults += [f"{names} ({cell}): {fault}" for fault in judge(Connectivity(layout, flat, labels), layout.dbu,
                                                                    own, path)]

    layout = read_gds(gds)
    top = layout.cell(manifest["cell"])
    if top is None:
        raise CheckError(f"{gds}: no cell named {manifest['cell']}")
    return faults + hierarchy_faults(layout, top, placed)


def hierarchy_faults(layout: db.Layout, top: db.Cell, placed: list[dict]) -> list[str]:
    """Device shapes in the block's own cell and in every subcell placement that the pin list does not name."""
    dbu = layout.dbu
    listed = {}
    for item in placed:
        key = (item["cell"], round(item["x"], 3), round(item["y"], 3), item["mirror"])
        listed.setdefault(key, []).append(item["name"])

    # placements are matched to the pin list by cell, origin and mirroring, one array element at a time
    others = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        for trans in instance.cell_inst.each_cplx_trans():
            key = (child.name, round(trans.disp.x * dbu, 3), round(trans.disp.y * dbu, 3), trans.is_mirror())
            if listed.get(key):
                listed[key].pop()
            else:
                others.append((child, trans))
    faults = [f"{name} ({key[0]}) is not placed at ({key[1]:.3f}, {key[2]:.3f}) um as the pin list gives"
              for key, names in sorted(listed.items()) for name in sorted(names)]

    def own(name: str) -> db.Region:
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.shapes(index))

    def below(child: db.Cell, trans: db.ICplxTrans, name: str) -> db.Region:
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(child.begin_shapes_rec(index)).transformed(trans)

    # an n-tap in an n-well that the block draws ties that well, and is no device
    wells, implants = own("nwell"), own("nsdm")
    for child, trans in others:
        wells += below(child, trans, "nwell")
        implants += below(child, trans, "nsdm")
    ties = wells & implants

    for name in DEVICE_LAYERS:
        drawn = own(name)
        if name == "tap":
            drawn -= ties
        if not drawn.is_empty():
            faults.append(f"{name} drawn in the block itself, outside every primitive")

    for child, trans in others:
        found = []
        for name in DEVICE_LAYERS:
            drawn = below(child, trans, name)
            if name == "tap":
                drawn -= ties
            if not drawn.is_empty():
                found.append(name)
        if not found:
            continue
        holders = sorted(layout.cell(index).name for index in [child.cell_index(), *child.called_cells()]
                         if any(not layout.cell(index).shapes(layout.find_layer(*LAYERS[name])).is_empty()
                                for name in found))
        where = f"subcell {child.name} at ({trans.disp.x * dbu:.3f}, {trans.disp.y * dbu:.3f}) um"
        if holders != [child.name]:
            where += f", drawn in {', '.join(holders)}"
        faults.append(f"{', '.join(found)} in {where}, outside every primitive")
    return faults


def unlisted(folder: Path, gds_dir: Path | None) -> list[Path]:
    """Layouts in the build that have no pin list, so the check would never read them."""
    gds_dir = Path(gds_dir) if gds_dir else folder.parent / "gds"
    listed = {path.stem for path in folder.glob("*.json")}
    return sorted(path for path in gds_dir.glob("*.gds") if path.stem not in listed)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m guidra.checks.layout")
    parser.add_argument("manifests", nargs="+", type=Path, help="pin-list files, or folders of them")
    parser.add_argument("--gds", type=Path, help="folder of the layouts (default: ../gds beside the manifests)")
    args = parser.parse_args(argv)
    paths = []
    status = 0
    for path in args.manifests:
        if path.is_dir():
            found = sorted(path.glob("*.json"))
            if not found:
                print(f"ERROR {path}: no manifest in the folder")
                return 1
            paths += found
            for gds in unlisted(path, args.gds):
                print(f"ERROR {gds}: no pin list, so {gds.stem} is not checked")
                status = 1
        else:
            paths.append(path)
    for path in paths:
        try:
            faults = check(path, args.gds)
        except CheckError as error:
            print(f"ERROR {error}")
            status = 1
            continue
        status |= report(path.stem, faults)
    return status


if __name__ == "__main__":
    sys.exit(main())
