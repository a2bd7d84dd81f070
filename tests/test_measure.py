# -----------------------------------------------------------------------------
# test_measure.py                Shared ngspice measure files on known circuits
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import constants
from scipy.optimize import brentq

from millrace import ROOT, MillraceError, spice

DECKS = Path(__file__).parent / "cases" / "measure"

LIMIT_HZ = 200e6                         # bandwidth row of the specification
KELVIN   = constants.zero_Celsius + 27   # ngspice default temperature


# =============================================================================
# Runs
# =============================================================================

def deck(name, **values):
    """A case deck with its .param lines set from values.

    Plain ngspice expands .include inside .control as signoff does, but it
    takes $ROOT from the environment and stops when that is unset. The root
    is put in its place here, as signoff does.
    """
    text = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    for key, value in values.items():
        line = re.compile(rf"^\.param\s+{key}\s*=.*$", re.MULTILINE)
        text, count = line.subn(f".param {key} = {value:.15g}", text)
        assert count == 1, f"{name}.sp has no single .param line for {key}"
    return text


def printed(text):
    """Every 'name = value' line of a log, the values of each name in order."""
    found = {}
    for line in text.splitlines():
        match = spice.PRINTED.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run(tmp_path, name, **values):
    result = spice.run(spice.Job(name, deck(name, **values)), folder=tmp_path)
    return printed(result.log.read_text())


def run_fails(tmp_path, name, says, marker, outputs, **values):
    """Run a deck that a measure file must void and check how it failed.

    The file prints its reason, then refers to the missing vector marker,
    which ngspice reports as an error. None of its outputs may be printed.
    """
    with pytest.raises(MillraceError, match="ngspice reported"):
        spice.run(spice.Job(name, deck(name, **values)), folder=tmp_path)
    [log] = tmp_path.glob(f"{name}-*/{spice.LOG_NAME}")
    text = log.read_text()
    assert says in text
    assert f'RHS "{marker}" invalid' in text
    assert not set(outputs) & set(printed(text))


# =============================================================================
# Hand results
# =============================================================================

def pole_bandwidth(pole, reference=1e6):
    """3 dB point of one pole below its value at the reference frequency."""
    return pole * math.sqrt(10 ** 0.3 * (1 + (reference / pole) ** 2) - 1)


def unity_margin(loop):
    """Phase margin of a loop gain function of frequency with one unity crossing."""
    crossing = brentq(lambda f: abs(loop(f)) - 1, 1, 1e13, xtol=1e-6, rtol=1e-14)
    return 180 + math.degrees(np.angle(loop(crossing)))


def pole_margin(gain, poles):
    """Phase margin of gain over real poles, the phase taken past -180 deg."""
    crossing = brentq(lambda f: gain / math.prod(math.hypot(1, f / pole) for pole in poles) - 1,
                      1, 1e13, xtol=1e-6, rtol=1e-14)
    return 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)


def loaded_loop(f, gm1=1e-3, rm=10e3, cm=8e-12, gm2=1e-3, ro=5e3, co=0.2e-12,
                rf=5e3, rin=10e3, cin=0.5e-12):
    """Loop gain of tian_loop.sp."""
    s = 2j * np.pi * f
    zm, zo, zin = rm / (1 + s * rm * cm), ro / (1 + s * ro * co), rin / (1 + s * rin * cin)
    return gm1 * gm2 * zm * zo * zin / (zo + rf + zin)


def rc_settling(window, tau=1e-6, tol=0.01):
    """Time to the last exit of the band of an RC step, whose final value
    is read at the window end."""
    tail = math.exp(-window / tau)
    return -tau * math.log(tol * (1 - tail) + tail)


# =============================================================================
# Bandwidth
# =============================================================================

