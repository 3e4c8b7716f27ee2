import pytest

from guidra.checks.rings import CheckError, lone_ring_faults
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


def test_garbled_file_fails(tmp_path):
    path = ring_cases.garbled(tmp_path / "garbled.gds")
    with pytest.raises(CheckError):
        lone_ring_faults(path)
