# Noise bench tests

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tayfin import config, kits, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REFERENCE = CASES / "noise_reference.spice"
NETLIST = ROOT / "build" / "netlist" / "ctle.spice"


def case_values(path):
    match = re.search(r"^\.param (.*)$", path.read_text(), re.MULTILINE)
    return {name: float(value) for name, value in (item.split("=") for item in match.group(1).split())}


def scaled_case(folder, factor):
    """The reference with every resistor times factor and CSHAPE divided by it: the corner stays
    put and every density power scales by factor."""
    values = case_values(REFERENCE)
    changes = {name: values[name] * factor for name in ("rp", "rn", "rshape")}
    changes["cshape"] = values["cshape"] / factor
    text = REFERENCE.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.10g}", text)
        assert count == 1, f"{name} not found once in {REFERENCE.name}"
    copy = folder / REFERENCE.name
    copy.write_text(text)
    return copy


# Closed form of the reference, at 27 C (300.15 K):
#   4kT = 4 x 1.380649e-23 x 300.15 = 1.65761e-20 J
#   vod = H(f) (gain (v(sensep) - v(sensen)) + shape v(shaped)), so the differential gain is
#   gain H(f) and the input-referred power is 4kT (rp + rn) + (shape/gain)^2 4kT rshape / (1 + (f/fc)^2)
#   H(f), the noiseless output filters, acts on the gain and every source alike and drops out
#   white part   4kT x 3000 ohm                   = 4.97282e-17 V^2/Hz
#   shaped part  (6/3)^2 x 4kT x 4000 ohm        = 2.65217e-16 V^2/Hz below fc
#   fc = 1/(2 pi x 4000 ohm x 1 pF)              = 39.7887 MHz
#   at 100 MHz   2.65217e-16/(1 + (100/39.7887)^2) = 2.65217e-16/7.31655 = 3.62490e-17 V^2/Hz
#                sqrt(4.97282e-17 + 3.62490e-17) = 9.27239 nV/sqrt(Hz)
#   1 MHz to 2 GHz
#     white      4.97282e-17 x 1.999e9           = 9.94067e-8 V^2
#     shaped     2.65217e-16 x 39.7887e6 x (atan(50.2655) - atan(0.0251327))
#                = 1.05527e-8 x (1.550905 - 0.025127) = 1.61010e-8 V^2
#     total      sqrt(1.15508e-7)                = 0.339864 mVrms
def reference_power(values, frequency, temperature=27.0):
    four_kt = 4 * noise.BOLTZMANN * (temperature + noise.KELVIN)
    corner = 1 / (2 * math.pi * values["rshape"] * values["cshape"])
    shaped = (values["shape"] / values["gain"]) ** 2 * four_kt * values["rshape"]
    return four_kt * (values["rp"] + values["rn"]) + shaped / (1 + (np.asarray(frequency) / corner) ** 2)


def reference_rms(values, low=noise.LOW, high=noise.HIGH, temperature=27.0):
    four_kt = 4 * noise.BOLTZMANN * (temperature + noise.KELVIN)
    corner = 1 / (2 * math.pi * values["rshape"] * values["cshape"])
    shaped = (values["shape"] / values["gain"]) ** 2 * four_kt * values["rshape"]
    white = four_kt * (values["rp"] + values["rn"]) * (high - low)
    return math.sqrt(white + shaped * corner * (math.atan(high / corner) - math.atan(low / corner)))


def filter_gain(values, frequency, cload=config.bench_corner(kits.kit("sky130"), ROOT, "tt_27").params["cload"]):
    # two RC sections, the second loaded by the bench's capacitor
    s = 2j * math.pi * np.asarray(frequency)
    r, c = values["rfilter"], values["cfilter"]
    return np.abs(1 / (1 + s * (r * c + 2 * r * cload) + s ** 2 * r * c * r * cload))


def upper_end_rms(values, points_per_decade=50):
    """The integral as ngspice's inoise_total forms it: each step's output noise over the gain at
    the step's upper frequency."""
    grid = noise.LOW * 10 ** (np.arange(166) / points_per_decade)
    total = 0.0
    for lower, upper in zip(grid[:-1], grid[1:]):
        fine = np.geomspace(lower, upper, 401)
        output = reference_power(values, fine) * filter_gain(values, fine) ** 2
        total += np.trapezoid(output, fine) / filter_gain(values, upper) ** 2
    return math.sqrt(total)


def test_reference_closed_form_arithmetic():
    values = case_values(REFERENCE)
    assert math.sqrt(reference_power(values, 1e8)) * 1e9 == pytest.approx(9.27239, rel=1e-5)
    assert reference_rms(values) * 1e3 == pytest.approx(0.339864, rel=1e-5)


