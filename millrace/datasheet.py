# -----------------------------------------------------------------------------
# datasheet.py                   Inputs of the CACE datasheet and its document
# -----------------------------------------------------------------------------
# CACE runs the testbenches of cace/templates/ and judges each parameter
# against its limits. This module writes what those testbenches include
# (the model cards of each corner and the cell netlists chosen by the 'cells'
# condition), the primitive symbols of the cells that a testbench opens below
# the DUT, and compares CACE's DUT netlist with the sign-off netlist.

import os
import re
import tomllib
from pathlib import Path

from . import ROOT, MillraceError
from . import core, passives, spice

CONFIG_FILE = ROOT / "signoff" / "rx_frontend.toml"
DATASHEET_FILE = ROOT / "cace" / "rx_frontend.yaml"
TEMPLATES = ROOT / "cace" / "templates"
SCHEMATICS = ROOT / "xschem"
BUILD = ROOT / "build" / "datasheet"
EXTRACTED = ROOT / "build" / "extracted"

# cells that a testbench instantiates below the DUT, as primitives
BELOW_DUT = ("tia_core", "tia_feedback", "input_dummy_cap", "gain_dac",
             "tia_stage1", "tia_stage2", "tia_stage3", "tia_cmfb", "tia_bias")

# the Monte Carlo corner, named after the kit's mismatch section of tt
MISMATCH = "tt_mm"


# =============================================================================
# Corners
# =============================================================================

