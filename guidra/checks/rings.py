from pathlib import Path

import klayout.db as db

from ..pdk import LAYERS, LABEL_DATATYPE

RING_LAYERS = ("tap", "li", "met1")
CONTACT_LAYERS = ("licon", "mcon")
MIN_CONTACTS = 4
MAX_CONTACT_GAP = 2.0


class CheckError(Exception):
    """The input could not be judged."""


def read_gds(gds: Path) -> db.Layout:
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: unreadable GDS ({error})") from error
    return layout


def read_top(gds: Path) -> tuple[db.Layout, db.Cell]:
    layout = read_gds(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(cell: db.Cell, name: str, datatype: int | None = None) -> db.Region:
    number, default = LAYERS[name]
    index = cell.layout().find_layer(number, default if datatype is None else datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def contact_gap_faults(band: db.Polygon, contacts: dict, dbu: float) -> list[str]:
    """Along every side of a rectangular ring, no stretch longer than MAX_CONTACT_GAP without each contact."""
    if band.holes() != 1 or band.num_points_hull() != 4 or band.num_points_hole(0) != 4:
        return ["guard ring is not a rectangular band, so its contacts can't be judged"]
    outer = band.bbox()
    inner = db.Polygon(list(band.each_point_hole(0))).bbox()
    sides = {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), 0),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), 0),
        "left": (db.Box(outer.left, outer.bottom, inner.left, outer.top), 1),
        "right": (db.Box(inner.right, outer.bottom, outer.right, outer.top), 1),
    }
    bound = round(MAX_CONTACT_GAP / dbu)
    faults = []
    for name, region in contacts.items():
        for side, (box, axis) in sides.items():
            spans = sorted((p.bbox().left, p.bbox().right) if axis == 0 else (p.bbox().bottom, p.bbox().top)
                           for p in (region & db.Region(box)).each())
            start, stop = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
            longest, reach = 0, start
            for low, high in spans:
                longest = max(longest, low - reach)
                reach = max(reach, high)
            longest = max(longest, stop - reach)
            if longest > bound:
                faults.append(f"guard ring {side} side has {longest * dbu:.3f} um without {name} "
                              f"(bound {MAX_CONTACT_GAP} um)")
    return faults


def lone_ring_faults(gds: Path, port: str = "b") -> list[str]:
    """Faults of a cell that holds one guard ring and nothing else."""
    layout, top = read_top(gds)
    faults = []
    for name in RING_LAYERS:
        shapes = region(top, name)
        polygons = list(shapes.each())
        if len(polygons) != 1:
            faults.append(f"{name}: {len(polygons)} pieces, expected one closed ring")
        elif polygons[0].holes() != 1:
            faults.append(f"{name}: {polygons[0].holes()} holes, expected one (the ring is open)")
    for name in CONTACT_LAYERS:
        count = region(top, name).count()
        if count < MIN_CONTACTS:
            faults.append(f"{name}: {count} contacts, expected at least {MIN_CONTACTS}")
        elif not region(top, name).not_inside(region(top, "li")).is_empty():
            faults.append(f"{name}: contacts outside the ring's li")
    tap = list(region(top, "tap").each())
    if len(tap) == 1 and tap[0].holes() == 1:
        contacts = {
            "licon": region(top, "licon") & region(top, "tap") & region(top, "li"),
            "mcon": region(top, "mcon") & region(top, "li") & region(top, "met1"),
        }
        faults += contact_gap_faults(tap[0], contacts, layout.dbu)
    metal = region(top, "met1")
    number, _ = LAYERS["met1"]
    index = layout.find_layer(number, LABEL_DATATYPE)
    texts = []
    if index is not None:
        texts = [shape.text for shape in top.shapes(index).each() if shape.is_text()]
    found = [t for t in texts if t.string == port and metal.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).count()]
    if not found:
        faults.append(f"port {port}: no label on the ring's met1")
    return faults

