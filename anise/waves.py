"""ngspice wrdata tables and tone projection."""

import math
import re
from pathlib import Path

import numpy as np

from anise import _checks
from anise.errors import MeasurementError

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# Only frequency plots (.ac, .sp, fft) hold complex vectors.
_COMPLEX_SCALE = "frequency"

# At 20 points a period linear interpolation reads a tone about 0.8 % low,
# which is the most we accept. The error falls with the square of the density.
MIN_POINTS_PER_PERIOD = 20

_GRID_PER_PERIOD = 256
_GRID_OVERSAMPLING = 4


def read_table(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    ngspice 45 writes a complex vector as two adjacent columns under the same
    name (real, then imaginary). Such pairs are read as one complex array, and
    only when the scale is frequency, so any other repeated name (the scale
    written before every vector without wr_singlescale) is refused.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read table ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    names = lines[0][1]
    if _NUMBER.fullmatch(names[0]):
        raise MeasurementError(f"{path}: no header line (set wr_vecnames before wrdata)")
    columns = _group_columns(names, path)

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} values, the header names {len(names)}"
            )
        for field in fields:
            if not _NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}:{number}: {field!r} is not a number")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value out of range")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    table = {}
    for name, indices in columns:
        if len(indices) == 2:
            table[name] = data[:, indices[0]] + 1j * data[:, indices[1]]
        else:
            table[name] = data[:, indices[0]].copy()
    return table


def _group_columns(names, path):
    if len(names) < 2:
        raise MeasurementError(f"{path}: header names no vector besides the scale")

    scale = names[0]
    columns = [(scale, [0])]
    seen = {scale}
    index = 1
    while index < len(names):
        name = names[index]
        if name in seen:
            raise MeasurementError(f"{path}: header repeats {name!r}")
        seen.add(name)
        pair = (
            scale == _COMPLEX_SCALE
            and index + 1 < len(names)
            and names[index + 1] == name
        )
        width = 2 if pair else 1
        columns.append((name, list(range(index, index + width))))
        index += width
    return columns


def point_at(table, frequency, tolerance=1e-6):
    """Index of the point of a frequency table at frequency, within a relative tolerance."""
    index = int(np.argmin(abs(table["frequency"] - frequency)))
    if abs(table["frequency"][index] - frequency) > tolerance * frequency:
        raise MeasurementError(f"no point at {frequency:.6g} Hz")
    return index


def average(t, y, start, stop):
    """Time-weighted mean of y from start to stop, with y linear between samples."""
    t, y = _checks.samples(t, y, "t", "y", 2)
    _checks.increasing(t, "t")
    start = _checks.finite_number(start, "start")
    stop = _checks.finite_number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s is empty or not inside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)"
        )
    inside = (t > start) & (t < stop)
    window_t = np.concatenate(([start], t[inside], [stop]))
    window_y = np.interp(window_t, t, y)
    return float(np.trapezoid(window_y, window_t) / (stop - start))


def phasor(t, x, frequency, start, periods):
    """Complex peak amplitude of x at frequency over whole periods from start.

    A cos(2 pi f t + phi) gives A exp(j phi). ngspice steps are uneven, so x
    is resampled linearly onto a uniform grid four times denser than the data.
    """
    t, x = _checks.samples(t, x, "t", "x", 2)
    _checks.increasing(t, "t")
    frequency = _checks.positive_number(frequency, "frequency")
    start = _checks.finite_number(start, "start")
    if periods < 1 or periods != int(periods):
        raise MeasurementError(f"periods must be a whole number of at least 1, got {periods!r}")
    periods = int(periods)

    # window ends
    period = 1.0 / frequency
    span = periods * period
    stop = start + span
    slack = 1e-6 * period
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s is not inside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)"
        )

    # data density
    first = max(np.searchsorted(t, start, side="right") - 1, 0)
    last = min(np.searchsorted(t, stop, side="left"), len(t) - 1)
    # Time stamps carry 8 digits in a wrdata file, so a step at the limit is
    # allowed 0.1 % of rounding.
    largest_step = np.max(np.diff(t[first:last + 1]))
    if largest_step > 1.001 * period / MIN_POINTS_PER_PERIOD:
        raise MeasurementError(
            f"a step of {largest_step:.4g} s leaves fewer than "
            f"{MIN_POINTS_PER_PERIOD} points a period at {frequency:.6g} Hz"
        )

    # uniform grid and projection
    density = math.ceil((last - first + 1) / periods)
    per_period = max(_GRID_PER_PERIOD, _GRID_OVERSAMPLING * density)
    count = periods * per_period
    grid = start + np.arange(count) * (span / count)
    values = np.interp(grid, t, x)
    return complex(2.0 / count * np.sum(values * np.exp(-2j * np.pi * frequency * grid)))
