"""CTLE offset from the mismatch tables."""

import math

import numpy as np

from . import tables
from .candidates import Context, SizerError


def axis_index(table: tables.Table, axis: str, value: float) -> int:
    try:
        return table.index(axis, value)
    except tables.TableError as error:
        raise SizerError(str(error)) from None


def along_density(table: tables.Table, quantity: str, length: float, finger: float, bias_name: str, density):
    """A mismatch quantity at a current density, interpolated in 1/sqrt(finger width) between the
    table's fingers; NaN outside the table."""
    held = [axis_index(table, "length_um", length)]
    fingers = table.axis("finger_um")
    if not fingers[0] - 1e-9 <= finger <= fingers[-1] + 1e-9:
        return np.full(np.shape(density), np.nan)
    upper = int(np.clip(np.searchsorted(fingers, finger), 1, len(fingers) - 1))
    weights = (1 / math.sqrt(fingers[upper - 1]) - 1 / math.sqrt(finger)) / (
        1 / math.sqrt(fingers[upper - 1]) - 1 / math.sqrt(fingers[upper]))
    side = table.index("bias", bias_name)
    value = 0.0
    for index, weight in ((upper - 1, 1 - weights), (upper, weights)):
        current = table["id_w"][held[0], index, side]
        live = current > 0
        live &= np.concatenate(([True], np.diff(current) > 0))
        log_current = np.log(current[live])
        target = np.log(np.asarray(density, dtype=float))
        inside = (target >= log_current[0]) & (target <= log_current[-1])
        value = value + weight * np.where(inside, np.interp(target, log_current, table[quantity][held[0], index,
                                                                                                   side][live]),
                                          np.nan)
    return value


def resistor_mismatch(table: tables.Table, width: float, length) -> np.ndarray:
    """sigma(dR/R) of a pair of resistors of one unit each, head and body apart: the head's absolute
    spread is interpolated in length, the body's variance likewise."""
    held = [axis_index(table, "width_um", width)]
    lengths = table.axis("length_um")
    resistance = table["r"][held[0]]
    head = table["sigma_head_dr"][held[0]] * resistance
    body = (table["sigma_body_dr"][held[0]] * resistance) ** 2
    length = np.asarray(length, dtype=float)
    inside = (length >= lengths[0] - 1e-9) & (length <= lengths[-1] + 1e-9)
    found = np.sqrt(np.interp(length, lengths, head) ** 2 + np.interp(length, lengths, body)) / np.interp(
        length, lengths, resistance)
    return np.where(inside, found, np.nan)


def offset_terms(context: Context, pair_length: float, finger: float, fingers, stage, tail_fingers,
                 tail_current, load_width: float, load_length, load_units) -> dict:
    """Input-referred offset sigma in mV and its three terms at the candidate's own finger width (the
    table's sides hold four fingers, so a side of N fingers scales by sqrt(4/N)):
    - pair: sigma of dVGS;
    - tail: dI/I moves the sources apart by I RS/2, which the gates must follow with
      (gm + gmb + gds)/gm of it, that is (ID/gm)(D - 1) with D = 1 + gm RS/2 when gmb and gds vanish;
    - load: dR/R gives I RD at the output, over the DC gain, that is (ID/gm) D likewise.
    The stage's own gds and gmb stay in both weights, with the resistor head and body apart."""
    table = context.mismatch
    per_side = float(table.header["fingers_per_side"])
    space = context.space
    pair = stage.pair
    current = pair.current
    pair_term = along_density(table, "sigma_dvgs", pair_length, finger, "pair", current / (fingers * finger))
    pair_term = pair_term * np.sqrt(per_side / fingers)
    sigma_di = along_density(table, "sigma_di", space.tail_length, space.tail_finger, "tail",
                             tail_current / (tail_fingers * space.tail_finger)) * np.sqrt(per_side / tail_fingers)
    tail_weight = current * stage.source_resistance * (pair.gm + pair.gmb + pair.gds) / pair.gm
    sigma_dr = resistor_mismatch(context.resistors, load_width, load_length) / np.sqrt(load_units)
    load_weight = current * stage.rd / stage.dc_gain
    tail, load = sigma_di * tail_weight, sigma_dr * load_weight
    total = np.sqrt(pair_term ** 2 + tail ** 2 + load ** 2)
    return {"pair_mv": pair_term * 1e3, "tail_mv": tail * 1e3, "load_mv": load * 1e3, "total_mv": total * 1e3,
            "sigma_di": sigma_di, "sigma_dr": sigma_dr, "tail_weight_mv": tail_weight * 1e3,
            "load_weight_mv": load_weight * 1e3}
