# -----------------------------------------------------------------------------
# __init__.py                    millrace sizing tool
# -----------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class MillraceError(Exception):
    """A bad input or a failed run; the command exits with status 2."""
