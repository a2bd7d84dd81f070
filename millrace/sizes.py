# -----------------------------------------------------------------------------
# sizes.py                       Reader of the committed sizes file
# -----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from . import ROOT, MillraceError

SIZES_FILE = ROOT / "design" / "rx_frontend.sizes.toml"
MOS_MODELS = ("nfet_01v8", "pfet_01v8")
RESISTOR   = "res_high_po"
CAPACITOR  = "cap_mim_m3_1"
MODELS     = MOS_MODELS + (RESISTOR, CAPACITOR)
GRID       = 0.005                       # um, the kit's manufacturing grid

# finger widths and lengths the kit bins cover for the 1.8 V devices
W_MIN, W_MAX = 0.42, 100.0
L_MIN, L_MAX = 0.15, 100.0

# poly resistor body widths of the kit, and its least body length
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_L_MIN  = 0.5

# MIM unit sides
CAPACITOR_MIN, CAPACITOR_MAX = 1.0, 30.0

# gain code law, idac(k) = i_bleed + (CODES - 1 - k) * i_unit
GAIN_CODE = "gain_code"
PREDICTED = "predicted"
GAIN_KEYS = ("i_bleed", "i_unit")
CODES     = 16


def _number(where, entry, key):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MillraceError(f"{where}: '{key}' must be a number, got {value!r}")
    return float(value)


def _on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def _check_grid(where, values):
    for key, value in values:
        if not _on_grid(value):
            raise MillraceError(f"{where}: '{key}' = {value} um is off the {GRID} um grid")


def _check_mos(where, model, w, l, entry):
    nf = entry.get("nf")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise MillraceError(f"{where}: 'nf' must be a whole number of at least 1, got {nf!r}")
    if not W_MIN <= w <= W_MAX:
        raise MillraceError(f"{where}: finger width {w} um is outside {W_MIN} to {W_MAX} um")
    if not L_MIN <= l <= L_MAX:
        raise MillraceError(f"{where}: length {l} um is outside {L_MIN} to {L_MAX} um")
    _check_grid(where, (("w", w), ("l", l)))
    return {"model": model, "w": w, "l": l, "nf": nf}


def _check_resistor(where, model, w, l):
    if not any(abs(w - width) < 1e-9 for width in RESISTOR_WIDTHS):
        raise MillraceError(f"{where}: width {w} um is not one of the kit's {RESISTOR} widths {RESISTOR_WIDTHS}")
    if l < RESISTOR_L_MIN:
        raise MillraceError(f"{where}: length {l} um is below the kit's least {RESISTOR_L_MIN} um")
    _check_grid(where, (("l", l),))
    return {"model": model, "w": w, "l": l}


def _check_capacitor(where, model, w, l):
    for key, value in (("w", w), ("l", l)):
        if not CAPACITOR_MIN <= value <= CAPACITOR_MAX:
            raise MillraceError(f"{where}: '{key}' = {value} um is outside {CAPACITOR_MIN} to {CAPACITOR_MAX} um")
    _check_grid(where, (("w", w), ("l", l)))
    return {"model": model, "w": w, "l": l}


def check_device(where, entry):
    """Check one device entry and return it as a plain dictionary."""
    if not isinstance(entry, dict):
        raise MillraceError(f"{where}: expected a table of model, w, l and nf")
    model = entry.get("model")
    if model not in MODELS:
        raise MillraceError(f"{where}: model {model!r} is not one of {MODELS}")
    allowed = {"model", "w", "l", "nf"} if model in MOS_MODELS else {"model", "w", "l"}
    unknown = set(entry) - allowed
    if unknown:
        raise MillraceError(f"{where}: unknown keys {sorted(unknown)} for a {model}")

    w = _number(where, entry, "w")
    l = _number(where, entry, "l")
    if model == RESISTOR:
        return _check_resistor(where, model, w, l)
    if model == CAPACITOR:
        return _check_capacitor(where, model, w, l)
    return _check_mos(where, model, w, l, entry)


def check_gain_code(where, table):
    """Check the gain code law and return its two currents in A."""
    if not isinstance(table, dict):
        raise MillraceError(f"{where}: expected a table of {' and '.join(GAIN_KEYS)}")
    unknown = set(table) - set(GAIN_KEYS)
    if unknown:
        raise MillraceError(f"{where}: unknown keys {sorted(unknown)}")
    law = {}
    for key in GAIN_KEYS:
        value = _number(where, table, key)
        if not math.isfinite(value) or value <= 0:
            raise MillraceError(f"{where}: '{key}' must be a finite current above zero, got {value!r}")
        law[key] = value
    return law


