"""Split choice of the input pair."""

from pathlib import Path

import numpy as np
import pytest

from tayfin import split

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "split_sky130.toml"


def candidate(label, fingers, input_time, output_time=1e-12, fmax=1e11):
    return split.Candidate(label, fingers, 72.0 / fingers, 0.8, 1e-3, 1e-4, 50e-15, 10e-15, 30e-15, 10.0,
                           1e10, fmax, input_time, output_time)


@pytest.mark.parametrize("order", [1, -1])
def test_best_split_in_both_orders(order):
    found = [candidate("9x8", 8, 3e-12), candidate("4x18", 18, 1e-12), candidate("2x36", 36, 2e-12)][::order]
    assert split.best(found).label == "4x18"
    assert split.ranking(found, "bandwidth") == ["4x18", "2x36", "9x8"]


@pytest.mark.parametrize("order", [1, -1])
def test_equal_splits_go_to_fewer_fingers(order):
    found = [candidate("18x4", 4, 5e-12), candidate("6x12", 12, 1e-12), candidate("4x18", 18, 1e-12),
             candidate("2x36", 36, 5e-12)][::order]
    assert split.best(found).label == "6x12"


@pytest.mark.parametrize("times", [(1e-12, 2e-12, 3e-12), (3e-12, 2e-12, 1e-12)])
def test_best_split_at_an_end_fails(times):
    found = [candidate(label, fingers, time) for (label, fingers), time in zip((("9x8", 8), ("4x18", 18), ("2x36", 36)), times)]
    with pytest.raises(split.SplitError, match="end of the candidate range") as caught:
        split.best(found)
    print(f"  {caught.value}")


def test_stage_bandwidth_by_hand():
    # 1 / (2 pi (1 ps + 2 ps)) = 53.05 GHz
    assert candidate("4x18", 18, 1e-12, 2e-12).bandwidth == pytest.approx(53.05e9, rel=1e-3)


@pytest.mark.parametrize("old, new, says", [
    ('current_a = ', 'current = ', "no current_a"),
    ('kit = "sky130"', 'kit = "nokit"', "nokit"),
    ('corner = "tt_27"', 'corner = "tt_99"', "no corner tt_99"),
    ('load_resistance_ohm = ', 'load_resistance_ohm = -', "must be positive"),
    ('length_um = ', 'length = ', "no length_um"),
    ('length_um = ', 'length_um = -', "must be positive"),
    ('length_um = 0.15', 'length_um = "short"', "could not convert"),
])
def test_garbled_case_fails(tmp_path, old, new, says):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError) as caught:
        split.candidates(split.load_case(path, ROOT))
    print(f"  {caught.value}")
    assert says in str(caught.value)


def test_current_outside_the_table_fails(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "case.toml"
    path.write_text("\n".join("current_a = 1.0" if line.startswith("current_a") else line
                              for line in text.splitlines()))
    with pytest.raises(split.SplitError, match="outside the table"):
        split.candidates(split.load_case(path, ROOT))


def case_at(tmp_path, length):
    text = CASE.read_text()
    assert "length_um = 0.15\n" in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace("length_um = 0.15\n", f"length_um = {length!r}\n"))
    return split.load_case(path, ROOT)


@pytest.mark.parametrize("length", [0.1500001, 0.2, 0.35])
def test_length_the_table_lacks_fails(tmp_path, length):
    with pytest.raises(split.SplitError) as caught:
        split.candidates(case_at(tmp_path, length))
    print(f"  {caught.value}")
    assert "holds splits at L = 0.15, 0.18, 0.25 um" in str(caught.value)
    assert f"not at the case's {length:g} um" in str(caught.value)


def test_case_reads_its_own_length(tmp_path):
    values = split.gate.read_values("sky130")
    vgs = {}
    for length in (0.15, 0.25):
        found = {item.label: item for item in split.candidates(case_at(tmp_path, length))}
        vgs[length] = found["36x2"].vgs
        print(f"  L = {length:g} um: 36x2 Rg {found['36x2'].rg:.1f} ohm, VGS {vgs[length]:.3f} V")
        hand = split.gate.resistance(split.gate.split("sky130", 36.0, 2, length), values)
        assert found["36x2"].rg == pytest.approx(hand, rel=1e-9)

    # the longer channel needs more gate drive for the same current
    assert vgs[0.25] > vgs[0.15]


def test_committed_case_chooses_an_interior_split():
    case = split.load_case(CASE, ROOT)
    found = split.candidates(case)
    print()
    print(split.report(found))
    chosen = split.best(found)
    print(f"  chosen {chosen.label}")
    assert chosen.label == case.expected


# Hold against the case's expected split

