import dataclasses
import json
import re

import pytest

from guidra.__main__ import build
from guidra.instances import INSTANCES
from guidra.pdk import ParameterError
from guidra.primitives.cascode_mirror import DUMMY, ROWS_MAX, CascodeMirror

MIRRORS = [p for p in INSTANCES if isinstance(p, CascodeMirror)]
# every instance whose branches split evenly, drawn in two rows
TWO_ROWS = [dataclasses.replace(p, rows=2) for p in MIRRORS if not any(n % 2 for n in p.units().values())]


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


@pytest.mark.parametrize("params", TWO_ROWS, ids=lambda p: p.name)
def test_two_rows_share_the_centroid_in_x_and_y(params):
    grid = params.row_sequences()
    ends = [DUMMY] * params.dummies
    half = params.sequence()[params.dummies:][:len(grid[0]) - 2 * params.dummies]
    assert grid == [ends + half + ends, ends + half[::-1] + ends]
    centre = (len(grid[0]) - 1) / 2
    for branch, count in params.units().items():
        places = [(column, row) for row, line in enumerate(grid) for column, name in enumerate(line) if name == branch]
        assert len(places) == count
        assert sum(column for column, _ in places) / count == pytest.approx(centre)
        assert sum(row for _, row in places) / count == pytest.approx(0.5)


