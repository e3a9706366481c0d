"""Figures as `name = value` lines: printing them, and reading them back from a log."""

import re
from pathlib import Path

from anise import _checks
from anise.errors import MeasurementError

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def emit(name, value, digits=6):
    """Print `name = value` to stdout with `digits` significant digits."""
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise MeasurementError(f"figure name {name!r} is not a plain identifier")
    if isinstance(digits, bool) or not isinstance(digits, int) or digits < 1:
        raise MeasurementError(f"digits must be a positive integer, got {digits!r}")
    number = _checks.finite_number(value, name)
    print(f"{name} = {number:.{digits}g}", flush=True)


def read_figures(path, names=None):
    """Figures printed as `name = value` lines in the log at path.

    Other lines are left alone. With names given, each must be there.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if match:
            figures[match.group(1)] = _checks.finite_number(match.group(2), f"{match.group(1)} in {path}")
    if not figures:
        raise MeasurementError(f"{path} holds no figure")
    missing = [name for name in names or [] if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return figures
