import pytest

from guidra.checks.rings import CheckError, lone_ring_faults, main
from tests.cases import ring_cases


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_clean_ring_passes(tmp_path, kind):
    assert lone_ring_faults(ring_cases.clean(tmp_path / "ring.gds", kind)) == []


@pytest.mark.parametrize("layer_name", ["tap", "li", "met1"])
def test_smallest_gap_fails(tmp_path, layer_name):
    faults = lone_ring_faults(ring_cases.cut(tmp_path / "ring.gds", layer_name, 0.005))
    assert any(f.startswith(f"{layer_name}:") for f in faults)


def test_zero_gap_is_still_closed(tmp_path):
    assert lone_ring_faults(ring_cases.cut(tmp_path / "ring.gds", "met1", 0.0)) == []


def test_missing_label_fails(tmp_path):
    faults = lone_ring_faults(ring_cases.unlabelled(tmp_path / "ring.gds"))
    assert faults == ["port b: no label on the ring's met1"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError):
        lone_ring_faults(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = ring_cases.garbled(tmp_path / "garbled.gds")
    with pytest.raises(CheckError):
        lone_ring_faults(path)
    assert main([str(path)]) == 1


def test_one_bad_file_fails_the_run_in_either_order(tmp_path):
    good = ring_cases.clean(tmp_path / "good.gds")
    bad = ring_cases.cut(tmp_path / "bad.gds", "tap", 0.005)
    assert main([str(good), str(bad)]) == 1
    assert main([str(bad), str(good)]) == 1
    assert main([str(good)]) == 0
