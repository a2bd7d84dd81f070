# -----------------------------------------------------------------------------
# test_gmid.py                   gm/ID tables, lookups and the table build
# -----------------------------------------------------------------------------

import pickle
import re
from pathlib import Path

import numpy as np
import pytest

from millrace import MillraceError, cli, gmid, passives, spice, sweep, tables

SMALL = gmid.Grid(lengths    = (0.15, 0.3, 0.6, 1.2, 2.0),
                  widths     = (1.0, 2.0),
                  vgs        = gmid.Sweep(0.0, 1.0, 0.1),
                  vds        = gmid.Sweep(0.0, 1.0, 0.25),
                  vsb        = gmid.Sweep(0.0, 0.8, 0.2),
                  noise_vgs  = gmid.Sweep(0.0, 1.0, 0.25),
                  noise_vds  = 0.5,
                  noise_vsb  = 0.0,
                  noise_freq = (1e3, 1e6))


# -----------------------------------------------------------------------------
# Synthetic tables
# -----------------------------------------------------------------------------
# Each quantity is a cubic in every coordinate of the lookup (a logarithm for
# currents and conductances, 1/L for all but the caps), so a correct lookup
# reproduces it between nodes to float32 precision.

def log_id(vgs, vds, vsb, u):
    return -12 + 8 * vgs - 2 * vgs ** 2 + 0.4 * vds - 0.1 * vds ** 2 - 1.5 * vsb + 0.2 * vsb ** 3 + 0.3 * u


def analytic(vgs, vds, vsb, l, w, scale=1.0):
    u = -1 / l
    return {"id":    scale * w * np.exp(log_id(vgs, vds, vsb, u)),
            "gm":    scale * w * np.exp(log_id(vgs, vds, vsb, u) + 2.5 - 0.8 * vgs),
            "gds":   scale * w * np.exp(-14 + 5 * vgs - 0.5 * vds ** 3 + 0.1 * u),
            "gmb":   scale * w * np.exp(-13 + 7 * vgs + 0.2 * vsb ** 2),
            "vth":   0.5 + 0.1 * vsb - 0.02 * vsb ** 2 + 0.03 * u - 0.01 * vds,
            "vdsat": 0.05 + 0.6 * vgs ** 2 - 0.1 * vgs ** 3 + 0.01 * u,
            "cgg":   w * 1e-15 * (1 + 2 * l + 0.5 * vgs ** 3 + 0.2 * vds - 0.1 * vsb ** 2),
            "cgs":   w * 1e-15 * (0.5 + l + 0.3 * vgs ** 2),
            "cgd":   w * 1e-15 * (0.2 + 0.1 * l - 0.05 * vds ** 2),
            "cdd":   w * 1e-15 * (0.8 + 0.2 * l + 0.1 * vds),
            "css":   w * 1e-15 * (0.9 + 0.3 * l - 0.1 * vsb),
            "cjd":   w * 1e-15 * (0.4 - 0.05 * vds + 0.01 * vds ** 2 - 0.03 * vsb),
            "cjs":   w * 1e-15 * (0.4 - 0.04 * vsb + 0.01 * vsb ** 3)}


def analytic_noise(vgs, l, w):
    u = -1 / l
    return (np.exp(-28 - 2 * vgs + 0.5 * vgs ** 2 + 0.4 * u) / w,
            np.exp(-33 - 0.5 * vgs + 0.1 * u) / w)


# The triode block is odd in VDS. id is VDS times an exponential of a cubic,
# and gm, gds and gmb are its exact slopes, as the lookup takes them.

def ratio_exponent(vgs, vds, vsb, u):
    return -9 + 6 * vgs - 1.5 * vgs ** 2 + 0.6 * vds - 2 * vds ** 2 + 3 * vds ** 3 - 0.8 * vsb + 0.3 * u


def analytic_triode(vgs, vds, vsb, l, w):
    u = -1 / l
    exponent = ratio_exponent(vgs, vds, vsb, u)
    slope = 0.6 - 4 * vds + 9 * vds ** 2
    return {"id":  w * vds * np.exp(exponent),
            "gds": w * np.exp(exponent) * (1 + vds * slope),
            "gm":  w * vds * np.exp(exponent) * (6 - 3 * vgs),
            "gmb": w * vds * np.exp(exponent) * 0.8,
            "cgg": w * 1e-15 * (1 + 2 * l + 0.5 * vgs ** 3 + 0.2 * vds ** 2 - 0.1 * vsb),
            "cgs": w * 1e-15 * (0.5 + l + 0.3 * vgs ** 2 - 0.4 * vds),
            "cgd": w * 1e-15 * (0.5 + l + 0.3 * vgs ** 2 + 0.4 * vds - 0.2 * vds ** 3)}


def write(folder, device="nfet_01v8", process="tt", temp=27, grid=SMALL, scale=1.0, gm_id=None):
    """Write a synthetic table; gm_id(vgs) replaces gm by that gm/ID times id."""
    w, l, vsb, vds, vgs = np.meshgrid(grid.widths, grid.lengths, grid.vsb.values,
                                      grid.vds.values, grid.vgs.values, indexing="ij")
    arrays = analytic(vgs, vds, vsb, l, w, scale)
    if gm_id is not None:
        arrays["gm"] = gm_id(vgs) * arrays["id"]
    wn, ln, vn = np.meshgrid(grid.widths, grid.lengths, grid.noise_vgs.values, indexing="ij")
    low, high = analytic_noise(vn, ln, wn)
    triode = None
    if device.startswith("pfet") and grid.triode:
        block = grid.triode
        axes = np.meshgrid(grid.widths, block.lengths, block.vsb.values, block.vds.values, block.vgs.values,
                           indexing="ij")
        w, l, vsb, vds, vgs = axes
        triode = analytic_triode(vgs, vds, vsb, l, w)
    path = Path(folder) / gmid.file_name(device, process, temp)
    gmid.write_table(path, grid, device, process, temp, arrays, {"noise_lo": low, "noise_hi": high}, triode)
    return path


@pytest.fixture
def table(tmp_path):
    write(tmp_path)
    return gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)


# -----------------------------------------------------------------------------
# Interpolation and scaling
# -----------------------------------------------------------------------------

POINT = {"L": 0.42, "W": 2.0, "VGS": 0.537, "VDS": 0.61, "VSB": 0.33}


def expected(name, L, W, VGS, VDS, VSB):
    return analytic(VGS, VDS, VSB, L, W)[name]


@pytest.mark.parametrize("name", ["ID", "GM", "GDS", "GMB", "VTH", "VDSAT", "CGG", "CGS", "CGD", "CDD", "CSS",
                                  "CJD", "CJS"])
