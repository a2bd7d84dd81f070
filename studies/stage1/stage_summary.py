# -----------------------------------------------------------------------------
# stage_summary.py               Stage 1 figures collected over the corners
# -----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_hot", "ff_cold")
DEVICES = (("xm1", "pair", "nfet"), ("xm2", "pair", "nfet"), ("xm3", "tail", "nfet"),
           ("xm4", "load", "pfet"), ("xm5", "load", "pfet"))
NOISE_POINTS = (1e3, 1e6, 200e6)


def values(path):
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s+=\s+(\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def device(op, name, kind, key):
    return op[f"@m.xdut.{name}.msky130_fd_pr__{kind}_01v8[{key}]"]


def noise_at(spectrum, frequency):
    return float(np.exp(np.interp(math.log(frequency), np.log(spectrum[:, 0]), np.log(spectrum[:, 1]))))


def corner(folder):
    op = values(folder / "op.txt")
    ac = values(folder / "ac.txt")
    sensed = values(folder / "ac_sense.txt")
    spectrum = np.loadtxt(folder / "noise.dat")
    shares = np.loadtxt(folder / "shares.dat")
    rows = {
        "vdd (V)": op["v(vdd)"],
        "vtail (V)": op["v(vtail)"],
        "vload (V)": op["v(vload)"],
        "output common mode (V)": op["vocm"],
        "tail node (V)": op["v(xdut.tail)"],
        "tail current (uA)": op["itail"] * 1e6,
    }
    for name, role, kind in DEVICES:
        rows[f"{name} {role} current (uA)"] = abs(device(op, name, kind, "id")) * 1e6
    for name, role, kind in DEVICES:
        margin = abs(device(op, name, kind, "vds")) - abs(device(op, name, kind, "vdsat"))
        rows[f"{name} {role} vds - vdsat (V)"] = margin
    vgs_pair = device(op, "xm1", "nfet", "vgs")
    low = vgs_pair + abs(device(op, "xm3", "nfet", "vdsat"))
    high = op["v(vdd)"] - abs(device(op, "xm4", "pfet", "vdsat"))
    rows["pair vgs (V)"] = vgs_pair
    rows["pair gm (mS)"] = device(op, "xm1", "nfet", "gm") * 1e3
    rows["pair gds (mS)"] = device(op, "xm1", "nfet", "gds") * 1e3
    rows["load gds (mS)"] = device(op, "xm4", "pfet", "gds") * 1e3
    rows["window low, vgs pair + vdsat tail (V)"] = low
    rows["window high, vdd - vdsat load (V)"] = high
    rows["differential gain at 1 MHz"] = ac["gain_1meg"]
    rows["-3 dB bandwidth (MHz)"] = ac["f3db"] / 1e6
    for frequency in NOISE_POINTS:
        label = f"{frequency / 1e6:g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:g} kHz"
        rows[f"input noise at {label} (nV/rtHz)"] = noise_at(spectrum, frequency) * 1e9
    for row, label in ((0, "1 kHz"), (3, "1 MHz")):
        rows[f"pair share of output noise at {label} (%)"] = shares[row, 1] * 100
        rows[f"load share of output noise at {label} (%)"] = shares[row, 3] * 100
    rows["gain with resistive sense"] = sensed["gain_1meg"]
    rows["bandwidth with resistive sense (MHz)"] = sensed["f3db"] / 1e6
    return rows


def main(out):
    out = Path(out)
    columns = {name: corner(out / f"stage_{name}") for name in CORNERS}
    width = max(len(label) for label in columns["tt"])
    lines = [f"{'figure':{width}} " + " ".join(f"{name:>9}" for name in CORNERS)]
    for label in columns["tt"]:
        lines.append(f"{label:{width}} " + " ".join(f"{columns[name][label]:9.4g}" for name in CORNERS))

    # The servos reach their targets with any bias voltage, so a bias outside
    # the supply marks sizes that cannot hold the operating point.
    for name, rows in columns.items():
        for bias in ("vtail (V)", "vload (V)"):
            if not 0 <= rows[bias] <= rows["vdd (V)"]:
                lines.append(f"{name}: {bias.split()[0]} of {rows[bias]:.3g} V lies outside the supply")
    (out / "stage_summary.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
