"""Sizes file reader tests."""

import re
from pathlib import Path

import pytest

from tayfin import kits, sizes

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "sky130" / "ctle.sizes.toml"
REFERENCE = ROOT / "tests" / "cases" / "sizes_reference.toml"


def committed_text() -> str:
    # the hand sizing's file, whose form the reader tests edit line by line
    return (ROOT / "tests" / "cases" / "ctle_hand.sizes.toml").read_text()


def set_key(text: str, device: str, key: str, line: str | None) -> str:
    """Replace (or with None, drop) one key line inside [device.NAME]."""
    pattern = re.compile(rf"(\[device\.{device}\]\n(?:(?!\[).*\n)*?){key} = [^\n]*\n")
    replacement = (lambda match: match.group(1) + (line + "\n" if line is not None else ""))
    edited, count = pattern.subn(replacement, text, count=1)
    assert count == 1, f"key {key} of device {device} not found in the committed file"
    return edited


def drop_device(text: str, device: str) -> str:
    edited, count = re.subn(rf"\[device\.{device}\]\n(?:(?!\[).*\n)*", "", text, count=1)
    assert count == 1, f"device {device} not found in the committed file"
    return edited


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "ctle.sizes.toml"
    path.write_text(text)
    return path


def read_fails(path: Path, *words: str) -> str:
    with pytest.raises(sizes.SizesError) as caught:
        sizes.read(path)
    message = str(caught.value)
    print(f"  {message}")
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# Committed file

def test_committed_file_reads():
    table = sizes.load("sky130", ROOT)
    assert table.kit == "sky130"
    assert list(table.devices) == list(sizes.DEVICES)
    print(f"  {len(table.devices)} devices read from {COMMITTED.name}")


def test_reference_file_reads():
    table = sizes.read(REFERENCE)
    assert table.kit == "sky130"
    assert table.cell == "ctle"
    assert list(table.devices) == list(sizes.DEVICES)
    m1 = table.devices["M1"]
    assert (m1.kind, m1.model, m1.w, m1.l, m1.fingers) == (
        "mos", "sky130_fd_pr__nfet_01v8", 6.0, 0.25, 16)
    cs = table.devices["CS"]
    assert (cs.kind, cs.model, cs.w, cs.l, cs.units) == (
        "cap", "sky130_fd_pr__cap_mim_m3_1", 21.0, 21.0, 4)
    assert table.devices["RDD"].units == 2
    print(f"  {len(table.devices)} devices read from {REFERENCE.name}")


def test_expected_instances():
    table = sizes.read(REFERENCE)
    instances = sizes.expected_instances(table)
    names = [instance.name for instance in instances]
    assert names == ["M1", "M2", "MD1", "M3", "M4", "M5", "MD2", "RD1_1", "RD2_1",
                     "RDD_1", "RDD_2", "RS_1", "CS_1", "CS_2", "CS_3", "CS_4"]
    m3 = instances[names.index("M3")]
    assert m3.params == {"W": 4.0 * 28, "L": 0.5, "nf": 28}
    assert m3.nets == ("s1", "ibias", "vss", "vss")
    cs = instances[names.index("CS_3")]
    assert (cs.device, cs.unit, cs.params, cs.nets) == ("CS", 3, {"W": 21.0, "L": 21.0},
                                                        ("s1", "s2"))
    print(f"  {len(instances)} instances")


def test_nets_follow_the_polarity():
    assert sizes.NETS["M1"][:2] == ("outn", "inp")
    assert sizes.NETS["M2"][:2] == ("outp", "inn")
    assert sizes.PORTS == ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")


# Broken inputs

def test_missing_file(tmp_path):
    read_fails(tmp_path / "ctle.sizes.toml", "is missing")


def test_garbled_line(tmp_path):
    text = committed_text().replace("w = 6.0\n", "w = = 6.0\n", 1)
    assert "w = = 6.0" in text
    read_fails(write(tmp_path, text), "cannot be read", "line")


def test_missing_device(tmp_path):
    read_fails(write(tmp_path, drop_device(committed_text(), "RS")), "device RS", "missing")


