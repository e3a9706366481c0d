"""Decibels, power, match, noise figure and intercept points."""

import numpy as np

from anise import _checks
from anise.errors import MeasurementError

BOLTZMANN = 1.380649e-23


def db20(x):
    """20 log10 |x| for a voltage or current ratio, complex values allowed."""
    magnitude = np.abs(_checks.finite_array(x, "db20 argument"))
    if np.any(magnitude == 0):
        raise MeasurementError("db20 of zero")
    return _checks.scalar_or_array(20.0 * np.log10(magnitude))


def db10(x):
    """10 log10 x for a power ratio."""
    power = _checks.finite_array(x, "db10 argument")
    if np.any(power <= 0):
        raise MeasurementError("db10 of a value that is not positive")
    return _checks.scalar_or_array(10.0 * np.log10(power))


def source_amplitude(p_dbm, r_source):
    """Open-circuit peak voltage of a source of resistance r_source that makes p_dbm available."""
    p_dbm = _checks.finite_number(p_dbm, "p_dbm")
    r_source = _checks.positive_number(r_source, "r_source")
    power = 1e-3 * 10.0 ** (p_dbm / 10.0)
    return float(np.sqrt(8.0 * r_source * power))


def available_power_dbm(v_peak_open, r_source):
    """Available power in dBm of a source with open-circuit peak voltage v_peak_open."""
    v_peak_open = abs(_checks.finite_number(v_peak_open, "v_peak_open"))
    r_source = _checks.positive_number(r_source, "r_source")
    if v_peak_open == 0:
        raise MeasurementError("available power of a source at 0 V")
    return float(10.0 * np.log10(v_peak_open**2 / (8.0 * r_source) / 1e-3))


def s11(z, z0):
    """Reflection coefficient of impedance z against a real reference z0."""
    z = _checks.finite_array(z, "z")
    z0 = _checks.positive_number(z0, "z0")
    if np.any(z + z0 == 0):
        raise MeasurementError("s11 of z = -z0")
    gamma = (z - z0) / (z + z0)
    return complex(gamma) if gamma.ndim == 0 else gamma


def worst_s11_db(freqs, z, z0, low, high):
    """Largest |S11| in dB over low <= f <= high, returned as (s11_db, frequency)."""
    freqs = _checks.finite_array(freqs, "freqs")
    z = _checks.finite_array(z, "z")
    if freqs.ndim != 1 or z.shape != freqs.shape:
        raise MeasurementError(f"freqs and z differ in shape: {freqs.shape} and {z.shape}")
    low = _checks.finite_number(low, "low")
    high = _checks.finite_number(high, "high")
    if low > high:
        raise MeasurementError(f"band edges swapped: {low:.6g} Hz above {high:.6g} Hz")

    inside = np.flatnonzero((freqs >= low) & (freqs <= high))
    if len(inside) == 0:
        raise MeasurementError(f"no point between {low:.6g} Hz and {high:.6g} Hz")
    magnitude = np.abs(s11(z[inside], z0))
    index = inside[np.argmax(magnitude)]
    return db20(np.max(magnitude)), float(freqs[index])


def noise_figure_db(input_noise_psd, r_source, temperature=290.0):
    """Noise figure from the input-referred noise voltage PSD (V^2/Hz) at the source EMF.

    The PSD covers everything but the source resistance, which is noiseless in
    the testbench, so F = 1 + psd / (4 k T R).
    """
    psd = _checks.finite_array(input_noise_psd, "input_noise_psd")
    if np.any(psd < 0):
        raise MeasurementError("negative noise PSD")
    r_source = _checks.positive_number(r_source, "r_source")
    temperature = _checks.positive_number(temperature, "temperature")
    factor = 1.0 + psd / (4.0 * BOLTZMANN * temperature * r_source)
    return db10(factor)


def dsb_noise_figure_db(rf_input_psd, sideband_gains, if_output_psd, r_source, temperature=290.0):
    """Double-sideband noise figure of a downconverter.

    rf_input_psd holds the noise PSD (V^2/Hz) referred to the source EMF at
    the upper and lower sideband, without the source itself. sideband_gains
    holds the voltage gain from the EMF at each sideband to the IF output, and
    if_output_psd the PSD at the IF output of the noise that arises after the
    conversion. The source folds in from both sidebands, and that is the
    noise the figure is referred to:

        F = (sum G^2 (4 k T R + e^2) + S_if) / (4 k T R sum G^2)
    """
    rf_psd = _checks.finite_array(rf_input_psd, "rf_input_psd")
    gains = np.abs(_checks.finite_array(sideband_gains, "sideband_gains"))
    if rf_psd.shape != (2,) or gains.shape != (2,):
        raise MeasurementError(
            f"two sidebands needed, got shapes {rf_psd.shape} and {gains.shape}"
        )
    if np.any(rf_psd < 0):
        raise MeasurementError("negative noise PSD at a sideband")
    if_psd = _checks.finite_number(if_output_psd, "if_output_psd")
    if if_psd < 0:
        raise MeasurementError("negative IF noise PSD")
    r_source = _checks.positive_number(r_source, "r_source")
    temperature = _checks.positive_number(temperature, "temperature")

    source = 4.0 * BOLTZMANN * temperature * r_source
    power_gain = np.sum(gains**2)
    if power_gain == 0:
        raise MeasurementError("no conversion gain at either sideband")
    total = np.sum(gains**2 * (source + rf_psd)) + if_psd
    return db10(total / (source * power_gain))


def iip3_dbm(p_in_dbm, p_fund_dbm, p_im3_dbm):
    """Input intercept from a two-tone test at p_in_dbm a tone."""
    p_in_dbm = _checks.finite_number(p_in_dbm, "p_in_dbm")
    p_fund_dbm = _checks.finite_number(p_fund_dbm, "p_fund_dbm")
    p_im3_dbm = _checks.finite_number(p_im3_dbm, "p_im3_dbm")
    return p_in_dbm + (p_fund_dbm - p_im3_dbm) / 2.0


def cascade_iip3_dbm(iip3s_dbm):
    """Cascade of stage intercepts already referred to the same input (1/IIP3 = sum 1/IIP3_i)."""
    iip3s = _checks.finite_array(iip3s_dbm, "iip3s_dbm")
    if iip3s.ndim != 1 or len(iip3s) == 0:
        raise MeasurementError("no stage intercepts given")
    inverse = np.sum(10.0 ** (-iip3s / 10.0))
    return float(-10.0 * np.log10(inverse))


def worst(values, kind):
    """Worst of values for kind "min" or "max", as (value, index), the first index on a tie."""
    if kind not in ("min", "max"):
        raise MeasurementError(f"kind must be 'min' or 'max', got {kind!r}")
    values = _checks.finite_array(values, "values")
    if values.ndim != 1 or len(values) == 0:
        raise MeasurementError("no values given")
    index = int(np.argmin(values) if kind == "min" else np.argmax(values))
    return float(values[index]), index
