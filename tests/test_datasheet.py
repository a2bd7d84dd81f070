# -----------------------------------------------------------------------------
# test_datasheet.py              CACE datasheet inputs, run reading and verdicts
# -----------------------------------------------------------------------------

import math
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from millrace import ROOT, MillraceError, core, datasheet, sheet, spice

SIGNOFF_NETLIST = ROOT / "build" / "netlist" / "rx_frontend.spice"


def load_script(name):
    return sheet.load_script(ROOT / "cace" / "scripts", name)


# =============================================================================
# Corners and cell netlists
# =============================================================================

def test_corner_file_holds_the_sign_off_sections_temperature_and_supply():
    corners = {corner.name: corner for corner in datasheet.datasheet_corners()}
    lines = datasheet.corner_lines(corners["ss_hot"])
    kit = spice.kit_library().parent
    includes = [line.split()[1].strip('"') for line in lines if line.startswith(".include")]
    assert includes[0] == str(kit / "continuous/parameters_fet_ss.spice")
    assert str(kit / "rescap/res_high__cap_high.spice") in includes
    assert lines[-2:] == [".temp 85", ".param vdd=1.62"]
    assert ".param MC_MM_SWITCH=0" in lines


def test_mismatch_corner_switches_mismatch_on_at_tt():
    corners = {corner.name: corner for corner in datasheet.datasheet_corners()}
    lines = datasheet.corner_lines(corners["tt_mm"])
    assert ".param MC_MM_SWITCH=1" in lines
    assert lines[-2:] == [".temp 27", ".param vdd=1.8"]


def test_limits_without_tt_have_no_mismatch_corner(tmp_path):
    text = (core.LIMITS_FILE.read_text()).replace('name    = "tt"', 'name    = "typical"')
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(MillraceError, match="no corner named tt"):
        datasheet.datasheet_corners(limits)


def test_laid_out_cells_follow_the_configuration(tmp_path):
    assert datasheet.laid_out_cells() == ["tia_stage1"]
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["a", "b"]\nlayout = "build/gds/{cell}.gds"\n\n'
                      '[[cell]]\nname = "a"\nlayout = ""\n')
    assert datasheet.laid_out_cells(config) == ["b"]


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library\ncells = ["a"]\n')
    with pytest.raises(MillraceError, match="not valid TOML"):
        datasheet.laid_out_cells(config)
    config.write_text('[library]\ncells = ["a"]\n\n[[cell]]\nname = "nokit_cell"\n')
    with pytest.raises(MillraceError, match="names no cell"):
        datasheet.laid_out_cells(config)
    with pytest.raises(MillraceError, match="missing"):
        datasheet.laid_out_cells(tmp_path / "absent.toml")


def test_extracted_cells_are_included_ahead(tmp_path):
    (tmp_path / "tia_stage1.spice").write_text("* extracted\n.subckt tia_stage1 a b\nr1 a b 1\n.ends\n")
    lines = datasheet.cell_lines("extracted", ["tia_stage1"], tmp_path)
    assert lines[1:] == [f".include {tmp_path / 'tia_stage1.spice'}"]
    assert not any(line.startswith(".include") for line in datasheet.cell_lines("schematic", ["tia_stage1"]))


def test_missing_or_wrong_extracted_netlist_fails(tmp_path):
    with pytest.raises(MillraceError, match="signoff extract"):
        datasheet.cell_lines("extracted", ["tia_stage1"], tmp_path)
    (tmp_path / "tia_stage1.spice").write_text(".subckt tia_stage2 a b\n.ends\n")
    with pytest.raises(MillraceError, match="no subcircuit tia_stage1"):
        datasheet.cell_lines("extracted", ["tia_stage1"], tmp_path)
    with pytest.raises(MillraceError, match="no cell has a layout"):
        datasheet.cell_lines("extracted", [], tmp_path)
    with pytest.raises(MillraceError, match="neither"):
        datasheet.cell_lines("rcx", ["tia_stage1"], tmp_path)


