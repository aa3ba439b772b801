"""CTLE half circuit: operating point and predicted response."""

import math
from dataclasses import dataclass

import numpy as np

from . import tables

# reference channel of the ac bench: one real pole with 8 dB of loss at 1 GHz,
# and the flatness band of the project's own row
CHANNEL_LOSS_DB = 8.0
CHANNEL_AT = 1e9
FLAT_LOW = 1e8
FLAT_HIGH = 1e9
PEAKING_AT = 1e9

# frequency grid of the predicted response
GRID = np.logspace(3, 11.5, 3401)

# bias point solution, counted in iterations and volts
ITERATIONS = 60
SETTLED = 1e-6


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """Small-signal values of one device at its operating point, in SI units."""
    current: float
    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cdd: float
    vgs: float
    vds: float
    vsb: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.current

    @property
    def vdsat(self) -> float:
        """Saturation voltage from gm/ID: 2 ID/gm in strong inversion, never below 4 kT/q."""
        return np.maximum(2 / self.gm_id, 0.1)


@dataclass(frozen=True)
class Stage:
    """One half of the CTLE: pair device, tail output conductance, passives and node capacitances.
    Every field may be an array; the response is then one per element."""
    pair: Device
    tail_gds: float
    rd: float
    rs: float
    cs: float
    cout: float
    csource: float = 0.0

    @property
    def source_resistance(self) -> float:
        """Half of RS in parallel with the tail's output resistance."""
        return 1 / (2 / self.rs + self.tail_gds)

    @property
    def output_resistance(self) -> float:
        return 1 / (1 / self.rd + self.pair.gds)

    @property
    def degeneration(self) -> float:
        pair = self.pair
        return 1 + (pair.gm + pair.gmb + pair.gds) * self.source_resistance / (1 + self.rd * pair.gds)

    @property
    def dc_gain(self) -> float:
        pair = self.pair
        return pair.gm * self.rd / (1 + self.rd * pair.gds + (pair.gm + pair.gmb + pair.gds) * self.source_resistance)

    @property
    def zero(self) -> float:
        return 1 / (2 * math.pi * self.source_resistance * (2 * self.cs + self.csource))

    @property
    def pole(self) -> float:
        return self.degeneration * self.zero

    @property
    def output_pole(self) -> float:
        return 1 / (2 * math.pi * self.output_resistance * self.cout)

    def gain(self, frequency) -> np.ndarray:
        """Differential gain by nodal analysis of the half circuit, source and output nodes, with
        the gate driven: Cgs joins gate and source, Cgd gate and output. The last axis is frequency."""
        def field(value):
            return np.asarray(value, dtype=float)[..., None]

        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        pair = self.pair
        gm, gmb, gds, cgs, cgd = (field(getattr(pair, name)) for name in ("gm", "gmb", "gds", "cgs", "cgd"))
        source = 2 / field(self.rs) + field(self.tail_gds) + s * (2 * field(self.cs) + field(self.csource))
        output = 1 / field(self.rd) + s * field(self.cout)

        # source node: (gm + s Cgs)(vin - vs) - gmb vs + gds (vo - vs) = Ys vs, with vin = 1
        # output node: -(gm (1 - vs) - gmb vs + gds (vo - vs)) + s Cgd (1 - vo) = Yo vo
        a11, a12, b1 = gm + s * cgs + gmb + gds + source, -gds, gm + s * cgs
        a21, a22, b2 = gm + gmb + gds, -(gds + s * cgd + output), gm - s * cgd
        # a bias point outside the table is NaN and stays so
        with np.errstate(invalid="ignore", divide="ignore"):
            return -(a11 * b2 - a21 * b1) / (a11 * a22 - a12 * a21)


def channel_db(frequency) -> np.ndarray:
    corner = CHANNEL_AT / math.sqrt(10 ** (CHANNEL_LOSS_DB / 10) - 1)
    return -10 * np.log10(1 + (np.asarray(frequency, dtype=float) / corner) ** 2)


