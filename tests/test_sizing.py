import re
import subprocess
from pathlib import Path

import pytest

from guidra import sizing
from guidra.bench import drift

ROOT = Path(__file__).parent.parent


def parse(text: str) -> dict:
    """Figures printed by signoff sim: {(bench, corner): {name: value}} and sigmas under 'sigma'."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) (\w+)( mismatch)?: (.*)$", line)
        if not match or match.group(2) == "row":
            continue
        bench, corner, mismatch, rest = match.groups()
        key = (bench, corner, "sigma") if mismatch else (bench, corner)
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            spread = re.fullmatch(r"\S+\.\.\S+\(sigma (\S+)\)", value)
            if mismatch and spread:
                found.setdefault(key, {})[name] = float(spread.group(1))
            elif not mismatch and re.fullmatch(r"[-+0-9.eE]+", value):
                found.setdefault(key, {})[name] = float(value)
    return found


def simulate(*args: str, config: str = "signoff/fdota.toml") -> dict:
    result = subprocess.run(["signoff", "sim", config, *args, "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    figures = parse(result.stdout)
    assert figures, result.stdout[-2000:] + result.stderr[-2000:]
    return figures


def simulate_with_drift(bench: str, corners: list) -> dict:
    """A bench at hot and cold corners on the stand-in netlists, whose bodies carry the card's drift
    as the hand budget does; each corner has its own netlists, so each runs on its own."""
    netlists = ROOT / "build" / "signoff" / "test_sizing" / "netlists"
    drift.write(ROOT / "build" / "spice", netlists, corners)
    figures = {}
    for corner in corners:
        figures.update(simulate(bench, "--corner", corner.name, "--samples", "0", "-j", "1",
                                "-D", f"netlists={(netlists / corner.name).relative_to(ROOT)}",
                                "--out", f"build/signoff/test_sizing/{corner.name}",
                                config="signoff/fdota_drift.toml"))
    return figures


@pytest.fixture(scope="module")
def simulated():
    figures = simulate("openloop", "loopdiff", "startup", "supply", "--corner", "tt", "--samples", "0")
    figures.update(simulate_with_drift("supply", drift.drift_corners()))
    figures.update(simulate("offset", "--samples", "40"))
    return figures


def within(hand: float, measured: float, factor: float) -> bool:
    return measured / factor <= hand <= measured * factor


def test_parse_reads_corners_and_sigmas():
    text = ("supply tt: idd_ua=31.459, vod_mv=99.5\n"
            "offset tt mismatch: vos_mv=-2.39..3.2(sigma 1.22)\n"
            "row supply_current, met on the schematic: 44.1 uA (at most 60)\n")
    figures = parse(text)
    assert figures[("supply", "tt")] == {"idd_ua": 31.459, "vod_mv": 99.5}
    assert figures[("offset", "tt", "sigma")] == {"vos_mv": 1.22}
    assert len(figures) == 2


def test_within_catches_a_factor_of_two_either_way():
    assert within(1.25, 1.0, 1.3) and not within(2.0, 1.0, 1.3) and not within(0.5, 1.0, 1.3)


# the hot and cold corners are held on the drift stand-in, because the hand budget counts the
# body drift that ngspice leaves out
@pytest.mark.parametrize("corner", sizing.CORNERS, ids=lambda c: c.name)
def test_supply_current_at_every_corner(simulated, corner):
    measured = simulated[("supply", corner.name)]["idd_ua"]
    assert within(sizing.supply_current(corner) * 1e6, measured, 1.3)


def test_open_loop_gain_within_3_db(simulated):
    assert abs(sizing.open_loop_gain_db() - simulated[("openloop", "tt")]["gain_db"]) <= 3


def test_crossover_within_30_percent(simulated):
    assert within(sizing.crossover() / 1e6, simulated[("loopdiff", "tt")]["fc_mhz"], 1.3)


def test_differential_phase_margin_within_10_degrees(simulated):
    assert abs(sizing.phase_margin_diff() - simulated[("loopdiff", "tt")]["pm_deg"]) <= 10


def test_offset_sigma_within_30_percent(simulated):
    assert within(sizing.offset_sigma() * 1e3, simulated[("offset", "tt", "sigma")]["vos_mv"], 1.3)


def test_startup_within_50_percent(simulated):
    assert within(sizing.startup_time() * 1e6, simulated[("startup", "tt")]["settle_us"], 1.5)


def test_cmfb_authority_covers_mismatch_and_corner_spread():
    assert sizing.cmfb_authority() >= sizing.cmfb_authority_needed()


def test_resistor_noise_is_the_plans():
    assert sizing.resistor_noise() * 1e9 == pytest.approx(43, abs=2)


def test_body_drift_is_the_cards_at_the_cold_typical_corner():
    assert sizing.body_drift(-20) == pytest.approx(1.11662, abs=1e-5)
    assert sizing.body_drift(25, "high") == 1


def test_unit_resistor_is_the_kits():
    assert sizing.resistor_unit(2.85, 142.5) == pytest.approx(102.05e3, rel=0.01)
