import argparse
import sys
from pathlib import Path

from .pdk import ParameterError


def build(params, out: Path):
    from .primitives import module_for

    return module_for(params).build(params, out)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="guidra")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="build the views of every instance, or of those named")
    make.add_argument("cells", nargs="*")
    make.add_argument("--out", default="build", type=Path)
    sub.add_parser("list", help="list the instances")
    args = parser.parse_args(argv)

    try:
        from .instances import INSTANCES, by_name

        chosen = [by_name(name) for name in args.cells] if args.cells else INSTANCES
    except ParameterError as error:
        print(f"guidra: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"guidra: no instance named {error.args[0]}", file=sys.stderr)
        return 2
    if args.command == "list":
        for params in chosen:
            print(params.name)
        return 0
    for params in chosen:
        try:
            build(params, args.out)
        except ParameterError as error:
            print(f"guidra: {error}", file=sys.stderr)
            return 2
        print(f"built {params.name}")
    if not args.cells:
        from .blocks import fdota

        for path in fdota.build(args.out):
            print(f"built {path.stem} (schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
