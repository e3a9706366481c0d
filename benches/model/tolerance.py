"""Tolerance study of the model bench: its figures at the decks' own tolerances and tenfold tighter, by corner."""

import sys
from pathlib import Path

from anise.errors import MeasurementError
from anise.report import read_figures

# a tenfold tighter tolerance may move the intercept by this much at most
LIMIT_DB = 0.1

FIGURES = ("iip3_dbm", "lna_iip3_pins_dbm", "mixer_iip3_pins_dbm", "lna_im3_uv", "mixer_im3_uv", "model_im3_uv",
           "cpu_time_s")
RUNS = ("own", "tight")


def corner_runs(top, corner):
    """Figures of the run at the decks' own tolerances and of the tightened one at one corner."""
    return [read_figures(Path(top) / f"model_{run}" / corner / "command.log", FIGURES) for run in RUNS]


def least_product(figures):
    return min(figures[name] for name in ("lna_im3_uv", "mixer_im3_uv", "model_im3_uv"))


def main(top, corners):
    print("| corner | iip3 (dBm) | tenfold tighter (dBm) | change (dB) | LNA fit change (dB) | mixer fit change (dB) | "
          "least IM3 in a fit (uV) | CPU (min) | CPU tighter (min) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    worst = 0.0
    for corner in corners:
        own, tight = corner_runs(top, corner)
        change = tight["iip3_dbm"] - own["iip3_dbm"]
        lna = tight["lna_iip3_pins_dbm"] - own["lna_iip3_pins_dbm"]
        mixer = tight["mixer_iip3_pins_dbm"] - own["mixer_iip3_pins_dbm"]
        worst = max(worst, abs(change))
        print(f"| {corner} | {own['iip3_dbm']:.2f} | {tight['iip3_dbm']:.2f} | {change:+.3f} | {lna:+.3f} | "
              f"{mixer:+.3f} | {least_product(own):.1f} | {own['cpu_time_s'] / 60:.1f} | "
              f"{tight['cpu_time_s'] / 60:.1f} |")
    verdict = "holds" if worst <= LIMIT_DB else "fails"
    print(f"largest change of iip3 {worst:.3f} dB against {LIMIT_DB} dB: {verdict}")
    return worst <= LIMIT_DB


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: tolerance.py SPEC_FOLDER CORNER...")
    try:
        converged = main(sys.argv[1], sys.argv[2:])
    except (MeasurementError, OSError) as error:
        sys.exit(f"tolerance: {error}")
    sys.exit(0 if converged else 1)
