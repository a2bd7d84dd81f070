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

# searches at most, each with the DAC unit that the one before chose
DAC_PASSES = 3

# score of a candidate that misses a constraint, above any real area
INFEASIBLE = 1e6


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
    scale:   float = 1.0         # design unit per settings unit

    @property
    def count(self):
        if self.values:
            return len(self.values)
        return int(round((self.high - self.low) / self.step)) + 1

    def value(self, code):
        code = np.clip(np.rint(code).astype(int), 0, self.count - 1)
        if self.values:
            return np.asarray(self.values, float)[code] * self.scale
        return np.round(self.low + code * self.step, 9) * self.scale

    def code(self, value):
        value = value / self.scale
        if self.values:
            matches = [k for k, choice in enumerate(self.values) if abs(choice - value) < 1e-9]
            return float(matches[0]) if matches else None
        code = (value - self.low) / self.step
        return float(round(code)) if abs(code - round(code)) < 1e-6 and 0 <= round(code) < self.count else None


UA = 1e-6

# search variable, the design keys it sets and the scale of its settings
VARIABLE_KEYS = {f"tia_stage{k}.{part}": ((f"tia_stage{k}.{part}",), 1.0)
                 for k in (1, 2, 3) for part in ("pair.l", "pair.nf", "tail.nf", "load.nf", "sense.l")}
VARIABLE_KEYS.update({
    "tia_cmfb.pair.l":         (("tia_cmfb.pair.l",), 1.0),
    "tia_cmfb.pair.nf":        (("tia_cmfb.pair.nf",), 1.0),
    "tia_cmfb.tail.nf":        (("tia_cmfb.tail.nf",), 1.0),
    "tia_cmfb.diode.nf":       (("tia_cmfb.diode.nf",), 1.0),
    "tia_feedback.leg.l":      (("tia_feedback.leg.l", "tia_feedback.replica.l"), 1.0),
    "tia_feedback.leg.nf":     (("tia_feedback.leg.nf",), 1.0),
    "tia_feedback.replica.nf": (("tia_feedback.replica.nf",), 1.0),
    "tia_feedback.resistor.l": (("tia_feedback.resistor.l",), 1.0),
    "tia_feedback.capacitor":  (("tia_feedback.capacitor.w", "tia_feedback.capacitor.l"), 1.0),
    "tia_bias.resistor.l":     (("tia_bias.resistor.l",), 1.0),
    "gain_code.i_bleed":       (("gain_code.i_bleed",), UA),
    "gain_code.i_unit":        (("gain_code.i_unit",), UA),
})


def read_variables(section, path):
    """Variables of the search from the [variables] table of the settings, in the tool's order."""
    unknown = sorted(set(section) - set(VARIABLE_KEYS))
    if unknown:
        raise MillraceError(f"{path}: variables.{unknown[0]} is not a variable of the tool")
    found = []
    for name, (keys, scale) in VARIABLE_KEYS.items():
        entry = section.get(name)
        where = f"{path}: variables.{name}"
        if not isinstance(entry, dict):
            raise MillraceError(f"{where} is missing or not a table")
        extra = sorted(set(entry) - {"choices", "low", "high", "step"})
        if extra:
            raise MillraceError(f"{where} has an unknown key {extra[0]}")
        if "choices" in entry:
            choices = entry["choices"]
            if set(entry) != {"choices"} or not isinstance(choices, list) or not choices \
                    or not all(_number(value) for value in choices) or len(set(choices)) != len(choices):
                raise MillraceError(f"{where}: choices must be a list of distinct numbers, alone")
            found.append(Variable(name, keys, values=tuple(float(value) for value in choices), scale=scale))
            continue
        low, high, step = entry.get("low"), entry.get("high"), entry.get("step", 1)
        if not (_number(low) and _number(high) and _number(step)) or step <= 0 or high <= low:
            raise MillraceError(f"{where}: low, high and step must be numbers with low below high "
                                f"and a step above zero, got {entry!r}")
        if abs((high - low) / step - round((high - low) / step)) > 1e-6:
            raise MillraceError(f"{where}: the range {low} to {high} is not a whole number of steps of {step}")
        found.append(Variable(name, keys, low=float(low), high=float(high), step=float(step), scale=scale))
    return tuple(found)


def design_from_codes(codes, base, variables):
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


def codes_from_design(design, variables):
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

GUARDS = ("zt_min_code", "zt_max_code", "bandwidth", "phase_margin", "input_noise", "supply_current",
          "gain_monotonic", "vctrl_headroom", "cm_loop_margin", "saturation", "dac_dnl")
SEARCH = ("seed", "population", "polish_limit", "chunk")
CODE_LISTS = ("codes", "step_codes")
STRATEGIES = ("best1bin", "currenttobest1bin", "randtobest1bin", "rand1bin", "best2bin", "rand2bin")
TABLES = (("guard", GUARDS), ("search", SEARCH))
OTHER  = ("model", "rules", "variables", "dac", "stretch")  # tables with their own reader

# stretch rows that the search holds when the settings ask
STRETCH = ("zt_max_code",)


