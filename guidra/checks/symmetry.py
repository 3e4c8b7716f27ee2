import argparse
import json
import sys
from pathlib import Path

from .capacitance import net_capacitance, port_capacitance
from .rings import CheckError

# the differential pairs of nets of each laid-out cell
PAIRS = {
    "fdota": (("inp", "inn"), ("x1", "x2"), ("za", "zb"), ("outp", "outn"), ("cmsp", "cmsn"),
              ("t1a", "t2a"), ("t1b", "t2b")),
    # cmsp and cmsn are the outputs here, and fdota's inner nets carry its instance name
    "fdota_g10": (("vip", "vin"), ("inp", "inn"), ("outp", "outn"), ("xamp_x1", "xamp_x2"),
                  ("xamp_za", "xamp_zb"), ("xamp_t1a", "xamp_t2a"), ("xamp_t1b", "xamp_t2b")),
}
# the extraction names an instance's inner net x<instance>_<net>
INNER = "x{}_"
SHARE = 0.03
FLOOR_FF = 2.0


def bound(first: float, second: float) -> float:
    return max(SHARE * max(first, second), FLOOR_FF)


def instances_of(pins: Path) -> list[dict]:
    path = Path(pins)
    if not path.is_file():
        raise CheckError(f"{path}: no such pin list")
    try:
        placed = json.loads(path.read_text()).get("instances")
    except (json.JSONDecodeError, UnicodeDecodeError, AttributeError) as error:
        raise CheckError(f"{path}: unreadable pin list ({error})") from error
    if not isinstance(placed, list) or not placed or not all(
            isinstance(item, dict) and isinstance(item.get("cell"), str) and isinstance(item.get("nets"), dict)
            for item in placed):
        raise CheckError(f"{path}: pin list has no instances with their nets")
    return placed


def added(cell: str, extracted: Path, pins: Path, nets: list[str]) -> dict[str, tuple[float, float]]:
    """Each net's extracted total in the cell, and what its instances' own extractions give on its pins, or
    on the instance's inner net for a name that carries the instance's prefix."""
    total = net_capacitance(Path(extracted) / f"{cell}.spice", cell, nets)
    own = dict.fromkeys(nets, 0.0)
    ports = {}
    for item in instances_of(pins):
        source = Path(extracted) / f"{item['cell']}.spice"
        prefix = INNER.format(item["name"])
        inner = {net: net[len(prefix):] for net in nets if net.startswith(prefix)}
        if inner:
            found = net_capacitance(source, item["cell"], list(inner.values()))
            for net, name in inner.items():
                own[net] += found[name]
        if not set(item["nets"].values()) & set(nets):
            continue
        if item["cell"] not in ports:
            ports[item["cell"]] = port_capacitance(source, item["cell"])
        for port, net in item["nets"].items():
            if net in own:
                if port not in ports[item["cell"]]:
                    raise CheckError(f"{item['cell']} has no port {port} in its extraction")
                own[net] += ports[item["cell"]][port]
    return {net: (total[net], own[net]) for net in nets}


def judge(cell: str, extracted: Path, pins: Path) -> list[tuple[str, bool]]:
    pairs = PAIRS.get(cell)
    if pairs is None:
        raise CheckError(f"no pairs are listed for {cell}")
    figures = added(cell, extracted, pins, [net for pair in pairs for net in pair])
    lines = []
    for first, second in pairs:
        top = {net: figures[net][0] - figures[net][1] for net in (first, second)}
        apart = abs(top[first] - top[second])
        limit = bound(top[first], top[second])
        lines.append((f"{cell} {first}/{second}: the top level adds {top[first]:.2f} and {top[second]:.2f} fF, "
                      f"{apart:.2f} fF apart (at most {limit:.2f}); the instances give "
                      f"{figures[first][1]:.2f} and {figures[second][1]:.2f} fF", apart <= limit))
    return lines


def run(prog: str, judge_cell, argv=None) -> int:
    """Judge each named cell from its extraction and pin list, one line for each item."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--pins", type=Path, default=Path("build/pins"))
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cells:
        try:
            lines = judge_cell(cell, args.extracted, args.pins / f"{cell}.json")
        except CheckError as error:
            print(f"ERROR {cell}: {error}")
            status = 1
            continue
        for text, ok in lines:
            print(("PASS  " if ok else "FAIL  ") + text)
            status |= 0 if ok else 1
    return status


def main(argv=None) -> int:
    return run("python -m guidra.checks.symmetry", judge, argv)


if __name__ == "__main__":
    sys.exit(main())
