# -----------------------------------------------------------------------------
# test_datasheet_agreement.py    Datasheet against sign-off comparisons and logs
# -----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from millrace import ROOT, MillraceError, sheet


def load_study():
    path = ROOT / "studies" / "datasheet" / "agreement.py"
    spec = importlib.util.spec_from_file_location("datasheet_agreement", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


agreement = load_study()

# unit spread, mean zero, exactly
BASE = np.array([-1.7, -1.2, -0.9, -0.6, -0.4, -0.2, -0.1, 0.0, 0.1, 0.2,
                 0.3, 0.5, 0.6, 0.8, 1.0, 1.1, 1.3, -0.3, 0.4, -0.8])
UNIT = (BASE - BASE.mean()) / BASE.std(ddof=1)


# =============================================================================
# Nominal points
# =============================================================================

def test_point_holds_up_to_its_absolute_resolution_on_both_sides():
    assert agreement.compare_point(10.0499, 10.0, absolute=0.05).agrees
    assert agreement.compare_point(9.9501, 10.0, absolute=0.05).agrees
    assert not agreement.compare_point(10.0501, 10.0, absolute=0.05).agrees
    assert not agreement.compare_point(9.9499, 10.0, absolute=0.05).agrees


def test_point_holds_up_to_its_relative_resolution_on_both_sides():
    assert agreement.compare_point(2.0199, 2.0, relative=0.01).agrees
    assert agreement.compare_point(1.9801, 2.0, relative=0.01).agrees
    assert not agreement.compare_point(2.0201, 2.0, relative=0.01).agrees
    assert not agreement.compare_point(1.9799, 2.0, relative=0.01).agrees
    assert agreement.compare_point(-2.0199, -2.0, relative=0.01).bound == pytest.approx(0.02)


def test_unequal_values_differ_in_both_orders():
    forward = agreement.compare_point(1.0, 1.2, absolute=0.1)
    backward = agreement.compare_point(1.2, 1.0, absolute=0.1)
    assert not forward.agrees and not backward.agrees
    assert forward.difference == pytest.approx(-0.2) and backward.difference == pytest.approx(0.2)


def test_relative_resolution_is_taken_of_the_sign_off_value():
    assert not agreement.compare_point(1.0101, 1.0, relative=0.01).agrees
    assert agreement.compare_point(1.0, 1.0101, relative=0.01).agrees


@pytest.mark.parametrize("datasheet, signoff", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (None, 1.0)])
def test_point_of_a_missing_or_nan_value_fails(datasheet, signoff):
    with pytest.raises(MillraceError, match="not a finite number"):
        agreement.compare_point(datasheet, signoff, absolute=0.05)


def test_point_needs_exactly_one_resolution_above_zero():
    with pytest.raises(MillraceError, match="either"):
        agreement.compare_point(1.0, 1.0)
    with pytest.raises(MillraceError, match="either"):
        agreement.compare_point(1.0, 1.0, absolute=0.1, relative=0.01)
    with pytest.raises(MillraceError, match="not above zero"):
        agreement.compare_point(1.0, 1.0, absolute=0.0)
    with pytest.raises(MillraceError, match="other than zero"):
        agreement.compare_point(0.0, 0.0, relative=0.01)


# =============================================================================
# Sample means
# =============================================================================

def mean_bound(first, second):
    return 3 * math.sqrt(np.var(first, ddof=1) / len(first) + np.var(second, ddof=1) / len(second))


@pytest.mark.parametrize("sign", [1, -1])
def test_means_hold_up_to_three_standard_errors_on_both_sides(sign):
    bound = mean_bound(UNIT, UNIT)
    assert agreement.compare_means(UNIT + sign * 0.999 * bound, UNIT).agrees
    assert not agreement.compare_means(UNIT + sign * 1.001 * bound, UNIT).agrees
    assert agreement.compare_means(UNIT, UNIT + sign * 0.999 * bound).agrees
    assert not agreement.compare_means(UNIT, UNIT + sign * 1.001 * bound).agrees


def test_means_of_unequal_sets_give_the_same_verdict_in_both_orders():
    first, second = 2.0 * UNIT, 0.5 * UNIT[:10] - 0.5 * UNIT[:10].mean()
    bound = mean_bound(first, second)
    for shift, agrees in ((0.99 * bound, True), (1.01 * bound, False)):
        forward = agreement.compare_means(first + shift, second)
        backward = agreement.compare_means(second, first + shift)
        assert forward.agrees == backward.agrees == agrees
        assert forward.difference == pytest.approx(-backward.difference)
        assert forward.bound == pytest.approx(bound)


# =============================================================================
# Sample spreads
# =============================================================================

