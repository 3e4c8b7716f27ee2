import dataclasses
import json
import math
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from guidra.__main__ import build_own
from guidra.pdk import LAYERS, ParameterError
from guidra.primitives import res_ratio_array, rows
from guidra.primitives.res_ratio_array import ResBranch, ResRatioArray
from tests.cases.latchup import cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "latchup"
BY_NAME = {params.name: params for params in cells.CELLS + cells.RINGS}


def read_layout(gds: Path) -> db.Layout:
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def region(top: db.Cell, name: str) -> db.Region:
    layout = top.layout()
    return db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).merged()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("latchup")
    return {name: read_layout(build_own(params, out)["gds"]) for name, params in BY_NAME.items()}


# tap fences
@pytest.mark.parametrize("name, fences", [
    ("own_pair_tall", 5), ("own_pair_wide", 17), ("own_pair_fenced", 17), ("own_pair_p", 7), ("own_row_tall", 8),
    ("own_row_mixed", 6), ("own_mirror_tall", 5), ("own_mirror_wide", 19), ("own_pair_edge", 0),
    ("own_pair_narrow", 0),
])
def test_fences_where_the_ring_alone_leaves_a_device_out_of_reach(built, name, fences):
    top = built[name].cell(name)
    assert region(top, "tap").count() == 1 + fences
    reach = (region(top, "licon") & region(top, "tap")).sized(round(rows.LATCHUP_REACH / top.layout().dbu))
    assert (region(top, "diff") - reach).is_empty()


def test_edge_pairs_differ_only_in_w(built):
    edge = BY_NAME["own_pair_edge"]
    assert dataclasses.replace(edge, name="own_pair_fenced", w=edge.w + 0.5) == BY_NAME["own_pair_fenced"]
    top = built["own_pair_fenced"].cell("own_pair_fenced")
    narrowest = min(region(top, "tap").each(), key=lambda p: p.bbox().width())
    assert narrowest.bbox().width() * top.layout().dbu == pytest.approx(rows.FENCE_WIDTH)


# implant hole of a small ring
@pytest.mark.parametrize("name, holes", [("own_ring_ptap", 0), ("own_ring_ntap", 0), ("own_ring_filled", 0),
                                         ("own_ring_open", 1), ("own_ring_strip", 0)])
def test_implant_hole_under_its_spacing_is_filled(built, name, holes):
    top = built[name].cell(name)
    implant = "psdm" if BY_NAME[name].kind == "ptap" else "nsdm"
    pieces = list(region(top, implant).each())
    assert len(pieces) == 1
    assert pieces[0].holes() == holes
    if holes:
        hole = db.Polygon(list(pieces[0].each_point_hole(0))).bbox()
        assert min(hole.width(), hole.height()) * top.layout().dbu >= 0.38


# shortest resistor unit
def units(l):
    return ResRatioArray("case_res", "5p73", l, (ResBranch("r", 2, "parallel", "a", "b"),))


@pytest.mark.parametrize("l", [0.5, 0.505, math.nextafter(0.51, 0)])
def test_unit_under_the_body_rule_is_refused(l):
    with pytest.raises(ParameterError, match=r"P\+poly\.1a: unit L = .* um is under 0.51 um") as caught:
        units(l)
    assert (caught.value.parameter, caught.value.value) == ("l", l)


def test_shortest_unit_is_accepted():
    assert units(res_ratio_array.LMIN).l == 0.51


# the cells through signoff, about 40 s on two cores
@pytest.mark.slow
def test_own_cells_pass_signoff():
    out = ROOT / cells.OUT
    for params in cells.CELLS + cells.RINGS:
        build_own(params, out)
    runs = [("cells.toml", "latchup", cells.CELLS, "drc,lvs,pex"),
            ("rings.toml", "latchup_rings", cells.RINGS, "drc,pex")]
    for config, name, listed, checks in runs:
        assert tomllib.loads((CASES / config).read_text())["library"]["cells"] == [p.name for p in listed]
        run = subprocess.run(["signoff", "run", f"tests/cases/latchup/{config}", "--only", checks], cwd=ROOT,
                             capture_output=True, text=True, timeout=600)
        assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-2000:]
        report = json.loads((ROOT / "build" / "signoff" / name / "report.json").read_text())
        for check in checks.split(","):
            assert report["checks"][check]["status"] == "pass", report["checks"][check]


def test_library_mirrors_need_no_fences():
    from guidra.instances import INSTANCES
    from guidra.primitives.cascode_mirror import CascodeMirror
    for params in INSTANCES:
        if isinstance(params, CascodeMirror):
            layout = read_layout(ROOT / "build" / "gds" / f"{params.name}.gds")
            top = layout.cell(params.name)
            # the ring, and in a two-row mirror its strip between the tiers
            assert region(top, "tap").count() == params.rows, params.name


@pytest.mark.parametrize("length, ok", [(9.005, False), (9.01, True), (0.515, False), (0.52, True)])
def test_resistor_length_on_the_generators_10_nm_grid(length, ok):
    make = lambda: ResRatioArray("own_res", "0p69", length, (ResBranch("r", 1, "series", "a", "b"),))
    if ok:
        assert make().l == length
        return
    with pytest.raises(ParameterError, match="off the 10 nm grid"):
        make()
