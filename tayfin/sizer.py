"""CTLE sizer."""

import dataclasses
import hashlib
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import config, ctle, gate, junctions, kits, signoff_sim, sizes as sizes_file, split as split_module, tables


class SizerError(ValueError):
    pass


# Figures the sizer predicts, by the bench figure a row names
PREDICTED = ("ac.dc_gain_db", "ac.peaking_db", "ac.bw_ghz", "ac.idd_ma", "ac.flat_db")
OFFSET = "offset.vos_mv"
NEEDED = PREDICTED + (OFFSET,)

# Offset sigma the sizer designs to, under the row's 5 mV. The rows judge a draw of 40 samples, whose
# sigma spreads by about 11 %: at a true 4.0 mV one draw in 70 reads over 5 mV and one in 27 puts
# mean and 3 sigma past 15 mV.
OFFSET_TARGET_MV = 4.0

# least VDS - VDSAT of the tails and the pair at every corner, VDSAT taken as 2 ID/gm
HEADROOM_V = 0.0

# how many coarse candidates go on to the split choice and the whole response
SHORTLIST = 40

# Every candidate is judged as the schematic is simulated (no wiring, the model's own device
# capacitances) and as the block is extracted (the drawn split and the drawn wiring), and must meet
# every row in both
VIEWS = ("schematic", "layout")

# fingers of one island of the pair row; one unit for every candidate keeps the wiring of
# the drawn block, scaled along the row, true for the others
PAIR_UNIT = 4

# frequency grids: the flatness band with 1 GHz for the coarse pass, the whole response after it
BAND = np.logspace(8, 9, 26)
SEARCH_GRID = np.logspace(7, 11.5, 451)


# Rows

def held(row: config.Row) -> config.Row:
    """A row as the sizer holds it: the offset sigma row at the design target, not its limit."""
    if row.figure == OFFSET and row.statistic == "sigma":
        return dataclasses.replace(row, maximum=min(OFFSET_TARGET_MV, row.maximum))
    return row


def read_rows(kit: kits.Kit, root: Path) -> tuple[list[config.Row], list[str]]:
    """Rows the sizer predicts, from the specification and the project's own configuration, as it
    holds them, and the names of the rows it does not predict."""
    try:
        entries = config.rows(kit, root)
    except config.ConfigError as error:
        raise SizerError(str(error)) from None
    found, others = [], []
    for row in entries:
        offset = row.figure == OFFSET and row.statistic in ("sigma", "3sigma")
        if row.stretch or not (row.figure in PREDICTED or offset):
            others.append(row.name)
            continue
        if offset and row.statistic == "sigma" and row.maximum is None:
            raise SizerError(f"row {row.name} holds the offset sigma without a max")
        if set(row.at) - {"vcm"}:
            raise SizerError(f"row {row.name} is swept over {', '.join(sorted(row.at))}; the sizer sweeps vcm only")
        found.append(held(row))
    limits, project = config.files(kit, root)
    for figure in NEEDED:
        if not any(row.figure == figure and (figure != OFFSET or row.statistic == "sigma") for row in found):
            raise SizerError(f"{limits} and {project} hold no row of {figure}"
                             f"{' with statistic sigma' if figure == OFFSET else ''}, which the sizer needs "
                             f"(it needs {', '.join(NEEDED)})")
    return found, others


# Search space of each kit: what the block's drawing allows

@dataclass(frozen=True)
class Space:
    nfet: str
    resistor: str
    capacitor: str
    pair_widths: tuple         # total width of each pair device, um
    fingers_step: int          # a pair device's fingers, a multiple of this
    tail_finger: float         # tail, diode and their dummies: finger width and length, um
    tail_length: float
    tail_fingers: tuple        # fingers of each tail, in whole tail units of two a side
    diode_fingers: int
    load_widths: tuple
    load_units: tuple
    load_lengths: tuple        # coarse lengths; the refinement steps by length_step
    rs_lengths: tuple
    cs_units: tuple
    cs_sides: tuple            # square MIM units, coarse sides; the refinement steps by side_step
    length_step: float = 0.1
    side_step: float = 0.25
    bin_edges: tuple = ()      # finger widths the model bins change at, kept off by bin_clearance
    bin_clearance: float = 0.05
    island_gap: float = 0.5    # between the pair row's islands, as the layout draws them


def span(start: float, stop: float, step: float) -> tuple:
    return tuple(round(value, 6) for value in np.arange(start, stop + step / 2, step))


SPACES = {
    "sky130": Space(
        nfet="sky130_fd_pr__nfet_01v8", resistor="sky130_fd_pr__res_high_po_5p73",
        capacitor="sky130_fd_pr__cap_mim_m3_1",
        # the layout draws each side in units of four fingers, both sides in groups of eight units
        pair_widths=(48.0, 72.0, 96.0, 120.0, 144.0, 192.0), fingers_step=16,
        tail_finger=8.0, tail_length=0.5, tail_fingers=span(12, 40, 4), diode_fingers=2,
        # the block's load row draws the 5.73 um resistor only
        load_widths=(5.73,), load_units=(2, 4), load_lengths=span(6, 30, 2),
        rs_lengths=span(2, 12, 1), cs_units=(2, 4, 6), cs_sides=span(8, 20, 2),
        bin_edges=(0.42, 0.55, 1.0, 3.0, 5.0, 7.0)),
    "ihp": Space(
        nfet="sg13_lv_nmos", resistor="rppd", capacitor="cap_cmim",
        # the pair row is to be drawn as on SKY130
        pair_widths=(48.0, 72.0, 96.0, 120.0, 144.0, 192.0), fingers_step=16,
        tail_finger=8.0, tail_length=0.5, tail_fingers=span(12, 40, 4), diode_fingers=2,
        load_widths=(2.0, 4.0), load_units=(2, 4), load_lengths=span(4, 30, 2),
        rs_lengths=span(2, 12, 1), cs_units=(2, 4, 6), cs_sides=span(8, 20, 2)),
}


# Wiring capacitance of the drawn block, from its last extraction

@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance per um of the rows it runs along: the output buses along the pair row, the
    source nets along the pair and tail rows. Each half circuit's node to AC ground, its coupling to
    the mirror node counted twice."""
    output_per_um: float = 0.0
    source_per_um: float = 0.0
    origin: str = "none"

    def output(self, pair_row):
        return self.output_per_um * pair_row

    def source(self, pair_row, tail_row):
        return self.source_per_um * (pair_row + tail_row)


def rows(kit: kits.Kit, space: "Space", pair_length, pair_fingers, tail_fingers) -> tuple:
    """Lengths of the pair row as drawn (both devices and three dummy units, each unit on its own
    island) and of the tail row (both tails, the diode and two dummies, on one island), at the
    kit's gate pitch."""
    pitch = gate.drawing(kit.name).source_drain
    islands = 2 * np.asarray(pair_fingers, dtype=float) / PAIR_UNIT + 3
    pair = islands * (PAIR_UNIT * (pair_length + pitch) + pitch) + (islands - 1) * space.island_gap
    tail = (2 * np.asarray(tail_fingers, dtype=float) + space.diode_fingers + 2) * (space.tail_length + pitch)
    return pair, tail