def response(stage: Stage, grid: np.ndarray = GRID) -> dict:
    """The ac bench's figures for a stage of arrays: DC gain, peaking, peak, bandwidth and flatness.
    A response that does not fall 3 dB below its maximum inside the grid has a NaN bandwidth."""
    def gain_db(frequency):
        return 20 * np.log10(np.abs(stage.gain(frequency)))

    curve = gain_db(grid)
    dc_db = 20 * np.log10(stage.dc_gain)
    top = np.argmax(curve, axis=-1)
    maximum = np.take_along_axis(curve, top[..., None], -1)
    after = (curve <= maximum - 3) & (np.arange(len(grid)) > top[..., None])
    edge = np.argmax(after, axis=-1)
    fallen = np.any(after, axis=-1)
    edge = np.where(fallen, edge, 1)
    high, low = (np.take_along_axis(curve, index[..., None], -1)[..., 0] for index in (edge, edge - 1))
    fraction = (maximum[..., 0] - 3 - low) / (high - low)
    fall = np.exp(np.log(grid[edge - 1]) + fraction * np.log(grid[edge] / grid[edge - 1]))
    band = (grid >= FLAT_LOW) & (grid <= FLAT_HIGH)
    total = curve[..., band] + channel_db(grid[band])
    return {"dc_gain_db": dc_db,
            "peaking_db": gain_db(np.array([PEAKING_AT]))[..., 0] - dc_db,
            "peak_ghz": grid[top] / 1e9,
            "bw_ghz": np.where(fallen, fall, np.nan) / 1e9,
            "flat_db": total.max(axis=-1) - total.min(axis=-1)}


def figures(stage: Stage, grid: np.ndarray = GRID) -> dict:
    """The ac bench's figures of one stage, which must be a positive, finite circuit."""
    for name in ("rd", "rs", "cs", "cout"):
        value = getattr(stage, name)
        if not (math.isfinite(value) and value > 0):
            raise PredictionError(f"stage {name} is {value}, not a positive number")
    found = {name: float(value) for name, value in response(stage, grid).items()}
    if not all(math.isfinite(found[name]) for name in ("dc_gain_db", "peaking_db", "flat_db")):
        raise PredictionError("the predicted response is not finite")
    if not math.isfinite(found["bw_ghz"]):
        raise PredictionError(f"the response does not fall 3 dB below its maximum by {grid[-1]:.3g} Hz")
    return found


# Device values from the gm/ID table

QUANTITIES = ("gm", "gmb", "gds", "cgs", "cgd", "cdd")


def at_density(table: tables.Table, corner: str, length: float, vsb, vds, density) -> dict:
    """Every small-signal quantity per um of width, and VGS, at a drain current per um; arrays in,
    arrays out, NaN outside the table."""
    found = tables.lookup_many(table, QUANTITIES + ("vgs",), corner, length, vsb, vds, density)
    width = float(table.header["width_um"])
    return {name: value if name == "vgs" else value / width for name, value in found.items()}


def device(values: dict, width, current, vds, vsb) -> Device:
    return Device(current, *(values[name] * width for name in QUANTITIES), vgs=values["vgs"], vds=vds, vsb=vsb)


@dataclass(frozen=True)
class Bias:
    """Operating point of the whole block at one corner."""
    pair: Device
    tail: Device
    diode_vgs: float
    vout: float
    supply_current: float


def solve_bias(table: tables.Table, corner: str, vdd: float, vcm: float, ibias, rd, pair_length: float,
               pair_width, tail_length: float, tail_width, diode_width) -> Bias:
    """Mirror, tail and pair solved together for arrays of sizes: the tail copies the diode's VGS at
    its own VDS, which is the pair's source voltage, and the pair's VGS at its current and its own
    VSB sets that source. A point that leaves the table or does not settle is NaN throughout."""
    ibias, rd, pair_width, tail_width, diode_width = np.broadcast_arrays(
        *(np.asarray(value, dtype=float) for value in (ibias, rd, pair_width, tail_width, diode_width)))

    # diode: VDS = VGS at the reference current
    vgs = np.full(ibias.shape, 0.5 * vdd)
    for _ in range(ITERATIONS):
        settled = at_density(table, corner, tail_length, 0.0, np.minimum(vgs, vdd), ibias / diode_width)["vgs"]
        step, vgs = np.abs(settled - vgs), settled
        if not np.any(step >= SETTLED):
            break
    vgs = np.where(step < SETTLED, vgs, np.nan)

    # tail current and the pair's source together, damped by half a step
    current = ibias * tail_width / diode_width
    source = np.full(ibias.shape, 0.3 * vcm)
    for _ in range(2 * ITERATIONS):
        vout = vdd - current * rd
        pair = at_density(table, corner, pair_length, source, vout - source, current / pair_width)
        tail = tables.current_many(table, corner, tail_length, 0.0, source, vgs) * tail_width
        new_source, new_current = vcm - pair["vgs"], tail
        moved = np.maximum(np.abs(new_source - source), np.abs(new_current - current) / current * vdd)
        source, current = 0.5 * (source + new_source), 0.5 * (current + new_current)

        # stop once every point has settled or left the table
        if not np.any(moved >= 2 * SETTLED):
            break
    failed = ~(moved < 2 * SETTLED) | ~(source > 0)
    source, current = np.where(failed, np.nan, source), np.where(failed, np.nan, current)
    vout = vdd - current * rd
    pair = device(at_density(table, corner, pair_length, source, vout - source, current / pair_width),
                  pair_width, current, vout - source, source)
    tail = device(at_density(table, corner, tail_length, 0.0, source, current / tail_width),
                  tail_width, current, source, 0.0)
    return Bias(pair, tail, vgs, vout, 2 * current + ibias)


