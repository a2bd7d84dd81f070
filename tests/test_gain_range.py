# -----------------------------------------------------------------------------
# test_gain_range.py             Tests of the gain range hold and its reach
# -----------------------------------------------------------------------------

import importlib.util

import numpy as np
import pytest

from millrace import ROOT, MillraceError, cli, core, optimize
from test_gmid import require_tables
from test_optimize import CASES, settings_with, sizes_copy, small_search   # noqa: F401

SETTINGS = optimize.read_settings()
GUARD = SETTINGS["guard"]
LEAST_STEP = SETTINGS["rules"]["least_step"]
STRETCH = {"zt_max_code": True}


def rows():
    return optimize.read_spec()[1]


# =============================================================================
# Constraints
# =============================================================================

def test_range_is_held_only_when_the_settings_ask():
    assert "zt_top_dbohm" not in optimize.constraints(rows(), GUARD, LEAST_STEP)
    assert "zt_top_dbohm" not in optimize.constraints(rows(), GUARD, LEAST_STEP, {"zt_max_code": False})
    held = optimize.constraints(rows(), GUARD, LEAST_STEP, STRETCH)
    assert held["zt_top_dbohm"] == ("min", pytest.approx(78 + GUARD["zt_max_code"]))
    assert held["zt_range_db"] == ("min", pytest.approx(12.0))


def test_a_lowered_limit_lowers_the_range_with_it():
    held = optimize.constraints(rows(), GUARD, LEAST_STEP, STRETCH, top=74.0)
    assert held["zt_top_dbohm"] == ("min", pytest.approx(74 + GUARD["zt_max_code"]))
    assert held["zt_range_db"] == ("min", pytest.approx(8.0))


def test_range_without_the_least_gain_row_fails():
    found = {name: row for name, row in rows().items() if name != "zt_min_code"}
    with pytest.raises(MillraceError):
        optimize.constraints(found, GUARD, LEAST_STEP, STRETCH)


def range_figures(top, spread):
    """Figures of one candidate at two corners and two cases."""
    return {"zt_top_dbohm": np.asarray(top, float).reshape(2, 1, 2),
            "zt_range_db": np.asarray(spread, float).reshape(2, 1, 2)}


@pytest.mark.parametrize("spread, meets", [(12.01, True), (11.99, False)])
def test_range_just_either_side_of_its_bound(spread, meets):
    held = {"zt_range_db": ("min", 12.0)}
    found = optimize.margins(range_figures(np.full(4, 80.0), [13, 14, spread, 13]), held)
    assert bool(found["zt_range_db"][0] >= 0) == meets


@pytest.mark.parametrize("top, meets", [(79.66, True), (79.64, False)])
def test_top_code_just_either_side_of_its_bound(top, meets):
    held = {"zt_top_dbohm": ("min", 79.65)}
    found = optimize.margins(range_figures([top, 81, 82, 83], np.full(4, 13.0)), held)
    assert bool(found["zt_top_dbohm"][0] >= 0) == meets


@pytest.mark.parametrize("order", [(11.5, 12.5), (12.5, 11.5)])
def test_range_takes_the_worst_corner_in_either_order(order):
    held = {"zt_range_db": ("min", 12.0)}
    spread = [order[0], 13.0, order[1], 13.0]
    found = optimize.margins(range_figures(np.full(4, 80.0), spread), held)
    assert found["zt_range_db"][0] == pytest.approx(-0.5)


# =============================================================================
# Settings
# =============================================================================

@pytest.mark.parametrize("old, new, message", [
    ("zt_max_code   = false", 'zt_max_code   = "yes"', "stretch.zt_max_code must be true or false"),
    ("zt_max_code   = false", "", "stretch.zt_max_code must be true or false"),
    ("zt_max_code   = false", "zt_max_code   = false\nnokit_gain    = true", "stretch.nokit_gain is not"),
    ("[stretch]\n", "[nokit]\n", "unknown table \\[nokit\\]"),
    ("zt_max_code    = 1.65 ", "zt_max_code    = -1 ", "guard.zt_max_code must be a number"),
])
def test_garbled_stretch_settings_fail(tmp_path, old, new, message):
    with pytest.raises(MillraceError, match=message):
        optimize.read_settings(settings_with(tmp_path, old, new))


