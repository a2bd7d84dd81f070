# -----------------------------------------------------------------------------
# test_dac.py                    Gain DAC unit sizing
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from millrace import MillraceError, area, bench, core, dac, optimize, sizes, spice

SETTINGS = optimize.read_settings()
SETTINGS["dac_target"] = optimize.dnl_target(optimize.read_spec()[1], SETTINGS["guard"])
TT = core.Corner("tt", "tt", 1.8, 27.0, "typical", "typical")
FF_COLD = core.Corner("ff_cold", "ff", 1.98, -40.0, "low", "low")
LAW = {"i_bleed": 1.92e-6, "i_unit": 0.55e-6}
I_REF = 20e-6


@pytest.fixture(scope="module")
def fixed():
    return sizes.load()["gain_dac"]


# ============================================================================
# DNL spread of each code step
# ============================================================================

def test_units_follow_the_bit_weights():
    assert np.bincount(dac.unit_bits()).tolist() == [1, 2, 4, 8]


def test_worst_step_spread_against_a_hand_calculation():
    # Step 7 to 8: the 8 units of b3 leave (+1 each), the 7 of b0 to b2
    # return (-1 each), and the endpoint LSB takes 1/15 off every weight:
    # 8 (14/15)^2 + 7 (16/15)^2 = 3360/225.
    spread = dac.dnl_sigma(0.02)
    assert spread[7] == pytest.approx(0.02 * math.sqrt(3360 / 225), rel=1e-12)
    assert int(np.argmax(spread)) == 7
    # Step 0 to 1: the b0 unit leaves alone, 14/15 and fourteen of -1/15.
    assert spread[0] == pytest.approx(0.02 * math.sqrt((14 / 15) ** 2 + 14 / 225), rel=1e-12)
    assert dac.dnl_3sigma(0.02) == pytest.approx(3 * 0.02 * math.sqrt(3360 / 225), rel=1e-12)


def test_propagation_against_sampled_dacs():
    # Second calculation: DACs drawn with independent unit errors, their DNL
    # taken with the endpoint LSB as the dac bench takes it.
    rng = np.random.default_rng(5)
    sigma = 0.03
    units = 1 + sigma * rng.standard_normal((20000, dac.UNITS))
    owner = dac.unit_bits()
    codes = np.arange(16)
    steered = np.stack([((codes >> bit) & 1) == 0 for bit in owner], axis=1)   # (codes, units)
    current = units @ steered.T.astype(float)                                   # (samples, codes)
    lsb = (current[:, 0] - current[:, 15]) / 15
    dnl = (current[:, :-1] - current[:, 1:]) / lsb[:, None] - 1
    assert np.std(dnl, axis=0) == pytest.approx(dac.dnl_sigma(sigma), rel=0.03)


def test_negative_or_missing_spread_fails():
    for bad in (-0.01, float("nan")):
        with pytest.raises(MillraceError, match="unit current spread"):
            dac.dnl_sigma(bad)


def test_relative_spread_of_known_currents():
    currents = np.array([0.9, 1.0, 1.1]) * 1e-6
    assert dac.relative_spread(currents) == pytest.approx(0.1, rel=1e-9)
    # a pfet row read as currents into the drains is negative, and alike
    assert dac.relative_spread(-currents) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("currents, message", [
    ([1e-6], "at least two samples"),
    ([], "at least two samples"),
    ([1e-6, float("nan")], "not a finite number"),
    ([1e-6, -1e-6], "do not all flow one way"),
    ([1e-6, 0.0], "do not all flow one way"),
])
def test_garbled_currents_fail(currents, message):
    with pytest.raises(MillraceError, match=message):
        dac.relative_spread(currents)


# ============================================================================
# Devices for a unit and a law
# ============================================================================

