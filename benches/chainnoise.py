"""DSB noise figure of the whole chain, an estimate from .noise with the LO at rest.

The RF side's noise at both sidebands (2.44 and 2.46 GHz at the RF pair's
drains, referred to the source EMF) and the source at 290 K fold into the IF
through the conversion gain of each sideband, and the IF side's own noise at
10 MHz adds at the output. The transient gives the upper sideband's gain, and
the lower one is scaled from it by the RF side's response, since the switches
and the IF path treat both sidebands alike. Switch noise counts in full, as if
both switches of a pair conducted all the time, and noise folded in from the
odd LO harmonics is left out.
"""

import os
from pathlib import Path

import numpy as np

from anise import rf, waves
from anise.report import emit

LO = 2.45e9
IF = 10e6
SETTLE = 150e-9
R_SOURCE = 100.0

folder = Path(os.environ["SIGNOFF_DIR"])


def value_at(table, frequency, name):
    return table[name][waves.point_at(table, frequency)]


# RF side, densities in V/sqrt(Hz)
rf_side = waves.read_table(folder / "chainnoise_rf.txt")
sidebands = (LO + IF, LO - IF)
rf_input = np.array([value_at(rf_side, f, "inoise_spectrum") for f in sidebands])
rf_output = np.array([value_at(rf_side, f, "onoise_spectrum") for f in sidebands])
response = rf_output / rf_input

# IF side
if_side = waves.read_table(folder / "chainnoise_if.txt")
if_output = value_at(if_side, IF, "onoise_spectrum")

# conversion gain over one IF period, LO running
tran = waves.read_table(folder / "chainnoise_tran.txt")
time = tran["time"]
emf = waves.phasor(time, tran["v(rf_src_p,rf_src_n)"], LO + IF, SETTLE, 246)
if_out = waves.phasor(time, tran["v(if_p,if_n)"], IF, SETTLE, 1)
upper_gain = abs(if_out) / abs(emf)
gains = upper_gain * response / response[0]

centre = value_at(rf_side, LO, "inoise_spectrum")
emit("rf_noise_figure_db", rf.noise_figure_db(centre**2, R_SOURCE))
emit("rf_input_noise_nv", centre * 1e9)
emit("if_noise_nv", if_output * 1e9)
emit("emf_conv_gain_db", rf.db20(upper_gain))
emit("lower_over_upper_db", rf.db20(gains[1] / gains[0]))
emit("nf_dsb_estimate_db", rf.dsb_noise_figure_db(rf_input**2, gains, if_output**2, R_SOURCE))
