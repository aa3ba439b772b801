"""Threshold gradients across the input pair."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import drawn, kits, netlist, offset_check, schematic, sizes as sizes_file, spice

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "gradient"
KIT = "sky130"
CELL = "ctle"
SIZES = Path("design") / "sky130" / "ctle.sizes.toml"
LAYOUT_SCRIPTS = (Path("layout") / "sky130" / "ctle.tcl", Path("layout") / "sky130" / "devices.tcl")
OLD_COMMIT = "d3c5e4a"
OLD_SIZES = Path("tests") / "cases" / "ctle_d3c5e4a.sizes.toml"
OLD_FINGERS = Path("tests") / "cases" / "pair_fingers_d3c5e4a.csv"
BENCH = Path("benches") / "sky130" / "offset.sp"
CORNER = "tt_27"
MAX_JOBS = 3

# A safety stop for a Magic left waiting at its prompt; reaching it fails the study.
MAGIC_TIMEOUT = 600

# pair devices: gate net and the two diffusion nets
PAIR = {"M1": ("inp", frozenset({"outn", "s1"})), "M2": ("inn", frozenset({"outp", "s2"}))}
MODEL = "sky130_fd_pr__nfet_01v8"
GATE_LAYER = "nmos"
HEADER = "device,x_um,y_um"

# gradients
LINEAR_MV_PER_UM = 1.0 / 100.0
QUADRATIC_EDGE_MV = 1.0

# limits on the new arrangement
CENTROID_LIMIT_PITCHES = 1.0
QUADRATIC_RATIO_LIMIT = 0.1

# agreement of the per-finger simulation with the study
SIMULATION_LIMIT = 0.10
SIGN_CHECK_LIMIT = 0.02
SIGN_CHECK_MV = 1.0

# differential input sweep of the simulation (V)
SWEEP = 5e-3
SWEEP_STEP = 0.25e-3
SWEEP_OUTPUT = "sweep.txt"

# a figure at its limit within float rounding meets it
TOLERANCE = 1e-9
POSITION_DIGITS = 4

MARK = "gradient:"
READ_ERROR = re.compile(r"Error while reading|^Error\b", re.M)
DEVICE_WORD = re.compile(r'"[^"]*"|\S+')


class GradientError(RuntimeError):
    pass


# Positions

@dataclass(frozen=True)
class Finger:
    device: str
    x: float
    y: float


@dataclass(frozen=True)
class Positions:
    fingers: tuple
    origin: str

    def x(self, device: str) -> np.ndarray:
        return np.array([finger.x for finger in self.fingers if finger.device == device])

    def count(self, device: str) -> int:
        return sum(finger.device == device for finger in self.fingers)


def check_fingers(fingers, where: str) -> None:
    """Both devices present, known and with equal finger counts."""
    unknown = sorted({finger.device for finger in fingers} - set(PAIR))
    if unknown:
        raise GradientError(f"{where}: unknown device {', '.join(unknown)}; the pair is {' and '.join(PAIR)}")
    counts = {device: sum(finger.device == device for finger in fingers) for device in PAIR}
    for device, count in counts.items():
        if count == 0:
            raise GradientError(f"{where}: no {device} fingers")
    if len(set(counts.values())) != 1:
        raise GradientError(f"{where}: unequal finger counts, "
                            + ", ".join(f"{device} {count}" for device, count in counts.items()))


def read_positions(path: Path | str) -> Positions:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise GradientError(f"{path}: positions file not found") from None
    except UnicodeDecodeError:
        raise GradientError(f"{path}: not a text file") from None
    if not lines or not lines[0].startswith("#"):
        raise GradientError(f"{path}: the first line must be a comment naming the command that wrote the file")
    origin = lines[0].lstrip("#").strip()

    fingers = []
    header = False
    for number, line in enumerate(lines[1:], 2):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if not header:
            if text.replace(" ", "") != HEADER:
                raise GradientError(f"{path}, line {number}: header {text!r}, expected {HEADER!r}")
            header = True
            continue
        fields = [field.strip() for field in text.split(",")]
        if len(fields) != 3:
            raise GradientError(f"{path}, line {number}: {len(fields)} fields where {HEADER} has 3: {text!r}")
        device = fields[0]
        try:
            x, y = float(fields[1]), float(fields[2])
        except ValueError:
            raise GradientError(f"{path}, line {number}: unparsed position {text!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise GradientError(f"{path}, line {number}: position {text!r} is not finite")
        if device not in PAIR:
            raise GradientError(f"{path}, line {number}: unknown device {device!r}; the pair is "
                                f"{' and '.join(PAIR)}")
        fingers.append(Finger(device, x, y))
    if not header:
        raise GradientError(f"{path}: no {HEADER} header")
    check_fingers(fingers, str(path))
    return Positions(tuple(fingers), origin)


def write_positions(path: Path | str, positions: Positions) -> Path:
    path = Path(path)
    check_fingers(positions.fingers, str(path))
    lines = [f"# {positions.origin}", HEADER]
    lines += [f"{finger.device},{finger.x:.{POSITION_DIGITS}f},{finger.y:.{POSITION_DIGITS}f}"
              for finger in positions.fingers]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# Magic

@dataclass(frozen=True)
class Record:
    """One transistor of the .ext file. Its box is a one-unit square at a corner inside the gate, not
    the gate's outline, so the outline is taken from the gate layer of the saved cell."""
    model: str
    box: tuple
    length: int
    width: int
    gate: str
    terminals: tuple
    line: int


