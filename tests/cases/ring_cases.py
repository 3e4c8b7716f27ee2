from pathlib import Path

import klayout.db as db

from guidra import draw
from guidra.primitives.guard_ring import GuardRing

INNER = (0.0, 0.0, 4.0, 4.0)


def ring_layout(kind: str = "ptap", port: str | None = "b") -> db.Layout:
    layout = draw.new_layout()
    top = layout.create_cell(f"case_{kind}")
    GuardRing(kind, INNER).draw(top, port)
    return layout


def write(layout: db.Layout, path: Path) -> Path:
    draw.write_gds(layout, path)
    return path


def clean(path: Path, kind: str = "ptap") -> Path:
    return write(ring_layout(kind), path)


def cut(path: Path, layer_name: str, gap: float) -> Path:
    """The ring of one layer cut across its right side by a gap of the given width."""
    layout = ring_layout()
    top = layout.top_cell()
    index = draw.layer(layout, layer_name)
    x0, _, x1, y1 = INNER
    slot = db.Region(db.DBox(x1 - 0.1, 2.0, x1 + 1.0, 2.0 + gap).to_itype(layout.dbu))
    kept = list((db.Region(top.begin_shapes_rec(index)) - slot).each())
    top.shapes(index).clear()
    for polygon in kept:
        top.shapes(index).insert(polygon)
    return write(layout, path)


def unlabelled(path: Path) -> Path:
    return write(ring_layout(port=None), path)


def garbled(path: Path) -> Path:
    path.write_bytes(b"\x00\x06\x00\x02this is no gds stream\n" * 4)
    return path
