# -----------------------------------------------------------------------------
# agreement.py                   Datasheet figures against the sign-off benches
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats

from millrace import ROOT, MillraceError, sheet, spice

HERE = Path(__file__).resolve().parent
REPORT_FILE = HERE / "agreement.md"
SIGNOFF_RUNS = ROOT / "build" / "studies" / "datasheet"

CODES = 16
SAMPLES = 20
CORNER = "tt"
MISMATCH_CORNER = "tt_mm"

# datasheet parameter of each bench, nominal and with samples
NOMINAL = {"frontend": "frontend", "loop": "loop", "dac": "dac", "settle": "settle"}
MISMATCH = {"frontend": "frontend_mc", "loop": "loop_mc", "dac": "dac_mc"}
CHARACTERISATION = ("spectra", "step", "supply")
PARAMETERS = (*NOMINAL.values(), *MISMATCH.values(), *CHARACTERISATION)

# mean test in standard errors, two-sided confidence of the spread test
MEAN_ERRORS = 3.0
SPREAD_CONFIDENCE = 0.99

# characterisation points
EDGE_CODES = (0, CODES - 1)
F_ZT = 1e6
NOISE_BAND = (1e3, 200e6)
STEP_CURRENT = 1e-6
STEP_TIME = 2e-9
STEP_WINDOW = 2e-9
SENSE_FREQUENCY = 1e3
SENSE_PHASE = 180.0
SUPPLY_TEMPERATURE = 27
SUPPLY_VOLTAGE = 1.8
RIPPLE_FREQUENCY = 1e6
RIPPLE_PERIODS = 4
RIPPLE_DECK = "supply_rejection"
RIPPLE_FOLDER = "supply_rejection_tt"

# resolutions of the characterisation points
ZT_RESOLUTION = 0.05
NOISE_RESOLUTION = 0.005
CURRENT_RESOLUTION = 0.01
STEP_RESOLUTION = 0.1
PHASE_RESOLUTION = 5.0
RIPPLE_RESOLUTION = 0.5

# The rows carry 6 significant digits, so a grid point is matched within
# this fraction of its frequency.
GRID_TOLERANCE = 1e-6

# fit of the supply ripple: the output amplitudes of the two halves of the
# window, and the rms residual against the amplitude
SETTLED = 1e-3
RESIDUAL = 0.01


# =============================================================================
# Comparisons
# =============================================================================

@dataclass(frozen=True)
class Point:
    difference: float
    bound:      float
    agrees:     bool


@dataclass(frozen=True)
class Means:
    difference: float
    bound:      float
    agrees:     bool


@dataclass(frozen=True)
class Spreads:
    ratio:  float
    low:    float
    high:   float
    agrees: bool


