# -----------------------------------------------------------------------------
# step_rows.py                   Overshoot of the output step at each code
# -----------------------------------------------------------------------------

import math

from millrace.sheet import script_columns

COLUMNS = ("code", "time", "vout_v")
STEP_CODES = (0, 15)
STEP_TIME = 2e-9
FINAL_WINDOW = 2e-9
FLATNESS = 0.01

# The rows carry 6 significant digits, so a step below this fraction of the
# output level cannot be told from the rounding of its rows.
RESOLUTION = 1e-4


def read_waveforms(results):
    """Time and output of each step code, after checking every column and value."""
    waveforms = {code: ([], []) for code in STEP_CODES}
    for index, (code, time, vout) in enumerate(script_columns(results, COLUMNS, "step rows")):
        if code not in STEP_CODES:
            raise ValueError(f"step rows: row {index} names code {code:g}")
        waveforms[code][0].append(time)
        waveforms[code][1].append(vout)

    absent = [code for code in STEP_CODES if not waveforms[code][0]]
    if absent:
        raise ValueError(f"step rows: no rows for code {', '.join(str(code) for code in absent)}")
    return waveforms


def overshoot(times, values):
    """Overshoot in percent of the step, taken on its magnitude so that a falling step reads as a rising one."""
    if len(times) != len(values):
        raise ValueError("step rows: time and output differ in length")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("step rows: time does not rise")

    window_start = times[-1] - FINAL_WINDOW
    if window_start < STEP_TIME:
        raise ValueError(f"step rows: the waveform ends at {times[-1]:g} s, short of the step and the final window")
    before = [value for time, value in zip(times, values) if time < STEP_TIME]
    after = [value for time, value in zip(times, values) if time >= STEP_TIME]
    window = [value for time, value in zip(times, values) if time >= window_start]
    if len(before) < 2 or len(window) < 2:
        raise ValueError("step rows: fewer than two points before the step or in the final window")

    initial = math.fsum(before) / len(before)
    final = math.fsum(window) / len(window)
    step = final - initial
    if abs(step) <= RESOLUTION * max(abs(initial), abs(final)):
        raise ValueError(f"step rows: the output steps by {step:g} V from {initial:g} V, too little to resolve")

    # flat within 1% of the step over the final window
    spread = max(abs(value - final) for value in window)
    if spread > FLATNESS * abs(step):
        raise ValueError(f"step rows: the output has not settled, it moves {100 * spread / abs(step):.2f}% "
                         f"of the step in the last {FINAL_WINDOW:g} s")

    sense = 1 if step > 0 else -1
    peak = max(after, key=lambda value: sense * value)
    return 100 * (peak - final) / step


def postprocess(results, conditions):
    waveforms = read_waveforms(results)
    return {
        "overshoot_pct": [overshoot(*waveforms[code]) for code in STEP_CODES],
        "step_code":     list(STEP_CODES),
    }
