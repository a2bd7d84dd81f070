# -----------------------------------------------------------------------------
# test_optimize.py               Tests of the least-area search and its inputs
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from millrace import MillraceError, core, optimize, tia
from millrace.optimize import Variable

SETTINGS = optimize.read_settings()
LEAST_STEP = SETTINGS["rules"]["least_step"]


# =============================================================================
# Search on a reduced problem
# =============================================================================

class Reduced:
    """Least 3x + 2y with xy >= 24 over whole numbers 0 to 20; the optimum is x = 4, y = 6."""

    variables = (Variable("x", ("x",), low=0, high=20), Variable("y", ("y",), low=0, high=20))

    def bounds(self):
        return [(0, variable.count - 1) for variable in self.variables]

    def violations(self, codes):
        x, y = optimize._columns(codes)
        return np.maximum(24 - x * y, 0)[None]

    def objective(self, codes):
        x, y = optimize._columns(codes)
        return 3 * x + 2 * y


def test_search_finds_the_known_optimum_twice_alike():
    first = optimize.search(Reduced(), generations=15, population=8, seed=3, polish_limit=50)
    second = optimize.search(Reduced(), generations=15, population=8, seed=3, polish_limit=50)
    assert list(first.codes) == [4, 6]
    assert np.array_equal(first.codes, second.codes)
    assert first.first_feasible == second.first_feasible is not None
    assert first.polish_rounds == second.polish_rounds


def test_search_in_parts_goes_on_from_the_last_population():
    labels = []
    progress = lambda label, total, kind, value, elapsed: labels.append((label, total))
    first = optimize.search(Reduced(), generations=[8, 7], population=8, seed=3, polish_limit=50,
                            progress=progress, recombination=[0.9, 0.2])
    second = optimize.search(Reduced(), generations=[8, 7], population=8, seed=3, polish_limit=50,
                             recombination=[0.9, 0.2])
    assert list(first.codes) == [4, 6] and np.array_equal(first.codes, second.codes)
    evolution = [label for label in labels if label[0].startswith("generation")]
    assert evolution[0] == ("generation 1", 15) and evolution[-1] == ("generation 15", 15)


def test_polish_moves_until_no_neighbour_improves():
    problem = Reduced()
    found = optimize.search(problem, generations=1, population=3, seed=11, polish_limit=200)
    best = found.codes
    assert problem.violations(best)[0, 0] == 0
    for index in range(2):
        for change in (-16, -4, -1, 1, 4, 16):
            neighbour = best.copy()
            neighbour[index] += change
            if 0 <= neighbour[index] <= 20 and problem.violations(neighbour)[0, 0] == 0:
                assert problem.objective(neighbour)[0] >= problem.objective(best)[0]


class Drifting(Reduced):
    """A planted fault: an objective that falls on every call, so the polish never settles."""

    calls = 0

    def objective(self, codes):
        self.calls += 1
        area = super().objective(codes).astype(float)
        area[1:] -= self.calls
        return area


def test_polish_that_never_settles_stops_at_its_limit():
    with pytest.raises(MillraceError, match="still improved after 30 rounds"):
        optimize.search(Drifting(), generations=2, population=3, seed=11, polish_limit=30)


class Impossible(Reduced):
    """xy >= 500 can not hold below 21 x 21, so no candidate is feasible."""

    def violations(self, codes):
        x, y = optimize._columns(codes)
        return np.maximum(500 - x * y, 0)[None]


def test_search_without_a_feasible_candidate_reports_no_generation():
    found = optimize.search(Impossible(), generations=3, population=3, seed=11, polish_limit=5)
    assert found.first_feasible is None and found.polish_rounds == 0


# =============================================================================
# Variables
# =============================================================================

def test_variable_grid_and_choices_round_trip():
    length = Variable("l", ("a.b.l",), low=0.8, high=4.0, step=0.005)
    assert length.count == 641
    assert length.value(np.array([0, 640]))[1] == pytest.approx(4.0)
    assert length.code(1.605) == 161
    assert length.code(1.6025) is None
    choice = Variable("c", ("a.b.c",), values=(0.15, 0.18, 0.25))
    assert choice.value(np.array([2.0]))[0] == 0.25 and choice.code(0.18) == 1 and choice.code(0.2) is None