def _finite(*values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MillraceError(f"{value!r} is not a finite number")


def compare_point(datasheet, signoff, absolute=None, relative=None):
    """Datasheet value less sign-off value, within an absolute resolution or one relative to sign-off."""
    if (absolute is None) == (relative is None):
        raise MillraceError("a point takes either an absolute or a relative resolution")
    resolution = absolute if absolute is not None else relative
    _finite(datasheet, signoff, resolution)
    if resolution <= 0:
        raise MillraceError(f"resolution {resolution} is not above zero")
    if relative is not None and signoff == 0:
        raise MillraceError("a relative resolution needs a sign-off value other than zero")
    bound = absolute if absolute is not None else relative * abs(signoff)
    difference = datasheet - signoff
    return Point(difference, bound, abs(difference) <= bound)


def sample_statistics(values):
    """Count, mean and standard deviation (n - 1) of a sample set."""
    numbers = np.asarray(values, float)
    if numbers.ndim != 1 or numbers.size < 2:
        raise MillraceError(f"{numbers.size} samples, a spread needs at least two")
    if not np.all(np.isfinite(numbers)):
        raise MillraceError("a sample is not a finite number")
    return numbers.size, float(numbers.mean()), float(numbers.std(ddof=1))


def compare_means(first, second, errors=MEAN_ERRORS):
    """Difference of the means within the given number of standard errors of that difference."""
    count_first, mean_first, sigma_first = sample_statistics(first)
    count_second, mean_second, sigma_second = sample_statistics(second)
    error = math.sqrt(sigma_first**2 / count_first + sigma_second**2 / count_second)
    if error == 0:
        raise MillraceError("neither sample set has any spread, so the samples are not mismatch samples")
    difference = mean_first - mean_second
    bound = errors * error
    return Means(difference, bound, abs(difference) <= bound)


def compare_spreads(first, second, confidence=SPREAD_CONFIDENCE):
    """Ratio of the standard deviations within the two-sided F bounds of (n1 - 1, n2 - 1) degrees of freedom.

    The bounds are the square roots of the F quantiles, since F is the ratio
    of the variances.
    """
    count_first, _, sigma_first = sample_statistics(first)
    count_second, _, sigma_second = sample_statistics(second)
    if sigma_first == 0 and sigma_second == 0:
        raise MillraceError("neither sample set has any spread, so the samples are not mismatch samples")
    tail = (1 - confidence) / 2
    low = math.sqrt(stats.f.ppf(tail, count_first - 1, count_second - 1))
    high = math.sqrt(stats.f.ppf(1 - tail, count_first - 1, count_second - 1))
    ratio = sigma_first / sigma_second if sigma_second > 0 else math.inf
    return Spreads(ratio, low, high, low <= ratio <= high)


def worst_step(steps):
    """Index and value of the step of greatest magnitude, the one nearest a symmetric DNL limit."""
    numbers = np.asarray(steps, float)
    if numbers.ndim != 1 or not numbers.size:
        raise MillraceError("no DNL steps")
    if not np.all(np.isfinite(numbers)):
        raise MillraceError("a DNL step is not a finite number")
    index = int(np.argmax(np.abs(numbers)))
    return index, float(numbers[index])


def _curve(name, axis, *arrays):
    numbers = [np.asarray(array, float) for array in arrays]
    if any(array.ndim != 1 for array in numbers) or len({array.size for array in numbers}) != 1:
        raise MillraceError(f"{name}: the columns are not of one length")
    if numbers[0].size < 2:
        raise MillraceError(f"{name}: {numbers[0].size} points, at least two are needed")
    if not all(np.all(np.isfinite(array)) for array in numbers):
        raise MillraceError(f"{name}: a value is not a finite number")
    if np.any(np.diff(numbers[0]) <= 0):
        raise MillraceError(f"{name}: the {axis} do not rise")
    return numbers


def band_noise(frequencies, density, low, high):
    """RMS of a noise density from low to high, by trapezoids of the power density linear in frequency.

    The band starts on a grid point. Where high lies between two grid points,
    the density at high is interpolated in log-log between them and the last
    trapezoid ends at high.
    """
    frequency, density = _curve("noise", "frequencies", frequencies, density)
    _finite(low, high)
    if not 0 < low < high:
        raise MillraceError(f"noise: the band {low:g} to {high:g} Hz does not rise from above zero")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MillraceError("noise: a frequency or density is at or below zero")

    on_low = np.flatnonzero(np.abs(frequency / low - 1) <= GRID_TOLERANCE)
    if on_low.size != 1:
        raise MillraceError(f"noise: the grid holds no point at {low:g} Hz")
    reach = np.flatnonzero(frequency >= high * (1 - GRID_TOLERANCE))
    if not reach.size:
        raise MillraceError(f"noise: the grid ends at {frequency[-1]:g} Hz, short of {high:g} Hz")
    start, top = int(on_low[0]), int(reach[0])
    if top <= start:
        raise MillraceError(f"noise: the grid holds no interval from {low:g} to {high:g} Hz")

    if abs(frequency[top] / high - 1) <= GRID_TOLERANCE:
        density_high = density[top]
    else:
        below = top - 1
        fraction = math.log(high / frequency[below]) / math.log(frequency[top] / frequency[below])
        density_high = math.exp(math.log(density[below])
                                + fraction * (math.log(density[top]) - math.log(density[below])))
    band = np.append(frequency[start:top], high)
    power = np.append(density[start:top], density_high) ** 2
    return math.sqrt(float(np.sum(np.diff(band) * (power[1:] + power[:-1]) / 2)))


def settled_step(times, values, step_time=STEP_TIME, window=STEP_WINDOW):
    """Mean over the last window less the mean before the step."""
    time, value = _curve("step", "times", times, values)
    if time[-1] - window < step_time:
        raise MillraceError(f"step: the waveform ends at {time[-1]:g} s, short of the step and its final window")
    before = value[time < step_time]
    final = value[time >= time[-1] - window]
    if before.size < 2 or final.size < 2:
        raise MillraceError("step: fewer than two points before the step or in the final window")
    step = float(final.mean() - before.mean())
    if step == 0:
        raise MillraceError("step: the output does not move")
    return step


@dataclass(frozen=True)
class Sense:
    step:      float
    phase:     float
    falls:     bool
    inverting: bool
    agrees:    bool


def step_sense(step, phase, expected=SENSE_PHASE, resolution=PHASE_RESOLUTION):
    """The output must fall for current drawn out of inp, and the low-frequency phase lie near 180 deg."""
    _finite(step, phase)
    if step == 0:
        raise MillraceError("a step of zero has no sense")
    offset = (phase - expected + 180) % 360 - 180
    falls = step < 0
    inverting = abs(offset) <= resolution
    return Sense(step, phase, falls, inverting, falls and inverting)


def sine_amplitude(times, values, frequency):
    """Amplitude and rms residual of a least-squares fit of offset, drift, sine and cosine at frequency."""
    time, value = _curve("ripple", "times", times, values)
    angle = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), time - time.mean(), np.sin(angle), np.cos(angle)])
    weights, *_ = np.linalg.lstsq(basis, value, rcond=None)
    residual = value - basis @ weights
    return float(math.hypot(weights[2], weights[3])), float(np.sqrt(np.mean(residual**2)))


@dataclass(frozen=True)
class Ripple:
    gain_db:  float
    output:   float
    supply:   float
    residual: float
    halves:   float


def ripple_gain(times, output, supply, frequency=RIPPLE_FREQUENCY, periods=RIPPLE_PERIODS):
    """20 log10 of the output amplitude over the supply amplitude, fitted over the last whole periods.

    The grid must be uniform with a whole number of points a period. The
    output amplitude of each half of the window is fitted too, and the two
    must agree within SETTLED, so that the start of the sine has died away.
    """
    time, output, supply = _curve("ripple", "times", times, output, supply)
    _finite(frequency)
    if periods < 2 or periods % 2:
        raise MillraceError(f"ripple: {periods} periods do not split into two halves")
    steps = np.diff(time)
    if steps.max() - steps.min() > 1e-6 * steps.mean():
        raise MillraceError("ripple: the time grid is not uniform")
    per_period = round(1 / (frequency * steps.mean()))
    if per_period < 20 or abs(per_period * frequency * steps.mean() - 1) > 1e-6:
        raise MillraceError("ripple: the grid does not hold a whole number of 20 or more points a period")
    size = periods * per_period
    if time.size <= size:
        raise MillraceError(f"ripple: {time.size} points, fewer than the {periods} periods of the fit")

    window = slice(time.size - size, None)
    output_amplitude, residual = sine_amplitude(time[window], output[window], frequency)
    supply_amplitude, supply_residual = sine_amplitude(time[window], supply[window], frequency)
    if output_amplitude == 0 or supply_amplitude == 0:
        raise MillraceError("ripple: the output or the supply holds no sine")
    if residual > RESIDUAL * output_amplitude or supply_residual > RESIDUAL * supply_amplitude:
        raise MillraceError(f"ripple: the fit leaves more than {RESIDUAL:.0%} of the amplitude, so the waveform "
                            f"is not a sine at {frequency:g} Hz")
    half = size // 2
    first, _ = sine_amplitude(time[-size:-half], output[-size:-half], frequency)
    second, _ = sine_amplitude(time[-half:], output[-half:], frequency)
    halves = abs(second / first - 1)
    if halves > SETTLED:
        raise MillraceError(f"ripple: the output amplitude moves by {halves:.2%} between the halves of the fit, "
                            f"so it has not settled")
    return Ripple(20 * math.log10(output_amplitude / supply_amplitude), output_amplitude, supply_amplitude,
                  residual, halves)


