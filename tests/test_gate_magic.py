"""Magic gate extraction against the tool's gate resistance."""

import dataclasses
import math
import subprocess
import time
from pathlib import Path

import pytest

from tayfin import gate, gate_magic

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "gate_magic" / "pytest"
CASES = {case.name: case for case in gate_magic.CASES}
NO_RESISTOR = ROOT / "tests" / "cases" / "gate_magic_no_resistor.spice"


@pytest.fixture(scope="module")
def results():
    start = time.monotonic()
    found = gate_magic.run(work=WORK, jobs=gate_magic.MAX_JOBS)
    print(f"\nextracted and simulated {len(found)} cases in {time.monotonic() - start:.1f} s")
    return {result.case.name: result for result in found}


def show(rows):
    print("\n" + gate_magic.HEADER)
    for row in rows:
        print(gate_magic.table_row(row))


# Extraction against the tool

@pytest.mark.parametrize("name", list(CASES))
def test_case_agrees_with_the_tool(results, name):
    row = gate_magic.compare(results[name])
    show([row])
    assert row.passed, f"{name}: ladder {row.extraction.measured:.2f} ohm, Rg {row.rg:.2f} ohm"


@pytest.mark.parametrize("name", list(CASES))
def test_ngspice_agrees_with_the_hand_calculation(results, name):
    result = results[name]
    print(f"{name}: ngspice {result.measured:.3f} ohm, hand {result.hand:.3f} ohm")
    assert result.measured == pytest.approx(result.hand, rel=gate_magic.HAND_LIMIT)


@pytest.mark.parametrize("name", list(CASES))
def test_every_finger_is_a_ladder(results, name):
    case = CASES[name]
    ladder = results[name].ladder
    fingers = {device.gate for device in ladder.devices}
    print(f"{name}: {len(fingers)} gate nodes, {len(ladder.resistors)} resistors")
    assert len(fingers) == case.fingers * case.segments


def test_frequency_is_low_enough(results):
    for result in results.values():
        product = 2 * math.pi * gate_magic.FREQUENCY * result.measured * result.cgg
        print(f"{result.case.name}: Cgg {result.cgg * 1e15:.1f} fF, omega Rg Cgg {product:.2e}")
        assert product < 0.01


# Why the fingers are cut into segments

def test_one_segment_lumps_the_finger_at_its_centre(results):
    case = dataclasses.replace(CASES["long_one_side"], name="long_one_segment", segments=1)
    path = gate_magic.extract(case, WORK / case.name / "magic")
    lumped = gate_magic.read_ladder(path, case)
    segmented = results["long_one_side"].ladder

    # The sheet term moves from W/3 to W/2
    values = gate.read_values("sky130")
    finger = values.poly_sheet * case.finger_width / case.length / case.fingers
    segments = CASES["long_one_side"].segments
    expected = finger * (1 / 2 - 1 / 3 - 1 / (6 * segments ** 2))
    found = gate_magic.hand_resistance(lumped) - gate_magic.hand_resistance(segmented)
    print(f"one segment adds {found:.1f} ohm, {expected:.1f} ohm expected")
    assert found == pytest.approx(expected, rel=0.05)


# Failures

def test_netlist_without_resistors_fails():
    with pytest.raises(gate_magic.GateMagicError, match="no resistor on the gate net"):
        gate_magic.read_ladder(NO_RESISTOR, CASES["short_one_side"])


def test_resistor_leaving_the_gate_net_fails(tmp_path):
    path = tmp_path / "gate.spice"
    path.write_text(NO_RESISTOR.read_text().replace(".ends", "R0 g sd0 10\n.ends"))
    with pytest.raises(gate_magic.GateMagicError, match="joins the gate net"):
        gate_magic.read_ladder(path, CASES["short_one_side"])


def test_missing_segment_fails(results, tmp_path):
    ladder = results["short_one_side"].ladder
    text = ladder.path.read_text()
    first = next(line for line in text.splitlines() if line.startswith("X"))
    path = tmp_path / "gate.spice"
    path.write_text(text.replace(first + "\n", ""))
    with pytest.raises(gate_magic.GateMagicError, match="15 devices on the gate net, not 16"):
        gate_magic.read_ladder(path, CASES["short_one_side"])


