# -----------------------------------------------------------------------------
# test_annotate.py               Sizes into schematics and layout dictionary
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from millrace import ROOT, MillraceError, annotate, sizes


@pytest.fixture
def work(tmp_path):
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    for path in (ROOT / "xschem").glob("*.sch"):
        shutil.copy(path, schematics)
    return tmp_path, schematics


def run(tmp_path, schematics, sizes_path, **options):
    annotate.run(sizes_path=sizes_path, schematics=schematics, layout_dict=tmp_path / "sizes.tcl",
                 bench_folder=tmp_path / "bench", **options)


def instance(text, name):
    match = re.search(rf"\{{name={name}\n(.*?)\}}", text, re.DOTALL)
    assert match, f"no instance {name}"
    return dict(re.findall(r"^(W|L|nf)=(\S+)$", match.group(1), re.MULTILINE))


def edited_sizes(tmp_path, cases, old, new):
    text = (cases / "sizes" / "good.toml").read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


# =============================================================================
# Schematics
# =============================================================================

def test_writes_sizes_into_schematic(work, cases):
    tmp_path, schematics = work
    run(tmp_path, schematics, cases / "sizes" / "good.toml")
    text = (schematics / "tia_stage1.sch").read_text()
    assert instance(text, "M1") == {"W": "8", "L": "0.15", "nf": "4"}
    assert instance(text, "M2") == {"W": "8", "L": "0.15", "nf": "4"}
    assert instance(text, "M3") == {"W": "2", "L": "0.5", "nf": "2"}
    assert instance(text, "M5") == {"W": "8", "L": "0.35", "nf": "2"}
    assert instance(text, "R1") == {"W": "1.41", "L": "2.5"}
    assert instance(text, "R2") == {"W": "1.41", "L": "2.5"}


def test_writes_sizes_into_every_cell(work, cases):
    tmp_path, schematics = work
    run(tmp_path, schematics, cases / "sizes" / "good.toml")
    expected = sizes.load(cases / "sizes" / "good.toml")
    for cell, mapping in annotate.DEVICES.items():
        text = (schematics / f"{cell}.sch").read_text()
        for name, key in mapping.items():
            device = expected[cell][key]
            values = instance(text, name)
            if "nf" in device:
                assert float(values["W"]) == pytest.approx(device["w"] * device["nf"]), f"{cell}.{name}"
                assert int(values["nf"]) == device["nf"], f"{cell}.{name}"
            else:
                assert float(values["W"]) == pytest.approx(device["w"]), f"{cell}.{name}"
                assert "nf" not in values
            assert float(values["L"]) == pytest.approx(device["l"]), f"{cell}.{name}"


def test_capacitor_keeps_one_unit(work, cases):
    tmp_path, schematics = work
    run(tmp_path, schematics, cases / "sizes" / "good.toml")
    text = (schematics / "input_dummy_cap.sch").read_text()
    units = re.findall(r"\{name=(C\d)\n.*?\}", text, re.DOTALL)
    assert sorted(units) == ["C1", "C2", "C3", "C4"]
    assert instance(text, "C3") == {"W": "10", "L": "12.5"}
    assert len(re.findall(r"^MF=1$", text, re.MULTILINE)) == 4


def test_check_fails_on_stale_schematic_and_leaves_it(work, cases):
    tmp_path, schematics = work
    before = (schematics / "tia_stage1.sch").read_text()
    with pytest.raises(MillraceError, match="differ from the sizes file"):
        run(tmp_path, schematics, cases / "sizes" / "good.toml", check=True)
    assert (schematics / "tia_stage1.sch").read_text() == before
    assert not (tmp_path / "sizes.tcl").exists()
    assert not (tmp_path / "bench").exists()


def test_committed_schematic_matches_committed_sizes(tmp_path):
    annotate.run(check=True, layout_dict=tmp_path / "sizes.tcl", bench_folder=tmp_path / "bench")
    assert (tmp_path / "bench" / "params.spice").exists()
    assert (tmp_path / "bench" / "codes.inc").exists()


def test_swapped_model_fails(work, tmp_path):
    _, schematics = work
    text = (ROOT / "design" / "rx_frontend.sizes.toml").read_text()
    swapped = text.replace('model = "pfet_01v8"', 'model = "nfet_01v8"')
    path = tmp_path / "swapped.toml"
    path.write_text(swapped)
    with pytest.raises(MillraceError, match="symbol pfet_01v8"):
        run(tmp_path, schematics, path)


def test_mos_sizes_on_a_resistor_fail(work, cases):
    tmp_path, schematics = work
    path = edited_sizes(tmp_path, cases, '[tia_stage1.sense]\nmodel = "res_high_po"\nw     = 1.41\nl     = 2.5\n',
                        '[tia_stage1.sense]\nmodel = "nfet_01v8"\nw     = 1.0\nl     = 2.5\nnf    = 1\n')
    with pytest.raises(MillraceError, match="R1: symbol res_high_po but sizes give nfet_01v8"):
        run(tmp_path, schematics, path)


def test_resistor_sizes_on_a_capacitor_fail(work, cases):
    tmp_path, schematics = work
    path = edited_sizes(tmp_path, cases, 'model = "cap_mim_m3_1"\nw     = 10.0',
                        'model = "res_high_po"\nw     = 0.35')
    with pytest.raises(MillraceError, match="symbol cap_mim_m3_1 but sizes give res_high_po"):
        run(tmp_path, schematics, path)


