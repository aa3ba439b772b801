"""CTLE candidates: bias points and half circuits."""

import dataclasses
import hashlib
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import config, ctle, gate, junctions, kits, split as split_module, tables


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

# fingers of one island of the pair row; one unit for every candidate keeps the wiring of
# the drawn block, scaled along the row, true for the others
PAIR_UNIT = 4

# frequency grid of the coarse pass: the flatness band with 1 GHz
BAND = np.logspace(8, 9, 26)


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


def pair_unit(fingers: int) -> int:
    """Fingers of one pair unit: the layout interleaves both sides' units in groups of eight
    (ABBABAAB), each unit on its own island, so a side must fill whole groups."""
    if fingers % (4 * PAIR_UNIT):
        raise SizerError(f"{fingers} fingers a side cannot be drawn in groups of eight units of "
                         f"{PAIR_UNIT} fingers")
    return PAIR_UNIT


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
    instances: tables.Table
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
    for name in ("gmid", "passives", "mismatch", "instances", "resistors", "splits", "junctions"):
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


def table_label(table: tables.Table, finger: float) -> str:
    return next(label for label in table.axes["split"] if abs(float(table.header["finger_um"][label]) - finger) < 1e-9)


# Drawn-split correction of the pair

def drawn_ratio(splits: tables.Table, gmid: tables.Table, kit_name: str, corner: str, pair_length: float,
                finger: float, density) -> dict:
    """Ratio of the drawn split's gm, gmb, gds and capacitances to the gmid table's single finger at
    the same current densities, VSB and VDS (the split table's own), at one corner; NaN where either
    table holds none."""
    label = table_label(splits, finger)
    at = split_module.split_table(splits, kit_name, pair_length)
    drawn_width = float(splits.header["total_width_um"])
    vds = float(splits.header["vds"])
    density = np.asarray(density, dtype=float)
    model = ctle.at_density(gmid, corner, pair_length, 0.0, vds, density)
    found = {name: np.full(density.shape, np.nan) for name in ctle.QUANTITIES}
    for column, value in enumerate(density):
        if not np.isfinite(value):
            continue
        try:
            drawn = split_module.drawn_point(splits, corner, at, label, value * drawn_width)
        except split_module.SplitError:
            continue
        for name in ctle.QUANTITIES:
            found[name][column] = drawn[name] / drawn_width / model[name][column]
    return found


def correction(context: Context, pair_length: float, finger: float, biased: Biased, width) -> dict:
    """The drawn split's ratios at every point, shaped (points, candidates)."""
    width = np.broadcast_to(np.asarray(width, dtype=float), biased.rd.shape[1:])
    found = [drawn_ratio(context.splits, context.gmid, context.kit.name, point.corner.device_corner, pair_length,
                         finger, biased.pair["current"][index] / width) for index, point in enumerate(context.points)]
    return {name: np.array([ratio[name] for ratio in found]) for name in ctle.QUANTITIES}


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