def test_bandwidth_of_single_pole(tmp_path):
    pole = 50e6
    found = run(tmp_path, "rc_corner", pole=pole)

    [zt_ref], [zt_db], [bw] = found["zt_ref"], found["zt_db"], found["bw"]
    assert zt_ref == pytest.approx(1e3 / math.hypot(1, 1e6 / pole), rel=1e-5)
    assert zt_db == pytest.approx(20 * math.log10(zt_ref), abs=1e-5)
    assert bw == pytest.approx(pole_bandwidth(pole), rel=1e-3)
    assert bw == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_bandwidth_reads_the_side_of_a_limit(tmp_path, factor):
    pole = brentq(lambda p: pole_bandwidth(p) - factor * LIMIT_HZ, 1e8, 1e9, rtol=1e-12)
    [bw] = run(tmp_path, "rc_corner", pole=pole)["bw"]

    assert bw == pytest.approx(factor * LIMIT_HZ, rel=1e-3)
    assert (bw > LIMIT_HZ) == (factor > 1)


def test_bandwidth_without_3db_fall_fails(tmp_path):
    run_fails(tmp_path, "rc_corner", "does not fall 3 dB", "bandwidth_not_measured",
              ["zt_ref", "zt_db", "bw"], pole=1e13)


def test_bandwidth_grid_above_1mhz_fails(tmp_path):
    run_fails(tmp_path, "rc_corner", "does not reach 1 MHz", "bandwidth_not_measured",
              ["zt_ref", "zt_db", "bw"], fstart=2e6)


def test_bandwidth_coarse_grid_fails(tmp_path):
    run_fails(tmp_path, "rc_corner", "steps of 0.1 decade or less", "bandwidth_not_measured",
              ["zt_ref", "zt_db", "bw"], per=5)


@pytest.mark.parametrize("garble", [1, 2, 3], ids=["missing", "short", "zero"])
def test_bandwidth_bad_input_fails(tmp_path, garble):
    run_fails(tmp_path, "rc_corner", "meas_zt is missing, off the frequency grid",
              "bandwidth_not_measured", ["zt_ref", "zt_db", "bw"], garble=garble)


@pytest.mark.parametrize("reference", [10e3, 1e6])
def test_bandwidth_reads_zt_at_its_reference(tmp_path, reference):
    # a 100 kHz pole, 0.04 dB down at 10 kHz and 20.04 dB down at 1 MHz
    pole = 100e3
    found = run(tmp_path, "rc_corner", pole=pole, f_zt=reference)

    [zt_ref], [zt_db], [bw] = found["zt_ref"], found["zt_db"], found["bw"]
    assert zt_ref == pytest.approx(1e3 / math.hypot(1, reference / pole), rel=1e-5)
    assert zt_db == pytest.approx(60 - 10 * math.log10(1 + (reference / pole) ** 2), abs=1e-4)
    assert bw == pytest.approx(pole_bandwidth(pole, reference), rel=1e-3)


def test_bandwidth_grid_above_another_reference_fails(tmp_path):
    run_fails(tmp_path, "rc_corner", "does not reach 0.02 MHz", "bandwidth_not_measured",
              ["zt_ref", "zt_db", "bw"], f_zt=20e3, fstart=50e3)


@pytest.mark.parametrize("garble", [4, 5], ids=["missing", "two_values"])
def test_bandwidth_without_reference_fails(tmp_path, garble):
    run_fails(tmp_path, "rc_corner", "f_zt is missing, not one value", "bandwidth_not_measured",
              ["zt_ref", "zt_db", "bw"], garble=garble)


# =============================================================================
# Phase margin
# =============================================================================

@pytest.mark.parametrize("gain, poles", [
    (1e3, (1e6, 1e9)),
    (100, (1e6, 20e6, 200e6)),
    (30, (2e6, 2e6, 50e6)),
])
def test_phase_margin_of_real_poles(tmp_path, gain, poles):
    values = {f"p{index}": pole for index, pole in enumerate(poles, start=1)}
    found = run(tmp_path, "pole_chain", a0=gain, **values)

    [pm], [peak] = found["pm"], found["pm_peak_db"]
    assert pm == pytest.approx(pole_margin(gain, poles), abs=0.05)
    assert peak == pytest.approx(20 * math.log10(gain), abs=1e-3)


