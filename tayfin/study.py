"""The multi-finger study's splits through the equation module."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import config, rf

FIXTURE = Path(__file__).resolve().parents[1] / "tests" / "fixtures" / "multifinger_study.toml"

KEYS = ("finger_width_um", "fingers", "gm_ms_per_mm", "ft_ghz", "fmax_ghz", "rg_ohm", "rs_ohm", "rds_ohm",
        "cgs_ff", "cgd_ff", "nfmin_db")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    label: str
    fingers: int
    gm: float
    cgs: float
    cgd: float
    rg: float
    rs: float
    gds: float
    ft_measured: float
    fmax_measured: float
    nfmin_db: float

    @property
    def ft(self) -> float:
        return rf.transit_frequency(self.gm, self.cgs, self.cgd)

    @property
    def fmax(self) -> float:
        return rf.maximum_frequency(self.ft, self.rg, self.gds, self.cgd)


@dataclass(frozen=True)
class Study:
    title: str
    total_width_um: float
    noise_frequency: float
    rows: tuple


def load(path: Path | str = FIXTURE) -> Study:
    """Table II of the study with gm from its Table I, in SI units."""
    path = Path(path)
    try:
        data = config.read_toml(path)
    except config.ConfigError as error:
        raise StudyError(f"study fixture {error}") from None
    try:
        width_mm = float(data["total_width_um"]) * 1e-3
        frequency = float(data["noise_frequency_ghz"]) * 1e9
        entries = data["split"]
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: header entry missing or not a number ({error})") from None

    rows = []
    for entry in entries:
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise StudyError(f"{path}: split {entry.get('finger_width_um', '?')}x{entry.get('fingers', '?')} "
                             f"has no {', '.join(missing)}")
        values = {key: float(entry[key]) for key in KEYS}
        if not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise StudyError(f"{path}: split {values['finger_width_um']:g}x{values['fingers']:g} "
                             "has a value that is not a positive number")
        if abs(values["finger_width_um"] * values["fingers"] - data["total_width_um"]) > 1e-6:
            raise StudyError(f"{path}: split {values['finger_width_um']:g}x{values['fingers']:g} "
                             f"is not {data['total_width_um']} um in total")
        rows.append(Row(label=f"{values['finger_width_um']:g}x{values['fingers']:g}",
                        fingers=int(values["fingers"]),
                        gm=values["gm_ms_per_mm"] * 1e-3 * width_mm,
                        cgs=values["cgs_ff"] * 1e-15, cgd=values["cgd_ff"] * 1e-15,
                        rg=values["rg_ohm"], rs=values["rs_ohm"], gds=1 / values["rds_ohm"],
                        ft_measured=values["ft_ghz"] * 1e9, fmax_measured=values["fmax_ghz"] * 1e9,
                        nfmin_db=values["nfmin_db"]))
    if len(rows) < 2:
        raise StudyError(f"{path}: {len(rows)} splits; an ordering needs two or more")
    return Study(data.get("title", ""), float(data["total_width_um"]), frequency, tuple(rows))


def ordering(study: Study) -> tuple[list, list]:
    """Split labels ranked by computed and by measured fmax."""
    computed = rf.rank({row.label: row.fmax for row in study.rows})
    measured = rf.rank({row.label: row.fmax_measured for row in study.rows})
    return computed, measured


def noise_k(study: Study) -> float:
    """Least-squares K of NFmin = 1 + K (f/fT) sqrt(gm (Rg + Rs)) over the study's rows."""
    terms = [(study.noise_frequency / row.ft_measured) * math.sqrt(row.gm * (row.rg + row.rs)) for row in study.rows]
    excess = [10 ** (row.nfmin_db / 10) - 1 for row in study.rows]
    return sum(x * y for x, y in zip(terms, excess)) / sum(x * x for x in terms)


def report(study: Study) -> str:
    lines = ["| Split | fT computed GHz | fT measured GHz | fmax computed GHz | fmax measured GHz | gap GHz |",
             "|---|---|---|---|---|---|"]
    for row in study.rows:
        lines.append(f"| {row.label} | {row.ft / 1e9:.1f} | {row.ft_measured / 1e9:.0f} | {row.fmax / 1e9:.1f} "
                     f"| {row.fmax_measured / 1e9:.0f} | {abs(row.fmax - row.fmax_measured) / 1e9:.1f} |")
    computed, measured = ordering(study)
    lines.append("")
    lines.append(f"computed order: {' > '.join(computed)}")
    lines.append(f"measured order: {' > '.join(measured)}")
    return "\n".join(lines)


def main() -> None:
    study = load()
    print(report(study))
    print(f"NFmin fit K = {noise_k(study):.2f}")


if __name__ == "__main__":
    main()
