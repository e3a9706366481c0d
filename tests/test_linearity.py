import math

import numpy as np
import pytest

from anise import MeasurementError
from anise.linearity import (
    cubic_from_two_tone,
    fit_products,
    intercept_amplitude,
    matched_dbm,
    pole_from_impedance,
)
from anise.rf import cascade_iip3_dbm

LEVELS = np.array([0.006, 0.012])


def two_tone(a1, a3, levels=LEVELS, leak=0.0, spur=0.0):
    """Phasors of y = a1 x + a3 x^3 driven by two tones of signed amplitude x.

    leak adds a product that grows with x, spur one that does not and one with x^2.
    """
    x1 = levels * np.exp(0.3j)
    x2 = levels * np.exp(-1.1j)
    lower = a1 * x1 + 9 / 4 * a3 * levels**2 * x1
    upper = a1 * x2 + 9 / 4 * a3 * levels**2 * x2
    even = spur * (1 + 300 * levels**2)
    low = 3 / 4 * a3 * x1**2 * np.conj(x2) + leak * levels + even
    high = 3 / 4 * a3 * x2**2 * np.conj(x1) - 1j * leak * levels - 1j * even
    return lower, upper, low, high


def test_cubic_with_known_intercept():
    # a1 = 3 and a3 = -20 /V^2 put the intercept at sqrt(4/3 * 3/20) = 0.4472 V a tone
    gain, a3, cosine = cubic_from_two_tone(LEVELS, *two_tone(3.0, -20.0, leak=0.01))
    assert cosine == pytest.approx(-1.0)
    assert gain == pytest.approx(3.0, rel=1e-9)
    assert a3 == pytest.approx(-20.0, rel=1e-9)
    assert intercept_amplitude(gain, a3) == pytest.approx(0.44721, abs=1e-5)


def test_spur_cancels_over_levels_of_both_signs():
    levels = np.array([0.006, 0.012, -0.006, -0.012])
    gain, a3, _ = cubic_from_two_tone(levels, *two_tone(3.0, -20.0, levels, leak=0.01, spur=1e-5))
    assert gain == pytest.approx(3.0, rel=1e-9)
    assert a3 == pytest.approx(-20.0, rel=1e-6)


def test_constant_spur_cancels_over_three_levels():
    levels = np.array([0.006, 0.012, -0.012])
    lower, upper, low, high = two_tone(3.0, -20.0, levels, leak=0.01)
    gain, a3, _ = cubic_from_two_tone(levels, lower, upper, low + 2e-5, high - 3e-5j)
    assert a3 == pytest.approx(-20.0, rel=1e-6)


def test_spur_left_in_a_fit_of_one_sign_is_seen():
    # the same spur over levels of one sign pulls the two products apart
    levels = np.array([0.006, 0.012])
    lower, upper, low, high = two_tone(3.0, -20.0, levels)
    with pytest.raises(MeasurementError, match="differ"):
        cubic_from_two_tone(levels, lower, upper, low + 1e-5, high + 1e-5)


def test_factor_of_two_and_sign_are_seen():
    gain, a3, _ = cubic_from_two_tone(LEVELS, *two_tone(3.0, -40.0))
    assert a3 == pytest.approx(-40.0, rel=1e-9)
    assert intercept_amplitude(gain, a3) == pytest.approx(0.44721 / math.sqrt(2), abs=1e-5)
    gain, a3, _ = cubic_from_two_tone(LEVELS, *two_tone(3.0, 20.0))
    assert a3 == pytest.approx(20.0, rel=1e-9)


def test_leak_alone_is_not_a_cubic():
    lower, upper, low, high = two_tone(3.0, 0.0, leak=0.01)
    with pytest.raises(MeasurementError):
        cubic_from_two_tone(LEVELS, lower, upper, low, high)


def test_products_that_disagree_are_refused():
    lower, upper, low, high = two_tone(3.0, -20.0)
    with pytest.raises(MeasurementError):
        cubic_from_two_tone(LEVELS, lower, upper, low, 3 * high)


@pytest.mark.parametrize("turn", [1j, -1j])
def test_product_in_quadrature_is_taken_compressive(turn):
    lower, upper, low, high = two_tone(3.0, 20.0)
    gain, a3, cosine = cubic_from_two_tone(LEVELS, lower, upper, turn * low, turn * high)
    assert abs(cosine) < 1e-9
    assert a3 == pytest.approx(-20.0, rel=1e-9)


def test_fit_recovers_both_terms():
    linear, cubic = fit_products([0.01, 0.02, 0.04], [0.5 * a + (2 - 1j) * a**3 for a in (0.01, 0.02, 0.04)])
    assert linear == pytest.approx(0.5)
    assert cubic == pytest.approx(2 - 1j)


@pytest.mark.parametrize("amplitudes, products", [
    ([0.01], [1e-6]),
    ([0.01, 0.0105], [1e-6, 1.1e-6]),
    ([0.01, 0.0], [1e-6, 8e-6]),
    ([0.01, -0.01], [1e-6, -1e-6]),
    ([0.01, np.nan], [1e-6, 8e-6]),
    ([0.01, 0.02], [1e-6]),
])
def test_fit_refuses(amplitudes, products):
    with pytest.raises(MeasurementError):
        fit_products(amplitudes, products)


def test_missing_tone_is_refused():
    lower, upper, low, high = two_tone(3.0, -20.0)
    lower[0] = 0
    with pytest.raises(MeasurementError):
        cubic_from_two_tone(LEVELS, lower, upper, low, high)


def test_matched_power():
    # 0.1 V peak across 100 ohm is 50 uW, -13.0 dBm
    assert matched_dbm(0.1) == pytest.approx(-13.0103, abs=1e-4)
    with pytest.raises(MeasurementError):
        matched_dbm(0.0)


def test_cascade_of_stages_referred_to_the_pins():
    # the LNA's -8 dBm and the mixer's -13.5 dBm at the pins give -14.5 dBm
    assert cascade_iip3_dbm([-8.0, -13.5]) == pytest.approx(-14.58, abs=0.01)
    assert cascade_iip3_dbm([-13.5, -8.0]) == pytest.approx(-14.58, abs=0.01)


def test_pole_of_a_parallel_rc():
    resistance, capacitance, frequency = 700.0, 0.5e-12, 10e6
    impedance = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    r, c, pole = pole_from_impedance(frequency, impedance)
    assert r == pytest.approx(700.0)
    assert c == pytest.approx(0.5e-12)
    assert pole == pytest.approx(1 / (2 * math.pi * 700.0 * 0.5e-12))


@pytest.mark.parametrize("impedance", [0, 700 + 100j, -700, np.nan])
def test_pole_refuses(impedance):
    with pytest.raises(MeasurementError):
        pole_from_impedance(10e6, impedance)
