import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import twotone_table  # noqa: E402
from anise.errors import MeasurementError  # noqa: E402


def run_folder(top, corner, level, fund, im3_low, im3_high):
    folder = top / f"{corner}_prf_{level:.1f}"
    folder.mkdir()
    figures = {
        "p_in_dbm": level, "gain_db": 20.0, "fund_db": fund, "im3_low_db": im3_low, "im3_high_db": im3_high,
        "iip3_low_dbm": level + (fund - im3_low) / 2, "iip3_high_dbm": level + (fund - im3_high) / 2,
    }
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def two_levels(top):
    run_folder(top, "tt", -50.0, -30.0, -90.0, -90.0)
    run_folder(top, "tt", -44.0, -24.0, -72.0, -72.0)


def table_rows(top, capsys):
    twotone_table.main(top)
    return [line for line in capsys.readouterr().out.splitlines() if line.startswith("| tt")]


def test_third_order_slopes(tmp_path, capsys):
    run_folder(tmp_path, "tt", -50.0, -30.0, -90.0, -91.0)
    run_folder(tmp_path, "tt", -44.0, -24.0, -72.0, -73.0)
    rows = table_rows(tmp_path, capsys)
    assert len(rows) == 2
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert cells[5:] == ["3.00", "1.00"]
    assert rows[0].split("|")[2].strip() == "-50.0"


def test_second_order_growth_reads_two(tmp_path, capsys):
    run_folder(tmp_path, "tt", -44.0, -24.0, -78.0, -78.0)
    run_folder(tmp_path, "tt", -50.0, -30.0, -90.0, -90.0)
    cells = [cell.strip() for cell in table_rows(tmp_path, capsys)[0].strip("|").split("|")]
    assert cells[5] == "2.00"


def test_one_level_fails(tmp_path):
    run_folder(tmp_path, "tt", -50.0, -30.0, -90.0, -90.0)
    with pytest.raises(MeasurementError, match="two are needed"):
        twotone_table.main(tmp_path)


def test_missing_figure_fails(tmp_path):
    two_levels(tmp_path)
    log = tmp_path / "tt_prf_-44.0" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("im3_high")))
    with pytest.raises(MeasurementError, match="im3_high_db"):
        twotone_table.main(tmp_path)


def test_garbled_value_and_empty_folder_fail(tmp_path):
    two_levels(tmp_path)
    log = tmp_path / "tt_prf_-50.0" / "post.log"
    log.write_text(log.read_text().replace("fund_db = -30.0", "fund_db = -3O.0"))
    script = ROOT / "benches" / "twotone_table.py"
    garbled = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True,
                             env={"PYTHONPATH": str(ROOT)})
    assert garbled.returncode != 0 and "twotone_table" in garbled.stderr
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(MeasurementError, match="no two-tone runs"):
        twotone_table.main(empty)