def test_lookup_between_nodes_is_exact_on_cubic_data(table, name):
    value = table.lookup(name, **POINT)
    assert value == pytest.approx(expected(name.lower(), **POINT), rel=2e-5)


def test_ratios_between_nodes(table):
    ref = analytic(POINT["VGS"], POINT["VDS"], POINT["VSB"], POINT["L"], POINT["W"])
    assert table.lookup("GM_ID", **POINT) == pytest.approx(ref["gm"] / ref["id"], rel=2e-5)
    assert table.lookup("ID_W", **POINT) == pytest.approx(ref["id"] / POINT["W"], rel=2e-5)
    assert table.lookup("GM_CGG", **POINT) == pytest.approx(ref["gm"] / ref["cgg"], rel=2e-5)
    assert table.lookup("GM_GDS", **POINT) == pytest.approx(ref["gm"] / ref["gds"], rel=2e-5)


def test_curve_over_vgs_at_the_nodes(table):
    curve = table.lookup("GM_ID", L=0.3, W=1.0, VDS=0.5, VSB=0.2)
    vgs = SMALL.vgs.values
    assert curve.shape == vgs.shape
    assert np.allclose(curve, np.exp(2.5 - 0.8 * vgs), rtol=1e-5)


def test_array_of_vgs(table):
    vgs = np.array([0.05, 0.37, 0.91])
    values = table.lookup("ID", L=0.6, W=1.0, VGS=vgs, VDS=0.4, VSB=0.1)
    assert np.allclose(values, expected("id", 0.6, 1.0, vgs, 0.4, 0.1), rtol=2e-5)


def test_finger_count_scales_extensive_quantities_only(table):
    point = dict(POINT)
    for name in ("ID", "GM", "GDS", "GMB", "CGG", "CSS", "CJD", "CJS"):
        assert table.lookup(name, NF=3, **point) == pytest.approx(3 * table.lookup(name, **point), rel=1e-12)
    for name in ("GM_ID", "ID_W", "GM_CGG", "VTH", "VDSAT"):
        assert table.lookup(name, NF=3, **point) == pytest.approx(table.lookup(name, **point), rel=1e-12)
    assert table.lookup("W", NF=3, **point) == pytest.approx(6.0)


def test_finger_width_selects_its_own_table(table):
    narrow = table.lookup("ID", **{**POINT, "W": 1.0})
    wide = table.lookup("ID", **{**POINT, "W": 2.0})
    assert wide == pytest.approx(2 * narrow, rel=1e-5)


@pytest.mark.parametrize("fingers", [0, -2, 1.5, True])
def test_bad_finger_count_fails(table, fingers):
    with pytest.raises(MillraceError, match="finger count"):
        table.lookup("ID", NF=fingers, **POINT)


def test_unknown_quantity_fails(table):
    with pytest.raises(MillraceError, match="unknown table quantity 'FT'"):
        table.lookup("FT", **POINT)


def test_lookup_with_vgs_and_gm_id_fails(table):
    with pytest.raises(MillraceError, match="not both"):
        table.lookup("ID", GM_ID=10, **POINT)


# -----------------------------------------------------------------------------
# VGS for a gm/ID
# -----------------------------------------------------------------------------

def falling(vgs):
    return 30 - 20 * vgs


def hump(vgs):
    return 20 - 60 * vgs + 120 * vgs ** 2 - 70 * vgs ** 3


def test_vgs_for_gm_id(tmp_path):
    write(tmp_path, gm_id=falling)
    table = gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)
    point = dict(L=0.42, VDS=0.61, VSB=0.33)

    assert table.lookup_vgs(GM_ID=20, **point) == pytest.approx(0.5, abs=1e-6)
    assert table.lookup_vgs(GM_ID=17, **point) == pytest.approx(0.65, abs=1e-3)
    assert np.allclose(table.lookup_vgs(GM_ID=[25, 15], **point), [0.25, 0.75], atol=1e-3)
    current = table.lookup("ID", GM_ID=17, **point)
    assert current == pytest.approx(table.lookup("ID", VGS=table.lookup_vgs(GM_ID=17, **point), **point))


def test_vgs_for_gm_id_takes_the_highest_solution(tmp_path):
    write(tmp_path, gm_id=hump)
    table = gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)
    vgs = table.lookup_vgs(GM_ID=12, L=0.3, VDS=0.5, VSB=0)

    assert 0.9 < vgs < 0.95
    assert table.lookup("GM_ID", L=0.3, VDS=0.5, VSB=0, VGS=vgs) == pytest.approx(12, rel=1e-6)


@pytest.mark.parametrize("target", [31, 9.9])
def test_gm_id_off_the_vgs_axis_fails(tmp_path, target):
    write(tmp_path, gm_id=falling)
    table = gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)
    with pytest.raises(MillraceError, match=r"nfet_01v8 tt 27C: GM_ID = .* outside the VGS axis"):
        table.lookup_vgs(GM_ID=target, L=0.3, VDS=0.5, VSB=0)


# -----------------------------------------------------------------------------
# Grid edges
# -----------------------------------------------------------------------------

EDGES = [("VGS", 0.0, 1.0), ("VDS", 0.0, 1.0), ("VSB", 0.0, 0.8), ("L", 0.15, 2.0)]
JUST = 1e-3


@pytest.mark.parametrize("axis, low, high", EDGES)
def test_points_just_inside_each_axis_end(table, axis, low, high):
    for value in (low, low + JUST, high - JUST, high):
        point = {**POINT, axis: value}
        assert np.isfinite(table.lookup("GM_ID", **point))
        assert table.lookup("ID", **point) == pytest.approx(
            expected("id", point["L"], point["W"], point["VGS"], point["VDS"], point["VSB"]), rel=2e-5)


@pytest.mark.parametrize("axis, low, high", EDGES)
def test_points_just_past_each_axis_end_fail(table, axis, low, high):
    for value in (low - JUST, high + JUST):
        with pytest.raises(MillraceError, match=rf"nfet_01v8 tt 27C: {axis} = .* outside the table grid"):
            table.lookup("GM_ID", **{**POINT, axis: value})


def test_finger_widths_of_the_set_pass(table):
    for width in (1.0, 2.0):
        assert table.lookup("ID_W", **{**POINT, "W": width}) > 0


@pytest.mark.parametrize("width", [1.0 - JUST, 1.5, 2.0 + JUST])
def test_finger_width_off_the_set_fails(table, width):
    with pytest.raises(MillraceError, match=r"nfet_01v8 tt 27C: finger width W = .* not in the table"):
        table.lookup("ID", **{**POINT, "W": width})