def _number(value):
    """A finite number of at least zero, not a boolean."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value >= 0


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
        allowed = set(keys) | (set(CODE_LISTS) | {"strategy", "recombination", "generations"} if table == "search"
                               else set())
        unknown = sorted(set(section) - allowed)
        if unknown:
            raise MillraceError(f"{path}: unknown key {table}.{unknown[0]}")
        for key in keys:
            value = section.get(key)
            if not _number(value):
                raise MillraceError(f"{path}: {table}.{key} must be a number of at least zero, got {value!r}")
            if table == "search" and not float(value).is_integer():
                raise MillraceError(f"{path}: search.{key} must be a whole number, got {value!r}")
        settings[table] = {key: section[key] for key in keys}
    for key in CODE_LISTS:
        codes = data["search"].get(key)
        if not isinstance(codes, list) or not codes or not all(
                isinstance(code, int) and not isinstance(code, bool) and 0 <= code < core.CODES for code in codes) \
                or codes != sorted(set(codes)):
            raise MillraceError(f"{path}: search.{key} must be a rising list of gain codes 0 to {core.CODES - 1}, "
                                f"got {codes!r}")
        settings["search"][key] = tuple(codes)
    strategy = data["search"].get("strategy")
    if strategy not in STRATEGIES:
        raise MillraceError(f"{path}: search.strategy must be one of {', '.join(STRATEGIES)}, got {strategy!r}")
    generations, recombination = data["search"].get("generations"), data["search"].get("recombination")
    if not isinstance(generations, list) or not generations or not all(
            isinstance(count, int) and not isinstance(count, bool) and count >= 1 for count in generations):
        raise MillraceError(f"{path}: search.generations must be a list of whole numbers of at least 1, one a part "
                            f"of the evolution, got {generations!r}")
    if not isinstance(recombination, list) or len(recombination) != len(generations) or not all(
            _number(rate) and rate <= 1 for rate in recombination):
        raise MillraceError(f"{path}: search.recombination must list a number from 0 to 1 for each part of "
                            f"search.generations, got {recombination!r}")
    settings["search"].update(strategy=strategy, generations=tuple(generations),
                              recombination=tuple(float(rate) for rate in recombination))
    for table in OTHER:
        if not isinstance(data.get(table), dict):
            raise MillraceError(f"{path}: no [{table}] table")
    settings["model"] = core.read_model(data["model"], path)
    settings["rules"] = core.read_rules(data["rules"], path)
    settings["variables"] = read_variables(data["variables"], path)
    settings["dac"] = dac.read_settings(data["dac"], path)
    settings["stretch"] = read_stretch(data["stretch"], path)
    if settings["stretch"]["zt_max_code"]:
        range_codes(settings, path)
    return settings


def range_codes(settings, path):
    """Fail where the search's step codes leave out code 0 or 15, which bound the gain range."""
    if not {0, core.CODES - 1} <= set(settings["search"]["step_codes"]):
        raise MillraceError(f"{path}: search.step_codes must hold codes 0 and {core.CODES - 1} when the search "
                            "holds the gain range")


def read_stretch(section, path):
    """Which stretch rows the search holds, {row: bool}; every one must be named."""
    unknown = sorted(set(section) - set(STRETCH))
    if unknown:
        raise MillraceError(f"{path}: stretch.{unknown[0]} is not a stretch row that the tool can hold")
    found = {}
    for name in STRETCH:
        value = section.get(name)
        if not isinstance(value, bool):
            raise MillraceError(f"{path}: stretch.{name} must be true or false, got {value!r}")
        found[name] = value
    return found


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

# scale that turns each margin into a comparable number
SCALE = {"zt_dbohm": 1.0, "bw_mhz": 100.0, "pm_deg": 10.0, "noise_ua": 0.1, "idd_ma": 1.0,
         "gain_step_db": 0.1, "vctrl_margin_v": 0.1, "cm_pm_deg": 10.0, "dc": 0.1, "zt_top_dbohm": 1.0,
         "zt_range_db": 1.0}


def constraints(rows, guard, least_step, stretch=None, top=None):
    """Bounds the tool holds, {figure: (kind, bound)}, from the rows, the guards and the least gain step.

    Where stretch asks for zt_max_code, the transimpedance of code 15 is
    held at the row's limit plus its guard, and the gain range, code 15
    less code 0 at each corner and case, at the zt_max_code limit less the
    zt_min_code limit, since a least-area search would otherwise narrow the
    range. top, when given, stands for the zt_max_code limit in both.
    """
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
            bound = max(bound + margin, least_step)
        elif kind == "min":
            bound = bound + margin
        else:
            bound = bound - margin
        held[figure] = (kind, bound)
    held["dc"] = ("min", guard["saturation"])
    if stretch and stretch.get("zt_max_code"):
        for name in ("zt_max_code", "zt_min_code"):
            if "min" not in rows.get(name, {}):
                raise MillraceError(f"the search holds the gain range, but the specification has no {name} row "
                                    "with a min bound")
        limit = rows["zt_max_code"]["min"] if top is None else top
        held["zt_top_dbohm"] = ("min", limit + guard["zt_max_code"])
        held["zt_range_db"] = ("min", limit - rows["zt_min_code"]["min"])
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

    The search codes, step codes and variables come from the settings.
    With dac = (unit, fixed entries, reference current) the area adds the
    DAC's at each candidate's law, with that unit. Every candidate is
    assessed once, and the best margin of each constraint over every
    candidate is kept for the report of an infeasible specification.
    """

    def __init__(self, base, tables, conditions, held, settings, dac=None):
        self.base = base
        self.dac = dac
        self.tables = tables
        self.conditions = conditions
        self.held = held
        self.settings = settings
        self.variables = settings["variables"]
        self.codes = settings["search"]["codes"]
        self.step_codes = settings["search"]["step_codes"]
        self.evaluations = 0
        self.best = {figure: -np.inf for figure in held}
        self.known = {}

    def evaluate(self, design, every=False):
        """Figures of a design at the search's codes, or at every code."""
        if every:
            return core.evaluate(design, self.tables, self.conditions, self.settings)
        return core.evaluate(design, self.tables, self.conditions, self.settings, codes=self.codes,
                             step_codes=self.step_codes)

    def assess_part(self, codes):
        """Area and the margins of one part of a population."""
        design = design_from_codes(codes, self.base, self.variables)
        return self.area(design), margins(self.evaluate(design), self.held)

    def area(self, design):
        found = design_area(design)
        if self.dac is not None:
            unit, fixed, i_ref = self.dac
            found = found + dac.law_area(design["gain_code.i_bleed"], design["gain_code.i_unit"], unit, fixed, i_ref)
        return found

    def assess(self, codes, pool=None):
        """Area and the margins of candidates, (variables, candidates) codes.

        The population is cut into parts of at most the chunk size, and at
        least one a worker of the pool. Each candidate is evaluated on its
        own, so the cut never changes a result.
        """
        codes = _columns(codes)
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
        margin = {key: np.concatenate([part[1][key] for part in found]) for key in found[0][1]}
        for figure, values in margin.items():
            self.best[figure] = max(self.best[figure], float(np.max(values)))
        return np.concatenate([part[0] for part in found]), margin

    def _known(self, codes):
        """Area and the shortfall of each constraint of every candidate, each assessed once."""
        codes = _columns(codes)
        keys = [column.tobytes() for column in codes.T]
        new = sorted({key: index for index, key in enumerate(keys) if key not in self.known}.values())
        if new:
            areas, margin = self.assess(codes[:, new], self.pool)
            for position, index in enumerate(new):
                self.known[keys[index]] = (float(areas[position]),
                                           np.array([max(-margin[figure][position], 0.0) for figure in self.held]))
        return [self.known[key] for key in keys]

    def violations(self, codes):
        """Shortfall of each constraint at its worst corner and device, (constraints, candidates), zero where it holds."""
        return np.stack([shortfalls for _, shortfalls in self._known(codes)], axis=1)

    def objective(self, codes):
        """Estimated area of each candidate."""
        return np.array([found_area for found_area, _ in self._known(codes)])

    def bounds(self):
        return [(0, variable.count - 1) for variable in self.variables]

    pool = None


