"""Checks of the committed sizes."""

import math
from pathlib import Path

from . import signoff_sim, sizes as sizes_file, split as split_module
from .candidates import Context, SizerError, context
from .sizer import SEARCH_GRID, VIEWS, applies, design_of, evaluate, predict
from .writer import split_report

# tolerances of the prediction: DC gain in dB, peak frequency as a fraction
GAIN_TOLERANCE_DB = 1.5
PEAK_TOLERANCE = 0.25


# Predictions held against both views

def compare(predicted: dict, simulated: dict) -> list[dict]:
    """DC gain and peak frequency of each corner against the simulation; every corner must be there."""
    rows = []
    for corner, figure in predicted.items():
        if corner not in simulated:
            raise SizerError(f"no simulated figures for corner {corner}")
        other = simulated[corner]
        for key in ("dc_gain_db", "peak_ghz", "peaking_db"):
            if key not in other:
                raise SizerError(f"the simulation of {corner} printed no {key}")
            if not (math.isfinite(figure[key]) and math.isfinite(other[key])):
                raise SizerError(f"{key} at {corner} is not finite")
        if not other["peak_ghz"] > 0:
            raise SizerError(f"the simulated peak at {corner} is {other['peak_ghz']} GHz")
        gain_error = figure["dc_gain_db"] - other["dc_gain_db"]
        peak_error = figure["peak_ghz"] / other["peak_ghz"] - 1
        rows.append({"corner": corner, "gain": figure["dc_gain_db"], "gain_sim": other["dc_gain_db"],
                     "gain_error": gain_error, "peak": figure["peak_ghz"], "peak_sim": other["peak_ghz"],
                     "peak_error": peak_error, "peaking": figure["peaking_db"], "peaking_sim": other["peaking_db"],
                     "peaking_error": figure["peaking_db"] - other["peaking_db"],
                     "passed": abs(gain_error) <= GAIN_TOLERANCE_DB and abs(peak_error) <= PEAK_TOLERANCE})
    return rows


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
        rows = compare(predicted, simulate(found_context, view, jobs, progress))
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