# =============================================================================
# Sign-off run logs
# =============================================================================

def frontend_layout():
    keys = []
    for mean in (0, 1):
        for code in range(CODES):
            keys += [("idd_ma", mean, code), ("out_cm_v", mean, code), ("zt_dbohm", mean, code),
                     ("bw_mhz", mean, code)]
            if code > 0:
                keys.append(("gain_step_db", mean, code))
            if code == CODES - 1:
                keys.append(("zt_top_dbohm", mean, code))
            keys.append(("noise_ua", mean, code))
    return keys


def loop_layout():
    keys = [("pm_deg", mean, code) for mean in (0, 1) for code in range(CODES)]
    return keys + [("cm_loop_peak_db", code) for code in (0, CODES - 1)]


def dac_layout():
    return [("dnl_lsb", step) for step in range(CODES - 1)] + [("vctrl_margin_v",)]


def settle_layout():
    keys = [("cm_pm_deg", code, loop) for code in (0, CODES - 1) for loop in (1, 2, 3)]
    return keys + [("startup_settle_us",), ("startup_cm_v",), ("kick_settle_ns",)]


# printed figures of each bench, in print order
LAYOUTS = {"frontend": frontend_layout(), "loop": loop_layout(), "dac": dac_layout(), "settle": settle_layout()}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(.*?)\s*$")


def read_printed(text, layout, source="run.log"):
    """Every printed figure of a run log keyed by its layout entry; a missing, extra or garbled value fails."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MillraceError(f"{source}:{number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise MillraceError(f"{source}:{number}: {name} is not finite: {word!r}")
        found.append((name, value, number))

    for index, key in enumerate(layout):
        if index == len(found):
            raise MillraceError(f"{source}: {len(found)} printed values, {len(layout)} expected; "
                                f"{key[0]} {key[1:]} is missing")
        name, _, number = found[index]
        if name != key[0]:
            raise MillraceError(f"{source}:{number}: printed {name} as value {index + 1}, "
                                f"where {key[0]} {key[1:]} was expected")
    if len(found) > len(layout):
        name, _, number = found[len(layout)]
        raise MillraceError(f"{source}:{number}: {name} is printed after the {len(layout)} expected values")
    return {key: value for key, (_, value, _) in zip(layout, found)}


def read_log(path, bench):
    path = Path(path)
    if not path.is_file():
        raise MillraceError(f"{spice.where(path)} is missing, so sign-off did not run {bench} there")
    text = path.read_text(errors="replace")
    spice.check_log(text, path)
    return read_printed(text, LAYOUTS[bench], spice.where(path))


def nominal_log(folder, bench):
    return read_log(Path(folder) / f"{bench}_{CORNER}_0" / "spec" / bench / CORNER / "run.log", bench)


def sample_logs(folder, bench, samples=SAMPLES):
    """The run logs of samples 1 to samples, in order; another set of sample folders fails."""
    base = Path(folder) / f"{bench}_{CORNER}_{samples}" / "spec" / bench
    if not base.is_dir():
        raise MillraceError(f"{spice.where(base)} is missing, so sign-off did not run {bench} with samples")
    found = sorted(path.name for path in base.iterdir() if path.is_dir())
    expected = sorted(f"{CORNER}_sample_{sample}" for sample in range(1, samples + 1))
    if found != expected:
        raise MillraceError(f"{spice.where(base)} holds the runs {', '.join(found) or 'none'}, "
                            f"not {CORNER}_sample_1 to {CORNER}_sample_{samples}")
    return [read_log(base / f"{CORNER}_sample_{sample}" / "run.log", bench) for sample in range(1, samples + 1)]


# =============================================================================
# Supply ripple transient
# =============================================================================

RIPPLE_HEADER = ["time", "vout", "vsupply"]


def read_ripple(text, source="ripple.txt"):
    """Time, differential output and supply of a wrdata file with its vector names."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines or lines[0][1] != RIPPLE_HEADER:
        raise MillraceError(f"{source}: the first line is not the header {' '.join(RIPPLE_HEADER)}")
    table = sheet.number_rows(lines[1:], len(RIPPLE_HEADER), source)
    if len(table) < 2:
        raise MillraceError(f"{source}: {len(table)} rows, a waveform needs at least two")
    return table[:, 0], table[:, 1], table[:, 2]


def ripple_run(folder, code):
    """The waveforms of one code, after checking the deck's log for ngspice errors."""
    folder = Path(folder)
    log = folder / f"{RIPPLE_DECK}.log"
    if not log.is_file():
        raise MillraceError(f"{spice.where(log)} is missing, so {RIPPLE_DECK}.sp did not run there")
    spice.check_log(log.read_text(errors="replace"), log)
    path = folder / f"ripple_code_{code}.txt"
    if not path.is_file():
        raise MillraceError(f"{spice.where(path)} is missing, so the transient of code {code} wrote no rows")
    return read_ripple(path.read_text(), spice.where(path))


# =============================================================================
# Datasheet rows
# =============================================================================

