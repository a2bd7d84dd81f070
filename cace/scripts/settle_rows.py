# -----------------------------------------------------------------------------
# settle_rows.py                 Loop margins and settling from settle rows
# -----------------------------------------------------------------------------

from millrace.sheet import script_columns

POINTS = [(code, loop) for code in (0, 15) for loop in (1, 2, 3)]
COLUMNS = ("code", "loop", "cm_pm_deg", "startup_s", "kick_s")


def _single(values, name, start):
    levels = set(values)
    if len(levels) != 1:
        raise ValueError(f"settle rows: run from row {start} gives {len(levels)} different {name} times")
    return levels.pop()


def postprocess(results, conditions):
    rows = script_columns(results, COLUMNS, "settle rows")
    size = len(POINTS)
    if len(rows) % size:
        raise ValueError(f"settle rows: {len(rows)} rows, not a whole number of runs of {size}")

    # Collated samples follow one another, a run of six rows each.
    selected = {"cm_loop_margin": [], "startup_settling": [], "kick_settling": []}
    for start in range(0, len(rows), size):
        run = rows[start:start + size]
        found = sorted((code, loop) for code, loop, *_ in run)
        if found != POINTS:
            raise ValueError(f"settle rows: run from row {start} holds (code, loop) {found}, "
                             f"not {POINTS} once each")
        selected["cm_loop_margin"].extend(margin for _, _, margin, _, _ in run)
        selected["startup_settling"].append(_single([row[3] for row in run], "start-up", start))
        selected["kick_settling"].append(_single([row[4] for row in run], "kick", start))
    return selected
