import argparse
import sys
from pathlib import Path

from .. import netlist, sizing

# ngspice applies neither coefficient of the kit's body card to the body, whose value is an
# expression of its own voltage
TC2 = sizing.RES_TC2
TNOM = sizing.RES_TNOM
tc1 = sizing.body_tc1
factor = sizing.body_drift

CELLS = ("fdota", "fdota_rnet", "fdota_g10")


def stretched_length(length: float, scale: float, trim: float = sizing.RES_SHORTEN) -> float:
    """A length whose body, proportional to the length less the kit's trim, is scaled by a factor."""
    return (length - trim) * scale + trim


def scaled(text: str, scale: float, where: str = "netlist", trim: float = sizing.RES_SHORTEN) -> str:
    """The netlist with every res_xhigh_po body scaled by a factor through its length."""
    netlist.read(text, where)
    lines = []
    for _, line in netlist.logical_lines(text):
        tokens = netlist.tokens_of(line, where)
        cell = [token for token in tokens[1:] if "=" not in token]
        if tokens[0].lower().startswith("x") and cell and netlist.BODY.match(cell[-1].lower()):
            words = []
            for token in tokens:
                key, equals, value = token.partition("=")
                if equals and key.strip().lower() == "l":
                    length = float(netlist.value_of(value))
                    token = f"l={stretched_length(length, scale, trim):.9g}"
                words.append(token)
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def drift_corners() -> list[sizing.Corner]:
    return [corner for corner in sizing.CORNERS if corner.temp != 27]


def write(spice: Path, out: Path, corners: list[sizing.Corner]) -> list[Path]:
    written = []
    for corner in corners:
        scale = factor(corner.temp, corner.res)
        folder = out / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        for cell in CELLS:
            source = spice / f"{cell}.spice"
            if not source.is_file():
                raise netlist.NetlistError(f"{source}: no such netlist, run make views")
            target = folder / f"{cell}.spice"
            target.write_text(f"* {cell}, res_xhigh_po bodies scaled by {scale:.6f} for {corner.name}\n"
                              + scaled(source.read_text(), scale, str(source)))
            written.append(target)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="guidra.bench.drift")
    parser.add_argument("--spice", type=Path, default=Path("build/spice"))
    parser.add_argument("--out", type=Path, default=Path("build/drift"))
    parser.add_argument("--corner", action="append", help="only these corners")
    args = parser.parse_args(argv)
    corners = drift_corners()
    if args.corner:
        known = {corner.name for corner in corners}
        unknown = set(args.corner) - known
        if unknown:
            print(f"guidra.bench.drift: no hot or cold corner {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        corners = [corner for corner in corners if corner.name in args.corner]
    try:
        paths = write(args.spice, args.out, corners)
    except netlist.NetlistError as error:
        print(f"guidra.bench.drift: {error}", file=sys.stderr)
        return 2
    for corner in corners:
        print(f"{corner.name}: bodies at {factor(corner.temp, corner.res):.5f} of their simulated value")
    print(f"wrote {len(paths)} netlists under {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
