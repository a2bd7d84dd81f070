# -----------------------------------------------------------------------------
# sizes.py                       Reader of the committed sizes file
# -----------------------------------------------------------------------------

import tomllib
from pathlib import Path

from . import ROOT, MillraceError

SIZES_FILE = ROOT / "design" / "rx_frontend.sizes.toml"
MODELS     = ("nfet_01v8", "pfet_01v8")
GRID       = 0.005                       # um, the kit's manufacturing grid

# finger widths and lengths the kit bins cover for the 1.8 V devices
W_MIN, W_MAX = 0.42, 100.0
L_MIN, L_MAX = 0.15, 100.0


def _number(where, entry, key):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MillraceError(f"{where}: '{key}' must be a number, got {value!r}")
    return float(value)


def _on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def check_device(where, entry):
    """Check one device entry and return it as a plain dictionary."""
    if not isinstance(entry, dict):
        raise MillraceError(f"{where}: expected a table of model, w, l and nf")
    unknown = set(entry) - {"model", "w", "l", "nf"}
    if unknown:
        raise MillraceError(f"{where}: unknown keys {sorted(unknown)}")
    model = entry.get("model")
    if model not in MODELS:
        raise MillraceError(f"{where}: model {model!r} is not one of {MODELS}")

    w = _number(where, entry, "w")
    l = _number(where, entry, "l")
    nf = entry.get("nf")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise MillraceError(f"{where}: 'nf' must be a whole number of at least 1, got {nf!r}")
    if not W_MIN <= w <= W_MAX:
        raise MillraceError(f"{where}: finger width {w} um is outside {W_MIN} to {W_MAX} um")
    if not L_MIN <= l <= L_MAX:
        raise MillraceError(f"{where}: length {l} um is outside {L_MIN} to {L_MAX} um")
    for key, value in (("w", w), ("l", l)):
        if not _on_grid(value):
            raise MillraceError(f"{where}: '{key}' = {value} um is off the {GRID} um grid")
    return {"model": model, "w": w, "l": l, "nf": nf}


def load(path=SIZES_FILE):
    """Read the sizes file into {cell: {device: {model, w, l, nf}}}."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MillraceError(f"{path}: sizes file is missing") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MillraceError(f"{path}: not valid TOML ({error})") from None

    if not data:
        raise MillraceError(f"{path}: no cells in the sizes file")
    sizes = {}
    for cell, devices in data.items():
        if not isinstance(devices, dict) or not devices:
            raise MillraceError(f"{path}: cell '{cell}' has no devices")
        sizes[cell] = {name: check_device(f"{path}: {cell}.{name}", entry)
                       for name, entry in devices.items()}
    return sizes


def device(sizes, cell, name):
    try:
        return sizes[cell][name]
    except KeyError:
        raise MillraceError(f"sizes file has no device {cell}.{name}") from None