def test_every_design_key_of_a_variable_exists():
    from millrace import sizes
    base = core.design_from_sizes(sizes.load(), sizes.gain_code())
    for variable in SETTINGS["variables"]:
        for key in variable.keys:
            assert key in base, key


def test_design_off_the_grid_is_refused():
    from millrace import sizes
    base = core.design_from_sizes(sizes.load(), sizes.gain_code())
    base["tia_stage1.sense.l"] = np.array([1.6031])
    with pytest.raises(MillraceError, match="tia_stage1.sense.l = 1.6031 is not on the tool's grid"):
        optimize.codes_from_design(base, SETTINGS["variables"])


# =============================================================================
# Constraints and margins
# =============================================================================

def test_unknown_row_fails():
    _, rows = optimize.read_spec()
    rows = dict(rows, nokit_gain={"figure": "frontend.nokit", "min": 1.0, "stretch": False})
    with pytest.raises(MillraceError, match="row the tool does not know: nokit_gain"):
        optimize.constraints(rows, SETTINGS["guard"], LEAST_STEP)


def test_missing_held_row_fails():
    _, rows = optimize.read_spec()
    rows = {name: row for name, row in rows.items() if name != "input_noise"}
    with pytest.raises(MillraceError, match="no row input_noise"):
        optimize.constraints(rows, SETTINGS["guard"], LEAST_STEP)


def test_guards_tighten_every_limit():
    _, rows = optimize.read_spec()
    held = optimize.constraints(rows, SETTINGS["guard"], LEAST_STEP)
    assert held["zt_dbohm"] == ("min", 66 + SETTINGS["guard"]["zt_min_code"])
    assert held["noise_ua"] == ("max", 0.3 - SETTINGS["guard"]["input_noise"])
    assert held["bw_mhz"][1] == pytest.approx(200 * (1 + SETTINGS["guard"]["bandwidth"]))
    assert held["gain_step_db"][1] >= LEAST_STEP


def figures_of(zt, noise):
    """Figures of two candidates at two corners, one code and two cases."""
    shape = (2, 2, 1, 2)
    base = {"bw_mhz": np.full(shape, 900.0), "pm_deg": np.full(shape, 70.0), "idd_ma": np.full((2, 2, 1), 1.5),
            "gain_step_db": np.full((2, 2, 3, 2), 0.3), "vctrl_margin_v": np.full((2, 2), 0.4),
            "cm_pm_deg": np.full((2, 2, 3), 70.0), "dc": {"a": np.full((2, 2), 0.3)}}
    return dict(base, zt_dbohm=np.asarray(zt, float).reshape(shape), noise_ua=np.asarray(noise, float).reshape(shape))


def test_margins_take_the_worst_in_either_order():
    held = {"zt_dbohm": ("min", 67.0), "noise_ua": ("max", 0.25)}
    # candidate 0 is worst at the first corner, candidate 1 at the second
    zt = [[[[68, 69]], [[70, 70]]], [[[70, 70]], [[69, 66.5]]]]
    noise = [[[[0.2, 0.26]], [[0.1, 0.1]]], [[[0.1, 0.1]], [[0.24, 0.2]]]]
    found = optimize.margins(figures_of(zt, noise), held)
    assert found["zt_dbohm"] == pytest.approx([1.0, -0.5])
    assert found["noise_ua"] * optimize.SCALE["noise_ua"] == pytest.approx([-0.01, 0.01])


def test_a_figure_that_could_not_be_read_is_a_miss():
    held = {"zt_dbohm": ("min", 67.0)}
    zt = np.full((2, 2, 1, 2), 70.0)
    zt[1, 0, 0, 1] = np.nan
    found = optimize.margins(figures_of(zt, np.full((2, 2, 1, 2), 0.1)), held)
    assert found["zt_dbohm"][0] < 0 and found["zt_dbohm"][1] > 0


# =============================================================================
# Settings
# =============================================================================

