import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from .. import netlist
from . import report
from .rings import CheckError

RESISTOR = re.compile(r"^sky130_fd_pr__res_(xhigh|high)_po_(\d+)p(\d+)$", re.I)
ELEMENTS = set("RCLMDQXVIEGFHBKJTSWOUYN")
TOLERANCE_UM = 0.005


def logical_lines(text: str) -> list[tuple[int, str]]:
    try:
        return netlist.logical_lines(text)
    except netlist.NetlistError as error:
        raise CheckError(str(error)) from error


def number(text: str, where: str) -> float:
    value = text.strip("'\"{}")
    scale = {"u": 1.0, "um": 1.0}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", value)
    if not match or match.group(2).lower() not in ("", *scale):
        raise CheckError(f"{where}: '{text}' is not a length in um")
    return float(match.group(1))


def resistors(path: Path, cell: str) -> Counter:
    """(model, W, L) of every kit resistor in one subcircuit, counted with its multiplier."""
    path = Path(path)
    try:
        text = netlist.text_of(path)
    except netlist.NetlistError as error:
        raise CheckError(str(error)) from error
    found = Counter()
    inside = False
    closed = False
    for line_number, line in logical_lines(text):
        where = f"{path}:{line_number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            inside = tokens[1] == cell
            continue
        if head == ".ends":
            if inside:
                closed = True
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        if head[0].upper() not in ELEMENTS or len(tokens) < 3:
            raise CheckError(f"{where}: unreadable line '{line[:60]}'")
        if head[0] != "x":
            continue
        params = {}
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                params[key.lower()] = value
            elif params:
                raise CheckError(f"{where}: '{token}' after the parameters")
            else:
                positional.append(token)
        model = positional[-1] if positional else ""
        match = RESISTOR.match(model)
        if not match:
            continue
        if "l" not in params:
            raise CheckError(f"{where}: resistor {tokens[0]} has no l")
        width = float(f"{match.group(2)}.{match.group(3)}")
        if "w" in params:
            width = number(params["w"], where)
        length = number(params["l"], where)
        count = 1
        for key in ("m", "mult"):
            if key in params:
                multiplier = number(params[key], where)
                if multiplier != int(multiplier) or multiplier < 1:
                    raise CheckError(f"{where}: multiplier {params[key]} is not a whole number")
                count *= int(multiplier)
        found[(model.lower(), width, length)] += count
    if not closed:
        raise CheckError(f"{path}: no complete subcircuit {cell}")
    return found


def compare(schematic: Counter, extracted: Counter) -> list[str]:
    faults = []
    left = Counter(extracted)
    for (model, width, length), count in sorted(schematic.items()):
        for _ in range(count):
            match = next((key for key in sorted(left) if left[key] and key[0] == model
                          and abs(key[1] - width) <= TOLERANCE_UM and abs(key[2] - length) <= TOLERANCE_UM), None)
            if match is None:
                faults.append(f"{model} W = {width} L = {length}: in the schematic, not in the layout")
            else:
                left[match] -= 1
    for (model, width, length), count in sorted(left.items()):
        for _ in range(count):
            faults.append(f"{model} W = {width} L = {length}: in the layout, not in the schematic")
    return faults


def check(cell: str, schematic: Path, extracted: Path) -> list[str]:
    drawn = resistors(schematic, cell)
    if not drawn:
        raise CheckError(f"{schematic}: {cell} holds no kit resistor, so there is nothing to compare")
    return compare(drawn, resistors(extracted, cell))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m guidra.checks.resistors")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--schematic", type=Path, default=Path("build/spice"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cells:
        try:
            faults = check(cell, args.schematic / f"{cell}.spice", args.extracted / f"{cell}.spice")
        except CheckError as error:
            print(f"ERROR {cell}: {error}")
            status = 1
            continue
        status |= report(cell, faults, "resistor W and L equal the schematic")
    return status


if __name__ == "__main__":
    sys.exit(main())
