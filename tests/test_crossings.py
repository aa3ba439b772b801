"""Crossings of the specification's ranges."""

from pathlib import Path

import pytest

from tayfin import config, crossings, kits, signoff_sim

ROOT = Path(__file__).resolve().parents[1]


KIT = kits.kit(crossings.KIT)


def test_every_combination_of_the_ranges():
    found, params = crossings.crossings(config.bench_corners(KIT, ROOT, project=False))
    names = [crossing.name for crossing in found]
    print(f"  {len(found)} crossings: {', '.join(names)}")
    assert len(found) == 18 and len(set(names)) == 18
    assert {(c.process, c.temp, c.vdd, c.passives) for c in found if c.process != "tt"} == {
        (process, temp, vdd, passives) for process in ("ss", "ff") for temp in (0.0, 85.0)
        for vdd in (1.71, 1.89) for passives in ("low", "high")}
    assert {(c.temp, c.vdd, c.passives) for c in found if c.process == "tt"} == {(27.0, 1.8, "low"), (27.0, 1.8, "high")}
    assert params["vcm"] == 1.2


def test_rows_are_read_from_the_specification():
    table = {row.name: row for row in crossings.rows(config.rows(KIT, ROOT))}
    print(f"  rows: {', '.join(table)}")
    assert table["peaking"].minimum == 6 and table["flatness"].maximum == 3
    assert "offset_sigma" not in table and "noise" not in table and "peaking_vcm" not in table


@pytest.mark.parametrize("value, margin", [(6.1, 0.1), (5.9, -0.1)])
def test_margin_of_a_minimum(value, margin):
    row = config.Row("peaking", "ac.peaking_db", 6.0, None, "dB")
    assert row.margin(value) == pytest.approx(margin)


@pytest.mark.parametrize("value, margin", [(2.9, 0.1), (3.1, -0.1)])
def test_margin_of_a_maximum(value, margin):
    row = config.Row("flatness", "ac.flat_db", None, 3.0, "dB")
    assert row.margin(value) == pytest.approx(margin)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_crossing_in_both_orders(order):
    row = config.Row("flatness", "ac.flat_db", None, 3.0, "dB")
    figures = dict([("a", {"flat_db": 2.0}), ("b", {"flat_db": 2.9}), ("c", {"flat_db": 1.0})][::order])
    (found, where, value, margin), = crossings.worst([row], figures)
    assert (where, value) == ("b", 2.9)
    assert margin == pytest.approx(0.1)


def crossing_list():
    return [crossings.Crossing("ss_0_1p71v_low", "ss", 0.0, 1.71, "low"),
            crossings.Crossing("ff_0_1p89v_high", "ff", 0.0, 1.89, "high")]


def test_places_of_each_crossing():
    assert crossings.places(crossing_list(), None) == ["ss_0_1p71v_low", "ff_0_1p89v_high"]
    assert crossings.places(crossing_list(), "vcm=1.1,1.3") == [
        "ss_0_1p71v_low vcm=1.1", "ss_0_1p71v_low vcm=1.3", "ff_0_1p89v_high vcm=1.1", "ff_0_1p89v_high vcm=1.3"]


def simulated(tmp_path, values: dict):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,layout"
                                                for (row, where), value in values.items()]
    return signoff_sim.Simulated(tmp_path, "ac", "", signoff_sim.read_values(write(tmp_path, lines)), [], [])


def write(folder, lines):
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_are_read_per_crossing_from_the_values(tmp_path):
    row = config.Row("flatness", "ac.flat_db", None, 3.0, "dB")
    found = simulated(tmp_path, {("flatness", "ss_0_1p71v_low"): 1.2, ("flatness", "ff_0_1p89v_high"): 3.03})
    figures = crossings.figures_of(found, [row], crossings.places(crossing_list(), None))
    assert figures == {"ss_0_1p71v_low": {"flat_db": 1.2}, "ff_0_1p89v_high": {"flat_db": 3.03}}