def test_spread_ratio_holds_inside_the_two_sided_f_bounds():
    high = math.sqrt(stats.f.ppf(0.995, 19, 19))
    low = math.sqrt(stats.f.ppf(0.005, 19, 19))
    assert low == pytest.approx(1 / high)
    assert agreement.compare_spreads(UNIT * high * 0.999, UNIT).agrees
    assert not agreement.compare_spreads(UNIT * high * 1.001, UNIT).agrees
    assert agreement.compare_spreads(UNIT * low * 1.001, UNIT).agrees
    assert not agreement.compare_spreads(UNIT * low * 0.999, UNIT).agrees
    assert agreement.compare_spreads(UNIT * 1.3 + 5.0, UNIT).ratio == pytest.approx(1.3)


def test_spreads_of_unequal_sets_give_the_same_verdict_in_both_orders():
    short = UNIT[:12] / np.std(UNIT[:12], ddof=1)
    for scale, agrees in ((1.4, True), (2.5, False), (0.4, False)):
        forward = agreement.compare_spreads(UNIT * scale, short)
        backward = agreement.compare_spreads(short, UNIT * scale)
        assert forward.agrees == backward.agrees == agrees
        assert forward.ratio == pytest.approx(1 / backward.ratio)
        assert forward.low == pytest.approx(1 / backward.high)


def test_one_set_without_spread_disagrees():
    assert not agreement.compare_spreads(np.full(20, 3.0), UNIT).agrees
    assert not agreement.compare_spreads(UNIT, np.full(20, 3.0)).agrees


@pytest.mark.parametrize("compare", [agreement.compare_means, agreement.compare_spreads])
def test_samples_that_cannot_be_compared_fail(compare):
    with pytest.raises(MillraceError, match="at least two"):
        compare([1.0], UNIT)
    with pytest.raises(MillraceError, match="at least two"):
        compare(UNIT, [])
    with pytest.raises(MillraceError, match="not a finite number"):
        compare([*UNIT[:-1], math.nan], UNIT)
    with pytest.raises(MillraceError, match="no spread|any spread"):
        compare(np.full(20, 1.0), np.full(20, 2.0))


# =============================================================================
# Worst DNL step
# =============================================================================

def test_worst_step_is_the_greatest_magnitude_in_either_order():
    assert agreement.worst_step([0.1, -0.3, 0.2]) == (1, -0.3)
    assert agreement.worst_step([0.2, -0.3, 0.1]) == (1, -0.3)
    assert agreement.worst_step([0.3, -0.2]) == (0, 0.3)
    assert agreement.worst_step([-0.2, 0.3]) == (1, 0.3)


def test_worst_step_of_no_steps_or_a_nan_fails():
    with pytest.raises(MillraceError, match="no DNL steps"):
        agreement.worst_step([])
    with pytest.raises(MillraceError, match="not a finite number"):
        agreement.worst_step([0.1, math.nan])


# =============================================================================
# Run logs
# =============================================================================

def log_text(layout, skip=None, extra=None, garble=None):
    lines = ["Note: Compatibility modes selected: hs a", "", "Circuit: * run at tt, 1.8 v, 27 c"]
    for index, key in enumerate(layout):
        lines.append("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
        lines.append("No. of Data Rows : 107")
        if index == skip:
            continue
        word = garble if garble is not None and index == len(layout) // 2 else f"{index + 0.5:.10e}"
        lines.append(f"{key[0]} = {word}")
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n"


def test_layouts_hold_every_printed_figure():
    sizes = {bench: len(layout) for bench, layout in agreement.LAYOUTS.items()}
    assert sizes == {"frontend": 2 * (16 * 5 + 15 + 1), "loop": 34, "dac": 16, "settle": 9}
    assert agreement.LAYOUTS["frontend"][:6] == [("idd_ma", 0, 0), ("out_cm_v", 0, 0), ("zt_dbohm", 0, 0),
                                                 ("bw_mhz", 0, 0), ("noise_ua", 0, 0), ("idd_ma", 0, 1)]


@pytest.mark.parametrize("bench", ["frontend", "loop", "dac", "settle"])
def test_log_is_read_in_print_order(bench):
    layout = agreement.LAYOUTS[bench]
    values = agreement.read_printed(log_text(layout), layout)
    assert list(values) == layout
    assert [values[key] for key in layout] == [index + 0.5 for index in range(len(layout))]


@pytest.mark.parametrize("skip", [0, 7, 15])
def test_log_with_a_missing_value_fails(skip):
    layout = agreement.LAYOUTS["dac"]
    with pytest.raises(MillraceError, match="missing|was expected"):
        agreement.read_printed(log_text(layout, skip=skip), layout)


def test_log_with_an_extra_value_fails():
    layout = agreement.LAYOUTS["dac"]
    with pytest.raises(MillraceError, match="after the 16 expected"):
        agreement.read_printed(log_text(layout, extra="vctrl_margin_v = 5.3e-01"), layout)


def test_log_with_a_value_out_of_order_fails():
    layout = agreement.LAYOUTS["settle"]
    swapped = [*layout[:-3], layout[-2], layout[-3], layout[-1]]
    with pytest.raises(MillraceError, match="startup_cm_v as value 7"):
        agreement.read_printed(log_text(swapped), layout)


@pytest.mark.parametrize("word", ["1.2.3e-01", "nan", "-inf", "dnl_not_measured"])
def test_log_with_a_garbled_value_fails(word):
    layout = agreement.LAYOUTS["loop"]
    with pytest.raises(MillraceError, match="not a number|not finite"):
        agreement.read_printed(log_text(layout, garble=word), layout)


def test_empty_log_fails():
    with pytest.raises(MillraceError, match="0 printed values"):
        agreement.read_printed("ngspice stopped\n", agreement.LAYOUTS["dac"])


def write_samples(folder, seeds, bench="dac"):
    for seed in seeds:
        run = folder / f"{bench}_tt_3" / "spec" / bench / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log_text(agreement.LAYOUTS[bench]))


