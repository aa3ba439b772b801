"""Offset prediction against schematic mismatch samples."""

import csv
import math
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tayfin import candidates, kits, offset_check, signoff_sim, sizer, sizes, spice

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "offset_check" / "pytest"
TARGETS = {"ctle_offset_d2p5": 2.5, "ctle_offset_d4": 4.0}

LOG = """Note: Simulation executed from .control section
No. of Data Rows : 3
diff_gain = 1.053002e+00
vos_mv = -1.38612e-01
i1 = 1.300927e-03
i2 = 1.299689e-03
i3 = 1.301617e-03
i4 = 1.298999e-03
rn = 2.557561e+02
rp = 2.561120e+02
"""


def synthetic(count=400, seed=7):
    generator = np.random.default_rng(seed)
    tail = generator.normal(0, 0.006, count)
    load = generator.normal(0, 0.002, count)
    pair = generator.normal(0, 1.5, count)
    return tail, load, pair


def predicted():
    return {"pair_mv": 1.5, "tail_mv": 0.72, "load_mv": 0.4, "total_mv": 2.0, "sigma_di": 0.006,
            "sigma_dr": 0.002, "tail_weight_mv": 120.0, "load_weight_mv": 200.0}


# Regression and sigma

def test_fit_recovers_exact_weights():
    tail, load, _ = synthetic()
    offset = 0.3 + 500 * tail + 580 * load
    found = offset_check.fit(offset, tail, load)
    print(f"\nintercept {found.intercept:.6f}, weights {found.tail_weight:.6f} {found.load_weight:.6f}")
    assert found.intercept == pytest.approx(0.3, abs=1e-9)
    assert found.tail_weight == pytest.approx(500, rel=1e-9)
    assert found.load_weight == pytest.approx(580, rel=1e-9)
    assert found.pair_sigma == pytest.approx(0, abs=1e-9)


def test_fit_with_a_pair_share_recovers_weights_within_their_errors():
    tail, load, pair = synthetic()
    found = offset_check.fit(-0.2 + 250 * tail + 330 * load + pair, tail, load)
    print(f"\ntail {found.tail_weight:.1f} +- {found.tail_error:.1f}, load {found.load_weight:.1f} +- "
          f"{found.load_error:.1f}, pair {found.pair_sigma:.3f}")
    assert abs(found.tail_weight - 250) < 3 * found.tail_error
    assert abs(found.load_weight - 330) < 3 * found.load_error
    assert found.pair_sigma == pytest.approx(1.5, rel=0.15)


def test_weight_errors_by_hand_on_orthogonal_samples():
    # Centred, orthogonal columns make each weight's error the residual sigma over the column's norm
    tail = np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 0.01
    load = np.array([1, 1, -1, -1, 1, 1, -1, -1]) * 0.002
    noise = np.array([1, 1, 1, 1, -1, -1, -1, -1]) * 0.5
    found = offset_check.fit(100 * tail + 300 * load + noise, tail, load)
    pair = math.sqrt(8 * 0.25 / 5)
    assert found.tail_weight == pytest.approx(100)
    assert found.load_weight == pytest.approx(300)
    assert found.pair_sigma == pytest.approx(pair)
    assert found.tail_error == pytest.approx(pair / math.sqrt(8 * 0.01 ** 2))
    assert found.load_error == pytest.approx(pair / math.sqrt(8 * 0.002 ** 2))


def test_sigma_is_the_sample_deviation():
    assert offset_check.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert offset_check.sigma_error(2.0, 41) == pytest.approx(2.0 / math.sqrt(80))


def test_mismatch_of_a_sample_by_hand():
    sample = offset_check.parse(LOG, "log")
    assert offset_check.tail_mismatch(sample) == pytest.approx((1.301617 - 1.298999) / 1.300308, rel=1e-6)
    assert offset_check.load_mismatch(sample) == pytest.approx((255.7561 - 256.1120) / 255.93405, rel=1e-6)


def test_fit_refuses_dependent_columns():
    tail = np.linspace(-0.01, 0.01, 10)
    with pytest.raises(offset_check.OffsetCheckError, match="independently"):
        offset_check.fit(300 * tail, tail, 2 * tail)


def test_fit_refuses_too_few_samples():
    with pytest.raises(offset_check.OffsetCheckError, match="five samples"):
        offset_check.fit([1, 2, 3, 4], [0.1, 0.2, 0.4, 0.3], [0.3, 0.1, 0.2, 0.4])


