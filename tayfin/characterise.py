"""Device characterisation from the kit's own models."""

import dataclasses
import itertools
import re
import subprocess
import time
from dataclasses import asdict, dataclass
from pathlib import Path
from string import Template

import numpy as np
from spicelib import RawRead

from . import drawn, gate, kits, rf, spice, tables
from .config import PASSIVE_PROCESSES, VARIANTS, SpecCorner, spec_corners
from .derivative import HALF_WINDOW, local_cubic

DECKS = Path(__file__).parent / "decks"

FREQUENCY = 100e6
COARSE_STEP = 0.025
FINE_STEP = 0.002
MISMATCH_STEP = 0.005
SAMPLES = 40
MISMATCH_SEED = 1000

# pairs of single instances of many fingers, as a schematic draws a device; the kits scale
# mismatch with the instance's whole width, so the count is an axis of its own
INSTANCE_SAMPLES = 200
INSTANCE_SEED = 5000
INSTANCE_COUNTS = (8, 16, 32, 64, 128)

# Absolute current tolerance of the pair runs. An instance carries at least eight fingers'
# current, and at 1e-13 A the PSP operating point of 200 IHP pairs of 64 wide fingers at VGS = 0
# fell through gmin and source stepping into minutes of transient stepping.
FINGER_ABSTOL = 1e-13
INSTANCE_ABSTOL = 1e-12
RESISTOR_SEED = 2000
RESISTOR_CURRENT = 10e-6
NOISE_FREQUENCY = 1e9
PASSIVE_FREQUENCY = 1e6
FIT_LIMIT = 1e-3
MIM_SIDES = (5.0, 10.0, 15.0, 20.0)

# junction instances: even finger counts, the line through the first two, the third held to it
JUNCTION_FINGERS = (2, 4, 8)
JUNCTION_LIMIT = 0.01
TAIL_FINGER = 8.0
JUNCTION_POINTS = 13
JUNCTION_REACH = 1.1

# At VDS = 0 exactly, BSIM4 takes its mode from the sign of a rounding residue, and its charge
# partition then swaps the intrinsic shares of drain and source from one instance or bias to the
# next. The drain is held 10 uV above the bias, which keeps the SKY130 model in its forward mode.
# At L = 1 um, tt 85 C and ss 0 C the values lie within 0.05 percent of those with a 1 uV step.
JUNCTION_DRAIN_STEP = 1e-5

# VDS and VSB as fractions of the supply
VDS_FRACTIONS = (0.0625, 0.125, 0.1875, 0.25, 0.5, 0.75, 1.0)
VSB_FRACTIONS = (0.0, 1 / 6, 1 / 3, 1 / 2)
PAIR_VDS_FRACTION = 0.5
TAIL_VDS_FRACTION = 1 / 6

# the short form's share of the grid
SHORT_LENGTHS = (0, 4)
SHORT_CORNERS = (0, -1)
SHORT_SPLITS = (("2x36", 0), ("8x9", -1))   # (split, index in the kit's split lengths)
SHORT_FINGERS = (0, -1)
SHORT_COUNTS = (0, -1)
SHORT_RESISTORS = (-1,)
SHORT_PASSIVES = (0, -1)

# split table quantities that the device deck does not give
DERIVED = ("rg", "fmax", "nfmin", "no_gain", "cgg_model")


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    vgs: tuple
    vds: tuple
    vsb: tuple
    vds_pair: float
    vds_tail: float

    @classmethod
    def of(cls, kit: kits.Kit) -> "Grid":
        count = int(round(kit.supply / COARSE_STEP))
        return cls(vgs=tuple(round(index * COARSE_STEP, 6) for index in range(count + 1)),
                   vds=tuple(round(kit.supply * fraction, 6) for fraction in VDS_FRACTIONS),
                   vsb=tuple(round(kit.supply * fraction, 6) for fraction in VSB_FRACTIONS),
                   vds_pair=round(kit.supply * PAIR_VDS_FRACTION, 6),
                   vds_tail=round(kit.supply * TAIL_VDS_FRACTION, 6))


def words(values) -> str:
    return " ".join(f"{value:.6g}" for value in values)


def template(name: str) -> Template:
    return Template((DECKS / name).read_text())


# Device decks

def device_deck(kit: kits.Kit, corner: kits.Corner, device: str, vsb, vds, grid: Grid, title: str) -> str:
    return template("device.sp").substitute(
        title=title, models="\n".join(kit.model_lines(corner.process)), temp=f"{corner.temp:g}",
        device=device, vsb=words(vsb), vds=words(vds), vgs=words(grid.vgs), vgs_stop=f"{kit.supply:g}",
        coarse_step=f"{COARSE_STEP:g}", fine_step=f"{FINE_STEP:g}", frequency=f"{FREQUENCY:g}")


def read_device(run: spice.Run, vsb, vds, vgs):
    """Small-signal values, drain current and gm3 of one device run, shaped (vsb, vds, vgs)."""
    points = len(vsb) * len(vds)
    count = len(vgs)
    fine_count = int(round(vgs[-1] / FINE_STEP)) + 1
    shape = (len(vsb), len(vds), count)
    omega = 2 * np.pi * FREQUENCY

    coarse = spice.read_columns(run.folder / "coarse.txt", 2)
    fine = spice.read_columns(run.folder / "fine.txt", 2)
    gate = spice.read_columns(run.folder / "gate.txt", 7)
    drain = spice.read_columns(run.folder / "drain.txt", 5)
    bulk = spice.read_columns(run.folder / "bulk.txt", 3)
    for name, data, rows in (("coarse.txt", coarse, points * count), ("fine.txt", fine, points * fine_count),
                             ("gate.txt", gate, points * count), ("drain.txt", drain, points * count),
                             ("bulk.txt", bulk, points * count)):
        if len(data) != rows:
            raise spice.SimulationError(f"{run.folder / name}: {len(data)} rows where {rows} were expected")
    sweeps = ((coarse, count, np.array(vgs), "coarse.txt"),
              (fine, fine_count, np.arange(fine_count) * FINE_STEP, "fine.txt"))
    for data, length, expected, name in sweeps:
        if np.max(np.abs(data[:, 0].reshape(points, length) - expected)) > 1e-9:
            raise spice.SimulationError(f"{run.folder / name}: the sweep does not land on the VGS grid")
    for data, name in ((gate, "gate.txt"), (drain, "drain.txt"), (bulk, "bulk.txt")):
        if np.max(np.abs(data[:, 0] / FREQUENCY - 1)) > 1e-9:
            raise spice.SimulationError(f"{run.folder / name}: an analysis is not at {FREQUENCY:g} Hz")

    # two-port admittances into the device; ngspice gives a source's current from its + node inwards
    y11 = -(gate[:, 1] + 1j * gate[:, 2])
    y21 = -(gate[:, 3] + 1j * gate[:, 4])
    y12 = -(drain[:, 1] + 1j * drain[:, 2])
    y22 = -(drain[:, 3] + 1j * drain[:, 4])
    y2b = -(bulk[:, 1] + 1j * bulk[:, 2])
    values = {
        "id": -coarse[:, 1],
        "gm": y21.real,
        "gmb": y2b.real,
        "gds": y22.real,
        "cgg": y11.imag / omega,
        "cgd": -y12.imag / omega,
        "cgs": (y11.imag + y12.imag) / omega,
        "cdd": y22.imag / omega,
    }
    values = {name: value.reshape(shape) for name, value in values.items()}
    values["ft"] = values["gm"] / (2 * np.pi * (values["cgs"] + values["cgd"]))

    # gm3 from the fine sweep at each coarse point
    fine = fine.reshape(points, fine_count, 2)
    gm_dc = np.empty((points, count))
    gm3 = np.empty((points, count))
    noise = np.empty((points, count))
    for point in range(points):
        gm_dc[point], gm3[point], noise[point] = local_cubic(fine[point, :, 0], -fine[point, :, 1], vgs)
    values["gm_dc"] = gm_dc.reshape(shape)
    values["gm3"] = gm3.reshape(shape)
    values["gm3_noise"] = noise.reshape(shape)
    values["vip3"], values["unresolved"] = intercept(values["gm_dc"], values["gm3"], values["gm3_noise"])
    return values


