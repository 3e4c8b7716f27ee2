import contextlib
import dataclasses
import json

import klayout.db as db
import pytest

from guidra.checks.layout import check, main
from guidra.checks.rings import CheckError, lone_ring_faults
from guidra.instances import by_name
from guidra.primitives.res_ratio_array import ResBranch, ResRatioArray
from tests.cases import layout_cases, placement_cases as cases, ring_cases


@pytest.fixture(scope="session")
def devices(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


def only(faults, words):
    """Every fault carries the words, and there is one at least."""
    assert faults and all(words in f for f in faults), faults
    return faults


@pytest.mark.parametrize("name", ["pair_nlvt_in", "cap_4x4", "res_cmdeg", "mirror_n_1to1", "mirror_p_cmfb", "pnp_1to8", "row_bias",
                                  "row_p_right", "row_sense"])
def test_library_cells_pass(tmp_path, devices, name):
    assert check(cases.built(name, tmp_path, devices)) == []


# common centroid

# by hand: B sits at columns 1 and 3 against A at 2 and 4, or at 3 and 4 against 1 and 2
@pytest.mark.parametrize("patterns, offset", [(["DBABAD", "DBABAD"], "-1.000"), (["DAABBD", "DAABBD"], "+2.000")],
                         ids=["BABA", "AABB"])
def test_input_pair_redrawn_off_centroid(tmp_path, devices, patterns, offset):
    manifest = cases.built("pair_nlvt_in", tmp_path, devices)
    cases.relaid(manifest, by_name("pair_nlvt_in"), devices, cases.pair_rows(patterns))
    assert check(manifest) == [f"branch B centroid is {offset} pitch in x from branch A, the pin list intends +0.000 "
                               f"(bound 0.05)"]


def test_input_pair_with_crossed_quads_still_shares_the_centroid(tmp_path, devices):
    manifest = cases.built("pair_nlvt_in", tmp_path, devices)
    cases.relaid(manifest, by_name("pair_nlvt_in"), devices, cases.pair_rows(["DAABBD", "DBBAAD"]))
    assert check(manifest) == []


def test_cap_array_with_a_on_one_side(tmp_path, devices):
    manifest = cases.built("cap_4x4", tmp_path, devices)
    params = cases.one_sided_caps(by_name("cap_4x4"))
    cases.relaid(manifest, params, devices, cases.unchecked_caps())
    faults = only(check(manifest), "centroid is")
    assert any(" in x " in f for f in faults)


@pytest.mark.parametrize("name, context", [
    ("mirror_n_1to1", cases.mirror_sequence(["D", "ref", "ref", "out1", "out1", "D"])),
    ("res_cmdeg", cases.resistor_sequence(["dummy", "p", "p", "n", "n", "dummy"])),
    ("pnp_1to8", cases.pnp_one_at_corner()),
], ids=["mirror", "resistors", "pnp"])
def test_branches_redrawn_off_their_places(tmp_path, devices, name, context):
    manifest = cases.built(name, tmp_path, devices)
    cases.relaid(manifest, by_name(name), devices, context)
    only(check(manifest), "centroid is")


# two diode units swapped with their reference neighbours: by hand the diode centroid moves half
# a column left and the reference half a column right, so the diode sits 1 pitch from the reference
def test_cmfb_load_with_its_diode_branch_redrawn_to_one_side(tmp_path, devices):
    manifest = cases.built("mirror_p_cmfb", tmp_path, devices)
    sequence = ["D", "diode", "ref", "out1", "out2", "diode", "ref", "diode", "ref", "out2", "out1", "diode", "ref", "D"]
    cases.relaid(manifest, by_name("mirror_p_cmfb"), devices, cases.mirror_sequence(sequence))
    faults = only(check(manifest), "centroid is")
    assert any(f.startswith("branch diode centroid is -1.000 pitch in x") for f in faults), faults


@pytest.mark.parametrize("column, share, caught", [
    (1, 0.08, False), (1, 0.12, True),
    (2, 0.08, False), (2, 0.12, True),
], ids=["A 4 %", "A 6 %", "B 4 %", "B 6 %"])
def test_centroid_bound(tmp_path, devices, column, share, caught):
    # moving one of two units a side by twice the share moves that side's centroid by the share
    manifest = layout_cases.generate(layout_cases.PAIR, tmp_path, devices)
    cases.move_device(manifest, 0, column, share=share)
    faults = check(manifest)
    # the A units stand next to the end dummies, so moving one also moves a dummy's spacing
    assert all("centroid is" in f or "the row pitch is" in f for f in faults), faults
    assert any("centroid is" in f for f in faults) == caught, faults


def test_pin_list_that_moves_a_pair_branch_fails(tmp_path, devices):
    manifest = layout_cases.generate(layout_cases.PAIR, tmp_path, devices)
    cases.edit_pins(manifest, lambda pins: pins["branches"][1].update(offset=[1.0, 0.0]))
    only(check(manifest), "shares one centroid")


def test_resistor_array_offset_comes_from_its_order(tmp_path, devices):
    manifest = cases.built("res_cmdeg", tmp_path, devices)
    pins = json.loads(manifest.read_text())
    assert [b["offset"] for b in pins["branches"]] == [[0.0, 0.0], [1.0, 0.0]]


@pytest.mark.parametrize("intended, caught", [(0.96, False), (0.94, True), (1.06, True)])
def test_resistor_array_offset_bound(tmp_path, devices, intended, caught):
    manifest = cases.built("res_cmdeg", tmp_path, devices)
    cases.edit_pins(manifest, lambda pins: pins["branches"][1].update(offset=[intended, 0.0]))
    faults = check(manifest)
    assert bool(faults) == caught, faults
    if caught:
        only(faults, "centroid is +1.000 pitch in x")


@pytest.mark.parametrize("swap", [False, True], ids=["in order", "swapped"])
def test_branch_unknown_to_the_pin_list(tmp_path, devices, swap):
    manifest = layout_cases.generate(layout_cases.PAIR, tmp_path, devices)
    cases.edit_pins(manifest, lambda pins: pins["branches"][1 if swap else 0].update(nets=["nonet", "s"]))
    faults = check(manifest)
    assert any("are no branch of the pin list" in f for f in faults), faults
    assert any("has no drawn device" in f for f in faults), faults


# device rows

def test_bias_row_shares_one_centroid(tmp_path, devices):
    manifest = cases.built("row_bias", tmp_path, devices)
    pins = json.loads(manifest.read_text())
    assert [(b["name"], b["devices"], b["offset"]) for b in pins["branches"]] == [
        ("bias_wide", 4, [0.0, 0.0]), ("bias_diode", 1, [0.0, 0.0])]


def test_bias_row_redrawn_with_the_diode_at_one_end(tmp_path, devices):
    # by hand: the diode at column 1 against the wide units at 2 to 5 is 2.5 steps of 2.58 + 0.6 um
    params = by_name("row_bias")
    manifest = cases.built("row_bias", tmp_path, devices)
    moved = dataclasses.replace(params, devices=(params.devices[2], *params.devices[:2], *params.devices[3:]))
    cases.relaid(manifest, moved, devices, contextlib.nullcontext())
    assert check(manifest) == ["branch bias_diode centroid is -7.950 um in x from branch bias_wide, the pin list "
                               "intends +0.000 (bound 0.05)"]


def test_device_row_offsets_are_in_um(tmp_path, devices):
    # by hand: diffusions of 0.73, 4.58 and 0.73 um, 0.6 um apart
    manifest = cases.built("row_n_left", tmp_path, devices)
    pins = json.loads(manifest.read_text())
    assert [b["offset"] for b in pins["branches"]] == [[0.0, 0.0], [3.255, 0.0], [6.51, 0.0]]


def test_series_stack_is_one_branch(tmp_path, devices):
    manifest = cases.built("row_p_right", tmp_path, devices)
    branches = json.loads(manifest.read_text())["branches"]
    index = next(i for i, branch in enumerate(branches) if branch["name"] == "start_charge")
    stack = branches[index]
    assert (stack["name"], stack["nets"], stack["devices"]) == ("start_charge", ["enb", "start", "vdd"], 4)
    cases.edit_pins(manifest, lambda pins: pins["branches"][index].update(devices=3))
    assert check(manifest) == ["branch start_charge has 4 drawn devices, the pin list gives 3"]


@pytest.mark.parametrize("column", [0, 4], ids=["left", "right"])
def test_device_row_dummy_that_is_no_copy(tmp_path, devices, column):
    manifest = cases.resize_diff(layout_cases.generate(layout_cases.ROW, tmp_path, devices), [(0, column)], grow=0.1)
    faults = only(check(manifest), "the device next to it")
    assert len(faults) == 1


def test_device_row_dummy_moved_away(tmp_path, devices):
    # by hand: 0.29 um of diffusion beyond each gate and a 0.6 um gap give a 1.18 um gate gap
    manifest = cases.move_device(layout_cases.generate(layout_cases.ROW, tmp_path, devices), 0, 0, -0.3)
    faults = check(manifest)
    assert len(faults) == 1 and faults[0].endswith("is 1.480 um from its neighbour's gate, the row's gate gap is "
                                                   "1.180 um"), faults


@pytest.mark.parametrize("dx, caught", [(0.0, False), (0.005, True), (-0.005, True)],
                         ids=["in place", "5 nm out", "5 nm in"])
def test_device_row_dummy_place_bound(tmp_path, devices, dx, caught):
    manifest = cases.move_device(layout_cases.generate(layout_cases.ROW, tmp_path, devices), 0, 4, dx)
    faults = check(manifest)
    assert bool(faults) == caught, faults
    if caught:
        only(faults, "the row's gate gap is")


@pytest.mark.parametrize("dx, caught", [(0.0, False), (0.005, True), (-0.005, True)],
                         ids=["in place", "5 nm out", "5 nm in"])
def test_lone_device_dummies_stand_alike(tmp_path, devices, dx, caught):
    manifest = cases.move_device(cases.built("row_sense", tmp_path, devices), 0, 2, dx)
    faults = check(manifest)
    assert bool(faults) == caught, faults
    if caught:
        only(faults, "from their neighbours' gates, not equal")


# unit size

def test_input_finger_two_percent_wider(tmp_path, devices):
    manifest = cases.resize_diff(cases.built("pair_nlvt_in", tmp_path, devices), [(0, 2)], share=0.02)
    faults = only(check(manifest), "its 11 siblings are")
    assert len(faults) == 1


@pytest.mark.parametrize("column", [1, 2], ids=["unit A", "unit B"])
@pytest.mark.parametrize("grow, caught", [(0.0, False), (0.01, True), (-0.01, True)],
                         ids=["same size", "10 nm wider", "10 nm narrower"])
def test_unit_size_bound(tmp_path, devices, column, grow, caught):
    # 10 nm in W about the centre moves each edge by one 5 nm grid step
    manifest = layout_cases.generate(layout_cases.PAIR, tmp_path, devices)
    cases.resize_diff(manifest, [(0, column)], grow=grow)
    faults = check(manifest)
    assert bool(faults) == caught, faults
    if caught:
        assert len(only(faults, "its 5 siblings are")) == 1


def test_notched_gate_with_the_same_outline(tmp_path, devices):
    manifest = cases.notch_gate(cases.built("pair_nlvt_in", tmp_path, devices), 1, 3, 0.2)
    faults = only(check(manifest), "its 11 siblings are")
    assert "(15.9600 um2)" in faults[0] and "(16.0000 um2)" in faults[0], faults


def test_both_end_dummies_shrunk(tmp_path, devices):
    manifest = cases.built("pair_nlvt_in", tmp_path, devices)
    cases.resize_diff(manifest, [(0, 0), (0, 5)], share=-0.1)
    faults = only(check(manifest), "siblings are")
    assert len(faults) == 2


# dummy place

def test_end_dummy_moved_away_from_its_row(tmp_path, devices):
    # by hand: a 2.58 um diffusion and a 0.6 um gap give a 3.18 um pitch
    manifest = cases.move_device(cases.built("pair_nlvt_in", tmp_path, devices), 0, 0, -0.3)
    assert check(manifest) == ["end dummy at (-0.300, 7.000) um is 3.480 um from its neighbour, the row pitch is "
                               "3.180 um"]


def test_end_dummy_moved_off_its_line(tmp_path, devices):
    manifest = cases.move_device(cases.built("pair_nlvt_in", tmp_path, devices), 1, 5, 0.0, 0.03)
    only(check(manifest), "off its row's line")


@pytest.mark.parametrize("dx, caught", [(0.0, False), (0.005, True), (-0.005, True)],
                         ids=["in place", "5 nm out", "5 nm in"])
def test_dummy_place_bound(tmp_path, devices, dx, caught):
    manifest = cases.move_device(layout_cases.generate(layout_cases.PAIR, tmp_path, devices), 0, 5, dx)
    faults = check(manifest)
    assert bool(faults) == caught, faults
    if caught:
        only(faults, "the row pitch is")


@pytest.mark.parametrize("corner", [min, max], ids=["lower left", "upper right"])
@pytest.mark.parametrize("step", [0.005, -0.005], ids=["right", "left"])
def test_cap_array_unit_off_its_grid(tmp_path, devices, corner, step):
    def shift(layout, top):
        unit = corner(top.each_inst(), key=lambda inst: (inst.dbbox().bottom, inst.dbbox().left))
        unit.transform(db.DTrans(step, 0.0))
    manifest = layout_cases.edit_top(cases.built("cap_4x4", tmp_path, devices), shift)
    faults = check(manifest)
    column = 0 if corner is min else 3
    sign = "" if step > 0 else "-"
    assert f"a unit of column {column} is {sign}0.005 um off its column line" in faults, faults


@pytest.mark.parametrize("steps", [(0.005, -0.02), (-0.02, 0.005)], ids=["worse on top", "worse below"])
def test_cap_array_worst_unit_is_named_in_either_order(tmp_path, devices, steps):
    def shift(layout, top):
        units = sorted(top.each_inst(), key=lambda inst: (inst.dbbox().left, inst.dbbox().bottom))
        units[0].transform(db.DTrans(steps[0], 0.0))
        units[3].transform(db.DTrans(steps[1], 0.0))
    manifest = layout_cases.edit_top(cases.built("cap_4x4", tmp_path, devices), shift)
    assert "a unit of column 0 is -0.020 um off its column line" in check(manifest)


# ring contacts

def test_ring_with_one_licon_and_one_mcon(tmp_path, devices):
    manifest = cases.single_ring_contacts(cases.built("pair_nlvt_in", tmp_path, devices))
    faults = check(manifest)
    assert {f.split()[-4] for f in faults if "um without" in f} == {"licon", "mcon"}, faults
    assert all("um without" in f for f in faults), faults


@pytest.mark.parametrize("side", ["bottom", "left"])
@pytest.mark.parametrize("name", ["licon", "mcon"])
@pytest.mark.parametrize("gap, caught", [(1.9, False), (2.1, True)])
def test_ring_contact_gap_bound(tmp_path, devices, name, gap, caught, side):
    manifest = layout_cases.generate(layout_cases.PAIR, tmp_path, devices)
    cases.ring_contact_gap(manifest, name, gap, side)
    faults = check(manifest)
    assert bool(faults) == caught, faults
    if caught:
        only(faults, f"{side} side has 2.100 um without {name}")


@pytest.mark.parametrize("gap, caught", [(1.9, False), (2.1, True)])
def test_lone_ring_contact_gap_bound(tmp_path, gap, caught):
    layout = ring_cases.ring_layout()
    cases.contact_gap(layout, layout.top_cell(), "licon", gap)
    faults = lone_ring_faults(ring_cases.write(layout, tmp_path / "ring.gds"))
    assert bool(faults) == caught, faults


# resistor bodies

@pytest.mark.parametrize("metal", ["met1", "met3"])
def test_metal_of_another_net_over_a_body(tmp_path, devices, metal):
    manifest = cases.strip_over_body(cases.built("res_cmdeg", tmp_path, devices), metal, 1)
    only(check(manifest), f"{metal} of net unlabelled lies over the resistor body")


def test_own_terminal_over_its_body_passes(tmp_path, devices):
    manifest = cases.own_pad_over_body(cases.built("res_cmdeg", tmp_path, devices), 1, 2.0)
    assert check(manifest) == []


# completeness and bad input

def test_layout_without_a_pin_list_fails_by_name(tmp_path, devices, capsys):
    cases.built("pair_n_small", tmp_path, devices)
    gds = cases.drop_pin_list(cases.built("pair_nlvt_in", tmp_path, devices))
    assert main([str(tmp_path / "pins")]) == 1
    out = capsys.readouterr().out
    assert f"ERROR {gds}: no pin list, so pair_nlvt_in is not checked" in out
    assert "PASS  pair_n_small" in out


def test_truncated_gds_fails(tmp_path, devices):
    manifest = layout_cases.generate(layout_cases.PAIR, tmp_path, devices)
    cases.truncate(layout_cases.gds_of(manifest))
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(manifest)


@pytest.mark.parametrize("branches", [None, "AB", [], [{"name": "A", "nets": ["da"], "devices": 2}],
                                      [{"name": "A", "nets": ["da"], "devices": 2, "offset": ["x", 0]}]],
                         ids=["missing", "string", "empty", "no offset", "garbled offset"])
def test_pin_list_without_readable_branches_fails(tmp_path, devices, branches):
    manifest = layout_cases.generate(layout_cases.PAIR, tmp_path, devices)
    cases.edit_pins(manifest, lambda pins: pins.pop("branches") if branches is None else pins.update(branches=branches))
    with pytest.raises(CheckError, match="no readable branches"):
        check(manifest)


def test_pin_list_of_another_cell_fails(tmp_path, devices):
    manifest = layout_cases.generate(layout_cases.PAIR, tmp_path, devices)
    other = manifest.with_name("case_other.json")
    manifest.rename(other)
    with pytest.raises(CheckError, match="names cell case_pair"):
        check(other)


def test_rail_of_a_lone_bus_meets_the_met3_area(tmp_path, devices):
    params = ResRatioArray("case_res", "0p35", l=5.0, branches=(ResBranch("r", 1, "series", "a", "b"),))
    manifest = layout_cases.generate(params, tmp_path, devices)
    layout = db.Layout()
    layout.read(str(layout_cases.gds_of(manifest)))
    rails = db.Region(layout.top_cell().shapes(layout.layer(70, 20))).merged()
    assert rails.count() == 2 and min(p.area() for p in rails.each()) * layout.dbu ** 2 >= 0.24
    assert check(manifest) == []
