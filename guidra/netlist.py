import re
from dataclasses import dataclass, field
from pathlib import Path

PLAIN = re.compile(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?[a-zA-Z]*")
BODY = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\d+p\d+)?$")
ELEMENTS = set("rclmdqxvieghfbkjtswouyn")


class NetlistError(ValueError):
    """A netlist that can't be read."""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    cell: str
    params: dict = field(default_factory=dict, hash=False, compare=False)


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    instances: list[Instance] = field(default_factory=list)


@dataclass(frozen=True)
class Body:
    """One res_xhigh_po unit, its terminals named as ngspice names them after flattening."""
    path: str
    r0: str
    r1: str
    sub: str
    cell: str
    params: tuple[tuple[str, str], ...]

    def line(self, name: str, r0: str, r1: str, sub: str) -> str:
        """The same unit as an instance of its own."""
        words = []
        for key, value in self.params:
            words.append(f"{key}={value}" if PLAIN.fullmatch(value) else f"{key}='{value}'")
        return " ".join([name, r0, r1, sub, self.cell, *words])


def logical_lines(text: str) -> list[tuple[int, str]]:
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


TOKEN = re.compile(r"""[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{]+)|[^\s=]+""")


def tokens_of(line: str, where: str) -> list[str]:
    """Words of a line, a quoted or braced parameter value kept whole."""
    tokens = TOKEN.findall(line)
    if "".join(tokens).replace(" ", "") != line.replace(" ", "").replace("\t", ""):
        raise NetlistError(f"{where}: unreadable line '{line[:60]}'")
    return tokens


def value_of(text: str) -> str:
    return text.strip().strip("'\"")


def read(text: str, where: str = "netlist") -> dict[str, Subckt]:
    """Every subcircuit of a netlist with its subcircuit instances; other elements are left out."""
    subckts = {}
    current = None
    for number, line in logical_lines(text):
        here = f"{where}:{number}"
        tokens = tokens_of(line, here)
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{here}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{here}: .subckt without a name")
            ports = tuple(t.lower() for t in tokens[2:] if "=" not in t)
            current = Subckt(tokens[1].lower(), ports)
            subckts[current.name] = current
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{here}: .ends without a .subckt")
            current = None
        elif head.startswith("."):
            continue
        elif head[0] not in ELEMENTS or len(tokens) < 3:
            raise NetlistError(f"{here}: unreadable line '{line[:60]}'")
        elif head[0] == "x":
            if current is None:
                raise NetlistError(f"{here}: instance {tokens[0]} outside a subcircuit")
            positional = []
            params = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, _, value = token.partition("=")
                    params[key.strip().lower()] = value_of(value)
                elif params:
                    raise NetlistError(f"{here}: '{token}' after the parameters")
                else:
                    positional.append(token.lower())
            if len(positional) < 2:
                raise NetlistError(f"{here}: instance {tokens[0]} without nodes")
            current.instances.append(Instance(head, tuple(positional[:-1]), positional[-1], params))
    if current is not None:
        raise NetlistError(f"{where}: .subckt {current.name} is never closed")
    return subckts


def text_of(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    try:
        return path.read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist") from error


def read_file(path: Path) -> dict[str, Subckt]:
    return read(text_of(path), str(path))


def bodies(subckts: dict[str, Subckt], cell: str, instance: str, nodes: list[str]) -> list[Body]:
    """Every res_xhigh_po unit under one top-level instance of a cell."""
    cell = cell.lower()
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    found = []

    def walk(subckt: Subckt, path: str, outside: dict):
        def node(name: str) -> str:
            return outside.get(name, f"{path}.{name}")

        for inst in subckt.instances:
            here = f"{path}.{inst.name}"
            if BODY.match(inst.cell):
                if len(inst.nodes) != 3:
                    raise NetlistError(f"{here}: a resistor has three terminals, not {len(inst.nodes)}")
                r0, r1, sub = (node(n) for n in inst.nodes)
                found.append(Body(here, r0, r1, sub, inst.cell, tuple(inst.params.items())))
            elif inst.cell in subckts:
                child = subckts[inst.cell]
                if len(child.ports) != len(inst.nodes):
                    raise NetlistError(f"{here}: {len(inst.nodes)} nodes for the {len(child.ports)} ports of {child.name}")
                walk(child, here, {port: node(n) for port, n in zip(child.ports, inst.nodes)})

    top = subckts[cell]
    if len(top.ports) != len(nodes):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(top.ports)} ports of {cell}")
    walk(top, instance.lower(), {port: n.lower() for port, n in zip(top.ports, nodes)})
    return found