def intercept(gm, gm3, noise):
    """Signed VIP3 = sqrt(24 gm/|gm3|) and the points where |gm3| is within its fit noise.

    An unresolved point keeps its value. Where gm3 is exactly zero the noise stands in for it,
    and where both are zero the result is not finite, which fails the table.
    """
    gm, gm3, noise = (np.asarray(value, dtype=float) for value in (gm, gm3, noise))
    unresolved = np.abs(gm3) <= noise
    magnitude = np.where(gm3 != 0, np.abs(gm3), noise)
    with np.errstate(divide="ignore", invalid="ignore"):
        vip3 = np.where(gm3 < 0, -1.0, 1.0) * np.sqrt(24 * np.abs(gm) / magnitude)
    bad = ~np.isfinite(vip3)
    if np.any(bad):
        raise CharacterisationError(f"VIP3 is not finite at {int(bad.sum())} points where gm3 and its noise are both zero")
    return vip3, unresolved


# Mismatch decks

def mismatch_deck(kit: kits.Kit, corner: kits.Corner, length: float, finger: float, seed: int, grid: Grid,
                  title: str) -> str:
    """Pairs whose sides are rows of single-finger instances, as Magic extracts a device."""
    def side(node: str) -> list[str]:
        return [kit.mos(f"{node}f{index}", f"{node} g 0 b", finger, length) for index in range(kit.fingers_per_side)]

    return pair_deck(kit, corner, side, SAMPLES, seed, grid, title, FINGER_ABSTOL)


def instance_deck(kit: kits.Kit, corner: kits.Corner, length: float, finger: float, count: int, seed: int,
                  grid: Grid, title: str) -> str:
    """Pairs whose sides are one instance of count fingers each, as a schematic draws a device."""
    def side(node: str) -> list[str]:
        return [kit.mos(f"{node}w", f"{node} g 0 b", finger * count, length, count)]

    return pair_deck(kit, corner, side, INSTANCE_SAMPLES, seed, grid, title, INSTANCE_ABSTOL)


def pair_deck(kit: kits.Kit, corner: kits.Corner, side, samples: int, seed: int, grid: Grid, title: str,
              abstol: float) -> str:
    """Pairs of sides side(node), each side's drain node behind its own ammeter."""
    devices, saves = [], []
    for sample in range(samples):
        for letter in "ab":
            node = f"d{sample}{letter}"
            devices.append(f"V{node} d {node} 0")
            saves.append(f".save i(v{node})")
            devices += side(node)
    return template("mismatch.sp").substitute(
        title=title, models="\n".join(kit.model_lines(corner.process, mismatch=True)), temp=f"{corner.temp:g}",
        seed=seed, abstol=f"{abstol:g}",
        vds_pair=f"{grid.vds_pair:g}", vds_tail=f"{grid.vds_tail:g}", devices="\n".join(devices),
        saves="\n".join(saves), vgs_stop=f"{kit.supply:g}", step=f"{MISMATCH_STEP:g}")


def read_raw(path: Path, names: list[str]):
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    raw = RawRead(str(path), verbose=False)
    available = {name.lower(): name for name in raw.get_trace_names()}
    data = {}
    for name in names:
        if name.lower() not in available:
            raise spice.SimulationError(f"{path}: vector {name} is missing")
        data[name] = np.real(np.asarray(raw.get_trace(available[name.lower()]).get_wave(), dtype=complex))
    axis = np.real(np.asarray(raw.get_axis(), dtype=complex)) if raw.get_plot_name().lower().startswith("dc") else None
    return axis, data


def read_mismatch(run: spice.Run, width: float, samples: int, vgs):
    """Statistics of the pairs of one run, each side width um wide in all."""
    names = [f"i(vd{sample}{side})" for sample in range(samples) for side in "ab"]
    every = int(round(COARSE_STEP / MISMATCH_STEP))
    result = {}
    for bias, file in (("pair", "pair.raw"), ("tail", "tail.raw")):
        axis, data = read_raw(run.folder / file, names)
        if axis is None or abs(axis[0]) > 1e-9 or len(axis) != (len(vgs) - 1) * every + 1:
            raise spice.SimulationError(f"{run.folder / file}: the sweep does not match the VGS grid")
        side_a = np.array([data[f"i(vd{sample}a)"] for sample in range(samples)])
        side_b = np.array([data[f"i(vd{sample}b)"] for sample in range(samples)])
        if not (np.all(np.isfinite(side_a)) and np.all(np.isfinite(side_b))):
            raise spice.SimulationError(f"{run.folder / file} holds a non-finite current")
        middle = (side_a + side_b) / 2
        gm = np.gradient(middle, axis, axis=1)
        with np.errstate(divide="ignore", invalid="ignore"):
            dvgs = ((side_a - side_b) / gm)[:, ::every]
            di = ((side_a - side_b) / middle)[:, ::every]
        if not (np.all(np.isfinite(dvgs)) and np.all(np.isfinite(di))):
            raise spice.SimulationError(f"{run.folder / file}: a pair conducts no current or has no gm")
        result[bias] = {
            "id_w": middle[:, ::every].mean(axis=0) / width,
            "sigma_dvgs": dvgs.std(axis=0, ddof=1),
            "mean_dvgs": dvgs.mean(axis=0),
            "sigma_di": di.std(axis=0, ddof=1),
            "mean_di": di.mean(axis=0),
        }
    return result


def resistor_deck(kit: kits.Kit, corner: kits.Corner, width: float, seed: int, title: str) -> str:
    devices, saves = [], []
    for length_index, length in enumerate(kit.resistor_lengths):
        for sample in range(SAMPLES):
            for side in "ab":
                name = f"r{length_index}s{sample}{side}"
                devices.append(f"I{name} 0 n{name} dc {RESISTOR_CURRENT:g}")
                devices.append(kit.res(name, f"n{name} 0 0", width, length))
                saves.append(f".save v(n{name})")
                head = kit.head_node(name)
                if head:
                    saves.append(f".save v({head})")
    return template("resistor.sp").substitute(
        title=title, models="\n".join(kit.model_lines(corner.process, mismatch=True)), temp=f"{corner.temp:g}",
        seed=seed,
        devices="\n".join(devices), saves="\n".join(saves))