def runs_at(runs, corner):
    return [run for run in runs if run.conditions.get("corner") == corner
            and run.conditions.get("cells") == "schematic"]


def nominal_run(runs, parameter):
    chosen = runs_at(runs, CORNER)
    if len(chosen) != 1:
        raise MillraceError(f"{parameter} has {len(chosen)} runs at {CORNER} on the schematic cells, not one")
    return chosen[0]


def sample_runs(runs, parameter, samples=SAMPLES):
    chosen = runs_at(runs, MISMATCH_CORNER)
    seeds = sorted(int(run.conditions.get("iterations", "0")) for run in chosen)
    if seeds != list(range(1, samples + 1)):
        raise MillraceError(f"{parameter} holds the samples {seeds} at {MISMATCH_CORNER}, not 1 to {samples}")
    return sorted(chosen, key=lambda run: int(run.conditions["iterations"]))


def column(run, name):
    if name not in run.columns:
        raise MillraceError(f"{spice.where(run.folder)} has no column {name}")
    return run.columns[name]


def derived(run, name, size):
    if name not in run.derived:
        raise MillraceError(f"the row script gave {spice.where(run.folder)} no {name}")
    values = run.derived[name]
    if len(values) != size:
        raise MillraceError(f"{spice.where(run.folder)}: {name} holds {len(values)} values, not {size}")
    return values


def row_value(run, name, **where):
    """The value of one column in the single row that matches every condition."""
    chosen = np.ones(len(column(run, name)), bool)
    for key, value in where.items():
        chosen &= column(run, key) == value
    if chosen.sum() != 1:
        raise MillraceError(f"{spice.where(run.folder)} holds {int(chosen.sum())} rows with {where}, not one")
    return float(column(run, name)[chosen][0])


def dnl_steps(run):
    """The 15 DNL steps of a dac run, step k from code k to k + 1, from rows written in code order."""
    codes = column(run, "code")
    if list(codes) != list(range(CODES)):
        raise MillraceError(f"{spice.where(run.folder)}: dac rows are not codes 0 to {CODES - 1} in order")
    return derived(run, "dac_dnl", CODES - 1)


def loop_margin(run, code, loop):
    """Margin of one common-mode loop, the row script giving one margin per row in row order."""
    margins = derived(run, "cm_loop_margin", len(column(run, "code")))
    chosen = (column(run, "code") == code) & (column(run, "loop") == loop)
    if chosen.sum() != 1:
        raise MillraceError(f"{spice.where(run.folder)} holds {int(chosen.sum())} rows of code {code} "
                            f"loop {loop}, not one")
    return float(margins[chosen][0])


def code_rows(run, code, axis, *names):
    """The columns of one code's rows, its axis rising."""
    chosen = column(run, "code") == code
    if not chosen.any():
        raise MillraceError(f"{spice.where(run.folder)} holds no rows of code {code}")
    arrays = [column(run, axis)[chosen], *[column(run, name)[chosen] for name in names]]
    if np.any(np.diff(arrays[0]) <= 0):
        raise MillraceError(f"{spice.where(run.folder)}: the {axis} of code {code} do not rise")
    return arrays


def grid_index(frequencies, frequency, source):
    """Index of the one grid point at frequency."""
    matches = np.flatnonzero(np.abs(np.asarray(frequencies) / frequency - 1) <= GRID_TOLERANCE)
    if matches.size != 1:
        raise MillraceError(f"{source}: {matches.size} grid points at {frequency:g} Hz, not one")
    return int(matches[0])


# =============================================================================
# Figures
# =============================================================================

@dataclass(frozen=True)
class NominalRow:
    figure:     str
    unit:       str
    code:       str
    datasheet:  float
    signoff:    float
    point:      Point
    resolution: str


@dataclass(frozen=True)
class SampleRow:
    figure:    str
    unit:      str
    code:      str
    datasheet: tuple
    signoff:   tuple
    means:     Means
    spreads:   Spreads


def nominal_row(figure, unit, code, datasheet, signoff, absolute=None, relative=None):
    point = compare_point(datasheet, signoff, absolute=absolute, relative=relative)
    resolution = f"{absolute:g} {unit}" if absolute is not None else f"{relative * 100:g}%"
    return NominalRow(figure, unit, code, datasheet, signoff, point, resolution)


def sample_row(figure, unit, code, datasheet, signoff):
    return SampleRow(figure, unit, code, tuple(datasheet), tuple(signoff),
                     compare_means(datasheet, signoff), compare_spreads(datasheet, signoff))


