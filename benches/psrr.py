"""Supply rejection from the psrr bench's waveforms."""

import os
from pathlib import Path

from anise import rf, waves
from anise.report import emit

SETTLE = 300e-9
RIPPLE = 10e6

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "psrr.txt")
time = table["time"]

supply = waves.phasor(time, table["v(vdd)"], RIPPLE, SETTLE, 1)
output = waves.phasor(time, table["v(if_p)"] - table["v(if_n)"], RIPPLE, SETTLE, 1)
gates = [waves.phasor(time, table[name], RIPPLE, SETTLE, 1) for name in ("v(xdut.xmix.g_p)", "v(xdut.xmix.g_n)")]

emit("supply_ripple_mv", abs(supply) * 1e3)
emit("if_ripple_mv", abs(output) * 1e3)
emit("rf_gate_ripple_mv", max(abs(gate) for gate in gates) * 1e3)
emit("rejection_db", rf.db20(abs(supply) / abs(output)))
