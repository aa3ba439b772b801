"""Process kits."""

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import config


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    design: str
    xschemrc: str

    # devices and supply
    supply: float
    nfet: str
    resistor: str
    unit: str
    sections: dict
    mismatch_sections: dict
    osdi: tuple
    behaviour: str

    # characterisation grids, lengths and widths in um
    lengths: tuple
    width: float
    finger_widths: tuple
    fingers_per_side: int
    split_width: float
    splits: tuple          # (finger width, fingers)
    split_lengths: tuple
    resistor_widths: tuple
    resistor_lengths: tuple

    @property
    def root(self) -> Path:
        return pdk_root() / self.folder

    @property
    def xschem_rc(self) -> Path:
        return self.root / self.xschemrc

    @property
    def xschem_dir(self) -> Path:
        return self.xschem_rc.parent

    @property
    def min_length(self) -> float:
        return self.lengths[0]

    def library(self, relative: str) -> Path:
        path = self.root / relative
        if not path.is_file():
            raise KitError(f"kit {self.name}: model file {path} is missing")
        return path

    def model_lines(self, process: str, mismatch: bool = False) -> list[str]:
        table = self.mismatch_sections if mismatch else self.sections
        if process not in table:
            raise KitError(f"kit {self.name}: no model section for process {process!r}; "
                           f"the processes are {', '.join(table)}")
        return [f".lib {self.library(file)} {section}" for file, section in table[process]]

    def spiceinit(self) -> str:
        lines = ["set num_threads=1"]
        if self.behaviour:
            lines.append(f"set ngbehavior={self.behaviour}")
        lines += [f"osdi {self.library(path)}" for path in self.osdi]
        return "\n".join(lines) + "\n"

    @staticmethod
    def split_label(finger_width: float, fingers: int) -> str:
        """A split as the study writes it, W_F x N_F."""
        return f"{finger_width:g}x{fingers}"

    def length(self, value_um: float) -> str:
        return f"{value_um:.6g}{self.unit}"

    def mos(self, name: str, nets: str, w_um: float, l_um: float, fingers: int = 1) -> str:
        """A MOS instance of total width w_um in the given number of fingers."""
        if self.name == "sky130":
            # area and perimeter as the kit's xschem symbol writes them
            return (f"X{name} {nets} {self.nfet} w={w_um:.6g} l={l_um:.6g} nf={fingers} "
                    f"ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' "
                    f"pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' "
                    f"nrd='0.29/w' nrs='0.29/w'")
        return f"X{name} {nets} {self.nfet} w={self.length(w_um)} l={self.length(l_um)} ng={fingers}"

    def res(self, name: str, nets: str, w_um: float, l_um: float) -> str:
        if self.name == "sky130":
            code = f"{w_um:.2f}".replace(".", "p")
            return f"X{name} {nets} {self.resistor}_{code} l={l_um:.6g}"
        return f"X{name} {nets} {self.resistor} w={self.length(w_um)} l={self.length(l_um)} b=0"

    def head_node(self, name: str) -> str | None:
        """The node between a resistor's head and body, where the model has one."""
        return f"x{name}.x0.rb".lower() if self.name == "sky130" else None

    def model_files(self) -> dict[str, str]:
        """SHA-256 of every model file the characterisation reads, by path under the kit."""
        files = {}
        starts = {file for table in (self.sections, self.mismatch_sections) for entries in table.values()
                  for file, _ in entries}
        pending = [self.library(file) for file in sorted(starts)]
        while pending:
            path = pending.pop()
            key = str(path.relative_to(self.root)) if path.is_relative_to(self.root) else str(path)
            if key in files:
                continue
            files[key] = hashlib.sha256(path.read_bytes()).hexdigest()
            for target in _includes(path):
                if not target.is_file():
                    raise KitError(f"kit {self.name}: model file {target}, included by {path}, is missing")
                pending.append(target)
        for path in self.osdi:
            files[path] = hashlib.sha256(self.library(path).read_bytes()).hexdigest()
        return dict(sorted(files.items()))


