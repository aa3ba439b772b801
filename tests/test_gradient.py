"""Threshold gradients across the input pair."""

import dataclasses
import shutil
import subprocess
from pathlib import Path

import pytest

from tayfin import drawn, gradient, kits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OLD = ROOT / gradient.OLD_FINGERS


def positions(name):
    return gradient.read_positions(CASES / name)


def mirrored(found):
    """The row mirrored about x = 0, its fingers listed in reverse order."""
    fingers = tuple(gradient.Finger(finger.device, -finger.x, finger.y) for finger in reversed(found.fingers))
    return gradient.Positions(fingers, found.origin + ", mirrored")


# Positions file

def test_a_good_positions_file_is_read():
    found = positions("gradient_abba.csv")
    assert found.origin.startswith("Common-centroid ABBA row")
    assert [finger.device for finger in found.fingers] == ["M1", "M2", "M2", "M1"]
    assert found.x("M1").tolist() == [0.0, 3.0] and found.x("M2").tolist() == [1.0, 2.0]


@pytest.mark.parametrize("name, says", [
    ("gradient_missing.csv", "not found"),
    ("gradient_garbled.csv", "line 4: unparsed position"),
    ("gradient_unknown_device.csv", "line 5: unknown device 'M3'"),
    ("gradient_no_m2.csv", "no M2 fingers"),
    ("gradient_unequal.csv", "unequal finger counts, M1 3, M2 2"),
])
def test_a_bad_positions_file_fails(name, says):
    with pytest.raises(gradient.GradientError, match=says):
        positions(name)


def test_positions_are_written_and_read_back(tmp_path):
    found = positions("gradient_ends.csv")
    path = gradient.write_positions(tmp_path / "ends.csv", found)
    assert path.read_text().splitlines()[0] == f"# {found.origin}"
    assert gradient.read_positions(path) == found


# Figures of hand-made rows

def test_common_centroid_row_has_no_linear_offset():
    found = gradient.figures(positions("gradient_abba.csv"))
    assert found.centroids == pytest.approx({"M1": 1.5, "M2": 1.5})
    assert found.centroid_difference == pytest.approx(0.0, abs=1e-12)
    assert found.linear_mv == pytest.approx(0.0, abs=1e-12)
    assert found.pitch == pytest.approx(1.0)
    assert found.moments == pytest.approx({"M1": 2.25, "M2": 0.25})


def test_a_centroid_shift_gives_its_linear_offset():
    # centre 15 um, centroids 5 and 25 um: 0.01 mV/um x (-10 um) - 0.01 mV/um x 10 um = -0.2 mV
    found = gradient.figures(positions("gradient_shift.csv"))
    assert found.centre == pytest.approx(15.0)
    assert found.centroid_difference == pytest.approx(-20.0)
    assert found.linear_mv == pytest.approx(-0.2)
    assert found.pitch == pytest.approx(10.0)


def test_quadratic_offset_of_the_abba_row():
    # centre 1.5 um and ends 1.5 um out: M1 sits at both ends (1 mV), M2 a third of the way out (1/9 mV)
    found = gradient.figures(positions("gradient_abba.csv"))
    assert found.end == pytest.approx(1.5)
    assert found.quadratic_mv == pytest.approx(1 - 1 / 9)


@pytest.mark.parametrize("mirror", [False, True])
def test_row_end_is_the_farther_end_in_both_orders(mirror):
    # centre 2.25 um; the ends lie 2.25 and 3.75 um from it, and the farther one is taken. Over
    # 3.75^2 = 14.0625 um2, M1's mean square of 2.5625 um2 and M2's of 7.8125 um2 give -0.37333 mV.
    found = positions("gradient_ends.csv")
    if mirror:
        found = mirrored(found)
    figures = gradient.figures(found)
    print(f"mirrored {mirror}: centre {figures.centre:+.4f} um, end {figures.end:.4f} um")
    assert figures.centre == pytest.approx(-2.25 if mirror else 2.25)
    assert figures.end == pytest.approx(3.75)
    assert figures.quadratic_mv == pytest.approx((2.5625 - 7.8125) / 14.0625)