EXTRACT_SCRIPT = f"""# Pair fingers of a GDS
if {{[catch {{gds read $env(GRADIENT_GDS)}} message]}} {{
    puts "{MARK} gds read failed: $message"
    quit -noprompt
}}
if {{[lsearch -exact [cellname list allcells] $env(GRADIENT_CELL)] < 0}} {{
    puts "{MARK} no cell $env(GRADIENT_CELL)"
    quit -noprompt
}}
load $env(GRADIENT_CELL)

# Report the internal units of one micron
box 0 0 1um 1um
puts "{MARK} units [lindex [box values] 2]"

# Flatten, so that fingers drawn in subcells come out in the top cell's coordinates
flatten $env(GRADIENT_CELL)_flat
load $env(GRADIENT_CELL)_flat
extract no all
extract all
save $env(GRADIENT_CELL)_flat
puts "{MARK} extracted"
quit -noprompt
"""


def run_magic(script: Path, folder: Path, environment: dict, what: str) -> str:
    program = shutil.which("magic")
    if program is None:
        raise GradientError("magic is not on PATH")
    try:
        rc = drawn.magicrc(kits.kit(KIT))
    except drawn.DrawnError as error:
        raise GradientError(str(error)) from None
    command = [program, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    try:
        done = subprocess.run(command, cwd=folder, env=dict(os.environ, **environment), stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise GradientError(f"magic did not finish {what} in {MAGIC_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    if done.returncode != 0:
        raise GradientError(f"magic failed {what} (exit {done.returncode}), log in {folder / 'magic.log'}: "
                            + " | ".join(log.strip().splitlines()[-3:]))
    return log


def extract(gds: Path | str, folder: Path | str, length: float, origin: str, cell: str = CELL,
            progress=print) -> Positions:
    """Pair fingers of the GDS's cell, as drawn, from a Magic extraction in an empty folder."""
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.is_file():
        raise GradientError(f"{gds}: GDS file not found")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / "fingers.tcl"
    script.write_text(EXTRACT_SCRIPT)

    # Extract
    start = time.monotonic()
    log = run_magic(script, folder, {"GRADIENT_GDS": str(gds), "GRADIENT_CELL": cell}, f"extracting {gds}")
    garbled = READ_ERROR.search(log)
    if garbled:
        line = log[garbled.start():].splitlines()[0]
        raise GradientError(f"{gds}: Magic reported an error: {line.strip()}")
    failed = [line.split(MARK, 1)[1].strip() for line in log.splitlines()
              if line.startswith(MARK) and ("failed" in line or "no cell" in line)]
    if failed:
        raise GradientError(f"{gds}: {failed[0]}")
    if f"{MARK} extracted" not in log:
        raise GradientError(f"{gds}: Magic stopped before the extraction ended, log in {folder / 'magic.log'}")
    units = re.findall(rf"^{MARK} units (\S+)$", log, re.M)
    try:
        per_um = int(units[0])
    except (IndexError, ValueError):
        raise GradientError(f"{gds}: Magic reported no internal units per micron") from None
    if per_um <= 0:
        raise GradientError(f"{gds}: Magic reported {per_um} internal units per micron")

    # Read the devices and the gate outlines
    flat = f"{cell}_flat"
    files = {}
    for suffix in (".ext", ".mag"):
        path = folder / f"{flat}{suffix}"
        if not path.is_file():
            raise GradientError(f"{gds}: Magic wrote no {path}")
        files[suffix] = path
    records = read_devices(files[".ext"].read_text(), str(files[".ext"]))
    gates = read_gates(files[".mag"].read_text(), str(files[".mag"]))
    fingers, left_out = pair_fingers(records, gates, per_um, length, str(files[".ext"]))
    check_fingers(fingers, str(gds))
    counts = ", ".join(f"{device} {sum(finger.device == device for finger in fingers)}" for device in PAIR)
    progress(f"  {gds.name}: {len(records)} transistors, pair fingers {counts}, "
             f"extracted in {time.monotonic() - start:.1f} s")
    if left_out:
        progress(f"  left out {len(left_out)} devices on the pair's gates of another model or length: "
                 + ", ".join(left_out[:4]))
    return Positions(tuple(fingers), origin)


def read_devices(text: str, where: str) -> list[Record]:
    """Every transistor record of the pair's model in a .ext file."""
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("device "):
            continue
        words = DEVICE_WORD.findall(line)
        if len(words) < 3 or words[2] != MODEL:
            continue
        if words[1] != "msubckt":
            raise GradientError(f"{where}, line {number}: a {MODEL} record of class {words[1]}, not msubckt")
        try:
            box = tuple(int(word) for word in words[3:7])
            rest = words[7:]
            parameters = {}
            while rest and not rest[0].startswith('"'):
                key, value = rest.pop(0).split("=", 1)
                parameters[key] = value
            length, width = int(parameters["l"]), int(parameters["w"])
            # substrate, then name, length and attributes of the gate and of each terminal
            groups = rest[1:]
            if len(box) != 4 or not rest or len(groups) < 6 or len(groups) % 3:
                raise ValueError
            names = groups[0::3]
            if not all(name.startswith('"') and name.endswith('"') for name in names):
                raise ValueError
        except (ValueError, KeyError):
            raise GradientError(f"{where}, line {number}: unparsed device record {line[:100]!r}") from None
        names = [name.strip('"') for name in names]
        records.append(Record(MODEL, box, length, width, names[0], tuple(names[1:]), number))
    return records


def read_gates(text: str, where: str) -> list[tuple]:
    """Rectangles of the transistor gate layer of a .mag file."""
    rects = []
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("<<"):
            layer = line.strip("<> \t")
            continue
        if layer != GATE_LAYER or not line.startswith("rect "):
            continue
        try:
            x1, y1, x2, y2 = (int(word) for word in line.split()[1:])
        except ValueError:
            raise GradientError(f"{where}, line {number}: unparsed rectangle {line!r}") from None
        rects.append((x1, y1, x2, y2))
    return rects


def touching(first: tuple, second: tuple) -> bool:
    """Rectangles that overlap or share a stretch of edge."""
    across = min(first[2], second[2]) - max(first[0], second[0])
    along = min(first[3], second[3]) - max(first[1], second[1])
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def gate_outline(record: Record, gates: list[tuple], where: str) -> list[tuple]:
    """The gate rectangles joined to the one holding the record's box."""
    x1, y1, x2, y2 = record.box
    seeds = [rect for rect in gates if rect[0] <= x1 and x2 <= rect[2] and rect[1] <= y1 and y2 <= rect[3]]
    if len(seeds) != 1:
        raise GradientError(f"{where}, line {record.line}: {len(seeds)} {GATE_LAYER} rectangles hold the "
                            f"device at {x1} {y1}")
    found = [seeds[0]]
    pending = [seeds[0]]
    while pending:
        here = pending.pop()
        for rect in gates:
            if rect not in found and touching(here, rect):
                found.append(rect)
                pending.append(rect)
    return found


def pair_fingers(records: list[Record], gates: list[tuple], per_um: int, length: float,
                 where: str) -> tuple[list[Finger], list[str]]:
    """Fingers on the pair's gates at the pair's drawn length, with their gate centres in um."""
    gate_nets = {gate: device for device, (gate, _) in PAIR.items()}
    wanted = length * per_um
    fingers, widths, left_out = [], set(), []
    for record in records:
        device = gate_nets.get(record.gate)
        if device is None:
            continue
        if abs(record.length - wanted) > 0.5:
            left_out.append(f"line {record.line} (l {record.length / per_um:g} um)")
            continue
        expected = PAIR[device][1]
        if frozenset(record.terminals) != expected or len(record.terminals) != 2:
            raise GradientError(f"{where}, line {record.line}: a finger on {record.gate} joins "
                                f"{' and '.join(record.terminals)}, not {' and '.join(sorted(expected))}")

        # Take the centre of the gate's area
        outline = gate_outline(record, gates, where)
        areas = [(rect[2] - rect[0]) * (rect[3] - rect[1]) for rect in outline]
        area = sum(areas)
        if area != record.length * record.width:
            raise GradientError(f"{where}, line {record.line}: gate area {area} is not l x w = "
                                f"{record.length} x {record.width}")
        x = sum(weight * (rect[0] + rect[2]) / 2 for weight, rect in zip(areas, outline)) / area
        y = sum(weight * (rect[1] + rect[3]) / 2 for weight, rect in zip(areas, outline)) / area
        fingers.append(Finger(device, x / per_um, y / per_um))
        widths.add(record.width)
    if len(widths) > 1:
        raise GradientError(f"{where}: pair fingers of unequal width "
                            f"({', '.join(f'{width / per_um:g}' for width in sorted(widths))} um); "
                            "the study weighs every finger alike")
    fingers.sort(key=lambda finger: (finger.device, finger.x, finger.y))
    return fingers, left_out


def pair_length(sizes: sizes_file.Sizes) -> float:
    length = sizes.devices["M1"].l
    if sizes.devices["M2"].l != length:
        raise GradientError(f"{sizes.path}: M1 and M2 differ in l")
    return length


def build_layout(commit: str, sizes_path: Path, folder: Path, progress=print) -> Path:
    """Draw the layout script of a commit with the given sizes, as make layout does."""
    if folder.exists():
        shutil.rmtree(folder)
    scripts = folder / "script"
    run = folder / "run"
    run.mkdir(parents=True)

    # Take the scripts from git, keeping their relative layout
    for relative in LAYOUT_SCRIPTS:
        try:
            done = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:{relative.as_posix()}"],
                                  capture_output=True, text=True)
        except FileNotFoundError:
            raise GradientError("git is not on PATH") from None
        if done.returncode != 0:
            raise GradientError(f"git show {commit}:{relative.as_posix()} failed: {done.stderr.strip()}")
        target = scripts / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(done.stdout)

    # Draw
    start = time.monotonic()
    run_magic((scripts / LAYOUT_SCRIPTS[0]).resolve(), run, {"SIZES": str(sizes_path.resolve())},
              f"drawing the layout of {commit}")
    gds = run / f"{CELL}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise GradientError(f"the layout script of {commit} wrote no {gds}, log in {run / 'magic.log'}")
    progress(f"  drew the layout of {commit} in {time.monotonic() - start:.1f} s: {gds}")
    return gds


# Figures

def row_centre(positions: Positions) -> float:
    return float(np.mean([finger.x for finger in positions.fingers]))


def row_end(positions: Positions, centre: float) -> float:
    """Largest distance of a pair finger from the row centre."""
    return float(max(abs(finger.x - centre) for finger in positions.fingers))


def finger_pitch(positions: Positions) -> float:
    """Smallest nonzero spacing of the pair's gate x."""
    xs = np.unique(np.round([finger.x for finger in positions.fingers], 9))
    if xs.size < 2:
        raise GradientError("every pair finger sits at one x, so the row has no pitch")
    return float(np.min(np.diff(xs)))


def linear_shift(x, centre: float) -> np.ndarray:
    return LINEAR_MV_PER_UM * (np.asarray(x, dtype=float) - centre)


def quadratic_shift(x, centre: float, end: float) -> np.ndarray:
    if not end > 0:
        raise GradientError("the row has no length, so no quadratic gradient can be laid over it")
    return QUADRATIC_EDGE_MV * ((np.asarray(x, dtype=float) - centre) / end) ** 2


def shifts(positions: Positions, gradient: str) -> dict:
    """Threshold shift of every finger, mV, by device in the order of the positions."""
    centre = row_centre(positions)
    if gradient == "linear":
        return {device: linear_shift(positions.x(device), centre) for device in PAIR}
    if gradient == "quadratic":
        end = row_end(positions, centre)
        return {device: quadratic_shift(positions.x(device), centre, end) for device in PAIR}
    if gradient == "uniform":
        return {"M1": np.full(positions.count("M1"), SIGN_CHECK_MV), "M2": np.zeros(positions.count("M2"))}
    if gradient == "none":
        return {device: np.zeros(positions.count(device)) for device in PAIR}
    raise GradientError(f"unknown gradient {gradient!r}")


def input_offset(shift: dict) -> float:
    """Input-referred offset, mV, of per-finger threshold shifts.

    Every finger carries the same gm, so to first order a device's threshold moves by the mean
    of its fingers' shifts, and the input offset is that of M1 (inp) less that of M2 (inn).
    """
    return float(np.mean(shift["M1"]) - np.mean(shift["M2"]))


@dataclass(frozen=True)
class Figures:
    fingers: int
    pitch: float
    centre: float
    end: float
    centroids: dict
    moments: dict
    linear_mv: float
    quadratic_mv: float

    @property
    def centroid_difference(self) -> float:
        return self.centroids["M1"] - self.centroids["M2"]


def figures(positions: Positions) -> Figures:
    check_fingers(positions.fingers, positions.origin or "positions")
    centre = row_centre(positions)
    centroids = {device: float(np.mean(positions.x(device))) for device in PAIR}
    moments = {device: float(np.mean((positions.x(device) - centre) ** 2)) for device in PAIR}
    return Figures(positions.count("M1"), finger_pitch(positions), centre, row_end(positions, centre), centroids,
                   moments, input_offset(shifts(positions, "linear")), input_offset(shifts(positions, "quadratic")))


def misses(old: Figures, new: Figures) -> list[str]:
    """Limits of the new arrangement it does not meet."""
    found = []
    centroid_limit = CENTROID_LIMIT_PITCHES * new.pitch
    if abs(new.centroid_difference) > centroid_limit * (1 + TOLERANCE):
        found.append(f"MISS centroid: the devices' centroids lie {abs(new.centroid_difference):.3f} um apart, "
                     f"more than {CENTROID_LIMIT_PITCHES:g} finger pitch ({centroid_limit:.3f} um)")
    quadratic_limit = QUADRATIC_RATIO_LIMIT * abs(old.quadratic_mv)
    if abs(new.quadratic_mv) > quadratic_limit * (1 + TOLERANCE):
        found.append(f"MISS quadratic: |offset| {abs(new.quadratic_mv):.4f} mV, more than {QUADRATIC_RATIO_LIMIT:g} "
                     f"of the old arrangement's {abs(old.quadratic_mv):.4f} mV ({quadratic_limit:.4f} mV)")
    return found


def verdict(old: Figures, new: Figures) -> list[str]:
    missed = misses(old, new)
    if missed:
        return missed
    return [f"within centroid: the devices' centroids lie {abs(new.centroid_difference):.3f} um apart, at most "
            f"{CENTROID_LIMIT_PITCHES:g} finger pitch ({CENTROID_LIMIT_PITCHES * new.pitch:.3f} um)",
            f"within quadratic: |offset| {abs(new.quadratic_mv):.4f} mV, at most {QUADRATIC_RATIO_LIMIT:g} of the old "
            f"arrangement's {abs(old.quadratic_mv):.4f} mV ({QUADRATIC_RATIO_LIMIT * abs(old.quadratic_mv):.4f} mV)"]


COLUMNS = ("Arrangement", "Fingers per device", "Finger pitch (um)", "Centroid difference (um)",
           "Second moment A (um2)", "Second moment B (um2)", "Linear offset (mV)", "Quadratic offset (mV)")


def signed(value: float, digits: int) -> str:
    # Round first, so that a rounding residue prints as +0 rather than -0
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def table_row(name: str, found: Figures) -> list[str]:
    return [name, str(found.fingers), f"{found.pitch:.3f}", signed(found.centroid_difference, 3),
            f"{found.moments['M1']:.1f}", f"{found.moments['M2']:.1f}", signed(found.linear_mv, 4),
            signed(found.quadratic_mv, 4)]


def table_text(rows: list[tuple]) -> str:
    """Simple reStructuredText table of (name, figures) rows."""
    cells = [list(COLUMNS)] + [table_row(name, found) for name, found in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule]) + "\n"


# Second simulation

def statements(text: str) -> list[list[str]]:
    """Physical lines grouped into SPICE statements, continuation lines with their first line."""
    grouped = []
    for line in text.splitlines():
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def split_pair(text: str, positions: Positions, shift: dict, finger_width: float, where: str) -> str:
    """The cell with XM1 and XM2 replaced by one nf=1 instance per finger, each behind its own gate source.

    A source of -dVT between the pair's gate net and a finger's gate lowers that finger's gate drive
    by dVT, which is a threshold shift of +dVT.
    """
    lines, done = [], set()
    for statement in statements(text):
        words = statement[0].split()
        name = words[0] if words else ""
        device = name[1:].upper() if name[:1].lower() == "x" else ""
        if device not in PAIR:
            lines += statement
            continue
        if device in done:
            raise GradientError(f"{where}: {name} appears twice")
        done.add(device)
        joined = " ".join([statement[0]] + [line[1:] for line in statement[1:]])
        try:
            element = netlist.element(joined)
        except netlist.NetlistError as error:
            raise GradientError(f"{where}: {error}") from None
        if len(element.nets) != 4 or element.model != MODEL:
            raise GradientError(f"{where}: {name} is not a four-terminal {MODEL}")
        drain, gate, source, body = element.nets
        if gate.lower() != PAIR[device][0]:
            raise GradientError(f"{where}: {name} has its gate on {gate}, not {PAIR[device][0]}")

        # Hold the instance's fingers to the positions
        keys = {key.lower(): key for key in element.params}
        try:
            count = int(netlist.number(element.params[keys["nf"]]))
            total = netlist.number(element.params[keys["w"]])
        except (KeyError, ValueError):
            raise GradientError(f"{where}: {name} has no numeric W and nf") from None
        if count != positions.count(device) or count != len(shift[device]):
            raise GradientError(f"{where}: {name} has nf={count}, the positions hold "
                                f"{positions.count(device)} {device} fingers")
        if not math.isclose(total / count, finger_width, rel_tol=1e-9):
            raise GradientError(f"{where}: {name} has fingers of {total / count:g} um, not {finger_width:g} um")

        # Write one instance and one gate source a finger
        params = dict(element.params)
        params[keys["w"]] = f"{finger_width:.12g}"
        params[keys["nf"]] = "1"
        written = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"* {name} as {count} fingers, each with its own threshold shift")
        for index, value in enumerate(shift[device], 1):
            node = f"g{device.lower()}_{index}"
            lines.append(f"{name}_{index} {drain} {node} {source} {body} {element.model} {written}")
            lines.append(f"Vvt{device.lower()}_{index} {node} {gate} dc {(0.0 - value) * 1e-3:.12g}")
    missing = [device for device in PAIR if device not in done]
    if missing:
        raise GradientError(f"{where}: no X{' or X'.join(missing)} instance")
    return "\n".join(lines) + "\n"