def test_phase_margin_of_minus_ten_degrees(tmp_path):
    # three equal poles with the phase at -190 deg where |T| = 1
    x = math.tan(math.radians(190 / 3))
    gain = (1 + x ** 2) ** 1.5
    [pm] = run(tmp_path, "pole_chain", a0=gain, p1=10e6, p2=10e6, p3=10e6)["pm"]
    assert pm == pytest.approx(-10, abs=0.05)


def test_phase_margin_of_five_equal_poles(tmp_path):
    # five equal poles cross unity near -333 deg
    poles = (10e6,) * 5
    values = {f"p{index}": pole for index, pole in enumerate(poles, start=1)}
    [pm] = run(tmp_path, "pole_chain", a0=100, **values)["pm"]

    assert pm == pytest.approx(pole_margin(100, poles), abs=0.05)
    assert pm == pytest.approx(-152.7, abs=0.1)


def test_phase_margin_without_unity_fails(tmp_path):
    run_fails(tmp_path, "pole_chain", "loop gain never reaches unity", "phase_margin_not_measured",
              ["pm", "pm_peak_db"], a0=0.5)


def test_loop_peak_without_unity(tmp_path):
    [peak] = run(tmp_path, "pole_chain", a0=0.5, peak_only=1)["pm_peak_db"]
    assert peak == pytest.approx(20 * math.log10(0.5), abs=1e-4)


def test_phase_margin_above_unity_at_grid_end_fails(tmp_path):
    run_fails(tmp_path, "pole_chain", "still at or above unity at the grid end",
              "phase_margin_not_measured", ["pm", "pm_peak_db"], fstop=10e6)


def test_phase_margin_of_inverted_loop_fails(tmp_path):
    run_fails(tmp_path, "pole_chain", "outside +-90 deg", "phase_margin_not_measured",
              ["pm", "pm_peak_db"], a0=-100)


@pytest.mark.parametrize("values, says", [
    ({"garble": 1}, "meas_loop is missing"),
    ({"per": 5}, "steps of 0.1 decade or less"),
], ids=["missing", "coarse"])
def test_phase_margin_bad_input_fails(tmp_path, values, says):
    run_fails(tmp_path, "pole_chain", says, "phase_margin_not_measured", ["pm", "pm_peak_db"], **values)


def test_loop_peak_bad_input_fails(tmp_path):
    run_fails(tmp_path, "pole_chain", "loop_peak: meas_loop is missing", "loop_peak_not_measured",
              ["pm_peak_db"], peak_only=1, garble=1)


def shape(level_points, phase_points):
    """Parameters of shaped_loop.sp from (Hz, dB) and (Hz, deg) points."""
    values = {}
    for index, (hz, db) in enumerate(level_points):
        values[f"lx{index}"], values[f"ly{index}"] = math.log10(hz), db
    for index, (hz, deg) in enumerate(phase_points):
        values[f"px{index}"], values[f"py{index}"] = math.log10(hz), deg
    return values


# The same shapes as in test_tia.py, padded to five phase points.
@pytest.mark.parametrize("phase_points, expected", [
    ([(1e2, 0), (1e5, -200), (1e6, -200), (1e7, -140), (1e11, -140)], 40),
    ([(1e2, 0), (1e6, -190), (1e7, -260), (1e9, -260), (1e11, -260)], -80),
    ([(1e2, 0), (1e5, -200), (1e6, -380), (1e7, -400), (1e11, -400)], -220),
])
def test_phase_margin_after_wrap(tmp_path, phase_points, expected):
    values = shape([(1e2, 80), (1e8, 0), (1e11, -60)], phase_points)
    [pm] = run(tmp_path, "shaped_loop", **values)["pm"]
    assert pm == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("margins", [(40, 60), (60, 40)])
def test_phase_margin_takes_least_of_two_crossings(tmp_path, margins):
    # the loop rises through unity at 1 MHz and falls through it near 37 MHz
    first, second = margins
    values = shape([(1e2, -40), (1e7, 10), (1e11, -60)],
                   [(1e2, 0), (1e5, first - 180), (1e7, first - 180),
                    (3e7, second - 180), (1e11, second - 180)])
    [pm] = run(tmp_path, "shaped_loop", **values)["pm"]
    assert pm == pytest.approx(40, abs=1e-3)


