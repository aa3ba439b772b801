"""SPICE netlist reader and size comparison."""

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .sizes import MULTIPLIERS, Sizes, expected_instances

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
TOKEN = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{])+""")
TWO_NETS = set("rclvieghfbd")


class NetlistError(ValueError):
    pass


class Element(NamedTuple):
    name: str
    model: str
    params: dict[str, str]
    nets: tuple[str, ...]


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple[str, ...]
    elements: list[Element]
    includes: list[str]


def number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def tokens(line: str) -> list[str]:
    parts = TOKEN.findall(line)

    # Join "key = value" written with spaces
    joined: list[str] = []
    index = 0
    while index < len(parts):
        part = parts[index]
        if part == "=" and joined and index + 1 < len(parts):
            joined[-1] += "=" + parts[index + 1]
            index += 2
            continue
        if part.endswith("=") and index + 1 < len(parts):
            part += parts[index + 1]
            index += 1
        elif part.startswith("=") and joined:
            joined[-1] += part
            index += 1
            continue
        joined.append(part)
        index += 1
    return joined


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def element(line: str) -> Element:
    parts = tokens(line)
    name = parts[0]
    positional = [part for part in parts[1:] if "=" not in part]
    params = {}
    for part in parts[1:]:
        if "=" in part:
            key, value = part.split("=", 1)
            params[key] = value
    letter = name[0].lower()
    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"subcircuit call without nets or name: {line!r}")
        return Element(name, positional[-1], params, tuple(positional[:-1]))
    if letter == "m":
        if len(positional) < 5:
            raise NetlistError(f"MOS line with fewer than four nets and a model: {line!r}")
        return Element(name, positional[4], params, tuple(positional[:4]))
    if letter in TWO_NETS:
        if len(positional) < 2:
            raise NetlistError(f"element with fewer than two nets: {line!r}")
        model = positional[2] if len(positional) > 2 else ""
        return Element(name, model, params, tuple(positional[:2]))
    raise NetlistError(f"unknown element {name!r}: {line!r}")


def read(path: Path | str, cell: str = "ctle") -> Netlist:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: netlist not found") from None

    ports: tuple[str, ...] | None = None
    elements: list[Element] = []
    includes: list[str] = []
    inside = False
    ended = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            parts = line.split()
            if len(parts) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            if parts[1].lower() == cell.lower():
                if ports is not None:
                    raise NetlistError(f"{path}: subcircuit {cell} is defined twice")
                ports = tuple(part for part in parts[2:] if "=" not in part)
                inside = True
            continue
        if word == ".ends":
            if inside:
                inside = False
                ended = True
            continue
        if word in (".lib", ".include", ".inc", ".model"):
            includes.append(line)
            continue
        if word.startswith("."):
            continue
        if inside:
            try:
                elements.append(element(line))
            except NetlistError as error:
                raise NetlistError(f"{path}: {error}") from None

    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not ended:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    return Netlist(path=path, cell=cell, ports=ports, elements=elements, includes=includes)


def implied_width(model: str) -> float | None:
    match = re.search(r"_(\d+)p(\d+)$", model)
    if not match:
        return None
    return float(f"{match.group(1)}.{match.group(2)}")


def _close(found: float, wanted: float) -> bool:
    return math.isclose(found, wanted, rel_tol=1e-6, abs_tol=1e-12)


def compare(elements, sizes: Sizes) -> list[str]:
    """Disagreements between (name, model, params, nets) rows and the sizes file."""
    expected = {instance.name.lower(): instance for instance in expected_instances(sizes)}
    problems: list[str] = []
    seen: set[str] = set()

    for row in elements:
        name, model, params, nets = row
        key = name.lower()
        if key.startswith("x") and key[1:] in expected:
            key = key[1:]
        if key not in expected:
            problems.append(f"{name}: not implied by the sizes file")
            continue
        if key in seen:
            problems.append(f"{name}: instance appears twice")
            continue
        seen.add(key)
        want = expected[key]
        lower = {k.lower(): v for k, v in params.items()}

        # Check model and nets
        if model.lower() != want.model.lower():
            problems.append(f"{name}: model {model}, sizes file has {want.model}")
        found_nets = tuple(net.lower() for net in nets)
        if found_nets != tuple(want.nets):
            problems.append(f"{name}: nets {' '.join(nets)}, expected {' '.join(want.nets)}")

        # Check sizes
        for param, value in want.params.items():
            text = lower.get(param.lower())
            if text is None and param == "W":
                implied = implied_width(model)
                if implied is not None:
                    text = str(implied)
            if text is None:
                problems.append(f"{name}: {param} missing, sizes file gives {value:g}")
                continue
            try:
                found = number(text)
            except ValueError:
                problems.append(f"{name}: {param}={text} is not a number")
                continue
            if not _close(found, value):
                problems.append(f"{name}: {param}={text}, sizes file gives {value:g}")

        # Check multipliers
        for multiplier in MULTIPLIERS:
            text = lower.get(multiplier)
            if text is None:
                continue
            try:
                found = number(text)
            except ValueError:
                problems.append(f"{name}: {multiplier}={text} is not a number")
                continue
            if found != 1:
                problems.append(f"{name}: {multiplier}={text}, every unit must be its own "
                                "instance")

    for key, instance in expected.items():
        if key not in seen:
            problems.append(f"{instance.name}: missing from the netlist")
    return problems
