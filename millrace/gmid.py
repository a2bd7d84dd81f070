# -----------------------------------------------------------------------------
# gmid.py                        gm/ID tables from ngspice sweeps
# -----------------------------------------------------------------------------

import zipfile
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import MillraceError, spice
from .sweep import EDGE, FOLDER, FORMAT, TEMPS, Sweep, stale, temp_label

DEVICES   = ("nfet_01v8", "pfet_01v8")
PROCESSES = ("tt", "ss", "ff")

# The kit's library header calls sf a slow nfet with a fast pfet, but its sf
# section simulates a fast nfet with a slow pfet, and fs the reverse. The
# tables follow the simulation, which is what sign-off runs.
CROSSED = {"sf": {"nfet_01v8": "ff", "pfet_01v8": "ss"},
           "fs": {"nfet_01v8": "ss", "pfet_01v8": "ff"}}

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css", "cjd", "cjs")

# ngspice operating-point parameters read for each geometry
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css",
         "cgso", "cgdo", "capbd", "capbs")

# Lookup names. Extensive ones scale with the finger count, which counts NF
# fingers as NF lone fingers and so overstates the drain and source junction
# caps of fingers that share diffusion.
EXTENSIVE = {"ID": "id", "GM": "gm", "GDS": "gds", "GMB": "gmb", "CGG": "cgg",
             "CGS": "cgs", "CGD": "cgd", "CDD": "cdd", "CSS": "css", "CJD": "cjd", "CJS": "cjs"}
INTENSIVE = {"VTH": "vth", "VT": "vth", "VDSAT": "vdsat"}

# Triode block of the pfet tables, in the instance's own frame. id is signed,
# positive for current from source to drain, and VDS and VSB take either sign.
TRIODE       = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd")
TRIODE_SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo")
TRIODE_NAMES = {"ID": "id", "GM": "gm", "GDS": "gds", "GMB": "gmb",
                "CGG": "cgg", "CGS": "cgs", "CGD": "cgd"}

# Lookups are local cubic (four-point Lagrange) on every swept axis. Currents,
# conductances and noise are interpolated as logarithms, and all but the caps
# against 1/L, because below threshold they are exponential in VGS and VSB and
# the short-channel roll-off is steep in L. Plain linear interpolation was off
# by up to 30% between VSB nodes, this scheme by less than 1% between voltage
# nodes. Between length nodes the kit's bins still leave several percent on
# ID, so lengths are best taken from the grid.
STENCIL     = 4
LOGARITHMIC = {"id", "gm", "gds", "gmb"}
INVERSE_L   = {"id", "gm", "gds", "gmb", "vth", "vdsat", "noise_lo", "noise_hi", "noise_top"}

# noise densities stored, one for each noise frequency of the grid
NOISE_KEYS  = ("noise_lo", "noise_hi", "noise_top")
NOISE_ENDS  = ("lo", "hi", "top")


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Triode:
    lengths: tuple                       # um, a subset of the grid lengths
    vgs:     Sweep
    vds:     Sweep                       # signed, source-referenced
    vsb:     Sweep

    def axes(self):
        return {"l": np.array(self.lengths, float), "vgs": self.vgs.values,
                "vds": self.vds.values, "vsb": self.vsb.values}

    def shape(self, widths):
        return (len(widths), len(self.lengths), len(self.vsb.values),
                len(self.vds.values), len(self.vgs.values))


@dataclass(frozen=True)
class Grid:
    lengths:    tuple                    # um
    widths:     tuple                    # um, one finger
    vgs:        Sweep
    vds:        Sweep
    vsb:        Sweep
    noise_vgs:  Sweep
    noise_vds:  float
    noise_vsb:  float
    noise_freq: tuple                    # Hz, whole decades apart
    triode:     Triode = None            # pfet tables only

    def axes(self):
        return {"l": np.array(self.lengths, float), "w": np.array(self.widths, float),
                "vgs": self.vgs.values, "vds": self.vds.values, "vsb": self.vsb.values,
                "noise_vgs": self.noise_vgs.values,
                "noise_bias": np.array([self.noise_vds, self.noise_vsb], float),
                "noise_freq": np.array(self.noise_freq, float)}

    def shape(self):
        return (len(self.widths), len(self.lengths), len(self.vsb.values),
                len(self.vds.values), len(self.vgs.values))

    def noise_shape(self):
        return (len(self.widths), len(self.lengths), len(self.noise_vgs.values))


GRID = Grid(lengths    = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0),
            widths     = (1.0, 2.0, 4.0),
            vgs        = Sweep(0.0, 2.0, 0.025),
            vds        = Sweep(0.0, 2.0, 0.05),
            vsb        = Sweep(0.0, 1.2, 0.2),
            noise_vgs  = Sweep(0.0, 2.0, 0.1),
            noise_vds  = 0.9,
            noise_vsb  = 0.0,
            noise_freq = (1e3, 1e6, 1e9),
            triode     = Triode(lengths = (0.15, 0.18, 0.25, 0.35, 0.5),
                                vgs     = Sweep(0.0, 2.0, 0.025),
                                vds     = Sweep(-0.2, 0.2, 0.01),
                                vsb     = Sweep(-0.2, 0.2, 0.1)))


def file_name(device, process, temp):
    return f"{device}_{process}_{temp_label(temp)}.npz"