def test_reference_and_bleed_against_hand_values():
    # 20 uA / 0.55 uA = 36.4 units; 0.6 um x 1.92 / 0.55 = 2.0945 um, 2.095 on the grid
    assert dac.reference_fingers(I_REF, LAW["i_unit"]) == 36
    assert dac.bleed_size(0.6, 4.0, LAW["i_bleed"], LAW["i_unit"]) == pytest.approx((2.095, 4.0))
    assert dac.reference_fingers(I_REF, 30e-6) == 1


@pytest.mark.parametrize("ratio, expected", [(21.2, 22), (20.6, 22), (19.6, 19), (20.4, 19), (10.4, 11),
                                             (9.6, 9), (5.0, 4), (17.0, 17)])
def test_reference_fingers_skip_counts_the_kit_cannot_bin(ratio, expected):
    # 20 and 21 are refused at 0.42 um, so 21.2 goes to 22 and 19.6 keeps 19;
    # 5 sits between 4 and 6 alike and takes the lower
    assert dac.reference_fingers(ratio * 1e-6, 1e-6, 0.42) == expected
    assert dac.reference_fingers(ratio * 1e-6, 1e-6, 0.6) == max(1, round(ratio))


def test_refused_reference_counts_fail_in_ngspice_and_their_neighbours_run(tmp_path):
    # the kit fact behind UNBINNED, one refused count and one allowed, at tt
    library = spice.kit_library()
    runs = []
    for fingers in (20, 19):
        deck = "\n".join([
            "* reference diode binning", f'.lib "{library}" tt', "vdd vdd 0 1.8", "iref ref 0 20u",
            f"xref ref ref vdd vdd {dac.KIT_NAME} w={round(0.42 * fingers, 6)} l=4 nf={fingers}",
            ".control", "op", "echo vref = $&v(ref)", ".endc", ".end"]) + "\n"
        runs.append(spice.Job(name=f"bin_{fingers}", deck=deck, values=("vref",)))
    with pytest.raises(MillraceError):
        spice.run(runs[0], folder=tmp_path)
    assert 0.1 < spice.run(runs[1], folder=tmp_path).values["vref"] < 1.0


def test_a_bleed_below_the_least_width_grows_longer():
    # 0.42 um x 0.64 / 0.68 = 0.395 um, below 0.42 um, so the bleed keeps
    # 0.42 um and takes 5 um x 0.68 / 0.64 = 5.3125 um, 5.31 um on the grid
    assert dac.bleed_size(0.42, 5.0, 0.64e-6, 0.68e-6) == pytest.approx((0.42, 5.31))
    # just at the least width the length stays the unit's
    assert dac.bleed_size(0.42, 5.0, 0.68e-6, 0.68e-6) == pytest.approx((0.42, 5.0))


def test_bad_currents_fail():
    with pytest.raises(MillraceError):
        dac.reference_fingers(I_REF, 0.0)
    with pytest.raises(MillraceError):
        dac.bleed_size(0.6, 4.0, -1e-6, LAW["i_unit"])


def test_devices_keep_the_fixed_parts(fixed):
    entries = dac.devices(0.5, 5.0, LAW, I_REF, fixed)
    assert entries["unit"] == {"model": "pfet_01v8", "w": 0.5, "l": 5.0, "nf": 1}
    assert entries["reference"]["nf"] == 36 and entries["reference"]["l"] == 5.0
    for name in ("switch", "logic_n", "logic_p", "mirror"):
        assert entries[name] == fixed[name]
    assert dac.dac_area(entries) == pytest.approx(area.cell_area({"gain_dac": entries}, "gain_dac"))


def test_devices_without_a_fixed_part_fail(fixed):
    partial = {name: entry for name, entry in fixed.items() if name != "mirror"}
    with pytest.raises(MillraceError, match="gain_dac.mirror"):
        dac.devices(0.5, 5.0, LAW, I_REF, partial)


@pytest.mark.parametrize("law", [LAW, {"i_bleed": 3.1e-6, "i_unit": 1.2e-6}, {"i_bleed": 0.5e-6, "i_unit": 0.21e-6},
                                 {"i_bleed": 0.64e-6, "i_unit": 0.68e-6}])
