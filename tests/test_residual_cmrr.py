import math
import subprocess
from pathlib import Path

import pytest

from tests.simlog import value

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
