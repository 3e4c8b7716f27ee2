import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..pdk import LAYERS
from . import report
from .rings import CheckError, lone_ring_faults, read_gds

ROWS = ("diff_pair", "cascode_mirror", "res_ratio_array")
ARRAYS = ("cap_array", "pnp_array")
LONE_RING = ("guard_ring",)
ROW_TOLERANCE = 0.05
GRID_TOLERANCE = 0.5
CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm")


@dataclass
class Device:
    body: db.Box
    nets: list = field(default_factory=list)

    @property
    def x(self) -> float:
        return self.body.center().x

    @property
    def y(self) -> float:
        return self.body.center().y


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
    return manifest


def flat_copy(gds: Path, name: str) -> tuple[db.Layout, db.Cell]:
    layout = read_gds(gds)
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{gds}: no cell named {name}")
    cell.flatten(True)
    return layout, cell


class Connectivity:
    """Nets of one flat cell, from the kit's conductors and contacts."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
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
                     "met4", "capm"):
            self.l2n.connect(r[name])
        self.l2n.connect(self.sd)
        for a, b in (("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                     ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3")):
            self.l2n.connect(r[a], r[b])
        self.l2n.connect(self.sd, r["licon"])
        self.l2n.connect(self.via3_wire, r["met3"])
        self.l2n.connect(self.via3_wire, r["met4"])
        self.l2n.connect(self.via3_top, r["capm"])
        self.l2n.connect(self.via3_top, r["met4"])
        self.l2n.connect(self.ntap, r["nwell"])
        self.l2n.connect(self.ntap, r["tap"])
        self.l2n.extract_netlist()

    def net(self, region: db.Region, point: db.Point) -> int | None:
        net = self.l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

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


def ring_faults(conn: Connectivity, bodies: db.Region, pdevices: bool) -> tuple[list[str], int | None]:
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


def row_faults(conn: Connectivity, dbu: float) -> list[str]:
    gates = conn.gate.merged()
    resistors = conn.resistor.merged()
    bodies = gates + resistors
    if bodies.is_empty():
        return ["no device in the cell"]
    pdevices = not (gates & conn.flat("psdm")).is_empty() or not (conn.sd & conn.flat("psdm")).is_empty()
    faults, ring_net = ring_faults(conn, bodies, pdevices)

    devices = []
    for gate in gates.each():
        box = gate.bbox()
        sd = terminals(conn, conn.sd, box)
        devices.append(Device(box, [conn.net(conn.regions["poly"], box.center()), *sd] if len(sd) == 2 else []))
    for body in resistors.each():
        box = body.bbox()
        ends = terminals(conn, conn.regions["poly"], box)
        devices.append(Device(box, ends if len(ends) == 2 else []))

    def tied(device: Device) -> bool:
        return ring_net is not None and bool(device.nets) and all(n == ring_net for n in device.nets)

    rows = []
    for device in sorted(devices, key=lambda d: d.y):
        if rows and abs(device.y - rows[-1][0].y) * dbu <= ROW_TOLERANCE:
            rows[-1].append(device)
        else:
            rows.append([device])
    for row in rows:
        row.sort(key=lambda d: d.x)
        if all(tied(d) for d in row):
            continue
        y = round(row[0].y * dbu, 3)
        for side, device in (("left", row[0]), ("right", row[-1])):
            if not tied(device):
                faults.append(f"row at y = {y} um has no tied dummy at its {side} end")
    return faults


def cluster(values: list[float], tolerance: float) -> list[float]:
    centres = []
    for value in sorted(values):
        if not centres or value - centres[-1] > tolerance:
            centres.append(value)
    return centres


def array_faults(conn: Connectivity, dbu: float) -> list[str]:
    capm = conn.flat("capm").merged()
    emitters = conn.emitter.merged()
    units = []
    for plate in capm.each():
        box = plate.bbox()
        units.append(Device(box, [conn.net(conn.regions["capm"], box.center()),
                                  conn.net(conn.regions["met3"], box.center())]))
    for emitter in emitters.each():
        box = emitter.bbox()
        units.append(Device(box, [conn.net(conn.sd, box.center()),
                                  conn.net(conn.regions["nwell"], box.center())]))
    if not units:
        return ["no array unit (MiM plate or pnp emitter) in the cell"]
    faults, ring_net = ring_faults(conn, capm + emitters, pdevices=False)

    xs = cluster([u.x * dbu for u in units], GRID_TOLERANCE)
    ys = cluster([u.y * dbu for u in units], GRID_TOLERANCE)
    if len(units) != len(xs) * len(ys):
        faults.append(f"{len(units)} units do not fill a grid of {len(ys)} rows and {len(xs)} columns")
    if len(xs) < 3 or len(ys) < 3:
        faults.append(f"a grid of {len(ys)} rows and {len(xs)} columns has no room inside a ring of dummies")
    for unit in units:
        column = min(range(len(xs)), key=lambda i: abs(xs[i] - unit.x * dbu))
        row = min(range(len(ys)), key=lambda i: abs(ys[i] - unit.y * dbu))
        outer = column in (0, len(xs) - 1) or row in (0, len(ys) - 1)
        tied = ring_net is not None and all(n == ring_net for n in unit.nets)
        if outer and not tied:
            faults.append(f"unit at row {row}, column {column} of the outer ring is not a tied dummy")
    if all(ring_net is not None and all(n == ring_net for n in u.nets) for u in units):
        faults.append("every unit is a dummy")
    return faults


def check(manifest_path: Path, gds_dir: Path | None = None) -> list[str]:
    manifest = load_manifest(manifest_path)
    name = manifest["cell"]
    gds_dir = Path(gds_dir) if gds_dir else Path(manifest_path).parent.parent / "gds"
    gds = gds_dir / f"{name}.gds"
    kind = manifest["primitive"]
    if kind in LONE_RING:
        return lone_ring_faults(gds)
    if kind not in ROWS + ARRAYS:
        raise CheckError(f"{manifest_path}: unknown primitive '{kind}'")
    layout, cell = flat_copy(gds, name)
    conn = Connectivity(layout, cell)
    return row_faults(conn, layout.dbu) if kind in ROWS else array_faults(conn, layout.dbu)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m guidra.checks.layout")
    parser.add_argument("manifests", nargs="+", type=Path, help="pin-list files, or folders of them")
    parser.add_argument("--gds", type=Path, help="folder of the layouts (default: ../gds beside the manifests)")
    args = parser.parse_args(argv)
    paths = []
    for path in args.manifests:
        if path.is_dir():
            found = sorted(path.glob("*.json"))
            if not found:
                print(f"ERROR {path}: no manifest in the folder")
                return 1
            paths += found
        else:
            paths.append(path)
    status = 0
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
