import json
import math
import os
from pathlib import Path

import klayout.db as db

from .pdk import GRID, LAYERS, LABEL_DATATYPE, PIN_DATATYPE

DBU = 0.001

# contact and via sizes, spacings and enclosures of the kit's periphery rules
LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
VIA1 = 0.15
VIA1_SPACE = 0.17
VIA1_PAD = 0.32
VIA2 = 0.20
VIA2_SPACE = 0.20
VIA2_PAD_M2 = 0.37
VIA2_PAD_M3 = 0.40


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout: db.Layout, name: str, datatype: int | None = None) -> int:
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def rect(cell: db.Cell, name: str, x0: float, y0: float, x1: float, y1: float) -> db.DBox:
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def square(cell: db.Cell, name: str, x: float, y: float, size: float) -> db.DBox:
    half = size / 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


def via1(cell: db.Cell, x: float, y: float) -> None:
    square(cell, "via1", x, y, VIA1)
    square(cell, "met1", x, y, VIA1_PAD)
    square(cell, "met2", x, y, VIA1_PAD)


def via2(cell: db.Cell, x: float, y: float) -> None:
    square(cell, "via2", x, y, VIA2)
    square(cell, "met2", x, y, VIA2_PAD_M2)
    square(cell, "met3", x, y, VIA2_PAD_M3)


def spread(start: float, stop: float, size: float, space: float) -> list[float]:
    """Centres of contacts of one size placed evenly from start to stop, at least space apart."""
    length = stop - start
    pitch = size + space
    if length < 0:
        return []
    count = int(math.floor(length / pitch + 1e-9)) + 1
    if count == 1:
        return [snap((start + stop) / 2)]
    step = length / (count - 1)
    return [snap(start + i * step) for i in range(count)]


def label(cell: db.Cell, metal: str, text: str, box: db.DBox) -> None:
    layout = cell.layout()
    cell.shapes(layer(layout, metal, PIN_DATATYPE)).insert(box)
    cell.shapes(layer(layout, metal, LABEL_DATATYPE)).insert(db.DText(text, box.center().x, box.center().y))


def import_cell(target: db.Layout, gds: Path, name: str) -> db.Cell:
    """Copy the top cell of a GDS into target under a new name."""
    existing = target.cell(name)
    if existing is not None:
        return existing
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    cell = target.create_cell(name)
    cell.copy_tree(top)
    return cell


def shapes_of(cell: db.Cell, name: str) -> list[db.DBox]:
    index = layer(cell.layout(), name)
    return [shape.dbbox() for shape in cell.shapes(index).each()]


def write_gds(layout: db.Layout, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".gds.tmp")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(tmp), options)
    os.replace(tmp, path)


def write_text(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def write_json(path: Path, data: dict) -> None:
    write_text(path, json.dumps(data, indent=2, sort_keys=False) + "\n")
