"""Dummy devices of the extracted block."""

from pathlib import Path

import pytest

from tayfin import dummies

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "dummies.sizes.toml"
CLEAN = CASES / "dummies_clean.spice"

# lines of the clean case, each labelled by reading its record
MD1_FIRST = "X4 vss__label7xt1 vss__label7xt2 vss__label7xt1 vss__label7xt0"
MD1_SECOND = "X5 vss__label7xt3 vss__label7xt4 vss__label7xt3 vss__label7xt0"
MD2_FIRST = "X12 vss__label7xt11 vss__label7xt12 vss__label7xt11 vss__label7xt0"
RDD_FIRST = "X16 vss__label7xt15 vss__label7xt16 vss__label7xt0"
M1_SECOND = "X1 s1__label0xt2 inp__label2xt2 outn__label5xt2 vss__label7xt0"


def variant(tmp_path, *changes):
    text = CLEAN.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not one line of the clean case"
        text = text.replace(old, new)
    path = tmp_path / "ctle.spice"
    path.write_text(text)
    return path


def judged(path, sizes=SIZES):
    print(f"judging {path.name} against {sizes.name}")
    return dummies.check(path, sizes)


def counts(table):
    """Rows of the count table as (device, schematic, on vss, off vss)."""
    found = {}
    for line in table:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[4].isdigit():
            found[cells[0]] = tuple(int(cell) for cell in cells[4:])
    return found


# Clean case

def test_every_dummy_on_vss_passes():
    table, missed = judged(CLEAN)
    assert missed == []
    # two fingers of MD1 and MD2 and two RDD units, all on vss
    assert counts(table) == {"MD1": (2, 2, 0), "MD2": (2, 2, 0), "RDD": (2, 2, 0)}


def test_each_dummy_is_listed_with_its_nets():
    table, _ = judged(CLEAN)
    assert "| X4 | MD1 | d vss, g vss, s vss, b vss |" in table
    assert "| X16 | RDD | r0 vss, r1 vss, sub vss |" in table
    assert not any(line.startswith("| X0 |") for line in table)


# Dummies off vss

def test_a_floating_dummy_unit_fails(tmp_path):
    # both MD1 fingers on a net of their own, as the middle unit of the old pair row
    floating = "net_n1_025_0 net_n1_025_0__a_n205_0t7 net_n1_025_0 vss__label7xt0"
    path = variant(tmp_path, (MD1_FIRST, "X4 " + floating), (MD1_SECOND, "X5 " + floating))
    table, missed = judged(path)
    assert counts(table)["MD1"] == (2, 0, 2)
    assert missed == [
        "MISS, dummy off vss: X4 (d net_n1_025_0, g net_n1_025_0, s net_n1_025_0, b vss)",
        "MISS, dummy off vss: X5 (d net_n1_025_0, g net_n1_025_0, s net_n1_025_0, b vss)",
        "MISS, MD1: 0 on vss in the extraction, 2 in the schematic",
    ]


@pytest.mark.parametrize("nets, terminal", [
    ("s1__label0xt9 vss__label7xt2 vss__label7xt1 vss__label7xt0", "d s1"),
    ("vss__label7xt1 inp__label2xt9 vss__label7xt1 vss__label7xt0", "g inp"),
    ("vss__label7xt1 vss__label7xt2 outn__label5xt9 vss__label7xt0", "s outn"),
    ("vss__label7xt1 vss__label7xt2 vss__label7xt1 s2__label1xt9", "b s2"),
])
def test_one_terminal_off_vss_fails(tmp_path, nets, terminal):
    path = variant(tmp_path, (MD1_FIRST, "X4 " + nets))
    table, missed = judged(path)
    assert counts(table)["MD1"] == (2, 1, 1)
    assert len(missed) == 2 and terminal in missed[0] and missed[0].startswith("MISS, dummy off vss: X4")


def test_a_tail_dummy_on_the_bias_gate_fails(tmp_path):
    path = variant(tmp_path, (MD2_FIRST, "X12 vss__label7xt11 ibias__label6xt9 vss__label7xt11 vss__label7xt0"))
    _, missed = judged(path)
    assert missed[0] == "MISS, dummy off vss: X12 (d vss, g ibias, s vss, b vss)"


def test_a_dummy_load_on_the_supply_fails(tmp_path):
    path = variant(tmp_path, (RDD_FIRST, "X16 vss__label7xt15 vdd__label8xt9 vss__label7xt0"))
    _, missed = judged(path)
    assert missed[0] == "MISS, dummy off vss: X16 (r0 vss, r1 vdd, sub vss)"


# Counts just past the schematic's

def test_one_dummy_finger_short_fails(tmp_path):
    path = variant(tmp_path, (MD1_SECOND + " sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.15\n", ""))
    _, missed = judged(path)
    assert missed == ["MISS, MD1: 1 on vss in the extraction, 2 in the schematic"]