def test_unknown_device(tmp_path):
    text = committed_text() + '\n[device.M9]\nmodel = "x"\nw = 1.0\nl = 1.0\nfingers = 1\n'
    read_fails(write(tmp_path, text), "device M9")


@pytest.mark.parametrize("device,key", [("M3", "l"), ("M1", "model"), ("CS", "units"),
                                        ("RD2", "w"), ("MD2", "fingers")])
def test_missing_key(tmp_path, device, key):
    text = set_key(committed_text(), device, key, None)
    read_fails(write(tmp_path, text), f"device {device}", key, "missing")


@pytest.mark.parametrize("device,key,value", [("M1", "w", "0.0"), ("M2", "l", "-0.25"),
                                              ("M5", "fingers", "0"), ("RS", "units", "-1"),
                                              ("CS", "w", "0")])
def test_non_positive_value(tmp_path, device, key, value):
    text = set_key(committed_text(), device, key, f"{key} = {value}")
    read_fails(write(tmp_path, text), f"device {device}", key, "positive")


def test_smallest_positive_value_reads(tmp_path):
    text = set_key(committed_text(), "M5", "fingers", "fingers = 1")
    text = set_key(text, "RS", "l", "l = 1e-3")
    table = sizes.read(write(tmp_path, text))
    assert table.devices["M5"].fingers == 1
    assert table.devices["RS"].l == 1e-3


@pytest.mark.parametrize("device,key,value", [("M1", "fingers", "16.5"),
                                              ("RDD", "units", "2.0"),
                                              ("CS", "units", '"4"')])
def test_non_integer_count(tmp_path, device, key, value):
    text = set_key(committed_text(), device, key, f"{key} = {value}")
    read_fails(write(tmp_path, text), f"device {device}", key, "integer")


def test_text_for_a_number(tmp_path):
    text = set_key(committed_text(), "M4", "w", 'w = "4.0"')
    read_fails(write(tmp_path, text), "device M4", "w", "number")


def test_unknown_key(tmp_path):
    text = set_key(committed_text(), "M1", "fingers", "finger = 16")
    read_fails(write(tmp_path, text), "device M1", "finger")


def reference_text() -> str:
    return REFERENCE.read_text()


def test_unknown_top_level_key(tmp_path):
    text = reference_text().replace('cell = "ctle"\n', 'cell = "ctle"\nrevision = 2\n', 1)
    assert "revision = 2" in text
    read_fails(write(tmp_path, text), "unknown key", "revision")


@pytest.mark.parametrize("table,name", [
    ("[bias]\nreference = 100e-6\n", "[bias]"),
    ('[devices.M1]\nmodel = "sky130_fd_pr__nfet_01v8"\n', "[devices]"),
], ids=["bias", "devices"])
def test_unknown_table(tmp_path, table, name):
    read_fails(write(tmp_path, reference_text() + "\n" + table), "unknown table", name)


def test_origin_must_be_text(tmp_path):
    text = reference_text().replace('origin = "hand sizing"', "origin = 1", 1)
    assert "origin = 1" in text
    read_fails(write(tmp_path, text), "origin", "string")


def test_origin_may_be_left_out(tmp_path):
    text = reference_text().replace('origin = "hand sizing"\n', "", 1)
    assert "origin" not in text
    assert sizes.read(write(tmp_path, text)).cell == "ctle"


def test_unknown_kit(tmp_path):
    text = committed_text().replace('kit = "sky130"', 'kit = "nokit"', 1)
    assert 'kit = "nokit"' in text
    read_fails(write(tmp_path, text), "nokit", "sky130", "ihp-sg13g2")


def test_unknown_kit_name():
    with pytest.raises(kits.KitError) as caught:
        sizes.load("nokit", ROOT)
    print(f"  {caught.value}")
    assert "nokit" in str(caught.value)
    assert "sky130, ihp-sg13g2" in str(caught.value)


def test_kit_table():
    assert kits.kit("sky130").folder == "sky130A"
    assert kits.kit("ihp-sg13g2").folder == "ihp-sg13g2"
    rc = kits.kit("sky130").xschem_rc
    assert rc.parts[-4:] == ("sky130A", "libs.tech", "xschem", "xschemrc")
    assert rc.is_file(), f"{rc} missing"
