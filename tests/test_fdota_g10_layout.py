from pathlib import Path

import klayout.db as db
import pytest

from guidra.blocks import fdota, fdota_g10_layout
from guidra.pdk import LABEL_DATATYPE, LAYERS

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built():
    if not (ROOT / "build" / "built").is_file():
        pytest.fail("build/ holds no views; run make views first")
    return fdota_g10_layout.build(ROOT / "build", fdota.fdota_g10())


def region(layout: db.Layout, cell: db.Cell, name: str, recursive: bool = False) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index)) if recursive else db.Region(cell.shapes(index))
    found.merge()
    return found


def test_amplifier_sits_above_the_resistor_array_on_one_axis(built):
    _, pins = built
    placed = {item["cell"]: item for item in pins["instances"]}
    assert sorted(placed) == ["fdota", "fdota_rnet"]
    assert placed["fdota"]["x"] == 0.0 and not placed["fdota"]["mirror"]
    assert placed["fdota_rnet"]["mirror"]
    assert placed["fdota"]["y"] > placed["fdota_rnet"]["y"]


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    layout, pins = built
    top = layout.cell("fdota_g10")
    labels = {}
    for name in ("met2", "met3", "met5"):
        index = layout.find_layer(LAYERS[name][0], LABEL_DATATYPE)
        for shape in top.shapes(index).each():
            labels[shape.text.string] = name
    assert sorted(labels) == sorted(fdota.G10_PORTS)
    assert [port["name"] for port in pins["ports"]] == list(fdota.G10_PORTS)


@pytest.mark.parametrize("first, second", fdota_g10_layout.PAIRS)
def test_pair_wires_are_mirror_images(built, first, second):
    layout, pins = built
    assert pins["wiring"][first] == pins["wiring"][second]
    top = layout.cell("fdota_g10")
    for name in ("met2", "met3"):
        drawn = region(layout, top, name)
        assert (drawn ^ drawn.transformed(db.Trans(db.Trans.M90))).is_empty(), name


def test_no_top_level_wire_over_the_resistor_bodies(built):
    layout, _ = built
    top = layout.cell("fdota_g10")
    array = layout.cell("fdota_rnet")
    trans = next(inst.trans for inst in top.each_inst() if inst.cell_index == array.cell_index())
    bodies = region(layout, array, "polyres", recursive=True).transformed(trans)
    assert not bodies.is_empty()
    for name in ("met2", "met3", "met4", "met5"):
        assert (region(layout, top, name) & bodies).is_empty(), name


def test_build_is_repeatable(built):
    _, pins = built
    _, again = fdota_g10_layout.build(ROOT / "build", fdota.fdota_g10())
    assert again == pins