def test_a_crossing_without_its_value_fails(tmp_path):
    row = config.Row("flatness", "ac.flat_db", None, 3.0, "dB")
    found = simulated(tmp_path, {("flatness", "ss_0_1p71v_low"): 1.2})
    with pytest.raises(signoff_sim.SignoffSimError, match="0 values of flatness at ff_0_1p89v_high"):
        crossings.figures_of(found, [row], crossings.places(crossing_list(), None))


# A figure that is no number must fail, wherever it stands

@pytest.mark.parametrize("order", [1, -1])
def test_a_figure_that_is_no_number_fails(order):
    row = config.Row("flatness", "ac.flat_db", None, 3.0, "dB")
    figures = dict([("ss_0_1p71v_low", {"flat_db": float("nan")}), ("ff_0_1p89v_high", {"flat_db": 1.0})][::order])
    print(f"  figures {figures}")
    with pytest.raises(crossings.CrossingError, match="flatness at ss_0_1p71v_low is nan"):
        crossings.worst([row], figures)
    with pytest.raises(crossings.CrossingError, match="flatness at ss_0_1p71v_low is nan"):
        crossings.flagged([row], figures)
    with pytest.raises(crossings.CrossingError, match="flatness at ss_0_1p71v_low is nan"):
        crossings.report(crossing_list(), [row], figures, "signoff sim", "schematic")


@pytest.mark.parametrize("value", [float("inf"), float("-inf")])
def test_an_infinite_figure_fails(value):
    row = config.Row("peaking", "ac.peaking_db", 6.0, None, "dB")
    with pytest.raises(crossings.CrossingError, match="peaking at a is"):
        crossings.worst([row], {"a": {"peaking_db": value}, "b": {"peaking_db": 7.0}})


def test_specification_without_extremes_fails():
    with pytest.raises(crossings.CrossingError, match="tt corner and ss or ff"):
        crossings.crossings([config.SpecCorner("tt_27", "tt", 27.0, "nominal", "nominal", vdd=1.8)])


def test_extremes_of_one_supply_fail():
    corners = [config.SpecCorner(name, process, temp, "nominal", "nominal", vdd=1.8)
               for name, process, temp in (("tt_27", "tt", 27.0), ("ss_0", "ss", 0.0), ("ff_85", "ff", 85.0))]
    with pytest.raises(crossings.CrossingError, match="two of each"):
        crossings.crossings(corners)


@pytest.mark.parametrize("value, kept", [(6.29, True), (6.31, False), (5.9, True)])
def test_a_crossing_near_a_limit_is_kept(value, kept):
    row = config.Row("peaking", "ac.peaking_db", 6.0, None, "dB")
    figures = {"ss_0_1p71v_low vcm=1.1": {"peaking_db": value}, "ss_0_1p71v_low vcm=1.3": {"peaking_db": 8.0},
               "ff_0_1p89v_high vcm=1.1": {"peaking_db": 9.0}}
    found = crossings.flagged([row], figures)
    print(f"  peaking {value} dB: kept {found}")
    assert found == (["ss_0_1p71v_low"] if kept else [])


def test_the_introduction_names_crossings_the_configuration_does_not_hold():
    text = crossings.introduction(("ff_0_1p89v_high",), ["ff_0_1p71v_low", "ff_0_1p89v_high"])
    assert "does not hold: ff_0_1p71v_low." in text
    assert "does not hold: none." in crossings.introduction(("ff_0_1p71v_low",), ["ff_0_1p71v_low"])


def test_a_schematic_run_reads_every_crossing():
    found, table, figures, command = crossings.run(ROOT, True, 2, None, progress=lambda line: print(f"  {line}"))
    print(f"  {command}")
    assert set(figures) == {crossing.name for crossing in found}
    assert all(set(values) == {row.key for row in table} for values in figures.values())
    assert len(crossings.worst(table, figures)) == len(table)