def read_resistors(run: spice.Run, kit: kits.Kit):
    shape = (len(kit.resistor_lengths), SAMPLES, 2)
    names = [f"r{length}s{sample}{side}" for length in range(shape[0]) for sample in range(SAMPLES) for side in "ab"]
    heads = {name: kit.head_node(name) for name in names}
    vectors = [f"v(n{name})" for name in names] + [f"v({node})" for node in heads.values() if node]
    _, data = read_raw(run.folder / "run.raw", vectors)

    # where the model has no node between head and body, the whole resistor counts as body
    total = np.array([data[f"v(n{name})"][0] for name in names]).reshape(shape) / RESISTOR_CURRENT
    body = np.array([data[f"v({heads[name]})"][0] if heads[name] else data[f"v(n{name})"][0]
                     for name in names]).reshape(shape) / RESISTOR_CURRENT
    if not (np.all(np.isfinite(total)) and np.all(total > 0) and np.all(np.isfinite(body))):
        raise spice.SimulationError(f"{run.folder}: a resistor reads no positive finite value")
    head = total - body

    middle = total.mean(axis=2)
    difference = (total[..., 0] - total[..., 1]) / middle
    return {
        "r": middle.mean(axis=1),
        "sigma_dr": difference.std(axis=1, ddof=1),
        "mean_dr": difference.mean(axis=1),
        "r_head": head.mean(axis=(1, 2)),
        "sigma_head_dr": ((head[..., 0] - head[..., 1]) / middle).std(axis=1, ddof=1),
        "sigma_body_dr": ((body[..., 0] - body[..., 1]) / middle).std(axis=1, ddof=1),
    }


# Passives at the specification's corners

# the block's layout draws the SKY130 resistors at one width only
PASSIVE_WIDTHS = {"sky130": (5.73,)}
CAPACITORS = {"sky130": "sky130_fd_pr__cap_mim_m3_1", "ihp-sg13g2": "cap_cmim"}

# SKY130 file names of the variants, as parameters_res_<name> and rescap/res_<name>
SKY130_PARAMETERS = {"nominal": "nom", "low": "low", "high": "high"}
SKY130_RESCAP = {"nominal": "typical", "low": "low", "high": "high"}
SKY130_COMBINED = "libs.tech/combined"
SKY130_SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
IHP_SECTIONS = {"typical": "typ", "bcs": "bcs", "wcs": "wcs"}


def passive_sources(kit: kits.Kit, corner: SpecCorner) -> list[tuple[str, str]]:
    """The model files signoff reads at a corner, as (path under the kit, .lib section or '' for .include)."""
    for key in ("res", "cap") + (("hbt",) if kit.name != "sky130" else ()):
        if getattr(corner, key) not in VARIANTS[kit.name]:
            raise CharacterisationError(f"corner {corner.name}: {key} {getattr(corner, key)!r} is not a variant "
                                        f"of {kit.name}; the variants are {', '.join(VARIANTS[kit.name])}")
    if corner.process not in PASSIVE_PROCESSES:
        raise CharacterisationError(f"corner {corner.name}: process {corner.process!r} has no passive model selection")
    process = corner.process
    if kit.name == "sky130":
        res, cap = SKY130_PARAMETERS[corner.res], SKY130_PARAMETERS[corner.cap]
        rescap = f"rescap/res_{SKY130_RESCAP[corner.res]}__cap_{SKY130_RESCAP[corner.cap]}"
        files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice",
                 *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                                   "capacitors")),
                 f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"{rescap}.spice", f"{rescap}__lin.spice"]
        return [(f"{SKY130_COMBINED}/{file}", "") for file in files]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{IHP_SECTIONS[corner.res]}"),
                ("cornerCAP.lib", f"cap_{IHP_SECTIONS[corner.cap]}"),
                ("cornerHBT.lib", f"hbt_{IHP_SECTIONS[corner.hbt]}"), ("cornerDIO.lib", f"dio_{process}"),
                ("sg13g2_bondpad.lib", "")]
    return [(f"{kits.IHP_MODELS}/{file}", section) for file, section in sections]


def passive_model_lines(kit: kits.Kit, corner: SpecCorner) -> list[str]:
    lines = [f".param {switch}" for switch in SKY130_SWITCHES] if kit.name == "sky130" else []
    for file, section in passive_sources(kit, corner):
        path = kit.library(file)
        lines.append(f".lib {path} {section}" if section else f".include {path}")
    return lines


def passive_model_files(kit: kits.Kit, corners: list) -> dict[str, str]:
    """SHA-256 of every file the passive runs read, walked as Kit.model_files walks the device sections."""
    sources = tuple(dict.fromkeys(source for corner in corners for source in passive_sources(kit, corner)))
    return dataclasses.replace(kit, sections={"passives": sources}, mismatch_sections={}).model_files()


def passive_widths(kit: kits.Kit) -> tuple:
    return PASSIVE_WIDTHS.get(kit.name, kit.resistor_widths)


def mim(kit: kits.Kit, name: str, nets: str, side_um: float) -> str:
    return f"X{name} {nets} {CAPACITORS[kit.name]} w={kit.length(side_um)} l={kit.length(side_um)}"


def passive_deck(kit: kits.Kit, corner: SpecCorner, widths, lengths, sides, title: str) -> str:
    resistors, voltages, currents = [], [], []
    for width_index, width in enumerate(widths):
        for length_index, length in enumerate(lengths):
            name = f"w{width_index}l{length_index}"
            resistors += [f"I{name} 0 r{name} dc {RESISTOR_CURRENT:g}",
                          kit.res(f"r{name}", f"r{name} 0 0", width, length),
                          f"V{name} c{name} 0 dc 0 ac 1",
                          kit.res(f"c{name}", f"c{name} c{name} 0", width, length)]
            voltages.append(f"v(r{name})")
            currents.append(f"i(v{name})")
    capacitors = []
    for index, side in enumerate(sides):
        capacitors += [f"Vm{index} m{index} 0 dc 0 ac 1", mim(kit, f"m{index}", f"m{index} 0", side)]
        currents.append(f"i(vm{index})")
    return template("passives.sp").substitute(
        title=title, models="\n".join(passive_model_lines(kit, corner)), temp=f"{corner.temp:g}",
        current=f"{RESISTOR_CURRENT:g}", resistors="\n".join(resistors), capacitors="\n".join(capacitors),
        voltages=" ".join(voltages), currents=" ".join(currents), frequency=f"{PASSIVE_FREQUENCY:g}")


def read_passives(folder: Path, widths, lengths, sides) -> dict:
    """Resistance, capacitance to the substrate and MIM capacitance of one passive run."""
    resistors = len(widths) * len(lengths)
    paths = {name: folder / name for name in ("resistance.txt", "admittance.txt")}
    for path in paths.values():
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")
    dc = spice.read_columns(paths["resistance.txt"], 1 + resistors)
    ac = spice.read_columns(paths["admittance.txt"], 1 + 2 * (resistors + len(sides)))
    if len(dc) != 1 or dc[0, 0] != 0:
        raise spice.SimulationError(f"{paths['resistance.txt']}: not one row at the bias")
    if len(ac) != 1 or abs(ac[0, 0] / PASSIVE_FREQUENCY - 1) > 1e-9:
        raise spice.SimulationError(f"{paths['admittance.txt']}: not one row at {PASSIVE_FREQUENCY:g} Hz")

    # ngspice gives a source's current from its + node inwards
    admittance = -(ac[0, 1::2] + 1j * ac[0, 2::2])
    capacitance = admittance.imag / (2 * np.pi * PASSIVE_FREQUENCY)
    values = {"r": dc[0, 1:].reshape(len(widths), len(lengths)) / RESISTOR_CURRENT,
              "c_sub": capacitance[:resistors].reshape(len(widths), len(lengths)),
              "c_mim": capacitance[resistors:]}
    for name, value in values.items():
        if not np.all(value > 0):
            raise spice.SimulationError(f"{folder}: {name} holds a value that is not positive")
    return values


