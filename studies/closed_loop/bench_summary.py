# -----------------------------------------------------------------------------
# bench_summary.py               Worst bench figures over corners and samples
# -----------------------------------------------------------------------------

import re
import statistics
import sys
from pathlib import Path

BINDING  = ("tt", "ss_hot", "ff_cold")
CROSSING = ("ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high", "sf", "fs")
CODES    = 16

# figure, bench, limit kind, limit
ROWS = (
    ("zt_dbohm",        "frontend", "min", 66),
    ("bw_mhz",          "frontend", "min", 200),
    ("noise_ua",        "frontend", "max", 0.3),
    ("idd_ma",          "frontend", "max", 2.5),
    ("gain_step_db",    "frontend", "min", 0),
    ("vctrl_margin_v",  "dac",      "min", 0),
    ("zt_top_dbohm",    "frontend", "min", 78),
    ("pm_deg",          "loop",     "min", 45),
    ("cm_pm_deg",       "settle",   "min", 45),
    ("startup_settle_us", "settle", "max", 2),
    ("kick_settle_ns",  "settle",   "max", 100),
)
STRETCH = {"zt_top_dbohm"}
REPORTED = ("out_cm_v", "cm_loop_peak_db", "startup_cm_v")


# =============================================================================
# Run logs
# =============================================================================

def printed(log):
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"([a-z_0-9]+) = (\S+)$", line.strip())
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def case(name, index):
    """Where a printed value was taken, from its place in the print order."""
    if name in ("zt_dbohm", "bw_mhz", "noise_ua", "idd_ma", "out_cm_v", "pm_deg"):
        code, mean = index % CODES, index // CODES
    elif name == "gain_step_db":
        code, mean = index % (CODES - 1) + 1, index // (CODES - 1)
        return f"step {code - 1} to {code}" + (", mean" if mean else "")
    elif name in ("vctrl_margin_v", "zt_top_dbohm"):
        code, mean = (0 if name == "vctrl_margin_v" else 15), index
    elif name == "cm_loop_peak_db":
        return f"code {(0, 15)[index]}"
    elif name == "cm_pm_deg":
        return f"code {(0, 15)[index // 3]}, stage {index % 3 + 1}"
    else:
        return ""
    return f"code {code}" + (", mean" if mean else "")


def runs(folder, bench):
    """Printed figures of every run of one copied signoff sim folder."""
    found = {}
    for log in sorted((folder / "spec" / bench).glob("*/run.log")):
        found[log.parent.name] = printed(log)
    if not found:
        raise SystemExit(f"{folder}: no run logs")
    return found


def worst(name, kind, sets):
    """Worst value with its run and case over {run: figures}."""
    pick = min if kind == "min" else max
    candidates = [(value, run, case(name, index))
                  for run, figures in sets.items()
                  for index, value in enumerate(figures.get(name, []))]
    return pick(candidates, key=lambda item: item[0])


def passes(kind, limit, value):
    return value >= limit if kind == "min" else value <= limit


# =============================================================================
# Tables
# =============================================================================

def binding_table(out):
    lines = ["Binding corners, frontend, loop and dac with 20 samples, settle nominal",
             f"{'figure':18} {'limit':>9} {'worst':>10}  where"]
    for name, bench, kind, limit in ROWS:
        candidates = []
        for corner in BINDING:
            samples = 0 if bench == "settle" else 20
            sets = runs(out / f"{bench}_{corner}_{samples}", bench)
            value, run, where = worst(name, kind, sets)
            candidates.append((value, run, where))
        pick = min if kind == "min" else max
        value, run, where = pick(candidates, key=lambda item: item[0])
        verdict = "" if passes(kind, limit, value) else ("  stretch miss" if name in STRETCH else "  MISS")
        lines.append(f"{name:18} {kind} {limit:<5g} {value:10.4g}  {run}, {where}{verdict}")
    return lines


def spread_table(out):
    lines = ["", "Code 0 transimpedance over 20 samples (dBOhm)",
             f"{'corner':8} {'mean':>7} {'sd':>6} {'least':>7} {'most':>7} {'sd, mean':>9}"]
    for corner in BINDING:
        sets = runs(out / f"frontend_{corner}_20", "frontend")
        plain = [figures["zt_dbohm"][0] for figures in sets.values()]
        loaded = [figures["zt_dbohm"][CODES] for figures in sets.values()]
        lines.append(f"{corner:8} {statistics.mean(plain):7.2f} {statistics.stdev(plain):6.3f} "
                     f"{min(plain):7.2f} {max(plain):7.2f} {statistics.stdev(loaded):9.3f}")
    return lines


def nominal_table(out):
    corners = BINDING + CROSSING
    lines = ["", "Nominal runs, worst figure of each corner",
             f"{'figure':18} " + " ".join(f"{corner:>10}" for corner in corners)]
    misses = []
    wheres = {}
    for name, bench, kind, limit in ROWS:
        cells = []
        for corner in corners:
            sets = runs(out / f"{bench}_{corner}_0", bench)
            value, _, where = worst(name, kind, sets)
            wheres[(name, corner)] = where
            cells.append(f"{value:10.4g}")
            if not passes(kind, limit, value) and name not in STRETCH:
                misses.append(f"{name} at {corner}: {value:.4g} ({where})")
        lines.append(f"{name:18} " + " ".join(cells))
    for name in REPORTED:
        bench = {"out_cm_v": "frontend", "cm_loop_peak_db": "loop", "startup_cm_v": "settle"}[name]
        low, high = [], []
        for corner in corners:
            figures = next(iter(runs(out / f"{bench}_{corner}_0", bench).values()))
            low.append(min(figures[name]))
            high.append(max(figures[name]))
        lines.append(f"{name + ' least':18} " + " ".join(f"{value:10.4g}" for value in low))
        lines.append(f"{name + ' most':18} " + " ".join(f"{value:10.4g}" for value in high))

    lines += ["", "Where the nominal worst was taken"]
    for name, _, _, _ in ROWS:
        lines.append(f"{name:18} " + "; ".join(f"{corner} {wheres[(name, corner)]}" for corner in corners))
    lines += ["", "Misses of binding rows in the nominal runs: " + ("none" if not misses else "")]
    lines += [f"  {miss}" for miss in misses]
    return lines


def crossing_samples_table(out):
    lines = ["", "Crossing corners with 20 samples, worst figure of each corner"]
    present = [corner for corner in CROSSING if (out / f"frontend_{corner}_20").is_dir()]
    if not present:
        return lines + ["  not run"]
    lines.append(f"{'figure':18} " + " ".join(f"{corner:>10}" for corner in present))
    misses = []
    for name, bench, kind, limit in ROWS:
        if bench == "settle":
            continue
        cells = []
        for corner in present:
            sets = runs(out / f"{bench}_{corner}_20", bench)
            value, run, where = worst(name, kind, sets)
            cells.append(f"{value:10.4g}")
            if not passes(kind, limit, value) and name not in STRETCH:
                below = sum(not passes(kind, limit, value)
                            for figures in sets.values() for value in figures.get(name, []))
                total = sum(len(figures.get(name, [])) for figures in sets.values())
                misses.append(f"{name} at {corner}: {value:.4g} ({run}, {where}), "
                              f"{below} of {total} values outside")
        lines.append(f"{name:18} " + " ".join(cells))
    lines += ["", "Misses with samples at the crossing corners: " + ("none" if not misses else "")]
    return lines + [f"  {miss}" for miss in misses]


def main(out):
    out = Path(out)
    lines = binding_table(out) + spread_table(out) + nominal_table(out) + crossing_samples_table(out)
    (out / "bench_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1])
