"""Choice of the input pair's finger split."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config, gate, kits, rf, tables


class SplitError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    """A committed split choice: the table, the bias and the stage around the pair."""
    path: Path
    kit: str
    table: Path
    corner: str
    length: float
    current: float
    load_resistance: float
    load_capacitance: float
    labels: tuple
    expected: str


@dataclass(frozen=True)
class Candidate:
    label: str
    fingers: int
    finger_width: float
    vgs: float
    gm: float
    gds: float
    cgs: float
    cgd: float
    cdd: float
    rg: float
    ft: float
    fmax: float
    input_time: float
    output_time: float

    @property
    def bandwidth(self) -> float:
        return 1 / (2 * math.pi * (self.input_time + self.output_time))


def load_case(path: Path | str, root: Path | str = ".") -> Case:
    path, root = Path(path), Path(root)
    try:
        data = config.read_toml(path)
    except config.ConfigError as error:
        raise SplitError(f"split case {error}") from None
    try:
        kit = kits.kit(str(data["kit"]))
        corner = str(data["corner"])
        length = float(data["length_um"])
        current = float(data["current_a"])
        resistance = float(data["load_resistance_ohm"])
        labels = tuple(str(label) for label in data["candidates"])
        expected = str(data["expected"])
        table = root / str(data["table"])
    except KeyError as error:
        raise SplitError(f"{path}: no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise SplitError(f"{path}: {error}") from None
    if not (length > 0 and current > 0 and resistance > 0):
        raise SplitError(f"{path}: length, current and load resistance must be positive")
    if len(labels) < 3:
        raise SplitError(f"{path}: {len(labels)} candidates; an interior choice needs three or more")
    return Case(path, kit.name, table, corner, length, current, resistance, load_capacitance(kit, corner, root),
                labels, expected)


def load_capacitance(kit: kits.Kit, corner: str, root: Path) -> float:
    """cload of the specification at the case's corner."""
    try:
        return float(config.bench_corner(kit, root, corner).params["cload"])
    except (config.ConfigError, TypeError, ValueError) as error:
        raise SplitError(str(error)) from None


def at_current(current: np.ndarray, values: np.ndarray, target: float, where: str) -> float:
    """A quantity at the drain current target, interpolated along the VGS sweep."""
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(values)):
        raise SplitError(f"{where}: the table holds a value that is not finite")
    if not np.all(np.diff(current) > 0):
        raise SplitError(f"{where}: the drain current does not rise along VGS")
    if not current[0] <= target <= current[-1]:
        raise SplitError(f"{where}: {target:.4g} A lies outside the table's {current[0]:.3g} to {current[-1]:.3g} A")
    return float(np.interp(target, current, values))


def candidates(case: Case, gate_module=gate) -> list[Candidate]:
    """Every candidate split of the case at its bias, drawn at the table's own total width."""
    table = tables.load(case.table, "splits")
    return evaluate(table, case.kit, case.corner, case.length, case.current, float(table.header["total_width_um"]),
                    case.load_resistance, case.load_capacitance, case.labels, gate_module)


def split_table(table: tables.Table, kit: str, length: float) -> int:
    """Index of the length in a split table, which must be drawn and of the kit."""
    if not table.header.get("drawn"):
        raise SplitError(f"{table.path}: the split table has no drawn parasitics; draw the splits first")
    if table.header.get("kit") != kit:
        raise SplitError(f"{table.path} is for kit {table.header.get('kit')}, the case for {kit}")
    lengths = table.axis("length_um")
    held = np.flatnonzero(np.abs(lengths - length) < 1e-9)
    if len(held) == 0:
        raise SplitError(f"{table.path} holds splits at L = {', '.join(f'{value:g}' for value in lengths)} um, "
                         f"not at the case's {length:g} um")
    return int(held[0])


def drawn_point(table: tables.Table, corner: str, at: int, label: str, current: float) -> dict:
    """gm, gmb, gds, Cgs, Cgd, Cdd and VGS of one drawn split, on the table's total width, at a drain
    current of that width."""
    index = table.index("split", label)
    column = (table.index("corner", corner), at, index)
    flowing = table["id"][column]

    # drop the points below a microamp, where the sweep is flat
    live = flowing > 1e-6
    where = f"{table.path} {corner} L={table.axis('length_um')[at]:g} {label}"
    point = {name: at_current(flowing[live], table[name][column][live], current, where)
             for name in ("gm", "gmb", "gds", "cgs", "cgd", "cdd")}
    point["vgs"] = at_current(flowing[live], table.axis("vgs")[live], current, where)
    return point