def test_law_area_matches_the_devices(fixed, law):
    unit = {"w": 0.42, "l": 6.0}
    entries = dac.devices(unit["w"], unit["l"], law, I_REF, fixed)
    found = dac.law_area(np.array([law["i_bleed"]]), np.array([law["i_unit"]]), unit, fixed, I_REF)
    assert found[0] == pytest.approx(dac.dac_area(entries), rel=1e-12)


def test_law_area_falls_with_fewer_reference_fingers(fixed):
    unit = {"w": 0.42, "l": 6.0}
    found = dac.law_area(np.array([1.92e-6, 1.92e-6]), np.array([0.55e-6, 1.1e-6]), unit, fixed, I_REF)
    assert found[1] < found[0]


def test_law_area_of_a_zero_current_fails(fixed):
    with pytest.raises(MillraceError, match="above zero"):
        dac.law_area(np.array([1e-6]), np.array([0.0]), {"w": 0.42, "l": 6.0}, fixed, I_REF)


def test_supply_current_against_a_hand_sum():
    assert dac.supply_current(LAW, I_REF) == pytest.approx(20e-6 + 1.92e-6 + 15 * 0.55e-6)


# ============================================================================
# Least-area choice
# ============================================================================

def spread_for(dnl):
    return dnl / dac.dnl_3sigma(1.0)


def test_a_candidate_just_past_the_target_is_refused(fixed):
    spreads = {(0.42, 2.0): spread_for(0.2501), (0.42, 4.0): spread_for(0.2499)}
    chosen, _, rows = dac.choose(spreads, LAW, I_REF, fixed, 0.25)
    assert chosen == (0.42, 4.0)
    assert [row["meets"] for row in rows] == [False, True]


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_wins_in_either_order(fixed, order):
    # both meet the target, and the shorter unit is smaller
    spreads = dict(list({(0.42, 4.0): spread_for(0.1), (0.42, 6.0): spread_for(0.05)}.items())[::order])
    chosen, entries, _ = dac.choose(spreads, LAW, I_REF, fixed, 0.25)
    assert chosen == (0.42, 4.0)
    assert entries["unit"]["l"] == 4.0


def test_no_candidate_within_the_target_fails(fixed):
    spreads = {(0.42, 2.0): spread_for(0.6), (0.6, 2.0): spread_for(0.4)}
    with pytest.raises(MillraceError, match="least is 0.400 LSB at w = 0.6 um"):
        dac.choose(spreads, LAW, I_REF, fixed, 0.25)


# ============================================================================
# Settings
# ============================================================================

def test_committed_settings_read():
    found = SETTINGS["dac"]
    assert SETTINGS["dac_target"] == pytest.approx(0.5 - SETTINGS["guard"]["dac_dnl"])
    assert len(dac.candidates(found)) == len(found["widths"]) * len(found["lengths"])


def dnl_row(low, high):
    _, rows = optimize.read_spec()
    return dict(rows, dac_dnl=dict(rows["dac_dnl"], min=low, max=high))


@pytest.mark.parametrize("low, high, target", [(-0.4, 0.4, 0.15), (-0.5, 0.45, 0.2), (-0.45, 0.5, 0.2)])
def test_dnl_target_follows_the_row(low, high, target):
    # the tighter side of the row, less the guard, in either order
    assert optimize.dnl_target(dnl_row(low, high), {"dac_dnl": 0.25}) == pytest.approx(target)


def test_dnl_target_just_past_the_guard_fails():
    assert optimize.dnl_target(dnl_row(-0.26, 0.26), {"dac_dnl": 0.25}) == pytest.approx(0.01)
    with pytest.raises(MillraceError, match="leaves no DNL"):
        optimize.dnl_target(dnl_row(-0.25, 0.25), {"dac_dnl": 0.25})


def test_dnl_target_of_a_row_without_both_bounds_fails():
    _, rows = optimize.read_spec()
    row = {key: value for key, value in rows["dac_dnl"].items() if key != "min"}
    with pytest.raises(MillraceError, match="needs both a min and a max"):
        optimize.dnl_target(dict(rows, dac_dnl=row), {"dac_dnl": 0.25})


