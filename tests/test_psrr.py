import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from anise.report import read_figures

ROOT = Path(__file__).resolve().parent.parent

RIPPLE = 10e6
LO = 2.45e9

# every figure that signoff judges from the psrr bench, and the ones it prints besides
FIGURES = (
    "supply_ripple_mv", "if_ripple_mv", "rejection_db", "vb_rf_ripple_mv", "rf_gate_ripple_mv",
    "lna_cascode_vds_min_v", "lna_input_vds_min_v", "rf_vds_margin_min_v", "switch_vds_cross_min_v",
    "switch_gate_max_v", "bleeder_vsd_min_v", "switch_share",
    "vb_rf_v", "vb_sf_v", "vb_lo_v", "vb_lna_v", "vb_bleed_v", "rf_feed_v", "sf_feed_v", "replica_feed_min_v",
    "follower_out_min_v", "follower_out_max_v",
)


def waveforms(time):
    ripple = np.sin(2 * np.pi * RIPPLE * time)
    lo = np.sin(2 * np.pi * LO * time)
    common = 0.5 + 0.05 * np.sin(4 * np.pi * LO * time)
    flat = np.ones_like(time)
    return {
        "v(vdd)": 1.2 + 0.02 * ripple,
        "v(if_p)": 0.36 + 0.0005 * ripple,
        "v(if_n)": 0.34 - 0.0005 * ripple,
        "v(xdut.xmix.g_p)": 0.9 + 0.003 * ripple,
        "v(xdut.xmix.g_n)": 0.9 + 0.002 * ripple,
        "v(xdut.vb_rf)": 0.9 + 0.0005 * ripple,
        "v(xdut.vb_sf)": 0.95 * flat,
        "v(xdut.vb_lo)": 1.1 * flat,
        "v(xdut.vb_lna)": 0.55 * flat,
        "v(xdut.vb_bleed)": 0.35 * flat,
        "v(xdut.lna_p)": 1.0 * flat,
        "v(xdut.lna_n)": 1.0 * flat,
        "v(xdut.xlna.d_p)": 0.5 * flat,
        "v(xdut.xlna.d_n)": 0.5 * flat,
        "v(xdut.lsrc_p)": 0.0 * flat,
        "v(xdut.lsrc_n)": 0.0 * flat,
        "v(xdut.mix_p)": 0.9 * flat,
        "v(xdut.mix_n)": 0.9 * flat,
        "v(xdut.xmix.cn_p)": common,
        "v(xdut.xmix.cn_n)": common,
        "v(xdut.msrc_p)": 0.01 * flat,
        "v(xdut.msrc_n)": 0.01 * flat,
        "v(xdut.xmix.lg_p)": 0.8 + 0.3 * lo,
        "v(xdut.xmix.lg_n)": 0.8 - 0.3 * lo,
        "@n.xprp.nsg13_lv_nmos[vdss]": 0.2 * flat,
        "@n.xprn.nsg13_lv_nmos[vdss]": 0.2 * flat,
        "@n.xpbp.nsg13_lv_pmos[ids]": -2.7e-3 * flat,
        "@n.xpbn.nsg13_lv_pmos[ids]": -2.7e-3 * flat,
        "l.xdut.xlm1.l1#branch": 3e-3 * flat,
        "l.xdut.xlm2.l1#branch": 3e-3 * flat,
    }


def write_table(folder):
    # the deck saves from 290 ns at a 10 ps ceiling
    time = np.arange(29000, 40001) * 10e-12
    columns = {"time": time, **waveforms(time)}
    lines = [" ".join(columns)]
    lines += [" ".join(f"{column[row]:.9e}" for column in columns.values()) for row in range(len(time))]
    (folder / "psrr.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr")
    write_table(folder)
    result = subprocess.run(
        [sys.executable, "benches/psrr.py"], cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)},
    )
    assert result.returncode == 0, result.stderr
    (folder / "post.log").write_text(result.stdout)
    return read_figures(folder / "post.log", FIGURES)


def test_every_line_is_a_figure(figures):
    assert sorted(figures) == sorted(FIGURES)


def test_ripple_and_rejection(figures):
    assert figures["supply_ripple_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["if_ripple_mv"] == pytest.approx(1, rel=1e-3)
    assert figures["rejection_db"] == pytest.approx(26.02, abs=0.01)
    assert figures["vb_rf_ripple_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["rf_gate_ripple_mv"] == pytest.approx(3, rel=1e-3)


def test_margins(figures):
    assert figures["lna_cascode_vds_min_v"] == pytest.approx(0.5)
    assert figures["lna_input_vds_min_v"] == pytest.approx(0.5)
    assert figures["rf_vds_margin_min_v"] == pytest.approx(0.24, abs=1e-4)
    assert figures["switch_vds_cross_min_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["switch_gate_max_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["bleeder_vsd_min_v"] == pytest.approx(1.18 - 0.55, abs=2e-3)
    assert figures["switch_share"] == pytest.approx(0.1)


def test_bias_and_follower_levels(figures):
    assert figures["vb_rf_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["rf_feed_v"] == pytest.approx(0.3 - 0.0195, abs=1e-4)
    assert figures["sf_feed_v"] == pytest.approx(1.18 - 0.95, abs=1e-4)
    assert figures["replica_feed_min_v"] == figures["sf_feed_v"]
    assert figures["follower_out_min_v"] == pytest.approx(0.34, abs=1e-6)
    assert figures["follower_out_max_v"] == pytest.approx(0.36, abs=1e-6)
