"""Layout sizes against the sizes file."""

import dataclasses
from pathlib import Path

import pytest

from tayfin import layout_sizes, netlist, sizes

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    work = tmp_path_factory.mktemp("layout")
    path = layout_sizes.extract(ROOT / "build" / "layout", work)
    print(f"extracted {path}")
    return netlist.read(path, layout_sizes.FLAT_CELL).elements


@pytest.fixture(scope="module")
def committed():
    return sizes.load("sky130", ROOT)


def replace(elements, index, **changes):
    changed = list(elements)
    changed[index] = changed[index]._replace(**changes)
    return changed


def first(elements, model_part, nets=None):
    for index, element in enumerate(elements):
        if model_part in element.model and (nets is None or element.nets == nets):
            return index
    raise AssertionError(f"no {model_part} on {nets}")


def test_layout_agrees(extracted, committed):
    problems = layout_sizes.compare(extracted, committed)
    print(f"{len(extracted)} devices, {len(problems)} disagreements")
    assert problems == []


def test_missing_finger_fails(extracted, committed):
    index = first(extracted, "nfet", None)
    gate = extracted[index].nets[1]
    changed = extracted[:index] + extracted[index + 1:]
    problems = layout_sizes.compare(changed, committed)
    print(problems)
    assert any("fingers in the layout" in problem for problem in problems), gate


def test_wrong_finger_width_fails(extracted, committed):
    index = next(i for i, e in enumerate(extracted) if e.nets[1].lower() == "inp")
    params = dict(extracted[index].params, w="5.9")
    problems = layout_sizes.compare(replace(extracted, index, params=params), committed)
    print(problems)
    assert any(problem.startswith("M1:") and "w=5.9" in problem for problem in problems)


def test_wrong_resistor_length_fails(extracted, committed):
    index = next(i for i, e in enumerate(extracted)
                 if "res_high_po" in e.model and {"s1", "s2"} <= {n.lower() for n in e.nets})
    params = dict(extracted[index].params, l="6.5")
    problems = layout_sizes.compare(replace(extracted, index, params=params), committed)
    print(problems)
    assert any(problem.startswith("RS:") for problem in problems)


def test_swapped_drain_fails(extracted, committed):
    index = next(i for i, e in enumerate(extracted)
                 if e.nets[1].lower() == "inn" and "outp" in (n.lower() for n in e.nets))
    nets = tuple("outn" if n.lower() == "outp" else n for n in extracted[index].nets)
    problems = layout_sizes.compare(replace(extracted, index, nets=nets), committed)
    print(problems)
    assert any(problem.startswith("M2:") for problem in problems)
    assert any("is not in the sizes file" in problem for problem in problems)


def test_extra_device_fails(extracted, committed):
    extra = netlist.Element("X999", "sky130_fd_pr__nfet_01v8", {"w": "1", "l": "0.15"},
                            ("vdd", "vdd", "vss", "vss"))
    problems = layout_sizes.compare(list(extracted) + [extra], committed)
    print(problems)
    assert any(problem.startswith("X999:") for problem in problems)


def test_capacitor_unit_count_fails(extracted, committed):
    index = first(extracted, "cap_mim", None)
    problems = layout_sizes.compare(extracted[:index] + extracted[index + 1:], committed)
    print(problems)
    assert any(problem.startswith("CS: 3 units") for problem in problems)


def test_sizes_change_is_seen(extracted, committed):
    m1 = dataclasses.replace(committed.devices["M1"], count=24)
    changed = dataclasses.replace(committed, devices=dict(committed.devices, M1=m1))
    problems = layout_sizes.compare(extracted, changed)
    print(problems)
    assert any(problem.startswith("M1: 16 fingers") for problem in problems)


def test_garbled_width_fails(extracted, committed):
    index = first(extracted, "nfet", None)
    params = dict(extracted[index].params, w="6u6")
    with pytest.raises(layout_sizes.LayoutError, match="not a number"):
        layout_sizes.compare(replace(extracted, index, params=params), committed)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(layout_sizes.LayoutError, match="ctle.mag"):
        layout_sizes.extract(tmp_path / "nowhere", tmp_path / "work")
