"""Layout against the sizes file."""

import os
import shutil
import subprocess
from pathlib import Path

from . import netlist
from .sizes import NETS, Sizes

FLAT_CELL = "ctle_flat"

EXTRACT_SCRIPT = """\
load ctle
select top cell
flatten {flat}
load {flat}
select top cell
extract all
ext2spice lvs
ext2spice -o {flat}.spice
quit -noprompt
"""


class LayoutError(RuntimeError):
    pass


def extract(layout_dir: Path | str, work_dir: Path | str) -> Path:
    """Flatten build/layout/ctle.mag with Magic and write its device netlist."""
    layout_dir = Path(layout_dir).resolve()
    work_dir = Path(work_dir)
    if not (layout_dir / "ctle.mag").is_file():
        raise LayoutError(f"{layout_dir / 'ctle.mag'} not found; run make layout")
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"{rcfile} not found")

    # Copy the views, so the extraction files stay out of build/layout
    work_dir.mkdir(parents=True, exist_ok=True)
    for view in layout_dir.glob("ctle*.mag"):
        shutil.copy(view, work_dir / view.name)
    script = work_dir / "extract.tcl"
    script.write_text(EXTRACT_SCRIPT.format(flat=FLAT_CELL))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        result = subprocess.run(command, cwd=work_dir, capture_output=True, text=True,
                                timeout=300)
    except subprocess.TimeoutExpired:
        raise LayoutError("magic extraction did not finish in 300 s") from None
    (work_dir / "extract.log").write_text(result.stdout + result.stderr)
    output = work_dir / f"{FLAT_CELL}.spice"
    if result.returncode != 0 or not output.is_file():
        raise LayoutError(f"magic extraction failed (exit {result.returncode}); "
                          f"see {work_dir / 'extract.log'}")
    return output


def _value(element, key: str) -> float:
    text = {k.lower(): v for k, v in element.params.items()}.get(key)
    if text is None:
        raise LayoutError(f"{element.name}: no {key}= in the extracted netlist")
    try:
        return netlist.number(text)
    except ValueError:
        raise LayoutError(f"{element.name}: {key}={text} is not a number") from None


def _close(found: float, wanted: float) -> bool:
    return abs(found - wanted) <= 1e-6 * max(abs(wanted), 1.0)


def _mos_key(nets: tuple[str, ...]) -> tuple:
    drain, gate, source, body = nets
    return gate, frozenset((drain, source)), body


def compare(elements, sizes: Sizes) -> list[str]:
    """Disagreements between extracted devices and the sizes file.

    Magic extracts every finger as its own device and every unit as its own
    resistor or capacitor, so devices are grouped by their nets (and dummies
    by their size) and counted.
    """
    lowered = [(e, tuple(n.lower() for n in e.nets)) for e in elements]
    problems: list[str] = []
    claimed: set[int] = set()

    for name, device in sizes.devices.items():
        nets = NETS[name]
        members = []
        for index, (element, found_nets) in enumerate(lowered):
            if index in claimed or element.model.lower() != device.model.lower():
                continue
            if device.kind == "mos":
                if len(found_nets) != 4 or _mos_key(found_nets) != _mos_key(nets):
                    continue
                if set(nets) == {"vss"} and not (
                        _close(_value(element, "w"), device.w)
                        and _close(_value(element, "l"), device.l)):
                    continue
            elif device.kind == "res":
                if len(found_nets) != 3 or sorted(found_nets[:2]) != sorted(nets[:2]):
                    continue
            elif found_nets != nets:
                continue
            members.append((index, element))
        claimed.update(index for index, _ in members)

        # Count fingers or units
        wanted = device.fingers if device.kind == "mos" else device.units
        if len(members) != wanted:
            problems.append(f"{name}: {len(members)} "
                            f"{'fingers' if device.kind == 'mos' else 'units'} in the layout, "
                            f"sizes file gives {wanted}")

        # Check each finger or unit
        for _, element in members:
            if device.kind == "res":
                checks = {"l": device.l}
                implied = netlist.implied_width(element.model)
                if implied is None or not _close(implied, device.w):
                    problems.append(f"{name}: {element.name} is {element.model}, "
                                    f"sizes file gives w={device.w:g}")
            else:
                checks = {"w": device.w, "l": device.l}
            for key, want in checks.items():
                found = _value(element, key)
                if not _close(found, want):
                    problems.append(f"{name}: {element.name} has {key}={found:g}, "
                                    f"sizes file gives {want:g}")

    for index, (element, found_nets) in enumerate(lowered):
        if index not in claimed:
            problems.append(f"{element.name}: {element.model} on {' '.join(found_nets)} "
                            "is not in the sizes file")
    return problems

