"""Junction table tests: the reader, the finger line, the deck and the second simulation."""

import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from tayfin import characterise, cli, crosscheck, junctions, kits, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BIASES = [0.0, 0.5, 1.0]


# Small table with known terms

def small_arrays(axes, fixed=1e-16, per_finger=2e-15, single=1e-15):
    """Terms that fall linearly with bias: value * (1 - 0.2 * bias), scaled by the finger width."""
    shape = tables.shape("junctions", axes)
    fall = 1 - 0.2 * np.array(axes["bias_v"])
    width = np.array(axes["finger_um"])[None, None, :, None]
    full = np.ones(shape) * fall
    arrays = {}
    for side, scale in (("drain", 1.0), ("source", 1.5)):
        arrays[f"{side}_fixed"] = fixed * scale * width * full
        arrays[f"{side}_per_finger"] = per_finger * scale * width * full
        arrays[f"{side}_single"] = single * scale * np.ones(tables.shape("junctions", axes, f"{side}_single")) * fall
    return arrays


def small_table(tmp_path, name="junctions.npz"):
    axes = {"corner": ["tt_27"], "length_um": [0.15, 0.5], "finger_um": [2.0, 8.0], "bias_v": BIASES}
    header = {"kit": "sky130", "command": "test", "models": {}, "axes": axes, "short": False}
    return tables.save(tmp_path / name, "junctions", header, small_arrays(axes))


def expected(finger, fingers, bias, side="drain"):
    scale = 1.0 if side == "drain" else 1.5
    fall = 1 - 0.2 * np.asarray(bias, dtype=float)
    instance = (1e-16 + 2e-15 * fingers) * scale * finger * fall
    return instance, instance - 1e-15 * scale * fall * finger * fingers


@pytest.fixture
def table(tmp_path):
    return junctions.load(small_table(tmp_path))


@pytest.mark.parametrize("side", ["drain", "source"])
@pytest.mark.parametrize("bias", [0.0, 0.25, 0.7, 1.0])
def test_excess_between_grid_points(table, side, bias):
    instance, excess = expected(8.0, 36, bias, side)
    found = junctions.excess(table, "tt_27", 0.5, 8.0, 36, bias, side)
    print(f"  {side} at {bias:g} V: excess {found * 1e15:.4f} fF, expected {excess * 1e15:.4f} fF")
    assert junctions.capacitance(table, "tt_27", 0.5, 8.0, 36, bias, side) == pytest.approx(instance, rel=1e-12)
    assert found == pytest.approx(excess, rel=1e-12)


@pytest.mark.parametrize("bias, inside", [(0.0, True), (-1e-6, False), (1.0 - 1e-6, True), (1.0 + 1e-6, False)])
def test_bias_range_edges(table, bias, inside):
    found = junctions.excess(table, "tt_27", 0.15, 2.0, 2, bias, "drain")
    print(f"  {bias:+.6f} V: {found!r}")
    assert bool(np.isfinite(found)) is inside


def test_bias_arrays_broadcast(table):
    bias = np.array([[0.1, 0.4], [0.9, 1.2]])
    found = junctions.excess(table, "tt_27", 0.15, 2.0, 96, bias, "source")
    print(f"  shape {found.shape}: {found}")
    assert found.shape == (2, 2)
    assert np.isnan(found[1, 1])
    for index in np.ndindex(2, 2):
        if bias[index] <= 1.0:
            assert found[index] == pytest.approx(junctions.excess(table, "tt_27", 0.15, 2.0, 96, bias[index],
                                                                  "source"), rel=1e-12)


@pytest.mark.parametrize("length, finger, corner, words", [
    (0.18, 2.0, "tt_27", "length_um 0.18 um is not in the junction table, which holds 0.15, 0.5"),
    (0.15, 4.0, "tt_27", "finger_um 4 um is not in the junction table, which holds 2, 8"),
    (0.15, 2.0, "ss_0", "corner 'ss_0' is not in the junction table, which holds tt_27"),
])
def test_unknown_point_fails(table, length, finger, corner, words):
    with pytest.raises(junctions.JunctionError) as caught:
        junctions.excess(table, corner, length, finger, 4, 0.5, "drain")
    print(f"  {caught.value}")
    assert words in str(caught.value)