def nominal_rows(cace, signoff, chosen):
    rows = []
    if "frontend" in chosen:
        run, log = nominal_run(cace["frontend"], "frontend"), signoff["frontend"]
        rows += [
            nominal_row("Transimpedance at 1 MHz", "dBOhm", "0", row_value(run, "zt_min_code", mean=0, code=0),
                        log[("zt_dbohm", 0, 0)], absolute=0.05),
            nominal_row("Transimpedance at 1 MHz", "dBOhm", "15", row_value(run, "zt_min_code", mean=0, code=15),
                        log[("zt_top_dbohm", 0, 15)], absolute=0.05),
            nominal_row("Gain step from the code below", "dB", "8", row_value(run, "gain_step_db", mean=0, code=8),
                        log[("gain_step_db", 0, 8)], absolute=0.05),
            nominal_row("-3 dB bandwidth", "MHz", "0", row_value(run, "bandwidth", mean=0, code=0) * 1e-6,
                        log[("bw_mhz", 0, 0)], absolute=1.0),
            nominal_row("Input noise current", "uA", "0", row_value(run, "input_noise", mean=0, code=0) * 1e6,
                        log[("noise_ua", 0, 0)], relative=0.01),
            nominal_row("Supply current", "mA", "0", row_value(run, "supply_current", mean=0, code=0) * 1e3,
                        log[("idd_ma", 0, 0)], relative=0.01),
        ]
    if "loop" in chosen:
        run, log = nominal_run(cace["loop"], "loop"), signoff["loop"]
        rows += [nominal_row("Differential loop phase margin", "deg", str(code),
                             row_value(run, "phase_margin", mean=0, code=code), log[("pm_deg", 0, code)],
                             absolute=0.5) for code in (0, CODES - 1)]
    if "dac" in chosen:
        run, log = nominal_run(cace["dac"], "dac"), signoff["dac"]
        steps = dnl_steps(run)
        printed = [log[("dnl_lsb", step)] for step in range(CODES - 1)]
        worst_cace, worst_signoff = worst_step(steps), worst_step(printed)
        where = f"worst, {worst_signoff[0]} to {worst_signoff[0] + 1}"
        if worst_cace[0] != worst_signoff[0]:
            where += f" (datasheet {worst_cace[0]} to {worst_cace[0] + 1})"
        rows += [
            nominal_row("DAC DNL", "LSB", "7 to 8", float(steps[7]), log[("dnl_lsb", 7)], absolute=0.01),
            nominal_row("DAC DNL", "LSB", where, worst_cace[1], worst_signoff[1], absolute=0.01),
            nominal_row("Sink headroom", "V", "0", float(derived(run, "vctrl_headroom", 1)[0]),
                        log[("vctrl_margin_v",)], relative=0.01),
        ]
    if "settle" in chosen:
        run, log = nominal_run(cace["settle"], "settle"), signoff["settle"]
        rows += [
            nominal_row("Common-mode loop 1 phase margin", "deg", "0", loop_margin(run, 0, 1),
                        log[("cm_pm_deg", 0, 1)], absolute=0.5),
            nominal_row("Start-up settling", "us", "0", float(derived(run, "startup_settling", 1)[0]) * 1e6,
                        log[("startup_settle_us",)], relative=0.01),
            nominal_row("Kick settling", "ns", "0", float(derived(run, "kick_settling", 1)[0]) * 1e9,
                        log[("kick_settle_ns",)], relative=0.01),
        ]
    return rows


def sample_rows(cace, signoff, chosen):
    rows = []
    if "frontend_mc" in chosen:
        runs, logs = sample_runs(cace["frontend_mc"], "frontend_mc"), signoff["frontend"]
        for figure, unit, name, key, scale in (
                ("Transimpedance at 1 MHz", "dBOhm", "zt_min_code", "zt_dbohm", 1.0),
                ("-3 dB bandwidth", "MHz", "bandwidth", "bw_mhz", 1e-6),
                ("Input noise current", "uA", "input_noise", "noise_ua", 1e6),
                ("Supply current", "mA", "supply_current", "idd_ma", 1e3)):
            rows.append(sample_row(figure, unit, "0", [row_value(run, name, mean=0, code=0) * scale for run in runs],
                                   [log[(key, 0, 0)] for log in logs]))
    if "loop_mc" in chosen:
        runs, logs = sample_runs(cace["loop_mc"], "loop_mc"), signoff["loop"]
        rows.append(sample_row("Differential loop phase margin", "deg", "0",
                               [row_value(run, "phase_margin", mean=0, code=0) for run in runs],
                               [log[("pm_deg", 0, 0)] for log in logs]))
    if "dac_mc" in chosen:
        runs, logs = sample_runs(cace["dac_mc"], "dac_mc"), signoff["dac"]
        rows += [
            sample_row("DAC DNL", "LSB", "7 to 8", [float(dnl_steps(run)[7]) for run in runs],
                       [log[("dnl_lsb", 7)] for log in logs]),
            sample_row("Sink headroom", "V", "0", [float(derived(run, "vctrl_headroom", 1)[0]) for run in runs],
                       [log[("vctrl_margin_v",)] for log in logs]),
        ]
    return rows


@dataclass(frozen=True)
class CheckRow:
    figure:     str
    unit:       str
    code:       str
    datasheet:  float
    reference:  float
    source:     str
    point:      Point
    resolution: str


@dataclass
class Characterisation:
    rows:   list = field(default_factory=list)
    senses: dict = field(default_factory=dict)
    plain:  dict = field(default_factory=dict)


def check_row(figure, unit, code, datasheet, reference, source, absolute=None, relative=None):
    point = compare_point(datasheet, reference, absolute=absolute, relative=relative)
    resolution = f"{absolute:g} {unit}" if absolute is not None else f"{relative * 100:g}%"
    return CheckRow(figure, unit, str(code), datasheet, reference, source, point, resolution)


def spectrum_noise(run, code):
    """Input noise current in uA from the density rows of one code, referred as sign-off refers it, and as it stands.

    Sign-off divides the integrated output noise by the transimpedance at
    1 MHz, while the density is referred by the transimpedance at each
    frequency, so the density is first multiplied by |zt(f)| / |zt(1 MHz)|.
    """
    frequency, density, zt_db = code_rows(run, code, "frequency", "noise_density", "zt_db")
    gain = 10 ** (zt_db / 20)
    reference = gain[grid_index(frequency, F_ZT, spice.where(run.folder))]
    referred = band_noise(frequency, density * gain / reference, *NOISE_BAND) * 1e6
    return referred, band_noise(frequency, density, *NOISE_BAND) * 1e6


def low_frequency_phase(run, code):
    frequency, phase = code_rows(run, code, "frequency", "zt_deg")
    return float(phase[grid_index(frequency, SENSE_FREQUENCY, spice.where(run.folder))])


