"""Dummy devices of the extracted block."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import netlist, parasitics, sizes as sizes_file

EXTRACTED = "build/extracted/ctle.spice"
SIZES = "design/sky130/ctle.sizes.toml"
TIE = "vss"
MARK = "dummies:"
DIGITS = 3

# terminals in the kit's pin order
TERMINALS = {"mos": ("d", "g", "s", "b"), "res": ("r0", "r1", "sub"), "cap": ("c0", "c1")}


class DummyError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    size: tuple[str, float, float]
    nets: tuple[str, ...]


@dataclass
class Group:
    size: tuple[str, float, float]
    dummies: tuple[str, ...]
    expected: int
    active: set
    tied: list
    loose: list


def size_key(model: str, w: float, l: float) -> tuple[str, float, float]:
    return model.lower(), round(w, DIGITS), round(l, DIGITS)


def connection(kind: str, nets: tuple[str, ...]) -> tuple:
    """Nets of a device with the ends that may swap put in order: drain and source, the two
    resistor heads."""
    if kind == "mos":
        drain, gate, source, body = nets
        return tuple(sorted((drain, source))), gate, body
    if kind == "res":
        first, second, body = nets
        return tuple(sorted((first, second))), body
    return nets


def is_dummy(nets: tuple[str, ...]) -> bool:
    return all(net == TIE for net in nets)


def groups(sizes: sizes_file.Sizes) -> dict:
    """Size classes of the sizes file that hold a dummy device, each with its dummy count and the
    connections of its other devices."""
    found: dict = {}
    for name, device in sizes.devices.items():
        nets = sizes_file.NETS[name]
        key = size_key(device.model, device.w, device.l)
        group = found.setdefault(key, Group(key, (), 0, set(), [], []))
        if is_dummy(nets):
            group.dummies += (name,)
            group.expected += device.count
        else:
            group.active.add(connection(device.kind, nets))
    return {key: group for key, group in found.items() if group.dummies}


def _parameter(element: netlist.Element, key: str) -> float:
    lower = {name.lower(): value for name, value in element.params.items()}
    if key not in lower:
        raise DummyError(f"{element.name}: no {key}")
    try:
        return netlist.number(lower[key])
    except ValueError:
        raise DummyError(f"{element.name}: {key}={lower[key]} is not a number") from None


def devices(extracted: netlist.Netlist, sizes: sizes_file.Sizes) -> list[Device]:
    """Every kit device of the extracted netlist, with its size and the net of each terminal."""
    kinds = {device.model.lower(): device.kind for device in sizes.devices.values()}
    found = []
    for element in extracted.elements:
        if element.name[0].lower() != "x":
            continue
        kind = kinds.get(element.model.lower())
        if kind is None:
            raise DummyError(f"{element.name}: model {element.model} is no device of the sizes file")
        if len(element.nets) != len(TERMINALS[kind]):
            raise DummyError(f"{element.name}: {len(element.nets)} nets, a {kind} device has "
                             f"{len(TERMINALS[kind])}")

        # size as drawn: resistor width from the model name
        if kind == "res":
            w = netlist.implied_width(element.model)
            if w is None:
                raise DummyError(f"{element.name}: model {element.model} names no width")
        else:
            w = _parameter(element, "w")
        l = _parameter(element, "l")

        try:
            nets = tuple(parasitics.net_of(node) for node in element.nets)
        except parasitics.ParasiticsError as error:
            raise DummyError(f"{element.name}: {error}") from None
        found.append(Device(element.name, kind, size_key(element.model, w, l), nets))
    return found


def judge(extracted: netlist.Netlist, sizes: sizes_file.Sizes) -> list[Group]:
    if TIE not in (port.lower() for port in extracted.ports):
        raise DummyError(f"{extracted.path}: subcircuit {extracted.cell} has no port {TIE}")
    classes = groups(sizes)
    if not classes:
        raise DummyError(f"{sizes.path}: no device has every terminal on {TIE}")
    for device in devices(extracted, sizes):
        group = classes.get(device.size)
        if group is None:
            continue
        if is_dummy(device.nets):
            group.tied.append(device)
        elif connection(device.kind, device.nets) not in group.active:
            group.loose.append(device)
    return list(classes.values())


def misses(found: list[Group]) -> list[str]:
    lines = []
    for group in found:
        for device in group.loose:
            lines.append(f"MISS, dummy off {TIE}: {device.name} ({terminals(device)})")
        if len(group.tied) != group.expected:
            lines.append(f"MISS, {'+'.join(group.dummies)}: {len(group.tied)} on {TIE} in the "
                         f"extraction, {group.expected} in the schematic")
    return lines


def terminals(device: Device) -> str:
    return ", ".join(f"{name} {net}" for name, net in zip(TERMINALS[device.kind], device.nets))


def report(found: list[Group]) -> list[str]:
    lines = ["| Device | Model | W (um) | L (um) | Schematic | On vss | Off vss |",
             "|---|---|---|---|---|---|---|"]
    for group in found:
        model, w, l = group.size
        lines.append(f"| {'+'.join(group.dummies)} | {model} | {w:g} | {l:g} | {group.expected} | "
                     f"{len(group.tied)} | {len(group.loose)} |")
    lines += ["", "| Extracted | Dummy of | Nets |", "|---|---|---|"]
    for group in found:
        for device in sorted(group.tied + group.loose, key=lambda item: (len(item.name), item.name)):
            lines.append(f"| {device.name} | {'+'.join(group.dummies)} | {terminals(device)} |")
    return lines


def check(netlist_path: Path, sizes_path: Path) -> tuple[list[str], list[str]]:
    try:
        sizes = sizes_file.read(sizes_path)
        extracted = netlist.read(netlist_path, sizes.cell)
    except (sizes_file.SizesError, netlist.NetlistError) as error:
        raise DummyError(str(error)) from None
    found = judge(extracted, sizes)
    return report(found), misses(found)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tayfin.dummies",
                                     description=f"every dummy device of the extracted block on {TIE}")
    parser.add_argument("--netlist", default=EXTRACTED, help=f"extracted netlist (default: {EXTRACTED})")
    parser.add_argument("--sizes", default=SIZES, help=f"sizes file (default: {SIZES})")
    arguments = parser.parse_args(argv)

    print(f"{MARK} {arguments.netlist} against {arguments.sizes}")
    try:
        table, missed = check(Path(arguments.netlist), Path(arguments.sizes))
    except DummyError as error:
        print(f"{MARK} error: {error}", file=sys.stderr)
        return 2
    print("\n".join(table))
    for line in missed:
        print(line)
    if missed:
        return 1
    print(f"PASS, every dummy on {TIE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
