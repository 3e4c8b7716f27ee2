import io
from pathlib import Path

import hdl21 as h
import klayout.db as db

from . import draw


def spice_text(module: h.Module) -> str:
    out = io.StringIO()
    h.netlist(module, dest=out, fmt="spice")
    return out.getvalue()


def box_list(box: db.DBox) -> list[float]:
    return [round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)]


def write_cell(build: Path, name: str, layout: db.Layout, module: h.Module, pins: dict) -> dict:
    """Write the three views of one cell, or none of them."""
    build = Path(build)
    paths = {
        "gds": build / "gds" / f"{name}.gds",
        "spice": build / "spice" / f"{name}.spice",
        "pins": build / "pins" / f"{name}.json",
    }
    try:
        netlist = spice_text(module)
        draw.write_gds(layout, paths["gds"])
        draw.write_text(paths["spice"], netlist)
        draw.write_json(paths["pins"], pins)
    except BaseException:
        for path in paths.values():
            path.unlink(missing_ok=True)
        raise
    return paths


def build_cell(params, out: Path, layout, schematic) -> dict:
    """Lay out and netlist one primitive instance into the build folder."""
    drawn, pins = layout(params, Path(out) / "devices")
    return write_cell(out, params.name, drawn, schematic(params), pins)
