# -----------------------------------------------------------------------------
# leg_two_port.py                Feedback leg two-port against the frontend bench
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import compare                                                          # noqa: E402
from millrace import core, optimize, sizes                              # noqa: E402

CODES   = 16
CORNERS = ("tt", "ss_hot")
CODE    = 0
CASE    = 1                       # with the code's greatest mean photocurrent
NAMES   = ("zt_dbohm", "bw_mhz", "noise_ua")

# the point of leg_pfet.sp: VSG and drop, V
POINT   = (0.80, 0.066)


def former(leg):
    """The leg as the first model took it: the loaded leg alone, at the mean of its two entries."""
    leg = dict(leg)
    leg["a"] = leg["b"] = 1 / leg["r_poly"] + leg["gds"] + leg["gm"] / 2
    leg["g_channel"] = leg["gds"] + leg["gm"] / 2
    return leg


def figures(sizes_path, linearisation):
    present = core.leg_point
    if linearisation == "former":
        core.leg_point = lambda *args, **kwargs: former(present(*args, **kwargs))
    try:
        return compare.model_figures(sizes_path)
    finally:
        core.leg_point = present


def table_point(sizes_path):
    """Current and slopes of the tt table at the point of leg_pfet.sp, in uA and uS."""
    corners, _ = optimize.read_spec()
    tables = core.Tables(corners)
    leg = sizes.load(sizes_path)["tia_feedback"]["leg"]
    geometry = dict(w=leg["w"], l=leg["l"], nf=leg["nf"], vgs=POINT[0], vsb=0.0,
                    table=tables.index["pfet_01v8"][[corner.name for corner in corners].index("tt"), 0])
    current, gm, gds = (float(value) for value in tables.pfet.triode_current(vds=-POINT[1], **geometry))
    gds0 = float(tables.pfet.triode_current(vds=0.0, **geometry)[2])
    return [f"Table at tt, VSG {POINT[0]:g} V, drop {POINT[1] * 1e3:g} mV: id {current * 1e6:.4g} uA, "
            f"gm {gm * 1e6:.4g} uS, gds {gds * 1e6:.4g} uS, gds0 {gds0 * 1e6:.4g} uS"]


def main(folder, sizes_path):
    folder = Path(folder)
    models = {name: figures(sizes_path, name) for name in ("former", "two-port")}
    lines = [f"Code {CODE} with its greatest mean photocurrent, nominal, model less bench in brackets",
             f"{'corner':8} {'figure':10} {'bench':>9} {'former':>18} {'two-port':>18}"]
    for corner in CORNERS:
        printed = compare.bench_values(folder, "frontend", corner)
        for name in NAMES:
            if len(printed[name]) != 2 * CODES:
                raise SystemExit(f"frontend at {corner} printed {len(printed[name])} values of {name}, "
                                 f"not {2 * CODES}")
            measured = printed[name][CASE * CODES + CODE]
            cells = []
            for where, found in models.values():
                value = float(found[name][where[corner], 0, CODE, CASE])
                if not np.isfinite(value):
                    raise SystemExit(f"the model gives {value} for {name} at {corner}")
                difference = value - measured if name == "zt_dbohm" else (value / measured - 1) * 100
                unit = "dB" if name == "zt_dbohm" else "%"
                cells.append(f"{value:9.4g} ({difference:+.2f} {unit})")
            lines.append(f"{corner:8} {name:10} {measured:9.4g} " + " ".join(f"{cell:>18}" for cell in cells))
    print("\n".join(table_point(sizes_path) + [""] + lines))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else sizes.SIZES_FILE)
