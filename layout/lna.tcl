# LNA core: input pair over its DC blocks, cascodes, loads, mirrored about x = 0
source [file join [file dirname [info script]] common.tcl]

cellname rename (UNNAMED) lna
load lna

set nmos {l 0.13 m 1 guard 0 conn_gates 1 doports 0}
set gate_low [concat $nmos {topc 0 botc 1}]
set gate_high [concat $nmos {topc 1 botc 0}]

# rows (centre y, um)
set cap_y 26.6
set gate_y 40.0
set input_y 62.3
set tie_y 69.0
set cascode_y 75.675
set load_y 84.2

# One half; s = -1 draws the p side left of the axis, s = 1 the n side
proc half {s side number} {
    global nmos gate_low gate_high cap_y gate_y input_y tie_y cascode_y load_y labels

    # DC block, top plate in_x on TopMetal1, bottom plate g_x on Metal5
    place cap_cmim XCB$number [expr {30.0 * $s}] $cap_y w 52 l 52 nx 1 ny 1 doports 0
    paint_box metal6 [expr {29.0 * $s}] [expr {$cap_y - 1.0}] [expr {31.0 * $s}] [expr {$cap_y + 1.0}]
    set labels(in_$side) [list metal6 [expr {30.0 * $s}] $cap_y]

    # gate resistor in the gap between the DC blocks, vb_lna at its foot
    place rppd XRG$number [expr {1.2 * $s}] $gate_y w 0.5 l 19 m 1 nx 1 guard 0 bar 0 doports 0

    # g_x: Metal5 tab off the plate down to the gate bar on Metal2
    via_stack 2 5 [expr {4.0 * $s}] 52.9 [expr {6.5 * $s}] 55.9
    paint_box metal2 [expr {4.5 * $s}] 55.9 [expr {6.0 * $s}] 57.2
    paint_box metal2 [expr {1.02 * $s}] 49.6 [expr {1.38 * $s}] 55.0
    paint_box metal2 [expr {1.02 * $s}] 54.5 [expr {4.0 * $s}] 55.0

    # input device, gate bar facing the DC block. Via1 and Metal2 cover only
    # the strap ends of each column (sources at the foot, drains at the head),
    # which keeps the coupling between interleaved columns down.
    set box [place sg13_lv_nmos XM1$side [expr {8.3 * $s}] $input_y w 10 {*}$gate_low nf 30 \
        viadrn +30 viasrc -30]
    set centres [columns $box 30]
    set outer [expr {$s < 0 ? [lindex $box 0] : [lindex $box 2]}]
    set inner [expr {$s < 0 ? [lindex $box 2] : [lindex $box 0]}]
    set x1 [expr {$outer + 0.05 * -$s}]
    set x2 [expr {$inner - 0.05 * -$s}]
    strap $x1 $x2 [expr {$input_y - 4.4}] [expr {$input_y - 2.4}] [every_other $centres 0]
    strap $x1 $x2 [expr {$input_y + 2.4}] [expr {$input_y + 4.4}] [every_other $centres 1]
    set labels(src_$side) [list metal3 [expr {8.3 * $s}] [expr {$input_y - 3.4}]]

    # shorted dummy at the outer edge, every terminal on Metal2 down to the tie
    set dummy_x [expr {($outer * $s + 1.66) * $s}]
    set box [place sg13_lv_nmos XDM1$side $dummy_x $input_y w 10 {*}$gate_low nf 2]
    paint_box metal2 [lindex $box 0] [lindex $box 1] [lindex $box 2] $tie_y
    paint_box via1 [lindex $box 0] [expr {$tie_y - 0.25}] [lindex $box 2] [expr {$tie_y + 0.25}]

    # cascode, sources on d_x toward the input device
    set vias [expr {$s < 0 ? {viadrn +40 viasrc -40} : {viasrc +40 viadrn -40}}]
    set box [place sg13_lv_nmos XM2$side [expr {4.475 * $s}] $cascode_y w 10 {*}$gate_high nf 15 {*}$vias]
    set centres [columns $box 15]
    set outer [expr {$s < 0 ? [lindex $box 0] : [lindex $box 2]}]
    set inner [expr {$s < 0 ? [lindex $box 2] : [lindex $box 0]}]
    set x1 [expr {$outer + 0.05 * -$s}]
    set x2 [expr {$inner - 0.05 * -$s}]
    set source [expr {$s < 0 ? 0 : 1}]
    strap $x1 $x2 [expr {$cascode_y - 4.4}] [expr {$cascode_y - 2.9}] [every_other $centres $source]
    strap $x1 $x2 [expr {$cascode_y + 2.2}] [expr {$cascode_y + 4.2}] [every_other $centres [expr {1 - $source}]]

    set dummy_x [expr {($outer * $s + 1.66) * $s}]
    set box [place sg13_lv_nmos XDM2$side $dummy_x $cascode_y w 10 {*}$gate_high nf 2]
    paint_box metal2 [lindex $box 0] $tie_y [lindex $box 2] [lindex $box 3]
    paint_box via1 [lindex $box 0] [expr {$tie_y - 0.25}] [lindex $box 2] [expr {$tie_y + 0.25}]

    # d_x from the input drain strap up to the cascode source strap
    paint_box metal3 [expr {3.0 * $s}] [expr {$input_y + 2.4}] [expr {6.0 * $s}] [expr {$cascode_y - 2.9}]

    # load, out_x from the cascode drain strap to its lower head
    set box [place rppd XRL$number [expr {5.7 * $s}] $load_y w 10 l 3.2 m 1 nx 1 guard 0 bar 0 doports 0]
    set head_x1 [expr {[lindex $box 0] + 0.27}]
    set head_x2 [expr {[lindex $box 2] - 0.27}]
    paint_box metal3 [expr {3.5 * $s}] [expr {$cascode_y + 2.2}] [expr {5.5 * $s}] [expr {$load_y - 1.655}]
    strap $head_x1 $head_x2 [expr {$load_y - 2.025}] [expr {$load_y - 1.655}] {}
    paint_box via2 $head_x1 [expr {$load_y - 2.025}] $head_x2 [expr {$load_y - 1.655}]
    set labels(out_$side) [list metal3 [expr {4.5 * $s}] [expr {$cascode_y + 5.5}]]

    # upper head onto the vdd rail
    paint_box via2 $head_x1 [expr {$load_y + 1.655}] $head_x2 [expr {$load_y + 2.025}]
}

half -1 p 1
half 1 n 2

# shared nets
paint_box metal3 -10.63 [expr {$load_y + 1.655}] 10.63 [expr {$load_y + 5.2}]
set labels(vdd) [list metal3 0 [expr {$load_y + 3.5}]]

substrate_tie -19.0 [expr {$tie_y - 0.4}] 19.0 [expr {$tie_y + 0.4}]
paint_box metal1 18.9 [expr {$tie_y - 0.3}] 19.6 [expr {$tie_y + 0.3}]
set labels(vss) [list metal1 19.3 $tie_y]

paint_box metal2 -1.38 [expr {$gate_y - 9.925}] 1.38 [expr {$gate_y - 9.555}]
set labels(vb_lna) [list metal2 0 [expr {$gate_y - 9.74}]]

paint_box metal2 -0.65 [expr {$cascode_y + 5.025}] 0.65 [expr {$cascode_y + 5.225}]
set labels(vb_cas) [list metal2 0 [expr {$cascode_y + 5.125}]]

# ports, in the schematic's order
set index 1
foreach name {vdd vss in_p in_n src_p src_n out_p out_n vb_lna vb_cas} {
    label_port $name $index {*}$labels($name)
    incr index
}

write_gds lna
quit -noprompt
