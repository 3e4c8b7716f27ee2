import subprocess
from pathlib import Path

import pytest

from guidra.checks.capacitance import main, net_capacitance, port_capacitance
from guidra.checks.rings import CheckError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"


def test_pieces_of_a_net_add_up():
    # by hand: a carries 1 + 2.5 + 0.25 fF, b 1 + 2.5 + 0.5 fF and s 0.5 fF; Cw2 joins two pieces of a
    found = port_capacitance(CASES / "caps_clean.spice", "ccase")
    assert found == pytest.approx({"a": 3.75, "b": 4.0, "s": 0.5})


@pytest.mark.parametrize("case, cell, words", [
    ("caps_garbled.spice", "ccase", "'one' is not a number"),
    ("caps_truncated.spice", "ccase", "no complete subcircuit ccase"),
    ("caps_clean.spice", "other", "no complete subcircuit other"),
    ("caps_missing.spice", "ccase", "no such netlist"),
])
def test_unreadable_netlist_fails(case, cell, words):
    with pytest.raises(CheckError, match=words):
        port_capacitance(CASES / case, cell)


def test_inner_nets_by_name():
    # net_1: 0.25 fF to a and 3 fF to the untied substrate
    found = net_capacitance(CASES / "caps_clean.spice", "ccase", ["net_1", "a"])
    assert found == pytest.approx({"net_1": 3.25, "a": 3.75})


def test_a_named_net_without_capacitance_fails(tmp_path, capsys):
    with pytest.raises(CheckError, match="no capacitance on x1 in ccase"):
        net_capacitance(CASES / "caps_clean.spice", "ccase", ["a", "x1"])
    (tmp_path / "ccase.spice").write_text((CASES / "caps_clean.spice").read_text())
    assert main(["--extracted", str(tmp_path), "--nets", "a,net_1", "ccase"]) == 0
    assert main(["--extracted", str(tmp_path), "--nets", "a,x1", "ccase"]) == 1
    assert "no capacitance on x1" in capsys.readouterr().out


def test_command_fails_on_a_garbled_netlist(tmp_path, capsys):
    (tmp_path / "ccase.spice").write_text((CASES / "caps_garbled.spice").read_text())
    assert main(["--extracted", str(tmp_path), "ccase"]) == 1
    assert capsys.readouterr().out.startswith("ERROR ccase: ")


# the first-stage nodes x1 and x2 take out4 and out5 of the load mirror and out1 and out2 of the cmfb mirror
@pytest.mark.parametrize("cell, ports", [("mirror_p_load", ("out4", "out5")), ("mirror_p_cmfb", ("out1", "out2"))])
def test_mirror_outputs_to_x1_and_x2_carry_equal_capacitance(tmp_path, cell, ports):
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell, "--to", str(tmp_path)], cwd=ROOT,
                   check=True, capture_output=True, timeout=300)
    found = port_capacitance(tmp_path / f"{cell}.spice", cell)
    first, second = (found[port] for port in ports)
    print(f"{cell} {ports[0]} {first:.2f} fF, {ports[1]} {second:.2f} fF")
    assert abs(first - second) <= max(0.02 * max(first, second), 1.0)


def test_couplings_of_a_net_largest_first(tmp_path, capsys):
    (tmp_path / "ccase.spice").write_text((CASES / "caps_clean.spice").read_text())
    assert main(["--extracted", str(tmp_path), "--couplings", "b", "ccase"]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = [float(line.split()[2]) for line in lines]
    assert values == sorted(values, reverse=True) and sum(values) == pytest.approx(4.0)
    assert main(["--extracted", str(tmp_path), "--couplings", "x1", "ccase"]) == 1
