# -----------------------------------------------------------------------------
# area.py                        Layout area estimate from device sizes
# -----------------------------------------------------------------------------

import numpy as np

from . import MillraceError
from . import sizes as sizes_file

# =============================================================================
# Device footprints
# =============================================================================
# Widths and lengths in um, areas in um2.

# MOS row: the device between its two one-finger dummies, as layout::mos_row
# draws it, MOS_END + 2 l + nf * pitch wide and w + MOS_HEIGHT high, with
# MOS_BOTH_SIDES more where the gate pads alternate.
MOS_END           = {"nfet_01v8": 1.99, "pfet_01v8": 2.35}
MOS_HEIGHT        = {"nfet_01v8": 0.57, "pfet_01v8": 0.81}
MOS_BOTH_SIDES    = {"nfet_01v8": 0.31, "pfet_01v8": 0.19}
GATE_SPACE        = 0.29
GATE_PITCH_MIN    = 0.48
SHARED_CONTACT_L  = 0.26

# Poly resistor: kit heads add 4.16 um to l, and half the kit's 0.48 um
# resistor spacing is kept on every side.
RESISTOR_HEADS    = 4.16
RESISTOR_SPACE    = 0.48

# MIM capacitor: bottom plate around the top plate (capm.3), and metal 3
# kept clear of the next top plate (capm.11), half on every side.
MIM_ENCLOSURE     = 0.14
MIM_SPACE_M3      = 1.34
MIM_MARGIN        = 2 * MIM_ENCLOSURE + (MIM_SPACE_M3 - MIM_ENCLOSURE)

# Routing, taps and spacing, as drawn in tia_stage1
CELL_FACTOR       = 1.612

# =============================================================================
# Instance counts
# =============================================================================
# Devices of each sizes entry in a cell's schematic, and cells of each
# hierarchical cell. The front end is tia_core with the feedback, the dummy
# input capacitor and the gain DAC beside it.
STAGE = {"pair": 2, "tail": 1, "load": 2, "sense": 2}

DEVICE_COUNT = {
    "tia_stage1":      STAGE,
    "tia_stage2":      STAGE,
    "tia_stage3":      STAGE,
    "tia_cmfb":        {"pair": 2, "tail": 1, "diode": 1},
    "tia_bias":        {"reference": 1, "sink": 4, "resistor": 1, "level": 2, "pass": 1,
                        "compensation": 1},
    "tia_feedback":    {"resistor": 2, "leg": 2, "replica": 1, "capacitor": 2},
    "input_dummy_cap": {"unit": 4},
    "gain_dac":        {"reference": 1, "unit": 15, "bleed": 1, "switch": 8, "logic_n": 4, "logic_p": 4,
                        "mirror": 2},
}

CELL_COUNT = {
    "tia_core":        {"tia_stage1": 1, "tia_stage2": 1, "tia_stage3": 1, "tia_cmfb": 3,
                        "tia_bias": 1},
}

FRONT_END = {"tia_core": 1, "tia_feedback": 1, "input_dummy_cap": 1, "gain_dac": 1}


# =============================================================================
# Vectorised footprints
# =============================================================================

def _array(name, value, low=0.0, high=np.inf, low_included=False):
    array = np.asarray(value, dtype=float)
    bad = ~np.isfinite(array) | (array > high)
    bad |= (array < low) if low_included else (array <= low)
    if np.any(bad):
        first = array.flat[int(np.argmax(bad.ravel()))] if array.ndim else float(array)
        raise MillraceError(f"area: {name} = {first} is outside {low} to {high}")
    return array


def mos_box(model, w, l, nf):
    """Width and height in um of MOS rows of finger width w, length l and nf fingers."""
    if model not in sizes_file.MOS_MODELS:
        raise MillraceError(f"area: model {model!r} is not one of {sizes_file.MOS_MODELS}")
    w  = _array("w", w, 0.0, sizes_file.W_MAX)
    l  = _array("l", l, 0.0, sizes_file.L_MAX)
    nf = _array("nf", nf, 1.0, low_included=True)

    # Below the shared-contact length the kit puts gate contacts on both
    # sides in turn once there are two fingers, which widens the pitch and
    # adds a pad row. The limit is taken a little low so that a length of
    # 0.26 um that arithmetic left a hair short still counts as long.
    both_sides = (l < SHARED_CONTACT_L - 1e-9) & (nf >= 2)
    pitch = np.where(both_sides, np.maximum(l + GATE_SPACE, GATE_PITCH_MIN), l + GATE_SPACE)
    width = MOS_END[model] + 2 * l + nf * pitch
    height = w + MOS_HEIGHT[model] + np.where(both_sides, MOS_BOTH_SIDES[model], 0.0)
    return width, height


