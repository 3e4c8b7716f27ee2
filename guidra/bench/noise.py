import re
import sys
from pathlib import Path

from .. import netlist
from .run import BenchError, main, ngspice, setting

DUT = ("xdut", "fdota_g10", ["vip", "vin", "outp", "outn", "vocm", "en", "vdd", "vss"])
PROBE_VOLTS = 1e-3
PIECE = "__"


def noisy_bodies_of(subckts: dict, cell: str, instance: str, nodes: list[str]) -> list[netlist.Body]:
    """Every res_xhigh_po unit under an instance with its two ends on different nets."""
    found = netlist.bodies(subckts, cell, instance, nodes)
    if not found:
        raise BenchError(f"no res_xhigh_po body under {cell}")
    # an extracted net comes in pieces (vss, vss__label5xt51), and a unit between two pieces of one
    # net is a shorted dummy as well
    return [body for body in found if body.r0.split(PIECE)[0] != body.r1.split(PIECE)[0]]


def twin_deck(header: str, cells: str, bodies: list[netlist.Body]) -> str:
    """Each unit again on its own with 1 mV across it, to read its resistance at this corner."""
    lines = ["twins of the res_xhigh_po units", f".include {header}", f".include {cells}"]
    for index, body in enumerate(bodies):
        lines.append(f"vtwin{index} twin{index} 0 {PROBE_VOLTS}")
        lines.append(body.line(f"xtwin{index}", f"twin{index}", "0", "0"))
    lines += [".control", "op"]
    for index in range(len(bodies)):
        lines.append(f"let r{index} = -{PROBE_VOLTS} / i(vtwin{index})")
        lines.append(f"echo r{index} = $&r{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def injectors(bodies: list[netlist.Body], ohms: list[float]) -> str:
    """A noise current of 4kT/R across each unit, from a resistor of the same value whose own
    current is copied across the unit; it carries no dc or signal current."""
    lines = [".param bodies=1"]
    for index, (body, value) in enumerate(zip(bodies, ohms)):
        lines.append(f"rbody{index} nbody{index} 0 {value:.6g}")
        lines.append(f"vbody{index} nbody{index} 0 0")
        lines.append(f"fbody{index} {body.r0} {body.r1} vbody{index} {{bodies}}")
    return "\n".join(lines) + "\n"


def flat_names(deck: str, subckts: dict, cell: str, instance: str) -> str:
    """The deck's inner nodes (xdut.xamp.nb) under the names of a flat extracted netlist (xdut.xamp_nb).

    signoff renames these in the decks it runs itself, but this bench writes its own."""
    top = subckts[cell.lower()]
    inner = {inst.name for inst in top.instances if inst.cell in subckts}
    pattern = re.compile(rf"\b{re.escape(instance)}\.(x\w+)\.", re.IGNORECASE)

    def rename(match):
        name = match.group(1).lower()
        return match.group(0) if name in inner else f"{instance}.{name}_"

    return pattern.sub(rename, deck)


def with_includes(deck: str, *paths: str) -> str:
    title, _, rest = deck.partition("\n")
    return "\n".join([title, *(f".include {path}" for path in paths), rest])


def run() -> dict[str, float]:
    header, cells = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    deck = Path(sys.argv[1]).read_text()

    instance, cell, nodes = DUT
    subckts = netlist.read_file(Path(cells))
    deck = flat_names(deck, subckts, cell, instance)
    bodies = noisy_bodies_of(subckts, cell, instance, nodes)
    twins = ngspice(twin_deck(header, cells, bodies), folder, "twins")
    ohms = []
    for index, body in enumerate(bodies):
        value = twins.get(f"r{index}")
        if value is None or not value > 0:
            raise BenchError(f"no resistance read for {body.path}")
        ohms.append(value)
    (folder / "bodies.spice").write_text(injectors(bodies, ohms))

    figures = ngspice(with_includes(deck, header, cells), folder, "noise")
    for name in ("vn_nv", "vn_devices_nv"):
        if name not in figures:
            raise BenchError(f"the noise deck printed no {name}")
    figures["vn_bodies_nv"] = max(figures["vn_nv"] ** 2 - figures["vn_devices_nv"] ** 2, 0.0) ** 0.5
    figures["bodies"] = len(bodies)
    return figures


if __name__ == "__main__":
    sys.exit(main(run))