def test_missing_instance_fails(work, cases):
    tmp_path, schematics = work
    path = schematics / "tia_stage1.sch"
    path.write_text(path.read_text().replace("{name=M3\n", "{name=M9\n"))
    with pytest.raises(MillraceError, match="M9"):
        run(tmp_path, schematics, cases / "sizes" / "good.toml")


def test_missing_resistor_fails(work, cases):
    tmp_path, schematics = work
    path = schematics / "tia_stage2.sch"
    text = path.read_text()
    path.write_text(re.sub(r"C \{sky130_fd_pr/res_high_po\.sym\}[^\n]*\{name=R2\n[^}]*\}\n", "", text))
    with pytest.raises(MillraceError, match=r"tia_stage2: instances \['R2'\] not found"):
        run(tmp_path, schematics, cases / "sizes" / "good.toml")


@pytest.mark.parametrize("cell, name, attribute", [
    ("tia_feedback", "M3", "mult"),
    ("tia_stage1", "R2", "mult"),
    ("input_dummy_cap", "C4", "MF"),
])
def test_multiplier_fails(work, cases, cell, name, attribute):
    tmp_path, schematics = work
    path = schematics / f"{cell}.sch"
    text = path.read_text()
    block = re.search(rf"\{{name={name}\n[^}}]*\}}", text).group(0)
    assert f"{attribute}=1" in block
    path.write_text(text.replace(block, block.replace(f"{attribute}=1", f"{attribute}=2")))
    with pytest.raises(MillraceError, match=f"{cell}.{name}: {attribute} must be 1"):
        run(tmp_path, schematics, cases / "sizes" / "good.toml")


def test_kit_symbol_without_sizes_fails(work, cases):
    tmp_path, schematics = work
    path = schematics / "tia_stage3.sch"
    text = path.read_text()
    path.write_text(text.replace("{sky130_fd_pr/res_high_po.sym} ", "{sky130_fd_pr/res_xhigh_po.sym} ", 1))
    with pytest.raises(MillraceError, match="tia_stage3.R1: kit symbol res_xhigh_po is not one of"):
        run(tmp_path, schematics, cases / "sizes" / "good.toml")


def test_loose_device_in_core_fails(work, cases):
    tmp_path, schematics = work
    device = (schematics / "input_dummy_cap.sch").read_text()
    loose = re.search(r"C \{sky130_fd_pr/cap_mim_m3_1\.sym\}[^\n]*\{name=C1\n[^}]*\}\n", device).group(0)
    path = schematics / "tia_core.sch"
    path.write_text(path.read_text() + loose)
    with pytest.raises(MillraceError, match="tia_core: instance C1 is not in the device map"):
        run(tmp_path, schematics, cases / "sizes" / "good.toml")


def test_missing_schematic_fails(tmp_path, cases):
    with pytest.raises(MillraceError, match="schematic is missing"):
        run(tmp_path, tmp_path, cases / "sizes" / "good.toml")


# =============================================================================
# Sizes file against the device maps
# =============================================================================

def test_cell_without_schematic_fails(work, cases):
    tmp_path, schematics = work
    path = edited_sizes(tmp_path, cases, "[gain_code]",
                        '[tia_spare.unit]\nmodel = "pfet_01v8"\nw = 1.0\nl = 1.0\nnf = 1\n\n[gain_code]')
    with pytest.raises(MillraceError, match="cells without a schematic: tia_spare"):
        run(tmp_path, schematics, path)


def test_unused_device_fails(work, cases):
    tmp_path, schematics = work
    path = edited_sizes(tmp_path, cases, "[gain_code]",
                        '[tia_cmfb.mirror]\nmodel = "pfet_01v8"\nw = 1.0\nl = 1.0\nnf = 1\n\n[gain_code]')
    with pytest.raises(MillraceError, match="tia_cmfb.mirror, which no instance"):
        run(tmp_path, schematics, path)


def test_missing_cell_fails(work, cases):
    tmp_path, schematics = work
    text = (cases / "sizes" / "good.toml").read_text()
    path = tmp_path / "short.toml"
    path.write_text(re.sub(r"\[tia_bias\.\w+\]\n(?:\w+\s*=.*\n)+", "", text))
    with pytest.raises(MillraceError, match="no cell tia_bias"):
        run(tmp_path, schematics, path)


# =============================================================================
# Layout dictionary
# =============================================================================

def test_layout_dictionary_reads_in_tcl(tmp_path, cases):
    path = tmp_path / "sizes.tcl"
    path.write_text(annotate.layout_dictionary(sizes.load(cases / "sizes" / "good.toml")))
    script = (f"source {path}\n"
              "puts [dict get $sizes tia_stage1 load l]\n"
              "puts [dict get $sizes tia_stage1 pair nf]\n"
              "puts [dict get $sizes tia_stage1 sense model]\n"
              "puts [dict get $sizes tia_stage1 sense w]\n"
              "puts [dict exists $sizes tia_stage1 sense nf]\n"
              "puts [dict get $sizes input_dummy_cap unit l]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["0.35", "4", "res_high_po", "1.41", "0", "12.5"]


def test_layout_dictionary_line_of_a_resistor(cases):
    text = annotate.layout_dictionary(sizes.load(cases / "sizes" / "good.toml"))
    assert "dict set sizes tia_stage1 sense [dict create model res_high_po w 1.41 l 2.5]" in text.splitlines()