def read_wiring(path: Path) -> Wiring:
    try:
        data = config.read_toml(path)
    except config.ConfigError as error:
        raise SizerError(str(error)) from None
    try:
        output, source, pair_row, tail_row = (float(data[key]) for key in ("output_f", "source_f", "pair_row_um",
                                                                              "tail_row_um"))
        origin = data["origin"]
    except (KeyError, TypeError, ValueError) as error:
        raise SizerError(f"{path}: no readable {error}") from None
    if not isinstance(origin, str):
        raise SizerError(f"{path}: no readable origin")
    if not all(math.isfinite(value) and value >= 0 for value in (output, source)):
        raise SizerError(f"{path}: no readable wiring, output_f {output} and source_f {source}")
    if not all(math.isfinite(value) and value > 0 for value in (pair_row, tail_row)):
        raise SizerError(f"{path}: no readable row lengths, pair_row_um {pair_row} and tail_row_um {tail_row}")
    return Wiring(output / pair_row, source / (pair_row + tail_row), origin)


def drawn_wiring(kit: kits.Kit, root: Path) -> Wiring:
    """The drawn block's wiring. A kit with no layout yet (IHP) has none to read, so its layout
    view runs without wiring."""
    if not (root / "layout" / kit.design / "ctle.tcl").is_file():
        return Wiring()
    return read_wiring(root / "design" / kit.design / "ctle.parasitics.toml")


# Tables and corners

@dataclass
class Point:
    corner: object
    vcm: float
    swept: bool

    @property
    def key(self) -> str:
        return f"{self.corner.name} vcm={self.vcm:g}" if self.swept else self.corner.name


@dataclass
class Context:
    kit: kits.Kit
    root: Path
    space: Space
    rows: list
    others: list
    points: list
    gmid: tables.Table
    passives: tables.Table
    mismatch: tables.Table
    resistors: tables.Table
    splits: tables.Table
    junctions: tables.Table
    wiring: Wiring
    checksums: dict
    forms: dict = field(default_factory=dict)

    @property
    def typical(self) -> Point:
        """The mismatch tables' corner: the specification's first, at its own vcm."""
        return self.points[0]


def checksum(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def context(kit_name: str, root: Path | str = ".") -> Context:
    root = Path(root)
    try:
        kit = kits.kit(kit_name)
    except kits.KitError as error:
        raise SizerError(str(error)) from None
    space = SPACES[kit.design]
    rows, others = read_rows(kit, root)
    try:
        corners = config.bench_corners(kit, root)
    except config.ConfigError as error:
        raise SizerError(str(error)) from None
    vcms = sorted({value for row in rows for value in row.vcm if value is not None})
    points = [Point(corner, float(corner.params["vcm"]), False) for corner in corners]
    points += [Point(corner, value, True) for corner in corners for value in vcms]
    if corners[0].process != "tt":
        raise SizerError(f"the specification's first corner is {corners[0].name}; the offset rows run at a typical one")

    folder = root / "tables" / kit.design
    loaded, checksums = {}, {}
    for name in ("gmid", "passives", "mismatch", "resistors", "splits", "junctions"):
        path = folder / f"{name}.npz"
        try:
            loaded[name] = tables.load(path, name)
        except tables.TableError as error:
            raise SizerError(f"table {name}: {error}") from None
        checksums[name] = checksum(path)
    missing = [point.corner.device_corner for point in points
               if point.corner.device_corner not in loaded["gmid"].axes["corner"]]
    if missing:
        raise SizerError(f"the gmid table has no corner {missing[0]}")
    found = Context(kit, root, space, rows, others, points, wiring=drawn_wiring(kit, root), checksums=checksums,
                    **loaded)
    found.forms = {corner.name: ctle.passive_forms(found.passives, corner.name) for corner in corners}
    return found


# Bias points over arrays of sizes

@dataclass
class Biased:
    """Bias at every point for arrays of pair width, tail fingers and loads; each value is shaped
    (points, candidates)."""
    pair: dict
    tail: dict
    rd: np.ndarray
    c_load_resistor: np.ndarray
    supply: np.ndarray
    headroom: np.ndarray
    pair_length: float = 0.0
    pair_fingers: np.ndarray | float = 0.0
    tail_fingers: np.ndarray | float = 0.0
    pair_width: np.ndarray | float = 0.0


def bias(context: Context, pair_length: float, pair_width, tail_fingers, load_width: float, load_length,
         load_units, pair_fingers=None) -> Biased:
    """Bias at every point; pair_fingers sets the drawn rows the wiring runs along, and is taken from
    the widest drawable finger where not given."""
    space = context.space
    pair_width, tail_fingers, load_length, load_units = np.broadcast_arrays(
        *(np.atleast_1d(np.asarray(value, dtype=float)) for value in (pair_width, tail_fingers, load_length,
                                                                      load_units)))
    names = ctle.QUANTITIES + ("current", "vsb", "vds")
    pair = {name: [] for name in names}
    tail = {name: [] for name in names}
    rd, c_load_resistor, supply, headroom = [], [], [], []
    for point in context.points:
        forms = context.forms[point.corner.name]
        resistance = forms.resistance(load_width, load_length) / load_units
        found = ctle.solve_bias(context.gmid, point.corner.device_corner, point.corner.vdd, point.vcm,
                                point.corner.params["ibias"], resistance, pair_length, pair_width,
                                space.tail_length, tail_fingers * space.tail_finger,
                                space.diode_fingers * space.tail_finger)
        for name in names:
            pair[name].append(getattr(found.pair, name))
            tail[name].append(getattr(found.tail, name))
        rd.append(resistance)
        c_load_resistor.append(load_units * forms.substrate(load_width, load_length) / 2)
        supply.append(found.supply_current)
        headroom.append(np.minimum(found.tail.vds - found.tail.vdsat, found.pair.vds - found.pair.vdsat))
    if pair_fingers is None:
        widest = {width: widest_finger(context, width) for width in set(pair_width.tolist())}
        pair_fingers = np.array([width / widest[width] for width in pair_width])
    stack = np.array
    return Biased({name: stack(value) for name, value in pair.items()},
                  {name: stack(value) for name, value in tail.items()},
                  stack(rd), stack(c_load_resistor), stack(supply), stack(headroom), pair_length,
                  np.broadcast_to(np.asarray(pair_fingers, dtype=float), pair_width.shape), tail_fingers, pair_width)


def widest_finger(context: Context, width: float) -> float:
    labels = split_labels(context, width)
    if not labels:
        return width
    return float(context.splits.header["finger_um"][labels[0]])


# Drawn-split correction of the pair

def correction(context: Context, pair_length: float, finger: float, biased: Biased, width) -> dict:
    """Ratio of the drawn split's gm, gmb, gds and capacitances to the gmid table's single finger at
    the same current density, VSB and VDS (the split table's own), at every point."""
    table = context.splits
    label = table_label(table, finger)
    at = split_module.split_table(table, context.kit.name, pair_length)
    drawn_width = float(table.header["total_width_um"])
    vds = float(table.header["vds"])
    names = ctle.QUANTITIES
    found = {name: np.ones(biased.rd.shape) for name in names}
    width = np.broadcast_to(np.asarray(width, dtype=float), biased.rd.shape[1:])
    for index, point in enumerate(context.points):
        corner = point.corner.device_corner
        density = biased.pair["current"][index] / width
        model = ctle.at_density(context.gmid, corner, pair_length, 0.0, vds, density)
        for column, value in enumerate(density):
            if not np.isfinite(value):
                for name in names:
                    found[name][index, column] = np.nan
                continue
            try:
                drawn = split_module.drawn_point(table, corner, at, label, value * drawn_width)
            except split_module.SplitError:
                for name in names:
                    found[name][index, column] = np.nan
                continue
            for name in names:
                found[name][index, column] = drawn[name] / drawn_width / model[name][column]
    return found


# Stage figures

def junction_excess(context: Context, corner: str, length: float, finger, fingers, bias, side: str) -> np.ndarray:
    """Junction capacitance of even finger counts of each finger width, less the gmid table's single
    finger of the same total width, for arrays of candidates. The excess is affine in the count, so
    it is taken from two and four fingers."""
    finger, fingers, bias = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                                  for value in (finger, fingers, bias)))
    if np.any(np.abs(fingers - 2 * np.round(fingers / 2)) > 1e-9) or np.any(fingers < 2):
        raise SizerError(f"the junction table holds even finger counts, not {sorted(set(fingers.tolist()))}")
    found = np.full(finger.shape, np.nan)
    try:
        for width in np.unique(finger):
            chosen = finger == width
            two, four = (junctions.excess(context.junctions, corner, length, float(width), count, bias[chosen], side)
                         for count in (2, 4))
            found[chosen] = two + (four - two) / 2 * (fingers[chosen] - 2)
    except junctions.JunctionError as error:
        raise SizerError(str(error)) from None
    return found


