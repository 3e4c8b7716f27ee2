import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

from .capacitance import net_capacitance, port_capacitance, read_couplings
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
# the one neighbour that stands for every net no pin list names; no net name holds a space
UNNAMED = "unnamed nets"
SHARE = 0.03
FLOOR_FF = 2.0


def bound(first: float, second: float) -> float:
    return max(SHARE * max(first, second), FLOOR_FF)


def read_pins(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such pin list")
    try:
        pins = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable pin list ({error})") from error
    if not isinstance(pins, dict) or not isinstance(pins.get("primitive"), str):
        raise CheckError(f"{path}: pin list names no primitive")
    ports = pins.get("ports", [])
    if not isinstance(ports, list) or not all(isinstance(port, dict) and isinstance(port.get("name"), str)
                                              for port in ports):
        raise CheckError(f"{path}: pin list has unreadable ports")
    return pins


def instances_of(pins: Path) -> list[dict]:
    path = Path(pins)
    placed = read_pins(path).get("instances")
    if not isinstance(placed, list) or not placed or not all(
            isinstance(item, dict) and isinstance(item.get("name"), str) and isinstance(item.get("cell"), str)
            and isinstance(item.get("nets"), dict) for item in placed):
        raise CheckError(f"{path}: pin list has no instances with their nets")
    return placed


def port_names(pins: dict) -> list[str]:
    return [port["name"] for port in pins.get("ports", [])]


def names_in(value, path: Path, field: str) -> set[str]:
    if not isinstance(value, (list, dict)) or not all(isinstance(name, str) for name in value):
        raise CheckError(f"{path}: {field} of the pin list is not a list of net names")
    return set(value)


def named_nets(folder: Path, cell: str) -> set[str]:
    """Nets that the pin lists name, each held against its partner or itself.

    These are the cell's ports and inner nets, the nets its wiring and instances join, and the named
    inner nets of each instance under the instance's prefix. Magic names every other net by its place
    (net_<x>_<y>), and such a net has no partner across the axis of symmetry, so all of them are
    summed into the one neighbour UNNAMED.
    """
    path = Path(folder) / f"{cell}.json"
    pins = read_pins(path)
    params = pins.get("params", {})
    names = set(port_names(pins)) | {net for pair in PAIRS.get(cell, ()) for net in pair}
    names |= names_in(params.get("inner", []) if isinstance(params, dict) else [], path, "params.inner")
    names |= names_in(pins.get("wiring", {}), path, "wiring")
    for branch in pins.get("branches", []):
        names |= names_in(branch.get("nets", []) if isinstance(branch, dict) else None, path, "branch nets")
    if pins["primitive"] != "block":
        return names

    for item in instances_of(path):
        names |= names_in(list(item["nets"].values()), path, f"nets of instance {item['name']}")
        ports = set(port_names(read_pins(Path(folder) / f"{item['cell']}.json")))
        names |= {INNER.format(item["name"]) + net for net in named_nets(folder, item["cell"]) - ports}
    return names


def matched_pairs(pins: dict) -> list[tuple[str, str]]:
    """The ports that a primitive draws as mirror images of each other.

    A resistor array pairs the ends of the branches that its mirrored list pairs. A mirror's reference
    and diode are stacked as a pair but are not held neighbour by neighbour, because the reference is
    also the gate of every output unit and so lies beside the body and the sources over more gates.
    """
    kind = pins["primitive"]
    params = pins.get("params", {})
    pairs = []
    try:
        if kind == "diff_pair":
            pairs = [("da", "db"), ("ga", "gb")] + ([("sa", "sb")] if params.get("split_source") else [])
        elif kind == "cascode_mirror":
            mirrored = list(params.get("mirrored", []))
            pairs = list(zip(mirrored[::2], mirrored[1::2]))
        elif kind == "res_ratio_array":
            branches = {branch["name"]: branch for branch in params.get("branches", [])}
            mirrored = list(params.get("mirrored", []))
            for first, second in zip(mirrored[::2], mirrored[1::2]):
                pairs += [(branches[first]["a"], branches[second]["a"]), (branches[first]["b"], branches[second]["b"])]
        elif kind == "cap_array":
            nets = {branch["name"]: branch["nets"] for branch in pins.get("branches", [])}
            pairs = list(zip(nets.get("A", []), nets.get("B", [])))
    except (AttributeError, KeyError, TypeError) as error:
        raise CheckError(f"{pins.get('cell')}: unreadable {kind} parameters ({error!r})") from error

    order = port_names(pins)
    strays = sorted({net for pair in pairs for net in pair} - set(order))
    if strays:
        raise CheckError(f"{pins.get('cell')}: matched nets {', '.join(strays)} are not its ports")

    # each pair once, in port order
    unique = {}
    for pair in pairs:
        unique.setdefault(frozenset(pair), tuple(sorted(pair, key=order.index)))
    return list(unique.values())


def folded(found: dict, rename) -> dict[tuple[str, str], float]:
    """Couplings under new net names; a coupling between two nets that fall together drops out."""
    total = defaultdict(float)
    for (first, second), value in found.items():
        first, second = rename(first), rename(second)
        if first != second:
            total[min(first, second), max(first, second)] += value
    return total


def neighbours(cell: str, extracted: Path, pins: Path) -> dict:
    """Every coupling of the cell between its named nets and UNNAMED."""
    named = named_nets(Path(pins).parent, cell)
    _, found = read_couplings(Path(extracted) / f"{cell}.spice", cell)
    return folded(found, lambda net: net if net in named else UNNAMED)


def coupling(found: dict, first: str, second: str) -> float:
    return found.get((min(first, second), max(first, second)), 0.0)


def compare(found: dict, first: str, second: str, partner: dict) -> list[tuple[str, str, float, float]]:
    """C(first, n) and C(second, n') for every other net n, where n' is n's partner or n itself."""
    near = set()
    for pair in found:
        if first in pair:
            near |= set(pair)
        if second in pair:
            near |= {partner.get(net, net) for net in pair}
    rows = []
    for net in sorted(near - {first, second}):
        image = partner.get(net, net)
        rows.append((net, image, coupling(found, first, net), coupling(found, second, image)))
    return rows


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


def judge_neighbours(cell: str, pairs, whole: dict) -> dict[tuple[str, str], list]:
    """For each pair a line for every neighbour past the bound and a summary line. The couplings are the
    whole cell's, in a block those inside its instances too, because a block's pair is matched only
    when it sees the same neighbours wherever its pieces lie."""
    present = {net for pair in whole for net in pair}
    missing = [net for pair in pairs for net in pair if net not in present]
    if missing:
        raise CheckError(f"{cell}: no capacitance on {', '.join(missing)} in its extraction")
    partner = {}
    for first, second in pairs:
        partner[first], partner[second] = second, first
    lines = {}
    for first, second in pairs:
        rows = compare(whole, first, second, partner)
        found = []
        worst = None
        for net, image, one, other in rows:
            apart = abs(one - other)
            limit = bound(one, other)
            where = f"{first}-{net} and {second}-{image}"
            if worst is None or apart > worst[0]:
                worst = (apart, limit, where)
            if apart <= limit:
                continue
            figures = f"{one:.2f} and {other:.2f} fF, {apart:.2f} apart (at most {limit:.2f})"
            found.append((f"{cell} {where}: {figures}", False))
        summary = (f"{cell} {first}/{second}: {len(rows)} neighbour{'' if len(rows) == 1 else 's'}, "
                   f"{len(found)} past the bound")
        if worst is not None:
            summary += f", the widest gap {worst[0]:.2f} fF at {worst[2]} (at most {worst[1]:.2f})"
        lines[first, second] = found + [(summary, not found)]
    return lines


def judge(cell: str, extracted: Path, pins: Path) -> list[tuple[str, bool]]:
    pairs = PAIRS.get(cell)
    if pairs is None:
        listed = read_pins(pins)
        pairs = matched_pairs(listed) if listed["primitive"] != "block" else []
        if not pairs:
            raise CheckError(f"no pairs are listed for {cell}")
        found = judge_neighbours(cell, pairs, neighbours(cell, extracted, pins))
        return [line for pair in pairs for line in found[pair]]

    figures = added(cell, extracted, pins, [net for pair in pairs for net in pair])
    found = judge_neighbours(cell, pairs, neighbours(cell, extracted, pins))
    lines = []
    for first, second in pairs:
        top = {net: figures[net][0] - figures[net][1] for net in (first, second)}
        apart = abs(top[first] - top[second])
        limit = bound(top[first], top[second])
        lines.append((f"{cell} {first}/{second}: the top level adds {top[first]:.2f} and {top[second]:.2f} fF, "
                      f"{apart:.2f} fF apart (at most {limit:.2f}); the instances give "
                      f"{figures[first][1]:.2f} and {figures[second][1]:.2f} fF", apart <= limit))
        lines += found[first, second]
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
