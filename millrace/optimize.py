# -----------------------------------------------------------------------------
# optimize.py                    Least-area sizing under every row
# -----------------------------------------------------------------------------

import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import ROOT, MillraceError, area, core, dac, spice

SETTINGS_FILE = ROOT / "design" / "sizing.toml"

# area given to a candidate that misses a constraint, above any real design
INFEASIBLE = 1e6

# searches at most, each with the DAC unit that the one before chose
DAC_PASSES = 3


# =============================================================================
# Variables
# =============================================================================

@dataclass(frozen=True)
class Variable:
    name:    str
    keys:    tuple               # design keys that take the value
    values:  tuple = ()          # a choice of values
    low:     float = 0.0         # or a grid from low to high
    high:    float = 0.0
    step:    float = 1.0

    @property
    def count(self):
        if self.values:
            return len(self.values)
        return int(round((self.high - self.low) / self.step)) + 1

    def value(self, code):
        code = np.clip(np.rint(code).astype(int), 0, self.count - 1)
        if self.values:
            return np.asarray(self.values, float)[code]
        return np.round(self.low + code * self.step, 9)

    def code(self, value):
        if self.values:
            matches = [k for k, choice in enumerate(self.values) if abs(choice - value) < 1e-9]
            return float(matches[0]) if matches else None
        code = (value - self.low) / self.step
        return float(round(code)) if abs(code - round(code)) < 1e-6 and 0 <= round(code) < self.count else None


GRID = 0.005
UA = 1e-6


def _variables():
    found = []
    for k in (1, 2, 3):
        cell = f"tia_stage{k}"
        found += [
            Variable(f"{cell}.pair.l",  (f"{cell}.pair.l",),  values=(0.15, 0.18, 0.25)),
            Variable(f"{cell}.pair.nf", (f"{cell}.pair.nf",), low=4, high=24),
            Variable(f"{cell}.tail.nf", (f"{cell}.tail.nf",), low=4, high=16),
            Variable(f"{cell}.load.nf", (f"{cell}.load.nf",), low=4, high=24),
            Variable(f"{cell}.sense.l", (f"{cell}.sense.l",), low=0.8, high=4.0, step=GRID),
        ]
    found += [
        Variable("tia_cmfb.pair.l",         ("tia_cmfb.pair.l",), values=(0.5, 0.75, 1.0, 2.0)),
        Variable("tia_cmfb.pair.nf",        ("tia_cmfb.pair.nf",), low=1, high=8),
        Variable("tia_cmfb.tail.nf",        ("tia_cmfb.tail.nf",), low=1, high=8),
        Variable("tia_cmfb.diode.nf",       ("tia_cmfb.diode.nf",), low=1, high=4),
        Variable("tia_feedback.leg.l",      ("tia_feedback.leg.l", "tia_feedback.replica.l"),
                 values=(0.18, 0.25, 0.35)),
        Variable("tia_feedback.leg.nf",     ("tia_feedback.leg.nf",), low=2, high=16),
        Variable("tia_feedback.replica.nf", ("tia_feedback.replica.nf",), low=2, high=24),
        Variable("tia_feedback.resistor.l", ("tia_feedback.resistor.l",), low=2.0, high=12.0, step=GRID),
        Variable("tia_feedback.capacitor",  ("tia_feedback.capacitor.w", "tia_feedback.capacitor.l"),
                 low=2.0, high=5.0, step=GRID),
        Variable("tia_bias.resistor.l",     ("tia_bias.resistor.l",), low=8.0, high=25.0, step=GRID),
        Variable("gain_code.i_bleed",       ("gain_code.i_bleed",), low=0.5 * UA, high=4.0 * UA, step=0.01 * UA),
        Variable("gain_code.i_unit",        ("gain_code.i_unit",), low=0.2 * UA, high=1.5 * UA, step=0.01 * UA),
    ]
    return tuple(found)


VARIABLES = _variables()


def design_from_codes(codes, base, variables=VARIABLES):
    """A design of one candidate a column of codes, (variables, candidates)."""
    codes = np.atleast_2d(np.asarray(codes, float))
    if codes.shape[0] != len(variables):
        raise MillraceError(f"{codes.shape[0]} variable codes where the problem has {len(variables)}")
    count = codes.shape[1]
    design = {key: np.repeat(value[:1], count) for key, value in base.items()}
    for variable, row in zip(variables, codes):
        value = variable.value(row)
        for key in variable.keys:
            design[key] = value.astype(float)
    return design


