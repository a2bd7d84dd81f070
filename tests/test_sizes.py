# -----------------------------------------------------------------------------
# test_sizes.py                  Sizes file reader
# -----------------------------------------------------------------------------

import pytest

from millrace import MillraceError, sizes


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def device_text(**values):
    entry = {"model": '"nfet_01v8"', "w": "2.0", "l": "0.15", "nf": "4"}
    entry.update(values)
    return "[cell.pair]\n" + "".join(f"{key} = {value}\n" for key, value in entry.items() if value is not None)


def test_reads_good_file(cases):
    result = sizes.load(cases / "sizes" / "good.toml")
    assert result["tia_stage1"]["pair"] == {"model": "nfet_01v8", "w": 2.0, "l": 0.15, "nf": 4}
    assert result["tia_stage1"]["load"]["model"] == "pfet_01v8"


def test_committed_sizes_file_reads():
    result = sizes.load()
    assert set(result["tia_stage1"]) == {"pair", "tail", "load"}


def test_missing_file_fails(tmp_path):
    with pytest.raises(MillraceError, match="missing"):
        sizes.load(tmp_path / "absent.toml")


def test_garbled_file_fails(cases):
    with pytest.raises(MillraceError, match="not valid TOML"):
        sizes.load(cases / "sizes" / "garbled.toml")


def test_empty_file_fails(tmp_path):
    with pytest.raises(MillraceError, match="no cells"):
        sizes.load(write(tmp_path, "# nothing\n"))


@pytest.mark.parametrize("key", ["model", "w", "l", "nf"])
def test_missing_key_fails(tmp_path, key):
    with pytest.raises(MillraceError):
        sizes.load(write(tmp_path, device_text(**{key: None})))


@pytest.mark.parametrize("values, message", [
    ({"model": '"nfet_nokit"'}, "model"),
    ({"w": '"2"'}, "must be a number"),
    ({"nf": "2.5"}, "whole number"),
    ({"nf": "0"}, "whole number"),
    ({"nf": "true"}, "whole number"),
    ({"w": "0.415"}, "outside"),
    ({"l": "0.145"}, "outside"),
    ({"w": "2.003"}, "grid"),
    ({"extra": "1"}, "unknown"),
])
def test_bad_values_fail(tmp_path, values, message):
    with pytest.raises(MillraceError, match=message):
        sizes.load(write(tmp_path, device_text(**values)))


def test_limits_just_inside_pass(tmp_path):
    result = sizes.load(write(tmp_path, device_text(w="0.42", l="0.15", nf="1")))
    assert result["cell"]["pair"]["w"] == 0.42


def test_unknown_device_fails(cases):
    result = sizes.load(cases / "sizes" / "good.toml")
    with pytest.raises(MillraceError, match="tia_stage1.mirror"):
        sizes.device(result, "tia_stage1", "mirror")