def test_sample_logs_are_read_in_seed_order(tmp_path):
    write_samples(tmp_path, [3, 1, 2])
    logs = agreement.sample_logs(tmp_path, "dac", samples=3)
    assert len(logs) == 3 and logs[0][("vctrl_margin_v",)] == 15.5


@pytest.mark.parametrize("seeds", [[1, 2], [1, 2, 3, 4], [0, 1, 2]])
def test_another_set_of_sample_runs_fails(tmp_path, seeds):
    write_samples(tmp_path, seeds)
    with pytest.raises(MillraceError, match="not tt_sample_1 to tt_sample_3"):
        agreement.sample_logs(tmp_path, "dac", samples=3)


def test_missing_runs_and_ngspice_errors_fail(tmp_path):
    with pytest.raises(MillraceError, match="did not run dac with samples"):
        agreement.sample_logs(tmp_path, "dac", samples=3)
    with pytest.raises(MillraceError, match="did not run loop"):
        agreement.nominal_log(tmp_path, "loop")
    run = tmp_path / "dac_tt_0" / "spec" / "dac" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log_text(agreement.LAYOUTS["dac"]) + 'Error: RHS "dnl_not_measured" invalid\n')
    with pytest.raises(MillraceError, match="ngspice reported"):
        agreement.nominal_log(tmp_path, "dac")


# =============================================================================
# Datasheet rows
# =============================================================================

def dac_run(codes=range(16), steps=15, folder=Path("run_0")):
    codes = np.array(list(codes), float)
    columns = {"code": codes, "dac_i_a": 1e-6 * (codes + 1)}
    derived = {"dac_dnl": np.linspace(-0.1, 0.1, steps), "vctrl_headroom": np.array([0.5])}
    return sheet.Run({"corner": "tt", "cells": "schematic"}, columns, folder, derived)


def test_row_value_needs_exactly_one_matching_row():
    run = sheet.Run({}, {"mean": np.array([0.0, 0.0, 1.0]), "code": np.array([0.0, 1.0, 0.0]),
                         "zt_min_code": np.array([70.0, 71.0, 69.0])}, Path("run_0"))
    assert agreement.row_value(run, "zt_min_code", mean=1, code=0) == 69.0
    with pytest.raises(MillraceError, match="2 rows"):
        agreement.row_value(run, "zt_min_code", mean=0)
    with pytest.raises(MillraceError, match="0 rows"):
        agreement.row_value(run, "zt_min_code", mean=0, code=5)
    with pytest.raises(MillraceError, match="no column bandwidth"):
        agreement.row_value(run, "bandwidth", mean=0, code=0)


def test_dnl_steps_need_codes_in_order_and_fifteen_steps():
    assert agreement.dnl_steps(dac_run())[7] == pytest.approx(0.0)
    with pytest.raises(MillraceError, match="in order"):
        agreement.dnl_steps(dac_run(codes=[1, 0, *range(2, 16)]))
    with pytest.raises(MillraceError, match="14 values, not 15"):
        agreement.dnl_steps(dac_run(steps=14))


def test_sample_runs_need_seeds_one_to_twenty_on_the_schematic_cells():
    runs = [sheet.Run({"corner": "tt_mm", "cells": "schematic", "iterations": str(seed)}, {}, Path(f"run_{seed}"))
            for seed in range(20, 0, -1)]
    assert [run.conditions["iterations"] for run in agreement.sample_runs(runs, "dac_mc")][:2] == ["1", "2"]
    with pytest.raises(MillraceError, match="not 1 to 20"):
        agreement.sample_runs(runs[1:], "dac_mc")
    unnamed = [sheet.Run({"corner": "tt_mm", "iterations": str(seed)}, {}, Path(f"run_{seed}"))
               for seed in range(1, 21)]
    with pytest.raises(MillraceError, match="not 1 to 20"):
        agreement.sample_runs(unnamed, "dac_mc")


