# -----------------------------------------------------------------------------
# test_core.py                   Tests of the TIA model and its lookups
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from millrace import MillraceError, core, gmid, spice, tia
from millrace.lookup import Device

from test_gmid import require_tables

F = core.FREQUENCY


def single_pole(gain, pole):
    return gain / (1 + 1j * F / pole)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * F / first) * (1 + 1j * F / second))


# =============================================================================
# Vectorised measurements against millrace.tia
# =============================================================================

def test_magnitude_and_bandwidth_match_the_scalar_measures():
    responses = np.stack([single_pole(1e3, 3e8), two_pole(2e3, 5e8, 2e9), single_pole(5e2, 2e7)])
    at = core.magnitude_at(F, responses, 1e6)
    width = core.bandwidth(F, responses, 1e6)
    for row, response in enumerate(responses):
        assert at[row] == pytest.approx(tia.magnitude_at(F, response, 1e6), rel=1e-9)
        assert width[row] == pytest.approx(tia.bandwidth_3db(F, response, 1e6), rel=1e-9)


def test_bandwidth_of_a_single_pole_is_the_pole():
    assert core.bandwidth(F, single_pole(1e3, 3e8)[None], 1e6)[0] == pytest.approx(3e8, rel=0.01)


def test_bandwidth_beyond_the_grid_is_not_a_number():
    assert np.isnan(core.bandwidth(F, single_pole(1e3, 1e12)[None], 1e6)[0])


def test_phase_margin_matches_the_scalar_measure():
    loops = np.stack([two_pole(30, 1e7, 1e9), two_pole(300, 1e6, 3e8)])
    found = core.phase_margin(F, loops)
    for row, loop in enumerate(loops):
        assert found[row] == pytest.approx(tia.phase_margin(F, loop), abs=1e-9)


def test_phase_margin_of_three_equal_poles_by_hand():
    # gain 8 on three poles at 1 GHz crosses unity at sqrt(3) GHz, -180 deg
    loop = 8 / (1 + 1j * F / 1e9) ** 3
    assert core.phase_margin(F, loop[None])[0] == pytest.approx(0.0, abs=0.5)


def shaped_loop(level_db, phase_deg):
    position = np.log10(F)
    level = np.interp(position, [3, 7, 7.5, 8, 8.5, 10.3], level_db)
    phase = np.interp(position, [3, 7, 7.5, 8, 8.5, 10.3], phase_deg)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_least_crossing_in_either_order():
    # the loop falls through unity, rises again and falls for good
    levels = [20, 10, -6, 6, -10, -60]
    late_least = shaped_loop(levels, [0, -30, -60, -90, -150, -170])
    early_least = shaped_loop(levels, [0, -30, -160, -90, -60, -100])
    for loop in (late_least, early_least):
        crossings = tia.unity_crossings(F, loop)
        assert len(crossings) == 3
        assert core.phase_margin(F, loop[None])[0] == pytest.approx(min(m for _, m in crossings), abs=1e-9)
    assert min(tia.unity_crossings(F, late_least), key=lambda item: item[1])[0] > 1e8
    assert min(tia.unity_crossings(F, early_least), key=lambda item: item[1])[0] < 1e8


def test_phase_margin_is_not_a_number_where_it_cannot_be_read():
    never = single_pole(0.5, 1e8)
    inverted = -two_pole(30, 1e7, 1e9)
    above = single_pole(1e12, 1e3)
    assert np.all(np.isnan(core.phase_margin(F, np.stack([never, inverted, above]))))


def test_noise_rms_matches_the_scalar_measure():
    density = 1e-9 * np.sqrt(1 + 1e6 / F) / np.abs(1 + 1j * F / 1e8)
    expected = tia.input_noise_rms(F, density, 1.0)
    assert core.noise_rms(F, density[None] ** 2, (1e3, 200e6))[0] == pytest.approx(expected, rel=1e-9)


def test_noise_rms_of_white_noise_by_hand():
    power = np.full((1, F.size), 4e-24)
    assert core.noise_rms(F, power, (1e3, 200e6))[0] == pytest.approx(np.sqrt(4e-24 * (200e6 - 1e3)), rel=1e-9)


