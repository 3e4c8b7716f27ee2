import argparse
import re
import sys
from pathlib import Path

from ..netlist import NetlistError, logical_lines, text_of, tokens_of

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum])?(f|farad)?", re.IGNORECASE)


def farads(text: str, where: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: capacitance '{text}' is not a number")
    if (match.group(2) or "").lower() == "meg":
        raise NetlistError(f"{where}: capacitance '{text}' in megafarads")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def owner(node: str) -> str:
    """The net a node belongs to: with "rc" parasitics a net's pieces are NET__1, NET__2 and so on."""
    return node.split("__")[0]


def net_caps(text: str, where: str = "netlist") -> dict[str, float]:
    """Total capacitance on each net in fF, every capacitor counted on both its nets (to ground or to another net)."""
    totals: dict[str, float] = {}
    found = False
    for number, line in logical_lines(text):
        if not line[0] in "cC":
            continue
        here = f"{where}:{number}"
        words = tokens_of(line, here)
        if len(words) < 4:
            raise NetlistError(f"{here}: capacitor '{line[:60]}' needs two nodes and a value")
        value = farads(words[3], here) * 1e15
        if value < 0:
            raise NetlistError(f"{here}: negative capacitance {words[3]}")
        found = True
        for net in {owner(words[1].lower()), owner(words[2].lower())}:
            totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise NetlistError(f"{where}: no capacitor at all, so it is not an extracted netlist")
    return totals


def caps_of(path: Path, nets: list[str]) -> dict[str, float]:
    totals = net_caps(text_of(path), str(path))
    missing = [net for net in nets if net.lower() not in totals]
    if missing:
        raise NetlistError(f"{path}: no capacitance on {', '.join(missing)}")
    return {net: totals[net.lower()] for net in nets}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m guidra.bench.netcap")
    parser.add_argument("netlist", type=Path, help="extracted netlist (signoff extract)")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        caps = caps_of(args.netlist, args.nets)
    except NetlistError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    for net, value in caps.items():
        print(f"{net} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
