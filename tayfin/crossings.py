"""Crossings of the specification's ranges on the ac bench."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import config, kits, signoff_sim

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130"
CONFIG = "signoff/ctle_sky130.toml"
LIMITS = "signoff/ctle_sky130.limits.toml"
WORK = "build/crossings"
REPORT = "doc/crossings.rst"
BENCH = "ac"

# a row within this of its limit is kept as a project corner, in the row's own unit
NEAR = 0.3

# input common mode 100 mV either side of the specification's
SWEEP = "vcm=1.1,1.3"


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str


def crossings(corners: list[config.SpecCorner]) -> tuple[list[Crossing], dict]:
    """Every combination the ranges of the specification's corners allow, and the typical corner's
    parameters."""
    typical = next((corner for corner in corners if corner.process == "tt"), None)
    extremes = [corner for corner in corners if corner.process in ("ss", "ff")]
    if typical is None or not extremes:
        raise CrossingError("the specification needs a tt corner and ss or ff corners")
    temps = sorted({corner.temp for corner in extremes})
    supplies = sorted({corner.vdd for corner in extremes})
    if len(temps) < 2 or len(supplies) < 2:
        raise CrossingError(f"the extremes span temps {temps} and supplies {supplies}; two of each are needed")

    found = []
    for process in ("ss", "ff"):
        for temp in (temps[0], temps[-1]):
            for vdd in (supplies[0], supplies[-1]):
                for passives in ("low", "high"):
                    found.append(Crossing(name(process, temp, vdd, passives), process, temp, vdd, passives))
    for passives in ("low", "high"):
        temp, vdd = typical.temp, typical.vdd
        found.append(Crossing(name("tt", temp, vdd, passives), "tt", temp, vdd, passives))
    return found, dict(typical.params)


def name(process: str, temp: float, vdd: float, passives: str) -> str:
    return f"{process}_{temp:g}_{vdd:g}v_{passives}".replace(".", "p")


def rows(table: list[config.Row]) -> list[config.Row]:
    """Rows of the ac bench without samples, as the specification and the project give them."""
    # rows swept over a parameter repeat a figure of their own row
    found = [row for row in table if row.bench == BENCH and not (row.samples or row.stretch or row.at)]
    if not found:
        raise CrossingError(f"no row of the {BENCH} bench in the specification")
    return found


def config_text(found: list[Crossing], params: dict, project: dict, table: list[config.Row]) -> str:
    cells = project.get("cell", [])
    if len(cells) != 1:
        raise CrossingError(f"{CONFIG} lists {len(cells)} cells; one was expected")
    cell = cells[0]
    bench = next((entry for entry in project.get("bench", []) if entry.get("name") == BENCH), None)
    if bench is None:
        raise CrossingError(f"{CONFIG} has no {BENCH} bench")
    text = [f"# Crossings of the ranges; written by tayfin.crossings from {LIMITS} and {CONFIG}",
            'kind = "analog"', 'kit = "sky130"', 'name = "ctle_crossings"', ""]
    parameters = ", ".join(f"{key} = {value!r}" for key, value in params.items())
    for crossing in found:
        text += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                 f"vdd = {crossing.vdd:g}", f"temp = {crossing.temp:g}",
                 f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"',
                 f"params = {{{parameters}}}", ""]
    text += ["[[cell]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in cell.items()] + [""]
    text += ["[[bench]]", f'name = "{BENCH}"', f'deck = "{bench["deck"]}"', ""]
    for row in table:
        text += ["[[spec]]", f'name = "{row.name}"', f'figure = "{row.figure}"']
        if row.minimum is not None:
            text.append(f"min = {row.minimum!r}")
        if row.maximum is not None:
            text.append(f"max = {row.maximum!r}")
        text.append("")
    return "\n".join(text)


def places(found: list[Crossing], at: str | None) -> list[str]:
    """Where values.csv places each crossing's values: its name, or its name at each swept value."""
    if not at:
        return [crossing.name for crossing in found]
    key, _, values = at.partition("=")
    return [f"{crossing.name} {key}={value}" for crossing in found for value in values.split(",")]


def figures_of(simulated: signoff_sim.Simulated, table: list[config.Row], where: list[str]) -> dict:
    """Each row's figure at every place, from the run's values.csv."""
    return {place: {row.key: simulated.value(row.name, place) for row in table} for place in where}


