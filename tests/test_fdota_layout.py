from pathlib import Path

import klayout.db as db
import pytest

from guidra.blocks import fdota, fdota_layout
from guidra.pdk import LABEL_DATATYPE, LAYERS
from guidra.route import LAYERS as ROUTED, PITCH

ROOT = Path(__file__).resolve().parents[1]
HINTED = ("nb", "nref", "vcn", "tail", "pbias", "ns", "nv", "vcp", "x1", "x2", "start")


@pytest.fixture(scope="module")
def drawn():
    if not (ROOT / "build" / "built").is_file():
        pytest.fail("build/ holds no views; run make views first")
    return fdota_layout.route_block(ROOT / "build", fdota.fdota())


def top_labels(drawn) -> dict:
    layout = drawn.layout
    top = layout.cell("fdota")
    found = {}
    for name in ("met2", "met3", "met4", "met5"):
        index = layout.find_layer(LAYERS[name][0], LABEL_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(name)
    return found


def test_every_schematic_instance_is_placed_once(drawn):
    wired = fdota_layout.connections(fdota.fdota())
    assert sorted(drawn.placed) == sorted(wired)
    assert all(drawn.placed[name].cell == cell for name, (cell, _) in wired.items())
    top = drawn.layout.cell("fdota")
    assert sum(1 for _ in top.each_inst()) == len(wired)


def test_rows_are_mirrored_about_the_axis(drawn):
    for left, centre, right in fdota_layout.ROWS:
        for name in fdota_layout.column_names(centre):
            assert abs(drawn.placed[name].box.center().x) <= PITCH, name
    for first, second in (("pair_cm1", "pair_cm2"), ("switch_x1", "switch_x2"), ("r_zero_a", "r_zero_b")):
        one, other = drawn.placed[first].box, drawn.placed[second].box
        assert other.left == pytest.approx(-one.right, abs=1e-3)
        assert other.bottom == pytest.approx(one.bottom, abs=1e-3)
        assert drawn.placed[second].trans.is_mirror()


def test_area_is_under_the_goal(drawn):
    width, height = drawn.pins["size_um"]
    assert width * height <= 45_000


def test_inputs_enter_beside_the_input_pair(drawn):
    pair = drawn.placed["pair_in"].box
    for name in ("inp", "inn"):
        x, _ = drawn.grid.xy(drawn.grid.nets[name].terminals[-1][0])
        assert pair.left < x < pair.right
        assert sum(v for key, v in drawn.pins["wiring"][name].items() if key != "vias") < 2 * (pair.bottom + 5)


# nets that move with the outputs, which no input may run beside without a quiet track between
MOVING = ("outp", "outn", "x1", "x2", "za", "zb", "t1a", "t2a", "t1b", "t2b", "cmsp", "cmsn")


@pytest.mark.parametrize("name", ["inp", "inn"])
def test_no_input_runs_beside_a_moving_net(drawn, name):
    grid = drawn.grid
    moving = {grid.nets[net].index for net in MOVING}
    for node in grid.nets[name].tree:
        i, j, k = grid.place(node)
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                if 0 <= i + di < grid.columns and 0 <= j + dj < grid.rows:
                    assert grid.owner[grid.node(i + di, j + dj, k)] not in moving, (grid.xy(node), di, dj)
        for dk in (-1, 1):
            if 0 <= k + dk < len(ROUTED):
                assert grid.owner[grid.node(i, j, k + dk)] not in moving, (grid.xy(node), dk)


def test_ports_and_hinted_nets_are_labelled_in_the_top_cell(drawn):
    labels = top_labels(drawn)
    for name in (*fdota.PORTS, *HINTED):
        assert name in labels, name
    assert labels["vdd"] == ["met5"] and labels["vss"] == ["met5"]


def test_met4_crosses_no_pair_capacitor_or_resistor(drawn):
    grid = drawn.grid
    for name in fdota_layout.NO_CROSSING:
        box = drawn.placed[name].box
        for net in grid.nets.values():
            for node in net.tree:
                i, j, k = grid.place(node)
                x, y = grid.xy(node)
                assert not (ROUTED[k] == "met4" and box.contains(db.DPoint(x, y))), (name, net.name, x, y)


def test_supply_straps_stay_off_the_input_pair_and_cap(drawn):
    layout = drawn.layout
    index = layout.find_layer(*LAYERS["met5"])
    straps = db.Region(layout.cell("fdota").shapes(index))
    for name in ("pair_in", "c_comp"):
        box = drawn.placed[name].box
        probe = db.Region(db.Box(*(round(v * 1000) for v in (box.left, box.bottom, box.right, box.top))))
        assert (straps & probe).is_empty(), name


@pytest.mark.parametrize("plate, bottom", [("za", "outp"), ("zb", "outn")])
def test_plate_tracks_are_never_stacked(drawn, plate, bottom):
    grid = drawn.grid

    def spots(name):
        return {node % grid.plane for node in grid.nets[name].tree}

    assert not spots(plate) & spots(bottom)


def test_every_ring_is_tied_to_its_rail(drawn):
    wired = fdota_layout.connections(fdota.fdota())
    for name, (cell, conns) in wired.items():
        ring = [port["name"] for port in drawn.placed[name].pins["ports"] if port["layer"] == "met1"]
        assert ring, name
        assert all(conns[port] in ("vdd", "vss") for port in ring), (name, ring)


def test_build_is_repeatable(drawn, tmp_path):
    again = fdota_layout.route_block(ROOT / "build", fdota.fdota())
    assert again.pins == drawn.pins


def test_rows_beside_ptap_cells_are_parted_by_an_nwell_band(drawn):
    gaps = fdota_layout.guarded_gaps(drawn.placed)
    assert gaps == [0, 1, 2, 3, 4]
    layout = drawn.layout
    top = layout.cell("fdota")
    wells = db.Region(top.shapes(layout.find_layer(*LAYERS["nwell"])))
    ties = wells & db.Region(top.shapes(layout.find_layer(*LAYERS["tap"])))
    for gap in gaps:
        below = [drawn.placed[name].box for name in _row(gap)]
        above = [drawn.placed[name].box for name in _row(gap + 1)]
        low = max(box.top for box in below)
        high = min(box.bottom for box in above)
        left = min(box.left for box in below + above)
        right = max(box.right for box in below + above)
        across = db.Region(db.Box(round(left * 1000), round(low * 1000), round(right * 1000), round(high * 1000)))
        # no stretch of open substrate runs from one row to the other
        for polygon in (across - wells).each():
            box = polygon.bbox()
            assert not (box.bottom <= across.bbox().bottom and box.top >= across.bbox().top), gap
        assert not (ties & across).is_empty(), gap


def _row(index):
    return fdota_layout.band_names(fdota_layout.ROWS[index])


def test_edge_ports_are_labelled_at_the_lower_edge(drawn):
    ys = {port["name"]: (port["box"][1] + port["box"][3]) / 2 for port in drawn.pins["ports"]
          if port["name"] in fdota_layout.EDGE_PORTS}
    assert sorted(ys) == sorted(fdota_layout.EDGE_PORTS)
    assert len({round(y, 3) for y in ys.values()}) == 1
    assert max(ys.values()) < min(item.box.bottom for item in drawn.placed.values())


@pytest.mark.parametrize("band", [0, 3])
def test_cells_of_a_band_with_ptap_cells_are_fenced_apart(drawn, band):
    layout = drawn.layout
    top = layout.cell("fdota")
    wells = db.Region(top.shapes(layout.find_layer(*LAYERS["nwell"])))
    left, centre, right = fdota_layout.ROWS[band]
    columns = [fdota_layout.column_names(column) for column in (*reversed(left), centre, *right)]
    boxes = [[drawn.placed[name].box for name in names] for names in columns]

    def parted(x0, y0, x1, y1, across_x):
        gap = db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
        for polygon in (gap - wells).each():
            box = polygon.bbox()
            if across_x and box.left <= gap.bbox().left and box.right >= gap.bbox().right:
                return False
            if not across_x and box.bottom <= gap.bbox().bottom and box.top >= gap.bbox().top:
                return False
        return True

    low = min(box.bottom for column in boxes for box in column)
    high = max(box.top for column in boxes for box in column)
    for first, second in zip(boxes, boxes[1:]):
        assert parted(max(box.right for box in first), low, min(box.left for box in second), high, True)
    for column in boxes:
        cells = sorted(column, key=lambda box: box.bottom)
        for below, above in zip(cells, cells[1:]):
            assert parted(max(below.left, above.left), below.top, min(below.right, above.right), above.bottom, False)


def test_vdd_spines_run_clear_of_every_cell(drawn):
    layout = drawn.layout
    top = layout.cell("fdota")
    met1 = db.Region(top.shapes(layout.find_layer(*LAYERS["met1"])))
    spines = [polygon.bbox().to_dtype(layout.dbu) for polygon in met1.each()
              if polygon.bbox().width() == round(fdota_layout.SPINE_WIDTH * 1000) and polygon.bbox().height() > 50000]
    assert len(spines) == 2
    # outside every cell, where a narrower block (as in the fault quarter_comp_cap) keeps them too
    boxes = [item.box for item in drawn.placed.values()]
    left, right = sorted(spines, key=lambda box: box.left)
    assert left.right < min(box.left for box in boxes)
    assert right.left > max(box.right for box in boxes)