def test_injected_weights_solve_both_runs():
    base = offset_check.parse(LOG, "log")
    tail_run = dict(base, i3=base["i4"], rn=base["rp"])
    load_run = dict(base, i3=base["i4"], rn=base["rp"] * 1.004)
    tail_x = offset_check.tail_mismatch(tail_run, offset_check.INJECTED)
    load_x = offset_check.load_mismatch(load_run)
    tail_run["vos_mv"], load_run["vos_mv"] = 240 * tail_x, 310 * load_x
    assert offset_check.injected_weights(tail_run, load_run) == pytest.approx((240, 310))


# Limits

@pytest.mark.parametrize("ratio, passed", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_limit_in_both_senses(ratio, passed):
    assert offset_check.within(2.0 * ratio, 2.0, offset_check.LIMIT) is passed
    row = offset_check.Row("total sigma", "mV", 2.0, 2.0 * ratio, 0.1, offset_check.LIMIT)
    assert row.passed is passed
    assert bool(offset_check.misses("case", [row])) is not passed


@pytest.mark.parametrize("ratio, passed", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_pair_limit_in_both_senses(ratio, passed):
    assert offset_check.within(1.5 * ratio, 1.5, offset_check.PAIR_LIMIT) is passed


def test_each_case_takes_its_own_sample_count():
    assert offset_check.sample_count("ctle_offset_d4") == 200
    assert offset_check.sample_count("ctle_offset_d2p5") == 40
    assert offset_check.sample_count("other") == offset_check.DEFAULT_SAMPLES
    assert offset_check.sample_count("ctle_offset_d4", 12) == 12
    with pytest.raises(offset_check.OffsetCheckError, match="five samples"):
        offset_check.sample_count("ctle_offset_d4", 4)


def test_every_row_is_held_and_a_miss_is_named():
    measured = offset_check.Measured(40, 0.006, 0.002, offset_check.Fit(0.0, 120.0, 200.0, 1.5, 10.0, 50.0),
                                     2.0 * 1.26, 0.0)
    rows = offset_check.compare(predicted(), measured)
    assert [row.limit for row in rows] == [None, None] + [offset_check.LIMIT] * 4 + [offset_check.PAIR_LIMIT,
                                                                                   offset_check.LIMIT]
    lines = offset_check.misses("case", rows)
    print("\n" + "\n".join(lines))
    assert lines == ["MISS case: total sigma 2.52 mV against 2 predicted, +26.0% outside 25%"]


def test_nan_fails():
    assert not offset_check.within(math.nan, 2.0, offset_check.LIMIT)
    row = offset_check.Row("tail weight", "mV", 120.0, math.nan, math.nan, offset_check.LIMIT)
    assert not row.passed
    with pytest.raises(offset_check.OffsetCheckError, match="not finite"):
        offset_check.sigma([1.0, math.nan, 2.0])
    tail, load, pair = synthetic(20)
    offset = 100 * tail + pair
    offset[3] = math.nan
    with pytest.raises(offset_check.OffsetCheckError, match="not finite"):
        offset_check.fit(offset, tail, load)
    with pytest.raises(offset_check.OffsetCheckError, match="vos_mv is nan"):
        offset_check.parse(LOG.replace("-1.38612e-01", "nan"), "log")


def test_a_prediction_of_zero_or_nan_fails():
    with pytest.raises(offset_check.OffsetCheckError, match="relative error"):
        offset_check.relative_error(1.0, 0.0)
    broken = dict(predicted(), load_weight_mv=math.nan)
    measured = offset_check.Measured(40, 0.006, 0.002, offset_check.Fit(0.0, 120.0, 200.0, 1.5, 1.0, 1.0), 2.0, 0.0)
    with pytest.raises(offset_check.OffsetCheckError, match="no finite load_weight_mv"):
        offset_check.compare(broken, measured)


# Reading the samples

def test_log_is_read():
    found = offset_check.parse(LOG, "log")
    assert found["vos_mv"] == pytest.approx(-0.138612)
    assert found["rp"] == pytest.approx(256.112)


def test_missing_output_fails():
    with pytest.raises(offset_check.OffsetCheckError, match="log: no rn in the output"):
        offset_check.parse(LOG.replace("rn = 2.557561e+02\n", ""), "log")


def test_missing_log_fails(tmp_path):
    run = spice.Run("sample", tmp_path, "")
    with pytest.raises(offset_check.OffsetCheckError, match="run.log is missing"):
        offset_check.read_run(run)


@pytest.mark.parametrize("line", ["i3 = 1.3e-03mA", "i3 1.3e-03", "i3 = "])
def test_unparsed_line_fails(line):
    with pytest.raises(offset_check.OffsetCheckError, match="unparsed line"):
        offset_check.parse(LOG.replace("i3 = 1.301617e-03", line), "log")


def test_a_figure_printed_twice_fails():
    with pytest.raises(offset_check.OffsetCheckError, match="printed twice"):
        offset_check.parse(LOG + "i2 = 1e-3\n", "log")


# Decks

@pytest.fixture(scope="module")
def corner():
    return offset_check.corner(kits.kit("sky130"), ROOT)


def test_corner_is_the_specification_own(corner):
    limits = tomllib.loads((ROOT / "signoff" / "ctle_sky130.limits.toml").read_text())
    entry = next(item for item in limits["corner"] if item["name"] == "tt_27")
    assert (corner.process, corner.temp, corner.vdd) == (entry["process"], entry["temp"], entry["vdd"])
    assert corner.params == entry["params"]


def test_deck_holds_the_sample_and_the_measurements(corner, tmp_path):
    models = offset_check.model_lines(kits.kit("sky130"), corner, True)
    text = offset_check.deck("title", models, corner, tmp_path / "ctle.spice",
                             (ROOT / offset_check.BENCH).read_text(), seed=3007)
    lines = text.splitlines()
    assert lines[0] == "* title" and lines[-1] == ".end"
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=3007" in lines
    assert ".param vcm=1.2" in lines and ".param ibias=0.0001" in lines and ".param cload=5e-14" in lines
    assert lines.index("print vos_mv") < lines.index("print rp") < lines.index(".endc")
    saved = next(line for line in lines if line.startswith(".save all "))
    assert "@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]" in saved.split()


def test_bench_without_endc_fails():
    bench = (ROOT / offset_check.BENCH).read_text().replace(".endc\n", "")
    with pytest.raises(offset_check.OffsetCheckError, match="single .control"):
        offset_check.bench_body(bench)


def test_model_lines_are_those_of_a_signoff_sample():
    # the caller empties the folder first and fails on any failed run, so the deck read here is
    # this run's own
    found = signoff_sim.run("signoff/ctle_sky130.toml", "offset", WORK.relative_to(ROOT) / "signoff_probe", ROOT,
                            jobs=1, schematic=True, corner="tt_27", samples=2)
    sample = found.spec / "offset" / "tt_27_sample_1" / "run.sp"
    assert sample.is_file(), f"signoff wrote no {sample}"
    lines = sample.read_text().splitlines()
    written = lines[1:next(index for index, line in enumerate(lines) if line.startswith(".option seed"))]
    kit = kits.kit("sky130")
    assert offset_check.model_lines(kit, offset_check.corner(kit, ROOT), True) == written


def test_injected_netlist_sinks_on_the_m1_side(tmp_path):
    cell = tmp_path / "ctle.spice"
    cell.write_text(".subckt ctle inp inn outp outn ibias vdd vss\nXRS_1 s1 s2 vss res l=1\n.ends\n")
    text = offset_check.inject(cell, tmp_path / "injected.spice").read_text().splitlines()
    assert text[-3:] == ["Iinject_tail s1 vss {inject_tail}", "Iinject_load outn vss {inject_load}", ".ends"]
    cell.write_text(cell.read_text() + ".ends\n")
    with pytest.raises(offset_check.OffsetCheckError, match="2 .ends"):
        offset_check.inject(cell, tmp_path / "injected.spice")


# Cases

@pytest.mark.parametrize("name", list(TARGETS))
def test_case_degeneration_is_near_its_target(name):
    path = ROOT / "tests" / "cases" / f"{name}.sizes.toml"
    assert not {"prediction", "search", "tables"} & set(tomllib.loads(path.read_text()))
    found = sizer.predict(candidates.context("sky130", ROOT), sizes.read(path), layout=False)
    degeneration = found.figures["tt_27"]["degeneration"]
    print(f"\n{name}: D {degeneration:.3f}")
    assert abs(degeneration - TARGETS[name]) <= 0.15


def test_cases_differ_in_the_rs_length_only():
    first, second = (sizes.read(ROOT / "tests" / "cases" / f"{name}.sizes.toml") for name in TARGETS)
    changed = [name for name in first.devices if first.devices[name] != second.devices[name]]
    assert changed == ["RS"]
    assert first.devices["RS"].l != second.devices["RS"].l


# Whole check on both cases

@pytest.fixture(scope="module")
def results():
    start = time.monotonic()
    found = offset_check.run(work=WORK, jobs=offset_check.MAX_JOBS,
                             progress=lambda line: None if " done at " in line else print(line))
    print(f"\nchecked {len(found)} cases in {time.monotonic() - start:.1f} s")
    for result in found:
        offset_check.report(result)
    return {result.name: result for result in found}


def test_d4_case_keeps_its_limits(results):
    missed = offset_check.misses("ctle_offset_d4", results["ctle_offset_d4"].rows)
    print("\n".join(missed))
    assert not missed


@pytest.mark.xfail(strict=True, reason="listed miss tayfin:offset_check_d2p5: at D 2.5 the 40 samples give a load "
                                       "weight of 130 mV against 203 mV predicted (its standard error is 95 mV) "
                                       "and a tail term 28.4 percent above the prediction")
def test_d2p5_case_keeps_its_limits(results):
    missed = offset_check.misses("ctle_offset_d2p5", results["ctle_offset_d2p5"].rows)
    print("\n".join(missed))
    assert not missed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_pair_prediction_off_by_two_fails_with_margin(results, factor):
    # the D 4 case's pair residual against a prediction doubled or halved must miss the limit by
    # three standard errors or more
    result = results["ctle_offset_d4"]
    scaled = dict(result.predicted, pair_mv=result.predicted["pair_mv"] * factor)
    row = next(row for row in offset_check.compare(scaled, result.measured) if row.figure == "pair residual")
    distance = abs(row.error) - row.limit
    print(f"\npair prediction times {factor:g}: error {row.error:+.1%}, past the limit by {distance:.1%}, "
          f"standard error {row.spread / row.predicted:.1%}")
    assert not row.passed
    assert distance > 3 * row.spread / row.predicted


@pytest.mark.parametrize("name", list(TARGETS))
def test_injected_weights_agree_with_the_prediction(results, name):
    result = results[name]
    tail, load = result.injected
    print(f"\n{name}: injected tail {tail:.1f} mV, load {load:.1f} mV; predicted "
          f"{result.predicted['tail_weight_mv']:.1f}, {result.predicted['load_weight_mv']:.1f}")
    assert offset_check.within(tail, result.predicted["tail_weight_mv"], offset_check.LIMIT)
    assert offset_check.within(load, result.predicted["load_weight_mv"], offset_check.LIMIT)


@pytest.mark.parametrize("name", list(TARGETS))
def test_fitted_weights_agree_with_the_injected_ones_within_their_errors(results, name):
    fitted = results[name].measured.fit
    tail, load = results[name].injected
    assert abs(fitted.tail_weight - tail) < 3 * fitted.tail_error
    assert abs(fitted.load_weight - load) < 3 * fitted.load_error


@pytest.mark.parametrize("name", list(TARGETS))
def test_figures_follow_from_the_written_samples(results, name):
    with (WORK / name / "samples.csv").open() as stream:
        rows = list(csv.DictReader(stream))
    assert [int(row["seed"]) for row in rows] == list(offset_check.seeds(offset_check.sample_count(name)))
    column = {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}

    # Recompute every figure from the file through the normal equations, centred
    tail = (column["i3"] - column["i4"]) / ((column["i3"] + column["i4"]) / 2)
    load = (column["rn"] - column["rp"]) / ((column["rn"] + column["rp"]) / 2)
    offset = column["vos_mv"]
    centred = np.column_stack([tail - tail.mean(), load - load.mean()])
    weights = np.linalg.solve(centred.T @ centred, centred.T @ (offset - offset.mean()))
    residual = offset - offset.mean() - centred @ weights
    measured = results[name].measured
    assert measured.sigma_di == pytest.approx(np.std(tail, ddof=1), rel=1e-6)
    assert measured.sigma_dr == pytest.approx(np.std(load, ddof=1), rel=1e-6)
    assert measured.total_mv == pytest.approx(np.std(offset, ddof=1), rel=1e-6)
    assert (measured.fit.tail_weight, measured.fit.load_weight) == pytest.approx(tuple(weights), rel=1e-5)
    assert measured.fit.pair_sigma == pytest.approx(math.sqrt(np.sum(residual ** 2) / (len(rows) - 3)), rel=1e-5)
