import argparse
import sys
from collections import defaultdict
from pathlib import Path

from .. import netlist
from .rings import CheckError

# magic names the other pieces of a net NET__label..., and its inner nets net_...
PIECE = "__"


def net_of(node: str) -> str:
    return node.split(PIECE)[0]


def farads(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: capacitance '{text}' is not a number in farads") from None
    if not 0 <= value < 1e-9:
        raise CheckError(f"{where}: capacitance {text} F is out of range")
    return value


def port_capacitance(path: Path, cell: str) -> dict[str, float]:
    """Total extracted capacitance on every port net of one cell in fF, to every other net and the substrate."""
    ports, total = read_capacitance(path, cell)
    return {port: total.get(port, 0.0) for port in ports}


def net_capacitance(path: Path, cell: str, nets: list[str]) -> dict[str, float]:
    """The same for named nets of the cell, inner ones too; a net with no capacitor at all fails."""
    _, total = read_capacitance(path, cell)
    missing = [net for net in nets if net not in total]
    if missing:
        raise CheckError(f"{path}: no capacitance on {', '.join(missing)} in {cell}")
    return {net: total[net] for net in nets}


def read_capacitance(path: Path, cell: str) -> tuple[list[str], dict[str, float]]:
    """Ports of the cell and the total capacitance on each of its nets in fF.

    A capacitor between two pieces of the same net adds nothing.
    """
    ports, couplings = read_couplings(path, cell)
    total = defaultdict(float)
    for (a, b), value in couplings.items():
        total[a] += value
        total[b] += value
    return ports, dict(total)


def read_couplings(path: Path, cell: str) -> tuple[list[str], dict[tuple[str, str], float]]:
    """Ports of the cell and the capacitance between every two of its nets in fF, keyed by the two
    names in sorted order.
    """
    path = Path(path)
    try:
        text = netlist.text_of(path)
        lines = netlist.logical_lines(text)
    except netlist.NetlistError as error:
        raise CheckError(str(error)) from error
    ports = None
    closed = False
    total = defaultdict(float)
    for number, line in lines:
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            if tokens[1] == cell:
                ports = tokens[2:]
            continue
        if head == ".ends":
            if ports is not None and not closed:
                closed = True
            continue
        if ports is None or closed or head[0] != "c":
            continue
        if len(tokens) < 4:
            raise CheckError(f"{where}: unreadable capacitor '{line[:60]}'")
        a, b = net_of(tokens[1]), net_of(tokens[2])
        value = farads(tokens[3], where)
        if a != b:
            total[min(a, b), max(a, b)] += value
    if ports is None or not closed:
        raise CheckError(f"{path}: no complete subcircuit {cell}")
    return ports, {pair: value * 1e15 for pair, value in total.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m guidra.checks.capacitance")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--nets", help="comma-separated nets in place of the ports, inner ones too")
    parser.add_argument("--couplings", help="comma-separated nets whose capacitance to every other net is printed")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            path = args.extracted / f"{cell}.spice"
            if args.couplings:
                lines = couplings_of(path, cell, args.couplings.split(","))
            else:
                found = net_capacitance(path, cell, args.nets.split(",")) if args.nets else \
                    port_capacitance(path, cell)
                lines = [f"{port} {value:.2f} fF" for port, value in found.items()]
        except CheckError as error:
            print(f"ERROR {cell}: {error}")
            return 1
        for line in lines:
            print(f"{cell} {line}")
    return 0


def couplings_of(path: Path, cell: str, nets: list[str]) -> list[str]:
    """One line for each named net and each other net it couples to, largest first."""
    _, found = read_couplings(path, cell)
    lines = []
    for net in nets:
        row = sorted(((value, b if a == net else a) for (a, b), value in found.items() if net in (a, b)),
                     key=lambda item: (-item[0], item[1]))
        if not row:
            raise CheckError(f"{path}: no capacitance on {net} in {cell}")
        lines += [f"{net}-{other} {value:.2f} fF" for value, other in row]
    return lines


if __name__ == "__main__":
    sys.exit(main())
