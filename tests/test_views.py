# -----------------------------------------------------------------------------
# test_views.py                  Netlist and layout make steps
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib

import pytest

from millrace import ROOT, sizes

CONFIG = tomllib.loads((ROOT / "signoff" / "rx_frontend.toml").read_text())
CELLS = {cell["name"]: cell["ports"].split() for cell in CONFIG["cell"]}
VENV = ROOT / "build" / "venv"


def built(path):
    full = ROOT / path
    assert full.exists(), f"{path} is missing: run make views first"
    return full


def project_copy(tmp_path):
    """A copy of the sources, with mtimes kept so make rebuilds only what a test changes."""
    copy = tmp_path / "project"
    for name in ("Makefile", "pyproject.toml", "millrace", "xschem", "design", "layout", "signoff"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            copy.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    return copy


def make(copy, target):
    env = dict(os.environ, HOME=str(copy))
    return subprocess.run(["make", "-C", str(copy), f"VENV={VENV}", target],
                          capture_output=True, text=True, env=env)


# ============================================================================
# Netlists
# ============================================================================

def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            found[fields[0]] = (fields[-len(params) - 1], params)
    return found


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_netlist_ports_follow_signoff_order(cell):
    text = built(f"build/netlist/{cell}.spice").read_text()
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert header, f"no subcircuit {cell}"
    assert header.group(1).split() == CELLS[cell]


def test_stage1_netlist_carries_the_sizes():
    stage = sizes.load()["tia_stage1"]
    found = devices(built("build/netlist/tia_stage1.spice").read_text())
    expected = {"XM1": "pair", "XM2": "pair", "XM3": "tail", "XM4": "load", "XM5": "load"}
    assert set(found) == set(expected)
    for name, key in expected.items():
        model, params = found[name]
        device = stage[key]
        assert model == f"sky130_fd_pr__{device['model']}"
        assert float(params["W"]) == pytest.approx(device["w"] * device["nf"])
        assert float(params["L"]) == pytest.approx(device["l"])
        assert int(params["nf"]) == device["nf"]
        assert params["m"] == "1"


def test_netlist_step_fails_on_missing_symbol(tmp_path):
    copy = project_copy(tmp_path)
    path = copy / "xschem" / "tia_stage1.sch"
    path.write_text(path.read_text().replace("devices/lab_pin.sym} 370 -200", "devices/nokit_pin.sym} 370 -200"))
    result = make(copy, "build/netlist/tia_stage1.spice")
    assert result.returncode != 0
    assert "could not netlist tia_stage1" in result.stderr
    assert not (copy / "build" / "netlist" / "tia_stage1.spice").exists()


def test_netlist_step_fails_on_stale_schematic(tmp_path):
    copy = project_copy(tmp_path)
    path = copy / "design" / "rx_frontend.sizes.toml"
    text = path.read_text()
    path.write_text(re.sub(r"(\[tia_stage1\.tail\][^\[]*?nf\s*=\s*)(\d+)", lambda m: m.group(1) + str(int(m.group(2)) + 2), text))
    result = make(copy, "build/netlist/tia_stage1.spice")
    assert result.returncode != 0
    assert "differ from the sizes file" in result.stderr


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_symbol_pins_follow_signoff_order(cell):
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    assert re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=", text, re.MULTILINE) == CELLS[cell]


# ============================================================================
# Layouts
# ============================================================================

def gds_labels(path, cell):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    assert top is not None, f"{path} has no cell {cell}"
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    return labels


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_layout_labels_every_port_in_top_cell(cell):
    labels = gds_labels(built(f"build/gds/{cell}.gds"), cell)
    missing = set(CELLS[cell]) - labels
    assert not missing, f"ports without a label in {cell}: {sorted(missing)}"


def test_layout_step_fails_on_garbled_sizes(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "build" / "layout").mkdir(parents=True)
    (copy / "build" / "layout" / "sizes.tcl").write_text("set sizes [dict create tia_stage1\n")
    result = subprocess.run([str(copy / "layout" / "build.sh"), "tia_stage1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "Magic failed on tia_stage1" in result.stderr
    assert not (copy / "build" / "gds" / "tia_stage1.gds").exists()


def test_layout_step_fails_on_missing_device(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "build" / "layout").mkdir(parents=True)
    text = built("build/layout/sizes.tcl").read_text()
    (copy / "build" / "layout" / "sizes.tcl").write_text(
        "\n".join(line for line in text.splitlines() if " tail " not in line) + "\n")
    result = subprocess.run([str(copy / "layout" / "build.sh"), "tia_stage1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (copy / "build" / "gds" / "tia_stage1.gds").exists()


def test_layout_step_builds_from_sizes(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "build" / "layout").mkdir(parents=True)
    shutil.copy(built("build/layout/sizes.tcl"), copy / "build" / "layout" / "sizes.tcl")
    result = subprocess.run([str(copy / "layout" / "build.sh"), "tia_stage1"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert set(CELLS["tia_stage1"]) <= gds_labels(copy / "build" / "gds" / "tia_stage1.gds", "tia_stage1")
