# -----------------------------------------------------------------------------
# test_passives.py               Poly resistor and MIM capacitor tables
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from millrace import MillraceError, gmid, passives, spice, tables

SMALL = passives.Grid(widths  = (0.35, 0.69, 1.41, 2.85, 5.73),
                      lengths = (1.0, 4.0, 10.0),
                      common  = gmid.Sweep(0.4, 1.8, 0.7),
                      sizes   = ((2.0, 2.0), (10.0, 10.0), (4.0, 8.0), (6.0, 3.0)))


# -----------------------------------------------------------------------------
# Synthetic tables
# -----------------------------------------------------------------------------
# The resistance is affine in L and in the common voltage, and the
# capacitance follows the area, perimeter and corner law, so a correct reader
# reproduces both exactly between nodes.

def head(w, process, corner, temp):
    return 700 / (w + 0.1) * (1 + 0.1 * process + 0.05 * corner) * (1 + 1e-3 * temp)


def body(w, process, corner, temp):
    return 320 / w * (1 + 0.02 * process + 0.12 * corner) * (1 + 5e-4 * temp)


def resistance(w, l, process, corner, temp, v):
    return (head(w, process, corner, temp) + body(w, process, corner, temp) * l) * (1 + 0.01 * v)


def terms(process, corner, temp):
    return 2e-15 * (1 + 0.1 * corner), 3e-16 * (1 + 0.2 * corner + 0.01 * process), 4e-17 * (1 + temp / 100)


def capacitance(w, l, process, corner, temp):
    area, perimeter, corner_term = terms(process, corner, temp)
    return area * w * l + perimeter * (w + l) + corner_term


def write(folder, grid=SMALL):
    resistances = np.empty(grid.resistance_shape())
    capacitances = np.empty(grid.capacitance_shape())
    for p in range(len(passives.PROCESSES)):
        for c in range(len(passives.CORNERS)):
            for t, temp in enumerate(gmid.TEMPS):
                for iw, w in enumerate(grid.widths):
                    for il, l in enumerate(grid.lengths):
                        resistances[p, c, t, iw, il] = resistance(w, l, p, c, temp, grid.common.values)
                capacitances[p, c, t] = [capacitance(w, l, p, c, temp) for w, l in grid.sizes]
    path = Path(folder) / passives.FILE
    passives.write(path, resistances, capacitances, grid)
    return path


@pytest.fixture
def table(tmp_path):
    write(tmp_path)
    return passives.load(tmp_path, SMALL)


CORNER = {"process": "ss", "temp": 85}
AT = (1, 1, 85)                                      # ss, high, 85 C


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def test_resistance_on_and_between_nodes(table):
    for l in (1.0, 4.0, 10.0, 2.7, 8.08):
        for v in (0.4, 1.1, 1.8, 1.37):
            value = table.resistance(0.35, l, res="high", v=v, **CORNER)
            assert value == pytest.approx(resistance(0.35, l, *AT, v), rel=1e-12)


def test_resistance_of_an_array_of_lengths(table):
    lengths = np.array([1.0, 3.3, 9.9])
    values = table.resistance(1.41, lengths, process="tt", res="typical", temp=-40, v=1.2)
    assert values.shape == (3,)
    assert np.allclose(values, resistance(1.41, lengths, 0, 0, -40, 1.2), rtol=1e-12)


def test_typical_corner_may_be_left_out(table):
    assert table.resistance(0.69, 5.0, process="tt", res=None, temp=27, v=1.2) == \
        table.resistance(0.69, 5.0, process="tt", res="typical", temp=27, v=1.2)


def test_resistor_parts(table):
    start, per_um = table.resistor_parts(2.85, res="low", v=1.8, **CORNER)
    assert start == pytest.approx(head(2.85, 1, 2, 85) * 1.018, rel=1e-9)
    assert per_um == pytest.approx(body(2.85, 1, 2, 85) * 1.018, rel=1e-9)


def test_capacitance_off_the_sizes(table):
    for w, l in ((2.0, 2.0), (2.2, 2.2), (7.3, 9.1), (10.0, 8.0)):
        value = table.capacitance(w, l, cap="high", **CORNER)
        assert value == pytest.approx(capacitance(w, l, *AT), rel=1e-9)
    widths = np.array([2.0, 6.0])
    assert np.allclose(table.capacitance(widths, 5.0, cap="low", process="ff", temp=27),
                       capacitance(widths, 5.0, 2, 2, 27), rtol=1e-9)


