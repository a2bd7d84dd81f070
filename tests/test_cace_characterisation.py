# -----------------------------------------------------------------------------
# test_cace_characterisation.py  Row scripts of the characterisation testbenches
# -----------------------------------------------------------------------------

import math
import re

import pytest

from millrace import ROOT, sheet

SCRIPTS = ROOT / "cace" / "scripts"
TEMPLATES = ROOT / "cace" / "templates"


def script(name):
    return sheet.load_script(SCRIPTS, f"{name}.py")


spectra = script("spectra_rows")
step = script("step_rows")


def printed(value):
    """A value as ngspice's echo writes it, to 6 significant digits."""
    return float(f"{value:.6g}")


# =============================================================================
# Spectra rows
# =============================================================================

GRID = [printed(1e3 * 10 ** (index / 20)) for index in range(141)]
AT_1MHZ = GRID.index(1e6)


def spectrum_rows(codes=range(16), grid=GRID, noise=None, supply=None):
    """Rows of a run, with every figure unequal across codes and frequencies."""
    noise = noise or {}
    supply = supply or {}
    rows = []
    for code in codes:
        for index, frequency in enumerate(grid):
            rows.append([code, frequency, 70 + 0.15 * code - 0.01 * index, 180 - 0.5 * index,
                         noise.get(code, 15e-12 - 0.2e-12 * code) * (1 + 0.01 * index),
                         supply.get(code, -63 + 0.15 * code) + 0.5 * index])
    return rows


def columns(rows, names):
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def picked(rows):
    return spectra.postprocess(columns(rows, spectra.COLUMNS), {"corner": "tt"})


def test_grid_of_the_bench_holds_1mhz():
    text = (TEMPLATES / "spectra.sch").read_text()
    grids = re.findall(r"(?:ac|ipd) (dec \d+ \S+ \S+)", text)
    assert grids == ["dec 20 1k 10g"] * 3
    assert GRID[AT_1MHZ] == 1e6
    assert 1e3 * 10 ** (AT_1MHZ / 20) == pytest.approx(1e6, rel=1e-12)


def test_rows_at_1mhz_of_every_code():
    result = picked(spectrum_rows())
    assert result["zt_1mhz"] == pytest.approx([70 + 0.15 * code - 0.01 * AT_1MHZ for code in range(16)])
    assert result["noise_density_1mhz"] == pytest.approx([15e-12 * 1.6, 12e-12 * 1.6])
    assert result["supply_gain_1mhz"] == pytest.approx([-63 + 30, -63 + 2.25 + 30])


@pytest.mark.parametrize("edge", [(20e-12, 10e-12), (10e-12, 20e-12)])
def test_edge_codes_keep_their_order(edge):
    noise = {0: edge[0], 15: edge[1]}
    supply = {0: -50 if edge[0] > edge[1] else -70, 15: -70 if edge[0] > edge[1] else -50}
    result = picked(spectrum_rows(noise=noise, supply=supply))
    assert result["noise_density_1mhz"] == pytest.approx([edge[0] * 1.6, edge[1] * 1.6])
    assert result["supply_gain_1mhz"] == pytest.approx([supply[0] + 30, supply[15] + 30])


def test_rows_in_falling_code_order():
    rows = spectrum_rows(codes=range(15, -1, -1))
    assert picked(rows) == picked(spectrum_rows())


@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False), (-0.9e-6, True), (-1.1e-6, False)])
def test_frequency_just_inside_and_past_the_tolerance(offset, passes):
    grid = list(GRID)
    grid[AT_1MHZ] = 1e6 * (1 + offset)
    rows = spectrum_rows(grid=grid)
    if passes:
        assert len(picked(rows)["zt_1mhz"]) == 16
    else:
        with pytest.raises(ValueError, match="0 rows at 1 MHz"):
            picked(rows)


def test_a_code_without_1mhz_fails():
    rows = [row for row in spectrum_rows() if not (row[0] == 9 and row[1] == 1e6)]
    with pytest.raises(ValueError, match="grid of code 9 differs"):
        picked(rows)


def test_a_missing_code_fails():
    rows = [row for row in spectrum_rows() if row[0] != 7]
    with pytest.raises(ValueError, match="no rows for code 7"):
        picked(rows)


def test_a_repeated_row_fails():
    rows = spectrum_rows()
    rows.insert(AT_1MHZ, list(rows[AT_1MHZ]))
    with pytest.raises(ValueError, match="do not rise"):
        picked(rows)