def characterisation(cace, log, ripple_folder, chosen):
    found = Characterisation()
    if "spectra" in chosen:
        run = nominal_run(cace["spectra"], "spectra")
        zt = derived(run, "zt_1mhz", CODES)
        for code in EDGE_CODES:
            found.rows.append(check_row("Transimpedance at 1 MHz, spectra", "dBOhm", code, float(zt[code]),
                                        log[("zt_dbohm", 0, code)], "sign-off zt_dbohm", absolute=ZT_RESOLUTION))
        for code in EDGE_CODES:
            referred, plain = spectrum_noise(run, code)
            found.rows.append(check_row("Input noise current from the density", "uA", code, referred,
                                        log[("noise_ua", 0, code)], "sign-off noise_ua", relative=NOISE_RESOLUTION))
            found.plain[code] = (plain, log[("noise_ua", 0, code)])
        gains = derived(run, "supply_gain_1mhz", len(EDGE_CODES))
        for index, code in enumerate(EDGE_CODES):
            ripple = ripple_gain(*ripple_run(ripple_folder, code))
            found.rows.append(check_row("Supply to differential output at 1 MHz", "dB", code, float(gains[index]),
                                        ripple.gain_db, f"{RIPPLE_DECK}.sp transient", absolute=RIPPLE_RESOLUTION))
    if "step" in chosen:
        if "spectra" not in cace:
            raise MillraceError("the sense of the step is read against the phase of the spectra run, which the "
                                "CACE run does not hold")
        run, spectra = nominal_run(cace["step"], "step"), nominal_run(cace["spectra"], "spectra")
        for code in EDGE_CODES:
            step = settled_step(*code_rows(run, code, "time", "vout_v"))
            found.rows.append(check_row("Transimpedance from the 1 uA step", "dBOhm", code,
                                        20 * math.log10(abs(step) / STEP_CURRENT), log[("zt_dbohm", 0, code)],
                                        "sign-off zt_dbohm", absolute=STEP_RESOLUTION))
            found.senses[code] = step_sense(step, low_frequency_phase(spectra, code))
    if "supply" in chosen:
        run = nominal_run(cace["supply"], "supply")
        current = row_value(run, "supply_current", code=0, temperature=SUPPLY_TEMPERATURE,
                            vdd_v=SUPPLY_VOLTAGE) * 1e3
        found.rows.append(check_row(f"Supply current at {SUPPLY_TEMPERATURE} C and {SUPPLY_VOLTAGE:g} V", "mA", 0,
                                    current, log[("idd_ma", 0, 0)], "sign-off idd_ma", relative=CURRENT_RESOLUTION))
    return found


# =============================================================================
# Report
# =============================================================================

def _number(value, digits=6):
    return f"{value:.{digits}g}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(["---"] * len(header)) + "|"]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def _verdict(agrees):
    return "yes" if agrees else "**no**"