def least_squares(columns, values, what: str, points: list[str]):
    """Coefficients of values over the columns, and the worst distance of a point from the fit
    relative to its value; fails past FIT_LIMIT."""
    columns, values = np.asarray(columns, dtype=float), np.asarray(values, dtype=float)
    coefficients = np.linalg.lstsq(columns, values, rcond=None)[0]
    with np.errstate(divide="ignore", invalid="ignore"):
        deviation = np.abs(values - columns @ coefficients) / np.abs(values)
    if not np.all(np.isfinite(deviation)):
        raise CharacterisationError(f"{what}: the fit cannot be judged, a value is zero or not finite")
    worst = int(np.argmax(deviation))
    if deviation[worst] > FIT_LIMIT:
        raise CharacterisationError(f"{what}: the point at {points[worst]} lies {deviation[worst]:.3%} off the fit, "
                                    f"beyond {FIT_LIMIT:.1%}")
    return coefficients, float(deviation[worst])


def straight_line(lengths, values, what: str):
    """Value at zero length, value per um and the fit's worst deviation."""
    lengths = np.asarray(lengths, dtype=float)
    (fixed, slope), deviation = least_squares(np.column_stack([np.ones_like(lengths), lengths]), values,
                                              f"{what} is not a fixed part plus a part per length",
                                              [f"L = {length:g} um" for length in lengths])
    return fixed, slope, deviation


def mim_fit(sides, values, what: str):
    """Area, perimeter and fixed terms of square units: C = c_area w l + c_perimeter 2 (w + l) + c_fixed."""
    sides = np.asarray(sides, dtype=float)
    (area, perimeter, fixed), deviation = least_squares(
        np.column_stack([sides ** 2, 4 * sides, np.ones_like(sides)]), values,
        f"{what} is not an area, a perimeter and a fixed term", [f"side {side:g} um" for side in sides])
    return area, perimeter, fixed, deviation


def variant_order(kit_name: str, corners: list, arrays: dict):
    """Check that passives follow the variants at every pair of corners that differ only in res, cap and supply.

    R and the MIM must rise strictly from low to high, and the resistors' capacitance to the
    substrate must not fall (IHP's rppd keeps its own, whatever the cap variant). Returns the
    number of pairs held and what failed.
    """
    rank = {name: index for index, name in enumerate(VARIANTS[kit_name])}
    pairs, problems = 0, []
    for first, second in itertools.permutations(range(len(corners)), 2):
        low, high = corners[first], corners[second]
        if (low.process, low.temp, low.hbt) != (high.process, high.temp, high.hbt):
            continue
        held = False
        for quantity, key, strict in (("r", "res", True), ("c_mim", "cap", True), ("c_sub", "cap", False)):
            if rank[getattr(low, key)] >= rank[getattr(high, key)]:
                continue
            held = True
            lower, upper = np.asarray(arrays[quantity][first]), np.asarray(arrays[quantity][second])
            # equal within rounding counts as not falling
            wrong = lower >= upper if strict else lower > upper * (1 + 1e-9)
            if np.any(wrong):
                problems.append(f"{quantity} at {low.name} ({key} {getattr(low, key)}) is not below {high.name} "
                                f"({key} {getattr(high, key)}) at {int(wrong.sum())} of {wrong.size} points")
        pairs += held
    return pairs, problems


def write_passives(kit: kits.Kit, corners: list, runs: list, header: dict, target: Path) -> Path:
    widths, lengths = passive_widths(kit), kit.resistor_lengths
    axes = {"corner": [corner.name for corner in corners], "width_um": list(widths), "length_um": list(lengths),
            "side_um": list(MIM_SIDES)}
    arrays = {name: empty(tables.shape("passives", axes, name), unit)
              for name, unit in tables.LAYOUT["passives"][1].items()}
    measured = {item.data["setting"]: item.data["values"] for item in runs}

    for index, corner in enumerate(corners):
        values = measured[corner.setting]
        for name in ("r", "c_sub", "c_mim"):
            arrays[name][index] = values[name]

        # head and body, and the substrate capacitance, along the length
        for width_index, width in enumerate(widths):
            where = f"{corner.name}, W = {width:g} um"
            head, body, deviation = straight_line(lengths, values["r"][width_index], f"R at {where}")
            arrays["r_head"][index, width_index], arrays["r_body"][index, width_index] = head, body
            arrays["r_fit"][index, width_index] = deviation
            fixed, per_length, deviation = straight_line(lengths, values["c_sub"][width_index],
                                                         f"capacitance to the substrate at {where}")
            arrays["c_sub_fixed"][index, width_index], arrays["c_sub_length"][index, width_index] = fixed, per_length
            arrays["c_sub_fit"][index, width_index] = deviation

        # MIM terms from the square units
        (arrays["c_area"][index], arrays["c_perimeter"][index], arrays["c_fixed"][index],
         arrays["c_mim_fit"][index]) = mim_fit(MIM_SIDES, values["c_mim"], f"MIM at {corner.name}")

    pairs, problems = variant_order(kit.name, corners, arrays)
    if problems:
        raise CharacterisationError(f"{kit.name} passives do not follow the res and cap variants: "
                                    + "; ".join(problems))

    extra = {
        "axes": axes, "models": passive_model_files(kit, corners),
        "corners": {corner.name: {"process": corner.process, "temp": corner.temp, "res": corner.res,
                                  "cap": corner.cap, **({"hbt": corner.hbt} if corner.hbt else {}),
                                  "source": corner.source, "run": f"passives_{corner.label}"} for corner in corners},
        "model_lines": {corner.label: [line.replace(str(kit.root) + "/", "") for line in
                                       passive_model_lines(kit, corner)] for corner in corners},
        "resistor": kit.resistor + (f"_{widths[0]:.2f}".replace(".", "p") if kit.name == "sky130" else ""),
        "capacitor": CAPACITORS[kit.name], "current_a": RESISTOR_CURRENT, "frequency_hz": PASSIVE_FREQUENCY,
        "fit_limit": FIT_LIMIT, "variant_pairs": pairs,
        "forms": {"r": "r_head + r_body * l", "c_sub": "c_sub_fixed + c_sub_length * l",
                  "c_mim": "c_area * w * l + c_perimeter * 2 * (w + l) + c_fixed, fitted on square units"},
        "c_sub": "both ends driven together, body at 0 V",
        "c_mim_bottom": "none in the model: the MIM is a two-terminal capacitor",
    }
    return tables.save(target / "passives.npz", "passives", {**header, **extra}, arrays)


# Junctions of multi-finger instances

JUNCTION_CONDITION = ("gate and source at bias_v, drain at bias_v + 10 uV, bulk at 0 V (VGS = 0, VDS = 10 uV, "
                      "VSB = bias_v, VDB = bias_v + 10 uV); "
                      "C = Im(I)/omega of the driven terminal's own current at frequency_hz, every drain driven "
                      "and then every source, each from its own source")