def corner_lines(corner, library=None):
    """Model cards, temperature and supply of one corner, as sign-off's header sets them."""
    library = library or spice.kit_library()
    return [*passives.models(library, corner.process, corner.res),
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def datasheet_corners(limits=core.LIMITS_FILE):
    """Every corner of the limits file, and the Monte Carlo corner at the typical one."""
    corners, _ = core.read_limits(limits)
    typical = [corner for corner in corners if corner.name == "tt"]
    if not typical:
        raise MillraceError(f"{limits}: no corner named tt, which the Monte Carlo corner copies")
    mismatch = core.Corner(MISMATCH, MISMATCH, typical[0].vdd, typical[0].temp, typical[0].res, typical[0].cap)
    return [*corners, mismatch]


# =============================================================================
# Cell netlists
# =============================================================================

def laid_out_cells(config=CONFIG_FILE):
    """Cells of the sign-off configuration that have a layout, in its order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise MillraceError(f"{config}: sign-off configuration is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise MillraceError(f"{config}: not valid TOML ({error})") from None
    library = data.get("library", {})
    default = library.get("layout", "")
    names = library.get("cells")
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise MillraceError(f"{config}: library.cells must be a list of cell names")
    layouts = {name: default for name in names}
    for entry in data.get("cell", []):
        if not isinstance(entry, dict) or entry.get("name") not in layouts:
            raise MillraceError(f"{config}: a [[cell]] entry names no cell of library.cells")
        if "layout" in entry:
            layouts[entry["name"]] = entry["layout"]
    return [name for name in names if layouts[name]]


def cell_lines(kind, cells, folder=EXTRACTED):
    """Netlists that a testbench includes ahead of the DUT's for the 'cells' condition.

    ngspice keeps the first definition of a subcircuit, so the extracted
    netlist of each laid-out cell, included first, stands in for the
    schematic one that the DUT's netlist carries.
    """
    if kind == "schematic":
        return ["* every cell from the DUT's schematic netlist"]
    if kind != "extracted":
        raise MillraceError(f"cell netlists '{kind}' are neither 'schematic' nor 'extracted'")
    if not cells:
        raise MillraceError("no cell has a layout, so there is no extracted netlist to include")
    lines = ["* extracted netlist of each laid-out cell, ahead of the DUT's schematic netlist"]
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise MillraceError(f"{spice.where(path)} is missing; run signoff extract "
                                f"signoff/rx_frontend.toml {cell}")
        if not re.search(rf"^\.subckt\s+{cell}\s", path.read_text(), re.MULTILINE | re.IGNORECASE):
            raise MillraceError(f"{spice.where(path)} holds no subcircuit {cell}")
        lines.append(f".include {path}")
    return lines


# =============================================================================
# Primitive symbols
# =============================================================================

def primitive_symbol(cell, text):
    """A cell's symbol made primitive, so that a testbench netlists only its instance line."""
    if text.count("type=subcircuit") != 1:
        raise MillraceError(f"symbol of {cell} does not say type=subcircuit once")
    lines = text.replace("type=subcircuit", "type=primitive").splitlines()
    if not lines or not lines[0].startswith("v {xschem"):
        raise MillraceError(f"symbol of {cell} has no xschem version line")
    note = (f"T {{generated by millrace datasheet symbols from xschem/{cell}.sym: "
            f"primitive for the CACE testbenches}} -80 -100 0 0 0.15 0.15 {{}}")
    return "\n".join([lines[0], *lines[1:], note]) + "\n"


def symbols(check=False, cells=BELOW_DUT, source=SCHEMATICS, target=TEMPLATES):
    """Write, or with check compare, the primitive symbols of the cells below the DUT."""
    stale = []
    for cell in cells:
        path = Path(source) / f"{cell}.sym"
        if not path.is_file():
            raise MillraceError(f"{spice.where(path)} is missing")
        text = primitive_symbol(cell, path.read_text())
        out = Path(target) / f"{cell}.sym"
        if check:
            if not out.is_file() or out.read_text() != text:
                stale.append(out)
        else:
            out.write_text(text)
    if stale:
        raise MillraceError(f"{len(stale)} primitive symbols differ from their cells' symbols (first "
                            f"{spice.where(stale[0])}); run millrace datasheet symbols")


# =============================================================================
# Inputs of a run
# =============================================================================

def prepare(folder=BUILD, limits=core.LIMITS_FILE, config=CONFIG_FILE, extracted=EXTRACTED):
    """Corner files and cell netlist lists under folder, for the testbenches to include."""
    folder = Path(folder)
    header = f"* generated by millrace datasheet prepare from {Path(limits).name} and {Path(config).name}"
    (folder / "corners").mkdir(parents=True, exist_ok=True)
    for corner in datasheet_corners(limits):
        text = "\n".join([header, f"* corner {corner.name}", *corner_lines(corner)]) + "\n"
        (folder / "corners" / f"{corner.name}.spice").write_text(text)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    cells = laid_out_cells(config)
    (folder / "cells" / "schematic.spice").write_text("\n".join([header, *cell_lines("schematic", cells)]) + "\n")
    (folder / "cells" / "extracted.spice").write_text(
        "\n".join([header, *cell_lines("extracted", cells, extracted)]) + "\n")
    return cells


# =============================================================================
# DUT netlist against the sign-off netlist
# =============================================================================

DEVICE = re.compile(r"^[a-z]", re.IGNORECASE)


def netlist_devices(text, where="netlist"):
    """Every device line of each subcircuit: name, nodes and model, and its parameters."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MillraceError(f"{where}: a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MillraceError(f"{where}: .subckt inside {current} or without a name")
            current = words[1]
            if current in cells:
                raise MillraceError(f"{where}: subcircuit {current} is defined twice")
            cells[current] = {"ports": tuple(words[2:]), "devices": {}}
        elif keyword == ".ends":
            if current is None:
                raise MillraceError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise MillraceError(f"{where}: device line outside a subcircuit: {line.strip()!r}")
        elif DEVICE.match(keyword):
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            name = positional[0]
            if name in cells[current]["devices"]:
                raise MillraceError(f"{where}: {current} holds {name} twice")
            cells[current]["devices"][name] = (tuple(positional[1:]), parameters)
        else:
            raise MillraceError(f"{where}: not a netlist line: {line.strip()!r}")
    if current is not None:
        raise MillraceError(f"{where}: subcircuit {current} has no .ends")
    if not cells:
        raise MillraceError(f"{where}: no subcircuit")
    return cells


def compare_netlists(first, second, names=("first", "second")):
    """Differences in ports, devices, nodes, models and sizes between two hierarchical netlists."""
    differences = []
    for cell in sorted(set(first) | set(second)):
        if cell not in first or cell not in second:
            differences.append(f"{cell} is only in the {names[0] if cell in first else names[1]} netlist")
            continue
        if first[cell]["ports"] != second[cell]["ports"]:
            differences.append(f"{cell}: ports {' '.join(first[cell]['ports'])} against "
                               f"{' '.join(second[cell]['ports'])}")
        devices = first[cell]["devices"], second[cell]["devices"]
        for device in sorted(set(devices[0]) | set(devices[1])):
            if device not in devices[0] or device not in devices[1]:
                differences.append(f"{cell}: {device} is only in the "
                                   f"{names[0] if device in devices[0] else names[1]} netlist")
            elif devices[0][device] != devices[1][device]:
                differences.append(f"{cell}: {device} is {' '.join(devices[0][device][0])} "
                                   f"{devices[0][device][1]} against {' '.join(devices[1][device][0])} "
                                   f"{devices[1][device][1]}")
    return differences


# =============================================================================
# Short form
# =============================================================================

SHORT = BUILD / "short"


def short_datasheet(source=DATASHEET_FILE, folder=SHORT, parameter="frontend", corner="tt"):
    """A copy of the datasheet with one parameter at one corner, for CI."""
    import yaml
    source, folder = Path(source), Path(folder)
    data = yaml.safe_load(source.read_text())
    if parameter not in data.get("parameters", {}):
        raise MillraceError(f"{spice.where(source)} has no parameter {parameter}")
    root = (source.parent / data["paths"]["root"]).resolve()
    chosen = data["parameters"][parameter]
    chosen.setdefault("conditions", {})["corner"] = {"enumerate": [corner]}
    data["parameters"] = {parameter: chosen}
    folder.mkdir(parents=True, exist_ok=True)
    data["paths"] = {**data["paths"], "root": os.path.relpath(root, folder.resolve()),
                     **{key: os.path.relpath(folder.resolve() / name, root)
                        for key, name in (("netlist", "netlist"), ("runs", "runs"), ("documentation", "doc"))}}
    path = folder / source.name
    path.write_text(f"# generated by millrace datasheet short from {source.name}: {parameter} at {corner}\n"
                    + yaml.safe_dump(data, sort_keys=False))
    return path
