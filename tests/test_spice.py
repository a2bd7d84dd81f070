# -----------------------------------------------------------------------------
# test_spice.py                  ngspice runner, logs and raw files
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from millrace import MillraceError, spice

DIVIDER = """* divider
v1 top 0 dc 1
r1 top mid 1k
r2 mid 0 3k
.control
op
let ratio = v(mid) / v(top)
print ratio
dc v1 0 2 0.5
write div.raw
.endc
.end
"""


def divider(name="divider", **extra):
    return spice.Job(name=name, deck=DIVIDER, values=("ratio",), raws=("div.raw",), **extra)


def fake_program(tmp_path, monkeypatch, body):
    program = tmp_path / "fake-ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    monkeypatch.setattr(spice, "ngspice", lambda: str(program))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_run_reads_printed_values_and_raw(tmp_path):
    result = spice.run(divider(), folder=tmp_path)

    assert result.values == {"ratio": pytest.approx(0.75, rel=1e-6)}
    raw = result.raws["div.raw"]
    assert np.allclose(raw["v(v-sweep)"], [0, 0.5, 1.0, 1.5, 2.0])
    assert np.allclose(raw["v(mid)"], 0.75 * raw["v(v-sweep)"])
    assert result.log == result.folder / "ngspice.log"
    assert result.folder.parent == tmp_path


def test_each_run_gets_a_fresh_folder_with_spiceinit(tmp_path):
    first = spice.run(divider(), folder=tmp_path)
    second = spice.run(divider(), folder=tmp_path)

    assert first.folder != second.folder
    lines = (first.folder / ".spiceinit").read_text().splitlines()
    assert lines == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


def test_deck_error_names_the_log(tmp_path):
    job = spice.Job("broken", "* broken\nv1 a 0 1\nxq a 0 nosuchsubckt\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MillraceError, match=r"broken-\w+/ngspice\.log"):
        spice.run(job, folder=tmp_path)


def test_missing_printed_value_fails(tmp_path):
    job = spice.Job("divider", DIVIDER, values=("ratio", "gain"))
    with pytest.raises(MillraceError, match=r"missing: gain .*ngspice\.log"):
        spice.run(job, folder=tmp_path)


def test_missing_raw_file_fails(tmp_path):
    job = spice.Job("noraw", DIVIDER, values=("ratio",), raws=("other.raw",))
    with pytest.raises(MillraceError, match="raw file was not written"):
        spice.run(job, folder=tmp_path)


def test_missing_vector_fails_at_ngspice(tmp_path):
    deck = DIVIDER.replace("print ratio", "print ratio\nprint v(nowhere)")
    with pytest.raises(MillraceError, match="ngspice reported"):
        spice.run(spice.Job("novector", deck, values=("ratio",)), folder=tmp_path)


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    fake_program(tmp_path, monkeypatch, "echo 'ratio = 0.75'\nexit 3")
    with pytest.raises(MillraceError, match=r"status 3 .*ngspice\.log"):
        spice.run(divider(), folder=tmp_path / "runs")


def test_hung_run_fails(tmp_path, monkeypatch):
    fake_program(tmp_path, monkeypatch, "exec sleep 30")
    with pytest.raises(MillraceError, match=r"hung .*ngspice\.log"):
        spice.run(divider(timeout=0.5), folder=tmp_path / "runs")


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(MillraceError, match="ngspice is not on the PATH"):
        spice.ngspice()


# -----------------------------------------------------------------------------
# Pool
# -----------------------------------------------------------------------------

def _ratio(job, result):
    return job.meta["index"], result.values["ratio"]


def test_pool_keeps_the_order_and_converts_in_the_worker(tmp_path):
    jobs = [divider(f"divider{index}", meta={"index": index}) for index in range(4)]
    seen = []
    results = spice.run_all(jobs, jobs=2, folder=tmp_path, convert=_ratio,
                            progress=lambda done, total, job: seen.append((done, total)))

    assert results == [(index, pytest.approx(0.75)) for index in range(4)]
    assert seen == [(1, 4), (2, 4), (3, 4), (4, 4)]


def test_pool_raises_the_first_failure(tmp_path):
    jobs = [divider(), spice.Job("broken", "* broken\nxq a 0 nosuchsubckt\n.end\n")]
    with pytest.raises(MillraceError, match="broken"):
        spice.run_all(jobs, jobs=2, folder=tmp_path)


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True])
def test_bad_job_count_fails(jobs):
    with pytest.raises(MillraceError, match="job count"):
        spice.workers(jobs)


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

