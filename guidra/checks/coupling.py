import sys
from pathlib import Path

from .capacitance import read_couplings
from .rings import CheckError
from .symmetry import instances_of, run

# the inputs of each laid-out cell and the nets that move with its outputs
INPUTS = {"fdota": ("inp", "inn")}
MOVING = {"fdota": ("outp", "outn", "x1", "x2", "za", "zb", "t1a", "t2a", "t1b", "t2b", "cmsp", "cmsn")}
LIMIT_FF = 2.0


def coupling(found: dict, a: str, b: str) -> float:
    return found.get((min(a, b), max(a, b)), 0.0)


def measure(cell: str, extracted: Path, pins: Path, inputs: tuple, moving: tuple) -> list[tuple]:
    """For each input and moving net: the coupling in the cell, the part that lies inside its instances'
    own extractions between the pins on those two nets, and what the top level adds."""
    _, found = read_couplings(Path(extracted) / f"{cell}.spice", cell)
    named = {net for pair in found for net in pair}
    missing = [net for net in (*inputs, *moving) if net not in named]
    if missing:
        raise CheckError(f"{cell}: no capacitance on {', '.join(missing)} in its extraction")

    own = {}
    cells = {}
    for item in instances_of(pins):
        nets = item["nets"]
        if not (set(nets.values()) & set(inputs) and set(nets.values()) & set(moving)):
            continue
        if item["cell"] not in cells:
            ports, inner = read_couplings(Path(extracted) / f"{item['cell']}.spice", item["cell"])
            absent = [port for port in nets if port not in ports]
            if absent:
                raise CheckError(f"{item['cell']} has no port {', '.join(absent)} in its extraction")
            cells[item["cell"]] = inner
        for port, net in nets.items():
            for other, partner in nets.items():
                if net in inputs and partner in moving and port != other:
                    own[net, partner] = own.get((net, partner), 0.0) + coupling(cells[item["cell"]], port, other)

    rows = []
    for net in inputs:
        for partner in moving:
            total = coupling(found, net, partner)
            inside = own.get((net, partner), 0.0)
            rows.append((net, partner, total, inside, total - inside))
    return rows


def judge(cell: str, extracted: Path, pins: Path) -> list[tuple[str, bool]]:
    if cell not in INPUTS:
        raise CheckError(f"no inputs are listed for {cell}")
    lines = []
    for net, partner, total, inside, top in measure(cell, extracted, pins, INPUTS[cell], MOVING[cell]):
        lines.append((f"{cell} {net}-{partner}: {total:.2f} fF in all, {inside:.2f} inside the instances, "
                      f"{top:.2f} added by the top level (at most {LIMIT_FF:.2f})", top <= LIMIT_FF))
    return lines


def main(argv=None) -> int:
    return run("python -m guidra.checks.coupling", judge, argv)


if __name__ == "__main__":
    sys.exit(main())
