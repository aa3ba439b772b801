"""Process kits."""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    design: str
    xschemrc: str

    @property
    def root(self) -> Path:
        return pdk_root() / self.folder

    @property
    def xschem_rc(self) -> Path:
        return self.root / self.xschemrc

    @property
    def xschem_dir(self) -> Path:
        return self.xschem_rc.parent


KITS = {
    "sky130": Kit(
        name="sky130",
        folder="sky130A",
        design="sky130",
        xschemrc="libs.tech/xschem/xschemrc",
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        folder="ihp-sg13g2",
        design="ihp",
        xschemrc="libs.tech/xschem/xschemrc",
    ),
}


def kit(name: str) -> Kit:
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
