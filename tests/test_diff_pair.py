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


def rails_of(gds, cell):
    import klayout.db as db

    from guidra.pdk import LAYERS

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    metal3 = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["met3"])))
    via1 = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["via1"])))
    return metal3.merged(), via1.merged(), top.dbbox()


def test_shield_rails_part_each_gate_from_its_drain(tmp_path):
    params = DiffPair("pair_shield", "nfet_01v8_lvt", w=2.0, l=1.0, fingers=4, rows=2, shield=True, gate_exit="bottom")
    assert params.rail_order == ["ga", "shield", "da", "s", "db", "shield", "gb"]
    assert params.bus_order == ("s", "db", "da", "s")
    paths = build(params, tmp_path)
    pins = json.loads(paths["pins"].read_text())
    ports = {p["name"]: p["box"] for p in pins["ports"]}
    x = {name: (box[0] + box[2]) / 2 for name, box in ports.items()}
    assert x["gb"] - x["db"] == pytest.approx(1.6) and x["da"] - x["ga"] == pytest.approx(1.6)

    # gates labelled at the lower end of their rails, the rest at the upper end
    assert ports["ga"][1] == ports["gb"][1] < ports["da"][1] == ports["db"][1] == ports["s"][1]

    # each shield runs past both ring sides and drops to the ring there
    metal3, via1, box = rails_of(paths["gds"], "pair_shield")
    for rail_x in (x["ga"] + 0.8, x["gb"] - 0.8):
        column = [p for p in metal3.each() if p.bbox().left <= rail_x * 1000 <= p.bbox().right]
        assert column and min(p.bbox().bottom for p in column) / 1000 < box.bottom + 1.3
        assert max(p.bbox().top for p in column) / 1000 > box.top - 1.3
        drops = [v for v in via1.each() if abs(v.bbox().center().x / 1000 - rail_x) < 0.01]
        assert len(drops) == 2


def test_plain_pair_keeps_its_rails():
    params = DiffPair("pair_plain", "nfet_01v8", w=1.0, l=0.5, fingers=2)
    assert params.rail_order == ["ga", "da", "s", "db", "gb"]
    assert params.bus_order == ("db", "da", "s")
