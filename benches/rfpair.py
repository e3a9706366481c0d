"""Intercept of the degenerated RF device against its gate bias."""

import os
import re
from pathlib import Path

import numpy as np

from anise import MeasurementError, rf, waves
from anise.report import emit

START = 10e-9
WINDOW = 100e-9
TONE = 30e-3
TONES = (2.45e9, 2.46e9)
PRODUCTS = (2.44e9, 2.47e9)
FILE = re.compile(r"rfpair_(\d+\.\d+)\.txt$")

folder = Path(os.environ["SIGNOFF_DIR"])
runs = sorted((float(FILE.search(path.name).group(1)), path)
              for path in folder.glob("rfpair_*.txt") if FILE.search(path.name))
if len(runs) < 5:
    raise MeasurementError(f"rfpair: {len(runs)} bias points in {folder}, expected the whole sweep")


def amplitude(time, signal, frequency):
    return abs(waves.phasor(time, signal, frequency, START, round(frequency * WINDOW)))


rows = []
for gate, path in runs:
    table = waves.read_table(path)
    time, current = table["time"], table["id"]
    fundamental = np.mean([amplitude(time, current, f) for f in TONES])
    products = [amplitude(time, current, f) for f in PRODUCTS]
    # the weaker intercept of the two products, as an amplitude per tone at the gate
    intercept = rf.db20(TONE) + (rf.db20(fundamental) - rf.db20(max(products))) / 2
    rows.append((gate, waves.average(time, current, START, START + WINDOW), intercept))

gates, currents, intercepts = (np.array(column) for column in zip(*rows))
np.savetxt(folder / "rfpair_table.txt", np.column_stack((gates, currents * 1e3, intercepts)),
           header="vgs_v id_ma iip3_dbv", fmt="%.6g")

# vb_rf's driver needs 0.1 V under vdd, so the gate bias can reach no higher
reach = float(os.environ["SIGNOFF_VDD"]) - 0.1
if gates[0] >= reach:
    raise MeasurementError(f"rfpair: no bias point under {reach:.3g} V")
gates, currents, intercepts = (column[gates <= reach] for column in (gates, currents, intercepts))
best = int(np.argmax(intercepts))
emit("reach_v", reach)
emit("best_vgs_v", gates[best])
emit("best_id_ma", currents[best] * 1e3)
emit("best_iip3_dbv", intercepts[best])
# the lowest gate bias within 1 dB of the best, which needs the least drain room
near = gates[intercepts >= intercepts[best] - 1.0]
emit("within_1db_from_v", near.min())
