"""Characterisation table files."""

import json
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FORMAT = 1

# table name: (axes in order, quantities with their unit)
LAYOUT = {
    "gmid": (("corner", "length_um", "vsb", "vds", "vgs"), {
        "id": "A", "gm": "S", "gmb": "S", "gds": "S", "cgs": "F", "cgd": "F", "cgg": "F", "cdd": "F",
        "ft": "Hz", "gm_dc": "S", "gm3": "A/V3", "gm3_noise": "A/V3", "vip3": "V", "unresolved": "flag"}),
    "splits": (("corner", "length_um", "split", "vgs"), {
        "id": "A", "gm": "S", "gmb": "S", "gds": "S", "cgs": "F", "cgd": "F", "cgg": "F", "cdd": "F",
        "ft": "Hz", "gm_dc": "S", "gm3": "A/V3", "gm3_noise": "A/V3", "vip3": "V", "unresolved": "flag",
        "rg": "ohm", "fmax": "Hz", "nfmin": "1", "no_gain": "flag", "cgg_model": "F"}),
    "mismatch": (("length_um", "finger_um", "bias", "vgs"), {
        "id_w": "A/um", "sigma_dvgs": "V", "mean_dvgs": "V", "sigma_di": "1", "mean_di": "1"}),
    "instances": (("length_um", "finger_um", "count", "bias", "vgs"), {
        "id_w": "A/um", "sigma_dvgs": "V", "mean_dvgs": "V", "sigma_di": "1", "mean_di": "1"}),
    "resistors": (("width_um", "length_um"), {
        "r": "ohm", "sigma_dr": "1", "mean_dr": "1", "r_head": "ohm", "sigma_head_dr": "1",
        "sigma_body_dr": "1"}),
    "passives": (("corner", "width_um", "length_um", "side_um"), {
        "r": "ohm", "c_sub": "F", "r_head": "ohm", "r_body": "ohm/um", "r_fit": "1", "c_sub_fixed": "F",
        "c_sub_length": "F/um", "c_sub_fit": "1", "c_mim": "F", "c_area": "F/um2", "c_perimeter": "F/um",
        "c_fixed": "F", "c_mim_fit": "1"}),
    "junctions": (("corner", "length_um", "finger_um", "bias_v"), {
        "drain_fixed": "F", "drain_per_finger": "F", "source_fixed": "F", "source_per_finger": "F",
        "drain_single": "F/um", "source_single": "F/um"}),
}

# quantities that span only some of their table's axes
PARTIAL = {
    "passives": {
        **{name: ("corner", "width_um", "length_um") for name in ("r", "c_sub")},
        **{name: ("corner", "width_um") for name in ("r_head", "r_body", "r_fit", "c_sub_fixed", "c_sub_length",
                                                      "c_sub_fit")},
        "c_mim": ("corner", "side_um"),
        **{name: ("corner",) for name in ("c_area", "c_perimeter", "c_fixed", "c_mim_fit")},
    },
    "junctions": {name: ("corner", "length_um", "bias_v") for name in ("drain_single", "source_single")},
}

# Fit residuals are held to their own limit when a table is built, and are only rounding
# noise, so the short form does not compare them.
UNCOMPARED = ("gm3_noise", "r_fit", "c_sub_fit", "c_mim_fit")

# tables stored in single precision
SINGLE = ("gmid", "splits")

# axes whose entries are names, not numbers
NAMED_AXES = ("corner", "split", "bias")


class TableError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    name: str
    header: dict
    arrays: dict

    @property
    def axes(self) -> dict:
        return self.header["axes"]

    def axis(self, name: str) -> np.ndarray:
        values = self.axes[name]
        return np.array(values) if name in NAMED_AXES else np.array(values, dtype=float)

    def index(self, axis: str, value) -> int:
        values = self.axes[axis]
        for position, entry in enumerate(values):
            if entry == value or (axis not in NAMED_AXES and abs(float(entry) - float(value)) < 1e-9):
                return position
        raise TableError(f"{self.path}: {axis} {value!r} is not in the table ({', '.join(map(str, values))})")

    def __getitem__(self, quantity: str) -> np.ndarray:
        if quantity not in self.arrays:
            raise TableError(f"{self.path}: no quantity {quantity!r} in table {self.name}")
        return self.arrays[quantity]


