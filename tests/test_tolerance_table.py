import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))

import tolerance  # noqa: E402
from anise.errors import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tolerance"


def rows(capsys):
    lines = capsys.readouterr().out.splitlines()
    table = {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and not line.startswith("| corner"):
            table[cells[0]] = cells[1:]
    return table, lines[-1]


def test_study_within_the_limit(capsys):
    assert tolerance.main(CASES, ["tt", "ff_cold"])
    table, verdict = rows(capsys)
    assert table["tt"][:5] == ["-16.20", "-16.24", "-0.040", "+0.000", "-0.050"]
    assert table["ff_cold"][2] == "+0.050"
    assert table["tt"][5:] == ["3.1", "8.0", "15.2"]
    assert verdict.endswith("0.050 dB against 0.1 dB: holds")


def test_one_corner_past_the_limit_fails(capsys):
    assert not tolerance.main(CASES, ["tt", "ss_cold", "ff_cold"])
    table, verdict = rows(capsys)
    assert table["ss_cold"][2] == "-0.300"
    assert table["ss_cold"][4] == "-0.290"
    assert verdict.endswith("0.300 dB against 0.1 dB: fails")


def test_missing_run_is_refused(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    shutil.rmtree(tmp_path / "model_tight" / "tt")
    with pytest.raises(MeasurementError):
        tolerance.main(tmp_path, ["tt"])


def test_run_without_a_figure_is_refused(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    log = tmp_path / "model_tight" / "tt" / "command.log"
    log.write_text(log.read_text().replace("cpu_time_s", "wall_time_s"))
    with pytest.raises(MeasurementError):
        tolerance.main(tmp_path, ["tt"])
