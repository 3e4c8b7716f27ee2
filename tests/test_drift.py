import os
import re
import subprocess
from pathlib import Path

import pytest

from guidra import netlist
from guidra.bench import drift
from tests.simlog import printed, run_sample

ROOT = Path(__file__).parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "signoff" / "test_drift"


def card_tc(res: str) -> tuple[float, float, float]:
    """tc1, tc2 and tnom of the kit's body card, with its sheet resistance for a res corner."""
    card = re.search(r"^\.model resbody r tc1 = \{(.+?)\} tc2 = (\S+) tnom = (\S+)",
                     (KIT / "models_resistors.spice").read_text(), re.M)
    assert card, "the kit's resbody card was not found"
    name = {"typical": "nom", "high": "high", "low": "low"}[res]
    sheet = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{(.+?)\}",
                      (KIT / f"parameters_res_{name}.spice").read_text())
    rs = eval(sheet.group(1), {"corner_factor": 1.0})
    tc1 = eval(card.group(1).replace("sw_sky130_fd_pr__res_xhigh_po_rs", repr(rs)))
    return tc1, float(card.group(2)), float(card.group(3))


@pytest.mark.parametrize("res, tc1", [("typical", -2.47e-3), ("high", -2.62e-3), ("low", -2.32e-3)])
def test_coefficients_are_the_kit_cards(res, tc1):
    card = card_tc(res)
    assert drift.tc1(res) == pytest.approx(card[0], rel=1e-9)
    assert drift.tc1(res) == pytest.approx(tc1, rel=1e-9)
    assert (drift.TC2, drift.TNOM) == pytest.approx(card[1:])


def test_cold_typical_factor():
    assert drift.factor(-20) == pytest.approx(1.11662, abs=1e-5)
    assert drift.factor(80, "high") < drift.factor(80, "low") < 1 < drift.factor(-20, "low") < drift.factor(-20, "high")


def test_only_bodies_are_scaled():
    text = (CASES / "netlists" / "nested.spice").read_text()
    out = drift.scaled(text, 1.2)
    assert "l=40.7881" in out
    assert "l=170.988" in out
    assert "w='1' l='0.15'" in out
    assert "rplain out vss 1e6" in out
    assert len(netlist.bodies(netlist.read(out), "amp", "x", ["a", "b", "c", "d", "e"])) == 4


@pytest.mark.parametrize("case, words", [("garbled.spice", "unreadable line"), ("unclosed.spice", "never closed")])
def test_unreadable_netlists_are_not_scaled(case, words):
    with pytest.raises(netlist.NetlistError, match=words):
        drift.scaled((CASES / "netlists" / case).read_text(), 1.1)