def test_noise_grid_edges(table):
    assert table.noise(L=0.3, VGS=1.0)[0] > 0
    with pytest.raises(MillraceError, match=r"nfet_01v8 tt 27C: VGS of the noise grid = 1.001"):
        table.noise(L=0.3, VGS=1.0 + JUST)
    with pytest.raises(MillraceError, match=r"nfet_01v8 tt 27C: L = 0.149"):
        table.noise(L=0.15 - JUST, VGS=0.5)


def test_ratio_at_zero_current_fails(tmp_path):
    path = write(tmp_path)
    arrays = {name: np.load(path)[name] for name in gmid.QUANTITIES}
    arrays["id"][:, :, :, 0, :] = 0
    noise = {name: np.load(path)[name] for name in ("noise_lo", "noise_hi")}
    gmid.write_table(path, SMALL, "nfet_01v8", "tt", 27, arrays, noise)
    table = gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)
    with pytest.raises(MillraceError, match="GM_ID is undefined where ID is zero"):
        table.lookup("GM_ID", **{**POINT, "VDS": 0.0})


# -----------------------------------------------------------------------------
# Triode block
# -----------------------------------------------------------------------------

BLOCK = gmid.Grid(**{**SMALL.__dict__,
                     "triode": gmid.Triode(lengths=(0.15, 0.3, 0.6),
                                           vgs=gmid.Sweep(0.0, 1.0, 0.1),
                                           vds=gmid.Sweep(-0.2, 0.2, 0.05),
                                           vsb=gmid.Sweep(-0.2, 0.2, 0.1))})


@pytest.fixture
def pfet(tmp_path):
    write(tmp_path, device="pfet_01v8", grid=BLOCK)
    return gmid.load("pfet_01v8", "tt", 27, folder=tmp_path, grid=BLOCK)


TRIODE_POINT = {"L": 0.42, "W": 2.0, "VGS": 0.537, "VSB": -0.13}


def triode_expected(name, L, W, VGS, VDS, VSB):
    return analytic_triode(VGS, VDS, VSB, L, W)[name]


@pytest.mark.parametrize("vds", [-0.17, -0.13, -0.03, -0.005, 0.0, 0.005, 0.03, 0.13, 0.17])
@pytest.mark.parametrize("name", ["ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD"])
def test_triode_between_nodes_is_exact_on_cubic_data(pfet, name, vds):
    point = {**TRIODE_POINT, "VDS": vds}
    assert pfet.triode(name, **point) == pytest.approx(triode_expected(name.lower(), **point), rel=2e-5, abs=1e-30)


def test_triode_current_changes_sign_with_vds(pfet):
    for name in ("ID", "GM", "GMB"):
        assert pfet.triode(name, **TRIODE_POINT, VDS=0.0) == 0.0
        assert pfet.triode(name, **TRIODE_POINT, VDS=-0.001) < 0 < pfet.triode(name, **TRIODE_POINT, VDS=0.001)
    assert pfet.triode("GDS", **TRIODE_POINT, VDS=0.0) == pytest.approx(
        triode_expected("gds", **TRIODE_POINT, VDS=0.0), rel=2e-5)


def test_triode_sides_of_zero_vds_are_interpolated_apart(tmp_path):
    # A kink of id / VDS at 0 V, as BSIM4 has, must not leak into the other side.
    path = write(tmp_path, device="pfet_01v8", grid=BLOCK)
    fields = dict(np.load(path))
    vds = BLOCK.triode.vds.values
    fields["triode_id"] = fields["triode_id"] * (1 + 0.5 * np.abs(vds))[:, None]
    np.savez(path, **fields)
    pfet = gmid.load("pfet_01v8", "tt", 27, folder=tmp_path, grid=BLOCK)
    for vds in (-0.03, 0.0, 0.03):
        point = {**TRIODE_POINT, "VDS": vds}
        assert pfet.triode("ID", **point) == pytest.approx(
            triode_expected("id", **point) * (1 + 0.5 * abs(vds)), rel=2e-5, abs=1e-30)


@pytest.mark.parametrize("vds", [-0.2, -0.17, -0.03, 0.0, 0.03, 0.2])
def test_triode_slopes_are_those_of_the_current(pfet, vds):
    point = {**TRIODE_POINT, "VDS": vds}
    step = 1e-5
    for name, axis, sign in (("GDS", "VDS", 1), ("GM", "VGS", 1), ("GMB", "VSB", -1)):
        low = {**point, axis: point[axis] - step} if point[axis] - step >= -0.2 else point
        high = {**point, axis: point[axis] + step} if point[axis] + step <= 0.2 else point
        slope = (pfet.triode("ID", **high) - pfet.triode("ID", **low)) / (high[axis] - low[axis])
        assert pfet.triode(name, **point) == pytest.approx(sign * slope, rel=1e-4, abs=1e-18), name


def test_triode_on_the_nodes(pfet):
    for vds in (-0.2, -0.05, 0.05, 0.2):
        point = {"L": 0.3, "W": 1.0, "VGS": 0.4, "VDS": vds, "VSB": 0.1}
        for name in ("ID", "GM", "CGS"):
            assert pfet.triode(name, **point) == pytest.approx(triode_expected(name.lower(), **point), rel=2e-6)


def test_triode_fingers_ratios_and_vgs_arrays(pfet):
    point = {**TRIODE_POINT, "VDS": -0.13}
    assert pfet.triode("GDS", NF=3, **point) == pytest.approx(3 * pfet.triode("GDS", **point), rel=1e-12)
    ratio = triode_expected("gm", **point) / triode_expected("id", **point)
    assert pfet.triode("GM_ID", NF=3, **point) == pytest.approx(ratio, rel=5e-5)
    vgs = np.array([0.05, 0.37, 0.91])
    values = pfet.triode("ID", **{**point, "VGS": vgs})
    assert np.allclose(values, triode_expected("id", point["L"], point["W"], vgs, -0.13, point["VSB"]), rtol=2e-5)


def test_main_grid_lookup_of_a_block_table_is_unchanged(pfet, table):
    assert pfet.lookup("ID", **POINT) == pytest.approx(table.lookup("ID", **POINT), rel=1e-12)


BLOCK_EDGES = [("VGS", 0.0, 1.0), ("VDS", -0.2, 0.2), ("VSB", -0.2, 0.2), ("L", 0.15, 0.6)]