def test_one_dummy_finger_over_fails(tmp_path):
    # an M1 finger with every terminal on vss counts as a third dummy
    path = variant(tmp_path, (M1_SECOND, "X1 vss__label7xt20 vss__label7xt21 vss__label7xt20 vss__label7xt0"))
    _, missed = judged(path)
    assert missed == ["MISS, MD1: 3 on vss in the extraction, 2 in the schematic"]


# Active devices

def test_drain_and_source_may_swap_but_gate_and_drain_may_not(tmp_path):
    # the clean case holds each active finger both ways round (X0 and X1)
    _, missed = judged(CLEAN)
    assert missed == []
    path = variant(tmp_path, (M1_SECOND, "X1 inp__label2xt2 s1__label0xt2 outn__label5xt2 vss__label7xt0"))
    _, missed = judged(path)
    assert missed[0] == "MISS, dummy off vss: X1 (d inp, g s1, s outn, b vss)"


# Missing and garbled inputs

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(dummies.DummyError, match="not found"):
        judged(tmp_path / "missing.spice")


def test_a_missing_sizes_file_fails(tmp_path):
    with pytest.raises(dummies.DummyError):
        judged(CLEAN, tmp_path / "missing.sizes.toml")


@pytest.mark.parametrize("change, message", [
    ((".ends\n", ""), "no .ends"),
    (("w=2 l=0.15\nX5", "l=0.15\nX5"), "X4: no w"),
    (("X5 vss__label7xt3 vss__label7xt4 vss__label7xt3 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 "
      "as=0 ps=0 w=2 ", "X5 vss__label7xt3 vss__label7xt4 vss__label7xt3 vss__label7xt0 sky130_fd_pr__nfet_01v8 "
      "ad=0.29 pd=2.29 as=0 ps=0 w=2u0 "), "X5: w=2u0 is not a number"),
    ((MD1_FIRST, "X4 vss__label7xt1 vss__label7xt2 vss__label7xt0"), "X4: 3 nets, a mos device has 4"),
    (("X19 s1__label0xt6 s2__label1xt6 sky130_fd_pr__cap_mim_m3_1", "X19 s1__label0xt6 s2__label1xt6 nokit_cap"),
     "model nokit_cap is no device"),
    ((MD1_FIRST, "X4 vss#1 vss__label7xt2 vss__label7xt1 vss__label7xt0"), "names no net"),
    ((".subckt ctle inp inn outp outn ibias vdd vss", ".subckt ctle inp inn outp outn ibias vdd gnd"),
     "has no port vss"),
])
def test_a_garbled_netlist_fails(tmp_path, change, message):
    path = variant(tmp_path, change)
    with pytest.raises(dummies.DummyError, match=message):
        judged(path)


def test_the_dummies_are_the_devices_with_every_terminal_on_vss():
    groups = dummies.groups(dummies.sizes_file.read(SIZES))
    assert sorted(name for group in groups.values() for name in group.dummies) == ["MD1", "MD2", "RDD"]


def test_a_dummy_size_missing_from_the_extraction_fails(tmp_path):
    # MD1 drawn 3 um wide in the sizes file: no extracted finger has its size
    sizes = tmp_path / "ctle.sizes.toml"
    text = SIZES.read_text()
    changed = text.replace('[device.MD1]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 2.0',
                           '[device.MD1]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 3.0')
    assert changed != text
    sizes.write_text(changed)
    table, missed = judged(CLEAN, sizes)
    assert counts(table)["MD1"] == (2, 0, 0)
    assert missed == ["MISS, MD1: 0 on vss in the extraction, 2 in the schematic"]


def test_a_block_without_dummies_fails(monkeypatch):
    nets = {name: tuple("x" if net == "vss" and name.startswith(("MD", "RDD")) else net for net in value)
            for name, value in dummies.sizes_file.NETS.items()}
    monkeypatch.setattr(dummies.sizes_file, "NETS", nets)
    with pytest.raises(dummies.DummyError, match="no device has every terminal on vss"):
        judged(CLEAN)


# Command line

def test_the_command_exits_by_its_verdict(tmp_path, capsys):
    assert dummies.main(["--netlist", str(CLEAN), "--sizes", str(SIZES)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "PASS, every dummy on vss"

    floating = variant(tmp_path, (MD1_FIRST, "X4 net_n1 net_n1 net_n1 vss"))
    assert dummies.main(["--netlist", str(floating), "--sizes", str(SIZES)]) == 1
    assert "MISS, dummy off vss: X4" in capsys.readouterr().out

    assert dummies.main(["--netlist", str(tmp_path / "missing.spice"), "--sizes", str(SIZES)]) == 2
    assert "dummies: error" in capsys.readouterr().err
