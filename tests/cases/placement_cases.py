import contextlib
import json
import shutil
from pathlib import Path
from unittest import mock

import klayout.db as db

from guidra import draw
from guidra.instances import by_name
from guidra.primitives import cap_array, cascode_mirror, diff_pair, pnp_array, res_ratio_array
from tests.cases.layout_cases import gds_of, generate

# layers that travel with a device when it is moved; buses, implants and wells stay
DEVICE_LAYERS = ("diff", "poly", "npc", "licon", "li", "mcon", "met1", "via1")


def built(name: str, folder: Path, devices: Path) -> Path:
    """One of the library's own instances, built into a case folder."""
    return generate(by_name(name), folder, devices)


def relaid(manifest: Path, params, devices: Path, context) -> Path:
    """Redraw the cell's layout under a patch and keep the pin list the clean generator wrote."""
    scratch = manifest.parent.parent / "relaid"
    with context:
        redrawn = generate(params, scratch, devices)
    shutil.copyfile(gds_of(redrawn), gds_of(manifest))
    return manifest


@contextlib.contextmanager
def pair_rows(patterns: list[str]):
    with mock.patch.object(diff_pair.DiffPair, "row_patterns", lambda self: list(patterns)):
        yield


@contextlib.contextmanager
def mirror_sequence(sequence: list[str]):
    with mock.patch.object(cascode_mirror.CascodeMirror, "sequence", lambda self: list(sequence)):
        yield


@contextlib.contextmanager
def resistor_sequence(sequence: list[str]):
    with mock.patch.object(res_ratio_array.ResRatioArray, "sequence", lambda self: list(sequence)):
        yield