@pytest.mark.parametrize("text, message", [
    ("[guard]\n[model]\n", "no \\[search\\] table"),
    ("[search]\nseed = 1\n", "no \\[guard\\] table"),
    ("[guard]\nnokit = 1\n[model]\n[search]\n", "unknown key guard.nokit"),
    ("[guard]\n[model]\n[search]\n[nokit]\n", "unknown table \\[nokit\\]"),
    ("[guard\n", "not valid TOML"),
])
def test_garbled_settings_fail(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(MillraceError, match=message):
        optimize.read_settings(path)


def settings_with(tmp_path, old, new):
    text = optimize.SETTINGS_FILE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('strategy      = "currenttobest1bin"', 'strategy      = "nokit1bin"', "search.strategy must be one of"),
    ("recombination = [0.9, 0.2]", "recombination = [0.9, 1.5]", "search.recombination must list a number"),
    ("recombination = [0.9, 0.2]", "recombination = [0.9]", "search.recombination must list a number"),
    ("generations   = [200, 100]", "generations   = [200, 0]", "search.generations must be a list of whole"),
    ("codes         = [0, 7, 8, 15]", "codes         = [0, 16]", "search.codes must be a rising list"),
    ("step_codes    = [0, 1, 7, 8, 14, 15]", "step_codes    = [1, 0]", "search.step_codes must be a rising"),
    ("cmfb_share    = [0.1, 0.9]", "cmfb_share    = [0.9, 0.1]", "rules.cmfb_share must be a rising pair"),
    ("least_step    = 0.1 ", "least_step    = 0 ", "rules.least_step must be above zero"),
    ("dac_reference_vsg = 1.1", "dac_reference_vsg = 2.5", "model.dac_reference_vsg must be a number from 0"),
    ('"tia_stage1.pair.nf"         = { low = 4,   high = 24 }', "", "variables.tia_stage1.pair.nf is missing"),
    ('"tia_stage1.pair.nf"         = { low = 4,   high = 24 }',
     '"tia_stage1.pair.nf"         = { low = 24,  high = 4 }', "low below high"),
    ('"tia_stage1.sense.l"         = { low = 0.8, high = 4.0,  step = 0.005 }',
     '"tia_stage1.sense.l"         = { low = 0.8, high = 4.0,  step = 0.007 }', "not a whole number of steps"),
    ('"tia_stage1.pair.l"          = { choices = [0.15, 0.18, 0.25] }',
     '"tia_stage1.pair.l"          = { choices = [0.15, 0.15] }', "choices must be a list of distinct"),
    ("[variables]\n", '[variables]\n"nokit.pair.l" = { choices = [1.0] }\n', "variables.nokit.pair.l is not a variable"),
])
def test_garbled_search_settings_fail(tmp_path, old, new, message):
    with pytest.raises(MillraceError, match=message):
        optimize.read_settings(settings_with(tmp_path, old, new))


def test_changed_variable_range_is_used(tmp_path):
    path = settings_with(tmp_path, '"tia_stage1.pair.nf"         = { low = 4,   high = 24 }',
                         '"tia_stage1.pair.nf"         = { low = 6,   high = 30,   step = 2 }')
    variables = optimize.read_settings(path)["variables"]
    pair = next(variable for variable in variables if variable.name == "tia_stage1.pair.nf")
    assert pair.count == 13 and list(pair.value(np.array([0, 12]))) == [6, 30]
    from millrace import sizes
    base = core.design_from_sizes(sizes.load(), sizes.gain_code())
    codes = np.zeros((len(variables), 1))
    assert optimize.design_from_codes(codes, base, variables)["tia_stage1.pair.nf"][0] == 6


def test_changed_least_step_is_held(tmp_path):
    _, rows = optimize.read_spec()
    settings = optimize.read_settings(settings_with(tmp_path, "least_step    = 0.1 ", "least_step    = 0.25 "))
    held = optimize.constraints(rows, settings["guard"], settings["rules"]["least_step"])
    assert held["gain_step_db"] == ("min", 0.25)


def test_negative_guard_fails(tmp_path):
    text = optimize.SETTINGS_FILE.read_text().replace("zt_min_code    =", "zt_min_code    = -1 #")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(MillraceError, match="guard.zt_min_code must be a number of at least zero"):
        optimize.read_settings(path)


# =============================================================================
# The size command and its failures
# =============================================================================

from millrace import ROOT, cli                                          # noqa: E402
from test_gmid import require_tables                                    # noqa: E402

CASES = ROOT / "tests" / "cases" / "size"


@pytest.fixture
def sizes_copy(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / "design" / "rx_frontend.sizes.toml").read_text())
    return path


