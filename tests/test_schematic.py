"""Schematic writer and netlist tests."""

import dataclasses
import re
from pathlib import Path

import pytest

from tayfin import kits, netlist, schematic, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "ctle.spice"
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_5p73",
               "sky130_fd_pr__cap_mim_m3_1")


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130", ROOT)


def clean_rows(table):
    """The sizes file's own instances, as an xschem netlist writes them."""
    found = []
    for instance in sizes.expected_instances(table):
        params = {key: f"{value:g}" for key, value in instance.params.items()}
        if instance.device.startswith("R"):
            del params["W"]
        params["m"] = "1"
        found.append(("X" + instance.name, instance.model, params, instance.nets))
    return found


# Schematic

def test_two_writes_give_identical_text(tmp_path):
    first = schematic.write("sky130", ROOT, tmp_path / "first" / "ctle.sch").read_text()
    second = schematic.write("sky130", ROOT, tmp_path / "second" / "ctle.sch").read_text()
    assert first == second
    print(f"  {len(first.splitlines())} lines, equal in both writes")


def test_writer_leaves_the_committed_schematic_alone(tmp_path):
    sizes_file = sizes.sizes_path("sky130", tmp_path)
    sizes_file.parent.mkdir(parents=True)
    sizes_file.write_text(sizes.sizes_path("sky130", ROOT).read_text())
    path = schematic.write("sky130", tmp_path)
    print(f"  wrote {path.relative_to(tmp_path)}")
    assert path == tmp_path / "build" / "schematic" / "ctle.sch"
    assert path.is_file()
    assert not (sizes_file.parent / "ctle.sch").exists()


def test_schematic_header_names_the_generator(table):
    head = schematic.render(table).splitlines()[:3]
    assert head[0].startswith("v {xschem version=")
    assert "tayfin schematic" in head[1]
    assert "ctle.sizes.toml" in head[1]
    assert "Do not edit" in head[1]


def test_schematic_keeps_every_unit_single(table):
    text = schematic.render(table)
    multipliers = re.findall(r"\b(MF|mult|m)=([^\s}]*)", text)
    assert ("MF", "1") in multipliers and ("mult", "1") in multipliers
    for key, value in multipliers:
        assert value == "1", f"{key}={value}"


def test_resistor_width_must_match_the_symbol(table):
    narrow = dataclasses.replace(table.devices["RD1"], w=5.72)
    devices = dict(table.devices, RD1=narrow)
    with pytest.raises(schematic.SchematicError) as caught:
        schematic.render(dataclasses.replace(table, devices=devices))
    print(f"  {caught.value}")
    assert "RD1" in str(caught.value)


def test_foreign_model_is_refused(table):
    other = dataclasses.replace(table.devices["M3"], model="sg13_lv_nmos")
    devices = dict(table.devices, M3=other)
    with pytest.raises(schematic.SchematicError) as caught:
        schematic.render(dataclasses.replace(table, devices=devices))
    assert "M3" in str(caught.value)