def test_reference_figures(tmp_path):
    values = case_values(REFERENCE)
    bench = noise.run_bench(REFERENCE, tmp_path, process=None, root=ROOT)
    expected_density = math.sqrt(reference_power(values, 1e8)) * 1e9
    expected_rms = reference_rms(values) * 1e3

    # both printed figures against the closed form
    noise.hold("reference vn_in_100meg_nv", noise.figure(bench.figures, "vn_in_100meg_nv"), expected_density,
               noise.REFERENCE_LIMIT)
    noise.hold("reference vn_in_mvrms", noise.figure(bench.figures, "vn_in_mvrms"), expected_rms,
               noise.REFERENCE_LIMIT)

    # the written spectrum: its grid, its shape and its integral
    assert bench.frequency[0] == pytest.approx(1e6, rel=1e-9)
    assert bench.frequency[100] == pytest.approx(1e8, rel=1e-9)
    assert len(bench.frequency) == 166
    np.testing.assert_allclose(bench.density ** 2, reference_power(values, bench.frequency), rtol=1e-4)
    written = noise.integrate(bench.frequency, bench.density) * 1e3
    print(f"spectrum file integrates to {written:.6f} mVrms, bench prints "
          f"{noise.figure(bench.figures, 'vn_in_mvrms'):.6f}")
    assert written == pytest.approx(noise.figure(bench.figures, "vn_in_mvrms"), rel=1e-3)


def test_reference_separates_mistakes():
    values = case_values(REFERENCE)
    four_kt = 4 * noise.BOLTZMANN * (27 + noise.KELVIN)
    right = reference_power(values, 1e8)
    shaped = right - four_kt * (values["rp"] + values["rn"])
    rms = reference_rms(values)
    gain = values["gain"] * float(filter_gain(values, 1e8))

    # density (nV/sqrt(Hz)) or integral (mVrms) that each mistake would print
    wrong = {
        "total read as V^2": (math.sqrt(rms) * 1e3, rms * 1e3),
        "input driven at twice vid": (math.sqrt(right) / 2, math.sqrt(right)),
        "outp alone, half the gain": (math.sqrt(4 * (four_kt * values["rp"] + shaped)), math.sqrt(right)),
        "outn alone, half the gain": (math.sqrt(4 * four_kt * values["rn"]), math.sqrt(right)),
        "sqrt(2) times the p side alone": (math.sqrt(2 * four_kt * values["rp"] + shaped), math.sqrt(right)),
        "sqrt(2) times the n side alone": (math.sqrt(2 * four_kt * values["rn"] + shaped), math.sqrt(right)),
        "output-referred": (math.sqrt(right) * gain, math.sqrt(right)),
        "gain multiplied, not divided": (math.sqrt(right) * gain ** 2, math.sqrt(right)),
        "inoise_total, gain at each step's upper end": (upper_end_rms(values), rms),
    }
    for name, (mistaken, correct) in wrong.items():
        print(f"{name}: {mistaken / correct:.4f} of the right figure")
        assert abs(mistaken / correct - 1) > noise.REFERENCE_LIMIT, name


# Every density power times 1.0445 or 0.9565 moves both figures 2.2 % either way.
@pytest.mark.parametrize("factor", [1.0445, 0.9565], ids=["high", "low"])
def test_reference_just_past_limit(tmp_path, factor):
    values = case_values(REFERENCE)
    bench = noise.run_bench(scaled_case(tmp_path, factor), tmp_path, process=None, root=ROOT)
    with pytest.raises(noise.NoiseError, match="MISS"):
        noise.hold("vn_in_100meg_nv", noise.figure(bench.figures, "vn_in_100meg_nv"),
                   math.sqrt(reference_power(values, 1e8)) * 1e9, noise.REFERENCE_LIMIT)
    with pytest.raises(noise.NoiseError, match="MISS"):
        noise.hold("vn_in_mvrms", noise.figure(bench.figures, "vn_in_mvrms"), reference_rms(values) * 1e3,
                   noise.REFERENCE_LIMIT)


@pytest.mark.parametrize("limit", [noise.REFERENCE_LIMIT, noise.HAND_LIMIT], ids=["reference", "hand"])
@pytest.mark.parametrize("sense", [1, -1], ids=["high", "low"])
def test_limits_both_senses(limit, sense):
    expected = 15.0
    noise.hold("inside", expected * (1 + sense * limit * 0.99), expected, limit)
    with pytest.raises(noise.NoiseError, match="MISS"):
        noise.hold("past", expected * (1 + sense * limit * 1.01), expected, limit)