def test_phase_margin_through_lc_break(tmp_path):
    # a0 = 1000 and a divider of 1/10 around poles at 100 kHz, 10 MHz and 100 MHz
    found = run(tmp_path, "lc_break")

    assert found["dc_minus"] == pytest.approx(found["dc_fb"], abs=1e-6)
    [pm] = found["pm"]
    assert pm == pytest.approx(pole_margin(100, (100e3, 10e6, 100e6)), abs=0.05)


@pytest.mark.parametrize("flip", [0, 1], ids=["facing_feedback", "facing_driver"])
def test_tian_probe_in_loaded_loop(tmp_path, flip):
    found = run(tmp_path, "tian_loop", flip=flip)

    [tian_error], [single_error] = found["tian_error"], found["single_error"]
    assert tian_error < 1e-5
    assert single_error > 0.25
    [pm_tian], [pm_direct] = found["pm_tian"], found["pm_direct"]
    assert pm_tian == pytest.approx(pm_direct, abs=1e-3)
    assert pm_direct == pytest.approx(unity_margin(loaded_loop), abs=0.05)


def bridged_loop(f, rb):
    """Loop gain (y12 + y21)/(y11 + y22) of tian_loop.sp with rb, from its nodal matrix."""
    s = 2j * np.pi * f
    nodes = {"fb": 0, "o": 1, "in": 2, "m": 3}
    matrix = np.zeros((4, 4), complex)

    def admittance(a, b, y):
        i = nodes[a]
        matrix[i, i] += y
        if b:
            j = nodes[b]
            matrix[j, j] += y
            matrix[i, j] -= y
            matrix[j, i] -= y

    admittance("m", None, 1 / 10e3 + s * 8e-12)
    admittance("o", None, 1 / 5e3 + s * 0.2e-12)
    admittance("fb", "in", 1 / 5e3)
    admittance("in", None, 1 / 10e3 + s * 0.5e-12)
    admittance("in", "o", 1 / rb)
    matrix[nodes["m"], nodes["in"]] += 1e-3
    matrix[nodes["o"], nodes["m"]] -= 1e-3

    # the break as a two-port, the inner nodes eliminated
    y = matrix[:2, :2] - matrix[:2, 2:] @ np.linalg.solve(matrix[2:, 2:], matrix[2:, :2])
    return (y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1])


@pytest.mark.parametrize("flip", [0, 1], ids=["facing_feedback", "facing_driver"])
def test_tian_probe_across_bridged_break(tmp_path, flip):
    rb = 50e3
    found = run(tmp_path, "tian_loop", flip=flip, rb=rb)

    [start], [pm] = found["tian_start"], found["pm_tian"]
    assert start == pytest.approx(abs(bridged_loop(1e3, rb)), rel=1e-5)
    assert pm == pytest.approx(unity_margin(lambda f: bridged_loop(f, rb)), abs=0.05)


def test_tian_probe_missing_vector_fails(tmp_path):
    run_fails(tmp_path, "tian_loop", "tian: tian_v1, tian_i1, tian_v2 or tian_i2 is missing",
              "tian_not_measured", ["tian_error", "pm_tian"], garble=1)


def test_tian_probe_in_differential_loop(tmp_path):
    found = run(tmp_path, "tian_differential")

    [tian_error], [pm] = found["tian_error"], found["pm"]
    assert tian_error < 1e-5
    assert pm == pytest.approx(unity_margin(loaded_loop), abs=0.05)


def test_closed_loop_peaking_against_phase_margin(tmp_path):
    # With p2 at the unity-gain frequency of a0 p1, the loop is close to
    # wn^2 / (s (s + 2 zeta wn)) with zeta = 0.5.
    found = run(tmp_path, "peaking")
    [pm], [peaking_db] = found["pm"], found["peaking_db"]

    def margin(zeta):
        return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))

    assert pm == pytest.approx(margin(0.5), abs=0.05)
    zeta = brentq(lambda z: margin(z) - pm, 0.05, 0.7)
    peak = 1 / (2 * zeta * math.sqrt(1 - zeta ** 2))
    assert peaking_db == pytest.approx(20 * math.log10(peak), abs=0.02)