def stages(context: Context, biased: Biased, rs_length, cs_side, cs_units, rs_width: float,
           corrected: dict | None = None, layout: bool = True):
    """Half circuits at every point for candidates that broadcast over (bias, passives)."""
    pair_row, tail_row = (np.broadcast_to(value, biased.rd.shape[1:]) for value in
                          rows(context.kit, context.space, biased.pair_length, biased.pair_fingers,
                               biased.tail_fingers))
    space = context.space
    found = []
    for index, point in enumerate(context.points):
        forms = context.forms[point.corner.name]
        ratio = {name: 1.0 if corrected is None else corrected[name][index][:, None] for name in ctle.QUANTITIES}
        if not layout:
            ratio.update({name: 1.0 for name in ("cgs", "cgd", "cdd")})
        pair = ctle.Device(biased.pair["current"][index][:, None],
                           *(biased.pair[name][index][:, None] * ratio[name] for name in ctle.QUANTITIES),
                           vgs=0.0, vds=biased.pair["vds"][index][:, None], vsb=biased.pair["vsb"][index][:, None])
        wiring = context.wiring if layout else Wiring()

        # shared diffusions of the fingers as drawn, which the table's single finger does not have;
        # the drawn split already holds the pair's in the layout view
        corner = point.corner.device_corner
        tail_extra = junction_excess(context, corner, space.tail_length, space.tail_finger, biased.tail_fingers,
                                     biased.tail["vds"][index], "drain")[:, None]
        source_junction = pair.cdd - pair.cgd
        if not layout:
            finger = biased.pair_width / biased.pair_fingers
            vout = biased.pair["vds"][index] + biased.pair["vsb"][index]
            source_junction = source_junction + junction_excess(
                context, corner, biased.pair_length, finger, biased.pair_fingers, biased.pair["vsb"][index],
                "source")[:, None]
            pair = dataclasses.replace(pair, cdd=pair.cdd + junction_excess(
                context, corner, biased.pair_length, finger, biased.pair_fingers, vout, "drain")[:, None])
        cout = (point.corner.params["cload"] + pair.cdd - pair.cgd + biased.c_load_resistor[index][:, None]
                + wiring.output(pair_row)[:, None])
        csource = (biased.tail["cdd"][index][:, None] + tail_extra + source_junction
                   + wiring.source(pair_row, tail_row)[:, None])
        found.append(ctle.Stage(pair, biased.tail["gds"][index][:, None], biased.rd[index][:, None],
                                forms.resistance(rs_width, rs_length)[None, :],
                                (cs_units * forms.mim(cs_side, cs_side))[None, :], cout, csource))
    return found


def subset(stage: ctle.Stage, rows) -> ctle.Stage:
    """The stages of some bias rows."""
    def pick(value):
        value = np.asarray(value)
        return value[rows] if value.ndim and value.shape[0] > 1 else value

    pair = ctle.Device(*(pick(getattr(stage.pair, name)) for name in ctle.Device.__dataclass_fields__))
    return ctle.Stage(pair, *(pick(getattr(stage, name)) for name in ("tail_gds", "rd", "rs", "cs", "cout",
                                                                        "csource")))


def band_figures(stage: ctle.Stage) -> dict:
    """DC gain, peaking and flatness only, for the coarse pass."""
    curve = 20 * np.log10(np.abs(stage.gain(BAND)))
    total = curve + ctle.channel_db(BAND)
    dc_db = 20 * np.log10(stage.dc_gain)
    return {"dc_gain_db": dc_db, "peaking_db": curve[..., -1] - dc_db,
            "flat_db": total.max(axis=-1) - total.min(axis=-1)}


FIGURE_KEYS = {"ac.dc_gain_db": "dc_gain_db", "ac.peaking_db": "peaking_db", "ac.bw_ghz": "bw_ghz",
               "ac.idd_ma": "idd_ma", "ac.flat_db": "flat_db"}


