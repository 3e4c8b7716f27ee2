import math
import re
import subprocess
from pathlib import Path

import pytest

from guidra import netlist, sizing
from guidra.bench import noise
from guidra.bench.run import BenchError
from tests.simlog import printed, value

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"
RUNS = ROOT / "build" / "signoff" / "test_noise"
BOLTZMANN = 1.380649e-23


def test_units_are_named_as_ngspice_flattens_them():
    subckts = netlist.read_file(CASES / "nested.spice")
    found = netlist.bodies(subckts, "amp", "xdut", ["vip", "outp", "en", "vdd", "vss"])
    ends = {body.path: (body.r0, body.r1, body.sub) for body in found}
    assert ends == {
        "xdut.xstage.xdiv.xr_upper": ("xdut.xstage.top", "outp", "vss"),
        "xdut.xstage.xdiv.xr_lower": ("outp", "vss", "vss"),
        "xdut.xstage.xdiv.xr_dummy": ("vss", "vss", "vss"),
        "xdut.xr_load": ("outp", "vss", "vss"),
    }


def test_quoted_values_with_spaces_stay_whole():
    subckts = netlist.read_file(CASES / "nested.spice")
    switch = subckts["stage"].instances[0]
    assert switch.cell == "sky130_fd_pr__pfet_01v8"
    assert switch.params["ad"] == "int((nf+1)/2) * w/nf * 0.29"


DECK_HINTS = ".nodeset v(xdut.xamp.top)=0.9 v(xdut.xstage.top)=0.8 v(xdut.in)=0.9\n"


def test_hints_take_the_flat_names_of_an_extracted_netlist():
    flat = netlist.read_file(CASES / "flat.spice")
    assert noise.flat_names(DECK_HINTS, flat, "amp", "xdut") == \
        ".nodeset v(xdut.xamp_top)=0.9 v(xdut.xstage_top)=0.8 v(xdut.in)=0.9\n"


def test_a_unit_between_two_pieces_of_one_net_gets_no_noise_source():
    bodies = noise.noisy_bodies_of(netlist.read_file(CASES / "flat.spice"), "amp", "xdut",
                                   ["vip", "outp", "en", "vdd", "vss"])
    assert sorted(body.path for body in bodies) == ["xdut.x1", "xdut.x2"]


def test_hints_keep_the_names_of_a_schematic():
    nested = netlist.read_file(CASES / "nested.spice")
    renamed = noise.flat_names(DECK_HINTS, nested, "amp", "xdut")
    assert "v(xdut.xstage.top)" in renamed and "v(xdut.xamp_top)" in renamed


def test_shorted_dummies_get_no_noise_source():
    bodies = noise.noisy_bodies_of(netlist.read_file(CASES / "nested.spice"), "amp", "xdut",
                                   ["vip", "outp", "en", "vdd", "vss"])
    assert sorted(body.path for body in bodies) == [
        "xdut.xr_load", "xdut.xstage.xdiv.xr_lower", "xdut.xstage.xdiv.xr_upper"]


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "unreadable line"),
    ("unclosed.spice", "never closed"),
    ("missing.spice", "no such netlist"),
])
def test_unreadable_netlists_fail(case, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.read_file(CASES / case)


@pytest.mark.parametrize("case, words", [
    ("wrong_ports.spice", "nodes for the 3 ports"),
    ("two_terminal_body.spice", "three terminals"),
])
def test_miswired_netlists_fail(case, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.bodies(netlist.read_file(CASES / case), "amp", "xdut", ["vip", "outp", "vss"])


def test_a_netlist_without_units_fails():
    with pytest.raises(BenchError, match="no res_xhigh_po body"):
        noise.noisy_bodies_of(netlist.read_file(CASES / "no_body.spice"), "amp", "xdut", ["vip", "outp", "vss"])


def test_injector_carries_the_units_ends_and_value():
    body = netlist.Body("xdut.xr", "outp", "xdut.n1", "vss", "sky130_fd_pr__res_xhigh_po_0p69", (("l", "9"),))
    text = noise.injectors([body], [28388.4])
    assert "rbody0 nbody0 0 28388.4" in text
    assert "fbody0 outp xdut.n1 vbody0 {bodies}" in text


@pytest.fixture(scope="module")
def noise_runs():
    subprocess.run(["signoff", "sim", "signoff/fdota.toml", "noise", "--schematic", "--corner", "tt,ss_hot_low",
                    "--out", str(RUNS.relative_to(ROOT))], cwd=ROOT, check=True, capture_output=True, timeout=600)
    return RUNS / "spec" / "noise"


def test_bench_at_tt_agrees_with_the_hand_sum(noise_runs):
    figures = printed(noise_runs / "tt" / "command.log")
    hand_resistors = sizing.resistor_noise() * 1e9
    hand = math.hypot(figures["vn_devices_nv"], hand_resistors)
    assert figures["vn_nv"] == pytest.approx(hand, rel=0.10)
    assert figures["vn_bodies_nv"] == pytest.approx(hand_resistors, rel=0.05)
    # 14 in fdota_rnet, 8 in res_vocm, 4 in res_cmdeg, 2 in each res_rz and 2 in res_bias
    assert figures["bodies"] == 32


def test_bodies_add_more_noise_where_it_is_hot(noise_runs):
    tt = value(noise_runs / "tt" / "command.log", "vn_bodies_nv")
    hot = value(noise_runs / "ss_hot_low" / "command.log", "vn_bodies_nv")
    # 4kTR with R 15 % up and T from 300 K to 353 K
    assert hot / tt == pytest.approx(math.sqrt(1.15 * 353.15 / 300.15), rel=0.03)


def test_one_unit_with_its_injector_gives_4ktr(noise_runs, tmp_path):
    header = (noise_runs / "tt" / "header.spice").read_text()
    header = re.sub(r"^\.temp .*$", ".temp 80", header, flags=re.M)
    (tmp_path / "header.spice").write_text(header)
    body = netlist.Body("xunit", "a", "0", "0", "sky130_fd_pr__res_xhigh_po_0p69", (("l", "9"),))
    deck = "\n".join([
        "one unit", ".include header.spice", body.line("xunit", "a", "0", "0"),
        "itest 0 a dc 1n ac 1", ".include bodies.spice",
        ".control", "op", "let ohms = v(a) / 1n", "echo ohms = $&ohms",
        "noise v(a) itest lin 1 1k 1k", "let density = onoise_spectrum", "echo density = $&density",
        ".endc", ".end", ""])
    (tmp_path / "bodies.spice").write_text(noise.injectors([body], [28000.0]))
    (tmp_path / "unit.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    ohms = figures["ohms"]
    # the unit's own noise is missing, so its density is the injector's 4kT/R times the unit
    expected = math.sqrt(4 * BOLTZMANN * (80 + 273.15) / 28000.0) * ohms
    assert figures["density"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("words", ["Error: no such vector x", "doAnalyses: iteration limit reached"])
def test_an_ngspice_error_fails_the_bench(tmp_path, monkeypatch, words):
    from guidra.bench import run

    deck = f"an error\n.control\necho {words}\necho vn_nv = 70\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice failed"):
        run.ngspice(deck, tmp_path, "broken")


def test_a_missing_setting_fails_the_bench(monkeypatch):
    from guidra.bench import run

    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST is not set"):
        run.setting("SIGNOFF_NETLIST")
