# -----------------------------------------------------------------------------
# test_tia.py                    Tests of the TIA equations and measurements
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import constants

from millrace import MillraceError, bench, core, tia

WORKED_CASE_MISS = "TIA WORKED CASE MISS: Cd 1.5 pF and Rf 3.05 kOhm must pair A of about 43 with 1.5 GHz"

# the 3.00 dB point of one pole lies at this fraction of its half-power corner
POLE_3DB = math.sqrt(10 ** 0.3 - 1)

# transimpedance reference and noise band of the cases
REFERENCE_HZ  = 1e6
NOISE_BAND_HZ = (1e3, 200e6)


def grid(start=1e2, stop=1e11, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), round(decades * per_decade) + 1)


def shaped_loop(f, level_points, phase_points):
    """Loop gain drawn from dB and deg values at frequencies, straight in log f."""
    x = np.log10(f)
    level = np.interp(x, np.log10([p[0] for p in level_points]), [p[1] for p in level_points])
    phase = np.interp(x, np.log10([p[0] for p in phase_points]), [p[1] for p in phase_points])
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def is_input_error(error):
    return isinstance(error.value, MillraceError) and not isinstance(error.value, tia.NoUnityCrossing)


# =============================================================================
# First-order relations
# =============================================================================

def test_worked_case_core_gain():
    # Equalizer for an Integrated Optical Receiver in 65nm CMOS, section 3.3
    cd, rf, bandwidth = 1.5e-12, 3.05e3, 1.5e9
    gain = tia.core_gain_for_bandwidth(bandwidth, rf, cd)
    back = tia.bandwidth_first_order(gain, rf, cd)
    product = tia.transimpedance_bandwidth_product(gain, cd)

    reproduced = (gain == pytest.approx(43.12, abs=0.01)
                  and back == pytest.approx(bandwidth, rel=1e-9)
                  and product == pytest.approx(rf * bandwidth, rel=1e-9)
                  and tia.transimpedance_first_order(rf) == rf)
    assert reproduced, f"{WORKED_CASE_MISS} (A = {gain:.4g}, bandwidth = {back:.4g} Hz)"


@pytest.mark.parametrize("gain, rf, cin", [
    (0.0, 3.05e3, 1.5e-12),
    (43.0, -3.05e3, 1.5e-12),
    (43.0, 3.05e3, float("nan")),
    (43.0, "3.05k", 1.5e-12),
    (43.0, 3.05e3, None),
])
def test_first_order_refuses_bad_values(gain, rf, cin):
    with pytest.raises(MillraceError):
        tia.bandwidth_first_order(gain, rf, cin)


def test_first_order_takes_arrays():
    gains = tia.core_gain_for_bandwidth(np.array([1e9, 2e9]), 3.05e3, 1.5e-12)
    assert gains[1] == pytest.approx(2 * gains[0], rel=1e-12)


# =============================================================================
# Feedback network
# =============================================================================

def test_loop_gain_of_rc_input():
    f = grid()
    rf, cin, a = 3.05e3, 1.5e-12, 100.0
    corner = 1 / (2 * math.pi * rf * cin)
    t = tia.loop_gain(f, a, 1 / (2j * math.pi * f * cin), rf)

    # A / (1 + s Rf Cin), so A / sqrt(2) at the input pole
    assert tia.magnitude_at(f, t, corner) == pytest.approx(a / math.sqrt(2), rel=1e-4)
    assert t[0] == pytest.approx(a, rel=1e-4)


def test_closed_loop_low_frequency_value():
    f = grid()
    rf, cin, a = 3.05e3, 1.5e-12, 43.0
    zt = tia.closed_loop_transimpedance(f, a, 1 / (2j * math.pi * f * cin), rf)
    assert tia.magnitude_at(f, zt, REFERENCE_HZ) == pytest.approx(rf * a / (1 + a), rel=1e-5)