@pytest.mark.parametrize("text, words", [
    ("1e7 52.0 1e7 -9e4 1e7 4.7 1e7 -9e4\n1e7 52.0 1e7 -9e4 1e7 4.7 abc\n", "unparsed line"),
    ("1e7 52.0 1e7 -9e4 1e7 4.7\n", "6 values where 8"),
    ("1e7 nan 1e7 -9e4 1e7 4.7 1e7 -9e4\n", "non-finite"),
    ("1e6 52.0 1e6 -9e4 1e6 4.7 1e6 -9e4\n", "not at 1e\\+07 Hz"),
    ("1e7 -52.0 1e7 -9e4 1e7 4.7 1e7 -9e4\n", "not a resistive"),
    ("", "no data"),
])
def test_garbled_ngspice_output_fails(tmp_path, text, words):
    path = tmp_path / gate_magic.OUTPUT
    path.write_text(text)
    with pytest.raises(gate_magic.GateMagicError, match=words):
        gate_magic.read_impedances(path)


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(gate_magic.GateMagicError, match="left no"):
        gate_magic.read_impedances(tmp_path / gate_magic.OUTPUT)


def test_ngspice_error_fails(results, monkeypatch):
    original = gate_magic.deck
    monkeypatch.setattr(gate_magic, "deck", lambda ladder, case: original(ladder, case).replace(
        "sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    case = CASES["short_one_side"]
    with pytest.raises(gate_magic.GateMagicError, match="ngspice failed"):
        gate_magic.simulate([(case, results[case.name].ladder)], WORK / "error", jobs=1)


def test_ngspice_without_result_fails(results, monkeypatch):
    original = gate_magic.deck
    monkeypatch.setattr(gate_magic, "deck", lambda ladder, case: "\n".join(
        line for line in original(ladder, case).splitlines() if not line.startswith("wrdata")) + "\n")
    case = CASES["short_one_side"]
    with pytest.raises(gate_magic.GateMagicError, match=f"left no {gate_magic.OUTPUT}"):
        gate_magic.simulate([(case, results[case.name].ladder)], WORK / "silent", jobs=1)


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gate_magic.GateMagicError, match="magic is not on PATH"):
        gate_magic.extract(CASES["short_one_side"], tmp_path / "magic")


def test_hung_magic_fails(monkeypatch, tmp_path):
    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(gate_magic.subprocess, "run", hang)
    with pytest.raises(gate_magic.GateMagicError, match="did not finish short_one_side") as caught:
        gate_magic.extract(CASES["short_one_side"], tmp_path / "magic")
    print(f"  {caught.value}")


@pytest.mark.parametrize("field, value, words", [
    ("total", math.nan, "not finite"),
    ("devices", math.inf, "not finite"),
    ("total", 4.0, "adds"),
    ("reactance", -10.0, "too high"),
])
def test_unusable_result_fails(results, field, value, words):
    result = dataclasses.replace(results["short_one_side"], **{field: value})
    with pytest.raises(gate_magic.GateMagicError, match=words):
        gate_magic.check(result)


# Limits

@pytest.mark.parametrize("ratio, inside", [
    (1.3, True), (1.3 * 1.001, False), (1 / 1.3, True), (1 / 1.3 / 1.001, False),
    (2.0, False), (0.5, False), (math.nan, False), (math.inf, False)])
def test_agreement_limit(ratio, inside):
    assert gate_magic.within(ratio) is inside


@pytest.mark.parametrize("width, segments, narrow", [(0.86, 2, False), (0.85, 2, True), (1.0, 3, True)])
def test_segment_width_limit(width, segments, narrow):
    case = gate_magic.Case("narrow", width, 8, 0.15, 1, segments)
    if narrow:
        with pytest.raises(gate_magic.GateMagicError, match="narrower than"):
            gate_magic.check_case(case)
    else:
        gate_magic.check_case(case)


# Hand calculation

@pytest.mark.parametrize("segments", [1, 2, 8])
def test_hand_calculation_of_a_uniform_finger(segments):
    # One finger of total resistance R, fed at one end, gates at the segment centres
    total = 900.0
    step = total / segments
    devices = [gate_magic.Device(f"X{k}", f"g.t{k}", 1.0, "") for k in range(segments)]
    resistors = [gate_magic.Resistor("R0", ("g", "g.t0"), step / 2)]
    resistors += [gate_magic.Resistor(f"R{k}", (f"g.t{k - 1}", f"g.t{k}"), step) for k in range(1, segments)]
    nodes = {"g"} | {f"g.t{k}" for k in range(segments)}
    ladder = gate_magic.Ladder(Path("uniform"), devices, resistors, nodes)
    expected = total * (2 * segments ** 2 + 1) / (6 * segments ** 2)
    assert gate_magic.hand_resistance(ladder) == pytest.approx(expected, rel=1e-9)
