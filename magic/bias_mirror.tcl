# ----------------------------------------------------------------------
# bias_mirror.tcl  VCM and VBN bias for the receiver slice row
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]
source [file join $::ciopad_root magic lib marker.tcl]
source [file join $::ciopad_root magic lib npn.tcl]

namespace eval bias {
    variable sites        114

    # MOS rows: cut insets, poly end and the gate contact row
    variable cut_cover    0.07
    variable cut_to_gate  0.11
    variable m1_cover     0.02
    variable poly_end     0.18
    variable gate_gap     0.24
    variable contact      0.16
    variable bar_cover    0.05

    # row geometry: lower left corner, gate length, finger width, strip width
    variable mirror       {6.76  1.00  2.00 4.00 0.40}
    variable pmos         {14.89 10.20 0.50 4.00 0.46}
    variable tail         {49.45 1.00  0.50 5.00 0.46}

    # drains from left to right, two fingers each
    variable mirror_drain {VCM VCM IREF PGATE VCM VCM}
    variable pmos_drain   {VBN VBN VBN VBN PGATE VBN VBN VBN VBN}
    variable tail_drain   {TAIL TAIL}

    # npn13G2 (Q1) and its base and collector straps
    variable npn_x        36.56
    variable npn_y        1.00
    variable base_x       40.36
    variable base_drop    0.30
    variable collector_x  42.28

    # R1, current along y, VCM head at the bottom
    variable res_x        0.96
    variable res_y        1.50
    variable res_width    4.00
    variable res_length   3.005
    variable head_space   0.20
    variable head_inset   0.02
    variable extblock     0.18
    variable vcm_column   {5.40 6.00}

    # riser and pin sizes
    variable rail_space   0.21
    variable via_height   0.60
    variable column       0.40
    variable pin_x        18.81
    variable pin_width    0.30
    variable pin_height   1.20
    variable gate_pad     0.76
}

# ----------------------------------------------------------------------
# MOS row
# ----------------------------------------------------------------------

# Draws FINGERS gates over one active area, GEOMETRY being its lower
# left corner, gate length, finger width and contact strip width, with
# a Metal1 gate bar on SIDE (above or below). Returns the strips and
# the bar as boxes.
proc bias::row {kind geometry fingers side} {
    variable cut_cover
    variable cut_to_gate
    variable m1_cover
    variable poly_end
    variable gate_gap
    variable contact
    variable bar_cover

    lassign [dict get {n {ndiff nfet ndc} p {pdiff pfet pdc}} $kind] diffusion gate cut
    lassign $geometry x y length height strip
    set pitch [expr {$strip + $length}]
    set x2 [expr {$x + $fingers * $pitch + $strip}]
    set y2 [expr {$y + $height}]
    draw::rect $diffusion $x $y $x2 $y2

    # gate contact row
    if {$side eq "above"} {
        set cut_y1 [expr {$y2 + $gate_gap}]
        set poly_y1 [expr {$y - $poly_end}]
        set poly_y2 [expr {$cut_y1 + $contact + $cut_cover}]
    } else {
        set cut_y1 [expr {$y - $gate_gap - $contact}]
        set poly_y1 [expr {$cut_y1 - $cut_cover}]
        set poly_y2 [expr {$y2 + $poly_end}]
    }
    set cut_y2 [expr {$cut_y1 + $contact}]

    # gates
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gate_x1 [expr {$x + $strip + $finger * $pitch}]
        set gate_x2 [expr {$gate_x1 + $length}]
        draw::rect $gate $gate_x1 $y $gate_x2 $y2
        draw::rect poly $gate_x1 $poly_y1 $gate_x2 $y
        draw::rect poly $gate_x1 $y2 $gate_x2 $poly_y2
        draw::rect pc [expr {$gate_x1 + $cut_cover}] $cut_y1 [expr {$gate_x2 - $cut_cover}] $cut_y2
    }
    set bar [list [expr {$x + $strip}] [expr {$cut_y1 - $bar_cover}] \
        [expr {$x2 - $strip}] [expr {$cut_y2 + $bar_cover}]]
    draw::rect metal1 {*}$bar

    # source and drain strips
    set strips {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set strip_x1 [expr {$x + $index * $pitch}]
        set strip_x2 [expr {$strip_x1 + $strip}]
        set cx1 [expr {$strip_x1 + ($index == 0 ? $cut_cover : $cut_to_gate)}]
        set cx2 [expr {$strip_x2 - ($index == $fingers ? $cut_cover : $cut_to_gate)}]
        draw::rect $cut $cx1 [expr {$y + $cut_cover}] $cx2 [expr {$y2 - $cut_cover}]
        set box [list $strip_x1 [expr {$y + $m1_cover}] $strip_x2 [expr {$y2 - $m1_cover}]]
        draw::rect metal1 {*}$box
        lappend strips $box
    }
    return [dict create strips $strips bar $bar]
}