def test_held_range_needs_both_end_codes_among_the_steps(tmp_path):
    path = settings_with(tmp_path, "zt_max_code   = false", "zt_max_code   = true")
    assert optimize.read_settings(path)["stretch"]["zt_max_code"] is True
    text = path.read_text().replace("step_codes    = [0, 1, 7, 8, 14, 15]", "step_codes    = [0, 1, 7, 8]")
    path.write_text(text)
    with pytest.raises(MillraceError, match="must hold codes 0 and 15"):
        optimize.read_settings(path)


# =============================================================================
# Bisection
# =============================================================================

def threshold(limit):
    """Feasibility that holds at every bound up to limit, and the bounds asked."""
    asked = []

    def feasible(bound):
        asked.append(bound)
        return bound <= limit
    return feasible, asked


def test_bisection_finds_the_limit_within_its_resolution():
    feasible, asked = threshold(74.3)
    best, trials = optimize.bisect_bound(feasible, 70.0, 78.0, 0.25)
    assert 74.3 - 0.25 <= best <= 74.3
    assert asked[:2] == [78.0, 70.0] and [bound for bound, _ in trials] == asked
    # 8 dB halved to 0.25 dB takes five more trials
    assert len(trials) == 7


def test_bisection_just_past_a_trial_bound():
    # the limit lies just above and just below the first midpoint
    assert optimize.bisect_bound(threshold(74.01)[0], 70.0, 78.0, 0.25)[0] >= 74.0
    assert optimize.bisect_bound(threshold(73.99)[0], 70.0, 78.0, 0.25)[0] < 74.0


def test_bisection_stops_where_the_high_bound_holds():
    best, trials = optimize.bisect_bound(threshold(80.0)[0], 70.0, 78.0, 0.25)
    assert best == 78.0 and trials == [(78.0, True)]


def test_bisection_reports_none_where_the_low_bound_fails():
    best, trials = optimize.bisect_bound(threshold(60.0)[0], 70.0, 78.0, 0.25)
    assert best is None and trials == [(78.0, False), (70.0, False)]


@pytest.mark.parametrize("low, high, resolution", [(78.0, 70.0, 0.25), (70.0, 70.0, 0.25), (70.0, 78.0, 0.0)])
def test_bisection_with_a_garbled_interval_fails(low, high, resolution):
    with pytest.raises(MillraceError, match="bisection needs"):
        optimize.bisect_bound(threshold(74.0)[0], low, high, resolution)


def test_undecided_feasibility_fails():
    with pytest.raises(MillraceError, match="not decided"):
        optimize.bisect_bound(lambda bound: None, 70.0, 78.0, 0.25)


# =============================================================================
# Model figures
# =============================================================================

@pytest.fixture(scope="module")
def committed():
    require_tables()
    from millrace import bench, sizes
    corners, found_rows = optimize.read_spec()
    tables = core.Tables(corners)
    design = core.design_from_sizes(sizes.load(), sizes.gain_code())
    return corners, found_rows, tables, bench.load_conditions(), design


def test_top_code_and_range_agree_with_the_response_and_every_code(committed):
    corners, _, tables, conditions, design = committed
    figures = core.evaluate(design, tables, conditions, SETTINGS)
    # the step solve at f_zt against the whole response's magnitude at f_zt
    assert np.allclose(figures["zt_top_dbohm"], figures["zt_dbohm"][:, :, 15], atol=0.01)
    every = figures["zt_every_dbohm"]
    assert np.allclose(figures["zt_range_db"], every[:, :, 15] - every[:, :, 0])
    # the range rises with the code, as the gain law does
    assert np.all(figures["zt_range_db"] > 1.0)


