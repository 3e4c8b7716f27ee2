import argparse
import dataclasses
import sys
import tempfile
import types
import typing
from pathlib import Path

from .pdk import ParameterError


def build(params, out: Path):
    from .primitives import module_for

    return module_for(params).build(params, out)


def build_own(params, out: Path):
    """Build one own instance, with the kit's device bodies drawn in a scratch folder to leave out only its views."""
    from . import views
    from .primitives import module_for

    module = module_for(params)
    if not hasattr(module, "layout"):
        return module.build(params, out)
    with tempfile.TemporaryDirectory(prefix="guidra_devices_") as devices:
        drawn, pins = module.layout(params, Path(devices))
        return views.write_cell(out, params.name, drawn, module.schematic(params), pins)


def primitive_classes() -> dict:
    """Parameter class of each primitive, by the name that the pin lists give it."""
    from .primitives.cap_array import CapArray
    from .primitives.cascode_mirror import CascodeMirror
    from .primitives.device_row import DeviceRow
    from .primitives.diff_pair import DiffPair
    from .primitives.guard_ring import RingCell
    from .primitives.pnp_array import PnpArray
    from .primitives.res_ratio_array import ResRatioArray

    return {
        "diff_pair": DiffPair,
        "cascode_mirror": CascodeMirror,
        "res_ratio_array": ResRatioArray,
        "cap_array": CapArray,
        "pnp_array": PnpArray,
        "guard_ring": RingCell,
        "device_row": DeviceRow,
    }


def primitive_name(params) -> str:
    return next(name for name, kind in primitive_classes().items() if isinstance(params, kind))


# parameter text
def records() -> dict:
    """Parameter records written as one colon-separated item, with their word and form."""
    from .primitives.device_row import RowDevice
    from .primitives.res_ratio_array import ResBranch

    return {ResBranch: ("branch", "NAME:UNITS:JOINED:A:B"), RowDevice: ("device", "NAME:W:L:D:G:S")}


def show(value) -> str:
    """A value in the form that --param reads back."""
    if type(value) in records():
        return ":".join(str(part) for part in dataclasses.astuple(value))
    if isinstance(value, tuple):
        return ",".join(show(item) for item in value)
    return str(value).lower() if isinstance(value, bool) else str(value)


def changed_parameters(params) -> dict:
    """Parameters other than the name, without those left at their default."""
    found = {}
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if field.name == "name" or field.default is not dataclasses.MISSING and value == field.default:
            continue
        found[field.name] = value
    return found


def describe(hint) -> str:
    if typing.get_origin(hint) is tuple:
        return "a comma-separated list"
    return {float: "a number", int: "an int", bool: "true or false", str: "a name"}.get(hint, "a branch")


def optional_of(hint):
    """The type inside Optional[X], or None when hint is not optional."""
    if typing.get_origin(hint) in (typing.Union, types.UnionType):
        others = [arg for arg in typing.get_args(hint) if arg is not type(None)]
        if len(others) == 1:
            return others[0]
    return None


def parse_text(cell, parameter: str, text: str, hint):
    """Turn the text of one --param into the field's type; the primitive checks the value itself."""
    inner = optional_of(hint)
    if inner is not None:
        return None if text.strip().lower() in ("", "none") else parse_text(cell, parameter, text, inner)
    if typing.get_origin(hint) is tuple:
        items = [item.strip() for item in text.split(",")] if text.strip() else []
        item_hint = typing.get_args(hint)[0]
        return tuple(parse_text(cell, f"{parameter}[{index}]", item, item_hint) for index, item in enumerate(items))
    if hint in records():
        word, form = records()[hint]
        parts = text.split(":")
        fields = dataclasses.fields(hint)
        if len(parts) != len(fields):
            raise ParameterError(cell, parameter, text, f"{form} for each {word}", f"{word} {text!r} is not {form}")
        hints = typing.get_type_hints(hint)
        values = {field.name: parse_text(cell, f"{parameter}.{field.name}", part, hints[field.name])
                  for field, part in zip(fields, parts)}
        return make_record(cell, parameter, hint, values)
    if hint is bool:
        words = {"true": True, "yes": True, "1": True, "false": False, "no": False, "0": False}
        if text.strip().lower() not in words:
            raise ParameterError(cell, parameter, text, "true or false", f"{parameter} = {text!r} is not true or false")
        return words[text.strip().lower()]
    if hint in (int, float):
        kind = "an int" if hint is int else "a number"
        try:
            return hint(text)
        except ValueError:
            raise ParameterError(cell, parameter, text, kind, f"{parameter} = {text!r} is not {kind}") from None
    return text


def parse_file_value(cell, parameter: str, value, hint):
    """Turn a TOML value into the field's type: arrays become tuples and tables branches."""
    inner = optional_of(hint)
    if inner is not None:
        return parse_file_value(cell, parameter, value, inner)
    if typing.get_origin(hint) is tuple and isinstance(value, list):
        item_hint = typing.get_args(hint)[0]
        return tuple(parse_file_value(cell, f"{parameter}[{index}]", item, item_hint)
                     for index, item in enumerate(value))
    if hint in records() and isinstance(value, dict):
        word, _ = records()[hint]
        known = [field.name for field in dataclasses.fields(hint)]
        for key in value:
            if key not in known:
                raise ParameterError(cell, f"{parameter}.{key}", value[key], "one of " + ", ".join(known),
                                     f"unknown {word} field {key!r}")
        missing = [key for key in known if key not in value]
        if missing:
            raise ParameterError(cell, f"{parameter}.{missing[0]}", None, "a value",
                                 f"{word} field {missing[0]!r} is missing")
        return make_record(cell, parameter, hint, value)
    return value