@pytest.mark.parametrize("axis, low, high", BLOCK_EDGES)
def test_triode_points_just_inside_each_block_end(pfet, axis, low, high):
    for value in (low, low + JUST, high - JUST, high):
        point = {**TRIODE_POINT, "VDS": -0.07, axis: value}
        assert np.isfinite(pfet.triode("GDS", **point))


@pytest.mark.parametrize("axis, low, high", BLOCK_EDGES)
def test_triode_points_just_past_each_block_end_fail(pfet, axis, low, high):
    for value in (low - JUST, high + JUST):
        with pytest.raises(MillraceError, match=rf"pfet_01v8 tt 27C: {axis} = .* outside the triode block"):
            pfet.triode("ID", **{**TRIODE_POINT, "VDS": -0.07, axis: value})


def test_triode_width_off_the_set_fails(pfet):
    with pytest.raises(MillraceError, match=r"pfet_01v8 tt 27C: finger width W = 3 um is not in the table"):
        pfet.triode("ID", **{**TRIODE_POINT, "VDS": 0.1, "W": 3.0})


def test_triode_of_an_nfet_table_fails(tmp_path):
    write(tmp_path, device="nfet_01v8", grid=BLOCK)
    nfet = gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=BLOCK)
    with pytest.raises(MillraceError, match=r"nfet_01v8 tt 27C: only the pfet tables hold a triode block"):
        nfet.triode("ID", **TRIODE_POINT, VDS=0.1)


def test_unknown_triode_quantity_fails(pfet):
    with pytest.raises(MillraceError, match="unknown triode quantity 'VTH'"):
        pfet.triode("VTH", **TRIODE_POINT, VDS=0.1)


def test_pfet_table_without_its_block_is_stale(tmp_path):
    write(tmp_path, device="pfet_01v8", grid=SMALL)
    with pytest.raises(MillraceError, match=r"pfet_01v8_tt_27C.npz has no 'triode_cgd'; build the tables"):
        gmid.load("pfet_01v8", "tt", 27, folder=tmp_path, grid=BLOCK)


def test_pfet_table_of_another_block_is_stale(tmp_path):
    other = gmid.Grid(**{**BLOCK.__dict__, "triode": gmid.Triode(BLOCK.triode.lengths, BLOCK.triode.vgs,
                                                                 gmid.Sweep(-0.2, 0.2, 0.1), BLOCK.triode.vsb)})
    write(tmp_path, device="pfet_01v8", grid=other)
    with pytest.raises(MillraceError, match=r"another triode block \(VDS differs\); build the tables"):
        gmid.load("pfet_01v8", "tt", 27, folder=tmp_path, grid=BLOCK)


def test_damaged_triode_block_is_stale(tmp_path):
    path = write(tmp_path, device="pfet_01v8", grid=BLOCK)
    fields = {key: np.load(path)[key] for key in np.load(path).files}
    fields["triode_id"] = fields["triode_id"][:, :, :, :-1]
    np.savez(path, **fields)
    with pytest.raises(MillraceError, match=r"holds 'triode_id' of shape .* where the triode block needs"):
        gmid.load("pfet_01v8", "tt", 27, folder=tmp_path, grid=BLOCK)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_noise_between_nodes(table):
    low, high = table.noise(L=0.42, VGS=0.37, W=2.0)
    ref_low, ref_high = analytic_noise(0.37, 0.42, 2.0)
    assert low == pytest.approx(ref_low, rel=2e-5)
    assert high == pytest.approx(ref_high, rel=2e-5)


def test_noise_terms_and_finger_count(table):
    ref_low, ref_high = analytic_noise(0.6, 0.42, 2.0)
    flicker = (ref_low - ref_high) / (1e-3 - 1e-6)
    thermal, coefficient = table.noise_terms(L=0.42, VGS=0.6, W=2.0)
    assert coefficient == pytest.approx(flicker, rel=1e-4)
    assert thermal == pytest.approx(ref_high - flicker * 1e-6, rel=1e-3)
    assert thermal + coefficient / 1e3 == pytest.approx(ref_low, rel=1e-4)

    four = table.noise(L=0.42, VGS=0.6, W=2.0, NF=4)
    one = table.noise(L=0.42, VGS=0.6, W=2.0, NF=1)
    assert four == pytest.approx((one[0] / 4, one[1] / 4), rel=1e-12)


# -----------------------------------------------------------------------------
# Loading and corners
# -----------------------------------------------------------------------------

def test_missing_table_names_the_rebuild(tmp_path):
    command = re.escape(f"`millrace tables --if-stale --out {tmp_path}`")
    with pytest.raises(MillraceError, match=r"nfet_01v8_tt_27C.npz is missing; build the tables with " + command):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)


def test_truncated_table_names_the_rebuild(tmp_path):
    path = write(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(MillraceError, match=r"is damaged .*; build the tables with `millrace tables"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)


@pytest.mark.parametrize("change, axis", [
    ({"vds": gmid.Sweep(0.0, 1.0, 0.5)}, "VDS"),
    ({"vsb": gmid.Sweep(0.0, 1.2, 0.3)}, "VSB"),
    ({"lengths": (0.15, 0.3, 0.6, 1.0, 2.0)}, "L"),
    ({"noise_vds": 0.9}, "NOISE_BIAS"),
])
def test_table_of_another_grid_names_the_rebuild(tmp_path, change, axis):
    other = gmid.Grid(**{**SMALL.__dict__, **change})
    write(tmp_path, grid=other)
    with pytest.raises(MillraceError, match=rf"another grid \({axis} differs\); build the tables with"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)


def test_table_of_the_former_format_is_stale(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "FORMAT", 1)
    write_every_table(tmp_path)
    monkeypatch.undo()
    with pytest.raises(MillraceError, match=r"is of format 1, not 2; build the tables with"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)
    assert len(tables.stale_tables(tmp_path, grid=SMALL)) == 18


def test_table_without_junction_caps_is_stale(tmp_path):
    path = write(tmp_path)
    fields = {key: np.load(path)[key] for key in np.load(path).files if key != "cjd"}
    np.savez(path, **fields)
    with pytest.raises(MillraceError, match=r"has no 'cjd'; build the tables"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)


def test_table_of_another_device_names_the_rebuild(tmp_path):
    write(tmp_path, device="pfet_01v8")
    (tmp_path / gmid.file_name("pfet_01v8", "tt", 27)).rename(tmp_path / gmid.file_name("nfet_01v8", "tt", 27))
    with pytest.raises(MillraceError, match=r"holds pfet_01v8 tt 27C.*`millrace tables"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL)


def test_rebuilt_table_is_read_again(tmp_path):
    write(tmp_path)
    first = gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL).lookup("ID", **POINT)
    write(tmp_path, scale=3.0)
    second = gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=SMALL).lookup("ID", **POINT)
    assert second == pytest.approx(3 * first, rel=1e-5)