def test_every_finger_is_one_mv_at_the_row_ends():
    assert gradient.quadratic_shift([-3.0, 0.0, 3.0, 1.5], 0.0, 3.0).tolist() == pytest.approx([1, 0, 1, 0.25])
    assert gradient.linear_shift([100.0, -50.0], 0.0).tolist() == pytest.approx([1.0, -0.5])


# Limits on the new arrangement

def old_and_new():
    old = gradient.figures(positions("gradient_abba.csv"))
    new = dataclasses.replace(old, centroids={"M1": 1.5, "M2": 1.5}, quadratic_mv=0.0)
    return old, new


@pytest.mark.parametrize("fraction, missed", [(0.99, False), (1.01, True), (-1.01, True)])
def test_centroid_limit(fraction, missed):
    old, new = old_and_new()
    new = dataclasses.replace(new, centroids={"M1": 1.5 + fraction * new.pitch, "M2": 1.5})
    found = gradient.misses(old, new)
    assert [line.startswith("MISS centroid") for line in found] == ([True] if missed else [])


@pytest.mark.parametrize("fraction, missed", [(0.99, False), (1.01, True), (-1.01, True)])
def test_quadratic_ratio_limit(fraction, missed):
    old, new = old_and_new()
    new = dataclasses.replace(new, quadratic_mv=fraction * gradient.QUADRATIC_RATIO_LIMIT * old.quadratic_mv)
    found = gradient.misses(old, new)
    assert [line.startswith("MISS quadratic") for line in found] == ([True] if missed else [])


def test_the_old_arrangement_misses_its_own_quadratic_limit():
    old = gradient.figures(gradient.read_positions(OLD))
    found = gradient.misses(old, old)
    assert len(found) == 1 and found[0].startswith("MISS quadratic")


# Committed old arrangement

# Units of 48 fingers at a 0.44 um pitch, A centred 32.865 um and B 10.955 um either side of the
# middle. Each unit adds 0.44^2 (48^2 - 1) / 12 = 37.1551 um2 to its centre's square, so A has
# 1117.263 um2 and B 157.167 um2, and over the end of 43.205 um (1866.672 um2) the quadratic
# gradient gives (1117.263 - 157.167) / 1866.672 = 0.51434 mV.
OLD_FIGURES = {"fingers": 96, "pitch": 0.44, "end": 43.205, "moment_a": 1117.263, "moment_b": 157.167,
               "quadratic_mv": 0.51434}


def test_old_arrangement_figures():
    found = gradient.figures(gradient.read_positions(OLD))
    print(f"old: moments {found.moments['M1']:.3f} and {found.moments['M2']:.3f} um2, "
          f"quadratic {found.quadratic_mv:+.5f} mV")
    assert found.fingers == OLD_FIGURES["fingers"]
    assert found.pitch == pytest.approx(OLD_FIGURES["pitch"])
    assert found.end == pytest.approx(OLD_FIGURES["end"])
    assert found.centroid_difference == pytest.approx(0.0, abs=1e-9)
    assert found.linear_mv == pytest.approx(0.0, abs=1e-9)
    assert found.moments["M1"] == pytest.approx(OLD_FIGURES["moment_a"], abs=1e-3)
    assert found.moments["M2"] == pytest.approx(OLD_FIGURES["moment_b"], abs=1e-3)
    assert found.quadratic_mv == pytest.approx(OLD_FIGURES["quadratic_mv"], abs=1e-5)


def test_old_arrangement_table_text():
    text = gradient.table_text([("old", gradient.figures(gradient.read_positions(OLD)))])
    lines = text.splitlines()
    print(text)
    assert len(lines) == 5 and lines[0] == lines[2] == lines[4] and set(lines[0]) == {"=", " "}
    assert lines[1].split("  ")[0] == "Arrangement"
    assert lines[3].split() == ["old", "96", "0.440", "+0.000", "1117.3", "157.2", "+0.0000", "+0.5143"]


# Magic reader

def test_fingers_of_a_missing_gds_fail(tmp_path):
    out = tmp_path / "fingers.csv"
    assert gradient.main(["fingers", "--gds", str(tmp_path / "none.gds"), "--out", str(out),
                          "--work", str(tmp_path)]) == 1
    assert not out.exists()


