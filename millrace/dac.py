# -----------------------------------------------------------------------------
# dac.py                         Gain DAC: unit sizing from the kit's mismatch
# -----------------------------------------------------------------------------
# The DAC copies the reference current from ref_dac into a pfet diode and
# mirrors it into 15 unit pfets, bit i owning 2**i of them, and a bleed pfet.
# The unit currents are spread by mismatch only; a common error of the
# reference or of the nfet mirror scales every code alike and leaves the
# endpoint DNL unchanged. The unit's relative current spread comes from a
# Monte Carlo run of the kit's mismatch models, and the DNL spread of every
# code step follows from it by linear propagation.

import math

import numpy as np

from . import MillraceError, area, spice
from . import sizes as sizes_file

BITS  = 4
UNITS = 2 ** BITS - 1
CELL  = "gain_dac"
MODEL = "pfet_01v8"
KIT_NAME = "sky130_fd_pr__pfet_01v8"

# Finger counts at the kit's least finger width for which ngspice finds no
# model bin of pfet_01v8 ("could not find a valid modelname"), from op runs of
# 1 to 30 fingers at lengths of 2 um to 8 um. Fingers of 0.5 um to 1 um bin
# at every count.
UNBINNED = (5, 10, 20, 21)

# settings of the [dac] table of the sizing settings
KEYS = ("samples", "seed", "drain_v", "widths", "lengths")


# =============================================================================
# DNL spread of each code step
# =============================================================================

def unit_bits(bits=BITS):
    """Bit of each unit, the unit array of the schematic: 1 of bit 0, 2 of bit 1 and so on."""
    return np.concatenate([np.full(2 ** bit, bit) for bit in range(bits)])


def step_weights(bits=BITS):
    """Change of each unit's share in the current at each code step, (steps, units).

    A set bit dumps its units, so the current into idac falls as the code
    rises. The step from code k to k + 1 is I(k) - I(k + 1); a unit whose
    bit clears at that step returns and counts -1, a unit whose bit sets
    leaves and counts +1. The endpoint LSB is the mean unit, so each
    weight also loses 1/15.
    """
    owner = unit_bits(bits)
    units = len(owner)
    weights = np.zeros((units, units))
    for code in range(units):
        before = [(code >> bit) & 1 for bit in range(bits)]
        after = [((code + 1) >> bit) & 1 for bit in range(bits)]
        for index, bit in enumerate(owner):
            weights[code, index] = after[bit] - before[bit]
    return weights - 1.0 / units


def dnl_sigma(sigma_unit, bits=BITS):
    """DNL spread in LSB of each code step for a relative unit current spread."""
    sigma_unit = float(sigma_unit)
    if not math.isfinite(sigma_unit) or sigma_unit < 0:
        raise MillraceError(f"dac: unit current spread {sigma_unit!r} is not a number of at least zero")
    return sigma_unit * np.sqrt(np.sum(step_weights(bits) ** 2, axis=1))


def dnl_3sigma(sigma_unit, bits=BITS):
    """Three times the DNL spread of the worst code step, in LSB."""
    return 3.0 * float(np.max(dnl_sigma(sigma_unit, bits)))


