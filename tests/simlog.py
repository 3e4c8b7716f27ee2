import os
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


def run_sample(folder: Path, seed: int, timeout: int = 900) -> str:
    """Run the nominal deck that signoff sim left in a run folder again as one mismatch sample, with
    ngspice started as signoff starts it; returns what ngspice printed."""
    import subprocess

    folder = Path(folder)
    deck = (folder / "run.sp").read_text()
    deck = deck.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    deck, seeds = re.subn(r"\.option seed=\d+", f".option seed={seed}", deck)
    assert seeds >= 1, f"{folder}: no seed in the deck"
    (folder / f"sample_{seed}.sp").write_text(deck)
    init = folder.parents[2] / "spice"
    assert (init / ".spiceinit").is_file(), f"{init}: no .spiceinit"
    done = subprocess.run(["ngspice", "-b", f"sample_{seed}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    return done.stdout + done.stderr
