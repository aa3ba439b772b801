"""Tayfin command line."""

import argparse
import sys

from . import characterise, crosscheck, kits, schematic, signoff_sim, sizes, spice, tables


def run_schematic(arguments) -> int:
    path = schematic.write(arguments.kit, arguments.root, arguments.out)
    print(f"wrote {path}")
    return 0


def run_char(arguments) -> int:
    only = (arguments.table,) if arguments.table else None
    if arguments.short:
        agreed = characterise.check_short(arguments.kit, arguments.root, arguments.jobs, only=only)
        return 0 if agreed else 1
    characterise.run(arguments.kit, arguments.root, jobs=arguments.jobs, only=only)
    return 0


def run_check(arguments) -> int:
    return 0 if crosscheck.main(arguments.kit, arguments.check, arguments.root, arguments.jobs) else 1


def run_split(arguments) -> int:
    from . import split

    return 0 if split.main(arguments.case, arguments.root) else 1


def run_predict(arguments) -> int:
    from . import prediction

    return 0 if prediction.check(arguments.kit, arguments.root, arguments.jobs or 4) else 1


def run_size(arguments) -> int:
    from . import prediction, writer

    if arguments.check_split:
        return 0 if prediction.split_check(arguments.kit, arguments.root) else 1
    writer.size(arguments.kit, arguments.root, arguments.out)
    return 0


def run_plots(arguments) -> int:
    from . import plots

    for path in plots.write(arguments.kit, arguments.root, arguments.out):
        print(f"wrote {path}")
    return 0


def jobs(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"the number of parallel runs must be 1 or more, not {value}")
    return value


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="tayfin", description="CTLE sizing tool")
    commands = top.add_subparsers(dest="command", required=True)
    kit_help = f"one of {', '.join(kits.KITS)}"

    command = commands.add_parser("schematic", help="write the xschem schematic from the sizes file")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.add_argument("--out", default=None,
                         help="schematic file to write (default: build/schematic/ctle.sch under the root); "
                              "give design/<kit>/ctle.sch to renew the committed schematic")
    command.set_defaults(run=run_schematic)

    command = commands.add_parser("char", help="characterise the kit's devices into tables/<kit>/")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.add_argument("--jobs", type=jobs, default=None, help="parallel ngspice runs (default: the core count)")
    command.add_argument("--short", action="store_true",
                         help="run the short form into build/ and hold it against the committed tables")
    command.add_argument("--table", choices=list(tables.LAYOUT), default=None,
                         help="build only this table (default: every table)")
    command.set_defaults(run=run_char)

    command = commands.add_parser("check", help="hold fT, VIP3, fmax and the small-signal values against second simulations")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--check", choices=[*crosscheck.CHECKS, "all"], default="all")
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.add_argument("--jobs", type=jobs, default=None, help="parallel ngspice runs (default: the core count)")
    command.set_defaults(run=run_check)

    command = commands.add_parser("split", help="choose the pair's split for a committed case and hold the choice")
    command.add_argument("--case", required=True, help="split case file, for example tests/cases/split_sky130.toml")
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.set_defaults(run=run_split)

    command = commands.add_parser("predict", help="predict the committed sizes at every corner in both views and "
                                  "hold them against signoff sim on the schematic and on the extracted layout")
    command.add_argument("--kit", default="sky130", help=kit_help)
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.add_argument("--jobs", type=jobs, default=None, help="cores for signoff sim (default 4)")
    command.set_defaults(run=run_predict)

    command = commands.add_parser("size", help="search the CTLE's sizes over every corner and write the sizes file")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.add_argument("--out", default=None,
                         help="sizes file to write (default: design/<kit>/ctle.sizes.toml under the root)")
    command.add_argument("--check-split", action="store_true",
                         help="choose the committed design's split again and hold it to the one it draws")
    command.set_defaults(run=run_size)

    command = commands.add_parser("plots", help="draw the characterisation tables into build/plots/")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.add_argument("--out", default=None, help="folder for the PNG files (default: build/plots)")
    command.set_defaults(run=run_plots)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kits.KitError, sizes.SizesError, ValueError, schematic.SchematicError, tables.TableError,
            characterise.CharacterisationError, crosscheck.CheckError, spice.SimulationError,
            signoff_sim.SignoffSimError) as error:
        print(f"tayfin: error: {error}", file=sys.stderr)
        return 1