def test_ngspice_keeps_the_first_subcircuit(tmp_path):
    # the extracted path rests on this: a second definition is ignored
    deck = tmp_path / "first.sp"
    deck.write_text("* first definition\n.subckt cell a b\nr1 a b 1k\n.ends\n.subckt cell a b\nr1 a b 2k\n"
                    ".ends\nv1 a 0 1\nx1 a 0 cell\n.control\nop\nprint i(v1)\n.endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    current = [line for line in output.splitlines() if line.strip().startswith("i(v1)")]
    assert current and math.isclose(float(current[0].split("=")[1]), -1e-3, rel_tol=1e-6)


# =============================================================================
# Primitive symbols
# =============================================================================

def test_committed_primitive_symbols_agree_with_the_cells():
    datasheet.symbols(check=True)


def test_primitive_symbol_changes_only_the_type(tmp_path):
    text = (ROOT / "xschem" / "tia_core.sym").read_text()
    made = datasheet.primitive_symbol("tia_core", text)
    assert "type=primitive" in made and "type=subcircuit" not in made
    assert made.splitlines()[:-1] == text.replace("type=subcircuit", "type=primitive").splitlines()


def test_stale_or_odd_symbol_fails(tmp_path):
    source, target = tmp_path / "source", tmp_path / "target"
    source.mkdir()
    target.mkdir()
    (source / "cell.sym").write_text("v {xschem version=3.4.5 file_version=1.2}\nK {type=subcircuit\n}\n")
    datasheet.symbols(cells=["cell"], source=source, target=target)
    datasheet.symbols(check=True, cells=["cell"], source=source, target=target)
    (source / "cell.sym").write_text("v {xschem version=3.4.5 file_version=1.2}\nK {type=subcircuit\n}\nB 5 0 0 1 1 {}\n")
    with pytest.raises(MillraceError, match="differ"):
        datasheet.symbols(check=True, cells=["cell"], source=source, target=target)
    (source / "cell.sym").write_text("v {xschem version=3.4.5 file_version=1.2}\nK {type=primitive\n}\n")
    with pytest.raises(MillraceError, match="once"):
        datasheet.symbols(cells=["cell"], source=source, target=target)
    with pytest.raises(MillraceError, match="missing"):
        datasheet.symbols(cells=["nokit_cell"], source=source, target=target)


# =============================================================================
# DUT netlist
# =============================================================================

SMALL = """* small
.subckt top a b
x1 a b mid cell
.ends
.subckt cell a b c
XM1 a b c c sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=2
+ mult=1
XR1 a c b sky130_fd_pr__res_high_po_0p69 l=1.5 mult=1
.ends
"""


def test_equal_netlists_have_no_differences():
    cells = datasheet.netlist_devices(SMALL)
    assert cells["cell"]["devices"]["XM1"][1] == {"l": "0.5", "w": "2", "nf": "2", "mult": "1"}
    assert datasheet.compare_netlists(cells, datasheet.netlist_devices(SMALL)) == []


@pytest.mark.parametrize("change, said", [
    (("w=2", "w=2.5"), "XM1"),
    (("XR1 a c b", "XR1 a b c"), "XR1"),
    (("XR1 a c b sky130_fd_pr__res_high_po_0p69 l=1.5 mult=1\n", ""), "only in the first"),
    ((".subckt cell a b c", ".subckt cell a c b"), "ports"),
    (("x1 a b mid cell", "x1 a b mid cell2"), "x1"),
])
def test_a_changed_device_is_found_in_both_orders(change, said):
    changed = datasheet.netlist_devices(SMALL.replace(*change))
    original = datasheet.netlist_devices(SMALL)
    assert any(said in line for line in datasheet.compare_netlists(original, changed))
    assert datasheet.compare_netlists(changed, original)


@pytest.mark.parametrize("text, said", [
    ("+ w=1\n.subckt a b\n.ends\n", "continuation"),
    ("r1 a b 1\n", "outside a subcircuit"),
    (".subckt a b\nr1 a b 1\n", "no .ends"),
    (".subckt a b\nr1 a b 1\nr1 a b 2\n.ends\n", "twice"),
    ("* nothing\n", "no subcircuit"),
    (".subckt a b\n1r a b\n.ends\n", "not a netlist line"),
])
def test_garbled_netlist_fails(text, said):
    with pytest.raises(MillraceError, match=said):
        datasheet.netlist_devices(text)


def test_cace_netlists_the_dut_as_sign_off_does(tmp_path):
    from cace.common.cace_regenerate import regenerate_schematic_netlist
    import os
    data = {"name": "rx_frontend", "PDK": os.environ.get("PDK", "sky130A"),
            "paths": {"root": str(ROOT), "schematic": "xschem", "netlist": str(tmp_path)}}
    here = Path.cwd()
    try:
        os.chdir(ROOT)
        netlist = regenerate_schematic_netlist(data, {"debug": False, "force": True})
    finally:
        os.chdir(here)
    assert netlist and Path(netlist).is_file()
    cace = datasheet.netlist_devices(Path(netlist).read_text(), "CACE netlist")
    signoff = datasheet.netlist_devices(SIGNOFF_NETLIST.read_text(), "sign-off netlist")
    assert datasheet.compare_netlists(cace, signoff, ("CACE", "sign-off")) == []
    assert len(signoff) == 10 and sum(len(cell["devices"]) for cell in signoff.values()) > 80


# =============================================================================
# Datasheet limits
# =============================================================================

def specification_rows():
    rows = {}
    for path in (core.LIMITS_FILE, datasheet.CONFIG_FILE):
        for entry in tomllib.loads(path.read_text()).get("spec", []):
            rows[entry["name"]] = entry
    return rows


def test_every_row_has_the_specification_limit_in_the_datasheet():
    data = sheet.load_datasheet()
    rows = specification_rows()
    assert set(sheet.ROW_PARAMETERS) == set(rows)
    for name, (nominal, samples) in sheet.ROW_PARAMETERS.items():
        for parameter in filter(None, (nominal, samples)):
            entry = data["parameters"][parameter]["spec"][name]
            assert entry["unit"] == rows[name]["unit"], (parameter, name)
            bounds = sheet.spec_bounds(entry)
            assert bounds == {key: float(rows[name][key]) for key in ("min", "max") if key in rows[name]}, \
                (parameter, name)
        assert (samples is not None) == ("samples" in rows[name]), name


def test_every_ngspice_parameter_runs_at_its_corners():
    data = sheet.load_datasheet()
    rows = specification_rows()
    for name, (nominal, samples) in sheet.ROW_PARAMETERS.items():
        if sheet.simulator(data["parameters"][nominal]) is None:
            continue
        corners = data["parameters"][nominal]["conditions"]["corner"]["enumerate"]
        assert corners == rows[name]["corners"], name
        if samples:
            conditions = data["parameters"][samples]["conditions"]
            assert conditions["corner"]["enumerate"] == ["tt_mm"]
            assert conditions["iterations"]["enumerate"] == list(range(1, rows[name]["samples"] + 1))
            assert sheet.simulator(data["parameters"][samples])["collate"] == "iterations"


def test_spec_bounds_read_numbers_and_refuse_others():
    assert sheet.spec_bounds({"minimum": {"value": 66}, "typical": {"value": "any"}}) == {"min": 66.0}
    assert sheet.spec_bounds({"maximum": {"value": "any"}}) == {}
    with pytest.raises(MillraceError):
        sheet.spec_bounds({"maximum": {"value": "0.3u"}})


# =============================================================================
# Worst value of a row
# =============================================================================

@pytest.mark.parametrize("numbers", [[70.0, 68.0, 69.0], [68.0, 70.0, 69.0]])
def test_worst_of_a_lower_bound_is_the_least(numbers):
    assert sheet.worst(numbers, {"min": 66}) == 68.0


@pytest.mark.parametrize("numbers", [[0.1, 0.2], [0.2, 0.1]])
def test_worst_of_an_upper_bound_is_the_greatest(numbers):
    assert sheet.worst(numbers, {"max": 0.3}) == 0.2


@pytest.mark.parametrize("numbers, expected", [([-0.3, 0.1], -0.3), ([0.1, -0.3], -0.3),
                                               ([-0.1, 0.4], 0.4), ([0.4, -0.1], 0.4)])
def test_worst_of_two_bounds_is_the_end_nearer_its_bound(numbers, expected):
    assert sheet.worst(numbers, {"min": -0.5, "max": 0.5}) == expected


def test_worst_refuses_nan_empty_or_no_bound():
    with pytest.raises(MillraceError):
        sheet.worst([1.0, float("nan")], {"min": 0})
    with pytest.raises(MillraceError):
        sheet.worst([], {"min": 0})
    with pytest.raises(MillraceError):
        sheet.worst([1.0], {})


# =============================================================================
# Result files and logs
# =============================================================================

def test_rows_are_read_into_columns(tmp_path):
    path = tmp_path / "frontend_0.data"
    path.write_text("0 0 70.1 6.05E+08\n0 1 70.2 5.9E+08\n")
    columns = sheet.read_rows(path, ["mean", None, "zt", "bw"])
    assert list(columns) == ["mean", "zt", "bw"]
    assert columns["bw"].tolist() == [6.05e8, 5.9e8]


@pytest.mark.parametrize("text, said", [
    ("0 0 70.1\n0 1\n", "2 values for 3"),
    ("0 0 70.1 9\n", "4 values for 3"),
    ("0 0 nan\n", "not finite"),
    ("0 0 seventy\n", "not a row of numbers"),
    ("\n", "no rows"),
])
def test_garbled_rows_fail(tmp_path, text, said):
    path = tmp_path / "frontend_0.data"
    path.write_text(text)
    with pytest.raises(MillraceError, match=said):
        sheet.read_rows(path, ["mean", "code", "zt"])


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(MillraceError, match="wrote no rows"):
        sheet.read_rows(tmp_path / "frontend_0.data", ["zt"])


def test_ngspice_error_in_a_log_fails(tmp_path):
    (tmp_path / "ngspice_stdout.out").write_text("Warning: redefinition of .subckt tia_stage1, ignored\n")
    sheet.check_logs(tmp_path)
    (tmp_path / "ngspice_stderr.out").write_text("Error: &idd_a: no such variable.\n")
    with pytest.raises(MillraceError, match="no such variable"):
        sheet.check_logs(tmp_path)


def test_run_without_a_log_fails(tmp_path):
    with pytest.raises(MillraceError, match="did not run"):
        sheet.check_logs(tmp_path)


def test_condition_sets_multiply_the_enumerated_conditions():
    names, sets = sheet.condition_sets({"conditions": {"corner": {"enumerate": ["tt", "ss_hot"]},
                                                       "cells": {"enumerate": ["schematic", "extracted"]}}},
                                       {"corner": {"typical": "tt"}, "iterations": {"typical": 1}})
    assert names == ["corner", "iterations", "cells"]
    assert len(sets) == 4 and {"corner": "ss_hot", "iterations": "1", "cells": "extracted"} in sets
    with pytest.raises(MillraceError):
        sheet.condition_sets({"conditions": {"corner": {"enumerate": []}}}, {})


# =============================================================================
# Frontend rows
# =============================================================================

def frontend_rows(order=1, samples=1):
    rows = []
    for _ in range(samples):
        run = [(mean, code, 68.0 + 0.2 * code + mean, 0.1 + 0.01 * code if code else 0.0)
               for mean in (0, 1) for code in range(16)]
        rows += run[::order]
    return {"mean": [row[0] for row in rows], "code": [row[1] for row in rows],
            "zt_min_code": [row[2] for row in rows], "gain_step_db": [row[3] for row in rows]}


@pytest.mark.parametrize("order", [1, -1])
def test_frontend_rows_select_the_steps_and_the_top_code(order):
    script = load_script("frontend_rows.py")
    result = script.postprocess(frontend_rows(order), {})
    assert len(result["gain_monotonic"]) == 30 and 0.0 not in result["gain_monotonic"]
    assert sorted(result["zt_max_code"]) == pytest.approx([71.0, 72.0])


def test_frontend_rows_of_collated_samples_keep_every_sample():
    script = load_script("frontend_rows.py")
    result = script.postprocess(frontend_rows(samples=3), {})
    assert len(result["gain_monotonic"]) == 90 and len(result["zt_max_code"]) == 6


@pytest.mark.parametrize("change", ["drop", "twice", "column", "empty"])
def test_frontend_rows_without_every_code_fail(change):
    script = load_script("frontend_rows.py")
    rows = frontend_rows()
    if change == "drop":
        rows = {name: column[:-1] for name, column in rows.items()}
    elif change == "twice":
        rows["code"][3] = 4
    elif change == "column":
        del rows["gain_step_db"]
    else:
        rows = {name: [] for name in rows}
    with pytest.raises(ValueError):
        script.postprocess(rows, {})


# =============================================================================
# Verdicts
# =============================================================================

def summary_text(statuses):
    lines = ["", "# CACE Summary for rx_frontend", "", "**netlist source**: schematic", "",
             "| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value "
             "| Status |", "| :-- | :-- | :-- | --: | --: | --: | --: | --: | --: | :--: |"]
    for (display, result), status in statuses:
        lines.append(f"| {display} | ngspice | {result} | 66 dBOhm | 68 dBOhm | \u200b | \u200b | \u200b | \u200b "
                     f"| {status} |")
    return "\n".join(lines) + "\n"


SMALL_SHEET = {"parameters": {
    "frontend": {"display": "Front end", "spec": {"zt_min_code": {"display": "Transimpedance"},
                                                  "zt_max_code": {"display": "Top code"}}},
    "area": {"display": "Area", "spec": {"area": {}}}}}


def test_summary_is_matched_in_order(tmp_path):
    path = tmp_path / "summary.md"
    path.write_text(summary_text([(("Transimpedance", "zt_min_code"), "Pass ✅"),
                                  (("Top code", "zt_max_code"), "Fail ❌"), (("Area", "area"), "Skip 🟧")]))
    verdicts = sheet.read_summary(path, SMALL_SHEET, ["frontend"])
    assert [(verdict.result, verdict.status) for verdict in verdicts] == [
        ("zt_min_code", "Pass"), ("zt_max_code", "Fail"), ("area", "Skip")]


@pytest.mark.parametrize("statuses, queued, said", [
    ([(("Top code", "zt_max_code"), "Fail"), (("Transimpedance", "zt_min_code"), "Pass"), (("Area", "area"), "Skip")],
     ["frontend"], "is not frontend zt_min_code"),
    ([(("Transimpedance", "zt_min_code"), "Pass"), (("Top code", "zt_max_code"), "Fail")], ["frontend"], "2 summary rows"),
    ([(("Transimpedance", "zt_min_code"), "Passed"), (("Top code", "zt_max_code"), "Fail"), (("Area", "area"), "Skip")],
     ["frontend"], "unknown status"),
    ([(("Transimpedance", "zt_min_code"), "Pass"), (("Top code", "zt_max_code"), "Fail"), (("Area", "area"), "Skip")],
     ["frontend", "area"], "was queued"),
])
def test_a_summary_that_does_not_fit_fails(tmp_path, statuses, queued, said):
    path = tmp_path / "summary.md"
    path.write_text(summary_text(statuses))
    with pytest.raises(MillraceError, match=said):
        sheet.read_summary(path, SMALL_SHEET, queued)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(MillraceError, match="missing"):
        sheet.read_summary(tmp_path / "summary.md", SMALL_SHEET, ["frontend"])
    (tmp_path / "summary.md").write_text("CACE failed\n")
    with pytest.raises(MillraceError, match="no summary table"):
        sheet.read_summary(tmp_path / "summary.md", SMALL_SHEET, ["frontend"])


def verdict(result, status, parameter="frontend"):
    return sheet.Verdict(parameter, result, result, status, "")


def test_only_a_listed_miss_may_fail():
    misses = {"zt_max_code": "stretch row missed", "area": "no layout"}
    assert sheet.judge([verdict("zt_min_code", "Pass"), verdict("zt_max_code", "Fail"),
                        verdict("area", "Skip", "area")], misses) == []
    problems = sheet.judge([verdict("bandwidth", "Fail"), verdict("zt_max_code", "Error")], misses)
    assert len(problems) == 2 and "bandwidth" in problems[0] and "Error" in problems[1]


def test_a_skip_passes_only_in_the_short_form():
    assert sheet.judge([verdict("phase_margin", "Skip", "loop")], {})
    assert sheet.judge([verdict("phase_margin", "Skip", "loop")], {}, short=True) == []


def test_pending_list_gives_its_miss_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nrx_frontend:spec:bandwidth   extracted item only\n"
                    "millrace:miss:zt_max_code   stretch row missed\n")
    assert sheet.listed_misses(path) == {"zt_max_code": "stretch row missed"}
    assert "zt_max_code" in sheet.listed_misses()
    with pytest.raises(MillraceError, match="missing"):
        sheet.listed_misses(tmp_path / "absent")


