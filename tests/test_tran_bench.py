# Transient bench and eye tests

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tayfin import eye
from test_benches import CORNER, case_values, read_figures, run_deck, variant

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sky130" / "tran.sp"
POST = ROOT / "benches" / "sky130" / "eye.py"
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sky130" / "ctle.sizes.toml"

PHASES = eye.PHASES
BITS = eye.PERIOD_BITS


def write_waveform(path, time, value):
    path.write_text("".join(f" {t:.8e} {v:.8e} \n" for t, v in zip(time, value)))
    return path


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(f"post script exit {result.returncode}: {result.stdout.strip()} {result.stderr.strip()}")
    return result


def period_grid():
    return eye.settle_time() + np.arange(BITS * PHASES + 1) * (eye.BIT_TIME / PHASES)


def synthetic(open_phase, shift_bits=0):
    """Samples whose eye is widest at open_phase, 1.9 high and open over 31 phases, and
    inverted half a UI away. Every bit keeps to its own UI."""
    level = eye.levels(np.roll(eye.prbs7(), -(eye.SETTLE_BITS % BITS)))
    phase = np.arange(PHASES)
    shape = np.cos(2 * np.pi * (phase - open_phase) / PHASES) - 0.05
    return np.roll((level[:, None] * shape[None, :]).ravel(), shift_bits * PHASES)


# Pattern

def test_prbs7_period_and_weight():
    bits = eye.prbs7()
    print(f"PRBS7: {''.join(map(str, bits))}")
    assert len(bits) == 127
    assert bits.sum() == 64
    assert all(not np.array_equal(bits, np.roll(bits, shift)) for shift in range(1, 127))

    # hold the recurrence of x^7 + x^6 + 1 around the whole period
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(127))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(eye.EyeError):
        eye.prbs7(0)


def test_deck_drive_matches_generator():
    text = DECK.read_text()
    body = re.search(r"PWL\((.*?)\)\s*r=0", text, re.DOTALL).group(1)
    words = body.replace("+", " ").split()
    points = [(float(time.rstrip("p")) * 1e-12, float(value)) for time, value in zip(words[::2], words[1::2])]
    expected = eye.pwl_points()
    print(f"{len(points)} PWL points in the deck, {len(expected)} from the generator")
    assert len(points) == len(expected)
    assert np.allclose(points, expected, rtol=0, atol=1e-15)
    assert expected[-1][0] == pytest.approx(127 * eye.BIT_TIME)


def test_deck_run_and_channel():
    text = DECK.read_text()
    step, stop, start, largest = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE).groups()
    scale = {"p": 1e-12, "n": 1e-9}
    value = lambda word: float(word[:-1]) * scale[word[-1]]
    assert value(stop) == pytest.approx(eye.stop_time())
    assert value(start) == pytest.approx(eye.settle_time())
    assert value(largest) == pytest.approx(eye.MAX_STEP)
    assert eye.MAX_STEP <= eye.LARGEST_GAP
    assert re.search(rf"^wrdata {re.escape(eye.WAVEFORM)} vout$", text, re.MULTILINE)
    assert "set num_threads=1" in text

    # evaluate the deck's own channel expression
    expression = re.search(r"^\.param channel_tau=\{(.*)\}$", text, re.MULTILINE).group(1)
    tau = eval(expression, {"__builtins__": {}, "sqrt": math.sqrt})
    loss_db = 10 * math.log10(1 + (2 * math.pi * 1e9 * tau) ** 2)
    print(f"channel tau {tau * 1e12:.2f} ps, loss {loss_db:.4f} dB at 1 GHz")
    assert tau == pytest.approx(eye.channel_tau(), rel=1e-12)
    assert loss_db == pytest.approx(8.0, abs=1e-9)


