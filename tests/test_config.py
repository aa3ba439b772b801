"""Specification and project configuration."""

import math
from pathlib import Path

import pytest

from tayfin import config, kits

ROOT = Path(__file__).resolve().parents[1]
SKY130 = kits.kit("sky130")


def write(root: Path, name: str, text: str) -> Path:
    path = root / "signoff" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Files

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="none.toml is missing"):
        config.read_toml(tmp_path / "none.toml")


def test_a_garbled_file_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="cannot be read"):
        config.read_toml(write(tmp_path, "garbled.toml", "[[spec]\nname = "))


def test_a_configuration_with_its_included_file():
    found = config.included("signoff/ctle_sky130.toml", ROOT)
    assert len(found) == 2 and found[0]["kit"] == "sky130" and "cell" in found[1]


def test_an_include_that_is_no_file_name_fails(tmp_path):
    path = write(tmp_path, "odd.toml", "include = 3\n")
    with pytest.raises(config.ConfigError, match="include is not a file name"):
        config.included(path, tmp_path)


def test_the_project_file_may_be_absent(tmp_path):
    write(tmp_path, "ctle_sky130.limits.toml", '[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n')
    assert [corner.name for corner in config.spec_corners(SKY130, tmp_path)] == ["tt_27"]


# Corners

def test_corners_of_both_files_in_their_order():
    found = config.spec_corners(SKY130, ROOT)
    print(f"  {[corner.name for corner in found]}")
    assert found[0].name == "tt_27" and found[0].source == "signoff/ctle_sky130.limits.toml"
    assert found[-1].source == "signoff/ctle_sky130.toml"
    assert [corner.name for corner in config.spec_corners(SKY130, ROOT, project=False)] == [
        corner.name for corner in found if corner.source == "signoff/ctle_sky130.limits.toml"]


def test_a_bench_corner_carries_its_supply_and_parameters():
    found = config.bench_corner(SKY130, ROOT, "ss_85_1p71v_low")
    assert (found.vdd, found.res, found.params["cload"]) == (1.71, "low", 50e-15)
    with pytest.raises(config.ConfigError, match="no corner tt_99"):
        config.bench_corner(SKY130, ROOT, "tt_99")


@pytest.mark.parametrize("entry, words", [
    ("vdd = 1.8\nparams = {vcm = 1.2, cload = 50e-15}", "corner tt_27 has no ibias"),
    ("params = {vcm = 1.2, cload = 50e-15, ibias = 1e-4}", "corner tt_27 has no vdd"),
    ("vdd = 0\nparams = {vcm = 1.2, cload = 50e-15, ibias = 1e-4}", "corner tt_27 has no vdd"),
])
def test_a_corner_without_what_a_bench_reads_fails(tmp_path, entry, words):
    write(tmp_path, "ctle_sky130.limits.toml", f'[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n{entry}\n')
    assert config.spec_corners(SKY130, tmp_path)
    with pytest.raises(config.ConfigError, match=words):
        config.bench_corners(SKY130, tmp_path)


# Rows

def test_rows_of_both_files():
    found = {row.name: row for row in config.rows(SKY130, ROOT)}
    assert found["peaking"].minimum == 6 and found["peaking"].bench == "ac" and found["peaking"].key == "peaking_db"
    assert found["offset_sigma"].samples == 40 and found["offset_sigma"].statistic == "sigma"
    assert found["noise"].stretch and found["peaking_vcm"].vcm == (1.1, 1.3) and found["peaking"].vcm == (None,)


@pytest.mark.parametrize("entry, words", [
    ('name = "gain"\nfigure = "ac.dc_gain_db"\n', "row gain has no limit"),
    ('name = "gain"\nfigure = "ac.dc_gain_db"\nmin = "low"\n', "limit 'low' is not a number"),
    ('name = "gain"\nfigure = "ac.dc_gain_db"\nmin = 1\nat = 3\n', "swept over 3"),
])
def test_a_garbled_row_fails(tmp_path, entry, words):
    write(tmp_path, "ctle_sky130.limits.toml", f"[[spec]]\n{entry}")
    with pytest.raises(config.ConfigError, match=words):
        config.rows(SKY130, tmp_path)


@pytest.mark.parametrize("value, margin", [(6.1, 0.1), (5.9, -0.1)])
def test_margin_of_a_minimum(value, margin):
    assert config.Row("peaking", "ac.peaking_db", 6.0, None, "dB").margin(value) == pytest.approx(margin)


@pytest.mark.parametrize("value, margin", [(2.9, 0.1), (3.1, -0.1)])
def test_margin_of_a_maximum(value, margin):
    assert config.Row("flatness", "ac.flat_db", None, 3.0, "dB").margin(value) == pytest.approx(margin)


@pytest.mark.parametrize("value, inside", [(-14.99, True), (-15.01, False), (14.99, True), (15.01, False)])
def test_margin_and_fraction_of_two_limits(value, inside):
    row = config.Row("offset_3sigma", "offset.vos_mv", -15.0, 15.0, "mV", "3sigma")
    assert (row.margin(value) > 0) == inside
    assert bool(row.fraction(value) > 0) == inside


def test_a_fraction_in_db_is_the_ratio_it_stands_for():
    assert config.Row("peaking", "ac.peaking_db", 6.0, None, "dB").fraction(12.0) == pytest.approx(10 ** 0.3 - 1)


def test_a_fraction_of_no_number_is_no_number():
    assert math.isnan(config.Row("supply_current", "ac.idd_ma", None, 4.0, "mA").fraction(float("nan")))
