# -----------------------------------------------------------------------------
# test_core.py                   Tests of the TIA model and its lookups
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from millrace import MillraceError, core, gmid, spice
from millrace.lookup import Device

from test_gmid import require_tables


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


# =============================================================================
# Feedback leg two-port
# =============================================================================

@pytest.fixture(scope="module")
def leg_at_code_0():
    from millrace import bench, optimize, sizes
    require_tables()
    corners, _ = optimize.read_spec()
    tables = core.Tables(corners)
    design = core.design_from_sizes(sizes.load(), sizes.gain_code())
    figures = core.evaluate(design, tables, bench.load_conditions(), optimize.read_settings(),
                            codes=(0,), step_codes=(0,), cm_codes=(0,))
    return tables, design, figures


def test_leg_entries_are_equal_without_the_mean_photocurrent(leg_at_code_0):
    _, _, figures = leg_at_code_0
    leg = figures["leg"]
    assert np.all(leg["drop"][..., 0] == 0)
    assert leg["a"][..., 0] == pytest.approx(leg["b"][..., 0], rel=1e-12)
    assert leg["gds"][..., 0] == pytest.approx(leg["gds_idle"][..., 0], rel=1e-12)
    assert np.all(leg["gm"][..., 0] == 0)


def test_leg_entries_under_the_mean_photocurrent_follow_the_triode_slopes(leg_at_code_0):
    # The loaded leg is read with its source at inp, so VDS is minus the
    # drop, and a central difference of the table's signed current gives
    # its slopes. b lies below a by half the magnitude of gm.
    tables, design, figures = leg_at_code_0
    leg, op = figures["leg"], figures["op"]
    corner = [item.name for item in tables.corners].index("tt")
    geometry = {key: float(value[0]) for key, value in core._get(design, "tia_feedback", "leg").items()}
    index = tables.index["pfet_01v8"][corner, 0]
    drop = float(leg["drop"][corner, 0, 0, 1])
    vsg = float(op["stages"][2]["out_cm"][corner, 0] - drop / 2 - leg["vctrl"][corner, 0, 0])
    assert 0.03 < drop < 0.2

    def current(vgs, vds):
        return float(tables.pfet.triode_current(vgs=vgs, vds=vds, vsb=0.0, table=index, **geometry)[0])

    step = 1e-5
    gm = (current(vsg + step, -drop) - current(vsg - step, -drop)) / (2 * step)
    gds = (current(vsg, -drop + step) - current(vsg, -drop - step)) / (2 * step)
    gds0 = (current(vsg, step) - current(vsg, -step)) / (2 * step)
    conductance = 1 / float(leg["r_poly"][corner, 0, 0, 1])
    a, b = float(leg["a"][corner, 0, 0, 1]), float(leg["b"][corner, 0, 0, 1])

    assert gm < 0 < gds0 < gds
    assert a == pytest.approx(conductance + (gds + gds0) / 2, rel=1e-4)
    assert a - b == pytest.approx(-gm / 2, rel=1e-3)
    assert float(leg["g_channel"][corner, 0, 0, 1]) == pytest.approx((gds + 3 * gds0) / 4, rel=1e-4)