def test_closed_loop_bandwidth_with_ideal_core():
    # an ideal core leaves one pole at (1 + A) / (2 pi Rf Cin)
    f = grid()
    rf, cin, a = 3.05e3, 1.5e-12, 43.0
    zt = tia.closed_loop_transimpedance(f, a, 1 / (2j * math.pi * f * cin), rf)
    pole = (1 + a) / (2 * math.pi * rf * cin)
    assert tia.bandwidth_3db(f, zt, REFERENCE_HZ) == pytest.approx(pole * POLE_3DB, rel=1e-3)
    assert tia.bandwidth_3db(f, zt, REFERENCE_HZ) == pytest.approx(tia.bandwidth_first_order(a, rf, cin), rel=0.03)


@pytest.mark.parametrize("step, accepted", [(0.1, True), (0.101, False)])
def test_grid_step_limit(step, accepted):
    f = 10 ** np.arange(3, 9 + step / 2, step)
    if accepted:
        assert tia.loop_gain(f, 10.0, 1e3, 1e3) == pytest.approx(np.full(f.size, 5.0))
    else:
        with pytest.raises(MillraceError, match="decades"):
            tia.loop_gain(f, 10.0, 1e3, 1e3)


@pytest.mark.parametrize("case", ["short", "falling", "coarse", "nan", "length", "garbled"])
def test_feedback_network_refuses_bad_input(case):
    f = grid(1e3, 1e9, 20)
    a, zin, zf = np.full(f.size, 10.0), 1 / (2j * math.pi * f * 1e-12), 1e3
    if case == "short":
        f, a, zin = f[:1], a[:1], zin[:1]
    elif case == "falling":
        f = f[::-1].copy()
    elif case == "coarse":
        f = grid(1e3, 1e9, 5)
        a, zin = a[:f.size], zin[:f.size]
    elif case == "nan":
        a[7] = np.nan
    elif case == "length":
        zin = zin[:-1]
    elif case == "garbled":
        a = ["ten"] * f.size

    for function in (tia.loop_gain, tia.closed_loop_transimpedance):
        with pytest.raises(MillraceError) as error:
            function(f, a, zin, zf)
        assert is_input_error(error)


# =============================================================================
# Bandwidth
# =============================================================================

def test_bandwidth_single_pole_rc():
    f = grid()
    r, c = 1e3, 1e-12
    corner = 1 / (2 * math.pi * r * c)
    response = r / (1 + 2j * math.pi * f * r * c)
    assert tia.bandwidth_3db(f, response, REFERENCE_HZ) == pytest.approx(corner * POLE_3DB, rel=1e-3)


@pytest.mark.parametrize("start_hz, covered", [(0.999e6, True), (1.001e6, False)])
def test_reference_at_grid_start(start_hz, covered):
    f = grid(start_hz, 1e9)
    response = 2e3 / (1 + 1j * f / 1e8)
    if covered:
        assert tia.magnitude_at(f, response, REFERENCE_HZ) == pytest.approx(2e3 / abs(1 + 0.01j), rel=1e-6)
    else:
        with pytest.raises(MillraceError, match="outside the grid"):
            tia.magnitude_at(f, response, REFERENCE_HZ)


@pytest.mark.parametrize("drop_db, reached", [(3.01, True), (2.99, False)])
def test_bandwidth_limit_at_grid_end(drop_db, reached):
    f = grid(1e3, 1e10)
    response = np.ones(f.size)
    response[-1] = 10 ** (-drop_db / 20)
    if reached:
        assert f[-2] < tia.bandwidth_3db(f, response, REFERENCE_HZ) < f[-1]
    else:
        with pytest.raises(MillraceError, match="does not fall"):
            tia.bandwidth_3db(f, response, REFERENCE_HZ)


@pytest.mark.parametrize("first_dip_db, expected_hz", [(-3.5, 1e8), (-2.5, 1e9)])
def test_bandwidth_takes_first_fall(first_dip_db, expected_hz):
    # a dip at 100 MHz ahead of the roll-off at 1 GHz, once deep and once shallow
    f = grid(1e3, 1e11)
    response = shaped_loop(f, [(1e3, 0), (5e7, 0), (1e8, first_dip_db), (2e8, 0),
                               (5e8, 0), (1e9, -3.5), (1e11, -40)], [(1e3, 0), (1e11, 0)])
    measured = tia.bandwidth_3db(f, response, REFERENCE_HZ)
    assert expected_hz / 2 < measured < expected_hz


