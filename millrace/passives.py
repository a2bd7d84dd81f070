# -----------------------------------------------------------------------------
# passives.py                    Poly resistor and MIM capacitor tables
# -----------------------------------------------------------------------------

import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MillraceError, spice
from .sweep import EDGE, FOLDER, FORMAT, TEMPS, Sweep, stale, temp_label

FILE      = "passives.npz"
RESISTOR  = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# The fet parameter files set sw_polycd, which widens or narrows the poly
# resistor body, so the resistors are tabulated at every process as well.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNERS   = ("typical", "high", "low")

SPLIT     = 0.01                         # V across each resistor
FREQUENCY = 1e6                          # Hz of the capacitor measurement
FIT       = 1e-6                         # relative residual of the capacitor fit


@dataclass(frozen=True)
class Grid:
    widths:  tuple                       # um, the kit's res_high_po widths
    lengths: tuple                       # um
    common:  Sweep                       # V, mean of the two resistor terminals
    sizes:   tuple                       # (w, l) um of each capacitor

    def axes(self):
        return {"process": np.array(PROCESSES), "corner": np.array(CORNERS), "temp": np.array(TEMPS, float),
                "width": np.array(self.widths, float), "length": np.array(self.lengths, float),
                "common": self.common.values, "size": np.array(self.sizes, float)}

    def resistance_shape(self):
        return (len(PROCESSES), len(CORNERS), len(TEMPS), len(self.widths), len(self.lengths),
                len(self.common.values))

    def capacitance_shape(self):
        return (len(PROCESSES), len(CORNERS), len(TEMPS), len(self.sizes))


GRID = Grid(widths  = (0.35, 0.69, 1.41, 2.85, 5.73),
            lengths = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0),
            common  = Sweep(0.4, 1.8, 0.1),
            sizes   = ((2.0, 2.0), (5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (30.0, 30.0), (5.0, 20.0)))


def _rebuild(path, problem):
    return stale("passive", path, problem)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def models(library, process, corner):
    """The model cards that sign-off loads at a process and a res and cap corner.

    Sign-off writes out the kit's library section of the process and swaps its
    nominal res and cap files for those of the corner, as done here.
    """
    library = Path(library)
    match = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if match is None:
        raise MillraceError(f"{spice.where(library)} has no section '{process}'")
    lines = []
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            lines.append(f'.include "{library.parent / words[1]}"')
        elif line.startswith(".lib "):
            raise MillraceError(f"section '{process}' of {spice.where(library)} calls another section, "
                                f"which the passive decks do not follow")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    if corner != "typical":
        for nominal in ("res_nom", "cap_nom", "res_typical__cap_typical"):
            if nominal not in text:
                raise MillraceError(f"section '{process}' of {spice.where(library)} names no '{nominal}' to replace")
        text = (text.replace("res_nom", f"res_{corner}").replace("cap_nom", f"cap_{corner}")
                    .replace("res_typical__cap_typical", f"res_{corner}__cap_{corner}"))
    return text.splitlines()


def _resistors(grid):
    return [(w, l) for w in grid.widths for l in grid.lengths]


def _cap_name(step, index):
    return f"cmim{step}_{index}"


