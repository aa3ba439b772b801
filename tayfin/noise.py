"""CTLE noise figures and their hand calculation."""

import argparse
import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import candidates, config, ctle, kits, sizes, spice, tables

DECK = Path("benches") / "sky130" / "noise.sp"
SPECTRUM = "noise_density.txt"
LOW, HIGH = 1e6, 2e9
FIGURES = ("vn_in_mvrms", "vn_in_100meg_nv")
CORNER = "tt_27"

# The hand calculation sits a tenth of the degeneration zero down (290 MHz for the layout, 364 MHz
# for the schematic), where CS moves the impedance between the sources by under 1 %. Flicker is
# not small there in this kit, so it is carried as terms of its own.
HAND_FREQUENCY = 30e6
HAND_LIMIT = 0.25
REFERENCE_LIMIT = 0.02

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

RUN_FOLDER = Path("build") / "noise_work" / "run"
PLOT = Path("build") / "plots" / "noise_density_sky130.png"


class NoiseError(ValueError):
    pass


# Bench output

def read_figures(text: str) -> dict:
    return spice.read_figures(text, NoiseError)


def figure(figures: dict, name: str) -> float:
    if name not in figures:
        raise NoiseError(f"figure {name} was not printed")
    return figures[name]


def read_spectrum(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and input-referred density, in Hz and V/sqrt(Hz), from the bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"spectrum {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: unparsed line: {line.strip()}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}:{number}: expected a finite frequency and density, got: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseError(f"spectrum {path} holds {len(rows)} points")
    frequency, density = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"spectrum {path}: the frequencies do not rise from above zero")
    if np.any(density <= 0):
        raise NoiseError(f"spectrum {path}: a density is zero or negative")
    return frequency, density