def test_nominal_run_is_the_one_at_tt_on_the_schematic_cells():
    runs = [dac_run(), sheet.Run({"corner": "tt", "cells": "extracted"}, {}, Path("run_1")),
            sheet.Run({"corner": "ss_hot", "cells": "schematic"}, {}, Path("run_2"))]
    assert agreement.nominal_run(runs, "dac") is runs[0]
    with pytest.raises(MillraceError, match="0 runs at tt"):
        agreement.nominal_run(runs[1:], "dac")
    with pytest.raises(MillraceError, match="2 runs at tt"):
        agreement.nominal_run([runs[0], dac_run()], "dac")


# =============================================================================
# Command
# =============================================================================

def test_unknown_parameter_in_only_fails():
    assert agreement.chosen_parameters("frontend_mc,frontend") == ["frontend", "frontend_mc"]
    assert agreement.chosen_parameters("supply,spectra") == ["spectra", "supply"]
    with pytest.raises(MillraceError, match="--only names stage1"):
        agreement.chosen_parameters("frontend,stage1")


def test_run_without_a_chosen_parameter_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sheet, "load_datasheet", lambda path: {"paths": {"root": ".", "scripts": "scripts"}})
    monkeypatch.setattr(sheet, "read_run", lambda run, datasheet, scripts: (["frontend"], {"frontend": []}))
    with pytest.raises(MillraceError, match="holds no frontend_mc, loop"):
        agreement.compare(tmp_path, tmp_path / "RUN_1", tmp_path / "rx_frontend.yaml",
                          ["frontend", "frontend_mc", "loop"])


def test_disagreement_is_reported_and_exits_non_zero(monkeypatch, tmp_path, capsys):
    nominal = [agreement.nominal_row("Supply current", "mA", "0", 1.50, 1.47, relative=0.01),
               agreement.nominal_row("Transimpedance at 1 MHz", "dBOhm", "0", 70.36, 70.37, absolute=0.05)]
    samples = [agreement.sample_row("Sink headroom", "V", "0", 0.5 + 0.03 * UNIT, 0.5 + 0.01 * UNIT)]
    found = agreement.Characterisation()
    found.rows.append(agreement.check_row("Supply to differential output at 1 MHz", "dB", 0, -63.0, -56.98,
                                          "supply_rejection.sp transient", absolute=0.5))
    found.senses[15] = agreement.step_sense(4.3e-3, 180.0)
    monkeypatch.setattr(agreement, "compare", lambda *args: (nominal, samples, found))
    report = tmp_path / "agreement.md"
    status = agreement.main([str(tmp_path), "--run", str(tmp_path / "RUN_1"), "--report", str(report)])
    text = report.read_text()
    assert status == 1
    assert text.splitlines()[0].startswith("<!-- generated by studies/datasheet/run.sh")
    assert "| Supply current (mA) | tt | 0 | 1.5 | 1.47 | +0.03 | 1% | **no** |" in text
    assert "| Transimpedance at 1 MHz (dBOhm) | tt | 0 |" in text and "| 0.05 dBOhm | yes |" in text
    assert "4 of the compared figures do not agree" in text
    assert "## 4. Characterisation" in text and "## 5. Verdict" in text
    assert "| Supply to differential output at 1 MHz (dB) | 0 | -63 | -56.98 |" in text
    assert "Step sense at code 15: the output steps by +4.3 mV" in text
    assert "sample spreads: sigma ratio 3.000" in capsys.readouterr().out


# =============================================================================
# Noise integration
# =============================================================================

def dec_grid(start=1e3, stop=10e9, points=20):
    return start * 10 ** (np.arange(round(points * math.log10(stop / start)) + 1) / points)


def test_flat_density_integrates_exactly_to_the_band_top():
    grid = dec_grid()
    assert agreement.band_noise(grid, np.full(grid.size, 1e-11), 1e3, 200e6) == pytest.approx(
        1e-11 * math.sqrt(200e6 - 1e3), rel=1e-12)


def test_density_rising_with_frequency_is_integrated_by_trapezoids():
    grid = dec_grid()
    exact = math.sqrt((200e6**3 - 1e3**3) / 3) * 1e-19
    rms = agreement.band_noise(grid, 1e-19 * grid, 1e3, 200e6)
    # trapezoids of a convex power density lie just above it
    assert exact < rms < exact * 1.002