def run(root: Path, schematic: bool, jobs: int, at: str | None, progress=print) -> tuple:
    kit = kits.kit(KIT)
    found, params = crossings(config.bench_corners(kit, root, project=False))
    table = rows(config.rows(kit, root))
    project = config.read_toml(root / CONFIG)
    work = root / WORK
    work.mkdir(parents=True, exist_ok=True)
    generated = work / "ctle_crossings.toml"
    generated.write_text(config_text(found, params, project, table))
    label = ("schematic" if schematic else "extracted") + ("_swept" if at else "")
    where = places(found, at)
    progress(f"{len(found)} crossings")
    simulated = signoff_sim.run(str(generated.relative_to(root)), BENCH, (work / label).relative_to(root), root, jobs,
                                schematic=schematic, at=at, expected={row.name: where for row in table},
                                progress=progress)
    return found, table, figures_of(simulated, table, where), simulated.command


def finite(row: config.Row, where: str, value: float) -> float:
    if not math.isfinite(value):
        raise CrossingError(f"{row.name} at {where} is {value}")
    return value


def worst(table: list[config.Row], figures: dict) -> list[tuple]:
    """Each row's smallest margin and where it falls."""
    result = []
    for row in table:
        key = row.key
        margins = {where: row.margin(finite(row, where, values[key])) for where, values in figures.items()
                   if key in values}
        if len(margins) != len(figures):
            raise CrossingError(f"figure {key} of row {row.name} is missing at some crossing")
        where = min(sorted(margins), key=lambda place: margins[place])
        result.append((row, where, figures[where][key], margins[where]))
    return result


def flagged(table: list[config.Row], figures: dict) -> list[str]:
    """Crossings where a row misses or comes within NEAR of its limit, at any of their points."""
    keys = [row.key for row in table]
    return sorted({where.split()[0] for where, values in figures.items() for row, key in zip(table, keys)
                   if row.margin(finite(row, where, values[key])) < NEAR})


def introduction(held: tuple, kept: list) -> str:
    lines = ["Crossings", "=========", "",
             ".. Generated by tayfin.crossings (make crossings); do not edit.", "",
             "The specification names seven corners, and every other combination its",
             "ranges allow is run here once, outside CI, on the ac bench: ss and ff at",
             "both temperatures, both supplies and both passive corners (res and cap",
             "together), and tt at its own temperature and supply with low and with high",
             "passives. Each crossing runs in two views, on the schematic and on the",
             "extracted netlist, at the specification's vcm and 100 mV either side of",
             "it. A crossing whose row misses or comes within",
             f"{NEAR} of its limit, in the row's unit, in either view or at any vcm, is",
             "kept as a project corner of ``signoff/ctle_sky130.toml``, so CI holds it.", "",
             f"Crossings to keep: {', '.join(kept) if kept else 'none'}. Project corners of the",
             f"configuration among the crossings: {', '.join(held) if held else 'none'}.",
             f"Crossings to keep that the configuration does not hold: "
             f"{', '.join(name for name in kept if name not in held) or 'none'}.", ""]
    return "\n".join(lines)


def report(found: list[Crossing], table: list[config.Row], figures: dict, command: str, label: str) -> str:
    """One view's figures at every crossing and each row's smallest margin."""
    keys = [row.key for row in table]
    near = flagged(table, figures)
    title = label[0].upper() + label[1:]
    lines = [title, "-" * len(title), "", f"The figures below are from ``{command}``.", ""]
    header = ["Crossing", *[row.name for row in table]]
    width = [max(len(header[0]), *(len(crossing.name) for crossing in found))]
    width += [max(len(row.name), 9) for row in table]
    rule = "  ".join("=" * size for size in width)
    lines += [rule, "  ".join(text.ljust(size) for text, size in zip(header, width)).rstrip(), rule]
    for crossing in found:
        cells = [crossing.name]
        for row, key in zip(table, keys):
            value = finite(row, crossing.name, figures[crossing.name][key])
            mark = " *" if row.margin(value) < NEAR else ""
            cells.append(f"{value:.4g}{mark}")
        lines.append("  ".join(text.ljust(size) for text, size in zip(cells, width)).rstrip())
    lines += [rule, "",
              f"A star marks a figure within {NEAR} of its limit or past it. Crossings so",
              f"marked: {', '.join(near) if near else 'none'}.", "",
              "Smallest margin of each row over the crossings:", ""]
    return "\n".join(lines + margin_table(table, figures))


