import shutil
from pathlib import Path

import klayout.db as db

from guidra import draw
from guidra.primitives.guard_ring import draw_band

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"


def built_block(folder: Path, name: str = "fdota") -> Path:
    """A copy of the built block's layout with every pin list of the build beside it."""
    (folder / "pins").mkdir(parents=True)
    (folder / "gds").mkdir()
    for pins in (BUILD / "pins").glob("*.json"):
        shutil.copyfile(pins, folder / "pins" / pins.name)
    shutil.copyfile(BUILD / "gds" / f"{name}.gds", folder / "gds" / f"{name}.gds")
    return folder / "pins" / f"{name}.json"


def device_body(layout: db.Layout, name: str) -> db.Cell:
    """An n-channel transistor body, as a kit generator would leave it in a cell of its own."""
    cell = layout.create_cell(name)
    draw.rect(cell, "diff", 0.0, 0.0, 1.0, 0.42)
    draw.rect(cell, "poly", 0.425, -0.13, 0.575, 0.55)
    draw.rect(cell, "nsdm", -0.125, -0.125, 1.125, 0.545)
    return cell


def free_spot(top: db.Cell, size: float) -> tuple[float, float]:
    """Lower left corner of a square that no instance covers, inside the block's outline where there is
    room and beside it otherwise."""
    outline = top.dbbox()
    taken = [instance.dbbox().enlarged(1.0, 1.0) for instance in top.each_inst()]
    y = outline.bottom + 1.0
    while y + size < outline.top:
        x = outline.left + 1.0
        while x + size < outline.right:
            spot = db.DBox(x, y, x + size, y + size)
            if not any(box.overlaps(spot) for box in taken):
                return draw.snap(x), draw.snap(y)
            x += 1.0
        y += 1.0
    return draw.snap(outline.right + 2.0), draw.snap(outline.bottom)


def edit(manifest: Path, change):
    path = manifest.parent.parent / "gds" / f"{manifest.stem}.gds"
    layout = db.Layout()
    layout.read(str(path))
    result = change(layout, layout.cell(manifest.stem))
    draw.write_gds(layout, path)
    return result


def plant_body(manifest: Path, depth: int = 0) -> tuple[float, float]:
    """Place a device body outside every instance, inside depth wrapper cells of no device of their own,
    and return where the outermost placement sits."""
    def change(layout, top):
        cell = device_body(layout, "planted_body")
        for level in range(depth):
            wrapper = layout.create_cell(f"planted_wrapper{level}")
            draw.rect(wrapper, "met1", -0.5, -0.5, 1.5, 1.0)
            wrapper.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0.25, 0.0)))
            cell = wrapper
        x, y = free_spot(top, 3.0)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x + 1.0, y + 1.0)))
        return x + 1.0, y + 1.0
    return edit(manifest, change)


def duplicate_instance(manifest: Path, cell: str) -> tuple[float, float]:
    """Place one more copy of a primitive cell that the pin list already places, beside the block."""
    def change(layout, top):
        source = layout.cell(cell)
        x = draw.snap(top.dbbox().right + 5.0 - source.dbbox().left)
        y = draw.snap(top.dbbox().bottom - source.dbbox().bottom)
        top.insert(db.DCellInstArray(source.cell_index(), db.DTrans(x, y)))
        return x, y
    return edit(manifest, change)


def band_cell(manifest: Path, kind: str) -> None:
    """Draw a tap band below the block's instances as a subcell of its own."""
    def change(layout, top):
        band = layout.create_cell(f"band_{kind}")
        draw_band(band, kind, 0.0, top.dbbox().width(), 0.0)
        top.insert(db.DCellInstArray(band.cell_index(), db.DTrans(top.dbbox().left, top.dbbox().bottom - 3.0)))
    edit(manifest, change)