def size_command(*options, sizes, report):
    return cli.main(["size", "--sizes", str(sizes), "--report", str(report), *options])


@pytest.mark.parametrize("config, message", [
    ("missing.toml", "limits file is missing"),
    ("garbled.toml", "not valid TOML"),
    ("unknown_row.toml", "row the tool does not know: nokit_gain"),
])
def test_bad_specification_stops_the_size_command(config, message, sizes_copy, tmp_path, capsys):
    before = sizes_copy.read_text()
    report = tmp_path / "report.md"
    assert size_command("--config", str(CASES / config), sizes=sizes_copy, report=report) == 2
    assert message in capsys.readouterr().err
    assert sizes_copy.read_text() == before and not report.exists()


def test_missing_tables_stop_the_size_command(sizes_copy, tmp_path, capsys):
    before = sizes_copy.read_text()
    report = tmp_path / "report.md"
    assert size_command("--tables", str(tmp_path / "empty"), sizes=sizes_copy, report=report) == 2
    assert f"is missing; build the tables with `millrace tables --if-stale --out {tmp_path / 'empty'}`" \
        in capsys.readouterr().err
    assert sizes_copy.read_text() == before and not report.exists()


def test_failed_ngspice_run_stops_the_table_build(tmp_path, monkeypatch, capsys):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'fake ngspice that fails' >&2\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{__import__('os').environ['PATH']}")
    out = tmp_path / "tables"
    assert cli.main(["tables", "--out", str(out), "--jobs", "1"]) == 2
    assert "ngspice exited with status 1" in capsys.readouterr().err
    assert not list(out.glob("*.npz"))


def small_search(tmp_path):
    """Settings of a search of 27 candidates a generation, for tests that only need it to end."""
    text = optimize.SETTINGS_FILE.read_text()
    assert text.count("population    = 8 ") == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace("population    = 8 ", "population    = 1 "))
    return path


def failed_search(config, generations, sizes_copy, tmp_path, capsys):
    """Error text of a small search that must stop with exit 2 and write nothing."""
    require_tables()
    before = sizes_copy.read_text()
    report = tmp_path / "report.md"
    assert size_command("--config", str(CASES / config), "--generations", str(generations),
                        "--settings", str(small_search(tmp_path)), sizes=sizes_copy, report=report) == 2
    assert sizes_copy.read_text() == before and not report.exists()
    return capsys.readouterr().err


def test_infeasible_specification_stops_the_size_command(sizes_copy, tmp_path, capsys):
    error = failed_search("infeasible.toml", 1, sizes_copy, tmp_path, capsys)
    assert "specification is infeasible" in error and "zt_min_code (zt_dbohm min 91.65, best " in error


def test_a_row_that_no_candidate_meets_is_named_first(sizes_copy, tmp_path, capsys):
    # a bandwidth of 2000 MHz is out of reach while every other row is the
    # specification's own
    error = failed_search("impossible_bandwidth.toml", 2, sizes_copy, tmp_path, capsys)
    held = 2000 * (1 + SETTINGS["guard"]["bandwidth"])
    lead = "millrace: the specification is infeasible for the tool: no candidate of "
    assert error.startswith(lead)
    named = error[len(lead):].split(". ")[0]
    assert named.split(" met ")[1].startswith(f"bandwidth (bw_mhz min {held:g}, best ")
    best = float(named.split(", best ")[1].split(")")[0])
    assert 100 < best < held


class Tracked:
    """Problem stand-in holding the best margins of every candidate evaluated."""

    held = {"zt_dbohm": ("min", 67.0), "bw_mhz": ("min", 280.0), "noise_ua": ("max", 0.25)}
    evaluations = 40

    def __init__(self, best):
        self.best = best


@pytest.mark.parametrize("order", [("zt_dbohm", "bw_mhz"), ("bw_mhz", "zt_dbohm")])
def test_rows_never_met_come_first_and_the_rest_by_size(order):
    # two rows never met, listed worst first whatever the order of the
    # dictionary; the best candidate's other miss follows
    best = {order[0]: -0.5, order[1]: -2.0, "noise_ua": 0.3}
    margin = {order[0]: np.array([-0.5]), order[1]: np.array([-2.0]), "noise_ua": np.array([-0.1])}
    text = optimize.infeasible(Tracked(best), margin, None, None)
    never, rest = text.split("no candidate of 40 met ")[1].split(". The best candidate also misses ")
    assert never.index(optimize.ROW_OF[order[1]]) < never.index(optimize.ROW_OF[order[0]])
    assert rest.startswith("input_noise: noise_ua max 0.25 missed by 0.01")
    assert f"best {optimize.best_figure(order[1], Tracked.held, -2.0):.4g}" in never