@pytest.mark.parametrize("change, message", [
    ({"drain_v": "x"}, "must be a number"),
    ({"samples": 1}, "at least 2"),
    ({"seed": 1.5}, "whole number"),
    ({"widths": [0.6, 0.601]}, "not a size on the"),
    ({"lengths": []}, "must be a list"),
    ({"colour": 1}, "unknown key dac.colour"),
])
def test_garbled_dac_settings_fail(change, message):
    section = dict(SETTINGS["dac"], **change)
    with pytest.raises(MillraceError, match=message):
        dac.read_settings(section, "sizing.toml")


def test_missing_dac_setting_fails():
    section = {key: value for key, value in SETTINGS["dac"].items() if key != "seed"}
    with pytest.raises(MillraceError, match="dac.seed is missing"):
        dac.read_settings(section, "sizing.toml")


def test_settings_without_a_dac_table_fail(tmp_path):
    text = optimize.SETTINGS_FILE.read_text().split("[dac]")[0]
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(MillraceError, match=r"no \[dac\] table"):
        optimize.read_settings(path)


# ============================================================================
# Monte Carlo runs
# ============================================================================

def test_deck_gives_every_unit_its_own_instance():
    text = dac.mismatch_deck(0.6, 4.0, 36, I_REF, dict(SETTINGS["dac"], samples=3, seed=7), "kit.lib",
                             "ff", 1.98, -40.0)
    assert '.lib "kit.lib" ff_mm' in text
    assert ".option seed=7" in text
    assert ".temp -40" in text and "vdd vdd 0 1.98" in text
    assert text.count("sky130_fd_pr__pfet_01v8 w=0.6 l=4.0 nf=1") == 3
    # the kit's w is the width of all the reference's fingers
    assert "w=21.6 l=4.0 nf=36" in text


def test_same_seed_gives_the_same_spread_and_another_seed_another(tmp_path):
    found = dict(SETTINGS["dac"], samples=40)
    first = dac.sweep([(0.6, 4.0)], LAW["i_unit"], I_REF, found, [TT], jobs=1, folder=tmp_path)[0, 0]
    again = dac.sweep([(0.6, 4.0)], LAW["i_unit"], I_REF, found, [TT], jobs=1, folder=tmp_path)[0, 0]
    other = dac.sweep([(0.6, 4.0)], LAW["i_unit"], I_REF, dict(found, seed=found["seed"] + 1), [TT], jobs=1,
                      folder=tmp_path)[0, 0]
    assert first == again
    assert first != other
    # a 0.6 um by 4 um unit near half a microamp spreads by a few percent
    assert 0.005 < first < 0.1


def test_sweep_keeps_candidates_and_corners_apart(tmp_path):
    found = dict(SETTINGS["dac"], samples=40)
    both = dac.sweep([(0.6, 2.0), (0.6, 8.0)], LAW["i_unit"], I_REF, found, [TT, FF_COLD], jobs=2,
                     folder=tmp_path)
    assert both.shape == (2, 2)
    # the longer unit spreads less at both corners
    assert np.all(both[1] < both[0])
    alone = dac.sweep([(0.6, 8.0)], LAW["i_unit"], I_REF, found, [FF_COLD], jobs=1, folder=tmp_path)
    assert alone[0, 0] == both[1, 1]


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_spread_in_either_order(order):
    corners = [TT, FF_COLD][::order]
    spreads = np.array([[0.02, 0.03][::order], [0.05, 0.04][::order]])
    greatest, where = dac.greatest_spread(spreads, corners)
    assert greatest.tolist() == [0.03, 0.05]
    assert where == ["ff_cold", "tt"]


