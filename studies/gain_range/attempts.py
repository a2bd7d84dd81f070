# -----------------------------------------------------------------------------
# attempts.py                    Gain range attempts under the sizing search
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from millrace import MillraceError, area, core, optimize

HERE = Path(__file__).resolve().parent
CONSTANT_GM = HERE / "constant_gm.csv"

# the switch that shorts an extra sense segment at codes 0 to 7
SWITCH = dict(w=4.0, l=0.5, nf=2)
SWITCHED_STAGES = (2, 3)
FIRST_HIGH_CODE = 8                # b3 asserted


# =============================================================================
# Constant-gm bias
# =============================================================================

def reference_currents(corners, path=CONSTANT_GM):
    """Reference branch current and whole supply of the constant-gm cell at each corner, arrays in A."""
    found = {}
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",")[:3] != ["corner", "i_ref_ua", "supply_ua"]:
        raise MillraceError(f"{path}: the first row must name the columns corner, i_ref_ua and supply_ua")
    for line in lines[1:]:
        fields = line.split(",")
        try:
            found[fields[0]] = (float(fields[1]) * 1e-6, float(fields[2]) * 1e-6)
        except (IndexError, ValueError):
            raise MillraceError(f"{path}: unreadable row {line!r}") from None
    missing = [corner.name for corner in corners if corner.name not in found]
    if missing:
        raise MillraceError(f"{path}: no row for corner {missing[0]}")
    reference = np.array([[found[corner.name][0]] for corner in corners])
    supply = np.array([[found[corner.name][1]] for corner in corners])
    return reference, supply


class ConstantGm(optimize.Problem):
    """Every tail and bias sink mirrors the constant-gm cell's reference branch.

    The model takes that current as ibias at each corner. The cell's
    other branch and start-up draw the rest of its supply, and the
    external 20 uA reference stays for the gain DAC, so both are added to
    the supply current.
    """

    extra_ma = None

    def evaluate(self, design, every=False):
        figures = super().evaluate(design, every)
        figures["idd_ma"] = figures["idd_ma"] + self.extra_ma[:, :, None]
        return figures


def constant_gm_setup(conditions, corners, share=1.0):
    """Conditions whose bias diode takes share of the constant-gm current and the rest of the external one."""
    reference, supply = reference_currents(corners)
    external = conditions["ibias"]
    diode = share * reference + (1 - share) * external
    ConstantGm.extra_ma = (supply - diode + external) * 1e3
    return dict(conditions, ibias=diode)


# =============================================================================
# Code-switched core gain
# =============================================================================

def _merge(low, high, codes, steps):
    """Figures of the two halves of the code range as one evaluation."""
    low_zt, high_zt = list(low["codes"]["zt"]), list(high["codes"]["zt"])
    zt_codes = sorted(set(steps) | {0, core.CODES - 1})
    zt = np.stack([low["zt_every_dbohm"][:, :, low_zt.index(code)] if code < FIRST_HIGH_CODE
                   else high["zt_every_dbohm"][:, :, high_zt.index(code)] for code in zt_codes], axis=2)
    pairs = [zt_codes.index(code) for code in steps if code + 1 in steps]
    merged = {name: np.concatenate([np.asarray(low[name]), np.asarray(high[name])], axis=2)
              for name in ("zt_dbohm", "bw_mhz", "pm_deg", "noise_ua", "idd_ma", "cm_pm_deg")}
    merged.update({
        "zt_every_dbohm": zt,
        "gain_step_db": np.diff(zt, axis=2)[:, :, pairs],
        "zt_top_dbohm": high["zt_top_dbohm"],
        "zt_range_db": high["zt_top_dbohm"] - low["zt_every_dbohm"][:, :, low_zt.index(0)],
        "vctrl_margin_v": low["vctrl_margin_v"],
        "dc": {name: np.minimum(low["dc"][name], high["dc"][name]) for name in low["dc"]},
        "codes": {"response": tuple(codes), "steps": tuple(steps), "zt": tuple(zt_codes),
                  "cm": (0, core.CODES - 1)},
    })
    return merged


class Switched(optimize.Problem):
    """Stages 2 and 3 have a longer sense resistor at codes 8 to 15.

    Each sense resistor gains a series segment that a switch driven by b3
    shorts at codes 0 to 7, so the core gain, and with it the loop's
    crossing, rises with the feedback resistance. Each half of the code
    range is evaluated as its own circuit. The switch's on-resistance is
    left out of the low half.
    """

    def __init__(self, base, tables, conditions, held, settings, dac=None):
        super().__init__(base, tables, conditions, held, settings, dac)
        extras = []
        for stage in SWITCHED_STAGES:
            key = f"tia_stage{stage}.sense.extra"
            extras.append(optimize.Variable(key, (key,), low=0.5, high=6.0, step=0.005))
            self.base = dict(self.base, **{key: np.array([1.0])})
        self.variables = tuple(self.variables) + tuple(extras)

    def evaluate(self, design, every=False):
        codes = tuple(range(core.CODES)) if every else self.codes
        steps = tuple(range(core.CODES)) if every else self.step_codes
        high = dict(design)
        for stage in SWITCHED_STAGES:
            high[f"tia_stage{stage}.sense.l"] = design[f"tia_stage{stage}.sense.l"] + \
                design[f"tia_stage{stage}.sense.extra"]
        halves = []
        for part, cm_codes, chosen in ((design, (0,), lambda code: code < FIRST_HIGH_CODE),
                                       (high, (core.CODES - 1,), lambda code: code >= FIRST_HIGH_CODE)):
            halves.append(core.evaluate(part, self.tables, self.conditions, self.settings,
                                        codes=[code for code in codes if chosen(code)],
                                        step_codes=[code for code in steps if chosen(code)], cm_codes=cm_codes))
        return _merge(halves[0], halves[1], codes, steps)

    def area(self, design):
        found = super().area(design)
        for stage in SWITCHED_STAGES:
            width = design[f"tia_stage{stage}.sense.w"]
            segment = area.resistor_area(width, design[f"tia_stage{stage}.sense.extra"])
            switch = area.mos_area("nfet_01v8", SWITCH["w"], SWITCH["l"], SWITCH["nf"])
            found = found + area.CELL_FACTOR * 2 * (segment + switch)
        return found