def report(run, signoff_folder, chosen, nominal, samples, found, command, left_out):
    benches = [bench for bench in NOMINAL if NOMINAL[bench] in chosen or MISMATCH.get(bench) in chosen]
    if found.rows and "frontend" not in benches:
        benches.insert(0, "frontend")
    sides = [["Datasheet", f"CACE run {run.name} in {spice.where(run.parent)}", ", ".join(chosen)],
             ["Sign-off", f"signoff sim at tt, nominal and {SAMPLES} samples, on the schematics, "
              f"copied to {spice.where(signoff_folder)}", ", ".join(benches)]]
    if "spectra" in chosen:
        sides.append(["Second simulation", f"studies/datasheet/{RIPPLE_DECK}.sp at tt, run in "
                      f"{spice.where(Path(signoff_folder) / RIPPLE_FOLDER)}", "spectra"])
    lines = [f"<!-- generated by studies/datasheet/run.sh (agreement.py) from CACE {run.name}; do not edit -->",
             "", "# Datasheet Agreement with Sign-off", "",
             "The CACE datasheet of rx_frontend (cace/rx_frontend.yaml) measures with the testbenches of "
             "cace/templates, and sign-off with the benches of benches/. Both take every figure from the "
             "measurement files of benches/measure on the schematic netlists, so the same point must give the "
             "same figure on both sides, and the mismatch samples the same statistics.", "",
             "## 1. Runs", "",
             "The runs that were compared are listed below.", ""]
    lines += _table(["Side", "Run", "Parameters or benches"], sides)
    lines += ["", f"The report was written by `{command}`."]
    if left_out:
        lines += ["", f"The parameters {', '.join(left_out)} were left out by --only and are not compared here."]
    section = iter(range(2, 10))

    if nominal:
        lines += ["", f"## {next(section)}. Nominal Points", "",
                  "Each point below is taken at tt without mismatch, and without the mean photocurrent where a "
                  "bench steps it, in the unit that the sign-off bench prints. The difference is the datasheet "
                  "value less the sign-off value, and a relative resolution is taken of the sign-off value.", ""]
        lines += _table(["Figure", "Corner", "Code", "Datasheet", "Sign-off", "Difference", "Resolution", "Agrees"],
                        [[f"{row.figure} ({row.unit})", CORNER, row.code, _number(row.datasheet),
                          _number(row.signoff), f"{row.point.difference:+.3g}", row.resolution,
                          _verdict(row.point.agrees)] for row in nominal])

    if samples:
        lines += ["", f"## {next(section)}. Mismatch Samples", "",
                  f"The {SAMPLES} mismatch samples at tt of each side are compared below. The means must lie "
                  f"within {MEAN_ERRORS:g} standard errors of their difference, and the ratio of the standard "
                  f"deviations (datasheet over sign-off) within the square roots of the two-sided "
                  f"{SPREAD_CONFIDENCE * 100:g}% F bounds for {SAMPLES - 1} and {SAMPLES - 1} degrees of freedom. "
                  "Only the statistics gate, because a draw follows the instance order of its netlist, which the "
                  "two sides need not share.", ""]
        table = []
        for row in samples:
            _, mean_cace, sigma_cace = sample_statistics(row.datasheet)
            _, mean_signoff, sigma_signoff = sample_statistics(row.signoff)
            table.append([f"{row.figure} ({row.unit})", row.code, _number(mean_cace, 5), _number(mean_signoff, 5),
                          f"{row.means.difference:+.3g} within {row.means.bound:.3g}", _verdict(row.means.agrees),
                          _number(sigma_cace, 3), _number(sigma_signoff, 3),
                          f"{row.spreads.ratio:.3f} within {row.spreads.low:.3f} to {row.spreads.high:.3f}",
                          _verdict(row.spreads.agrees)])
        lines += _table(["Figure", "Code", "Mean, datasheet", "Mean, sign-off", "Difference", "Agrees",
                         "Sigma, datasheet", "Sigma, sign-off", "Sigma ratio", "Agrees"], table)
        pair, figure = max((pair_difference(row), f"{row.figure}, code {row.code}") for row in samples)
        lines += ["", f"Both sides draw sample k with seed k. The two draws of one seed differ by at most "
                  f"{pair:.2g} of the sign-off standard deviation ({figure})."]

    if found.rows or found.senses:
        lines += ["", f"## {next(section)}. Characterisation", ""] + characterisation_text(found)

    misses = disagreements(nominal, samples, found)
    lines += ["", f"## {next(section)}. Verdict", ""]
    if misses:
        lines += [f"{len(misses)} of the compared figures do not agree:", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        parts = []
        if nominal:
            parts.append(f"{len(nominal)} nominal points")
        if found.rows:
            parts.append(f"{len(found.rows)} characterisation points")
        if found.senses:
            parts.append(f"{len(found.senses)} step senses")
        counted = ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else "".join(parts)
        lines += [f"All {counted or 'compared figures'} agree"
                  + (f", and so do the means and spreads of the {len(samples)} sample figures." if samples else ".")]
    return "\n".join(lines) + "\n"


def characterisation_text(found):
    lines = ["The spectra, the step response and the supply current of the datasheet are not measured by "
             "sign-off. Each is compared at tt, at codes 0 and 15 or at code 0, with a figure of the sign-off "
             "frontend bench, either read from the datasheet's rows or computed again from them, or with a second "
             "simulation. The difference is the datasheet value less the reference, and a relative resolution "
             "is taken of the reference.", ""]
    lines += _table(["Figure", "Code", "Datasheet", "Reference", "Reference from", "Difference", "Resolution",
                     "Agrees"],
                    [[f"{row.figure} ({row.unit})", row.code, _number(row.datasheet), _number(row.reference),
                      row.source, f"{row.point.difference:+.3g}", row.resolution, _verdict(row.point.agrees)]
                     for row in found.rows])
    figures = {row.figure for row in found.rows}
    notes = []
    if "Transimpedance at 1 MHz, spectra" in figures:
        notes.append("The spectra transimpedance is the row of the 1 MHz grid point, the value that the "
                     "datasheet gives as zt_1mhz.")
    if "Input noise current from the density" in figures:
        plain = ", ".join(f"{value:.4g} uA at code {code} ({(value / signoff - 1) * 100:+.2f}%)"
                          for code, (value, signoff) in found.plain.items())
        notes.append(
            "The input noise current is computed from the density rows of the spectra run (dec 20 from 1 kHz). "
            "Sign-off divides the integrated output noise by the transimpedance at 1 MHz, whereas ngspice refers "
            "the density by the transimpedance at each frequency. Each density is therefore multiplied by "
            "|zt(f)| / |zt(1 MHz)| from the zt_db rows of the same code, and its square is integrated linearly "
            "in frequency by trapezoids from the 1 kHz grid point to 200 MHz. The density at 200 MHz is "
            "interpolated in log-log between the grid points either side of it, and the last trapezoid ends "
            "there. Sign-off integrates its own dec 20 grid from 1 kHz to 200 MHz by the power law through "
            "adjacent points and extends it to 200 MHz by the same law. The differences in the table come "
            f"from those two rules, and the resolution of {NOISE_RESOLUTION:.1%} leaves room for them while a "
            "factor of 2 in power (41% in current) fails. Note that the density integrated as it stands gives "
            f"{plain}, since the transimpedance falls towards 200 MHz, where most of the noise lies.")
    if "Supply to differential output at 1 MHz" in figures:
        notes.append(
            f"The supply gain is checked by {RIPPLE_DECK}.sp, the circuit of the spectra testbench in a "
            "transient with a 1 mV sine at 1 MHz on vdd from the operating point, for 8 us on a uniform "
            "1 ns grid. An offset, a linear drift, a sine and a cosine at 1 MHz are fitted by least squares to "
            f"the differential output and to vdd over the last {RIPPLE_PERIODS} whole periods, and the gain is "
            "20 log10 of the ratio of the amplitudes. The fits of the two halves of that window must give "
            f"output amplitudes within {SETTLED:.1%} of each other, and the residual must stay below "
            f"{RESIDUAL:.0%} of the amplitude.")
    if "Transimpedance from the 1 uA step" in figures:
        notes.append(
            "The step transimpedance is the mean of the differential output over the last 2 ns less its mean "
            "before the step at 2 ns, divided by the 1 uA step, against the sign-off transimpedance at 1 MHz. "
            "The last 2 ns still hold the slow tail of the step, which lies slightly above its final value, "
            f"so the resolution is {STEP_RESOLUTION:g} dB, against the 6 dB of a factor of 2.")
    if any(figure.startswith("Supply current at") for figure in figures):
        notes.append(f"The supply current is the supply row at {SUPPLY_TEMPERATURE} C and {SUPPLY_VOLTAGE:g} V, "
                     "the tt corner, at code 0.")
    for note in notes:
        lines += ["", note]

    if found.senses:
        lines += ["", "The photocurrent step is drawn out of inp, so the differential output must fall, and the "
                  f"phase of the spectra transimpedance at 1 kHz must lie within {PHASE_RESOLUTION:g} deg of "
                  f"{SENSE_PHASE:g} deg. Both are checked at each step code below.", ""]
        lines += _table(["Code", "Step (mV)", "Output falls", "Phase at 1 kHz (deg)", "Phase near 180 deg",
                         "Agrees"],
                        [[str(code), f"{sense.step * 1e3:+.4g}", _verdict(sense.falls), f"{sense.phase:.4g}",
                          _verdict(sense.inverting), _verdict(sense.agrees)] for code, sense in found.senses.items()])
    return lines


def pair_difference(row):
    """Largest difference between the draws of one seed, in sign-off standard deviations."""
    _, _, sigma = sample_statistics(row.signoff)
    return float(np.max(np.abs(np.subtract(row.datasheet, row.signoff)))) / sigma


def disagreements(nominal, samples, found=None):
    misses = [f"{row.figure} at code {row.code}: datasheet {_number(row.datasheet)}, sign-off "
              f"{_number(row.signoff)} {row.unit}, difference {row.point.difference:+.3g} beyond "
              f"{row.resolution}" for row in nominal if not row.point.agrees]
    for row in samples:
        if not row.means.agrees:
            misses.append(f"{row.figure} at code {row.code}, sample means: difference {row.means.difference:+.3g} "
                          f"{row.unit} beyond {row.means.bound:.3g}")
        if not row.spreads.agrees:
            misses.append(f"{row.figure} at code {row.code}, sample spreads: sigma ratio {row.spreads.ratio:.3f} "
                          f"outside {row.spreads.low:.3f} to {row.spreads.high:.3f}")
    if found is not None:
        misses += [f"{row.figure} at code {row.code}: datasheet {_number(row.datasheet)}, {row.source} "
                   f"{_number(row.reference)} {row.unit}, difference {row.point.difference:+.3g} beyond "
                   f"{row.resolution}" for row in found.rows if not row.point.agrees]
        for code, sense in found.senses.items():
            if not sense.agrees:
                misses.append(f"Step sense at code {code}: the output steps by {sense.step * 1e3:+.4g} mV and the "
                              f"phase at 1 kHz is {sense.phase:.4g} deg, where a fall and {SENSE_PHASE:g} deg "
                              f"are expected")
    return misses


# =============================================================================
# Command
# =============================================================================

def chosen_parameters(only):
    if only is None:
        return list(PARAMETERS)
    names = [name.strip() for name in only.split(",") if name.strip()]
    unknown = [name for name in names if name not in PARAMETERS]
    if unknown or not names:
        raise MillraceError(f"--only names {', '.join(unknown) or 'nothing'}; the parameters compared are "
                            f"{', '.join(PARAMETERS)}")
    return [name for name in PARAMETERS if name in names]


def compare(signoff_folder, run, datasheet_path, chosen):
    datasheet = sheet.load_datasheet(datasheet_path)
    root = (Path(datasheet_path).parent / datasheet["paths"]["root"]).resolve()
    queued, cace = sheet.read_run(run, datasheet, root / datasheet["paths"]["scripts"])
    missing = [name for name in chosen if name not in cace]
    if missing:
        raise MillraceError(f"CACE run {run.name} holds no {', '.join(missing)} (it ran {', '.join(queued)}); "
                            f"rerun the datasheet with every parameter, or name those to compare with --only")

    signoff = {}
    for bench, parameter in NOMINAL.items():
        if parameter in chosen:
            signoff[bench] = nominal_log(signoff_folder, bench)
    samples = {}
    for bench, parameter in MISMATCH.items():
        if parameter in chosen:
            samples[bench] = sample_logs(signoff_folder, bench)
    found = Characterisation()
    if any(name in chosen for name in CHARACTERISATION):
        log = signoff.get("frontend") or nominal_log(signoff_folder, "frontend")
        found = characterisation(cace, log, Path(signoff_folder) / RIPPLE_FOLDER, chosen)
    return nominal_rows(cace, signoff, chosen), sample_rows(cace, samples, chosen), found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the datasheet's CACE run with sign-off bench runs at tt.")
    parser.add_argument("signoff", type=Path, nargs="?", default=SIGNOFF_RUNS,
                        help="folder of the copied signoff sim runs and the supply ripple transient "
                             "(default build/studies/datasheet)")
    parser.add_argument("--run", type=Path, help="CACE run folder (default the one run in build/datasheet/runs)")
    parser.add_argument("--datasheet", type=Path, default=sheet.DATASHEET_FILE, help="datasheet of the run")
    parser.add_argument("--only", help="parameters to compare, with commas, while the datasheet lacks some")
    parser.add_argument("--report", type=Path, default=REPORT_FILE, help="report to write")
    args = parser.parse_args(argv)

    try:
        chosen = chosen_parameters(args.only)
        run = args.run.resolve() if args.run else sheet.find_run()
        nominal, samples, found = compare(args.signoff, run, args.datasheet, chosen)
    except MillraceError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2

    options = []
    if args.only:
        options += ["--only", ",".join(chosen)]
    if args.run:
        options += ["--run", spice.where(run)]
    if args.datasheet.resolve() != sheet.DATASHEET_FILE:
        options += ["--datasheet", spice.where(args.datasheet)]
    if args.report.resolve() != REPORT_FILE:
        options += ["--report", spice.where(args.report)]
    command = " ".join(["studies/datasheet/run.sh", *options])
    left_out = [name for name in PARAMETERS if name not in chosen]
    args.report.write_text(report(run, args.signoff, chosen, nominal, samples, found, command, left_out))
    misses = disagreements(nominal, samples, found)
    print(f"agreement: {len(nominal)} nominal points, {len(samples)} sample figures, {len(found.rows)} "
          f"characterisation points and {len(found.senses)} step senses of {run.name}; {len(misses)} do not "
          f"agree; wrote {spice.where(args.report)}")
    for miss in misses:
        print(f"  {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