# =============================================================================
# A whole run
# =============================================================================

FRONTEND = {"display": "Front end",
            "spec": {"zt_min_code": {"display": "Transimpedance", "unit": "dBOhm", "minimum": {"value": 66}},
                     "zt_max_code": {"display": "Top code", "unit": "dBOhm", "minimum": {"value": 78}}},
            "tool": {"ngspice": {"template": "frontend.sch", "format": "ascii", "suffix": ".data",
                                 "variables": ["mean", "code", "zt_min_code", "gain_step_db"],
                                 "script": "frontend_rows.py",
                                 "script_variables": ["gain_monotonic", "zt_max_code"]}},
            "conditions": {"corner": {"enumerate": ["tt", "ss_hot"]}}}


def fake_run(folder, corners=("tt", "ss_hot"), top="Fail", log=""):
    import yaml
    run = folder / "runs" / "RUN_2026-12-23_00-00-00"
    for index, corner in enumerate(corners):
        sample = run / "parameters" / "frontend" / f"run_{index}"
        sample.mkdir(parents=True)
        (sample / "conditions.yaml").write_text(yaml.safe_dump({"corner": corner, "cells": "schematic",
                                                                "iterations": 1, "N": index}))
        rows = [f"{mean} {code} {68 + 0.2 * code} {0.1 if code else 0}" for mean in (0, 1) for code in range(16)]
        (sample / f"frontend_{index}.data").write_text("\n".join(rows) + "\n")
        (sample / "ngspice_stdout.out").write_text("Note: Simulation executed from .control section\n" + log)
    statuses = [(("Transimpedance", "zt_min_code"), "Pass ✅"), (("Top code", "zt_max_code"), f"{top} ❌")]
    (run / "summary.md").write_text(summary_text(statuses))
    datasheet_path = folder / "sheet.yaml"
    datasheet_path.write_text(yaml.safe_dump({"name": "rx_frontend", "paths": {"root": str(ROOT), "scripts": "cace/scripts"},
                                              "default_conditions": {"cells": {"typical": "schematic"}},
                                              "parameters": {"frontend": FRONTEND}}, sort_keys=False))
    return datasheet_path


