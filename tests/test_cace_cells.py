# -----------------------------------------------------------------------------
# test_cace_cells.py             Row scripts of the dac and settle datasheet runs
# -----------------------------------------------------------------------------

import math

import pytest

from millrace import ROOT, sheet

SCRIPTS = ROOT / "cace" / "scripts"


def load(name):
    return sheet.load_script(SCRIPTS, f"{name}.py")


dac_rows = load("dac_rows")
settle_rows = load("settle_rows")


def columns(rows, names):
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


# ============================================================================
# dac rows
# ============================================================================

DAC_COLUMNS = ("code", "dac_i_a", "dnl_lsb", "headroom_v")


def dac_run(headroom=0.537, order=range(16)):
    # Code 0 carries a placeholder DNL of 9, which must never be selected.
    return [(code, 15e-6 - code * 0.9e-6, 9.0 if code == 0 else 0.01 * code - 0.08, headroom)
            for code in order]


def test_dac_rows_in_rising_order():
    out = dac_rows.postprocess(columns(dac_run(), DAC_COLUMNS), {})
    assert out["dac_dnl"] == pytest.approx([0.01 * code - 0.08 for code in range(1, 16)])
    assert out["vctrl_headroom"] == [0.537]


def test_dac_rows_in_falling_order():
    out = dac_rows.postprocess(columns(dac_run(order=range(15, -1, -1)), DAC_COLUMNS), {})
    assert out["dac_dnl"] == pytest.approx([0.01 * code - 0.08 for code in range(15, 0, -1)])
    assert out["vctrl_headroom"] == [0.537]


def test_dac_rows_keep_each_collated_sample():
    rows = dac_run(0.51) + dac_run(0.48, order=range(15, -1, -1)) + dac_run(0.55)
    out = dac_rows.postprocess(columns(rows, DAC_COLUMNS), {})
    assert out["vctrl_headroom"] == [0.51, 0.48, 0.55]
    assert len(out["dac_dnl"]) == 45
    assert 9.0 not in out["dac_dnl"]


@pytest.mark.parametrize("rows", [
    dac_run()[:15],                                  # code 15 missing
    dac_run() + dac_run()[:1],                       # 17 rows, code 0 twice
    [row for row in dac_run() if row[0] != 7] + [dac_run()[8]],   # 8 twice, 7 missing
    dac_run(order=[0] * 16),
])
def test_dac_rows_without_every_code_once_fail(rows):
    with pytest.raises(ValueError):
        dac_rows.postprocess(columns(rows, DAC_COLUMNS), {})


def test_dac_rows_with_two_headrooms_in_a_run_fail():
    rows = dac_run()
    rows[5] = rows[5][:3] + (0.536,)
    with pytest.raises(ValueError, match="headrooms"):
        dac_rows.postprocess(columns(rows, DAC_COLUMNS), {})


@pytest.mark.parametrize("results", [
    {},
    {name: [] for name in DAC_COLUMNS},
    {name: values for name, values in columns(dac_run(), DAC_COLUMNS).items() if name != "headroom_v"},
    dict(columns(dac_run(), DAC_COLUMNS), dnl_lsb=[0.0] * 15),
    dict(columns(dac_run(), DAC_COLUMNS), dnl_lsb=[0.0] * 15 + [math.nan]),
    dict(columns(dac_run(), DAC_COLUMNS), headroom_v=[math.inf] * 16),
    dict(columns(dac_run(), DAC_COLUMNS), code=list(range(15)) + ["15"]),
])
def test_dac_rows_missing_or_garbled_fail(results):
    with pytest.raises(ValueError):
        dac_rows.postprocess(results, {})


# ============================================================================
# settle rows
# ============================================================================

SETTLE_COLUMNS = ("code", "loop", "cm_pm_deg", "startup_s", "kick_s")
POINTS = [(0, 1), (0, 2), (0, 3), (15, 1), (15, 2), (15, 3)]


def settle_run(startup=0.99e-6, kick=22e-9, order=POINTS):
    return [(code, loop, 60.0 + code + loop, startup, kick) for code, loop in order]


def test_settle_rows_in_rising_order():
    out = settle_rows.postprocess(columns(settle_run(), SETTLE_COLUMNS), {})
    assert out["cm_loop_margin"] == [61.0, 62.0, 63.0, 76.0, 77.0, 78.0]
    assert out["startup_settling"] == [0.99e-6]
    assert out["kick_settling"] == [22e-9]


def test_settle_rows_in_falling_order():
    out = settle_rows.postprocess(columns(settle_run(order=POINTS[::-1]), SETTLE_COLUMNS), {})
    assert out["cm_loop_margin"] == [78.0, 77.0, 76.0, 63.0, 62.0, 61.0]
    assert out["startup_settling"] == [0.99e-6]
    assert out["kick_settling"] == [22e-9]


def test_settle_rows_keep_each_collated_sample():
    rows = settle_run(1.1e-6, 30e-9) + settle_run(0.9e-6, 0.0, order=POINTS[::-1])
    out = settle_rows.postprocess(columns(rows, SETTLE_COLUMNS), {})
    assert out["startup_settling"] == [1.1e-6, 0.9e-6]
    assert out["kick_settling"] == [30e-9, 0.0]
    assert len(out["cm_loop_margin"]) == 12


@pytest.mark.parametrize("rows", [
    settle_run()[:5],                                # loop 3 of code 15 missing
    settle_run() + settle_run()[:1],                 # seven rows
    settle_run(order=POINTS[:5] + [(15, 2)]),        # (15, 2) twice
    settle_run(order=[(0, 1), (0, 2), (0, 3), (7, 1), (7, 2), (7, 3)]),
])
def test_settle_rows_without_every_point_once_fail(rows):
    with pytest.raises(ValueError):
        settle_rows.postprocess(columns(rows, SETTLE_COLUMNS), {})


@pytest.mark.parametrize("column", [3, 4])
def test_settle_rows_with_two_settling_times_in_a_run_fail(column):
    rows = [list(row) for row in settle_run()]
    rows[4][column] *= 1.01
    with pytest.raises(ValueError, match="different"):
        settle_rows.postprocess(columns(rows, SETTLE_COLUMNS), {})


@pytest.mark.parametrize("results", [
    {},
    {name: [] for name in SETTLE_COLUMNS},
    {name: values for name, values in columns(settle_run(), SETTLE_COLUMNS).items() if name != "kick_s"},
    dict(columns(settle_run(), SETTLE_COLUMNS), cm_pm_deg=[64.0] * 5),
    dict(columns(settle_run(), SETTLE_COLUMNS), cm_pm_deg=[64.0] * 5 + [math.nan]),
    dict(columns(settle_run(), SETTLE_COLUMNS), startup_s=[None] * 6),
])
def test_settle_rows_missing_or_garbled_fail(results):
    with pytest.raises(ValueError):
        settle_rows.postprocess(results, {})