LOG = "Circuit: * test\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngm = 1.5e-04\nid = 2e-05\n"


def test_printed_values_are_read():
    assert spice.read_values(LOG, ("gm", "id"), "run/ngspice.log") == {"gm": 1.5e-4, "id": 2e-5}


@pytest.mark.parametrize("line, message", [
    ("gm = 1.5e-04.3", "unreadable value"),
    ("gm = nan", "is nan"),
    ("gm = 2e-4\ngm = 3e-4", "more than once"),
])
def test_garbled_printed_value_fails(line, message):
    text = LOG.replace("gm = 1.5e-04", line)
    with pytest.raises(MillraceError, match=message + r".*run/ngspice\.log"):
        spice.read_values(text, ("gm", "id"), "run/ngspice.log")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xq a 0 nosuchsubckt",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Warning from checkvalid: vector inoise_spectrum is not available or has zero length.",
    "run simulation(s) aborted",
])
def test_failure_lines_in_the_log_fail(line):
    with pytest.raises(MillraceError, match=r"ngspice reported .*run/ngspice\.log"):
        spice.check_log(LOG + line + "\n", "run/ngspice.log")


def test_clean_log_passes():
    spice.check_log(LOG, "run/ngspice.log")


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def raw_file(path, names, data, points=None, flags="real"):
    data = np.asarray(data, "<f8")
    header = ["Title: * test", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else data.shape[0]}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def test_raw_file_is_read(tmp_path):
    data = [[0.0, 1.0], [0.5, 2.0], [1.0, 3.0]]
    raw = spice.read_raw(raw_file(tmp_path / "a.raw", ["v(v-sweep)", "v(out)"], data))
    assert len(raw) == 3
    assert np.array_equal(raw["v(out)"], [1.0, 2.0, 3.0])
    with pytest.raises(MillraceError, match="no vector 'v\\(in\\)'"):
        raw["v(in)"]


def test_truncated_raw_file_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "v(out)"], np.ones((3, 2)))
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(MillraceError, match=r"bytes of data .*run/ngspice\.log"):
        spice.read_raw(path, "run/ngspice.log")


@pytest.mark.parametrize("garble, message", [
    (lambda blob: blob.replace(b"Binary:\n", b"Values:\n"), "no binary section"),
    (lambda blob: blob.replace(b"No. Points: 3", b"No. Points: three"), "lacks"),
    (lambda blob: blob.replace(b"Flags: real", b"Flags: complex"), "only real"),
    (lambda blob: blob.replace(b"\t1\tv(out)\tvoltage\n", b""), "announces 2 variables"),
    (lambda blob: blob.replace(b"Date: today", b"Date today"), "unreadable header line"),
])
def test_garbled_raw_file_fails(tmp_path, garble, message):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "v(out)"], np.ones((3, 2)))
    path.write_bytes(garble(path.read_bytes()))
    with pytest.raises(MillraceError, match=message):
        spice.read_raw(path)


def test_raw_file_with_nan_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "v(out)"], [[0.0, np.nan]])
    with pytest.raises(MillraceError, match="NaN"):
        spice.read_raw(path)


# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------

def test_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(MillraceError, match="kit 'nokit'"):
        spice.kit_library()


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MillraceError, match="PDK_ROOT is not set"):
        spice.kit_library()
