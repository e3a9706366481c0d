"""gm of the degenerated RF device and its derivatives at vb_rf."""

import os
from pathlib import Path

import numpy as np

from anise import analysis, waves
from anise.report import emit

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "plateau.txt")
gate = table["v-sweep"]
current = table["id"]
bias = float(np.mean(table["v(vb_rf)"]))

gm, dgm = analysis.derivatives(gate, current)
d2gm, _ = analysis.derivatives(gate, dgm)
at_bias = {name: analysis.value_at(gate, values, bias) for name, values in
           (("id", current), ("gm", gm), ("dgm", dgm), ("d2gm", d2gm))}

emit("vb_rf_v", bias)
emit("id_ma", at_bias["id"] * 1e3)
emit("gm_ms", at_bias["gm"] * 1e3)
emit("gm_over_id", at_bias["gm"] / at_bias["id"])
emit("gm_of_peak", at_bias["gm"] / gm.max())
emit("vgs_peak_v", gate[np.argmax(gm)])
# derivatives normalised to gm, per volt and per volt squared
emit("dgm_norm", at_bias["dgm"] / at_bias["gm"])
emit("d2gm_norm", at_bias["d2gm"] / at_bias["gm"])