def _rebuild(path, problem):
    return stale("gm/ID", path, problem)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def _instance(device, index):
    return f"@m.xg{index}.msky130_fd_pr__{device}"


def _noise_name(index, step, end):
    return f"nz{index}_{step}_{end}"


def _triode_instances(grid):
    """Instance index, width index and block length index of every triode geometry."""
    missing = [length for length in grid.triode.lengths if length not in grid.lengths]
    if missing:
        raise MillraceError(f"triode block length {missing[0]:g} um is not a length of the grid")
    return [(width * len(grid.lengths) + grid.lengths.index(length), width, position)
            for width in range(len(grid.widths))
            for position, length in enumerate(grid.triode.lengths)]


def raw_names(device, grid=GRID):
    names = [f"vsb{step}.raw" for step in range(len(grid.vsb.values))]
    if device.startswith("pfet") and grid.triode:
        names += [f"triode{step}.raw" for step in range(len(grid.triode.vsb.values))]
    return tuple(names)


def deck(device, process, temp, grid=GRID, library=None):
    """One deck sweeping every geometry of one device at one process and temperature."""
    if device not in DEVICES:
        raise MillraceError(f"device {device!r} is not one of {DEVICES}")
    library = library or spice.kit_library()
    pfet = device.startswith("pfet")
    geometries = [(w, l) for w in grid.widths for l in grid.lengths]

    lines = [f"* gm/ID sweep of sky130_fd_pr__{device}, {process}, {temp_label(temp)}",
             f'.lib "{library}" {process}',
             f".temp {temp:g}",
             "",
             "* bias, source at ground"]

    # pfet sources are turned round so that every sweep runs over magnitudes
    if pfet:
        lines += ["vgs 0 g dc 0 ac 1", "vds 0 d dc 0", "vsb b 0 dc 0"]
    else:
        lines += ["vgs g 0 dc 0 ac 1", "vds d 0 dc 0", "vsb 0 b dc 0"]

    # Diffusion areas follow the kit's schematic symbols for one finger, so the
    # drain and source caps match an annotated schematic.
    lines += ["", "* one finger per geometry, drain current sensed for the noise runs"]
    for index, (w, l) in enumerate(geometries):
        lines += [f"xg{index} d{index} g 0 b sky130_fd_pr__{device} w={w:g} l={l:g} nf=1 "
                  f"ad={w * 0.29:.6g} as={w * 0.29:.6g} pd={2 * (w + 0.29):.6g} ps={2 * (w + 0.29):.6g}",
                  f"vsense{index} d d{index} dc 0",
                  f"hsense{index} n{index} 0 vsense{index} 1"]

    lines += ["", ".control", "set filetype=binary", "save v(d)"]
    for index in range(len(geometries)):
        lines.append("save " + " ".join(f"{_instance(device, index)}[{name}]" for name in SAVED))

    # .dc steps two sources, so VSB steps by alter with one raw file each
    vgs, vds = grid.vgs, grid.vds
    for step, vsb in enumerate(grid.vsb.values):
        lines += [f"alter vsb dc = {vsb:.6g}",
                  f"dc vgs {vgs.start:.6g} {vgs.stop:.6g} {vgs.step:.6g} vds {vds.start:.6g} {vds.stop:.6g} {vds.step:.6g}",
                  f"write vsb{step}.raw",
                  "destroy all"]

    # triode block, on the same sources with VDS and VSB of either sign
    if pfet and grid.triode:
        block = _triode_instances(grid)
        lines += ["delete all", "save v(d) " + " ".join(f"i(vsense{index})" for index, _, _ in block)]
        for index, _, _ in block:
            lines.append("save " + " ".join(f"{_instance(device, index)}[{name}]" for name in TRIODE_SAVED))
        vgs, vds = grid.triode.vgs, grid.triode.vds
        for step, vsb in enumerate(grid.triode.vsb.values):
            lines += [f"alter vsb dc = {vsb:.6g}",
                      f"dc vgs {vgs.start:.6g} {vgs.stop:.6g} {vgs.step:.6g} vds {vds.start:.6g} {vds.stop:.6g} {vds.step:.6g}",
                      f"write triode{step}.raw",
                      "destroy all"]

    # noise, the save list must go or the spectra are not kept
    low, high = grid.noise_freq[0], grid.noise_freq[-1]
    points = [int(round(np.log10(value / low))) for value in grid.noise_freq]
    ends = NOISE_ENDS[:len(grid.noise_freq)]
    lines += ["delete all",
              f"alter vds dc = {grid.noise_vds:.6g}",
              f"alter vsb dc = {grid.noise_vsb:.6g}"]
    for step, value in enumerate(grid.noise_vgs.values):
        lines.append(f"alter vgs dc = {value:.6g}")
        for index in range(len(geometries)):
            names = [_noise_name(index, step, end) for end in ends]
            lines += [f"noise v(n{index}) vgs dec 1 {low:.6g} {high:.6g}", "setplot noise1"]
            lines += [f"let {name} = inoise_spectrum[{point}]" for name, point in zip(names, points)]
            lines += ["print " + " ".join(names), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_names(grid=GRID):
    count = len(grid.widths) * len(grid.lengths)
    return tuple(_noise_name(index, step, end)
                 for index in range(count)
                 for step in range(len(grid.noise_vgs.values))
                 for end in NOISE_ENDS[:len(grid.noise_freq)])


# -----------------------------------------------------------------------------
# Conversion of one run
# -----------------------------------------------------------------------------

def _column(raw, device, index, name, log):
    base = f"{_instance(device, index)}[{name}]"
    for candidate in (base, f"i({base})", f"v({base})"):
        if candidate in raw.names:
            return raw[candidate]
    raise MillraceError(f"{spice.where(raw.path)}: no vector for {base} (see {spice.where(log)})")


def _quantities(saved):
    return {"id":    saved["id"],
            "gm":    saved["gm"],
            "gds":   saved["gds"],
            "gmb":   saved["gmbs"],
            "vth":   saved["vth"],
            "vdsat": saved["vdsat"],
            # ngspice gives intrinsic caps as charge derivatives, so the
            # off-diagonal ones are negative and the overlaps and junctions
            # are separate parameters. The junctions are kept apart as well,
            # because the schematic netlists pass no diffusion areas.
            "cgg":   saved["cgg"] + saved["cgso"] + saved["cgdo"],
            "cgs":   saved["cgso"] - saved["cgs"],
            "cgd":   saved["cgdo"] - saved["cgd"],
            "cdd":   saved["cdd"] + saved["cgdo"] + saved["capbd"],
            "css":   saved["css"] + saved["cgso"] + saved["capbs"],
            "cjd":   saved["capbd"],
            "cjs":   saved["capbs"]}


def _triode_quantities(saved, vds):
    """Block quantities in the instance frame.

    Where VDS < 0, BSIM4 runs the device with source and drain exchanged and
    reports id, gm, gds, gmbs and the intrinsic caps of that exchanged device,
    all positive. They are turned back here, so that gm = dId/dVGS, gds =
    dId/dVDS and gmb = dId/dVBS hold at both signs of VDS. Like the main
    grid's, these slopes are BSIM4's own, between its internal nodes, and the
    lookup takes the terminal slopes from id instead.
    """
    reverse = vds < 0
    sign = np.where(reverse, -1.0, 1.0)
    return {"id":  sign * saved["id"],
            "gm":  sign * saved["gm"],
            "gds": np.where(reverse, saved["gm"] + saved["gds"] + saved["gmbs"], saved["gds"]),
            "gmb": sign * saved["gmbs"],
            "cgg": saved["cgg"] + saved["cgso"] + saved["cgdo"],
            "cgs": saved["cgso"] - np.where(reverse, saved["cgd"], saved["cgs"]),
            "cgd": saved["cgdo"] - np.where(reverse, saved["cgs"], saved["cgd"])}


def _sense(raw, index, log):
    for name in (f"i(vsense{index})", f"vsense{index}#branch"):
        if name in raw.names:
            return raw[name]
    raise MillraceError(f"{spice.where(raw.path)}: no current of vsense{index} (see {spice.where(log)})")


def convert_triode(device, grid, result):
    """The triode block of one pfet run, checked against the drain terminal currents."""
    triode = grid.triode
    shape = triode.shape(grid.widths)
    _, _, count_vsb, count_vds, count_vgs = shape
    sweep_vgs = np.tile(triode.vgs.values, count_vds)
    sweep_vds = np.repeat(triode.vds.values, count_vgs)
    see = f"(see {spice.where(result.log)})"

    arrays = {name: np.empty(shape, np.float32) for name in TRIODE}
    for step in range(count_vsb):
        raw = result.raws[f"triode{step}.raw"]
        if len(raw) != count_vgs * count_vds:
            raise MillraceError(f"{spice.where(raw.path)}: {len(raw)} points where the triode block has "
                                f"{count_vgs * count_vds} {see}")
        if not (np.allclose(raw["v(v-sweep)"], sweep_vgs, atol=1e-6)
                and np.allclose(-raw["v(d)"], sweep_vds, atol=1e-6)):
            raise MillraceError(f"{spice.where(raw.path)}: sweep points differ from the triode block {see}")
        for index, width, position in _triode_instances(grid):
            saved = {name: _column(raw, device, index, name, result.log) for name in TRIODE_SAVED}
            values = _triode_quantities(saved, sweep_vds)

            # The drain terminal current must carry the sign given to id. It
            # holds the junction current too, up to 20 nA at 85 C with the
            # drain diode 0.4 V forward, so only currents above 10 uA compare.
            terminal = -_sense(raw, index, result.log)
            strong = np.abs(terminal) > 1e-5
            if not strong.any() or not np.allclose(values["id"][strong], terminal[strong], rtol=0.01, atol=0):
                raise MillraceError(f"{device}: triode id of geometry {index} differs from its drain current "
                                    f"at VSB = {triode.vsb.values[step]:g} V {see}")
            for name in TRIODE:
                arrays[name][width, position, step] = values[name].reshape(count_vds, count_vgs)
    return arrays


def convert(job, result):
    """Turn one sweep run into a table file; runs in the pool worker."""
    device, process, temp = job.meta["device"], job.meta["process"], job.meta["temp"]
    grid, target = job.meta["grid"], Path(job.meta["target"])
    count_w, count_l, count_vsb, count_vds, count_vgs = grid.shape()
    vgs, vds = grid.vgs.values, grid.vds.values
    sweep_vgs = np.tile(vgs, count_vds)
    sweep_vds = np.repeat(vds, count_vgs)

    arrays = {name: np.empty(grid.shape(), np.float32) for name in QUANTITIES}
    for step in range(count_vsb):
        raw = result.raws[f"vsb{step}.raw"]
        see = f"(see {spice.where(result.log)})"
        if len(raw) != count_vgs * count_vds:
            raise MillraceError(f"{spice.where(raw.path)}: {len(raw)} points where the grid has "
                                f"{count_vgs * count_vds} {see}")
        if not (np.allclose(raw["v(v-sweep)"], sweep_vgs, atol=1e-6)
                and np.allclose(np.abs(raw["v(d)"]), sweep_vds, atol=1e-6)):
            raise MillraceError(f"{spice.where(raw.path)}: sweep points differ from the VGS and VDS grid {see}")
        for index in range(count_w * count_l):
            iw, il = divmod(index, count_l)
            saved = {name: _column(raw, device, index, name, result.log) for name in SAVED}
            for name, values in _quantities(saved).items():
                arrays[name][iw, il, step] = values.reshape(count_vds, count_vgs)

    # BSIM4 reports a pfet in magnitudes already; a kit that does otherwise must not pass
    top = (slice(None), slice(None), slice(None), -1, -1)
    for name in ("id", "gm", "cgg"):
        if not np.all(arrays[name][top] > 0):
            raise MillraceError(f"{device} {process} {temp_label(temp)}: {name} is not positive at the top of the "
                                f"VGS and VDS grid (see {spice.where(result.log)})")

    noise = {}
    for end, key in zip(NOISE_ENDS, NOISE_KEYS[:len(grid.noise_freq)]):
        density = np.empty(grid.noise_shape())
        for index in range(count_w * count_l):
            iw, il = divmod(index, count_l)
            for step in range(len(grid.noise_vgs.values)):
                density[iw, il, step] = result.values[_noise_name(index, step, end)]
        if not np.all(density > 0):
            raise MillraceError(f"{device} {process} {temp_label(temp)}: a noise density is not positive "
                                f"(see {spice.where(result.log)})")
        noise[key] = (density ** 2).astype(np.float32)

    triode = convert_triode(device, grid, result) if device.startswith("pfet") and grid.triode else None
    write_table(target, grid, device, process, temp, arrays, noise, triode)
    for raw in result.raws.values():
        raw.path.unlink()
    return str(target)


def write_table(path, grid, device, process, temp, arrays, noise, triode=None):
    """Write one table file: the grid, the quantities, the noise densities and a pfet's triode block."""
    fields = {"format": np.array(FORMAT), "device": np.array(device),
              "process": np.array(process), "temp": np.array(float(temp))}
    fields.update({f"grid_{name}": values for name, values in grid.axes().items()})
    fields.update({name: np.asarray(arrays[name], np.float32) for name in QUANTITIES})
    fields.update({name: np.asarray(noise[name], np.float32) for name in NOISE_KEYS[:len(grid.noise_freq)]})
    if triode is not None:
        fields.update({f"triode_grid_{name}": values for name, values in grid.triode.axes().items()})
        fields.update({f"triode_{name}": np.asarray(triode[name], np.float32) for name in TRIODE})
    path = Path(path)
    with open(path, "wb") as handle:
        np.savez(handle, **fields)


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def _stencil(axis, point, label, name, unit, coordinate=None, where="the table grid"):
    """First node and Lagrange weights of the stencil around one point of an axis."""
    low, high = axis[0], axis[-1]
    if not low - EDGE <= point <= high + EDGE:
        raise MillraceError(f"{label}: {name} = {point:g} {unit} is outside {where} "
                            f"({low:g} to {high:g} {unit})")
    point = min(max(point, low), high)
    if coordinate is not None:
        axis, point = [coordinate(node) for node in axis], coordinate(point)

    size = min(STENCIL, len(axis))
    interval = min(max(bisect_right(axis, point) - 1, 0), len(axis) - 2)
    first = min(max(interval - (size - 1) // 2, 0), len(axis) - size)
    nodes = axis[first:first + size]
    weights = np.ones(size)
    for j in range(size):
        for m in range(size):
            if m != j:
                weights[j] *= (point - nodes[m]) / (nodes[j] - nodes[m])
    return first, weights


def _slopes(axis, first, point):
    """Derivatives of the Lagrange weights of the stencil from first, at point."""
    size = min(STENCIL, len(axis))
    nodes = axis[first:first + size]
    slopes = np.zeros(size)
    for j in range(size):
        for k in range(size):
            if k == j:
                continue
            term = 1.0 / (nodes[j] - nodes[k])
            for m in range(size):
                if m not in (j, k):
                    term *= (point - nodes[m]) / (nodes[j] - nodes[m])
            slopes[j] += term
    return slopes


def _combine(values, weights, logarithmic):
    """Weighted sum over the first axis, taken on logarithms where every value is positive."""
    plain = np.tensordot(weights, values, axes=1)
    if not logarithmic:
        return plain
    positive = np.all(values > 0, axis=0)
    logs = np.tensordot(weights, np.log(np.where(values > 0, values, 1.0)), axes=1)
    return np.where(positive, np.exp(logs), plain)


def _inverse(length):
    return -1.0 / length


def _scalar(value, name):
    if isinstance(value, bool) or np.ndim(value) != 0:
        raise MillraceError(f"{name} must be a single number, got {value!r}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise MillraceError(f"{name} must be a single number, got {value!r}") from None


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

class Table:
    """gm/ID table of one device at one process and temperature."""

    def __init__(self, path, grid=GRID):
        self.path = Path(path)
        self.grid = grid
        self._arrays = {}
        self._open()

    def _open(self):
        path = self.path
        if not path.is_file():
            raise _rebuild(path, "is missing")
        try:
            self._zip = zipfile.ZipFile(path)
            members = {name[:-4] for name in self._zip.namelist() if name.endswith(".npy")}
            shapes = {key: self._header(f"{key}.npy") for key in members}
        except (zipfile.BadZipFile, OSError, ValueError, EOFError) as error:
            raise _rebuild(path, f"is damaged ({error})") from None

        axes = {f"grid_{name}": values for name, values in self.grid.axes().items()}
        expected = {name: self.grid.shape() for name in QUANTITIES}
        expected.update({name: self.grid.noise_shape() for name in NOISE_KEYS[:len(self.grid.noise_freq)]})
        if "format" not in members:
            raise _rebuild(path, "has no 'format'")
        if int(self._read("format")) != FORMAT:
            raise _rebuild(path, f"is of format {int(self._read('format'))}, not {FORMAT}")
        absent = sorted((set(axes) | set(expected) | {"device", "process", "temp"}) - members)
        if absent:
            raise _rebuild(path, f"has no '{absent[0]}'")
        for key, values in axes.items():
            stored = self._read(key)
            if stored.shape != values.shape or not np.allclose(stored, values, rtol=0, atol=1e-9):
                raise _rebuild(path, f"was built on another grid ({key[5:].upper()} differs)")
        for key, shape in expected.items():
            if shapes[key] != shape:
                raise _rebuild(path, f"holds '{key}' of shape {shapes[key]} where the grid needs {shape}")

        self.device = str(self._read("device"))
        self.process = str(self._read("process"))
        self.temp = float(self._read("temp"))
        if self.has_triode:
            self._check_triode(members, shapes)

    @property
    def has_triode(self):
        return self.device.startswith("pfet") and self.grid.triode is not None

    def _check_triode(self, members, shapes):
        triode = self.grid.triode
        axes = {f"triode_grid_{name}": values for name, values in triode.axes().items()}
        expected = {f"triode_{name}": triode.shape(self.grid.widths) for name in TRIODE}
        absent = sorted((set(axes) | set(expected)) - members)
        if absent:
            raise _rebuild(self.path, f"has no '{absent[0]}'")
        for key, values in axes.items():
            stored = self._read(key)
            if stored.shape != values.shape or not np.allclose(stored, values, rtol=0, atol=1e-9):
                raise _rebuild(self.path, f"was built on another triode block ({key[12:].upper()} differs)")
        for key, shape in expected.items():
            if shapes[key] != shape:
                raise _rebuild(self.path, f"holds '{key}' of shape {shapes[key]} where the triode block needs {shape}")

    # the open archive cannot be pickled, so a copy sent to a worker reopens it
    def __getstate__(self):
        return {"path": self.path, "grid": self.grid}

    def __setstate__(self, state):
        self.__init__(state["path"], state["grid"])

    def _header(self, member):
        with self._zip.open(member) as handle:
            version = np.lib.format.read_magic(handle)
            if version == (1, 0):
                shape, _, _ = np.lib.format.read_array_header_1_0(handle)
            else:
                shape, _, _ = np.lib.format.read_array_header_2_0(handle)
        return shape

    def _read(self, key):
        try:
            with self._zip.open(f"{key}.npy") as handle:
                return np.lib.format.read_array(handle)
        except (zipfile.BadZipFile, OSError, ValueError, EOFError, KeyError) as error:
            raise _rebuild(self.path, f"is damaged ({error})") from None

    def array(self, name):
        if name not in self._arrays:
            self._arrays[name] = self._read(name)
        return self._arrays[name]

    @property
    def label(self):
        return f"{self.device} {self.process} {temp_label(self.temp)}"

    # -- axes ---------------------------------------------------------------

    def _width(self, W):
        W = _scalar(W, "W")
        for index, width in enumerate(self.grid.widths):
            if abs(width - W) <= EDGE:
                return index
        widths = ", ".join(f"{width:g}" for width in self.grid.widths)
        raise MillraceError(f"{self.label}: finger width W = {W:g} um is not in the table ({widths} um)")

    def _length(self, L, quantity):
        coordinate = _inverse if quantity in INVERSE_L else None
        return _stencil(self.grid.lengths, _scalar(L, "L"), self.label, "L", "um", coordinate)

    def _vgs(self, VGS, sweep=None, name="VGS", where="the table grid"):
        """Stencils of one or more VGS points."""
        nodes = (sweep or self.grid.vgs).nodes
        try:
            points = [float(point) for point in np.atleast_1d(np.asarray(VGS, float))]
        except (TypeError, ValueError):
            raise MillraceError(f"{name} must be a number or an array of numbers, got {VGS!r}") from None
        return [_stencil(nodes, point, self.label, name, "V", None, where) for point in points]

    @staticmethod
    def _fingers(NF):
        if isinstance(NF, bool) or not isinstance(NF, (int, np.integer)) or NF < 1:
            raise MillraceError(f"finger count NF must be a whole number of at least 1, got {NF!r}")
        return int(NF)

    def _curve(self, quantity, L, W, VDS, VSB, columns=slice(None)):
        """One finger's quantity over the VGS nodes in columns, at L, W, VDS and VSB."""
        grid = self.grid
        width = self._width(W)
        l0, lw = self._length(L, quantity)
        s0, sw = _stencil(grid.vsb.nodes, _scalar(VSB, "VSB"), self.label, "VSB", "V")
        d0, dw = _stencil(grid.vds.nodes, _scalar(VDS, "VDS"), self.label, "VDS", "V")
        block = self.array(quantity)[width, l0:l0 + len(lw), s0:s0 + len(sw), d0:d0 + len(dw), columns]
        block = block.astype(float)

        plain = np.einsum("i,j,k,ijkv->v", lw, sw, dw, block)
        if quantity not in LOGARITHMIC:
            return plain
        positive = np.all(block > 0, axis=(0, 1, 2))
        logs = np.einsum("i,j,k,ijkv->v", lw, sw, dw, np.log(np.where(block > 0, block, 1.0)))
        return np.where(positive, np.exp(logs), plain)

    def _term(self, name, L, W, NF, VDS, VSB, columns=slice(None)):
        """Curve over the VGS nodes of one lookup name, with the key of its array."""
        if name in EXTENSIVE:
            return self._curve(EXTENSIVE[name], L, W, VDS, VSB, columns) * NF, EXTENSIVE[name]
        if name in INTENSIVE:
            return self._curve(INTENSIVE[name], L, W, VDS, VSB, columns), INTENSIVE[name]
        span = self.grid.vgs.values[columns].shape
        if name == "W":
            return np.full(span, _scalar(W, "W") * NF), None
        if name == "L":
            return np.full(span, _scalar(L, "L")), None
        known = sorted(EXTENSIVE) + sorted(set(INTENSIVE)) + ["L", "W"]
        raise MillraceError(f"unknown table quantity '{name}' (known: {', '.join(known)})")

    # -- lookups ------------------------------------------------------------

    def lookup(self, expression, *, L, VDS, VSB, VGS=None, GM_ID=None, W=2.0, NF=1):
        """A quantity or ratio ('GM_ID', 'ID_W', 'GM_CGG') over VGS, at VGS, or at a gm/ID.

        Every extensive quantity is per finger times NF. Without VGS or GM_ID
        the result is the curve over the VGS nodes of the grid.
        """
        NF = self._fingers(NF)
        parts = expression.upper().split("_")
        if len(parts) not in (1, 2) or not all(parts):
            raise MillraceError(f"lookup expression '{expression}' must be a quantity or a ratio such as GM_ID")
        if VGS is not None and GM_ID is not None:
            raise MillraceError("give VGS or GM_ID to a lookup, not both")
        if GM_ID is not None:
            VGS = self.lookup_vgs(GM_ID=GM_ID, L=L, VDS=VDS, VSB=VSB, W=W)

        if VGS is None:
            values = [curve for curve, _ in (self._term(part, L, W, NF, VDS, VSB) for part in parts)]
        else:
            stencils = self._vgs(VGS)
            low = min(first for first, _ in stencils)
            high = max(first + len(weights) for first, weights in stencils)
            terms = [self._term(part, L, W, NF, VDS, VSB, slice(low, high)) for part in parts]
            values = [np.array([_combine(curve[first - low:first - low + len(weights)], weights, key in LOGARITHMIC)
                                for first, weights in stencils])
                      for curve, key in terms]

        result = self._ratio(expression, parts, values, VDS)
        if VGS is not None and np.ndim(VGS) == 0:
            return float(result[0])
        return result

    def _ratio(self, expression, parts, values, VDS):
        """One looked-up quantity, or the ratio of two."""
        if len(values) == 1:
            return values[0]
        numerator, denominator = values
        if np.any(denominator == 0):
            raise MillraceError(f"{self.label}: {expression} is undefined where {parts[1]} is zero "
                                f"(VDS = {VDS:g} V)")
        return numerator / denominator

    def lookup_vgs(self, *, GM_ID, L, VDS, VSB, W=2.0):
        """The highest VGS at which gm/ID takes the given value.

        The short pfet has a subthreshold hump, so its gm/ID falls, rises and
        falls again with VGS. The highest solution is the one on the branch
        that reaches strong inversion.
        """
        gm = self._curve("gm", L, W, VDS, VSB)
        current = self._curve("id", L, W, VDS, VSB)
        if np.any(current <= 0):
            raise MillraceError(f"{self.label}: gm/ID is undefined at VDS = {VDS:g} V, where ID is zero")
        ratio = gm / current
        nodes = self.grid.vgs.values
        peak = int(np.argmax(ratio))

        def at(vgs):
            [(first, weights)] = self._vgs(vgs)
            span = slice(first, first + len(weights))
            return _combine(gm[span], weights, True) / _combine(current[span], weights, True) - target

        targets = np.atleast_1d(np.asarray(GM_ID, float))
        found = np.empty_like(targets)
        for n, target in enumerate(targets):
            if not ratio[-1] <= target <= ratio[peak]:
                raise MillraceError(f"{self.label}: GM_ID = {target:g} is outside the VGS axis of the table "
                                    f"({ratio[-1]:.3g} at VGS = {nodes[-1]:g} V to {ratio[peak]:.3g} "
                                    f"at VGS = {nodes[peak]:g} V)")
            last = int(np.flatnonzero(ratio >= target)[-1])
            if ratio[last] == target or last == len(nodes) - 1:
                found[n] = nodes[last]
            else:
                found[n] = brentq(at, nodes[last], nodes[last + 1], xtol=1e-9)
        return float(found[0]) if np.ndim(GM_ID) == 0 else found

    # -- triode block ---------------------------------------------------------

    def _conductance(self):
        """id / VDS over the block, which keeps one sign across VDS = 0.

        BSIM4 is not quite symmetric in source and drain, so id / VDS bends
        at VDS = 0 (by 0.7% per 10 mV at 1.2 V of VGS). Each side is therefore
        interpolated on its own nodes, and the value at a VDS = 0 node is the
        mean of the cubic extrapolations of its logarithm from either side.
        """
        key = "triode_id/vds"
        if key not in self._arrays:
            current = self.array("triode_id").astype(float)
            vds = self.grid.triode.vds.values
            zero = np.abs(vds) <= EDGE
            ratio = current / np.where(zero, 1.0, vds)[:, None]
            for node in np.flatnonzero(zero):
                if not STENCIL <= node <= len(vds) - 1 - STENCIL:
                    raise MillraceError(f"{self.label}: the triode block needs {STENCIL} VDS nodes on each side of 0 V")
                sides = [ratio[:, :, :, [node - 1, node - 2, node - 3, node - 4]],
                         ratio[:, :, :, [node + 1, node + 2, node + 3, node + 4]]]
                weights = np.array([4.0, -6.0, 4.0, -1.0])
                positive = np.all([np.all(side > 0, axis=3) for side in sides], axis=0)
                logs = [np.tensordot(np.log(np.where(side > 0, side, 1.0)), weights, axes=([3], [0])) for side in sides]
                plain = [np.tensordot(side, weights, axes=([3], [0])) for side in sides]
                ratio[:, :, :, node] = np.where(positive, np.exp((logs[0] + logs[1]) / 2), (plain[0] + plain[1]) / 2)
            self._arrays[key] = ratio
        return self._arrays[key]

    def _vds(self, VDS):
        """Stencil on the block's VDS axis, kept to the side of 0 V where VDS lies."""
        nodes = self.grid.triode.vds.nodes
        _stencil(nodes, VDS, self.label, "VDS", "V", None, "the triode block")
        zero = [index for index, node in enumerate(nodes) if abs(node) <= EDGE]
        offset, side = 0, nodes
        if zero and nodes[0] < 0 < nodes[-1]:
            offset = 0 if VDS < 0 else zero[0]
            side = nodes[:zero[0] + 1] if VDS < 0 else nodes[zero[0]:]
        point = min(max(VDS, side[0]), side[-1])
        first, weights = _stencil(side, point, self.label, "VDS", "V", None, "the triode block")
        return offset + first, weights, _slopes(side, first, point)

    def _current(self, L, W, VGS, VDS, VSB):
        """id and its slopes along VGS, VDS and VSB at each VGS point, per finger."""
        triode, where = self.grid.triode, "the triode block"
        width = self._width(W)
        l0, lw = _stencil(triode.lengths, _scalar(L, "L"), self.label, "L", "um", _inverse, where)
        s0, sw = _stencil(triode.vsb.nodes, VSB, self.label, "VSB", "V", None, where)
        d0, dw, ds = self._vds(VDS)
        ss = _slopes(triode.vsb.nodes, s0, min(max(VSB, triode.vsb.nodes[0]), triode.vsb.nodes[-1]))
        ratio = self._conductance()[width, l0:l0 + len(lw), s0:s0 + len(sw), d0:d0 + len(dw)]
        ratio = ratio.transpose(3, 0, 1, 2)

        nodes = triode.vgs.nodes
        points = np.clip(np.atleast_1d(np.asarray(VGS, float)), nodes[0], nodes[-1])
        results = []
        for point, (first, gw) in zip(points, self._vgs(VGS, triode.vgs, where=where)):
            block = ratio[first:first + len(gw)]
            gs = _slopes(nodes, first, point)
            positive = np.all(block > 0)
            values = np.log(block) if positive else block

            def weighted(vgs, vsb, vds):
                return float(np.einsum("v,i,j,k,vijk->", vgs, lw, vsb, vds, values))
            level = weighted(gw, sw, dw)
            slopes = np.array([weighted(gs, sw, dw), weighted(gw, sw, ds), weighted(gw, ss, dw)])
            conductance = np.exp(level) if positive else level
            slopes = conductance * slopes if positive else slopes

            # id = VDS r, so its VDS slope gains r itself
            results.append((VDS * conductance, VDS * slopes[0], conductance + VDS * slopes[1], VDS * slopes[2]))
        return np.array(results)

    def _triode_cap(self, quantity, L, W, VDS, VSB, columns):
        """One finger's cap over the block's VGS nodes in columns."""
        triode, where = self.grid.triode, "the triode block"
        width = self._width(W)
        l0, lw = _stencil(triode.lengths, _scalar(L, "L"), self.label, "L", "um", None, where)
        s0, sw = _stencil(triode.vsb.nodes, VSB, self.label, "VSB", "V", None, where)
        d0, dw, _ = self._vds(VDS)
        block = self.array(f"triode_{quantity}")[width, l0:l0 + len(lw), s0:s0 + len(sw), d0:d0 + len(dw), columns]
        return np.einsum("i,j,k,ijkv->v", lw, sw, dw, block.astype(float))

    def triode(self, expression, *, L, VGS, VDS, VSB, W=2.0, NF=1):
        """A quantity or ratio of the pfet triode block at VGS, with VDS and VSB of either sign.

        ID is positive for current from source to drain. GM, GDS and GMB are
        the slopes of the interpolated ID along VGS, VDS and VBS (= -VSB),
        so they hold at the terminals and at both signs of VDS. Extensive
        quantities are per finger times NF.
        """
        if not self.has_triode:
            raise MillraceError(f"{self.label}: only the pfet tables hold a triode block")
        NF = self._fingers(NF)
        VDS, VSB = _scalar(VDS, "VDS"), _scalar(VSB, "VSB")
        parts = expression.upper().split("_")
        if len(parts) not in (1, 2) or not all(parts):
            raise MillraceError(f"triode expression '{expression}' must be a quantity or a ratio such as GM_ID")
        unknown = [part for part in parts if part not in TRIODE_NAMES]
        if unknown:
            raise MillraceError(f"unknown triode quantity '{unknown[0]}' (known: {', '.join(TRIODE_NAMES)})")

        values = []
        for part in parts:
            key = TRIODE_NAMES[part]
            if key in ("id", "gm", "gds", "gmb"):
                current = self._current(L, W, VGS, VDS, VSB)
                column = {"id": 0, "gm": 1, "gds": 2, "gmb": 3}[key]
                value = current[:, column] * (-1 if key == "gmb" else 1)
            else:
                stencils = self._vgs(VGS, self.grid.triode.vgs, where="the triode block")
                low = min(first for first, _ in stencils)
                high = max(first + len(weights) for first, weights in stencils)
                curve = self._triode_cap(key, L, W, VDS, VSB, slice(low, high))
                value = np.array([weights @ curve[first - low:first - low + len(weights)]
                                  for first, weights in stencils])
            values.append(value * NF)

        result = self._ratio(expression, parts, values, VDS)
        return float(result[0]) if np.ndim(VGS) == 0 else result

    # -- noise ----------------------------------------------------------------

    def noise(self, *, L, VGS, W=2.0, NF=1):
        """Gate-referred noise densities (V^2/Hz) at each noise frequency of the grid.

        The noise grid holds VDS and VSB at one bias each (grid.noise_vds and
        grid.noise_vsb). NF fingers in parallel divide the density by NF.
        """
        NF = self._fingers(NF)
        width = self._width(W)
        first, weights = self._length(L, "noise_lo")
        stencils = self._vgs(VGS, self.grid.noise_vgs, "VGS of the noise grid")
        densities = []
        for key in NOISE_KEYS[:len(self.grid.noise_freq)]:
            block = self.array(key)[width, first:first + len(weights)].astype(float)
            curve = _combine(block, weights, True)
            value = np.array([_combine(curve[start:start + len(vw)], vw, True) for start, vw in stencils]) / NF
            densities.append(float(value[0]) if np.ndim(VGS) == 0 else value)
        return tuple(densities)

    def noise_terms(self, *, L, VGS, W=2.0, NF=1):
        """Thermal density (V^2/Hz) and flicker coefficient (V^2) with S(f) = thermal + flicker / f.

        Only the two lowest noise frequencies are used. A short device's
        flicker falls more slowly than 1/f, so this overstates its thermal
        term, and the noise fit of millrace.lookup uses every frequency.
        """
        low, high = self.grid.noise_freq[:2]
        s_low, s_high = self.noise(L=L, VGS=VGS, W=W, NF=NF)[:2]
        flicker = (np.asarray(s_low) - np.asarray(s_high)) / (1 / low - 1 / high)
        thermal = np.asarray(s_high) - flicker / high
        if np.ndim(VGS) == 0:
            return float(thermal), float(flicker)
        return thermal, flicker


# -----------------------------------------------------------------------------
# Loading
# -----------------------------------------------------------------------------

_loaded = {}


def _temperature(temp):
    for known in TEMPS:
        if abs(float(temp) - known) <= EDGE:
            return known
    raise MillraceError(f"temperature {temp:g} C is not in the tables ({', '.join(map(str, TEMPS))} C)")


def load(device, process, temp, folder=None, grid=GRID):
    """The table of one device at tt, ss or ff and a tabulated temperature."""
    if device not in DEVICES:
        raise MillraceError(f"device {device!r} is not one of {DEVICES}")
    if process not in PROCESSES:
        raise MillraceError(f"process {process!r} has no table of its own (tables: {', '.join(PROCESSES)})")
    temp = _temperature(temp)
    path = Path(folder if folder is not None else FOLDER) / file_name(device, process, temp)
    try:
        stamp = path.stat()
        key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size, grid)
    except FileNotFoundError:
        raise _rebuild(path, "is missing") from None
    if key not in _loaded:
        table = Table(path, grid)
        if (table.device, table.process, table.temp) != (device, process, float(temp)):
            raise _rebuild(path, f"holds {table.label}, not {device} {process} {temp_label(temp)}")
        _loaded[key] = table
    return _loaded[key]


def corner(device, process, temp, folder=None, grid=GRID):
    """The table for a named process corner, with sf and fs built from ss and ff."""
    if process in CROSSED:
        if device not in DEVICES:
            raise MillraceError(f"device {device!r} is not one of {DEVICES}")
        process = CROSSED[process][device]
    return load(device, process, temp, folder, grid)
