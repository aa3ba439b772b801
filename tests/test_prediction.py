"""Predictions of the committed sizes against signoff sim, and their split chosen again."""

from pathlib import Path

import pytest

from tayfin import candidates, prediction

ROOT = Path(__file__).resolve().parents[1]


# Tolerances and garbled simulations

SIMULATED = {"tt_27": {"idd_ma": 2.67, "dc_gain_db": 2.28, "peaking_db": 7.1, "peak_ghz": 2.239, "flat_db": 1.17},
             "ss_85": {"idd_ma": 2.68, "dc_gain_db": 2.42, "peaking_db": 8.3, "peak_ghz": 1.778, "flat_db": 1.85}}


def predicted(gain=2.28, peak=2.239):
    return {"tt_27": {"dc_gain_db": gain, "peak_ghz": peak, "peaking_db": 7.0},
            "ss_85": {"dc_gain_db": 2.42, "peak_ghz": 1.778, "peaking_db": 8.4}}


@pytest.mark.parametrize("gain, passed", [(2.28 + 1.49, True), (2.28 + 1.51, False), (2.28 - 1.49, True),
                                          (2.28 - 1.51, False)])
def test_gain_tolerance(gain, passed):
    rows = prediction.compare(predicted(gain=gain), SIMULATED)
    assert rows[0]["passed"] is passed and rows[1]["passed"]


@pytest.mark.parametrize("ratio, passed", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_peak_tolerance(ratio, passed):
    rows = prediction.compare(predicted(peak=2.239 * ratio), SIMULATED)
    assert rows[0]["passed"] is passed


def test_peaking_error_has_the_sense_of_prediction_less_simulation():
    rows = prediction.compare(predicted(), SIMULATED)
    assert [round(row["peaking_error"], 6) for row in rows] == [-0.1, 0.1]


def changed(corner, **values):
    found = {name: dict(figures) for name, figures in SIMULATED.items()}
    for key, value in values.items():
        if value is None:
            del found[corner][key]
        else:
            found[corner][key] = value
    return found


@pytest.mark.parametrize("simulated, says", [
    ({"tt_27": SIMULATED["tt_27"]}, "no simulated figures for corner ss_85"),
    (changed("tt_27", peak_ghz=None), "printed no peak_ghz"),
    (changed("tt_27", peaking_db=None), "printed no peaking_db"),
    (changed("tt_27", peak_ghz=float("nan")), "peak_ghz at tt_27 is not finite"),
    (changed("tt_27", peak_ghz=0.0), "simulated peak at tt_27"),
])
def test_garbled_simulation_fails(simulated, says):
    with pytest.raises(candidates.SizerError, match=says):
        prediction.compare(predicted(), simulated)



# The committed design

def test_committed_split_is_chosen_again():
    assert prediction.split_check("sky130", ROOT, progress=lambda line: print(f"  {line}"))


def test_committed_sizes_are_predicted_at_every_point():
    # against signoff sim on the schematic and the extracted layout: DC gain within 1.5 dB, peak
    # frequency within 25 percent, at every corner and vcm point
    assert prediction.check("sky130", ROOT, 2, progress=lambda line: print(f"  {line}"))
