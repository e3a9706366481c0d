"""Third-order fits, intercepts and output poles for the behavioural model."""

import math

import numpy as np

from anise import _checks, rf, waves
from anise.errors import MeasurementError

# Products that differ by more than this are not one cubic's.
PRODUCT_SPREAD_DB = 3.0

# A third-order term within 60 degrees of quadrature has no clear sign, and
# is taken compressive: that sign adds the products of two stages.
LEAST_COSINE = 0.5


def fit_products(amplitudes, products):
    """c1 and c3 of complex product phasors P = c1 x + c3 x^3 over signed tone amplitudes x.

    The linear term takes up what the start-up of an AC coupling leaks into
    the product's bin, which grows with the signal, not its cube. Levels of
    both signs add a constant, for what the LO's own start-up leaves there,
    and with four levels or more an x^2 term joins it.
    """
    amplitudes = _checks.finite_array(amplitudes, "amplitudes")
    products = _checks.finite_array(products, "products")
    if amplitudes.ndim != 1 or products.shape != amplitudes.shape:
        raise MeasurementError("amplitudes and products must be 1-D and of equal length")
    if len(amplitudes) < 2:
        raise MeasurementError("a fit of c1 x + c3 x^3 needs two levels or more")
    if np.any(amplitudes == 0):
        raise MeasurementError("a level of zero carries no product")
    levels = np.sort(amplitudes)
    if np.min(np.diff(levels)) < 0.1 * np.max(abs(levels)):
        raise MeasurementError("levels lie too close together to part x from x^3")

    both = np.any(amplitudes > 0) and np.any(amplitudes < 0)
    if not both:
        powers = [1, 3]
    elif len(amplitudes) == 2:
        raise MeasurementError("two levels of opposite sign can't part x from x^3")
    else:
        powers = [0, 1, 3] if len(amplitudes) == 3 else [0, 1, 2, 3]
    basis = np.vstack([amplitudes**power for power in powers]).T.astype(complex)
    terms, *_ = np.linalg.lstsq(basis, products, rcond=None)
    return complex(terms[powers.index(1)]), complex(terms[powers.index(3)])


def cubic_from_two_tone(amplitudes, lower, upper, low, high):
    """a1 and a3 of y = a1 x + a3 x^3 from two-tone runs at several levels.

    amplitudes is the signed input amplitude of a tone at each level, lower and upper
    the output phasors of the tones at f1 and f2, low and high those of the
    products at 2 f1 - f2 and 2 f2 - f1. a1 is the linear term of the lower
    tone's fit.
    The sign of a3 is that of the product against 2 f1 - f2 of the tones, so
    a compressive stage gets a3 opposite to a1. Returns (a1, a3, cosine), the
    cosine of the product's angle to the tones.
    """
    amplitudes = _checks.finite_array(amplitudes, "amplitudes")
    lower = _checks.finite_array(lower, "lower")
    upper = _checks.finite_array(upper, "upper")
    if lower.shape != amplitudes.shape or upper.shape != amplitudes.shape:
        raise MeasurementError("one tone phasor a level is needed")
    if np.any(lower == 0) or np.any(upper == 0):
        raise MeasurementError("a tone is missing from the output")

    linear_lower, _ = fit_products(amplitudes, lower)
    linear_upper, _ = fit_products(amplitudes, upper)
    _, cubic_low = fit_products(amplitudes, low)
    _, cubic_high = fit_products(amplitudes, high)

    # products against the tones' linear terms, as (3/4) a3 / a1^3
    ratio_low = cubic_low / (linear_lower**2 * np.conj(linear_upper))
    ratio_high = cubic_high / (linear_upper**2 * np.conj(linear_lower))
    floor = 1e-9 * abs(linear_lower) / np.max(abs(amplitudes)) ** 2
    if abs(cubic_low) < floor or abs(cubic_high) < floor:
        raise MeasurementError("no third-order product in the output")
    spread = abs(20 * math.log10(abs(ratio_low) / abs(ratio_high)))
    if spread > PRODUCT_SPREAD_DB:
        raise MeasurementError(f"the two third-order products differ by {spread:.2f} dB")

    cosine = (math.cos(np.angle(ratio_low)) + math.cos(np.angle(ratio_high))) / 2
    sign = 1.0 if cosine >= LEAST_COSINE else -1.0

    gain = abs(linear_lower)
    size = math.sqrt(abs(ratio_low) * abs(ratio_high))
    return gain, sign * 4.0 / 3.0 * size * gain**3, cosine


def intercept_amplitude(a1, a3):
    """Input amplitude a tone at the third-order intercept of y = a1 x + a3 x^3."""
    a1 = _checks.finite_number(a1, "a1")
    a3 = _checks.finite_number(a3, "a3")
    if a1 == 0 or a3 == 0:
        raise MeasurementError("no intercept without both a1 and a3")
    return math.sqrt(4.0 / 3.0 * abs(a1 / a3))


def matched_dbm(amplitude, resistance=100.0):
    """Power in dBm of a peak voltage across a matched input of that resistance."""
    return rf.available_power_dbm(2.0 * amplitude, resistance)


def chain_tones(table, start, window, tone=2.46e9, outputs=(10e6, 11e6, 9e6, 12e6)):
    """Two-tone levels of a chain run: power a tone, pins and output phasors.

    The source, pins and IF output are the frontend's rf_src, rf and if pairs.
    outputs lists the IF tones, then the products below and above them.
    """
    time = table["time"]

    def at(positive, negative, frequency):
        return waves.phasor(time, table[positive] - table[negative], frequency, start, round(frequency * window))

    lower, upper, low, high = (at("v(if_p)", "v(if_n)", frequency) for frequency in outputs)
    return dict(p_in_dbm=rf.available_power_dbm(abs(at("v(rf_src_p)", "v(rf_src_n)", tone)), 100.0),
                pins=at("v(rf_p)", "v(rf_n)", tone), lower=lower, upper=upper, low=low, high=high)


def pole_from_impedance(frequency, impedance):
    """(R, C, pole frequency) of the parallel RC whose impedance is given at one frequency."""
    frequency = _checks.positive_number(frequency, "frequency")
    impedance = complex(_checks.finite_array(impedance, "impedance"))
    if impedance == 0:
        raise MeasurementError("impedance of zero")
    admittance = 1.0 / impedance
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasurementError(f"impedance {impedance:.4g} is not a resistor with a capacitor across it")
    resistance = 1.0 / admittance.real
    capacitance = admittance.imag / (2 * math.pi * frequency)
    return resistance, capacitance, 1.0 / (2 * math.pi * resistance * capacitance)
