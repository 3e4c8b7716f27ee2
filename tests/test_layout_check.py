import json
import shutil

import pytest

from guidra.checks.layout import check, main
from guidra.checks.rings import CheckError
from tests.cases import layout_cases as cases, placement_cases


@pytest.fixture(scope="session")
def devices(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


CLEAN = [cases.PAIR, cases.PPAIR, cases.MIRROR, cases.MIRROR_ROWS, cases.CAPS, cases.PNPS, cases.ROW, cases.PROW]


@pytest.mark.parametrize("params", CLEAN, ids=lambda p: p.name)
def test_clean_cells_pass(tmp_path, devices, params):
    assert check(cases.generate(params, tmp_path, devices)) == []


@pytest.mark.parametrize("params", CLEAN, ids=lambda p: p.name)
def test_ring_removed(tmp_path, devices, params):
    with cases.without_ring():
        manifest = cases.generate(params, tmp_path, devices)
    faults = check(manifest)
    assert any(f.startswith("no") and "guard ring" in f for f in faults), faults


@pytest.mark.parametrize("gap", [0.005, 0.34])
def test_ring_with_a_gap(tmp_path, devices, gap):
    manifest = cases.cut_ring(cases.generate(cases.PAIR, tmp_path, devices), gap)
    faults = check(manifest)
    assert any("no closed guard ring" in f for f in faults), faults


def test_cut_of_zero_width_leaves_it_clean(tmp_path, devices):
    manifest = cases.cut_ring(cases.generate(cases.PAIR, tmp_path, devices), 0.0)
    assert check(manifest) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_one_end_dummy_missing(tmp_path, devices, side):
    with cases.without_end_dummy(side):
        manifest = cases.generate(cases.PAIR, tmp_path, devices)
    faults = check(manifest)
    assert faults == [f for f in faults if f.endswith(f"no tied dummy at its {side} end")]
    assert len(faults) == 1


@pytest.mark.parametrize("params", [cases.ROW, cases.PROW], ids=lambda p: p.name)
@pytest.mark.parametrize("side", ["left", "right"])
def test_one_end_dummy_missing_from_a_device_row(tmp_path, devices, params, side):
    with cases.without_row_dummy(side):
        manifest = cases.generate(params, tmp_path, devices)
    faults = check(manifest)
    assert len(faults) == 1 and faults[0].endswith(f"no tied dummy at its {side} end"), faults


def test_dummies_left_untied(tmp_path, devices):
    with cases.untied_dummies():
        manifest = cases.generate(cases.PAIR, tmp_path, devices)
    faults = check(manifest)
    ends = [f for f in faults if "no tied dummy" in f]
    assert sorted(f.split()[-2] for f in ends) == ["left", "right"]


def test_ring_only_in_the_parent_cell(tmp_path, devices):
    with cases.without_ring():
        manifest = cases.generate(cases.PAIR, tmp_path, devices)
    cases.ring_in_parent(manifest)
    faults = check(manifest)
    assert any("no guard ring" in f for f in faults), faults


@pytest.mark.parametrize("params", [cases.PAIR, cases.ROW], ids=lambda p: p.name)
def test_garbled_gds_fails(tmp_path, devices, params):
    manifest = cases.generate(params, tmp_path, devices)
    cases.garble(cases.gds_of(manifest))
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(manifest)
    assert main([str(manifest)]) == 1


def test_missing_gds_fails(tmp_path, devices):
    manifest = cases.generate(cases.PAIR, tmp_path, devices)
    cases.gds_of(manifest).unlink()
    with pytest.raises(CheckError, match="no such file"):
        check(manifest)


def test_gds_without_the_cell_fails(tmp_path, devices):
    manifest = cases.generate(cases.PAIR, tmp_path, devices)
    data = json.loads(manifest.read_text())
    data["cell"] = "nocell"
    renamed = manifest.with_name("nocell.json")
    renamed.write_text(json.dumps(data))
    shutil.copyfile(cases.gds_of(manifest), cases.gds_of(renamed))
    with pytest.raises(CheckError, match="no cell named nocell"):
        check(renamed)


@pytest.mark.parametrize("params", [cases.PAIR, cases.ROW], ids=lambda p: p.name)
@pytest.mark.parametrize("spoil", [cases.garble_manifest, placement_cases.truncate], ids=["garbled", "truncated"])
def test_garbled_manifest_fails(tmp_path, devices, spoil, params):
    manifest = spoil(cases.generate(params, tmp_path, devices))
    with pytest.raises(CheckError, match="unreadable manifest"):
        check(manifest)
    assert main([str(manifest)]) == 1


def test_missing_manifest_and_empty_folder_fail(tmp_path):
    assert main([str(tmp_path / "absent.json")]) == 1
    assert main([str(tmp_path)]) == 1


def test_unknown_primitive_fails(tmp_path, devices):
    manifest = cases.generate(cases.PAIR, tmp_path, devices)
    data = json.loads(manifest.read_text())
    data["primitive"] = "bandgap"
    manifest.write_text(json.dumps(data))
    with pytest.raises(CheckError, match="unknown primitive"):
        check(manifest)


def test_one_bad_cell_fails_the_folder_in_either_order(tmp_path, devices):
    good = cases.generate(cases.PAIR, tmp_path, devices)
    with cases.without_ring():
        bad = cases.generate(cases.MIRROR, tmp_path, devices)
    assert main([str(good), str(bad)]) == 1
    assert main([str(bad), str(good)]) == 1
    assert main([str(good)]) == 0


def test_cap_array_missing_a_dummy_unit(tmp_path, devices):
    manifest = cases.drop_corner_unit(cases.generate(cases.CAPS, tmp_path, devices))
    faults = check(manifest)
    assert any("do not fill a grid" in f for f in faults), faults


def test_cap_array_with_untied_dummies(tmp_path, devices):
    manifest = cases.untie_dummies(cases.generate(cases.CAPS, tmp_path, devices))
    faults = check(manifest)
    assert len([f for f in faults if "outer ring is not a tied dummy" in f]) == 12, faults


def test_pnp_array_missing_a_dummy_unit(tmp_path, devices):
    manifest = cases.drop_corner_unit(cases.generate(cases.PNPS, tmp_path, devices))
    faults = check(manifest)
    assert any("do not fill a grid" in f for f in faults), faults


def test_block_instances_are_judged_as_lone_cells(tmp_path, devices):
    parts = [cases.generate(cases.PAIR, tmp_path, devices), cases.generate(cases.MIRROR, tmp_path, devices)]
    assert check(cases.block(tmp_path, parts)) == []


def test_block_with_an_instance_missing_its_ring(tmp_path, devices):
    mirror = cases.generate(cases.MIRROR, tmp_path, devices)
    with cases.without_ring():
        pair = cases.generate(cases.PAIR, tmp_path, devices)
    faults = check(cases.block(tmp_path, [mirror, pair]))
    assert faults and all(f.startswith("inst_case_pair (case_pair): ") for f in faults), faults
    assert any("guard ring" in f for f in faults)


def test_block_with_a_device_of_its_own(tmp_path, devices):
    parts = [cases.generate(cases.PAIR, tmp_path, devices)]
    faults = check(cases.block(tmp_path, parts, device_in_top=True))
    assert faults == ["poly drawn in the block itself, outside every primitive"]


def test_block_placed_in_a_block_is_judged_inside_it(tmp_path, devices):
    inner = cases.block(tmp_path, [cases.generate(cases.PAIR, tmp_path, devices)])
    assert check(cases.block(tmp_path, [inner], name="case_outer")) == []


def test_block_in_a_block_with_an_instance_missing_its_ring(tmp_path, devices):
    with cases.without_ring():
        pair = cases.generate(cases.PAIR, tmp_path, devices)
    faults = check(cases.block(tmp_path, [cases.block(tmp_path, [pair])], name="case_outer"))
    assert faults and all(f.startswith("inst_case_block (case_block): inst_case_pair (case_pair): ")
                          for f in faults), faults


def test_block_in_a_block_with_a_device_of_its_own(tmp_path, devices):
    inner = cases.block(tmp_path, [cases.generate(cases.PAIR, tmp_path, devices)], device_in_top=True)
    faults = check(cases.block(tmp_path, [inner], name="case_outer"))
    assert faults == ["inst_case_block (case_block): poly drawn in the block itself, outside every primitive"]


def test_block_with_an_ntap_band_of_its_own(tmp_path, devices):
    parts = [cases.generate(cases.PAIR, tmp_path, devices)]
    assert check(cases.block(tmp_path, parts, band="ntap")) == []


def test_block_with_a_ptap_band_of_its_own(tmp_path, devices):
    parts = [cases.generate(cases.PAIR, tmp_path, devices)]
    faults = check(cases.block(tmp_path, parts, band="ptap"))
    assert faults == ["tap drawn in the block itself, outside every primitive"]


@pytest.mark.parametrize("instances", [[], None, [{"cell": 3}], [{"cell": "case_pair", "name": "inst_case_pair"}]])
def test_block_without_readable_instances_fails(tmp_path, devices, instances):
    manifest = cases.block(tmp_path, [cases.generate(cases.PAIR, tmp_path, devices)])
    data = json.loads(manifest.read_text())
    data["instances"] = instances
    manifest.write_text(json.dumps(data))
    with pytest.raises(CheckError, match="no readable instances"):
        check(manifest)


def test_block_instance_without_its_own_manifest_fails(tmp_path, devices):
    manifest = cases.block(tmp_path, [cases.generate(cases.PAIR, tmp_path, devices)])
    (tmp_path / "pins" / "case_pair.json").unlink()
    with pytest.raises(CheckError, match="no such manifest"):
        check(manifest)