def quantity_axes(name: str, quantity: str) -> tuple:
    return PARTIAL.get(name, {}).get(quantity, LAYOUT[name][0])


def shape(name: str, axes: dict, quantity: str | None = None) -> tuple:
    names = LAYOUT[name][0] if quantity is None else quantity_axes(name, quantity)
    return tuple(len(axes[axis]) for axis in names)


def save(path: Path, name: str, header: dict, arrays: dict) -> Path:
    """Write a table after checking it as load would."""
    header = dict(header, format=FORMAT, table=name)
    header["units"] = {quantity: LAYOUT[name][1][quantity] for quantity in arrays}
    validate(path, name, header, arrays)
    path.parent.mkdir(parents=True, exist_ok=True)
    # the device tables are large, and single precision is far finer than any tolerance here
    precision = np.float32 if name in SINGLE else np.float64
    stored = {quantity: (np.asarray(value).astype(bool) if LAYOUT[name][1][quantity] == "flag"
                         else np.asarray(value).astype(precision))
              for quantity, value in arrays.items()}
    np.savez_compressed(path, header=np.array(json.dumps(header, sort_keys=True)), **stored)
    return path


def load(path: Path | str, name: str) -> Table:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table file {path} is missing; 'make char' builds it")
    try:
        with np.load(path, allow_pickle=False) as data:
            contents = {key: data[key] for key in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
        raise TableError(f"table file {path} cannot be read: {error}") from None
    if "header" not in contents:
        raise TableError(f"table file {path} has no header record")
    try:
        header = json.loads(str(contents.pop("header")))
    except json.JSONDecodeError as error:
        raise TableError(f"table file {path}: header record is not JSON: {error}") from None
    validate(path, name, header, contents)
    return Table(path, name, header, contents)


def validate(path: Path, name: str, header: dict, arrays: dict):
    if name not in LAYOUT:
        raise TableError(f"no table layout named {name!r}")
    if header.get("format") != FORMAT:
        raise TableError(f"{path}: format {header.get('format')!r}, where this tool reads format {FORMAT}")
    if header.get("table") != name:
        raise TableError(f"{path}: holds table {header.get('table')!r}, not {name!r}")
    for key in ("kit", "command", "models", "axes"):
        if key not in header:
            raise TableError(f"{path}: header record has no {key}")
    axes, quantities = LAYOUT[name]
    for axis in axes:
        values = header["axes"].get(axis)
        if not isinstance(values, list) or not values:
            raise TableError(f"{path}: axis {axis} is missing or empty")
        if axis not in NAMED_AXES and not all(isinstance(value, (int, float)) and np.isfinite(value)
                                              for value in values):
            raise TableError(f"{path}: axis {axis} holds a value that is not a finite number")
    for quantity in quantities:
        if quantity not in arrays:
            raise TableError(f"{path}: quantity {quantity} is missing")
        value = np.asarray(arrays[quantity])
        expected = shape(name, header["axes"], quantity)
        if value.shape != expected:
            raise TableError(f"{path}: quantity {quantity} has shape {value.shape}, where the axes give {expected}")
        if quantities[quantity] != "flag" and not np.all(np.isfinite(value)):
            count = int(np.sum(~np.isfinite(value)))
            raise TableError(f"{path}: quantity {quantity} holds {count} non-finite values")
    extra = set(arrays) - set(quantities)
    if extra:
        raise TableError(f"{path}: unknown quantities {', '.join(sorted(extra))}")


@dataclass
class Deviation:
    quantity: str
    worst: float
    where: str
    points: int
    passed: bool


def compare(short: Table, full: Table, tolerance: float = 0.01) -> list[Deviation]:
    """Every quantity of short against full at short's points, as the worst deviation relative to full.

    gm3 is compared with an absolute floor of the larger fit noise of the two tables, because
    it passes through zero at the linearity sweet spot. VIP3 is compared where both tables
    resolve gm3. The MIM's fixed term is zero within rounding on IHP, so it is compared with a
    floor of 0.1 percent of the smallest unit's capacitance. The fixed junction terms are zero
    within rounding where the kit's drain area has no fixed part, so they are compared with a
    floor of 0.1 percent of the two-finger instance's capacitance.
    """
    if short.name != full.name:
        raise TableError(f"cannot compare table {short.name} with table {full.name}")
    if short.header["kit"] != full.header["kit"]:
        raise TableError(f"cannot compare kit {short.header['kit']} with kit {full.header['kit']}")
    picks = {axis: [full.index(axis, value) for value in short.axes[axis]] for axis in LAYOUT[short.name][0]}

    results = []
    for quantity, unit in LAYOUT[short.name][1].items():
        if unit == "flag" or quantity in UNCOMPARED:
            continue
        axes = quantity_axes(short.name, quantity)
        selector = np.ix_(*[picks[axis] for axis in axes])
        ours = np.asarray(short[quantity], dtype=float)
        theirs = np.asarray(full[quantity], dtype=float)[selector]
        floor = np.zeros(ours.shape)
        mask = np.ones(ours.shape, dtype=bool)
        if quantity == "gm3":
            floor = np.maximum(short["gm3_noise"], np.asarray(full["gm3_noise"])[selector])
        if quantity == "vip3":
            mask = ~(np.asarray(short["unresolved"], bool) | np.asarray(full["unresolved"], bool)[selector])
        if quantity == "c_fixed":
            units = np.asarray(full["c_mim"], dtype=float)[np.ix_(picks["corner"], picks["side_um"])]
            floor = 1e-3 * units.min(axis=1)
        if quantity in ("drain_fixed", "source_fixed"):
            per_finger = np.asarray(full[quantity.replace("fixed", "per_finger")], dtype=float)[selector]
            floor = 1e-3 * np.abs(theirs + 2 * per_finger)
        excess = np.abs(ours - theirs) - floor
        with np.errstate(divide="ignore", invalid="ignore"):
            relative = np.where(excess <= 0, 0.0, excess / np.abs(theirs))
        relative = np.where(mask, relative, 0.0)
        position = np.unravel_index(int(np.argmax(relative)), relative.shape)
        worst = float(relative[position])
        where = ", ".join(f"{axis}={short.axes[axis][index]}" for axis, index in zip(axes, position))
        results.append(Deviation(quantity, worst, where, int(mask.sum()), worst <= tolerance))
    return results


def lookup(table: Table, quantity: str, corner: str, length_um: float, vsb: float, vds: float,
           density: float) -> float:
    """A gmid quantity at a drain current per um of width, interpolated in VSB, VDS and log density."""
    return lookup_point(table, (quantity,), corner, length_um, vsb, vds, density)[quantity]


def lookup_point(table: Table, quantities, corner: str, length_um: float, vsb: float, vds: float,
                 density: float) -> dict:
    """Several gmid quantities, and "vgs" for the gate voltage, at a drain current per um of width."""
    if density <= 0:
        raise TableError(f"current density must be positive, not {density:g}")
    for axis, value in (("vsb", vsb), ("vds", vds)):
        grid = table.axis(axis)
        if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
            raise TableError(f"{table.path}: {axis} {value:g} lies outside the table, {grid[0]:g} to {grid[-1]:g}")
    found = lookup_many(table, quantities, corner, length_um, np.array([vsb]), np.array([vds]),
                        np.array([density]))
    if not all(np.isfinite(value[0]) for value in found.values()):
        current = table["id"][table.index("corner", corner), table.index("length_um", length_um)]
        current = current / float(table.header["width_um"])
        raise TableError(f"{table.path}: current density {density:g} A/um lies outside the table, "
                         f"{current[..., 0].max():.3g} to {current[..., -1].min():.3g}")
    return {quantity: float(value[0]) for quantity, value in found.items()}


def lookup_many(table: Table, quantities, corner: str, length_um: float, vsb, vds, density) -> dict:
    """gmid quantities at arrays of VSB, VDS and current per um: bilinear in VSB and VDS, linear in
    log density along each VGS sweep. A point outside the table gives NaN."""
    if table.name != "gmid":
        raise TableError(f"lookup reads the gmid table, not {table.name}")
    place = (table.index("corner", corner), table.index("length_um", length_um))
    current = table["id"][place].astype(float) / float(table.header["width_um"])
    if not np.all(current > 0) or not np.all(np.diff(current, axis=-1) > 0):
        raise TableError(f"{table.path}: drain current does not rise with VGS, so it cannot index the table")
    log_current = np.log(current)
    vsb, vds, density = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vsb, vds, density)))
    with np.errstate(divide="ignore", invalid="ignore"):
        target = np.log(np.where(density > 0, density, np.nan))
    found = {quantity: np.zeros(vsb.shape) for quantity in quantities}
    for vsb_index, vsb_weight in _weights_many(table, "vsb", vsb):
        for vds_index, vds_weight in _weights_many(table, "vds", vds):
            rows = log_current[vsb_index, vds_index]
            upper = np.clip((rows < target[..., None]).sum(axis=-1), 1, rows.shape[-1] - 1)
            low, high = (np.take_along_axis(rows, index[..., None], -1)[..., 0] for index in (upper - 1, upper))
            fraction = (target - low) / (high - low)
            fraction = np.where((fraction >= -1e-9) & (fraction <= 1 + 1e-9), fraction, np.nan)
            weight = vsb_weight * vds_weight
            for quantity in quantities:
                values = (np.broadcast_to(table.axis("vgs"), rows.shape) if quantity == "vgs"
                          else table[quantity][place][vsb_index, vds_index])
                first, second = (np.take_along_axis(values, index[..., None], -1)[..., 0]
                                 for index in (upper - 1, upper))
                found[quantity] = found[quantity] + weight * (first + fraction * (second - first))
    return found


