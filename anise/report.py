"""Figures as `name = value` lines: printing them, and reading them back from a log."""

import re
from collections import defaultdict
from pathlib import Path

from anise import _checks
from anise.errors import MeasurementError

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def emit(name, value, digits=6):
    """Print `name = value` to stdout with `digits` significant digits."""
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise MeasurementError(f"figure name {name!r} is not a plain identifier")
    number = _checks.finite_number(value, name)
    print(f"{name} = {number:.{digits}g}", flush=True)


def read_figures(path, names=None):
    """Figures printed as `name = value` lines in a log; each of names must be there."""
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


TWOTONE_FIGURES = ("p_in_dbm", "gain_db", "fund_db", "im3_low_db", "im3_high_db", "iip3_low_dbm", "iip3_high_dbm")
_TWOTONE_FOLDER = re.compile(r"(?P<corner>\w+?)_prf_(?P<level>-?[\d.]+)$")


def twotone_records(top):
    """Figures of each run that make twotone leaves under top, by corner and then by level."""
    runs = defaultdict(dict)
    for folder in sorted(Path(top).iterdir()):
        match = _TWOTONE_FOLDER.match(folder.name)
        if match:
            runs[match["corner"]][float(match["level"])] = read_figures(folder / "post.log", TWOTONE_FIGURES)
    if not runs:
        raise MeasurementError(f"{top}: no two-tone runs")
    return runs


# corners of the whole run, in the datasheet's order
CORNERS = ("tt", "ss_cold", "ff_cold", "ss_hot_rbcs", "ff_hot_rbcs")


def run_folders(arguments, root):
    """The whole run's folder and the two-tone record's, as given or where make leaves them."""
    run = Path(arguments[0]).resolve() if arguments else Path(root) / "build/signoff/anise"
    records = Path(arguments[1]).resolve() if len(arguments) > 1 else \
        Path(root) / "build/signoff/twotone.sim.twotone/spec/twotone"
    return run, records