def relative_spread(currents):
    """Sample standard deviation over the mean of a set of unit currents, all of one sign."""
    values = np.asarray(currents, float)
    if values.ndim != 1 or values.size < 2:
        raise MillraceError(f"dac: a current spread needs at least two samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MillraceError("dac: a unit current is not a finite number")
    if not (np.all(values > 0) or np.all(values < 0)):
        raise MillraceError("dac: the unit currents do not all flow one way, so a unit is off or reversed")
    return float(np.std(values, ddof=1) / abs(np.mean(values)))


# =============================================================================
# Devices of the DAC for a unit geometry and a gain law
# =============================================================================

def reference_fingers(i_ref, i_unit, unit_w=None):
    """Fingers of the reference diode, each a unit, for the nearest ratio to i_ref / i_unit.

    A count that the kit cannot bin at the unit's finger width gives way to
    the nearest count that it can, the lower of two equally near.
    """
    if not (i_ref > 0 and i_unit > 0):
        raise MillraceError(f"dac: reference {i_ref!r} A and unit {i_unit!r} A must both be above zero")
    ratio = i_ref / i_unit
    wanted = max(1, int(round(ratio)))
    refused = UNBINNED if unit_w is not None and abs(unit_w - sizes_file.W_MIN) < 1e-9 else ()
    if wanted not in refused:
        return wanted
    return min((count for count in range(1, 2 * wanted + 2) if count not in refused),
               key=lambda count: (abs(count - ratio), count))


def bleed_size(unit_w, unit_l, i_bleed, i_unit):
    """Width and length of the one-finger bleed pfet that carries i_bleed beside units of unit_w by unit_l.

    Its width over length is I_bleed / I_unit times the unit's, on the
    grid: the unit's length and a width in proportion, or the kit's least
    width and a longer length where that width would be below it.
    """
    if not (i_bleed > 0 and i_unit > 0):
        raise MillraceError(f"dac: bleed {i_bleed!r} A and unit {i_unit!r} A must both be above zero")
    grid, ratio = sizes_file.GRID, i_bleed / i_unit
    width = round(unit_w * ratio / grid) * grid
    if width >= sizes_file.W_MIN - 1e-9:
        return round(width, 3), unit_l
    # below the kit's least width the bleed keeps that width and grows
    # longer instead, for the same width over length
    length = round(sizes_file.W_MIN * unit_l / (unit_w * ratio) / grid) * grid
    return sizes_file.W_MIN, round(length, 3)


def devices(unit_w, unit_l, law, i_ref, fixed):
    """Sizes entries of gain_dac: reference, unit and bleed from the geometry and the law, the rest fixed.

    fixed holds the switch, logic and mirror entries, which the sizing does
    not change.
    """
    bleed_w, bleed_l = bleed_size(unit_w, unit_l, law["i_bleed"], law["i_unit"])
    found = {
        "reference": {"model": MODEL, "w": unit_w, "l": unit_l,
                      "nf": reference_fingers(i_ref, law["i_unit"], unit_w)},
        "unit":      {"model": MODEL, "w": unit_w, "l": unit_l, "nf": 1},
        "bleed":     {"model": MODEL, "w": bleed_w, "l": bleed_l, "nf": 1},
    }
    for name in ("switch", "logic_n", "logic_p", "mirror"):
        if name not in fixed:
            raise MillraceError(f"dac: sizes have no {CELL}.{name}")
        found[name] = dict(fixed[name])
    return found


def dac_area(entries):
    """Estimated layout area in um2 of the DAC."""
    return area.cell_area({CELL: entries}, CELL)


def law_area(i_bleed, i_unit, unit, fixed, i_ref):
    """Estimated DAC area in um2 for arrays of laws, with the unit's w and l held."""
    i_bleed, i_unit = np.atleast_1d(np.asarray(i_bleed, float)), np.atleast_1d(np.asarray(i_unit, float))
    w, l = float(unit["w"]), float(unit["l"])
    return np.array([dac_area(devices(w, l, {"i_bleed": bleed, "i_unit": current}, i_ref, fixed))
                     for bleed, current in zip(i_bleed, i_unit)])


def supply_current(law, i_ref):
    """Current in A that the DAC draws from vdd at every code: reference, bleed and all 15 units.

    Scalars or arrays alike; the model adds it to the supply current.
    """
    return i_ref + law["i_bleed"] + UNITS * law["i_unit"]


# =============================================================================
# Monte Carlo run of the unit
# =============================================================================

def mismatch_deck(unit_w, unit_l, fingers, i_ref, settings, library, process="tt", vdd=1.8, temp=27.0):
    """Deck of one mismatch run: the reference diode at i_ref and a row of units at its gate.

    Every unit is its own instance, so the kit's mismatch section gives
    each its own sample. The drains sit at the mirror's input level. The
    kit's w is the width of all fingers together.
    """
    samples = int(settings["samples"])
    lines = [
        f"* gain DAC unit mismatch, w = {unit_w} um, l = {unit_l} um, {samples} units",
        f'.lib "{library}" {process}_mm',
        f".option seed={int(settings['seed'])}",
        f".temp {temp:g}",
        f"vdd vdd 0 {vdd}",
        f"vdrain drain 0 {settings['drain_v']}",
        f"iref ref 0 {i_ref:.6g}",
        f"xref ref ref vdd vdd {KIT_NAME} w={round(unit_w * fingers, 6)} l={unit_l} nf={fingers}",
    ]
    for index in range(samples):
        lines.append(f"vu{index} drain d{index} 0")
        lines.append(f"xu{index} d{index} ref vdd vdd {KIT_NAME} w={unit_w} l={unit_l} nf=1")
    lines += [".control", "op"]
    lines += [f"echo unit{index} = $&vu{index}#branch" for index in range(samples)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_names(settings):
    return tuple(f"unit{index}" for index in range(int(settings["samples"])))


def _spread(job, result):
    currents = [result.values[name] for name in job.values]
    return relative_spread(currents)


def sweep(candidates, i_unit, i_ref, settings, corners, jobs=None, folder=None, progress=None):
    """Relative unit current spread of each (w, l) candidate at each corner, (candidates, corners).

    One Monte Carlo run a candidate and corner, each with the same seed.
    """
    if not corners:
        raise MillraceError("dac: the unit spread needs at least one corner")
    library = spice.kit_library()
    job_list = []
    for unit_w, unit_l in candidates:
        fingers = reference_fingers(i_ref, i_unit, unit_w)
        for corner in corners:
            job_list.append(spice.Job(
                name=f"dac_w{unit_w:g}_l{unit_l:g}_{corner.name}",
                deck=mismatch_deck(unit_w, unit_l, fingers, i_ref, settings, library, corner.process, corner.vdd,
                                   corner.temp),
                values=unit_names(settings)))
    found = spice.run_all(job_list, jobs=jobs, folder=folder, convert=_spread, progress=progress)
    return np.array(found, float).reshape(len(candidates), len(corners))


def greatest_spread(spreads, corners):
    """Greatest spread of each candidate over the corners, and the corner name where it lies."""
    spreads = np.asarray(spreads, float)
    if spreads.ndim != 2 or spreads.shape[1] != len(corners) or not np.all(np.isfinite(spreads)):
        raise MillraceError(f"dac: spreads of shape {spreads.shape} do not match {len(corners)} corners")
    where = np.argmax(spreads, axis=1)
    return spreads.max(axis=1), [corners[int(index)].name for index in where]


# =============================================================================
# Least-area unit
# =============================================================================

def candidates(settings):
    """Every (w, l) of the settings' grids, in the order they are listed."""
    return [(float(w), float(l)) for w in settings["widths"] for l in settings["lengths"]]


def choose(spreads, law, i_ref, fixed, target):
    """Least-area candidate whose worst step has a 3-sigma DNL within the target.

    spreads maps (w, l) to the relative unit current spread, the greatest
    over the corners. Equal areas keep the candidate listed first. Returns
    the chosen (w, l), its entries and a row of figures for every
    candidate.
    """
    rows = []
    best = None
    for (unit_w, unit_l), spread in spreads.items():
        entries = devices(unit_w, unit_l, law, i_ref, fixed)
        found = {"w": unit_w, "l": unit_l, "sigma_unit": spread, "dnl_3sigma": dnl_3sigma(spread),
                 "area_um2": dac_area(entries)}
        found["meets"] = found["dnl_3sigma"] <= target
        rows.append(found)
        if found["meets"] and (best is None or found["area_um2"] < best[2]["area_um2"]):
            best = ((unit_w, unit_l), entries, found)
    if best is None:
        least = min(rows, key=lambda row: row["dnl_3sigma"]) if rows else None
        shown = f"; the least is {least['dnl_3sigma']:.3f} LSB at w = {least['w']:g} um, l = {least['l']:g} um" \
            if least else ""
        raise MillraceError(f"dac: no unit candidate has a 3-sigma DNL within {target:g} LSB{shown}")
    return best[0], best[1], rows


def read_settings(section, path):
    """The [dac] table of the sizing settings, checked."""
    unknown = sorted(set(section) - set(KEYS))
    if unknown:
        raise MillraceError(f"{path}: unknown key dac.{unknown[0]}")
    for key in KEYS:
        if key not in section:
            raise MillraceError(f"{path}: dac.{key} is missing")
    value = section["drain_v"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MillraceError(f"{path}: dac.drain_v must be a number, got {value!r}")
    for key in ("samples", "seed"):
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < (2 if key == "samples" else 1):
            raise MillraceError(f"{path}: dac.{key} must be a whole number of at least "
                                f"{2 if key == 'samples' else 1}, got {value!r}")
    for key, low, high in (("widths", sizes_file.W_MIN, sizes_file.W_MAX),
                           ("lengths", sizes_file.L_MIN, sizes_file.L_MAX)):
        values = section[key]
        if not isinstance(values, list) or not values:
            raise MillraceError(f"{path}: dac.{key} must be a list of lengths in um")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high \
                    or abs(value / sizes_file.GRID - round(value / sizes_file.GRID)) > 1e-6:
                raise MillraceError(f"{path}: dac.{key} holds {value!r}, not a size on the "
                                    f"{sizes_file.GRID} um grid from {low} to {high} um")
    return dict(section)
