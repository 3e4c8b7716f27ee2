import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..pdk import LABEL_DATATYPE, LAYERS, ParameterError, kit_path, pdk_root
from . import report
from .layout import LABELLED, Connectivity
from .rings import CheckError, read_gds

SCRIPT = Path(__file__).with_name("antenna.tcl")

NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|inf|nan)"
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
START = "Running antenna checks."
FINISH = "antennacheck finished."
PROGRESS = re.compile(r"\d+ gates analyzed\.")
CELL = re.compile(r"Cell: (\S+)")
PLANE = re.compile(r"Antenna violation detected at plane (\S+)")
RATIO = re.compile(rf"Effective antenna ratio ({NUMBER}) > limit ({NUMBER})")
GATE = re.compile(rf"Gate rect {RECT}")
ANTENNA = re.compile(rf"Antenna rect {RECT}")
SUMMARY = re.compile(rf"antenna summary: (\d+) feedback entries at ({NUMBER}) um per unit")


@dataclass
class Violation:
    cell: str | None
    plane: str
    ratio: str
    limit: str
    gate: tuple[int, int, int, int]
    net: str | None = None


@dataclass
class Result:
    violations: list[Violation]
    feedback: int
    scale: float


def parse(text: str) -> Result:
    """Violations of one antennacheck run, from magic's merged stdout and stderr."""
    lines = [line.strip() for line in text.splitlines()]
    if START not in lines:
        raise CheckError(f"magic never printed '{START}', so no antenna check ran")
    first = lines.index(START) + 1
    if FINISH not in lines[first:]:
        raise CheckError(f"magic's output stops before '{FINISH}'")
    last = lines.index(FINISH, first)

    violations = []
    index = first
    while index < last:
        line = lines[index]
        if not line or PROGRESS.fullmatch(line):
            index += 1
            continue
        cell = None
        match = CELL.fullmatch(line)
        if match:
            cell = match.group(1)
            index += 1
        block = lines[index:min(index + 4, last)]
        found = [pattern.fullmatch(text) for pattern, text in zip((PLANE, RATIO, GATE, ANTENNA), block)]
        if len(found) < 4 or not all(found):
            bad = next((text for text, hit in zip(block, found) if not hit), FINISH)
            raise CheckError(f"unreadable antenna output at '{bad[:80]}'")
        plane, ratio, gate, _ = found
        violations.append(Violation(cell, plane.group(1), ratio.group(1), ratio.group(2),
                                    tuple(int(value) for value in gate.groups())))
        index += 4

    summaries = [SUMMARY.fullmatch(line) for line in lines[last + 1:]]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise CheckError(f"{len(summaries)} summary lines after '{FINISH}', expected one")
    feedback, scale = int(summaries[0].group(1)), float(summaries[0].group(2))
    if (feedback > 0) != bool(violations):
        raise CheckError(f"magic marked {feedback} feedback entries but reported {len(violations)} violations")
    if not 0 < scale < 1:
        raise CheckError(f"magic gave a scale of {scale} um per unit")
    return Result(violations, feedback, scale)


def extracted_devices(folder: Path) -> int:
    return sum(line.startswith("device ") for path in folder.glob("*.ext")
               for line in path.read_text(errors="replace").splitlines())


def hierarchy_labels(layout: db.Layout, top: db.Cell) -> list:
    """Labels of the cell and of every cell below it, in the cell's coordinates, with their depth."""
    labels = []
    for metal in LABELLED:
        index = layout.find_layer(LAYERS[metal][0], LABEL_DATATYPE)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                depth = len(shapes.path())
                name = shape.text.string if depth == 0 else f"{shapes.cell().name}/{shape.text.string}"
                labels.append((metal, name, db.Point(text.x, text.y), depth))
            shapes.next()
    return labels


def name_gates(gds: Path, cell: str, result: Result) -> None:
    """Name the net under each reported gate: a label of the cell itself first, else one from below."""
    layout = read_gds(gds)
    top = layout.cell(cell)
    labels = hierarchy_labels(layout, top)
    top.flatten(True)
    conn = Connectivity(layout, top)
    names = {}
    for metal, name, point, depth in labels:
        net = conn.net(conn.regions[metal], point)
        if net is not None:
            names.setdefault(net, []).append((depth, name))
    for violation in result.violations:
        x1, y1, x2, y2 = (value * result.scale for value in violation.gate)
        centre = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2).to_itype(layout.dbu)
        net = conn.net(conn.regions["poly"], centre)
        violation.net = min(names[net])[1] if net in names else None


def check(gds: Path, cell: str, runs: Path) -> Result:
    gds = Path(gds)
    if read_gds(gds).cell(cell) is None:
        raise CheckError(f"{gds}: no cell named {cell}")
    magic = shutil.which("magic")
    if magic is None:
        raise CheckError("magic is not on the PATH")
    try:
        rcfile = kit_path() / "libs.tech" / "magic" / "sky130A.magicrc"
    except ParameterError as error:
        raise CheckError(str(error)) from error
    if not rcfile.is_file():
        raise CheckError(f"{rcfile}: no such file")

    folder = Path(runs) / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    env = dict(os.environ, HOME=str(folder.resolve()), PDK_ROOT=str(pdk_root()),
               GDS_FILE=str(gds.resolve()), TOP_CELL=cell)
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                         cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, errors="replace")
    log = folder / "magic.log"
    log.write_text(run.stdout)
    if run.returncode < 0:
        raise CheckError(f"magic was killed by signal {-run.returncode} ({log})")
    if run.returncode != 0:
        raise CheckError(f"magic exited with status {run.returncode} ({log})")

    try:
        result = parse(run.stdout)
    except CheckError as error:
        raise CheckError(f"{error} ({log})") from error
    if extracted_devices(folder) == 0:
        raise CheckError(f"magic extracted no device from {cell}, so no gate was checked ({log})")
    if result.violations:
        name_gates(gds, cell, result)
    return result


def describe(violation: Violation, scale: float) -> str:
    x1, y1, x2, y2 = (f"{value * scale:.3f}" for value in violation.gate)
    where = f"net {violation.net}" if violation.net else "an unlabelled node"
    return (f"{violation.plane} antenna ratio {violation.ratio} > limit {violation.limit} on {where} "
            f"(magic cell {violation.cell or 'not given'}, gate {x1} {y1} to {x2} {y2} um)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m guidra.checks.antenna")
    parser.add_argument("layouts", nargs="+", metavar="GDS CELL")
    parser.add_argument("--runs", type=Path, default=Path("build/antenna"))
    args = parser.parse_args(argv)
    if len(args.layouts) % 2:
        parser.error("give a GDS file and a cell name for each layout")
    status = 0
    for gds, cell in zip(args.layouts[::2], args.layouts[1::2]):
        try:
            result = check(Path(gds), cell, args.runs)
        except CheckError as error:
            print(f"ERROR {cell}: {error}")
            status = 1
            continue
        faults = [describe(violation, result.scale) for violation in result.violations]
        status |= report(cell, faults, "no antenna violation under the kit's rules")
    return status


if __name__ == "__main__":
    sys.exit(main())