def test_fingers_of_a_garbled_gds_fail(tmp_path):
    # Copy the text to a .gds name here, because the repository ignores *.gds files
    gds = tmp_path / "garbled.gds"
    shutil.copyfile(CASES / "gradient_garbled_gds.txt", gds)
    with pytest.raises(gradient.GradientError, match="Error while reading"):
        gradient.extract(gds, tmp_path / "extract", 0.15, "garbled")
    out = tmp_path / "fingers.csv"
    assert gradient.main(["fingers", "--gds", str(gds), "--out", str(out), "--work", str(tmp_path)]) == 1
    assert not out.exists()


def draw(folder, cell):
    """A GDS of one metal1 box in the named cell."""
    folder.mkdir(parents=True)
    (folder / "draw.tcl").write_text(f"load {cell}\nbox 0 0 1um 1um\npaint m1\ngds write {cell}\nquit -noprompt\n")
    rcfile = drawn.magicrc(kits.kit(gradient.KIT))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "draw.tcl"], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)
    return folder / f"{cell}.gds"


@pytest.mark.parametrize("cell, says", [("other", "no cell ctle"), ("ctle", "no M1 fingers")])
def test_fingers_of_a_gds_without_the_pair_fail(tmp_path, cell, says):
    gds = draw(tmp_path / "draw", cell)
    with pytest.raises(gradient.GradientError, match=says):
        gradient.extract(gds, tmp_path / "extract", 0.15, "drawn")


def test_old_arrangement_is_drawn_and_read_again(tmp_path):
    out = tmp_path / "fingers.csv"
    assert gradient.main(["fingers", "--commit", gradient.OLD_COMMIT, "--sizes", str(ROOT / gradient.OLD_SIZES),
                          "--out", str(out), "--work", str(tmp_path)]) == 0
    assert out.read_text() == OLD.read_text()


# Per-finger cell

def test_finger_count_must_match_the_cell():
    text = (CASES / "gradient_cell.spice").read_text()
    two = positions("gradient_abba.csv")
    cell = gradient.split_pair(text, two, gradient.shifts(two, "uniform"), 2.0, "gradient_cell.spice")
    assert cell.count("sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ") == 4
    assert "Vvtm1_1 gm1_1 inp dc -0.001" in cell and "Vvtm2_2 gm2_2 inn dc 0" in cell
    assert "XRS_1 s1 s2 vss" in cell

    three = positions("gradient_ends.csv")
    three = gradient.Positions(three.fingers + (gradient.Finger("M1", 9.0, 1.0), gradient.Finger("M2", 10.0, 1.0)),
                               "three a side")
    with pytest.raises(gradient.GradientError, match="XM1 has nf=2, the positions hold 3 M1 fingers"):
        gradient.split_pair(text, three, gradient.shifts(three, "none"), 2.0, "gradient_cell.spice")


# Second simulation

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return gradient.simulate(OLD, ROOT / gradient.OLD_SIZES, tmp_path_factory.mktemp("gradient"))


def test_simulation_agrees_with_the_study(simulated):
    for comparison in (simulated.uniform, simulated.quadratic):
        print(comparison.line())
    assert simulated.uniform.passed and simulated.uniform.limit == gradient.SIGN_CHECK_LIMIT
    assert simulated.quadratic.passed and simulated.quadratic.limit == gradient.SIMULATION_LIMIT


def test_comparison_fails_on_a_doubled_or_negated_figure(simulated):
    study = simulated.quadratic.study
    for wrong in (2 * simulated.quadratic.simulated, -simulated.quadratic.simulated):
        comparison = gradient.compare("quadratic gradient", wrong, study)
        print(comparison.line())
        assert not comparison.passed and comparison.line().startswith("MISS")


# Block as built

def test_the_built_pair_meets_both_limits(tmp_path, capsys):
    gds = ROOT / "build" / "layout" / "ctle.gds"
    assert gds.is_file(), "build the layout first (make layout)"
    status = gradient.main(["table", "--gds", str(gds), "--work", str(tmp_path)])
    shown = capsys.readouterr().out
    print(shown)
    assert status == 0 and "within centroid" in shown and "within quadratic" in shown
