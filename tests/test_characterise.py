"""Characterisation tests: readers, failures and the short form against the committed tables."""

import dataclasses
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from tayfin import characterise, kits, spice, tables

ROOT = Path(__file__).resolve().parents[1]


# VIP3 and its sign

@pytest.mark.parametrize("gm3, noise, unresolved", [
    (1.01e-6, 1e-6, False), (0.99e-6, 1e-6, True), (-1.01e-6, 1e-6, False), (-0.99e-6, 1e-6, True)])
def test_unresolved_limit(gm3, noise, unresolved):
    vip3, flag = characterise.intercept(1e-3, gm3, noise)
    assert bool(flag) is unresolved
    assert np.sign(vip3) == np.sign(gm3)


def test_vip3_is_the_single_tone_intercept():
    vip3, _ = characterise.intercept(2e-3, -0.024, 1e-6)
    assert vip3 == pytest.approx(-np.sqrt(24 * 2e-3 / 0.024))


def test_zero_gm3_takes_the_noise():
    vip3, flag = characterise.intercept(1e-3, 0.0, 1e-6)
    assert flag and vip3 == pytest.approx(np.sqrt(24e-3 / 1e-6))


def test_zero_gm3_and_zero_noise_fails():
    with pytest.raises(characterise.CharacterisationError, match="not finite"):
        characterise.intercept([1e-3, 1e-3], [0.01, 0.0], [1e-6, 0.0])


def test_nan_input_fails():
    with pytest.raises(characterise.CharacterisationError, match="not finite"):
        characterise.intercept(np.nan, 0.01, 1e-6)


# Output files and logs

def test_wrdata_reader(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0e+08  2.0e-03  3.0e-15 \n 1.0e+08  4.0e-03  5.0e-15 \n")
    assert spice.read_columns(path, 3).shape == (2, 3)


@pytest.mark.parametrize("text, words", [
    ("1.0 2.0\n1.0 abc\n", "unparsed line"),
    ("1.0 2.0\n1.0\n", "1 values where 2"),
    ("1.0 nan\n", "non-finite"),
    ("\n", "no data"),
])
def test_wrdata_reader_fails(tmp_path, text, words):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=words):
        spice.read_columns(path, 2)


@pytest.mark.parametrize("line", [
    "Fatal: Vsat at current temperature = -87059.9 is not positive.",
    "Error: no such vector i(vd)",
    "Warning from checkvalid: vector i(vd) is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "op simulation(s) aborted",
])
def test_log_errors_are_found(line):
    assert spice.errors(f"Circuit: * deck\n{line}\nNote: done\n")


def test_clean_log_has_no_error():
    text = "Circuit: * Tayfin characterisation\nNote: Starting dynamic gmin stepping\n" \
           "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n" \
           "Note: Transient op finished successfully\nNo. of Data Rows : 73\n"
    assert spice.errors(text) == []


def test_model_that_stops_fails_the_run(tmp_path):
    # four 1.26 um fingers at L = 1 um, 0 C, without ngbehavior=hsa: a sky130 bin with negative Vsat
    kit = dataclasses.replace(kits.kit("sky130"), behaviour="")
    grid = dataclasses.replace(characterise.Grid.of(kit), vgs=(0.0, 0.9))
    corner = kits.Corner("tt_0", "tt", 0.0)
    device = kit.mos("1", "d g s b", 4 * 1.26, 1.0, 4)
    run = spice.Run("negative vsat", tmp_path / "vsat",
                    characterise.device_deck(kit, corner, device, (0.0,), (0.9,), grid, "negative Vsat"),
                    ("coarse.txt",))
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_all([run], kit, 1)
    message = str(caught.value)
    print(f"  {message}")
    assert str(tmp_path / "vsat") in message
    assert "Vsat" in message


def test_unknown_model_fails_the_run(tmp_path):
    kit = dataclasses.replace(kits.kit("ihp-sg13g2"), nfet="nokit_nmos")
    grid = characterise.Grid.of(kit)
    corner = kits.Corner("tt_27", "tt", 27.0)
    device = kit.mos("1", "d g s b", 4, 0.13)
    run = spice.Run("unknown model", tmp_path / "unknown",
                    characterise.device_deck(kit, corner, device, (0.0,), (0.6,), grid, "unknown model"), ())
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_all([run], kit, 1)
    print(f"  {caught.value}")
    assert str(tmp_path / "unknown") in str(caught.value)


def test_missing_output_fails_the_run(tmp_path):
    kit = kits.kit("ihp-sg13g2")
    deck = "* no output\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nwrite run.raw\n.endc\n.end\n"
    run = spice.Run("no output", tmp_path / "quiet", deck, ("gate.txt",))
    with pytest.raises(spice.SimulationError, match="left no gate.txt"):
        spice.run_all([run], kit, 1)


def test_time_out_fails_the_run(monkeypatch, tmp_path):
    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    # Stand in for an ngspice process that stops at the hang guard
    monkeypatch.setattr(spice.subprocess, "run", hang)
    kit = kits.kit("ihp-sg13g2")
    deck = "* hung run\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nwrite run.raw\n.endc\n.end\n"
    run = spice.Run("hung run", tmp_path / "hung", deck, ())
    with pytest.raises(spice.SimulationError, match="did not finish") as caught:
        spice.run_all([run], kit, 1)
    print(f"  {caught.value}")
    assert str(tmp_path / "hung") in str(caught.value)


