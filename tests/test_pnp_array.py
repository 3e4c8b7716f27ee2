import json
import re

import pytest

from guidra.__main__ import build
from guidra.instances import by_name
from guidra.pdk import ParameterError
from guidra.primitives.pnp_array import DUMMY, EIGHT, ONE, PnpArray


def places(grid, kind):
    return [(row, column) for row, line in enumerate(grid) for column, name in enumerate(line) if name == kind]


def centroid(points):
    return (sum(row for row, _ in points) / len(points), sum(column for _, column in points) / len(points))


@pytest.mark.parametrize("params", [
    by_name("pnp_1to8"),
    PnpArray("wide", "W0p68L0p68", rows=7, columns=9, centre=5),
], ids=lambda p: p.name)
def test_one_and_eight_share_the_centroid(params):
    grid = params.grid()
    one, eight = places(grid, ONE), places(grid, EIGHT)
    assert len(one) == 1
    assert len(eight) == params.centre ** 2 - 1
    assert centroid(eight) == pytest.approx(centroid(one))


def test_outer_ring_is_all_dummies():
    grid = by_name("pnp_1to8").grid()
    assert places(grid, ONE) == [(2, 2)]
    assert len(places(grid, EIGHT)) == 8
    ring = grid[0] + grid[-1] + [line[0] for line in grid[1:-1]] + [line[-1] for line in grid[1:-1]]
    assert ring == [DUMMY] * 16


@pytest.mark.parametrize(
    "kwargs, words",
    [
        (dict(size="W1p00L1p00"), "unknown pnp_05v5 size 'W1p00L1p00'"),
        (dict(rows=4), "rows and columns must be odd"),
        (dict(columns=6), "rows and columns must be odd"),
        (dict(rows=3), "no room for a ring of dummies in a 3 x 5 array"),
        (dict(centre=2), "must be odd and at least 3, not 2"),
        (dict(centre=5), "no room for a ring of dummies in a 5 x 5 array"),
        (dict(kit="nokit"), "kit 'nokit' is not installed"),
        (dict(ring_width=0.3), "guard ring width 0.3 um is under"),
        (dict(body="bas"), "body net 'bas'"),
    ],
)
def test_bad_pnp_parameters(tmp_path, kwargs, words):
    base = dict(size="W3p40L3p40")
    base.update(kwargs)
    with pytest.raises(ParameterError, match=re.escape(words)):
        build(PnpArray("bad", **base), tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_build_writes_the_three_views(tmp_path):
    paths = build(PnpArray("pnp_case", "W3p40L3p40"), tmp_path)
    assert all(path.is_file() for path in paths.values())
    spice = paths["spice"].read_text()
    assert ".SUBCKT pnp_case" in spice
    assert "+ e1 e8 bas vss" in spice
    assert len(re.findall(r"^xq_one_", spice, re.M)) == 1
    assert len(re.findall(r"^xq_eight_", spice, re.M)) == 8
    assert len(re.findall(r"^xq_dummy_", spice, re.M)) == 16
    pins = json.loads(paths["pins"].read_text())
    assert pins["primitive"] == "pnp_array"
    assert pins["ring"] == "ptap"
    assert [port["name"] for port in pins["ports"]] == ["e1", "e8", "bas", "vss"]
