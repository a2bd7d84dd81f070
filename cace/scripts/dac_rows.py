# -----------------------------------------------------------------------------
# dac_rows.py                    DNL steps and sink headroom from dac rows
# -----------------------------------------------------------------------------

import math

CODES = 16


def _column(results, name, rows=None):
    if name not in results:
        raise ValueError(f"dac rows: no column {name}")
    values = list(results[name])
    if rows is not None and len(values) != rows:
        raise ValueError(f"dac rows: column {name} has {len(values)} values, code has {rows}")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"dac rows: column {name} holds {value!r}, not a finite number")
    return values


def postprocess(results, conditions):
    codes = _column(results, "code")
    dnl = _column(results, "dnl_lsb", len(codes))
    headroom = _column(results, "headroom_v", len(codes))
    if not codes or len(codes) % CODES:
        raise ValueError(f"dac rows: {len(codes)} rows, not a whole number of runs of {CODES} codes")

    # Collated samples follow one another, a run of 16 rows each.
    steps, sinks = [], []
    for start in range(0, len(codes), CODES):
        run = range(start, start + CODES)
        found = sorted(codes[row] for row in run)
        if found != list(range(CODES)):
            raise ValueError(f"dac rows: run from row {start} holds codes {found}, "
                             f"not 0 to {CODES - 1} once each")
        levels = {headroom[row] for row in run}
        if len(levels) != 1:
            raise ValueError(f"dac rows: run from row {start} gives {len(levels)} different headrooms")
        steps.extend(dnl[row] for row in run if codes[row] > 0)
        sinks.extend(headroom[row] for row in run if codes[row] == 0)

    return {"dac_dnl": steps, "vctrl_headroom": sinks}