def held(monkeypatch, tmp_path, expected, found):
    """split.main on the committed case with another expected split and made-up candidates."""
    text = CASE.read_text()
    assert 'expected = "2x36"' in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace('expected = "2x36"', f'expected = "{expected}"'))
    monkeypatch.setattr(split, "candidates", lambda case: found)
    lines = []
    passed = split.main(path, ROOT, lines.append)
    print("  " + lines[-1])
    return passed, lines[-1]


def close_splits():
    # 4x18 leads the other two by 1 fs
    return [candidate("9x8", 8, 2e-12), candidate("4x18", 18, 1.999e-12), candidate("2x36", 36, 2e-12)]


@pytest.mark.parametrize("order", [1, -1])
def test_expected_split_is_held(monkeypatch, tmp_path, order):
    passed, line = held(monkeypatch, tmp_path, "4x18", close_splits()[::order])
    assert passed
    assert line.startswith("chosen split 4x18")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("expected", ["9x8", "2x36"])
def test_changed_split_is_a_miss(monkeypatch, tmp_path, order, expected):
    passed, line = held(monkeypatch, tmp_path, expected, close_splits()[::order])
    assert not passed
    assert line == f"MISS, chosen split changed: 4x18 where the case expects {expected}"


def test_expected_split_at_an_end_is_a_miss(monkeypatch, tmp_path):
    found = [candidate("9x8", 8, 1e-12), candidate("4x18", 18, 2e-12), candidate("2x36", 36, 3e-12)]
    passed, line = held(monkeypatch, tmp_path, "9x8", found)
    assert not passed
    assert "end of the candidate range" in line


def test_split_table_without_drawn_parasitics_is_refused(tmp_path):
    from tayfin import tables

    table = tables.load(ROOT / "tables" / "sky130" / "splits.npz", "splits")
    header = {key: value for key, value in table.header.items() if key not in ("format", "table", "units")}
    header["drawn"] = False
    tables.save(tmp_path / "splits.npz", "splits", header, table.arrays)
    text = CASE.read_text().replace('table = "tables/sky130/splits.npz"', f'table = "{tmp_path / "splits.npz"}"')
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(split.SplitError, match="no drawn parasitics"):
        split.candidates(split.load_case(path, ROOT))


@pytest.mark.parametrize("label, finger, fingers", [("2x36", 2.0, 36), ("18x4", 18.0, 4)])
def test_stage_bandwidth_against_a_second_simulation(tmp_path, label, finger, fingers):
    # the drawn split as a common-source stage: Rg at its gate, RD and cload on its drain;
    # the output node sets 2x36 and the gate sets 18x4
    from tayfin import crosscheck, drawn, kits, spice

    case = split.load_case(CASE, ROOT)
    chosen = next(item for item in split.candidates(case) if item.label == label)
    kit = kits.kit("sky130")
    extracted = drawn.extract(kit, finger, fingers, kit.min_length, tmp_path / "split")
    supply = kit.supply / 2 + case.current * case.load_resistance
    deck = "\n".join([
        "* split stage bandwidth check",
        *kit.model_lines("tt"),
        ".temp 27",
        ".option reltol=1e-6",
        f"Vg gx 0 dc {chosen.vgs:.6g} ac 1",
        f"Rgate gx g {chosen.rg:.6g}",
        f"Vdd vdd 0 dc {supply:.6g}",
        f"Rload vdd d {case.load_resistance:.6g}",
        f"Cload d 0 {case.load_capacitance:.6g}",
        "Vs s 0 dc 0",
        "Vb b 0 dc 0",
        extracted.netlist + extracted.instance(),
        ".control",
        "set wr_singlescale",
        "option numdgt=15",
        "ac dec 100 1e6 1e12",
        "wrdata stage.txt v(d)",
        "op",
        "wrdata drain.txt v(d)",
        "write run.raw",
        ".endc",
        ".end", ""])
    run = spice.Run("stage", tmp_path / "stage", deck, ("stage.txt", "drain.txt"))

    def reader(item):
        data = spice.read_columns(item.folder / "stage.txt", 3)
        gain = np.hypot(data[:, 1], data[:, 2])
        item.data["bandwidth"] = crosscheck.crossing(data[:, 0], gain / gain[0] * np.sqrt(2), "gain over -3 dB")
        item.data["drain"] = float(spice.read_columns(item.folder / "drain.txt", 2)[0, 1])

    spice.run_all([run], kit, 1, reader)
    ratio = run.data["bandwidth"] / chosen.bandwidth
    print(f"  {label}: input {chosen.input_time * 1e12:.2f} ps, output {chosen.output_time * 1e12:.2f} ps, "
          f"time constants {chosen.bandwidth / 1e9:.3f} GHz, simulated -3 dB {run.data['bandwidth'] / 1e9:.3f} GHz, "
          f"ratio {ratio:.3f}; drain at {run.data['drain']:.3f} V")
    assert abs(run.data["drain"] - kit.supply / 2) < 0.05
    assert ratio == pytest.approx(1, abs=0.15)