def test_a_run_with_a_listed_miss_passes(tmp_path, capsys):
    path = fake_run(tmp_path)
    (tmp_path / "pending").write_text("millrace:miss:zt_max_code   stretch row missed\n")
    sheet.run_command(short=True, datasheet_path=path, runs_folder=tmp_path / "runs", pending=tmp_path / "pending")
    assert "2 ngspice runs of frontend" in capsys.readouterr().out
    datasheet_data = sheet.load_datasheet(path)
    _, runs = sheet.read_run(sheet.find_run(tmp_path / "runs"), datasheet_data, ROOT / "cace" / "scripts")
    assert len(runs["frontend"]) == 2
    assert sheet.values(runs["frontend"], "gain_monotonic", corner="tt").size == 30
    assert sheet.values(runs["frontend"], "zt_max_code", corner="ss_hot").tolist() == pytest.approx([71.0, 71.0])


def test_a_run_with_an_unlisted_miss_fails(tmp_path):
    path = fake_run(tmp_path)
    (tmp_path / "pending").write_text("# nothing listed\n")
    with pytest.raises(MillraceError, match="millrace:miss:zt_max_code"):
        sheet.run_command(short=True, datasheet_path=path, runs_folder=tmp_path / "runs",
                          pending=tmp_path / "pending")


