from pathlib import Path

import pytest

from guidra.checks.resistors import CheckError, check, main

CASES = Path(__file__).parent / "cases" / "resistor_sizes"
SCHEMATIC = CASES / "schematic.spice"


def run(name):
    return check("rcase", SCHEMATIC, CASES / f"extracted_{name}.spice")


def test_clean_layout_passes():
    assert run("clean") == []


def test_unit_at_the_tolerance_passes():
    assert run("at_limit") == []


@pytest.mark.parametrize("name", ["long", "past_limit"])
def test_long_unit_fails(name):
    faults = run(name)
    assert len(faults) == 2
    assert any("in the schematic, not in the layout" in f for f in faults)
    assert any("in the layout, not in the schematic" in f for f in faults)


def test_narrow_unit_fails():
    assert any("W = 1.41" in f for f in run("narrow"))


def test_missing_unit_fails():
    assert run("missing") == ["sky130_fd_pr__res_xhigh_po_2p85 W = 2.85 L = 142.5: in the schematic, not in the layout"]


def test_extra_unit_fails():
    assert run("extra") == ["sky130_fd_pr__res_xhigh_po_2p85 W = 2.85 L = 142.5: in the layout, not in the schematic"]


@pytest.mark.parametrize("name, words", [
    ("bad_length", "not a length"),
    ("truncated", "no complete subcircuit"),
    ("garbled", "unreadable line"),
])
def test_garbled_extraction_fails(name, words):
    with pytest.raises(CheckError, match=words):
        run(name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="no such netlist"):
        check("rcase", SCHEMATIC, tmp_path / "absent.spice")


def test_cell_without_resistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt rcase a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(CheckError, match="nothing to compare"):
        check("rcase", empty, CASES / "extracted_clean.spice")


def test_command_line_fails_on_any_bad_cell(tmp_path, capsys):
    (tmp_path / "schematic").mkdir()
    (tmp_path / "extracted").mkdir()
    (tmp_path / "schematic" / "rcase.spice").write_text(SCHEMATIC.read_text())
    (tmp_path / "extracted" / "rcase.spice").write_text((CASES / "extracted_clean.spice").read_text())
    args = ["--schematic", str(tmp_path / "schematic"), "--extracted", str(tmp_path / "extracted")]
    assert main(["rcase", *args]) == 0
    (tmp_path / "extracted" / "rcase.spice").write_text((CASES / "extracted_missing.spice").read_text())
    assert main(["rcase", *args]) == 1
    assert "FAIL  rcase" in capsys.readouterr().out
