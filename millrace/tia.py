# -----------------------------------------------------------------------------
# tia.py                         Shunt-feedback TIA equations and measurements
# -----------------------------------------------------------------------------

import numpy as np

from . import MillraceError

BANDWIDTH_DROP = 3.0                     # dB below the reference value
GRID_STEP_MAX  = 0.1                     # decades between neighbouring points
START_PHASE    = 90.0                    # deg, largest loop phase at grid start


class NoUnityCrossing(MillraceError):
    """The loop gain stays below unity over the whole grid, so it has no phase margin."""


# =============================================================================
# Input checks
# =============================================================================

def _positive(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MillraceError(f"{name} must be a number, got {value!r}") from None
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MillraceError(f"{name} must be finite and above zero, got {value!r}")
    return array if array.ndim else float(array)


def _grid(frequency):
    try:
        f = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise MillraceError("frequency grid is not an array of numbers") from None
    if f.ndim != 1 or f.size < 2:
        raise MillraceError(f"frequency grid must be a 1-D array of at least 2 points, got shape {f.shape}")
    if not np.all(np.isfinite(f)) or f[0] <= 0:
        raise MillraceError("frequency grid must hold finite frequencies above 0 Hz")

    steps = np.diff(np.log10(f))
    if np.any(steps <= 0):
        at = int(np.argmax(steps <= 0))
        raise MillraceError(f"frequency grid does not rise at point {at + 1} ({f[at + 1]:.6g} Hz)")
    # a grid of exactly ten points a decade rounds to just over the step
    coarse = steps > GRID_STEP_MAX * (1 + 1e-9)
    if np.any(coarse):
        at = int(np.argmax(coarse))
        raise MillraceError(
            f"frequency grid steps {steps[at]:.3f} decades at {f[at]:.6g} Hz, "
            f"more than the {GRID_STEP_MAX} allowed")
    return f


def _on_grid(name, values, f):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise MillraceError(f"{name} is not an array of numbers") from None
    if array.ndim == 0:
        array = np.full(f.size, array)
    if array.shape != f.shape:
        raise MillraceError(f"{name} has shape {array.shape}, the frequency grid {f.shape}")
    if not np.all(np.isfinite(array)):
        raise MillraceError(f"{name} holds NaN or infinite values")
    return array


def _magnitude(name, values, f):
    magnitude = np.abs(_on_grid(name, values, f))
    if np.any(magnitude == 0):
        raise MillraceError(f"{name} is zero at {f[np.argmax(magnitude == 0)]:.6g} Hz")
    return magnitude


# =============================================================================
# First-order relations
# =============================================================================

# Equations 2.20 to 2.22 of "Equalizer for an Integrated Optical Receiver in
# 65nm CMOS", section 2.2.1, with the input capacitance Cin taken as Cd as in
# its section 3.3. They hold for A >> 1 and ignore the core poles.

def bandwidth_first_order(core_gain, rf, cin):
    """Closed-loop bandwidth in Hz, A / (2 pi Rf Cin) (2.20)."""
    core_gain = _positive("core gain", core_gain)
    rf = _positive("feedback resistance", rf)
    cin = _positive("input capacitance", cin)
    return core_gain / (2 * np.pi * rf * cin)


def transimpedance_first_order(rf):
    """Transimpedance magnitude in ohm, equal to Rf (2.21)."""
    return _positive("feedback resistance", rf)


def transimpedance_bandwidth_product(core_gain, cin):
    """Transimpedance-bandwidth product in ohm Hz, A / (2 pi Cin) (2.22)."""
    core_gain = _positive("core gain", core_gain)
    cin = _positive("input capacitance", cin)
    return core_gain / (2 * np.pi * cin)


def core_gain_for_bandwidth(bandwidth, rf, cin):
    """Core voltage gain A that gives a bandwidth in Hz, 2.20 solved for A."""
    bandwidth = _positive("bandwidth", bandwidth)
    rf = _positive("feedback resistance", rf)
    cin = _positive("input capacitance", cin)
    return 2 * np.pi * bandwidth * rf * cin


# =============================================================================
# Feedback network
# =============================================================================

def loop_gain(frequency, core_gain, z_in, z_feedback):
    """Loop gain T = A Zin / (Zin + Zf) on the grid, positive at DC.

    The core gain is taken without the inversion of the core, so T is positive
    at DC and the closed loop divides by 1 + T. Each argument after the grid
    is either one value or an array on the grid.
    """
    f = _grid(frequency)
    a = _on_grid("core gain", core_gain, f)
    zin = _on_grid("input impedance", z_in, f)
    zf = _on_grid("feedback impedance", z_feedback, f)

    total = zin + zf
    if np.any(total == 0):
        raise MillraceError(f"Zin + Zf is zero at {f[np.argmax(total == 0)]:.6g} Hz")
    return a * zin / total


def closed_loop_transimpedance(frequency, core_gain, z_in, z_feedback):
    """Closed-loop transimpedance Zf T / (1 + T) in ohm on the grid.

    The core is taken as an ideal voltage source behind its gain, so the
    feedback leg neither loads its output nor feeds forward through it.
    """
    f = _grid(frequency)
    t = loop_gain(f, core_gain, z_in, z_feedback)
    zf = _on_grid("feedback impedance", z_feedback, f)

    if np.any(1 + t == 0):
        raise MillraceError(f"loop gain is exactly -1 at {f[np.argmax(1 + t == 0)]:.6g} Hz")
    return zf * t / (1 + t)


# =============================================================================
# Measurements of populations
# =============================================================================

# Each takes responses whose last axis is the frequency grid and gives NaN
# for a candidate whose figure cannot be read, so that a search counts it as
# a miss. The scalar measurements below raise there instead.

def _last_axis(name, values, f):
    values = np.asarray(values)
    if values.ndim == 0 or values.shape[-1] != f.size:
        raise MillraceError(f"{name} has shape {values.shape}, its last axis not the {f.size} points of the grid")
    return values


def _inside(f, at_hz):
    if not f[0] <= at_hz <= f[-1]:
        raise MillraceError(f"{at_hz:.6g} Hz lies outside the grid, {f[0]:.6g} Hz to {f[-1]:.6g} Hz")


def _band(f, band):
    band = _positive("noise band", band)
    if np.shape(band) != (2,) or band[0] >= band[1]:
        raise MillraceError(f"noise band must be a rising pair of frequencies, got {band!r}")
    low, high = band
    if f[0] > low or f[-1] < high:
        raise MillraceError(
            f"frequency grid {f[0]:.6g} Hz to {f[-1]:.6g} Hz does not cover "
            f"the noise band {low:.6g} Hz to {high:.6g} Hz")
    return low, high


def magnitudes(f, response, at_hz):
    """Magnitude of each response at one frequency, interpolated log-log."""
    f = np.asarray(f, float)
    response = _last_axis("response", response, f)
    _inside(f, at_hz)
    level = np.log10(np.abs(response))
    position = np.interp(np.log10(at_hz), np.log10(f), np.arange(f.size))
    low = int(np.floor(position))
    high = min(low + 1, f.size - 1)
    fraction = position - low
    return 10 ** (level[..., low] * (1 - fraction) + level[..., high] * fraction)


def bandwidths(f, response, reference_hz):
    """Lowest frequency above the reference where each response is 3 dB down, NaN where none."""
    f = np.asarray(f, float)
    response = _last_axis("response", response, f)
    level = 20 * np.log10(np.abs(response))
    target = 20 * np.log10(magnitudes(f, response, reference_hz)) - BANDWIDTH_DROP

    # first point at or below the target
    later = f > reference_hz
    below = (level <= target[..., None]) & later
    found = below.any(axis=-1)
    i = np.argmax(below, axis=-1)

    # interpolate from the previous point, or from the reference itself
    first = np.argmax(later)
    previous = np.maximum(i - 1, 0)
    take = lambda values, index: np.take_along_axis(values, index[..., None], axis=-1)[..., 0]
    f_start = np.where(i == first, reference_hz, f[previous])
    level_start = np.where(i == first, target + BANDWIDTH_DROP, take(level, previous))
    level_end = take(level, i)
    fraction = (level_start - target) / np.where(level_start == level_end, 1, level_start - level_end)
    result = 10 ** (np.log10(f_start) + fraction * (np.log10(f[i]) - np.log10(f_start)))
    return np.where(found, result, np.nan)


def _crossings(loop):
    """Log level, unwrapped phase, the grid steps that cross unity, and each step's crossing point and margin."""
    level = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop), axis=-1))
    above = level >= 0
    change = above[..., :-1] != above[..., 1:]
    fraction = level[..., :-1] / np.where(change, level[..., :-1] - level[..., 1:], 1)
    margin = 180 + phase[..., :-1] + fraction * (phase[..., 1:] - phase[..., :-1])
    return level, phase, change, fraction, margin