def test_a_run_short_of_a_corner_fails(tmp_path):
    path = fake_run(tmp_path, corners=("tt",))
    (tmp_path / "pending").write_text("millrace:miss:zt_max_code   stretch row missed\n")
    with pytest.raises(MillraceError, match="not each of the 2"):
        sheet.run_command(short=True, datasheet_path=path, runs_folder=tmp_path / "runs",
                          pending=tmp_path / "pending")


def test_a_run_with_an_ngspice_error_fails(tmp_path):
    path = fake_run(tmp_path, log="Error: no such vector zt_db\n")
    (tmp_path / "pending").write_text("millrace:miss:zt_max_code   stretch row missed\n")
    with pytest.raises(MillraceError, match="no such vector"):
        sheet.run_command(short=True, datasheet_path=path, runs_folder=tmp_path / "runs",
                          pending=tmp_path / "pending")


def test_runs_folder_must_hold_one_run(tmp_path):
    with pytest.raises(MillraceError, match="0 CACE runs"):
        sheet.find_run(tmp_path)
    (tmp_path / "RUN_a").mkdir()
    (tmp_path / "RUN_b").mkdir()
    with pytest.raises(MillraceError, match="2 CACE runs"):
        sheet.find_run(tmp_path)


def test_short_form_holds_one_parameter_at_tt(tmp_path):
    import yaml
    path = datasheet.short_datasheet(folder=tmp_path / "short")
    data = yaml.safe_load(path.read_text())
    assert list(data["parameters"]) == ["frontend"]
    assert data["parameters"]["frontend"]["conditions"]["corner"] == {"enumerate": ["tt"]}
    assert (path.parent / data["paths"]["root"]).resolve() == ROOT
    with pytest.raises(MillraceError, match="no parameter"):
        datasheet.short_datasheet(folder=tmp_path / "short", parameter="nokit_parameter")


