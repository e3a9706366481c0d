"""S11, the LNA's input capacitance and its gain from the sparam bench."""

import math
import os
from pathlib import Path

import numpy as np

from anise import rf, waves
from anise.report import emit

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "sparam.txt")
frequency = table["frequency"]

# differential impedance at the pins, referred to 100 ohm
pins = table["v(rf_p)"] - table["v(rf_n)"]
impedance = pins / table["iin"]
worst, at = rf.worst_s11_db(frequency, impedance, 100.0, 2.25e9, 2.65e9)
emit("s11_worst_db", worst)
emit("s11_worst_ghz", at / 1e9)

# the LNA cell behind its gate coils, at 2.45 GHz
centre = int(np.argmin(abs(frequency - 2.45e9)))
omega = 2 * math.pi * frequency[centre]
cell_input = table["v(xdut.lin_p)"] - table["v(xdut.lin_n)"]
# one half's series capacitance, DC block and source coil folded in
half = cell_input[centre] / table["ilna"][centre] / 2
emit("lna_cin_ff", -1 / (omega * half.imag) * 1e15)
emit("zin_real_ohm", impedance[centre].real)
emit("zin_imag_ohm", impedance[centre].imag)
emit("lna_gain_db", rf.db20(abs(table["v(xdut.lna_p)"][centre] - table["v(xdut.lna_n)"][centre]) / abs(pins[centre])))
