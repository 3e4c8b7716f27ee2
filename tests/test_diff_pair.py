import json
import re

import pytest

from guidra.instances import INSTANCES
from guidra.primitives.diff_pair import DiffPair, build

PAIRS = [p for p in INSTANCES if isinstance(p, DiffPair)]


def centroid(patterns, kind):
    points = [(c, r) for r, row in enumerate(patterns) for c, k in enumerate(row) if k == kind]
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


@pytest.mark.parametrize("params", PAIRS, ids=lambda p: p.name)
def test_rows_share_the_centroid_and_end_in_dummies(params):
    patterns = params.row_patterns()
    assert len(patterns) == params.rows
    assert centroid(patterns, "A") == centroid(patterns, "B")
    for row in patterns:
        assert row[0] == "D" and row[-1] == "D"
        assert row.count("A") == row.count("B")
    assert sum(row.count("A") for row in patterns) == params.fingers


def test_input_pair_is_the_plans():
    pair = next(p for p in PAIRS if p.name == "pair_nlvt_in")
    assert pair.device == "nfet_01v8_lvt"
    assert pair.w * pair.fingers == pytest.approx(32.0)
    assert pair.l == pytest.approx(2.0)


def test_small_pair_builds_three_views(tmp_path):
    params = DiffPair("pair_case", "nfet_01v8", w=1.0, l=0.5, fingers=2)
    paths = build(params, tmp_path)
    pins = json.loads(paths["pins"].read_text())
    assert [p["name"] for p in pins["ports"]] == ["da", "db", "ga", "gb", "s", "b"]
    spice = paths["spice"].read_text()
    assert ".SUBCKT pair_case" in spice
    assert len(re.findall(r"sky130_fd_pr__nfet_01v8\b", spice)) == 6
    assert paths["gds"].stat().st_size > 0