def test_band_top_on_a_grid_point_and_between_two():
    expected = math.sqrt((1e8 - 1e3) + (2e8 - 1e8) * (1 + 4) / 2)
    assert agreement.band_noise([1e3, 1e8, 2e8, 3e8], [1.0, 1.0, 2.0, 5.0], 1e3, 2e8) == pytest.approx(expected)
    # 1 at 100 MHz and 4 at 400 MHz give 2 at 200 MHz in log-log
    assert agreement.band_noise([1e3, 1e8, 4e8], [1.0, 1.0, 4.0], 1e3, 2e8) == pytest.approx(expected)


def test_band_starts_on_its_grid_point():
    assert agreement.band_noise([1e2, 1e3, 2e3], [5.0, 1.0, 1.0], 1e3, 2e3) == pytest.approx(math.sqrt(1e3))


@pytest.mark.parametrize("frequencies, density, low, high, message", [
    ([1e3, 1e6, 1e9], [1.0, math.nan, 1.0], 1e3, 2e8, "not a finite number"),
    ([1e3, 1e6, 1e9], [1.0, 1.0], 1e3, 2e8, "not of one length"),
    ([1e3], [1.0], 1e3, 2e8, "at least two"),
    ([1e3, 1e9, 1e6], [1.0, 1.0, 1.0], 1e3, 2e8, "do not rise"),
    ([1e3, 1e6, 1e9], [1.0, 0.0, 1.0], 1e3, 2e8, "at or below zero"),
    ([1.1e3, 1e6, 1e9], [1.0, 1.0, 1.0], 1e3, 2e8, "no point at 1000 Hz"),
    ([1e3, 1e6, 1e8], [1.0, 1.0, 1.0], 1e3, 2e8, r"short of 2e\+08 Hz"),
    ([1e3, 1e6, 1e9], [1.0, 1.0, 1.0], 2e8, 1e3, "does not rise"),
    ([1e3, 1e6, 1e9], [1.0, 1.0, 1.0], 1e3, math.nan, "not a finite number"),
    ([1e3, 1e6, 1e9], [1.0, 1.0, 1.0], 1e3, 1e3 * (1 + 1e-7), "no interval"),
])
def test_noise_of_a_garbled_or_short_spectrum_fails(frequencies, density, low, high, message):
    with pytest.raises(MillraceError, match=message):
        agreement.band_noise(frequencies, density, low, high)


# =============================================================================
# Resolutions of the characterisation points
# =============================================================================

@pytest.mark.parametrize("resolution", ["ZT_RESOLUTION", "STEP_RESOLUTION", "RIPPLE_RESOLUTION"])
def test_decibel_points_hold_up_to_their_resolution_and_break_at_a_factor_of_two(resolution):
    bound = getattr(agreement, resolution)
    assert bound <= 0.5
    for sign in (1, -1):
        def agrees(value):
            return agreement.check_row("figure", "dB", 0, value, 70.0, "reference", absolute=bound).point.agrees
        assert agrees(70 + sign * 0.999 * bound)
        assert not agrees(70 + sign * 1.001 * bound)
        assert not agrees(70 + sign * 20 * math.log10(2))


@pytest.mark.parametrize("resolution", ["NOISE_RESOLUTION", "CURRENT_RESOLUTION"])
def test_relative_points_hold_up_to_their_resolution(resolution):
    bound = getattr(agreement, resolution)
    for sign in (1, -1):
        def agrees(value):
            return agreement.check_row("figure", "uA", 0, value, 0.2, "reference", relative=bound).point.agrees
        assert agrees(0.2 * (1 + sign * 0.999 * bound))
        assert not agrees(0.2 * (1 + sign * 1.001 * bound))


@pytest.mark.parametrize("scale", [2.0, math.sqrt(2), 0.5, 1 / math.sqrt(2)])
def test_noise_point_breaks_at_a_factor_of_two_in_density_or_power(scale):
    assert agreement.NOISE_RESOLUTION <= 0.03
    grid = dec_grid()
    density = 1e-11 * (1 + grid / 1e8)
    reference = agreement.band_noise(grid, density, 1e3, 200e6)
    scaled = agreement.band_noise(grid, scale * density, 1e3, 200e6)
    assert not agreement.check_row("noise", "uA", 0, scaled, reference, "reference",
                                   relative=agreement.NOISE_RESOLUTION).point.agrees
    assert not agreement.check_row("noise", "uA", 0, reference, scaled, "reference",
                                   relative=agreement.NOISE_RESOLUTION).point.agrees


# =============================================================================
# Step
# =============================================================================

def step_waveform(level=-3.3e-3, offset=0.0, end=12e-9, tau=0.2e-9):
    time = np.arange(round(end / 5e-12) + 1) * 5e-12
    rise = np.where(time >= 2e-9, 1 - np.exp(-(time - 2e-9) / tau), 0.0)
    return time, offset + level * rise


def test_settled_step_is_the_final_mean_less_the_mean_before_the_step():
    assert agreement.settled_step(*step_waveform(offset=0.25)) == pytest.approx(-3.3e-3, rel=1e-9)
    assert agreement.settled_step(*step_waveform(level=4.3e-3)) == pytest.approx(4.3e-3, rel=1e-9)


