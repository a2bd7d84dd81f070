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
    the supply current, as the conditions' extra_supply_ma.
    """

    def evaluate(self, design, every=False):
        figures = super().evaluate(design, every)
        figures["idd_ma"] = figures["idd_ma"] + self.conditions["extra_supply_ma"][:, :, None]
        return figures


def constant_gm_setup(conditions, corners, share=1.0):
    """Conditions whose bias diode takes share of the constant-gm current and the rest of the external one."""
    reference, supply = reference_currents(corners)
    external = conditions["ibias"]
    diode = share * reference + (1 - share) * external
    return dict(conditions, ibias=diode, extra_supply_ma=(supply - diode + external) * 1e3)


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


# =============================================================================
# Command
# =============================================================================

ATTEMPTS = {
    "present":     ("present core, gain range held", None),
    "constant_gm": ("constant-gm bias of the core", ConstantGm),
    "half_constant_gm": ("bias of the core half constant-gm, half external", ConstantGm),
    "switched":    ("core gain switched by b3", Switched),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisection of the zt_max_code limit for one attempt")
    parser.add_argument("attempt", choices=sorted(ATTEMPTS))
    parser.add_argument("low", type=float, help="lowest limit of the bisection, dBOhm")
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
        optimize.reach(args.low, settings_path=args.settings, report_path=args.report, problem_class=problem_class,
                       conditions=conditions, label=label, high=args.high,
                       writer=f"studies/gain_range/attempts.py {args.attempt}")
    except MillraceError as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