def test_a_search_that_ends_short_names_the_best_candidates_misses():
    # every row was met by some candidate, but never all at once
    best = {"zt_dbohm": 0.5, "bw_mhz": 0.2, "noise_ua": 0.3}
    margin = {"zt_dbohm": np.array([0.5]), "bw_mhz": np.array([-0.01]), "noise_ua": np.array([0.3])}
    text = optimize.infeasible(Tracked(best), margin, None, None)
    assert text == ("the search found no candidate that meets every constraint, and the best misses "
                    "bandwidth: bw_mhz min 280 missed by 1. Nothing was written.")


def test_shortfalls_of_the_best_candidate_are_ordered_by_size():
    held = {"zt_dbohm": ("min", 67.0), "pm_deg": ("min", 56.0)}
    for first, second in ((-0.2, -0.5), (-0.5, -0.2)):
        found = optimize._misses({"zt_dbohm": np.array([first]), "pm_deg": np.array([second])}, held)
        larger = "zt_min_code" if first < second else "phase_margin"
        assert found[0].startswith(larger) and len(found) == 2


def without_predictions(text):
    return text[:text.index("# ============================================================================\n# Predicted")]


def test_check_of_a_file_without_predictions_fails(sizes_copy, capsys):
    require_tables()
    sizes_copy.write_text(without_predictions(sizes_copy.read_text()))
    assert cli.main(["size", "--check", "--sizes", str(sizes_copy)]) == 1
    assert "records no predicted figures" in capsys.readouterr().err


def set_line(path, table, key, value):
    """Set one key of one table of a TOML file, keeping the rest of the text."""
    text = path.read_text()
    line = text.index(f"\n{key} ", text.index(f"[{table}]")) + 1
    end = text.index("\n", line)
    path.write_text(text[:line] + f"{key} = {value}" + text[end:])


def test_check_of_a_changed_prediction_fails(sizes_copy, capsys):
    require_tables()
    set_line(sizes_copy, "predicted.ss_hot", "bw_mhz", 9999.0)
    assert cli.main(["size", "--check", "--sizes", str(sizes_copy)]) == 1
    assert "prediction ss_hot.bw_mhz: recorded 9999" in capsys.readouterr().err


def test_check_of_sizes_that_miss_a_constraint_fails(sizes_copy, capsys):
    # a sense resistor at the bottom of its range takes the stage gain, and
    # with it the bandwidth, below the guarded limit
    require_tables()
    set_line(sizes_copy, "tia_stage2.sense", "l", 0.8)
    assert cli.main(["size", "--check", "--sizes", str(sizes_copy)]) == 1
    assert "constraint missed" in capsys.readouterr().err


# =============================================================================
# Constraints of the model on changed designs
# =============================================================================

@pytest.fixture(scope="module")
def model():
    require_tables()
    from millrace import bench, sizes
    settings = optimize.read_settings()
    corners, rows = optimize.read_spec()
    return {"held": optimize.constraints(rows, settings["guard"], settings["rules"]["least_step"]),
            "tables": core.Tables(corners), "conditions": bench.load_conditions(), "settings": settings,
            "base": core.design_from_sizes(sizes.load(), sizes.gain_code())}


def changed(model, settings=None, **values):
    design = {key: value.copy() for key, value in model["base"].items()}
    for key, value in values.items():
        design[key.replace("__", ".")] = np.array([value])
    figures = core.evaluate(design, model["tables"], model["conditions"], settings or model["settings"])
    return figures, optimize.margins(figures, model["held"])


def test_window_constraint_catches_a_tail_out_of_saturation(model):
    # a longer, narrower second-stage pair needs more gate voltage, which
    # the tail loses
    figures, found = changed(model, tia_stage2__pair__l=0.25, tia_stage2__pair__nf=4)
    assert np.min(figures["dc"]["stage2_tail"]) < model["held"]["dc"][1]
    assert found["dc"][0] < 0