def row_margins(context: Context, figures: list, offset_mv) -> dict:
    """Smallest margin of each row over its points; a row whose figure was not computed is left out."""
    found = {}
    for row in context.rows:
        if row.figure == OFFSET:
            value = offset_mv if row.statistic == "sigma" else 3 * offset_mv
            found[row.name] = row.fraction(value)
            continue
        key = FIGURE_KEYS[row.figure]
        values = [row.fraction(figures[index][key]) for index, point in enumerate(context.points)
                  if key in figures[index] and applies(row, point)]
        if values:
            found[row.name] = np.minimum.reduce(values)
    return found


def applies(row: config.Row, point: Point) -> bool:
    """A row without a sweep holds at each corner's own vcm, a swept row at its listed values."""
    if row.vcm == (None,):
        return not point.swept
    return point.swept and any(abs(point.vcm - value) < 1e-9 for value in row.vcm)


def smallest(margins: dict):
    values = np.minimum.reduce(list(margins.values()))
    return np.where(np.isfinite(values), values, -np.inf)


# Offset from the mismatch tables

def axis_index(table: tables.Table, axis: str, value: float) -> int:
    try:
        return table.index(axis, value)
    except tables.TableError as error:
        raise SizerError(str(error)) from None


def along_density(table: tables.Table, quantity: str, length: float, finger: float, bias_name: str, density):
    """A mismatch quantity at a current density, interpolated in 1/sqrt(finger width) between the
    table's fingers; NaN outside the table."""
    held = [axis_index(table, "length_um", length)]
    fingers = table.axis("finger_um")
    if not fingers[0] - 1e-9 <= finger <= fingers[-1] + 1e-9:
        return np.full(np.shape(density), np.nan)
    upper = int(np.clip(np.searchsorted(fingers, finger), 1, len(fingers) - 1))
    weights = (1 / math.sqrt(fingers[upper - 1]) - 1 / math.sqrt(finger)) / (
        1 / math.sqrt(fingers[upper - 1]) - 1 / math.sqrt(fingers[upper]))
    side = table.index("bias", bias_name)
    value = 0.0
    for index, weight in ((upper - 1, 1 - weights), (upper, weights)):
        current = table["id_w"][held[0], index, side]
        live = current > 0
        live &= np.concatenate(([True], np.diff(current) > 0))
        log_current = np.log(current[live])
        target = np.log(np.asarray(density, dtype=float))
        inside = (target >= log_current[0]) & (target <= log_current[-1])
        value = value + weight * np.where(inside, np.interp(target, log_current, table[quantity][held[0], index,
                                                                                                   side][live]),
                                          np.nan)
    return value


def resistor_mismatch(table: tables.Table, width: float, length) -> np.ndarray:
    """sigma(dR/R) of a pair of resistors of one unit each, head and body apart: the head's absolute
    spread is interpolated in length, the body's variance likewise."""
    held = [axis_index(table, "width_um", width)]
    lengths = table.axis("length_um")
    resistance = table["r"][held[0]]
    head = table["sigma_head_dr"][held[0]] * resistance
    body = (table["sigma_body_dr"][held[0]] * resistance) ** 2
    length = np.asarray(length, dtype=float)
    inside = (length >= lengths[0] - 1e-9) & (length <= lengths[-1] + 1e-9)
    found = np.sqrt(np.interp(length, lengths, head) ** 2 + np.interp(length, lengths, body)) / np.interp(
        length, lengths, resistance)
    return np.where(inside, found, np.nan)


def offset_terms(context: Context, pair_length: float, finger: float, fingers, stage, tail_fingers,
                 tail_current, load_width: float, load_length, load_units) -> dict:
    """Input-referred offset sigma in mV and its three terms at the candidate's own finger width (the
    table's sides hold four fingers, so a side of N fingers scales by sqrt(4/N)):
    - pair: sigma of dVGS;
    - tail: dI/I moves the sources apart by I RS/2, which the gates must follow with
      (gm + gmb + gds)/gm of it, that is (ID/gm)(D - 1) with D = 1 + gm RS/2 when gmb and gds vanish;
    - load: dR/R gives I RD at the output, over the DC gain, that is (ID/gm) D likewise.
    The stage's own gds and gmb stay in both weights, with the resistor head and body apart."""
    table = context.mismatch
    per_side = float(table.header["fingers_per_side"])
    space = context.space
    pair = stage.pair
    current = pair.current
    pair_term = along_density(table, "sigma_dvgs", pair_length, finger, "pair", current / (fingers * finger))
    pair_term = pair_term * np.sqrt(per_side / fingers)
    sigma_di = along_density(table, "sigma_di", space.tail_length, space.tail_finger, "tail",
                             tail_current / (tail_fingers * space.tail_finger)) * np.sqrt(per_side / tail_fingers)
    tail_weight = current * stage.source_resistance * (pair.gm + pair.gmb + pair.gds) / pair.gm
    sigma_dr = resistor_mismatch(context.resistors, load_width, load_length) / np.sqrt(load_units)
    load_weight = current * stage.rd / stage.dc_gain
    tail, load = sigma_di * tail_weight, sigma_dr * load_weight
    total = np.sqrt(pair_term ** 2 + tail ** 2 + load ** 2)
    return {"pair_mv": pair_term * 1e3, "tail_mv": tail * 1e3, "load_mv": load * 1e3, "total_mv": total * 1e3,
            "sigma_di": sigma_di, "sigma_dr": sigma_dr, "tail_weight_mv": tail_weight * 1e3,
            "load_weight_mv": load_weight * 1e3}


# Candidate splits

def split_labels(context: Context, width: float) -> list[str]:
    """Splits the common-centroid row can draw at a total width: a whole number of fingers in ABBA
    units, within the mismatch table's finger widths and off the model's bin edges."""
    table = context.splits
    fingers = context.mismatch.axis("finger_um")
    found = []
    for label in table.axes["split"]:
        finger = float(table.header["finger_um"][label])
        count = width / finger
        if abs(count - round(count)) > 1e-6 or round(count) % context.space.fingers_step:
            continue
        if not fingers[0] - 1e-9 <= finger <= fingers[-1] + 1e-9:
            continue
        if any(abs(finger - edge) < context.space.bin_clearance for edge in context.space.bin_edges):
            continue
        found.append(label)
    return sorted(found, key=lambda label: -float(table.header["finger_um"][label]))


@dataclass
class SplitChoice:
    label: str
    fingers: int
    finger: float
    table: list            # split_module.Candidate for every drawable split
    offsets: dict          # total offset sigma by label, mV
    kept: list             # labels that keep the offset target