def test_table_survives_a_trip_to_a_worker(table):
    copy = pickle.loads(pickle.dumps(table))
    assert copy.label == table.label
    assert copy.lookup("GM_ID", **POINT) == table.lookup("GM_ID", **POINT)


@pytest.mark.parametrize("process, nfet, pfet", [("sf", "ff", "ss"), ("fs", "ss", "ff"), ("tt", "tt", "tt")])
def test_named_corner_uses_the_crossed_tables(tmp_path, process, nfet, pfet):
    for device in gmid.DEVICES:
        for own in ("tt", "ss", "ff"):
            write(tmp_path, device=device, process=own, temp=85)
    assert gmid.corner("nfet_01v8", process, 85, folder=tmp_path, grid=SMALL).process == nfet
    assert gmid.corner("pfet_01v8", process, 85, folder=tmp_path, grid=SMALL).process == pfet


def crossing_deck(process):
    lines = [f"* drain currents at {process}", f'.lib "{spice.kit_library()}" {process}', ".temp 27",
             "vn dn 0 0.9", "xn dn dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1",
             "vp dp 0 -0.9", "xp dp dp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1",
             ".control", "op", "let idn = -i(vn)", "let idp = i(vp)", "print idn idp", ".endc", ".end", ""]
    return spice.Job(f"crossing-{process}", "\n".join(lines), values=("idn", "idp"))


def test_crossed_corners_follow_the_kit_simulation(tmp_path):
    # A crossed corner is taken from the table whose drain current lies
    # nearer to the one that ngspice gives at that corner.
    processes = ("ss", "ff", "sf", "fs")
    results = spice.run_all([crossing_deck(process) for process in processes], folder=tmp_path)
    current = {process: result.values for process, result in zip(processes, results)}
    for process in ("sf", "fs"):
        for device, name in (("nfet_01v8", "idn"), ("pfet_01v8", "idp")):
            nearest = min(("ss", "ff"), key=lambda own: abs(current[own][name] - current[process][name]))
            assert gmid.CROSSED[process][device] == nearest, (process, device, current)


def test_unknown_corner_temperature_or_device_fails(tmp_path):
    write(tmp_path)
    with pytest.raises(MillraceError, match="process 'hh'"):
        gmid.corner("nfet_01v8", "hh", 27, folder=tmp_path, grid=SMALL)
    with pytest.raises(MillraceError, match="temperature 30 C"):
        gmid.corner("nfet_01v8", "tt", 30, folder=tmp_path, grid=SMALL)
    with pytest.raises(MillraceError, match="device 'nfet_03v3'"):
        gmid.corner("nfet_03v3", "sf", 27, folder=tmp_path, grid=SMALL)


# -----------------------------------------------------------------------------
# Decks and conversion
# -----------------------------------------------------------------------------

def test_deck_sweeps_every_geometry_in_one_run():
    text = gmid.deck("pfet_01v8", "ss", -40, library="kit/sky130.lib.spice")
    lines = text.splitlines()

    assert lines[0].startswith("* gm/ID sweep")
    assert '.lib "kit/sky130.lib.spice" ss' in lines and ".temp -40" in lines
    assert {"vgs 0 g dc 0 ac 1", "vds 0 d dc 0", "vsb b 0 dc 0"} <= set(lines)
    assert sum(line.startswith("xg") for line in lines) == 24
    assert "xg23 d23 g 0 b sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1" in text
    assert lines.count("dc vgs 0 2 0.025 vds 0 2 0.05") == 7
    assert [line for line in lines if line.startswith("alter vsb")][:7] == \
        [f"alter vsb dc = {value:g}" for value in (0, 0.2, 0.4, 0.6, 0.8, 1, 1.2)]
    assert sum(line.startswith("noise v(n") for line in lines) == 24 * 21
    assert len(gmid.noise_names()) == 24 * 21 * 3


def test_nfet_deck_keeps_the_sources_upright():
    lines = gmid.deck("nfet_01v8", "tt", 27, library="kit/sky130.lib.spice").splitlines()
    assert {"vgs g 0 dc 0 ac 1", "vds d 0 dc 0", "vsb 0 b dc 0"} <= set(lines)
    assert not any("triode" in line or "vds -0.2" in line for line in lines)
    assert gmid.raw_names("nfet_01v8") == tuple(f"vsb{step}.raw" for step in range(7))


def test_pfet_deck_sweeps_the_triode_block():
    lines = gmid.deck("pfet_01v8", "tt", 27, library="kit/sky130.lib.spice").splitlines()
    assert lines.count("dc vgs 0 2 0.025 vds -0.2 0.2 0.01") == 5
    assert [line for line in lines if line.startswith("alter vsb")][7:12] == \
        [f"alter vsb dc = {value:g}" for value in (-0.2, -0.1, 0, 0.1, 0.2)]
    sensed = next(line for line in lines if line.startswith("save v(d) i(vsense"))
    assert sensed.split()[2:] == [f"i(vsense{8 * width + length})" for width in range(3) for length in range(5)]
    assert gmid.raw_names("pfet_01v8")[7:] == tuple(f"triode{step}.raw" for step in range(5))
    assert lines.index("write triode4.raw") < next(n for n, line in enumerate(lines) if line.startswith("noise"))


TINY = gmid.Grid(lengths=(0.15, 0.3), widths=(1.0, 2.0), vgs=gmid.Sweep(0.0, 0.2, 0.1),
                 vds=gmid.Sweep(0.0, 0.5, 0.25), vsb=gmid.Sweep(0.0, 0.2, 0.2),
                 noise_vgs=gmid.Sweep(0.0, 1.0, 0.5), noise_vds=0.5, noise_vsb=0.0, noise_freq=(1e3, 1e6))


