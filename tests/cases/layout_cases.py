import contextlib
import json
from pathlib import Path
from unittest import mock

import klayout.db as db

from guidra import draw, views
from guidra.primitives import cap_array, cascode_mirror, device_row, diff_pair, module_for, pnp_array, rows
from guidra.primitives.device_row import RowDevice
from guidra.primitives.guard_ring import GuardRing, draw_band

PAIR = diff_pair.DiffPair("case_pair", "nfet_01v8", w=1.0, l=0.5, fingers=2)
PPAIR = diff_pair.DiffPair("case_ppair", "pfet_01v8_lvt", w=1.0, l=0.5, fingers=2)
CAPS = cap_array.CapArray("case_caps", w=3.0, l=3.0, core=("AB", "BA"))
PNPS = pnp_array.PnpArray("case_pnps", "W0p68L0p68", rows=5, columns=5, centre=3)
MIRROR = cascode_mirror.CascodeMirror("case_mirror", "nfet_01v8", w=1.0, l=1.0, ratios=(1,),
                                      cascode_w=1.0, cascode_l=0.5, ref_units=2)
# two tiers in one n-well, with a diode branch
MIRROR_ROWS = cascode_mirror.CascodeMirror("case_mirror_rows", "pfet_01v8_lvt", w=1.0, l=1.0, ratios=(1, 1),
                                           cascode_w=1.0, cascode_l=0.5, ref_units=2, diode_units=2, rows=2)
# three sizes, two of them in series through an inner net
ROW = device_row.DeviceRow("case_row", "nfet_01v8", inner=("mid",), devices=(
    RowDevice("switch", 0.42, 0.15, d="x", g="ga", s="s"),
    RowDevice("stack", 1.0, 0.5, d="y", g="gb", s="mid"),
    RowDevice("stack", 1.0, 2.0, d="mid", g="gb", s="s"),
))
PROW = device_row.DeviceRow("case_prow", "pfet_01v8_lvt", devices=(
    RowDevice("load", 2.0, 1.0, d="x", g="x", s="s"),
    RowDevice("switch", 1.0, 0.35, d="x", g="en", s="s"),
))


def generate(params, folder: Path, devices: Path) -> Path:
    """Write a case's layout and manifest the way the build does, and return the manifest."""
    layout, pins = module_for(params).layout(params, devices)
    draw.write_gds(layout, folder / "gds" / f"{params.name}.gds")
    draw.write_json(folder / "pins" / f"{params.name}.json", pins)
    return folder / "pins" / f"{params.name}.json"


def gds_of(manifest: Path) -> Path:
    return manifest.parent.parent / "gds" / f"{manifest.stem}.gds"


@contextlib.contextmanager
def without_ring():
    def no_ring(self, cell, port="b"):
        return db.DBox(self.inner[0], self.inner[1], self.inner[0] + 0.4, self.inner[1] + 0.4)

    with mock.patch.object(GuardRing, "draw", no_ring):
        yield


@contextlib.contextmanager
def without_end_dummy(side: str):
    original = diff_pair.DiffPair.row_patterns

    def patterns(self):
        found = original(self)
        found[0] = found[0][1:] if side == "left" else found[0][:-1]
        return found

    with mock.patch.object(diff_pair.DiffPair, "row_patterns", patterns):
        yield


@contextlib.contextmanager
def without_row_dummy(side: str):
    original = device_row.DeviceRow.columns

    def columns(self):
        found = original(self)
        return found[1:] if side == "left" else found[:-1]

    with mock.patch.object(device_row.DeviceRow, "columns", columns):
        yield


@contextlib.contextmanager
def untied_dummies():
    def bare(top, unit, x, y):
        return db.DBox(x + unit.left.left, y + unit.left.bottom, x + unit.right.right, y + unit.left.top)

    with mock.patch.object(rows, "dummy", bare), mock.patch.object(rows, "ring_around", ring_only):
        yield


def ring_only(top, kind, width, dummies):
    inner = top.dbbox().enlarged(rows.MARGIN, rows.MARGIN)
    ring = GuardRing(kind, (inner.left, inner.bottom, inner.right, inner.top), width)
    return ring, ring.draw(top, "b")


def cut_ring(manifest: Path, gap: float) -> Path:
    """Cut every layer of the ring across its right side."""
    path = gds_of(manifest)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(manifest.stem)
    box = top.dbbox()
    centre = box.center().y
    slot = db.Region(db.DBox(box.right - 1.5, centre - gap / 2, box.right + 1.0, centre + gap / 2).to_itype(layout.dbu))
    for index in layout.layer_indexes():
        kept = list((db.Region(top.shapes(index)) - slot).each())
        texts = [shape.text for shape in top.shapes(index).each() if shape.is_text()]
        top.shapes(index).clear()
        for shape in kept + texts:
            top.shapes(index).insert(shape)
    draw.write_gds(layout, path)
    return manifest


def ring_in_parent(manifest: Path) -> Path:
    """Wrap the cell in a parent that holds the only ring."""
    path = gds_of(manifest)
    layout = db.Layout()
    layout.read(str(path))
    child = layout.cell(manifest.stem)
    parent = layout.create_cell("case_parent")
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    inner = child.dbbox().enlarged(0.6, 0.6)
    GuardRing("ptap", (inner.left, inner.bottom, inner.right, inner.top)).draw(parent, "b")
    draw.write_gds(layout, path)
    return manifest


def garble(path: Path) -> Path:
    path.write_bytes(b"\x00\x06\x00\x02not a stream\n" * 8)
    return path


def garble_manifest(manifest: Path) -> Path:
    manifest.write_text(json.dumps({"cell": manifest.stem})[:-3])
    return manifest


def edit_top(manifest: Path, change) -> Path:
    path = gds_of(manifest)
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell(manifest.stem))
    draw.write_gds(layout, path)
    return manifest


def drop_corner_unit(manifest: Path) -> Path:
    """Delete the unit placed lowest and leftmost."""
    def change(layout, top):
        corner = min(top.each_inst(), key=lambda inst: (inst.dbbox().bottom, inst.dbbox().left))
        corner.delete()
    return edit_top(manifest, change)


def untie_dummies(manifest: Path) -> Path:
    """Delete the via1 of the top cell, which only the dummies' ties use in a cap array."""
    def change(layout, top):
        top.shapes(draw.layer(layout, "via1")).clear()
    return edit_top(manifest, change)


def block(folder: Path, parts: list, name: str = "case_block", device_in_top: bool = False,
          band: str | None = None) -> Path:
    """A block of the generated cells side by side, each an instance of its own cell, as the fdota build draws one."""
    ly = draw.new_layout()
    top = ly.create_cell(name)
    placed = []
    x = 0.0
    for manifest in parts:
        source = db.Layout()
        source.read(str(gds_of(manifest)))
        cell = ly.create_cell(manifest.stem)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, 0.0)))
        placed.append({"name": f"inst_{manifest.stem}", "cell": manifest.stem, "x": x - box.left, "y": 0.0,
                       "mirror": False})
        x += box.width() + 5.0
    if device_in_top:
        draw.rect(top, "poly", x, 0.0, x + 0.15, 1.0)
    if band:
        draw_band(top, band, 0.0, x, -3.0)
    draw.write_gds(ly, folder / "gds" / f"{name}.gds")
    draw.write_json(folder / "pins" / f"{name}.json", {"cell": name, "primitive": "block", "instances": placed,
                                                      "ports": [], "size_um": [x, 1.0]})
    return folder / "pins" / f"{name}.json"
