# -----------------------------------------------------------------------------
# tables.py                      Build and staleness of every table
# -----------------------------------------------------------------------------

import shutil
import tempfile
import time
from pathlib import Path

from . import MillraceError, gmid, passives, spice
from .sweep import FOLDER, TEMPS, StaleTable, temp_label


def _convert(job, result):
    return job.meta.get("convert", gmid.convert)(job, result)


# =============================================================================
# Build
# =============================================================================

def build_tables(out=FOLDER, jobs=None, grid=gmid.GRID, passive_grid=passives.GRID):
    """Run every sweep and write one table a device, process and temperature, and the passive table."""
    out = Path(out)
    count = spice.workers(jobs)
    library = spice.kit_library()
    out.mkdir(parents=True, exist_ok=True)
    runs = out / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out))

    # the longest runs go first, so that the short ones fill the pool at the end
    corners = [(device, process, temp)
               for device in reversed(gmid.DEVICES) for process in gmid.PROCESSES for temp in TEMPS]
    names = gmid.noise_names(grid)
    job_list = [spice.Job(name=f"{device}_{process}_{temp_label(temp)}",
                          deck=gmid.deck(device, process, temp, grid, library),
                          values=names,
                          raws=gmid.raw_names(device, grid),
                          meta={"device": device, "process": process, "temp": temp, "grid": grid,
                                "target": str(staging / gmid.file_name(device, process, temp))})
                for device, process, temp in corners]
    job_list += passives.jobs(library, passive_grid)

    start = time.monotonic()
    print(f"tables: {len(job_list)} ngspice runs, {min(count, len(job_list))} at a time", flush=True)

    def progress(done, total, job):
        print(f"tables: {job.name} done, {done} of {total} runs, {total - done} left, "
              f"{time.monotonic() - start:.0f} s", flush=True)

    try:
        results = spice.run_all(job_list, jobs=count, folder=runs, convert=_convert, progress=progress)
        written = [Path(result) for result in results if isinstance(result, str)]
        passives.assemble([result for result in results if isinstance(result, dict)],
                          staging / passives.FILE, passive_grid)
        for path in written + [staging / passives.FILE]:
            path.replace(out / path.name)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    print(f"tables: {len(written)} tables and {passives.FILE} written to {out} in "
          f"{time.monotonic() - start:.0f} s", flush=True)


# =============================================================================
# Staleness
# =============================================================================

def _problem(error):
    return error.problem if isinstance(error, StaleTable) else str(error)


def stale_tables(out=FOLDER, grid=gmid.GRID, passive_grid=passives.GRID):
    """Problems of the table folder: each table that is missing, damaged or of another grid."""
    problems = []
    for device in gmid.DEVICES:
        for process in gmid.PROCESSES:
            for temp in TEMPS:
                try:
                    gmid.load(device, process, temp, folder=out, grid=grid)
                except MillraceError as error:
                    problems.append(_problem(error))
    try:
        passives.load(out, passive_grid)
    except MillraceError as error:
        problems.append(_problem(error))
    return problems