def integrate(frequency, density, low: float = LOW, high: float = HIGH) -> float:
    """Vrms over low to high: a power law between points, exact for white and 1/f segments where
    the bench's trapezoids are not, and the last point's density held up to high, as the bench does."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float) ** 2
    if not math.isclose(frequency[0], low, rel_tol=1e-6) or frequency[-1] > high * (1 + 1e-9):
        raise NoiseError(f"the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not from {low:g} Hz to at most {high:g} Hz")
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    with np.errstate(divide="ignore", invalid="ignore"):
        segments = np.where(np.abs(slope + 1) > 1e-9,
                            power[:-1] * frequency[:-1] / (slope + 1) * (ratio ** (slope + 1) - 1),
                            power[:-1] * frequency[:-1] * np.log(ratio))
    total = segments.sum() + power[-1] * (high - frequency[-1])
    return math.sqrt(total)


def density_at(frequency, density, at: float) -> float:
    """Density at one frequency, straight between points on log-log axes."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def hold(name: str, measured: float, expected: float, limit: float, progress=print) -> float:
    """The relative gap of measured to expected; more than limit either way is a miss."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        raise NoiseError(f"{name}: cannot compare {measured!r} with {expected!r}")
    gap = measured / expected - 1
    verdict = "PASS" if abs(gap) <= limit else "MISS"
    progress(f"{verdict} {name}: {measured:.5g} against {expected:.5g}, gap {gap * 100:+.2f} % "
             f"(limit {limit * 100:g} %)")
    if verdict == "MISS":
        raise NoiseError(f"MISS, {name} {gap * 100:+.2f} % from the second calculation, outside "
                         f"{limit * 100:g} %")
    return gap


# Plain ngspice runs

def simulate(folder: Path, deck: str, kit: kits.Kit) -> str:
    try:
        return spice.run_deck(folder, deck, kit.spiceinit())
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from None


@dataclass
class Bench:
    figures: dict
    frequency: np.ndarray
    density: np.ndarray
    folder: Path


def run_bench(netlist: Path, folder: Path, process: str | None = "tt", temperature: float = 27,
              params: dict | None = None, root: Path | str = ".") -> Bench:
    """The noise bench on a netlist in plain ngspice, with tt_27's parameters unless given;
    process None leaves the models out."""
    netlist, folder = Path(netlist).resolve(), Path(folder)
    if not netlist.is_file():
        raise NoiseError(f"netlist {netlist} is missing (make netlist writes the block's)")
    kit = kits.kit("sky130")
    if params is None:
        try:
            params = config.bench_corner(kit, root, CORNER).bench_parameters
        except config.ConfigError as error:
            raise NoiseError(str(error)) from None
    print(f"running the noise bench on {netlist.name} in {folder}")

    # put what signoff would supply between the title and the body
    title, body = (Path(root) / DECK).read_text().split("\n", 1)
    header = kit.model_lines(process) if process else []
    header += [f".temp {temperature:g}", *(f".param {name}={value:g}" for name, value in params.items()),
               f'.include "{netlist}"']
    log = simulate(folder, "\n".join([title, *header, body]), kit)

    figures = read_figures(log)
    for name in FIGURES:
        figure(figures, name)
    frequency, density = read_spectrum(folder / SPECTRUM)
    return Bench(figures, frequency, density, folder)


# Operating point of the committed sizes

@dataclass
class Point:
    corner: str
    temperature: float
    process: str
    gm: float
    gmb: float
    gds: float
    current: float
    pair_vds: float
    pair_vsb: float
    tail_gm: float
    tail_gds: float
    tail_current: float
    tail_vds: float
    rd: float
    rs: float
    degeneration: float
    dc_gain: float


def operating_point(root: Path | str = ".", corner: str = CORNER) -> Point:
    """The half circuit of the committed sizes at one corner of the specification, as its schematic:
    the bias point from the gmid table, with the drawn split's gm, gmb and gds from the split table."""
    root = Path(root)
    kit = kits.kit("sky130")
    try:
        found = config.bench_corner(kit, root, corner)
    except config.ConfigError as error:
        raise NoiseError(str(error)) from None
    devices = sizes.read(root / "design" / kit.design / "ctle.sizes.toml").devices
    pair, tail, diode, load, degeneration = (devices[name] for name in ("M1", "M3", "M5", "RD1", "RS"))
    folder = root / "tables" / kit.design
    gmid, passives, splits = (tables.load(folder / f"{name}.npz", name) for name in ("gmid", "passives", "splits"))

    # bias point, then the drawn split's ratios at its current density
    forms = ctle.passive_forms(passives, found.name)
    rd = forms.resistance(load.w, load.l) / load.units
    width = pair.w * pair.fingers
    bias = ctle.operating_point(gmid, found.device_corner, found.vdd, float(found.params["vcm"]),
                                float(found.params["ibias"]), rd, pair.l, width, tail.l, tail.w * tail.fingers,
                                diode.w * diode.fingers)
    ratio = candidates.drawn_ratio(splits, gmid, kit.name, found.device_corner, pair.l, pair.w,
                                   np.array([bias.pair.current / width]))
    drawn = dataclasses.replace(bias.pair, **{name: getattr(bias.pair, name) * float(ratio[name][0])
                                              for name in ("gm", "gmb", "gds")})

    # the capacitances play no part at the hand calculation's frequency, so they are left unknown
    stage = ctle.Stage(drawn, bias.tail.gds, rd, float(forms.resistance(degeneration.w, degeneration.l)), math.nan,
                       math.nan)
    return Point(corner, found.temp, found.process, drawn.gm, drawn.gmb, drawn.gds, bias.pair.current,
                 bias.pair.vds, bias.pair.vsb, bias.tail.gm, bias.tail.gds, bias.tail.current, bias.tail.vds,
                 float(rd), stage.rs, float(stage.degeneration), float(stage.dc_gain))


# Device noise of the kit's model

@dataclass
class DeviceNoise:
    name: str
    gm: float
    current: float
    thermal: float       # A^2/Hz, every generator but flicker
    flicker: float       # A^2/Hz
    temperature: float
    vgs: float

    @property
    def gamma(self) -> float:
        return self.thermal / (4 * BOLTZMANN * (self.temperature + KELVIN) * self.gm)


