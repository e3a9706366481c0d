"""Conversion gain and supply power from the chain bench's waveforms."""

import os
from pathlib import Path

from anise import rf, waves
from anise.report import emit

SETTLE = 150e-9
IF_PERIOD = 100e-9

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "chain.txt")
time = table["time"]
vdd = float(os.environ["SIGNOFF_VDD"])

# RF at the pins and IF at the load, over one IF period
rf_in = waves.phasor(time, table["v(rf_p)"] - table["v(rf_n)"], 2.46e9, SETTLE, 246)
if_out = waves.phasor(time, table["v(if_p)"] - table["v(if_n)"], 10e6, SETTLE, 1)
emit("rf_pin_mv", abs(rf_in) * 1e3)
emit("if_out_mv", abs(if_out) * 1e3)
emit("conv_gain_db", rf.db20(abs(if_out) / abs(rf_in)))

# the source's current is negative while it delivers power
supply = waves.average(time, -table["i(vdd)"], SETTLE, SETTLE + IF_PERIOD)
emit("power_mw", vdd * supply * 1e3)
