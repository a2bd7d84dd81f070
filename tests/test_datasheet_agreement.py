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
    monkeypatch.setattr(agreement, "compare", lambda *args: (nominal, samples))
    report = tmp_path / "agreement.md"
    status = agreement.main([str(tmp_path), "--run", str(tmp_path / "RUN_1"), "--report", str(report)])
    text = report.read_text()
    assert status == 1
    assert text.splitlines()[0].startswith("<!-- generated by studies/datasheet/run.sh")
    assert "| Supply current (mA) | tt | 0 | 1.5 | 1.47 | +0.03 | 1% | **no** |" in text
    assert "| Transimpedance at 1 MHz (dBOhm) | tt | 0 |" in text and "| 0.05 dBOhm | yes |" in text
    assert "2 of the compared figures do not agree" in text
    assert "sample spreads: sigma ratio 3.000" in capsys.readouterr().out