def test_settling_covers_slowest_time_constant():
    # The longest time constant of the block is RS CS, from its lowest zero over the sizer's points
    zeros = [point["zero_mhz"] * 1e6 for view in tomllib.loads(SIZES.read_text())["prediction"].values()
             for point in view.values()]
    block_tau = 1 / (2 * math.pi * min(zeros))
    slowest = max(block_tau, eye.channel_tau())
    print(f"settling {eye.settle_time() * 1e9:.1f} ns, block {block_tau * 1e9:.3f} ns, "
          f"channel {eye.channel_tau() * 1e9:.3f} ns")
    assert eye.settle_time() > 5 * slowest


# Second calculation

def test_edge_response_against_convolution():
    tau, edge, step = eye.channel_tau(), eye.EDGE_TIME, 0.05e-12
    time = np.arange(0, 3e-9, step)
    drive = np.clip(time / edge, 0, 1)
    kernel = np.exp(-time / tau) / tau * step

    # convolve by FFT, padded against wrap-around
    size = 2 * len(time)
    convolved = np.fft.irfft(np.fft.rfft(drive, size) * np.fft.rfft(kernel, size), size)[:len(time)]
    closed = eye.edge_response(time, tau, edge)
    print(f"largest gap to the convolution: {np.abs(convolved - closed).max():.2e}")
    assert np.allclose(convolved, closed, atol=2e-4)


def test_channel_output_is_periodic():
    grid = period_grid()
    output = eye.channel_output(grid)
    later = eye.channel_output(grid + 127 * eye.BIT_TIME)
    assert np.allclose(output, later, atol=1e-12)
    assert output.max() < 1 and output.min() > -1


@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_reference_eye_within_agreement(tmp_path, gain):
    netlist = variant(CASES / "tran_reference.spice", tmp_path, gain=gain)
    run_deck(DECK, netlist, tmp_path)
    bench = eye.measure(tmp_path / eye.WAVEFORM)
    reference = eye.reference_eye(case_values(netlist)["gain"], CORNER["vid"])
    print(f"gain {gain}: bench {bench.height * 1e3:.3f} mV {bench.width:.4f} UI at {bench.delay_ui:.4f} UI, "
          f"second calculation {reference.height * 1e3:.3f} mV {reference.width:.4f} UI at "
          f"{reference.delay_ui:.4f} UI, gap {eye.gap(bench.height, reference.height) * 100:+.3f} %")
    assert eye.agrees(bench.height, reference.height)
    assert abs(bench.offset - reference.offset) <= 1

    # run the post script as signoff does
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = read_figures(result.stdout)
    assert figures["eye_height_mv"] == pytest.approx(bench.height * 1e3, abs=1e-3)
    assert figures["eye_width_ui"] == pytest.approx(bench.width, abs=1e-4)


@pytest.mark.parametrize("ratio, within", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)],
                         ids=["under_high", "past_high", "under_low", "past_low"])
def test_agreement_limit(ratio, within):
    reference = 0.185
    print(f"bench {reference * ratio * 1e3:.3f} mV against {reference * 1e3:.3f} mV")
    assert eye.agrees(reference * ratio, reference) == within


@pytest.mark.parametrize("bench, reference", [(math.nan, 0.18), (0.18, math.inf), (0.18, 0.0)])
def test_agreement_of_unusable_figures_fails(bench, reference):
    with pytest.raises(eye.EyeError):
        eye.agrees(bench, reference)


# Eye arithmetic

@pytest.mark.parametrize("open_phase, closed_phase", [(20, 52), (44, 12)], ids=["best_first", "worst_first"])
def test_best_phase_in_either_order(open_phase, closed_phase):
    found = eye.eye(synthetic(open_phase), eye.prbs7(), eye.SETTLE_BITS % BITS)
    print(f"open at {open_phase}: height {found.height:.4f}, width {found.width:.4f}, offset {found.offset}")
    assert found.offset == open_phase
    assert found.height == pytest.approx(1.9)
    assert found.heights[closed_phase] == pytest.approx(-2.1)
    assert found.width == pytest.approx(31 / 64)


