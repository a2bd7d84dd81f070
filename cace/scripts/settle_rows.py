# -----------------------------------------------------------------------------
# settle_rows.py                 Loop margins and settling from settle rows
# -----------------------------------------------------------------------------

import math

POINTS = [(code, loop) for code in (0, 15) for loop in (1, 2, 3)]


def _column(results, name, rows=None):
    if name not in results:
        raise ValueError(f"settle rows: no column {name}")
    values = list(results[name])
    if rows is not None and len(values) != rows:
        raise ValueError(f"settle rows: column {name} has {len(values)} values, code has {rows}")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"settle rows: column {name} holds {value!r}, not a finite number")
    return values


def _single(values, run, name, start):
    levels = {values[row] for row in run}
    if len(levels) != 1:
        raise ValueError(f"settle rows: run from row {start} gives {len(levels)} different {name} times")
    return levels.pop()


def postprocess(results, conditions):
    codes = _column(results, "code")
    loops = _column(results, "loop", len(codes))
    margins = _column(results, "cm_pm_deg", len(codes))
    startup = _column(results, "startup_s", len(codes))
    kick = _column(results, "kick_s", len(codes))
    size = len(POINTS)
    if not codes or len(codes) % size:
        raise ValueError(f"settle rows: {len(codes)} rows, not a whole number of runs of {size}")

    # Collated samples follow one another, a run of six rows each.
    selected = {"cm_loop_margin": [], "startup_settling": [], "kick_settling": []}
    for start in range(0, len(codes), size):
        run = range(start, start + size)
        found = sorted((codes[row], loops[row]) for row in run)
        if found != POINTS:
            raise ValueError(f"settle rows: run from row {start} holds (code, loop) {found}, "
                             f"not {POINTS} once each")
        selected["cm_loop_margin"].extend(margins[row] for row in run)
        selected["startup_settling"].append(_single(startup, run, "start-up", start))
        selected["kick_settling"].append(_single(kick, run, "kick", start))
    return selected
