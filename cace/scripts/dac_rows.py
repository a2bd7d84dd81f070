# -----------------------------------------------------------------------------
# dac_rows.py                    DNL steps and sink headroom from dac rows
# -----------------------------------------------------------------------------

from millrace.sheet import script_columns

CODES = 16
COLUMNS = ("code", "dnl_lsb", "headroom_v")


def postprocess(results, conditions):
    rows = script_columns(results, COLUMNS, "dac rows")
    if len(rows) % CODES:
        raise ValueError(f"dac rows: {len(rows)} rows, not a whole number of runs of {CODES} codes")

    # Collated samples follow one another, a run of 16 rows each.
    steps, sinks = [], []
    for start in range(0, len(rows), CODES):
        run = rows[start:start + CODES]
        found = sorted(code for code, _, _ in run)
        if found != list(range(CODES)):
            raise ValueError(f"dac rows: run from row {start} holds codes {found}, "
                             f"not 0 to {CODES - 1} once each")
        levels = {headroom for _, _, headroom in run}
        if len(levels) != 1:
            raise ValueError(f"dac rows: run from row {start} gives {len(levels)} different headrooms")
        steps.extend(dnl for code, dnl, _ in run if code > 0)
        sinks.extend(headroom for code, _, headroom in run if code == 0)

    return {"dac_dnl": steps, "vctrl_headroom": sinks}
