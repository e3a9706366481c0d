"""Derivatives, interpolation and settling of swept or transient data."""

import numpy as np

from anise import _checks
from anise.errors import MeasurementError
from anise.waves import average


def derivatives(x, y):
    """First and second derivative of y against x, returned as (dy, d2y).

    x may be spaced unevenly and may run either way but must be strictly
    monotonic. Both derivatives are second-order central differences, and
    second-order one-sided at the ends.
    """
    x, y = _checks.samples(x, y, "x", "y", 5)
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("x is not strictly monotonic")
    dy = np.gradient(y, x, edge_order=2)
    d2y = np.gradient(dy, x, edge_order=2)
    return dy, d2y


def value_at(x, y, x0):
    """y at x0 by linear interpolation, for x0 inside the range of x."""
    x, y = _checks.samples(x, y, "x", "y", 2)
    x0 = _checks.finite_number(x0, "x0")
    if x[0] > x[-1]:
        x, y = x[::-1], y[::-1]
    _checks.increasing(x, "x")
    if not x[0] <= x0 <= x[-1]:
        raise MeasurementError(f"{x0:.6g} lies outside {x[0]:.6g} to {x[-1]:.6g}")
    return float(np.interp(x0, x, y))


def settling_time(t, y, start, tolerance=0.02, final_window=None):
    """Time from `start` until y stays within tolerance * |final| of its final value.

    The final value is the time-weighted mean of y over the last
    `final_window` seconds (by default the last 5 % of the run). The moment y
    last enters the band is interpolated between samples, and it must come
    before the final window begins.
    """
    t, y = _checks.samples(t, y, "t", "y", 2)
    _checks.increasing(t, "t")
    start = _checks.finite_number(start, "start")
    tolerance = _checks.positive_number(tolerance, "tolerance")
    if not t[0] <= start <= t[-1]:
        raise MeasurementError(f"start {start:.6g} s lies outside {t[0]:.6g} to {t[-1]:.6g} s")

    # final value
    duration = t[-1] - t[0]
    if final_window is None:
        final_window = 0.05 * duration
    final_window = _checks.positive_number(final_window, "final_window")
    if final_window >= duration:
        raise MeasurementError(f"final window of {final_window:.6g} s covers the whole run")
    window_start = t[-1] - final_window
    final = average(t, y, window_start, t[-1])
    if final == 0:
        raise MeasurementError("final value is 0, so a relative band is meaningless")
    band = tolerance * abs(final)

    # last entry into the band
    first = max(np.searchsorted(t, start, side="right") - 1, 0)
    outside = np.flatnonzero(np.abs(y[first:] - final) > band)
    if len(outside) == 0:
        settled = start
    else:
        last = first + outside[-1]
        if last == len(t) - 1:
            raise MeasurementError("y is outside the band at the end of the run")
        edge = final + band if y[last] > final else final - band
        fraction = (edge - y[last]) / (y[last + 1] - y[last])
        settled = max(t[last] + fraction * (t[last + 1] - t[last]), start)
    if settled > window_start:
        raise MeasurementError(
            f"y settles at {settled:.6g} s, after the final window begins at {window_start:.6g} s"
        )
    return float(settled - start)


def at_crossings(drive, values):
    """values at every zero crossing of drive, each interpolated linearly between its two samples.

    drive and values are sampled at the same times. A sample that is exactly
    zero counts as a crossing once.
    """
    drive, values = _checks.samples(drive, values, "drive", "values", 2)
    sign = np.sign(drive)
    before = np.flatnonzero((sign[:-1] * sign[1:]) < 0)
    zeros = np.flatnonzero(sign == 0)
    if len(before) + len(zeros) == 0:
        raise MeasurementError("the drive never crosses zero")

    fraction = drive[before] / (drive[before] - drive[before + 1])
    crossed = values[before] + fraction * (values[before + 1] - values[before])
    order = np.argsort(np.concatenate((before + fraction, zeros)))
    return np.concatenate((crossed, values[zeros]))[order]
