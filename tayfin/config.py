"""Specification and project configuration."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class ConfigError(ValueError):
    pass


def read_toml(path: Path | str) -> dict:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} cannot be read: {error}") from None


def included(path: Path | str, root: Path | str = ".") -> list[dict]:
    """A sign-off configuration and every file it includes, the included ones first."""
    data = read_toml(path)
    names = data.get("include", [])
    names = [names] if isinstance(names, str) else names
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ConfigError(f"{path}: include is not a file name or a list of them")
    return [found for name in names for found in included(Path(root) / name, root)] + [data]


def files(kit, root: Path | str = ".") -> tuple[Path, Path]:
    """The kit's specification and the project's own configuration."""
    folder = Path(root) / "signoff"
    return folder / f"ctle_{kit.design}.limits.toml", folder / f"ctle_{kit.design}.toml"


def entries(kit, root: Path | str, table: str, project: bool = True) -> list[tuple[Path, dict]]:
    """Every entry of a table, the specification's first, with the file it stands in. The project's
    file may be absent."""
    limits, own = files(kit, root)
    found = [(limits, entry) for entry in read_toml(limits).get(table, [])]
    if project and own.is_file():
        found += [(own, entry) for entry in read_toml(own).get(table, [])]
    return found


# Corners

# res, cap and hbt variants from low to high, and the one a corner takes when it names none
VARIANTS = {"sky130": ("low", "nominal", "high"), "ihp-sg13g2": ("bcs", "typical", "wcs")}
DEFAULT_VARIANT = {"sky130": "nominal", "ihp-sg13g2": "typical"}
PASSIVE_PROCESSES = ("tt", "ss", "ff")

# what every bench reads of a corner besides its supply
BENCH_PARAMETERS = ("vcm", "cload", "ibias")


@dataclass(frozen=True)
class SpecCorner:
    name: str
    process: str
    temp: float
    res: str
    cap: str
    hbt: str = ""
    source: str = ""
    vdd: float = 0.0
    params: dict = field(default_factory=dict, compare=False, hash=False)

    @property
    def device_corner(self) -> str:
        """The device tables' corner: the process at the temperature."""
        return f"{self.process}_{self.temp:g}"

    @property
    def setting(self) -> tuple:
        """What the passives depend on; corners that differ only in supply share a run."""
        return self.process, self.temp, self.res, self.cap, self.hbt

    @property
    def bench_parameters(self) -> dict:
        """The supply and the parameters signoff gives a bench at this corner."""
        return {"vdd": self.vdd, **self.params}

    @property
    def label(self) -> str:
        parts = [self.process, f"{self.temp:g}", self.res, self.cap] + ([self.hbt] if self.hbt else [])
        return "_".join(parts)


def variant(kit, corner: str, key: str, value) -> str:
    if value is None:
        return DEFAULT_VARIANT[kit.name]
    known = [name for name in VARIANTS[kit.name] if name != DEFAULT_VARIANT[kit.name]]
    if value not in known:
        raise ConfigError(f"corner {corner}: {key} {value!r} is not a variant of {kit.name}; "
                          f"the variants are {', '.join(known)}, or none for {DEFAULT_VARIANT[kit.name]}")
    return value


