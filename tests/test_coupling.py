import shutil
from pathlib import Path

import pytest

from guidra.checks import coupling
from guidra.checks.rings import CheckError

CASES = Path(__file__).parent / "cases" / "coupling"


@pytest.fixture
def listed(monkeypatch):
    monkeypatch.setitem(coupling.INPUTS, "cpl", ("inp", "inn"))
    monkeypatch.setitem(coupling.MOVING, "cpl", ("outp", "outn"))


def verdicts(folder: Path) -> dict:
    lines = coupling.judge("cpl", folder, CASES / "cpl.json")
    return {text.split(":")[0].split()[1]: ok for text, ok in lines}


def test_the_instances_own_coupling_is_left_to_the_instance(listed):
    # by hand: inp-outp is 1.99 fF of wire and 3 fF between the instance's gate and drain
    rows = {(net, partner): (total, inside, top)
            for net, partner, total, inside, top in coupling.measure("cpl", CASES, CASES / "cpl.json",
                                                                      ("inp", "inn"), ("outp", "outn"))}
    assert rows["inp", "outp"] == pytest.approx((4.99, 3.0, 1.99))
    assert rows["inn", "outn"] == pytest.approx((2.01, 0.0, 2.01))
    assert rows["inn", "outp"] == pytest.approx((0.25, 0.0, 0.25))
    assert rows["inp", "outn"] == pytest.approx((0.0, 0.0, 0.0))


def test_just_inside_passes_and_just_past_fails(listed):
    found = verdicts(CASES)
    assert found["inp-outp"] and found["inn-outp"] and found["inp-outn"]
    assert not found["inn-outn"]


def test_either_order_of_the_capacitor_terminals(listed, tmp_path):
    # the same netlist with every capacitor's terminals swapped gives the same verdicts
    for name in ("cpl.spice", "part.spice"):
        lines = []
        for line in (CASES / name).read_text().splitlines():
            tokens = line.split()
            if tokens and tokens[0][0] == "C":
                tokens[1], tokens[2] = tokens[2], tokens[1]
                line = " ".join(tokens)
            lines.append(line)
        (tmp_path / name).write_text("\n".join(lines) + "\n")
    assert verdicts(tmp_path) == verdicts(CASES)


def test_a_missing_net_fails(listed, monkeypatch):
    monkeypatch.setitem(coupling.MOVING, "cpl", ("outp", "outq"))
    with pytest.raises(CheckError, match="no capacitance on outq"):
        coupling.judge("cpl", CASES, CASES / "cpl.json")


def test_a_garbled_netlist_fails(listed, tmp_path):
    text = (CASES / "cpl.spice").read_text().replace("Cw2 outn__2 inn 2.01e-15", "Cw2 outn__2 inn two")
    (tmp_path / "cpl.spice").write_text(text)
    shutil.copy(CASES / "part.spice", tmp_path)
    with pytest.raises(CheckError, match="'two' is not a number"):
        coupling.judge("cpl", tmp_path, CASES / "cpl.json")


def test_a_missing_instance_extraction_fails(listed, tmp_path):
    shutil.copy(CASES / "cpl.spice", tmp_path)
    with pytest.raises(CheckError, match="no such netlist"):
        coupling.judge("cpl", tmp_path, CASES / "cpl.json")


def test_an_unlisted_cell_fails():
    with pytest.raises(CheckError, match="no inputs are listed for other"):
        coupling.judge("other", CASES, CASES / "cpl.json")


def test_main_exits_non_zero_on_a_miss(listed, capsys):
    assert coupling.main(["cpl", "--extracted", str(CASES), "--pins", str(CASES)]) == 1
    out = capsys.readouterr().out
    assert "FAIL  cpl inn-outn: 2.01 fF in all, 0.00 inside the instances, 2.01 added" in out