def test_an_extracted_run_must_have_used_the_extracted_cells(tmp_path):
    (tmp_path / "ngspice_stderr.out").write_text("Warning: redefinition of .subckt tia_stage1, ignored\n")
    sheet.check_extracted(tmp_path, ["tia_stage1"])
    with pytest.raises(MillraceError, match="kept the schematic tia_stage2"):
        sheet.check_extracted(tmp_path, ["tia_stage1", "tia_stage2"])
    (tmp_path / "ngspice_stderr.out").write_text("Warning: redefinition of .subckt tia_stage10, ignored\n")
    with pytest.raises(MillraceError, match="kept the schematic tia_stage1"):
        sheet.check_extracted(tmp_path, ["tia_stage1"])


def test_a_row_script_that_refuses_its_rows_fails_the_run(tmp_path):
    path = fake_run(tmp_path)
    data = tmp_path / "runs" / "RUN_2026-12-23_00-00-00" / "parameters" / "frontend" / "run_1" / "frontend_1.data"
    rows = data.read_text().splitlines()
    rows[3] = rows[2]
    data.write_text("\n".join(rows) + "\n")
    (tmp_path / "pending").write_text("millrace:miss:zt_max_code   stretch row missed\n")
    with pytest.raises(MillraceError, match="frontend_rows.py refused .*run_1"):
        sheet.run_command(short=True, datasheet_path=path, runs_folder=tmp_path / "runs",
                          pending=tmp_path / "pending")


def test_script_columns_refuse_what_cace_lets_through():
    rows = sheet.script_columns({"code": [0, 1], "zt": [70.0, 70.1]}, ("code", "zt"), "test rows")
    assert rows == [(0.0, 70.0), (1.0, 70.1)]
    for results, said in (({"code": [0]}, "no column zt"), ({"code": [0, 1], "zt": [70.0]}, "differ in length"),
                          ({"code": [], "zt": []}, "no rows"), ({"code": [0], "zt": [math.nan]}, "holds nan"),
                          ({"code": [True], "zt": [70.0]}, "holds True")):
        with pytest.raises(ValueError, match=said):
            sheet.script_columns(results, ("code", "zt"), "test rows")
