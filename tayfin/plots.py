"""Plots of the characterisation tables."""

from pathlib import Path

import numpy as np

from . import kits, tables


def write(kit_name: str, root: Path | str = ".", out: Path | str | None = None) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    kit = kits.kit(kit_name)
    root = Path(root)
    folder = Path(out) if out else root / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    source = root / "tables" / kit.design
    gmid = tables.load(source / "gmid.npz", "gmid")
    splits = tables.load(source / "splits.npz", "splits")
    mismatch = tables.load(source / "mismatch.npz", "mismatch")

    # the pair's typical conditions
    corner = gmid.axes["corner"][0]
    c = gmid.index("corner", corner)
    b = gmid.index("vsb", 0.0)
    d = int(np.argmin(np.abs(gmid.axis("vds") - kit.supply / 2)))
    width = float(gmid.header["width_um"])
    where = f"{kit.name}, {corner}, VDS = {gmid.axes['vds'][d]:g} V, VSB = 0, W = {width:g} um"
    written = []

    def finish(figure, axes, name, ylabel, title):
        axes.set_xscale("log")
        axes.set_xlabel("ID/W (A/um)")
        axes.set_ylabel(ylabel)
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
        path = folder / f"{kit.design}_{name}.png"
        figure.tight_layout()
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)

    # gm/ID, fT and VIP3 per length
    for name, ylabel, pick in (
            ("gmid", "gm/ID (1/V)", lambda l: gmid["gm"][c, l, b, d] / gmid["id"][c, l, b, d]),
            ("ft", "fT (GHz)", lambda l: gmid["ft"][c, l, b, d] / 1e9)):
        figure, axes = plt.subplots(figsize=(6, 4))
        for l, length in enumerate(gmid.axes["length_um"]):
            density = gmid["id"][c, l, b, d] / width
            keep = density > 1e-9
            axes.plot(density[keep], pick(l)[keep], label=f"L = {length:g} um")
        finish(figure, axes, name, ylabel, where)

    figure, axes = plt.subplots(figsize=(6, 4))
    for l, length in enumerate(gmid.axes["length_um"]):
        density = gmid["id"][c, l, b, d] / width
        vip3 = gmid["vip3"][c, l, b, d]
        resolved = ~gmid["unresolved"][c, l, b, d] & (density > 1e-9)
        line, = axes.plot(density[resolved & (vip3 > 0)], vip3[resolved & (vip3 > 0)], "-", label=f"L = {length:g} um")
        axes.plot(density[resolved & (vip3 < 0)], -vip3[resolved & (vip3 < 0)], "--", color=line.get_color())
    axes.set_yscale("log")
    finish(figure, axes, "vip3", "|VIP3| (V); solid gm3 > 0, dashed gm3 < 0", where)

    # fT per split
    c = splits.index("corner", corner)
    figure, axes = plt.subplots(figsize=(6, 4))
    for s, label in enumerate(splits.axes["split"]):
        density = splits["id"][c, s] / float(splits.header["total_width_um"])
        keep = density > 1e-9
        axes.plot(density[keep], splits["ft"][c, s][keep] / 1e9, label=f"{label} um")
    finish(figure, axes, "ft_splits", "fT (GHz)",
           f"{kit.name}, {corner}, {splits.header['total_width_um']:g} um at L = {splits.header['length_um']:g} um, "
           "model only")

    # pair offset per finger width
    figure, axes = plt.subplots(figsize=(6, 4))
    l = 0
    for f, finger in enumerate(mismatch.axes["finger_um"]):
        density = mismatch["id_w"][l, f, 0]
        keep = density > 1e-9
        axes.plot(density[keep], mismatch["sigma_dvgs"][l, f, 0][keep] * 1e3, label=f"W_F = {finger:g} um")
    finish(figure, axes, "offset", "sigma(dVGS) of a pair (mV)",
           f"{kit.name}, tt 27 C, L = {mismatch.axes['length_um'][l]:g} um, "
           f"{mismatch.header['fingers_per_side']} fingers a side, {mismatch.header['samples']} samples")
    return written
