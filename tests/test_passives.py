"""Passive table tests."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tayfin import characterise, config, kits, spice, tables

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
SKY130 = kits.kit("sky130")
IHP = kits.kit("ihp-sg13g2")


def committed(kit: kits.Kit) -> tables.Table:
    return tables.load(ROOT / "tables" / kit.design / "passives.npz", "passives")


def at(table: tables.Table, quantity: str, **where) -> float:
    axes = tables.quantity_axes("passives", quantity)
    return float(table[quantity][tuple(table.index(axis, where[axis]) for axis in axes)])


# Model selection against the decks signoff wrote

def signoff_models(path: Path) -> tuple[list[str], float]:
    """The model lines of a deck signoff wrote, paths under the kit, and its temperature."""
    lines = path.read_text().splitlines()[2:]
    models = []
    for line in lines:
        if line.startswith((".option", ".temp")):
            break
        models.append(re.sub(r"^(\.\w+ )\S*/(sky130A|ihp-sg13g2)/", r"\1KIT/", line))
    temp = next(float(line.split()[1]) for line in lines if line.startswith(".temp"))
    return models, temp


def ours(kit: kits.Kit, corner: characterise.SpecCorner) -> list[str]:
    return [line.replace(f"{kit.root}/", "KIT/") for line in characterise.passive_model_lines(kit, corner)]


@pytest.mark.parametrize("name", ["ff_0", "tt_27", "ff_0_1p89v_high"])
def test_sky130_models_match_signoff(name):
    corner = next(corner for corner in characterise.spec_corners(SKY130, ROOT) if corner.name == name)
    models, temp = signoff_models(FIXTURES / f"signoff_sky130_{name}.sp")
    print(f"  {name}: res {corner.res}, cap {corner.cap}, {len(models)} model lines")
    assert ours(SKY130, corner) == models
    assert corner.temp == temp


def test_ihp_models_match_signoff():
    corner = next(corner for corner in characterise.spec_corners(IHP, ROOT) if corner.name == "ss_0")
    models, temp = signoff_models(FIXTURES / "signoff_ihp_ss_0.sp")
    assert ours(IHP, corner) == models and corner.temp == temp

    # every variant named, as tests/cases/signoff_probe_ihp.toml does
    corner = characterise.SpecCorner("tt_27_hbt", "tt", 27.0, "bcs", "wcs", "wcs")
    models, temp = signoff_models(FIXTURES / "signoff_ihp_tt_27_hbt.sp")
    print(f"  tt_27_hbt: {models[2:5]}")
    assert ours(IHP, corner) == models


def test_corners_of_both_files():
    corners = characterise.spec_corners(SKY130, ROOT)
    sources = {corner.source for corner in corners}
    print(f"  sky130: {len(corners)} corners from {', '.join(sorted(sources))}")
    assert sources == {"signoff/ctle_sky130.limits.toml", "signoff/ctle_sky130.toml"}
    assert [corner.source for corner in characterise.spec_corners(IHP, ROOT)] == ["signoff/ctle_ihp.limits.toml"] * 7


# Unknown variants and bad specifications

def write_limits(root: Path, design: str, corner: str):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / f"ctle_{design}.limits.toml").write_text(
        'kind = "analog"\n[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n\n' + corner)


@pytest.mark.parametrize("kit, entry, words", [
    (SKY130, 'res = "nokit"\ncap = "high"', "corner ss_0: res 'nokit' is not a variant of sky130"),
    (SKY130, 'res = "high"\ncap = "wcs"', "corner ss_0: cap 'wcs' is not a variant of sky130"),
    (IHP, 'res = "high"\ncap = "wcs"', "corner ss_0: res 'high' is not a variant of ihp-sg13g2"),
    (SKY130, 'hbt = "high"', "corner ss_0: sky130 has no hbt variant"),
])
def test_unknown_variant_fails(tmp_path, kit, entry, words):
    write_limits(tmp_path, kit.design, f'[[corner]]\nname = "ss_0"\nprocess = "ss"\ntemp = 0\n{entry}\n')
    with pytest.raises(config.ConfigError) as caught:
        config.spec_corners(kit, tmp_path)
    print(f"  {caught.value}")
    assert words in str(caught.value)


def test_unknown_variant_fails_on_the_command_line(tmp_path):
    write_limits(tmp_path, "sky130", '[[corner]]\nname = "ss_0"\nprocess = "ss"\ntemp = 0\nres = "nokit"\n')
    done = subprocess.run([sys.executable, "-m", "tayfin", "char", "--kit", "sky130", "--table", "passives",
                           "--root", str(tmp_path), "--jobs", "1"], cwd=ROOT, capture_output=True, text=True)
    print(f"  {done.stderr.strip()}")
    assert done.returncode == 1
    assert "corner ss_0: res 'nokit'" in done.stderr
    assert not (tmp_path / "tables").exists()


def test_unknown_variant_of_a_corner_built_by_hand_fails():
    corner = characterise.SpecCorner("tt_27_odd", "tt", 27.0, "nokit", "nominal")
    with pytest.raises(characterise.CharacterisationError, match="corner tt_27_odd: res 'nokit'"):
        characterise.passive_model_lines(SKY130, corner)


@pytest.mark.parametrize("entry, words", [
    ('[[corner]]\nname = "sf_0"\nprocess = "sf"\ntemp = 0\n', "corner sf_0: process 'sf'"),
    ('[[corner]]\nname = "ss_0"\nprocess = "ss"\n', "corner ss_0 has no process or temp"),
    ('[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n', "corner tt_27 is named twice"),
    ('[[corner]\n', "cannot be read"),
])
def test_bad_corner_fails(tmp_path, entry, words):
    write_limits(tmp_path, "sky130", entry)
    with pytest.raises(config.ConfigError, match=words):
        config.spec_corners(SKY130, tmp_path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="ctle_sky130.limits.toml is missing"):
        config.spec_corners(SKY130, tmp_path)


# Output files

def write_outputs(folder: Path, resistance: str | None, admittance: str | None):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (("resistance.txt", resistance), ("admittance.txt", admittance)):
        if text is not None:
            (folder / name).write_text(text)


GOOD_DC = " 0.0  1.0e-3  2.0e-3\n"
GOOD_AC = " 1.0e+06  0 -1.0e-8  0 -2.0e-8  0 -3.0e-7\n"


def test_outputs_read(tmp_path):
    write_outputs(tmp_path, GOOD_DC, GOOD_AC)
    values = characterise.read_passives(tmp_path, (1.0,), (2.0, 5.0), (10.0,))
    assert values["r"] == pytest.approx(np.array([[100.0, 200.0]]))
    assert values["c_sub"][0, 0] == pytest.approx(1e-8 / (2 * np.pi * 1e6))
    assert values["c_mim"][0] == pytest.approx(3e-7 / (2 * np.pi * 1e6))


@pytest.mark.parametrize("resistance, admittance, words", [
    (None, GOOD_AC, "resistance.txt is missing"),
    (GOOD_DC, None, "admittance.txt is missing"),
    (" 0.0  1.0e-3  garbled\n", GOOD_AC, "unparsed line"),
    (" 0.0  1.0e-3\n", GOOD_AC, "2 values where 3"),
    (GOOD_DC, " 1.0e+06  0 -1.0e-8  0 -2.0e-8\n", "5 values where 7"),
    (GOOD_DC + GOOD_DC, GOOD_AC, "not one row at the bias"),
    (GOOD_DC.replace(" 0.0", " 0.1"), GOOD_AC, "not one row at the bias"),
    (GOOD_DC, GOOD_AC.replace("1.0e+06", "1.0e+03"), "not one row at 1e\\+06 Hz"),
    (" 0.0  1.0e-3  nan\n", GOOD_AC, "non-finite"),
    (" 0.0  1.0e-3  -2.0e-3\n", GOOD_AC, "r holds a value that is not positive"),
    (GOOD_DC, GOOD_AC.replace("-3.0e-7", "3.0e-7"), "c_mim holds a value that is not positive"),
    ("", GOOD_AC, "holds no data"),
])
def test_bad_outputs_fail(tmp_path, resistance, admittance, words):
    write_outputs(tmp_path, resistance, admittance)
    with pytest.raises(spice.SimulationError, match=words):
        characterise.read_passives(tmp_path, (1.0,), (2.0, 5.0), (10.0,))


# Fits

def off_fit(columns, values, share):
    """values moved off their fit by share of a value at the worst point, the fit itself unchanged."""
    columns = np.asarray(columns, dtype=float)
    projection = columns @ np.linalg.pinv(columns)
    away = (np.eye(len(values)) - projection)[:, 1]
    away /= np.max(np.abs(away) / values)
    return values + share * away


@pytest.mark.parametrize("share, passes", [(0.99e-3, True), (1.01e-3, False)])
def test_straight_line_limit(share, passes):
    lengths = np.array([2.0, 5.0, 10.0, 20.0])
    values = off_fit(np.column_stack([np.ones(4), lengths]), 70 + 56 * lengths, share)
    if passes:
        head, body, deviation = characterise.straight_line(lengths, values, "R")
        assert (head, body) == (pytest.approx(70), pytest.approx(56))
        assert deviation == pytest.approx(share, rel=0.02)
    else:
        with pytest.raises(characterise.CharacterisationError, match="not a fixed part plus a part per length"):
            characterise.straight_line(lengths, values, "R")


@pytest.mark.parametrize("share, passes", [(0.99e-3, True), (1.01e-3, False)])
def test_mim_fit_limit(share, passes):
    sides = np.array([5.0, 10.0, 15.0, 20.0])
    values = off_fit(np.column_stack([sides ** 2, 4 * sides, np.ones(4)]), 2e-15 * (sides + 0.15) ** 2, share)
    if passes:
        area, perimeter, fixed, _ = characterise.mim_fit(sides, values, "MIM")
        assert area == pytest.approx(2e-15, rel=1e-3) and perimeter == pytest.approx(1.5e-16, rel=0.1)
    else:
        with pytest.raises(characterise.CharacterisationError, match="not an area, a perimeter"):
            characterise.mim_fit(sides, values, "MIM")


def test_zero_value_fails_the_fit():
    with pytest.raises(characterise.CharacterisationError, match="cannot be judged"):
        characterise.straight_line([2.0, 5.0, 10.0], [0.0, 1.0, 2.0], "R")


# Order of the variants

def two_corners(first: str, second: str):
    return [characterise.SpecCorner("a", "ff", 0.0, first, first),
            characterise.SpecCorner("b", "ff", 0.0, second, second)]


@pytest.mark.parametrize("order", ["low first", "high first"])
@pytest.mark.parametrize("swapped", [False, True])
def test_variant_order_in_both_orders(order, swapped):
    low = {"r": [100.0, 200.0], "c_sub": [1e-15, 2e-15], "c_mim": [1e-13]}
    high = {"r": [110.0, 220.0], "c_sub": [1.1e-15, 2.2e-15], "c_mim": [1.1e-13]}
    if swapped:
        low, high = high, low
    corners = two_corners("low", "high")
    rows = [low, high]
    if order == "high first":
        corners, rows = corners[::-1], rows[::-1]
    arrays = {name: np.array([row[name] for row in rows]) for name in low}
    pairs, problems = characterise.variant_order("sky130", corners, arrays)
    print(f"  {order}, swapped {swapped}: {problems}")
    assert pairs == 1
    assert len(problems) == (3 if swapped else 0)


def test_equal_capacitance_to_substrate_passes_but_equal_resistance_fails():
    corners = two_corners("bcs", "wcs")
    arrays = {"r": np.array([[100.0], [100.0]]), "c_sub": np.array([[1e-15], [1e-15]]),
              "c_mim": np.array([[1e-13], [1.1e-13]])}
    pairs, problems = characterise.variant_order("ihp-sg13g2", corners, arrays)
    assert pairs == 1 and len(problems) == 1 and problems[0].startswith("r at a")


@pytest.mark.parametrize("swapped", [False, True])
def test_table_in_the_wrong_order_fails(tmp_path, swapped):
    corners = [corner for corner in characterise.spec_corners(SKY130, ROOT)
               if corner.name in ("ff_0", "ff_0_1p89v_high")]
    widths, lengths = characterise.passive_widths(SKY130), SKY130.resistor_lengths
    runs = []
    for corner, scale in zip(corners, (1.1, 1.0) if swapped else (1.0, 1.1)):
        values = {"r": scale * (70 + 56 * np.array([lengths] * len(widths))),
                  "c_sub": scale * 1e-15 * (2 + 0.6 * np.array([lengths] * len(widths))),
                  "c_mim": scale * 2e-15 * (np.array(characterise.MIM_SIDES) + 0.15) ** 2}
        runs.append(spice.Run(corner.name, tmp_path, "", data={"setting": corner.setting, "values": values}))
    header = {"kit": "sky130", "command": "test", "short": False}
    if swapped:
        with pytest.raises(characterise.CharacterisationError, match="r at ff_0 \\(res low\\) is not below"):
            characterise.write_passives(SKY130, corners, runs, header, tmp_path)
    else:
        table = tables.load(characterise.write_passives(SKY130, corners, runs, header, tmp_path), "passives")
        assert table.header["variant_pairs"] == 1
        assert at(table, "r_body", corner="ff_0", width_um=5.73) == pytest.approx(56)


def test_committed_sky130_follows_the_variants():
    table = committed(SKY130)
    corners = characterise.spec_corners(SKY130, ROOT)
    assert table.axes["corner"] == [corner.name for corner in corners]
    pairs, problems = characterise.variant_order("sky130", corners, table.arrays)
    print(f"  sky130: {pairs} pairs of corners that differ only in res, cap and supply")
    assert pairs >= 4 and problems == []


def test_ihp_specification_has_no_pair_to_order():
    # so the order of the IHP variants is held by the simulation below instead
    pairs, _ = characterise.variant_order("ihp-sg13g2", characterise.spec_corners(IHP, ROOT), committed(IHP).arrays)
    assert pairs == 0


@pytest.mark.parametrize("kit", [SKY130, IHP], ids=lambda kit: kit.name)
def test_variants_in_order_by_simulation(tmp_path, kit):
    corners = [characterise.SpecCorner(name, "tt", 27.0, name, name, "typical" if kit.name != "sky130" else "")
               for name in characterise.VARIANTS[kit.name]]
    widths, lengths = characterise.passive_widths(kit)[:1], (2.0, 20.0)
    runs = [spice.Run(corner.name, tmp_path / corner.name,
                      characterise.passive_deck(kit, corner, widths, lengths, (10.0,), corner.name),
                      ("resistance.txt", "admittance.txt")) for corner in corners]
    spice.run_all(runs, kit, 3, lambda run: run.data.update(characterise.read_passives(run.folder, widths, lengths,
                                                                                       (10.0,))))
    arrays = {name: np.array([run.data[name] for run in runs]) for name in ("r", "c_sub", "c_mim")}
    for corner, run in zip(corners, runs):
        print(f"  {kit.name} {corner.name}: R(2 um) {run.data['r'][0, 0]:.2f} ohm, "
              f"MIM {run.data['c_mim'][0] * 1e15:.2f} fF")
    pairs, problems = characterise.variant_order(kit.name, corners, arrays)
    assert pairs == 3 and problems == []


# Hand calculations from the model files

def corner_parameter(path: Path, name: str) -> float:
    """A parameter written as {nominal+corner_factor*shift}, at corner_factor = 1."""
    found = re.findall(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}",
                       path.read_text())
    assert len(found) == 1, f"{name} appears {len(found)} times in {path}"
    return float(found[0][0]) + float(found[0][1])


def plain_parameter(text: str, name: str) -> float:
    found = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    assert len(set(found)) == 1, f"{name} appears as {found}"
    return float(found[0])


def section(path: Path, name: str) -> str:
    match = re.search(rf"(?ims)^\.lib {name}\s*$(.*?)^\.endl {name}", path.read_text())
    assert match, f"no section {name} in {path}"
    return match[1]


def test_sky130_by_hand():
    combined = SKY130.root / "libs.tech" / "combined" / "continuous"
    resistors = (combined / "models_resistors.spice").read_text()
    capacitors = (combined / "models_capacitors.spice").read_text()
    formulas = [(resistors, formula) for formula in (
        "rhead_ps = 345.8312", "w = {weff+0.1558} l = 1", "leff = {l+0.247}", "rbody_dw = {-0.001+sw_polycd*2e6}",
        "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}", "tnom = 30", "l = {l+2.08} m = 0.5")]
    formulas += [(capacitors, formula) for formula in (
        "crpf_precision = 1.06e-04", "wc = {w+sw_cap_mim_dw*1e6}", "carea = {sw_cap_mim_ca*wc*lc")]
    for text, formula in formulas:
        assert formula in text, f"the model no longer holds {formula}"

    rsh = corner_parameter(combined / "parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs")
    head_factor = corner_parameter(combined / "parameters_res_nom.spice", "sw_poly_head_res")
    poly_cap = corner_parameter(combined / "parameters_cap_nom.spice", "sw_fox_poly_cap")
    area = corner_parameter(combined / "parameters_cap_nom.spice", "sw_cap_mim_ca")
    dw = corner_parameter(combined / "parameters_cap_nom.spice", "sw_cap_mim_dw") * 1e6
    polycd = corner_parameter(combined / "parameters_fet_tt.spice", "sw_polycd")
    tc1 = plain_parameter(resistors, "tc1sky130_fd_pr__res_generic_pobody")
    tc2 = plain_parameter(resistors, "tc2sky130_fd_pr__res_generic_pobody")

    # 5.73 um by 10 um at 27 C, and a 10 um MIM unit
    width, length, side, temp = 5.73, 10.0, 10.0, 27.0
    weff = width - 0.001 + polycd * 2e6 + 2 * polycd
    head = 345.8312 * head_factor / (weff + 0.1558)
    body = rsh / weff * (1 + tc1 * (temp - 30) + tc2 * (temp - 30) ** 2)
    hand = {
        "r": head + body * (length + 0.247),
        "r_head": head + body * 0.247,
        "r_body": body,
        "c_sub": 1.06e-4 * 1e-12 * poly_cap * weff * (length + 2.08),
        "c_sub_length": 1.06e-16 * poly_cap * weff,
        "c_mim": area * (side + dw) ** 2,
        "c_area": area,
        "c_perimeter": area * dw / 2,
        "c_fixed": area * dw ** 2,
    }
    table = committed(SKY130)
    for quantity, value in hand.items():
        found = at(table, quantity, corner="tt_27", width_um=width, length_um=length, side_um=side)
        print(f"  {quantity:13} table {found:.5g}, hand {value:.5g}, ratio {found / value:.5f}")
        assert found == pytest.approx(value, rel=5e-3)


def test_ihp_by_hand():
    models = IHP.root / "libs.tech" / "ngspice" / "models"
    resistors = (models / "resistors_mod.lib").read_text()
    rppd = resistors[resistors.index(".subckt rppd"):resistors.index(".ends rppd")]
    for formula in ("weff=w+0.006e-6", "a0=0.5*(leff+lhead)*w", "p0=leff+lhead+w", "rz=rzspec/w", "rc=rz"):
        assert formula in rppd, f"the model no longer holds {formula}"
    rsh = plain_parameter(section(models / "cornerRES.lib", "res_typ"), "rsh_rppd")
    area = plain_parameter(section(models / "cornerCAP.lib", "cap_typ"), "cap_carea")
    sidewall = float(re.search(r"cmim_core C \(.*CJSW=([0-9.eE+-]+)", (models / "capacitors_mod.lib").read_text())[1])
    rz, lhead, ca, cp, xw = (plain_parameter(rppd, name) for name in ("rzspec", "lhead", "cax", "cpx", "xw"))

    # 0.5 um by 10 um at 27 C, both ends' contacts in the head, and a 10 um MIM unit
    width, length, side = 0.5, 10.0, 10.0
    head = 2 * rz / (width * 1e-6)
    body = rsh / (width + 0.006 + xw)
    hand = {
        "r": head + body * length,
        "r_head": head,
        "r_body": body,
        "c_sub": 2 * (ca * 0.5 * (length + lhead * 1e6) * width + cp * (length + lhead * 1e6 + width)),
        "c_mim": area * side ** 2 + sidewall * 4 * side,
        "c_area": area,
        "c_perimeter": sidewall,
    }
    table = committed(IHP)
    for quantity, value in hand.items():
        found = at(table, quantity, corner="tt_27", width_um=width, length_um=length, side_um=side)
        print(f"  {quantity:13} table {found:.5g}, hand {value:.5g}, ratio {found / value:.5f}")
        assert found == pytest.approx(value, rel=5e-3)


# Committed tables and the short form

@pytest.mark.parametrize("kit", [SKY130, IHP], ids=lambda kit: kit.name)
def test_committed_table_covers_every_corner(kit):
    table = committed(kit)
    corners = characterise.spec_corners(kit, ROOT)
    assert table.axes["corner"] == [corner.name for corner in corners]
    for corner in corners:
        entry = table.header["corners"][corner.name]
        assert (entry["process"], entry["temp"], entry["res"], entry["cap"]) == \
               (corner.process, corner.temp, corner.res, corner.cap)
    worst = max(float(np.max(table[name])) for name in ("r_fit", "c_sub_fit", "c_mim_fit"))
    print(f"  {kit.name}: {len(corners)} corners, worst fit deviation {worst:.1e}")
    assert worst <= characterise.FIT_LIMIT


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_short_form_of_the_passives(kit):
    assert characterise.check_short(kit, ROOT, jobs=2, only=("passives",))