def margin_table(table: list[config.Row], figures: dict) -> list[str]:
    """The smallest margin of each row, as a reStructuredText table."""
    table_rows = [("Row", "Limit", "Worst", "Margin", "Crossing")]
    for row, where, value, margin in worst(table, figures):
        limit = " ".join(part for part in (f"at least {row.minimum:g}" if row.minimum is not None else "",
                                           f"at most {row.maximum:g}" if row.maximum is not None else "") if part)
        table_rows.append((row.name, f"{limit} {row.unit}".strip(), f"{value:.4g}", f"{margin:.4g}", where))
    width = [max(len(item[index]) for item in table_rows) for index in range(5)]
    rule = "  ".join("=" * size for size in width)
    lines = [rule, "  ".join(text.ljust(size) for text, size in zip(table_rows[0], width)).rstrip(), rule]
    lines += ["  ".join(text.ljust(size) for text, size in zip(item, width)).rstrip() for item in table_rows[1:]]
    return lines + [rule, ""]


def sweep_section(table: list[config.Row], figures: dict, command: str, label: str) -> str:
    near = flagged(table, figures)
    lines = [f"The same crossings on the {label} with the input common mode 100 mV either side",
             f"of vcm, from ``{command}``. Crossings within {NEAR} of a limit or past it at",
             f"either point: {', '.join(near) if near else 'none'}. The smallest margin of each row",
             "over both points:", ""]
    return "\n".join(lines + margin_table(table, figures))


VIEWS = (("schematic", True), ("extracted netlist", False))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayfin.crossings",
                                     description="Run the ac bench at every crossing of the specification's ranges")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic, not the extracted layout (without --write)")
    parser.add_argument("--jobs", type=int, default=4, help="cores for signoff sim (default 4)")
    parser.add_argument("--at", default=None, help="a sweep passed to signoff sim, for example vcm=1.1,1.3")
    parser.add_argument("--write", action="store_true", help=f"run both views at both vcm sets and write {REPORT}")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.write:
            found, table, figures, command = run(ROOT, arguments.schematic, arguments.jobs, arguments.at)
            label = "schematic" if arguments.schematic else "extracted netlist"
            if arguments.at:
                print(f"Smallest margin of each row on the {label} at {arguments.at}, from ``{command}``:\n")
                print("\n".join(margin_table(table, figures)))
            else:
                print(report(found, table, figures, command, label))
            return 1 if any(margin < 0 for _, _, _, margin in worst(table, figures)) else 0

        # both views, each at the specification's vcm and either side of it
        sections, kept, missed = [], set(), []
        for label, schematic in VIEWS:
            found, table, figures, command = run(ROOT, schematic, arguments.jobs, None)
            _, _, swept, sweep_command = run(ROOT, schematic, arguments.jobs, SWEEP)
            sections += [report(found, table, figures, command, label), sweep_section(table, swept, sweep_command,
                                                                                       label)]
            kept |= set(flagged(table, figures)) | set(flagged(table, swept))
            missed += [f"{row.name} ({label})" for values in (figures, swept)
                       for row, _, _, margin in worst(table, values) if margin < 0]
        own = [corner.name for corner in config.spec_corners(kits.kit(KIT), ROOT) if corner.source == CONFIG]
    except (CrossingError, config.ConfigError, signoff_sim.SignoffSimError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    held = tuple(crossing.name for crossing in found if crossing.name in own)
    text = "\n".join([introduction(held, sorted(kept)), *sections])
    (ROOT / REPORT).write_text(text)
    print(text)
    print(f"wrote {REPORT}")
    unheld = sorted(kept - set(held))
    if unheld:
        print(f"crossings to keep that {CONFIG} does not hold: {', '.join(unheld)}")
    if missed:
        print(f"rows missed at a crossing: {', '.join(missed)}")
    return 1 if missed or unheld else 0


if __name__ == "__main__":
    sys.exit(main())