class SwitchedConstantGm(Switched):
    """The switched core gain with the constant-gm bias."""

    def evaluate(self, design, every=False):
        figures = super().evaluate(design, every)
        figures["idd_ma"] = figures["idd_ma"] + ConstantGm.extra_ma[:, :, None]
        return figures


# =============================================================================
# Command
# =============================================================================

ATTEMPTS = {
    "present":     ("present core, gain range held", None),
    "constant_gm": ("constant-gm bias of the core", ConstantGm),
    "half_constant_gm": ("bias of the core half constant-gm, half external", ConstantGm),
    "switched":    ("core gain switched by b3", Switched),
    "switched_constant_gm": ("core gain switched by b3, constant-gm bias", SwitchedConstantGm),
}


def least_area(problem_class, conditions, label, settings_path, report_path):
    """The settings' least-area search with the attempt's circuit and no stretch row held."""
    from millrace import bench, sizes
    settings, corners, _, held, found_conditions, committed, law, tables = optimize._setup(
        optimize.CONFIG_FILE, settings_path, sizes.SIZES_FILE, bench.CONDITIONS_FILE, None)
    settings["stretch"] = dict(settings["stretch"], zt_max_code=False)
    base = core.design_from_sizes(committed, law)
    fixed = optimize._dac_fixed(committed)
    unit = {key: float(fixed["unit"][key]) for key in ("w", "l")}
    dac = (unit, fixed, optimize.dac_reference(found_conditions, committed))
    problem = (problem_class or optimize.Problem)(base, tables, conditions or found_conditions, held, settings,
                                                  dac=dac)

    def progress(label_now, total, kind, value, elapsed):
        if label_now.endswith("0") or label_now.startswith("polish"):
            print(f"least area: {label_now}, {kind} {value:.4f}, {elapsed:.0f} s", flush=True)
    search = settings["search"]
    found, elapsed = optimize.run_search(problem, search["generations"], search["recombination"], progress)
    design, figures, margin, message = optimize.judge(problem, found, corners)
    first = "none" if found.first_feasible is None else f"generation {found.first_feasible}"
    lines = [f"# Least-area search: {label}", "",
             f"Written by studies/gain_range/attempts.py --least-area. The search of the settings, no stretch row "
             f"held, the DAC weighed with the unit of the sizes file. {problem.evaluations} candidates, first "
             f"meeting every constraint in {first}, {found.polish_rounds} polish rounds, {elapsed:.0f} s.", "",
             (message or f"Estimated area {float(problem.area(design)[0]):.1f} um2 with the DAC, worst supply "
                         f"current {float(np.nanmax(figures['idd_ma'][:, 0])):.4g} mA."), ""]
    lines += optimize.held_lines(problem.held, margin, figures, corners)
    lines += ["", "Worst figure at each corner:", ""] + optimize.figure_table(corners, optimize.corner_figures(figures))
    lines += ["", "Gain range at each corner:", ""] + optimize.range_lines(corners, figures)
    lines += ["", "Gain law:", ""] + optimize.law_lines(corners, figures, design)
    lines += ["", "Variables:", ""] + optimize.variable_lines(problem.variables, design)
    Path(report_path).parent.mkdir(parents=True, exist_ok=True)
    Path(report_path).write_text("\n".join(lines) + "\n")
    print(lines[4])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisection of the zt_max_code limit for one attempt")
    parser.add_argument("attempt", choices=sorted(ATTEMPTS))
    parser.add_argument("low", type=float, nargs="?", help="lowest limit of the bisection, dBOhm")
    parser.add_argument("--least-area", action="store_true",
                        help="run the least-area search without the stretch row in place of the bisection")
    parser.add_argument("--report", required=True)
    parser.add_argument("--settings", default=str(optimize.SETTINGS_FILE))
    parser.add_argument("--high", type=float, default=None,
                        help="highest limit to try, below one that an earlier run found out of reach")
    args = parser.parse_args(argv)
    label, problem_class = ATTEMPTS[args.attempt]
    conditions = None
    if args.attempt.endswith("constant_gm"):
        from millrace import bench
        corners, _ = optimize.read_spec()
        share = 0.5 if args.attempt.startswith("half") else 1.0
        conditions = constant_gm_setup(bench.load_conditions(), corners, share)
    try:
        if args.least_area:
            least_area(problem_class, conditions, label, args.settings, args.report)
        elif args.low is None:
            parser.error("give the lowest limit of the bisection, or --least-area")
        else:
            optimize.reach(args.low, settings_path=args.settings, report_path=args.report,
                           problem_class=problem_class, conditions=conditions, label=label, high=args.high,
                           writer=f"studies/gain_range/attempts.py {args.attempt}")
    except MillraceError as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