def choose_split(context: Context, design: dict, typical: dict, strict: bool = True) -> SplitChoice:
    """The drawable split with the widest stage bandwidth among those that keep the offset target;
    it must not sit at an end of the drawable range."""
    width = design["pair_width"]
    labels = split_labels(context, width)
    if len(labels) < 3:
        raise SizerError(f"{width:g} um has {len(labels)} drawable splits; an interior choice needs three")
    found = split_module.evaluate(context.splits, context.kit.name, context.typical.corner.device_corner,
                                  design["pair_length"], typical["current"], width, typical["rd"],
                                  typical["cout"], labels)
    offsets = {}
    for item in found:
        offsets[item.label] = float(np.ravel(offset_terms(
            context, design["pair_length"], item.finger_width, item.fingers, typical["stage"],
            design["tail_fingers"], typical["tail_current"], design["load_width"], design["load_length"],
            design["load_units"])["total_mv"])[0])
    kept = [item for item in found if offsets[item.label] <= OFFSET_TARGET_MV]
    if not kept:
        raise SizerError(f"no split of {width:g} um keeps {OFFSET_TARGET_MV} mV of offset sigma")
    label = split_module.ranking(kept, "bandwidth")[0]
    chosen = next(item for item in found if item.label == label)
    ends = (found[0].fingers, found[-1].fingers)
    if chosen.fingers in ends and strict:
        raise SizerError(f"the best split {label} sits at an end of the drawable range "
                         f"{found[0].label} to {found[-1].label}, so the range and not the trade sets it")
    return SplitChoice(label, chosen.fingers, chosen.finger_width, found, offsets, [item.label for item in kept])


# Whole evaluation of one design

@dataclass
class Result:
    design: dict
    split: SplitChoice | None
    figures: dict          # point key: figure: value
    margins: dict          # row: smallest margin
    offset: dict
    headroom: float
    smallest: float
    worst_row: str
    stages: list = field(default_factory=list, repr=False)     # half circuit at every point
    biased: Biased | None = field(default=None, repr=False)


def evaluate(context: Context, design: dict, layout: bool = True, grid=ctle.GRID,
             split: SplitChoice | None = None, strict: bool = True) -> Result:
    """Every figure of one design at every point in one view, with the split chosen here unless
    given. With strict False a split at an end of the drawable range is kept, for the report."""
    view = "layout" if layout else "schematic"
    return evaluate_views(context, design, (view,), grid, split, strict)[view]


def evaluate_views(context: Context, design: dict, views: tuple, grid=ctle.GRID, split: SplitChoice | None = None,
                   strict: bool = True) -> dict:
    """One design in each of the views, on one bias point and one split; a split not given is chosen
    in the first view."""
    biased = bias(context, design["pair_length"], design["pair_width"], design["tail_fingers"],
                  design["load_width"], design["load_length"], design["load_units"],
                  None if split is None else split.fingers)
    if not np.all(np.isfinite(biased.rd)) or not np.all(np.isfinite(biased.pair["gm"])):
        bad = next(point.key for index, point in enumerate(context.points) if not np.isfinite(biased.pair["gm"][index, 0]))
        raise SizerError(f"the bias point at {bad} lies outside the gmid table or did not settle")
    rs, side, units = (np.array([design[name]]) for name in ("rs_length", "cs_side", "cs_units"))
    tail_current = float(biased.tail["current"][0, 0])

    # split at the typical point, from the uncorrected stage
    if split is None:
        plain = stages(context, biased, rs, side, units, design["rs_width"], None, views[0] == "layout")[0]
        typical = {"current": float(biased.pair["current"][0, 0]), "rd": float(biased.rd[0, 0]),
                   "cout": float(plain.cout[0, 0] - (plain.pair.cdd - plain.pair.cgd)[0, 0]),
                   "stage": plain, "tail_current": tail_current}
        split = choose_split(context, design, typical, strict)
        biased.pair_fingers = np.full(biased.rd.shape[1:], float(split.fingers))
    corrected = correction(context, design["pair_length"], split.finger, biased, design["pair_width"])

    found = {}
    for view in views:
        staged = stages(context, biased, rs, side, units, design["rs_width"], corrected, view == "layout")
        figures = []
        for index, stage in enumerate(staged):
            values = {name: float(value[0, 0]) for name, value in ctle.response(stage, grid).items()}
            values["idd_ma"] = float(biased.supply[index, 0]) * 1e3
            values["headroom_v"] = float(biased.headroom[index, 0])
            values["degeneration"] = float(stage.degeneration[0, 0])
            values["zero_mhz"] = float(stage.zero[0, 0]) / 1e6
            figures.append(values)
        offset = {name: float(np.ravel(value)[0]) for name, value in offset_terms(
            context, design["pair_length"], split.finger, split.fingers, staged[0], design["tail_fingers"],
            tail_current, design["load_width"], design["load_length"], design["load_units"]).items()}
        margins = {name: float(value) for name, value in row_margins(context, figures, offset["total_mv"]).items()}
        headroom = min(value["headroom_v"] for value in figures)
        worst = min(margins, key=lambda name: (margins[name] if math.isfinite(margins[name]) else -math.inf))
        least = margins[worst] if math.isfinite(margins[worst]) else -math.inf
        if not headroom >= HEADROOM_V:
            least = -math.inf
        found[view] = Result(design, split, {point.key: figures[index] for index, point in enumerate(context.points)},
                             margins, offset, headroom, least, worst, staged, biased)
    return found


@dataclass
class Judged:
    """One design in both views; a row's margin is the smaller of the two."""
    views: dict            # view: Result

    @property
    def layout(self) -> Result:
        return self.views["layout"]

    @property
    def design(self) -> dict:
        return self.layout.design

    @property
    def split(self) -> SplitChoice:
        return self.layout.split

    @property
    def offset(self) -> dict:
        return self.layout.offset

    @property
    def margins(self) -> dict:
        return {name: min(result.margins[name] for result in self.views.values()) for name in self.layout.margins}

    @property
    def worst_view(self) -> str:
        return min(self.views, key=lambda view: self.views[view].smallest)

    @property
    def worst_row(self) -> str:
        return self.views[self.worst_view].worst_row

    @property
    def smallest(self) -> float:
        return min(result.smallest for result in self.views.values())


def judge(context: Context, design: dict, grid=ctle.GRID, split: SplitChoice | None = None,
          strict: bool = True) -> Judged:
    """One design in both views, with the split chosen from the drawn block."""
    found = evaluate_views(context, design, ("layout", "schematic"), grid, split, strict)
    return Judged({view: found[view] for view in VIEWS})


# The search

@dataclass
class Search:
    best: Judged
    candidates: int
    coarse: int
    shortlisted: int
    refined: int
    rejected: dict
    seconds: float


def view_figures(views: dict, biased: Biased, figures) -> dict:
    """The figures of each view's stages at every point, with the supply current, for arrays of
    candidates."""
    found = {}
    for view, staged in views.items():
        found[view] = []
        for index, stage in enumerate(staged):
            values = figures(stage)
            values["idd_ma"] = np.broadcast_to(biased.supply[index][:, None] * 1e3, values["dc_gain_db"].shape)
            found[view].append(values)
    return found


