# Drawing helpers for the core scripts (Magic, IHP SG13G2 device generators)

proc box_um {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc paint_box {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# A kit device centred on (x, y); returns its bounding box in um
proc place {device name x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    box_um $x $y $x $y
    getcell $cell child 0 0 parent ${x}um ${y}um
    select cell [instance list self]
    identify $name
    set bbox [box values]
    select clear
    return $bbox
}

# Source and drain column centres of a MOS from the generator: 0.15 um in
# from the diffusion edge, at the 0.51 um finger pitch of l = 0.13 um
proc columns {bbox fingers} {
    set x [expr {[lindex $bbox 0] + 0.15}]
    set centres {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend centres [expr {$x + 0.51 * $k}]
    }
    return $centres
}

proc every_other {items first} {
    set picked {}
    for {set k $first} {$k < [llength $items]} {incr k 2} {
        lappend picked [lindex $items $k]
    }
    return $picked
}

# Metal3 strap across a device with via2 onto the given metal2 columns
proc strap {x1 x2 y1 y2 centres} {
    paint_box metal3 $x1 $y1 $x2 $y2
    foreach x $centres {
        paint_box via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
    }
}

# Every metal from low to high over the box, each via inset so that the
# cuts keep their end-of-line enclosure (TopVia1 needs 0.32 um, TV1.d)
proc via_stack {low high x1 y1 x2 y2} {
    for {set m $low} {$m <= $high} {incr m} {
        paint_box metal$m $x1 $y1 $x2 $y2
    }
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    for {set m $low} {$m < $high} {incr m} {
        set inset [expr {$m == 5 ? 0.32 : 0.1}]
        paint_box via$m [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Substrate tie: p+ tap with contacts, metal1 over it
proc substrate_tie {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    paint_box psd $x1 $y1 $x2 $y2
    paint_box psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# N-well tie: n+ tap with contacts inside its own n-well
proc nwell_tie {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    paint_box nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    paint_box nsd $x1 $y1 $x2 $y2
    paint_box nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc label_port {name index layer x y} {
    box_um $x $y $x $y
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc write_gds {cell} {
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
