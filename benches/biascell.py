"""vb_rf against the supply, from the bias cell alone."""

import os
from pathlib import Path

import numpy as np

from anise import MeasurementError, waves
from anise.report import emit

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "biascell.txt")
vdd = table["v(vdd)"]
vb_rf = table["v(vb_rf)"]
nominal = float(os.environ["SIGNOFF_VDD"])
centre = int(np.argmin(abs(vdd - nominal)))
if abs(vdd[centre] - nominal) > 1e-6 or vdd.min() > nominal - 0.0199 or vdd.max() < nominal + 0.0199:
    raise MeasurementError("the sweep does not span 20 mV either side of the corner's vdd")

emit("vb_rf_v", vb_rf[centre])
emit("vb_rf_slope", (vb_rf[-1] - vb_rf[0]) / (vdd[-1] - vdd[0]))
emit("vb_rf_slope_local", np.max(abs(np.diff(vb_rf) / np.diff(vdd))))
emit("driver_headroom_v", (vdd - vb_rf).min())