def junction_fingers(kit: kits.Kit) -> tuple:
    """Finger widths of the junction table: the splits' and the tails'."""
    return tuple(sorted({float(finger) for finger, _ in kit.splits} | {TAIL_FINGER}))


def junction_biases(kit: kits.Kit) -> tuple:
    top = kit.supply * JUNCTION_REACH
    return tuple(round(top * index / (JUNCTION_POINTS - 1), 6) for index in range(JUNCTION_POINTS))


def junction_instances(kit: kits.Kit) -> list[tuple[float, int]]:
    """(finger width, fingers) of every instance of a junction run, the gmid table's single finger last."""
    return [(finger, count) for finger in junction_fingers(kit) for count in JUNCTION_FINGERS] + [(kit.width, 1)]


def junction_deck(kit: kits.Kit, corner: kits.Corner, length: float, instances, biases, title: str) -> str:
    devices, drains, sources = [], [], []
    for index, (finger, count) in enumerate(instances):
        devices += [f"Vd{index} d{index} bias dc {JUNCTION_DRAIN_STEP:g} ac 0", f"Vg{index} g{index} bias dc 0",
                    f"Vs{index} s{index} bias dc 0 ac 0",
                    kit.mos(f"j{index}", f"d{index} g{index} s{index} 0", finger * count, length, count)]
        drains.append(f"vd{index}")
        sources.append(f"vs{index}")

    def alter(names, value):
        return "\n".join(f"  alter {name} ac = {value}" for name in names)

    return template("junctions.sp").substitute(
        title=title, models="\n".join(kit.model_lines(corner.process)), temp=f"{corner.temp:g}",
        devices="\n".join(devices), biases=words(biases), frequency=f"{FREQUENCY:g}",
        drains_on=alter(drains, 1), drains_off=alter(drains, 0), sources_on=alter(sources, 1),
        sources_off=alter(sources, 0), drain_currents=" ".join(f"i({name})" for name in drains),
        source_currents=" ".join(f"i({name})" for name in sources))


def read_junctions(folder: Path, count: int, points: int) -> dict:
    """Cdd and Css of every instance of a junction run, shaped (bias, instance)."""
    omega = 2 * np.pi * FREQUENCY
    values = {}
    for side in ("drain", "source"):
        path = folder / f"{side}.txt"
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")
        data = spice.read_columns(path, 1 + 2 * count)
        if len(data) != points:
            raise spice.SimulationError(f"{path}: {len(data)} rows where {points} were expected")
        if np.max(np.abs(data[:, 0] / FREQUENCY - 1)) > 1e-9:
            raise spice.SimulationError(f"{path}: an analysis is not at {FREQUENCY:g} Hz")

        # ngspice gives a source's current from its + node inwards
        capacitance = -data[:, 2::2] / omega
        if not np.all(capacitance > 0):
            raise spice.SimulationError(f"{path}: a terminal's capacitance is not positive")
        values[side] = capacitance
    return values


def finger_line(values: dict, where, what: str):
    """Fixed and per-finger terms of the line through the first two finger counts, and the worst
    distance of the third count from it relative to the line; fails past JUNCTION_LIMIT.

    values maps each count of JUNCTION_FINGERS to an array, all of one shape, and where(index)
    names a point of that shape.
    """
    first, second, held = JUNCTION_FINGERS
    low, high, check = (np.asarray(values[count], dtype=float) for count in JUNCTION_FINGERS)
    per_finger = (high - low) / (second - first)
    fixed = low - first * per_finger
    line = fixed + held * per_finger
    with np.errstate(divide="ignore", invalid="ignore"):
        deviation = np.abs(check - line) / np.abs(line)
    if not np.all(np.isfinite(deviation)):
        raise CharacterisationError(f"{what}: the line cannot be judged, a value is zero or not finite")
    worst = np.unravel_index(int(np.argmax(deviation)), deviation.shape)
    if deviation[worst] > JUNCTION_LIMIT:
        raise CharacterisationError(f"{what} of {held} fingers at {where(worst)} lies {deviation[worst]:.3%} off "
                                    f"the line through {first} and {second} fingers, beyond {JUNCTION_LIMIT:.0%}")
    return fixed, per_finger, float(deviation[worst]), where(worst)


def write_junctions(kit: kits.Kit, work: "Plan", runs: list, header: dict, target: Path) -> Path:
    fingers = junction_fingers(kit)
    biases = junction_biases(kit)
    axes = {"corner": [corner.name for corner in work.corners], "length_um": list(work.lengths),
            "finger_um": list(fingers), "bias_v": list(biases)}
    arrays = {name: empty(tables.shape("junctions", axes, name), unit)
              for name, unit in tables.LAYOUT["junctions"][1].items()}
    counts = len(JUNCTION_FINGERS)
    measured = {side: {count: np.full(tables.shape("junctions", axes), np.nan) for count in JUNCTION_FINGERS}
                for side in ("drain", "source")}
    folders = {}
    for item in runs:
        position = (axes["corner"].index(item.data["corner"]), axes["length_um"].index(item.data["length"]))
        folders[position] = item.folder.name
        for side in ("drain", "source"):
            values = item.data["values"][side]
            for at, count in enumerate(JUNCTION_FINGERS):
                measured[side][count][position] = values[:, at:counts * len(fingers):counts].T
            arrays[f"{side}_single"][position] = values[:, -1] / kit.width

    def where(index):
        corner, length, finger, bias = index
        return (f"{axes['corner'][corner]}, L = {axes['length_um'][length]:g} um, W_F = {fingers[finger]:g} um, "
                f"{biases[bias]:g} V (run {folders.get((corner, length), '?')})")

    fits = {}
    for side, name in (("drain", "Cdd"), ("source", "Css")):
        fixed, per_finger, deviation, at = finger_line(measured[side], where, f"{kit.name} {name}")
        arrays[f"{side}_fixed"], arrays[f"{side}_per_finger"] = fixed, per_finger
        fits[side] = {"residual": deviation, "at": at}
    worst = max(fits, key=lambda side: fits[side]["residual"])

    extra = {
        "axes": axes, "device": kit.nfet, "frequency_hz": FREQUENCY, "condition": JUNCTION_CONDITION,
        "temps": {corner.name: corner.temp for corner in work.corners},
        "instances": "tayfin.kits.Kit.mos, total width finger_um times the finger count",
        "fitted_fingers": list(JUNCTION_FINGERS[:2]), "held_fingers": JUNCTION_FINGERS[2],
        "fit_limit": JUNCTION_LIMIT, "fit_residual": fits[worst]["residual"], "fit_residual_at": fits[worst]["at"],
        "fits": fits,
        "single": {"width_um": kit.width, "fingers": 1, "as": "the gmid table's device, per um of width"},
        "forms": {"drain": "drain_fixed + drain_per_finger * n for an even n",
                  "source": "source_fixed + source_per_finger * n for an even n"},
    }
    return tables.save(target / "junctions.npz", "junctions", {**header, **extra}, arrays)


# Plan and run

