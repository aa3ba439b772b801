"""Drawn and extracted finger splits."""

import hashlib
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kits

ROOT = Path(__file__).resolve().parents[1]
DRAWINGS = {"sky130": "layout/test/split_sky130.tcl", "ihp-sg13g2": "layout/test/split_ihp.tcl"}
SETTINGS = "layout/test/split_settings.tcl"
GENERATOR = "libs.tech/magic/ihp-sg13g2-fet.tcl"
MAGICRC = {"sky130": "libs.tech/magic/sky130A.magicrc", "ihp-sg13g2": "libs.tech/magic/ihp-sg13g2.magicrc"}

# dummy fingers drawn beside the split: the block's row has one at each end, the
# IHP generator draws none
DUMMIES = {"sky130": 2, "ihp-sg13g2": 0}

PORTS = ("d", "g", "s", "b")
NETLIST = "split.spice"
LOG = "magic.log"

# A safety stop for a hung Magic; reaching it fails the split.
MAGIC_TIMEOUT = 600

DONE = "split extracted"
FAILED = "split drawing failed:"

RUN_SCRIPT = """\
# Draw and extract one split; written by tayfin.drawn
if {{[catch {{source {drawing}}} message]}} {{
    puts "{failed} $message"
    quit -noprompt
}}
load split
select top cell
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top on
ext2spice -o {netlist}
puts "{done}"
quit -noprompt
"""


class DrawnError(RuntimeError):
    pass


@dataclass(frozen=True)
class Extracted:
    """One extracted split: the subcircuit text, its name and port order."""
    label: str
    folder: Path
    netlist: str
    name: str
    ports: tuple
    devices: int
    capacitances: tuple    # (node, node, farads)

    @property
    def capacitors(self) -> int:
        return len(self.capacitances)

    def capacitance(self, node: str) -> float:
        """Extracted capacitance from one node to every other, in F."""
        return sum(value for first, second, value in self.capacitances if node in (first, second))

    def instance(self, name: str = "X1") -> str:
        return f"{name} {' '.join(self.ports)} {self.name}"


def drawing(kit: kits.Kit) -> Path:
    return ROOT / DRAWINGS[kit.name]


def magicrc(kit: kits.Kit) -> Path:
    path = kit.root / MAGICRC[kit.name]
    if not path.is_file():
        raise DrawnError(f"kit {kit.name}: Magic start-up file {path} is missing")
    return path


def extract(kit: kits.Kit, finger_width: float, fingers: int, length: float, folder: Path | str,
            script: Path | str | None = None) -> Extracted:
    """Draw and extract one split with Magic in an empty folder, and check what it wrote."""
    folder = Path(folder)
    script = Path(script) if script else drawing(kit)
    if not script.is_file():
        raise DrawnError(f"drawing {script} is missing")
    rc = magicrc(kit)
    program = shutil.which("magic")
    if program is None:
        raise DrawnError(f"Magic is not on PATH, so the split in {folder} cannot be drawn")

    # start from an empty folder, because Magic reads any old cell it finds there
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.tcl").write_text(RUN_SCRIPT.format(drawing=script.resolve(), failed=FAILED, netlist=NETLIST,
                                                      done=DONE))
    environment = {**os.environ, "W_F": f"{finger_width:g}", "N_F": str(fingers), "L": f"{length:g}"}
    try:
        with open(folder / LOG, "w") as log:
            done = subprocess.run([program, "-dnull", "-noconsole", "-rcfile", str(rc), "run.tcl"], cwd=folder,
                                  env=environment, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DrawnError(f"Magic did not finish in {MAGIC_TIMEOUT} s in {folder}") from None
    text = (folder / LOG).read_text(errors="replace")
    failure = next((line for line in text.splitlines() if line.startswith(FAILED)), None)
    if failure:
        raise DrawnError(f"Magic failed in {folder}: {failure[len(FAILED):].strip()}")
    if done.returncode != 0:
        raise DrawnError(f"Magic exited with code {done.returncode} in {folder}")
    if DONE not in text.splitlines():
        raise DrawnError(f"Magic stopped before the end of its script in {folder}; see {folder / LOG}")
    return read_netlist(folder / NETLIST, kit, finger_width, fingers, length)


def extract_all(kit: kits.Kit, splits, length: float, folder: Path | str, jobs: int = 1,
                progress=print) -> dict[str, Extracted]:
    """Every split of (finger width, fingers) pairs, drawn in folder/<label>, jobs at a time.

    Any failed split raises DrawnError naming its folder, after the others have finished.
    """
    folder = Path(folder)

    def one(split):
        finger_width, fingers = split
        name = kits.Kit.split_label(finger_width, fingers)
        try:
            return name, extract(kit, finger_width, fingers, length, folder / name), ""
        except DrawnError as error:
            return name, None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, splits))
    failed = [error for _, _, error in results if error]
    if failed:
        raise DrawnError(f"{len(failed)} of {len(results)} splits failed to draw:\n  " + "\n  ".join(failed))
    for name, extracted, _ in results:
        progress(f"  drew {kit.name} {name}: {extracted.devices} devices, {extracted.capacitors} capacitors")
    return {name: extracted for name, extracted, _ in results}


