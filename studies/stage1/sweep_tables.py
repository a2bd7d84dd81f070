# -----------------------------------------------------------------------------
# sweep_tables.py                Stage 1 sweep reduced to density tables
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

FINGER_WIDTH = 2.0                                   # um, as in sweep.sp
DENSITIES    = (1, 2, 5, 10, 20, 30, 50, 75, 100)    # uA/um

DEVICES = {
    "xn015": ("nfet", 0.15, 0.0), "xn025": ("nfet", 0.25, 0.0),
    "xn050": ("nfet", 0.50, 0.0), "xn100": ("nfet", 1.00, 0.0),
    "xs015": ("nfet", 0.15, 0.3), "xs025": ("nfet", 0.25, 0.3),
    "xs050": ("nfet", 0.50, 0.3), "xs100": ("nfet", 1.00, 0.3),
    "xp015": ("pfet", 0.15, 0.0), "xp025": ("pfet", 0.25, 0.0),
    "xp050": ("pfet", 0.50, 0.0), "xp100": ("pfet", 1.00, 0.0),
}


def read(path):
    data = np.loadtxt(path, skiprows=1)
    vgs, current, gm, gds, vdsat, _, cgg = data[:, 1:8].T
    keep = (vgs > 0.05) & (current > 0) & (cgg > 0)
    return vgs[keep], current[keep], gm[keep], gds[keep], vdsat[keep], cgg[keep]


def table(path):
    vgs, current, gm, gds, vdsat, cgg = read(path)
    density = current / FINGER_WIDTH * 1e6
    order = np.argsort(density)
    log_density = np.log(density[order])
    rows = []
    for target in DENSITIES:
        if not density.min() <= target <= density.max():
            continue
        point = math.log(target)
        at = lambda values: float(np.interp(point, log_density, values[order]))
        rows.append((target, at(gm / current), at(gm / (2 * math.pi * cgg)) / 1e9,
                     at(vgs), at(vdsat), at(gm / gds), at(cgg) / FINGER_WIDTH * 1e15))
    return rows


def main(folder):
    folder = Path(folder)
    lines = [f"{'device':8} {'type':5} {'l/um':>5} {'vsb/V':>5} {'ID/W uA/um':>10} "
             f"{'gm/ID 1/V':>9} {'fT GHz':>7} {'VGS V':>6} {'vdsat V':>7} {'gm/gds':>6} {'Cgg/W fF/um':>11}"]
    for name, (kind, length, vsb) in DEVICES.items():
        for density, gm_id, ft, vgs, vdsat, gain, cgg in table(folder / f"{name}.dat"):
            lines.append(f"{name:8} {kind:5} {length:5.2f} {vsb:5.2f} {density:10.0f} "
                         f"{gm_id:9.2f} {ft:7.2f} {vgs:6.3f} {vdsat:7.3f} {gain:6.2f} {cgg:11.3f}")
        lines.append("")
    (folder / "tables.txt").write_text("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