@pytest.mark.parametrize("fingers", [3, 1, 0, -2, 4.0, True])
def test_odd_or_odd_looking_counts_fail(table, fingers):
    with pytest.raises(junctions.JunctionError, match="even finger counts"):
        junctions.excess(table, "tt_27", 0.15, 2.0, fingers, 0.5, "drain")


def test_unknown_side_fails(table):
    with pytest.raises(junctions.JunctionError, match="neither drain nor source"):
        junctions.excess(table, "tt_27", 0.15, 2.0, 4, 0.5, "gate")


def test_missing_file_fails(tmp_path):
    with pytest.raises(junctions.JunctionError, match="missing"):
        junctions.load(tmp_path / "junctions.npz")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "junctions.npz"
    path.write_bytes(b"PK\x03\x04 not a junction table" * 10)
    with pytest.raises(junctions.JunctionError) as caught:
        junctions.load(path)
    print(f"  {caught.value}")
    assert str(path) in str(caught.value)


def test_another_table_fails(tmp_path):
    path = small_table(tmp_path)
    with pytest.raises(tables.TableError, match="holds table 'junctions', not 'gmid'"):
        tables.load(path, "gmid")


# Short form against the committed table

@pytest.mark.parametrize("shift, passed", [(0.009, True), (0.011, False)])
def test_short_form_limit_on_the_terms(tmp_path, shift, passed):
    full = junctions.load(small_table(tmp_path, "full.npz"))
    arrays = {name: value.copy() for name, value in full.arrays.items()}
    arrays["drain_per_finger"][0, 1, 0, 2] *= 1 + shift
    short = junctions.load(tables.save(tmp_path / "short.npz", "junctions", full.header, arrays))
    rows = {row.quantity: row for row in tables.compare(short, full)}
    print(f"  per finger {shift:+.1%}: worst {rows['drain_per_finger'].worst:.4f} at {rows['drain_per_finger'].where}")
    assert rows["drain_per_finger"].passed is passed
    assert all(row.passed for name, row in rows.items() if name != "drain_per_finger")


@pytest.mark.parametrize("share, passed", [(0.0009, True), (0.0011, False)])
def test_fixed_term_near_zero_takes_a_floor(tmp_path, share, passed):
    # the SKY130 drain has no fixed area, so its fixed term is rounding; the floor is 0.1 percent
    # of the two-finger instance
    full = junctions.load(small_table(tmp_path, "full.npz"))
    arrays = {name: value.copy() for name, value in full.arrays.items()}
    arrays["drain_fixed"][...] = 1e-24
    full = junctions.load(tables.save(tmp_path / "zero.npz", "junctions", full.header, arrays))
    two = arrays["drain_fixed"] + 2 * arrays["drain_per_finger"]
    arrays["drain_fixed"] = arrays["drain_fixed"] + share * two
    short = junctions.load(tables.save(tmp_path / "short.npz", "junctions", full.header, arrays))
    row = next(row for row in tables.compare(short, full) if row.quantity == "drain_fixed")
    print(f"  fixed term moved by {share:.2%} of two fingers: passed {row.passed}")
    assert row.passed is passed


# Line through 2 and 4 fingers, 8 held to it

def line_values(shape=(2,), fixed=3e-16, per_finger=1.4e-15):
    return {count: np.full(shape, fixed + per_finger * count) for count in characterise.JUNCTION_FINGERS}