# ----------------------------------------------------------------------
# Risers and stacks
# ----------------------------------------------------------------------

# Via stack from metal LEVEL up to a bias track, over X1..X2
proc bias::stack {name level x1 x2} {
    lassign [slice::track $name] y1 y2
    for {set upper [expr {$level + 1}]} {$upper <= 4} {incr upper} {
        draw::rect [draw::metal $upper] $x1 $y1 $x2 $y2
    }
    for {set via $level} {$via <= 4} {incr via} {
        draw::via $via $x1 $y1 $x2 $y2
    }
}

# Metal2 from a via on a strip's end (low or high) to Y
proc bias::riser {box end y} {
    variable via_height
    lassign $box x1 y1 x2 y2
    if {$end eq "high"} {
        set via [list $x1 [expr {$y2 - $via_height}] $x2 $y2]
    } else {
        set via [list $x1 $y1 $x2 [expr {$y1 + $via_height}]]
    }
    draw::via 1 {*}$via
    set low  [expr {min([lindex $via 1], $y)}]
    set high [expr {max([lindex $via 3], $y)}]
    draw::rect metal2 $x1 $low $x2 $high
}

# Strips of the drains named NET, drains being every odd strip
proc bias::drains {strips names net} {
    set found {}
    set index 1
    foreach name $names {
        if {$name eq $net} {
            lappend found [lindex $strips $index]
        }
        incr index 2
    }
    return $found
}

proc bias::sources {strips} {
    set found {}
    for {set index 0} {$index < [llength $strips]} {incr index 2} {
        lappend found [lindex $strips $index]
    }
    return $found
}

# ----------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------

# R1 from VDD (upper head) to VCM (lower head). Returns the EXTBlock box.
proc bias::resistor {} {
    variable res_x
    variable res_y
    variable res_width
    variable res_length
    variable head_space
    variable head_inset
    variable cut_cover
    variable contact
    variable bar_cover
    variable extblock
    variable vcm_column
    variable rail_space

    set x1 $res_x
    set x2 [expr {$res_x + $res_width}]
    set y1 $res_y
    set y2 [expr {$res_y + $res_length}]
    set head [expr {$head_space + $contact + $cut_cover}]

    draw::rect ppolyres $x1 $y1 $x2 $y2
    draw::rect poly $x1 [expr {$y1 - $head}] $x2 $y1
    draw::rect poly $x1 $y2 $x2 [expr {$y2 + $head}]
    set low  [expr {$y1 - $head_space}]
    set high [expr {$y2 + $head_space}]
    draw::rect pc [expr {$x1 + $cut_cover}] [expr {$low - $contact}] [expr {$x2 - $cut_cover}] $low
    draw::rect pc [expr {$x1 + $cut_cover}] $high [expr {$x2 - $cut_cover}] [expr {$high + $contact}]

    # upper head to the VDD rail
    set mx1 [expr {$x1 + $head_inset}]
    set mx2 [expr {$x2 - $head_inset}]
    draw::rect metal1 $mx1 [expr {$high - $bar_cover}] $mx2 [lindex [slice::rail VDD] 0]

    # lower head across to a column that rises to the VCM track
    lassign $vcm_column cx1 cx2
    set my1 [expr {[lindex [slice::rail VSS] 1] + $rail_space}]
    set my2 [expr {$low + $bar_cover}]
    draw::rect metal1 $mx1 $my1 $cx2 $my2
    draw::rect metal1 $cx1 $my1 $cx2 [lindex [slice::track VCM] 1]
    stack VCM 1 $cx1 $cx2

    return [list [expr {$x1 - $extblock}] [expr {$y1 - $head - $extblock}] \
        [expr {$x2 + $extblock}] [expr {$y2 + $head + $extblock}]]
}

# ----------------------------------------------------------------------
# Mirrors
# ----------------------------------------------------------------------

# M1 (diode), M2 and M3 share one active area, gates on IREF. Returns
# the PGATE drain strip.
proc bias::nmos_mirror {} {
    variable mirror
    variable mirror_drain
    variable pin_x
    variable pin_width
    variable pin_height
    variable gate_pad

    set fingers [expr {2 * [llength $mirror_drain]}]
    set row [row n $mirror $fingers above]
    set strips [dict get $row strips]
    lassign [dict get $row bar] - bar_y1 - bar_y2

    foreach box [sources $strips] {
        lassign $box x1 - x2 y2
        draw::rect metal1 $x1 0 $x2 $y2
    }
    foreach box [drains $strips $mirror_drain VCM] {
        lassign $box x1 - x2
        riser $box high [lindex [slice::track VCM] 1]
        stack VCM 2 $x1 $x2
    }

    # diode connection and the IREF pin above the gate bar
    lassign [lindex [drains $strips $mirror_drain IREF] 0] x1 - x2 y2
    draw::rect metal1 $x1 $y2 $x2 $bar_y2
    set px2 [expr {$pin_x + $pin_width}]
    set pad_y2 [expr {$bar_y1 + $gate_pad}]
    draw::rect metal1 $pin_x $bar_y1 $px2 $pad_y2
    draw::via 1 $pin_x $bar_y1 $px2 $pad_y2
    draw::rect metal2 $pin_x $bar_y1 $px2 [expr {$bar_y1 + $pin_height}]
    draw::pin IREF metal2 1 signal $pin_x $bar_y1 $px2 [expr {$bar_y1 + $pin_height}]

    return [lindex [drains $strips $mirror_drain PGATE] 0]
}

