# -----------------------------------------------------------------------------
# sweep.py                       Sweep grid shared by the table modules
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from . import ROOT, MillraceError, spice

FOLDER   = ROOT / "build" / "gmid"
FORMAT   = 2
EDGE     = 1e-9                          # V or um, slack at the grid ends
TEMPS    = (-40, 27, 85)


@dataclass(frozen=True)
class Sweep:
    start: float
    stop:  float
    step:  float

    @cached_property
    def values(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        values = np.round(self.start + self.step * np.arange(count), 9)
        values.flags.writeable = False
        return values

    @cached_property
    def nodes(self):
        return tuple(float(value) for value in self.values)


def temp_label(temp):
    return f"{temp:g}C"


# =============================================================================
# Missing and stale tables
# =============================================================================

def build_command(folder):
    """The command that builds every table of a folder."""
    if Path(folder).resolve() == FOLDER.resolve():
        return "make tables"
    return f"millrace tables --if-stale --out {folder}"


class StaleTable(MillraceError):
    """A table that is missing, damaged or of another grid.

    The problem alone is what a rebuild reports. The message adds the
    command that builds the folder, for a run that stops on the table.
    """

    def __init__(self, problem, folder):
        super().__init__(problem, folder)
        self.problem = problem
        self.folder = folder

    def __str__(self):
        return f"{self.problem}; build the tables with `{build_command(self.folder)}`"


def stale(kind, path, problem):
    path = Path(path)
    return StaleTable(f"{kind} table {spice.where(path)} {problem}", path.parent)
