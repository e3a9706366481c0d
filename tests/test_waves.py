import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from anise import MeasurementError
from anise.report import emit
from anise.waves import average, phasor, read_table

CASES = Path(__file__).parent / "cases" / "waves"
RC = 1e3 * 100e-12


def rc_response(frequency):
    return 1.0 / (1.0 + 2j * np.pi * frequency * RC)


def jittered_grid(stop, step, seed):
    rng = np.random.default_rng(seed)
    count = int(round(stop / step))
    t = np.arange(count + 1) * step
    t[1:-1] += rng.uniform(-0.4, 0.4, count - 1) * step
    return t


# tables written by ngspice


def check_tran(table):
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert table["time"][0] == 0.0 and table["time"][-1] == pytest.approx(1e-6)
    assert np.allclose(table["v(in)"], np.sin(2 * np.pi * 1e6 * table["time"]), atol=1e-6)
    assert table["v(out)"].dtype == float


def check_ac(table):
    assert list(table) == ["frequency", "v(in)", "v(out)"]
    assert table["frequency"].dtype == float
    assert np.allclose(table["v(in)"], 1.0)
    assert np.allclose(table["v(out)"], rc_response(table["frequency"]), rtol=1e-6)
    assert table["v(out)"][-1].imag < 0


def test_stored_tran_table():
    check_tran(read_table(CASES / "rc_tran.txt"))


def test_stored_ac_table_is_complex():
    check_ac(read_table(CASES / "rc_ac.txt"))


def test_live_ngspice_tables(tmp_path):
    # A missing ngspice must fail this test, never skip it.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "rc_wrdata.cir", tmp_path)
    run = subprocess.run(
        ["ngspice", "-b", "rc_wrdata.cir"],
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    check_tran(read_table(tmp_path / "rc_tran.txt"))
    check_ac(read_table(tmp_path / "rc_ac.txt"))


# refused tables


@pytest.mark.parametrize(
    "name",
    [
        "missing.txt",
        "empty.txt",
        "garbled_row.txt",
        "short_row.txt",
        "nan_value.txt",
        "overflow_value.txt",
        "one_row.txt",
        "repeated_name.txt",
        "repeated_pair_tran.txt",
        "no_header.txt",
    ],
)
def test_bad_table_raises(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


# phasor


def test_phasor_of_cosine_on_jittered_grid():
    t = jittered_grid(400e-9, 0.1e-9, seed=3)
    x = 0.3 * np.cos(2 * np.pi * 10e6 * t + 0.4)
    value = phasor(t, x, 10e6, start=137e-9, periods=2)
    assert abs(value) == pytest.approx(0.3, abs=1e-4)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-4)


def test_phasor_ignores_second_harmonic():
    t = jittered_grid(400e-9, 0.1e-9, seed=5)
    fundamental = 0.3 * np.cos(2 * np.pi * 10e6 * t + 0.4)
    harmonic = 0.2 * np.cos(2 * np.pi * 20e6 * t - 1.0)
    alone = phasor(t, fundamental, 10e6, 50e-9, 3)
    mixed = phasor(t, fundamental + harmonic, 10e6, 50e-9, 3)
    assert abs(mixed - alone) < 1e-5
    second = phasor(t, fundamental + harmonic, 20e6, 50e-9, 6)
    assert abs(second - 0.2 * np.exp(-1j)) < 1e-4


def test_phasor_of_sine_is_minus_90_degrees():
    t = jittered_grid(200e-9, 0.1e-9, seed=7)
    value = phasor(t, 0.5 * np.sin(2 * np.pi * 10e6 * t), 10e6, 0.0, 2)
    assert abs(value) == pytest.approx(0.5, abs=1e-4)
    assert np.degrees(np.angle(value)) == pytest.approx(-90.0, abs=0.01)


def test_phasor_reads_only_its_window():
    t = jittered_grid(400e-9, 0.1e-9, seed=13)
    amplitude = np.where(t < 200e-9, 0.1, 0.3)
    x = amplitude * np.cos(2 * np.pi * 10e6 * t)
    assert abs(phasor(t, x, 10e6, 0.0, 2)) == pytest.approx(0.1, abs=1e-4)
    assert abs(phasor(t, x, 10e6, 200e-9, 2)) == pytest.approx(0.3, abs=1e-4)


def test_phasor_window_outside_data_raises():
    t = jittered_grid(200e-9, 0.1e-9, seed=9)
    x = np.cos(2 * np.pi * 10e6 * t)
    with pytest.raises(MeasurementError):
        phasor(t, x, 10e6, start=150e-9, periods=1)
    with pytest.raises(MeasurementError):
        phasor(t, x, 10e6, start=-10e-9, periods=1)
    assert abs(phasor(t, x, 10e6, start=100e-9, periods=1)) == pytest.approx(1.0, abs=1e-4)


def test_phasor_of_sparse_data_raises():
    t = np.linspace(0.0, 200e-9, 21)
    with pytest.raises(MeasurementError):
        phasor(t, np.cos(2 * np.pi * 10e6 * t), 10e6, 0.0, 2)


# average


def test_average_over_window():
    t = jittered_grid(1e-6, 10e-9, seed=17)
    assert average(t, 3 * t, 200e-9, 600e-9) == pytest.approx(1.2e-6, rel=1e-12)
    step = np.where(t < 500e-9, 1.0, 3.0)
    assert average(t, step, 0.0, 1e-6) == pytest.approx(2.0, abs=0.02)
    assert average(t, step, 600e-9, 1e-6) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize(
    "start, stop",
    [(-1e-9, 500e-9), (500e-9, 1.001e-6), (600e-9, 600e-9), (600e-9, 500e-9)],
)
def test_average_window_outside_data_raises(start, stop):
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        average(t, np.ones_like(t), start, stop)


# figure lines


def test_emit_prints_name_and_value(capsys):
    emit("conv_gain_db", 21.34561234)
    emit("supply_power_w", 4.5e-3, digits=3)
    assert capsys.readouterr().out == "conv_gain_db = 21.3456\nsupply_power_w = 0.0045\n"


@pytest.mark.parametrize(
    "name, value",
    [
        ("nf_db", float("nan")),
        ("nf_db", float("inf")),
        ("nf_db", 1j),
        ("nf db", 1.0),
        ("3db", 1.0),
        ("nf_db=", 1.0),
    ],
)
def test_emit_refuses(name, value, capsys):
    with pytest.raises(MeasurementError):
        emit(name, value)
    assert capsys.readouterr().out == ""