def test_bandwidth_is_taken_from_1mhz_value():
    # a high-pass zero at 10 kHz puts the grid start 20 dB below the 1 MHz value
    f = grid(1e3, 1e11)
    high_pass = (1j * f / 1e4) / (1 + 1j * f / 1e4)
    response = high_pass / (1 + 1j * f / 1e8)
    assert tia.bandwidth_3db(f, response, REFERENCE_HZ) == pytest.approx(1e8 * POLE_3DB, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "length", "zero", "reference_off_grid", "falling", "garbled"])
def test_bandwidth_refuses_bad_input(case):
    f = grid(1e3, 1e11)
    response = 1 / (1 + 1j * f / 1e8)
    if case == "nan":
        response[100] = np.nan
    elif case == "length":
        response = response[1:]
    elif case == "zero":
        response[-1] = 0
    elif case == "reference_off_grid":
        f, response = f[400:], response[400:]
    elif case == "falling":
        f[5], f[6] = f[6], f[5]
    elif case == "garbled":
        response = "flat"
    with pytest.raises(MillraceError):
        tia.bandwidth_3db(f, response, REFERENCE_HZ)


# =============================================================================
# Phase margin
# =============================================================================

def test_phase_margin_two_pole_analytic():
    a0, p1, p2 = 1e3, 1e6, 1e9
    f = grid(1e2, 1e12)
    loop = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))

    # |T| = 1 solved as a quadratic in f^2
    b = p1 ** 2 + p2 ** 2
    f_unity = math.sqrt((-b + math.sqrt(b ** 2 + 4 * (a0 ** 2 - 1) * p1 ** 2 * p2 ** 2)) / 2)
    expected = 180 - math.degrees(math.atan(f_unity / p1) + math.atan(f_unity / p2))

    assert tia.phase_margin(f, loop) == pytest.approx(expected, abs=0.05)
    [(crossing_hz, _)] = tia.unity_crossings(f, loop)
    assert crossing_hz == pytest.approx(f_unity, rel=1e-3)


def test_phase_margin_of_minus_ten_degrees():
    # three equal poles with the phase at -190 deg where |T| = 1
    x = math.tan(math.radians(190 / 3))
    a0 = (1 + x ** 2) ** 1.5
    f = grid(1e2, 1e11)
    loop = a0 / (1 + 1j * f / 1e7) ** 3
    assert tia.phase_margin(f, loop) == pytest.approx(-10, abs=0.05)


@pytest.mark.parametrize("phase_points, expected", [
    ([(1e2, 0), (1e5, -200), (1e6, -200), (1e7, -140), (1e11, -140)], 40),
    ([(1e2, 0), (1e6, -190), (1e7, -260), (1e11, -260)], -80),
    ([(1e2, 0), (1e5, -200), (1e6, -380), (1e7, -400), (1e11, -400)], -220),
])
def test_phase_margin_after_wrap(phase_points, expected):
    f = grid(1e2, 1e11)
    loop = shaped_loop(f, [(1e2, 80), (1e8, 0), (1e11, -60)], phase_points)
    assert tia.phase_margin(f, loop) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("margins", [(40, 60), (60, 40)])
def test_phase_margin_takes_least_of_two_crossings(margins):
    # the loop rises through unity at 1 MHz and falls through it near 37 MHz
    f = grid(1e2, 1e11)
    first, second = margins
    loop = shaped_loop(f, [(1e2, -40), (1e7, 10), (1e11, -60)],
                       [(1e2, 0), (1e5, first - 180), (1e7, first - 180),
                        (3e7, second - 180), (1e11, second - 180)])

    crossings = tia.unity_crossings(f, loop)
    assert [round(margin, 6) for _, margin in crossings] == [first, second]
    assert crossings[0][0] == pytest.approx(1e6, rel=1e-6)
    assert crossings[1][0] == pytest.approx(10 ** (7 + 10 / 70 * 4), rel=1e-6)
    assert tia.phase_margin(f, loop) == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("peak", [0.999, 0.5, 1e-4])