@pytest.mark.parametrize("column, value", [
    (0, 16), (0, 2.5), (0, -1),
    (2, math.nan), (3, math.inf), (4, "1.5e-11"), (5, None),
    (1, 0.0), (4, 0.0), (4, -1e-12),
])
def test_garbled_values_fail(column, value):
    rows = spectrum_rows()
    rows[AT_1MHZ][column] = value
    with pytest.raises(ValueError):
        picked(rows)


def test_missing_column_fails():
    results = columns(spectrum_rows(), spectra.COLUMNS)
    del results["noise_density"]
    with pytest.raises(ValueError, match="no column noise_density"):
        spectra.postprocess(results, {})


def test_columns_of_unequal_length_fail():
    results = columns(spectrum_rows(), spectra.COLUMNS)
    results["supply_gain_db"].pop()
    with pytest.raises(ValueError, match="differ in length"):
        spectra.postprocess(results, {})


def test_a_run_without_rows_fails():
    with pytest.raises(ValueError, match="no rows"):
        spectra.postprocess({name: [] for name in spectra.COLUMNS}, {})


# =============================================================================
# Step rows
# =============================================================================

TIMES = [index * 5e-12 for index in range(2401)]


def hand_step(initial, final, peaks=(), times=TIMES):
    """Flat at initial before 2 ns and at final after it, except for single-sample peaks."""
    values = [initial if time < 2e-9 else final for time in times]
    for at, value in peaks:
        values[round(at / 5e-12)] = value
    return values


def second_order(initial, final, damping, natural_hz, times=TIMES):
    """Step response of two poles, overshoot exp(-pi damping / sqrt(1 - damping^2))."""
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    phase = math.acos(damping)
    values = []
    for time in times:
        if time < 2e-9:
            values.append(initial)
            continue
        elapsed = time - 2e-9
        response = 1 - math.exp(-damping * omega * elapsed) * math.sin(damped * elapsed + phase) / math.sin(phase)
        values.append(initial + (final - initial) * response)
    return values


def step_rows(waves):
    """Rows of a run from {code: values} on TIMES, in the order of the dict."""
    rows = []
    for code, values in waves.items():
        rows.extend([code, time, value] for time, value in zip(TIMES, values))
    return rows


def overshoots(rows):
    result = step.postprocess(columns(rows, step.COLUMNS), {"corner": "tt"})
    assert result["step_code"] == [0, 15]
    return result["overshoot_pct"]


def test_step_of_the_bench_matches_the_windows():
    text = (TEMPLATES / "step.sch").read_text()
    assert "pulse(0 1u 2n 10p 10p 1 2)" in text
    assert "tran 5p 12n 0 5p" in text
    assert step.STEP_TIME == 2e-9


@pytest.mark.parametrize("initial, final, peak", [(0.1, 1.1, 1.15), (0.1, -0.9, -0.95), (1.45, 1.4467, 1.446535)])
def test_hand_made_overshoot_in_both_senses(initial, final, peak):
    wave = hand_step(initial, final, [(3.5e-9, peak)])
    assert overshoots(step_rows({0: wave, 15: wave})) == pytest.approx([5.0, 5.0], rel=1e-9)


@pytest.mark.parametrize("initial, final", [(0.0, 3.3e-3), (0.0, -3.3e-3), (0.9, 0.5)])
def test_second_order_overshoot_in_both_senses(initial, final):
    wave = second_order(initial, final, 0.5, 1e9)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert overshoots(step_rows({0: wave, 15: wave})) == pytest.approx([expected, expected], abs=0.01)


@pytest.mark.parametrize("final", [1.1, -0.9])
@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_greater_of_two_peaks_in_either_order(final, first, second):
    sense = 1 if final > 0.1 else -1
    wave = hand_step(0.1, final, [(3e-9, final + sense * first), (4e-9, final + sense * second)])
    assert overshoots(step_rows({0: wave, 15: wave})) == pytest.approx([5.0, 5.0], rel=1e-9)


def test_kick_against_the_step_is_no_overshoot():
    wave = hand_step(0.1, -0.9, [(2.01e-9, 0.6), (3e-9, -0.92)])
    assert overshoots(step_rows({0: wave, 15: wave})) == pytest.approx([2.0, 2.0], rel=1e-9)


def test_monotonic_step_reads_no_overshoot():
    wave = [0.2 if time < 2e-9 else 0.2 - 1e-3 * (1 - math.exp(-(time - 2e-9) / 0.2e-9)) for time in TIMES]
    assert overshoots(step_rows({0: wave, 15: wave})) == pytest.approx([0.0, 0.0], abs=1e-9)