# =============================================================================
# Noise
# =============================================================================

@pytest.mark.parametrize("per_decade", [100, 7])
def test_noise_of_lone_resistor(tmp_path, per_decade):
    # a dec grid of 7 a decade ends near 193 MHz, so the top of the band is filled in
    rz = 1e3
    [noise_in] = run(tmp_path, "noise_resistor", rz=rz, per_decade=per_decade)["noise_in"]
    expected = math.sqrt(4 * constants.k * KELVIN * (200e6 - 1e3) / rz)
    assert noise_in == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("missing, says", [
    (1, "does not name the integrated plot"),
    (2, "does not name the integrated plot"),
    (3, "zt_ref is missing"),
], ids=["unset", "ac_plot", "no_zt_ref"])
def test_noise_without_its_inputs_fails(tmp_path, missing, says):
    run_fails(tmp_path, "noise_resistor", says, "noise_not_measured", ["noise_in"], missing=missing)


def test_noise_band_from_10hz_fails(tmp_path):
    run_fails(tmp_path, "noise_resistor", "does not run from 1 kHz", "noise_not_measured",
              ["noise_in"], fstart=10)


@pytest.mark.parametrize("per_decade", [100, 7])
def test_noise_of_lone_resistor_over_another_band(tmp_path, per_decade):
    rz, low, high = 1e3, 100, 50e6
    [noise_in] = run(tmp_path, "noise_resistor", rz=rz, per_decade=per_decade,
                     f_low=low, f_high=high)["noise_in"]
    expected = math.sqrt(4 * constants.k * KELVIN * (high - low) / rz)
    assert noise_in == pytest.approx(expected, rel=1e-3)

    # the default band reads sqrt(199.999/49.9999) = 2.0 times as much
    default = math.sqrt(4 * constants.k * KELVIN * (200e6 - 1e3) / rz)
    assert default / noise_in == pytest.approx(2.0, rel=1e-3)


def test_noise_grid_from_the_default_band_fails_another(tmp_path):
    run_fails(tmp_path, "noise_resistor", "does not run from 0.1 kHz", "noise_not_measured",
              ["noise_in"], f_low=100, fstart=1e3)


def test_noise_without_band_edge_fails(tmp_path):
    run_fails(tmp_path, "noise_resistor", "f_low or f_high is missing", "noise_not_measured",
              ["noise_in"], missing=4)


# =============================================================================
# Gain step
# =============================================================================

def ladder_levels(resistors=(1e3, 1.1519, 1.00115e3, 0.6e3), ctop=2e-12, hz=1e6):
    """Transimpedance in dBOhm of each code of ladder.sp at 1 MHz."""
    s = 2j * np.pi * hz
    levels = []
    for code in range(len(resistors)):
        below, above = sum(resistors[:code + 1]), sum(resistors[code + 1:])
        branch = above + 1 / (s * ctop)
        tap = below * branch / (below + branch)
        levels.append(20 * math.log10(abs(tap / (1 + s * ctop * above))))
    return levels


@pytest.mark.parametrize("falling", [0, 1], ids=["rising", "falling"])
def test_gain_steps_of_ladder(tmp_path, falling):
    found = run(tmp_path, "ladder", falling=falling)

    levels = ladder_levels()
    if falling:
        levels.reverse()
    steps = np.diff(levels)
    assert found["zt_db"] == pytest.approx(levels, abs=1e-5)
    assert found["step_db"] == pytest.approx(steps, abs=1e-5)

    # the code 0 to 1 step of about 0.01 dB, just above or just below 0
    small = found["step_db"][-1 if falling else 0]
    assert small == pytest.approx(-0.01 if falling else 0.01, abs=2e-4)


def test_gain_step_without_previous_value_fails(tmp_path):
    run_fails(tmp_path, "ladder", "step_prev_db is missing", "gain_step_not_measured",
              ["step_db"], forget=1)


