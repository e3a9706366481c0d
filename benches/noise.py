"""LNA noise figure at 2.45 GHz with the source at 290 K."""

import os
from pathlib import Path

import numpy as np

from anise import rf, waves
from anise.report import emit

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "noise.txt")
frequency = table["frequency"]
centre = int(np.argmin(abs(frequency - 2.45e9)))

# inoise_spectrum is a density in V/sqrt(Hz) at the source's EMF
density = table["inoise_spectrum"][centre] ** 2
emit("nf_lna_db", rf.noise_figure_db(density, 100.0))
emit("input_noise_nv", np.sqrt(density) * 1e9)
