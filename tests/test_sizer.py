"""CTLE sizer."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tayfin import candidates, config, ctle, kits, offset, sizer, sizes, split

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130" / "ctle.sizes.toml"
HAND = ROOT / "tests" / "cases" / "ctle_hand.sizes.toml"
LAYOUT_ONLY = ROOT / "tests" / "cases" / "ctle_d3c5e4a.sizes.toml"


@pytest.fixture(scope="module")
def context():
    return candidates.context("sky130", ROOT)


def row(name="peaking", figure="ac.peaking_db", minimum=6.0, maximum=None, unit="dB", statistic=""):
    return candidates.held(config.Row(name, figure, minimum, maximum, unit, statistic))


# Limits and margins

@pytest.mark.parametrize("item, inside, outside", [
    (row(), 6.01, 5.99),
    (row("flatness", "ac.flat_db", None, 3.0), 2.99, 3.01),
    (row("dc_gain", "ac.dc_gain_db", -6.0), -5.99, -6.01),
    (row("bandwidth", "ac.bw_ghz", 2.0, None, "GHz"), 2.01, 1.99),
    (row("supply_current", "ac.idd_ma", None, 4.0, "mA"), 3.99, 4.01),
    # the sigma row is held at the design target of 4.0 mV, not at its limit of 5
    (row("offset_sigma", "offset.vos_mv", None, 5.0, "mV", "sigma"), 3.99, 4.01),
    (row("offset_3sigma", "offset.vos_mv", -15.0, 15.0, "mV", "3sigma"), 14.99, 15.01),
])
def test_a_case_just_past_each_limit(item, inside, outside):
    assert item.fraction(inside) > 0
    assert item.fraction(outside) < 0


def test_a_db_margin_is_the_ratio_it_stands_for():
    # 6 dB over the limit is a factor of 1.995 in gain; 1 mA under 4 mA is a quarter
    assert row().fraction(12.0) == pytest.approx(10 ** 0.3 - 1)
    assert row("supply_current", "ac.idd_ma", None, 4.0, "mA").fraction(3.0) == pytest.approx(0.25)


def test_a_limit_of_zero_cannot_be_weighed():
    with pytest.raises(config.ConfigError, match="limit of 0"):
        row("polarity", "ac.idd_ma", 0.0, None, "").fraction(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_sets_the_row(context, order):
    # two points of one row, in both orders: the smaller margin is the row's
    item = row()
    points = [point for point in context.points if not point.swept][:2]
    small = type(context)(**{**context.__dict__, "rows": [item], "points": points[::order]})
    figures = [{"peaking_db": 6.5}, {"peaking_db": 7.5}][::order]
    found = sizer.row_margins(small, figures, 0.0)
    assert found["peaking"] == pytest.approx(10 ** (0.5 / 20) - 1)


def test_a_swept_row_holds_only_at_its_points(context):
    swept = config.Row("peaking_vcm", "ac.peaking_db", 6.0, None, "dB", at={"vcm": [1.1]})
    plain = [point for point in context.points if not point.swept][0]
    at = [point for point in context.points if point.swept and point.vcm == 1.1][0]
    other = [point for point in context.points if point.swept and point.vcm == 1.3][0]
    assert sizer.applies(swept, at) and not sizer.applies(swept, plain) and not sizer.applies(swept, other)
    assert sizer.applies(row(), plain) and not sizer.applies(row(), at)


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_candidate_in_both_orders(order):
    margins = np.array([[0.05, -0.2], [0.12, 0.08]])[::order]
    best = sizer.smallest({"a": margins, "b": np.full(margins.shape, 0.5)})
    column, item = np.unravel_index(int(np.argmax(best)), best.shape)
    assert margins[column, item] == pytest.approx(0.12)


def test_an_unsettled_candidate_ranks_last():
    found = sizer.smallest({"a": np.array([0.1, np.nan, -0.3])})
    assert found[1] == -math.inf and np.argmax(found) == 0


# Both views

def result(view_margins: dict) -> sizer.Result:
    worst = min(view_margins, key=view_margins.get)
    return sizer.Result({}, None, {}, view_margins, {}, 0.2, view_margins[worst], worst)


@pytest.mark.parametrize("order", [1, -1])
def test_each_row_takes_the_smaller_margin_of_the_two_views(order):
    first, second = [result({"peaking": 0.04, "flatness": 0.2}), result({"peaking": 0.09, "flatness": -0.01})][::order]
    judged = sizer.Judged(dict(zip(sizer.VIEWS, (first, second))))
    assert judged.margins == {"peaking": 0.04, "flatness": -0.01}
    assert judged.smallest == -0.01 and judged.worst_row == "flatness"
    assert judged.worst_view == sizer.VIEWS[0 if order == -1 else 1]


def test_a_block_met_only_with_its_wiring_is_rejected(context):
    # the sizer's block of main at d3c5e4a: the source wiring carried its peaking after extraction,
    # while its schematic missed 6 dB at ff_0
    design, split_choice = sizer.design_of(sizes.read(LAYOUT_ONLY))
    judged = sizer.judge(context, design, grid=sizer.SEARCH_GRID, split=split_choice)
    layout, schematic = judged.views["layout"], judged.views["schematic"]
    print(f"  peaking at ff_0: layout {layout.figures['ff_0']['peaking_db']:.2f} dB, "
          f"schematic {schematic.figures['ff_0']['peaking_db']:.2f} dB; smallest margin {judged.smallest:+.3f} "
          f"({judged.worst_row}, {judged.worst_view})")
    assert layout.margins["peaking"] > 0
    assert schematic.margins["peaking"] < 0
    assert judged.smallest < 0 and judged.worst_view == "schematic" and judged.worst_row.startswith("peaking")


def test_the_schematic_view_takes_the_shared_diffusions(context):
    # 36 tail fingers of 8 um share their drains: the excess over the table's single finger is
    # negative, about a quarter of the single finger's drain capacitance
    excess = candidates.junction_excess(context, "tt_27", 0.5, 8.0, np.array([36.0, 12.0]), np.array([0.4, 0.4]),
                                   "drain")
    print(f"  drain excess of 36 and 12 fingers of 8 um at 0.4 V: {excess[0] * 1e15:.1f}, {excess[1] * 1e15:.1f} fF")
    assert excess[0] < 0 and excess[1] < 0 and excess[0] == pytest.approx(3 * excess[1], rel=0.05)
    with pytest.raises(candidates.SizerError, match="even finger counts"):
        candidates.junction_excess(context, "tt_27", 0.5, 8.0, 35, 0.4, "drain")


# Inputs that must fail

def test_nokit_fails():
    with pytest.raises(candidates.SizerError, match="nokit"):
        candidates.context("nokit", ROOT)


def copy_root(tmp_path: Path) -> Path:
    for folder in ("signoff", "tables/sky130", "design/sky130", "layout/sky130"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_a_missing_table_fails(tmp_path):
    root = copy_root(tmp_path)
    (root / "tables" / "sky130" / "mismatch.npz").unlink()
    with pytest.raises(candidates.SizerError, match="mismatch"):
        candidates.context("sky130", root)


def test_a_garbled_table_fails(tmp_path):
    root = copy_root(tmp_path)
    (root / "tables" / "sky130" / "gmid.npz").write_bytes(b"not a table")
    with pytest.raises(candidates.SizerError, match="gmid"):
        candidates.context("sky130", root)


@pytest.mark.parametrize("name, figure", [("peaking", "ac.peaking_db"), ("offset_sigma", "offset.vos_mv")])
def test_limits_without_a_needed_row_fail(tmp_path, name, figure):
    root = copy_root(tmp_path)
    path = root / "signoff" / "ctle_sky130.limits.toml"
    text = path.read_text()
    start = text.index(f'[[spec]]\nname = "{name}"')
    end = text.index("[[spec]]", start + 1)
    path.write_text(text[:start] + text[end:])
    if name == "peaking":
        project = root / "signoff" / "ctle_sky130.toml"
        text = project.read_text()
        start = text.index('[[spec]]\nname = "peaking_vcm"')
        end = text.index("[[spec]]", start + 1)
        project.write_text(text[:start] + text[end:])
    with pytest.raises(candidates.SizerError, match=figure):
        candidates.context("sky130", root)


def test_a_garbled_limits_file_fails(tmp_path):
    root = copy_root(tmp_path)
    (root / "signoff" / "ctle_sky130.limits.toml").write_text("[[spec]\nname = ")
    with pytest.raises(candidates.SizerError, match="cannot be read"):
        candidates.context("sky130", root)


# Wiring of the drawn block

def test_the_drawn_wiring_is_read():
    wiring = candidates.drawn_wiring(kits.kit("sky130"), ROOT)
    print(f"  {wiring}")
    assert wiring.output_per_um > 0 and wiring.source_per_um > 0 and wiring.origin.startswith("extraction")


def test_a_kit_without_a_layout_has_no_wiring():
    assert not (ROOT / "layout" / "ihp").exists()
    assert candidates.drawn_wiring(kits.kit("ihp"), ROOT) == candidates.Wiring()


def test_missing_wiring_fails(tmp_path):
    root = copy_root(tmp_path)
    (root / "design" / "sky130" / "ctle.parasitics.toml").unlink()
    with pytest.raises(candidates.SizerError, match="ctle.parasitics.toml is missing"):
        candidates.context("sky130", root)


WIRING_TEXT = """\
origin = "extraction of a case"
output_f = 1.5e-13
source_f = 3.5e-13
pair_row_um = 130.0
tail_row_um = 47.5
"""


def test_wiring_by_hand(tmp_path):
    path = tmp_path / "ctle.parasitics.toml"
    path.write_text(WIRING_TEXT)
    wiring = candidates.read_wiring(path)
    assert wiring.output(130.0) == pytest.approx(1.5e-13)
    assert wiring.source(130.0, 47.5) == pytest.approx(3.5e-13)


@pytest.mark.parametrize("old, new, says", [
    ("output_f = ", "output = ", "no readable 'output_f'"),
    ("source_f = 3.5e-13", 'source_f = "much"', "no readable"),
    ("tail_row_um = 47.5", "tail_row_um = 0.0", "row lengths"),
    ("pair_row_um = 130.0", "pair_row_um = 0", "row lengths"),
    ("output_f = 1.5e-13", "output_f = nan", "no readable wiring"),
    ("origin = ", "start = ", "no readable 'origin'"),
])
def test_garbled_wiring_fails(tmp_path, old, new, says):
    root = copy_root(tmp_path)
    assert old in WIRING_TEXT
    (root / "design" / "sky130" / "ctle.parasitics.toml").write_text(WIRING_TEXT.replace(old, new))
    with pytest.raises(candidates.SizerError, match=says) as caught:
        candidates.context("sky130", root)
    print(f"  {caught.value}")


# Offset

def test_narrow_fingers_predict_more_offset(context):
    # 32 fingers of 1.5 um against 4 of 12 um, both 48 um at the pair's own density. SKY130 bins its
    # model at 1 um and the mismatch table starts at 1.5 um, so 1 um itself has no prediction.
    density = 1.3e-3 / 48.0
    narrow = offset.along_density(context.mismatch, "sigma_dvgs", 0.15, 1.5, "pair", density) * math.sqrt(4 / 32)
    wide = offset.along_density(context.mismatch, "sigma_dvgs", 0.15, 12.0, "pair", density) * math.sqrt(4 / 4)
    print(f"  32 x 1.5 um: {narrow * 1e3:.3f} mV, 4 x 12 um: {wide * 1e3:.3f} mV")
    assert narrow > wide
    assert np.isnan(offset.along_density(context.mismatch, "sigma_dvgs", 0.15, 1.0, "pair", density))


def test_offset_terms_by_hand(context):
    # the tail term is sigma(dI/I) I RS/2 (gm + gmb + gds)/gm and the load term sigma(dR/R) I RD / A
    pair = ctle.Device(1e-3, 10e-3, 2e-3, 0.0, 0.0, 0.0, 0.0, 0.8, 0.9, 0.3)
    stage = ctle.Stage(pair, 0.0, 400.0, 400.0, 1e-12, 1e-13)
    found = offset.offset_terms(context, 0.15, 6.0, 16, stage, 28, 1e-3, 5.73, 10.0, 2)
    assert found["tail_weight_mv"] == pytest.approx(1e-3 * 200 * 1.2 * 1e3)
    assert found["load_weight_mv"] == pytest.approx(1e-3 * 400 / (10e-3 * 400 / (1 + 12e-3 * 200)) * 1e3)
    total = math.sqrt(found["pair_mv"] ** 2 + found["tail_mv"] ** 2 + found["load_mv"] ** 2)
    assert found["total_mv"] == pytest.approx(total)


def test_resistor_mismatch_outside_the_table_is_no_number(context):
    assert np.isnan(offset.resistor_mismatch(context.resistors, 5.73, 25.0))
    assert offset.resistor_mismatch(context.resistors, 5.73, 10.0) > offset.resistor_mismatch(context.resistors, 5.73,
                                                                                            20.0)


# Corners and the channel

def hand_design():
    design, _ = sizer.design_of(sizes.read(HAND))
    return design


def test_a_candidate_met_at_tt_but_not_at_ff_is_rejected(context):
    # the hand sizing with the zero raised, as its schematic: peaking holds at tt but not at ff with
    # low passives
    design = dict(hand_design(), cs_side=11.5)
    result = sizer.evaluate(context, design, layout=False, grid=sizer.SEARCH_GRID)
    print(f"  peaking tt_27 {result.figures['tt_27']['peaking_db']:.2f} dB, "
          f"ff_0 {result.figures['ff_0']['peaking_db']:.2f} dB, smallest margin {result.smallest:+.3f}")
    assert result.figures["tt_27"]["peaking_db"] > 6.0
    assert result.figures["ff_0"]["peaking_db"] < 6.0
    assert result.smallest < 0 and result.worst_row.startswith("peaking")


def test_a_zero_too_low_for_flatness_is_rejected(context):
    # four MIM units of 20 um put the zero near 150 MHz: the channel and CTLE spread past 3 dB
    design = dict(hand_design(), cs_side=20.0)
    result = sizer.evaluate(context, design, layout=False, grid=sizer.SEARCH_GRID)
    worst = max(value["flat_db"] for value in result.figures.values())
    print(f"  largest flatness {worst:.2f} dB, smallest margin {result.smallest:+.3f} ({result.worst_row})")
    assert worst > 3.0
    assert result.smallest < 0 and result.worst_row.startswith("flatness")


def test_a_bias_below_the_headroom_is_rejected(context, monkeypatch):
    design = hand_design()
    result = sizer.evaluate(context, design, layout=False, grid=sizer.SEARCH_GRID)
    assert math.isfinite(result.smallest)
    monkeypatch.setattr(sizer, "HEADROOM_V", result.headroom - 1e-3)
    assert math.isfinite(sizer.evaluate(context, design, False, sizer.SEARCH_GRID, result.split).smallest)
    monkeypatch.setattr(sizer, "HEADROOM_V", result.headroom + 1e-3)
    assert sizer.evaluate(context, design, False, sizer.SEARCH_GRID, result.split).smallest == -math.inf


# Splits

def test_split_data_at_another_length_is_refused(context):
    design = dict(hand_design(), pair_length=0.35)
    with pytest.raises(split.SplitError, match="not at the case's 0.35"):
        candidates.correction(context, 0.35, 6.0, candidates.bias(context, 0.35, 96.0, 28, 5.73, 12.3, 2), 96.0)
    with pytest.raises((split.SplitError, candidates.SizerError)):
        sizer.evaluate(context, design, grid=sizer.SEARCH_GRID)


def test_drawable_splits(context):
    # 96 um: finger counts that fill groups of eight units of four fingers in both devices (a multiple
    # of 16), inside the mismatch table's 1.5 to 12 um, off the bin edges; 12, 8 and 4 um give 8, 12
    # and 24 fingers
    assert candidates.split_labels(context, 96.0) == ["6x12", "2x36", "1.5x48"]
    assert "4.5x16" not in candidates.split_labels(context, 96.0)


def test_a_split_table_without_drawn_parasitics_is_refused(context):
    table = context.splits
    plain = type(table)(table.path, table.name, {**table.header, "drawn": False}, table.arrays)
    with pytest.raises(split.SplitError, match="no drawn parasitics"):
        split.split_table(plain, "sky130", 0.15)


def test_committed_design_is_the_sizers():
    design = sizes.read(DESIGN)
    text = DESIGN.read_text()
    assert 'origin = "tayfin size --kit sky130"' in text and "Generated by tayfin size" in text
    assert design.devices["M1"].fingers % 4 == 0