def device_noise(name: str, device: sizes.Device, current: float, vds: float, vsb: float, folder: Path,
                 process: str = "tt", temperature: float = 27, frequency: float = HAND_FREQUENCY) -> DeviceNoise:
    """Drain current noise of one device alone at a drain current, VDS and VSB, every terminal held
    by a source; the gate voltage is found by a sweep in 1 mV steps."""
    kit = kits.kit("sky130")
    instance = f"m.x{name}.m{kit.nfet}".lower()
    deck = "\n".join([
        f"{name} alone", *kit.model_lines(process), f".temp {temperature:g}",
        "Vg g 0 dc 0 ac 1", f"Vd drain 0 {vds:.6g}", f"Vb b 0 {-vsb:.6g}",
        "Vsense drain d 0", "Hsense sensed 0 Vsense 1",
        kit.mos(name, "d g 0 b", device.w * device.fingers, device.l, device.fingers),
        ".control", "set num_threads=1", "unset sqrnoise",
        f"dc Vg 0 {kit.supply:g} 1m", f"meas dc vgs_bias when i(Vsense)={current:.6g}",
        "alter Vg dc = $&vgs_bias", "op",
        f"print @{instance}[gm] @{instance}[id]",
        f"noise v(sensed) Vg lin 1 {frequency:g} {frequency:g} 1",
        f"print onoise_spectrum onoise.{instance}.1overf", ".endc", ".end", ""])
    figures = read_figures(simulate(Path(folder), deck, kit))
    drawn = figure(figures, f"@{instance}[id]")
    if not math.isclose(drawn, current, rel_tol=1e-3):
        raise NoiseError(f"{name} alone draws {drawn:.6g} A, not {current:.6g} A")
    total, flicker = figure(figures, "onoise_spectrum") ** 2, figure(figures, f"onoise.{instance}.1overf") ** 2
    return DeviceNoise(name, figure(figures, f"@{instance}[gm]"), drawn, total - flicker, flicker, temperature,
                       figure(figures, "vgs_bias"))


# Hand calculation

@dataclass
class Hand:
    point: Point
    pair: DeviceNoise
    tail: DeviceNoise
    frequency: float
    terms: dict          # label: input-referred V^2/Hz

    @property
    def density(self) -> float:
        return math.sqrt(sum(self.terms.values()))


def hand_terms(point: Point, pair: DeviceNoise, tail: DeviceNoise) -> dict:
    """Input-referred differential density, term by term, of the half circuit at low frequency.

    A pair device's drain noise current acts as its own gate voltage over gm. A tail's noise
    current, or twice that of RS, reaches the input through G/(Y gm), with G = gm + gmb + gds of the
    pair and Y = 2/RS + gds of a tail, and a load's through (1 + G/Y)/gm. Each side's devices and
    load count once, RS once. M5's noise moves both tails alike and leaves the differential output
    alone."""
    four_kt = 4 * BOLTZMANN * (point.temperature + KELVIN)
    big_g = point.gm + point.gmb + point.gds
    admittance = 2 / point.rs + point.tail_gds
    source = big_g / (admittance * point.gm)
    load = (1 + big_g / admittance) / point.gm
    return {
        "pair channel, 2 x 4kT gamma/gm": 2 * four_kt * pair.gamma / point.gm,
        "pair flicker, 2 x S/gm^2": 2 * pair.flicker / point.gm ** 2,
        "tail channel through RS, 2 x 4kT gamma gm3 (G/(Y gm))^2":
            2 * four_kt * tail.gamma * point.tail_gm * source ** 2,
        "tail flicker through RS, 2 x S (G/(Y gm))^2": 2 * tail.flicker * source ** 2,
        "RS, 4kT (4/RS) (G/(Y gm))^2": four_kt * 4 / point.rs * source ** 2,
        "loads, 2 x 4kT/RD ((1 + G/Y)/gm)^2": 2 * four_kt / point.rd * load ** 2,
        "M5 and Ibias, common to both tails": 0.0,
    }


def hand(root: Path | str, folder: Path, corner: str = CORNER, frequency: float = HAND_FREQUENCY) -> Hand:
    root, folder = Path(root), Path(folder)
    point = operating_point(root, corner)
    found = sizes.read(root / "design" / "sky130" / "ctle.sizes.toml").devices
    pair = device_noise("M1", found["M1"], point.current, point.pair_vds, point.pair_vsb, folder / "pair",
                        point.process, point.temperature, frequency)
    tail = device_noise("M3", found["M3"], point.tail_current, point.tail_vds, 0.0, folder / "tail",
                        point.process, point.temperature, frequency)
    return Hand(point, pair, tail, frequency, hand_terms(point, pair, tail))