@pytest.mark.parametrize("shift, passed", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_finger_line_limit(shift, passed):
    values = line_values()
    values[8] = values[8] * np.array([1.0, 1 + shift])
    where = lambda index: f"point {index[0]}"
    if passed:
        fixed, per_finger, worst, at = characterise.finger_line(values, where, "Cdd")
        print(f"  {shift:+.1%}: worst {worst:.4%} at {at}")
        assert worst == pytest.approx(abs(shift), rel=1e-9) and at == "point 1"
        assert fixed == pytest.approx(3e-16, rel=1e-9) and per_finger == pytest.approx(1.4e-15, rel=1e-9)
    else:
        with pytest.raises(characterise.CharacterisationError, match="beyond 1%") as caught:
            characterise.finger_line(values, where, "Cdd")
        print(f"  {shift:+.1%}: {caught.value}")
        assert "point 1" in str(caught.value)


@pytest.mark.parametrize("shifts, at", [((0.004, 0.008), "point 1"), ((0.008, 0.004), "point 0")])
def test_finger_line_takes_the_worst_in_either_order(shifts, at):
    values = line_values()
    values[8] = values[8] * (1 + np.array(shifts))
    _, _, worst, found = characterise.finger_line(values, lambda index: f"point {index[0]}", "Css")
    print(f"  {shifts}: worst {worst:.4%} at {found}")
    assert worst == pytest.approx(0.008, rel=1e-9) and found == at


def test_finger_line_with_a_nan_fails():
    values = line_values()
    values[4] = np.array([1e-15, np.nan])
    with pytest.raises(characterise.CharacterisationError, match="cannot be judged"):
        characterise.finger_line(values, lambda index: str(index), "Cdd")


def fake_runs(kit, shift, corner="tt_27", length=0.15):
    """Runs as the reader leaves them: every instance linear in its fingers, one 8-finger value shifted."""
    fingers = characterise.junction_fingers(kit)
    biases = characterise.junction_biases(kit)
    instances = characterise.junction_instances(kit)
    values = {}
    for side, fixed in (("drain", 0.0), ("source", 0.3e-15)):
        data = np.empty((len(biases), len(instances)))
        for index, (finger, count) in enumerate(instances):
            data[:, index] = (fixed * finger + 0.7e-15 * finger * count) * (1 - 0.1 * np.array(biases))
        values[side] = data
    at = fingers.index(8.0) * len(characterise.JUNCTION_FINGERS) + 2
    values["drain"][5, at] *= 1 + shift
    return [spice.Run("fake", Path(f"junctions_{corner}_l{length:g}"), "", (),
                      {"table": "junctions", "corner": corner, "length": length, "values": values})]


@pytest.mark.parametrize("shift, passed", [(0.009, True), (0.011, False)])
def test_table_fails_on_an_eight_finger_value_off_the_line(tmp_path, shift, passed):
    kit = kits.kit("sky130")
    work = characterise.Plan(kit, [kits.Corner("tt_27", "tt", 27.0)], (0.15,), (), [], (), (), ())
    header = {"kit": kit.name, "command": "test", "models": {}, "ngspice": "test", "short": False}
    runs = fake_runs(kit, shift)
    if not passed:
        with pytest.raises(characterise.CharacterisationError) as caught:
            characterise.write_junctions(kit, work, runs, header, tmp_path)
        print(f"  {shift:+.1%}: {caught.value}")
        assert "junctions_tt_27_l0.15" in str(caught.value) and "W_F = 8 um" in str(caught.value)
        return
    table = junctions.load(characterise.write_junctions(kit, work, runs, header, tmp_path))
    print(f"  {shift:+.1%}: residual {table.header['fit_residual']:.4%} at {table.header['fit_residual_at']}")
    assert table.header["fit_residual"] == pytest.approx(shift, rel=1e-6)
    finger = table.index("finger_um", 2.0)
    assert table["drain_per_finger"][0, 0, finger, 0] == pytest.approx(1.4e-15, rel=1e-9)
    assert table["source_fixed"][0, 0, finger, 0] == pytest.approx(0.6e-15, rel=1e-9)
    assert table["drain_single"][0, 0, 0] == pytest.approx(0.7e-15, rel=1e-9)


# Reader of a run's files

def write_run(folder, rows, count, value="-1e-06"):
    folder.mkdir(parents=True, exist_ok=True)
    for side in ("drain", "source"):
        line = " ".join(["1e8"] + ["-1e-9", value] * count)
        (folder / f"{side}.txt").write_text("\n".join([line] * rows) + "\n")


def test_run_reader(tmp_path):
    write_run(tmp_path, 3, 2)
    values = characterise.read_junctions(tmp_path, 2, 3)
    assert values["drain"].shape == (3, 2)
    assert values["drain"][0, 0] == pytest.approx(1e-6 / (2 * np.pi * 1e8))


@pytest.mark.parametrize("damage, words", [
    ("nan", "non-finite"), ("rows", "2 rows where 3"), ("missing", "source.txt is missing"),
    ("sign", "not positive"), ("columns", "values where 5"),
])
def test_damaged_run_fails(tmp_path, damage, words):
    write_run(tmp_path, 2 if damage == "rows" else 3, 2, {"nan": "nan", "sign": "1e-06"}.get(damage, "-1e-06"))
    if damage == "missing":
        (tmp_path / "source.txt").unlink()
    if damage == "columns":
        (tmp_path / "drain.txt").write_text("1e8 -1e-9 -1e-6\n" * 3)
    with pytest.raises(spice.SimulationError) as caught:
        characterise.read_junctions(tmp_path, 2, 3)
    print(f"  {damage}: {caught.value}")
    assert words in str(caught.value)


# Deck

@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_grid_and_instances(kit_name):
    kit = kits.kit(kit_name)
    fingers = characterise.junction_fingers(kit)
    biases = characterise.junction_biases(kit)
    print(f"  {kit_name}: fingers {fingers}, biases {biases[0]:g} to {biases[-1]:g} V")
    assert fingers == tuple(sorted({finger for finger, _ in kit.splits} | {8.0}))
    assert len(biases) == 13 and biases[0] == 0 and biases[-1] == pytest.approx(1.1 * kit.supply)
    instances = characterise.junction_instances(kit)
    assert instances[-1] == (kit.width, 1) and len(instances) == 3 * len(fingers) + 1
    deck = characterise.junction_deck(kit, kits.Corner("tt_27", "tt", 27.0), kit.min_length, instances, biases, "t")
    for index, (finger, count) in enumerate(instances):
        assert kit.mos(f"j{index}", f"d{index} g{index} s{index} 0", finger * count, kit.min_length, count) in deck


def junction_run(kit, folder, instances, biases):
    corner = kits.corners(kit, ROOT)[0]
    deck = characterise.junction_deck(kit, corner, kit.min_length, instances, biases, folder.name)
    return spice.Run(folder.name, folder, deck, ("drain.txt", "source.txt"), {"count": len(instances)})


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_instances_do_not_interact(tmp_path, kit_name):
    # every drain is driven at once, so one instance alone must read the same as in the crowd
    kit = kits.kit(kit_name)
    biases = (0.0, 0.5, 1.0)
    crowd = [(2.0, 2), (36.0, 8), (8.0, 4), (kit.width, 1)]
    runs = [junction_run(kit, tmp_path / "crowd", crowd, biases),
            junction_run(kit, tmp_path / "alone", crowd[1:2], biases)]

    def reader(item):
        item.data["values"] = characterise.read_junctions(item.folder, item.data["count"], len(biases))

    spice.run_all(runs, kit, 2, reader)
    for side in ("drain", "source"):
        together = runs[0].data["values"][side][:, 1]
        alone = runs[1].data["values"][side][:, 0]
        print(f"  {kit_name} {side} of 8 x 36 um: together {together * 1e15} fF, alone {alone * 1e15} fF")
        assert together == pytest.approx(alone, rel=1e-9)


def test_unknown_model_fails_the_table_run(tmp_path):
    kit = dataclasses.replace(kits.kit("ihp-sg13g2"), nfet="nokit_nmos")
    run = junction_run(kit, tmp_path / "unknown", [(2.0, 2)], (0.0, 0.5))
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_all([run], kit, 1)
    print(f"  {caught.value}")
    assert str(tmp_path / "unknown") in str(caught.value)


# Committed tables

def test_sky130_single_finger_runs_forward():
    # a mode flip at VDS = 0 would swap the single finger's Cdd and Css at some points
    table = junctions.load(ROOT / "tables" / "sky130" / "junctions.npz")
    ratio = table["drain_single"] / table["source_single"]
    print(f"  sky130 single finger Cdd over Css: {ratio.min():.4f} to {ratio.max():.4f}")
    assert np.all(ratio > 1)


def test_ihp_single_finger_is_symmetric():
    table = junctions.load(ROOT / "tables" / "ihp" / "junctions.npz")
    ratio = table["drain_single"] / table["source_single"]
    print(f"  ihp single finger Cdd over Css: {ratio.min():.6f} to {ratio.max():.6f}")
    assert ratio == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("design", ["sky130", "ihp"])
def test_committed_fit_residual(design):
    table = junctions.load(ROOT / "tables" / design / "junctions.npz")
    print(f"  {design}: residual {table.header['fit_residual']:.2e} at {table.header['fit_residual_at']}")
    assert 0 <= table.header["fit_residual"] <= characterise.JUNCTION_LIMIT
    assert "VGS = 0" in table.header["condition"]


# Second simulation of the committed design

def test_check_is_on_the_command_line():
    arguments = cli.parser().parse_args(["check", "--kit", "sky130", "--check", "junctions"])
    assert arguments.check == "junctions" and "junctions" in crosscheck.CHECKS


@pytest.mark.parametrize("second, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_junction_tolerance_limit(second, passed):
    assert crosscheck.agrees(1.0, second, crosscheck.JUNCTION_TOLERANCE) is passed


def setting(kit_name, folder, root=ROOT):
    kit = kits.kit(kit_name)
    return crosscheck.Setting(kit, kits.corners(kit, ROOT)[0], folder, {}, {}, root)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_junction_check_on_the_design(tmp_path, kit_name):
    results = crosscheck.run_junctions(setting(kit_name, tmp_path), 2)
    assert len(results) == len(crosscheck.JUNCTION_DEVICES) * len(crosscheck.JUNCTION_BIASES) * 2
    for result in results:
        scaled = result.others["single finger scaled"]
        print(f"  {kit_name} {result.check}: table {result.table * 1e15:.2f} fF, simulated "
              f"{result.second * 1e15:.2f} fF, ratio {result.ratio:.4f}, single finger scaled "
              f"{scaled * 1e15:.2f} fF, at {result.bias}")
        assert result.passed

        # the check must tell the table from the single finger's scaling
        assert not crosscheck.agrees(scaled, result.second, crosscheck.JUNCTION_TOLERANCE)


def test_junction_check_without_a_sizes_file_fails(tmp_path):
    with pytest.raises(crosscheck.CheckError, match="sizes file .* is missing"):
        crosscheck.run_junctions(setting("sky130", tmp_path / "check", tmp_path), 1)


def test_junction_check_without_a_table_fails(tmp_path):
    shutil.copytree(ROOT / "design" / "sky130", tmp_path / "design" / "sky130")
    with pytest.raises(crosscheck.CheckError, match="junctions.npz is missing"):
        crosscheck.run_junctions(setting("sky130", tmp_path / "check", tmp_path), 1)


def committed(kit_name="sky130"):
    kit = kits.kit(kit_name)
    table = junctions.load(ROOT / "tables" / kit.design / "junctions.npz")
    return kit, kits.corners(kit, ROOT)[0], table


@pytest.mark.parametrize("fingers, bias, drain, says", [
    (96, 0.4, np.nan, "simulation is nan"),
    (96, 2.5, 1e-13, "table is nan"),
    (95, 0.4, 1e-13, "even finger counts"),
])
def test_junction_check_of_a_bad_point_fails(fingers, bias, drain, says):
    # a non-finite simulation, a bias past the table and an odd finger count
    kit, corner, table = committed()
    simulated = {("M1", bias, "drain"): drain, ("M1", bias, "source"): 1e-13}
    with pytest.raises(crosscheck.CheckError, match=says):
        crosscheck.junction_rows(kit, corner, table, {"M1": (2.0, 0.15, fingers)}, simulated, (bias,))