# =============================================================================
# Nodal solve
# =============================================================================

def test_solve_matches_numpy_on_a_chain_with_feedback():
    generator = np.random.default_rng(5)
    size = 4
    matrix = generator.normal(size=(size, size)) + 1j * generator.normal(size=(size, size))
    matrix += np.diag(np.full(size, 6.0))
    matrix[0, 2] = matrix[2, 0] = 0
    vector = generator.normal(size=size)
    nested = [[None if matrix[i, j] == 0 else np.array([matrix[i, j]]) for j in range(size)] for i in range(size)]
    found = core.solve(nested, [np.array([value]) for value in vector])
    assert np.allclose([value[0] for value in found], np.linalg.solve(matrix, vector))


# =============================================================================
# Limits
# =============================================================================

def test_limits_of_the_project_read(tmp_path):
    corners, rows = core.read_limits()
    assert [corner.name for corner in corners][:3] == ["tt", "ss_hot", "ff_cold"]
    assert corners[1].res == "high" and corners[0].res == "typical"
    assert rows["bandwidth"]["min"] == 200


@pytest.mark.parametrize("text, message", [
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname='a'\nprocess='nokit'\nvdd=1.8\ntemp=27\n[[spec]]\nname='x'\nfigure='b.c'\nmin=1\n",
     "process"),
    ("[[corner]]\nname='a'\nprocess='tt'\nvdd='high'\ntemp=27\n", "vdd"),
    ("[[corner]]\nname='a'\nprocess='tt'\nvdd=1.8\ntemp=27\n[[spec]]\nname='x'\nfigure='b.c'\n", "neither"),
    ("[[corner]\nname=", "not valid TOML"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MillraceError, match=message):
        core.read_limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(MillraceError, match="missing"):
        core.read_limits(tmp_path / "absent.toml")


# =============================================================================
# Population lookups against the scalar lookup
# =============================================================================

def test_population_lookup_matches_the_table_lookup():
    require_tables()
    tables = [gmid.corner("nfet_01v8", "ss", 85), gmid.corner("nfet_01v8", "tt", 27)]
    device = Device(tables)
    points = [(0.8371, 0.8437, 0.5512, 0.15, 2.0, 10, 1), (0.6113, 0.3321, 0.1307, 0.5, 4.0, 3, 0),
              (1.3011, 0.0519, 0.0, 0.25, 1.0, 1, 1)]
    for vgs, vds, vsb, l, w, nf, index in points:
        found = device.at(("ID", "GM", "GDS", "CGG", "CDD", "VDSAT"), w=w, l=l, vgs=vgs, vds=vds, vsb=vsb, nf=nf,
                          table=index)
        for name, value in found.items():
            expected = tables[index].lookup(name, L=l, W=w, NF=nf, VGS=vgs, VDS=vds, VSB=vsb)
            assert value == pytest.approx(expected, rel=1e-5), name


def test_population_vgs_solve_gives_the_current_back():
    require_tables()
    table = gmid.corner("pfet_01v8", "tt", 27)
    device = Device([table])
    currents = np.array([1e-6, 2e-5, 3e-4])
    vgs = device.vgs_for(currents, w=4.0, l=0.25, nf=12, vds=0.4, vsb=0.0)
    for current, value in zip(currents, vgs):
        assert table.lookup("ID", L=0.25, W=4.0, NF=12, VGS=float(value), VDS=0.4, VSB=0.0) \
            == pytest.approx(current, rel=1e-4)
    diode = device.vgs_for(2e-5, w=2.0, l=0.5, nf=1, diode=True)
    assert table.lookup("ID", L=0.5, W=2.0, VGS=float(diode), VDS=float(diode), VSB=0.0) \
        == pytest.approx(2e-5, rel=1e-3)


def test_population_lookup_refuses_a_length_off_the_grid():
    require_tables()
    device = Device([gmid.corner("nfet_01v8", "tt", 27)])
    with pytest.raises(MillraceError, match="L = 0.3 um is not a node"):
        device.at(("ID",), w=2.0, l=0.3, vgs=0.8, vds=0.8, vsb=0.0)
    with pytest.raises(MillraceError, match="VDS = 2.1 V is outside"):
        device.at(("ID",), w=2.0, l=0.15, vgs=0.8, vds=2.1, vsb=0.0)


def test_population_triode_matches_the_table_triode():
    require_tables()
    table = gmid.corner("pfet_01v8", "tt", 27)
    device = Device([table])
    for vgs, vds, vsb in ((0.83, -0.063, 0.0), (0.91, 0.031, 0.0), (1.21, -0.047, 0.05), (0.86, 0.0, 0.0)):
        current, gm, gds = device.triode_current(w=4.0, l=0.25, vgs=vgs, vds=vds, vsb=vsb, nf=7)
        leg = dict(L=0.25, W=4.0, NF=7, VSB=vsb, VGS=vgs, VDS=vds)
        assert current == pytest.approx(table.triode("ID", **leg), rel=1e-9, abs=1e-15)
        assert gm == pytest.approx(table.triode("GM", **leg), rel=1e-9, abs=1e-15)
        assert gds == pytest.approx(table.triode("GDS", **leg), rel=1e-9)


def test_triode_block_refuses_an_nfet_and_a_length_off_the_block():
    require_tables()
    with pytest.raises(MillraceError, match="only the pfet tables"):
        Device([gmid.corner("nfet_01v8", "tt", 27)]).triode_current(w=4.0, l=0.25, vgs=0.9, vds=-0.05)
    with pytest.raises(MillraceError, match="not a length of the triode block"):
        Device([gmid.corner("pfet_01v8", "tt", 27)]).triode_current(w=4.0, l=0.75, vgs=0.9, vds=-0.05)
    with pytest.raises(MillraceError, match="outside the triode block"):
        Device([gmid.corner("pfet_01v8", "tt", 27)]).triode_current(w=4.0, l=0.25, vgs=0.9, vds=-0.25)


def noise_deck(points):
    lines = ["* gate-referred noise of single devices", f'.lib "{spice.kit_library()}" tt', ".temp 27"]
    for index, (device, l, w, vgs) in enumerate(points):
        sign = -1 if device.startswith("pfet") else 1
        lines += [f"vg{index} g{index} 0 dc {sign * vgs:g} ac 1", f"vd{index} d{index} 0 {sign * 0.9:g}",
                  f"x{index} e{index} g{index} 0 0 sky130_fd_pr__{device} w={w:g} l={l:g} nf=1 "
                  f"ad={w * 0.29:g} as={w * 0.29:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}",
                  f"vs{index} d{index} e{index} 0", f"h{index} out{index} 0 vs{index} 1"]
    lines += [".control"]
    names = []
    for index in range(len(points)):
        lines += [f"noise v(out{index}) vg{index} dec 1 1e4 1e8", "setplot noise1",
                  f"let a{index} = inoise_spectrum[0]", f"let b{index} = inoise_spectrum[4]",
                  f"print a{index} b{index}", "destroy all"]
        names += [f"a{index}", f"b{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tuple(names)


def test_noise_fit_between_its_frequencies_matches_ngspice(tmp_path):
    # The fit uses 1 kHz, 1 MHz and 1 GHz, and is checked here at 10 kHz and
    # 100 MHz, where a 1/f slope with the two-point thermal term is off by
    # a factor of several for the short pair device.
    require_tables()
    points = [("nfet_01v8", 0.15, 2.0, 0.75), ("pfet_01v8", 0.25, 4.0, 0.95)]
    deck, names = noise_deck(points)
    values = spice.run(spice.Job("noise", deck, values=names), folder=tmp_path).values
    for index, (device, l, w, vgs) in enumerate(points):
        thermal, flicker, exponent = Device([gmid.load(device, "tt", 27)]).noise_terms(w=w, l=l, vgs=vgs)
        for name, frequency in ((f"a{index}", 1e4), (f"b{index}", 1e8)):
            fitted = thermal + flicker / frequency ** exponent
            assert fitted == pytest.approx(values[name] ** 2, rel=0.1), (device, frequency)
    two_point_thermal, _ = gmid.load("nfet_01v8", "tt", 27).noise_terms(L=0.15, VGS=0.75, W=2.0)
    assert two_point_thermal > 2 * values["b0"] ** 2
