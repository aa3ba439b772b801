"""Offset model of the CTLE."""

import math

import numpy as np

from . import tables
from .candidates import SizerError


class OffsetError(SizerError):
    pass


def axis_index(table: tables.Table, axis: str, value: float) -> int:
    try:
        return table.index(axis, value)
    except tables.TableError as error:
        raise OffsetError(str(error)) from None


def along_density(table: tables.Table, quantity: str, length: float, finger: float, bias_name: str, density,
                  count=None):
    """A mismatch quantity at a current density, interpolated in 1/sqrt(finger width) between the
    table's fingers; NaN outside the table. The instances table also takes the instance's finger
    count, interpolated as sigma sqrt(count) in log(count) between its counts."""
    if count is None:
        return at_fingers(table, quantity, (axis_index(table, "length_um", length),), finger, bias_name, density)
    counts = table.axis("count")
    count = np.asarray(count, dtype=float)
    stack = np.array([at_fingers(table, quantity, (axis_index(table, "length_um", length), index), finger, bias_name,
                                 density) * math.sqrt(value) for index, value in enumerate(counts)])
    target = np.log(np.broadcast_to(count, stack.shape[1:]))
    logs = np.log(counts)
    upper = np.clip(np.searchsorted(logs, target), 1, len(counts) - 1)
    weight = (target - logs[upper - 1]) / (logs[upper] - logs[upper - 1])
    below = np.take_along_axis(stack, (upper - 1)[None], axis=0)[0]
    above = np.take_along_axis(stack, upper[None], axis=0)[0]
    inside = (target >= logs[0] - 1e-9) & (target <= logs[-1] + 1e-9)
    return np.where(inside, ((1 - weight) * below + weight * above) / np.sqrt(np.exp(target)), np.nan)


def at_fingers(table: tables.Table, quantity: str, held: tuple, finger: float, bias_name: str, density):
    fingers = table.axis("finger_um")
    if not fingers[0] - 1e-9 <= finger <= fingers[-1] + 1e-9:
        return np.full(np.shape(density), np.nan)
    upper = int(np.clip(np.searchsorted(fingers, finger), 1, len(fingers) - 1))
    weights = (1 / math.sqrt(fingers[upper - 1]) - 1 / math.sqrt(finger)) / (
        1 / math.sqrt(fingers[upper - 1]) - 1 / math.sqrt(fingers[upper]))
    side = table.index("bias", bias_name)
    value = 0.0
    for index, weight in ((upper - 1, 1 - weights), (upper, weights)):
        at = (held[0], index, *held[1:], side)
        current = table["id_w"][at]
        live = current > 0
        live &= np.concatenate(([True], np.diff(current) > 0))
        log_current = np.log(current[live])
        target = np.log(np.asarray(density, dtype=float))
        inside = (target >= log_current[0]) & (target <= log_current[-1])
        value = value + weight * np.where(inside, np.interp(target, log_current, table[quantity][at][live]), np.nan)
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


def device_mismatch(mismatch: tables.Table, instances: tables.Table, quantity: str, length: float, finger: float,
                    fingers, bias_name: str, current, layout: bool):
    """sigma of dVGS or dI/I between two devices of the given fingers, each carrying current.

    As extracted, every finger is a device of its own width, so the mismatch table's sides of a few
    single fingers scale with the square root of the finger count. As drawn on the schematic, each
    device is one instance of all its fingers, and the kit scales its mismatch with the instance's
    whole width and length, which the instances table holds along the count."""
    fingers = np.asarray(fingers, dtype=float)
    density = current / (fingers * finger)
    if layout:
        per_side = float(mismatch.header["fingers_per_side"])
        return along_density(mismatch, quantity, length, finger, bias_name, density) * np.sqrt(per_side / fingers)
    return along_density(instances, quantity, length, finger, bias_name, density, count=fingers)


def offset_terms(context, pair_length: float, finger: float, fingers, stage, tail_fingers, tail_current,
                 load_width: float, load_length, load_units, layout: bool = True) -> dict:
    """Input-referred offset sigma in mV and its three terms, for the devices as extracted (layout)
    or as drawn on the schematic:
    - pair: sigma of dVGS;
    - tail: dI/I moves the sources apart by I RS/2, which the gates must follow with
      (gm + gmb + gds)/gm of it, that is (ID/gm)(D - 1) with D = 1 + gm RS/2 when gmb and gds vanish;
    - load: dR/R gives I RD at the output, over the DC gain, that is (ID/gm) D likewise.
    The stage's own gds and gmb stay in both weights, with the resistor head and body apart."""
    space = context.space
    pair = stage.pair
    current = pair.current
    pair_term = device_mismatch(context.mismatch, context.instances, "sigma_dvgs", pair_length, finger, fingers,
                                "pair", current, layout)
    sigma_di = device_mismatch(context.mismatch, context.instances, "sigma_di", space.tail_length, space.tail_finger,
                               tail_fingers, "tail", tail_current, layout)
    tail_weight = current * stage.source_resistance * (pair.gm + pair.gmb + pair.gds) / pair.gm
    sigma_dr = resistor_mismatch(context.resistors, load_width, load_length) / np.sqrt(load_units)
    load_weight = current * stage.rd / stage.dc_gain
    tail, load = sigma_di * tail_weight, sigma_dr * load_weight
    total = np.sqrt(pair_term ** 2 + tail ** 2 + load ** 2)
    return {"pair_mv": pair_term * 1e3, "tail_mv": tail * 1e3, "load_mv": load * 1e3, "total_mv": total * 1e3,
            "sigma_di": sigma_di, "sigma_dr": sigma_dr, "tail_weight_mv": tail_weight * 1e3,
            "load_weight_mv": load_weight * 1e3}