@pytest.mark.parametrize("call, message", [
    (lambda t: t.resistance(0.5, 4.0, res="high", v=1.2, **CORNER), r"res_high_po: W = 0.5 um is not a kit width"),
    (lambda t: t.resistance(0.35, 1.0 - 1e-3, res="high", v=1.2, **CORNER), r"res_high_po: L = 0.999 um is outside"),
    (lambda t: t.resistance(0.35, np.array([2, 10.001]), res="high", v=1.2, **CORNER), r"L = 10.001 um is outside"),
    (lambda t: t.resistance(0.35, 4.0, res="high", v=0.399, **CORNER), r"common voltage V = 0.399 V is outside"),
    (lambda t: t.resistance(0.35, 4.0, res="high", v=1.801, **CORNER), r"common voltage V = 1.801 V is outside"),
    (lambda t: t.resistance(0.35, 4.0, res="hot", v=1.2, **CORNER), r"res corner 'hot' is not in the passive table"),
    (lambda t: t.resistance(0.35, 4.0, res="high", v=1.2, process="hh", temp=27), r"process 'hh' is not in"),
    (lambda t: t.resistance(0.35, 4.0, res="high", v=1.2, process="tt", temp=30), r"temperature 30 C is not in"),
    (lambda t: t.capacitance(1.999, 4.0, cap="high", **CORNER), r"cap_mim_m3_1: W = 1.999 um is outside"),
    (lambda t: t.capacitance(4.0, 10.001, cap="high", **CORNER), r"cap_mim_m3_1: L = 10.001 um is outside"),
    (lambda t: t.capacitance(4.0, 4.0, cap="nom", **CORNER), r"cap corner 'nom' is not in the passive table"),
])
def test_points_off_the_table_fail(table, call, message):
    with pytest.raises(MillraceError, match=message):
        call(table)


# -----------------------------------------------------------------------------
# Missing, damaged and stale tables
# -----------------------------------------------------------------------------

def test_missing_table_names_the_rebuild(tmp_path):
    command = re.escape(f"`millrace tables --if-stale --out {tmp_path}`")
    with pytest.raises(MillraceError, match=r"passives.npz is missing; build the tables with " + command):
        passives.load(tmp_path, SMALL)


