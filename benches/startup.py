"""Supply current and settling time after both supply ramps."""

import os
from pathlib import Path

from anise import MeasurementError, analysis, waves
from anise.report import emit

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt")
time = table["time"]
vdd = float(os.environ["SIGNOFF_VDD"])

ramps = {}
for ramp, label in (("vddf", "fast"), ("vdds", "slow")):
    supply = table[f"v({ramp})"]
    current = -table[f"i({ramp})"]
    reached = time[supply >= 0.95 * vdd][0]
    final = waves.average(time, current, time[-1] - 5e-6, time[-1])
    emit(f"idd_{label}_ma", final * 1e3)
    ramps[label] = (current, reached, final)
emit("idd_ma", min(final for _, _, final in ramps.values()) * 1e3)

# settling after the current figures, so that a loop still moving at the end
# of the run is reported with its current before the settling time fails
times = []
for label, (current, reached, _) in ramps.items():
    try:
        settle = analysis.settling_time(time, current, reached, tolerance=0.02, final_window=5e-6)
    except MeasurementError as error:
        if "at the end of the run" not in str(error):
            raise
        # still moving when the run ends: the settling time is at least the
        # rest of the run, which is reported as such (tens of us, a miss)
        settle = time[-1] - reached
        print(f"startup: the {label} ramp's current has not settled by the end of the run; "
              f"settle_{label}_us is a lower bound")
    emit(f"settle_{label}_us", settle * 1e6)
    times.append(settle)
emit("settle_us", max(times) * 1e6)
