import re
from pathlib import Path


def printed(log: Path) -> dict:
    """Every 'name = number' line that a bench printed into its run log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def value(log: Path, name: str) -> float:
    values = printed(log)
    assert name in values, f"{log} does not print {name}"
    return values[name]