def phase_margins(f, loop):
    """Least margin of each loop over its unity crossings, NaN where none can be read.

    A loop that starts outside +-90 deg (an inverted loop), never reaches
    unity or is still above it at the grid end has no margin.
    """
    loop = _last_axis("loop gain", loop, np.asarray(f, float))
    level, phase, change, _, margin = _crossings(loop)
    least = np.where(change, margin, np.inf).min(axis=-1)
    inverted = np.abs(phase[..., 0]) >= START_PHASE
    still_above = level[..., -1] >= 0
    return np.where(np.isfinite(least) & ~still_above & ~inverted, least, np.nan)


def noise_rms(f, power, band):
    """rms of each power density over a band."""
    f = np.asarray(f, float)
    power = _last_axis("noise power", power, f)
    low, high = _band(f, band)

    # power at the band edges, interpolated log-log
    inside = (f > low) & (f < high)
    f_band = np.concatenate(([low], f[inside], [high]))
    power_band = np.concatenate((magnitudes(f, power, low)[..., None], power[..., inside],
                                 magnitudes(f, power, high)[..., None]), axis=-1)

    # Each segment is integrated as the power law through its two ends, which
    # is exact for white and for 1/f noise, where a trapezoid on a log grid
    # overestimates the flicker part. A segment within 1e-12 of a 1/f slope
    # takes the logarithm, the limit of the power law there.
    ratio = np.log(f_band[1:] / f_band[:-1])
    exponent = np.log(power_band[..., 1:] / power_band[..., :-1]) / ratio + 1
    flat = np.abs(exponent) < 1e-12
    growth = np.where(flat, ratio, np.expm1(exponent * ratio) / np.where(flat, 1, exponent))
    return np.sqrt(np.sum(power_band[..., :-1] * f_band[:-1] * growth, axis=-1))