@pytest.mark.parametrize("times, values, message", [
    (step_waveform(end=3.9e-9)[0], step_waveform(end=3.9e-9)[1], "short of the step"),
    ([2.5e-9, 5e-9, 9e-9], [0.0, 1.0, 1.0], "fewer than two points"),
    ([0.0, 1e-9, 6e-9, 7e-9], [0.0, 0.0, math.nan, 1.0], "not a finite number"),
    ([0.0, 1e-9, 6e-9, 5e-9], [0.0, 0.0, 1.0, 1.0], "do not rise"),
    ([0.0, 1e-9, 6e-9, 7e-9], [0.1, 0.1, 0.1, 0.1], "does not move"),
    ([0.0, 1e-9, 6e-9], [0.1, 0.1], "not of one length"),
])
def test_step_that_cannot_be_measured_fails(times, values, message):
    with pytest.raises(MillraceError, match=message):
        agreement.settled_step(times, values)


@pytest.mark.parametrize("phase", [180.0, -180.0, 175.1, 184.9, -175.1, 540.0])
def test_falling_step_with_a_phase_near_180_agrees(phase):
    sense = agreement.step_sense(-3.3e-3, phase)
    assert sense.falls and sense.inverting and sense.agrees


@pytest.mark.parametrize("step, phase", [(3.3e-3, 180.0), (-3.3e-3, 0.0), (3.3e-3, 0.0), (-3.3e-3, 174.9),
                                         (-3.3e-3, 185.1), (-3.3e-3, -174.9)])
def test_flipped_sense_disagrees(step, phase):
    assert not agreement.step_sense(step, phase).agrees


def test_sense_of_no_step_or_a_nan_fails():
    with pytest.raises(MillraceError, match="no sense"):
        agreement.step_sense(0.0, 180.0)
    with pytest.raises(MillraceError, match="not a finite number"):
        agreement.step_sense(-1e-3, math.nan)


# =============================================================================
# Supply ripple fit
# =============================================================================

def ripple_waveforms(gain_db=-63.0, periods=8, per_period=1000, harmonic=0.0, growth=0.0, tail=True):
    time = np.arange(periods * per_period + 1) / (1e6 * per_period)
    angle = 2 * np.pi * 1e6 * time
    supply = 1.8 + 1e-3 * np.sin(angle)
    amplitude = 1e-3 * 10 ** (gain_db / 20) * np.where(time > time[-1] - 2e-6, 1 + growth, 1.0)
    output = 1e-5 + 2e-3 * time + amplitude * (np.sin(angle + 1.52) + harmonic * np.sin(3 * angle))
    if tail:
        output += 1e-6 * np.exp(-time / 50e-9)
    return time, output, supply


def test_ripple_gain_is_recovered_from_a_drifting_sine():
    ripple = agreement.ripple_gain(*ripple_waveforms())
    assert ripple.gain_db == pytest.approx(-63.0, abs=1e-6)
    assert ripple.supply == pytest.approx(1e-3, rel=1e-9)
    assert agreement.ripple_gain(*ripple_waveforms(gain_db=-63.0 + 20 * math.log10(2))).gain_db == pytest.approx(
        -63.0 + 6.0206, abs=1e-4)


@pytest.mark.parametrize("growth", [0.9e-3, -0.9e-3])
def test_ripple_within_the_settling_bound_on_both_sides_passes(growth):
    assert agreement.ripple_gain(*ripple_waveforms(growth=growth)).halves == pytest.approx(abs(growth), rel=0.01)


@pytest.mark.parametrize("growth", [1.1e-3, -1.1e-3])
def test_ripple_that_has_not_settled_fails(growth):
    with pytest.raises(MillraceError, match="has not settled"):
        agreement.ripple_gain(*ripple_waveforms(growth=growth))


def test_ripple_residual_bound_on_either_side():
    # a third harmonic of r leaves an rms residual of r / sqrt(2) of the amplitude
    # the harmonic is not orthogonal to the drift term, which moves the gain by about 1e-4 dB
    assert agreement.ripple_gain(*ripple_waveforms(harmonic=0.0140, tail=False)).gain_db == pytest.approx(
        -63.0, abs=1e-3)
    with pytest.raises(MillraceError, match="not a sine"):
        agreement.ripple_gain(*ripple_waveforms(harmonic=0.0143, tail=False))