def bench_circuit(text: str, where: str) -> list[str]:
    """The offset bench's circuit lines, without its title, control section and .end."""
    lines = text.splitlines()[1:]
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise GradientError(f"{where}: {len(starts)} .control lines where one was expected")
    circuit = lines[:starts[0]]
    names = {line.split()[0].lower() for line in circuit if line.strip() and not line.startswith("*")}
    for name in ("xdut", "vdiff"):
        if name not in names:
            raise GradientError(f"{where}: no {name} in the bench's circuit")
    return circuit


def deck(title: str, models: list[str], corner, cell: str, circuit: list[str]) -> str:
    lines = [f"* {title}", *models, f".temp {corner.temp:g}", f".param vdd={corner.vdd:.12g}"]
    lines += [f".param {key}={float(value):.12g}" for key, value in corner.params.items()]
    lines += [cell.rstrip("\n"), *circuit]
    lines += [
        ".control",
        f"dc Vdiff {-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}",
        "let vout = v(outp) - v(outn)",
        "let vin = v(inp) - v(inn)",
        f"wrdata {SWEEP_OUTPUT} vin vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def null_input(path: Path) -> float:
    """Differential input, mV, at which the differential output crosses zero, interpolated in the sweep."""
    try:
        data = spice.read_columns(path, 4)
    except FileNotFoundError:
        raise GradientError(f"ngspice left no {path}") from None
    except spice.SimulationError as error:
        raise GradientError(str(error)) from None
    vin, vout = data[:, 1], data[:, 3]
    if np.any(np.diff(vin) <= 0) or not (np.all(np.diff(vout) > 0) or np.all(np.diff(vout) < 0)):
        raise GradientError(f"{path}: the output is not monotonic over the input sweep")
    signs = np.sign(vout)
    crossings = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if crossings.size == 0:
        raise GradientError(f"{path}: the output does not cross zero within {SWEEP * 1e3:g} mV of input")
    index = int(crossings[0])
    if vout[index] == vout[index + 1]:
        raise GradientError(f"{path}: the output is flat at its zero crossing")
    fraction = -vout[index] / (vout[index + 1] - vout[index])
    return float(vin[index] + fraction * (vin[index + 1] - vin[index])) * 1e3


@dataclass(frozen=True)
class Comparison:
    name: str
    simulated: float
    study: float
    limit: float

    @property
    def error(self) -> float:
        if not math.isfinite(self.study) or self.study == 0:
            raise GradientError(f"{self.name}: a study figure of {self.study} mV has no relative error")
        return self.simulated / self.study - 1

    @property
    def passed(self) -> bool:
        return math.isfinite(self.simulated) and abs(self.error) <= self.limit

    def line(self) -> str:
        mark = "within" if self.passed else "MISS"
        return (f"{mark} {self.name}: simulated {self.simulated:+.5f} mV, study {self.study:+.5f} mV, "
                f"error {self.error:+.2%} (limit {self.limit:.0%})")


def compare(name: str, simulated: float, study: float, limit: float = SIMULATION_LIMIT) -> Comparison:
    return Comparison(name, simulated, study, limit)


@dataclass(frozen=True)
class Simulation:
    baseline: float
    uniform: Comparison
    quadratic: Comparison
    netlist: Path


CASES = ("none", "uniform", "quadratic")


def simulate(positions_path: Path | str = ROOT / OLD_FINGERS, sizes_path: Path | str = ROOT / OLD_SIZES,
             work: Path | str = WORK, jobs: int = MAX_JOBS, progress=print) -> Simulation:
    """The quadratic case of a positions file against ngspice runs with a threshold shift on every finger."""
    positions_path, sizes_path, work = Path(positions_path), Path(sizes_path), Path(work) / "simulate"
    if not 1 <= jobs <= MAX_JOBS:
        raise GradientError(f"the simulation runs 1 to {MAX_JOBS} ngspice jobs at once, not {jobs}")
    positions = read_positions(positions_path)
    sizes = sizes_file.read(sizes_path)
    kit = kits.kit(KIT)
    if sizes.kit != KIT:
        raise GradientError(f"{sizes_path}: kit {sizes.kit}, the study runs on {KIT}")
    finger_width = sizes.devices["M1"].w
    if sizes.devices["M2"].w != finger_width:
        raise GradientError(f"{sizes_path}: M1 and M2 differ in w")

    # Take the offset bench's corner and the model lines signoff writes there
    try:
        corner = offset_check.corner(kit, ROOT, CORNER)
        models = offset_check.model_lines(kit, corner, mismatch=False)
    except offset_check.OffsetCheckError as error:
        raise GradientError(str(error)) from None
    bench_path = ROOT / BENCH
    try:
        circuit = bench_circuit(bench_path.read_text(), str(bench_path))
    except FileNotFoundError:
        raise GradientError(f"{bench_path} is missing") from None

    # Draw and netlist the schematic
    start = time.monotonic()
    source = display(sizes_path)
    own = f"Generated by python3 -m tayfin.gradient simulate from {source}. Do not edit: change that file."
    drawing = schematic.write_case(sizes, work / "schematic" / f"{CELL}.sch", own)
    cell = schematic.netlist_case(kit, sizes, drawing, work / "netlist", ROOT)
    progress(f"  netlisted {source} in {time.monotonic() - start:.1f} s: {cell}")

    # Run the cases
    text = cell.read_text()
    runs = []
    for case in CASES:
        split = split_pair(text, positions, shifts(positions, case), finger_width, str(cell))
        title = f"Pair threshold shifts, {case} case, {display(positions_path)} at {CORNER}"
        runs.append(spice.Run(case, work / case, deck(title, models, corner, split, circuit),
                              outputs=(SWEEP_OUTPUT,)))
    found = {}

    def reader(run: spice.Run):
        found[run.name] = null_input(run.folder / SWEEP_OUTPUT)

    start = time.monotonic()
    try:
        spice.run_all(runs, kit, jobs, reader, progress)
    except spice.SimulationError as error:
        raise GradientError(str(error)) from None
    progress(f"  ran {len(runs)} decks in {time.monotonic() - start:.1f} s")
    missing = [case for case in CASES if case not in found]
    if missing:
        raise GradientError(f"ngspice gave no null input for {', '.join(missing)}")

    # Refer each case to the unshifted pair
    baseline = found["none"]
    uniform = compare(f"uniform {SIGN_CHECK_MV:g} mV on M1", found["uniform"] - baseline,
                      input_offset(shifts(positions, "uniform")), SIGN_CHECK_LIMIT)
    quadratic = compare("quadratic gradient", found["quadratic"] - baseline, figures(positions).quadratic_mv)
    return Simulation(baseline, uniform, quadratic, cell)


# Commands

def display(path: Path | str) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def run_fingers(arguments) -> int:
    sizes_path = Path(arguments.sizes)
    sizes = sizes_file.read(sizes_path)
    work = Path(arguments.work) / "fingers"
    if arguments.commit:
        command = (f"python3 -m tayfin.gradient fingers --commit {arguments.commit} "
                   f"--sizes {display(sizes_path)}")
        origin = (f"Generated by {command} from the layout script at commit {arguments.commit} with "
                  f"{display(sizes_path)}. Do not edit: run that command again.")
        gds = build_layout(arguments.commit, sizes_path, work / f"layout_{arguments.commit}")
    else:
        gds = Path(arguments.gds)
        command = f"python3 -m tayfin.gradient fingers --gds {display(gds)} --sizes {display(sizes_path)}"
        origin = f"Generated by {command} from {display(gds)}. Do not edit: run that command again."
    positions = extract(gds, work / "extract", pair_length(sizes), origin)
    path = write_positions(arguments.out, positions)
    print(f"wrote {path}")
    return 0


def run_table(arguments) -> int:
    old = figures(read_positions(arguments.old))
    sizes_path = Path(arguments.sizes)
    gds = Path(arguments.gds)
    origin = (f"Generated by python3 -m tayfin.gradient table from {display(gds)} with {display(sizes_path)}. "
              "Do not edit.")
    length = pair_length(sizes_file.read(sizes_path))
    positions = extract(gds, Path(arguments.work) / "table" / "extract", length, origin)
    written = write_positions(Path(arguments.work) / "table" / "pair_fingers_new.csv", positions)
    print(f"  wrote {written}")
    new = figures(positions)
    print()
    print(table_text([("old", old), ("new", new)]))
    lines = verdict(old, new)
    for line in lines:
        print(line)
    return 1 if any(line.startswith("MISS") for line in lines) else 0


def run_simulate(arguments) -> int:
    result = simulate(arguments.old, arguments.sizes, arguments.work, arguments.jobs)
    print(f"  unshifted pair: null input {result.baseline:+.5f} mV, subtracted from both cases")
    comparisons = (result.uniform, result.quadratic)
    for comparison in comparisons:
        print(comparison.line())
    return 0 if all(comparison.passed for comparison in comparisons) else 1


def jobs(text: str) -> int:
    value = int(text)
    if not 1 <= value <= MAX_JOBS:
        raise argparse.ArgumentTypeError(f"1 to {MAX_JOBS} parallel ngspice runs, not {value}")
    return value


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="python3 -m tayfin.gradient",
                                  description="input offset of threshold gradients across the pair row, SKY130")
    commands = top.add_subparsers(dest="command", required=True)
    work_help = f"work folder (default: {WORK.relative_to(ROOT)})"

    command = commands.add_parser("fingers", help="write the pair's finger positions of a GDS as CSV")
    source = command.add_mutually_exclusive_group(required=True)
    source.add_argument("--gds", help="GDS file holding the cell ctle")
    source.add_argument("--commit", help="draw the layout script of this git commit and read its GDS")
    command.add_argument("--sizes", default=str(ROOT / SIZES),
                         help=f"sizes file giving the pair's gate length, and with --commit the sizes drawn "
                              f"(default: {SIZES})")
    command.add_argument("--out", required=True, help="positions file to write")
    command.add_argument("--work", default=str(WORK), help=work_help)
    command.set_defaults(run=run_fingers)

    command = commands.add_parser("table", help="figures of the old and the new arrangement, and the limits")
    command.add_argument("--old", default=str(ROOT / OLD_FINGERS), help=f"old positions (default: {OLD_FINGERS})")
    command.add_argument("--gds", required=True, help="GDS of the new arrangement")
    command.add_argument("--sizes", default=str(ROOT / SIZES), help=f"sizes of the new arrangement (default: {SIZES})")
    command.add_argument("--work", default=str(WORK), help=work_help)
    command.set_defaults(run=run_table)

    command = commands.add_parser("simulate", help="the quadratic case against a simulation with a threshold "
                                  "shift on every finger")
    command.add_argument("--old", default=str(ROOT / OLD_FINGERS), help=f"positions (default: {OLD_FINGERS})")
    command.add_argument("--sizes", default=str(ROOT / OLD_SIZES), help=f"sizes of the same block "
                         f"(default: {OLD_SIZES})")
    command.add_argument("--work", default=str(WORK), help=work_help)
    command.add_argument("--jobs", type=jobs, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    command.set_defaults(run=run_simulate)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    start = time.monotonic()
    try:
        status = arguments.run(arguments)
    except (GradientError, sizes_file.SizesError, kits.KitError, schematic.SchematicError,
            spice.SimulationError) as error:
        print(f"gradient: error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.command} took {time.monotonic() - start:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