def codes_from_design(design, variables=VARIABLES):
    """Codes of a one-candidate design, or an error naming a value off its variable's grid."""
    codes = []
    for variable in variables:
        value = float(design[variable.keys[0]][0])
        code = variable.code(value)
        if code is None:
            raise MillraceError(f"{variable.name} = {value:g} is not on the tool's grid for it")
        codes.append(code)
    return np.array(codes)


# =============================================================================
# Settings
# =============================================================================

GUARDS = ("zt_min_code", "bandwidth", "phase_margin", "input_noise", "supply_current", "gain_monotonic",
          "vctrl_headroom", "cm_loop_margin", "saturation")
SEARCH = ("seed", "generations", "population", "polish_rounds", "chunk")
MODEL  = ("junction",)
TABLES = (("guard", GUARDS), ("model", MODEL), ("search", SEARCH))
OTHER  = ("dac",)                        # tables with their own reader


def read_settings(path=SETTINGS_FILE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MillraceError(f"{path}: sizing settings file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise MillraceError(f"{path}: not valid TOML ({error})") from None
    for table, _ in TABLES:
        if not isinstance(data.get(table), dict):
            raise MillraceError(f"{path}: no [{table}] table")
    unknown = sorted(set(data) - {table for table, _ in TABLES} - set(OTHER))
    if unknown:
        raise MillraceError(f"{path}: unknown table [{unknown[0]}]")
    settings = {}
    for table, keys in TABLES:
        section = data[table]
        unknown = sorted(set(section) - set(keys))
        if unknown:
            raise MillraceError(f"{path}: unknown key {table}.{unknown[0]}")
        for key in keys:
            value = section.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise MillraceError(f"{path}: {table}.{key} must be a number of at least zero, got {value!r}")
            if table == "search" and not float(value).is_integer():
                raise MillraceError(f"{path}: search.{key} must be a whole number, got {value!r}")
        settings[table] = {key: section[key] for key in keys}
    if not isinstance(data.get("dac"), dict):
        raise MillraceError(f"{path}: no [dac] table")
    settings["dac"] = dac.read_settings(data["dac"], path)
    return settings


# =============================================================================
# Rows
# =============================================================================

# specification row: model figure, bound, how the candidate's worst is taken
ROWS = {
    "zt_min_code":      ("zt_dbohm",       "min"),
    "bandwidth":        ("bw_mhz",         "min"),
    "phase_margin":     ("pm_deg",         "min"),
    "input_noise":      ("noise_ua",       "max"),
    "supply_current":   ("idd_ma",         "max"),
    "gain_monotonic":   ("gain_step_db",   "min"),
    "vctrl_headroom":   ("vctrl_margin_v", "min"),
    "cm_loop_margin":   ("cm_pm_deg",      "min"),
}

# rows the tool knows but does not hold, with the reason the report gives
REPORTED = {
    "zt_max_code":      "stretch row, reported at code 15",
    "area":             "stretch row, reported as the estimated area",
    "dac_dnl":          "held by the DAC sizing after the search, as the 3-sigma DNL of the worst step",
    "startup_settling": "a transient of the settle bench, not modelled; held by sign-off only",
    "kick_settling":    "a transient of the settle bench, not modelled; held by sign-off only",
}

# least gain step the tool holds between neighbouring codes, dB
LEAST_STEP = 0.1

# scale that turns each margin into a comparable number
SCALE = {"zt_dbohm": 1.0, "bw_mhz": 100.0, "pm_deg": 10.0, "noise_ua": 0.1, "idd_ma": 1.0,
         "gain_step_db": 0.1, "vctrl_margin_v": 0.1, "cm_pm_deg": 10.0, "dc": 0.1}


def constraints(rows, guard):
    """Bounds the tool holds, {figure: (kind, bound)}, from the rows and the guards."""
    known = set(ROWS) | set(REPORTED)
    unknown = sorted(set(rows) - known)
    if unknown:
        raise MillraceError(f"the specification has a row the tool does not know: {unknown[0]}")
    held = {}
    for name, (figure, kind) in ROWS.items():
        if name not in rows:
            raise MillraceError(f"the specification has no row {name}, which the tool holds")
        row = rows[name]
        if kind not in row:
            raise MillraceError(f"row {name} has no {kind} bound")
        bound = row[kind]
        margin = guard[name]
        if name == "bandwidth":
            bound = bound * (1 + margin)
        elif name == "gain_monotonic":
            bound = max(bound + margin, LEAST_STEP)
        elif kind == "min":
            bound = bound + margin
        else:
            bound = bound - margin
        held[figure] = (kind, bound)
    held["dc"] = ("min", guard["saturation"])
    return held


def corner_margins(figures, held):
    """Normalised margin of each constraint at each corner, {figure: (corners, candidates)}.

    The DC margins keep one row for each device and corner. A figure that
    could not be read counts as a miss of one unit.
    """
    found = {}
    for figure, (kind, bound) in held.items():
        if figure == "dc":
            values = np.concatenate([np.asarray(value, float) for value in figures["dc"].values()])
            found[figure] = (values - bound) / SCALE[figure]
        else:
            values = np.asarray(figures[figure], float)
            values = values.reshape(values.shape[0], values.shape[1], -1)
            worst = np.min(values, axis=2) if kind == "min" else np.max(values, axis=2)
            found[figure] = ((worst - bound) if kind == "min" else (bound - worst)) / SCALE[figure]
        found[figure] = np.where(np.isnan(found[figure]), -1.0, found[figure])
    return found


def margins(figures, held):
    """Least normalised margin of each constraint, {figure: (candidates,)}, negative where missed."""
    return {figure: np.min(values, axis=0) for figure, values in corner_margins(figures, held).items()}


def shortfall(figures, held):
    """Sum of every miss over constraints, corners and devices, so that the search sees each one."""
    return sum(np.sum(np.maximum(-values, 0.0), axis=0) for values in corner_margins(figures, held).values())


# =============================================================================
# Area
# =============================================================================

def design_area(design):
    """Estimated layout area of the front end in um2 for every candidate."""
    total = 0.0
    cells = {"tia_stage1": 1, "tia_stage2": 1, "tia_stage3": 1, "tia_cmfb": 3, "tia_bias": 1,
             "tia_feedback": 1, "input_dummy_cap": 1}
    for cell, instances in cells.items():
        for part, count in area.DEVICE_COUNT[cell].items():
            model = next(mos for c, p, mos in core.DEVICES if c == cell and p == part)
            w, l = design[f"{cell}.{part}.w"], design[f"{cell}.{part}.l"]
            if model:
                kind = "pfet_01v8" if (cell, part) in PFETS else "nfet_01v8"
                footprint = area.mos_area(kind, w, l, design[f"{cell}.{part}.nf"])
            elif (cell, part) in CAPACITORS:
                footprint = area.capacitor_area(w, l)
            else:
                footprint = area.resistor_area(w, l)
            total = total + instances * count * footprint
    return area.CELL_FACTOR * total


PFETS = {(f"tia_stage{k}", "load") for k in (1, 2, 3)} | {
    ("tia_cmfb", "diode"), ("tia_bias", "level"), ("tia_bias", "pass"),
    ("tia_feedback", "leg"), ("tia_feedback", "replica")}
CAPACITORS = {("tia_bias", "compensation"), ("tia_feedback", "capacitor"), ("input_dummy_cap", "unit")}


# =============================================================================
# Problem
# =============================================================================

class Problem:
    """The model, the constraints and the area of candidates given as variable codes.

    With dac = (unit, fixed entries, reference current) the area adds the
    DAC's at each candidate's law, with that unit.
    """

    def __init__(self, base, tables, conditions, held, settings, variables=VARIABLES,
                 step_codes=core.STEP_CODES, dac=None):
        self.base = base
        self.dac = dac
        self.tables = tables
        self.conditions = conditions
        self.held = held
        self.settings = settings
        self.variables = variables
        self.step_codes = step_codes
        self.evaluations = 0

    def assess_part(self, codes):
        """Area, total violation and the margins of one part of a population."""
        design = design_from_codes(codes, self.base, self.variables)
        figures = core.evaluate(design, self.tables, self.conditions, step_codes=self.step_codes,
                                junction=self.settings["model"]["junction"])
        return self.area(design), shortfall(figures, self.held), margins(figures, self.held)

    def area(self, design):
        found = design_area(design)
        if self.dac is not None:
            unit, fixed, i_ref = self.dac
            found = found + dac.law_area(design["gain_code.i_bleed"], design["gain_code.i_unit"], unit, fixed, i_ref)
        return found

    def assess(self, codes, pool=None):
        """Area, total violation and the margins of candidates, (variables, candidates) codes.

        The population is cut into parts of at most the chunk size, and at
        least one a worker of the pool. Each candidate is evaluated on its
        own, so the cut never changes a result.
        """
        codes = np.atleast_2d(codes)
        count = codes.shape[1]
        chunk = max(int(self.settings["search"]["chunk"]), 1)
        workers = pool._processes if pool is not None else 1
        parts = max(-(-count // chunk), min(workers, count))
        edges = np.linspace(0, count, parts + 1).round().astype(int)
        pieces = [codes[:, low:high] for low, high in zip(edges[:-1], edges[1:])]
        if pool is not None and len(pieces) > 1:
            found = pool.map(_assess_part, pieces)
        else:
            found = [self.assess_part(piece) for piece in pieces]
        self.evaluations += count
        margin = {key: np.concatenate([part[2][key] for part in found]) for key in found[0][2]}
        return (np.concatenate([part[0] for part in found]), np.concatenate([part[1] for part in found]),
                margin)

    def objective(self, codes):
        """Area where every constraint holds, else a value above any area that grows with the misses."""
        areas, violations, _ = self.assess(codes, self.pool)
        return np.where(violations > 0, INFEASIBLE * (1 + violations), areas)

    def bounds(self):
        return [(0, variable.count - 1) for variable in self.variables]

    pool = None


# the problem that a forked worker of the pool evaluates
_problem = {}


def _assess_part(codes):
    return _problem["current"].assess_part(codes)


def worker_pool(problem, jobs):
    """A pool of forked workers that share the problem and its loaded tables, or None for one job."""
    import multiprocessing
    if jobs < 2:
        return None
    _problem["current"] = problem
    return multiprocessing.get_context("fork").Pool(jobs)


# =============================================================================
# Search
# =============================================================================

def search(problem, generations, population, seed, polish_rounds, progress=None):
    """Differential evolution with a fixed seed and generation count, then a greedy polish.

    Every variable is a whole-number code, so the result lies on the layout
    grid and in whole fingers. The polish steps each code by 1, 4 and 16 both
    ways and keeps the best neighbour, all neighbours of a round evaluated at
    once, until no neighbour improves.
    """
    start = time.monotonic()
    generation = [0]

    def callback(intermediate_result):
        generation[0] += 1
        if progress:
            progress(f"generation {generation[0]}", generations, float(intermediate_result.fun),
                     time.monotonic() - start)

    result = differential_evolution(
        problem.objective, problem.bounds(), seed=seed, maxiter=generations, popsize=population,
        integrality=np.ones(len(problem.variables), bool), vectorized=True, updating="deferred",
        polish=False, tol=0, atol=0, init="latinhypercube", callback=callback)
    best = np.rint(result.x)

    for round_number in range(polish_rounds):
        neighbours = [best]
        for index, variable in enumerate(problem.variables):
            for change in (-16, -4, -1, 1, 4, 16):
                candidate = best.copy()
                candidate[index] += change
                if 0 <= candidate[index] < variable.count:
                    neighbours.append(candidate)
        codes = np.stack(neighbours, axis=1)
        values = problem.objective(codes)
        pick = int(np.argmin(values))
        if pick == 0 or values[pick] >= values[0]:
            break
        best = codes[:, pick]
        if progress:
            progress(f"polish {round_number + 1}", polish_rounds, float(values[pick]), time.monotonic() - start)
    return best


# =============================================================================
# Command
# =============================================================================

CONFIG_FILE = ROOT / "signoff" / "rx_frontend.toml"
REPORT_FILE = ROOT / "build" / "size" / "report.md"
GENERATOR   = "millrace size"


class CheckFailed(MillraceError):
    """The committed sizes miss a constraint or disagree with their recorded predictions."""


def read_spec(config=CONFIG_FILE):
    """Corners and rows of the specification: the locked limits and the configuration's own rows."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise MillraceError(f"{config}: sign-off configuration is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise MillraceError(f"{config}: not valid TOML ({error})") from None
    include = data.get("include", [])
    include = [include] if isinstance(include, str) else include
    if not include:
        raise MillraceError(f"{config}: names no limits file to include")
    corners, rows = [], {}
    for name in include:
        found_corners, found_rows = core.read_limits(ROOT / name if not Path(name).is_absolute() else name)
        corners += found_corners
        rows.update(found_rows)
    own = {"spec": data.get("spec", [])}
    if own["spec"]:
        _, own_rows = core.read_limits_text(own, config, need_corners=False)
        rows.update(own_rows)
    return corners, rows


# figures recorded for each corner, with the worst taken over codes and cases
RECORDED = (("zt_dbohm", "min"), ("bw_mhz", "min"), ("pm_deg", "min"), ("noise_ua", "max"), ("idd_ma", "max"),
            ("gain_step_db", "min"), ("vctrl_margin_v", "min"), ("cm_pm_deg", "min"), ("zt_top_dbohm", "min"),
            ("dc_margin_v", "min"))


def corner_figures(figures, candidate=0):
    """Worst of each recorded figure at each corner, {corner index: {figure: value}}."""
    worst = {}
    zt = np.asarray(figures["zt_every_dbohm"])
    for name, kind in RECORDED:
        if name == "zt_top_dbohm":
            values = zt[:, candidate, -1, :]
        elif name == "dc_margin_v":
            values = np.stack([value[:, candidate] for value in figures["dc"].values()], axis=-1)
        else:
            values = np.asarray(figures[name])[:, candidate]
        values = values.reshape(values.shape[0], -1)
        worst[name] = np.nanmin(values, axis=1) if kind == "min" else np.nanmax(values, axis=1)
    return worst


# =============================================================================
# Gain DAC
# =============================================================================

def dac_reference(conditions, sizes):
    """Current in A of the copy of the bias current that tia_bias sends to the DAC's reference."""
    reference = sizes["tia_bias"]["reference"]
    sink = sizes["tia_bias"]["sink"]
    return conditions["ibias"] * (sink["w"] * sink["nf"] / sink["l"]) / (reference["w"] * reference["nf"]
                                                                         / reference["l"])


def _dac_fixed(sizes):
    fixed = sizes.get(dac.CELL)
    if not isinstance(fixed, dict):
        raise MillraceError(f"sizes have no {dac.CELL} cell")
    mirror = fixed.get("mirror", {})
    if any(mirror.get(key) != value for key, value in core.SINK.items()):
        raise MillraceError(f"{dac.CELL}.mirror is not the {core.SINK['w']:g} um by {core.SINK['l']:g} um, "
                            f"{core.SINK['nf']}-finger nfet that the model reads as the DAC's sink")
    return fixed


def dac_corners(corners, rows):
    """Corners of the specification's dac_dnl row, where the unit spread is taken."""
    row = rows.get("dac_dnl")
    if row is None or not row.get("corners"):
        raise MillraceError("the specification's dac_dnl row names no corners for the DAC sizing")
    named = {corner.name: corner for corner in corners}
    missing = [name for name in row["corners"] if name not in named]
    if missing:
        raise MillraceError(f"the dac_dnl row names corner {missing[0]}, which the specification does not define")
    return [named[name] for name in row["corners"]]


def size_dac(law, conditions, sizes, settings, corners, out=print, jobs=None, folder=None):
    """Least-area DAC for a gain law: Monte Carlo runs of every unit candidate, then the choice.

    Returns the gain_dac entries, the chosen candidate's row and the rows
    of every candidate, each with the corner of its greatest spread.
    """
    fixed = _dac_fixed(sizes)
    found = settings["dac"]
    grid = dac.candidates(found)
    i_ref = dac_reference(conditions, sizes)
    start = time.monotonic()
    spreads = dac.sweep(grid, law["i_unit"], i_ref, found, corners, jobs=jobs, folder=folder)
    greatest, where = dac.greatest_spread(spreads, corners)
    _, entries, rows = dac.choose(dict(zip(grid, greatest)), law, i_ref, fixed, found["dnl_3sigma"])
    for row, name in zip(rows, where):
        row["corner"] = name
    chosen = next(row for row in rows if row["w"] == entries["unit"]["w"] and row["l"] == entries["unit"]["l"])
    out(f"size: DAC unit {chosen['w']:g} um by {chosen['l']:g} um of {len(grid)} candidates, 3-sigma DNL "
        f"{chosen['dnl_3sigma']:.3f} LSB at {chosen['corner']}, {found['samples']} units a run, "
        f"{time.monotonic() - start:.0f} s")
    return entries, chosen, rows


def check_dac(law, conditions, sizes, settings, corners, jobs=None, folder=None):
    """The committed DAC's problems against the law, and its unit's 3-sigma DNL from one Monte Carlo run."""
    fixed = _dac_fixed(sizes)
    found = settings["dac"]
    unit = fixed.get("unit")
    if not isinstance(unit, dict):
        raise MillraceError(f"sizes have no {dac.CELL}.unit")
    i_ref = dac_reference(conditions, sizes)
    expected = dac.devices(float(unit["w"]), float(unit["l"]), law, i_ref, fixed)
    problems = []
    for name, entry in expected.items():
        for key, value in entry.items():
            got = fixed.get(name, {}).get(key)
            if got is None or (got != value if isinstance(value, str) else abs(got - value) > 1e-9):
                problems.append(f"{dac.CELL}.{name}.{key} is {got!r} where the unit and the law give {value!r}")
    spreads = dac.sweep([(float(unit["w"]), float(unit["l"]))], law["i_unit"], i_ref, found, corners, jobs=jobs,
                        folder=folder)
    spread = float(dac.greatest_spread(spreads, corners)[0][0])
    dnl = dac.dnl_3sigma(spread)
    if dnl > found["dnl_3sigma"]:
        problems.append(f"the DAC unit's 3-sigma DNL of {dnl:.4f} LSB is over the {found['dnl_3sigma']:g} LSB "
                        f"that the sizing holds")
    return problems, dnl


def predictions(figures, corners, design, dac_entries, dnl):
    total = design_area(design)[0] + dac.dac_area(dac_entries)
    recorded = {"area_um2": round(float(total), 1), "dac_dnl_3sigma_lsb": round(float(dnl), 4)}
    worst = corner_figures(figures)
    for index, corner in enumerate(corners):
        recorded[corner.name] = {name: round(float(worst[name][index]), 4) for name, _ in RECORDED}
    return recorded


def _atomic_write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.new")
    temporary.write_text(text)
    temporary.replace(path)


def _setup(config, settings_path, sizes_path, conditions_path, folder):
    from . import bench, sizes
    settings = read_settings(settings_path)
    corners, rows = read_spec(config)
    held = constraints(rows, settings["guard"])
    conditions = bench.load_conditions(conditions_path)
    committed = sizes.load(sizes_path)
    law = sizes.gain_code(sizes_path)
    tables = core.Tables(corners, folder=folder)
    return settings, corners, rows, held, conditions, committed, law, tables


def _where(figures, figure, kind, corners):
    """Corner, and for the DC margins the device, of a candidate's worst figure."""
    if figure == "dc":
        name, values = min(figures["dc"].items(), key=lambda item: np.nanmin(item[1][:, 0]))
        return f"{name} at {corners[int(np.nanargmin(values[:, 0]))].name}"
    values = np.asarray(figures[figure], float)[:, 0].reshape(len(corners), -1)
    values = np.where(np.isnan(values), -np.inf if kind == "min" else np.inf, values)
    worst = np.min(values, axis=1) if kind == "min" else np.max(values, axis=1)
    return corners[int(np.argmin(worst) if kind == "min" else np.argmax(worst))].name


def _misses(margin, held, figures=None, corners=None):
    found = []
    for figure, value in margin.items():
        if value[0] >= 0:
            continue
        where = f" at {_where(figures, figure, held[figure][0], corners)}" if figures is not None else ""
        found.append(f"{figure} ({held[figure][0]} {held[figure][1]:g}, short by "
                     f"{-value[0] * SCALE[figure]:.4g}{where})")
    return found


def figure_table(corners, worst):
    lines = ["| corner | " + " | ".join(name for name, _ in RECORDED) + " |",
             "|---|" + "---|" * len(RECORDED)]
    for index, corner in enumerate(corners):
        lines.append(f"| {corner.name} | " + " | ".join(f"{worst[name][index]:.4g}" for name, _ in RECORDED) + " |")
    return lines


def size(config=CONFIG_FILE, settings_path=SETTINGS_FILE, sizes_path=None, conditions_path=None,
         report_path=REPORT_FILE, folder=None, generations=None, out=print):
    """Size the front end for least area and write the sizes file and the report."""
    from . import bench, sizes
    sizes_path = Path(sizes_path or sizes.SIZES_FILE)
    conditions_path = Path(conditions_path or bench.CONDITIONS_FILE)
    settings, corners, rows, held, conditions, committed, law, tables = _setup(
        config, settings_path, sizes_path, conditions_path, folder)
    search_settings = settings["search"]
    generations = int(search_settings["generations"] if generations is None else generations)
    base = core.design_from_sizes(committed, law)
    fixed = _dac_fixed(committed)
    i_ref = dac_reference(conditions, committed)
    unit = {key: float(fixed["unit"][key]) for key in ("w", "l")}
    problem = Problem(base, tables, conditions, held, settings, dac=(unit, fixed, i_ref))

    # one model evaluation, timed for the generation count once the tables are loaded
    problem.assess(codes_from_design(base)[:, None])
    start = time.monotonic()
    problem.assess(codes_from_design(base)[:, None])
    single = time.monotonic() - start
    population = int(search_settings["population"]) * len(VARIABLES)
    start = time.monotonic()
    problem.assess(np.tile(codes_from_design(base)[:, None], (1, population)))
    whole = time.monotonic() - start
    out(f"size: one model evaluation {single * 1e3:.0f} ms, a population of {population} {whole:.1f} s on one "
        f"core, {generations} generations on {spice.cores()} cores")

    def progress(done, total, best, elapsed):
        state = f"least area {best:.0f} um2" if best < INFEASIBLE else \
            f"no candidate meets every constraint yet, least shortfall {best / INFEASIBLE - 1:.4f}"
        out(f"size: {done} of {total}, {state}, {elapsed:.0f} s", flush=True)

    # The search weighs the DAC's area with the unit of the sizes file, and
    # the unit is sized after it at the law it chose. Where that unit
    # differs, the search runs again with it, so that one run ends where a
    # second would start.
    for search_pass in range(1, DAC_PASSES + 1):
        if search_pass > 1:
            problem = Problem(base, tables, conditions, held, settings, dac=(unit, fixed, i_ref))
        # The tables are loaded by now, so forked workers share them.
        jobs = spice.cores()
        pool = worker_pool(problem, jobs)
        problem.pool = pool
        start = time.monotonic()
        try:
            best = search(problem, generations, int(search_settings["population"]), int(search_settings["seed"]),
                          int(search_settings["polish_rounds"]), progress)
        finally:
            problem.pool = None
            if pool is not None:
                pool.close()
                pool.join()
        elapsed = time.monotonic() - start

        # the result at every code, as --check will see it
        design = design_from_codes(best[:, None], base)
        figures = core.evaluate(design, tables, conditions, junction=settings["model"]["junction"])
        margin = margins(figures, held)
        misses = _misses(margin, held, figures, corners)
        if misses:
            raise MillraceError("the specification is infeasible for the tool: the best candidate misses "
                                + "; ".join(misses) + ". Nothing was written.")
        sized_law = {key: float(design[f"gain_code.{key}"][0]) for key in ("i_bleed", "i_unit")}
        dac_entries, dac_chosen, dac_rows = size_dac(sized_law, conditions, committed, settings,
                                                     dac_corners(corners, rows), out)
        chosen_unit = {key: float(dac_entries["unit"][key]) for key in ("w", "l")}
        if chosen_unit == unit:
            break
        out(f"size: pass {search_pass} searched with a DAC unit of {unit['w']:g} um by {unit['l']:g} um and "
            f"chose {chosen_unit['w']:g} um by {chosen_unit['l']:g} um at its law, so the search runs again")
        unit = chosen_unit
    else:
        raise MillraceError(f"the DAC unit still changed after {DAC_PASSES} searches. Nothing was written.")

    sized = {cell: {name: dict(entry) for name, entry in devices.items()} for cell, devices in committed.items()}
    for key, values in design.items():
        if key.startswith("gain_code."):
            continue
        cell, name, field = key.split(".")
        sized[cell][name][field] = int(values[0]) if field == "nf" else float(values[0])
    sized[dac.CELL] = dac_entries
    recorded = predictions(figures, corners, design, dac_entries, dac_chosen["dnl_3sigma"])
    header = [
        "# " + "-" * 76,
        "# rx_frontend.sizes.toml         Device sizes of the receiver front end",
        "# " + "-" * 76,
        f"# Generated by {GENERATOR} from the specification, design/conditions.toml and",
        "# design/sizing.toml; edit those and run make size, not this file. Widths and",
        "# lengths are in um. For a MOS device w is the width of one finger and nf the",
        "# finger count. Resistors and capacitors have the w and l of their body only.",
    ]
    text = sizes.dumps(sized, sized_law, recorded, header)
    worst = corner_figures(figures)
    report = report_text(corners, worst, recorded, held, margin, problem, single, whole, generations,
                         elapsed, rows, base, design, dac_rows, settings, search_pass)
    _atomic_write(report_path, report)
    _atomic_write(sizes_path, text)
    out("\n".join(figure_table(corners, worst)))
    before = float(design_area(base)[0]) + dac.dac_area(committed[dac.CELL])
    out(f"size: area {recorded['area_um2']:.0f} um2 with the DAC against {before:.0f} um2 before, "
        f"{problem.evaluations} candidates in {elapsed:.0f} s of the last search, sizes written to {sizes_path}, "
        f"report to {report_path}")


def report_text(corners, worst, recorded, held, margin, problem, single, whole, generations, elapsed, rows,
                base, design, dac_rows, settings, passes=1):
    lines = ["# Sizing report", "",
             f"Written by {GENERATOR}. Estimated area {recorded['area_um2']:.1f} um2 with the gain DAC, of which "
             f"the DAC {recorded['area_um2'] - float(design_area(design)[0]):.1f} um2 (the sizes it started "
             f"from: {float(design_area(base)[0]):.1f} um2 without the DAC).", "",
             "## Search", "",
             f"- one model evaluation: {single * 1e3:.0f} ms; a population of "
             f"{int(problem.settings['search']['population']) * len(problem.variables)}: {whole:.1f} s",
             f"- generations: {generations}, candidates evaluated: {problem.evaluations}, time: {elapsed:.0f} s "
             "(the last search)",
             f"- searches: {passes}, each weighing the DAC with the unit that the one before chose, the first "
             "with the unit of the sizes file",
             "", "## Constraints", "",
             "| figure | bound held | least margin |", "|---|---|---|"]
    for figure, (kind, bound) in held.items():
        lines.append(f"| {figure} | {kind} {bound:.4g} | {margin[figure][0] * SCALE[figure]:.4g} |")
    lines += ["", "## Rows the tool does not hold", ""]
    lines += [f"- {name}: {reason}" for name, reason in REPORTED.items() if name in rows]
    lines += ["", "## Worst figure at each corner", "",
              "Worst of codes 0 to 15, without and with the mean photocurrent.", ""]
    lines += figure_table(corners, worst)
    lines += ["", "## Variables", "", "| variable | value |", "|---|---|"]
    for variable in problem.variables:
        lines.append(f"| {variable.name} | {float(design[variable.keys[0]][0]):.6g} |")
    found = settings["dac"]
    lines += ["", "## Gain DAC unit", "",
              f"Relative current spread of {found['samples']} units of each size with the kit's mismatch "
              f"(seed {found['seed']}), the greatest over the corners of the dac_dnl row, and the 3-sigma DNL "
              f"of the worst code step that follows. The least area within {found['dnl_3sigma']:g} LSB is "
              "chosen.", "",
              "| w um | l um | unit spread % | at | 3-sigma DNL LSB | DAC area um2 | within |",
              "|---|---|---|---|---|---|---|"]
    for row in dac_rows:
        lines.append(f"| {row['w']:g} | {row['l']:g} | {100 * row['sigma_unit']:.2f} | {row['corner']} "
                     f"| {row['dnl_3sigma']:.3f} | {row['area_um2']:.0f} | {'yes' if row['meets'] else 'no'} |")
    return "\n".join(lines) + "\n"


def check(config=CONFIG_FILE, settings_path=SETTINGS_FILE, sizes_path=None, conditions_path=None, folder=None,
          out=print, tolerance=1e-3):
    """Evaluate the committed sizes at every corner and code against the constraints and their predictions."""
    from . import bench, sizes
    sizes_path = Path(sizes_path or sizes.SIZES_FILE)
    conditions_path = Path(conditions_path or bench.CONDITIONS_FILE)
    settings, corners, rows, held, conditions, committed, law, tables = _setup(
        config, settings_path, sizes_path, conditions_path, folder)
    design = core.design_from_sizes(committed, law)
    figures = core.evaluate(design, tables, conditions, junction=settings["model"]["junction"])
    margin = margins(figures, held)
    problems = [f"constraint missed: {miss}" for miss in _misses(margin, held, figures, corners)]
    dac_problems, dnl = check_dac(law, conditions, committed, settings, dac_corners(corners, rows))
    problems += dac_problems

    recorded = sizes.predicted(sizes_path)
    expected = predictions(figures, corners, design, committed[dac.CELL], dnl)
    if not recorded:
        problems.append(f"{sizes_path} records no predicted figures, so it was not written by {GENERATOR}")
    for key, value in expected.items():
        if isinstance(value, dict):
            for name, number in value.items():
                got = recorded.get(key, {}).get(name) if isinstance(recorded.get(key), dict) else None
                if got is None:
                    problems.append(f"prediction {key}.{name} is not recorded")
                elif abs(got - number) > tolerance * max(1.0, abs(number)):
                    problems.append(f"prediction {key}.{name}: recorded {got:g}, model {number:g}")
        else:
            got = recorded.get(key)
            if got is None or abs(got - value) > tolerance * max(1.0, abs(value)):
                problems.append(f"prediction {key}: recorded {got}, model {value:g}")
    extra = sorted(set(recorded) - set(expected))
    if extra:
        problems.append(f"prediction {extra[0]} is recorded but not a corner of the specification")

    out("\n".join(figure_table(corners, corner_figures(figures))))
    if problems:
        raise CheckFailed(f"{sizes_path}: " + "; ".join(problems))
    out(f"size --check: {sizes_path} meets every constraint at {len(corners)} corners and its "
        f"{sum(isinstance(value, dict) for value in recorded.values())} recorded corners agree with the model")