def test_ripple_of_a_garbled_grid_fails():
    time, output, supply = ripple_waveforms()
    uneven = time.copy()
    uneven[5000] += 0.3e-9
    with pytest.raises(MillraceError, match="not uniform"):
        agreement.ripple_gain(uneven, output, supply)
    with pytest.raises(MillraceError, match="whole number"):
        agreement.ripple_gain(time * 1.0005, output, supply)
    with pytest.raises(MillraceError, match="whole number"):
        agreement.ripple_gain(*ripple_waveforms(per_period=10))
    with pytest.raises(MillraceError, match="fewer than the 4 periods"):
        agreement.ripple_gain(*ripple_waveforms(periods=3))
    with pytest.raises(MillraceError, match="two halves"):
        agreement.ripple_gain(time, output, supply, periods=3)
    with pytest.raises(MillraceError, match="not a finite number"):
        agreement.ripple_gain(time, np.where(time > 7e-6, math.nan, output), supply)
    with pytest.raises(MillraceError, match="holds no sine|not a sine"):
        agreement.ripple_gain(time, output, np.full(time.size, 1.8))
    with pytest.raises(MillraceError, match="not of one length"):
        agreement.ripple_gain(time, output[:-1], supply)


def ripple_text(gain_db=-63.0, header="time vout vsupply"):
    time, output, supply = ripple_waveforms(gain_db)
    rows = "\n".join(f" {t:.12e} {v:.12e} {s:.12e} " for t, v, s in zip(time, output, supply))
    return f" {header} \n{rows}\n"


def test_ripple_rows_are_read_with_their_header():
    time, output, supply = agreement.read_ripple(ripple_text())
    assert time.size == 8001 and time[1] == pytest.approx(1e-9) and supply[0] == 1.8


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (" time vout \n 0 0\n 1e-9 0\n", "header"),
    (" time vout vsupply \n 0 0 1.8\n 1e-9 0\n", "2 values for 3 columns"),
    (" time vout vsupply \n 0 0 1.8\n 1e-9 0 1.8x\n", "not a row of numbers"),
    (" time vout vsupply \n 0 0 1.8\n 1e-9 nan 1.8\n", "not finite"),
    (" time vout vsupply \n 0 0 1.8\n", "1 rows"),
])
def test_garbled_ripple_rows_fail(text, message):
    with pytest.raises(MillraceError, match=message):
        agreement.read_ripple(text)