def test_phase_margin_without_unity_crossing(peak):
    f = grid(1e2, 1e11)
    loop = peak / (1 + 1j * f / 1e6)
    with pytest.raises(tia.NoUnityCrossing):
        tia.phase_margin(f, loop)


def test_phase_margin_just_reaching_unity():
    f = grid(1e2, 1e11)
    loop = 1.001 / (1 + 1j * f / 1e6)
    assert tia.phase_margin(f, loop) == pytest.approx(180 - 2.56, abs=0.05)


@pytest.mark.parametrize("end_level, ends_in_range", [(0.999, True), (1.001, False)])
def test_phase_margin_loop_level_at_grid_end(end_level, ends_in_range):
    f = grid(1e2, 1e10)
    loop = shaped_loop(f, [(1e2, 40), (1e10, 20 * math.log10(end_level))], [(1e2, 0), (1e10, -120)])
    if ends_in_range:
        assert tia.phase_margin(f, loop) == pytest.approx(60, abs=0.05)
    else:
        with pytest.raises(MillraceError, match="grid end") as error:
            tia.phase_margin(f, loop)
        assert is_input_error(error)


@pytest.mark.parametrize("case", ["inverted", "starts_high", "nan", "length", "short", "falling", "zero"])
def test_phase_margin_refuses_bad_input(case):
    f = grid(1e2, 1e11)
    loop = 1e3 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e9))
    if case == "inverted":
        loop = -loop
    elif case == "starts_high":
        loop = 1e3 / (1 + 1j * f / 1e1) ** 3
    elif case == "nan":
        loop[300] = np.nan
    elif case == "length":
        f = f[:-1]
    elif case == "short":
        f, loop = f[:1], loop[:1]
    elif case == "falling":
        f = f[::-1].copy()
    elif case == "zero":
        loop[-1] = 0
    with pytest.raises(MillraceError) as error:
        tia.phase_margin(f, loop)
    assert is_input_error(error)


# =============================================================================
# Input noise
# =============================================================================

def test_noise_of_lone_resistor():
    r, kelvin = 10e3, 300.15
    f = grid(1e2, 1e10)
    density = np.full(f.size, math.sqrt(4 * constants.k * kelvin * r))
    expected = math.sqrt(4 * constants.k * kelvin / r * (200e6 - 1e3))
    assert tia.input_noise_rms(f, density, r, NOISE_BAND_HZ, REFERENCE_HZ) == pytest.approx(expected, rel=1e-9)


def test_noise_of_flicker_spectrum():
    # 1/f power integrates to K ln(200 MHz / 1 kHz), also on a coarse grid
    k_flicker, zt = 1e-10, 2e3
    f = grid(1e2, 1e10, 10)
    density = np.sqrt(k_flicker / f)
    expected = math.sqrt(k_flicker * math.log(200e6 / 1e3)) / zt
    assert tia.input_noise_rms(f, density, zt, NOISE_BAND_HZ, REFERENCE_HZ) == pytest.approx(expected, rel=1e-9)


def test_noise_uses_1mhz_transimpedance():
    # resistor with a shunt capacitor, density and transimpedance roll off together
    r, c, kelvin = 10e3, 0.5e-12, 300.15
    f = grid(1e2, 1e10)
    shape = 1 / (1 + 2j * math.pi * f * r * c)
    density = math.sqrt(4 * constants.k * kelvin * r) * np.abs(shape)
    corner = 1 / (2 * math.pi * r * c)
    band = corner * (math.atan(200e6 / corner) - math.atan(1e3 / corner))
    zt_1mhz = r / math.sqrt(1 + (1e6 / corner) ** 2)
    expected = math.sqrt(4 * constants.k * kelvin * r * band) / zt_1mhz
    assert tia.input_noise_rms(f, density, r * shape, NOISE_BAND_HZ, REFERENCE_HZ) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("start, stop, covered", [
    (0.999e3, 200.1e6, True),
    (1.001e3, 200.1e6, False),
    (0.999e3, 199.9e6, False),
])
def test_noise_band_edges(start, stop, covered):
    f = np.logspace(math.log10(start), math.log10(stop), 600)
    density = np.full(f.size, 1e-9)
    if covered:
        expected = 1e-9 * math.sqrt(200e6 - 1e3) / 1e3
        assert tia.input_noise_rms(f, density, 1e3, NOISE_BAND_HZ, REFERENCE_HZ) == pytest.approx(expected, rel=1e-9)
    else:
        with pytest.raises(MillraceError, match="noise band"):
            tia.input_noise_rms(f, density, 1e3, NOISE_BAND_HZ, REFERENCE_HZ)


