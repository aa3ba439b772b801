"""Second simulations of the characterised fT, VIP3 and fmax."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, gate, junctions, kits, rf, sizes, spice, tables

# agreement asked of each second simulation; a factor of 2 or sqrt(3) lies well outside
TOLERANCE = 0.15

# single-tone transient, counted in periods and steps
TONE_FREQUENCY = 100e3
TONE_AMPLITUDES = (0.01, 0.02)
TONE_PERIODS = 3
TONE_STEPS = 2000

# slope of the third harmonic against amplitude, which must be 3 within this
SLOPE_TOLERANCE = 0.15

# steps and ramps of the admittance check, counted in steps
DC_STEP = 0.005
RAMP_SWING = 0.02
RAMP_STEP = 1e-9
RAMP_STEPS = 1000

# h21 sweep
H21_START = 1e8
H21_STOP = 1e13
H21_POINTS = 50

# junctions of the committed design's pair and tail, in the table's condition
JUNCTION_DEVICES = ("M1", "M3")
JUNCTION_BIASES = (0.4, 1.2)
JUNCTION_TOLERANCE = 0.02


class CheckError(RuntimeError):
    pass


@dataclass
class Result:
    check: str
    kit: str
    bias: str
    table: float
    second: float
    unit: str
    tolerance: float = TOLERANCE
    others: dict = field(default_factory=dict)

    @property
    def ratio(self) -> float:
        return self.second / self.table

    @property
    def passed(self) -> bool:
        return agrees(self.table, self.second, self.tolerance)


def agrees(table: float, second: float, tolerance: float = TOLERANCE) -> bool:
    """Same sign and a ratio within the tolerance."""
    if not (np.isfinite(table) and np.isfinite(second)) or table == 0:
        raise CheckError(f"cannot compare {table!r} with {second!r}")
    ratio = second / table
    return abs(ratio - 1) <= tolerance


def bias(kit: kits.Kit) -> dict:
    """The bias point of both checks: minimum length, half supply on gate and drain."""
    return {"length": kit.min_length, "vgs": round(kit.supply / 2, 6), "vds": round(kit.supply / 2, 6)}


def table_point(kit: kits.Kit, corner: kits.Corner, folder: Path, jobs: int) -> dict:
    """fT, gm and gm3 at the check's bias, by the characterisation's own deck and reader."""
    point = bias(kit)
    grid = characterise.Grid.of(kit)
    device = kit.mos("1", "d g s b", kit.width, point["length"])
    run = spice.Run("table point", folder / "table",
                    characterise.device_deck(kit, corner, device, (0.0,), (point["vds"],), grid,
                                             f"{kit.name} check point"),
                    ("coarse.txt", "fine.txt", "gate.txt", "drain.txt", "bulk.txt"))

    def reader(item):
        item.data["values"] = characterise.read_device(item, (0.0,), (point["vds"],), grid.vgs)

    spice.run_all([run], kit, jobs, reader)
    index = grid.vgs.index(point["vgs"])
    return {name: float(value[0, 0, index]) for name, value in run.data["values"].items()}


def crossing(frequency, magnitude, name: str = "|h21|") -> float:
    """The first frequency at which the magnitude falls through one, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise CheckError("frequency and magnitude must be equal arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise CheckError(f"the {name} sweep holds a value that is not a positive finite number")
    if magnitude[0] <= 1:
        raise CheckError(f"{name} is {magnitude[0]:.3g} at the first frequency, {frequency[0]:.3g} Hz, already at or below one")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise CheckError(f"{name} stays above one up to {frequency[-1]:.3g} Hz")
    upper = int(below[0])
    lower = upper - 1
    slope = (np.log(magnitude[upper]) - np.log(magnitude[lower])) / (np.log(frequency[upper]) - np.log(frequency[lower]))
    return float(np.exp(np.log(frequency[lower]) - np.log(magnitude[lower]) / slope))


def harmonics(time, current, frequency: float, periods: int = 2):
    """In-phase sine coefficients of the fundamental and third harmonic over the last whole periods."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise CheckError("the transient holds unequal or non-finite vectors")
    start = time[-1] - periods / frequency
    window = time >= start - 1e-15
    samples = time[window]
    values = current[window] - current[window].mean()
    count = samples.size - 1
    if count < 64:
        raise CheckError(f"only {count} samples in the last {periods} periods")
    angle = 2 * np.pi * frequency * samples[:-1]
    first = 2 / count * np.sum(values[:-1] * np.sin(angle))
    third = 2 / count * np.sum(values[:-1] * np.sin(3 * angle))
    return first, third


def intercept_from_tone(amplitude: float, first: float, third: float) -> float:
    """Signed single-tone VIP3 from the sine coefficients at one drive amplitude.

    A gate drive A sin(wt) gives gm A at the fundamental and -gm3 A^3/24 at sin(3wt), so
    the two extrapolate to equal size at sqrt(24 gm/|gm3|), with the sign of gm3.
    """
    if first == 0 or third == 0:
        raise CheckError("the fundamental or the third harmonic is zero")
    return float(np.sign(-third / first) * amplitude * np.sqrt(abs(first / third)))


def check_slope(amplitudes, thirds) -> float:
    """The log-log slope of the third harmonic; it must be 3 within SLOPE_TOLERANCE."""
    slope = float(np.log(abs(thirds[1] / thirds[0])) / np.log(amplitudes[1] / amplitudes[0]))
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise CheckError(f"the third harmonic grows with slope {slope:.3f}, not 3, so the tone is outside "
                         "the third-order range and the intercept is undecided")
    return slope


@dataclass
class Setting:
    """What every check shares: the device at its bias, its folder and the table's values there."""

    kit: kits.Kit
    corner: kits.Corner
    folder: Path
    point: dict
    table: dict
    root: Path = Path(".")

    @property
    def label(self) -> str:
        return (f"{self.corner.name}, L={self.point['length']:g} um, VGS={self.point['vgs']:g} V, "
                f"VDS={self.point['vds']:g} V")

    def deck(self, name: str, title: str, **values) -> str:
        """A check deck with the models, temperature, device and bias filled in."""
        return characterise.template(name).substitute(
            title=f"{self.kit.name} {self.label}, {title}", models="\n".join(self.kit.model_lines(self.corner.process)),
            temp=f"{self.corner.temp:g}", vgs=self.point["vgs"], vds=self.point["vds"],
            device=self.kit.mos("1", "d g s b", self.kit.width, self.point["length"]), **values)

    def result(self, check: str, quantity: str, second: float, unit: str) -> Result:
        return Result(check, self.kit.name, self.label, self.table[quantity], second, unit)


def setting(kit_name: str, root: Path | str = ".", jobs: int = 1) -> Setting:
    """The check's bias at the specification's first corner, with the table's values there, which every check shares."""
    kit = kits.kit(kit_name)
    corner = kits.corners(kit, root)[0]
    folder = Path(root) / "build" / "check" / kit.design
    return Setting(kit, corner, folder, bias(kit), table_point(kit, corner, folder, jobs), Path(root))


def run_ft(here: Setting, jobs: int = 1) -> list[Result]:
    deck = here.deck("ft.sp", "h21 sweep", points=H21_POINTS, start=f"{H21_START:g}", stop=f"{H21_STOP:g}")
    run = spice.Run("h21 sweep", here.folder / "ft", deck, ("h21.txt",))

    def reader(item):
        data = spice.read_columns(item.folder / "h21.txt", 5)
        gate = data[:, 1] + 1j * data[:, 2]
        drain = data[:, 3] + 1j * data[:, 4]
        item.data["second"] = crossing(data[:, 0], np.abs(drain / gate))

    spice.run_all([run], here.kit, jobs, reader)
    return [here.result("fT against |h21| = 1", "ft", run.data["second"], "Hz")]


def unilateral_gain(y11, y12, y21, y22):
    """Mason's unilateral gain U of a two-port from its admittances."""
    y11, y12, y21, y22 = (np.asarray(value, dtype=complex) for value in (y11, y12, y21, y22))
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    if np.any(denominator <= 0):
        raise CheckError("the two-port is not passive-stable at every frequency, so U is undefined there")
    return np.abs(y21 - y12) ** 2 / denominator


def run_fmax(here: Setting, jobs: int = 1) -> list[Result]:
    """fmax of the equation module against the frequency where U of the device with Rg falls to one."""
    split = gate.split(here.kit.name, here.kit.width, 1, here.point["length"])
    resistance = gate.resistance(split, gate.read_values(here.kit.name))
    deck = here.deck("fmax.sp", f"U sweep with Rg = {resistance:.4g} ohm", rg=f"{resistance:.6g}",
                     points=H21_POINTS, start=f"{H21_START:g}", stop=f"{H21_STOP:g}")
    run = spice.Run("U sweep", here.folder / "fmax", deck, ("gate.txt", "drain.txt"))

    def reader(item):
        gate_drive = spice.read_columns(item.folder / "gate.txt", 5)
        drain_drive = spice.read_columns(item.folder / "drain.txt", 5)
        if gate_drive.shape != drain_drive.shape or np.max(np.abs(gate_drive[:, 0] / drain_drive[:, 0] - 1)) > 1e-9:
            raise CheckError(f"{item.folder}: the two sweeps do not share their frequencies")

        # ngspice gives a source's current from its + node inwards
        y11 = -(gate_drive[:, 1] + 1j * gate_drive[:, 2])
        y21 = -(gate_drive[:, 3] + 1j * gate_drive[:, 4])
        y12 = -(drain_drive[:, 1] + 1j * drain_drive[:, 2])
        y22 = -(drain_drive[:, 3] + 1j * drain_drive[:, 4])
        item.data["second"] = crossing(gate_drive[:, 0], unilateral_gain(y11, y12, y21, y22), "U")

    spice.run_all([run], here.kit, jobs, reader)
    table = rf.maximum_frequency(here.table["ft"], resistance, here.table["gds"], here.table["cgd"])
    return [Result("fmax against U = 1", here.kit.name, f"{here.label}, Rg={resistance:.4g} ohm", table,
                   run.data["second"], "Hz")]


def run_vip3(here: Setting, jobs: int = 1) -> list[Result]:
    if abs(here.table["gm3"]) <= here.table["gm3_noise"]:
        raise CheckError(f"gm3 at the check's bias is unresolved ({here.table['gm3']:.3g} against noise "
                         f"{here.table['gm3_noise']:.3g}); the check needs a resolved point")

    step = 1 / (TONE_FREQUENCY * TONE_STEPS)
    runs = []
    for amplitude in TONE_AMPLITUDES:
        label = f"tone {amplitude * 1e3:g} mV"
        deck = here.deck("vip3.sp", label, amplitude=f"{amplitude:g}", frequency=f"{TONE_FREQUENCY:g}",
                         step=f"{step:g}", stop=f"{TONE_PERIODS / TONE_FREQUENCY:g}")
        runs.append(spice.Run(label, here.folder / f"vip3_{amplitude * 1e3:g}mv", deck, ("tone.txt",),
                              {"amplitude": amplitude}))

    def reader(item):
        data = spice.read_columns(item.folder / "tone.txt", 2)
        item.data["first"], item.data["third"] = harmonics(data[:, 0], data[:, 1], TONE_FREQUENCY)

    spice.run_all(runs, here.kit, jobs, reader)
    check_slope(TONE_AMPLITUDES, [run.data["third"] for run in runs])
    smallest = runs[0]
    second = intercept_from_tone(smallest.data["amplitude"], smallest.data["first"], smallest.data["third"])
    return [here.result("VIP3 against a single tone", "vip3", second, "V")]


def run_admittance(here: Setting, jobs: int = 1) -> list[Result]:
    """gm, gds and gmb from DC steps and Cgg and Cgd from slow ramps, against the AC values of the table."""
    vgs, vds = here.point["vgs"], here.point["vds"]
    edge = RAMP_STEPS * RAMP_STEP
    deck = here.deck(
        "admittance.sp", "steps and ramps", swing=f"{RAMP_SWING:g}",
        vgs_top=f"{vgs + RAMP_SWING:g}", vds_top=f"{vds + RAMP_SWING:g}",
        t1=f"{edge:g}", t2=f"{2 * edge:g}", t3=f"{3 * edge:g}", t4=f"{4 * edge:g}",
        vgs_low=f"{vgs - DC_STEP:g}", vgs_high=f"{vgs + DC_STEP:g}", vds_low=f"{vds - DC_STEP:g}",
        vds_high=f"{vds + DC_STEP:g}", step=f"{DC_STEP:g}", tran_step=f"{RAMP_STEP:g}", tran_stop=f"{4 * edge:g}")
    run = spice.Run("steps and ramps", here.folder / "admittance", deck,
                    ("gate_step.txt", "drain_step.txt", "bulk_step.txt", "ramp.txt"))

    def reader(item):
        found = {}
        for name, file in (("gm", "gate_step.txt"), ("gds", "drain_step.txt"), ("gmb", "bulk_step.txt")):
            data = spice.read_columns(item.folder / file, 2)
            if len(data) != 3:
                raise CheckError(f"{item.folder / file}: {len(data)} points where 3 were expected")
            found[name] = float(-(data[2, 1] - data[0, 1]) / (data[2, 0] - data[0, 0]))
        data = spice.read_columns(item.folder / "ramp.txt", 2)
        found["cgg"], found["cgd"] = ramp_capacitances(data[:, 0], -data[:, 1], edge, RAMP_SWING)
        item.data.update(found)

    spice.run_all([run], here.kit, jobs, reader)
    names = {"gm": ("gm against a DC step", "S"), "gds": ("gds against a DC step", "S"),
             "gmb": ("gmb against a DC step", "S"), "cgg": ("Cgg against a gate ramp", "F"),
             "cgd": ("Cgd against a drain ramp", "F")}
    return [here.result(check, name, run.data[name], unit) for name, (check, unit) in names.items()]


def ramp_capacitances(time, gate_current, edge: float, swing: float):
    """Cgg and Cgd from the gate current on a gate triangle and then a drain triangle.

    Each edge is averaged over its middle half, and the rising and falling edges are
    subtracted, which removes any steady gate current.
    """
    time = np.asarray(time, dtype=float)
    gate_current = np.asarray(gate_current, dtype=float)
    if time.shape != gate_current.shape or time[-1] < 4 * edge * (1 - 1e-9):
        raise CheckError(f"the ramp transient ends at {time[-1]:.3g} s, before its four edges of {edge:.3g} s")
    slope = swing / edge

    def middle(index):
        window = (time >= (index + 0.25) * edge) & (time <= (index + 0.75) * edge)
        if window.sum() < 10:
            raise CheckError(f"only {int(window.sum())} samples in the middle of ramp edge {index + 1}")
        return float(gate_current[window].mean())

    cgg = (middle(0) - middle(1)) / (2 * slope)
    cgd = -(middle(2) - middle(3)) / (2 * slope)
    return cgg, cgd


def junction_devices(kit: kits.Kit, root: Path | str) -> dict:
    """The committed design's pair and tail devices, as (per-finger w, l, fingers)."""
    try:
        design = sizes.load(kit.name, root)
    except sizes.SizesError as error:
        raise CheckError(str(error)) from None
    return {name: (design.devices[name].w, design.devices[name].l, design.devices[name].fingers)
            for name in JUNCTION_DEVICES}


def junction_rows(kit: kits.Kit, corner: kits.Corner, table: tables.Table, devices: dict, simulated: dict,
                  biases=JUNCTION_BIASES) -> list[Result]:
    """The table's Cdd and Css of each device against its simulation, simulated[(name, bias, side)] in F.

    Each row carries beside it the gmid single finger scaled to the device's width.
    """
    results = []
    for name, (finger, length, fingers) in devices.items():
        for value in biases:
            for side, label in (("drain", "Cdd"), ("source", "Css")):
                try:
                    expected = junctions.capacitance(table, corner.name, length, finger, fingers, value, side)
                    scaled = junctions.single(table, corner.name, length, value, side) * finger * fingers
                except tables.TableError as error:
                    raise CheckError(str(error)) from None
                second = simulated[name, value, side]
                for what, number in (("table", expected), ("single-finger scaling", scaled), ("simulation", second)):
                    if not np.isfinite(number):
                        raise CheckError(f"{label} of {name} at {value:g} V: the {what} is {number!r}, not a finite "
                                         "number")
                step = characterise.JUNCTION_DRAIN_STEP * 1e6
                where = f"{corner.name}, L={length:g} um, VSB={value:g} V, VGS=0, VDS={step:g} uV"
                results.append(Result(f"{label} {name} {fingers}x{finger:g} um", kit.name, where, expected, second,
                                      "F", JUNCTION_TOLERANCE, {"single finger scaled": scaled}))
    return results


def run_junctions(here: Setting, jobs: int = 1) -> list[Result]:
    """Cdd and Css of the design's pair and tail as kit.mos writes them, against the junction table."""
    kit = here.kit
    devices = junction_devices(kit, here.root)
    try:
        table = junctions.load(here.root / "tables" / kit.design / "junctions.npz")
    except tables.TableError as error:
        raise CheckError(str(error)) from None

    runs = []
    for name, (finger, length, fingers) in devices.items():
        for value in JUNCTION_BIASES:
            device = kit.mos(name, "d g s 0", finger * fingers, length, fingers)
            deck = characterise.template("junction_check.sp").substitute(
                title=f"{kit.name} {here.corner.name} {name} {fingers}x{finger:g} um L={length:g} um at {value:g} V",
                models="\n".join(kit.model_lines(here.corner.process)), temp=f"{here.corner.temp:g}",
                bias=f"{value:g}", drain=f"{value + characterise.JUNCTION_DRAIN_STEP:.9g}", device=device,
                frequency=f"{characterise.FREQUENCY:g}")
            runs.append(spice.Run(f"junctions {name} {value:g} V", here.folder / f"junctions_{name}_{value:g}v", deck,
                                  ("drain.txt", "source.txt"), {"name": name, "bias": value}))

    def reader(item):
        # one instance at one bias, read as a junction run of the table
        for side, value in characterise.read_junctions(item.folder, 1, 1).items():
            item.data[side] = float(value[0, 0])

    spice.run_all(runs, kit, jobs, reader)
    simulated = {(run.data["name"], run.data["bias"], side): run.data[side] for run in runs
                 for side in ("drain", "source")}
    return junction_rows(kit, here.corner, table, devices, simulated)


CHECKS = {"ft": run_ft, "vip3": run_vip3, "admittance": run_admittance, "fmax": run_fmax,
          "junctions": run_junctions}


def main(kit_name: str, which: str, root: Path | str = ".", jobs: int | None = None, progress=print) -> bool:
    names = list(CHECKS) if which == "all" else [which]
    jobs = jobs or spice.cores()
    here = setting(kit_name, root, jobs)
    results = []
    for name in names:
        progress(f"{kit_name}: {name} second simulation")
        results += CHECKS[name](here, jobs)
    progress(f"  {'check':28} {'table':>11} {'second':>11} {'ratio':>7}  result")
    for result in results:
        state = "agrees" if result.passed else f"MISS, {result.check.split()[0]} outside {result.tolerance:.0%}"
        progress(f"  {result.check:28} {result.table:11.4g} {result.second:11.4g} {result.ratio:7.3f}  {state}")
        progress(f"    at {result.bias}")
        for label, value in result.others.items():
            progress(f"    {label}: {value:.4g} {result.unit}, {value / result.second - 1:+.1%} off the second")
    return all(result.passed for result in results)