@pytest.mark.parametrize("order", [(0, 15), (15, 0)])
def test_codes_keep_their_order(order):
    waves = {0: hand_step(0.1, 1.1, [(3e-9, 1.13)]), 15: hand_step(0.1, 1.1, [(3e-9, 1.17)])}
    assert overshoots(step_rows({code: waves[code] for code in order})) == pytest.approx([3.0, 7.0], rel=1e-9)


@pytest.mark.parametrize("spread, passes", [(0.0099, True), (0.0101, False)])
def test_flatness_just_inside_and_past_one_percent(spread, passes):
    wave = hand_step(0.1, 1.1, [(3e-9, 1.15), (11e-9, 1.1 + spread), (11.5e-9, 1.1 - spread)])
    rows = step_rows({0: wave, 15: hand_step(0.1, 1.1)})
    if passes:
        assert overshoots(rows) == pytest.approx([5.0, 0.0], rel=1e-9, abs=1e-12)
    else:
        with pytest.raises(ValueError, match="has not settled"):
            overshoots(rows)


def test_ringing_that_has_not_settled_fails():
    wave = second_order(0.0, -3.3e-3, 0.02, 1e9)
    with pytest.raises(ValueError, match="has not settled"):
        overshoots(step_rows({0: hand_step(0.0, -3.3e-3), 15: wave}))


def test_a_missing_code_fails_for_steps():
    with pytest.raises(ValueError, match="no rows for code 15"):
        overshoots(step_rows({0: hand_step(0.1, 1.1)}))


def test_an_unknown_code_fails():
    wave = hand_step(0.1, 1.1)
    with pytest.raises(ValueError, match="names code 7"):
        overshoots(step_rows({0: wave, 15: wave, 7: wave}))


@pytest.mark.parametrize("column, value", [(2, math.nan), (2, -math.inf), (1, "2e-9"), (0, None), (2, True)])
def test_garbled_step_values_fail(column, value):
    wave = hand_step(0.1, 1.1)
    rows = step_rows({0: wave, 15: wave})
    rows[1000][column] = value
    with pytest.raises(ValueError, match="holds"):
        overshoots(rows)


def test_time_that_does_not_rise_fails():
    wave = hand_step(0.1, 1.1)
    rows = step_rows({0: wave, 15: wave})
    rows[1001][1] = rows[1000][1]
    with pytest.raises(ValueError, match="does not rise"):
        overshoots(rows)


def test_a_waveform_short_of_the_final_window_fails():
    times = TIMES[:700]
    rows = [[code, time, 0.1 if time < 2e-9 else 1.1] for code in (0, 15) for time in times]
    with pytest.raises(ValueError, match="short of the step"):
        overshoots(rows)


def test_a_waveform_without_points_before_the_step_fails():
    rows = [row for row in step_rows({0: hand_step(0.1, 1.1), 15: hand_step(0.1, 1.1)}) if row[1] >= 2e-9]
    with pytest.raises(ValueError, match="fewer than two points"):
        overshoots(rows)


@pytest.mark.parametrize("level", [0.0, 0.4, -1.45])
def test_a_flat_output_fails(level):
    wave = hand_step(level, level)
    with pytest.raises(ValueError, match="too little to resolve"):
        overshoots(step_rows({0: wave, 15: wave}))


@pytest.mark.parametrize("fraction, passes", [(1.01e-4, True), (0.99e-4, False)])
def test_step_just_above_and_below_the_resolution(fraction, passes):
    wave = hand_step(1.0, 1.0 - fraction)
    rows = step_rows({0: wave, 15: hand_step(0.1, 1.1)})
    if passes:
        assert overshoots(rows) == pytest.approx([0.0, 0.0], abs=1e-6)
    else:
        with pytest.raises(ValueError, match="too little to resolve"):
            overshoots(rows)


def test_missing_step_column_fails():
    results = columns(step_rows({0: hand_step(0.1, 1.1), 15: hand_step(0.1, 1.1)}), step.COLUMNS)
    del results["vout_v"]
    with pytest.raises(ValueError, match="no column vout_v"):
        step.postprocess(results, {})


def test_step_columns_of_unequal_length_fail():
    results = columns(step_rows({0: hand_step(0.1, 1.1), 15: hand_step(0.1, 1.1)}), step.COLUMNS)
    results["time"].pop()
    with pytest.raises(ValueError, match="differ in length"):
        step.postprocess(results, {})


def test_a_step_run_without_rows_fails():
    with pytest.raises(ValueError, match="no rows"):
        step.postprocess({name: [] for name in step.COLUMNS}, {})
