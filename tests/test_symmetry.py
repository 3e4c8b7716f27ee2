import shutil
from pathlib import Path

import pytest

from guidra.checks import symmetry
from guidra.checks.rings import CheckError

CASES = Path(__file__).parent / "cases" / "symmetry"


@pytest.fixture
def block(tmp_path, monkeypatch):
    monkeypatch.setitem(symmetry.PAIRS, "block", (("a", "b"),))
    shutil.copy(CASES / "cella.spice", tmp_path / "cella.spice")
    shutil.copy(CASES / "block.json", tmp_path / "block.json")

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
    ((text, passed),) = block(add_a, add_b)
    assert passed is ok, text
    assert f"adds {add_a:.2f} and {add_b:.2f} fF" in text
    assert "the instances give 11.00 and 9.00 fF" in text


# an instance's inner nets, named x<instance>_<net>, less the instance's own figure for that net
@pytest.mark.parametrize("add_m, add_k, ok", [
    (20.0, 18.1, True), (20.0, 17.9, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_inner_nets_of_an_instance(block, monkeypatch, add_m, add_k, ok):
    monkeypatch.setitem(symmetry.PAIRS, "block", (("xu1_m", "xu1_k"),))
    ((text, passed),) = block(1.0, 1.0, add_m=add_m, add_k=add_k)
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
    with pytest.raises(CheckError, match="no pairs are listed for nocell"):
        symmetry.judge("nocell", tmp_path, tmp_path / "none.json")


def test_command_exits_nonzero_on_a_pair_past_the_bound(block, tmp_path, capsys):
    block(20.0, 17.9)
    assert symmetry.main(["block", "--extracted", str(tmp_path), "--pins", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("FAIL  block a/b")
    block(20.0, 18.1)
    assert symmetry.main(["block", "--extracted", str(tmp_path), "--pins", str(tmp_path)]) == 0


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
