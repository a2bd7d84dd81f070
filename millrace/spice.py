# -----------------------------------------------------------------------------
# spice.py                       ngspice runs and their results
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ROOT, MillraceError

RUNS_FOLDER = ROOT / "build" / "spice"
LOG_NAME    = "ngspice.log"
DECK_NAME   = "deck.sp"

# Written before the deck is parsed. The kit's models need hsa, and one thread
# a run keeps a pool of runs from oversubscribing the cores.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# A guard against a hung process only (s). A run that reaches it always fails.
TIMEOUT = 900

# ngspice often exits 0 after these, so the log is searched for them
FAILURE = re.compile(
    r"\berror\b|\bfatal\b|aborted|not available|no such vector|not found|undefined"
    r"|timestep too small|singular matrix|stepping failed|can't find|could not find"
    r"|unknown (?:device|model|parameter|subckt)",
    re.IGNORECASE)

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.\[\]@:]*)\s*=\s*(\S+)\s*$")


def where(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------

def kit_library():
    """Path of the kit's combined model library, from $PDK_ROOT and $PDK."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MillraceError("PDK_ROOT is not set, so the SKY130 model library cannot be found")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise MillraceError(f"kit '{kit}' has no model library at $PDK_ROOT/{kit}/libs.tech/combined/sky130.lib.spice")
    return path


def ngspice():
    program = shutil.which("ngspice")
    if program is None:
        raise MillraceError("ngspice is not on the PATH")
    return program


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

@dataclass
class Raw:
    path:     Path
    plotname: str
    names:    list
    data:     np.ndarray                 # points by variables, float64

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name)]
        except ValueError:
            raise MillraceError(f"{where(self.path)}: no vector '{name}'") from None

    def __len__(self):
        return self.data.shape[0]


def read_raw(path, log=None):
    """Read one plot of an ngspice binary raw file."""
    path = Path(path)
    see = f" (see {where(log)})" if log else ""

    def fail(message):
        raise MillraceError(f"{where(path)}: {message}{see}")

    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        fail("raw file was not written")

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        fail("no binary section, the raw file is garbled or ASCII")
    try:
        header = blob[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        fail("raw header is garbled")

    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                fail(f"unreadable variable line '{line.strip()}'")
            variables.append(parts[1])
            continue
        in_variables = False
        key, colon, value = line.partition(":")
        if not colon:
            fail(f"unreadable header line '{line}'")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError):
        fail("raw header lacks the variable count, point count or flags")
    if "real" not in flags:
        fail(f"flags '{' '.join(flags)}' are not supported, only real data is read")
    if count != len(variables) or count == 0:
        fail(f"header announces {count} variables but lists {len(variables)}")

    body = blob[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) != expected:
        fail(f"{len(body)} bytes of data where {points} points of {count} variables take {expected}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        fail("data holds NaN or infinite values")
    return Raw(path, fields.get("Plotname", ""), variables, data)


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def check_log(text, log):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise MillraceError(f"ngspice reported '{line.strip()}' (see {where(log)})")


def read_values(text, names, log):
    """The printed 'name = value' lines for every name asked for."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise MillraceError(f"'{name}' is printed more than once (see {where(log)})")
            try:
                found[name] = float(value)
            except ValueError:
                raise MillraceError(f"'{name}' has the unreadable value '{value}' (see {where(log)})") from None
            if not np.isfinite(found[name]):
                raise MillraceError(f"'{name}' is {value} (see {where(log)})")
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise MillraceError(f"{len(missing)} printed values are missing: {shown} (see {where(log)})")
    return found


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Job:
    name:    str                          # prefix of the run folder
    deck:    str
    values:  tuple = ()                   # names printed as 'name = value'
    raws:    tuple = ()                   # raw files written, relative to the run folder
    timeout: float = TIMEOUT
    meta:    dict = field(default_factory=dict)


@dataclass
class Result:
    folder: Path
    log:    Path
    values: dict
    raws:   dict


def run(job, folder=None):
    """Run one deck in a fresh run folder and read what it printed and wrote."""
    base = Path(folder) if folder is not None else RUNS_FOLDER
    base.mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(prefix=f"{job.name}-", dir=base))
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    (run_folder / DECK_NAME).write_text(job.deck)
    log = run_folder / LOG_NAME

    program = ngspice()
    with open(log, "wb") as out:
        try:
            finished = subprocess.run([program, "-b", DECK_NAME], cwd=run_folder,
                                      stdin=subprocess.DEVNULL, stdout=out,
                                      stderr=subprocess.STDOUT, timeout=job.timeout)
        except subprocess.TimeoutExpired:
            raise MillraceError(f"ngspice hung and was stopped after {job.timeout:g} s (see {where(log)})") from None

    text = log.read_text(errors="replace")
    if finished.returncode != 0:
        raise MillraceError(f"ngspice exited with status {finished.returncode} (see {where(log)})")
    check_log(text, log)
    values = read_values(text, job.values, log)
    raws = {name: read_raw(run_folder / name, log) for name in job.raws}
    return Result(run_folder, log, values, raws)


def _work(job, folder, convert):
    result = run(job, folder)
    return convert(job, result) if convert else result


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def workers(jobs=None):
    count = cores() if jobs is None else jobs
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MillraceError(f"job count must be a whole number of at least 1, got {jobs!r}")
    return count


def run_all(job_list, jobs=None, folder=None, convert=None, progress=None):
    """Run every job in a process pool and return their results in order.

    convert(job, result) runs in the worker, so heavy reading stays there and
    only its return value comes back. progress(done, total, job) is called
    as each run finishes. The first failure stops the pool and is raised.
    """
    job_list = list(job_list)
    count = min(workers(jobs), max(len(job_list), 1))
    results = [None] * len(job_list)
    pool = ProcessPoolExecutor(max_workers=count)
    try:
        futures = {pool.submit(_work, job, folder, convert): index
                   for index, job in enumerate(job_list)}
        for done, future in enumerate(as_completed(futures), start=1):
            index = futures[future]
            results[index] = future.result()
            if progress:
                progress(done, len(job_list), job_list[index])
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results