# M4 (diode) and M5 share one active area in the NWell band, gates on
# PGATE, which the M3 drain feeds through a Metal2 riser.
proc bias::pmos_mirror {feed} {
    variable pmos
    variable pmos_drain
    variable via_height

    set fingers [expr {2 * [llength $pmos_drain]}]
    set row [row p $pmos $fingers below]
    set strips [dict get $row strips]
    lassign [dict get $row bar] - bar_y1 - bar_y2

    foreach box [sources $strips] {
        lassign $box x1 y1 x2
        draw::rect metal1 $x1 $y1 $x2 $slice::height
    }
    foreach box [drains $strips $pmos_drain VBN] {
        lassign $box x1 - x2
        riser $box low [lindex [slice::track VBN] 0]
        stack VBN 2 $x1 $x2
    }

    # diode connection, with a pad under the bar for the riser from M3
    lassign [lindex [drains $strips $pmos_drain PGATE] 0] x1 y1 x2
    lassign $feed fx1 - fx2
    if {$fx1 < $x1 - 1e-6 || $fx2 > $x2 + 1e-6} {
        error "bias: PGATE riser at $fx1..$fx2 misses the M4 drain at $x1..$x2"
    }
    set pad_y1 [expr {$bar_y2 - $via_height}]
    draw::rect metal1 $x1 $pad_y1 $x2 $y1
    draw::via 1 $x1 $pad_y1 $x2 $bar_y2
    riser $feed high $bar_y2
}

# ----------------------------------------------------------------------
# Replica
# ----------------------------------------------------------------------

# Q1 with its base on VCM and collector on VBN, emitter (TAIL) on the
# drains of M6, whose gate is VBN
proc bias::replica {} {
    variable npn_x
    variable npn_y
    variable base_x
    variable base_drop
    variable collector_x
    variable tail
    variable tail_drain
    variable column
    variable via_height

    set device [npn::place Q1 4 $npn_x $npn_y N]

    # The emitter bar spans the middle of the device, so the base reaches
    # the VCM track on Metal3.
    lassign [dict get $device base] - - - base_y2
    set bx2 [expr {$base_x + $column}]
    set low [expr {$npn_y + $base_drop}]
    draw::rect metal1 $base_x $low $bx2 $base_y2
    draw::rect metal2 $base_x $low $bx2 [expr {$low + $via_height}]
    draw::rect metal3 $base_x $low $bx2 [lindex [slice::track VCM] 1]
    draw::via 1 $base_x $low $bx2 [expr {$low + $via_height}]
    draw::via 2 $base_x $low $bx2 [expr {$low + $via_height}]
    stack VCM 3 $base_x $bx2

    # collector up to the VBN track
    lassign [dict get $device collector] - collector_y1
    set cx2 [expr {$collector_x + $column}]
    draw::rect metal1 $collector_x $collector_y1 $cx2 [lindex [slice::track VBN] 1]
    stack VBN 1 $collector_x $cx2

    # M6
    set row [row n $tail [expr {2 * [llength $tail_drain]}] above]
    set strips [dict get $row strips]
    lassign [dict get $row bar] - bar_y1

    foreach box [sources $strips] {
        lassign $box x1 - x2 y2
        draw::rect metal1 $x1 0 $x2 $y2
    }

    # emitter bar carried over the M6 drains
    lassign [dict get $device emitter] ex1 ey1 ex2 ey2
    set ends [drains $strips $tail_drain TAIL]
    draw::rect metal2 $ex1 $ey1 [lindex $ends end 2] $ey2
    foreach box $ends {
        lassign $box x1 - x2
        draw::via 1 $x1 $ey1 $x2 $ey2
    }
    box values [draw::snap [expr {$ex2 + 0.2}]]um ${ey1}um [draw::snap [expr {$ex2 + 1.2}]]um ${ey2}um
    label TAIL c metal2

    # gate bar up to the VBN track
    lassign [lindex $strips [expr {[llength $strips] / 2}]] gx1 - gx2
    draw::rect metal1 $gx1 $bar_y1 $gx2 [lindex [slice::track VBN] 1]
    stack VBN 1 $gx1 $gx2
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc bias::draw {cell} {
    variable sites
    slice::template $cell $sites 2
    set block [resistor]
    set feed [nmos_mirror]
    pmos_mirror $feed
    replica
    marker::place ${cell}_extblock 111 0 [list $block]
}

bias::draw bias_mirror
