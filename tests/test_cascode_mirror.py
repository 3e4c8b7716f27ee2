import re

import pytest

from guidra.__main__ import build
from guidra.instances import INSTANCES
from guidra.pdk import ParameterError
from guidra.primitives.cascode_mirror import DUMMY, CascodeMirror

MIRRORS = [p for p in INSTANCES if isinstance(p, CascodeMirror)]


@pytest.mark.parametrize("params", MIRRORS, ids=lambda p: p.name)
def test_every_branch_shares_the_centroid(params):
    sequence = params.sequence()
    centre = (len(sequence) - 1) / 2
    assert sequence[: params.dummies] == [DUMMY] * params.dummies
    assert sequence[-params.dummies:] == [DUMMY] * params.dummies
    for branch, count in params.units().items():
        places = [i for i, name in enumerate(sequence) if name == branch]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(centre)


def test_tail_mirror_is_the_plans():
    tail = next(p for p in MIRRORS if p.name == "mirror_n_tail")
    assert tail.device == "nfet_01v8"
    assert tail.ratios == (4, 1, 1, 1, 1, 8, 8, 2)
    assert tail.units() == {"ref": 2, "out1": 8, "out2": 2, "out3": 2, "out4": 2, "out5": 2,
                            "out6": 16, "out7": 16, "out8": 4}


@pytest.mark.xfail(reason="listed miss: with the cmfb tails split, out6 has gaps of more than four columns beside the small branches",
                   strict=False)
def test_large_branches_are_spread_over_the_row():
    tail = next(p for p in MIRRORS if p.name == "mirror_n_tail")
    places = [i for i, name in enumerate(tail.sequence()) if name == "out6"]
    gaps = [b - a for a, b in zip(places, places[1:])]
    assert max(gaps) <= 4


@pytest.mark.parametrize(
    "kwargs, words",
    [
        (dict(ratios=(1, 1), ref_units=1), "odd unit counts"),
        (dict(ratios=(1.5,), ref_units=1), "not a whole number of units"),
        (dict(ratios=()), "at least one output"),
        (dict(ratios=(2,), cascode_w=0.41), "cascode W = 0.41 um is under the kit minimum 0.42"),
        (dict(ratios=(2,), l=0.1), "unit L = 0.1 um is under the kit minimum 0.15"),
        (dict(ratios=(2,), device="pfet_01v8_lvt", cascode_l=0.3), "cascode L = 0.3 um is under the kit minimum 0.35"),
        (dict(ratios=(2,), kit="nokit"), "kit 'nokit' is not installed"),
        (dict(ratios=(2,), dummies=0), "dummy at both ends"),
        (dict(ratios=(2,), ref_units=1, diode_units=1), "diode_units = 1 is odd, as is branch ref"),
        (dict(ratios=(2,), diode_units=-1), "diode_units = -1 is under the minimum 0"),
        (dict(ratios=(2,), diode_units=17), "diode_units = 17 is over the maximum 16"),
    ],
)
def test_bad_mirror_parameters(tmp_path, kwargs, words):
    base = dict(device="nfet_01v8", w=1.0, l=1.0, cascode_w=1.0, cascode_l=0.5)
    base.update(kwargs)
    with pytest.raises(ParameterError, match=words):
        build(CascodeMirror("bad", **base), tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_mirror_schematic_stacks_a_cascode_on_every_unit(tmp_path):
    params = CascodeMirror("mirror_case", "nfet_01v8", w=1.0, l=1.0, ratios=(1,),
                           cascode_w=1.0, cascode_l=0.5, ref_units=2)
    paths = build(params, tmp_path)
    spice = paths["spice"].read_text()
    assert ".SUBCKT mirror_case" in spice
    assert len(re.findall(r"^xmu_", spice, re.M)) == len(re.findall(r"^xmc_", spice, re.M)) == 6


def test_diode_branch_is_a_cascoded_stack_on_its_own_port(tmp_path):
    params = CascodeMirror("mirror_case", "pfet_01v8_lvt", w=1.0, l=1.0, ratios=(1, 1),
                           cascode_w=1.0, cascode_l=0.5, ref_units=2, diode_units=2)
    assert params.port_names == ["ref", "diode", "vc", "out1", "out2", "s", "b"]
    spice = build(params, tmp_path)["spice"].read_text()
    units = re.findall(r"^xmu_diode_c\d+\n\+ (\S+) (\S+) (\S+) ", spice, re.M)
    cascodes = re.findall(r"^xmc_diode_c\d+\n\+ (\S+) (\S+) (\S+) ", spice, re.M)
    assert len(units) == len(cascodes) == 2
    assert all(gate == "diode" and source == "s" for _, gate, source in units)
    assert all(drain == "diode" and gate == "vc" for drain, gate, _ in cascodes)
    assert {drain for drain, _, _ in units} == {source for _, _, source in cascodes}
    others = re.findall(r"^xmu_(?:ref|out\d)_c\d+\n\+ \S+ (\S+) ", spice, re.M)
    assert others and set(others) == {"ref"}


def test_mirror_without_diode_units_has_no_diode_port():
    for params in MIRRORS:
        if not params.diode_units:
            assert "diode" not in params.port_names
            assert "diode" not in params.units()


def test_cmfb_load_carries_the_vocm_side_diodes():
    cmfb = next(p for p in MIRRORS if p.name == "mirror_p_cmfb")
    assert cmfb.units() == {"ref": 4, "diode": 4, "out1": 2, "out2": 2}


def test_closing_bus_only_where_the_last_output_has_a_twin():
    closed = sorted(p.name for p in MIRRORS if p.closed_top)
    assert closed == ["mirror_p_cmfb", "mirror_p_load"]
