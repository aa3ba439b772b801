# Bench arithmetic tests

import math
import re
from pathlib import Path

import numpy as np
import pytest

from tayfin import config, kits, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "sky130"
CASES = ROOT / "tests" / "cases"

# the benches' supply and parameters at tt_27, as signoff supplies them
CORNER = config.bench_corner(kits.kit("sky130"), ROOT, "tt_27").bench_parameters
CHANNEL_LOSS_DB = 8.0


SimulationError = spice.SimulationError


def read_figures(text):
    return spice.read_figures(text)


def figure(figures, name):
    if name not in figures:
        raise KeyError(f"figure {name} was not printed")
    return figures[name]


def run_deck(deck, netlist, folder, params=CORNER):
    print(f"running {deck.name} on {netlist.name}")

    # Put what signoff would supply between the title and the body
    title, body = deck.read_text().split("\n", 1)
    header = [f".param {name}={value}" for name, value in params.items()]
    header += [".temp 27", f'.include "{netlist}"']
    return read_figures(spice.run_deck(folder, "\n".join([title, *header, body]), "set num_threads=1\n"))


def case_values(path):
    match = re.search(r"^\.param (.*)$", path.read_text(), re.MULTILINE)
    return {name: float(value) for name, value in (item.split("=") for item in match.group(1).split())}


def variant(path, folder, **changes):
    text = path.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, f"{name} not found once in {path.name}"
    copy = folder / path.name
    copy.write_text(text)
    return copy


