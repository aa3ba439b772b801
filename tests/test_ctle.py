"""CTLE half circuit and its operating point."""

import math
import re
from pathlib import Path

import pytest

from tayfin import ctle, tables

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "ctle_hand_sizing.rst"


def device(gm=10e-3, gmb=0.0, gds=0.0, cgs=0.0, cgd=0.0):
    return ctle.Device(1e-3, gm, gmb, gds, cgs, cgd, 40e-15, 0.8, 0.9, 0.3)


def stage(**changes):
    values = dict(pair=device(), tail_gds=0.0, rd=500.0, rs=400.0, cs=1e-12, cout=100e-15)
    values.update(changes)
    return ctle.Stage(**values)


def test_half_circuit_by_hand():
    # D = 1 + gm RS/2 = 3, gain gm RD / D = 5/3, zero 1/(2 pi 200 x 2 pF) = 397.9 MHz,
    # pole 3 x zero = 1194 MHz, output pole 1/(2 pi 500 x 100 fF) = 3.183 GHz
    item = stage()
    assert item.degeneration == pytest.approx(3.0)
    assert item.dc_gain == pytest.approx(5 / 3)
    assert item.zero == pytest.approx(397.9e6, rel=1e-3)
    assert item.pole == pytest.approx(1193.7e6, rel=1e-3)
    assert item.output_pole == pytest.approx(3.183e9, rel=1e-3)

    # peaking at 1 GHz: |1 + j 2.513| / (|1 + j 0.8378| |1 + j 0.3142|) = 2.705 / (1.3046 x 1.0482)
    found = ctle.figures(item)
    print(f"  {found}")
    assert found["peaking_db"] == pytest.approx(20 * math.log10(2.705 / (1.3046 * 1.0482)), abs=0.01)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(5 / 3))


def test_source_capacitance_lowers_the_zero():
    # 200 fF from each source to ground adds to the 2 pF of 2 CS in the half circuit: the zero falls
    # to 1/(2 pi 200 x 2.2 pF) = 361.7 MHz and the peaking at 1 GHz rises
    item = stage(csource=200e-15)
    assert item.zero == pytest.approx(361.7e6, rel=1e-3)
    expected = 20 * math.log10(abs(1 + 1e9j / 361.7e6) / (abs(1 + 1e9j / (3 * 361.7e6)) * abs(1 + 1j / 3.183)))
    assert ctle.figures(item)["peaking_db"] == pytest.approx(expected, abs=0.01)


def test_gate_capacitances_enter():
    # Cgs carries input current into the source node and Cgd feeds the input forward to the output:
    # at 1 GHz with 50 fF and 10 fF the response moves by a few tenths of a dB, in both senses
    plain = ctle.figures(stage())["peaking_db"]
    with_cgs = ctle.figures(stage(pair=device(cgs=50e-15)))["peaking_db"]
    with_cgd = ctle.figures(stage(pair=device(cgd=10e-15)))["peaking_db"]
    print(f"  peaking {plain:.3f}, with Cgs {with_cgs:.3f}, with Cgd {with_cgd:.3f} dB")
    assert 0.01 < abs(with_cgs - plain) < 1.0
    assert 0.01 < abs(with_cgd - plain) < 1.0


def test_tail_and_output_conductance_enter():
    # a tail of 2.5 mS halves RS/2 = 200 ohm to 133.3 ohm, and gds = 1 mS takes RD to 333.3 ohm
    item = stage(tail_gds=2.5e-3, pair=device(gds=1e-3))
    assert item.source_resistance == pytest.approx(1 / (1 / 200 + 2.5e-3))
    assert item.output_resistance == pytest.approx(1 / (1 / 500 + 1e-3))
    assert item.dc_gain < stage().dc_gain * 1.2