def test_two_row_cases_cover_every_mirror():
    assert [p.name for p in TWO_ROWS] == [p.name for p in MIRRORS]
    assert next(p for p in MIRRORS if p.name == "mirror_n_tail").rows == ROWS_MAX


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
        (dict(ratios=(2,), rows=0), "rows = 0 is under the minimum 1; rows takes an int from 1 to 2"),
        (dict(ratios=(2,), rows=ROWS_MAX + 1), "rows = 3 is over the maximum 2"),
        (dict(ratios=(2,), rows=2.0), "rows = 2.0 is not an int"),
        (dict(ratios=(1.5,), ref_units=2, rows=2), "branch out1, which has 3, because each row takes half"),
        (dict(ratios=(2,), ref_units=1, rows=2), "even unit count in branch ref, which has 1"),
        (dict(ratios=(1, 1), ref_units=2, diode_units=1, rows=2), "even unit count in branch diode, which has 1"),
    ],
)
def test_bad_mirror_parameters(tmp_path, kwargs, words):
    base = dict(device="nfet_01v8", w=1.0, l=1.0, cascode_w=1.0, cascode_l=0.5)
    base.update(kwargs)
    with pytest.raises(ParameterError, match=words):
        build(CascodeMirror("bad", **base), tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_plain_one_to_one_mirror_takes_the_default_reference():
    params = CascodeMirror("mirror_case", "nfet_01v8", w=1.0, l=1.0, ratios=(1,), cascode_w=1.0, cascode_l=0.5)
    assert params.units() == {"ref": 2, "out1": 2}
    with pytest.raises(ParameterError, match="branches ref, out1 have odd unit counts"):
        dataclasses.replace(params, ref_units=1)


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


def neighbours(order: list, net: str) -> list:
    places = [i for i, name in enumerate(order) if name == net]
    assert len(places) == 1
    return [order[i] if 0 <= i < len(order) else None for i in (places[0] - 1, places[0] + 1)]


def partner_of(params: CascodeMirror) -> dict:
    found = {}
    for first, second in params.matched:
        found[first], found[second] = second, first
    return found


@pytest.mark.parametrize("params", [p for p in MIRRORS if p.matched], ids=lambda p: p.name)
def test_matched_buses_and_rails_have_partnered_neighbours(params):
    partner = partner_of(params)
    for order in (params.bus_stack, params.rail_order):
        for first, second in params.matched:
            mapped = sorted(str(partner.get(net, net)) for net in neighbours(order, first))
            assert mapped == sorted(str(net) for net in neighbours(order, second)), (params.name, first, order)


def test_mirrors_with_pairs_stack_them_between_source_buses():
    stacks = {p.name: p.bus_stack for p in MIRRORS if p.matched}
    assert stacks["mirror_p_cmfb"] == ["s", "ref", "diode", "s", "out1", "out2", "s"]
    assert stacks["mirror_p_load"] == ["s", "out4", "out5", "s", "ref", "out1", "out2", "out3"]
    # outp and outn, 16 units each, innermost
    assert stacks["mirror_n_tail"] == ["s", "out3", "out2", "out6", "out7", "out4", "out5", "s", "ref", "out1",
                                       "out8"]


def test_closing_bus_only_in_a_mirror_without_pairs():
    params = CascodeMirror("mirror_case", "nfet_01v8", w=1.0, l=1.0, ratios=(1, 1), cascode_w=1.0,
                           cascode_l=0.5, ref_units=2)
    assert params.bus_stack == ["s", "ref", "out1", "out2", "s"]
    paired = dataclasses.replace(params, mirrored=("out1", "out2"))
    assert paired.bus_stack == ["s", "out1", "out2", "s", "ref"]


def test_largest_pair_nests_innermost_in_either_order():
    for mirrored in (("out1", "out2", "out3", "out4"), ("out3", "out4", "out1", "out2")):
        params = CascodeMirror("mirror_case", "nfet_01v8", w=1.0, l=1.0, ratios=(1, 1, 3, 3), cascode_w=1.0,
                               cascode_l=0.5, ref_units=2, mirrored=mirrored)
        assert params.bus_stack == ["s", "out1", "out3", "out4", "out2", "s", "ref"]


def test_unequal_reference_and_diode_are_not_matched():
    params = CascodeMirror("mirror_case", "pfet_01v8_lvt", w=1.0, l=1.0, ratios=(1, 1), cascode_w=1.0,
                           cascode_l=0.5, ref_units=2, diode_units=4)
    assert params.matched == []
    assert params.bus_stack == ["s", "ref", "diode", "out1", "out2", "s"]
    assert params.rail_order == ["ref", "diode", "vc", "out1", "out2", "s"]


def test_two_row_mirror_just_inside_the_even_bound_builds(tmp_path):
    odd = dict(ratios=(1.5,), ref_units=2, rows=2)
    with pytest.raises(ParameterError) as caught:
        CascodeMirror("mirror_case", "nfet_01v8", w=1.0, l=1.0, cascode_w=1.0, cascode_l=0.5, **odd)
    assert (caught.value.parameter, caught.value.value) == ("rows", 2)

    params = CascodeMirror("mirror_case", "nfet_01v8", w=1.0, l=1.0, ratios=(1,), cascode_w=1.0, cascode_l=0.5,
                           ref_units=2, rows=2)
    paths = build(params, tmp_path)
    spice = paths["spice"].read_text()
    names = re.findall(r"^x(m[uc]_\w+)$", spice, re.M)
    assert len(names) == 4 * len(params.row_sequences()[0])
    assert all(re.fullmatch(r"m[uc]_(d|ref|out1)_r[01]_c\d+", name) for name in names)


def test_pin_list_of_a_two_row_mirror(tmp_path):
    params = CascodeMirror("mirror_case", "pfet_01v8_lvt", w=1.0, l=1.0, ratios=(1, 1), cascode_w=1.0,
                           cascode_l=0.5, ref_units=2, diode_units=2, rows=2)
    pins = json.loads(build(params, tmp_path)["pins"].read_text())
    low, high = params.row_sequences()
    assert pins["params"]["rows"] == 2
    assert pins["rows"] == [low, low, high, high]
    assert {b["name"]: b["devices"] for b in pins["branches"]} == {"ref": 4, "diode": 4, "out1": 4, "out2": 4}
    assert all(b["offset"] == [0.0, 0.0] for b in pins["branches"])


def test_one_row_mirror_draws_its_sequence():
    for params in MIRRORS:
        if params.rows == 1:
            assert params.row_sequences() == [params.sequence()]
