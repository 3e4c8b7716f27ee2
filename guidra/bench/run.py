import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+) = ([-+0-9.eE]+)\s*$")
NGSPICE_MINUTES = 20


class BenchError(RuntimeError):
    """A bench run that failed; it is never read as a figure."""


def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def ngspice(deck: str, folder: Path, name: str) -> dict[str, float]:
    """Run one deck in batch mode and return what it printed as 'name = number'."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "doanalyses"))]
    if done.returncode or errors:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(errors[:3])}")
    failed = [line for line in log.splitlines() if line.startswith("failed run")]
    if failed:
        raise BenchError(f"{name}: {failed[0]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main(run) -> int:
    try:
        for name, value in run().items():
            print(f"{name} = {value:.6g}")
    except (BenchError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0