def test_flat_stage_leaves_the_channel_spread():
    # no degeneration and an output pole at 100 GHz: the spread is the channel's own, 8 dB at 1 GHz less
    # its loss at 100 MHz
    item = stage(rs=1e-3, cout=3.2e-15)
    corner = 1e9 / math.sqrt(10 ** 0.8 - 1)
    expected = 8.0 - 10 * math.log10(1 + (1e8 / corner) ** 2)
    assert ctle.figures(item)["flat_db"] == pytest.approx(expected, abs=0.01)


def test_single_pole_bandwidth():
    # with RS near zero the response is one pole at 3.183 GHz, so the bandwidth is that pole
    item = stage(rs=1e-3)
    assert ctle.figures(item)["bw_ghz"] == pytest.approx(3.183, rel=0.01)


@pytest.mark.parametrize("name, value", [("rs", -1.0), ("cs", 0.0), ("rd", float("nan"))])
def test_bad_stage_fails(name, value):
    with pytest.raises(ctle.PredictionError, match=name):
        ctle.figures(stage(**{name: value}))


def test_vdsat_floor():
    strong = ctle.Device(1e-3, 10e-3, 0, 0, 0, 0, 0, 0.9, 0.5, 0)
    weak = ctle.Device(1e-3, 30e-3, 0, 0, 0, 0, 0, 0.5, 0.5, 0)
    assert strong.vdsat == pytest.approx(0.2)
    assert weak.vdsat == pytest.approx(0.1)


def documented_point() -> dict:
    text = DOCUMENT.read_text()
    block = text[text.index(".. table:: Operating point at tt 27 C"):]
    found = {}
    for name in ("Pair drain current (mA)", "Pair gm (mS)", "Pair gmb (mS)", "Pair gds (mS)", "Pair VGS (V)",
                 "Pair VSB (V)", "Supply current (mA)", "Output common mode (V)"):
        match = re.search(re.escape(name) + r"\s+([-0-9.]+)", block)
        assert match, f"the hand sizing has no row {name}"
        found[name] = float(match[1])
    return found


def test_operating_point_against_the_hand_sizing_run():
    # the hand sizing's table is held to its ngspice run by tests/test_hand_calc.py
    table = tables.load(ROOT / "tables" / "sky130" / "gmid.npz", "gmid")
    bias = ctle.operating_point(table, "tt_27", 1.8, 1.2, 100e-6, 384.7, 0.25, 96.0, 0.5, 224.0, 16.0)
    predicted = {"Pair drain current (mA)": bias.pair.current * 1e3, "Pair gm (mS)": bias.pair.gm * 1e3,
                 "Pair gmb (mS)": bias.pair.gmb * 1e3, "Pair gds (mS)": bias.pair.gds * 1e3,
                 "Pair VGS (V)": bias.pair.vgs, "Pair VSB (V)": bias.pair.vsb,
                 "Supply current (mA)": bias.supply_current * 1e3, "Output common mode (V)": bias.vout}
    limits = {"Pair gm (mS)": 0.06, "Pair gmb (mS)": 0.06, "Pair VSB (V)": 0.05}
    misses = []
    for name, value in documented_point().items():
        error = predicted[name] / value - 1
        print(f"  {name}: run {value}, table {predicted[name]:.4g} ({error:+.1%})")
        if abs(error) > limits.get(name, 0.02):
            misses.append(name)
    assert not misses


def test_operating_point_outside_the_table_fails():
    table = tables.load(ROOT / "tables" / "sky130" / "gmid.npz", "gmid")
    with pytest.raises((ctle.PredictionError, tables.TableError)):
        ctle.operating_point(table, "tt_27", 1.8, 1.2, 100e-6, 384.7, 0.25, 0.5, 0.5, 224.0, 16.0)
    with pytest.raises(tables.TableError, match="tt_99"):
        ctle.operating_point(table, "tt_99", 1.8, 1.2, 100e-6, 384.7, 0.25, 96.0, 0.5, 224.0, 16.0)
