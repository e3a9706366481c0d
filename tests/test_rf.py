import numpy as np
import pytest

from anise import MeasurementError
from anise.rf import (
    available_power_dbm,
    cascade_iip3_dbm,
    db10,
    db20,
    dsb_noise_figure_db,
    iip3_dbm,
    noise_figure_db,
    s11,
    source_amplitude,
    worst,
    worst_s11_db,
)

K_T0 = 1.380649e-23 * 290.0


def test_decibels():
    assert db20(10.0) == pytest.approx(20.0)
    assert db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert db20(0.6 + 0.8j) == pytest.approx(0.0, abs=1e-12)
    assert db10(2.0) == pytest.approx(3.0103, abs=1e-4)
    assert np.allclose(db10([1.0, 100.0]), [0.0, 20.0])


@pytest.mark.parametrize("function, value", [
    (db20, 0.0), (db20, np.nan), (db20, np.inf),
    (db10, 0.0), (db10, -1.0), (db10, np.nan), (db10, [1.0, np.inf]),
])
def test_decibels_refuse(function, value):
    with pytest.raises(MeasurementError):
        function(value)


def test_source_amplitude_and_inverse():
    # 0 dBm available from 50 ohm is 0.316 V across a matched load, twice that open.
    assert source_amplitude(0.0, 50.0) == pytest.approx(0.63246, abs=1e-5)
    assert source_amplitude(-40.0, 50.0) == pytest.approx(6.3246e-3, rel=1e-4)
    assert available_power_dbm(0.63246, 50.0) == pytest.approx(0.0, abs=1e-4)
    assert available_power_dbm(source_amplitude(-27.3, 100.0), 100.0) == pytest.approx(-27.3)
    with pytest.raises(MeasurementError):
        source_amplitude(-40.0, 0.0)
    with pytest.raises(MeasurementError):
        available_power_dbm(0.0, 50.0)


def test_s11():
    assert s11(50.0, 50.0) == 0
    assert s11(150.0, 50.0) == pytest.approx(0.5)
    assert s11(50.0 / 3, 50.0) == pytest.approx(-0.5)
    assert s11(50j, 50.0) == pytest.approx(1j)
    assert np.allclose(s11(np.array([50.0, 150.0]), 50.0), [0.0, 0.5])


# Band 2.25 to 2.65 GHz on a 50 MHz grid, with worse points just outside it.
FREQS = np.arange(44, 55) * 50e6


def band_impedances(edge):
    z = np.full(len(FREQS), 55.0 + 0j)
    z[0] = z[-1] = 500.0
    z[5] = 60.0
    z[edge] = 100.0
    return z


@pytest.mark.parametrize("edge, frequency", [(1, 2.25e9), (-2, 2.65e9)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_at_band_edges(edge, frequency, order):
    z = band_impedances(edge)
    value, where = worst_s11_db(FREQS[::order], z[::order], 50.0, 2.25e9, 2.65e9)
    assert value == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    assert where == frequency


def test_worst_s11_without_points_in_band_raises():
    with pytest.raises(MeasurementError):
        worst_s11_db(FREQS, band_impedances(1), 50.0, 2.26e9, 2.29e9)
    with pytest.raises(MeasurementError):
        worst_s11_db(FREQS, band_impedances(1), 50.0, 2.65e9, 2.25e9)


def test_noise_figure():
    r_source = 100.0
    assert noise_figure_db(0.0, r_source) == pytest.approx(0.0, abs=1e-12)
    assert noise_figure_db(4 * K_T0 * r_source, r_source) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(9 * 4 * K_T0 * r_source, r_source) == pytest.approx(10.0, abs=1e-9)
    assert noise_figure_db(4 * K_T0 * r_source, r_source, temperature=580.0) == pytest.approx(
        10 * np.log10(1.5), abs=1e-9
    )
    for bad in (-1e-18, np.nan, np.inf):
        with pytest.raises(MeasurementError):
            noise_figure_db(bad, r_source)


def test_dsb_noise_figure():
    source = 4 * K_T0 * 100.0
    # IF noise worth the source through both sidebands doubles the output noise
    assert dsb_noise_figure_db([0.0, 0.0], [10.0, 10.0], 200 * source, 100.0) == pytest.approx(
        10 * np.log10(2.0), abs=1e-9
    )
    assert dsb_noise_figure_db([source, source], [10.0, 10.0], 0.0, 100.0) == pytest.approx(
        10 * np.log10(2.0), abs=1e-9
    )
    # each sideband's noise goes with its own gain
    assert dsb_noise_figure_db([10 * source, 0.0], [1.0, 3.0], 0.0, 100.0) == pytest.approx(
        10 * np.log10(2.0), abs=1e-9
    )
    assert dsb_noise_figure_db([0.0, 0.0], [-5.0, 5.0], 50 * source, 100.0) == pytest.approx(
        10 * np.log10(2.0), abs=1e-9
    )


@pytest.mark.parametrize("rf_psd, gains, if_psd", [
    ([0.0], [10.0], 0.0),
    ([0.0, 0.0], [10.0, 10.0, 10.0], 0.0),
    ([0.0, -1e-18], [10.0, 10.0], 0.0),
    ([0.0, 0.0], [10.0, 10.0], -1e-18),
    ([0.0, np.nan], [10.0, 10.0], 0.0),
    ([0.0, 0.0], [0.0, 0.0], 1e-18),
    ([0.0, 0.0], [10.0, 10.0], None),
])
def test_dsb_noise_figure_refuses(rf_psd, gains, if_psd):
    with pytest.raises(MeasurementError):
        dsb_noise_figure_db(rf_psd, gains, if_psd, 100.0)


def test_iip3_from_two_tones():
    # 20 dB of gain and IM3 40 dB down put the output intercept at 0 dBm, the input one at -20 dBm.
    assert iip3_dbm(-40.0, -20.0, -60.0) == pytest.approx(-20.0)
    assert iip3_dbm(-41.0, -25.0, -75.0) == pytest.approx(-16.0)
    with pytest.raises(MeasurementError):
        iip3_dbm(-40.0, -20.0, np.nan)


@pytest.mark.parametrize("stages", [[-8.0, -13.5], [-13.5, -8.0]])
def test_cascade_iip3(stages):
    assert cascade_iip3_dbm(stages) == pytest.approx(-14.58, abs=0.01)


def test_cascade_iip3_edges():
    assert cascade_iip3_dbm([-13.5]) == pytest.approx(-13.5)
    assert cascade_iip3_dbm([-10.0, -10.0]) == pytest.approx(-13.0103, abs=1e-4)
    with pytest.raises(MeasurementError):
        cascade_iip3_dbm([])


@pytest.mark.parametrize("values, kind, expected", [
    ([3.0, -1.0, 2.0], "min", (-1.0, 1)),
    ([3.0, -1.0, 2.0], "max", (3.0, 0)),
    ([2.0, -1.0, 3.0], "min", (-1.0, 1)),
    ([2.0, -1.0, 3.0], "max", (3.0, 2)),
    ([-1.0, 2.0, 3.0], "min", (-1.0, 0)),
    ([3.0, 2.0, -1.0], "min", (-1.0, 2)),
])
def test_worst(values, kind, expected):
    assert worst(values, kind) == expected


@pytest.mark.parametrize("values, kind", [
    ([], "min"), ([1.0, np.nan], "max"), ([1.0, np.inf], "min"), ([1.0, 2.0], "mean"),
])
def test_worst_refuses(values, kind):
    with pytest.raises(MeasurementError):
        worst(values, kind)
