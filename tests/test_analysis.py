import numpy as np
import pytest

from anise import MeasurementError
from anise.analysis import at_crossings, derivatives, settling_time, value_at


def cubic(x):
    return 2 * x**3 - x**2 + 3 * x + 1, 6 * x**2 - 2 * x + 3, 12 * x - 2


# derivatives


@pytest.mark.parametrize("order", [1, -1])
def test_derivatives_of_cubic(order):
    x = np.linspace(1.0, 2.0, 2001)[::order]
    y, slope, curvature = cubic(x)
    dy, d2y = derivatives(x, y)
    inner = slice(2, -2)
    assert np.allclose(dy[inner], slope[inner], rtol=1e-6, atol=0)
    assert np.allclose(d2y[inner], curvature[inner], rtol=1e-6, atol=0)


def test_derivatives_of_quadratic_on_uneven_grid():
    rng = np.random.default_rng(11)
    x = np.cumsum(rng.uniform(0.5, 1.5, 40))
    dy, d2y = derivatives(x, 3 * x**2 - 5 * x + 2)
    assert np.allclose(dy, 6 * x - 5, rtol=1e-9, atol=1e-9)
    assert np.allclose(d2y, 6.0, rtol=1e-9)


def test_derivatives_refuse():
    with pytest.raises(MeasurementError):
        derivatives([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 4.0, 9.0])
    with pytest.raises(MeasurementError):
        derivatives([0.0, 1.0, 3.0, 2.0, 4.0], [0.0, 1.0, 9.0, 4.0, 16.0])
    with pytest.raises(MeasurementError):
        derivatives([0.0, 1.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 4.0, 9.0])


# interpolation


def test_value_at():
    x = [0.0, 1.0, 2.0]
    y = [0.0, 10.0, 30.0]
    assert value_at(x, y, 1.5) == pytest.approx(20.0)
    assert value_at(x, y, 0.25) == pytest.approx(2.5)
    assert value_at(x, y, 2.0) == pytest.approx(30.0)
    assert value_at(x[::-1], y[::-1], 1.5) == pytest.approx(20.0)
    for outside in (-0.1, 2.1, np.nan):
        with pytest.raises(MeasurementError):
            value_at(x, y, outside)


# settling


TAU = 1e-6


def uneven_time(stop, count, seed):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, stop, count)), [stop]))


def test_settling_of_rising_exponential():
    t = uneven_time(20 * TAU, 20000, seed=1)
    y = 1 - np.exp(-t / TAU)
    assert settling_time(t, y, 0.0) == pytest.approx(TAU * np.log(50), rel=0.01)
    assert settling_time(t, y, 0.0, tolerance=0.05) == pytest.approx(TAU * np.log(20), rel=0.01)


def test_settling_of_falling_exponential_from_later_start():
    t = uneven_time(25 * TAU, 25000, seed=2)
    begin = 5 * TAU
    y = np.where(t < begin, 5.0, 2 + 3 * np.exp(-(t - begin) / TAU))
    assert settling_time(t, y, begin) == pytest.approx(TAU * np.log(75), rel=0.01)


def test_settled_from_start_gives_zero():
    t = np.linspace(0.0, 1e-6, 101)
    assert settling_time(t, np.full_like(t, 1.2), 0.5e-6) == 0.0


def test_final_value_window():
    # The late step decides the final value only while the window stays inside the last 10 %.
    t = np.linspace(0.0, 1.0, 1001)
    y = np.where(t < 0.9, 1.0, 2.0)
    assert settling_time(t, y, 0.0) == pytest.approx(0.9, abs=1e-3)
    assert settling_time(t, y, 0.0, final_window=0.08) == pytest.approx(0.9, abs=1e-3)
    with pytest.raises(MeasurementError):
        settling_time(t, y, 0.0, final_window=0.2)


def test_glitch_in_final_window_raises():
    t = np.linspace(0.0, 1.0, 1001)
    y = np.where((t > 0.96) & (t < 0.962), 1.1, 1.0)
    with pytest.raises(MeasurementError):
        settling_time(t, y, 0.0)
    assert settling_time(t, y, 0.0, final_window=0.03) == pytest.approx(0.962, abs=1e-3)


def test_settling_refuses():
    t = np.linspace(0.0, 1.0, 1001)
    with pytest.raises(MeasurementError):
        settling_time(t, t, 0.0)
    with pytest.raises(MeasurementError):
        settling_time(t, 1 - np.exp(-t / 0.01), 1.5)
    with pytest.raises(MeasurementError):
        settling_time(t, 1 - np.exp(-t / 0.01), -0.1)
    with pytest.raises(MeasurementError):
        settling_time(t, np.maximum(0.0, 0.5 - t), 0.0)


# values at the zero crossings of a drive


def test_at_crossings_of_sine():
    t = np.linspace(0.0, 1.0, 1001)
    crossings = (np.arange(1, 7) * np.pi - 0.1) / (6 * np.pi)
    values = at_crossings(np.sin(6 * np.pi * t + 0.1), 3 * t - 1)
    assert np.allclose(values, 3 * crossings - 1, atol=1e-9)


def test_at_crossings_both_directions_and_exact_zero():
    drive = np.array([2.0, -2.0, -1.0, 0.0, 1.0, 3.0, -1.0])
    values = np.array([10.0, 20.0, 0.0, 5.0, 0.0, 40.0, 80.0])
    assert np.allclose(at_crossings(drive, values), [15.0, 5.0, 70.0])


def test_at_crossings_refuses():
    with pytest.raises(MeasurementError):
        at_crossings([1.0, 2.0, 0.5, 3.0], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        at_crossings([1.0, -1.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        at_crossings([1.0, float("nan"), -1.0], [0.0, 1.0, 2.0])