def _read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MillraceError(f"{path}: sizes file is missing") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MillraceError(f"{path}: not valid TOML ({error})") from None

    law_table = data.pop(GAIN_CODE, None)
    predicted = check_predicted(f"{path}: {PREDICTED}", data.pop(PREDICTED, {}))
    if not data:
        raise MillraceError(f"{path}: no cells in the sizes file")
    if law_table is None:
        raise MillraceError(f"{path}: no [{GAIN_CODE}] table")
    law = check_gain_code(f"{path}: {GAIN_CODE}", law_table)

    sizes = {}
    for cell, devices in data.items():
        if not isinstance(devices, dict) or not devices:
            raise MillraceError(f"{path}: cell '{cell}' has no devices")
        sizes[cell] = {name: check_device(f"{path}: {cell}.{name}", entry)
                       for name, entry in devices.items()}
    return sizes, law, predicted


def check_predicted(where, table):
    """Predicted figures, {corner: {figure: value}} with one area_um2 beside them."""
    if not isinstance(table, dict):
        raise MillraceError(f"{where}: expected a table")
    predicted = {}
    for key, value in table.items():
        if isinstance(value, dict):
            for figure, number in value.items():
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise MillraceError(f"{where}.{key}.{figure} must be a finite number, got {number!r}")
            predicted[key] = {figure: float(number) for figure, number in value.items()}
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MillraceError(f"{where}.{key} must be a finite number or a table, got {value!r}")
        else:
            predicted[key] = float(value)
    return predicted


def load(path=SIZES_FILE):
    """Read the sizes file into {cell: {device: {model, w, l[, nf]}}}."""
    return _read(path)[0]


def gain_code(path=SIZES_FILE):
    """Read the gain code law of the sizes file as {i_bleed, i_unit}."""
    return _read(path)[1]


def predicted(path=SIZES_FILE):
    """Read the figures that millrace size recorded, {} for a file it did not write."""
    return _read(path)[2]


def idac(law, code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise MillraceError(f"gain code {code!r} is outside 0 to {CODES - 1}")
    return law["i_bleed"] + (CODES - 1 - code) * law["i_unit"]


def device(sizes, cell, name):
    try:
        return sizes[cell][name]
    except KeyError:
        raise MillraceError(f"sizes file has no device {cell}.{name}") from None


# =============================================================================
# Writer
# =============================================================================

SECTIONS = (
    ("Core gain stages",                 ("tia_stage1", "tia_stage2", "tia_stage3")),
    ("Common-mode control",              ("tia_cmfb",)),
    ("Bias reference and vcm buffer",    ("tia_bias",)),
    ("Feedback legs and replica",        ("tia_feedback",)),
    ("Dummy input capacitor",            ("input_dummy_cap",)),
    ("Gain DAC",                         ("gain_dac",)),
)
RULE = "# " + "=" * 76


def _value(value):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def dumps(sizes, law, predicted, header):
    """Text of a sizes file, with the header lines first and the predictions last."""
    lines = list(header)
    placed = set()
    for title, cells in SECTIONS:
        lines += ["", RULE, f"# {title}", RULE]
        for cell in cells:
            for name, entry in sizes.get(cell, {}).items():
                lines += ["", f"[{cell}.{name}]"]
                lines += [f"{key:<5} = " + (f'"{entry[key]}"' if key == "model" else _value(entry[key]))
                          for key in ("model", "w", "l", "nf") if key in entry]
            placed.add(cell)
    missing = sorted(set(sizes) - placed)
    if missing:
        raise MillraceError(f"sizes writer has no section for cell {missing[0]}")

    lines += ["", RULE, "# Gain code law", RULE, "# idac(k) = i_bleed + (15 - k) * i_unit for code k = 0 to 15, in A",
              "", f"[{GAIN_CODE}]"]
    lines += [f"{key:<7} = {law[key]:.4g}" for key in GAIN_KEYS]

    if predicted:
        lines += ["", RULE, "# Predicted figures", RULE,
                  "# Worst of codes 0 to 15, without and with the mean photocurrent, at each corner"]
        scalars = {key: value for key, value in predicted.items() if not isinstance(value, dict)}
        if scalars:
            lines += ["", f"[{PREDICTED}]"] + [f"{key} = {value:.6g}" for key, value in scalars.items()]
        for corner, figures in predicted.items():
            if isinstance(figures, dict):
                lines += ["", f"[{PREDICTED}.{corner}]"]
                width = max(len(name) for name in figures)
                lines += [f"{name:<{width}} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"
