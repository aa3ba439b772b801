"""Offset over 500 mismatch samples."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ctle_sky130.toml"
BENCH = "offset"
WORK = "build/mc500"
SAMPLES = 500

# signoff run draws its offset rows with seeds 1 to 40, so the default here lies far from them
SEED = 20261225

FIGURE = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$")
SIGMA_LINE = re.compile(r"^row offset_sigma, [^:]*: (\S+) mV .* sigma of (\d+) samples")


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Summary:
    count: int
    sigma: float
    mean: float
    low: float
    high: float
    worst: float
    worst_sample: str


def read_sample(log: Path) -> float:
    """The one vos_mv figure of a sample's run log."""
    if not log.is_file():
        raise MonteCarloError(f"{log} is missing")
    found = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if line.strip().startswith("vos_mv") and not match:
            raise MonteCarloError(f"{log}: unparsed line {line.strip()!r}")
        if match:
            try:
                found.append(float(match[1]))
            except ValueError:
                raise MonteCarloError(f"{log}: unparsed figure {match[1]!r}") from None
    if len(found) != 1:
        raise MonteCarloError(f"{log}: {len(found)} vos_mv figures where one was expected")
    if not math.isfinite(found[0]):
        raise MonteCarloError(f"{log}: vos_mv is {found[0]}")
    return found[0]


def read_samples(folder: Path, corner: str, count: int) -> dict:
    """vos_mv of every sample run of the corner; every one of them must be there."""
    runs = sorted(folder.glob(f"{corner}_sample_*"))
    if len(runs) != count:
        raise MonteCarloError(f"{folder} holds {len(runs)} sample runs of {corner}, not {count}")
    return {run.name: read_sample(run / "run.log") for run in runs}


def summarise(samples: dict) -> Summary:
    if len(samples) < 2:
        raise MonteCarloError(f"a sigma needs two samples or more, not {len(samples)}")
    values = np.array(list(samples.values()), dtype=float)
    sigma, mean = float(values.std(ddof=1)), float(values.mean())
    worst = max(samples, key=lambda name: (abs(samples[name]), name))
    return Summary(len(values), sigma, mean, mean - 3 * sigma, mean + 3 * sigma, samples[worst], worst)


def signoff_sigma(output: str, count: int) -> float:
    """The sigma signoff sim prints for the offset_sigma row."""
    for line in output.splitlines():
        match = SIGMA_LINE.match(line.strip())
        if match:
            if int(match[2]) != count:
                raise MonteCarloError(f"signoff sim took {match[2]} samples, not {count}")
            return float(match[1])
    raise MonteCarloError("signoff sim printed no offset_sigma row")


def run(seed: int = SEED, count: int = SAMPLES, jobs: int = 4, root: Path = ROOT, progress=print) -> Summary:
    command = ["signoff", "sim", CONFIG, BENCH, "--samples", str(count), "--seed", str(seed), "--corner",
               "tt_27", "--out", WORK, "-j", str(jobs)]
    # start from an empty run folder, which signoff insists on
    shutil.rmtree(root / WORK, ignore_errors=True)
    progress(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if done.returncode != 0 and "Not a sign-off" not in done.stdout:
        raise MonteCarloError(f"signoff sim failed: {done.stderr.strip() or done.stdout[-400:]}")
    summary = summarise(read_samples(root / WORK / "spec" / BENCH, "tt_27", count))

    # the samples read here must give the sigma signoff itself reports
    reported = signoff_sigma(done.stdout, count)
    if abs(reported - summary.sigma) > 1e-5 * max(abs(reported), 1e-9):
        raise MonteCarloError(f"the samples give {summary.sigma:.6g} mV sigma, signoff reports {reported:.6g} mV")
    return summary


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayfin.mc500",
                                     description="offset bench over mismatch samples on the extracted netlist")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the draw (default {SEED})")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"sample count (default {SAMPLES})")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs (default 4)")
    arguments = parser.parse_args(argv)
    if arguments.seed <= 40:
        print(f"mc500: seed {arguments.seed} would repeat the sign-off run's own samples", file=sys.stderr)
        return 1
    try:
        summary = run(arguments.seed, arguments.samples, arguments.jobs)
    except MonteCarloError as error:
        print(f"mc500: {error}", file=sys.stderr)
        return 1
    print(f"{summary.count} samples, seed {arguments.seed}, tt_27, extracted netlist")
    print(f"sigma {summary.sigma:.3f} mV, mean {summary.mean:+.3f} mV, "
          f"3sigma span {summary.low:+.3f} to {summary.high:+.3f} mV, "
          f"worst sample {summary.worst:+.3f} mV ({summary.worst_sample})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