def test_spreads_that_miss_a_corner_fail():
    with pytest.raises(MillraceError, match="do not match 2 corners"):
        dac.greatest_spread(np.array([[0.02]]), [TT, FF_COLD])
    with pytest.raises(MillraceError, match="do not match"):
        dac.greatest_spread(np.array([[0.02, float("nan")]]), [TT, FF_COLD])


def test_sweep_without_corners_fails():
    with pytest.raises(MillraceError, match="at least one corner"):
        dac.sweep([(0.6, 4.0)], LAW["i_unit"], I_REF, SETTINGS["dac"], [])


def test_dac_corners_follow_the_row():
    corners, rows = optimize.read_spec()
    assert [corner.name for corner in optimize.dac_corners(corners, rows)] == ["tt", "ss_hot", "ff_cold"]


@pytest.mark.parametrize("row, message", [
    ({"figure": "dac.dnl_lsb", "min": -0.5, "corners": ()}, "names no corners"),
    ({"figure": "dac.dnl_lsb", "min": -0.5, "corners": ("tt", "nokit_corner")}, "corner nokit_corner"),
])
def test_dac_corners_of_a_bad_row_fail(row, message):
    corners, rows = optimize.read_spec()
    with pytest.raises(MillraceError, match=message):
        optimize.dac_corners(corners, dict(rows, dac_dnl=row))


def test_committed_dac_agrees_with_its_law(tmp_path):
    committed = sizes.load()
    problems, dnl = optimize.check_dac(sizes.gain_code(), bench.load_conditions(), committed, SETTINGS, [TT],
                                       jobs=1, folder=tmp_path)
    assert problems == []
    assert dnl <= SETTINGS["dac_target"]


def test_a_bleed_off_its_law_is_found(tmp_path):
    committed = sizes.load()
    committed["gain_dac"]["bleed"] = dict(committed["gain_dac"]["bleed"], w=3.0)
    problems, _ = optimize.check_dac(sizes.gain_code(), bench.load_conditions(), committed, SETTINGS, [TT],
                                     jobs=1, folder=tmp_path)
    assert any("gain_dac.bleed.w is 3.0" in problem for problem in problems)


def test_a_mirror_other_than_the_models_sink_fails():
    committed = sizes.load()
    committed["gain_dac"]["mirror"] = dict(committed["gain_dac"]["mirror"], nf=3)
    with pytest.raises(MillraceError, match="model reads as the DAC's sink"):
        optimize.check_dac(sizes.gain_code(), bench.load_conditions(), committed, SETTINGS, [TT])


def test_a_unit_over_the_target_is_found(tmp_path):
    committed = sizes.load()
    law = sizes.gain_code()
    i_ref = optimize.dac_reference(bench.load_conditions(), committed)
    committed["gain_dac"] = dac.devices(0.42, 2.0, law, i_ref, committed["gain_dac"])
    problems, dnl = optimize.check_dac(law, bench.load_conditions(), committed, SETTINGS, [TT], jobs=1,
                                       folder=tmp_path)
    assert dnl > SETTINGS["dac_target"]
    assert problems == [f"the DAC unit's 3-sigma DNL of {dnl:.4f} LSB is over the 0.25 LSB that the sizing holds"]


def test_unit_sizing_prints_a_line_a_run(tmp_path):
    # two candidates at two corners: four runs, each reported as it ends
    settings = dict(SETTINGS, dac=dict(SETTINGS["dac"], widths=[0.42], lengths=[4.0, 6.0], samples=20))
    lines = []
    optimize.size_dac(sizes.gain_code(), bench.load_conditions(), sizes.load(), settings, [TT, FF_COLD],
                      out=lambda text, flush=False: lines.append(text), jobs=1, folder=tmp_path)
    runs = [line for line in lines if "DAC Monte Carlo run" in line]
    assert len(runs) == 4
    for done, line in enumerate(runs, start=1):
        assert line.startswith(f"size: DAC Monte Carlo run {done} of 4 (dac_w0.42_l")
        assert f", {4 - done} left, " in line and line.endswith(" s")
    assert lines[-1].startswith("size: DAC unit 0.42 um by ")