@contextlib.contextmanager
def pnp_one_at_corner():
    """The single unit moved to the lower left corner of the centre block."""
    original = pnp_array.PnpArray.grid

    def grid(self):
        found = original(self)
        middle = self.rows // 2
        corner = (self.first_row, self.first_column)
        found[middle][self.columns // 2] = pnp_array.EIGHT
        found[corner[0]][corner[1]] = pnp_array.ONE
        return found

    with mock.patch.object(pnp_array.PnpArray, "grid", grid):
        yield


@contextlib.contextmanager
def unchecked_caps():
    with mock.patch.object(cap_array.CapArray, "__post_init__", lambda self: None):
        yield


def one_sided_caps(params: cap_array.CapArray) -> cap_array.CapArray:
    """The same array with every A unit in the left half of the core."""
    with unchecked_caps():
        width = len(params.core[0])
        core = tuple("A" * (width // 2) + "B" * (width // 2) for _ in params.core)
        return cap_array.CapArray(params.name, params.w, params.l, core, params.body, params.ring_width, params.kit)


def edit_flat(manifest: Path, change) -> Path:
    path = gds_of(manifest)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(manifest.stem)
    cell.flatten(True)
    change(layout, cell)
    draw.write_gds(layout, path)
    return manifest


def flat_region(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.shapes(draw.layer(cell.layout(), name))).merged()


def ring_boxes(cell: db.Cell) -> tuple[db.Box, db.Box, db.Polygon]:
    """Outer and inner box of the cell's guard ring, the tap loop with the largest hole."""
    loops = [p for p in flat_region(cell, "tap").each() if p.holes() == 1]
    band = max(loops, key=lambda p: db.Polygon(list(p.each_point_hole(0))).bbox().area())
    return band.bbox(), db.Polygon(list(band.each_point_hole(0))).bbox(), band


def device_rows(cell: db.Cell) -> list[list[db.Box]]:
    """Gate boxes, bottom row first, left to right."""
    gates = (flat_region(cell, "diff") & flat_region(cell, "poly")).merged()
    rows = []
    for box in sorted((p.bbox() for p in gates.each()), key=lambda b: b.center().y):
        if rows and abs(box.center().y - rows[-1][0].center().y) < 50:
            rows[-1].append(box)
        else:
            rows.append([box])
    return [sorted(row, key=lambda b: b.center().x) for row in rows]


def unit_pitch(cell: db.Cell) -> float:
    row = device_rows(cell)[0]
    return (row[1].center().x - row[0].center().x) * cell.layout().dbu


def move_shapes(cell: db.Cell, window: db.Box, dx: float, dy: float, layers=DEVICE_LAYERS) -> None:
    """Move what lies inside the window on the given layers; pieces that cross its edge are cut there."""
    layout = cell.layout()
    step_x, step_y = round(dx / layout.dbu), round(dy / layout.dbu)
    shift = db.Trans(step_x, step_y)

    # metal cut at the edge the window leaves keeps a bridge there, so wires stay joined
    bridge = db.Region()
    if step_x:
        edge = window.right if step_x < 0 else window.left
        bridge.insert(db.Box(min(edge, edge + step_x), window.bottom, max(edge, edge + step_x), window.top))
    if step_y:
        edge = window.top if step_y < 0 else window.bottom
        bridge.insert(db.Box(window.left, min(edge, edge + step_y), window.right, max(edge, edge + step_y)))
    for name in layers:
        shapes = cell.shapes(draw.layer(layout, name))
        drawn = db.Region(shapes)
        inside = drawn & db.Region(window)
        shapes.clear()
        shapes.insert(drawn - db.Region(window))
        shapes.insert(inside.transformed(shift))
        if name in ("li", "met1"):
            shapes.insert(inside & bridge)


def device_window(cell: db.Cell, gate: db.Box) -> db.Box:
    """One device with its contact heads; straps to the buses are cut at the window's edge."""
    diff = next(p.bbox() for p in flat_region(cell, "diff").each() if p.bbox().contains(gate.center()))
    poly = next(p.bbox() for p in flat_region(cell, "poly").each() if p.bbox().contains(gate.center()))
    margin = round(0.2 / cell.layout().dbu)
    return (diff + poly).enlarged(margin, margin)


def move_device(manifest: Path, row: int, column: int, dx: float = 0.0, dy: float = 0.0,
                share: float | None = None) -> Path:
    """Move one device by um, or in x by a share of the unit pitch."""
    def change(layout, cell):
        gate = device_rows(cell)[row][column]
        step = dx if share is None else draw.snap(share * unit_pitch(cell))
        move_shapes(cell, device_window(cell, gate), step, dy)
    return edit_flat(manifest, change)


def resize_diff(manifest: Path, places: list[tuple[int, int]], grow: float | None = None,
                share: float | None = None) -> Path:
    """Grow or shrink the diffusion of some devices in W about its centre, by um or by a share of W."""
    def change(layout, cell):
        rows = device_rows(cell)
        gates = [rows[r][c] for r, c in places]
        shapes = cell.shapes(draw.layer(layout, "diff"))
        drawn = list(flat_region(cell, "diff").each())
        shapes.clear()
        for polygon in drawn:
            box = polygon.bbox()
            if any(box.contains(g.center()) for g in gates):
                step = grow if grow is not None else share * box.height() * layout.dbu
                half = round(step / 2 / layout.dbu)
                polygon = db.Polygon(box.enlarged(0, half))
            shapes.insert(polygon)
    return edit_flat(manifest, change)


def notch_gate(manifest: Path, row: int, column: int, size: float) -> Path:
    """Cut a square notch into the middle of one gate's upper edge, which leaves its bounding box alone."""
    def change(layout, cell):
        gate = device_rows(cell)[row][column]
        half = round(size / 2 / layout.dbu)
        x = gate.center().x
        notch = db.Region(db.Box(x - half, gate.top - 2 * half, x + half, gate.top))
        shapes = cell.shapes(draw.layer(layout, "diff"))
        drawn = db.Region(shapes)
        shapes.clear()
        shapes.insert(drawn - notch)
    return edit_flat(manifest, change)


def single_ring_contacts(manifest: Path) -> Path:
    """Keep one licon and one mcon on the guard ring; tap, li and met1 stay closed."""
    def change(layout, cell):
        _, _, band = ring_boxes(cell)
        ring = db.Region(band)
        for name in ("licon", "mcon"):
            shapes = cell.shapes(draw.layer(layout, name))
            drawn = db.Region(shapes)
            on_ring = list((drawn & ring).each())
            shapes.clear()
            shapes.insert(drawn - ring)
            shapes.insert(on_ring[0])
    return edit_flat(manifest, change)


def contact_gap(layout: db.Layout, cell: db.Cell, name: str, gap: float, side: str = "bottom") -> None:
    """Redraw the contacts of one layer along one side of the ring with one free stretch of the given length."""
    outer, inner, _ = ring_boxes(cell)
    dbu = layout.dbu
    if side == "bottom":
        strip = db.Box(outer.left, outer.bottom, outer.right, inner.bottom)
        start, stop, across = outer.left, outer.right, strip.center().y
    else:
        strip = db.Box(outer.left, outer.bottom, inner.left, outer.top)
        start, stop, across = outer.bottom, outer.top, strip.center().x
    shapes = cell.shapes(draw.layer(layout, name))
    drawn = db.Region(shapes)
    shapes.clear()
    shapes.insert(drawn - db.Region(strip))
    size = draw.LICON if name == "licon" else draw.MCON
    space = draw.LICON_SPACE if name == "licon" else draw.MCON_SPACE
    low, high = start * dbu + 0.2, stop * dbu - 0.2
    along = low + size / 2
    skipped = False
    while along + size / 2 <= high:
        x, y = (along, across * dbu) if side == "bottom" else (across * dbu, along)
        draw.square(cell, name, x, y, size)
        if not skipped and along > (low + high) / 2 - gap / 2:
            along += size + gap
            skipped = True
        else:
            along += size + space


def ring_contact_gap(manifest: Path, name: str, gap: float, side: str = "bottom") -> Path:
    return edit_flat(manifest, lambda layout, cell: contact_gap(layout, cell, name, gap, side))


def resistor_bodies(cell: db.Cell) -> list[db.Box]:
    bodies = flat_region(cell, "poly") & flat_region(cell, "polyres")
    return sorted((p.bbox() for p in bodies.each()), key=lambda b: b.center().x)


def strip_over_body(manifest: Path, metal: str, unit: int) -> Path:
    """A strip of metal on no net of the unit, drawn across the middle of one resistor body."""
    def change(layout, cell):
        body = resistor_bodies(cell)[unit]
        half = round(0.2 / layout.dbu)
        y = body.center().y
        cell.shapes(draw.layer(layout, metal)).insert(db.Box(body.left - half, y - half, body.right + half, y + half))
    return edit_flat(manifest, change)


def own_pad_over_body(manifest: Path, unit: int, length: float) -> Path:
    """The unit's own upper met1 pad drawn on down over its body."""
    def change(layout, cell):
        body = resistor_bodies(cell)[unit]
        half = round(0.1 / layout.dbu)
        x = body.center().x
        reach = round(length / layout.dbu)
        cell.shapes(draw.layer(layout, "met1")).insert(db.Box(x - half, body.top - reach, x + half, body.top + half))
    return edit_flat(manifest, change)


def edit_pins(manifest: Path, change) -> Path:
    pins = json.loads(manifest.read_text())
    change(pins)
    manifest.write_text(json.dumps(pins))
    return manifest


def drop_pin_list(manifest: Path) -> Path:
    manifest.unlink()
    return gds_of(manifest)


def truncate(path: Path) -> Path:
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