def current_many(table: Table, corner: str, length_um: float, vsb, vds, vgs) -> np.ndarray:
    """Drain current per um of width at arrays of gate voltage; a point outside the table gives NaN."""
    if table.name != "gmid":
        raise TableError(f"current_many reads the gmid table, not {table.name}")
    place = (table.index("corner", corner), table.index("length_um", length_um))
    current = table["id"][place].astype(float) / float(table.header["width_um"])
    grid = table.axis("vgs")
    vsb, vds, vgs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vsb, vds, vgs)))
    upper = np.clip(np.searchsorted(grid, vgs), 1, len(grid) - 1)
    fraction = (vgs - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    fraction = np.where((vgs >= grid[0] - 1e-9) & (vgs <= grid[-1] + 1e-9), fraction, np.nan)
    value = np.zeros(vgs.shape)
    for vsb_index, vsb_weight in _weights_many(table, "vsb", vsb):
        for vds_index, vds_weight in _weights_many(table, "vds", vds):
            rows = current[vsb_index, vds_index]
            first, second = (np.take_along_axis(rows, index[..., None], -1)[..., 0] for index in (upper - 1, upper))
            value = value + vsb_weight * vds_weight * (first + fraction * (second - first))
    return value


def _weights_many(table: Table, axis: str, value: np.ndarray):
    """Lower and upper grid index with their weights; a value outside the grid gets NaN weights."""
    grid = table.axis(axis)
    if len(grid) == 1:
        inside = np.abs(value - grid[0]) < 1e-9
        return [(np.zeros(value.shape, dtype=int), np.where(inside, 1.0, np.nan))]
    upper = np.clip(np.searchsorted(grid, value), 1, len(grid) - 1)
    lower = upper - 1
    fraction = (value - grid[lower]) / (grid[upper] - grid[lower])
    fraction = np.where((value >= grid[0] - 1e-9) & (value <= grid[-1] + 1e-9), fraction, np.nan)
    return [(lower, 1 - fraction), (upper, fraction)]
