"""Printing figures as `name = value` lines."""

import re

from anise import _checks
from anise.errors import MeasurementError

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def emit(name, value, digits=6):
    """Print `name = value` to stdout with `digits` significant digits."""
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise MeasurementError(f"figure name {name!r} is not a plain identifier")
    if isinstance(digits, bool) or not isinstance(digits, int) or digits < 1:
        raise MeasurementError(f"digits must be a positive integer, got {digits!r}")
    number = _checks.finite_number(value, name)
    print(f"{name} = {number:.{digits}g}", flush=True)
