"""Runs of signoff sim."""

import csv
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import config, spice

LOG = "signoff_sim.log"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = 8

# Besides ngspice's own errors, signoff voids a run on a warning (a deck line ngspice ignored)
# and on a measure that found nothing, which leaves "failed!" and an empty vector behind.
VOID = re.compile(r"^\s*warning\b|failed!|is not available or has zero length", re.I)


class SignoffSimError(RuntimeError):
    pass


@dataclass
class Simulated:
    """What one signoff sim run left: the values of values.csv by row and place, the rows it
    reports missed, and its run folders."""
    folder: Path
    bench: str
    command: str
    values: dict           # (row, where): list of values
    missed: list
    runs: list

    @property
    def spec(self) -> Path:
        return self.folder / "spec"

    def value(self, row: str, where: str) -> float:
        found = self.values.get((row, where), [])
        if len(found) != 1:
            raise SignoffSimError(f"{self.spec / 'values.csv'} holds {len(found)} values of {row} at {where}, "
                                  f"not one")
        return found[0]

    def figures(self, run: str) -> dict:
        """Every figure the run's log prints, by name; a run is named as values.csv places it
        ("tt_27 vcm=1.1") or by its folder."""
        folder = self.spec / self.bench / re.sub(r"[ =]", "_", run)
        if folder.name not in self.runs:
            raise SignoffSimError(f"{self.spec / self.bench} holds no run {folder.name}")
        return log_figures(folder / "run.log")


def log_figures(path: Path) -> dict:
    """The "name = number" figures of one run log; a figure printed twice or not finite fails."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        single = spice.read_figures(line, SignoffSimError)
        for name, value in single.items():
            if name in found:
                raise SignoffSimError(f"{path}: {name} printed twice")
            found[name] = value
    return found


def run(config_path: str, bench: str, out: Path | str, root: Path | str = ".", jobs: int = 2,
        schematic: bool = False, corner: str | None = None, samples: int | None = None,
        seed: int | None = None, at: str | None = None, expected: dict | None = None,
        progress=print) -> Simulated:
    """Run signoff sim on a bench into an emptied folder and read what it left. A failed run, a
    missing log, file or value raises; a missed row alone is returned in Simulated.missed.
    expected maps a row to the places values.csv must hold a value for."""
    root = Path(root)
    folder = root / out
    command = ["signoff", "sim", str(config_path), bench, "--out", str(out), "-j", str(jobs)]
    if schematic:
        command.append("--schematic")
    if corner:
        command += ["--corner", corner]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    if at:
        command += ["--at", at]
    text = " ".join(command)

    # start from an empty folder, which signoff insists on
    shutil.rmtree(folder, ignore_errors=True)
    progress(f"running {text}")
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise SignoffSimError("signoff is not on PATH") from None
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / LOG
    log.write_text(f"$ {text}\nexit {done.returncode}\n\n{done.stdout}\n{done.stderr}")
    if done.returncode not in (0, 1):
        raise SignoffSimError(f"{text} exited {done.returncode}; see {log}")
    found = read(folder, bench, config_path, root, text)

    # exit 1 stands for a missed row here, every run having been read clean
    if bool(found.missed) != (done.returncode == 1):
        raise SignoffSimError(f"{text} exited {done.returncode} with "
                              f"{len(found.missed) or 'no'} missed rows; see {log}")
    for row, places in (expected or {}).items():
        for where in places:
            found.value(row, where)
    return found


def read(folder: Path, bench: str, config_path: str, root: Path | str = ".", command: str = "") -> Simulated:
    """The run folders, values and row verdicts a finished signoff sim left in folder."""
    runs = read_runs(folder / "spec" / bench)
    values = read_values(folder / "spec" / "values.csv")
    missed = read_table(folder / "spec" / "table.md", labels(config_path, root))
    return Simulated(folder, bench, command, values, missed, runs)


def read_runs(folder: Path) -> list[str]:
    """Names of the bench's run folders; each must hold a clean run.log."""
    if not folder.is_dir():
        raise SignoffSimError(f"{folder} is missing")
    runs = sorted(path.name for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise SignoffSimError(f"{folder} holds no run")
    failed = []
    for name in runs:
        log = folder / name / "run.log"
        if not log.is_file():
            failed.append(f"{name}: no run.log")
            continue
        text = log.read_text(errors="replace")
        marks = spice.errors(text) + [line.strip()[:200] for line in text.splitlines() if VOID.search(line)]
        if marks:
            failed.append(f"{name}: {marks[0]}")
    if failed:
        more = f" and {len(failed) - 3} more" if len(failed) > 3 else ""
        raise SignoffSimError(f"{len(failed)} of {len(runs)} runs in {folder} failed{more}: " + "; ".join(failed[:3]))
    return runs


def read_values(path: Path) -> dict:
    if not path.is_file():
        raise SignoffSimError(f"{path} is missing")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise SignoffSimError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise SignoffSimError(f"{path}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text = line[:3]
        value = spice.number(text, f"{path}, line {number}: {row} at {where}", SignoffSimError)
        values.setdefault((row, where), []).append(value)
    return values


def labels(config_path: str, root: Path | str = ".") -> dict:
    """Row names by the label table.md gives them: the row's about text, or its name."""
    found = {}
    for data in config.included(Path(root) / config_path, root):
        for entry in data.get("spec", []):
            name = str(entry.get("name", ""))
            found[str(entry.get("about", name))] = name
    return found


def read_table(path: Path, names: dict) -> list[str]:
    """Rows the table reports missed; a row not measured is a failed run."""
    if not path.is_file():
        raise SignoffSimError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise SignoffSimError(f"{path} holds no row table")
    missed = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != TABLE_COLUMNS or cells[0] not in names:
            raise SignoffSimError(f"{path}: unparsed line {line[:120]!r}")
        name, status = names[cells[0]], cells[-1]
        if status.startswith("not measured"):
            raise SignoffSimError(f"{path}: row {name} was not measured")
        if status.startswith("missed"):
            missed.append(name)
        elif not status.startswith("met"):
            raise SignoffSimError(f"{path}: row {name} has the status {status!r}")
    return missed
