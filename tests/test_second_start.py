import shutil
import subprocess
from pathlib import Path

import pytest

from tests.simlog import printed

ROOT = Path(__file__).parent.parent
CONFIG = "tests/cases/benches/second_start.toml"
COPIES = ROOT / "build" / "cases" / "second_start"
OUT = Path("build") / "signoff" / "test_second_start"

# figure of each AC bench and how far the two starts may differ
FIGURES = {
    "openloop": ("openloop.sp", "gain_db", 0.05),
    "loopdiff": ("loop_diff.sp", "pm_deg", 0.05),
    "loopcm": ("loop_cm.sp", "pm_deg", 0.05),
    "cmrr": ("cmrr.sp", "cmrr_db", 0.1),
    "psrr": ("psrr.sp", "psrr_db", 0.1),
}

FORCED = "* deliberate test change: the first operating point is taken as false, so the second start runs\n"


def forced_copy(text: str) -> str:
    """The deck with its first rail check made to fail whatever the operating point."""
    assert text.count("let off_rails = (") == 2, "the deck has not two rail checks"
    text = text.replace("let off_rails = (", "let off_rails = 1 + 0 * (", 1)
    title, rest = text.split("\n", 1)
    return f"{title}\n{FORCED}{rest}"


def simulate(out: Path, *settings: str, corner: str = "tt", config: str = CONFIG, names=tuple(FIGURES),
             samples: int = 2) -> Path:
    subprocess.run(["signoff", "sim", config, *names, "--schematic", "--corner", corner, "--samples", str(samples),
                    *settings, "--out", str(out)], cwd=ROOT, capture_output=True, timeout=1800)
    return ROOT / out / "spec"


@pytest.fixture(scope="module")
def runs():
    shutil.rmtree(COPIES, ignore_errors=True)
    COPIES.mkdir(parents=True)
    for deck, _, _ in FIGURES.values():
        (COPIES / deck).write_text(forced_copy((ROOT / "benches" / deck).read_text()))
    return (simulate(OUT / "first", "-D", "benches=benches"),
            simulate(OUT / "second", "-D", f"benches={COPIES.relative_to(ROOT)}"))


def sample_logs(spec: Path, bench: str):
    logs = sorted((spec / bench).glob("tt*/run.log"))
    assert logs, f"{spec / bench}: no run"
    return logs


@pytest.mark.parametrize("bench", FIGURES)
def test_second_start_gives_the_figure_of_the_first(runs, bench):
    first, second = runs
    _, figure, tolerance = FIGURES[bench]
    for direct, again in zip(sample_logs(first, bench), sample_logs(second, bench), strict=True):
        assert "note:" in again.read_text(), f"{again}: the second start did not run"
        assert "note:" not in direct.read_text()
        ours, theirs = printed(direct).get(figure), printed(again).get(figure)
        assert ours is not None and theirs is not None, f"{bench}: no {figure}"
        assert abs(ours - theirs) <= tolerance, f"{bench}: {ours} from the first start, {theirs} from the second"


def test_forced_copy_refuses_a_deck_without_two_checks():
    with pytest.raises(AssertionError):
        forced_copy("title\nop\nlet off_rails = (v(a) gt 1)\n")


def test_openloop_false_source_stepping_start_at_a_crossing():
    # source stepping settles outside the rails on the schematic at this crossing
    spec = simulate(OUT / "crossing", corner="x_ff_cold_high_rhigh",
                    config="signoff/fdota_crossings.toml", names=("openloop",), samples=0)
    log = spec / "openloop" / "x_ff_cold_high_rhigh" / "run.log"
    text = log.read_text()
    assert "note: newton from the node guesses" in text
    assert "failed run" not in text
    assert 60 <= printed(log)["gain_db"] <= 80