def coarse(context: Context, pair_length: float, load_width: float, progress) -> tuple[list, int]:
    """Every combination of the coarse grid at one pair length and load width, by its smallest margin
    over the rows the band computes; returns (margin, design) for the best of them and the count."""
    space = context.space
    grid = np.array(np.meshgrid(space.pair_widths, space.tail_fingers, space.load_lengths, space.load_units,
                                indexing="ij")).reshape(4, -1)
    biased = bias(context, pair_length, *grid[:2], load_width, *grid[2:])
    passives = np.array(np.meshgrid(space.rs_lengths, space.cs_sides, space.cs_units, indexing="ij")).reshape(3, -1)
    rs_width = load_width
    views = {view: stages(context, biased, passives[0], passives[1], passives[2], rs_width, None, view == "layout")
             for view in VIEWS}
    figures = view_figures(views, biased, band_figures)

    # offset with the widest drawable finger, a bound the split choice can only raise
    typical = views["layout"][0]
    offset = np.full(typical.dc_gain.shape, np.nan)
    for width in space.pair_widths:
        labels = split_labels(context, width)
        if not labels:
            continue
        finger = float(context.splits.header["finger_um"][labels[0]])
        columns = grid[0] == width
        offset[columns] = offset_terms(
            context, pair_length, finger, width / finger, subset(typical, columns), grid[1][columns, None],
            biased.tail["current"][0][columns, None], load_width, grid[2][columns, None],
            grid[3][columns, None])["total_mv"]
    margins = np.minimum.reduce([smallest(row_margins(context, figures[view], offset)) for view in VIEWS])
    margins = np.where(np.min(biased.headroom, axis=0)[:, None] >= HEADROOM_V, margins, -np.inf)
    order = np.argsort(-margins, axis=None)[:SHORTLIST]
    chosen = []
    for flat in order:
        column, row = np.unravel_index(flat, margins.shape)
        if not np.isfinite(margins[column, row]):
            break
        chosen.append((float(margins[column, row]), {
            "pair_length": pair_length, "pair_width": float(grid[0][column]),
            "tail_fingers": int(grid[1][column]), "load_width": load_width, "load_length": float(grid[2][column]),
            "load_units": int(grid[3][column]), "rs_width": rs_width, "rs_length": float(passives[0][row]),
            "cs_side": float(passives[1][row]), "cs_units": int(passives[2][row])}))
    progress(f"  L = {pair_length:g} um, load width {load_width:g} um: {margins.size} candidates, best coarse "
             f"margin {chosen[0][0] if chosen else float('nan'):+.3f}")
    return chosen, int(margins.size)


def refine(context: Context, result: Result, progress) -> tuple[Result, int]:
    """Steps of the load length, RS and the MIM side around a design, with its split held."""
    space = context.space
    design = result.design
    loads = np.round(design["load_length"] + space.length_step * np.arange(-10, 11), 6)
    rs = np.round(design["rs_length"] + space.length_step * np.arange(-10, 11), 6)
    sides = np.round(design["cs_side"] + space.side_step * np.arange(-4, 5), 6)
    loads, rs, sides = loads[loads > 0], rs[rs > 0], sides[sides > 0]
    biased = bias(context, design["pair_length"], design["pair_width"], design["tail_fingers"],
                  design["load_width"], loads, design["load_units"], result.split.fingers)
    corrected = correction(context, design["pair_length"], result.split.finger, biased, design["pair_width"])
    passives = np.array(np.meshgrid(rs, sides, indexing="ij")).reshape(2, -1)
    views = {view: stages(context, biased, passives[0], passives[1], np.full(passives.shape[1], design["cs_units"]),
                          design["rs_width"], corrected, view == "layout") for view in VIEWS}
    figures = view_figures(views, biased, lambda stage: ctle.response(stage, SEARCH_GRID))
    typical = views["layout"][0]
    offset = offset_terms(context, design["pair_length"], result.split.finger, result.split.fingers, typical,
                          design["tail_fingers"], biased.tail["current"][0][:, None], design["load_width"],
                          loads[:, None], design["load_units"])["total_mv"]
    margins = np.minimum.reduce([smallest(row_margins(context, figures[view], offset)) for view in VIEWS])
    margins = np.where(np.min(biased.headroom, axis=0)[:, None] >= HEADROOM_V, margins, -np.inf)
    column, row = np.unravel_index(int(np.argmax(margins)), margins.shape)
    tuned = dict(design, load_length=float(loads[column]), rs_length=float(passives[0][row]),
                 cs_side=float(passives[1][row]))
    best = judge(context, tuned, split=result.split)
    progress(f"  refined over {margins.size} steps: load {tuned['load_length']:g} um, RS {tuned['rs_length']:g} um, "
             f"MIM side {tuned['cs_side']:g} um, smallest margin {best.smallest:+.3f} ({best.worst_row}, "
             f"{best.worst_view})")
    return best, int(margins.size)


def search(context: Context, progress=print) -> Search:
    start = time.process_time()
    space = context.space
    lengths = [value for value in context.splits.axis("length_um")
               if np.any(np.abs(context.gmid.axis("length_um") - value) < 1e-9)]
    progress(f"searching pair L {', '.join(f'{value:g}' for value in lengths)} um over "
             f"{len(context.points)} points ({len({point.corner.name for point in context.points})} corners)")
    shortlist, total = [], 0
    for length in lengths:
        for width in space.load_widths:
            found, count = coarse(context, float(length), width, progress)
            shortlist += found
            total += count
    shortlist.sort(key=lambda item: -item[0])
    shortlist = shortlist[:SHORTLIST]
    progress(f"whole response and split choice for the best {len(shortlist)} of {total} coarse candidates")
    rejected, results = {}, []
    for _, design in shortlist:
        try:
            results.append(judge(context, design, grid=SEARCH_GRID))
        except (SizerError, split_module.SplitError, gate.GateError) as error:
            reason = str(error).split(":")[0] if "sits at an end" not in str(error) else "split at an end"
            rejected[reason] = rejected.get(reason, 0) + 1
    if not results:
        raise SizerError(f"no shortlisted candidate has a split: {rejected}")
    results.sort(key=lambda item: -item.smallest)
    best, refined = refine(context, results[0], progress)
    if best.smallest < results[0].smallest:
        best = judge(context, results[0].design, split=results[0].split)
    return Search(best, total + refined, total, len(shortlist), refined, rejected, time.process_time() - start)


# Sizes file

def pair_unit(fingers: int) -> int:
    """Fingers of one pair unit: the layout interleaves both sides' units in groups of eight
    (ABBABAAB), each unit on its own island, so a side must fill whole groups."""
    if fingers % (4 * PAIR_UNIT):
        raise SizerError(f"{fingers} fingers a side cannot be drawn in groups of eight units of "
                         f"{PAIR_UNIT} fingers")
    return PAIR_UNIT


