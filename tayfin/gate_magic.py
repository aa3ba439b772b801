"""Gate resistance from a Magic extraction of the block's gate drawing."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import gate, kits, netlist, spice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "test" / "gate_sky130.tcl"
WORK = ROOT / "build" / "gate_magic"
MAGIC_RC = "libs.tech/magic/sky130A.magicrc"
KIT = "sky130"
CELL = "gate"
PORT = "g"
DONE = "gate extraction done"
MAX_JOBS = 3

# Stops a Magic process that never returns; a normal extraction takes seconds.
MAGIC_HANG_GUARD = 3600

# break in the diffusion between segments, as the script draws it (um)
SEGMENT_GAP = 0.01

# AC bench
FREQUENCY = 10e6
GATE_BIAS = 0.9
PROCESS = "tt"
OUTPUT = "zin.txt"

# agreement with the tool and with the hand calculation
LIMIT = 1.3
HAND_LIMIT = 0.02
QUASI_STATIC = 0.1


class GateMagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    finger_width: float
    fingers: int
    length: float
    sides: int
    segments: int

    def split(self, model=gate):
        return model.split(KIT, self.finger_width, self.fingers, self.length, sides=self.sides)

    @property
    def segment_width(self) -> float:
        return self.finger_width / self.segments - SEGMENT_GAP

    def environment(self) -> dict:
        return {"GATE_WIDTH": f"{self.finger_width:g}", "GATE_FINGERS": str(self.fingers),
                "GATE_LENGTH": f"{self.length:g}", "GATE_SIDES": str(self.sides),
                "GATE_SEGMENTS": str(self.segments)}


CASES = (
    Case("long_one_side", 10.0, 2, 0.15, 1, 16),
    Case("long_two_side", 10.0, 2, 0.15, 2, 16),
    Case("short_one_side", 1.0, 8, 0.25, 1, 2),
)


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    width: float
    line: str


@dataclass(frozen=True)
class Resistor:
    name: str
    nodes: tuple
    value: float


@dataclass
class Ladder:
    """The gate net of an extracted split: its segment devices and resistors."""
    path: Path
    devices: list
    resistors: list
    nodes: set = field(default_factory=set)


@dataclass(frozen=True)
class Extraction:
    case: Case
    ladder: Ladder
    total: float       # Re(Zin) of the extracted ladder with its devices
    devices: float     # Re(Zin) of the same devices with their gates joined
    reactance: float
    hand: float        # the ladder from its resistors alone

    @property
    def measured(self) -> float:
        return self.total - self.devices

    @property
    def cgg(self) -> float:
        return -1.0 / (2 * math.pi * FREQUENCY * self.reactance)


@dataclass(frozen=True)
class Row:
    extraction: Extraction
    terms: dict
    rg: float
    ratio: float

    @property
    def passed(self) -> bool:
        return within(self.ratio)


def within(ratio: float, limit: float = LIMIT) -> bool:
    return math.isfinite(ratio) and 1.0 / limit <= ratio <= limit


# Magic

def check_case(case: Case) -> None:
    """Segments the models can simulate: the kit's smallest finger or wider."""
    if not isinstance(case.segments, int) or case.segments < 1:
        raise GateMagicError(f"{case.name}: a finger needs one segment or more, not {case.segments}")
    smallest = gate.drawing(KIT).min_width
    if case.segment_width < smallest - 1e-9:
        raise GateMagicError(f"{case.name}: segments of {case.segment_width:g} um are narrower than "
                             f"the kit's {smallest:g} um")


def magic_rc() -> Path:
    path = kits.kit(KIT).root / MAGIC_RC
    if not path.is_file():
        raise GateMagicError(f"Magic start-up file {path} is missing")
    return path


