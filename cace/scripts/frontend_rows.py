# -----------------------------------------------------------------------------
# frontend_rows.py               Gain steps and top code of the frontend rows
# -----------------------------------------------------------------------------
# CACE calls postprocess with every column of a run's rows, over every sample
# when the samples are collated. Each run writes a row for each mean and code.

from millrace.sheet import script_columns

CODES = 16


def _runs(results):
    rows = script_columns(results, ("mean", "code", "zt_min_code", "gain_step_db"), "frontend rows")
    block = 2 * CODES
    if len(rows) % block:
        raise ValueError(f"frontend rows come in runs of {block}, got {len(rows)}")
    for start in range(0, len(rows), block):
        run = rows[start:start + block]
        keys = sorted((mean, code) for mean, code, *_ in run)
        if keys != [(mean, code) for mean in (0, 1) for code in range(CODES)]:
            raise ValueError("a frontend run does not hold codes 0 to 15 once each, without and with the mean")
        yield run


def postprocess(results, conditions):
    steps, top = [], []
    for run in _runs(results):
        for mean, code, zt, step in run:
            if code > 0:
                steps.append(step)
            if code == CODES - 1:
                top.append(zt)
    return {"gain_monotonic": steps, "zt_max_code": top}