def test_flat_top_eye_gives_middle_delay():
    # Clipping flattens the top of the eye over phases 18 to 42.
    level = eye.levels(np.roll(eye.prbs7(), -(eye.SETTLE_BITS % BITS)))
    shape = np.clip(3 * np.cos(2 * np.pi * (np.arange(PHASES) - 30) / PHASES), -1, 1) - 0.05
    found = eye.eye((level[:, None] * shape[None, :]).ravel(), eye.prbs7(), eye.SETTLE_BITS % BITS)
    print(f"flat top: height {found.height:.4f}, width {found.width:.4f}, offset {found.offset}")
    assert found.offset == 30
    assert found.height == pytest.approx(1.9)
    assert found.width == pytest.approx(31 / 64)


def test_alignment_found_in_whole_bits():
    found = eye.eye(synthetic(20, shift_bits=3), eye.prbs7(), eye.SETTLE_BITS % BITS)
    print(f"delay {found.delay_ui:.4f} UI")
    assert found.offset == 3 * PHASES + 20
    assert found.height == pytest.approx(1.9)


def test_closed_eye_is_not_positive(tmp_path):
    # A channel ten times slower leaves the eye shut at every phase.
    grid = period_grid()
    slow = 0.2 * eye.channel_output(grid, tau=10 * eye.channel_tau())
    found = eye.eye(slow[:-1], eye.prbs7(), eye.SETTLE_BITS % BITS)
    print(f"slow channel: height {found.height * 1e3:.2f} mV, width {found.width}")
    assert found.height < 0
    assert found.width == 0

    flat = eye.eye(np.zeros(BITS * PHASES), eye.prbs7())
    assert flat.height == 0
    assert flat.width == 0

    # print the closed eye, never void the run
    write_waveform(tmp_path / eye.WAVEFORM, grid, slow)
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = read_figures(result.stdout)
    assert figures["eye_height_mv"] == pytest.approx(found.height * 1e3, abs=1e-3)
    assert figures["eye_height_mv"] < 0
    assert figures["eye_width_ui"] == 0


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(eye.EyeError, match="not found"):
        eye.measure(tmp_path / eye.WAVEFORM)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "eye_height_mv" not in result.stdout


def garbled_cases():
    grid = period_grid()
    good = [f" {t:.8e} {v:.8e} " for t, v in zip(grid, 0.1 * eye.channel_output(grid))]
    middle = len(good) // 2
    replace = lambda line: good[:middle] + [line] + good[middle + 1:]
    return {
        "unparsed": replace(" 4.2e-08 1.2e-01x "),
        "nan": replace(f" {grid[middle]:.8e} nan "),
        "inf": replace(f" {grid[middle]:.8e} -inf "),
        "three_columns": replace(f" {grid[middle]:.8e} 0.1 0.2 "),
        "time_backwards": replace(f" {grid[middle - 2]:.8e} 0.1 "),
        "gap": good[:middle] + good[middle + 2:],
        "short": good[:-PHASES],
        "empty": [],
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
def test_garbled_waveform_fails(tmp_path, case):
    (tmp_path / eye.WAVEFORM).write_text("\n".join(garbled_cases()[case]) + "\n")
    with pytest.raises(eye.EyeError) as error:
        eye.measure(tmp_path / eye.WAVEFORM)
    print(f"{case}: {error.value}")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "eye_height_mv" not in result.stdout
    assert "eye_width_ui" not in result.stdout


def test_non_finite_sample_fails():
    samples = synthetic(10)
    samples[100] = np.nan
    with pytest.raises(eye.EyeError, match="non-finite"):
        eye.eye(samples, eye.prbs7())


def test_plot_of_written_waveform(tmp_path):
    grid = period_grid()
    waveform = write_waveform(tmp_path / eye.WAVEFORM, grid, 0.2 * eye.channel_output(grid))
    png = eye.plot(waveform, tmp_path / "eye.png", title="reference channel")
    print(f"wrote {png}, {png.stat().st_size} bytes")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