def test_headroom_constraint_catches_a_starved_replica(model):
    figures, found = changed(model, tia_feedback__replica__nf=2)
    assert found["vctrl_margin_v"][0] < 0
    assert np.argmin(figures["vctrl_margin_v"][:, 0]) == 3       # ss_cold, the lowest vcm and highest threshold


def test_supply_current_holds_the_dac_against_a_hand_sum(model):
    # Hand sum of the DAC's draw at the committed law: the 1:1 copy of the
    # 20 uA bias into its reference, the bleed and all 15 units at every
    # code.
    figures, _ = changed(model)
    op = figures["op"]
    assert np.all(np.abs(op["i_dac_ref"][:, 0] / 20e-6 - 1) < 0.05)
    rest = (model["conditions"]["ibias"] + op["i_vref"] + op["i_level"]
            + sum(stage["i_tail"] + stage["i_cmfb"] for stage in op["stages"]))[:, 0]
    idd = np.asarray(figures["idd_ma"])[:, 0] * 1e-3
    leg = np.asarray(figures["leg"]["i_pass"])[:, 0]
    dac = idd - rest[:, None] - leg
    hand = 20e-6 + model["base"]["gain_code.i_bleed"][0] + 15 * model["base"]["gain_code.i_unit"][0]
    assert np.allclose(dac, hand, rtol=0.05)


def with_setting(model, table, **values):
    settings = dict(model["settings"])
    settings[table] = dict(settings[table], **values)
    return settings


def test_changed_share_window_is_used(model):
    figures, _ = changed(model)
    narrow, _ = changed(model, with_setting(model, "rules", cmfb_share=(0.2, 0.8)))
    for stage in (1, 2, 3):
        share = figures["op"]["stages"][stage - 1]["i_diode"] / figures["op"]["stages"][stage - 1]["i_cmfb"]
        expected = np.minimum(share - 0.2, 0.8 - share)
        assert np.allclose(narrow["dc"][f"cmfb{stage}_share"], expected)
        assert np.all(narrow["dc"][f"cmfb{stage}_share"] < figures["dc"][f"cmfb{stage}_share"])


def test_changed_dac_reference_voltage_is_used(model):
    # A higher source-gate voltage leaves less drain voltage on the nfet
    # copy, so it carries a little less, and the supply current follows.
    figures, _ = changed(model)
    lower, _ = changed(model, with_setting(model, "model", dac_reference_vsg=1.3))
    assert np.all(lower["op"]["i_dac_ref"] < figures["op"]["i_dac_ref"])
    drop = figures["op"]["i_dac_ref"] - lower["op"]["i_dac_ref"]
    assert np.allclose(figures["idd_ma"] - lower["idd_ma"], drop[..., None] * 1e3)


def test_common_mode_margin_is_held_at_both_codes_of_the_row(model):
    figures, found = changed(model)
    assert figures["codes"]["cm"] == (0, 15) and figures["cm_pm_deg"].shape[2:] == (2, 3)
    # each code in turn planted as the worse, and the margin follows it
    for worse in (0, 1):
        planted = {key: value for key, value in figures.items()}
        margins = np.array(figures["cm_pm_deg"], float)
        margins[:, :, worse, 1] = 30.0
        planted["cm_pm_deg"] = margins
        held = {"cm_pm_deg": model["held"]["cm_pm_deg"]}
        assert optimize.margins(planted, held)["cm_pm_deg"][0] * optimize.SCALE["cm_pm_deg"] == pytest.approx(
            30.0 - held["cm_pm_deg"][1])


def test_step_constraint_catches_steps_below_a_tenth_of_a_db(model):
    figures, found = changed(model, gain_code__i_unit=0.2e-6, gain_code__i_bleed=4e-6)
    assert np.min(figures["gain_step_db"]) < LEAST_STEP
    assert found["gain_step_db"][0] < 0


# =============================================================================
# The half circuit against millrace.tia
# =============================================================================

