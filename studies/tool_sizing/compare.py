# -----------------------------------------------------------------------------
# compare.py                     Tool model against the schematic benches
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "closed_loop"))

from bench_summary import runs                                          # noqa: E402
from millrace import bench, core, optimize, sizes                       # noqa: E402

CODES    = 16
CORNERS  = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high", "sf", "fs")
BINDING  = ("tt", "ss_hot", "ff_cold")

# corner, codes of the comparison
POINTS = (("tt", (0, 7, 15)), ("ss_hot", (0, 15)), ("ff_cold", (0, 15)))

# figure, bench, printed per code and case
FIGURES = (("zt_dbohm", "frontend"), ("bw_mhz", "frontend"), ("pm_deg", "loop"), ("noise_ua", "frontend"),
           ("idd_ma", "frontend"))

# row, bench figure, kind: guard pieces
ROWS = (("zt_min_code", "zt_dbohm", "frontend", "min"), ("bandwidth", "bw_mhz", "frontend", "min"),
        ("phase_margin", "pm_deg", "loop", "min"), ("input_noise", "noise_ua", "frontend", "max"),
        ("supply_current", "idd_ma", "frontend", "max"), ("gain_monotonic", "gain_step_db", "frontend", "min"),
        ("vctrl_headroom", "vctrl_margin_v", "dac", "min"), ("cm_loop_margin", "cm_pm_deg", "settle", "min"),
        ("zt_max_code", "zt_top_dbohm", "frontend", "min"))


def bench_values(folder, bench_name, corner, samples=0):
    """{figure: list of printed values} of one run, or of every sample."""
    sets = runs(folder / f"{bench_name}_{corner}_{samples}", bench_name)
    return sets if samples else next(iter(sets.values()))


def model_figures(sizes_path):
    corners, _ = optimize.read_spec()
    tables = core.Tables(corners)
    conditions = bench.load_conditions()
    design = core.design_from_sizes(sizes.load(sizes_path), sizes.gain_code(sizes_path))
    # the schematic benches carry no junction areas, so the model takes the schematic's share
    settings = optimize.read_settings()
    settings["model"] = dict(settings["model"], junction=core.SCHEMATIC_JUNCTION)
    figures = core.evaluate(design, tables, conditions, settings)
    return {corner.name: index for index, corner in enumerate(corners)}, figures


def model_value(figures, index, name, code, case):
    if name == "idd_ma":
        return float(figures[name][index, 0, code])
    return float(figures[name][index, 0, code, case])


def comparison(folder, sizes_path):
    where, figures = model_figures(sizes_path)
    lines = ["Model against the benches on the schematic, nominal (case 0: no mean photocurrent, 1: the code's)",
             f"{'corner':8} {'code':>4} {'case':>4} " + " ".join(f"{name:>21}" for name, _ in FIGURES),
             f"{'':19}" + " ".join(f"{'model':>7}{'bench':>7}{'diff':>7}" for _ in FIGURES)]
    differences = {name: [] for name, _ in FIGURES}
    for corner, codes in POINTS:
        printed = {name: bench_values(folder, bench_name, corner)[name] for name, bench_name in FIGURES}
        for code in codes:
            for case in (0, 1):
                cells = []
                for name, _ in FIGURES:
                    if name == "idd_ma" and case:
                        cells.append(f"{'':>21}")
                        continue
                    measured = printed[name][case * CODES + code]
                    predicted = model_value(figures, where[corner], name, code, case)
                    difference = predicted - measured if name in ("zt_dbohm", "pm_deg") \
                        else (predicted / measured - 1) * 100
                    differences[name].append(difference)
                    cells.append(f"{predicted:7.4g}{measured:7.4g}{difference:+7.2f}")
                lines.append(f"{corner:8} {code:4d} {case:4d} " + " ".join(cells))
    lines.append("diff: dB for zt, deg for pm, % for the others")
    lines.append("largest: " + ", ".join(f"{name} {max(values, key=abs):+.2f}" for name, values in differences.items()))
    return lines, where, figures


def worst(values, kind):
    return min(values) if kind == "min" else max(values)


