from pathlib import Path

import pytest

from guidra.bench import netcap
from guidra.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netcap"


def test_pieces_and_coupling_count_on_both_nets():
    caps = netcap.caps_of(CASES / "pieces.spice", ["x1", "x2"])
    # x1: 10 + 2.5 + 0.5 coupling + 1 between its own pieces; x2: 12 + 0.5 coupling
    assert caps["x1"] == pytest.approx(14.0)
    assert caps["x2"] == pytest.approx(12.5)


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2p", 2e-12), ("3e-15", 3e-15), ("4.0fF", 4e-15)])
def test_values(text, farads):
    assert netcap.farads(text, "here") == pytest.approx(farads)


@pytest.mark.parametrize("case", ["garbled.spice", "short.spice", "nocap.spice", "absent.spice"])
def test_unreadable_netlists_fail(case):
    with pytest.raises(NetlistError):
        netcap.caps_of(CASES / case, ["x1"])


def test_missing_net_fails():
    with pytest.raises(NetlistError, match="no capacitance on x3"):
        netcap.caps_of(CASES / "pieces.spice", ["x1", "x3"])


def test_command_exits_nonzero_on_a_missing_net(capsys):
    assert netcap.main([str(CASES / "pieces.spice"), "x1"]) == 0
    assert "x1 = 14.00" in capsys.readouterr().out
    assert netcap.main([str(CASES / "pieces.spice"), "x9"]) == 1
