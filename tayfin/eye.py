"""PRBS7 eye of the transient bench."""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ctle

# pattern and timing of benches/sky130/tran.sp
BIT_TIME = 500e-12
EDGE_TIME = 50e-12
PERIOD_BITS = 127
SETTLE_BITS = 20
MAX_STEP = 5e-12
SEED = 0x7F

# sampling grid of the eye, phases per UI
PHASES = 64

# waveform the deck writes into its run folder
WAVEFORM = "eye_wave.txt"

# delays whose height is within this fraction of the swing of the best count as tied
TIE = 1e-3

# agreement of the bench with the second calculation, as a fraction of the latter
AGREEMENT = 0.05

# Consecutive time points may lie this far apart, so the linear interpolation onto
# the phase grid never bridges more than one grid step.
LARGEST_GAP = BIT_TIME / PHASES


class EyeError(ValueError):
    pass


def settle_time() -> float:
    return SETTLE_BITS * BIT_TIME


def stop_time() -> float:
    return (SETTLE_BITS + PERIOD_BITS) * BIT_TIME


def channel_tau() -> float:
    corner = ctle.CHANNEL_AT / math.sqrt(10 ** (ctle.CHANNEL_LOSS_DB / 10) - 1)
    return 1 / (2 * math.pi * corner)


# Pattern

def prbs7(seed: int = SEED) -> np.ndarray:
    """One period of x^7 + x^6 + 1 from a Fibonacci register, each new bit the XOR of
    the bits 6 and 7 places back."""
    if not 0 < seed < 128:
        raise EyeError(f"PRBS7 seed {seed} is not a non-zero 7-bit value")
    state = seed
    bits = []
    for _ in range(PERIOD_BITS):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return np.array(bits, dtype=int)


def levels(bits) -> np.ndarray:
    return 2.0 * np.asarray(bits) - 1.0


def pwl_points(bits=None, bit_time: float = BIT_TIME, edge: float = EDGE_TIME) -> list[tuple[float, float]]:
    """One period of the drive at levels of +-1. Each edge starts at its bit boundary and
    is linear over the edge time; the last bit leads into the first, so the period repeats."""
    level = levels(prbs7() if bits is None else bits)
    points = [(0.0, level[-1])]
    for index, value in enumerate(level):
        before = level[index - 1]
        if value != before:
            start = index * bit_time
            if index > 0:
                points.append((start, before))
            points.append((start + edge, value))
    points.append((len(level) * bit_time, level[-1]))
    return points


def pwl_lines(per_line: int = 6) -> list[str]:
    """The deck's continuation lines of the PWL source, times in ps."""
    words = [f"{round(time * 1e12)}p {value:g}" for time, value in pwl_points()]
    return ["+ " + "  ".join(words[start:start + per_line]) for start in range(0, len(words), per_line)]


# Waveform file