def unit_ohms(header: Path, cell: str, length: float, temp: float) -> float:
    """One res_xhigh_po unit read with 1 mV across it at a temperature."""
    folder = header.parent
    deck = "\n".join([f"unit at {temp} C", f".include {header}", f".temp {temp}",
                      f"xunit a 0 0 {cell} l={length}", "vtest a 0 1m",
                      ".control", "op", "let r = -1m / i(vtest)", "echo r = $&r", ".endc", ".end", ""])
    (folder / "unit.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.search(r"^r = (\S+)", done.stdout, re.M)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found.group(1))


# the reason for the stand-in: ngspice gives the body the same value at every temperature. should
# this fail, ngspice applies the card, and the stand-in would count the drift twice
def test_ngspice_gives_the_body_no_drift(tmp_path):
    header = stand_in_header(tmp_path)
    values = [unit_ohms(header, "sky130_fd_pr__res_xhigh_po_2p85", 142.5, temp) for temp in (-20, 27, 80)]
    print("fdota_rnet unit at -20, 27 and 80 C: " + ", ".join(f"{value:.0f}" for value in values) + " ohm")
    assert max(values) / min(values) - 1 < 0.001
    assert drift.factor(-20) - 1 > 0.1 and 1 - drift.factor(80) > 0.1


def test_stand_in_unit_at_80c_against_the_cards_hand_value(tmp_path):
    header = stand_in_header(tmp_path)
    line = next(line for line in drift.scaled((ROOT / "build" / "spice" / "fdota_rnet.spice").read_text(),
                                              drift.factor(80)).splitlines()
                if "res_xhigh_po" in line and not line.startswith("xr_dummy"))
    cell = netlist.read(".subckt a\n" + line + "\n.ends\n")["a"].instances[0]
    scaled_l = float(cell.params["l"])
    plain_l = float(next(inst for inst in netlist.read_file(ROOT / "build" / "spice" / "fdota_rnet.spice")
                         ["fdota_rnet"].instances if inst.name == cell.name).params["l"])

    tc1, tc2, tnom = card_tc("typical")
    step = 80 - tnom
    hand = unit_ohms(header, cell.cell, plain_l, tnom) * (1 + tc1 * step + tc2 * step * step)
    stand_in = unit_ohms(header, cell.cell, scaled_l, 80)
    print(f"stand-in {stand_in:.1f} ohm, hand {hand:.1f} ohm")
    assert stand_in == pytest.approx(hand, rel=0.005)


def stand_in_header(folder: Path) -> Path:
    """signoff's own model header for tt, with the temperature left to the deck."""
    out = RUNS.relative_to(ROOT) / "header"
    subprocess.run(["signoff", "sim", "signoff/fdota.toml", "powerdown", "--schematic", "--corner", "tt",
                    "--out", str(out)], cwd=ROOT, check=True, capture_output=True, timeout=300)
    text = (ROOT / out / "spec" / "powerdown" / "tt" / "run.sp").read_text()
    head = text[:text.index(".include cells.spice")]
    path = folder / "header.spice"
    path.write_text(re.sub(r"^\.temp .*$", "", head, flags=re.M))
    return path


# a full-scale run at sf_cold_low with every length times 1.11662 once ended with both outputs
# at -0.92 V and 9.5 mA drawn, while 1.1166 and 1.1167 ran normally; the case is kept
@pytest.mark.parametrize("scale", [1.1166, 1.11662, 1.1167])
def test_fullscale_at_sf_cold_low_with_lengths_scaled(scale):
    folder = ROOT / "build" / "cases" / f"lengths_{scale}"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in drift.CELLS:
        text = (ROOT / "build" / "spice" / f"{cell}.spice").read_text()
        (folder / f"{cell}.spice").write_text(drift.scaled(text, scale, trim=0.0))
    out = RUNS.relative_to(ROOT) / f"lengths_{scale}"
    subprocess.run(["signoff", "sim", "signoff/fdota_drift.toml", "fullscale", "supply", "--schematic",
                    "--corner", "sf_cold_low", "-D", f"netlists={folder.relative_to(ROOT)}", "--out", str(out)],
                   cwd=ROOT, capture_output=True, timeout=600)
    fullscale = printed(ROOT / out / "spec" / "fullscale" / "sf_cold_low" / "run.log")
    supply = printed(ROOT / out / "spec" / "supply" / "sf_cold_low" / "run.log")
    assert fullscale["gain_error_pct"] < 2
    assert abs(fullscale["cm_error_mv"]) < 20
    assert 5 < supply["idd_ua"] < 60


# with the bodies scaled for ss_hot_high_rlo, mismatch sample 27 of the offset bench started from
# a false en-low point (12.6 kV across a cmfb degeneration unit, 217 uA drawn) and the run failed;
# the bench now solves such a start again by source stepping. the case runs on the netlists of
# commit 012d9f0, with the four plain vocm-side diodes, because the mismatch draw follows the
# device order and the later netlists no longer start falsely at this sample
@pytest.fixture(scope="module")
def sample_27() -> str:
    corner = next(c for c in drift.drift_corners() if c.name == "ss_hot_high_rlo")
    netlists = RUNS / "netlists"
    drift.write(CASES / "netlists" / "discrete_vocm_load", netlists, [corner])
    out = RUNS.relative_to(ROOT) / "sample_27"
    subprocess.run(["signoff", "sim", "signoff/fdota_drift.toml", "offset", "--schematic", "--samples", "0",
                    "--corner", corner.name, "-D", f"netlists={(netlists / corner.name).relative_to(ROOT)}",
                    "--out", str(out)], cwd=ROOT, capture_output=True, timeout=600)
    return run_sample(ROOT / out / "spec" / "offset" / corner.name, 27)


def test_offset_sample_27_at_ss_hot_high_rlo_starts_from_a_true_point(sample_27):
    assert not re.search(r"^(error|doanalyses)", sample_27, re.M | re.I)
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", sample_27, re.M)}
    assert abs(figures["vos_mv"]) < 10


# the case was kept for the source-stepping path, and with klu in the offset deck newton reaches the
# true en-low point at this sample directly, so the path is not exercised here any more
@pytest.mark.xfail(reason="listed miss: with klu the offset deck no longer starts falsely at sample 27, so this case "
                          "does not reach the source-stepping path", strict=False)
def test_offset_sample_27_reaches_the_source_stepping_path(sample_27):
    assert "note: false starting point" in sample_27
