import subprocess
from pathlib import Path

import pytest

from tests.simlog import printed

ROOT = Path(__file__).parent.parent
RUNS = ROOT / "build" / "signoff" / "primitives.sim.rnetcm" / "spec" / "rnetcm"


def hand_cm_to_dm(r1p, r2p, r1n, r2n):
    """Closed-loop d(outp - outn)/d(common-mode input) for an ideal amplifier."""
    kp, kn = r2p / r1p, r2n / r1n
    return 2 * (kp - kn) / (2 + kp + kn)


def test_hand_formula_is_ten_elevenths_of_the_ratio_mismatch():
    assert hand_cm_to_dm(1.0, 10.1, 1.0, 10.0) == pytest.approx(10 / 11 * 0.01, rel=1e-2)
    assert hand_cm_to_dm(1.0, 10.0, 1.0, 10.1) < 0 < hand_cm_to_dm(1.0, 10.1, 1.0, 10.0)


def test_one_sample_of_the_rnet_bench_matches_the_hand_calculation():
    subprocess.run(["signoff", "sim", "signoff/primitives.toml", "rnetcm", "--samples", "2"],
                   cwd=ROOT, check=True, capture_output=True, timeout=600)
    log = RUNS / "tt_sample_1" / "run.log"
    values = printed(log)
    for name in ("r1p", "r2p", "r1n", "r2n", "cmdm_signed_pct"):
        assert name in values, f"{log} does not print {name}"
    assert values["r2p"] / values["r1p"] == pytest.approx(10, rel=0.02)
    hand = hand_cm_to_dm(values["r1p"], values["r2p"], values["r1n"], values["r2n"]) * 100
    assert abs(hand) > 0.01, "the sample shows no mismatch to compare"
    assert values["cmdm_signed_pct"] == pytest.approx(hand, rel=0.05)