_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.I)


def _includes(path: Path) -> list[Path]:
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = _INCLUDE.match(line)
        if match and not match[1].startswith("$"):
            target = Path(match[1])
            if not target.is_absolute():
                target = path.parent / target
            # a .lib line naming only a section has no file
            if target.suffix or target.exists():
                found.append(target.resolve())
    return found


# Finger splits of 72 um, (W_F, N_F): the multi-finger study's four (2x36, 4x18, 6x12,
# 8x9) and the CTLE sizer's candidates of an even number of fingers
SPLITS = ((1.5, 48), (2.0, 36), (4.0, 18), (4.5, 16), (6.0, 12), (8.0, 9), (9.0, 8), (12.0, 6), (18.0, 4),
          (36.0, 2))

SKY130_MODELS = "libs.tech/combined/sky130.lib.spice"
IHP_MODELS = "libs.tech/ngspice/models"

KITS = {
    "sky130": Kit(
        name="sky130",
        folder="sky130A",
        design="sky130",
        xschemrc="libs.tech/xschem/xschemrc",
        supply=1.8,
        nfet="sky130_fd_pr__nfet_01v8",
        resistor="sky130_fd_pr__res_high_po",
        unit="",
        sections={process: ((SKY130_MODELS, process),) for process in ("tt", "ss", "ff")},
        mismatch_sections={"tt": ((SKY130_MODELS, "tt_mm"),)},
        osdi=(),
        behaviour="hsa",
        lengths=(0.15, 0.18, 0.25, 0.35, 0.5, 1.0),
        width=4.0,
        finger_widths=(1.5, 2.0, 4.0, 6.0, 9.0, 12.0),
        fingers_per_side=4,
        split_width=72.0,
        splits=SPLITS,
        split_lengths=(0.15, 0.18, 0.25),
        resistor_widths=(0.35, 0.69, 1.41, 2.85, 5.73),
        resistor_lengths=(2.0, 5.0, 10.0, 20.0),
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        folder="ihp-sg13g2",
        design="ihp",
        xschemrc="libs.tech/xschem/xschemrc",
        supply=1.2,
        nfet="sg13_lv_nmos",
        resistor="rppd",
        unit="u",
        sections={process: ((f"{IHP_MODELS}/cornerMOSlv.lib", f"mos_{process}"),
                            (f"{IHP_MODELS}/cornerRES.lib", "res_typ")) for process in ("tt", "ss", "ff")},
        mismatch_sections={"tt": ((f"{IHP_MODELS}/cornerMOSlv.lib", "mos_tt_mismatch"),
                                  (f"{IHP_MODELS}/cornerRES.lib", "res_typ_mismatch"))},
        osdi=tuple(f"libs.tech/ngspice/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
        behaviour="",
        lengths=(0.13, 0.18, 0.25, 0.35, 0.5, 1.0),
        width=4.0,
        finger_widths=(1.0, 2.0, 3.0, 4.5, 6.0, 9.0),
        fingers_per_side=4,
        split_width=72.0,
        splits=SPLITS,
        split_lengths=(0.13, 0.18, 0.25),
        resistor_widths=(0.5, 1.0, 2.0, 4.0),
        resistor_lengths=(2.0, 5.0, 10.0, 20.0),
    ),
}


def kit(name: str) -> Kit:
    if name == "ihp":
        name = "ihp-sg13g2"
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}") from None


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the kits")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT={value} is not a folder")
    return root


def corners(kit_value: Kit, root: Path | str = ".") -> list[Corner]:
    """The process and temperature pairs of the specification's corners, in its order."""
    try:
        found = config.spec_corners(kit_value, root, project=False)
    except config.ConfigError as error:
        raise KitError(str(error)) from None
    pairs = []
    for corner in found:
        pair = Corner(corner.device_corner, corner.process, corner.temp)
        if pair not in pairs:
            pairs.append(pair)
    return pairs
