import json

import pytest

from guidra.checks.layout import check, main
from guidra.checks.rings import CheckError
from tests.cases import block_cases, layout_cases


def copy_of(folder, name):
    if not (block_cases.BUILD / "built").is_file():
        pytest.fail("build/ holds no views; run make views first")
    return block_cases.built_block(folder, name)


@pytest.fixture
def fdota(tmp_path):
    return copy_of(tmp_path, "fdota")


@pytest.fixture(params=["fdota", "fdota_g10"])
def built(tmp_path, request):
    return copy_of(tmp_path, request.param)


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


def test_built_block_passes(built):
    assert check(built) == []
    assert main([str(built)]) == 0


def test_body_placed_in_the_block_fails(built):
    x, y = block_cases.plant_body(built)
    faults = check(built)
    assert faults == [f"diff, poly in subcell planted_body at ({x:.3f}, {y:.3f}) um, outside every primitive"]
    assert main([str(built)]) == 1


@pytest.mark.parametrize("depth", [1, 2])
def test_body_nested_in_a_subcell_fails(built, depth):
    x, y = block_cases.plant_body(built, depth)
    outer = f"planted_wrapper{depth - 1}"
    assert check(built) == [f"diff, poly in subcell {outer} at ({x:.3f}, {y:.3f}) um, drawn in planted_body, "
                            f"outside every primitive"]


def test_extra_copy_of_a_listed_cell_fails(fdota):
    x, y = block_cases.duplicate_instance(fdota, "pair_nlvt_cm")
    faults = check(fdota)
    assert len(faults) == 1, faults
    assert faults[0].startswith(f"diff, tap, poly in subcell pair_nlvt_cm at ({x:.3f}, {y:.3f}) um, drawn in ")


def test_instance_moved_from_its_listed_place_fails(fdota):
    data = json.loads(fdota.read_text())
    data["instances"][0]["x"] += 0.005
    fdota.write_text(json.dumps(data))
    first = data["instances"][0]
    faults = check(fdota)
    assert f"{first['name']} ({first['cell']}) is not placed at ({first['x']:.3f}, {first['y']:.3f}) um as the " \
           f"pin list gives" in faults
    assert any(f.startswith(f"diff, tap, poly in subcell {first['cell']} at ") for f in faults), faults


def test_block_without_its_gds_fails(fdota):
    layout_cases.gds_of(fdota).unlink()
    with pytest.raises(CheckError, match="no such file"):
        check(fdota)
    assert main([str(fdota)]) == 1


def test_block_with_a_garbled_gds_fails(fdota):
    layout_cases.garble(layout_cases.gds_of(fdota))
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(fdota)
    assert main([str(fdota)]) == 1


def test_ntap_band_drawn_as_a_subcell_passes(tmp_path, devices):
    manifest = layout_cases.block(tmp_path, [layout_cases.generate(layout_cases.PAIR, tmp_path, devices)])
    block_cases.band_cell(manifest, "ntap")
    assert check(manifest) == []


def test_ptap_band_drawn_as_a_subcell_fails(tmp_path, devices):
    manifest = layout_cases.block(tmp_path, [layout_cases.generate(layout_cases.PAIR, tmp_path, devices)])
    block_cases.band_cell(manifest, "ptap")
    faults = check(manifest)
    assert len(faults) == 1 and faults[0].startswith("tap in subcell band_ptap at "), faults


def test_body_in_a_block_placed_in_a_block_fails(tmp_path, devices):
    inner = layout_cases.block(tmp_path, [layout_cases.generate(layout_cases.PAIR, tmp_path, devices)])
    x, y = block_cases.plant_body(inner)
    outer = layout_cases.block(tmp_path, [inner], name="case_outer")
    assert check(outer) == [f"inst_case_block (case_block): diff, poly in subcell planted_body at "
                            f"({x:.3f}, {y:.3f}) um, outside every primitive"]