def test_symbol_template_is_read():
    symbol = schematic.read_symbol("sky130_fd_pr/nfet_01v8.sym",
                                   kits.kit("sky130").xschem_dir)
    template = dict(symbol.template)
    assert template["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    assert [pin.name for pin in symbol.pins] == ["D", "G", "S", "B"]
    assert "@nf" in symbol.format


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(schematic.SchematicError) as caught:
        schematic.read_symbol("sky130_fd_pr/nfet_nokit.sym", tmp_path)
    print(f"  {caught.value}")
    assert "nfet_nokit.sym not found" in str(caught.value)


@pytest.mark.parametrize("name", ["symbol_unclosed_k.sym", "symbol_unclosed_pin.sym"])
def test_unclosed_block_fails(name):
    with pytest.raises(schematic.SchematicError) as caught:
        schematic.read_symbol(name, CASES)
    print(f"  {caught.value}")
    assert name in str(caught.value)
    assert "not closed" in str(caught.value)


def test_closed_pin_block_reads(tmp_path):
    text = (CASES / "symbol_unclosed_pin.sym").read_text()
    (tmp_path / "closed.sym").write_text(text.replace("dir=out\n", "dir=out}\n"))
    symbol = schematic.read_symbol("closed.sym", tmp_path)
    assert [pin.name for pin in symbol.pins] == ["a", "b"]


# Netlist built by make netlist

def test_netlist_matches_the_sizes_file(table):
    assert NETLIST.is_file(), f"{NETLIST} missing; run make netlist"
    built = netlist.read(NETLIST)
    assert built.ports == sizes.PORTS, f"port order {' '.join(built.ports)}"
    assert built.includes == [], f"models in the netlist: {built.includes}"
    text = NETLIST.read_text()
    for device in KIT_DEVICES:
        assert device in text, f"{device} not in the netlist"
    problems = netlist.compare(built.elements, table)
    for problem in problems:
        print(f"  {problem}")
    assert problems == []
    print(f"  {len(built.elements)} instances agree with the sizes file")


# Comparison

def test_compare_accepts_the_sizes_file(table):
    assert netlist.compare(clean_rows(table), table) == []


def edited(table, name, change):
    found = clean_rows(table)
    for index, row in enumerate(found):
        if row[0] == name:
            found[index] = change(row)
            return found
    raise AssertionError(f"{name} not among the rows")


@pytest.mark.parametrize("name,key,change,passes", [
    ("XM1", "W", 1 + 1e-7, True),
    ("XM1", "W", 1 + 2e-6, False),
    ("XM1", "W", 1 - 2e-6, False),
    ("XM1", "L", 0.6, False),
    ("XM2", "nf", 0.5, False),
    ("XRS_1", "L", 1 - 1e-7, True),
    ("XRS_1", "L", 1.001, False),
    ("XCS_2", "W", 1e-6, False),
    ("XCS_2", "L", 0.95, False),
    ("XCS_2", "m", "2", False),
    ("XCS_2", "MF", "2", False),
    ("XM3", "mult", "4", False),
    ("XM3", "m", "1.0", True),
    ("XM4", "W", "abc", False),
])
def test_compare_sizes(table, name, key, change, passes):
    def modify(row):
        value = change if isinstance(change, str) else f"{float(row[2][key]) * change:.12g}"
        return (row[0], row[1], dict(row[2], **{key: value}), row[3])
    problems = netlist.compare(edited(table, name, modify), table)
    print(f"  {name} {key} {change}: {problems}")
    assert (problems == []) == passes


def test_compare_missing_size(table):
    def drop_nf(row):
        params = dict(row[2])
        del params["nf"]
        return (row[0], row[1], params, row[3])
    problems = netlist.compare(edited(table, "XM5", drop_nf), table)
    assert any("XM5" in problem and "nf" in problem for problem in problems)


def test_compare_swapped_nets(table):
    swap = lambda row: (row[0], row[1], row[2], ("outp", "inp", "s1", "vss"))
    problems = netlist.compare(edited(table, "XM1", swap), table)
    assert any("XM1" in problem and "nets" in problem for problem in problems)


def test_compare_wrong_model(table):
    change = lambda row: (row[0], "sky130_fd_pr__nfet_01v8_lvt", row[2], row[3])
    problems = netlist.compare(edited(table, "XM2", change), table)
    assert any("XM2" in problem and "model" in problem for problem in problems)


def test_compare_resistor_width_from_model(table):
    change = lambda row: (row[0], "sky130_fd_pr__res_high_po_2p85", row[2], row[3])
    problems = netlist.compare(edited(table, "XRD2_1", change), table)
    assert any("XRD2_1" in problem and "W=" in problem for problem in problems)


def test_compare_missing_and_extra(table):
    found = [row for row in clean_rows(table) if row[0] != "XCS_2"]
    found.append(("R1", "", {}, ("s1", "s2")))
    problems = netlist.compare(found, table)
    print(f"  {problems}")
    assert any(problem.startswith("CS_2") for problem in problems)
    assert any(problem.startswith("R1") for problem in problems)
    found = clean_rows(table) + [clean_rows(table)[0]]
    assert any("twice" in problem for problem in netlist.compare(found, table))


# Netlist reader

def test_reader_handles_continuations(tmp_path):
    path = tmp_path / "ctle.spice"
    path.write_text("* title\n.subckt ctle a b\nXM1 a b\n+ b b sky130_fd_pr__nfet_01v8 "
                    "W = 2 ad='int((nf+1)/2) * W' nf=1\n.ends\n.end\n")
    read = netlist.read(path)
    assert read.ports == ("a", "b")
    element = read.elements[0]
    assert element.nets == ("a", "b", "b", "b")
    assert element.model == "sky130_fd_pr__nfet_01v8"
    assert element.params == {"W": "2", "ad": "'int((nf+1)/2) * W'", "nf": "1"}


@pytest.mark.parametrize("text,words", [
    ("**.subckt ctle a b\nXM1 a b c d sky130_fd_pr__nfet_01v8\n**.ends\n", "no .subckt"),
    (".subckt ctle a b\nXM1 a b c d sky130_fd_pr__nfet_01v8\n", "no .ends"),
    ("+ W=1\n.subckt ctle a b\n.ends\n", "continuation"),
    (".subckt ctle a b\nQ1 a b c npn\n.ends\n", "unknown element"),
    (".subckt ctle a b\nXM1\n.ends\n", "without nets"),
], ids=["commented_subckt", "no_ends", "loose_continuation", "unknown_element", "bare_call"])
def test_reader_refuses_garbled_netlists(tmp_path, text, words):
    path = tmp_path / "ctle.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read(path)
    print(f"  {caught.value}")
    assert words in str(caught.value)


def test_reader_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read(tmp_path / "ctle.spice")
    assert "not found" in str(caught.value)


def test_reader_lists_models(tmp_path):
    path = tmp_path / "ctle.spice"
    path.write_text(".lib models.spice tt\n.subckt ctle a b\n.ends\n")
    assert netlist.read(path).includes == [".lib models.spice tt"]
