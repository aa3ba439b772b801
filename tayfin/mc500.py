"""Offset over 500 mismatch samples."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import signoff_sim

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ctle_sky130.toml"
BENCH = "offset"
CORNER = "tt_27"
WORK = "build/mc500"
SAMPLES = 500

# signoff run draws its offset rows with seeds 1 to 40, so the default here lies far from them
SEED = 20261225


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


def read_samples(simulated: signoff_sim.Simulated, corner: str, count: int) -> dict:
    """vos_mv of every sample run of the corner; every one of them must be there."""
    runs = [name for name in simulated.runs if name.startswith(f"{corner}_sample_")]
    if len(runs) != count:
        raise MonteCarloError(f"{simulated.spec / BENCH} holds {len(runs)} sample runs of {corner}, not {count}")
    found = {}
    for name in runs:
        figures = simulated.figures(name)
        if "vos_mv" not in figures:
            raise MonteCarloError(f"{simulated.spec / BENCH / name / 'run.log'} prints no vos_mv")
        found[name] = figures["vos_mv"]
    return found


def summarise(samples: dict) -> Summary:
    if len(samples) < 2:
        raise MonteCarloError(f"a sigma needs two samples or more, not {len(samples)}")
    values = np.array(list(samples.values()), dtype=float)
    sigma, mean = float(values.std(ddof=1)), float(values.mean())
    worst = max(samples, key=lambda name: (abs(samples[name]), name))
    return Summary(len(values), sigma, mean, mean - 3 * sigma, mean + 3 * sigma, samples[worst], worst)


def run(seed: int = SEED, count: int = SAMPLES, jobs: int = 4, root: Path = ROOT, progress=print) -> Summary:
    simulated = signoff_sim.run(CONFIG, BENCH, WORK, root, jobs, corner=CORNER, samples=count, seed=seed,
                                progress=progress)
    if simulated.missed:
        progress(f"rows signoff sim reports missed on these samples: {', '.join(simulated.missed)}")
    return summarise(read_samples(simulated, CORNER, count))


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
    except (MonteCarloError, signoff_sim.SignoffSimError) as error:
        print(f"mc500: {error}", file=sys.stderr)
        return 1
    print(f"{summary.count} samples, seed {arguments.seed}, {CORNER}, extracted netlist")
    print(f"sigma {summary.sigma:.3f} mV, mean {summary.mean:+.3f} mV, "
          f"3sigma span {summary.low:+.3f} to {summary.high:+.3f} mV, "
          f"worst sample {summary.worst:+.3f} mV ({summary.worst_sample})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