def report(found: Hand, progress=print):
    point = found.point
    progress(f"operating point of the committed sizes at {point.corner} (schematic, drawn split):")
    progress(f"  pair gm {point.gm * 1e3:.3f} mS, gmb {point.gmb * 1e3:.3f} mS, gds {point.gds * 1e3:.3f} mS, "
             f"ID {point.current * 1e3:.3f} mA, VDS {point.pair_vds:.3f} V, VSB {point.pair_vsb:.3f} V")
    progress(f"  tail gm {point.tail_gm * 1e3:.3f} mS, gds {point.tail_gds * 1e3:.4f} mS, "
             f"ID {point.tail_current * 1e3:.3f} mA, VDS {point.tail_vds:.3f} V")
    progress(f"  RD {point.rd:.2f} ohm, RS {point.rs:.2f} ohm, degeneration {point.degeneration:.4f}, "
             f"DC gain {point.dc_gain:.4f}")
    for device in (found.pair, found.tail):
        progress(f"  {device.name} alone at {found.frequency / 1e6:g} MHz: VGS {device.vgs:.4f} V, "
                 f"gm {device.gm * 1e3:.3f} mS, ID {device.current * 1e3:.3f} mA, gamma {device.gamma:.3f}, "
                 f"flicker {device.flicker:.3e} A^2/Hz")
    for label, value in found.terms.items():
        progress(f"  {label:58s} {value:.4e} V^2/Hz")
    progress(f"  total {found.density * 1e9:.3f} nV/sqrt(Hz) at {found.frequency / 1e6:g} MHz")


# Plot

def spectra(run: Path) -> dict:
    """Every corner's spectrum of one signoff run of the bench, by corner name."""
    paths = sorted((Path(run) / "spec" / "noise").glob(f"*/{SPECTRUM}"))
    if not paths:
        raise NoiseError(f"no {SPECTRUM} under {Path(run) / 'spec' / 'noise'}; run the noise bench first")
    return {path.parent.name: read_spectrum(path) for path in paths}


def plot(root: Path | str = ".", out: Path | str | None = None, run: Path | str | None = None) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    root = Path(root)
    run = Path(run) if run else root / RUN_FOLDER
    out = Path(out) if out else root / PLOT
    found = spectra(run)

    # draw every corner, the typical one on top
    canvas, axes = plt.subplots(figsize=(6.5, 4.2))
    for corner, (frequency, density) in found.items():
        typical = corner == CORNER
        axes.plot(frequency, density * 1e9, color="black" if typical else None, linewidth=2 if typical else 0.8,
                  label=f"{corner}, {integrate(frequency, density) * 1e3:.3f} mVrms", zorder=3 if typical else 2)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/sqrt(Hz))")
    try:
        where = run.resolve().relative_to(root.resolve())
    except ValueError:
        where = run
    axes.set_title(f"CTLE sky130, noise bench, {where}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    canvas.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.savefig(out, dpi=110)
    plt.close(canvas)
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tayfin.noise")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="the block's density against the hand calculation")
    check.add_argument("--netlist", default="build/netlist/ctle.spice")
    check.add_argument("--folder", default="build/noise_work/hand")
    drawing = commands.add_parser("plot", help="the density of one run of the bench")
    drawing.add_argument("--run", default=str(RUN_FOLDER))
    drawing.add_argument("--out", default=str(PLOT))
    arguments = parser.parse_args(argv)

    if arguments.command == "plot":
        print(f"wrote {plot('.', arguments.out, arguments.run)}")
        return 0

    folder = Path(arguments.folder)
    found = hand(".", folder)
    report(found)
    bench = run_bench(Path(arguments.netlist), folder / "bench", found.point.process, found.point.temperature)
    simulated = density_at(bench.frequency, bench.density, found.frequency)
    try:
        hold(f"density at {found.frequency / 1e6:g} MHz (nV/sqrt(Hz))", simulated * 1e9, found.density * 1e9,
             HAND_LIMIT)
    except NoiseError as error:
        print(error)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
