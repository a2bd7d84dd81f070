# -----------------------------------------------------------------------------
# tia.py                         Shunt-feedback TIA equations and measurements
# -----------------------------------------------------------------------------

import numpy as np

from . import MillraceError

# the same values are kept in design/conditions.toml, and a test compares them
REFERENCE_HZ   = 1e6                     # transimpedance reference frequency
NOISE_BAND_HZ  = (1e3, 200e6)            # input noise integration band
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


def _log_interpolate(f, values, at):
    return 10 ** np.interp(np.log10(at), np.log10(f), np.log10(values))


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
# Measurements
# =============================================================================

def magnitude_at(frequency, response, at_hz=REFERENCE_HZ):
    """Magnitude of a response at one frequency, interpolated log-log."""
    f = _grid(frequency)
    magnitude = _magnitude("response", response, f)
    at_hz = _positive("frequency", at_hz)
    if not f[0] <= at_hz <= f[-1]:
        raise MillraceError(f"{at_hz:.6g} Hz lies outside the grid, {f[0]:.6g} Hz to {f[-1]:.6g} Hz")
    return float(_log_interpolate(f, magnitude, at_hz))


def bandwidth_3db(frequency, response, reference_hz=REFERENCE_HZ):
    """Lowest frequency above the reference where the response has fallen 3 dB."""
    f = _grid(frequency)
    level = 20 * np.log10(_magnitude("response", response, f))
    target = 20 * np.log10(magnitude_at(f, response, reference_hz)) - BANDWIDTH_DROP

    # first point at or below the target
    later = np.nonzero(f > reference_hz)[0]
    below = later[level[later] <= target]
    if below.size == 0:
        raise MillraceError(
            f"response does not fall {BANDWIDTH_DROP} dB below its {reference_hz:.6g} Hz value "
            f"by the grid end at {f[-1]:.6g} Hz")
    i = below[0]

    # interpolate from the previous point, or from the reference itself
    if i == later[0]:
        f_start, level_start = reference_hz, target + BANDWIDTH_DROP
    else:
        f_start, level_start = f[i - 1], level[i - 1]
    fraction = (level_start - target) / (level_start - level[i])
    return float(10 ** (np.log10(f_start) + fraction * (np.log10(f[i]) - np.log10(f_start))))


def unity_crossings(frequency, loop):
    """Every unity crossing of a loop gain as (frequency in Hz, margin in deg).

    The phase is unwrapped from the grid start, so the grid must start where
    the loop phase is still near its DC value of 0 deg. A margin below zero is
    returned as it is, never folded by 360 deg.
    """
    f = _grid(frequency)
    t = _on_grid("loop gain", loop, f)
    level = np.log10(_magnitude("loop gain", t, f))
    phase = np.degrees(np.unwrap(np.angle(t)))

    # A start phase near 180 deg means an inverted loop, and one near -180 deg
    # a grid that starts above the loop poles. Both would shift every margin
    # by a multiple of 180 deg, so they are refused.
    if abs(phase[0]) >= START_PHASE:
        raise MillraceError(
            f"loop phase is {phase[0]:.1f} deg at the grid start ({f[0]:.6g} Hz), "
            f"outside +-{START_PHASE:.0f} deg, so the loop is inverted or the grid starts too high")

    above = level >= 0
    if not np.any(above):
        raise NoUnityCrossing(
            f"loop gain peaks at {20 * level.max():.2f} dB and never reaches unity, "
            "so it has no phase margin")
    if above[-1]:
        raise MillraceError(
            f"loop gain is still {20 * level[-1]:.2f} dB at the grid end ({f[-1]:.6g} Hz), "
            "so a crossing may lie beyond it")

    crossings = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[i] / (level[i] - level[i + 1])
        crossing_hz = 10 ** (np.log10(f[i]) + fraction * (np.log10(f[i + 1]) - np.log10(f[i])))
        crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
        crossings.append((float(crossing_hz), float(180 + crossing_phase)))
    return crossings


def phase_margin(frequency, loop):
    """Least phase margin in deg over every unity crossing of a loop gain.

    Raises NoUnityCrossing for a loop that never reaches unity.
    """
    return min(margin for _, margin in unity_crossings(frequency, loop))


def input_noise_rms(frequency, output_density, transimpedance,
                    band=NOISE_BAND_HZ, reference_hz=REFERENCE_HZ):
    """Input-referred noise current in A rms.

    The output noise density (V/rtHz) is integrated over the band and the rms
    voltage is divided by the transimpedance magnitude at the reference
    frequency. The transimpedance is one value or an array on the grid.
    """
    f = _grid(frequency)
    density = _on_grid("output noise density", output_density, f)
    if np.any(density.imag != 0) or np.any(density.real <= 0):
        raise MillraceError("output noise density must be real and above zero")
    power = density.real ** 2
    zt = magnitude_at(f, transimpedance, reference_hz)

    band = _positive("noise band", band)
    if np.shape(band) != (2,) or band[0] >= band[1]:
        raise MillraceError(f"noise band must be a rising pair of frequencies, got {band!r}")
    low, high = band
    if f[0] > low or f[-1] < high:
        raise MillraceError(
            f"frequency grid {f[0]:.6g} Hz to {f[-1]:.6g} Hz does not cover "
            f"the noise band {low:.6g} Hz to {high:.6g} Hz")

    # band edges
    inside = (f > low) & (f < high)
    f_band = np.concatenate(([low], f[inside], [high]))
    power_band = np.concatenate((
        [_log_interpolate(f, power, low)], power[inside], [_log_interpolate(f, power, high)]))

    # Each segment is integrated as the power law through its two ends, which
    # is exact for white and for 1/f noise, where a trapezoid on a log grid
    # overestimates the flicker part.
    ratio = np.log(f_band[1:] / f_band[:-1])
    exponent = np.log(power_band[1:] / power_band[:-1]) / ratio + 1
    flat = exponent == 0
    growth = np.where(flat, ratio, np.expm1(exponent * ratio) / np.where(flat, 1, exponent))
    integral = np.sum(power_band[:-1] * f_band[:-1] * growth)
    return float(np.sqrt(integral) / zt)