def deck(process, corner, grid=GRID, library=None):
    """One deck measuring every resistor and capacitor at one process and corner, at each temperature."""
    library = library or spice.kit_library()
    resistors = _resistors(grid)
    lines = [f"* res_high_po and cap_mim_m3_1 at {process}, res and cap {corner}",
             *models(library, process, corner),
             "",
             "* resistors, body at ground, split evenly about the common voltage",
             f"vcommon common 0 dc {grid.common.start:.6g}"]
    for index, (w, l) in enumerate(resistors):
        lines += [f"vhigh{index} p{index} common dc {SPLIT / 2:.6g}",
                  f"vlow{index} common n{index} dc {SPLIT / 2:.6g}",
                  f"xr{index} p{index} n{index} 0 {RESISTOR} w={w:g} l={l:g}"]

    lines += ["", "* capacitors"]
    for index, (w, l) in enumerate(grid.sizes):
        lines += [f"vcap{index} c{index} 0 dc 0 ac 1",
                  f"xc{index} c{index} 0 {CAPACITOR} w={w:g} l={l:g}"]

    # option temp is set before each sweep, and a test checks it against .temp
    common = grid.common
    lines += ["", ".control", "set filetype=binary", "set numdgt=12",
              "save v(common) " + " ".join(f"i(vhigh{index})" for index in range(len(resistors)))
              + " " + " ".join(f"i(vcap{index})" for index in range(len(grid.sizes)))]
    for step, temp in enumerate(TEMPS):
        lines += [f"option temp={temp:g}",
                  f"dc vcommon {common.start:.6g} {common.stop:.6g} {common.step:.6g}",
                  f"write res{step}.raw",
                  "destroy all",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for index in range(len(grid.sizes)):
            name = _cap_name(step, index)
            lines += [f"let {name} = -imag(i(vcap{index})) / (2 * pi * {FREQUENCY:g})", f"print {name}"]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def jobs(library=None, grid=GRID):
    library = library or spice.kit_library()
    return [spice.Job(name=f"passives_{process}_{corner}",
                      deck=deck(process, corner, grid, library),
                      values=tuple(_cap_name(step, index) for step in range(len(TEMPS))
                                   for index in range(len(grid.sizes))),
                      raws=tuple(f"res{step}.raw" for step in range(len(TEMPS))),
                      meta={"convert": convert, "process": process, "corner": corner, "grid": grid})
            for process in PROCESSES for corner in CORNERS]


# -----------------------------------------------------------------------------
# Conversion and writing
# -----------------------------------------------------------------------------

def _fit(sizes, values):
    """Area, perimeter and corner terms of C = area w l + perimeter (w + l) + corner."""
    sizes = np.asarray(sizes, float)
    basis = np.column_stack([sizes[:, 0] * sizes[:, 1], sizes[:, 0] + sizes[:, 1], np.ones(len(sizes))])
    terms, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return terms, basis @ terms


def convert(job, result):
    """Resistances and capacitances of one run; runs in the pool worker."""
    process, corner, grid = job.meta["process"], job.meta["corner"], job.meta["grid"]
    see = f"(see {spice.where(result.log)})"
    resistors = _resistors(grid)
    common = grid.common.values

    if len(grid.sizes) < 4:
        raise MillraceError("the capacitor fit has three terms, so it needs four sizes or more to be checked")
    resistance = np.empty((len(TEMPS), len(grid.widths), len(grid.lengths), len(common)))
    capacitance = np.empty((len(TEMPS), len(grid.sizes)))
    for step, temp in enumerate(TEMPS):
        raw = result.raws[f"res{step}.raw"]
        if len(raw) != len(common) or not np.allclose(raw["v(common)"], common, atol=1e-6):
            raise MillraceError(f"{spice.where(raw.path)}: sweep points differ from the common voltages {see}")
        for index in range(len(resistors)):
            current = -raw[f"i(vhigh{index})"]
            if not np.all(current > 0):
                raise MillraceError(f"{spice.where(raw.path)}: resistor {index} carries no current from p to n {see}")
            iw, il = divmod(index, len(grid.lengths))
            resistance[step, iw, il] = SPLIT / current

        capacitance[step] = [result.values[_cap_name(step, index)] for index in range(len(grid.sizes))]
        _, fitted = _fit(grid.sizes, capacitance[step])
        worst = np.max(np.abs(fitted / capacitance[step] - 1))
        if not np.all(capacitance[step] > 0) or worst > FIT:
            raise MillraceError(f"{CAPACITOR} at {process}, cap {corner}, {temp_label(temp)} does not follow "
                                f"area w l + perimeter (w + l) + corner (worst residual {worst:.2g}) {see}")

    for raw in result.raws.values():
        raw.path.unlink()
    return {"process": process, "corner": corner, "resistance": resistance, "capacitance": capacitance}


def write(path, resistance, capacitance, grid=GRID):
    fields = {"format": np.array(FORMAT), "resistance": np.asarray(resistance, float),
              "capacitance": np.asarray(capacitance, float)}
    fields.update({f"grid_{name}": values for name, values in grid.axes().items()})
    with open(path, "wb") as handle:
        np.savez(handle, **fields)


def assemble(parts, path, grid=GRID):
    """Write the table from the results of every passive run."""
    resistance = np.full(grid.resistance_shape(), np.nan)
    capacitance = np.full(grid.capacitance_shape(), np.nan)
    for part in parts:
        at = (PROCESSES.index(part["process"]), CORNERS.index(part["corner"]))
        resistance[at] = part["resistance"]
        capacitance[at] = part["capacitance"]
    if np.isnan(resistance).any() or np.isnan(capacitance).any():
        raise MillraceError("a passive run is missing from the table build")
    write(path, resistance, capacitance, grid)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def _name(value, choices, what):
    value = "typical" if value is None else value
    if value not in choices:
        raise MillraceError(f"{what} {value!r} is not in the passive table ({', '.join(choices)})")
    return choices.index(value)


def _within(value, axis, what, unit):
    low, high = float(axis[0]), float(axis[-1])
    values = np.asarray(value, float)
    outside = (values < low - EDGE) | (values > high + EDGE)
    if np.any(outside):
        point = float(np.atleast_1d(values)[np.argmax(np.atleast_1d(outside))])
        raise MillraceError(f"{what} = {point:g} {unit} is outside the passive table ({low:g} to {high:g} {unit})")
    return np.clip(values, low, high)


class Passives:
    """res_high_po resistances and cap_mim_m3_1 capacitances at every process, corner and temperature."""

    def __init__(self, path, grid=GRID):
        self.path = Path(path)
        self.grid = grid
        if not self.path.is_file():
            raise _rebuild(self.path, "is missing")
        try:
            with np.load(self.path, allow_pickle=False) as stored:
                fields = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise _rebuild(self.path, f"is damaged ({error})") from None

        if "format" not in fields:
            raise _rebuild(self.path, "has no 'format'")
        if int(fields["format"]) != FORMAT:
            raise _rebuild(self.path, f"is of format {int(fields['format'])}, not {FORMAT}")
        axes = {f"grid_{name}": values for name, values in grid.axes().items()}
        absent = sorted((set(axes) | {"resistance", "capacitance"}) - set(fields))
        if absent:
            raise _rebuild(self.path, f"has no '{absent[0]}'")
        for key, values in axes.items():
            stored = fields[key]
            same = stored.shape == values.shape and (
                np.array_equal(stored, values) if values.dtype.kind == "U"
                else np.allclose(stored, values, rtol=0, atol=1e-9))
            if not same:
                raise _rebuild(self.path, f"was built on another grid ({key[5:].upper()} differs)")
        for key, shape in (("resistance", grid.resistance_shape()), ("capacitance", grid.capacitance_shape())):
            if fields[key].shape != shape:
                raise _rebuild(self.path, f"holds '{key}' of shape {fields[key].shape} where the grid needs {shape}")
            if not np.all(np.isfinite(fields[key]) & (fields[key] > 0)):
                raise _rebuild(self.path, f"holds a '{key}' that is not a positive number")
        self.resistances = fields["resistance"]
        self.capacitances = fields["capacitance"]

    def _corner(self, process, corner, temp, what):
        if process not in PROCESSES:
            raise MillraceError(f"process {process!r} is not in the passive table ({', '.join(PROCESSES)})")
        for index, known in enumerate(TEMPS):
            if abs(float(temp) - known) <= EDGE:
                return PROCESSES.index(process), _name(corner, CORNERS, what), index
        raise MillraceError(f"temperature {temp:g} C is not in the passive table ({', '.join(map(str, TEMPS))} C)")

    def resistance(self, w, l, *, process, res, temp, v):
        """Resistance (Ohm) of one res_high_po of width w and body length l (um, or an array of lengths).

        The body terminal is at 0 V and v is the mean of the two terminal
        voltages. Exact on the tabulated lengths and common voltages, linear
        between them.
        """
        at = self._corner(process, res, temp, "res corner")
        for index, width in enumerate(self.grid.widths):
            if abs(width - float(w)) <= EDGE:
                break
        else:
            widths = ", ".join(f"{width:g}" for width in self.grid.widths)
            raise MillraceError(f"{RESISTOR}: W = {float(w):g} um is not a kit width ({widths} um)")
        lengths = _within(l, self.grid.lengths, f"{RESISTOR}: L", "um")
        common = float(_within(v, self.grid.common.values, f"{RESISTOR}: common voltage V", "V"))

        table = self.resistances[at][index]
        curve = np.array([np.interp(common, self.grid.common.values, row) for row in table])
        value = np.interp(lengths, self.grid.lengths, curve)
        return float(value) if np.ndim(l) == 0 else value

    def resistor_parts(self, w, *, process, res, temp, v):
        """Head resistance (Ohm, the value at zero length) and body resistance per um of length."""
        lengths = np.array(self.grid.lengths)
        values = self.resistance(w, lengths, process=process, res=res, temp=temp, v=v)
        body, head = np.polyfit(lengths, values, 1)
        return float(head), float(body)

    def capacitance(self, w, l, *, process, cap, temp):
        """Capacitance (F) of one cap_mim_m3_1 of w by l um, from its area, perimeter and corner terms."""
        at = self._corner(process, cap, temp, "cap corner")
        sizes = np.array(self.grid.sizes)
        widths, lengths = np.sort(sizes[:, 0]), np.sort(sizes[:, 1])
        w = _within(w, widths, f"{CAPACITOR}: W", "um")
        l = _within(l, lengths, f"{CAPACITOR}: L", "um")
        (area, perimeter, corner), _ = _fit(sizes, self.capacitances[at])
        value = area * w * l + perimeter * (w + l) + corner
        return float(value) if np.ndim(value) == 0 else value


_loaded = {}


def load(folder=None, grid=GRID):
    path = Path(folder if folder is not None else FOLDER) / FILE
    try:
        stamp = path.stat()
        key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size, grid)
    except FileNotFoundError:
        raise _rebuild(path, "is missing") from None
    if key not in _loaded:
        _loaded[key] = Passives(path, grid)
    return _loaded[key]
