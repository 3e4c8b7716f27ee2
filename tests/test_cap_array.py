import re

import pytest

from guidra.__main__ import build
from guidra.instances import INSTANCES
from guidra.pdk import ParameterError
from guidra.primitives.cap_array import DUMMY, CapArray


def test_cc_array_is_two_branches_of_eight_in_a_dummy_ring():
    cc = next(p for p in INSTANCES if p.name == "cap_cc")
    grid = cc.grid()
    assert len(grid) == 4 and all(len(row) == 10 for row in grid)
    assert grid[0] == grid[-1] == DUMMY * 10
    assert all(row[0] == row[-1] == DUMMY for row in grid)
    assert cc.units("A") == cc.units("B") == 8


@pytest.mark.parametrize(
    "kwargs, words",
    [
        (dict(w=1.9), "outside the kit's 2.0 to 30.0 um"),
        (dict(l=30.5), "outside the kit's 2.0 to 30.0 um"),
        (dict(core=("AB", "AB")), "do not share the centroid"),
        (dict(core=("AA", "AA")), "branch B has no unit"),
        (dict(core=("AB", "BAC")), "rows of equal length"),
        (dict(core=("AC", "CA")), "only branches A and B"),
        (dict(kit="nokit"), "kit 'nokit' is not installed"),
    ],
)
def test_bad_cap_parameters(tmp_path, kwargs, words):
    base = dict(w=3.0, l=3.0, core=("AB", "BA"))
    base.update(kwargs)
    with pytest.raises(ParameterError, match=words):
        build(CapArray("bad", **base), tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_unit_size_limits_are_accepted():
    CapArray("edge", w=2.0, l=30.0, core=("AB", "BA"))


def test_top_plate_comes_first(tmp_path):
    paths = build(CapArray("cap_case", w=3.0, l=3.0, core=("AB", "BA")), tmp_path)
    spice = paths["spice"].read_text()
    assert re.search(r"^xc_a_r1_c1\n\+ topa bota\s*$", spice, re.M)
    assert re.search(r"^xc_b_r1_c2\n\+ topb botb\s*$", spice, re.M)
    assert "mf=" not in spice
