# Mixer core: RF pair, bleeders and switching quad in common-centroid rows, mirrored about x = 0
source [file join [file dirname [info script]] common.tcl]

cellname rename (UNNAMED) mixer
load mixer

set nmos {l 0.13 m 1 guard 0 conn_gates 1 doports 0}
set pmos {l 0.2 m 1 guard 0 conn_gates 1 doports 0}
set mim {nx 1 ny 1 doports 0}
set poly {m 1 nx 1 guard 0 bar 0 doports 0}

# rows (centre y, um)
set rf_y 0.0
set bleed_y 8.7
set switch_y 18.5
set load_y 29.5
set filter_y 48.0

proc column_list {x pitch first count} {
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {$x + $first + $pitch * $k}]
    }
    return $centres
}

# Via1 and Via2 stacked on one source or drain column
proc via_column {x y1 y2} {
    paint_box via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    paint_box via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc via_box {layer x1 y1 x2 y2} {
    paint_box $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# MIM top plate out to a Metal4 pad below the capacitor; returns nothing
proc top_plate_tab {x y_plate_bottom} {
    paint_box metal6 [expr {$x - 1.0}] [expr {$y_plate_bottom - 2.6}] [expr {$x + 1.0}] [expr {$y_plate_bottom + 1.2}]
    via_stack 4 6 [expr {$x - 1.0}] [expr {$y_plate_bottom - 2.6}] [expr {$x + 1.0}] [expr {$y_plate_bottom - 0.6}]
}

# RF pair: ABBA of six-finger halves, sources down to their buses, drains up on Metal3
set rf_pieces {{XMRP1 -5.94 p} {XMRN1 -1.98 n} {XMRN2 1.98 n} {XMRP2 5.94 p}}
foreach piece $rf_pieces {
    lassign $piece name x side
    place sg13_lv_nmos $name $x $rf_y w 1.67 {*}$nmos nf 6 topc 1 botc 0
    set centres [column_list $x 0.51 -1.53 7]

    # sources: columns extended below the diffusion into a Metal1 to Metal3 bus
    foreach c [every_other $centres 0] {
        paint_box metal1 [expr {$c - 0.13}] [expr {$rf_y - 1.45}] [expr {$c + 0.13}] [expr {$rf_y - 0.86}]
        paint_box metal2 [expr {$c - 0.1}] [expr {$rf_y - 1.45}] [expr {$c + 0.1}] [expr {$rf_y - 0.795}]
    }
    via_stack 1 3 [expr {$x - 1.66}] [expr {$rf_y - 2.25}] [expr {$x + 1.66}] [expr {$rf_y - 1.35}]
    paint_box metal3 [expr {$x - 1.66}] [expr {$rf_y - 4.6}] [expr {$x + 1.66}] [expr {$rf_y - 1.35}]

    # drains: three Via2 on each column under the Metal3 strap
    strap [expr {$x - 1.66}] [expr {$x + 1.66}] [expr {$rf_y - 0.7}] [expr {$rf_y + 0.6}] [every_other $centres 1]
}

# src_n joins the inner halves on Metal3, src_p the outer ones on a Metal4 bus over it
paint_box metal3 -3.66 [expr {$rf_y - 4.6}] 3.66 [expr {$rf_y - 1.35}]
paint_box metal4 -7.6 [expr {$rf_y - 4.6}] 7.6 [expr {$rf_y - 2.6}]
foreach x {-5.94 5.94} {
    via_box via3 [expr {$x - 1.66}] [expr {$rf_y - 4.6}] [expr {$x + 1.66}] [expr {$rf_y - 2.6}]
}
set labels(src_p) [list metal4 0 [expr {$rf_y - 3.6}]]
set labels(src_n) [list metal3 0 [expr {$rf_y - 2.0}]]

# g_n: inner gate bars joined, out to the right on Metal2
paint_box metal2 -0.45 [expr {$rf_y + 0.86}] 0.45 [expr {$rf_y + 1.06}]
paint_box metal2 -0.15 [expr {$rf_y + 0.86}] 0.15 [expr {$rf_y + 2.1}]
paint_box metal2 -0.15 [expr {$rf_y + 1.8}] 24.3 [expr {$rf_y + 2.1}]

# g_p: outer gate bars joined above the row, out to the left on Metal1
foreach x {-7.47 7.17} {
    paint_box metal1 $x [expr {$rf_y + 0.9}] [expr {$x + 0.3}] [expr {$rf_y + 1.5}]
}
paint_box metal1 -24.3 [expr {$rf_y + 1.3}] 7.47 [expr {$rf_y + 1.5}]

# shorted dummies at both ends, every terminal on Metal2 down to the tie
foreach {name x} {XDMR1 -8.88 XDMR2 8.88} {
    set box [place sg13_lv_nmos $name $x $rf_y w 1.67 {*}$nmos nf 2 topc 1 botc 0]
    paint_box metal2 [lindex $box 0] [expr {$rf_y - 6.3}] [lindex $box 2] [lindex $box 3]
    paint_box via1 [expr {[lindex $box 0] + 0.1}] [expr {$rf_y - 6.2}] [expr {[lindex $box 2] - 0.1}] [expr {$rf_y - 5.8}]
}
substrate_tie -16.5 [expr {$rf_y - 6.3}] 16.5 [expr {$rf_y - 5.7}]
paint_box metal1 -16.5 [expr {$rf_y - 6.3}] 17.2 [expr {$rf_y - 5.7}]
set labels(vss) [list metal1 0 [expr {$rf_y - 6.0}]]

# Bleeders: ABBA of twelve-finger halves over the RF row, each half above its own RF half's side.
# Contacts cover only the middle 30% of each strip, and Via1 sits on the drain's lower half and
# the source's upper half, which cuts the drain to source column coupling on cn to a third.
set bleed_pieces {{XMBP1 -12.42} {XMBN1 -4.14} {XMBN2 4.14} {XMBP2 12.42}}
foreach piece $bleed_pieces {
    lassign $piece name x
    place sg13_lv_pmos $name $x $bleed_y w 8 {*}$pmos nf 12 topc 1 botc 0 viadrn 0 viasrc 0 diffcov 30
    set centres [column_list $x 0.58 -3.48 13]
    foreach c [every_other $centres 1] {
        via_column $c [expr {$bleed_y - 1.175}] [expr {$bleed_y - 0.35}]
    }
    foreach c [every_other $centres 0] {
        via_column $c [expr {$bleed_y + 0.1}] [expr {$bleed_y + 0.985}]
    }
    paint_box metal3 [expr {$x - 3.1}] [expr {$bleed_y - 3.86}] [expr {$x + 3.1}] [expr {$bleed_y - 0.26}]
}
paint_box nwell -16.36 [expr {$bleed_y - 4.405}] 16.36 [expr {$bleed_y + 5.41}]
nwell_tie -16.0 [expr {$bleed_y + 4.7}] 16.0 [expr {$bleed_y + 5.1}]
via_stack 1 3 -16.0 [expr {$bleed_y + 4.7}] 16.0 [expr {$bleed_y + 5.1}]

# vdd over the bleeder sources and the well tie
paint_box metal3 -17.5 $bleed_y 17.5 [expr {$bleed_y + 5.6}]
set labels(vdd) [list metal3 0 [expr {$bleed_y + 2.0}]]

# vb_bleed: every gate bar on one Metal2 line
paint_box metal2 -16.0 [expr {$bleed_y + 4.025}] 18.0 [expr {$bleed_y + 4.225}]
set labels(vb_bleed) [list metal2 17.7 [expr {$bleed_y + 4.125}]]

# cn_n: inner RF drains straight up into the inner bleeder drains
paint_box metal3 -3.66 [expr {$rf_y - 0.7}] 3.66 [expr {$bleed_y - 3.6}]
paint_box metal3 -1.1 [expr {$bleed_y - 3.86}] 1.1 [expr {$bleed_y - 0.26}]

# cn_p: outer RF drains out under the inner bleeders to the outer ones
foreach s {-1 1} {
    paint_box metal3 [expr {7.6 * $s}] [expr {$rf_y - 0.7}] [expr {4.28 * $s}] [expr {$rf_y + 3.9}]
    paint_box metal3 [expr {15.5 * $s}] [expr {$rf_y + 2.4}] [expr {4.28 * $s}] [expr {$rf_y + 3.9}]
    paint_box metal3 [expr {15.5 * $s}] [expr {$rf_y + 2.4}] [expr {9.3 * $s}] [expr {$bleed_y - 3.6}]
}

# Switching quad: S1 S2 S3 S4 S4 S3 S2 S1 of four-finger halves, cn below, out above,
# contacts and vias cut back as on the bleeders
set switch_pieces {
    {XMS1A -10.29 lg_p cn_p out_p} {XMS2A -7.35 lg_n cn_p out_n}
    {XMS3A -4.41 lg_p cn_n out_n} {XMS4A -1.47 lg_n cn_n out_p}
    {XMS4B 1.47 lg_n cn_n out_p} {XMS3B 4.41 lg_p cn_n out_n}
    {XMS2B 7.35 lg_n cn_p out_n} {XMS1B 10.29 lg_p cn_p out_p}
}
set bus_y(cn_n) [expr {$switch_y - 1.95}]
set bus_y(cn_p) [expr {$switch_y - 1.1}]
set bus_y(out_n) [expr {$switch_y + 0.415}]
set bus_y(out_p) [expr {$switch_y + 1.61}]
foreach piece $switch_pieces {
    lassign $piece name x gate common out
    place sg13_lv_nmos $name $x $switch_y w 5 {*}$nmos nf 4 topc 0 botc 1 viasrc 0 viadrn 0 diffcov 30
    set centres [column_list $x 0.51 -1.02 5]
    foreach c [every_other $centres 1] {
        via_column $c [expr {$switch_y - 0.535}] [expr {$switch_y - 0.1}]
        paint_box metal2 [expr {$c - 0.1}] [expr {$switch_y - 0.82}] [expr {$c + 0.1}] [expr {$switch_y - 0.1}]
    }
    foreach c [every_other $centres 0] {
        via_column $c [expr {$switch_y + 0.3}] [expr {$switch_y + 0.725}]
        paint_box metal2 [expr {$c - 0.1}] [expr {$switch_y + 0.3}] [expr {$c + 0.1}] [expr {$switch_y + 1.02}]
    }
    paint_box metal3 [expr {$x - 0.7}] [expr {$switch_y - 2.17}] [expr {$x + 0.7}] [expr {$switch_y - 0.06}]
    paint_box metal3 [expr {$x - 1.17}] [expr {$switch_y + 0.2}] [expr {$x + 1.17}] [expr {$switch_y + 2.36}]
    via_box via3 [expr {$x - 0.7}] $bus_y($common) [expr {$x + 0.7}] [expr {$bus_y($common) + 0.5}]
    via_box via3 [expr {$x - 1.17}] $bus_y($out) [expr {$x + 1.17}] [expr {$bus_y($out) + 0.75}]

    # lg_p hangs on Metal1 to the lower bus, lg_n on Metal2 to the upper one
    if {$gate eq "lg_p"} {
        paint_box metal1 [expr {$x - 0.15}] [expr {$switch_y - 4.0}] [expr {$x + 0.15}] [expr {$switch_y - 2.6}]
    } else {
        paint_box metal2 [expr {$x - 0.36}] [expr {$switch_y - 3.4}] [expr {$x + 0.36}] [expr {$switch_y - 2.6}]
    }
}
foreach {name x} {XDMS1 -12.72 XDMS2 12.72} {
    set box [place sg13_lv_nmos $name $x $switch_y w 5 {*}$nmos nf 2 topc 0 botc 1]
    paint_box metal2 [lindex $box 0] [lindex $box 1] [lindex $box 2] [expr {$switch_y + 4.1}]
    paint_box via1 [expr {[lindex $box 0] + 0.1}] [expr {$switch_y + 3.6}] [expr {[lindex $box 2] - 0.1}] [expr {$switch_y + 4.0}]
}

# switch buses on Metal4 over the straps
paint_box metal4 -8.05 $bus_y(cn_n) 8.05 [expr {$bus_y(cn_n) + 0.5}]
paint_box metal4 -14.3 $bus_y(cn_p) 14.3 [expr {$bus_y(cn_p) + 0.5}]
paint_box metal4 -11.46 $bus_y(out_n) 15.0 [expr {$bus_y(out_n) + 0.75}]
paint_box metal4 -15.0 $bus_y(out_p) 11.46 [expr {$bus_y(out_p) + 0.75}]
set labels(out_p) [list metal4 0 [expr {$bus_y(out_p) + 0.375}]]
set labels(out_n) [list metal4 0 [expr {$bus_y(out_n) + 0.375}]]

# cn up to the switch buses on Metal4, clear of the bleeders' straps
paint_box metal4 -0.3 [expr {$rf_y + 2.4}] 0.3 [expr {$bus_y(cn_n) + 0.5}]
via_box via3 -0.3 [expr {$rf_y + 2.4}] 0.3 [expr {$rf_y + 4.6}]
foreach s {-1 1} {
    paint_box metal4 [expr {14.3 * $s}] [expr {$rf_y + 2.4}] [expr {13.7 * $s}] [expr {$bus_y(cn_p) + 0.5}]
    via_box via3 [expr {14.3 * $s}] [expr {$rf_y + 2.4}] [expr {13.7 * $s}] [expr {$rf_y + 3.9}]
}

# LO gate buses under the row
paint_box metal1 -24.4 [expr {$switch_y - 4.0}] 10.44 [expr {$switch_y - 3.7}]
paint_box metal2 -7.71 [expr {$switch_y - 3.4}] 24.4 [expr {$switch_y - 3.1}]

substrate_tie -13.4 [expr {$switch_y + 3.5}] 13.4 [expr {$switch_y + 4.1}]
paint_box metal1 -13.4 [expr {$switch_y + 3.5}] 17.2 [expr {$switch_y + 4.1}]
paint_box metal1 16.8 [expr {$rf_y - 6.3}] 17.2 [expr {$switch_y + 4.1}]

# Loads, out at the foot and vdd at the head
foreach {name x out} {XRL1 -14.0 out_p XRL2 14.0 out_n} {
    set s [expr {$x < 0 ? -1 : 1}]
    set box [place rppd $name $x $load_y w 4 l 11.7 {*}$poly]
    set head_x1 [expr {$x - 1.93}]
    set head_x2 [expr {$x + 1.93}]
    set foot [expr {$load_y - 6.275}]
    set head [expr {$load_y + 5.905}]

    paint_box metal3 $head_x1 $foot $head_x2 [expr {$foot + 0.37}]
    paint_box via2 [expr {$head_x1 + 0.27}] $foot [expr {$head_x2 - 0.27}] [expr {$foot + 0.37}]
    paint_box metal4 $head_x1 [expr {$foot - 0.3}] $head_x2 [expr {$foot + 0.37}]
    paint_box via3 [expr {$head_x1 + 0.27}] [expr {$foot - 0.2}] [expr {$head_x2 - 0.27}] [expr {$foot + 0.27}]
    paint_box metal4 [expr {15.0 * $s}] $bus_y($out) [expr {14.3 * $s}] [expr {$foot + 0.3}]

    paint_box metal3 [expr {17.5 * $s}] [expr {$head - 0.1}] [expr {12.07 * $s}] [expr {$head + 0.47}]
    paint_box via2 [expr {$head_x1 + 0.27}] $head [expr {$head_x2 - 0.27}] [expr {$head + 0.37}]
    paint_box metal3 [expr {17.5 * $s}] [expr {$bleed_y + 0.14}] [expr {16.5 * $s}] [expr {$head + 0.47}]
}

# Output filter caps above the loads, top plate on out_x, bottom plate on vss
foreach {name x out} {XCF1 -11.0 out_p XCF2 11.0 out_n} {
    set s [expr {$x < 0 ? -1 : 1}]
    place cap_cmim $name $x $filter_y w 19 l 19 {*}$mim
    set bottom [expr {$filter_y - 10.1}]
    top_plate_tab [expr {14.0 * $s}] $bottom
    paint_box metal4 [expr {15.0 * $s}] [expr {$load_y - 6.575}] [expr {14.3 * $s}] [expr {$bottom - 0.6}]

    via_stack 1 5 [expr {3.5 * $s}] [expr {$bottom - 0.8}] [expr {1.5 * $s}] [expr {$bottom + 0.5}]
    paint_box metal1 [expr {3.5 * $s}] [expr {$switch_y + 3.5}] [expr {3.0 * $s}] [expr {$bottom - 0.8}]
}

# RF coupling caps and gate resistors
foreach {cap res x s} {XCC1 XRR1 -41.1 -1 XCC2 XRR2 41.1 1} {
    place cap_cmim $cap $x $rf_y w 32 l 32 {*}$mim
    paint_box metal5 [expr {24.6 * $s}] [expr {$rf_y + 0.9}] [expr {23.0 * $s}] [expr {$rf_y + 2.4}]
    via_stack 1 5 [expr {24.3 * $s}] [expr {$rf_y + 0.9}] [expr {23.0 * $s}] [expr {$rf_y + 2.4}]

    place rppd $res [expr {20.0 * $s}] [expr {$rf_y - 2.0}] w 0.5 l 5.6 {*}$poly
    paint_box metal2 [expr {20.18 * $s}] [expr {$rf_y - 7.5}] [expr {19.82 * $s}] [expr {$rf_y - 4.855}]
}
paint_box metal1 -20.23 [expr {$rf_y + 0.9}] -19.77 [expr {$rf_y + 1.5}]
paint_box metal2 -20.18 [expr {$rf_y + 0.855}] -19.82 [expr {$rf_y + 1.5}]
paint_box metal2 19.82 [expr {$rf_y + 0.855}] 20.18 [expr {$rf_y + 2.1}]
paint_box metal2 -20.18 [expr {$rf_y - 7.5}] 20.18 [expr {$rf_y - 7.2}]
set labels(in_p) [list metal6 -41.1 $rf_y]
set labels(in_n) [list metal6 41.1 $rf_y]
set labels(vb_rf) [list metal2 0 [expr {$rf_y - 7.35}]]

# LO coupling caps and bias resistors
set lo_y 31.0
set lo_res_y [expr {$switch_y - 4.0 + 1.55 + 9.93}]
foreach {cap res x s} {XCL1 XRO1 -38.1 -1 XCL2 XRO2 38.1 1} {
    place cap_cmim $cap $x $lo_y w 26 l 26 {*}$mim
    paint_box metal5 [expr {24.6 * $s}] [expr {$lo_y - 13.5}] [expr {23.0 * $s}] [expr {$lo_y - 12.0}]
    via_stack 1 5 [expr {24.4 * $s}] [expr {$lo_y - 13.5}] [expr {23.0 * $s}] [expr {$lo_y - 12.0}]

    place rppd $res [expr {22.0 * $s}] $lo_res_y w 0.5 l 19 {*}$poly
    paint_box metal2 [expr {22.18 * $s}] [expr {$lo_res_y + 9.555}] [expr {21.82 * $s}] [expr {$lo_res_y + 10.5}]
}
paint_box metal1 -24.4 [expr {$switch_y - 4.0}] -24.0 [expr {$lo_y - 12.0}]
paint_box metal1 -22.23 [expr {$switch_y - 4.0}] -21.77 [expr {$lo_res_y - 9.6}]
paint_box metal2 -22.18 [expr {$lo_res_y - 10.6}] -21.82 [expr {$lo_res_y - 9.555}]
paint_box metal2 24.0 [expr {$switch_y - 3.4}] 24.4 [expr {$lo_y - 12.0}]
paint_box metal2 22.18 [expr {$switch_y - 3.4}] 21.82 [expr {$lo_res_y - 9.555}]
paint_box metal2 -22.18 [expr {$lo_res_y + 10.2}] 22.18 [expr {$lo_res_y + 10.5}]
set labels(lo_p) [list metal6 -38.1 $lo_y]
set labels(lo_n) [list metal6 38.1 $lo_y]
set labels(vb_lo) [list metal2 0 [expr {$lo_res_y + 10.35}]]

# top plate labels sit on TopMetal1 of the top cell
foreach name {in_p in_n lo_p lo_n} {
    lassign $labels($name) layer x y
    paint_box metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# ports, in the schematic's order
set index 1
foreach name {vdd vss in_p in_n lo_p lo_n out_p out_n src_p src_n vb_rf vb_lo vb_bleed} {
    label_port $name $index {*}$labels($name)
    incr index
}

write_gds mixer
quit -noprompt