def guard_points(folder, where, figures):
    """(row, corner, model, nominal, sampled or NaN, error, spread) for every row and corner.

    Error and spread are fractions for the bandwidth and in the row's unit
    for the others, each taken on the worst of the codes and cases.
    """
    for row, name, bench_name, kind in ROWS:
        for corner in CORNERS:
            printed = bench_values(folder, bench_name, corner)[name]
            if name == "zt_top_dbohm" and len(printed) != 2:
                raise SystemExit(f"frontend at {corner} printed {len(printed)} zt_top_dbohm values, not 2")
            nominal = worst(printed, kind)
            sampled = worst([worst(values[name], kind) for values in
                             bench_values(folder, bench_name, corner, 20).values()], kind) \
                if corner in BINDING else float("nan")
            index = where[corner]
            if name in ("gain_step_db", "cm_pm_deg"):
                model = float(np.min(figures[name][index, 0]))
            elif name == "vctrl_margin_v":
                model = float(figures[name][index, 0])
            else:
                values = np.asarray(figures[name][index, 0]).ravel()
                model = float(values.min() if kind == "min" else values.max())
            relative = name == "bw_mhz"
            error = (model / nominal - 1) if relative else model - nominal
            spread = (sampled / nominal - 1) if relative else sampled - nominal
            yield row, corner, model, nominal, sampled, error, spread


def guard_table(folder, where, figures):
    lines = ["", "Guard pieces: worst of the codes and cases, with samples at the binding corners",
             f"{'row':16} {'corner':8} {'model':>9} {'nominal':>9} {'error':>9} {'sampled':>9} {'spread':>9}"]
    for row, corner, model, nominal, sampled, error, spread in guard_points(folder, where, figures):
        lines.append(f"{row:16} {corner:8} {model:9.4g} {nominal:9.4g} {error:+9.3g} {sampled:9.4g} {spread:+9.3g}")
    lines.append("error and spread are fractions for bandwidth, the row's unit for the others")
    return lines


def cm_table(folder, where, figures):
    lines = ["", "Common-mode loop margin of each stage (deg), least of codes 0 and 15, nominal",
             f"{'corner':10} " + " ".join(f"{'stage ' + str(k):>15}" for k in (1, 2, 3)),
             f"{'':11}" + " ".join(f"{'model':>7} {'bench':>7}" for _ in range(3))]
    for corner in CORNERS:
        printed = bench_values(folder, "settle", corner)["cm_pm_deg"]
        cells = []
        for stage in range(3):
            measured = min(printed[stage], printed[3 + stage])
            model = float(np.min(figures["cm_pm_deg"][where[corner], 0, :, stage]))
            cells.append(f"{model:7.2f} {measured:7.2f}")
        lines.append(f"{corner:10} " + " ".join(cells))
    return lines


def dac_table(folder):
    """Least and greatest DNL of the dac bench at each corner, nominal; the tool does not model it."""
    lines = ["", "DNL of the gain DAC (LSB), every code step, nominal",
             f"{'corner':10} {'least':>9} {'greatest':>9}"]
    for corner in CORNERS:
        printed = bench_values(folder, "dac", corner)["dnl_lsb"]
        if len(printed) != CODES - 1:
            raise SystemExit(f"dac at {corner} printed {len(printed)} DNL values, not {CODES - 1}")
        lines.append(f"{corner:10} {min(printed):9.4f} {max(printed):9.4f}")
    return lines


def pieces(folder, where, figures):
    """Largest model difference over the nine corners and largest spread over the samples, for each row."""
    found = {}
    for row, corner, model, nominal, sampled, error, spread in guard_points(folder, where, figures):
        errors, spreads = found.setdefault(row, ([], []))
        errors.append(abs(error))
        if corner in BINDING:
            spreads.append(abs(spread))
    return {row: (max(errors), max(spreads)) for row, (errors, spreads) in found.items()}


def main(folder, sizes_path, pieces_path=None):
    folder = Path(folder)
    lines, where, figures = comparison(folder, sizes_path)
    lines += cm_table(folder, where, figures)
    lines += guard_table(folder, where, figures)
    lines += dac_table(folder)
    print("\n".join(lines))
    if pieces_path:
        rows = pieces(folder, where, figures)
        text = [f"# written by studies/tool_sizing/compare.py from the bench runs in {folder.name} and {Path(sizes_path).name}",
                "row,error,spread"] + [f"{row},{error:.4g},{spread:.4g}" for row, (error, spread) in rows.items()]
        Path(pieces_path).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else sizes.SIZES_FILE, sys.argv[3] if len(sys.argv) > 3 else None)