def read_waveform(path) -> tuple[np.ndarray, np.ndarray]:
    """Time and differential output from a wrdata file of one vector."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: waveform file not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise EyeError(f"{path}, line {number}: {len(words)} columns where 2 were expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise EyeError(f"{path}, line {number}: unparsed line {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise EyeError(f"{path}, line {number}: non-finite value {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise EyeError(f"{path}: {len(rows)} data rows, too few for a waveform")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 2
        raise EyeError(f"{path}: time does not increase at data row {number}")
    if steps.max() > LARGEST_GAP * (1 + 1e-6):
        raise EyeError(f"{path}: a time step of {steps.max() * 1e12:.2f} ps exceeds {LARGEST_GAP * 1e12:.2f} ps")
    return time, value


def sample(time, value, start: float = None, bits: int = PERIOD_BITS, phases: int = PHASES,
           bit_time: float = BIT_TIME) -> np.ndarray:
    """The waveform on a grid of phases per UI over a whole number of bits from start."""
    start = settle_time() if start is None else start
    stop = start + bits * bit_time
    slack = 1e-3 * bit_time / phases
    if time[0] > start + slack or time[-1] < stop - slack:
        raise EyeError(f"the waveform spans {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns, "
                       f"not {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    grid = start + np.arange(bits * phases) * (bit_time / phases)
    return np.interp(grid, time, value)


# Eye

@dataclass(frozen=True)
class Eye:
    height: float
    width: float
    offset: int
    phases: int
    heights: np.ndarray

    @property
    def delay_ui(self) -> float:
        """Delay of the best sample after the start of its bit, in UI."""
        return self.offset / self.phases


def run_around(mask: np.ndarray, start: int) -> tuple[int, int]:
    """Lengths of the circular run of True in mask to the left and right of start."""
    total = len(mask)
    left = right = 0
    while left < total - 1 and mask[(start - left - 1) % total]:
        left += 1
    while left + right < total - 1 and mask[(start + right + 1) % total]:
        right += 1
    return left, right


def eye(samples, bits, first_bit: int = 0, phases: int = PHASES) -> Eye:
    """Eye of a periodic waveform sampled on a grid of phases per UI over one pattern period.

    Bit i of the period starts at sample i * phases and carries pattern bit first_bit + i.
    Every delay on the grid, a whole number of UI plus a phase, is tried. The height at a
    delay is the lowest sample of the ones less the highest sample of the zeros, so a closed
    eye is zero or negative. The width is the run of delays with a positive height that
    holds the best one, as a fraction of the UI."""
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    count = len(bits)
    total = count * phases
    if samples.shape != (total,):
        raise EyeError(f"{samples.size} samples where {count} bits of {phases} phases need {total}")
    if not np.all(np.isfinite(samples)):
        raise EyeError("the sampled waveform holds a non-finite value")
    label = np.roll(bits, -first_bit).astype(bool)
    if label.all() or not label.any():
        raise EyeError("the pattern needs both ones and zeros")

    # sample every bit at every delay
    index = (np.arange(count)[:, None] * phases + np.arange(total)[None, :]) % total
    grid = samples[index]
    heights = grid[label].min(axis=0) - grid[~label].max(axis=0)
    best = int(np.argmax(heights))

    # An equalised eye is often flat on top, its height set by the settled levels of long
    # runs, so the delay given is the middle of the delays within TIE of the best height.
    tie = TIE * (samples.max() - samples.min())
    left, right = run_around(heights >= heights[best] - tie, best)
    centre = (best + (right - left) // 2) % total

    # measure the open run around the best delay
    width = 0.0
    if heights[best] > 0:
        left, right = run_around(heights > 0, best)
        width = (left + right + 1) / phases
    return Eye(float(heights[best]), width, centre, phases, heights)


def measure(path) -> Eye:
    time, value = read_waveform(path)
    return eye(sample(time, value), prbs7(), SETTLE_BITS % PERIOD_BITS)


# Second calculation

def edge_response(time, tau: float, edge: float = EDGE_TIME) -> np.ndarray:
    """One-pole response to a unit step whose rise is linear over the edge time from 0."""
    time = np.asarray(time, dtype=float)
    ramp = lambda t: np.where(t > 0, t - tau * (1 - np.exp(-np.maximum(t, 0) / tau)), 0.0)
    if edge == 0:
        return np.where(time > 0, 1 - np.exp(-np.maximum(time, 0) / tau), 0.0)
    return (ramp(time) - ramp(time - edge)) / edge


def channel_output(time, bits=None, tau: float = None, edge: float = EDGE_TIME, bit_time: float = BIT_TIME,
                   periods: int = 3) -> np.ndarray:
    """Channel output at levels of +-1 for the repeating pattern, in steady state: the level
    before the earliest period held plus every edge since through the edge response. The
    steps of a period add to zero, so the periods left out contribute only their tails."""
    bits = prbs7() if bits is None else np.asarray(bits)
    tau = channel_tau() if tau is None else tau
    level = levels(bits)
    time = np.asarray(time, dtype=float)
    count = len(level)
    steps = level - np.roll(level, 1)
    edges = np.nonzero(steps)[0]
    period = count * bit_time
    phase = np.mod(time, period)
    output = np.full(time.shape, level[-1])
    for back in range(periods):
        for index in edges:
            output += steps[index] * edge_response(phase - index * bit_time + back * period, tau, edge)
    return output


def reference_eye(gain: float, amplitude: float) -> Eye:
    """Eye of the differential output of a flat gain after the channel, the inputs
    swinging +-amplitude/2 each, sampled on the bench's grid over the measured period."""
    grid = settle_time() + np.arange(PERIOD_BITS * PHASES) * (BIT_TIME / PHASES)
    differential = gain * amplitude * channel_output(grid)
    return eye(differential, prbs7(), SETTLE_BITS % PERIOD_BITS)


def gap(bench: float, reference: float) -> float:
    """Relative gap of the bench's figure from the second calculation's."""
    if not (math.isfinite(bench) and math.isfinite(reference)) or reference == 0:
        raise EyeError(f"cannot compare {bench!r} with {reference!r}")
    return (bench - reference) / abs(reference)


def agrees(bench: float, reference: float, limit: float = AGREEMENT) -> bool:
    return abs(gap(bench, reference)) <= limit


# Plot

def plot(waveform_file, out_png, title: str = "") -> Path:
    """Two UI of every bit overlaid, centred on the eye's delay, with the opening there marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, value = read_waveform(waveform_file)
    samples = sample(time, value)
    found = eye(samples, prbs7(), SETTLE_BITS % PERIOD_BITS)
    label = np.roll(prbs7(), -(SETTLE_BITS % PERIOD_BITS)).astype(bool)
    total = len(samples)

    # cut one trace per bit, from one UI before its sample to one after
    span = np.arange(-PHASES, PHASES + 1)
    axis_ui = span / PHASES
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for index in range(PERIOD_BITS):
        trace = samples[(index * PHASES + found.offset + span) % total] * 1e3
        axes.plot(axis_ui, trace, color="tab:blue", linewidth=0.6, alpha=0.6)

    # mark the opening at the plotted delay
    centre = samples[(np.arange(PERIOD_BITS) * PHASES + found.offset) % total] * 1e3
    low, high = centre[~label].max(), centre[label].min()
    axes.vlines(0, low, high, color="black", linewidth=2)
    axes.axvline(0, color="grey", linewidth=0.5, linestyle=":")
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("differential output (mV)")
    heading = f"height {found.height * 1e3:.1f} mV, width {found.width:.3f} UI, delay {found.delay_ui:.3f} UI"
    axes.set_title(f"{title}\n{heading}" if title else heading, fontsize=10)
    axes.grid(True, linewidth=0.3)
    out_png = Path(out_png)
    out_png.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out_png, dpi=110, metadata={"Software": "tayfin.eye.plot",
                                               "Description": f"eye of {waveform_file}"})
    plt.close(figure)
    return out_png


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayfin.eye")
    parser.add_argument("--pwl", action="store_true", help="print the PWL lines of the bench's drive")
    parser.add_argument("--plot", nargs=2, metavar=("WAVEFORM", "PNG"), help="draw the eye of a written waveform")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    if arguments.pwl:
        print("\n".join(pwl_lines()))
    if arguments.plot:
        print(f"wrote {plot(*arguments.plot, title=arguments.title)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