def problem_at(committed, top):
    corners, found_rows, tables, conditions, design = committed
    held = optimize.constraints(found_rows, GUARD, LEAST_STEP, STRETCH, top=top)
    return optimize.Problem(design, tables, conditions, held, SETTINGS)


def test_committed_sizes_hold_a_low_limit_and_miss_the_row(committed):
    corners = committed[0]
    base = committed[4]
    codes = optimize.codes_from_design(base, SETTINGS["variables"])
    found = optimize.Found(codes, None, 0)
    assert optimize.judge(problem_at(committed, 66.0), found, corners)[3] is None
    problem = problem_at(committed, 78.0)
    problem.assess(codes[:, None])
    message = optimize.judge(problem, found, corners)[3]
    assert message.startswith("the specification is infeasible for the tool: no candidate of 1 met ")
    assert "zt_max_code (zt_top_dbohm min 79.65, best 70.8" in message and "gain range (zt_range_db min 12" in message


def test_gain_law_names_the_least_and_largest_step(committed):
    corners, _, tables, conditions, design = committed
    figures = core.evaluate(design, tables, conditions, SETTINGS)
    lines = optimize.law_lines(corners, figures, design)
    assert len([line for line in lines if line.startswith("| ") and line[2].isdigit()]) == 16
    tt = [corner.name for corner in corners].index("tt")
    steps = np.diff(figures["zt_every_dbohm"][tt, 0, :, 0])
    assert f"Least step {steps.min():.3f} dB (code {steps.argmin()} to {steps.argmin() + 1})" in lines[-1]


@pytest.mark.parametrize("order", [(0.30, 0.12), (0.12, 0.30)])
def test_gain_law_picks_steps_in_either_order(committed, order):
    corners, _, _, _, design = committed
    zt = np.concatenate([[70.0], 70.0 + np.cumsum(np.full(15, 0.2))])
    zt[2:] += order[0] - 0.2
    zt[5:] += order[1] - 0.2
    figures = {"zt_every_dbohm": np.broadcast_to(zt[None, None, :, None], (len(corners), 1, 16, 2)),
               "codes": {"zt": tuple(range(16))}}
    last = optimize.law_lines(corners, figures, design)[-1]
    small, large = sorted(order)
    assert f"Least step {small:.3f} dB" in last and f"largest {large:.3f} dB" in last


def test_gain_law_without_every_code_or_corner_fails(committed):
    corners, _, _, _, design = committed
    figures = {"zt_every_dbohm": np.zeros((len(corners), 1, 3, 2)), "codes": {"zt": (0, 1, 15)}}
    with pytest.raises(MillraceError, match="every code"):
        optimize.law_lines(corners, figures, design)
    with pytest.raises(MillraceError, match="no corner nokit"):
        optimize.law_lines(corners, figures, design, corner="nokit")


# =============================================================================
# The size command with the range held
# =============================================================================

def test_infeasible_search_writes_its_best_candidate(sizes_copy, tmp_path, capsys):   # noqa: F811
    require_tables()
    before = sizes_copy.read_text()
    report = tmp_path / "report.md"
    settings = small_search(tmp_path)
    settings.write_text(settings.read_text().replace("zt_max_code   = false", "zt_max_code   = true"))
    assert cli.main(["size", "--sizes", str(sizes_copy), "--report", str(report), "--generations", "1",
                     "--settings", str(settings)]) == 2
    error = capsys.readouterr().err
    written = tmp_path / optimize.INFEASIBLE_NAME
    assert sizes_copy.read_text() == before and not report.exists()
    assert f"figures at every corner are in {written}" in error
    text = written.read_text()
    for corner in optimize.read_spec()[0]:
        assert text.count(f"| {corner.name} | ") == 2, corner.name
    assert "| zt_top_dbohm | min 79.65 |" in text and "| zt_range_db | min 12 |" in text


