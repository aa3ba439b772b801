"""CTLE sizer: search and split choice."""

import math
import time
from dataclasses import dataclass

import numpy as np

from . import config, ctle, gate, sizes as sizes_file, split as split_module
from .candidates import (OFFSET, OFFSET_TARGET_MV, Biased, Context, Point, SizerError, band_figures, bias,
                         correction, split_labels, stages, subset)
from .offset import offset_terms

# least VDS - VDSAT of the tails and the pair at every corner, VDSAT taken as 2 ID/gm
HEADROOM_V = 0.0

# how many coarse candidates go on to the split choice and the whole response
SHORTLIST = 40

# Every candidate is judged as the schematic is simulated (no wiring, the model's own device
# capacitances) and as the block is extracted (the drawn split and the drawn wiring), and must meet
# every row in both
VIEWS = ("schematic", "layout")

# frequency grid of the whole response after the coarse pass
SEARCH_GRID = np.logspace(7, 11.5, 451)


# Margins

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


# Split choice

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
        offsets[item.label] = max(float(np.ravel(offset_terms(
            context, design["pair_length"], item.finger_width, item.fingers, typical["stage"],
            design["tail_fingers"], typical["tail_current"], design["load_width"], design["load_length"],
            design["load_units"], layout)["total_mv"])[0]) for layout in (True, False))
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
            tail_current, design["load_width"], design["load_length"], design["load_units"],
            view == "layout").items()}
        margins = {name: float(value) for name, value in row_margins(context, figures, offset["total_mv"]).items()}
        headroom = min(value["headroom_v"] for value in figures)
        worst = min(margins, key=lambda name: (margins[name] if math.isfinite(margins[name]) else -math.inf))
        least = margins[worst] if math.isfinite(margins[worst]) else -math.inf
        if not headroom >= HEADROOM_V:
            least = -math.inf
        found[view] = Result(design, split, {point.key: figures[index] for index, point in enumerate(context.points)},
                             margins, offset, headroom, least, worst)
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

    # offset of each view with the widest drawable finger, a bound the split choice can only raise
    offset = {}
    for view in VIEWS:
        typical = views[view][0]
        offset[view] = np.full(typical.dc_gain.shape, np.nan)
        for width in space.pair_widths:
            labels = split_labels(context, width)
            if not labels:
                continue
            finger = float(context.splits.header["finger_um"][labels[0]])
            columns = grid[0] == width
            offset[view][columns] = offset_terms(
                context, pair_length, finger, width / finger, subset(typical, columns), grid[1][columns, None],
                biased.tail["current"][0][columns, None], load_width, grid[2][columns, None],
                grid[3][columns, None], view == "layout")["total_mv"]
    margins = np.minimum.reduce([smallest(row_margins(context, figures[view], offset[view])) for view in VIEWS])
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
    offset = {view: offset_terms(context, design["pair_length"], result.split.finger, result.split.fingers,
                                 views[view][0], design["tail_fingers"], biased.tail["current"][0][:, None],
                                 design["load_width"], loads[:, None], design["load_units"],
                                 view == "layout")["total_mv"] for view in VIEWS}
    margins = np.minimum.reduce([smallest(row_margins(context, figures[view], offset[view])) for view in VIEWS])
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
