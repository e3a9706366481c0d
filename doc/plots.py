"""Datasheet plots, drawn from fresh signoff simulations of the schematic."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anise import analysis, waves  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def simulate(bench, corner):
    data = ROOT / f"build/signoff/anise.sim.{bench}/spec/{bench}/{corner}/{bench}.txt"
    data.unlink(missing_ok=True)
    # signoff sim exits 1 when a row misses, and with --corner it also judges
    # rows whose corner list leaves this corner out, so only a crash counts here
    result = subprocess.run(["signoff", "sim", "signoff/anise.toml", bench, "--corner", corner], cwd=ROOT,
                            stdout=subprocess.DEVNULL)
    if result.returncode not in (0, 1):
        sys.exit(f"plots: signoff sim {bench} --corner {corner} exited {result.returncode}")
    return waves.read_table(data)


def plateau():
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        table = simulate("plateau", corner)
        gate = table["v-sweep"]
        gm, _ = analysis.derivatives(gate, table["id"])
        bias = float(np.mean(table["v(vb_rf)"]))
        line, = axis.plot(gate, gm * 1e3, label=corner)
        axis.plot([bias], [analysis.value_at(gate, gm, bias) * 1e3], "o", color=line.get_color())
    axis.set_xlabel("Vgs (V)")
    axis.set_ylabel("gm (mS)")
    axis.set_title("RF device gm, dots at vb_rf (schematic, plateau bench)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plateau.png", dpi=90)


if __name__ == "__main__":
    plateau()