def fake_result(tmp_path, device="nfet_01v8", swap=False, sign=1.0):
    """A run result of TINY whose every value encodes its own place in the grid."""
    count_w, count_l, count_vsb, count_vds, count_vgs = TINY.shape()
    vgs = np.tile(TINY.vgs.values, count_vds)
    vds = np.repeat(TINY.vds.values, count_vgs)
    raws = {}
    for step in range(count_vsb):
        names, columns = ["v(v-sweep)", "v(d)"], [vds if swap else vgs, -vds]
        for index in range(count_w * count_l):
            for position, name in enumerate(gmid.SAVED):
                base = f"@m.xg{index}.msky130_fd_pr__{device}[{name}]"
                names.append({"id": f"i({base})", "vth": f"v({base})"}.get(name, base))
                columns.append(sign * (1 + position + 100 * index + 10000 * step + 1e6 * vds + 1e7 * vgs))
        path = tmp_path / f"vsb{step}.raw"
        path.write_bytes(b"")
        raws[path.name] = spice.Raw(path, "DC transfer characteristic", names, np.column_stack(columns))
    values = {name: 1e-8 * (1 + number) for number, name in enumerate(gmid.noise_names(TINY))}
    return spice.Result(tmp_path, tmp_path / "ngspice.log", values, raws)


def fake_job(tmp_path, device="nfet_01v8"):
    return spice.Job(name="fake", deck="", meta={"device": device, "process": "tt", "temp": 27, "grid": TINY,
                                                 "target": str(tmp_path / gmid.file_name(device, "tt", 27))})


def test_conversion_places_every_point(tmp_path):
    result = fake_result(tmp_path)
    gmid.convert(fake_job(tmp_path), result)
    table = gmid.load("nfet_01v8", "tt", 27, folder=tmp_path, grid=TINY)

    position = {name: index + 1 for index, name in enumerate(gmid.SAVED)}
    for iw, il, step, ivds, ivgs in [(0, 0, 0, 0, 0), (1, 0, 1, 2, 1), (0, 1, 1, 1, 2), (1, 1, 0, 2, 2)]:
        base = 100 * (iw * 2 + il) + 10000 * step + 1e6 * TINY.vds.values[ivds] + 1e7 * TINY.vgs.values[ivgs]

        def saved(name):
            return base + position[name]
        assert table.array("id")[iw, il, step, ivds, ivgs] == pytest.approx(saved("id"), rel=1e-6)
        assert table.array("gmb")[iw, il, step, ivds, ivgs] == pytest.approx(saved("gmbs"), rel=1e-6)
        assert table.array("cgg")[iw, il, step, ivds, ivgs] == pytest.approx(
            saved("cgg") + saved("cgso") + saved("cgdo"), rel=1e-6)
        assert table.array("cgd")[iw, il, step, ivds, ivgs] == pytest.approx(saved("cgdo") - saved("cgd"), rel=1e-6)
        assert table.array("css")[iw, il, step, ivds, ivgs] == pytest.approx(
            saved("css") + saved("cgso") + saved("capbs"), rel=1e-6)
        assert table.array("cjd")[iw, il, step, ivds, ivgs] == pytest.approx(saved("capbd"), rel=1e-6)
        assert table.array("cjs")[iw, il, step, ivds, ivgs] == pytest.approx(saved("capbs"), rel=1e-6)

    assert table.array("noise_lo")[1, 0, 2] == pytest.approx(result.values["nz2_2_lo"] ** 2, rel=1e-6)
    assert not any(raw.path.exists() for raw in result.raws.values())


TINY_BLOCK = gmid.Grid(**{**TINY.__dict__, "triode": gmid.Triode(lengths=(0.3,), vgs=gmid.Sweep(0.0, 0.2, 0.1),
                                                                  vds=gmid.Sweep(-0.1, 0.1, 0.1),
                                                                  vsb=gmid.Sweep(-0.1, 0.1, 0.1))})


def reported(name, index, step, vds, vgs):
    """What the fake run reports: positive, like BSIM4 in either mode."""
    position = gmid.TRIODE_SAVED.index(name)
    return 1e-6 * (1 + position + 10 * index + 100 * step) * (1 + np.abs(vds) + vgs)


def add_triode(result, terminal=1.0):
    block = TINY_BLOCK.triode
    count_vds, count_vgs = len(block.vds.values), len(block.vgs.values)
    vgs = np.tile(block.vgs.values, count_vds)
    vds = np.repeat(block.vds.values, count_vgs)
    for step in range(len(block.vsb.values)):
        names, columns = ["v(v-sweep)", "v(d)"], [vgs, -vds]
        for index, _, _ in gmid._triode_instances(TINY_BLOCK):
            base = f"@m.xg{index}.msky130_fd_pr__pfet_01v8"
            for name in gmid.TRIODE_SAVED:
                names.append(f"i({base}[id])" if name == "id" else f"{base}[{name}]")
                columns.append(reported(name, index, step, vds, vgs))
            names.append(f"i(vsense{index})")
            columns.append(-terminal * np.where(vds < 0, -1, 1) * reported("id", index, step, vds, vgs))
        path = result.folder / f"triode{step}.raw"
        path.write_bytes(b"")
        result.raws[path.name] = spice.Raw(path, "DC transfer characteristic", names, np.column_stack(columns))
    return result


def block_job(tmp_path):
    job = fake_job(tmp_path, "pfet_01v8")
    job.meta["grid"] = TINY_BLOCK
    return job


def test_conversion_turns_the_reverse_mode_back(tmp_path):
    gmid.convert(block_job(tmp_path), add_triode(fake_result(tmp_path, "pfet_01v8")))
    table = gmid.load("pfet_01v8", "tt", 27, folder=tmp_path, grid=TINY_BLOCK)
    index = 1                                    # W = 1 um, L = 0.3 um
    for step, ivds, ivgs in [(0, 0, 1), (2, 0, 2), (1, 1, 1), (1, 2, 2)]:
        vds, vgs = TINY_BLOCK.triode.vds.values[ivds], TINY_BLOCK.triode.vgs.values[ivgs]

        def value(name):
            return reported(name, index, step, vds, vgs)
        sign = -1 if vds < 0 else 1
        stored = {name: table.array(f"triode_{name}")[0, 0, step, ivds, ivgs] for name in gmid.TRIODE}
        assert stored["id"] == pytest.approx(sign * value("id"), rel=1e-6)
        assert stored["gm"] == pytest.approx(sign * value("gm"), rel=1e-6)
        assert stored["gmb"] == pytest.approx(sign * value("gmbs"), rel=1e-6)
        gds = value("gm") + value("gds") + value("gmbs") if vds < 0 else value("gds")
        assert stored["gds"] == pytest.approx(gds, rel=1e-6)
        assert stored["cgg"] == pytest.approx(value("cgg") + value("cgso") + value("cgdo"), rel=1e-6)
        source, drain = ("cgd", "cgs") if vds < 0 else ("cgs", "cgd")
        assert stored["cgs"] == pytest.approx(value("cgso") - value(source), rel=1e-6)
        assert stored["cgd"] == pytest.approx(value("cgdo") - value(drain), rel=1e-6)


