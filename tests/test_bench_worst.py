import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"


def worst_lines(bench: str) -> list[str]:
    lines = [line for line in (BENCHES / bench).read_text().splitlines() if line.startswith("let worst")]
    assert lines, f"{bench} picks no worst value"
    return lines


def run(lines: list[str], values: list[float], tmp_path: Path) -> float:
    setup = [f"let e{index + 1} = {value}" for index, value in enumerate(values)]
    deck = "\n".join(["worst value test", "v1 a 0 1", "r1 a 0 1k", ".control", "op", *setup, *lines,
                      "echo worst = $&worst", ".endc", ".end", ""])
    path = tmp_path / "worst.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    match = re.search(r"^worst = (\S+)", out, re.M)
    assert match, out[-1000:]
    return float(match.group(1))


@pytest.mark.parametrize("bench, count", [("mirror_n_ratio.sp", 8), ("mirror_p_ratio.sp", 5)])
def test_worst_is_the_largest_wherever_it_sits(tmp_path, bench, count):
    lines = worst_lines(bench)
    for place in range(count):
        values = [0.001 * (index + 1) for index in range(count)]
        values[place] = 0.5
        assert run(lines, values, tmp_path) == pytest.approx(0.5)
    rising = [0.001 * (index + 1) for index in range(count)]
    assert run(lines, rising, tmp_path) == pytest.approx(rising[-1])
    assert run(lines, rising[::-1], tmp_path) == pytest.approx(rising[-1])