def _columns(codes):
    """Codes as (variables, candidates); a single candidate may come as a flat vector."""
    codes = np.asarray(codes, float)
    return codes[:, None] if codes.ndim == 1 else codes


# the problem that a forked worker of the pool evaluates
_problem = {}


def _assess_part(codes):
    return _problem["current"].assess_part(codes)


def worker_pool(problem, jobs):
    """A pool of forked workers that share the problem and its loaded tables, or None for one job."""
    import multiprocessing
    if jobs < 2:
        return None
    # One evaluation loads every table member that the model reads, so that
    # the workers share them and never read the same open file at once.
    problem.evaluate(problem.base)
    _problem["current"] = problem
    return multiprocessing.get_context("fork").Pool(jobs)


# =============================================================================
# Search
# =============================================================================

@dataclass
class Found:
    """Result of a search: the best codes, the generation of the first feasible candidate and the polish rounds."""
    codes:        np.ndarray
    first_feasible: int | None
    polish_rounds:  int


def search(problem, generations, population, seed, polish_limit, progress=None, strategy="best1bin",
           recombination=0.7, first_only=False):
    """Differential evolution with a fixed seed and generation count, then a greedy polish.

    Selection is feasibility first: a candidate that misses a constraint
    scores above any area, ranked by the sum over the constraints of each
    one's normalised shortfall at its worst corner and device, so a
    feasible trial beats an infeasible one and two feasible ones are
    compared by area. generations and
    recombination may be lists, one entry a part of the evolution, each
    part going on from the population and random stream of the one before,
    so that a late part can change fewer variables a trial. Every variable is a
    whole-number code, so the result lies on the layout grid and in whole
    fingers. The polish steps each code by 1, 4 and 16 both ways, all
    neighbours of a round evaluated at once, and moves to the one of least
    area that meets every constraint. It starts only from a feasible
    result and stops where no neighbour improves; reaching polish_limit
    rounds means an objective that keeps changing, and stops the tool.
    With first_only the evolution stops at the first generation whose best
    candidate meets every constraint and that candidate is returned
    unpolished: a question of feasibility, not of least area.
    """
    start = time.monotonic()
    state = {"generation": 0, "first": None}
    parts = np.atleast_1d(generations).astype(int)
    rates = np.broadcast_to(np.atleast_1d(recombination).astype(float), parts.shape)
    total = int(parts.sum())

    def energy(codes):
        shortfall_total = problem.violations(codes).sum(axis=0)
        return np.where(shortfall_total > 0, INFEASIBLE * (1 + shortfall_total), problem.objective(codes))

    def callback(intermediate_result):
        state["generation"] += 1
        best = float(intermediate_result.fun)
        if best < INFEASIBLE and state["first"] is None:
            state["first"] = state["generation"]
        if progress:
            kind, value = ("area", best) if best < INFEASIBLE else ("shortfall", best / INFEASIBLE - 1)
            progress(f"generation {state['generation']}", total, kind, value, time.monotonic() - start)
        return bool(first_only and best < INFEASIBLE)

    stream = np.random.default_rng(seed)
    population_now = "latinhypercube"
    for count, rate in zip(parts, rates):
        result = differential_evolution(
            energy, problem.bounds(), rng=stream, maxiter=int(count), popsize=population, strategy=strategy,
            recombination=float(rate), integrality=np.ones(len(problem.variables), bool), vectorized=True,
            updating="deferred", polish=False, tol=0, atol=0, init=population_now, callback=callback)
        population_now = result.population
        if first_only and state["first"] is not None:
            break
    best = np.rint(result.x)
    if problem.violations(best).sum() > 0 or first_only:
        return Found(best, state["first"], 0)

    rounds = 0
    while True:
        neighbours = [best]
        for index, variable in enumerate(problem.variables):
            for change in (-16, -4, -1, 1, 4, 16):
                candidate = best.copy()
                candidate[index] += change
                if 0 <= candidate[index] < variable.count:
                    neighbours.append(candidate)
        codes = np.stack(neighbours, axis=1)
        areas = np.where(problem.violations(codes).sum(axis=0) > 0, np.inf, problem.objective(codes))
        # argmin takes the first of equal areas, so a tie keeps the present best
        pick = int(np.argmin(areas))
        if pick == 0:
            break
        if rounds == polish_limit:
            raise MillraceError(f"the polish still improved after {polish_limit} rounds, so the model does not "
                                "give the same figures for the same candidate. Nothing was written.")
        rounds += 1
        best = codes[:, pick]
        if progress:
            progress(f"polish {rounds}", None, "area", float(areas[pick]), time.monotonic() - start)
    return Found(best, state["first"], rounds)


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
    for name, kind in RECORDED:
        if name == "dc_margin_v":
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