def test_no_parallel_runs_fails():
    with pytest.raises(ValueError, match="1 or more"):
        spice.run_all([], kits.kit("sky130"), 0)


def test_nokit_on_the_command_line():
    done = subprocess.run([sys.executable, "-m", "tayfin", "char", "--kit", "nokit"], cwd=ROOT,
                          capture_output=True, text=True)
    print(f"  {done.stderr.strip()}")
    assert done.returncode == 1
    assert "unknown kit 'nokit'" in done.stderr


def test_grid_reaches_the_supply():
    for name in kits.KITS:
        grid = characterise.Grid.of(kits.kit(name))
        assert grid.vgs[0] == 0 and grid.vgs[-1] == pytest.approx(kits.kit(name).supply)
        assert len(grid.vds) >= 4 and grid.vds[-1] == pytest.approx(kits.kit(name).supply)


# Short form

@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_short_form_agrees_with_committed_tables(kit):
    start = time.monotonic()
    agreed = characterise.check_short(kit, ROOT)
    print(f"  short form of {kit}: {time.monotonic() - start:.0f} s")
    assert agreed

    # gm3 passes through its sweet spot: positive in weak inversion, negative in strong
    design = kits.kit(kit).design
    table = tables.load(ROOT / "build" / "char" / f"{design}-short" / "tables" / "gmid.npz", "gmid")
    supply = kits.kit(kit).supply
    gm3 = table["gm3"][0, 0, 0, table.index("vds", supply / 2)]
    print(f"  gm3 sign changes along VGS: {int(np.sum(np.diff(np.sign(gm3)) != 0))}")
    assert gm3[table.index("vgs", round(supply * 0.3 / 0.025) * 0.025)] > 0
    assert gm3[table.index("vgs", supply)] < 0


# Mismatch against hand calculations from the kit's own mismatch coefficients

def model_parameter(path: Path, name: str) -> float:
    found = re.findall(rf"(?m)^\s*(?:\.param\s+|\+\s*){re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text())
    assert len(found) == 1, f"{name} appears {len(found)} times in {path}"
    return float(found[0])


def geometric_mean(values):
    return float(np.exp(np.mean(np.log(values))))


def pair_sigma_in_weak_inversion(kit_name, predict):
    kit = kits.kit(kit_name)
    table = tables.load(ROOT / "tables" / kit.design / "mismatch.npz", "mismatch")
    vgs = table.index("vgs", 0.3)
    ratios = []
    for l, length in enumerate(table.axes["length_um"]):
        for f, finger in enumerate(table.axes["finger_um"]):
            ratios.append(table["sigma_dvgs"][l, f, 0, vgs] / predict(length, finger))
    spread = f"{min(ratios):.2f} to {max(ratios):.2f}"
    print(f"  {kit_name}: table over hand calculation, geometric mean {geometric_mean(ratios):.3f}, {spread}")
    return geometric_mean(ratios)


def test_sky130_pair_mismatch_by_hand():
    # delvto of one finger: sw_mm_vth0 / sqrt(l w), times the model's own geometry factors;
    # a pair of four-finger sides differs by sqrt(2)/2 of one finger
    models = kits.kit("sky130").root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    coefficient = model_parameter(models, "sw_mm_vth0_sky130_fd_pr__nfet_01v8")

    def predict(l, w):
        geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        return np.sqrt(2) / 2 * coefficient / np.sqrt(l * w) * geometry

    assert pair_sigma_in_weak_inversion("sky130", predict) == pytest.approx(1, abs=0.1)


def test_ihp_pair_mismatch_by_hand():
    models = kits.kit("ihp-sg13g2").root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    coefficient = model_parameter(models, "sg13g2_lv_nmos_delvto_mm")

    def predict(l, w):
        return np.sqrt(2) / 2 * coefficient / np.sqrt(l * w)

    assert pair_sigma_in_weak_inversion("ihp-sg13g2", predict) == pytest.approx(1, abs=0.1)


def test_sky130_resistor_mismatch_by_hand():
    # head: sw_mm_head / sqrt(w) of the head resistance; body: sw_mm_res / sqrt(w l) of the body
    models = kits.kit("sky130").root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    head = model_parameter(models, "sw_mm_sky130_fd_pr__res_generic_po_head")
    body = model_parameter(models, "sw_mm_sky130_fd_pr__res_high_po")
    table = tables.load(ROOT / "tables" / "sky130" / "resistors.npz", "resistors")
    head_ratios, body_ratios = [], []
    for i, width in enumerate(table.axes["width_um"]):
        for j, length in enumerate(table.axes["length_um"]):
            total, head_ohm = table["r"][i, j], table["r_head"][i, j]
            head_ratios.append(table["sigma_head_dr"][i, j] / (np.sqrt(2) * head / np.sqrt(width) * head_ohm / total))
            body_ratios.append(table["sigma_body_dr"][i, j]
                               / (np.sqrt(2) * body / np.sqrt(width * length) * (total - head_ohm) / total))
    print(f"  head: geometric mean {geometric_mean(head_ratios):.3f}; body: {geometric_mean(body_ratios):.3f}")
    assert geometric_mean(head_ratios) == pytest.approx(1, abs=0.1)
    assert geometric_mean(body_ratios) == pytest.approx(1, abs=0.1)