# =============================================================================
# Settling
# =============================================================================

def test_settle_of_rc_step(tmp_path):
    [settle_time] = run(tmp_path, "settle_rc", tstop=21e-6)["settle_time"]
    assert settle_time == pytest.approx(rc_settling(20e-6), rel=1e-3)
    assert settle_time == pytest.approx(1e-6 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("fraction", [0.88, 0.92])
def test_settle_window_edge(tmp_path, fraction):
    # window after the step chosen so the band is left at this fraction of it
    window = brentq(lambda w: rc_settling(w) - fraction * w, 2e-6, 10e-6, rtol=1e-12)
    if fraction < 0.9:
        [settle_time] = run(tmp_path, "settle_rc", tstop=1e-6 + window)["settle_time"]
        assert settle_time == pytest.approx(fraction * window, rel=1e-3)
    else:
        run_fails(tmp_path, "settle_rc", "still outside the band in the last 10%", "settle_not_measured",
                  ["settle_time"], tstop=1e-6 + window)


def test_settle_inside_band_throughout(tmp_path):
    [settle_time] = run(tmp_path, "settle_rc", tol=2)["settle_time"]
    assert settle_time == 0


def test_settle_start_after_window_fails(tmp_path):
    run_fails(tmp_path, "settle_rc", "out of range", "settle_not_measured", ["settle_time"], start=30e-6)


def test_settle_of_ringing_step(tmp_path):
    [settle_time] = run(tmp_path, "settle_ringing")["settle_time"]

    # analytic step of the series RLC, final value at the window end
    r, l, c, window = 20, 25.33e-6, 1e-9, 40e-6
    wn, zeta = 1 / math.sqrt(l * c), r / 2 * math.sqrt(c / l)
    wd = wn * math.sqrt(1 - zeta ** 2)

    def step(t):
        return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))

    band = 0.01 * abs(step(window))
    t = np.linspace(0, window, 400001)
    outside = np.nonzero(np.abs(step(t) - step(window)) > band)[0]
    first_in = t[np.argmax(np.abs(step(t) - step(window)) <= band)]
    last = outside[-1]
    exit_time = brentq(lambda x: abs(step(x) - step(window)) - band, t[last], t[last + 1])

    assert settle_time == pytest.approx(exit_time, abs=2e-9)
    assert settle_time > 10 * first_in


# =============================================================================
# DNL
# =============================================================================

def unit_bit(unit):
    """Bit of the code that switches unit 1 to 15 of current_dac.sp."""
    return unit.bit_length() - 1


def dac_currents(weights=None, falling=True, unary=False, ibleed=2e-6, iunit=1e-6):
    """Current of current_dac.sp at codes 0 to 15, from the unit weights {unit: weight}."""
    weights = {unit: 1.0 for unit in range(1, 16)} | (weights or {})
    currents = []
    for code in range(16):
        lit = {unit: (unit <= code) if unary else bool(code >> unit_bit(unit) & 1) for unit in weights}
        currents.append(ibleed + iunit * sum(weight for unit, weight in weights.items()
                                             if lit[unit] != falling))
    return currents


def hand_dnl(currents):
    lsb = (currents[15] - currents[0]) / 15
    return [(after - before) / lsb - 1 for before, after in zip(currents, currents[1:])]


def dac_values(weights, **values):
    return {f"w{unit}": weight for unit, weight in weights.items()} | values


def test_dnl_of_matched_dac(tmp_path):
    found = run(tmp_path, "current_dac")
    assert found["dnl_lsb"] == pytest.approx([0] * 15, abs=1e-9)
    assert found["dnl_points"] == [15]