def magic_version() -> str:
    program = shutil.which("magic")
    if program is None:
        raise DrawnError("Magic is not on PATH")
    try:
        done = subprocess.run([program, "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise DrawnError(f"Magic cannot be started: {error}") from None
    version = done.stdout.strip().splitlines()[0] if done.stdout.strip() else ""
    if not re.fullmatch(r"\d+\.\d+\.\d+", version):
        raise DrawnError(f"magic --version printed {version!r}, not a version")
    return version


def sources(kit: kits.Kit) -> dict[str, str]:
    """SHA-256 of the files that draw a kit's split, by path under the project or the kit."""
    paths = {DRAWINGS[kit.name]: ROOT / DRAWINGS[kit.name], SETTINGS: ROOT / SETTINGS}
    if kit.name == "sky130":
        paths["layout/sky130/devices.tcl"] = ROOT / "layout" / "sky130" / "devices.tcl"
    else:
        paths[GENERATOR] = kit.root / GENERATOR
    for key, path in paths.items():
        if not path.is_file():
            raise DrawnError(f"drawing source {path} is missing")
    return {key: hashlib.sha256(path.read_bytes()).hexdigest() for key, path in paths.items()}


# Netlist reader

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def number(text: str) -> float:
    """A SPICE number with its scale suffix."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def _micrometres(kit: kits.Kit, text: str) -> float:
    # sky130 lengths are written in um without a suffix, IHP lengths with a u
    if kit.unit:
        if not text.lower().endswith(kit.unit):
            raise ValueError(f"{text!r} has no {kit.unit} suffix")
        return number(text) * 1e6
    return number(text)


def read_netlist(path: Path | str, kit: kits.Kit, finger_width: float, fingers: int, length: float) -> Extracted:
    """Check an extracted split: one subcircuit on ports d, g, s and b, N_F fingers of the kit's
    device on d, g, s and b, the kit's dummies with every terminal on b, and capacitors."""
    path = Path(path)
    folder = path.parent
    if not path.is_file():
        raise DrawnError(f"Magic wrote no netlist {path.name} in {folder}")
    raw_lines = path.read_text(errors="replace").splitlines()

    # join continuation lines, drop comments
    lines = []
    for at, raw in enumerate(raw_lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DrawnError(f"{path}, line {at}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((at, line))

    # one subcircuit and nothing else
    heads = [at for at, line in lines if line.lower().startswith(".subckt")]
    ends = [at for at, line in lines if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise DrawnError(f"{path}: {len(heads)} .subckt and {len(ends)} .ends lines, where one subcircuit "
                         "was expected")
    for at, line in lines:
        if not heads[0] <= at <= ends[0] and line.lower() != ".end":
            raise DrawnError(f"{path}, line {at}: unparsed line outside the subcircuit: {line[:80]!r}")

    # devices and capacitors
    active, dummies, capacitances = 0, 0, []
    for at, line in lines:
        if not heads[0] < at < ends[0]:
            continue
        words = line.split()
        try:
            if words[0][0] in "Xx":
                finger = _device(kit, words, finger_width, length)
                active += finger
                dummies += not finger
            elif words[0][0] in "Cc":
                if len(words) != 4:
                    raise ValueError(f"{len(words)} fields where a capacitor has 4")
                value = number(words[3])
                if value < 0:
                    raise ValueError(f"capacitance {words[3]} is negative")
                capacitances.append((words[1].lower(), words[2].lower(), value))
            else:
                raise ValueError("an element that is neither a device nor a capacitor")
        except ValueError as error:
            raise DrawnError(f"{path}, line {at}: {error}: {line[:80]!r}") from None
    if active + dummies == 0:
        raise DrawnError(f"Magic wrote no device in {folder}")

    head = dict(lines)[heads[0]].split()
    if len(head) < 2:
        raise DrawnError(f"{path}, line {heads[0]}: .subckt line names no subcircuit")
    name, ports = head[1], tuple(word.lower() for word in head[2:])
    if sorted(ports) != sorted(PORTS):
        raise DrawnError(f"{path}: subcircuit {name} has ports {', '.join(ports) or 'none'}, "
                         f"where exactly {', '.join(PORTS)} were expected")
    expected = DUMMIES[kit.name]
    if active != fingers or dummies != expected:
        raise DrawnError(f"{path}: {active} fingers and {dummies} dummies, where the split has "
                         f"{fingers} and the kit draws {expected}")
    block = post_layout(kit, [raw.rstrip() for raw in raw_lines[heads[0] - 1:ends[0]]])
    return Extracted(kits.Kit.split_label(finger_width, fingers), folder, block, name, ports, active + dummies,
                     tuple(capacitances))


# Extracted IHP fingers are written one instance each (ng = 1). With the model's
# pre-layout default every one of them would carry the outer fringe and overlap
# allowance that the kit scales by 1/ng for a whole device, so the extracted
# instances are switched to the kit's post-layout setting.
POST_LAYOUT = {"ihp-sg13g2": "pre_layout=0"}


def post_layout(kit: kits.Kit, lines: list[str]) -> str:
    """The subcircuit text with the kit's post-layout switch on every extracted device."""
    setting = POST_LAYOUT.get(kit.name)
    if setting is None:
        return "\n".join(lines) + "\n"
    out = []
    inside = False
    for line in lines:
        if inside and not line.lstrip().startswith("+"):
            out.append(f"+ {setting}")
            inside = False
        out.append(line)
        words = line.split()
        if words and words[0][0] in "Xx" and kit.nfet in words:
            inside = True
    if inside:
        raise DrawnError("the extracted subcircuit ends inside a device line")
    return "\n".join(out) + "\n"


def _device(kit: kits.Kit, words: list, finger_width: float, length: float) -> bool:
    """True for a finger of the split, False for a dummy; anything else raises."""
    if len(words) < 6:
        raise ValueError(f"{len(words)} fields where a device has at least 6")
    nodes = [word.lower() for word in words[1:5]]
    model = words[5]
    if model != kit.nfet:
        raise ValueError(f"device {model}, where the split is drawn in {kit.nfet}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"parameter {word!r} has no value")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"device has no {key}")
    width, drawn_length = _micrometres(kit, parameters["w"]), _micrometres(kit, parameters["l"])
    for key in ("ad", "as", "pd", "ps"):
        if key in parameters:
            number(parameters[key])
    if abs(drawn_length - length) > 1e-6:
        raise ValueError(f"gate length {drawn_length:g} um, where the split is drawn at {length:g} um")

    drain, gate, source, bulk = nodes
    if nodes == ["b"] * 4:
        return False
    if gate != "g" or bulk != "b" or sorted((drain, source)) != ["d", "s"]:
        raise ValueError(f"device on nodes {' '.join(nodes)}, where a finger sits on d, g, s and b")
    if abs(width - finger_width) > 1e-6:
        raise ValueError(f"finger width {width:g} um, where the split is drawn at {finger_width:g} um")
    return True