def extract(case: Case, folder: Path) -> Path:
    """Draw and extract the case in its own empty folder; returns the netlist."""
    check_case(case)
    program = shutil.which("magic")
    if program is None:
        raise GateMagicError("magic is not on PATH")
    if not SCRIPT.is_file():
        raise GateMagicError(f"test structure script {SCRIPT} is missing")
    rcfile = magic_rc()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    command = [program, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    environment = dict(os.environ, **case.environment())
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=MAGIC_HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise GateMagicError(f"magic did not finish {case.name} and was stopped after {MAGIC_HANG_GUARD} s") from None
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    output = folder / f"{CELL}.spice"
    if done.returncode != 0 or DONE not in log or not output.is_file():
        tail = "\n    ".join(log.strip().splitlines()[-5:])
        raise GateMagicError(f"magic extraction of {case.name} failed (exit {done.returncode}) in "
                             f"{folder}:\n    {tail}")
    return output


# Extracted netlist

def on_gate(node: str) -> bool:
    """The port and the nodes extresist splits it into (g.n3, g.t12)."""
    name = node.lower()
    return name == PORT or (name.startswith(PORT + ".") and name[len(PORT) + 1:][:1] in ("n", "t")
                            and name[len(PORT) + 2:].isdigit())


def read_ladder(path: Path | str, case: Case) -> Ladder:
    """Segment devices and resistors of the gate net, with the checks that make it a ladder."""
    path = Path(path)
    try:
        found = netlist.read(path, CELL)
    except netlist.NetlistError as error:
        raise GateMagicError(str(error)) from None
    if PORT not in (port.lower() for port in found.ports):
        raise GateMagicError(f"{path}: subcircuit {CELL} has no port {PORT}")
    model = kits.kit(KIT).nfet

    devices, resistors = [], []
    for element in found.elements:
        letter = element.name[0].lower()
        if letter == "x":
            if element.model.lower() != model or len(element.nets) != 4:
                raise GateMagicError(f"{path}: {element.name} is not a four-terminal {model}")
            drain, gate_node, source, body = element.nets
            if not on_gate(gate_node) or any(on_gate(node) for node in (drain, source, body)):
                raise GateMagicError(f"{path}: {element.name} does not have its gate alone on {PORT}")
            width = _number(path, element, element.params.get("w"))
            line = " ".join([f"{key}={value}" for key, value in element.params.items()])
            devices.append(Device(element.name, gate_node.lower(), width, line))
        elif letter == "r":
            value = _number(path, element, element.model)
            if not value > 0:
                raise GateMagicError(f"{path}: {element.name} is {value} ohm, not a positive resistance")
            ends = tuple(node.lower() for node in element.nets)
            if on_gate(ends[0]) != on_gate(ends[1]):
                raise GateMagicError(f"{path}: {element.name} joins the gate net to {ends}")
            if on_gate(ends[0]):
                resistors.append(Resistor(element.name, ends, value))
        else:
            raise GateMagicError(f"{path}: unexpected element {element.name}")

    if not resistors:
        raise GateMagicError(f"{path}: the extraction wrote no resistor on the gate net")
    wanted = case.fingers * case.segments
    if len(devices) != wanted:
        raise GateMagicError(f"{path}: {len(devices)} devices on the gate net, not {wanted} "
                             f"({case.fingers} fingers of {case.segments} segments)")

    # Check that every device hangs on the port through resistors
    nodes = {PORT} | {node for resistor in resistors for node in resistor.nodes}
    joined = {PORT}
    pending = [PORT]
    while pending:
        here = pending.pop()
        for resistor in resistors:
            if here in resistor.nodes:
                other = resistor.nodes[1] if resistor.nodes[0] == here else resistor.nodes[0]
                if other not in joined:
                    joined.add(other)
                    pending.append(other)
    loose = [device.name for device in devices if device.gate not in joined]
    if loose:
        raise GateMagicError(f"{path}: {', '.join(loose[:4])} not joined to {PORT} by resistors")
    return Ladder(path, devices, resistors, nodes)


def _number(path: Path, element, text) -> float:
    if text is None:
        raise GateMagicError(f"{path}: {element.name} has no value")
    try:
        value = netlist.number(text)
    except ValueError:
        raise GateMagicError(f"{path}: {element.name} value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GateMagicError(f"{path}: {element.name} value {text!r} is not finite")
    return value


def hand_resistance(ladder: Ladder) -> float:
    """Low-frequency Re(Zin) of the ladder with each device's Cgg taken in proportion to its width.

    At low frequency Re(Zin) = c' K c / C^2, with c the node capacitances and K the
    inverse of the conductance matrix with the port as ground.
    """
    inner = sorted(ladder.nodes - {PORT})
    index = {node: number for number, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    for resistor in ladder.resistors:
        first, second = (index.get(node) for node in resistor.nodes)
        for node in (first, second):
            if node is not None:
                conductance[node, node] += 1.0 / resistor.value
        if first is not None and second is not None:
            conductance[first, second] -= 1.0 / resistor.value
            conductance[second, first] -= 1.0 / resistor.value
    capacitance = np.zeros(len(inner))
    for device in ladder.devices:
        if device.gate != PORT:
            capacitance[index[device.gate]] += device.width
    total = sum(device.width for device in ladder.devices)
    return float(capacitance @ np.linalg.solve(conductance, capacitance)) / total ** 2


# AC bench

def spice_node(node: str) -> str:
    return "gate" if node == PORT else node.replace(".", "_")


def deck(ladder: Ladder, case: Case) -> str:
    """The ladder with source, drain and bulk at ground, next to the same devices with their gates joined."""
    kit = kits.kit(KIT)
    lines = [f"* Gate resistance of {case.name} from {ladder.path.name}"]
    lines += kit.model_lines(PROCESS)

    # Ladder
    for number, device in enumerate(ladder.devices):
        lines.append(f"XL{number} 0 {spice_node(device.gate)} 0 0 {kit.nfet} {device.line}")
    for number, resistor in enumerate(ladder.resistors):
        first, second = (spice_node(node) for node in resistor.nodes)
        lines.append(f"RL{number} {first} {second} {resistor.value:.9g}")
    lines.append(f"Vladder gate 0 dc {GATE_BIAS} ac 1")

    # Same devices, gates joined
    for number, device in enumerate(ladder.devices):
        lines.append(f"XJ{number} 0 joined 0 0 {kit.nfet} {device.line}")
    lines.append(f"Vjoined joined 0 dc {GATE_BIAS} ac 1")

    lines += [
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let ladder = v(gate) / (-i(vladder))",
        "let joined = v(joined) / (-i(vjoined))",
        f"wrdata {OUTPUT} real(ladder) imag(ladder) real(joined) imag(joined)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_impedances(path: Path) -> tuple:
    """Re(Zin) of the ladder, Im(Zin) of the ladder and Re(Zin) of the joined devices."""
    try:
        data = spice.read_columns(path, 8)
    except FileNotFoundError:
        raise GateMagicError(f"ngspice left no {path}") from None
    except spice.SimulationError as error:
        raise GateMagicError(str(error)) from None
    if data.shape[0] != 1:
        raise GateMagicError(f"{path}: {data.shape[0]} rows where one frequency was run")
    row = data[0]
    if not np.allclose(row[0::2], FREQUENCY, rtol=1e-9):
        raise GateMagicError(f"{path}: the result is not at {FREQUENCY:g} Hz")
    total, reactance, joined = (float(value) for value in row[1:6:2])
    if not total > 0 or not reactance < 0:
        raise GateMagicError(f"{path}: Zin = {total:g} {reactance:+g}j ohm is not a resistive, "
                             "capacitive input")
    return total, reactance, joined


# Runs

def run(cases=CASES, work: Path | str = WORK, jobs: int | None = None, progress=print) -> list:
    """Extract every case with Magic, then simulate the ladders."""
    work = Path(work)
    ladders = []
    for case in cases:
        start = time.monotonic()
        path = extract(case, work / case.name / "magic")
        ladder = read_ladder(path, case)
        progress(f"  {case.name}: {len(ladder.devices)} devices and {len(ladder.resistors)} resistors "
                 f"on the gate net, extracted in {time.monotonic() - start:.1f} s")
        ladders.append((case, ladder))
    return simulate(ladders, work, jobs, progress)


def simulate(ladders: list, work: Path | str = WORK, jobs: int | None = None, progress=print) -> list:
    """Re(Zin) of each (case, ladder) pair, one ngspice run each."""
    work = Path(work)
    jobs = max(1, min(jobs or spice.cores(), MAX_JOBS))
    runs = [spice.Run(case.name, work / case.name / "ac", deck(ladder, case), outputs=(OUTPUT,))
            for case, ladder in ladders]
    found = {}

    def reader(item: spice.Run):
        found[item.name] = read_impedances(item.folder / OUTPUT)

    try:
        spice.run_all(runs, kits.kit(KIT), jobs, reader, progress)
    except spice.SimulationError as error:
        raise GateMagicError(str(error)) from None

    results = []
    for case, ladder in ladders:
        if case.name not in found:
            raise GateMagicError(f"{case.name}: ngspice gave no result")
        total, reactance, joined = found[case.name]
        result = Extraction(case, ladder, total, joined, reactance, hand_resistance(ladder))
        check(result)
        results.append(result)
    return results


def check(result: Extraction) -> None:
    name = result.case.name
    for label, value in (("Re(Zin)", result.total), ("device Re(Zin)", result.devices),
                         ("Im(Zin)", result.reactance)):
        if not math.isfinite(value):
            raise GateMagicError(f"{name}: {label} is {value}, not finite")
    if not result.measured > 0:
        raise GateMagicError(f"{name}: the ladder adds {result.measured:g} ohm to the devices' own "
                             f"{result.devices:g} ohm")
    product = 2 * math.pi * FREQUENCY * result.measured * result.cgg
    if product >= QUASI_STATIC:
        raise GateMagicError(f"{name}: omega Rg Cgg is {product:.3g} at {FREQUENCY:g} Hz, "
                             f"too high for the low-frequency limit")


def compare(result: Extraction, model=gate) -> Row:
    """The extraction against the tool's Rg of the same split, read with the given gate module."""
    split = result.case.split(model)
    values = model.read_values(KIT)
    terms = model.terms(split, values)
    rg = model.resistance(split, values)
    return Row(result, terms, rg, result.measured / rg)


# Table

HEADER = (f"{'case':<16}{'W_F':>6}{'N_F':>5}{'sides':>6}{'Re(Zin)':>9}{'devices':>9}{'ladder':>9}"
          f"{'hand':>9}{'Rg':>9}{'sheet':>8}{'head':>8}{'contact':>9}{'strap':>8}{'ratio':>7}  result")


def table_row(row: Row) -> str:
    result = row.extraction
    case = result.case
    terms = row.terms
    return (f"{case.name:<16}{case.finger_width:>6g}{case.fingers:>5d}{case.sides:>6d}"
            f"{result.total:>9.2f}{result.devices:>9.2f}{result.measured:>9.2f}{result.hand:>9.2f}"
            f"{row.rg:>9.2f}{terms['sheet']:>8.2f}{terms['head']:>8.2f}{terms['contact']:>9.2f}"
            f"{terms['strap']:>8.3f}{row.ratio:>7.3f}  {'pass' if row.passed else 'FAIL'}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayfin.gate_magic",
                                     description="Magic gate extraction against the tool's Rg, SKY130")
    parser.add_argument("--work", default=str(WORK), help=f"run folder (default: {WORK.relative_to(ROOT)})")
    parser.add_argument("--jobs", type=int, default=None, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    print(f"Extracting {len(CASES)} gate test structures with Magic, Re(Zin) at {FREQUENCY / 1e6:g} MHz, "
          f"VG = {GATE_BIAS} V, {PROCESS}")
    try:
        results = run(work=arguments.work, jobs=arguments.jobs)
    except (GateMagicError, gate.GateError, kits.KitError) as error:
        print(f"gate extraction failed: {error}", file=sys.stderr)
        return 1
    rows = [compare(result) for result in results]
    print("\nResistances are in ohm. The ladder column is Re(Zin) less the devices' own part, and the "
          "hand column is the ladder worked out from its resistors alone.")
    print(HEADER)
    for row in rows:
        print(table_row(row))
    hand_misses = [row.extraction.case.name for row in rows
                   if abs(row.extraction.measured / row.extraction.hand - 1) > HAND_LIMIT]
    failed = [row.extraction.case.name for row in rows if not row.passed]
    if hand_misses:
        print(f"ngspice and the hand calculation differ by more than {HAND_LIMIT:.0%}: "
              f"{', '.join(hand_misses)}")
    print(f"\n{len(rows) - len(failed)} of {len(rows)} cases within a factor of {LIMIT} "
          f"in {time.monotonic() - start:.1f} s")
    if failed:
        print(f"MISS, Rg outside a factor of {LIMIT} for {', '.join(failed)}")
    return 0 if not failed and not hand_misses else 1


if __name__ == "__main__":
    sys.exit(main())