@pytest.mark.parametrize("case", ["negative", "zero", "nan", "complex", "length", "zt_zero", "zt_nan",
                                  "garbled", "band_falling", "band_short"])
def test_noise_refuses_bad_input(case):
    f = grid(1e2, 1e10)
    density, zt, band = np.full(f.size, 1e-9), np.full(f.size, 1e3), NOISE_BAND_HZ
    if case == "negative":
        density[10] = -1e-9
    elif case == "zero":
        density[10] = 0
    elif case == "nan":
        density[10] = np.nan
    elif case == "complex":
        density = density * 1j
    elif case == "length":
        density = density[:-1]
    elif case == "zt_zero":
        zt[:] = 0
    elif case == "zt_nan":
        zt[400] = np.nan
    elif case == "garbled":
        density = None
    elif case == "band_falling":
        band = (200e6, 1e3)
    elif case == "band_short":
        band = (1e3,)
    with pytest.raises(MillraceError):
        tia.input_noise_rms(f, density, zt, band, REFERENCE_HZ)


# =============================================================================
# Measurements of populations
# =============================================================================

F = core.FREQUENCY
KNEES = 10 ** np.array([3, 7, 7.5, 8, 8.5, 10.3])


def single_pole(gain, pole):
    return gain / (1 + 1j * F / pole)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * F / first) * (1 + 1j * F / second))


def knee_loop(level_db, phase_deg):
    return shaped_loop(F, list(zip(KNEES, level_db)), list(zip(KNEES, phase_deg)))


def test_magnitude_and_bandwidth_match_the_scalar_measures():
    responses = np.stack([single_pole(1e3, 3e8), two_pole(2e3, 5e8, 2e9), single_pole(5e2, 2e7)])
    at = tia.magnitudes(F, responses, 1e6)
    width = tia.bandwidths(F, responses, 1e6)
    for row, response in enumerate(responses):
        assert at[row] == pytest.approx(tia.magnitude_at(F, response, 1e6), rel=1e-9)
        assert width[row] == pytest.approx(tia.bandwidth_3db(F, response, 1e6), rel=1e-9)


def test_bandwidth_of_a_single_pole_is_the_pole():
    assert tia.bandwidths(F, single_pole(1e3, 3e8)[None], 1e6)[0] == pytest.approx(3e8, rel=0.01)


def test_bandwidth_beyond_the_grid_is_not_a_number():
    assert np.isnan(tia.bandwidths(F, single_pole(1e3, 1e12)[None], 1e6)[0])


def test_phase_margin_matches_the_scalar_measure():
    loops = np.stack([two_pole(30, 1e7, 1e9), two_pole(300, 1e6, 3e8)])
    found = tia.phase_margins(F, loops)
    for row, loop in enumerate(loops):
        assert found[row] == pytest.approx(tia.phase_margin(F, loop), abs=1e-9)


def test_phase_margin_of_three_equal_poles_by_hand():
    # gain 8 on three poles at 1 GHz crosses unity at sqrt(3) GHz, -180 deg
    loop = 8 / (1 + 1j * F / 1e9) ** 3
    assert tia.phase_margins(F, loop[None])[0] == pytest.approx(0.0, abs=0.5)