# =============================================================================
# Measurements of one response
# =============================================================================

def magnitude_at(frequency, response, at_hz):
    """Magnitude of a response at one frequency, interpolated log-log."""
    f = _grid(frequency)
    magnitude = _magnitude("response", response, f)
    at_hz = _positive("frequency", at_hz)
    return float(magnitudes(f, magnitude, at_hz))


def bandwidth_3db(frequency, response, reference_hz):
    """Lowest frequency above the reference where the response has fallen 3 dB."""
    f = _grid(frequency)
    magnitude = _magnitude("response", response, f)
    reference_hz = _positive("frequency", reference_hz)
    bandwidth = bandwidths(f, magnitude, reference_hz)
    if np.isnan(bandwidth):
        raise MillraceError(
            f"response does not fall {BANDWIDTH_DROP} dB below its {reference_hz:.6g} Hz value "
            f"by the grid end at {f[-1]:.6g} Hz")
    return float(bandwidth)


def unity_crossings(frequency, loop):
    """Every unity crossing of a loop gain as (frequency in Hz, margin in deg).

    The phase is unwrapped from the grid start, so the grid must start where
    the loop phase is still near its DC value of 0 deg. A margin below zero is
    returned as it is, never folded by 360 deg.
    """
    f = _grid(frequency)
    t = _on_grid("loop gain", loop, f)
    _magnitude("loop gain", t, f)
    level, phase, change, fraction, margin = _crossings(t)

    # A start phase near 180 deg means an inverted loop, and one near -180 deg
    # a grid that starts above the loop poles. Both would shift every margin
    # by a multiple of 180 deg, so they are refused.
    if abs(phase[0]) >= START_PHASE:
        raise MillraceError(
            f"loop phase is {phase[0]:.1f} deg at the grid start ({f[0]:.6g} Hz), "
            f"outside +-{START_PHASE:.0f} deg, so the loop is inverted or the grid starts too high")

    if not np.any(level >= 0):
        raise NoUnityCrossing(
            f"loop gain peaks at {20 * level.max():.2f} dB and never reaches unity, "
            "so it has no phase margin")
    if level[-1] >= 0:
        raise MillraceError(
            f"loop gain is still {20 * level[-1]:.2f} dB at the grid end ({f[-1]:.6g} Hz), "
            "so a crossing may lie beyond it")

    log_f = np.log10(f)
    crossing_hz = 10 ** (log_f[:-1] + fraction * (log_f[1:] - log_f[:-1]))
    return [(float(crossing_hz[i]), float(margin[i])) for i in np.nonzero(change)[0]]


def phase_margin(frequency, loop):
    """Least phase margin in deg over every unity crossing of a loop gain.

    Raises NoUnityCrossing for a loop that never reaches unity.
    """
    f = _grid(frequency)
    t = _on_grid("loop gain", loop, f)
    _magnitude("loop gain", t, f)
    margin = float(phase_margins(f, t))
    if np.isnan(margin):
        # unity_crossings raises with the reason the margin can't be read
        unity_crossings(f, t)
        raise MillraceError("loop gain has no phase margin that can be read")
    return margin


def input_noise_rms(frequency, output_density, transimpedance, band, reference_hz):
    """Input-referred noise current in A rms.

    The output noise density (V/rtHz) is integrated over the band and the rms
    voltage is divided by the transimpedance magnitude at the reference
    frequency. The transimpedance is one value or an array on the grid.
    """
    f = _grid(frequency)
    density = _on_grid("output noise density", output_density, f)
    if np.any(density.imag != 0) or np.any(density.real <= 0):
        raise MillraceError("output noise density must be real and above zero")
    zt = magnitude_at(f, transimpedance, reference_hz)
    return float(noise_rms(f, density.real ** 2, band) / zt)