@dataclass
class Plan:
    kit: kits.Kit
    corners: list
    lengths: tuple
    split_blocks: tuple    # (lengths, splits), each written as one table
    split_corners: list
    fingers: tuple
    mismatch_lengths: tuple
    resistor_widths: tuple
    counts: tuple = INSTANCE_COUNTS

    def split_points(self) -> list:
        """(length, (finger width, fingers)) of every split to draw and run."""
        return [(length, split) for lengths, splits in self.split_blocks for length in lengths for split in splits]


def plan(kit: kits.Kit, corners: list, short: bool) -> Plan:
    if not short:
        return Plan(kit, corners, kit.lengths, ((kit.split_lengths, kit.splits),), corners, kit.finger_widths,
                    kit.lengths, kit.resistor_widths)
    by_label = {kit.split_label(*split): split for split in kit.splits}
    return Plan(kit,
                [corners[index] for index in SHORT_CORNERS],
                tuple(kit.lengths[index] for index in SHORT_LENGTHS),
                tuple(((kit.split_lengths[index],), (by_label[label],)) for label, index in SHORT_SPLITS),
                [corners[0]],
                tuple(kit.finger_widths[index] for index in SHORT_FINGERS),
                (kit.lengths[0],),
                tuple(kit.resistor_widths[index] for index in SHORT_RESISTORS),
                tuple(INSTANCE_COUNTS[index] for index in SHORT_COUNTS))


def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CharacterisationError(f"ngspice cannot be started: {error}") from None
    match = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if not match:
        raise CharacterisationError("ngspice -v printed no version")
    return match[0]


def selection(only) -> tuple:
    names = tuple(only) if only else tuple(tables.LAYOUT)
    unknown = [name for name in names if name not in tables.LAYOUT]
    if unknown:
        raise CharacterisationError(f"no table named {', '.join(unknown)}; the tables are {', '.join(tables.LAYOUT)}")
    return names


