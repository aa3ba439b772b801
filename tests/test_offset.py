"""Offset model: the device as extracted and as drawn on the schematic."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from tayfin import characterise, kits, offset, spice, tables

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "offset_model"

# the committed block's pair and tail, SKY130
PAIR = {"length": 0.15, "finger": 2.0, "fingers": 96, "current": 1.3e-3}
TAIL = {"length": 0.5, "finger": 8.0, "fingers": 28, "current": 2.6e-3}

SECOND_SEED = 9001


def load(kit_name: str, name: str) -> tables.Table:
    return tables.load(ROOT / "tables" / kits.kit(kit_name).design / f"{name}.npz", name)


def synthetic(values: dict) -> tables.Table:
    """An instances table of one length, two fingers and three counts whose sigma sqrt(count) is
    given by count, the same at both fingers and flat in current density."""
    counts = sorted(values)
    vgs = [0.0, 0.5, 1.0]
    axes = {"length_um": [0.15], "finger_um": [2.0, 4.0], "count": counts, "bias": ["pair", "tail"], "vgs": vgs}
    shape = tables.shape("instances", axes)
    arrays = {name: np.zeros(shape) for name in tables.LAYOUT["instances"][1]}
    arrays["id_w"][...] = np.array([1e-7, 1e-6, 1e-5])
    for index, count in enumerate(counts):
        arrays["sigma_dvgs"][0, :, index] = values[count] / math.sqrt(count)
    return tables.Table(Path("synthetic"), "instances", {"axes": axes}, arrays)


# Interpolation along the count

def test_count_is_interpolated_in_log_count():
    table = synthetic({8: 1.0, 32: 3.0, 128: 5.0})
    found = offset.along_density(table, "sigma_dvgs", 0.15, 2.0, "pair", 1e-6, count=16)
    assert float(found) == pytest.approx(2.0 / math.sqrt(16))
    found = offset.along_density(table, "sigma_dvgs", 0.15, 2.0, "pair", 1e-6, count=32)
    assert float(found) == pytest.approx(3.0 / math.sqrt(32))


@pytest.mark.parametrize("count", [7.9, 128.1])
def test_a_count_just_outside_the_table_is_no_number(count):
    table = synthetic({8: 1.0, 32: 3.0, 128: 5.0})
    assert np.isnan(offset.along_density(table, "sigma_dvgs", 0.15, 2.0, "pair", 1e-6, count=count))
    inside = 8.0 if count < 8 else 128.0
    assert np.isfinite(offset.along_density(table, "sigma_dvgs", 0.15, 2.0, "pair", 1e-6, count=inside))


def test_counts_as_an_array_follow_each_element():
    table = synthetic({8: 1.0, 32: 3.0, 128: 5.0})
    found = offset.along_density(table, "sigma_dvgs", 0.15, 2.0, "pair", np.full(3, 1e-6),
                                 count=np.array([8.0, 64.0, 16.0]))
    assert found == pytest.approx([1.0 / math.sqrt(8), 4.0 / 8.0, 2.0 / 4.0])


def test_a_length_the_table_lacks_fails():
    with pytest.raises(offset.OffsetError, match="length_um"):
        offset.along_density(synthetic({8: 1.0, 32: 3.0, 128: 5.0}), "sigma_dvgs", 0.18, 2.0, "pair", 1e-6, count=16)


# The kits' own scaling

def model_parameter(path: Path, name: str) -> float:
    found = re.findall(rf"(?m)^\s*(?:\.param\s+|\+\s*){re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text())
    assert len(found) == 1, f"{name} appears {len(found)} times in {path}"
    return float(found[0])


def sky130_delvto(length: float, width: float) -> float:
    """sigma of delvto of one sky130_fd_pr__nfet_01v8 instance of the given whole width: the kit's
    sw_mm_vth0 over sqrt(l w) with its geometry factors, w being the instance's own width."""
    models = kits.kit("sky130").root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    coefficient = model_parameter(models, "sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    geometry = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                * (0.001 * 56 / (width * length) + 0.999))
    return coefficient / math.sqrt(length * width) * geometry


def pair_sigma(layout: bool, kit_name: str = "sky130", device: dict = PAIR) -> float:
    return float(offset.device_mismatch(load(kit_name, "mismatch"), load(kit_name, "instances"), "sigma_dvgs",
                                        device["length"], device["finger"], device["fingers"], "pair",
                                        device["current"], layout))


def test_sky130_pair_as_drawn_and_as_extracted_by_hand():
    # The schematic's one instance of 192 um takes the width factors at 192 um, the extracted
    # fingers at 2 um each, which is 1.33 times more. The pair differs by sqrt(2) of one device.
    width = PAIR["finger"] * PAIR["fingers"]
    schematic = math.sqrt(2) * sky130_delvto(PAIR["length"], width)
    extracted = math.sqrt(2) * sky130_delvto(PAIR["length"], PAIR["finger"]) / math.sqrt(PAIR["fingers"])
    found = {"schematic": pair_sigma(False), "layout": pair_sigma(True)}
    print(f"\n  schematic {found['schematic'] * 1e3:.3f} mV (hand {schematic * 1e3:.3f}), "
          f"extracted {found['layout'] * 1e3:.3f} mV (hand {extracted * 1e3:.3f})")
    assert found["schematic"] == pytest.approx(schematic, rel=0.12)
    assert found["layout"] == pytest.approx(extracted, rel=0.12)
    assert found["layout"] / found["schematic"] > 1.15


def test_sky130_instances_table_by_hand_in_weak_inversion():
    # geometric mean over the table of the sampled sigma against the kit's formula, at 0.3 V
    table = load("sky130", "instances")
    vgs = table.index("vgs", 0.3)
    ratios = []
    for l, length in enumerate(table.axes["length_um"]):
        for f, finger in enumerate(table.axes["finger_um"]):
            for c, count in enumerate(table.axes["count"]):
                hand = math.sqrt(2) * sky130_delvto(length, finger * count)
                ratios.append(table["sigma_dvgs"][l, f, c, 0, vgs] / hand)
    mean = float(np.exp(np.mean(np.log(ratios))))
    print(f"\n  table over hand: geometric mean {mean:.3f}, {min(ratios):.2f} to {max(ratios):.2f}")
    assert mean == pytest.approx(1, abs=0.05)


def test_ihp_schematic_takes_the_instance_length_spread_once():
    # IHP draws one length spread (2 nm) for the whole instance, where the extracted fingers average
    # theirs, so the schematic pair of 32 x 4.5 um is the wider of the two
    device = {"length": 0.18, "finger": 4.5, "fingers": 32, "current": 0.4e-3}
    schematic, extracted = pair_sigma(False, "ihp-sg13g2", device), pair_sigma(True, "ihp-sg13g2", device)
    print(f"\n  IHP 32 x 4.5 um: schematic {schematic * 1e3:.3f} mV, extracted {extracted * 1e3:.3f} mV")
    assert schematic > 1.3 * extracted


# A second simulation between the table's counts

def test_pair_between_the_counts_against_a_second_simulation():
    # 96 fingers lie between the table's 64 and 128; a fresh draw of 200 pairs of that instance,
    # with a seed of its own, must agree within 20 percent (both sigmas carry 5 percent)
    kit = kits.kit("sky130")
    corner = kits.corners(kit, ROOT)[0]
    grid = characterise.Grid.of(kit)
    folder = WORK / "second"
    run = spice.Run("pairs of 96 fingers", folder,
                    characterise.instance_deck(kit, corner, PAIR["length"], PAIR["finger"], PAIR["fingers"],
                                               SECOND_SEED, grid, "second draw, 96 x 2 um, L=0.15 um"),
                    ("pair.raw", "tail.raw"))
    print(f"\n  running 200 pairs of one 96 x 2 um instance in {folder}")
    spice.run_all([run], kit, 1, None, print)
    values = characterise.read_mismatch(run, PAIR["finger"] * PAIR["fingers"], characterise.INSTANCE_SAMPLES,
                                        grid.vgs)["pair"]
    density = PAIR["current"] / (PAIR["finger"] * PAIR["fingers"])
    simulated = float(np.interp(np.log(density), np.log(values["id_w"][values["id_w"] > 0]),
                                values["sigma_dvgs"][values["id_w"] > 0]))
    table = pair_sigma(False)
    print(f"  second simulation {simulated * 1e3:.3f} mV, table {table * 1e3:.3f} mV")
    assert table == pytest.approx(simulated, rel=0.2)