def dac_weighing(committed, conditions):
    """The unit of the sizes file, the DAC's fixed entries and its reference current, as a Problem weighs the DAC."""
    fixed = _dac_fixed(committed)
    unit = {key: float(fixed["unit"][key]) for key in ("w", "l")}
    return unit, fixed, dac_reference(conditions, committed)


def _dac_fixed(sizes):
    fixed = sizes.get(dac.CELL)
    if not isinstance(fixed, dict):
        raise MillraceError(f"sizes have no {dac.CELL} cell")
    mirror = fixed.get("mirror", {})
    if any(mirror.get(key) != value for key, value in core.SINK.items()):
        raise MillraceError(f"{dac.CELL}.mirror is not the {core.SINK['w']:g} um by {core.SINK['l']:g} um, "
                            f"{core.SINK['nf']}-finger nfet that the model reads as the DAC's sink")
    return fixed


def dnl_target(rows, guard):
    """3-sigma DNL in LSB that the DAC unit sizing holds: the dac_dnl row's limit less its guard."""
    row = rows.get("dac_dnl")
    if row is None or "max" not in row or "min" not in row:
        raise MillraceError("the specification's dac_dnl row needs both a min and a max bound in LSB")
    target = min(row["max"], -row["min"]) - guard["dac_dnl"]
    if target <= 0:
        raise MillraceError(f"the dac_dnl guard of {guard['dac_dnl']:g} LSB leaves no DNL for the DAC unit "
                            f"within the row's {row['min']:g} to {row['max']:g} LSB")
    return target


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

    def progress(done, total, job):
        out(f"size: DAC Monte Carlo run {done} of {total} ({job.name}), {total - done} left, "
            f"{time.monotonic() - start:.0f} s", flush=True)
    spreads = dac.sweep(grid, law["i_unit"], i_ref, found, corners, jobs=jobs, folder=folder, progress=progress)
    greatest, where = dac.greatest_spread(spreads, corners)
    _, entries, rows = dac.choose(dict(zip(grid, greatest)), law, i_ref, fixed, settings["dac_target"])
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
    if dnl > settings["dac_target"]:
        problems.append(f"the DAC unit's 3-sigma DNL of {dnl:.4f} LSB is over the {settings['dac_target']:g} LSB "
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
    held = constraints(rows, settings["guard"], settings["rules"]["least_step"], settings["stretch"])
    settings["dac_target"] = dnl_target(rows, settings["guard"])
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


# row name of each held figure, for messages
ROW_OF = {figure: name for name, (figure, _) in ROWS.items()} | {"dc": "saturation", "zt_top_dbohm": "zt_max_code",
                                                                  "zt_range_db": "gain range"}


def _misses(margin, held, figures=None, corners=None, skip=()):
    """Each missed constraint of the first candidate but those in skip, the largest normalised shortfall first."""
    found = []
    for figure, value in margin.items():
        if value[0] >= 0 or figure in skip:
            continue
        where = f" at {_where(figures, figure, held[figure][0], corners)}" if figures is not None else ""
        found.append((-value[0], f"{ROW_OF[figure]}: {figure} {held[figure][0]} {held[figure][1]:g} missed by "
                                 f"{-value[0] * SCALE[figure]:.4g}{where}"))
    return [text for _, text in sorted(found, key=lambda item: -item[0])]


def best_figure(figure, held, margin):
    """The figure that a normalised margin stands for."""
    kind, bound = held[figure]
    return bound + margin * SCALE[figure] if kind == "min" else bound - margin * SCALE[figure]


def infeasible(problem, margin, figures, corners, closing="Nothing was written."):
    """Message of a search that found no candidate meeting every constraint.

    Rows that no candidate met come first, each with the best figure of
    every candidate evaluated, and the best candidate's other shortfalls
    follow, the largest first.
    """
    held = problem.held
    never = [figure for figure, best in sorted(problem.best.items(), key=lambda item: item[1]) if best < 0]
    others = _misses(margin, held, figures, corners, skip=never)
    if not never:
        return ("the search found no candidate that meets every constraint, and the best misses "
                + "; ".join(others) + ". " + closing)
    text = (f"the specification is infeasible for the tool: no candidate of {problem.evaluations} met "
            + "; ".join(f"{ROW_OF[figure]} ({figure} {held[figure][0]} {held[figure][1]:g}, best "
                        f"{best_figure(figure, held, problem.best[figure]):.4g})" for figure in never))
    if others:
        text += ". The best candidate also misses " + "; ".join(others)
    return text + ". " + closing


def figure_table(corners, worst):
    lines = ["| corner | " + " | ".join(name for name, _ in RECORDED) + " |",
             "|---|" + "---|" * len(RECORDED)]
    for index, corner in enumerate(corners):
        lines.append(f"| {corner.name} | " + " | ".join(f"{worst[name][index]:.4g}" for name, _ in RECORDED) + " |")
    return lines


def range_lines(corners, figures, candidate=0):
    """Table of code 0 and code 15 transimpedance and their range at each corner, the worst of both cases."""
    least = np.asarray(figures["zt_every_dbohm"])[:, candidate, list(figures["codes"]["zt"]).index(0)]
    top = np.asarray(figures["zt_top_dbohm"])[:, candidate]
    spread = np.asarray(figures["zt_range_db"])[:, candidate]
    lines = ["| corner | code 0 dBOhm | code 15 dBOhm | range dB |", "|---|---|---|---|"]
    for index, corner in enumerate(corners):
        lines.append(f"| {corner.name} | {np.nanmin(least[index]):.2f} | {np.nanmin(top[index]):.2f} "
                     f"| {np.nanmin(spread[index]):.2f} |")
    return lines


def law_lines(corners, figures, design, corner="tt", candidate=0):
    """Transimpedance of every code at one corner without the mean photocurrent, each step, the least and the largest.

    figures must hold every code, as core.evaluate gives them by default.
    """
    names = [entry.name for entry in corners]
    if corner not in names:
        raise MillraceError(f"the specification has no corner {corner} for the gain law")
    codes = list(figures["codes"]["zt"])
    if codes != list(range(core.CODES)):
        raise MillraceError("the gain law needs the transimpedance of every code")
    zt = np.asarray(figures["zt_every_dbohm"])[names.index(corner), candidate, :, 0]
    steps = np.diff(zt)
    currents = core.idac({key: value[candidate:candidate + 1] for key, value in design.items()})[0]
    lines = ["| code | idac uA | zt dBOhm | step dB |", "|---|---|---|---|"]
    for code in codes:
        step = f"{steps[code - 1]:.3f}" if code else ""
        lines.append(f"| {code} | {currents[code] * 1e6:.2f} | {zt[code]:.2f} | {step} |")
    least, largest = int(np.argmin(steps)), int(np.argmax(steps))
    lines += ["", f"Least step {steps[least]:.3f} dB (code {least} to {least + 1}), largest {steps[largest]:.3f} dB "
              f"(code {largest} to {largest + 1}), at {corner} without the mean photocurrent."]
    return lines


def run_search(problem, generations, recombination, progress=None, first_only=False):
    """The search of the settings on every core, and its time in s."""
    found = problem.settings["search"]
    pool = worker_pool(problem, spice.cores())
    problem.pool = pool
    start = time.monotonic()
    try:
        result = search(problem, generations, int(found["population"]), int(found["seed"]),
                        int(found["polish_limit"]), progress, found["strategy"], recombination,
                        first_only=first_only)
    finally:
        problem.pool = None
        if pool is not None:
            pool.close()
            pool.join()
    return result, time.monotonic() - start


def judge(problem, found, corners):
    """The result's design, its figures and margins at every code, and the message of a miss or None.

    A result that misses at the search's codes is reported as the search
    saw it; one that meets them is evaluated at every code.
    """
    design = design_from_codes(found.codes[:, None], problem.base, problem.variables)
    figures = problem.evaluate(design)
    margin = margins(figures, problem.held)
    whole = problem.evaluate(design, every=True)
    if any(value[0] < 0 for value in margin.values()):
        text = infeasible(problem, margin, figures, corners, closing="")
        return design, whole, margins(whole, problem.held), text.strip()
    margin = margins(whole, problem.held)
    misses = _misses(margin, problem.held, whole, corners)
    if misses:
        return design, whole, margin, (
            f"the best candidate meets every constraint at the search's {_code_list(problem.codes)} but misses at "
            f"{_code_list(range(core.CODES))}: " + "; ".join(misses) + ". Add the codes to search.codes.")
    return design, whole, margin, None


def held_lines(held, margin, figures, corners):
    lines = ["| figure | bound held | least margin | worst at |", "|---|---|---|---|"]
    for figure, (kind, bound) in held.items():
        lines.append(f"| {figure} | {kind} {bound:.4g} | {margin[figure][0] * SCALE[figure]:.4g} "
                     f"| {_where(figures, figure, kind, corners)} |")
    return lines


def variable_lines(variables, design):
    lines = ["| variable | value |", "|---|---|"]
    for variable in variables:
        lines.append(f"| {variable.name} | {float(design[variable.keys[0]][0]):.6g} |")
    return lines


def candidate_lines(corners, problem, design, figures, margin):
    """A candidate's constraints, worst figure and gain range at each corner, gain law and variables."""
    lines = held_lines(problem.held, margin, figures, corners)
    lines += ["", "Worst figure at each corner:", ""] + figure_table(corners, corner_figures(figures))
    lines += ["", "Gain range at each corner:", ""] + range_lines(corners, figures)
    lines += ["", "Gain law:", ""] + law_lines(corners, figures, design)
    lines += ["", "Variables:", ""] + variable_lines(problem.variables, design)
    return lines


def infeasible_text(corners, problem, design, figures, margin, message, found):
    """Report of a search that ended without a candidate meeting every constraint: its best candidate."""
    first = "none" if found.first_feasible is None else f"generation {found.first_feasible}"
    lines = ["# Sizing report: no candidate met every constraint", "",
             f"Written by {GENERATOR}. The sizes file was not written. {message}", "",
             f"Candidates evaluated: {problem.evaluations}; first candidate meeting every constraint: {first}. "
             f"The best candidate below is the search's result, evaluated at {_code_list(range(core.CODES))}, "
             "each figure the worst of the cases without and with the mean photocurrent.", "",
             "## Best candidate", ""]
    lines += candidate_lines(corners, problem, design, figures, margin)
    return "\n".join(lines) + "\n"


def bisect_bound(feasible, low, high, resolution):
    """Highest bound from low to high at which feasible(bound) holds, found to within resolution.

    high is tried first and returned where it holds; low is tried next and
    None returned where it fails. Between them the interval is halved
    until it is no wider than resolution. Feasibility is taken to hold at
    every bound below one where it holds. Returns the bound and the trials
    as (bound, feasible) in the order run.
    """
    if not high > low or not resolution > 0:
        raise MillraceError(f"the bisection needs a low bound below the high one and a resolution above zero, "
                            f"got {low:g}, {high:g} and {resolution:g}")
    trials = []

    def trial(bound):
        result = feasible(bound)
        if not isinstance(result, bool):
            raise MillraceError(f"the feasibility at {bound:g} was not decided: {result!r}")
        trials.append((bound, result))
        return result

    if trial(high):
        return high, trials
    if not trial(low):
        return None, trials
    while high - low > resolution + 1e-9:
        middle = round((low + high) / 2, 6)
        if trial(middle):
            low = middle
        else:
            high = middle
    return low, trials


def _code_list(codes):
    codes = list(codes)
    if codes == list(range(core.CODES)):
        return f"every code 0 to {core.CODES - 1}"
    return "codes " + ", ".join(str(code) for code in codes[:-1]) + f" and {codes[-1]}" if len(codes) > 1 \
        else f"code {codes[0]}"


def sized_devices(committed, design):
    """The committed sizes with every device entry of a one-candidate design written in.

    Keys of the design that name no device of the sizes, such as the gain
    law or a study's own variables, are left out.
    """
    sized = {cell: {name: dict(entry) for name, entry in devices.items()} for cell, devices in committed.items()}
    for key, values in design.items():
        cell, name, field = (key.split(".") + ["", ""])[:3]
        if field in ("w", "l", "nf") and name in sized.get(cell, {}):
            sized[cell][name][field] = int(values[0]) if field == "nf" else float(values[0])
    return sized


def size(config=CONFIG_FILE, settings_path=SETTINGS_FILE, sizes_path=None, conditions_path=None,
         report_path=REPORT_FILE, folder=None, generations=None, out=print):
    """Size the front end for least area and write the sizes file and the report."""
    from . import bench, sizes
    sizes_path = Path(sizes_path or sizes.SIZES_FILE)
    conditions_path = Path(conditions_path or bench.CONDITIONS_FILE)
    settings, corners, rows, held, conditions, committed, law, tables = _setup(
        config, settings_path, sizes_path, conditions_path, folder)
    search_settings = settings["search"]
    variables = settings["variables"]
    # a generation count given on the command line makes one part at the first recombination
    if generations is None:
        generations, recombination = search_settings["generations"], search_settings["recombination"]
    else:
        generations, recombination = (int(generations),), search_settings["recombination"][:1]
    base = core.design_from_sizes(committed, law)
    unit, fixed, i_ref = dac_weighing(committed, conditions)
    problem = Problem(base, tables, conditions, held, settings, dac=(unit, fixed, i_ref))

    # one model evaluation, timed for the generation count once the tables are loaded
    base_codes = codes_from_design(base, variables)[:, None]
    problem.assess(base_codes)
    start = time.monotonic()
    problem.assess(base_codes)
    single = time.monotonic() - start
    population = int(search_settings["population"]) * len(variables)
    start = time.monotonic()
    problem.assess(np.tile(base_codes, (1, population)))
    whole = time.monotonic() - start
    out(f"size: one model evaluation {single * 1e3:.0f} ms, a population of {population} {whole:.1f} s on one "
        f"core, {sum(generations)} generations on {spice.cores()} cores")

    def progress(label, total, kind, value, elapsed):
        state = f"least area {value:.0f} um2" if kind == "area" else \
            f"no candidate meets every constraint yet, least shortfall {value:.4f}"
        out(f"size: {label}{f' of {total}' if total else ''}, {state}, {elapsed:.0f} s", flush=True)

    # The search weighs the DAC's area with the unit of the sizes file, and
    # the unit is sized after it at the law it chose. Where that unit
    # differs, the search runs again with it, so that one run ends where a
    # second would start.
    for search_pass in range(1, DAC_PASSES + 1):
        if search_pass > 1:
            problem = Problem(base, tables, conditions, held, settings, dac=(unit, fixed, i_ref))
        found, elapsed = run_search(problem, generations, recombination, progress)
        design, figures, margin, message = judge(problem, found, corners)
        if message:
            where = Path(report_path).with_name(INFEASIBLE_NAME)
            _atomic_write(where, infeasible_text(corners, problem, design, figures, margin, message, found))
            raise MillraceError(f"{message} The sizes file was not written; the best candidate's figures at "
                                f"every corner are in {where}.")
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

    sized = sized_devices(committed, design)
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
    before = float(design_area(base)[0]) + dac.dac_area(committed[dac.CELL])
    # the result against the sizes the search started from, which a search
    # without the stretch rows wrote where stretch.zt_max_code was false
    compared = {"result": (recorded["area_um2"], figures),
                "sizes file it started from": (before, problem.evaluate(base, every=True))}
    search_figures = {"single": single, "whole": whole, "generations": generations,
                      "recombination": recombination, "elapsed": elapsed,
                      "passes": search_pass, "first_feasible": found.first_feasible,
                      "polish_rounds": found.polish_rounds, "figures": figures, "compared": compared}
    report = report_text(corners, worst, recorded, held, margin, problem, search_figures, rows, base, design,
                         dac_rows, settings)
    _atomic_write(report_path, report)
    _atomic_write(sizes_path, text)
    out("\n".join(figure_table(corners, worst)))
    out(f"size: area {recorded['area_um2']:.0f} um2 with the DAC against {before:.0f} um2 before, "
        f"{problem.evaluations} candidates in {elapsed:.0f} s of the last search, first feasible candidate in "
        f"generation {found.first_feasible}, {found.polish_rounds} polish rounds, sizes written to {sizes_path}, "
        f"report to {report_path}")


REACH_FILE = ROOT / "build" / "size" / "reach.md"
INFEASIBLE_NAME = "infeasible.md"


def reach(low, config=CONFIG_FILE, settings_path=SETTINGS_FILE, sizes_path=None, conditions_path=None,
          report_path=REACH_FILE, folder=None, resolution=0.25, out=print, problem_class=None, conditions=None,
          label="present core", high=None, writer=f"{GENERATOR} --reach"):
    """Best zt_max_code limit that the search can hold with the gain range, by bisection from low up to the row's.

    Each trial holds the transimpedance of code 15 at the trial limit
    plus its guard and the range at the trial limit less the zt_min_code
    limit, and searches with the settings until the first candidate that
    meets every constraint. Nothing of the sizes file is changed: the
    report and the sizes of the best feasible trial go beside it.
    problem_class and conditions let a study put another circuit or
    bias under the same search, and high lets it go on below a limit
    that an earlier bisection found out of reach.
    """
    from . import bench, sizes
    sizes_path = Path(sizes_path or sizes.SIZES_FILE)
    conditions_path = Path(conditions_path or bench.CONDITIONS_FILE)
    settings, corners, rows, _, found_conditions, committed, law, tables = _setup(
        config, settings_path, sizes_path, conditions_path, folder)
    conditions = found_conditions if conditions is None else conditions
    problem_class = problem_class or Problem
    settings["stretch"] = dict(settings["stretch"], zt_max_code=True)
    range_codes(settings, settings_path)
    limit = float(rows["zt_max_code"]["min"])
    high = limit if high is None else float(high)
    if not low < high <= limit:
        raise MillraceError(f"the bisection starts below the zt_max_code limit of {limit:g} dBOhm and ends at or "
                            f"below it, got {low:g} and {high:g}")
    base = core.design_from_sizes(committed, law)
    unit, fixed, i_ref = dac_weighing(committed, found_conditions)
    generations, recombination = settings["search"]["generations"], settings["search"]["recombination"]
    records = {}

    def feasible(bound):
        held = constraints(rows, settings["guard"], settings["rules"]["least_step"], settings["stretch"], top=bound)
        problem = problem_class(base, tables, conditions, held, settings, dac=(unit, fixed, i_ref))

        def progress(label_now, total, kind, value, elapsed):
            if label_now.endswith("0") or kind == "area":
                out(f"reach {bound:g}: {label_now} of {total}, {kind} {value:.4f}, {elapsed:.0f} s", flush=True)
        found, elapsed = run_search(problem, generations, recombination, progress, first_only=True)
        design, figures, margin, message = judge(problem, found, corners)
        records[bound] = dict(problem=problem, found=found, elapsed=elapsed, design=design, figures=figures,
                              margin=margin, message=message)
        out(f"reach: limit {bound:g} dBOhm {'held' if message is None else 'not held'}, "
            f"{problem.evaluations} candidates, {elapsed:.0f} s" + (f". {message}" if message else ""), flush=True)
        return message is None

    best, trials = bisect_bound(feasible, float(low), high, resolution)
    lines = [f"# Gain range reach: {label}", "",
             f"Written by {writer}. Each trial holds zt_max_code at the trial limit plus its guard of "
             f"{settings['guard']['zt_max_code']:g} dB at every corner and the gain range, code 15 less code 0, at "
             f"the trial limit less the zt_min_code limit of {rows['zt_min_code']['min']:g} dBOhm, besides every "
             f"other constraint. A trial searches until its first candidate that meets every constraint "
             f"(at most {' then '.join(str(count) for count in generations)} generations), so the area below is "
             f"that candidate's, not the least. Bisection from {low:g} to {high:g} dBOhm to {resolution:g} dB.", "",
             "| trial | limit dBOhm | held | candidates | first feasible generation | area um2 | supply current mA "
             "| least code 15 dBOhm | least range dB | time s |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for number, (bound, held_now) in enumerate(trials, start=1):
        record = records[bound]
        figures = record["figures"]
        area_now = float(record["problem"].area(record["design"])[0])
        lines.append(f"| {number} | {bound:g} | {'yes' if held_now else 'no'} | {record['problem'].evaluations} "
                     f"| {record['found'].first_feasible if record['found'].first_feasible is not None else 'none'} "
                     f"| {area_now:.0f} | {float(np.nanmax(figures['idd_ma'][:, 0])):.3f} "
                     f"| {float(np.nanmin(figures['zt_top_dbohm'][:, 0])):.2f} "
                     f"| {float(np.nanmin(figures['zt_range_db'][:, 0])):.2f} | {record['elapsed']:.0f} |")
    lines.append("")
    lines.append(f"Best limit held: {best:g} dBOhm." if best is not None else
                 f"Not even {low:g} dBOhm was held.")
    lines += ["", "Misses of the best candidate of each trial that was not held:", ""]
    lines += [f"- {bound:g} dBOhm: {records[bound]['message']}" for bound, held_now in trials if not held_now]
    # the feasible trial, the least limit that was not held and the highest limit
    failed = sorted(bound for bound, held_now in trials if not held_now)
    shown = [(f"Best feasible trial, limit {best:g} dBOhm", best)] if best is not None else []
    shown += [(f"Best candidate at {bound:g} dBOhm, not held", bound) for bound in dict.fromkeys(failed[:1] + failed[-1:])]
    for title, bound in shown:
        record = records[bound]
        lines += ["", f"## {title}", ""]
        if record["message"]:
            lines += [record["message"], ""]
        lines += candidate_lines(corners, record["problem"], record["design"], record["figures"], record["margin"])
    _atomic_write(report_path, "\n".join(lines) + "\n")
    if best is not None:
        record = records[best]
        design = record["design"]
        sized_law = {key: float(design[f"gain_code.{key}"][0]) for key in ("i_bleed", "i_unit")}
        sized = sized_devices(committed, design)
        sized[dac.CELL] = dac.devices(unit["w"], unit["l"], sized_law, i_ref, fixed)
        header = ["# " + "-" * 76, "# reach.sizes.toml              Sizes of the best feasible bisection trial",
                  "# " + "-" * 76,
                  f"# Generated by {GENERATOR} --reach ({label}, limit {best:g} dBOhm). A study result, not the",
                  "# committed design; the DAC unit is that of the sizes file it started from."]
        _atomic_write(Path(report_path).with_name("reach.sizes.toml"),
                      sizes.dumps(sized, sized_law, {}, header))
    out(f"reach: best zt_max_code limit held {best if best is not None else 'none'} dBOhm after {len(trials)} "
        f"trials, report in {report_path}")
    return best, trials


def report_text(corners, worst, recorded, held, margin, problem, found, rows, base, design, dac_rows, settings):
    search_settings = settings["search"]
    first = found["first_feasible"]
    lines = ["# Sizing report", "",
             f"Written by {GENERATOR}. Estimated area {recorded['area_um2']:.1f} um2 with the gain DAC, of which "
             f"the DAC {recorded['area_um2'] - float(design_area(design)[0]):.1f} um2 (the sizes it started "
             f"from: {float(design_area(base)[0]):.1f} um2 without the DAC).", "",
             "## Search", "",
             f"- one model evaluation: {found['single'] * 1e3:.0f} ms; a population of "
             f"{int(search_settings['population']) * len(problem.variables)}: {found['whole']:.1f} s",
             f"- generations: {' then '.join(f'{count} at a recombination of {rate:g}' for count, rate in zip(found['generations'], found['recombination']))}, "
             f"strategy {search_settings['strategy']}, candidates evaluated: {problem.evaluations}, "
             f"time: {found['elapsed']:.0f} s (the last search)",
             "- first candidate meeting every constraint: " + (f"generation {first}" if first is not None else
                                                               "none in the evolution"),
             f"- polish: {found['polish_rounds']} rounds, until no neighbour improved",
             f"- searches: {found['passes']}, each weighing the DAC with the unit that the one before chose, the "
             "first with the unit of the sizes file",
             f"- codes the search held: {_code_list(problem.codes)} for every figure of the response, "
             f"{_code_list(problem.step_codes)} for the gain steps and {_code_list(core.CM_CODES)} for the "
             "common-mode loops, each without and with the mean photocurrent (the common-mode loops without it)",
             "", "## Constraints", "",
             f"Least margin of the result over {_code_list(range(core.CODES))} and the {len(corners)} corners.", "",
             "| figure | bound held | least margin |", "|---|---|---|"]
    for figure, (kind, bound) in held.items():
        lines.append(f"| {figure} | {kind} {bound:.4g} | {margin[figure][0] * SCALE[figure]:.4g} |")
    lines += ["", "## Rows the tool does not hold", ""]
    lines += [f"- {name}: {reason}" for name, reason in REPORTED.items()
              if name in rows and not (name == "zt_max_code" and "zt_top_dbohm" in held)]
    lines += ["", "## Gain range", "",
              "Transimpedance at codes 0 and 15 and their difference, the worst of the cases without and with the "
              "mean photocurrent." + (" The search held zt_max_code and the range (section Constraints)."
                                      if "zt_top_dbohm" in held else
                                      " The search held neither; design/sizing.toml sets stretch.zt_max_code = "
                                      "false."), ""]
    lines += range_lines(corners, found["figures"])
    lines += ["", "| sizes | area um2 with the DAC | worst supply current mA | least code 15 dBOhm | least range dB |",
              "|---|---|---|---|---|"]
    for title, (found_area, figures) in found["compared"].items():
        lines.append(f"| {title} | {found_area:.1f} | {float(np.nanmax(figures['idd_ma'][:, 0])):.4g} "
                     f"| {float(np.nanmin(figures['zt_top_dbohm'][:, 0])):.2f} "
                     f"| {float(np.nanmin(figures['zt_range_db'][:, 0])):.2f} |")
    lines += ["", "## Gain law at tt", ""] + law_lines(corners, found["figures"], design)
    lines += ["", "## Worst figure at each corner", "",
              f"Worst of {_code_list(range(core.CODES))}, without and with the mean photocurrent; the gain steps "
              f"between every pair of neighbouring codes; the common-mode loops at {_code_list(core.CM_CODES)} "
              "without it.", ""]
    lines += figure_table(corners, worst)
    lines += ["", "## Variables", ""] + variable_lines(problem.variables, design)
    dac_settings = settings["dac"]
    lines += ["", "## Gain DAC unit", "",
              f"Relative current spread of {dac_settings['samples']} units of each size with the kit's mismatch "
              f"(seed {dac_settings['seed']}), the greatest over the corners of the dac_dnl row, and the 3-sigma "
              f"DNL of the worst code step that follows. The least area within {settings['dac_target']:g} LSB "
              "(the row's limit less its guard) is chosen.", "",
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
    figures = core.evaluate(design, tables, conditions, settings)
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
    out("\n".join(["", "Gain law at tt:"] + law_lines(corners, figures, design)))
    if problems:
        raise CheckFailed(f"{sizes_path}: " + "; ".join(problems))
    out(f"size --check: {sizes_path} meets every constraint at {len(corners)} corners and "
        f"{_code_list(range(core.CODES))} (common-mode loops at {_code_list(core.CM_CODES)}), and its "
        f"{sum(isinstance(value, dict) for value in recorded.values())} recorded corners agree with the model")