def test_reach_that_holds_nothing_writes_its_trials(sizes_copy, tmp_path, capsys):    # noqa: F811
    require_tables()
    before = sizes_copy.read_text()
    settings = small_search(tmp_path)
    text = settings.read_text().replace("generations   = [200, 100]", "generations   = [1]")
    settings.write_text(text.replace("recombination = [0.9, 0.2]", "recombination = [0.9]"))
    report = tmp_path / "reach.md"
    assert cli.main(["size", "--sizes", str(sizes_copy), "--report", str(report), "--reach", "77.5",
                     "--settings", str(settings)]) == 0
    assert sizes_copy.read_text() == before
    text = report.read_text()
    assert "| 1 | 78 | no |" in text and "| 2 | 77.5 | no |" in text and "Not even 77.5 dBOhm was held." in text
    assert not (tmp_path / "reach.sizes.toml").exists()


def test_reach_from_above_the_row_fails(sizes_copy, tmp_path, capsys):                # noqa: F811
    assert cli.main(["size", "--sizes", str(sizes_copy), "--reach", "78.5"]) == 2
    assert "bisection starts below the zt_max_code limit of 78 dBOhm and ends" in capsys.readouterr().err


# =============================================================================
# Study attempts
# =============================================================================

def attempts():
    path = ROOT / "studies" / "gain_range" / "attempts.py"
    spec = importlib.util.spec_from_file_location("gain_range_attempts", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("text, message", [
    ("corner,i_ref_ua\ntt,20\n", "must name the columns"),
    ("corner,i_ref_ua,supply_ua\ntt,twenty,40\n", "unreadable row"),
    ("corner,i_ref_ua,supply_ua\ntt,20,40\n", "no row for corner ss_hot"),
])
def test_garbled_reference_currents_fail(tmp_path, text, message):
    path = tmp_path / "constant_gm.csv"
    path.write_text(text)
    with pytest.raises(MillraceError, match=message):
        attempts().reference_currents(optimize.read_spec()[0], path)


@pytest.mark.parametrize("low_first", [True, False])
def test_switched_halves_take_each_code_from_its_own_half(low_first):
    module = attempts()
    codes, steps = (0, 7, 8, 15), (0, 1, 7, 8, 14, 15)

    def half(offset, picked, step_picked):
        zt_codes = sorted(set(step_picked) | {0, 15})
        shape = (1, 1, len(picked), 2)
        return {"zt_every_dbohm": np.array([[[[offset + code] * 2 for code in zt_codes]]], float),
                "codes": {"zt": tuple(zt_codes)},
                "zt_top_dbohm": np.full((1, 1, 2), offset + 15.0),
                "vctrl_margin_v": np.full((1, 1), offset), "dc": {"a": np.full((1, 1), offset)},
                **{name: np.full(shape, offset) for name in ("zt_dbohm", "bw_mhz", "pm_deg", "noise_ua")},
                "idd_ma": np.full((1, 1, len(picked)), offset), "cm_pm_deg": np.full((1, 1, 1, 3), offset)}
    low_offset, high_offset = (60.0, 64.0) if low_first else (64.0, 60.0)
    low = half(low_offset, (0, 7), (0, 1, 7))
    high = half(high_offset, (8, 15), (8, 14, 15))
    merged = module._merge(low, high, codes, steps)
    assert merged["zt_range_db"][0, 0, 0] == pytest.approx(high_offset + 15 - low_offset)
    # the step across b3 joins code 7 of the low half to code 8 of the high half
    assert merged["gain_step_db"][0, 0, 1, 0] == pytest.approx(high_offset + 8 - low_offset - 7)
    assert list(merged["bw_mhz"][0, 0, :, 0]) == [low_offset] * 2 + [high_offset] * 2
    assert merged["dc"]["a"][0, 0] == min(low_offset, high_offset)
