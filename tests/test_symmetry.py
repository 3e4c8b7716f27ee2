import shutil
from pathlib import Path

import pytest

from guidra.checks import symmetry
from guidra.checks.rings import CheckError

CASES = Path(__file__).parent / "cases" / "symmetry"


@pytest.fixture
def block(tmp_path, monkeypatch):
    monkeypatch.setitem(symmetry.PAIRS, "block", (("a", "b"),))
    for name in ("cella.spice", "cella.json", "block.json"):
        shutil.copy(CASES / name, tmp_path / name)

    def write(add_a, add_b, text=None, add_m=1.0, add_k=1.0):
        body = text if text is not None else (CASES / "block.spice").read_text()
        for key, value in (("ADD_A", add_a), ("ADD_B", add_b), ("ADD_M", add_m), ("ADD_K", add_k)):
            body = body.replace(key, str(value))
        (tmp_path / "block.spice").write_text(body)
        return symmetry.judge("block", tmp_path, tmp_path / "block.json")

    return write


# 3 % of the larger above 66.7 fF, 2 fF below it; each case in both orders
@pytest.mark.parametrize("add_a, add_b, ok", [
    (100.0, 97.1, True), (100.0, 96.9, False), (97.1, 100.0, True), (96.9, 100.0, False),
    (20.0, 18.1, True), (20.0, 17.9, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_bound_in_either_order(block, add_a, add_b, ok):
    (text, passed), *neighbours = block(add_a, add_b)
    assert passed is ok, text
    assert f"adds {add_a:.2f} and {add_b:.2f} fF" in text
    assert "the instances give 11.00 and 9.00 fF" in text

    # neighbour by neighbour the whole cell counts, the instance's own 10 and 8 fF on vss too
    one, other = add_a + 10, add_b + 8
    whole_ok = abs(one - other) <= symmetry.bound(one, other)
    summary, passed = neighbours[-1]
    assert passed is whole_ok, summary
    assert summary.startswith("block a/b: 1 neighbour,")
    failed = [text for text, passed in neighbours if not passed][:-1]
    if whole_ok:
        assert not failed
    else:
        assert failed == [f"block a-vss and b-vss: {one:.2f} and {other:.2f} fF, {abs(one - other):.2f} apart "
                          f"(at most {symmetry.bound(one, other):.2f})"]


# an instance's inner nets, named x<instance>_<net>, less the instance's own figure for that net
@pytest.mark.parametrize("add_m, add_k, ok", [
    (20.0, 18.1, True), (20.0, 17.9, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_inner_nets_of_an_instance(block, monkeypatch, add_m, add_k, ok):
    monkeypatch.setitem(symmetry.PAIRS, "block", (("xu1_m", "xu1_k"),))
    (text, passed), *neighbours = block(1.0, 1.0, add_m=add_m, add_k=add_k)
    assert passed is ok, text
    assert f"adds {add_m:.2f} and {add_k:.2f} fF" in text
    assert "the instances give 5.00 and 4.00 fF" in text


def test_inner_net_missing_from_the_instance_fails(block, monkeypatch, tmp_path):
    monkeypatch.setitem(symmetry.PAIRS, "block", (("xu1_m", "xu1_k"),))
    own = (tmp_path / "cella.spice").read_text().replace("C4 k vss 4e-15\n", "")
    (tmp_path / "cella.spice").write_text(own)
    with pytest.raises(CheckError, match="no capacitance on k in cella"):
        block(1.0, 1.0)


def test_net_missing_from_the_netlist_fails(block):
    text = (CASES / "block.spice").read_text().replace("C1 b vss 8e-15\n", "").replace("C2 a b 1e-15\n", "")
    text = text.replace("C4 b__1 vss ADD_Be-15\n", "")
    with pytest.raises(CheckError, match="no capacitance on b"):
        block(1.0, 1.0, text)


def test_garbled_netlist_fails(block):
    with pytest.raises(CheckError, match="not a number"):
        block("x", 1.0)


def test_missing_pin_list_and_unknown_cell_fail(tmp_path):
    with pytest.raises(CheckError, match="no such pin list"):
        symmetry.instances_of(tmp_path / "none.json")
    with pytest.raises(CheckError, match="no such pin list"):
        symmetry.judge("nocell", tmp_path, tmp_path / "none.json")
    (tmp_path / "nocell.json").write_text('{"cell": "nocell", "primitive": "pnp_array", "ports": [{"name": "e1"}]}')
    with pytest.raises(CheckError, match="no pairs are listed for nocell"):
        symmetry.judge("nocell", tmp_path, tmp_path / "nocell.json")


def test_command_exits_nonzero_on_a_pair_past_the_bound(block, tmp_path, capsys):
    block(20.0, 17.9)
    assert symmetry.main(["block", "--extracted", str(tmp_path), "--pins", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("FAIL  block a/b")
    # the instance gives a 2 fF more than b, which the wiring here makes up
    block(18.1, 20.0)
    assert symmetry.main(["block", "--extracted", str(tmp_path), "--pins", str(tmp_path)]) == 0


# drain couplings of the pair in fF, each side alike; the unnamed nets of da sum to that of db
EVEN = {"DA_S": 5.0, "DB_S": 5.0, "DA_GA": 4.0, "DB_GB": 4.0, "DA_GB": 0.5, "DB_GA": 0.5, "DA_B": 3.0, "DB_B": 3.0,
        "DA_U1": 3.0, "DA_U2": 2.5, "DB_U": 5.5}


@pytest.fixture
def pair(tmp_path):
    shutil.copy(CASES / "pair.json", tmp_path / "pair.json")

    def write(text=None, **couplings):
        body = text if text is not None else (CASES / "pair.spice").read_text()
        for key, value in {**EVEN, **couplings}.items():
            body = body.replace(key, str(value))
        (tmp_path / "pair.spice").write_text(body)
        return symmetry.judge("pair", tmp_path, tmp_path / "pair.json")

    return write


def drains(lines: list) -> tuple[list[str], tuple[str, bool]]:
    """The lines of the da/db pair past the bound, and its summary."""
    mine = [line for line in lines if line[0].startswith(("pair da-", "pair da/db:"))]
    return [text for text, passed in mine[:-1]], mine[-1]


def test_matched_pair_alike_on_every_side_passes(pair):
    lines = pair()
    assert all(passed for _, passed in lines), lines
    assert [text.split(":")[0] for text, _ in lines] == ["pair da/db", "pair ga/gb"]
    assert lines[0][0].startswith("pair da/db: 5 neighbours, 0 past the bound")


@pytest.mark.parametrize("da_s, db_s, ok", [
    (100.0, 97.1, True), (100.0, 96.9, False), (97.1, 100.0, True), (96.9, 100.0, False),
    (20.0, 18.1, True), (20.0, 17.9, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_neighbour_bound_in_either_order(pair, da_s, db_s, ok):
    failed, (summary, passed) = drains(pair(DA_S=da_s, DB_S=db_s))
    assert passed is ok, summary
    limit = symmetry.bound(da_s, db_s)
    assert f"the widest gap {abs(da_s - db_s):.2f} fF at da-s and db-s (at most {limit:.2f})" in summary
    if ok:
        assert not failed
    else:
        assert failed == [f"pair da-s and db-s: {da_s:.2f} and {db_s:.2f} fF, {abs(da_s - db_s):.2f} apart "
                          f"(at most {limit:.2f})"]


# da-ga is held against db-gb, and da-gb against db-ga, never da-ga against db-ga
@pytest.mark.parametrize("db_gb, db_ga, ok", [(4.0, 0.5, True), (0.5, 4.0, False)])
def test_a_neighbour_with_a_partner_is_held_against_the_partner(pair, db_gb, db_ga, ok):
    failed, (summary, passed) = drains(pair(DB_GB=db_gb, DB_GA=db_ga))
    assert passed is ok, summary
    if not ok:
        assert failed == ["pair da-ga and db-gb: 4.00 and 0.50 fF, 3.50 apart (at most 2.00)",
                          "pair da-gb and db-ga: 0.50 and 4.00 fF, 3.50 apart (at most 2.00)"]


# 3 and 2.5 fF on two unnamed nets of da against 5.5 fF on one of db, which by name would fail
@pytest.mark.parametrize("db_u, ok", [(5.5, True), (3.4, False)])
def test_unnamed_nets_are_held_as_one_sum(pair, db_u, ok):
    failed, (summary, passed) = drains(pair(DB_U=db_u))
    assert passed is ok, summary
    if not ok:
        assert failed == [f"pair da-unnamed nets and db-unnamed nets: 5.50 and {db_u:.2f} fF, "
                          f"{5.5 - db_u:.2f} apart (at most 2.00)"]


# the wider of two gaps of opposite sign, each side the larger in turn, inside and past the bound
@pytest.mark.parametrize("da_s, db_s, da_b, db_b, widest, count", [
    (6.7, 5.0, 3.0, 4.0, "1.70 fF at da-s and db-s", 0),
    (5.0, 6.7, 4.0, 3.0, "1.70 fF at da-s and db-s", 0),
    (6.0, 5.0, 3.0, 4.5, "1.50 fF at da-b and db-b", 0),
    (5.0, 6.0, 4.5, 3.0, "1.50 fF at da-b and db-b", 0),
    (9.0, 5.0, 3.0, 6.0, "4.00 fF at da-s and db-s", 2),
    (5.0, 9.0, 6.0, 3.0, "4.00 fF at da-s and db-s", 2),
    (8.0, 5.0, 3.0, 7.0, "4.00 fF at da-b and db-b", 2),
    (5.0, 8.0, 7.0, 3.0, "4.00 fF at da-b and db-b", 2),
])
def test_summary_names_the_widest_gap(pair, da_s, db_s, da_b, db_b, widest, count):
    failed, (summary, passed) = drains(pair(DA_S=da_s, DB_S=db_s, DA_B=da_b, DB_B=db_b))
    assert passed is (count == 0), summary
    assert len(failed) == count
    assert f"{count} past the bound, the widest gap {widest} (at most 2.00)" in summary


def test_pair_net_missing_from_the_extraction_fails(pair):
    text = "\n".join(line for line in (CASES / "pair.spice").read_text().splitlines()
                     if not (line.startswith(("C", "R")) and " db" in line))
    with pytest.raises(CheckError, match="no capacitance on db in its extraction"):
        pair(text)


def test_garbled_extraction_fails(pair, tmp_path):
    with pytest.raises(CheckError, match="not a number"):
        pair(DA_S="x")
    with pytest.raises(CheckError, match="no complete subcircuit pair"):
        pair((CASES / "pair.spice").read_text().replace(".ends", ""))
    (tmp_path / "pair.spice").unlink()
    with pytest.raises(CheckError, match="pair.spice"):
        symmetry.judge("pair", tmp_path, tmp_path / "pair.json")


def test_command_prints_only_the_summary_of_a_passing_pair(pair, tmp_path, capsys):
    pair()
    assert symmetry.main(["pair", "--extracted", str(tmp_path), "--pins", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in out] == ["PASS  pair da/db", "PASS  pair ga/gb"]
    pair(DA_S=9.0)
    assert symmetry.main(["pair", "--extracted", str(tmp_path), "--pins", str(tmp_path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in out] == ["FAIL  pair da-s and db-s", "FAIL  pair da/db", "PASS  pair ga/gb"]


VIEWS = Path(__file__).resolve().parents[1] / "views" / "pins"


@pytest.mark.parametrize("cell, pairs", [
    ("pair_nlvt_in", [("da", "db"), ("ga", "gb")]),
    ("pair_nlvt_cm", [("da", "db"), ("ga", "gb"), ("sa", "sb")]),
    ("mirror_n_tail", [("out2", "out4"), ("out3", "out5"), ("out6", "out7")]),
    ("mirror_p_load", [("out4", "out5")]),
    # ref and diode are stacked as a pair, but ref is also the gate of the outputs' units
    ("mirror_p_cmfb", [("out1", "out2")]),
    ("mirror_n_1to1", []),
    ("fdota_rnet", [("vip", "vin"), ("inp", "inn"), ("outp", "outn")]),
    ("res_cmdeg", [("pa", "na"), ("pb", "nb")]),
    ("res_vocm", []),
    ("cap_cc", [("bota", "botb"), ("topa", "topb")]),
])
def test_matched_ports_from_the_pin_list(cell, pairs):
    assert sorted(symmetry.matched_pairs(symmetry.read_pins(VIEWS / f"{cell}.json"))) == sorted(pairs)


def test_matched_net_that_is_no_port_fails():
    pins = {"cell": "m", "primitive": "cascode_mirror", "params": {"mirrored": ["out1", "out9"]},
            "ports": [{"name": "out1"}, {"name": "out2"}]}
    with pytest.raises(CheckError, match="matched nets out9 are not its ports"):
        symmetry.matched_pairs(pins)


# area and fringe capacitance to the substrate of the kit's Magic extraction rules, aF/um2 and aF/um
WIRE_CAPACITANCE = {"met2": (17.5, 37.76), "met3": (12.37, 40.99), "met4": (8.42, 36.68)}
ROOT = Path(__file__).resolve().parents[1]


def test_added_capacitance_of_the_gain_stage_outputs_against_a_hand_sum(tmp_path):
    import json
    import subprocess

    from guidra.route import WIRE

    pins = ROOT / "build" / "pins" / "fdota_g10.json"
    if not pins.is_file():
        pytest.fail("build/ holds no views; run make views first")
    subprocess.run(["signoff", "extract", "signoff/fdota.toml", "fdota", "fdota_rnet", "fdota_g10", "--to",
                    str(tmp_path)], cwd=ROOT, check=True, capture_output=True, timeout=600)
    figures = symmetry.added("fdota_g10", tmp_path, pins, ["outp", "outn"])
    wiring = json.loads(pins.read_text())["wiring"]
    for net in ("outp", "outn"):
        # the wire alone, its ends, stubs and neighbours left out
        hand = sum(wiring[net][layer] * (WIRE * area + 2 * fringe)
                   for layer, (area, fringe) in WIRE_CAPACITANCE.items()) / 1000
        extracted = figures[net][0] - figures[net][1]
        assert hand / 1.5 <= extracted <= hand * 1.5, (net, extracted, hand)
