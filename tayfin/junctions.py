"""Junction capacitance of multi-finger instances."""

import numbers
from pathlib import Path

import numpy as np

from . import tables

SIDES = ("drain", "source")


class JunctionError(tables.TableError):
    pass


def load(path: Path | str) -> tables.Table:
    try:
        return tables.load(path, "junctions")
    except tables.TableError as error:
        raise JunctionError(str(error)) from None


def _position(table: tables.Table, axis: str, value, unit: str = "") -> int:
    values = table.axes[axis]
    for index, entry in enumerate(values):
        if entry == value or (axis != "corner" and abs(float(entry) - float(value)) < 1e-9):
            return index
    held = ", ".join(f"{entry:g}" if axis != "corner" else str(entry) for entry in values)
    shown = f"{value:g}" if axis != "corner" else repr(value)
    raise JunctionError(f"{table.path}: {axis} {shown}{unit} is not in the junction table, which holds {held}")


def _check(table: tables.Table, side: str):
    if table.name != "junctions":
        raise JunctionError(f"{table.path}: the junction reader reads the junctions table, not {table.name}")
    if side not in SIDES:
        raise JunctionError(f"side {side!r} is neither drain nor source")


def _along_bias(table: tables.Table, values: np.ndarray, bias):
    grid = table.axis("bias_v")
    bias = np.asarray(bias, dtype=float)
    found = np.interp(bias, grid, values, left=np.nan, right=np.nan)
    return float(found) if found.ndim == 0 else found


def capacitance(table: tables.Table, corner: str, length: float, finger: float, fingers: int, bias, side: str):
    """Cdd or Css in F of an instance of an even number of fingers, linear in bias; NaN outside the table's biases."""
    _check(table, side)
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 2 or fingers % 2:
        raise JunctionError(f"the junction table holds even finger counts of 2 or more, not {fingers!r}")
    place = (_position(table, "corner", corner), _position(table, "length_um", length, " um"),
             _position(table, "finger_um", finger, " um"))
    values = table[f"{side}_fixed"][place] + table[f"{side}_per_finger"][place] * int(fingers)
    return _along_bias(table, values.astype(float), bias)


def single(table: tables.Table, corner: str, length: float, bias, side: str):
    """Cdd or Css in F/um of the gmid table's single finger, linear in bias; NaN outside the table's biases."""
    _check(table, side)
    place = (_position(table, "corner", corner), _position(table, "length_um", length, " um"))
    return _along_bias(table, table[f"{side}_single"][place].astype(float), bias)


def excess(table: tables.Table, corner: str, length: float, finger: float, fingers: int, bias, side: str):
    """Capacitance in F of the instance minus the gmid single finger's per-um value times the same total width."""
    instance = capacitance(table, corner, length, finger, fingers, bias, side)
    return instance - single(table, corner, length, bias, side) * finger * fingers
