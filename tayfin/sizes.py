"""CTLE sizes file."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import config, kits

CELL = "ctle"
PORTS = ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")

# Nets in the kit's pin order: MOS d g s b, resistor r0 r1 sub, MIM c0 c1
NETS = {
    "M1": ("outn", "inp", "s1", "vss"),
    "M2": ("outp", "inn", "s2", "vss"),
    "MD1": ("vss", "vss", "vss", "vss"),
    "M3": ("s1", "ibias", "vss", "vss"),
    "M4": ("s2", "ibias", "vss", "vss"),
    "M5": ("ibias", "ibias", "vss", "vss"),
    "MD2": ("vss", "vss", "vss", "vss"),
    "RD1": ("vdd", "outn", "vss"),
    "RD2": ("vdd", "outp", "vss"),
    "RDD": ("vss", "vss", "vss"),
    "RS": ("s1", "s2", "vss"),
    "CS": ("s1", "s2"),
}
DEVICES = tuple(NETS)

KINDS = {"M": "mos", "R": "res", "C": "cap"}
COUNT_KEY = {"mos": "fingers", "res": "units", "cap": "units"}
MULTIPLIERS = ("m", "mult", "mf")
HEADER_KEYS = ("kit", "cell", "origin")
# [tables], [search] and [prediction.*] are written by the sizer and read by no build step
TABLES = ("device", "layout", "tables", "search", "prediction")


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    w: float
    l: float
    count: int

    @property
    def fingers(self) -> int:
        return self.count if self.kind == "mos" else 1

    @property
    def units(self) -> int:
        return 1 if self.kind == "mos" else self.count


@dataclass(frozen=True)
class Sizes:
    path: Path
    kit: str
    cell: str
    devices: dict[str, Device]
    layout: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Instance:
    name: str
    device: str
    unit: int | None
    model: str
    params: dict[str, float]
    nets: tuple[str, ...]


def kind_of(name: str) -> str:
    return KINDS[name[0]]


def sizes_path(kit_name: str, root: Path | str = ".") -> Path:
    return Path(root) / "design" / kits.kit(kit_name).design / f"{CELL}.sizes.toml"


def load(kit_name: str, root: Path | str = ".") -> Sizes:
    path = sizes_path(kit_name, root)
    sizes = read(path)
    if sizes.kit != kit_name:
        raise SizesError(f"{path}: kit is {sizes.kit!r}, expected {kit_name!r}")
    return sizes


def read(path: Path | str) -> Sizes:
    path = Path(path)

    # Parse the file
    try:
        data = config.read_toml(path)
    except config.ConfigError as error:
        raise SizesError(f"sizes file {error}") from None

    # Refuse keys and tables the reader does not know
    for key, value in data.items():
        if key in HEADER_KEYS or key in TABLES:
            continue
        if isinstance(value, dict):
            raise SizesError(f"{path}: unknown table [{key}] (tables are "
                             f"{' '.join(f'[{name}]' for name in TABLES)})")
        raise SizesError(f"{path}: unknown key {key!r} (keys are {' '.join(HEADER_KEYS)})")

    # Check the header keys
    kit_name = _string(data, "kit", path, "")
    try:
        kits.kit(kit_name)
    except kits.KitError as error:
        raise SizesError(f"{path}: {error}") from None
    cell = _string(data, "cell", path, "")
    if cell != CELL:
        raise SizesError(f"{path}: cell is {cell!r}, expected {CELL!r}")
    if "origin" in data:
        _string(data, "origin", path, "")

    # Read every device
    table = data.get("device")
    if not isinstance(table, dict):
        raise SizesError(f"{path}: no [device] tables")
    for name in table:
        if name not in NETS:
            raise SizesError(f"{path}: device {name} is not part of the {CELL} "
                             f"(devices are {' '.join(DEVICES)})")
    devices = {}
    for name in DEVICES:
        if name not in table:
            raise SizesError(f"{path}: device {name} is missing")
        devices[name] = _device(name, table[name], path)

    layout = data.get("layout", {})
    if not isinstance(layout, dict):
        raise SizesError(f"{path}: layout must be a table")
    return Sizes(path=path, kit=kit_name, cell=cell, devices=devices, layout=layout)


def _device(name: str, entry, path: Path) -> Device:
    where = f"{path}: device {name}"
    if not isinstance(entry, dict):
        raise SizesError(f"{where} must be a table")
    kind = kind_of(name)
    count_key = COUNT_KEY[kind]
    keys = ("model", "w", "l", count_key)
    for key in entry:
        if key not in keys:
            raise SizesError(f"{where}: unknown key {key!r} (keys are {' '.join(keys)})")

    model = _string(entry, "model", path, f" device {name}:")
    w = _positive(entry, "w", where)
    l = _positive(entry, "l", where)

    if count_key not in entry:
        raise SizesError(f"{where}: key {count_key!r} is missing")
    count = entry[count_key]
    if isinstance(count, bool) or not isinstance(count, int):
        raise SizesError(f"{where}: {count_key} must be an integer, got {count!r}")
    if count <= 0:
        raise SizesError(f"{where}: {count_key} must be positive, got {count}")

    return Device(name=name, kind=kind, model=model, w=w, l=l, count=count)


def _string(table: dict, key: str, path: Path, where: str) -> str:
    if key not in table:
        raise SizesError(f"{path}:{where} key {key!r} is missing")
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise SizesError(f"{path}:{where} {key} must be a non-empty string, got {value!r}")
    return value


def _positive(entry: dict, key: str, where: str) -> float:
    if key not in entry:
        raise SizesError(f"{where}: key {key!r} is missing")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where}: {key} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizesError(f"{where}: {key} must be positive, got {value!r}")
    return float(value)


def expected_instances(sizes: Sizes) -> list[Instance]:
    instances = []
    for name, device in sizes.devices.items():
        nets = NETS[name]
        if device.kind == "mos":
            params = {"W": device.w * device.fingers, "L": device.l, "nf": device.fingers}
            instances.append(Instance(name, name, None, device.model, params, nets))
            continue
        params = {"W": device.w, "L": device.l}
        for unit in range(1, device.units + 1):
            instances.append(
                Instance(f"{name}_{unit}", name, unit, device.model, dict(params), nets))
    return instances