def test_half_circuit_agrees_with_the_loop_equations(model):
    # With the core taken as the product of its stage gains and the leg as
    # its admittance, millrace.tia and Rf A / (1 + A) give the transimpedance
    # of the whole network at 1 MHz.
    design = model["base"]
    tables, conditions = model["tables"], model["conditions"]
    op = core.operating_point(design, tables, conditions, model["settings"]["model"]["dac_reference_vsg"])
    stages = core.small_signal(design, tables, op)
    figures = core.evaluate(design, tables, conditions, model["settings"], codes=(15,), step_codes=(15,),
                            cm_codes=(15,))
    leg = figures["leg"]
    f = core.FREQUENCY
    s = 2j * np.pi * f
    # the last stage also drives the leg into the virtual ground at the input
    gain = np.ones_like(s)
    for number, stage in enumerate(stages):
        load = stage["g_out"][0, 0] + (leg["a"][0, 0, -1, 0] if number == 2 else 0.0)
        gain = gain * stage["gm"][0, 0] / load
    capacitor = tables.capacitance(design["tia_feedback.capacitor.w"], design["tia_feedback.capacitor.l"])[0, 0]
    z_leg = 1 / (leg["a"][0, 0, -1, 0] + s * capacitor)
    z_in = 1 / (s * conditions["cpd"])
    closed = tia.closed_loop_transimpedance(f, gain, z_in, z_leg)
    expected = 20 * np.log10(tia.magnitude_at(f, closed, conditions["f_zt"]))
    assert figures["zt_dbohm"][0, 0, 0, 0] == pytest.approx(expected, abs=0.05)
    rf = 1 / leg["a"][0, 0, -1, 0]
    first_order = 20 * np.log10(rf * gain[0].real / (1 + gain[0].real))
    assert figures["zt_dbohm"][0, 0, 0, 0] == pytest.approx(first_order, abs=0.05)


# =============================================================================
# Guards against the measured model error and sample spread
# =============================================================================

def test_guards_cover_the_measured_pieces():
    # each file holds, for every row, the largest model-to-bench difference
    # over the nine corners and the largest spread over 20 samples at the
    # binding corners, of one sizing
    guard = SETTINGS["guard"]
    files = sorted((ROOT / "studies" / "tool_sizing").glob("guard_pieces_*.csv"))
    assert len(files) >= 2
    for path in files:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
        assert lines[0] == "row,error,spread"
        for line in lines[1:]:
            row, error, spread = line.split(",")
            error, spread = float(error), float(spread)
            if row == "bandwidth":
                assert guard[row] >= (1 + error) / (1 - spread) - 1, (path.name, row)
            elif row == "gain_monotonic":
                assert LEAST_STEP + guard[row] >= error + spread, (path.name, row)
            else:
                assert guard[row] >= error + spread, (path.name, row)


def test_problem_with_the_dac_adds_its_area_at_each_law(model):
    from millrace import dac, sizes
    committed = sizes.load()
    fixed = committed["gain_dac"]
    unit = {key: fixed["unit"][key] for key in ("w", "l")}
    i_ref = optimize.dac_reference(model["conditions"], committed)
    plain = optimize.Problem(model["base"], model["tables"], model["conditions"], model["held"], SETTINGS)
    joined = optimize.Problem(model["base"], model["tables"], model["conditions"], model["held"], SETTINGS,
                              dac=(unit, fixed, i_ref))
    design = {key: np.repeat(value, 2) for key, value in model["base"].items()}
    design["gain_code.i_unit"] = np.array([0.55e-6, 1.0e-6])
    extra = joined.area(design) - plain.area(design)
    for index in range(2):
        law = {"i_bleed": design["gain_code.i_bleed"][index], "i_unit": design["gain_code.i_unit"][index]}
        assert extra[index] == pytest.approx(dac.dac_area(dac.devices(unit["w"], unit["l"], law, i_ref, fixed)))


def test_a_pool_of_workers_gives_the_serial_results_exactly(model):
    problem = optimize.Problem(model["base"], model["tables"], model["conditions"], model["held"], SETTINGS)
    generator = np.random.default_rng(3)
    codes = np.stack([generator.integers(0, variable.count, 7) for variable in SETTINGS["variables"]]).astype(float)
    serial = problem.objective(codes)
    pool = optimize.worker_pool(problem, 2)
    problem.pool = pool
    try:
        shared = problem.objective(codes)
    finally:
        problem.pool = None
        pool.close()
        pool.join()
    assert np.array_equal(serial, shared)
