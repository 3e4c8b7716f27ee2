import math
import re
import subprocess
from pathlib import Path

import pytest

from tests.simlog import run_sample, value

ROOT = Path(__file__).parent.parent
RUNS = ROOT / "build" / "signoff" / "fdota.sim.residual+cmrr" / "spec"
TONE = 0.1
GAIN = 10


def residual_from_cmrr(cmrr_db: float) -> float:
    """Differential residual in uV that a 100 mV tone leaves at a given closed-loop CMRR."""
    return TONE * GAIN / 10 ** (cmrr_db / 20) * 1e6


def test_conversion_is_sixty_db_for_a_millivolt():
    assert residual_from_cmrr(60) == pytest.approx(1000)
    assert residual_from_cmrr(80) < residual_from_cmrr(60)


@pytest.fixture(scope="module")
def two_samples():
    subprocess.run(["signoff", "sim", "signoff/fdota.toml", "residual", "cmrr", "--schematic", "--samples", "2"],
                   cwd=ROOT, check=True, capture_output=True, timeout=900)
    return RUNS


@pytest.mark.parametrize("sample", [1, 2])
def test_residual_and_cmrr_agree_within_1_db(two_samples, sample):
    residual = value(two_samples / "residual" / f"tt_sample_{sample}" / "run.log", "vres_uv")
    cmrr = value(two_samples / "cmrr" / f"tt_sample_{sample}" / "run.log", "cmrr_db")
    assert abs(20 * math.log10(residual / residual_from_cmrr(cmrr))) <= 1


@pytest.mark.parametrize("sample", [1, 2])
def test_window_holds_whole_periods(two_samples, sample):
    periods = value(two_samples / "residual" / f"tt_sample_{sample}" / "run.log", "window_periods")
    assert periods > 0
    assert periods == pytest.approx(round(periods), abs=1e-6)


def fitted_amplitude(path, start: float, stop: float) -> float:
    """500 Hz amplitude of the differential output by least squares, with an offset and a drift."""
    import numpy

    data = numpy.loadtxt(path)
    time, vod = data[:, 0], data[:, 1] - data[:, 3]
    inside = (time >= start - 1e-9) & (time <= stop + 1e-9)
    t = time[inside]
    phase = 2 * numpy.pi * 500 * t
    basis = numpy.column_stack([numpy.ones_like(t), t - t.mean(), numpy.sin(phase), numpy.cos(phase)])
    coefficients, *_ = numpy.linalg.lstsq(basis, vod[inside], rcond=None)
    return float(numpy.hypot(coefficients[2], coefficients[3]))


@pytest.mark.parametrize("sample", [1, 2])
def test_residual_against_a_fitted_sine(two_samples, sample):
    folder = two_samples / "residual" / f"tt_sample_{sample}"
    residual = value(folder / "run.log", "vres_uv")
    # the last three quarters of the period, which is no whole number of periods
    fitted = fitted_amplitude(folder / "residual.txt", 0.54e-3, 2.04e-3) * 1e6
    assert residual == pytest.approx(fitted, rel=0.05)


# mismatch sample 12 at ff_cold_high_rhi stopped at the enable edge on a time step too small. the
# case runs on the netlists of commit 012d9f0, where it was found, because the mismatch draw
# follows the device order
def test_residual_sample_12_at_ff_cold_high_rhi_runs_through():
    out = "build/signoff/test_residual/sample_12"
    subprocess.run(["signoff", "sim", "signoff/fdota.toml", "residual", "--schematic", "--samples", "0",
                    "--corner", "ff_cold_high_rhi", "-D", "netlists=tests/cases/netlists/discrete_vocm_load",
                    "--out", out], cwd=ROOT, capture_output=True, timeout=900)
    printed = run_sample(ROOT / out / "spec" / "residual" / "ff_cold_high_rhi", 12)
    assert not re.search(r"^(error|doanalyses)", printed, re.M | re.I)
    residual = re.search(r"^vres_uv = (\S+)$", printed, re.M)
    assert residual and 0 < float(residual.group(1)) < 1000
