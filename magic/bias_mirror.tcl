# ----------------------------------------------------------------------
# bias_mirror.tcl  VCM and VBN bias for the receiver slice row
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]
source [file join $::ciopad_root magic lib marker.tcl]
source [file join $::ciopad_root magic lib npn.tcl]
source [file join $::ciopad_root magic lib polyres.tcl]
source [file join $::ciopad_root magic lib mos.tcl]

namespace eval bias {
    variable sites        114

    # MOS rows: lower left corner of the active area, then mos::row options
    variable mirror       {6.76  1.00  length 2.00 width 4.00 strip 0.40}
    variable pmos         {14.89 10.20 length 0.50 width 4.00 strip 0.46 gate below}
    variable tail         {49.45 1.00  length 0.50 width 5.00 strip 0.46}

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
    variable vcm_column   {5.40 6.00}

    # riser and pin sizes
    variable via_height   0.60
    variable column       0.40
    variable pin_x        18.81
    variable pin_width    0.30
    variable pin_height   1.20
    variable gate_pad     0.76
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

# ----------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------

# R1 from VDD (upper head) to VCM (lower head). Returns the EXTBlock box.
proc bias::resistor {} {
    variable res_x
    variable res_y
    variable res_width
    variable res_length
    variable vcm_column

    set resistor [polyres::draw $res_x $res_y [expr {$res_x + $res_width}] \
        [expr {$res_y + $res_length}]]

    # upper head to the VDD rail
    lassign [dict get $resistor high] mx1 my1 mx2
    draw::rect metal1 $mx1 $my1 $mx2 [lindex [slice::rail VDD] 0]

    # lower head across to a column that rises to the VCM track
    lassign [dict get $resistor low] mx1 - - my2
    lassign $vcm_column cx1 cx2
    set my1 [expr {[lindex [slice::rail VSS] 1] + $slice::rail_space}]
    draw::rect metal1 $mx1 $my1 $cx2 $my2
    draw::rect metal1 $cx1 $my1 $cx2 [lindex [slice::track VCM] 1]
    stack VCM 1 $cx1 $cx2

    return [dict get $resistor block]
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
    set row [mos::row n {*}$mirror fingers $fingers]
    set strips [dict get $row strips]
    lassign [dict get $row bars above] - bar_y1 - bar_y2

    foreach box [mos::sources $strips] {
        lassign $box x1 - x2 y2
        draw::rect metal1 $x1 0 $x2 $y2
    }
    foreach box [mos::drains $strips $mirror_drain VCM] {
        lassign $box x1 - x2
        riser $box high [lindex [slice::track VCM] 1]
        stack VCM 2 $x1 $x2
    }

    # diode connection and the IREF pin above the gate bar
    lassign [lindex [mos::drains $strips $mirror_drain IREF] 0] x1 - x2 y2
    draw::rect metal1 $x1 $y2 $x2 $bar_y2
    set px2 [expr {$pin_x + $pin_width}]
    set pad_y2 [expr {$bar_y1 + $gate_pad}]
    draw::rect metal1 $pin_x $bar_y1 $px2 $pad_y2
    draw::via 1 $pin_x $bar_y1 $px2 $pad_y2
    draw::rect metal2 $pin_x $bar_y1 $px2 [expr {$bar_y1 + $pin_height}]
    draw::pin IREF metal2 1 signal $pin_x $bar_y1 $px2 [expr {$bar_y1 + $pin_height}]

    return [lindex [mos::drains $strips $mirror_drain PGATE] 0]
}

# M4 (diode) and M5 share one active area in the NWell band, gates on
# PGATE, which the M3 drain feeds through a Metal2 riser.
proc bias::pmos_mirror {feed} {
    variable pmos
    variable pmos_drain
    variable via_height

    set fingers [expr {2 * [llength $pmos_drain]}]
    set row [mos::row p {*}$pmos fingers $fingers]
    set strips [dict get $row strips]
    lassign [dict get $row bars below] - bar_y1 - bar_y2

    foreach box [mos::sources $strips] {
        lassign $box x1 y1 x2
        draw::rect metal1 $x1 $y1 $x2 $slice::height
    }
    foreach box [mos::drains $strips $pmos_drain VBN] {
        lassign $box x1 - x2
        riser $box low [lindex [slice::track VBN] 0]
        stack VBN 2 $x1 $x2
    }

    # diode connection, with a pad under the bar for the riser from M3
    lassign [lindex [mos::drains $strips $pmos_drain PGATE] 0] x1 y1 x2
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
    set row [mos::row n {*}$tail fingers [expr {2 * [llength $tail_drain]}]]
    set strips [dict get $row strips]
    lassign [dict get $row bars above] - bar_y1

    foreach box [mos::sources $strips] {
        lassign $box x1 - x2 y2
        draw::rect metal1 $x1 0 $x2 $y2
    }

    # emitter bar carried over the M6 drains
    lassign [dict get $device emitter] ex1 ey1 ex2 ey2
    set ends [mos::drains $strips $tail_drain TAIL]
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