def spec_corners(kit, root: Path | str = ".", project: bool = True) -> list[SpecCorner]:
    """The corners of the specification, then the project's own corners of its sign-off file where it
    exists and project is True."""
    found = []
    for path, entry in entries(kit, root, "corner", project):
        name = str(entry.get("name", ""))
        try:
            process, temp = str(entry["process"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError):
            raise ConfigError(f"{path}: corner {name or '?'} has no process or temp") from None
        if not name:
            raise ConfigError(f"{path}: a corner at {process} {temp:g} C has no name")
        if process not in PASSIVE_PROCESSES:
            raise ConfigError(f"{path}: corner {name}: process {process!r} has no passive model "
                              f"selection here; the processes are {', '.join(PASSIVE_PROCESSES)}")
        if kit.name == "sky130" and "hbt" in entry:
            raise ConfigError(f"{path}: corner {name}: sky130 has no hbt variant")
        try:
            corner = SpecCorner(name, process, temp, variant(kit, name, "res", entry.get("res")),
                                variant(kit, name, "cap", entry.get("cap")),
                                variant(kit, name, "hbt", entry.get("hbt")) if kit.name != "sky130" else "",
                                f"signoff/{path.name}", float(entry.get("vdd", 0.0)), dict(entry.get("params", {})))
        except (ConfigError, TypeError, ValueError) as error:
            raise ConfigError(f"{path}: {error}") from None
        if any(other.name == name for other in found):
            raise ConfigError(f"{path}: corner {name} is named twice")
        found.append(corner)
    if not found:
        raise ConfigError(f"{files(kit, root)[0]} names no corner")
    return found


def spec_corner(kit, root: Path | str, name: str) -> SpecCorner:
    """One corner of the specification or the project, by name."""
    return named(spec_corners(kit, root), name)


def named(corners: list, name: str) -> SpecCorner:
    found = next((entry for entry in corners if entry.name == name), None)
    if found is None:
        raise ConfigError(f"the specification has no corner {name}")
    return found


def bench_corners(kit, root: Path | str = ".", project: bool = True) -> list[SpecCorner]:
    """The corners as the benches read them: each with its supply and its bench parameters."""
    found = spec_corners(kit, root, project)
    for corner in found:
        missing = [key for key in BENCH_PARAMETERS if key not in corner.params]
        if missing or not corner.vdd > 0:
            raise ConfigError(f"{corner.source}: corner {corner.name} has no {', '.join(missing or ['vdd'])}")
    return found


def bench_corner(kit, root: Path | str, name: str) -> SpecCorner:
    return named(bench_corners(kit, root), name)


# Rows

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    statistic: str = ""
    samples: int = 0
    stretch: bool = False
    about: str = ""
    at: dict = field(default_factory=dict, compare=False, hash=False)

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def key(self) -> str:
        """The figure's name in its bench."""
        return self.figure.split(".", 1)[-1]

    @property
    def vcm(self) -> tuple:
        """The vcm values the row is swept over, or (None,) for the corner's own."""
        return tuple(float(value) for value in self.at.get("vcm", [])) or (None,)

    def margin(self, value: float) -> float:
        """Distance inside the limit, in the row's unit; negative when the row is missed."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def fraction(self, value):
        """Distance inside the limits as a fraction of the limit; a margin in dB as the ratio it
        stands for. Negative when the row is missed, NaN where the value is."""
        value = np.asarray(value, dtype=float)
        found = []
        if self.minimum is not None:
            found.append(self._fraction(value - self.minimum, self.minimum))
        if self.maximum is not None:
            found.append(self._fraction(self.maximum - value, self.maximum))
        return np.minimum.reduce(found) if len(found) > 1 else found[0]

    def _fraction(self, distance, limit):
        if self.unit == "dB":
            return 10 ** (distance / 20) - 1
        if limit == 0:
            raise ConfigError(f"row {self.name}: a limit of 0 {self.unit} has no fraction")
        return distance / abs(limit)


def rows(kit, root: Path | str = ".") -> list[Row]:
    """Every row of the specification, then the project's own."""
    found = []
    for path, entry in entries(kit, root, "spec"):
        name = str(entry.get("name", "?"))
        if "min" not in entry and "max" not in entry:
            raise ConfigError(f"{path}: row {name} has no limit")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise ConfigError(f"{path}: row {name} is swept over {at!r}, not a table")
        try:
            found.append(Row(name, str(entry.get("figure", "")), number(entry.get("min")), number(entry.get("max")),
                             str(entry.get("unit", "")), str(entry.get("statistic", "")),
                             int(entry.get("samples", 0)), bool(entry.get("stretch", False)),
                             str(entry.get("about", "")), dict(at)))
        except (TypeError, ValueError) as error:
            raise ConfigError(f"{path}: row {name}: {error}") from None
    return found


def number(value):
    """A limit as the file gives it, which must be a number where it is given."""
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise ValueError(f"limit {value!r} is not a number")
    return value