def resistor_box(w, l):
    """Width and length in um of res_high_po footprints, body width w and length l."""
    w = _array("w", w)
    l = _array("l", l, sizes_file.RESISTOR_L_MIN, low_included=True)
    kit_width = np.isclose(w[..., None], np.array(sizes_file.RESISTOR_WIDTHS), atol=1e-9).any(axis=-1)
    if not np.all(kit_width):
        first = w.flat[int(np.argmin(kit_width.ravel()))] if w.ndim else float(w)
        raise MillraceError(f"area: resistor width {first} um is not one of {sizes_file.RESISTOR_WIDTHS}")
    return w + RESISTOR_SPACE, l + RESISTOR_HEADS + RESISTOR_SPACE


def capacitor_box(w, l):
    """Width and length in um of cap_mim_m3_1 footprints, top plate w by l."""
    w = _array("w", w, sizes_file.CAPACITOR_MIN, sizes_file.CAPACITOR_MAX, low_included=True)
    l = _array("l", l, sizes_file.CAPACITOR_MIN, sizes_file.CAPACITOR_MAX, low_included=True)
    return w + MIM_MARGIN, l + MIM_MARGIN


def mos_area(model, w, l, nf):
    """Footprint in um2 of MOS rows, for scalars or numpy arrays."""
    width, height = mos_box(model, w, l, nf)
    return width * height


def resistor_area(w, l):
    """Footprint in um2 of res_high_po resistors, for scalars or numpy arrays."""
    width, length = resistor_box(w, l)
    return width * length


def capacitor_area(w, l):
    """Footprint in um2 of cap_mim_m3_1 capacitors, for scalars or numpy arrays."""
    width, length = capacitor_box(w, l)
    return width * length


# =============================================================================
# Sizes entries and cells
# =============================================================================

def device_area(entry, where="area"):
    """Footprint in um2 of one sizes entry, without the cell factor."""
    device = sizes_file.check_device(where, entry)
    model = device["model"]
    if model in sizes_file.MOS_MODELS:
        return float(mos_area(model, device["w"], device["l"], device["nf"]))
    if model == sizes_file.RESISTOR:
        return float(resistor_area(device["w"], device["l"]))
    return float(capacitor_area(device["w"], device["l"]))


def cell_area(sizes, cell):
    """Estimated layout area in um2 of one instance of a cell."""
    if cell in CELL_COUNT:
        return sum(count * cell_area(sizes, child) for child, count in CELL_COUNT[cell].items())
    if cell not in DEVICE_COUNT:
        raise MillraceError(f"area: no instance counts for cell {cell}")
    devices = sizes.get(cell)
    if not isinstance(devices, dict):
        raise MillraceError(f"area: sizes have no cell {cell}")

    counts = DEVICE_COUNT[cell]
    missing = sorted(set(counts) - set(devices))
    unknown = sorted(set(devices) - set(counts))
    if missing:
        raise MillraceError(f"area: sizes have no {cell}.{missing[0]}")
    if unknown:
        raise MillraceError(f"area: {cell}.{unknown[0]} is not a device of the {cell} schematic")

    footprint = sum(count * device_area(devices[name], f"area: {cell}.{name}")
                    for name, count in counts.items())
    return CELL_FACTOR * footprint


def total_area(sizes):
    """Estimated layout area in um2 of the front end."""
    return sum(count * cell_area(sizes, cell) for cell, count in FRONT_END.items())


# =============================================================================
# Report
# =============================================================================

def report(sizes):
    """Lines of a table of the estimated area of each cell and the front end."""
    lines = [f"{'cell':<18}{'instances':>10}{'um2 each':>12}{'um2 in all':>12}"]

    def add(cell, count, depth):
        each = cell_area(sizes, cell)
        lines.append(f"{'  ' * depth + cell:<18}{count:>10}{each:>12.1f}{count * each:>12.1f}")
        for child, child_count in CELL_COUNT.get(cell, {}).items():
            add(child, child_count, depth + 1)

    for cell, count in FRONT_END.items():
        add(cell, count, 0)
    lines.append(f"{'front end':<18}{'':>10}{'':>12}{total_area(sizes):>12.1f}")
    return lines


if __name__ == "__main__":
    import sys

    try:
        print("\n".join(report(sizes_file.load(*sys.argv[1:2]))))
    except MillraceError as error:
        print(f"millrace: {error}", file=sys.stderr)
        sys.exit(2)