@pytest.mark.parametrize("damage", [lambda data: data[: len(data) // 2], lambda data: b"not a table" * 10])
def test_garbled_table_names_the_rebuild(tmp_path, damage):
    path = write(tmp_path)
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(MillraceError, match=r"passives.npz is damaged .*; build the tables with `millrace tables"):
        passives.load(tmp_path, SMALL)


def test_table_of_the_former_format_is_stale(tmp_path, monkeypatch):
    monkeypatch.setattr(passives, "FORMAT", 1)
    write(tmp_path)
    monkeypatch.undo()
    with pytest.raises(MillraceError, match=r"is of format 1, not 2; build the tables"):
        passives.load(tmp_path, SMALL)


def test_table_of_another_grid_is_stale(tmp_path):
    write(tmp_path, passives.Grid(**{**SMALL.__dict__, "lengths": (1.0, 5.0, 10.0)}))
    with pytest.raises(MillraceError, match=r"another grid \(LENGTH differs\); build the tables"):
        passives.load(tmp_path, SMALL)


def test_table_with_a_bad_value_is_stale(tmp_path):
    path = write(tmp_path)
    fields = dict(np.load(path))
    fields["capacitance"][0, 0, 0, 0] = np.nan
    np.savez(path, **fields)
    with pytest.raises(MillraceError, match=r"holds a 'capacitance' that is not a positive number"):
        passives.load(tmp_path, SMALL)


def test_stale_tables_name_the_passive_table(tmp_path):
    problems = tables.stale_tables(tmp_path, passive_grid=SMALL)
    assert any("passives.npz is missing" in problem for problem in problems)
    write(tmp_path)
    assert not any("passives" in problem for problem in tables.stale_tables(tmp_path, passive_grid=SMALL))


# -----------------------------------------------------------------------------
# Decks and conversion
# -----------------------------------------------------------------------------

def test_models_are_those_of_the_sign_off_decks():
    kit = spice.kit_library().parent
    lines = passives.models(spice.kit_library(), "ss", "high")
    includes = [line.split()[1].strip('"') for line in lines if line.startswith(".include")]
    assert includes == [str(kit / name) for name in (
        "continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
        "continuous/parameters_cap_high.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
        "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice", "corners/ss.spice", "corners/ss/specialized_cells.spice",
        "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice")]
    assert [line for line in lines if line.startswith(".param")] == [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1"]
    typical = passives.models(spice.kit_library(), "tt", "typical")
    assert any(line.endswith('rescap/res_typical__cap_typical.spice"') for line in typical)
    assert any(line.endswith('continuous/parameters_res_nom.spice"') for line in typical)


def test_models_of_a_missing_section_fail(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include a.spice\n.endl tt\n")
    with pytest.raises(MillraceError, match="has no section 'ss'"):
        passives.models(library, "ss", "high")
    with pytest.raises(MillraceError, match="names no 'res_nom' to replace"):
        passives.models(library, "tt", "high")


def test_deck_measures_every_resistor_and_capacitor():
    library = spice.kit_library()
    text = passives.deck("ff", "low", library=library)
    lines = text.splitlines()
    assert lines[0] == "* res_high_po and cap_mim_m3_1 at ff, res and cap low"
    assert sum(line.startswith("xr") for line in lines) == 5 * 8
    assert sum(line.startswith("xc") for line in lines) == 6
    assert [line for line in lines if line.startswith("option temp")] == \
        ["option temp=-40", "option temp=27", "option temp=85"]
    assert lines.count("dc vcommon 0.4 1.8 0.1") == 3
    assert len(passives.jobs(library)) == 15


def fake_result(tmp_path, cap_law=True):
    grid = SMALL
    names = ["v(common)"] + [f"i(vhigh{index})" for index in range(len(grid.widths) * len(grid.lengths))]
    raws = {}
    for step in range(len(gmid.TEMPS)):
        columns = [grid.common.values]
        for w in grid.widths:
            for l in grid.lengths:
                columns.append(-passives.SPLIT / resistance(w, l, 0, 0, 27, grid.common.values))
        path = tmp_path / f"res{step}.raw"
        path.write_bytes(b"")
        raws[path.name] = spice.Raw(path, "DC transfer characteristic", names, np.column_stack(columns))
    values = {}
    for step in range(len(gmid.TEMPS)):
        for index, (w, l) in enumerate(grid.sizes):
            values[f"cmim{step}_{index}"] = capacitance(w, l, 0, 0, 27) * (1.01 if index == 1 and not cap_law else 1)
    return spice.Result(tmp_path, tmp_path / "ngspice.log", values, raws)


def fake_job():
    return spice.Job("fake", "", meta={"process": "tt", "corner": "typical", "grid": SMALL})


def test_conversion_of_one_run(tmp_path):
    part = passives.convert(fake_job(), fake_result(tmp_path))
    assert part["resistance"].shape == (3, 5, 3, 3)
    assert part["capacitance"].shape == (3, 4)
    assert part["resistance"][1, 2, 1, 2] == pytest.approx(resistance(1.41, 4.0, 0, 0, 27, 1.8), rel=1e-12)
    assert part["capacitance"][2, 1] == pytest.approx(capacitance(10, 10, 0, 0, 27), rel=1e-12)


def test_conversion_of_capacitors_off_the_area_law_fails(tmp_path):
    with pytest.raises(MillraceError, match="cap_mim_m3_1 at tt, cap typical, -40C does not follow"):
        passives.convert(fake_job(), fake_result(tmp_path, cap_law=False))


def test_assembly_with_a_missing_run_fails(tmp_path):
    part = passives.convert(fake_job(), fake_result(tmp_path))
    with pytest.raises(MillraceError, match="a passive run is missing"):
        passives.assemble([part], tmp_path / passives.FILE, SMALL)


# -----------------------------------------------------------------------------
# Built table against a direct ngspice run
# -----------------------------------------------------------------------------
# The deck below is written out as the sign-off decks load the kit at ss_hot,
# with .temp where the table build steps option temp.

SS_HOT = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
          "continuous/parameters_cap_high.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/ss.spice", "corners/ss/specialized_cells.spice",
          "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"]


def test_built_table_matches_ngspice_off_the_nodes(tmp_path):
    path = gmid.FOLDER / passives.FILE
    if not path.is_file():
        pytest.fail(f"{passives.FILE} is missing from build/gmid; build it with `make tables` before the tests",
                    pytrace=False)
    kit = spice.kit_library().parent
    lines = ["* resistor and capacitor at ss_hot",
             *[f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                             "process_mc_factor=1", "mismatch_factor=1")],
             *[f'.include "{kit / name}"' for name in SS_HOT],
             ".temp 85",
             "vp p 0 1.25", "vn n 0 1.15",
             "xr p n 0 sky130_fd_pr__res_high_po w=0.35 l=8.08",
             "vc c 0 dc 0 ac 1",
             "xc c 0 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7",
             ".control", "set numdgt=12", "op", "let rleg = 0.1 / -i(vp)", "print rleg",
             "ac lin 1 1e6 1e6", "let cdummy = -imag(i(vc)) / (2 * pi * 1e6)", "print cdummy",
             ".endc", ".end", ""]
    values = spice.run(spice.Job("passive", "\n".join(lines), values=("rleg", "cdummy")), folder=tmp_path).values

    table = passives.load()
    # exact to the print precision, while the nearest length node is 20% away
    assert table.resistance(0.35, 8.08, process="ss", res="high", temp=85, v=1.2) == \
        pytest.approx(values["rleg"], rel=1e-9)
    assert table.capacitance(13.7, 13.7, process="ss", cap="high", temp=85) == \
        pytest.approx(values["cdummy"], rel=1e-9)
