"""Fundamental and third-order products of the chain's two-tone run."""

import os
from pathlib import Path

from anise import rf, waves
from anise.report import emit

START = 450e-9
WINDOW = 1e-6

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "twotone.txt")
time = table["time"]
source = table["v(rf_src_p)"] - table["v(rf_src_n)"]
pins = table["v(rf_p)"] - table["v(rf_n)"]
output = table["v(if_p)"] - table["v(if_n)"]


def tone(signal, frequency):
    return abs(waves.phasor(time, signal, frequency, START, round(frequency * WINDOW)))


# both tones are set to one level, so the lower one stands for the input
p_in = rf.available_power_dbm(tone(source, 2.460e9), 100.0)
fundamental = (tone(output, 10e6) + tone(output, 11e6)) / 2
emit("p_in_dbm", p_in)
emit("fund_db", rf.db20(fundamental))
emit("gain_db", rf.db20(fundamental / tone(pins, 2.460e9)))
for name, frequency in (("low", 9e6), ("high", 12e6)):
    product = tone(output, frequency)
    emit(f"im3_{name}_db", rf.db20(product))
    emit(f"iip3_{name}_dbm", rf.iip3_dbm(p_in, rf.db20(fundamental), rf.db20(product)))