@pytest.mark.parametrize("unit", [8, 1], ids=["bit3", "bit0"])
def test_dnl_of_wide_unit(tmp_path, unit):
    weights = {unit: 1.6}
    found = run(tmp_path, "current_dac", **dac_values(weights))

    currents = dac_currents(weights)
    assert currents[15] < currents[0]
    expected = hand_dnl(currents)
    assert found["dnl_lsb"] == pytest.approx(expected, rel=1e-6, abs=1e-9)

    # full scale of 15.6 units, so the LSB is -1.04 units
    if unit == 8:
        # code 7 to 8 trades the 8.6 units of bit 3 for the 7 below it
        assert found["dnl_lsb"][7] == pytest.approx(1.6 / 1.04 - 1, rel=1e-6)
        others = found["dnl_lsb"][:7] + found["dnl_lsb"][8:]
        assert others == pytest.approx([1 / 1.04 - 1] * 14, rel=1e-6)
    else:
        assert found["dnl_lsb"][0::2] == pytest.approx([1.6 / 1.04 - 1] * 8, rel=1e-6)
        assert found["dnl_lsb"][3] == pytest.approx((4 - 3.6) / 1.04 - 1, rel=1e-6)


@pytest.mark.parametrize("unit", [8, 1], ids=["bit3", "bit0"])
def test_dnl_of_rising_dac(tmp_path, unit):
    weights = {unit: 1.6}
    falling = run(tmp_path, "current_dac", **dac_values(weights))["dnl_lsb"]
    rising = run(tmp_path, "current_dac", **dac_values(weights, falling=0))["dnl_lsb"]

    currents = dac_currents(weights, falling=False)
    assert currents[15] > currents[0]
    assert rising == pytest.approx(hand_dnl(currents), rel=1e-6, abs=1e-9)
    assert rising == pytest.approx(falling, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("target", [0.51, 0.49, -0.49, -0.51])
def test_dnl_reads_the_side_of_a_limit(tmp_path, target):
    # one unit of bit 3 of weight w makes the code 7 to 8 step 15 w/(14 + w) - 1
    weight = 14 * (1 + target) / (14 - target)
    found = run(tmp_path, "current_dac", w8=weight)["dnl_lsb"]

    assert found[7] == pytest.approx(target, rel=1e-6)
    assert (abs(found[7]) > 0.5) == (abs(target) > 0.5)
    assert (found[7] > 0) == (target > 0)
    assert max(abs(value) for value in found[:7] + found[8:]) < 0.05


@pytest.mark.parametrize("weights", [{3: 1.3, 11: 0.8}, {3: 0.8, 11: 1.3}], ids=["wide_first", "narrow_first"])
def test_dnl_keeps_the_order_of_unequal_steps(tmp_path, weights):
    # thermometer units, so unit n alone sets the step from code n - 1 to n
    found = run(tmp_path, "current_dac", unary=1, **dac_values(weights))["dnl_lsb"]

    wide, narrow = 15 * 1.3 / 15.1 - 1, 15 * 0.8 / 15.1 - 1
    first, second = (wide, narrow) if weights[3] > 1 else (narrow, wide)
    assert found[2] == pytest.approx(first, rel=1e-6)
    assert found[10] == pytest.approx(second, rel=1e-6)
    assert found == pytest.approx(hand_dnl(dac_currents(weights, unary=True)), rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("garble", [1, 2, 3, 4], ids=["missing", "short", "infinite", "nan"])
def test_dnl_bad_input_fails(tmp_path, garble):
    run_fails(tmp_path, "current_dac", "dnl: dac_i is missing, not 16 codes long, NaN or infinite",
              "dnl_not_measured", ["dnl_lsb"], garble=garble)


def test_dnl_of_zero_lsb_fails(tmp_path):
    run_fails(tmp_path, "current_dac", "same current at codes 0 and 15, so the LSB is zero",
              "dnl_not_measured", ["dnl_lsb"], iunit=0)


@pytest.mark.parametrize("falling", [1, 0], ids=["falling", "rising"])
def test_dnl_of_backward_step(tmp_path, falling):
    # bit 3 at 6.4 units against 7 below it, so code 7 to 8 steps backward
    weights = {unit: 0.8 for unit in range(8, 16)}
    found = run(tmp_path, "current_dac", **dac_values(weights, falling=falling))["dnl_lsb"]

    assert found[7] == pytest.approx(-0.6 * 15 / 13.4 - 1, rel=1e-6)
    assert found == pytest.approx(hand_dnl(dac_currents(weights, falling=bool(falling))), rel=1e-6, abs=1e-9)


# =============================================================================
# Headroom
# =============================================================================

def tanh_knee(vk=0.1):
    """Knee of i0 tanh(V/vk), where 2x/sinh(2x) = 0.5 with x = V/vk."""
    return vk * brentq(lambda u: math.sinh(u) - 2 * u, 1, 3) / 2


def shifted_slope(v, weight, vk=0.1, shift=0.4, vk_shift=0.05):
    """d ln I / d ln V of sink.sp with its tanh sink and the shifted one."""
    x = max(v - shift, 0)
    current = math.tanh(v / vk) + weight * math.tanh(x / vk_shift)
    slope = 1 / math.cosh(v / vk) ** 2 / vk + (weight / math.cosh(x / vk_shift) ** 2 / vk_shift if x else 0)
    return v * slope / current


def test_headroom_of_tanh_sink(tmp_path):
    [headroom] = run(tmp_path, "sink", vop=0.5)["headroom"]
    assert tanh_knee() == pytest.approx(0.10887, abs=1e-5)
    assert headroom == pytest.approx(0.5 - tanh_knee(), abs=1e-5)


def test_headroom_of_square_law_nfet(tmp_path):
    # triode current 2 vov V - V^2 meets its saturation at vov, with the knee at 2/3 vov
    [headroom] = run(tmp_path, "sink", wtanh=0, wmos=1, vov=0.2, vop=0.5)["headroom"]
    assert headroom == pytest.approx(0.5 - 0.2 * 2 / 3, abs=1e-5)


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_headroom_reads_the_side_of_zero(tmp_path, offset):
    [headroom] = run(tmp_path, "sink", vop=tanh_knee() + offset)["headroom"]
    assert headroom == pytest.approx(offset, abs=1e-5)
    assert (headroom > 0) == (offset > 0)


@pytest.mark.parametrize("weight", [0.2, 0.05], ids=["upper_knee", "no_upper_knee"])
def test_headroom_takes_the_highest_knee(tmp_path, weight):
    # Just above 0.4 V the shifted sink raises the slope to 8 times its
    # weight, past 0.5 at 0.2 and short of it at 0.05.
    if weight > 0.0625:
        knee = brentq(lambda v: shifted_slope(v, weight) - 0.5, 0.4 + 1e-9, 1.0, xtol=1e-12)
        assert knee > 0.45
    else:
        knee = tanh_knee()
    [headroom] = run(tmp_path, "sink", wshift=weight, vop=1.0)["headroom"]
    assert headroom == pytest.approx(1.0 - knee, abs=1e-5)


def test_headroom_of_resistor_fails(tmp_path):
    run_fails(tmp_path, "sink", "sweep starts below the knee", "headroom_not_measured",
              ["headroom"], wtanh=0, wres=1)


def test_headroom_of_ideal_sink_fails(tmp_path):
    run_fails(tmp_path, "sink", "never reaches its knee within the sweep", "headroom_not_measured",
              ["headroom"], wtanh=0, wflat=1)


def test_headroom_of_sweep_stopping_above_the_knee_fails(tmp_path):
    run_fails(tmp_path, "sink", "never reaches its knee within the sweep", "headroom_not_measured",
              ["headroom"], vbottom=0.2)


@pytest.mark.parametrize("garble", [1, 2, 3], ids=["no_current", "no_operating_point", "short"])
def test_headroom_bad_input_fails(tmp_path, garble):
    run_fails(tmp_path, "sink", "meas_sink_v, meas_sink_i or meas_sink_op is missing",
              "headroom_not_measured", ["headroom"], garble=garble)


def test_headroom_of_rising_sweep_fails(tmp_path):
    run_fails(tmp_path, "sink", "sweep voltage does not fall", "headroom_not_measured",
              ["headroom"], garble=4)


def test_headroom_with_operating_point_off_the_sweep_fails(tmp_path):
    run_fails(tmp_path, "sink", "meas_sink_op lies outside the sweep", "headroom_not_measured",
              ["headroom"], vop=2.0)
