import pytest

from anise import MeasurementError
from anise.report import emit, read_figures


def test_printed_figures_read_back(tmp_path, capsys):
    emit("gain_db", 23.1856)
    emit("power_mw", 20.9851)
    log = tmp_path / "post.log"
    log.write_text("ngspice notes\n" + capsys.readouterr().out)
    assert read_figures(log) == {"gain_db": 23.1856, "power_mw": 20.9851}
    assert read_figures(log, ["power_mw"])["power_mw"] == 20.9851


@pytest.mark.parametrize("text, names", [
    ("gain_db = 23.1\n", ["power_mw"]),
    ("no figures here\n", None),
    ("gain_db = nan\n", None),
    ("gain_db = 2x3\n", None),
])
def test_missing_or_garbled_figures_refused(tmp_path, text, names):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        read_figures(log, names)


def test_missing_log_refused(tmp_path):
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "post.log")
