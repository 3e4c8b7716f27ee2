import re
import subprocess
from pathlib import Path

import pytest

from tests.simlog import printed

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
BUILT = ROOT / "build" / "cases"
CELLS = ("fdota", "fdota_rnet", "fdota_g10")

FIGURES = {
    "supply": "idd_ua", "startup": "settle_us", "fullscale": "gain_error_pct", "offset": "vos_mv",
    "residual": "vres_uv", "powerdown": "ipd_na", "openloop": "gain_db", "loopdiff": "pm_deg",
    "loopcm": "pm_deg", "noise": "vn_nv", "cmrr": "cmrr_db", "psrr": "psrr_db",
}
TRANSIENT = {"supply", "startup", "fullscale", "offset", "residual"}

# what each case must give: a figure or a failed run, by bench
EXPECTED = {
    "below_rail": {bench: "failed" for bench in FIGURES},
    "hungry": {bench: "failed" for bench in FIGURES},
    "near_rail": {bench: "figure" if bench in TRANSIENT else "failed" for bench in FIGURES},
    "fed": {bench: "figure" for bench in FIGURES},
}


def with_case(text: str, lines: str) -> str:
    """The netlist with a case's lines added to the fdota subcircuit."""
    match = re.search(r"^\.SUBCKT fdota\n.*?^\.ENDS", text, re.M | re.S)
    assert match, "no fdota subcircuit"
    return text[:match.end() - len(".ENDS")] + lines + text[match.end() - len(".ENDS"):]


@pytest.fixture(scope="module")
def runs():
    folders = {}
    for case in EXPECTED:
        folder = BUILT / case
        folder.mkdir(parents=True, exist_ok=True)
        lines = (CASES / f"{case}.spice").read_text()
        for cell in CELLS:
            text = (ROOT / "build" / "spice" / f"{cell}.spice").read_text()
            (folder / f"{cell}.spice").write_text(with_case(text, lines) if cell != "fdota_rnet" else text)
        out = Path("build") / "signoff" / "test_failed_runs" / case
        subprocess.run(["signoff", "sim", "tests/cases/benches/cases.toml", *FIGURES, "--schematic",
                        "--corner", "tt", "--samples", "0", "-D", f"netlists={folder.relative_to(ROOT)}",
                        "--out", str(out)], cwd=ROOT, capture_output=True, timeout=1800)
        folders[case] = ROOT / out / "spec"
    return folders


@pytest.mark.parametrize("case, bench", [(case, bench) for case in EXPECTED for bench in FIGURES])
def test_failed_runs_print_no_figure(runs, case, bench):
    folder = runs[case] / bench / "tt"
    log = folder / ("command.log" if bench == "noise" else "run.log")
    text = log.read_text()
    if bench == "noise":
        text += (folder / "noise.out").read_text()
    figure = printed(log).get(FIGURES[bench])
    if EXPECTED[case][bench] == "failed":
        assert figure is None
        assert "failed run" in text
    else:
        assert figure is not None
        assert "failed run" not in text
