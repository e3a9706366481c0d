"""Datasheet plots from the last whole signoff run and the recorded two-tone runs.

Usage: python3 scripts/plots.py [RUN_FOLDER [TWOTONE_FOLDER]], by default
build/signoff/anise and the folder that `make twotone` leaves; the RF device's
intercept sweep is read where `make rfpair` leaves it. The behavioural
model is swept over input power with the parameters that the run's model bench
fitted at each corner.
"""

import math
import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anise import MeasurementError, analysis, linearity, ngspice, rf, waves  # noqa: E402
from anise.report import CORNERS, run_folders, twotone_records  # noqa: E402

RUN, RECORDS = run_folders(sys.argv[1:], ROOT)
RFPAIR = ROOT / "build/signoff/twotone.sim.rfpair/spec/rfpair"
SWEEP = list(range(-60, -19, 4))


def data(bench, corner, name):
    path = RUN / "spec" / bench / corner / name
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run signoff run signoff/anise.toml first")
    return path


def rfpair(corner):
    path = RFPAIR / corner / "rfpair_table.txt"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run make rfpair first")
    return path


def plateau():
    figure, (gm_axis, intercept_axis) = plt.subplots(1, 2, figsize=(9, 3.8))
    for corner in CORNERS:
        table = waves.read_table(data("plateau", corner, "plateau.txt"))
        gate = table["v-sweep"]
        gm, _ = analysis.derivatives(gate, table["id"])
        bias = float(np.mean(table["v(vb_rf)"]))
        line, = gm_axis.plot(gate, gm * 1e3, label=corner)
        gm_axis.plot([bias], [analysis.value_at(gate, gm, bias) * 1e3], "o", color=line.get_color())

        sweep = np.loadtxt(rfpair(corner))
        intercept_axis.plot(sweep[:, 0], sweep[:, 2], color=line.get_color(), label=corner)
        intercept_axis.plot([bias], [analysis.value_at(sweep[:, 0], sweep[:, 2], bias)], "o", color=line.get_color())
    gm_axis.set_xlabel("Vgs (V)")
    gm_axis.set_ylabel("gm (mS)")
    gm_axis.set_title("RF device gm (plateau bench)", fontsize=10)
    intercept_axis.set_xlabel("Vgs (V)")
    intercept_axis.set_ylabel("IIP3 at the gate (dBV a tone)")
    intercept_axis.set_title("RF device with its 1.5 nH coil (rfpair record)", fontsize=10)
    for axis in (gm_axis, intercept_axis):
        axis.grid(True, alpha=0.3)
    gm_axis.legend(fontsize=8)
    figure.suptitle("Schematic RF device against its gate bias, dots at the circuit's vb_rf", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plateau.png", dpi=80)


def s11():
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        table = waves.read_table(data("sparam", corner, "sparam.txt"))
        impedance = (table["v(rf_p)"] - table["v(rf_n)"]) / table["iin"]
        axis.plot(table["frequency"] / 1e9, rf.db20(rf.s11(impedance, 100.0)), label=corner)
    axis.axhline(-7, color="k", linestyle="--", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("S11 against 100 ohm (LNA extracted, sparam bench)", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/s11.png", dpi=80)


def model_sweep(corner, folder):
    """Gain and IM3 of the behavioural chain over SWEEP, with this corner's fitted parameters."""
    for name in ("parameters.spice", "ports.spice", "twotone.sp"):
        shutil.copy(data("model", corner, name), folder / name)
    deck = folder / "twotone.sp"
    levels = " ".join(str(level) for level in SWEEP)
    text = deck.read_text()
    if "foreach level -50 -44" not in text:
        sys.exit("plots: benches/model/twotone.sp no longer sweeps -50 and -44 dBm")
    deck.write_text(text.replace("foreach level -50 -44", f"foreach level {levels}"))
    ngspice.write_spiceinit(folder, ROOT / "build/model/frontend.osdi")
    ngspice.run(folder, "twotone.sp", [f"model_tones_{level}" for level in SWEEP])

    sweep = []
    for level in SWEEP:
        tones = linearity.chain_tones(waves.read_table(folder / f"model_tones_{level}"), 50e-9, 1e-6)
        fundamental = (abs(tones["lower"]) + abs(tones["upper"])) / 2
        product = math.sqrt(abs(tones["low"]) * abs(tones["high"]))
        sweep.append((tones["p_in_dbm"], rf.db20(fundamental / abs(tones["pins"])), rf.db20(product)))
    return np.array(sweep)


def twotone():
    records = twotone_records(RECORDS)
    figure, (gain_axis, im3_axis) = plt.subplots(1, 2, figsize=(9, 3.8))
    with tempfile.TemporaryDirectory() as scratch:
        for corner in CORNERS:
            folder = Path(scratch) / corner
            folder.mkdir()
            sweep = model_sweep(corner, folder)
            line, = gain_axis.plot(sweep[:, 0], sweep[:, 1], label=corner)
            im3_axis.plot(sweep[:, 0], sweep[:, 2], color=line.get_color(), label=corner)
            runs = [records[corner][level] for level in sorted(records[corner])]
            gain_axis.plot([run["p_in_dbm"] for run in runs], [run["gain_db"] for run in runs], "o",
                           color=line.get_color())
            im3_axis.plot([run["p_in_dbm"] for run in runs],
                          [(run["im3_low_db"] + run["im3_high_db"]) / 2 for run in runs], "o", color=line.get_color())
    gain_axis.set_ylabel("conversion gain (dB)")
    im3_axis.set_ylabel("IM3 at the IF output (dBV)")
    for axis in (gain_axis, im3_axis):
        axis.set_xlabel("input power a tone (dBm)")
        axis.grid(True, alpha=0.3)
    gain_axis.legend(fontsize=7, ncol=2)
    figure.suptitle("Two tones at 2.460 and 2.461 GHz: model (lines), extracted transistors (dots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/twotone.png", dpi=80)


if __name__ == "__main__":
    try:
        plateau()
        s11()
        twotone()
    except (MeasurementError, OSError) as error:
        sys.exit(f"plots: {error}")
