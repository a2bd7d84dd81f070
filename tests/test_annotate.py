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
    shutil.copy(ROOT / "xschem" / "tia_stage1.sch", schematics)
    return tmp_path, schematics


def instance(text, name):
    match = re.search(rf"\{{name={name}\n(.*?)\}}", text, re.DOTALL)
    assert match, f"no instance {name}"
    return dict(re.findall(r"^(W|L|nf)=(\S+)$", match.group(1), re.MULTILINE))


def test_writes_sizes_into_schematic(work, cases):
    tmp_path, schematics = work
    annotate.run(sizes_path=cases / "sizes" / "good.toml", schematics=schematics,
                 layout_dict=tmp_path / "sizes.tcl")
    text = (schematics / "tia_stage1.sch").read_text()
    assert instance(text, "M1") == {"W": "8", "L": "0.15", "nf": "4"}
    assert instance(text, "M2") == {"W": "8", "L": "0.15", "nf": "4"}
    assert instance(text, "M3") == {"W": "2", "L": "0.5", "nf": "2"}
    assert instance(text, "M5") == {"W": "8", "L": "0.35", "nf": "2"}


def test_check_fails_on_stale_schematic_and_leaves_it(work, cases):
    tmp_path, schematics = work
    before = (schematics / "tia_stage1.sch").read_text()
    with pytest.raises(MillraceError, match="differ from the sizes file"):
        annotate.run(check=True, sizes_path=cases / "sizes" / "good.toml", schematics=schematics,
                     layout_dict=tmp_path / "sizes.tcl")
    assert (schematics / "tia_stage1.sch").read_text() == before
    assert not (tmp_path / "sizes.tcl").exists()


def test_committed_schematic_matches_committed_sizes(tmp_path):
    annotate.run(check=True, layout_dict=tmp_path / "sizes.tcl")


def test_swapped_model_fails(work, tmp_path):
    _, schematics = work
    text = (ROOT / "design" / "rx_frontend.sizes.toml").read_text()
    swapped = text.replace('model = "pfet_01v8"', 'model = "nfet_01v8"')
    path = tmp_path / "swapped.toml"
    path.write_text(swapped)
    with pytest.raises(MillraceError, match="symbol pfet_01v8"):
        annotate.run(sizes_path=path, schematics=schematics, layout_dict=tmp_path / "sizes.tcl")


def test_missing_instance_fails(work, cases):
    tmp_path, schematics = work
    path = schematics / "tia_stage1.sch"
    path.write_text(path.read_text().replace("{name=M3\n", "{name=M9\n"))
    with pytest.raises(MillraceError, match="M9"):
        annotate.run(sizes_path=cases / "sizes" / "good.toml", schematics=schematics,
                     layout_dict=tmp_path / "sizes.tcl")


def test_missing_schematic_fails(tmp_path, cases):
    with pytest.raises(MillraceError, match="schematic is missing"):
        annotate.run(sizes_path=cases / "sizes" / "good.toml", schematics=tmp_path,
                     layout_dict=tmp_path / "sizes.tcl")


def test_layout_dictionary_reads_in_tcl(tmp_path, cases):
    path = tmp_path / "sizes.tcl"
    path.write_text(annotate.layout_dictionary(sizes.load(cases / "sizes" / "good.toml")))
    script = f"source {path}; puts [dict get $sizes tia_stage1 load l]; puts [dict get $sizes tia_stage1 pair nf]"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["0.35", "4"]