def evaluate(table: tables.Table, kit: str, corner: str, length: float, current: float, width: float,
             load_resistance: float, load_capacitance: float, labels, gate_module=gate) -> list[Candidate]:
    """Splits of a pair of total width at its drain current, with Rg at the pair's own finger count
    and the drawn values scaled from the table's width, and the stage time constants into a load."""
    at = split_table(table, kit, length)
    drawn_width = float(table.header["total_width_um"])
    values = gate_module.read_values(kit)
    found = []
    for label in labels:
        finger_width = float(table.header["finger_um"][label])
        fingers = int(round(width / finger_width))
        if abs(fingers * finger_width - width) > 1e-6 * width:
            raise SplitError(f"split {label}: {width:g} um is not a whole number of {finger_width:g} um fingers")
        scale = width / drawn_width
        point = drawn_point(table, corner, at, label, current / scale)
        point = {name: value if name == "vgs" else value * scale for name, value in point.items()}
        rg = gate_module.resistance(gate_module.split(kit, finger_width, fingers, length), values)
        ft = rf.transit_frequency(point["gm"], point["cgs"], point["cgd"])

        # open-circuit time constants of the pair as a common-source stage into its load;
        # Cdd holds Cgd, which so sees Rg + Rout + gm Rg Rout in all
        output = 1 / (1 / load_resistance + point["gds"])
        input_time = rg * (point["cgs"] + point["cgd"] * (1 + point["gm"] * output))
        output_time = output * (load_capacitance + point["cdd"])
        found.append(Candidate(f"{finger_width:g}x{fingers}", fingers, finger_width, point["vgs"], point["gm"],
                               point["gds"], point["cgs"], point["cgd"], point["cdd"], rg, ft,
                               rf.maximum_frequency(ft, rg, point["gds"], point["cgd"]), input_time, output_time))
    return sorted(found, key=lambda item: item.fingers)


def ranking(found: list[Candidate], figure: str) -> list[str]:
    """Labels from the best figure down; equal figures go to the split with fewer fingers."""
    fingers = {item.label: item.fingers for item in found}
    return rf.rank({item.label: getattr(item, figure) for item in found}, tie=fingers.get)


def best(found: list[Candidate]) -> Candidate:
    """The split with the widest stage bandwidth, which must sit inside the candidate range."""
    label = ranking(found, "bandwidth")[0]
    chosen = next(item for item in found if item.label == label)
    if chosen.fingers in (min(item.fingers for item in found), max(item.fingers for item in found)):
        raise SplitError(f"the best split {label} sits at an end of the candidate range, so the range and "
                         "not the trade sets it")
    return chosen


def report(found: list[Candidate]) -> str:
    lines = ["| Split | N_F | VGS V | Cgs fF | Cgd fF | Cdd fF | Rg ohm | fT GHz | fmax GHz | stage GHz |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for item in found:
        lines.append(f"| {item.label} | {item.fingers} | {item.vgs:.3f} | {item.cgs * 1e15:.1f} | "
                     f"{item.cgd * 1e15:.1f} | {item.cdd * 1e15:.1f} | {item.rg:.2f} | {item.ft / 1e9:.2f} | "
                     f"{item.fmax / 1e9:.2f} | {item.bandwidth / 1e9:.3f} |")
    lines.append("")
    lines.append(f"by fmax:            {' > '.join(ranking(found, 'fmax'))}")
    lines.append(f"by stage bandwidth: {' > '.join(ranking(found, 'bandwidth'))}")
    return "\n".join(lines)


def main(case_path: Path | str, root: Path | str = ".", progress=print) -> bool:
    """Choose the case's split and hold it to the committed choice."""
    case = load_case(case_path, root)
    found = candidates(case)
    progress(f"split case {case.path}: {case.kit} {case.corner}, L = {case.length:g} um, "
             f"{case.current * 1e3:.3g} mA, RD {case.load_resistance:g} ohm, cload {case.load_capacitance * 1e15:g} fF")
    progress(report(found))
    top = ranking(found, "bandwidth")[0]
    if top != case.expected:
        progress(f"MISS, chosen split changed: {top} where the case expects {case.expected}")
        return False
    try:
        chosen = best(found).label
    except SplitError as error:
        progress(f"MISS, {error}")
        return False
    progress(f"chosen split {chosen}, as the case expects, inside the candidate range")
    return True
