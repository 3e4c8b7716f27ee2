import pytest

from guidra.__main__ import build
from guidra.pdk import ParameterError
from guidra.primitives.diff_pair import DiffPair
from guidra.primitives.guard_ring import GuardRing, RingCell


def files_under(path):
    return sorted(p for p in path.rglob("*") if p.is_file())


@pytest.mark.parametrize(
    "kwargs, words",
    [
        (dict(device="nfet_01v8_lvt", w=0.41, l=2.0, fingers=2), "under the kit minimum 0.42"),
        (dict(device="pfet_01v8_lvt", w=1.0, l=0.3, fingers=2), "under the kit minimum 0.35"),
        (dict(device="nfet_01v8_lvt", w=1.0, l=1.0, fingers=3), "even number of fingers"),
        (dict(device="nfet_01v8_lvt", w=1.0, l=1.0, fingers=2, rows=2), "ABBA rows"),
        (dict(device="nfet_03v3_xyz", w=1.0, l=1.0, fingers=2), "unknown device"),
        (dict(device="nfet_01v8", w=1.0, l=1.0, fingers=2, kit="nokit"), "kit 'nokit' is not installed"),
        (dict(device="nfet_01v8", w=1.0, l=1.0, fingers=2, dummies=0), "dummy at both ends"),
    ],
)
def test_bad_pair_parameters(tmp_path, kwargs, words):
    with pytest.raises(ParameterError, match=words):
        build(DiffPair("bad", **kwargs), tmp_path)
    assert files_under(tmp_path) == []


def test_kit_minimum_itself_is_accepted():
    DiffPair("edge", "nfet_01v8_lvt", w=0.42, l=0.15, fingers=2)


@pytest.mark.parametrize(
    "kwargs, words",
    [
        (dict(kind="nwell"), "ptap or ntap"),
        (dict(kind="ptap", width=0.40), "width 0.4 um is under"),
        (dict(kind="ntap", inner=(0, 0, 0.4, 3)), "inner box"),
    ],
)
def test_bad_ring_parameters(tmp_path, kwargs, words):
    with pytest.raises(ParameterError, match=words):
        build(RingCell("bad", **kwargs), tmp_path)
    assert files_under(tmp_path) == []


def test_ring_width_at_minimum_is_accepted():
    GuardRing("ptap", (0, 0, 1, 1), 0.41)


def test_cli_refuses_an_unknown_cell(tmp_path, capsys):
    from guidra.__main__ import main

    assert main(["build", "--out", str(tmp_path), "nocell"]) == 2
    assert "no instance named nocell" in capsys.readouterr().err
    assert files_under(tmp_path) == []
