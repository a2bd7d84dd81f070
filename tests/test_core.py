# -----------------------------------------------------------------------------
# test_core.py                   Tests of the TIA model and its lookups
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from millrace import MillraceError, core, gmid, tia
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
