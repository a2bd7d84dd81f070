# -----------------------------------------------------------------------------
# spectra_rows.py                Spectra rows picked at 1 MHz
# -----------------------------------------------------------------------------

from millrace.sheet import script_columns

COLUMNS = ("code", "frequency", "zt_db", "zt_deg", "noise_density", "supply_gain_db")
CODES = tuple(range(16))
EDGE_CODES = (0, 15)
FREQUENCY = 1e6

# The rows carry 6 significant digits, so the grid point at 1 MHz reads
# 1e+06 and its neighbours on a 20 a decade grid are 12% away.
FREQUENCY_TOLERANCE = 1e-6


def read_rows(results):
    """Rows of one run as dicts, after checking every column and value."""
    rows = []
    for index, values in enumerate(script_columns(results, COLUMNS, "spectra rows")):
        row = dict(zip(COLUMNS, values))
        if row["code"] not in CODES:
            raise ValueError(f"spectra rows: row {index} names code {row['code']:g}")
        if row["frequency"] <= 0 or row["noise_density"] <= 0:
            raise ValueError(f"spectra rows: row {index} holds a frequency or noise density at or below zero")
        rows.append(row)
    return rows


def at_frequency(rows):
    """The row of each code at 1 MHz, after checking that every code has the same rising grid."""
    grids = {code: [row["frequency"] for row in rows if row["code"] == code] for code in CODES}
    absent = [code for code in CODES if not grids[code]]
    if absent:
        raise ValueError(f"spectra rows: no rows for code {', '.join(str(code) for code in absent)}")

    for code in CODES:
        grid = grids[code]
        if any(upper <= lower for lower, upper in zip(grid, grid[1:])):
            raise ValueError(f"spectra rows: the frequencies of code {code} do not rise")
        if grid != grids[CODES[0]]:
            raise ValueError(f"spectra rows: the grid of code {code} differs from that of code {CODES[0]}")

    picked = {}
    for code in CODES:
        matches = [row for row in rows
                   if row["code"] == code and abs(row["frequency"] / FREQUENCY - 1) <= FREQUENCY_TOLERANCE]
        if len(matches) != 1:
            raise ValueError(f"spectra rows: code {code} has {len(matches)} rows at 1 MHz, not one")
        picked[code] = matches[0]
    return picked


def postprocess(results, conditions):
    picked = at_frequency(read_rows(results))
    return {
        "zt_1mhz":            [picked[code]["zt_db"] for code in CODES],
        "noise_density_1mhz": [picked[code]["noise_density"] for code in EDGE_CODES],
        "supply_gain_1mhz":   [picked[code]["supply_gain_db"] for code in EDGE_CODES],
    }
