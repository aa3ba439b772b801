"""Tayfin command line."""

import argparse
import sys

from . import kits, schematic, sizes


def run_schematic(arguments) -> int:
    path = schematic.write(arguments.kit, arguments.root)
    print(f"wrote {path}")
    return 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="tayfin", description="CTLE sizing tool")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write design/<kit>/ctle.sch from the sizes file")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}")
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.set_defaults(run=run_schematic)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kits.KitError, sizes.SizesError, schematic.SchematicError) as error:
        print(f"tayfin: error: {error}", file=sys.stderr)
        return 1