def devices(context: Context, result: Result) -> dict:
    space, design, chosen = context.space, result.design, result.split
    pair = {"model": space.nfet, "w": chosen.finger, "l": design["pair_length"]}
    tail = {"model": space.nfet, "w": space.tail_finger, "l": space.tail_length}
    load = {"model": space.resistor, "w": design["load_width"], "l": design["load_length"]}
    side = design["cs_side"]
    return {
        "M1": dict(pair, fingers=chosen.fingers), "M2": dict(pair, fingers=chosen.fingers),
        "MD1": dict(pair, fingers=3 * pair_unit(chosen.fingers)),
        "M3": dict(tail, fingers=design["tail_fingers"]), "M4": dict(tail, fingers=design["tail_fingers"]),
        "M5": dict(tail, fingers=space.diode_fingers), "MD2": dict(tail, fingers=2),
        "RD1": dict(load, units=design["load_units"]), "RD2": dict(load, units=design["load_units"]),
        "RDD": dict(load, units=2),
        "RS": {"model": space.resistor, "w": design["rs_width"], "l": design["rs_length"], "units": 1},
        "CS": {"model": space.capacitor, "w": side, "l": side, "units": design["cs_units"]},
    }


def number(value) -> str:
    return repr(round(float(value), 4)) if isinstance(value, float) else str(value)