def run(kit_name: str, root: Path | str = ".", short: bool = False, jobs: int | None = None,
        progress=print, only=None) -> dict[str, Path]:
    """Build the tables of a kit (every one, or those named in only) and write them; returns the paths written."""
    kit = kits.kit(kit_name)
    root = Path(root)
    jobs = jobs or spice.cores()
    selected = selection(only)
    corners = kits.corners(kit, root)
    typical = corners[0]
    if typical.process != "tt":
        raise CharacterisationError(f"the specification's first corner is {typical.name}; mismatch runs at a typical one")
    work = plan(kit, corners, short)
    grid = Grid.of(kit)
    folder = root / "build" / "char" / (kit.design + ("-short" if short else ""))
    target = folder / "tables" if short else root / "tables" / kit.design
    command = f"tayfin char --kit {kit.name}" + (" --short" * short)
    if only:
        command += "".join(f" --table {name}" for name in selected)
    header = {"kit": kit.name, "command": command, "models": kit.model_files(), "ngspice": ngspice_version(),
              "short": short}

    runs = []

    # gm/ID table: one run per corner and length
    for corner in work.corners if "gmid" in selected else ():
        for length in work.lengths:
            device = kit.mos("1", "d g s b", kit.width, length)
            title = f"{kit.name} {corner.name} L={length:g} um"
            runs.append(spice.Run(f"gmid {corner.name} L={length:g}", folder / f"gmid_{corner.name}_l{length:g}",
                                  device_deck(kit, corner, device, grid.vsb, grid.vds, grid, title),
                                  ("coarse.txt", "fine.txt", "gate.txt", "drain.txt", "bulk.txt"),
                                  {"table": "gmid", "corner": corner.name, "length": length}))

    # junctions: one run per corner and length with every instance of that length
    instances = junction_instances(kit)
    biases = junction_biases(kit)
    for corner in work.corners if "junctions" in selected else ():
        for length in work.lengths:
            title = f"{kit.name} {corner.name} L={length:g} um, {len(instances)} instances"
            runs.append(spice.Run(f"junctions {corner.name} L={length:g}",
                                  folder / f"junctions_{corner.name}_l{length:g}",
                                  junction_deck(kit, corner, length, instances, biases, title),
                                  ("drain.txt", "source.txt"),
                                  {"table": "junctions", "corner": corner.name, "length": length}))

    # split table, half supply on the drain, no body bias: each split at each of its lengths
    # as drawn and extracted, and the model-only instance of the same fingers
    extracted = {}
    points = work.split_points()
    if "splits" in selected:
        for length in sorted({length for length, _ in points}):
            splits = [split for at, split in points if at == length]
            place = folder / "drawn" / f"l{length:g}"
            progress(f"drawing {len(splits)} {kit.name} splits at L = {length:g} um in {place}")
            try:
                found = drawn.extract_all(kit, splits, length, place, jobs, progress)
            except drawn.DrawnError as error:
                raise CharacterisationError(str(error)) from None
            extracted.update({(length, label): netlist for label, netlist in found.items()})
    for corner in work.split_corners if "splits" in selected else ():
        for length, (finger, fingers) in points:
            label = kit.split_label(finger, fingers)
            netlist = extracted[length, label]
            device = netlist.netlist + netlist.instance()
            model = kit.mos("1", "d g s b", kit.split_width, length, fingers)
            title = f"{kit.name} {corner.name} split {label} L={length:g} um"
            for kind, text, suffix, what in (("splits", device, "", "drawn"),
                                             ("splits_model", model, "_model", "model only")):
                runs.append(spice.Run(f"split {corner.name} L={length:g} {label} {what}",
                                      folder / f"split_{corner.name}_l{length:g}_{label}{suffix}",
                                      device_deck(kit, corner, text, (0.0,), (grid.vds_pair,), grid,
                                                  f"{title}, {what}"),
                                      ("coarse.txt", "fine.txt", "gate.txt", "drain.txt", "bulk.txt"),
                                      {"table": kind, "corner": corner.name, "length": length, "split": label}))

    # device pairs at the typical corner, seeds fixed by grid position
    for length in work.mismatch_lengths if "mismatch" in selected else ():
        for finger in work.fingers:
            seed = MISMATCH_SEED + 100 * kit.lengths.index(length) + kit.finger_widths.index(finger)
            title = f"{kit.name} pairs of {kit.fingers_per_side} x {finger:g} um, L={length:g} um, seed {seed}"
            runs.append(spice.Run(f"pairs L={length:g} W_F={finger:g}", folder / f"pairs_l{length:g}_w{finger:g}",
                                  mismatch_deck(kit, typical, length, finger, seed, grid, title),
                                  ("pair.raw", "tail.raw"),
                                  {"table": "mismatch", "length": length, "finger": finger, "seed": seed}))

    # pairs of whole instances, one a side, at the same corner
    for length in work.mismatch_lengths if "instances" in selected else ():
        for finger in work.fingers:
            for count in work.counts:
                seed = (INSTANCE_SEED + 100 * kit.lengths.index(length) + 10 * kit.finger_widths.index(finger)
                        + INSTANCE_COUNTS.index(count))
                title = (f"{kit.name} pairs of one instance of {count} x {finger:g} um, L={length:g} um, "
                         f"seed {seed}")
                runs.append(spice.Run(f"instances L={length:g} W_F={finger:g} N_F={count}",
                                      folder / f"instances_l{length:g}_w{finger:g}_n{count}",
                                      instance_deck(kit, typical, length, finger, count, seed, grid, title),
                                      ("pair.raw", "tail.raw"),
                                      {"table": "instances", "length": length, "finger": finger, "count": count,
                                       "seed": seed}))

    # resistor pairs at the typical corner
    for width in work.resistor_widths if "resistors" in selected else ():
        seed = RESISTOR_SEED + kit.resistor_widths.index(width)
        title = f"{kit.name} {kit.resistor} pairs W={width:g} um, seed {seed}"
        runs.append(spice.Run(f"resistors W={width:g}", folder / f"resistors_w{width:g}",
                              resistor_deck(kit, typical, width, seed, title), ("run.raw",),
                              {"table": "resistors", "width": width, "seed": seed}))

    # passives at every corner of the specification and the project's sign-off file, one run per setting
    passive_corners = spec_corners(kit, root) if "passives" in selected else []
    if short and passive_corners:
        limits = [corner for corner in passive_corners if corner.source.endswith(".limits.toml")]
        passive_corners = [limits[index] for index in SHORT_PASSIVES]
    settings = {}
    for corner in passive_corners:
        if corner.setting in settings:
            continue
        settings[corner.setting] = corner
        title = f"{kit.name} {corner.process} {corner.temp:g} C, res {corner.res}, cap {corner.cap}" + (
            f", hbt {corner.hbt}" if corner.hbt else "")
        runs.append(spice.Run(f"passives {corner.label}", folder / f"passives_{corner.label}",
                              passive_deck(kit, corner, passive_widths(kit), kit.resistor_lengths, MIM_SIDES, title),
                              ("resistance.txt", "admittance.txt"),
                              {"table": "passives", "setting": corner.setting}))

    def reader(item: spice.Run):
        kind = item.data["table"]
        if kind == "gmid":
            item.data["values"] = read_device(item, grid.vsb, grid.vds, grid.vgs)
        elif kind in ("splits", "splits_model"):
            item.data["values"] = read_device(item, (0.0,), (grid.vds_pair,), grid.vgs)
        elif kind == "mismatch":
            item.data["values"] = read_mismatch(item, kit.fingers_per_side * item.data["finger"], SAMPLES, grid.vgs)
        elif kind == "instances":
            item.data["values"] = read_mismatch(item, item.data["count"] * item.data["finger"], INSTANCE_SAMPLES,
                                                grid.vgs)
        elif kind == "passives":
            item.data["values"] = read_passives(item.folder, passive_widths(kit), kit.resistor_lengths, MIM_SIDES)
        elif kind == "junctions":
            item.data["values"] = read_junctions(item.folder, len(instances), len(biases))
        else:
            item.data["values"] = read_resistors(item, kit)

    progress(f"characterising {kit.name}: {len(runs)} runs, {jobs} at a time, in {folder}")
    start = time.monotonic()
    try:
        spice.run_all(runs, kit, jobs, reader, progress)
    except spice.SimulationError as error:
        raise CharacterisationError(str(error)) from None
    progress(f"{len(runs)} runs done in {time.monotonic() - start:.0f} s")

    written = {}
    kinds = (*tables.LAYOUT, "splits_model")
    by_table = {name: [item for item in runs if item.data["table"] == name] for name in kinds}

    # gmid
    if "gmid" in selected:
        quantities = tables.LAYOUT["gmid"][1]
        axes = {"corner": [corner.name for corner in work.corners], "length_um": list(work.lengths),
                "vsb": list(grid.vsb), "vds": list(grid.vds), "vgs": list(grid.vgs)}
        arrays = {name: empty(tables.shape("gmid", axes), unit) for name, unit in quantities.items()}
        for item in by_table["gmid"]:
            position = (axes["corner"].index(item.data["corner"]), axes["length_um"].index(item.data["length"]))
            for name in quantities:
                arrays[name][position] = item.data["values"][name]
        extra = {"axes": axes, "width_um": kit.width, "fingers": 1, "device": kit.nfet,
                 "temps": {corner.name: corner.temp for corner in work.corners}}
        written["gmid"] = tables.save(target / "gmid.npz", "gmid", {**header, **extra, **method()}, arrays)

    # splits
    if "splits" in selected:
        written.update(write_splits(kit, work, grid, by_table, extracted, header, target))

    # mismatch
    if "mismatch" in selected:
        quantities = tables.LAYOUT["mismatch"][1]
        axes = {"length_um": list(work.mismatch_lengths), "finger_um": list(work.fingers), "bias": ["pair", "tail"],
                "vgs": list(grid.vgs)}
        arrays = {name: empty(tables.shape("mismatch", axes), unit) for name, unit in quantities.items()}
        seeds = {}
        for item in by_table["mismatch"]:
            position = (axes["length_um"].index(item.data["length"]), axes["finger_um"].index(item.data["finger"]))
            seeds[f"{item.data['length']:g} {item.data['finger']:g}"] = item.data["seed"]
            for bias_index, bias in enumerate(axes["bias"]):
                for name in quantities:
                    arrays[name][position + (bias_index,)] = item.data["values"][bias][name]
        extra = {"axes": axes, "samples": SAMPLES, "fingers_per_side": kit.fingers_per_side, "device": kit.nfet,
                 "vds": {"pair": grid.vds_pair, "tail": grid.vds_tail}, "vgs_step": MISMATCH_STEP, "seeds": seeds,
                 "corner": typical.name}
        written["mismatch"] = tables.save(target / "mismatch.npz", "mismatch", {**header, **extra}, arrays)

    # instances
    if "instances" in selected:
        quantities = tables.LAYOUT["instances"][1]
        axes = {"length_um": list(work.mismatch_lengths), "finger_um": list(work.fingers), "count": list(work.counts),
                "bias": ["pair", "tail"], "vgs": list(grid.vgs)}
        arrays = {name: empty(tables.shape("instances", axes), unit) for name, unit in quantities.items()}
        seeds = {}
        for item in by_table["instances"]:
            position = (axes["length_um"].index(item.data["length"]), axes["finger_um"].index(item.data["finger"]),
                        axes["count"].index(item.data["count"]))
            seeds[f"{item.data['length']:g} {item.data['finger']:g} {item.data['count']}"] = item.data["seed"]
            for bias_index, bias in enumerate(axes["bias"]):
                for name in quantities:
                    arrays[name][position + (bias_index,)] = item.data["values"][bias][name]
        extra = {"axes": axes, "samples": INSTANCE_SAMPLES, "device": kit.nfet,
                 "vds": {"pair": grid.vds_pair, "tail": grid.vds_tail}, "vgs_step": MISMATCH_STEP, "seeds": seeds,
                 "corner": typical.name, "abstol_a": INSTANCE_ABSTOL}
        written["instances"] = tables.save(target / "instances.npz", "instances", {**header, **extra}, arrays)

    # resistors
    if "resistors" in selected:
        quantities = tables.LAYOUT["resistors"][1]
        axes = {"width_um": list(work.resistor_widths), "length_um": list(kit.resistor_lengths)}
        arrays = {name: empty(tables.shape("resistors", axes), unit) for name, unit in quantities.items()}
        seeds = {}
        for item in by_table["resistors"]:
            position = axes["width_um"].index(item.data["width"])
            seeds[f"{item.data['width']:g}"] = item.data["seed"]
            for name in quantities:
                arrays[name][position] = item.data["values"][name]
        extra = {"axes": axes, "samples": SAMPLES, "device": kit.resistor, "current_a": RESISTOR_CURRENT,
                 "seeds": seeds, "corner": typical.name, "head_node": kit.head_node("x") is not None}
        written["resistors"] = tables.save(target / "resistors.npz", "resistors", {**header, **extra}, arrays)

    # passives
    if "passives" in selected:
        written["passives"] = write_passives(kit, passive_corners, by_table["passives"], header, target)

    # junctions
    if "junctions" in selected:
        written["junctions"] = write_junctions(kit, work, by_table["junctions"], header, target)

    for name, path in written.items():
        progress(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")
    return written


def write_splits(kit: kits.Kit, work: Plan, grid: Grid, by_table: dict, extracted: dict, header: dict,
                 target: Path) -> dict[str, Path]:
    """The split tables, one a block of the plan: splits.npz, or one file a length in the short form."""
    written = {}
    for lengths, splits in work.split_blocks:
        key, file = "splits", "splits.npz"
        if len(work.split_blocks) > 1:
            key = f"splits L={'/'.join(f'{length:g}' for length in lengths)}"
            file = f"splits_l{'_'.join(f'{length:g}' for length in lengths)}.npz"
        written[key] = write_split_block(kit, work.split_corners, lengths, splits, grid, by_table, extracted, header,
                                         target / file)
    return written


def write_split_block(kit: kits.Kit, corners: list, lengths: tuple, splits: tuple, grid: Grid, by_table: dict,
                      extracted: dict, header: dict, path: Path) -> Path:
    """One split table: the drawn splits' values, their Rg, fmax and NFmin, and the model-only Cgg."""
    quantities = tables.LAYOUT["splits"][1]
    labels = [kit.split_label(finger, fingers) for finger, fingers in splits]
    axes = {"corner": [corner.name for corner in corners], "length_um": list(lengths), "split": labels,
            "vgs": list(grid.vgs)}
    arrays = {name: empty(tables.shape("splits", axes), unit) for name, unit in quantities.items()}
    measured = [name for name in quantities if name not in DERIVED]

    def position(item):
        return (axes["corner"].index(item.data["corner"]), axes["length_um"].index(item.data["length"]),
                labels.index(item.data["split"]))

    for item in by_table["splits"]:
        if item.data["length"] in lengths and item.data["split"] in labels:
            for name in measured:
                arrays[name][position(item)] = item.data["values"][name][0, 0]
    for item in by_table["splits_model"]:
        if item.data["length"] in lengths and item.data["split"] in labels:
            arrays["cgg_model"][position(item)] = item.data["values"]["cgg"][0, 0]

    # gate resistance of each split as drawn at its own length, with the kit's typical sheet
    # and contact values
    resistances = {}
    try:
        values = gate.read_values(kit.name)
        sources = {"magic": drawn.magic_version(), "sources": drawn.sources(kit)}
        for at, length in enumerate(lengths):
            resistances[f"{length:g}"] = {}
            for index, (finger, fingers) in enumerate(splits):
                ohm = gate.resistance(gate.split(kit.name, finger, fingers, length), values)
                resistances[f"{length:g}"][labels[index]] = ohm
                arrays["rg"][:, at, index, :] = ohm

        # fmax and NFmin need gain; where Re(Y21) is not positive both are stored as 0 and flagged
        gain = arrays["gm"] > 0
        arrays["no_gain"] = ~gain
        arrays["fmax"] = np.zeros(gain.shape)
        arrays["nfmin"] = np.zeros(gain.shape)
        arrays["fmax"][gain] = rf.maximum_frequency(arrays["ft"][gain], arrays["rg"][gain], arrays["gds"][gain],
                                                    arrays["cgd"][gain])
        arrays["nfmin"][gain] = rf.minimum_noise_figure(NOISE_FREQUENCY, arrays["ft"][gain], arrays["gm"][gain],
                                                        arrays["rg"][gain], 0.0)
    except (gate.GateError, rf.FigureError, drawn.DrawnError) as error:
        raise CharacterisationError(f"{kit.name} split table: {error}") from None

    def per_length(count):
        return {f"{length:g}": {label: count(extracted[length, label]) for label in labels} for length in lengths}

    extra = {"axes": axes, "total_width_um": kit.split_width, "vsb": 0.0, "vds": grid.vds_pair, "device": kit.nfet,
             "drawn": True,
             "fingers": {label: fingers for label, (_, fingers) in zip(labels, splits)},
             "finger_um": {label: finger for label, (finger, _) in zip(labels, splits)},
             "drawing": {**sources, "dummies": drawn.DUMMIES[kit.name],
                         "devices": per_length(lambda netlist: netlist.devices),
                         "capacitors": per_length(lambda netlist: netlist.capacitors),
                         "extraction": "extract all with capacitance and coupling, no resistance; "
                                       "ext2spice cthresh 0, merge none"},
             "cgg_model": f"model-only instance of {kit.split_width:g} um in N_F fingers",
             "rg": {"ohm": resistances, "gate": "tayfin.gate.resistance",
                    "drawing": asdict(gate.drawing(kit.name)),
                    "values_ohm": {"poly_sheet": values.poly_sheet, "contact": values.contact,
                                   "strap_sheet": values.strap_sheet}},
             "nfmin": {"frequency_hz": NOISE_FREQUENCY, "rs_ohm": 0.0, "k": rf.NOISE_K, "unit": "factor"}}
    return tables.save(path, "splits", {**header, **extra, **method()}, arrays)


def empty(shape: tuple, unit: str) -> np.ndarray:
    """An array to fill, NaN until filled so that a missing run fails the table."""
    return np.zeros(shape, dtype=bool) if unit == "flag" else np.full(shape, np.nan)


def method() -> dict:
    return {"frequency_hz": FREQUENCY, "vgs_step": COARSE_STEP,
            "derivative": {"method": "least-squares cubic, window shifted inwards at the ends",
                           "half_window_v": HALF_WINDOW, "step_v": FINE_STEP, "reltol": 1e-6, "abstol_a": 1e-15},
            "unresolved": "abs(gm3) <= its standard error from the fit residuals"}


def check_short(kit_name: str, root: Path | str = ".", jobs: int | None = None, tolerance: float = 0.01,
                progress=print, only=None) -> bool:
    """Run the short form and hold it against the committed tables; True when all agree."""
    kit = kits.kit(kit_name)
    root = Path(root)
    committed = {name: tables.load(root / "tables" / kit.design / f"{name}.npz", name) for name in selection(only)}
    written = run(kit_name, root, short=True, jobs=jobs, progress=progress, only=only)
    agreed = True
    progress(f"short form of {kit.name} against the committed tables, tolerance {tolerance:.0%}")
    progress(f"  {'table':16} {'quantity':14} {'points':>7} {'worst':>9}  where")
    for key, path in written.items():
        # the short form writes its splits one file a length, as "splits L=0.25"
        name = key.split()[0]
        for row in tables.compare(tables.load(path, name), committed[name], tolerance):
            state = "" if row.passed else "  MISS"
            progress(f"  {key:16} {row.quantity:14} {row.points:7d} {row.worst:9.2e}  {row.where}{state}")
            agreed &= row.passed
    progress(f"short form of {kit.name}: {'agrees' if agreed else 'DISAGREES'}")
    return agreed