def make_record(cell, parameter: str, kind, values: dict):
    """A branch or device, with a refusal placed inside the parameter that holds it."""
    try:
        return kind(**values)
    except ParameterError as error:
        raise ParameterError(cell, f"{parameter}.{error.parameter}", error.value, error.allowed,
                             error.problem) from None


def own_instance(primitive, cell, values: dict, parse):
    """Make one primitive from values named by field; parse turns each value into the field's type."""
    classes = primitive_classes()
    if primitive not in classes:
        raise ParameterError(cell, "primitive", primitive, "one of " + ", ".join(classes),
                             f"unknown primitive {primitive!r}")
    kind = classes[primitive]
    if cell is None:
        raise ParameterError(None, "name", None, "a cell name (--cell, or cell in the file)", "no cell name given")
    hints = typing.get_type_hints(kind)
    fields = [field for field in dataclasses.fields(kind) if field.name != "name"]
    known = [field.name for field in fields]
    given = {}
    for parameter, value in values.items():
        if parameter not in known:
            raise ParameterError(cell, "parameter", parameter, f"one of {', '.join(known)}",
                                 f"unknown parameter {parameter!r} of {primitive}")
        given[parameter] = parse(cell, parameter, value, hints[parameter])
    for field in fields:
        if field.name not in given and field.default is dataclasses.MISSING:
            raise ParameterError(cell, field.name, None, describe(hints[field.name]),
                                 f"parameter {field.name!r} of {primitive} is missing")
    return kind(cell, **given)


def from_options(primitive: str, cell, options: list[str]):
    values = {}
    for option in options:
        parameter, equals, text = option.partition("=")
        parameter, text = parameter.strip(), text.strip()
        if not equals:
            raise ParameterError(cell, "--param", option, "NAME=VALUE", f"--param {option!r} has no '='")
        if parameter in values:
            raise ParameterError(cell, parameter, text, "one value", f"{parameter} is given twice")
        values[parameter] = text
    return own_instance(primitive, cell, values, parse_text)


def from_file(path: Path):
    import tomllib

    try:
        values = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(None, "--from", str(path), "a readable TOML file", f"cannot read {path}: {error}") from None
    primitive = values.pop("primitive", None)
    cell = values.pop("cell", None)
    if not isinstance(cell, str) and cell is not None:
        raise ParameterError(None, "name", cell, "a cell name", f"cell {cell!r} is not a string")
    return own_instance(primitive, cell, values, parse_file_value)


def catalogue(ranges: bool):
    """The cells of guidra/ranges.py or of guidra/instances.py, with their lookup by name."""
    if ranges:
        from .ranges import RANGES, by_name

        return RANGES, by_name
    from .instances import INSTANCES, by_name

    return INSTANCES, by_name


# commands
def list_instances(ranges: bool = False) -> None:
    cells, _ = catalogue(ranges)
    rows = [(params.name, primitive_name(params),
             " ".join(f"{key}={show(value)}" for key, value in changed_parameters(params).items()))
            for params in cells]
    rows.insert(0, ("cell", "primitive", "parameters (defaults left out)"))
    cell_width = max(len(row[0]) for row in rows)
    kind_width = max(len(row[1]) for row in rows)
    for cell, kind, parameters in rows:
        print(f"{cell:<{cell_width}}  {kind:<{kind_width}}  {parameters}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="guidra")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="build the views of every instance, of those named, or of an own instance")
    make.add_argument("cells", nargs="*", help="instances of guidra/instances.py, or of guidra/ranges.py with --ranges")
    make.add_argument("--ranges", action="store_true",
                      help="the cells at the edges of every primitive's range in place of the instances")
    make.add_argument("--out", default="build", type=Path)
    make.add_argument("--primitive", help="primitive of an own instance, e.g. diff_pair")
    make.add_argument("--cell", help="cell name of the own instance")
    make.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                      help="one parameter of the own instance; lists are comma-separated")
    make.add_argument("--from", dest="source", type=Path, metavar="FILE.toml", help="an own instance from a TOML file")
    listing = sub.add_parser("list", help="list the instances")
    listing.add_argument("--ranges", action="store_true", help="list the cells of guidra/ranges.py")
    args = parser.parse_args(argv)

    if args.command == "list":
        list_instances(args.ranges)
        return 0

    own = args.primitive is not None or args.source is not None
    if args.primitive is not None and args.source is not None:
        parser.error("give --primitive or --from, not both")
    if own and args.cells:
        parser.error("an own instance is built alone; leave out the instance names")
    if not own and (args.cell is not None or args.param):
        parser.error("--cell and --param need --primitive")
    if own and args.ranges:
        parser.error("--ranges builds the range cells; leave out --primitive and --from")

    try:
        if args.source is not None:
            chosen = [from_file(args.source)]
        elif args.primitive is not None:
            chosen = [from_options(args.primitive, args.cell, args.param)]
        else:
            cells, by_name = catalogue(args.ranges)
            chosen = [by_name(name) for name in args.cells] if args.cells else cells
    except ParameterError as error:
        print(f"guidra: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        kind = "range cell" if args.ranges else "instance"
        print(f"guidra: no {kind} named {error.args[0]}", file=sys.stderr)
        return 2

    for params in chosen:
        try:
            build_own(params, args.out) if own else build(params, args.out)
        except ParameterError as error:
            print(f"guidra: {error}", file=sys.stderr)
            return 2
        print(f"built {params.name}")
    if not args.cells and not own and not args.ranges:
        from .blocks import fdota

        for path in fdota.build(args.out):
            print(f"built {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