def sizes_text(context: Context, found: Search, command: str) -> str:
    result = found.best
    lines = [f"# CTLE sizes, {context.kit.name}", "#",
             f"# Generated by {command} (tayfin/sizer.py): the search's best design with its",
             "# predicted figures. Do not edit: change the sizer or the specification and run it again.",
             "# The schematic generator and the layout script both read this file. MOS widths are",
             "# per finger, in um.", "",
             f'kit = "{context.kit.name}"', 'cell = "ctle"', f'origin = "{command}"', ""]
    for name, values in devices(context, result).items():
        lines.append(f"[device.{name}]")
        lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {number(value)}"
                  for key, value in values.items()]
        lines.append("")
    lines += ["# drawing of the rows: pair units interleaved in groups of eight, tail units of two fingers",
              "[layout]", f"pair_unit_fingers = {pair_unit(result.split.fingers)}", "tail_unit_fingers = 2", "",
              "# checksums of the tables the search read", "[tables]"]
    lines += [f'{name} = "{value}"' for name, value in context.checksums.items()]
    lines += ["", "# the search", "[search]", f"candidates = {found.candidates}",
              f"smallest_margin = {number(result.smallest)}", f'worst_row = "{result.worst_row}"',
              f'worst_view = "{result.worst_view}"',
              f'split = "{result.split.label}"', f'wiring = "{context.wiring.origin}"',
              f"wiring_output_f_per_um = {context.wiring.output_per_um:.4e}",
              f"wiring_source_f_per_um = {context.wiring.source_per_um:.4e}"]
    lines += [f"offset_{name} = {number(value)}" for name, value in result.offset.items()]
    for view, judged in result.views.items():
        for key, values in judged.figures.items():
            lines += ["", f"[prediction.{view}.{key.replace(' vcm=', '_vcm_').replace('.', 'p')}]"]
            lines += [f"{name} = {number(value)}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


# Reports

def split_report(choice: SplitChoice, table: tables.Table, pair_length: float, corner: str) -> str:
    lines = ["| Split | N_F | W_F um | Rg ohm | fT GHz | fmax GHz | NFmin dB | VIP3 V | stage GHz | offset mV |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    at = split_module.split_table(table, table.header["kit"], pair_length)
    column = table.index("corner", corner)
    for item in choice.table:
        index = table.index("split", table_label(table, item.finger_width))
        current = table["id"][column, at, index]
        live = current > 1e-6
        target = item.gm  # gm at the pair's bias, scaled to the table's width for the lookups
        scale = float(table.header["total_width_um"]) / (item.fingers * item.finger_width)
        gm_table = table["gm"][column, at, index][live]
        order = np.argsort(gm_table)
        nfmin = float(np.interp(target * scale, gm_table[order], table["nfmin"][column, at, index][live][order]))
        vip3 = float(np.interp(target * scale, gm_table[order], table["vip3"][column, at, index][live][order]))
        mark = " (chosen)" if item.label == choice.label else ("" if item.label in choice.kept else " (offset)")
        lines.append(f"| {item.label}{mark} | {item.fingers} | {item.finger_width:g} | {item.rg:.2f} | "
                     f"{item.ft / 1e9:.2f} | {item.fmax / 1e9:.2f} | {nfmin:.3f} | {vip3:.3f} | "
                     f"{item.bandwidth / 1e9:.3f} | {choice.offsets[item.label]:.3f} |")
    return "\n".join(lines)


def table_label(table: tables.Table, finger: float) -> str:
    return next(label for label in table.axes["split"] if abs(float(table.header["finger_um"][label]) - finger) < 1e-9)


def prediction_report(context: Context, result: Judged) -> str:
    keys = ("dc_gain_db", "peaking_db", "peak_ghz", "bw_ghz", "idd_ma", "flat_db", "headroom_v")
    lines = ["| View | Point | " + " | ".join(keys) + " |", "|---" * (len(keys) + 2) + "|"]
    for view, judged in result.views.items():
        for key, values in judged.figures.items():
            lines.append(f"| {view} | {key} | " + " | ".join(f"{values[name]:.3f}" for name in keys) + " |")
    lines += ["", "| Row | " + " | ".join(f"Margin, {view}" for view in result.views) + " |",
              "|---" * (len(result.views) + 1) + "|"]
    lines += [f"| {name} | " + " | ".join(f"{judged.margins[name]:+.3f}" for judged in result.views.values()) + " |"
              for name in result.margins]
    lines.append(f"| offset sigma | {result.offset['total_mv']:.3f} mV: pair {result.offset['pair_mv']:.3f}, "
                 f"tail {result.offset['tail_mv']:.3f}, load {result.offset['load_mv']:.3f} |")
    lines.append("")
    lines.append(f"Rows the sizer does not predict: {', '.join(context.others)}")
    return "\n".join(lines)


def size(kit_name: str, root: Path | str = ".", out: Path | str | None = None, progress=print) -> Path:
    """Search the kit's space and write the sizes file."""
    root = Path(root)
    found_context = context(kit_name, root)
    found = search(found_context, progress)
    result = found.best
    if not math.isfinite(result.smallest):
        raise SizerError("the best design keeps no finite margin")
    progress("")
    progress(split_report(result.split, found_context.splits, result.design["pair_length"],
                          found_context.typical.corner.device_corner))
    progress("")
    progress(prediction_report(found_context, result))
    progress("")
    progress(f"{found.candidates} candidates in {found.seconds:.1f} s of processor time "
             f"(coarse {found.coarse}, shortlisted {found.shortlisted}, refinement {found.refined}); "
             f"shortlisted designs set aside: {found.rejected or 'none'}")
    command = f"tayfin size --kit {found_context.kit.design}"
    path = Path(out) if out else root / "design" / found_context.kit.design / "ctle.sizes.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizes_text(found_context, found, command))
    sizes_file.read(path)
    progress(f"wrote {path}")
    return path


# A sizes file through the same evaluation

def design_of(sizes: sizes_file.Sizes) -> tuple[dict, SplitChoice]:
    """The search's variables of a sizes file, and its split."""
    devices = sizes.devices
    pair, tail, load, degeneration, capacitor = (devices[name] for name in ("M1", "M3", "RD1", "RS", "CS"))
    if capacitor.w != capacitor.l:
        raise SizerError(f"{sizes.path}: the sizer draws square MIM units, not {capacitor.w} by {capacitor.l} um")
    design = {"pair_length": pair.l, "pair_width": pair.w * pair.fingers, "tail_fingers": tail.fingers,
              "load_width": load.w, "load_length": load.l, "load_units": load.units, "rs_width": degeneration.w,
              "rs_length": degeneration.l, "cs_side": capacitor.w, "cs_units": capacitor.units}
    return design, SplitChoice(f"{pair.w:g}x{pair.fingers}", pair.fingers, pair.w, [], {}, [])


def predict(context: Context, sizes: sizes_file.Sizes, layout: bool = False) -> Result:
    """Every figure of a sizes file at every point; with layout False, as its schematic: no wiring and
    the model's capacitances, the drawn split's gm, gmb and gds kept."""
    space = context.space
    for name, width in (("M3", space.tail_finger), ("M5", space.tail_finger)):
        device = sizes.devices[name]
        if abs(device.w - width) > 1e-9 or abs(device.l - space.tail_length) > 1e-9:
            raise SizerError(f"{sizes.path}: {name} is {device.w:g}/{device.l:g} um; the sizer's space draws "
                             f"{width:g}/{space.tail_length:g} um")
    if sizes.devices["M5"].fingers != space.diode_fingers:
        raise SizerError(f"{sizes.path}: M5 has {sizes.devices['M5'].fingers} fingers, the space {space.diode_fingers}")
    design, chosen = design_of(sizes)
    return evaluate(context, design, layout=layout, split=chosen)


# Predictions held against both views

def simulate(context: Context, view: str, jobs: int, progress=print) -> dict:
    """The ac bench's figures at every point of one view from signoff sim: the schematic, or the
    extracted layout."""
    expected = {row.name: [point.key for point in context.points if applies(row, point)]
                for row in context.rows if row.figure.startswith("ac.")}
    found = signoff_sim.run(f"signoff/ctle_{context.kit.design}.toml", "ac", f"build/predict/{view}", context.root,
                            jobs, schematic=view == "schematic", expected=expected, progress=progress)
    if found.missed:
        progress(f"{view}: rows signoff sim reports missed: {', '.join(found.missed)}")
    return {point.key: found.figures(point.key) for point in context.points}


def check(kit_name: str = "sky130", root=".", jobs: int = 4, progress=print) -> bool:
    """Predict the committed sizes at every point in both views and hold them against signoff sim on the
    schematic and on the extracted layout: DC gain within 1.5 dB and peak frequency within 25 percent."""
    root = Path(root)
    found_context = context(kit_name, root)
    design = sizes_file.read(root / "design" / found_context.kit.design / "ctle.sizes.toml")
    passed = True
    for view in VIEWS:
        predicted = predict(found_context, design, layout=view == "layout").figures
        rows = ctle.compare(predicted, simulate(found_context, view, jobs, progress))
        progress(f"{view}: {'point':26} {'gain':>7} {'sim':>7} {'error':>7} {'peak':>7} {'sim':>7} {'error':>7} "
                 f"{'peaking':>7} {'sim':>7} {'error':>7}")
        for row in rows:
            progress(f"{view}: {row['corner']:26} {row['gain']:7.2f} {row['gain_sim']:7.2f} {row['gain_error']:+7.2f} "
                     f"{row['peak']:7.3f} {row['peak_sim']:7.3f} {row['peak_error']:+7.1%} "
                     f"{row['peaking']:7.2f} {row['peaking_sim']:7.2f} {row['peaking_error']:+7.2f}"
                     f"{'' if row['passed'] else '  MISS'}")
        worst_gain = max(rows, key=lambda row: abs(row["gain_error"]))
        worst_peak = max(rows, key=lambda row: abs(row["peak_error"]))
        low, high = (min(row["peak_error"] for row in rows), max(row["peak_error"] for row in rows))
        progress(f"{view}: largest errors DC gain {worst_gain['gain_error']:+.2f} dB at {worst_gain['corner']}, "
                 f"peak frequency {worst_peak['peak_error']:+.1%} at {worst_peak['corner']} "
                 f"(from {low:+.1%} to {high:+.1%}); {sum(not row['passed'] for row in rows)} of {len(rows)} "
                 f"points missed")
        passed &= all(row["passed"] for row in rows)
    return passed


# The committed design's split, chosen again

def split_check(kit_name: str = "sky130", root=".", progress=print) -> bool:
    """Choose the split of the committed sizes again and hold it to the split they draw."""
    root = Path(root)
    found_context = context(kit_name, root)
    committed = sizes_file.read(root / "design" / found_context.kit.design / "ctle.sizes.toml")
    design, drawn = design_of(committed)
    progress(f"split of {committed.path}: {design['pair_width']:g} um at L = {design['pair_length']:g} um, "
             f"drawn as {drawn.label}")
    try:
        result = evaluate(found_context, design, grid=SEARCH_GRID, strict=False)
    except (SizerError, split_module.SplitError) as error:
        progress(f"MISS, {error}")
        return False
    choice = result.split
    progress(split_report(choice, found_context.splits, design["pair_length"],
                          found_context.typical.corner.device_corner))
    kept = [item for item in choice.table if item.label in choice.kept]
    progress(f"by fmax:            {' > '.join(split_module.ranking(choice.table, 'fmax'))}")
    progress(f"by stage bandwidth: {' > '.join(split_module.ranking(kept, 'bandwidth'))}")
    if choice.label != drawn.label:
        progress(f"MISS, chosen split changed: {choice.label} where the sizes file draws {drawn.label}")
        return False
    if choice.fingers in (choice.table[0].fingers, choice.table[-1].fingers):
        progress(f"MISS, the chosen split {choice.label} sits at an end of the drawable range")
        return False
    progress(f"chosen split {choice.label}, as the sizes file draws it, inside the drawable range")
    return True