def test_block_hand_calculation(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make netlist writes it")
    found = noise.hand(ROOT, tmp_path / "hand")
    noise.report(found)
    bench = noise.run_bench(NETLIST, tmp_path / "bench", found.point.process, found.point.temperature, root=ROOT)
    simulated = noise.density_at(bench.frequency, bench.density, found.frequency)
    print(f"bench vn_in_100meg_nv {noise.figure(bench.figures, 'vn_in_100meg_nv'):.3f}, "
          f"vn_in_mvrms {noise.figure(bench.figures, 'vn_in_mvrms'):.4f}")
    noise.hold(f"block density at {found.frequency / 1e6:g} MHz", simulated * 1e9, found.density * 1e9,
               noise.HAND_LIMIT)


def test_hand_terms_reduce_to_textbook_forms():
    # Without gmb, gds and tail gds, the sources move by RS/2 per ampere
    point = noise.Point("case", 27, "tt", gm=0.02, gmb=0.0, gds=0.0, current=1e-3, pair_vds=1, pair_vsb=0.4,
                        tail_gm=0.01, tail_gds=0.0, tail_current=1e-3, tail_vds=0.4, rd=250, rs=600,
                        degeneration=7, dc_gain=0.7)
    device = noise.DeviceNoise("M", gm=0.02, current=1e-3, thermal=4 * noise.BOLTZMANN * 300.15 * 0.02,
                               flicker=0.0, temperature=27, vgs=0.8)
    terms = noise.hand_terms(point, device, device)
    four_kt = 4 * noise.BOLTZMANN * 300.15
    assert terms["pair channel, 2 x 4kT gamma/gm"] == pytest.approx(2 * four_kt / 0.02)
    assert terms["tail channel through RS, 2 x 4kT gamma gm3 (G/(Y gm))^2"] == pytest.approx(
        2 * four_kt * 0.01 * (600 / 2) ** 2)
    assert terms["RS, 4kT (4/RS) (G/(Y gm))^2"] == pytest.approx(four_kt * 600)
    assert terms["loads, 2 x 4kT/RD ((1 + G/Y)/gm)^2"] == pytest.approx(
        2 * four_kt * 250 * ((1 + 0.02 * 300) / (0.02 * 250)) ** 2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.run_bench(CASES / "noise_missing.spice", tmp_path, process=None, root=ROOT)


@pytest.mark.parametrize("text", ["vn_in_mvrms = 3.2e-01x", "vn_in_mvrms = nan", "vn_in_100meg_nv = inf",
                                  "vn_in_100meg_nv = -inf"])
def test_unparsed_figure_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.read_figures(f"vn_in_100meg_nv = 14.0\n{text}\n")


def test_missing_figure_fails():
    with pytest.raises(noise.NoiseError, match="vn_in_mvrms"):
        noise.figure(noise.read_figures("vn_in_100meg_nv = 14.0\n"), "vn_in_mvrms")


@pytest.mark.parametrize("text", ["", " 1.0e6 1.0e-8\n", " 1.0e6 1.0e-8\n 2.0e6 1.0e-8x\n",
                                  " 1.0e6 1.0e-8\n 2.0e6 nan\n", " 1.0e6 1.0e-8\n 2.0e6\n",
                                  " 2.0e6 1.0e-8\n 1.0e6 1.0e-8\n", " 1.0e6 1.0e-8\n 2.0e6 0\n"],
                         ids=["empty", "one_point", "garbled", "nan", "one_column", "falling", "zero"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / noise.SPECTRUM
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_spectrum(tmp_path / noise.SPECTRUM)


def test_integral_of_power_laws():
    frequency = 1e6 * 10 ** (np.arange(166) / 50)

    # flat density: power times the band
    flat = np.full(frequency.shape, 5e-9)
    assert noise.integrate(frequency, flat) == pytest.approx(5e-9 * math.sqrt(2e9 - 1e6), rel=1e-9)

    # power falling as 1/f below the last point, flat beyond it
    falling = 1e-5 / np.sqrt(frequency)
    expected = 1e-10 * math.log(frequency[-1] / 1e6) + 1e-10 / frequency[-1] * (2e9 - frequency[-1])
    assert noise.integrate(frequency, falling) == pytest.approx(math.sqrt(expected), rel=1e-9)


def test_plot_of_one_run(tmp_path):
    bench = noise.run_bench(REFERENCE, tmp_path / "bench", process=None, root=ROOT)
    run = tmp_path / "run"
    for corner in ("tt_27", "ss_85"):
        folder = run / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        shutil.copy(bench.folder / noise.SPECTRUM, folder / noise.SPECTRUM)
    out = noise.plot(ROOT, tmp_path / "noise.png", run)
    print(f"wrote {out}")
    assert out.stat().st_size > 10000


def test_plot_without_run_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="run the noise bench"):
        noise.plot(ROOT, tmp_path / "noise.png", tmp_path / "run")


def test_plot_of_garbled_run_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "noise" / "tt_27"
    folder.mkdir(parents=True)
    (folder / noise.SPECTRUM).write_text(" 1.0e6 1.0e-8\n 2.0e6 garbled\n")
    with pytest.raises(noise.NoiseError, match="unparsed"):
        noise.plot(ROOT, tmp_path / "noise.png", tmp_path / "run")
