"""The caller of signoff sim."""

import shutil
from pathlib import Path

import pytest

from tayfin import signoff_sim

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "signoff_sim"
CONFIG = "tests/cases/signoff_sim/probe.toml"
NETLIST = ROOT / "build" / "netlist" / "ctle.spice"


def copy(tmp_path) -> Path:
    folder = tmp_path / "run"
    shutil.copytree(CASE / "spec", folder / "spec")
    return folder


def read(folder):
    return signoff_sim.read(folder, "ac", CONFIG, ROOT)


def test_a_missed_row_alone_passes(tmp_path):
    found = read(copy(tmp_path))
    print(f"  missed {found.missed}, runs {found.runs}")
    assert found.missed == ["peaking_past"]
    assert found.runs == ["ss_0", "tt_27"]
    assert found.value("dc_gain", "ss_0") == -1.441301
    assert found.figures("tt_27")["peak_ghz"] == 2.570396


@pytest.mark.parametrize("line", [
    "Error: measure  bw_hz  when(WHEN) : out of interval",
    " meas ac bw_hz when gain_db=5.320350e+00 fall=1 from=1.500000e+09 failed!",
    "Warning: 'rbad inp' is not a valid resistor instance line, ignored!",
    "Warning from checkvalid: vector bw_hz is not available or has zero length.",
])
def test_a_failed_run_fails(tmp_path, line):
    folder = copy(tmp_path)
    log = folder / "spec" / "ac" / "ss_0" / "run.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(signoff_sim.SignoffSimError, match="1 of 2 runs") as caught:
        read(folder)
    print(f"  {caught.value}")


def test_a_run_without_its_log_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "spec" / "ac" / "tt_27" / "run.log").unlink()
    with pytest.raises(signoff_sim.SignoffSimError, match="tt_27: no run.log"):
        read(folder)


def test_a_bench_without_runs_fails(tmp_path):
    folder = copy(tmp_path)
    shutil.rmtree(folder / "spec" / "ac")
    with pytest.raises(signoff_sim.SignoffSimError, match="missing"):
        read(folder)


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_a_missing_file_fails(tmp_path, name):
    folder = copy(tmp_path)
    (folder / "spec" / name).unlink()
    with pytest.raises(signoff_sim.SignoffSimError, match=f"{name} is missing"):
        read(folder)


@pytest.mark.parametrize("old, new, says", [
    ("row,where,value,unit,netlist", "row,where,value", "header"),
    ("dc_gain,ss_0,-1.441301,dB,schematic", "dc_gain,ss_0,-1.441301,dB", "4 fields"),
    ("dc_gain,ss_0,-1.441301,", "dc_gain,ss_0,-1.44x,", "not a number"),
    ("dc_gain,ss_0,-1.441301,", "dc_gain,ss_0,nan,", "is nan"),
    ("dc_gain,ss_0,-1.441301,", "dc_gain,ss_0,inf,", "is inf"),
])
def test_garbled_values_fail(tmp_path, old, new, says):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(signoff_sim.SignoffSimError, match=says):
        read(folder)


@pytest.mark.parametrize("old, new, says", [
    ("missed on the schematic", "not measured", "peaking_past was not measured"),
    ("met on the schematic", "pending", "status 'pending'"),
    ("| differential gain at 1 kHz |", "| gain at 1 kHz |", "unparsed line"),
    ("| tt_27 | -1.5853 |", "| tt_27 |", "unparsed line"),
])
def test_garbled_table_fails(tmp_path, old, new, says):
    folder = copy(tmp_path)
    path = folder / "spec" / "table.md"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(signoff_sim.SignoffSimError, match=says):
        read(folder)


def test_a_missing_value_fails(tmp_path):
    found = read(copy(tmp_path))
    with pytest.raises(signoff_sim.SignoffSimError, match="0 values of dc_gain at ff_0"):
        found.value("dc_gain", "ff_0")


@pytest.mark.parametrize("text, says", [
    ("peak_ghz = 2.5\npeak_ghz = 2.6\n", "printed twice"),
    ("peak_ghz = nan\n", "nan, not finite"),
    ("peak_ghz = 2.5x\n", "not a number"),
])
def test_garbled_figures_fail(tmp_path, text, says):
    folder = copy(tmp_path)
    (folder / "spec" / "ac" / "tt_27" / "run.log").write_text(text)
    with pytest.raises(signoff_sim.SignoffSimError, match=says):
        read(folder).figures("tt_27")


def test_figures_of_a_run_not_made_fail(tmp_path):
    with pytest.raises(signoff_sim.SignoffSimError, match="no run tt_27_vcm_1.1"):
        read(copy(tmp_path)).figures("tt_27 vcm=1.1")


# Real runs on the schematic at one corner

@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make netlist writes it")
    return NETLIST


def test_a_real_run_with_a_missed_row_passes(netlist, tmp_path):
    found = signoff_sim.run(CONFIG, "ac", tmp_path / "ac", ROOT, 2, schematic=True, corner="tt_27",
                            expected={"dc_gain": ["tt_27"], "peaking_past": ["tt_27"]})
    print(f"  missed {found.missed}, peaking {found.value('peaking_past', 'tt_27')} dB")
    assert found.missed == ["peaking_past"]
    assert found.figures("tt_27")["peaking_db"] == found.value("peaking_past", "tt_27")
    assert "exit 1" in (tmp_path / "ac" / signoff_sim.LOG).read_text()


def test_a_real_run_with_an_ignored_line_fails(netlist, tmp_path):
    with pytest.raises(signoff_sim.SignoffSimError, match="not a valid resistor instance line") as caught:
        signoff_sim.run(CONFIG, "ignored", tmp_path / "ignored", ROOT, 2, schematic=True, corner="tt_27")
    print(f"  {caught.value}")


def test_a_real_run_expecting_a_place_not_run_fails(netlist, tmp_path):
    with pytest.raises(signoff_sim.SignoffSimError, match="0 values of dc_gain at ss_0"):
        signoff_sim.run(CONFIG, "ac", tmp_path / "ac", ROOT, 2, schematic=True, corner="tt_27",
                        expected={"dc_gain": ["tt_27", "ss_0"]})