def reference_gain_db(values, cload, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    degeneration = 1 + values["gm"] * values["rs"] / 2
    output = values["gm"] * values["rd"] / (1 + s * values["rd"] * (cload + values["cpar"]))
    shelf = (1 + s * values["rs"] * values["cs"]) / (degeneration + s * values["rs"] * values["cs"])
    return 20 * np.log10(np.abs(output * shelf))


def channel_pole_hz():
    return 1e9 / math.sqrt(10 ** (CHANNEL_LOSS_DB / 10) - 1)


def expected_ac(values, cload):
    gain_db = lambda frequency: reference_gain_db(values, cload, frequency)

    # Find the maximum on a dense grid
    frequency = np.logspace(3, 11, 400001)
    curve = gain_db(frequency)
    peak = int(np.argmax(curve))
    level = curve[peak] - 3

    # Bisect the first crossing above the peak
    above = peak + int(np.argmax(curve[peak:] < level))
    assert curve[above] < level, "reference has no crossing in the grid"
    low, high = frequency[above - 1], frequency[above]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain_db(middle) > level else (low, middle)

    # Add the channel over the flatness window
    window = (frequency >= 1e8) & (frequency <= 1e9)
    channel_db = -10 * np.log10(1 + (frequency[window] / channel_pole_hz()) ** 2)
    total_db = curve[window] + channel_db

    dc_gain_db = float(gain_db(1e3))
    return {
        "dc_gain_db": dc_gain_db,
        "peaking_db": float(gain_db(1e9)) - dc_gain_db,
        "peak_ghz": frequency[peak] / 1e9,
        "bw_ghz": low / 1e9,
        "flat_db": float(total_db.max() - total_db.min()),
        "idd_ma": (2 * values["itail"] + CORNER["ibias"]) * 1e3,
    }


def test_channel_loss_at_one_gigahertz():
    loss_db = 10 * math.log10(1 + (1e9 / channel_pole_hz()) ** 2)
    assert loss_db == pytest.approx(CHANNEL_LOSS_DB, abs=1e-9)


# The second set has its zero higher, so the channel-plus-CTLE gain falls
# across the window where the first one rises to a maximum inside it.
@pytest.mark.parametrize("changes", [{}, {"cs": 0.5e-12}], ids=["peaked", "under_equalised"])
def test_ac_matches_closed_form(tmp_path, changes):
    netlist = variant(CASES / "bench_ctle_reference.spice", tmp_path, **changes)
    values = case_values(netlist)
    expected = expected_ac(values, CORNER["cload"])
    figures = run_deck(BENCHES / "ac.sp", netlist, tmp_path)

    for name, value in expected.items():
        print(f"{name}: bench {figure(figures, name):.4f}, closed form {value:.4f}")
    assert figure(figures, "dc_gain_db") == pytest.approx(expected["dc_gain_db"], abs=0.01)
    assert figure(figures, "peaking_db") == pytest.approx(expected["peaking_db"], abs=0.01)
    assert figure(figures, "peak_ghz") == pytest.approx(expected["peak_ghz"], rel=0.03)
    assert figure(figures, "bw_ghz") == pytest.approx(expected["bw_ghz"], rel=0.01)
    assert figure(figures, "flat_db") == pytest.approx(expected["flat_db"], abs=0.05)
    assert figure(figures, "idd_ma") == pytest.approx(expected["idd_ma"], rel=1e-4)
    assert figure(figures, "dc_sign") == 1


def test_ac_sign_of_inverted_reference(tmp_path):
    figures = run_deck(BENCHES / "ac.sp", CASES / "bench_ctle_inverted.spice", tmp_path)
    expected = expected_ac(case_values(CASES / "bench_ctle_inverted.spice"), CORNER["cload"])
    assert figure(figures, "dc_sign") == -1
    assert figure(figures, "dc_gain_db") == pytest.approx(expected["dc_gain_db"], abs=0.01)


def test_ac_without_crossing_voids_run(tmp_path):
    # Without the output pole the gain never falls after its maximum
    netlist = variant(CASES / "bench_ctle_reference.spice", tmp_path, cpar=0)
    with pytest.raises(SimulationError, match="bw_hz"):
        run_deck(BENCHES / "ac.sp", netlist, tmp_path, params=dict(CORNER, cload=0))


def test_offset_of_reference(tmp_path):
    netlist = CASES / "bench_offset_reference.spice"
    values = case_values(netlist)
    figures = run_deck(BENCHES / "offset.sp", netlist, tmp_path)
    print(f"vos_mv: bench {figure(figures, 'vos_mv'):.4f}, source {values['offset'] * 1e3:.4f}")
    assert figure(figures, "diff_gain") == pytest.approx(values["gain"], rel=1e-6)
    assert figure(figures, "vos_mv") == pytest.approx(values["offset"] * 1e3, rel=1e-4)


def expected_cm_db(values, cload, frequency=1e9):
    # Both sources move alike, so RS and CS carry nothing and each side's current
    # is that of one transconductor on its own tail
    omega = 2 * math.pi * frequency
    current = values["gm"] / (1 + values["gm"] * values["rt"])
    loads = [rd / (1 + 1j * omega * rd * (values["cpar"] + cload)) for rd in (values["rd1"], values["rd2"])]
    return 20 * math.log10(current * abs(loads[0] - loads[1]))


@pytest.mark.parametrize("rd2, hand_db", [(520, -40.214), (460, -34.193)], ids=["rd2_above", "rd2_below"])
def test_cm_closed_form_by_hand(rd2, hand_db):
    # At low frequency the figure is gm / (1 + gm RT) |RD1 - RD2|, 0.02 / 41 times 20 or 40 ohm
    values = dict(case_values(CASES / "bench_cm_reference.spice"), rd2=rd2)
    assert expected_cm_db(values, CORNER["cload"], frequency=1.0) == pytest.approx(hand_db, abs=1e-3)


# RD2 above and below RD1, the two imbalances 6 dB apart
@pytest.mark.parametrize("rd2", [520, 460], ids=["rd2_above", "rd2_below"])
def test_cm_matches_closed_form(tmp_path, rd2):
    netlist = variant(CASES / "bench_cm_reference.spice", tmp_path, rd2=rd2)
    expected = expected_cm_db(case_values(netlist), CORNER["cload"])
    figures = run_deck(BENCHES / "cm.sp", netlist, tmp_path)
    print(f"cm_db with RD2 = {rd2} ohm: bench {figure(figures, 'cm_db'):.4f}, closed form {expected:.4f}")
    assert figure(figures, "cm_db") == pytest.approx(expected, abs=0.01)


def test_cm_of_symmetric_reference(tmp_path):
    netlist = variant(CASES / "bench_cm_reference.spice", tmp_path, rd2=500)
    figures = run_deck(BENCHES / "cm.sp", netlist, tmp_path)
    print(f"cm_db of equal loads: {figure(figures, 'cm_db'):.1f}")
    assert figure(figures, "cm_db") < -200


@pytest.mark.parametrize("deck", ["ac.sp", "offset.sp", "cm.sp"])
def test_missing_netlist_fails(tmp_path, deck):
    with pytest.raises(SimulationError):
        run_deck(BENCHES / deck, CASES / "bench_missing.spice", tmp_path)


@pytest.mark.parametrize("text", ["bw_ghz = 5.5e+0x", "flat_db = nan", "vos_mv = inf"])
def test_unparsed_figure_fails(text):
    with pytest.raises(ValueError):
        read_figures(f"dc_gain_db = 4.0\n{text}\n")


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        figure(read_figures("dc_gain_db = 4.0\npeak_ghz = 1.5 at= 1.5e9\n"), "bw_ghz")