def write_ripple(folder, gains=None, log="No. of Data Rows : 8001\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "supply_rejection.log").write_text(log)
    for code, gain_db in (gains or {0: -63.0, 15: -60.7}).items():
        (folder / f"ripple_code_{code}.txt").write_text(ripple_text(gain_db))


def test_ripple_run_needs_its_log_clean_and_its_rows(tmp_path):
    folder = tmp_path / "supply_rejection_tt"
    with pytest.raises(MillraceError, match="did not run there"):
        agreement.ripple_run(folder, 0)
    write_ripple(folder, {0: -63.0})
    assert agreement.ripple_run(folder, 0)[0].size == 8001
    with pytest.raises(MillraceError, match="code 15 wrote no rows"):
        agreement.ripple_run(folder, 15)
    (folder / "supply_rejection.log").write_text("Error: no such vector vout\n")
    with pytest.raises(MillraceError, match="ngspice reported"):
        agreement.ripple_run(folder, 0)


# =============================================================================
# Characterisation rows
# =============================================================================

EDGE_ZT = {0: 70.3685, 15: 72.6671}
DENSITY = 1e-11


def spectra_run(phase=180.0, density_scale=1.0, codes=range(16)):
    grid = dec_grid()
    columns = {name: [] for name in ("code", "frequency", "zt_db", "zt_deg", "noise_density", "supply_gain_db")}
    for code in codes:
        zt = EDGE_ZT.get(code, 70.5)
        # flat to 10 MHz, then down 1 dB by 200 MHz
        zt_db = zt - 1.0 * np.clip(np.log10(grid / 1e7) / np.log10(20), 0, None)
        columns["code"] += [code] * grid.size
        columns["frequency"] += list(grid)
        columns["zt_db"] += list(zt_db)
        columns["zt_deg"] += [phase] * grid.size
        # an output noise that is flat, referred by the transimpedance at each frequency
        columns["noise_density"] += list(density_scale * DENSITY * 10 ** ((zt - zt_db) / 20))
        columns["supply_gain_db"] += [-63.0 if code == 0 else -60.7] * grid.size
    derived = {"zt_1mhz": np.array([EDGE_ZT.get(code, 70.5) for code in range(16)]),
               "noise_density_1mhz": np.array([DENSITY, DENSITY]), "supply_gain_1mhz": np.array([-63.0, -60.7])}
    return sheet.Run({"corner": "tt", "cells": "schematic"}, {key: np.array(value, float)
                                                               for key, value in columns.items()},
                     Path("spectra/run_0"), derived)


def step_run(sense=-1.0):
    columns = {"code": [], "time": [], "vout_v": []}
    for code in (0, 15):
        time, vout = step_waveform(level=sense * 10 ** (EDGE_ZT[code] / 20) * 1e-6)
        columns["code"] += [code] * time.size
        columns["time"] += list(time)
        columns["vout_v"] += list(vout)
    return sheet.Run({"corner": "tt", "cells": "schematic"}, {key: np.array(value, float)
                                                               for key, value in columns.items()},
                     Path("step/run_0"), {"overshoot_pct": np.array([0.0, 0.0]), "step_code": np.array([0, 15])})


def supply_run():
    rows = np.array([[0, 27, 1.8, 1.46842e-3], [15, 27, 1.8, 1.45587e-3], [0, -40, 1.8, 1.47382e-3],
                     [0, 27, 1.62, 1.43003e-3]])
    columns = {name: rows[:, index] for index, name in enumerate(("code", "temperature", "vdd_v", "supply_current"))}
    return sheet.Run({"corner": "tt", "cells": "schematic"}, columns, Path("supply/run_0"))


def signoff_log():
    # flat output noise over the band, divided by the 1 MHz transimpedance
    noise = DENSITY * math.sqrt(200e6 - 1e3) * 1e6
    log = {("idd_ma", 0, 0): 1.46842}
    for code, zt in EDGE_ZT.items():
        log[("zt_dbohm", 0, code)] = zt
        log[("noise_ua", 0, code)] = noise
    return log


def characterise(tmp_path, spectra=None, step=None, gains=None, chosen=("spectra", "step", "supply")):
    folder = tmp_path / "supply_rejection_tt"
    write_ripple(folder, gains)
    cace = {"spectra": [spectra or spectra_run()], "step": [step or step_run()], "supply": [supply_run()]}
    return agreement.characterisation(cace, signoff_log(), folder, chosen)


def test_characterisation_of_consistent_rows_agrees(tmp_path):
    found = characterise(tmp_path)
    assert [row.figure for row in found.rows].count("Input noise current from the density") == 2
    assert len(found.rows) == 9 and all(row.point.agrees for row in found.rows)
    assert all(sense.agrees for sense in found.senses.values()) and list(found.senses) == [0, 15]
    assert agreement.disagreements([], [], found) == []
    noise = [row for row in found.rows if row.figure.startswith("Input noise")]
    assert abs(noise[0].point.difference) < 1e-9
    # the density as it stands holds the fall of the transimpedance
    plain, signoff = found.plain[0]
    assert plain > 1.05 * signoff


def test_characterisation_reports_a_flipped_step(tmp_path):
    found = characterise(tmp_path, step=step_run(sense=1.0))
    misses = agreement.disagreements([], [], found)
    assert misses == [misses[0], misses[1]] and all(miss.startswith("Step sense") for miss in misses)
    assert all(row.point.agrees for row in found.rows)


def test_characterisation_reports_a_flipped_bode_phase(tmp_path):
    found = characterise(tmp_path, spectra=spectra_run(phase=0.0))
    assert [sense.inverting for sense in found.senses.values()] == [False, False]
    assert len(agreement.disagreements([], [], found)) == 2


@pytest.mark.parametrize("scale", [2.0, math.sqrt(2)])
def test_characterisation_reports_a_factor_of_two_in_the_density(tmp_path, scale):
    misses = agreement.disagreements([], [], characterise(tmp_path, spectra=spectra_run(density_scale=scale)))
    assert len(misses) == 2 and all(miss.startswith("Input noise current") for miss in misses)


def test_characterisation_reports_a_supply_gain_off_by_a_factor_of_two(tmp_path):
    misses = agreement.disagreements([], [], characterise(tmp_path, gains={0: -63.0 + 6.02, 15: -60.7}))
    assert len(misses) == 1 and misses[0].startswith("Supply to differential output at 1 MHz at code 0")


def test_characterisation_without_rows_or_spectra_fails(tmp_path):
    with pytest.raises(MillraceError, match="no rows of code 15"):
        characterise(tmp_path, spectra=spectra_run(codes=range(15)))
    folder = tmp_path / "empty"
    with pytest.raises(MillraceError, match="phase of the spectra run"):
        agreement.characterisation({"step": [step_run()]}, signoff_log(), folder, ["step"])
    with pytest.raises(MillraceError, match="did not run there"):
        agreement.characterisation({"spectra": [spectra_run()]}, signoff_log(), folder, ["spectra"])


def test_grid_point_must_be_exactly_one():
    assert agreement.grid_index([1e3, 1e6, 1e9], 1e6, "spectra") == 1
    with pytest.raises(MillraceError, match="0 grid points"):
        agreement.grid_index([1e3, 1.1e6, 1e9], 1e6, "spectra")
    with pytest.raises(MillraceError, match="2 grid points"):
        agreement.grid_index([1e3, 1e6, 1e6 * (1 + 1e-7)], 1e6, "spectra")