def test_phase_margin_takes_the_least_crossing_in_either_order():
    # the loop falls through unity, rises again and falls for good
    levels = [20, 10, -6, 6, -10, -60]
    late_least = knee_loop(levels, [0, -30, -60, -90, -150, -170])
    early_least = knee_loop(levels, [0, -30, -160, -90, -60, -100])
    for loop in (late_least, early_least):
        crossings = tia.unity_crossings(F, loop)
        assert len(crossings) == 3
        assert tia.phase_margins(F, loop[None])[0] == pytest.approx(min(m for _, m in crossings), abs=1e-9)
    assert min(tia.unity_crossings(F, late_least), key=lambda item: item[1])[0] > 1e8
    assert min(tia.unity_crossings(F, early_least), key=lambda item: item[1])[0] < 1e8


def test_phase_margin_is_not_a_number_where_it_cannot_be_read():
    never = single_pole(0.5, 1e8)
    inverted = -two_pole(30, 1e7, 1e9)
    above = single_pole(1e12, 1e3)
    assert np.all(np.isnan(tia.phase_margins(F, np.stack([never, inverted, above]))))


def test_noise_rms_matches_the_scalar_measure():
    density = 1e-9 * np.sqrt(1 + 1e6 / F) / np.abs(1 + 1j * F / 1e8)
    expected = tia.input_noise_rms(F, density, 1.0, (1e3, 200e6), 1e6)
    assert tia.noise_rms(F, density[None] ** 2, (1e3, 200e6))[0] == pytest.approx(expected, rel=1e-9)


def test_noise_rms_of_white_noise_by_hand():
    power = np.full((1, F.size), 4e-24)
    assert tia.noise_rms(F, power, (1e3, 200e6))[0] == pytest.approx(np.sqrt(4e-24 * (200e6 - 1e3)), rel=1e-9)


def ending_loop(end_level):
    """40 dB at the grid start, falling to end_level at its end with 120 deg of phase."""
    return shaped_loop(F, [(F[0], 40), (F[-1], 20 * math.log10(end_level))], [(F[0], 0), (F[-1], -120)])


def starting_loop(start_phase):
    """20 dB at the grid start, with the phase starting at start_phase and reaching -150 deg."""
    return shaped_loop(F, [(F[0], 20), (1e10, -20)], [(F[0], start_phase), (F[-1], -150)])


# each loop and whether it has a margin, with pairs either side of the unity, grid-end and start-phase limits
LOOP_KINDS = [
    ("normal",           two_pole(30, 1e7, 1e9),  True),
    ("never_unity",      single_pole(0.999, 1e8), False),
    ("just_unity",       single_pole(1.001, 1e8), True),
    ("above_at_end",     ending_loop(1.001),      False),
    ("below_at_end",     ending_loop(0.999),      True),
    ("inverted",         -two_pole(30, 1e7, 1e9), False),
    ("starts_past_90",   starting_loop(-90.1),    False),
    ("starts_inside_90", starting_loop(-89.9),    True),
]

# each response and whether it falls 3 dB by the grid end
RESPONSE_KINDS = [
    ("single_pole",   single_pole(1e3, 3e8),                           True),
    ("beyond_grid",   single_pole(1e3, 1e12),                          False),
    ("falls_3_01_db", np.append(np.ones(F.size - 1), 10 ** (-3.01 / 20)), True),
    ("falls_2_99_db", np.append(np.ones(F.size - 1), 10 ** (-2.99 / 20)), False),
]


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_population_of_every_loop_kind(order):
    kinds = LOOP_KINDS if order == "forward" else LOOP_KINDS[::-1]
    margins = tia.phase_margins(F, np.stack([loop for _, loop, _ in kinds]).reshape(2, -1, F.size)).ravel()

    assert [name for (name, _, readable), margin in zip(kinds, margins) if np.isnan(margin) == readable] == []
    for (name, loop, readable), margin in zip(kinds, margins):
        if readable:
            assert margin == pytest.approx(tia.phase_margin(F, loop), rel=1e-12), name
        else:
            with pytest.raises(MillraceError):
                tia.phase_margin(F, loop)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_population_of_every_response_kind(order):
    kinds = RESPONSE_KINDS if order == "forward" else RESPONSE_KINDS[::-1]
    widths = tia.bandwidths(F, np.stack([response for _, response, _ in kinds]), REFERENCE_HZ)

    assert [name for (name, _, falls), width in zip(kinds, widths) if np.isnan(width) == falls] == []
    for (name, response, falls), width in zip(kinds, widths):
        if falls:
            assert width == pytest.approx(tia.bandwidth_3db(F, response, REFERENCE_HZ), rel=1e-12), name
        else:
            with pytest.raises(MillraceError, match="does not fall"):
                tia.bandwidth_3db(F, response, REFERENCE_HZ)


