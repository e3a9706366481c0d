"""Device margins over whole LO periods from the headroom bench."""

import os
from pathlib import Path

import numpy as np

from anise import MeasurementError, waves
from anise.report import emit

START, STOP = 260e-9, 300e-9

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "headroom.txt")
window = (table["time"] >= START) & (table["time"] <= STOP)


def trace(name):
    return table[name][window]


def node(name):
    return trace(f"v(xdut.{name})")


def probe(name, quantity):
    model = "nsg13_lv_pmos" if name.startswith("xpb") else "nsg13_lv_nmos"
    return trace(f"@n.{name}.{model}[{quantity}]")


# LNA stack
emit("lna_cascode_vds_min_v", min((node(f"lna_{side}") - node(f"xlna.d_{side}")).min() for side in "pn"))
emit("lna_input_vds_min_v", min((node(f"xlna.d_{side}") - node(f"lsrc_{side}")).min() for side in "pn"))

# mixer stack at every LO phase
margins = [node(f"xmix.cn_{side}") - node(f"msrc_{side}") - probe(f"xpr{side}", "vdss") for side in "pn"]
emit("rf_vds_margin_min_v", min(margin.min() for margin in margins))
# drain, source and gate of each switch
switches = {
    "xms1": ("mix_p", "cn_p", "lg_p"),
    "xms2": ("mix_n", "cn_p", "lg_n"),
    "xms3": ("mix_n", "cn_n", "lg_p"),
    "xms4": ("mix_p", "cn_n", "lg_n"),
}
# switches at the LO crossings, where each carries half its pair's current
drive = node("xmix.lg_p") - node("xmix.lg_n")
crossings = np.flatnonzero(np.sign(drive[1:]) != np.sign(drive[:-1]))
if len(crossings) < 2:
    raise MeasurementError("the LO drive never crosses in the window")
share = drive[crossings] / (drive[crossings] - drive[crossings + 1])


def at_crossings(values):
    return values[crossings] + share * (values[crossings + 1] - values[crossings])


emit("switch_vds_cross_min_v", min(at_crossings(node(drain) - node(f"xmix.{source}")).min() for drain, source, _ in switches.values()))
# switch gates against drain, source and bulk (vss), for the oxide rating
gate_stress = max(
    (node(f"xmix.{gate}") - level).max()
    for drain, source, gate in switches.values()
    for level in (node(drain), node(f"xmix.{source}"), 0.0)
)
emit("switch_gate_max_v", gate_stress)
emit("bleeder_vsd_min_v", min((trace("v(vdd)") - node(f"xmix.cn_{side}")).min() for side in "pn"))
# the RF current returns through the degeneration coils, and the switches
# carry what the bleeders do not supply
rf_current = sum(np.mean(trace(f"l.xdut.xlm{side}.l1#branch")) for side in "12")
bleeder_current = sum(abs(np.mean(probe(f"xpb{side}", "ids"))) for side in "pn")
emit("switch_share", (rf_current - bleeder_current) / rf_current)

# bias lines; the replicas of vb_rf and vb_sf are fed from vdd by PMOS mirrors
for line in ("vb_rf", "vb_sf", "vb_lo", "vb_lna", "vb_bleed"):
    emit(f"{line}_v", np.mean(node(line)))
feeds = {line: np.mean(trace("v(vdd)") - node(line)) for line in ("vb_rf", "vb_sf")}
emit("rf_feed_v", feeds["vb_rf"])
emit("sf_feed_v", feeds["vb_sf"])
emit("replica_feed_min_v", min(feeds.values()))

# follower outputs, which are also the sinks' drains
levels = [np.mean(trace(f"v(if_{side})")) for side in "pn"]
emit("follower_out_min_v", min(levels))
emit("follower_out_max_v", max(levels))
