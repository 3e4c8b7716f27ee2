import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..pdk import LAYERS
from .rings import CheckError, lone_ring_faults, read_gds

MATCHED = ("diff_pair", "cascode_mirror", "res_ratio_array")
LONE_RING = ("guard_ring",)
ROW_TOLERANCE = 0.05
CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")


@dataclass
class Device:
    gate: db.Box
    gate_net: list
    terminals: list

    @property
    def x(self) -> float:
        return self.gate.center().x

    @property
    def y(self) -> float:
        return self.gate.center().y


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
        diff, drawn_poly = self.regions["diff"], self.regions["poly"]
        # poly under the resistor marker is a device body, so it must not join its two ends
        self.resistor = drawn_poly & self.regions["polyres"]
        self.regions["poly"] = drawn_poly - self.regions["polyres"]
        self.gate = diff & drawn_poly
        self.sd = diff - drawn_poly
        self.l2n.register(self.gate, "gate")
        self.l2n.register(self.sd, "sd")
        self.l2n.register(self.resistor, "resistor")
        self.l2n.register(self.regions["poly"], "poly_wire")
        r = self.regions
        for name in ("tap", *CONDUCTORS):
            self.l2n.connect(r[name])
        self.l2n.connect(self.sd)
        for a, b in (("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                     ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3")):
            self.l2n.connect(r[a], r[b])
        self.l2n.connect(self.sd, r["licon"])
        self.l2n.extract_netlist()

    def net(self, region: db.Region, point: db.Point) -> int | None:
        net = self.l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

    def flat(self, name: str) -> db.Region:
        return self.regions[name].dup()


def ring_band(conn: Connectivity, gates: db.Region) -> tuple[db.Polygon | None, str]:
    """The tap polygon whose hole holds every gate, and what is wrong when there is none."""
    tap = conn.flat("tap").merged()
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (gates - inside).is_empty():
                return polygon, ""
    if tap.is_empty():
        return None, "no guard ring: the cell's own geometry has no tap"
    return None, "no closed guard ring around the devices in the cell's own geometry"


def matched_faults(gds: Path, name: str) -> list[str]:
    layout, cell = flat_copy(gds, name)
    conn = Connectivity(layout, cell)
    gates = conn.gate.merged()
    resistors = conn.resistor.merged()
    bodies = gates + resistors
    if bodies.is_empty():
        return ["no device in the cell"]
    faults = []

    band, why = ring_band(conn, bodies)
    if band is None:
        faults.append(why)
        ring_net = None
    else:
        band_region = db.Region(band)
        for layer_name in ("li", "met1"):
            piece = (conn.flat(layer_name) & band_region).merged()
            if not any(p.holes() >= 1 for p in piece.each()):
                faults.append(f"guard ring {layer_name} is not closed")
        for layer_name in ("licon", "mcon"):
            if (conn.flat(layer_name) & band_region).is_empty():
                faults.append(f"guard ring has no {layer_name}")
        ntap = not (band_region & conn.flat("nsdm")).is_empty()
        pdevices = not (gates & conn.flat("psdm")).is_empty() or not (conn.sd & conn.flat("psdm")).is_empty()
        if pdevices and not ntap:
            faults.append("p-channel devices in a p-tap ring")
        if not pdevices and ntap:
            faults.append("n-channel devices in an n-tap ring")
        if ntap and not (band_region - conn.flat("nwell")).is_empty():
            faults.append("n-tap ring is not inside its n-well")
        ring_net = conn.net(conn.regions["tap"], band.bbox().p1 + db.Vector(1, 1))
        if ring_net is None:
            edge = next(band.each_edge())
            ring_net = conn.net(conn.regions["tap"], edge.p1)

    devices = []
    for gate in gates.each():
        box = gate.bbox()
        touching = conn.sd.interacting(db.Region(box.enlarged(1, 1)))
        terminals = [conn.net(conn.sd, piece.bbox().center()) for piece in touching.merged().each()]
        devices.append(Device(box, [conn.net(conn.regions["poly"], box.center())], terminals))
    for body in resistors.each():
        box = body.bbox()
        touching = conn.regions["poly"].interacting(db.Region(box.enlarged(1, 1)))
        terminals = [conn.net(conn.regions["poly"], piece.bbox().center()) for piece in touching.merged().each()]
        devices.append(Device(box, [], terminals))

    def is_dummy(device: Device) -> bool:
        nets = [*device.gate_net, *device.terminals]
        return ring_net is not None and len(device.terminals) == 2 and all(n == ring_net for n in nets)

    dbu = layout.dbu
    rows = []
    for device in sorted(devices, key=lambda d: d.y):
        if rows and abs(device.y - rows[-1][0].y) * dbu <= ROW_TOLERANCE:
            rows[-1].append(device)
        else:
            rows.append([device])
    for row in rows:
        row.sort(key=lambda d: d.x)
        if all(is_dummy(d) for d in row):
            continue
        y = round(row[0].y * dbu, 3)
        for side, device in (("left", row[0]), ("right", row[-1])):
            if not is_dummy(device):
                faults.append(f"row at y = {y} um has no tied dummy at its {side} end")
    return faults


def check(manifest_path: Path, gds_dir: Path | None = None) -> list[str]:
    manifest = load_manifest(manifest_path)
    name = manifest["cell"]
    gds_dir = Path(gds_dir) if gds_dir else Path(manifest_path).parent.parent / "gds"
    gds = gds_dir / f"{name}.gds"
    kind = manifest["primitive"]
    if kind in MATCHED:
        return matched_faults(gds, name)
    if kind in LONE_RING:
        return lone_ring_faults(gds)
    raise CheckError(f"{manifest_path}: unknown primitive '{kind}'")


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
        if faults:
            status = 1
            for fault in faults:
                print(f"FAIL  {path.stem}: {fault}")
        else:
            print(f"PASS  {path.stem}")
    return status


if __name__ == "__main__":
    sys.exit(main())