def operating_point(table: tables.Table, corner: str, vdd: float, vcm: float, ibias: float, rd: float,
                    pair_length: float, pair_width: float, tail_length: float, tail_width: float,
                    diode_width: float) -> Bias:
    """The bias point of one set of sizes, which must settle inside the table."""
    table.index("corner", corner)
    bias = solve_bias(table, corner, vdd, vcm, ibias, rd, pair_length, pair_width, tail_length, tail_width,
                      diode_width)
    if not np.isfinite(bias.diode_vgs):
        raise PredictionError(f"the bias diode did not settle inside the table in {ITERATIONS} steps at {corner}")
    if not np.isfinite(bias.pair.vsb):
        raise PredictionError(f"the pair and tail did not settle inside the table in {2 * ITERATIONS} steps "
                              f"at {corner}, or the pair's source sits below ground")
    scalar = {name: float(getattr(bias.pair, name)) for name in Device.__dataclass_fields__}
    tail = {name: float(getattr(bias.tail, name)) for name in Device.__dataclass_fields__}
    values = [*scalar.values(), *tail.values()]
    if not all(math.isfinite(value) for value in values):
        raise PredictionError(f"a small-signal value lies outside the table at {corner}")
    return Bias(Device(**scalar), Device(**tail), float(bias.diode_vgs), float(bias.vout),
                float(bias.supply_current))


# Passives at a corner

@dataclass(frozen=True)
class PassiveForms:
    """The passives table's fitted forms at one corner: R = head + body l per resistor width, and
    the MIM's area, perimeter and fixed parts."""
    widths: np.ndarray
    head: np.ndarray
    body: np.ndarray
    substrate_fixed: np.ndarray
    substrate_length: np.ndarray
    area: float
    perimeter: float
    fixed: float

    def column(self, width):
        found = np.flatnonzero(np.abs(self.widths - width) < 1e-9)
        if len(found) == 0:
            raise PredictionError(f"the passives table holds resistor widths "
                                  f"{', '.join(f'{value:g}' for value in self.widths)} um, not {width:g} um")
        return int(found[0])

    def resistance(self, width, length):
        column = self.column(width)
        return self.head[column] + self.body[column] * np.asarray(length, dtype=float)

    def substrate(self, width, length):
        column = self.column(width)
        return self.substrate_fixed[column] + self.substrate_length[column] * np.asarray(length, dtype=float)

    def mim(self, width, length):
        width, length = np.asarray(width, dtype=float), np.asarray(length, dtype=float)
        return self.area * width * length + self.perimeter * 2 * (width + length) + self.fixed


def passive_forms(table: tables.Table, corner: str) -> PassiveForms:
    if table.name != "passives":
        raise PredictionError(f"passives come from the passives table, not {table.name}")
    index = table.index("corner", corner)
    return PassiveForms(table.axis("width_um"), *(np.asarray(table[name][index], dtype=float) for name in
                                                  ("r_head", "r_body", "c_sub_fixed", "c_sub_length")),
                        *(float(table[name][index]) for name in ("c_area", "c_perimeter", "c_fixed")))