@pytest.mark.parametrize("case, message", [
    ("short_axis", "last axis"),
    ("no_axis", "last axis"),
    ("reference_below_grid", "outside the grid"),
    ("reference_above_grid", "outside the grid"),
    ("band_above_grid", "does not cover"),
    ("band_falling", "rising pair"),
    ("band_short", "rising pair"),
    ("band_garbled", "must be a number"),
])
def test_population_measures_refuse_a_bad_input(case, message):
    responses = np.stack([single_pole(1e3, 3e8), two_pole(30, 1e7, 1e9)])
    power = np.abs(responses) ** 2
    reference, band = REFERENCE_HZ, NOISE_BAND_HZ
    calls = [lambda: tia.magnitudes(F, responses, reference), lambda: tia.bandwidths(F, responses, reference),
             lambda: tia.phase_margins(F, responses), lambda: tia.noise_rms(F, power, band)]
    if case == "short_axis":
        responses, power = responses[:, 1:], power[:, 1:]
    elif case == "no_axis":
        responses, power = np.float64(1.0), np.float64(1.0)
    elif case.startswith("reference"):
        reference = F[0] * 0.999 if case == "reference_below_grid" else F[-1] * 1.001
        calls = calls[:2]
    else:
        band = {"band_above_grid": (1e3, F[-1] * 1.001), "band_falling": (200e6, 1e3),
                "band_short": (1e3,), "band_garbled": ("1k", "200M")}[case]
        calls = calls[3:]
    for call in calls:
        with pytest.raises(MillraceError, match=message):
            call()


@pytest.mark.parametrize("end", [0, -1])
def test_reference_at_a_grid_end_is_read(end):
    response = single_pole(1e3, 3e8)
    assert tia.magnitudes(F, response[None], F[end])[0] == pytest.approx(abs(response[end]), rel=1e-12)


# =============================================================================
# Conditions file
# =============================================================================

def test_reference_and_band_of_a_conditions_file_are_used(cases):
    # the case file moves the reference to 10 MHz and the band to 10 kHz to 100 MHz
    conditions = bench.load_conditions(cases / "conditions" / "reference_10mhz.toml")
    reference_hz, band = conditions["f_zt"], (conditions["f_low"], conditions["f_high"])
    f = grid(1e2, 1e10)
    zt = 2e3 / (1 + 1j * f / 1e7)
    at_reference = 2e3 / abs(1 + 1j * reference_hz / 1e7)

    assert tia.magnitude_at(f, zt, reference_hz) == pytest.approx(at_reference, rel=1e-4)
    assert tia.magnitude_at(f, zt, reference_hz) < 0.75 * tia.magnitude_at(f, zt, REFERENCE_HZ)

    density = np.full(f.size, 1e-9)
    expected = 1e-9 * math.sqrt(band[1] - band[0]) / at_reference
    assert tia.input_noise_rms(f, density, zt, band, reference_hz) == pytest.approx(expected, rel=1e-4)
    assert band[1] - band[0] < 0.6 * (NOISE_BAND_HZ[1] - NOISE_BAND_HZ[0])


def test_oscillating_common_mode_loop_reads_negative():
    # The common-mode loop of the second plan review: DC gain 100, poles at
    # 100 MHz, 100 MHz and 1 GHz. It crosses unity near 865 MHz with about
    # -28 deg, so a bench that reads it must fail the loop, not pass it.
    frequency = np.logspace(5, 11, 1201)
    s = 2j * np.pi * frequency
    loop = 100 / ((1 + s / (2 * np.pi * 1e8)) ** 2 * (1 + s / (2 * np.pi * 1e9)))
    crossings = tia.unity_crossings(frequency, loop)
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(864e6, rel=0.01)
    assert tia.phase_margin(frequency, loop) == pytest.approx(-27.6, abs=0.2)
