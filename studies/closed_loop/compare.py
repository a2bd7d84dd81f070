# -----------------------------------------------------------------------------
# compare.py                     First-order and loop-gain figures against benches
# -----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from millrace import tia
from millrace.bench import load_conditions

CONDITIONS = load_conditions()
CPD        = CONDITIONS["cpd"]
REFERENCE  = CONDITIONS["f_zt"]
CODES      = (0, 15)
CORNERS    = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high", "sf", "fs")


# =============================================================================
# Study and bench outputs
# =============================================================================

def printed(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*([a-z_0-9]+) = (\S+)$", line.strip())
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def scalars(path):
    return {name: values[0] for name, values in printed(path).items()}


def columns(path):
    table = np.loadtxt(path, skiprows=1)
    return table[:, 0], [table[:, k] + 1j * table[:, k + 1] for k in range(1, table.shape[1], 2)]


def parallel(a, b):
    return a * b / (a + b)


def resistors(folder, code):
    """Sense and leg poly resistance at the corner's temperature.

    The body factor comes from the stage 3 sense resistors, which carry the
    follower's level-shift current, and the heads carry no temperature term.
    """
    stage = scalars(folder / f"stage3_{code}.txt")
    bias = scalars(folder / f"bias_{code}.txt")
    sense = abs(bias["sense_drop"] / bias["sense_i"])
    factor = (sense - stage["sense_head"]) / stage["sense_body"]
    return {"sense": sense, "factor": factor, "leg": bias["leg_body"] * factor + bias["leg_head"]}


def study(folder, code):
    """Simulated core gain, input and leg impedances, half circuit, on one grid."""
    f, (gain, z_gate, z_dummy, loop_return) = columns(folder / f"core_{code}.dat")
    f_leg, (z_leg,) = columns(folder / f"leg_{code}.dat")
    if not np.allclose(f, f_leg):
        raise SystemExit(f"{folder}: core and leg passes are on different grids")

    # each side carries its own capacitor, the gate pair is shared
    z_pd = 1 / (2j * np.pi * f * CPD)
    z_in = (parallel(z_pd, z_gate) + parallel(z_dummy, z_gate)) / 2
    return {"f": f, "gain": gain, "z_in": z_in, "z_leg": z_leg, "return": loop_return,
            "op": scalars(folder / f"op_{code}.txt"),
            "bias": scalars(folder / f"bias_{code}.txt"),
            "resistors": resistors(folder, code)}


def bench(out, name, corner):
    """Printed figures of the nominal run of one bench, or None where it was not run."""
    log = out / "signoff" / f"{name}_{corner}_0" / "spec" / name / corner / "run.log"
    return printed(log) if log.is_file() else None


# =============================================================================
# Figures
# =============================================================================

def figures(run):
    f = run["f"]
    gain = tia.magnitude_at(f, run["gain"], REFERENCE)
    rf = tia.magnitude_at(f, run["z_leg"], REFERENCE)
    cin = 1 / (2 * np.pi * REFERENCE * tia.magnitude_at(f, run["z_in"], REFERENCE))

    loop = tia.loop_gain(f, run["gain"], run["z_in"], run["z_leg"])
    crossings = tia.unity_crossings(f, loop)
    closed = tia.closed_loop_transimpedance(f, run["gain"], run["z_in"], run["z_leg"])
    return {
        "gain":         gain,
        "rf":           rf,
        "cin":          cin,
        "zt_221":       20 * np.log10(tia.transimpedance_first_order(rf)),
        "zt_loop":      20 * np.log10(rf * gain / (1 + gain)),
        "bw_220_cpd":   tia.bandwidth_first_order(gain, rf, CPD),
        "bw_220_cin":   tia.bandwidth_first_order(gain, rf, cin),
        "pm":           tia.phase_margin(f, loop),
        "crossover":    min(crossings, key=lambda item: item[1])[0],
        "zt_closed":    20 * np.log10(tia.magnitude_at(f, closed, REFERENCE)),
        "bw_closed":    tia.bandwidth_3db(f, closed, REFERENCE),
        "pm_return":    tia.phase_margin(f, run["return"]),
        "gain_at_zero": abs(run["gain"][0]),
    }


def bench_figures(out, corner, code):
    frontend, loop = bench(out, "frontend", corner), bench(out, "loop", corner)
    if frontend is None or loop is None:
        return None
    return {"zt": frontend["zt_dbohm"][code], "bw": frontend["bw_mhz"][code] * 1e6,
            "pm": loop["pm_deg"][code]}


# =============================================================================
# Report
# =============================================================================

def tt_table(out):
    lines = ["Closed loop at tt, no mean photocurrent (studies/closed_loop/open_loop.sp, bench nominal)", ""]
    rows = []
    for code in CODES:
        run = study(out / "open_loop_tt", code)
        got = figures(run)
        measured = bench_figures(out, "tt", code)
        if measured is None:
            raise SystemExit("the nominal frontend and loop runs at tt are missing")
        rows.append((code, run, got, measured))

    def line(label, values, fmt):
        return f"{label:44} " + " ".join(f"{fmt.format(value):>10}" for value in values)

    lines.append(f"{'figure':44} " + " ".join(f"{'code ' + str(code):>10}" for code in CODES))
    lines.append(line("core gain A at 1 MHz", [g["gain"] for _, _, g, _ in rows], "{:.2f}"))
    lines.append(line("leg |Zf| at 1 MHz (kOhm)", [g["rf"] / 1e3 for _, _, g, _ in rows], "{:.3f}"))
    lines.append(line("leg poly resistor alone (kOhm)", [r["resistors"]["leg"] / 1e3 for _, r, _, _ in rows], "{:.3f}"))
    lines.append(line("input capacitance at 1 MHz (pF)", [g["cin"] * 1e12 for _, _, g, _ in rows], "{:.3f}"))
    lines.append(line("Zt, eq 2.21, Rf (dBOhm)", [g["zt_221"] for _, _, g, _ in rows], "{:.2f}"))
    lines.append(line("Zt, Rf A/(1+A) (dBOhm)", [g["zt_loop"] for _, _, g, _ in rows], "{:.2f}"))
    lines.append(line("Zt, tool closed loop at 1 MHz (dBOhm)", [g["zt_closed"] for _, _, g, _ in rows], "{:.2f}"))
    lines.append(line("Zt, frontend bench (dBOhm)", [m["zt"] for _, _, _, m in rows], "{:.2f}"))
    lines.append(line("BW, eq 2.20 with 1.5 pF (MHz)", [g["bw_220_cpd"] / 1e6 for _, _, g, _ in rows], "{:.0f}"))
    lines.append(line("BW, eq 2.20 with measured Cin (MHz)", [g["bw_220_cin"] / 1e6 for _, _, g, _ in rows], "{:.0f}"))
    lines.append(line("BW, tool closed loop (MHz)", [g["bw_closed"] / 1e6 for _, _, g, _ in rows], "{:.0f}"))
    lines.append(line("BW, frontend bench (MHz)", [m["bw"] / 1e6 for _, _, _, m in rows], "{:.0f}"))
    lines.append(line("PM, tool loop gain on A, Zin, Zf (deg)", [g["pm"] for _, _, g, _ in rows], "{:.1f}"))
    lines.append(line("loop crossover (MHz)", [g["crossover"] / 1e6 for _, _, g, _ in rows], "{:.0f}"))
    lines.append(line("PM, direct loop return of the deck (deg)", [g["pm_return"] for _, _, g, _ in rows], "{:.1f}"))
    lines.append(line("PM, loop bench (deg)", [m["pm"] for _, _, _, m in rows], "{:.1f}"))

    lines += ["", "Differences from the benches"]
    for code, _, got, measured in rows:
        lines.append(f"code {code:2}: Zt eq 2.21 {got['zt_221'] - measured['zt']:+.2f} dB, "
                     f"Rf A/(1+A) {got['zt_loop'] - measured['zt']:+.2f} dB, "
                     f"BW eq 2.20 (1.5 pF) {100 * (got['bw_220_cpd'] / measured['bw'] - 1):+.0f} %, "
                     f"PM {got['pm'] - measured['pm']:+.1f} deg")
    return lines


def corner_table(out):
    lines = ["", "Every corner, no mean photocurrent (open_loop.sp; bench nominal where run)",
             f"{'corner':10} {'code':>4} {'A':>6} {'Rf k':>7} {'Zt 2.21':>8} {'Zt bench':>9} "
             f"{'BW 2.20':>8} {'BW tool':>8} {'BW bench':>9} {'PM tool':>8} {'PM bench':>9}"]
    for corner in CORNERS:
        folder = out / f"open_loop_{corner}"
        if not folder.is_dir():
            continue
        for code in CODES:
            got = figures(study(folder, code))
            measured = bench_figures(out, corner, code)
            bench_cells = (f"{measured['zt']:9.2f}", f"{measured['bw'] / 1e6:9.0f}", f"{measured['pm']:9.1f}") \
                if measured else ("-".rjust(9),) * 3
            lines.append(f"{corner:10} {code:4} {got['gain']:6.2f} {got['rf'] / 1e3:7.3f} {got['zt_221']:8.2f} "
                         f"{bench_cells[0]} {got['bw_220_cpd'] / 1e6:8.0f} {got['bw_closed'] / 1e6:8.0f} "
                         f"{bench_cells[1]} {got['pm']:8.1f} {bench_cells[2]}")
    return lines


def follower_table(out):
    lines = ["", "vcm follower and replica at code 0 (open_loop.sp op)",
             f"{'corner':10} {'cm3':>7} {'vcm':>7} {'inputs':>7} {'vcm-in mV':>9} {'sink vds':>8} "
             f"{'vdsat':>7} {'sink uA':>8} {'rep vsg':>8} {'margin':>7}"]
    for corner in CORNERS:
        folder = out / f"open_loop_{corner}"
        if not folder.is_dir():
            continue
        op, bias = scalars(folder / "op_0.txt"), scalars(folder / "bias_0.txt")
        lines.append(f"{corner:10} {bias['cm3_level']:7.3f} {op['vcm_level']:7.3f} {op['gate_cm']:7.3f} "
                     f"{1e3 * (op['vcm_level'] - op['gate_cm']):9.1f} {bias['level_vds']:8.3f} "
                     f"{bias['level_vdsat']:7.3f} {1e6 * bias['level_id']:8.2f} {bias['replica_vsg']:8.3f} "
                     f"{op['vctrl'] - op['sink_vdsat']:7.3f}")
    return lines


def branch_table(out):
    lines = ["", "Reference, common modes and branch currents (open_loop.sp op, no mean photocurrent)",
             f"{'corner':10} {'code':>4} {'vref':>6} {'cm1':>6} {'cm2':>6} {'cm3':>6} {'out':>6} "
             f"{'ibias':>6} {'vref':>6} {'level':>6} {'follow':>6} {'pass':>6} {'replica':>7} "
             f"{'tails':>7} {'cmfb':>6} {'sum':>7} {'idd':>7}"]
    for corner in CORNERS:
        folder = out / f"open_loop_{corner}"
        if not folder.is_dir():
            continue
        for code in CODES:
            branch = scalars(folder / f"branch_{code}.txt")
            bias = scalars(folder / f"bias_{code}.txt")
            op = scalars(folder / f"op_{code}.txt")
            tails = sum(branch[f"tail{index}_id"] for index in (1, 2, 3))
            cmfb = sum(branch[f"cmfb{index}_id"] for index in (1, 2, 3))
            # the pass device carries the follower and the replica
            total = branch["ibias_id"] + branch["vref_id"] + bias["level_id"] + branch["pass_id"] + tails + cmfb
            lines.append(
                f"{corner:10} {code:4} {branch['vref_level']:6.3f} {branch['cm1_level']:6.3f} "
                f"{branch['cm2_level']:6.3f} {bias['cm3_level']:6.3f} {op['out_cm']:6.3f} "
                + " ".join(f"{1e6 * value:6.1f}" for value in (
                    branch["ibias_id"], branch["vref_id"], bias["level_id"], branch["follower_id"],
                    branch["pass_id"]))
                + f" {1e6 * branch['replica_id']:7.2f} {1e6 * tails:7.1f} {1e6 * cmfb:6.1f} "
                f"{1e6 * total:7.1f} {1e6 * op['idd_a']:7.1f}")
    return lines


def main(out):
    out = Path(out)
    print("\n".join(tt_table(out) + corner_table(out) + follower_table(out) + branch_table(out)))


if __name__ == "__main__":
    main(sys.argv[1])
