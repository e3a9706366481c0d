"""Supply rejection, bias-line ripple and device margins from the psrr bench's waveforms."""

import os
from pathlib import Path

from anise import rf, waves
from anise.analysis import at_crossings
from anise.report import emit

SETTLE = 300e-9
RIPPLE = 10e6
STOP = SETTLE + 1 / RIPPLE

table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "psrr.txt")
time = table["time"]
window = (time >= SETTLE) & (time <= STOP)

def trace(name):
    return table[name][window]

def node(name):
    return trace(f"v(xdut.{name})")

def probe(name, quantity):
    model = "nsg13_lv_pmos" if name.startswith("xpb") else "nsg13_lv_nmos"
    return trace(f"@n.{name}.{model}[{quantity}]")

def mean(name):
    return waves.average(time, table[name], SETTLE, STOP)

def ripple_mv(values):
    return abs(waves.phasor(time, values, RIPPLE, SETTLE, 1)) * 1e3

# ripple at 10 MHz
supply = ripple_mv(table["v(vdd)"])
output = ripple_mv(table["v(if_p)"] - table["v(if_n)"])
emit("supply_ripple_mv", supply)
emit("if_ripple_mv", output)
emit("rejection_db", rf.db20(supply / output))
emit("vb_rf_ripple_mv", ripple_mv(table["v(xdut.vb_rf)"]))
emit("rf_gate_ripple_mv", max(ripple_mv(table[f"v(xdut.xmix.g_{side})"]) for side in "pn"))

# The margins below are read over the same ripple period, so the supply's
# trough makes them stricter than at a steady supply.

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
emit("switch_vds_cross_min_v", min(at_crossings(drive, node(drain) - node(f"xmix.{source}")).min() for drain, source, _ in switches.values()))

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
rf_current = sum(mean(f"l.xdut.xlm{side}.l1#branch") for side in "12")
bleeder_current = sum(abs(mean(f"@n.xpb{side}.nsg13_lv_pmos[ids]")) for side in "pn")
emit("switch_share", (rf_current - bleeder_current) / rf_current)

# bias lines, and the least voltage across whatever drives vb_rf and the vb_sf
# replica from vdd
for line in ("vb_rf", "vb_sf", "vb_lo", "vb_lna", "vb_bleed"):
    emit(f"{line}_v", mean(f"v(xdut.{line})"))
feeds = {line: (trace("v(vdd)") - node(line)).min() for line in ("vb_rf", "vb_sf")}
emit("rf_feed_v", feeds["vb_rf"])
emit("sf_feed_v", feeds["vb_sf"])
emit("replica_feed_min_v", min(feeds.values()))

# follower outputs, which are also the sinks' drains
levels = [mean(f"v(if_{side})") for side in "pn"]
emit("follower_out_min_v", min(levels))
emit("follower_out_max_v", max(levels))
