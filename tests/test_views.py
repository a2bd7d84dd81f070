# -----------------------------------------------------------------------------
# test_views.py                  Netlist and layout make steps
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib

import pytest

from millrace import ROOT, annotate, sizes

CONFIG = tomllib.loads((ROOT / "signoff" / "rx_frontend.toml").read_text())
CELLS = {cell["name"]: cell["ports"].split() for cell in CONFIG["cell"]}
LAYOUT_CELLS = sorted(cell["name"] for cell in CONFIG["cell"] if cell.get("layout") != "")
VENV = ROOT / "build" / "venv"

# tia_core instance, cell and nets in port order
CORE = {
    "x1":  ("tia_stage1", "inp inn o1p o1n cm1 vl1 ibias vdd vss"),
    "x2":  ("tia_stage2", "o1p o1n o2p o2n cm2 vl2 ibias vdd vss"),
    "x3":  ("tia_stage3", "o2p o2n outp outn cm3 vl3 ibias vdd vss"),
    "xc1": ("tia_cmfb",   "cm1 vref vl1 ibias vdd vss"),
    "xc2": ("tia_cmfb",   "cm2 vref vl2 ibias vdd vss"),
    "xc3": ("tia_cmfb",   "cm3 vref vl3 ibias vdd vss"),
    "xb":  ("tia_bias",   "ibias cm3 vref vcm ref_dac vdd vss"),
}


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
    # The copy shares the project's venv. It is never remade from the copy,
    # since a pip install there would point the editable package at the copy.
    env = dict(os.environ, HOME=str(copy))
    return subprocess.run(["make", "-C", str(copy), f"VENV={VENV}", "-o", f"{VENV}/installed", target],
                          capture_output=True, text=True, env=env)


# ============================================================================
# Netlists
# ============================================================================

def subcircuits(netlist):
    """{name: (ports, instance lines)} of every subcircuit in a netlist."""
    found = {}
    name = None
    for line in netlist.splitlines():
        fields = line.split()
        if line.startswith(".subckt "):
            name = fields[1]
            assert name not in found, f"subcircuit {name} is written twice"
            found[name] = (fields[2:], [])
        elif line.startswith(".ends"):
            name = None
        elif name and line[:1] in ("X", "x"):
            found[name][1].append(fields)
    return found


def devices(lines):
    found = {}
    for fields in lines:
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        found[fields[0]] = (fields[-len(params) - 1], params)
    return found


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_netlist_ports_follow_signoff_order(cell):
    text = built(f"build/netlist/{cell}.spice").read_text()
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert header, f"no subcircuit {cell}"
    assert header.group(1).split() == CELLS[cell]


@pytest.mark.parametrize("cell", sorted(cell for cell, mapping in annotate.DEVICES.items() if mapping))
def test_netlist_carries_the_sizes(cell):
    cell_sizes = sizes.load()[cell]
    found = devices(subcircuits(built(f"build/netlist/{cell}.spice").read_text())[cell][1])
    expected = {f"X{name}": key for name, key in annotate.DEVICES[cell].items()}
    assert set(found) == set(expected)
    for name, key in expected.items():
        model, params = found[name]
        device = cell_sizes[key]
        assert model == f"sky130_fd_pr__{device['model']}"
        assert float(params["L"]) == pytest.approx(device["l"])
        assert params["m"] == "1"
        if "nf" in device:
            assert float(params["W"]) == pytest.approx(device["w"] * device["nf"])
            assert int(params["nf"]) == device["nf"]
        else:
            assert float(params["W"]) == pytest.approx(device["w"])
            assert "nf" not in params


def test_core_netlist_wiring():
    found = subcircuits(built("build/netlist/tia_core.spice").read_text())
    assert set(found) == {"tia_core", "tia_stage1", "tia_stage2", "tia_stage3", "tia_cmfb", "tia_bias"}
    ports, lines = found["tia_core"]
    assert ports == CELLS["tia_core"]
    wiring = {fields[0]: (fields[-1], " ".join(fields[1:-1])) for fields in lines}
    assert wiring == CORE


def netlist_core_wiring():
    lines = subcircuits(built("build/netlist/tia_core.spice").read_text())["tia_core"][1]
    return {fields[0]: (fields[-1], " ".join(fields[1:-1])) for fields in lines}


def settle_core_wiring(text):
    """The core instances of the settle bench, with its probe nets and ground as in tia_core."""
    wiring = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in CORE:
            nets = ["vss" if net == "0" else re.sub(r"^(vl\d)a$", r"\1", net) for net in fields[1:-1]]
            wiring[fields[0]] = (fields[-1], " ".join(nets))
    return wiring


def test_settle_bench_rebuilds_the_core_wiring():
    # The settle bench wires the core's cells itself to place its probes, so
    # it must follow the tia_core netlist.
    core = netlist_core_wiring()
    assert settle_core_wiring((ROOT / "benches" / "settle.sp").read_text()) == core


def test_settle_wiring_check_sees_a_swapped_net():
    text = (ROOT / "benches" / "settle.sp").read_text().replace("cm3   vref  vl3a", "cm2   vref  vl3a")
    core = netlist_core_wiring()
    assert settle_core_wiring(text) != core


def test_core_netlist_holds_the_cell_netlists():
    core = subcircuits(built("build/netlist/tia_core.spice").read_text())
    for cell in set(cell for cell, _ in CORE.values()):
        alone = subcircuits(built(f"build/netlist/{cell}.spice").read_text())
        assert core[cell] == alone[cell], f"{cell} differs inside tia_core"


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


def test_core_netlist_step_fails_on_missing_cell_symbol(tmp_path):
    copy = project_copy(tmp_path)
    path = copy / "xschem" / "tia_core.sch"
    text = path.read_text()
    assert "{tia_bias.sym}" in text
    path.write_text(text.replace("{tia_bias.sym}", "{tia_nokit.sym}"))
    result = make(copy, "build/netlist/tia_core.spice")
    assert result.returncode != 0
    assert "could not netlist tia_core" in result.stderr
    assert not (copy / "build" / "netlist" / "tia_core.spice").exists()


def test_core_netlist_step_fails_on_cell_without_schematic(tmp_path):
    # xschem writes an empty subcircuit here and exits 0
    copy = project_copy(tmp_path)
    shutil.copy(copy / "xschem" / "tia_bias.sym", copy / "xschem" / "tia_spare.sym")
    path = copy / "xschem" / "tia_core.sch"
    path.write_text(path.read_text().replace("{tia_bias.sym}", "{tia_spare.sym}"))
    result = make(copy, "build/netlist/tia_core.spice")
    assert result.returncode != 0
    assert "empty subcircuit tia_spare" in result.stdout + result.stderr
    assert "could not netlist tia_core" in result.stderr


def test_bench_target_writes_the_parameter_files(tmp_path):
    copy = project_copy(tmp_path)
    result = make(copy, "bench")
    assert result.returncode == 0, result.stderr
    for name in ("params.spice", "codes.inc"):
        text = (copy / "build" / "bench" / name).read_text()
        assert text == built(f"build/bench/{name}").read_text()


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


@pytest.mark.parametrize("cell", LAYOUT_CELLS)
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
