"""Batch ngspice runs."""

import logging
import math
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kits

# A safety stop for a hung process; reaching it fails the run.
RUN_TIMEOUT = 3600

DECK = "deck.sp"
RUN = "run.sp"
LOG = "run.log"

_ERROR = re.compile(
    r"^\s*(?:error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|could not find a valid modelname|unable to open|is not available or has zero length|"
    r"^\s*undefined parameter|no such parameter|no such vector|singular matrix|"
    r"too (?:few|many) parameters",
    re.I)


# a bench's printed figure, "name = number"
FIGURE_LINE = re.compile(r"^([A-Za-z_@][\w.@\[\]]*)\s*=\s*(\S+)")


def number(text: str, what: str, error=ValueError) -> float:
    """A finite number; anything else raises error, naming what it is."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise error(f"{what} is {value}, not finite")
    return value


def read_figures(text: str, error=ValueError) -> dict:
    """Every "name = number" line of a bench's output; an unparsed or non-finite number raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match[1]] = number(match[2], f"figure {line.strip()!r}", error)
    return figures


class SimulationError(RuntimeError):
    pass


class BatchNgspice(NGspiceSimulator):
    """ngspice -b in the deck's own folder, so that the folder's .spiceinit is read."""

    raw_extension = ".raw"

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None,
            exe_log=False):
        deck = Path(netlist_file)
        program = shutil.which("ngspice")
        if program is None:
            raise SimulationError("ngspice is not on PATH")
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(deck.parent))
        with open(deck.with_suffix(".out"), "w") as output:
            done = subprocess.run([program, "-b", "-o", deck.with_suffix(".log").name, deck.name],
                                  cwd=deck.parent, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=timeout)
        return done.returncode


@dataclass
class Run:
    """One ngspice process: its folder, deck text and the files it must leave."""

    name: str
    folder: Path
    deck: str
    outputs: tuple = ()
    data: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0
    finished: bool = False


def cores() -> int:
    """Cores this process may run on, which taskset can narrow."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def errors(text: str) -> list[str]:
    return [line.strip()[:200] for line in text.splitlines() if _ERROR.search(line)]


def prepare(run: Run, kit: kits.Kit):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    (run.folder / ".spiceinit").write_text(kit.spiceinit())
    (run.folder / DECK).write_text(run.deck)


def check(run: Run, returncode_ok: bool = True) -> str:
    """Why the run's results can't be used, or '' when they can."""
    log = run.folder / LOG
    failed = run.folder / "run.fail"
    if failed.exists():
        log = failed
    if not log.exists():
        return f"ngspice wrote no log in {run.folder}"
    text = log.read_text(errors="replace")
    output = run.folder / "run.out"
    if output.exists():
        text += "\n" + output.read_text(errors="replace")
    found = errors(text)
    if found:
        return f"ngspice failed in {run.folder}: {'; '.join(found[:3])}"
    if not returncode_ok:
        return f"ngspice exited with an error in {run.folder}"
    missing = [name for name in run.outputs if not (run.folder / name).is_file()]
    if missing:
        return f"ngspice left no {', '.join(missing)} in {run.folder}"
    return ""


def run_all(runs: list[Run], kit: kits.Kit, jobs: int, reader=None, progress=print,
            timeout: float = RUN_TIMEOUT) -> list[Run]:
    """Run every deck, jobs at a time, and read each one's results with reader(run) as it finishes.

    Any failed run raises SimulationError naming its folder, after the others have finished.
    """
    if jobs < 1:
        raise ValueError(f"the number of parallel runs must be 1 or more, not {jobs}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)

    for run in runs:
        prepare(run, kit)

    lock = threading.Lock()
    finished = [0]
    start = time.monotonic()

    def done(raw_file, log_file, index):
        run = runs[index]
        try:
            run.error = check(run, returncode_ok=not str(log_file).endswith(".fail"))
            if not run.error and reader is not None:
                reader(run)
        except Exception as error:
            run.error = f"{type(error).__name__} reading {run.folder}: {error}"
        with lock:
            run.finished = True
            run.seconds = time.monotonic() - start
            finished[0] += 1
            state = "failed" if run.error else "done"
            progress(f"  [{finished[0]}/{len(runs)}] {run.name} {state} at {run.seconds:.0f} s")
        return run.error

    runner = SimRunner(simulator=BatchNgspice, parallel_sims=jobs, timeout=timeout)
    tasks = []
    for index, run in enumerate(runs):
        # spicelib copies the deck to run.sp and names the log after it
        task = runner.run(run.folder / DECK, callback=done, callback_args={"index": index},
                          callback_on_error=True, timeout=timeout, run_filename=RUN)
        if task is None:
            raise SimulationError(f"spicelib could not start {run.folder}")
        tasks.append(task)
    runner.wait_completion()

    for task, run in zip(tasks, runs):
        if task.retcode == -2:
            run.error = f"ngspice did not finish in {run.folder}: {getattr(task, 'exception_text', '')}"
        elif not run.finished:
            run.error = f"spicelib reported no end of the run in {run.folder}"
    failed = [run for run in runs if run.error]
    if failed:
        lines = [run.error for run in failed[:5]]
        more = f" and {len(failed) - 5} more" if len(failed) > 5 else ""
        raise SimulationError(f"{len(failed)} of {len(runs)} runs failed{more}:\n  " + "\n  ".join(lines))
    return runs


def run_deck(folder: Path | str, deck: str, init: str, name: str = DECK) -> str:
    """Run one deck by batch ngspice in its own folder, on one thread, and return its log. init is
    the folder's start-up file (a kit's spiceinit() where the deck reads its models); an ngspice
    error raises SimulationError."""
    folder = Path(folder)
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run([program, "-b", "-o", LOG, name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish in {folder} within {RUN_TIMEOUT} s") from None
    path = folder / LOG
    log = (path.read_text(errors="replace") if path.is_file() else "") + done.stdout + done.stderr
    found = errors(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed in {folder}: " + "; ".join(found[:3] or [log[-400:]]))
    return log


def read_columns(path: Path, columns: int) -> np.ndarray:
    """Rows of a wrdata file, every value finite and every row of the given width."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path}, line {number}: unparsed line {line.strip()[:80]!r}") from None
        if len(values) != columns:
            raise SimulationError(f"{path}, line {number}: {len(values)} values where {columns} were expected")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a non-finite value")
    return data
