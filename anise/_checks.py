"""Argument checks shared by the measurement modules."""

import math

import numpy as np

from anise.errors import MeasurementError


def finite_number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{what} is not finite: {value!r}")
    return number


def positive_number(value, what):
    number = finite_number(value, what)
    if number <= 0:
        raise MeasurementError(f"{what} must be positive, got {number!r}")
    return number


def finite_array(values, what):
    array = np.asarray(values)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} holds a value that is not finite")
    return array


def samples(x, y, x_name, y_name, minimum):
    x = finite_array(x, x_name)
    y = finite_array(y, y_name)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasurementError(f"{x_name} and {y_name} must be 1-D and of equal length, "
                               f"got shapes {x.shape} and {y.shape}")
    if len(x) < minimum:
        raise MeasurementError(f"{len(x)} points given, at least {minimum} needed")
    return x, y


def increasing(x, what):
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{what} is not strictly increasing")


def scalar_or_array(array):
    return float(array) if array.ndim == 0 else array