def test_conversion_of_a_triode_current_against_its_terminal_fails(tmp_path):
    with pytest.raises(MillraceError, match="triode id of geometry 1 differs from its drain current"):
        gmid.convert(block_job(tmp_path), add_triode(fake_result(tmp_path, "pfet_01v8"), terminal=-1.0))


def test_conversion_of_a_swapped_sweep_fails(tmp_path):
    with pytest.raises(MillraceError, match="sweep points differ"):
        gmid.convert(fake_job(tmp_path), fake_result(tmp_path, swap=True))


def test_conversion_of_negative_currents_fails(tmp_path):
    with pytest.raises(MillraceError, match="id is not positive"):
        gmid.convert(fake_job(tmp_path, "pfet_01v8"), fake_result(tmp_path, "pfet_01v8", sign=-1.0))


def test_table_command_fails_cleanly_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["tables", "--out", str(tmp_path), "--jobs", "2"]) == 2
    assert "kit 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_table_command_rejects_a_bad_job_count(tmp_path, capsys):
    assert cli.main(["tables", "--out", str(tmp_path), "--jobs", "0"]) == 2
    assert "job count" in capsys.readouterr().err


def test_rebuild_of_stale_tables_reports_what_it_does(tmp_path, monkeypatch, capsys):
    built = []
    monkeypatch.setattr(tables, "build_tables", lambda out, jobs=None: built.append(out))
    assert cli.main(["tables", "--if-stale", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert built == [str(tmp_path)]
    assert f"tables: building every table in {tmp_path} again, as 19 are missing or stale (first: " in printed
    assert "build the tables with" not in printed and "make tables" not in printed


def test_table_build_prints_one_progress_line_a_run(tmp_path, monkeypatch, capsys):
    def run_all(job_list, jobs=None, folder=None, convert=None, progress=None):
        for done, job in enumerate(job_list, start=1):
            progress(done, len(job_list), job)
        raise MillraceError("fake pool stops after its runs")

    monkeypatch.setattr(spice, "run_all", run_all)
    assert cli.main(["tables", "--out", str(tmp_path / "tables"), "--jobs", "2"]) == 2
    lines = capsys.readouterr().out.splitlines()
    total = int(re.match(r"tables: (\d+) ngspice runs, 2 at a time$", lines[0])[1])
    found = [re.match(r"tables: (\S+) done, (\d+) of (\d+) runs, (\d+) left, \d+ s$", line) for line in lines[1:]]
    assert total == len(gmid.DEVICES) * len(gmid.PROCESSES) * len(gmid.TEMPS) + len(passives.jobs())
    assert all(found) and len(found) == total
    assert [(int(match[2]), int(match[3]), int(match[4])) for match in found] == \
        [(done, total, total - done) for done in range(1, total + 1)]
    assert len({match[1] for match in found}) == total


# -----------------------------------------------------------------------------
# Built tables against direct ngspice runs
# -----------------------------------------------------------------------------
# These need the tables in build/gmid, which CI builds before the tests.

def require_tables():
    names = [gmid.file_name(device, process, temp)
             for device in gmid.DEVICES for process in gmid.PROCESSES for temp in gmid.TEMPS]
    missing = [name for name in names if not (gmid.FOLDER / name).is_file()]
    if missing:
        pytest.fail(f"{len(missing)} of {len(names)} gm/ID tables are missing from build/gmid "
                    f"(first {missing[0]}); build them with `make tables` before the tests", pytrace=False)


# Every bias is between grid nodes: VGS halfway between 25 mV nodes, VDS
# halfway between 50 mV nodes and VSB halfway between 0.2 V nodes.
ON_LENGTH  = [("nfet_01v8", 0.15, 2.0, 0.7125, 0.925, 0.3), ("pfet_01v8", 0.15, 2.0, 0.7125, 0.925, 0.3)]
OFF_LENGTH = [("nfet_01v8", 0.3, 2.0, 0.7125, 0.925, 0.3), ("pfet_01v8", 0.3, 2.0, 0.8125, 0.925, 0.3)]
NOISE      = [("nfet_01v8", 0.15, 2.0, 0.75), ("pfet_01v8", 0.15, 2.0, 0.75)]
OP         = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth")


def direct_deck(points, noise):
    lines = ["* direct operating points and noise", f'.lib "{spice.kit_library()}" tt', ".temp 27"]
    for index, (device, l, w, vgs, vds, vsb) in enumerate(points):
        sign = -1 if device.startswith("pfet") else 1
        lines += [f"vg{index} g{index} 0 {sign * vgs:g}", f"vd{index} d{index} 0 {sign * vds:g}",
                  f"vb{index} b{index} 0 {-sign * vsb:g}",
                  f"xm{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device} w={w:g} l={l:g} nf=1 "
                  f"ad={w * 0.29:g} as={w * 0.29:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}"]
    for index, (device, l, w, vgs) in enumerate(noise):
        sign = -1 if device.startswith("pfet") else 1
        lines += [f"vng{index} ng{index} 0 dc {sign * vgs:g} ac 1", f"vnd{index} nd{index} 0 {sign * 0.9:g}",
                  f"xn{index} ne{index} ng{index} 0 0 sky130_fd_pr__{device} w={w:g} l={l:g} nf=1 "
                  f"ad={w * 0.29:g} as={w * 0.29:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}",
                  f"vns{index} nd{index} ne{index} 0", f"hn{index} nout{index} 0 vns{index} 1"]
    lines += [".control", "op"]
    names = []
    for index, point in enumerate(points):
        for name in OP:
            lines.append(f"let p{index}_{name} = @m.xm{index}.msky130_fd_pr__{point[0]}[{name}]")
            names.append(f"p{index}_{name}")
        lines.append("print " + " ".join(f"p{index}_{name}" for name in OP))
    for index in range(len(noise)):
        lines += [f"noise v(nout{index}) vng{index} lin 2 1e3 1e6", "setplot noise1",
                  f"let n{index}_lo = inoise_spectrum[0]", f"let n{index}_hi = inoise_spectrum[1]",
                  f"print n{index}_lo n{index}_hi", "destroy all"]
        names += [f"n{index}_lo", f"n{index}_hi"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tuple(names)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    deck, names = direct_deck(ON_LENGTH + OFF_LENGTH, NOISE)
    return spice.run(spice.Job("direct", deck, values=names), folder=tmp_path_factory.mktemp("direct")).values


def compare(points, offset, values, tolerance):
    require_tables()
    for index, (device, l, w, vgs, vds, vsb) in enumerate(points, start=offset):
        table = gmid.load(device, "tt", 27)
        op = {name: values[f"p{index}_{name}"] for name in OP}
        cgg = op["cgg"] + op["cgso"] + op["cgdo"]
        reference = {"ID_W": op["id"] / w, "GM_ID": op["gm"] / op["id"], "GM_GDS": op["gm"] / op["gds"],
                     "GM_CGG": op["gm"] / cgg, "VTH": op["vth"]}
        for name, value in reference.items():
            looked_up = table.lookup(name, L=l, W=w, VGS=vgs, VDS=vds, VSB=vsb)
            assert looked_up == pytest.approx(value, rel=tolerance), f"{device} L={l} {name}"


def test_every_built_table_matches_the_grid():
    require_tables()
    for device in gmid.DEVICES:
        for process in gmid.PROCESSES:
            for temp in gmid.TEMPS:
                assert gmid.load(device, process, temp).label == f"{device} {process} {temp}C"


def test_lookup_between_voltage_nodes_matches_ngspice(direct):
    # Measured within 0.05%. 1% still fails a swapped VDS and VSB (4.7% on
    # gm/ID of the pfet, 26% of the nfet) and any factor of 2.
    compare(ON_LENGTH, 0, direct, 0.01)


def test_lookup_between_length_nodes_matches_ngspice(direct):
    # The kit's length bins bend VT and the current steeply between 0.25 and
    # 0.35 um, measured within 4.5% on ID/W and gm/Cgg. 8% still fails a
    # factor of 2.
    compare(OFF_LENGTH, len(ON_LENGTH), direct, 0.08)


def test_noise_between_vgs_nodes_matches_ngspice(direct):
    # Measured within 2.1%, at VGS halfway between the 0.1 V noise nodes.
    require_tables()
    for index, (device, l, w, vgs) in enumerate(NOISE):
        low, high = gmid.load(device, "tt", 27).noise(L=l, VGS=vgs, W=w)[:2]
        assert low == pytest.approx(direct[f"n{index}_lo"] ** 2, rel=0.05)
        assert high == pytest.approx(direct[f"n{index}_hi"] ** 2, rel=0.05)


# One pfet in reverse mode, with VGS, VDS and VSB each halfway between block
# nodes, and the drain current read at three drain voltages 1 mV apart.
REVERSE = {"L": 0.25, "W": 2.0, "VGS": 1.2125, "VDS": -0.125, "VSB": -0.15}


def reverse_deck(point):
    lines = ["* pfet triode block point in reverse mode", f'.lib "{spice.kit_library()}" tt', ".temp 27",
             f"vg g 0 {-point['VGS']:g}", f"vd d 0 {-point['VDS']:g}", f"vb b 0 {point['VSB']:g}",
             f"xm d g 0 b sky130_fd_pr__pfet_01v8 w={point['W']:g} l={point['L']:g} nf=1",
             ".control", "set numdgt=10",
             f"dc vd {-point['VDS'] - 1e-3:g} {-point['VDS'] + 1e-3:g} 1e-3",
             "let idrain = i(vd)[1]", "let gdrain = (i(vd)[0] - i(vd)[2]) / 2e-3",
             "print idrain gdrain", ".endc", ".end", ""]
    return spice.Job("reverse", "\n".join(lines), values=("idrain", "gdrain"))


def test_triode_block_matches_ngspice_in_reverse_mode(tmp_path):
    # Measured within 0.001% on both. 0.1% still fails a swapped sign, any
    # factor of 2 and BSIM4's own gds between the internal nodes, which lies
    # 3 to 5% above the terminal slope.
    require_tables()
    values = spice.run(reverse_deck(REVERSE), folder=tmp_path).values
    table = gmid.load("pfet_01v8", "tt", 27)
    current = table.triode("ID", **REVERSE)
    assert current < 0
    assert current == pytest.approx(values["idrain"], rel=1e-3)
    assert table.triode("GDS", **REVERSE) == pytest.approx(values["gdrain"], rel=1e-3)


# -----------------------------------------------------------------------------
# Stale tables
# -----------------------------------------------------------------------------

def write_every_table(folder):
    for device in gmid.DEVICES:
        for process in gmid.PROCESSES:
            for temp in gmid.TEMPS:
                write(folder, device, process, temp)
    grid = passives.GRID
    passives.write(Path(folder) / passives.FILE, np.ones(grid.resistance_shape()),
                   np.ones(grid.capacitance_shape()), grid)


def test_complete_folder_is_not_stale(tmp_path):
    write_every_table(tmp_path)
    assert tables.stale_tables(tmp_path, grid=SMALL) == []


def test_missing_and_truncated_tables_are_stale(tmp_path):
    write_every_table(tmp_path)
    (tmp_path / gmid.file_name("pfet_01v8", "ff", -40)).unlink()
    truncated = tmp_path / gmid.file_name("nfet_01v8", "ss", 85)
    truncated.write_bytes(truncated.read_bytes()[:1000])
    problems = tables.stale_tables(tmp_path, grid=SMALL)
    assert len(problems) == 2
    assert any("pfet_01v8_ff_-40C" in problem and "missing" in problem for problem in problems)
    assert any("nfet_01v8_ss_85C" in problem for problem in problems)
    assert not any("build the tables" in problem or "make tables" in problem for problem in problems)


def test_tables_of_another_grid_are_stale(tmp_path):
    write_every_table(tmp_path)
    assert len(tables.stale_tables(tmp_path)) == len(gmid.DEVICES) * len(gmid.PROCESSES) * len(gmid.TEMPS)


@pytest.mark.parametrize("folder, command", [
    (gmid.FOLDER, "make tables"),
    (gmid.FOLDER / ".." / "gmid", "make tables"),
    (gmid.FOLDER.parent / "gmid_other", f"millrace tables --if-stale --out {gmid.FOLDER.parent / 'gmid_other'}"),
])
def test_stale_table_names_the_command_of_its_folder(folder, command):
    error = sweep.stale("gm/ID", folder / gmid.file_name("nfet_01v8", "tt", 27), "is missing")
    assert error.problem.endswith("nfet_01v8_tt_27C.npz is missing")
    assert str(error) == f"{error.problem}; build the tables with `{command}`"


def test_stale_table_error_comes_back_from_a_worker_whole(tmp_path):
    error = pickle.loads(pickle.dumps(sweep.stale("passive", tmp_path / passives.FILE, "is missing")))
    assert isinstance(error, sweep.StaleTable)
    assert str(error) == f"passive table {tmp_path / passives.FILE} is missing; build the tables with " \
                         f"`millrace tables --if-stale --out {tmp_path}`"
