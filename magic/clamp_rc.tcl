# ----------------------------------------------------------------------
# clamp_rc.tcl  RC-triggered rail clamp beside the pad
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib draw.tcl]
source [file join $::ciopad_root magic lib marker.tcl]
source [file join $::ciopad_root magic lib polyres.tcl]
source [file join $::ciopad_root magic lib mos.tcl]

namespace eval clamp {
    # esd_dual_d's width, and its rail pins at its bottom edge
    variable width       34.66
    variable vss_bus     {0.03 15.83}
    variable vdd_bus     {16.83 32.63}

    # TopMetal1 keeps its space (TM1.b) between the buses
    variable vss_top     {0.03 15.51}
    variable vdd_top     {17.15 32.63}
    variable pin_strip   1.00

    # TopVia1 in pieces of three cut rows. Magic's resistance extraction
    # joins the two metals of one via area at a single point, and a
    # single area would leave TopMetal1 out of the bus.
    variable via_piece   3.54
    variable via_pitch   3.64

    # Magic grows pSD 0.03 um past p+ Activ. The top edge keeps the ring's
    # pSD 0.31 um from the ring of esd_dual_d, which abuts there.
    variable edge        0.03
    variable top_edge    0.40
    variable ring        0.40
    variable apart       0.40
    variable tap         0.44
    variable tap_pitch   0.48
    variable contact     0.16

    # Clamp NMOS: two facing rows of 32 fingers, 15.625 um each, gates
    # along x, every strip stacked to Metal4 across the whole cell
    variable clamp {
        rows 2 fingers 32 length 0.13 width 15.625 strip 1.25
        ties left tie_width 0.40 tie_gap 0.21 metal 4 join stacks along x
        piece 2.00
    }
    variable clamp_x     1.385
    variable feed_gap    0.40
    variable feed_height 0.30
    variable feed_pad    0.40
    variable tie_space   0.30
    variable spine       {33.55 33.85}
    variable gate_route  {1.10 1.40}

    # logic band: VSS tap rail, NMOS tops, shared gate row, PMOS bottoms
    variable vss_rail    {1.70 2.30}
    variable n_top       7.60
    variable n_space     0.34
    variable p_space     0.32
    variable gate_cut    0.16
    variable rail_space  0.30
    variable rail_height 0.60
    variable well_over   0.50
    variable vdd_stack   {17.50 18.90}

    # inverters and MS: left edge, NMOS fingers and width, PMOS fingers and width
    variable logic {
        I1 {4.00  1 1.0  1 2.0}
        I2 {6.25  1 2.0  1 4.0}
        MS {8.50  0 0    8 32.0}
        I3 {14.50 1 2.0  1 4.0}
        I4 {16.37 4 20.0 8 40.0}
    }
    variable pad         0.40
    variable pad_gap     0.22
    variable riser       0.30
    variable via_height  0.30

    # MOS capacitors: left edge, fingers, riser x on the gate
    variable cap_length  10.0
    variable cap_strip   0.38
    variable mcg         {23.10 1 28.00}
    variable c1          {1.57  3 24.00}
    variable c2          {1.00  2 16.50}
    variable mcd         {22.84 1 30.00}

    # resistors along x, RD lowest, then RT1 to RT4
    variable res_x       2.00
    variable res_y       15.20
    variable res_pitch   1.40
    variable res_width   0.50
    variable res_length  30.0

    # net trunks on Metal3, from the bottom, over the resistors
    variable trunk_y     22.00
    variable trunk_pitch 0.80
    variable trunk_width 0.40
    variable trunk_x     {1.40 31.00}
    variable trunks      {DET TRIG START TIM GB}
}

# ----------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------

proc clamp::trunk {net} {
    variable trunk_y
    variable trunk_pitch
    variable trunk_width
    variable trunks
    set index [lsearch -exact $trunks $net]
    if {$index < 0} {
        error "clamp: no trunk $net"
    }
    set y1 [expr {$trunk_y + $index * $trunk_pitch}]
    return [list $y1 [expr {$y1 + $trunk_width}]]
}

# Metal2 riser at X from Y to the trunk of NET, with its via2
proc clamp::riser {x y net} {
    variable riser
    lassign [trunk $net] ty1 ty2
    set x1 [expr {$x - $riser / 2.0}]
    set x2 [expr {$x + $riser / 2.0}]
    draw::rect metal2 $x1 [expr {min($y, $ty1)}] $x2 [expr {max($y, $ty2)}]
    draw::via 2 $x1 $ty1 $x2 $ty2
}

# Pad on a Metal1 gate bar at X, through via1 to a riser
proc clamp::bar_riser {bar x net} {
    variable pad
    lassign $bar - y1 - y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set box [list [expr {$x - $pad / 2.0}] [expr {$middle - $pad / 2.0}] \
        [expr {$x + $pad / 2.0}] [expr {$middle + $pad / 2.0}]]
    draw::rect metal1 {*}$box
    draw::rect metal2 {*}$box
    draw::via 1 {*}$box
    riser $x $middle $net
}

# Full via stack from Metal1 to Metal5 over a box
proc clamp::stack {box} {
    foreach level {2 3 4 5} {
        draw::rect [draw::metal $level] {*}$box
    }
    foreach level {1 2 3 4} {
        draw::via $level {*}$box
    }
}

# Riser from the bottom of a device's pad or column to the trunk of NET
proc clamp::connect {devices name part net} {
    set box [dict get $devices $name $part]
    riser [middle $box] [lindex $box 1] $net
}

proc clamp::middle {box} {
    lassign $box x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}

# ----------------------------------------------------------------------
# Tap strips and ring
# ----------------------------------------------------------------------

# Tap strip across X1..X2 centred at Y, one contact per pitch, because
# Magic cuts each contact area on its own grid.
proc clamp::tap {diffusion cut_type x1 x2 y} {
    variable tap
    variable tap_pitch
    variable contact
    set half [expr {$tap / 2.0}]
    draw::rect $diffusion $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set count [expr {int(floor(($x2 - $x1) / $tap_pitch))}]
    set start [expr {($x1 + $x2 - ($count - 1) * $tap_pitch) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        set middle [expr {$start + $index * $tap_pitch}]
        draw::rect $cut_type [expr {$middle - $contact / 2.0}] [expr {$y - $contact / 2.0}] \
            [expr {$middle + $contact / 2.0}] [expr {$y + $contact / 2.0}]
    }
}

# ptap ring on VSS inside the cell edge, with a via stack to the VSS bus
# along its left side. Returns the inner box.
proc clamp::ring {height} {
    variable width
    variable edge
    variable top_edge
    variable ring
    variable apart

    set x1 $edge
    set x2 [expr {$width - $edge}]
    set y1 $edge
    set y2 [expr {$height - $top_edge}]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring}]] \
        [list $x1 [expr {$y2 - $ring}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $ring}] $y2] \
        [list [expr {$x2 - $ring}] $y1 $x2 $y2]]
    foreach box $sides {
        draw::rect psd {*}$box
        draw::rect metal1 {*}$box
    }

    # Contact areas of the sides stay apart, as in the dual diode.
    set inset 0.07
    draw::rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y1 + $ring - $inset}]
    draw::rect psc [expr {$x1 + $inset}] [expr {$y2 - $ring + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    foreach x [list $x1 [expr {$x2 - $ring}]] {
        draw::rect psc [expr {$x + $inset}] [expr {$y1 + $ring - $inset + $apart}] \
            [expr {$x + $ring - $inset}] [expr {$y2 - $ring + $inset - $apart}]
    }

    lassign [lindex $sides 2] sx1 - sx2
    stack [list $sx1 [expr {$y1 + $clamp::pin_strip + 0.50}] $sx2 [expr {$y2 - $clamp::pin_strip - 0.50}]]
    return [list [expr {$x1 + $ring}] [expr {$y1 + $ring}] [expr {$x2 - $ring}] [expr {$y2 - $ring}]]
}

# ----------------------------------------------------------------------
# Rail buses and pins
# ----------------------------------------------------------------------

# Magic clips a label to the tile under it, so the Metal5 pins are
# strips at the top and bottom edges with no via in them. TopMetal1
# pins run the full height, and they go first, because draw::pin takes
# every label in its box.
proc clamp::buses {height} {
    variable vss_bus
    variable vdd_bus
    variable vss_top
    variable vdd_top
    variable pin_strip
    variable via_piece
    variable via_pitch

    set buses [list VDD 1 power $vdd_bus $vdd_top VSS 2 ground $vss_bus $vss_top]
    set low  $pin_strip
    set high [expr {$height - $pin_strip}]
    foreach {name index use bus top} $buses {
        lassign $bus x1 x2
        lassign $top tx1 tx2
        draw::rect metal5 $x1 0 $x2 $height
        draw::rect metal6 $tx1 0 $tx2 $height
        for {set y2 $high} {$y2 - $via_piece >= $low - 1e-9} {set y2 [expr {$y2 - $via_pitch}]} {
            draw::via 5 $tx1 [expr {$y2 - $via_piece}] $tx2 $y2
        }
        draw::pin $name metal6 $index $use $tx1 0 $tx2 $height
    }
    foreach {name index use bus top} $buses {
        lassign $bus x1 x2
        draw::pin $name metal5 $index $use $x1 0 $x2 $low
        draw::pin $name metal5 $index $use $x1 $high $x2 $height
    }
}

# ----------------------------------------------------------------------
# Clamp NMOS
# ----------------------------------------------------------------------

# The array stands on the capacitors. Source stacks land on the VSS bus
# and drain stacks on the VDD bus, each straight above its strip. The
# shared gate bar runs down to a Metal2 feed under the array, which the
# spine joins on the right. Returns the array.
proc clamp::nmos {y} {
    variable clamp
    variable clamp_x
    variable vss_bus
    variable vdd_bus
    variable spine
    variable gate_route
    variable feed_gap
    variable feed_height
    variable feed_pad
    variable tie_space

    # feed under the array, and the array above it
    set feed_y1 [expr {$y + $feed_gap}]
    set feed_y2 [expr {$feed_y1 + $feed_height}]
    set tie_height [expr {[dict get $clamp tie_width] + [dict get $clamp tie_gap]}]
    set array_y [draw::snap [expr {$feed_y2 + $tie_space + $tie_height}]]
    set array [mos::array n $clamp_x $array_y {*}$clamp]

    lassign $vss_bus vss_x1 vss_x2
    lassign $vdd_bus vdd_x1 vdd_x2
    foreach {kind x1 x2} [list sources $vss_x1 $vss_x2 drains $vdd_x1 $vdd_x2] {
        foreach stack [dict get $array $kind] {
            draw::via_pieces 4 {*}[draw::overlap $stack [list $x1 0 $x2 1e6]] [dict get $clamp piece]
        }
    }

    # gate bar down to a pad on the feed, feed along to the spine, and
    # the spine down to the GATE route
    lassign [lindex [dict get $array bars] 0] bx1 by1 bx2
    set middle [expr {($bx1 + $bx2) / 2.0}]
    draw::rect metal1 $bx1 $feed_y1 $bx2 $by1
    set pad [list [expr {$middle - $feed_pad / 2.0}] $feed_y1 [expr {$middle + $feed_pad / 2.0}] $feed_y2]
    draw::rect metal1 {*}$pad
    draw::via 1 {*}$pad
    lassign $spine sx1 sx2
    lassign $gate_route gy1
    draw::rect metal2 [lindex $pad 0] $feed_y1 $sx2 $feed_y2
    draw::rect metal2 $sx1 $gy1 $sx2 $feed_y2
    return $array
}

# ----------------------------------------------------------------------
# Logic band
# ----------------------------------------------------------------------

# Via1 and Metal2 over the middle of a strip's Metal1, and its box
proc clamp::strip_via {strip cut} {
    variable via_height
    lassign $strip - y1 - y2
    lassign $cut cx1 - cx2
    set middle [expr {($y1 + $y2) / 2.0}]
    set box [list [expr {$cx1 - 0.05}] [expr {$middle - $via_height / 2.0}] \
        [expr {$cx2 + 0.05}] [expr {$middle + $via_height / 2.0}]]
    draw::rect metal2 {*}$box
    draw::via 1 {*}$box
    return $box
}

# Drain vias of a row joined by a Metal2 strap. Returns the strap.
proc clamp::drain_strap {row} {
    set boxes {}
    foreach strip [mos::drains [dict get $row strips]] cut [mos::drains [dict get $row cuts]] {
        lappend boxes [strip_via $strip $cut]
    }
    lassign [lindex $boxes 0] x1 y1
    lassign [lindex $boxes end] - - x2 y2
    draw::rect metal2 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# An inverter (or MS alone, with no NMOS) at X: the NMOS below the
# shared gate row, the PMOS above it, sources on the rails, drains
# joined by a Metal2 column at the first drain. Returns a dict with
# input (the gate pad) and output (the column).
proc clamp::inverter {x n_fingers n_width p_fingers p_width vdd_y1} {
    variable n_top
    variable n_space
    variable p_space
    variable gate_cut
    variable vss_rail
    variable pad
    variable pad_gap

    set p_bottom [expr {$n_top + $n_space + $p_space}]
    set gate_gap [expr {($p_bottom - $n_top - $gate_cut) / 2.0}]
    set common [list length 0.13 gate_cut $gate_cut gate_gap $gate_gap]

    set rows {}
    if {$n_fingers > 0} {
        set width [expr {double($n_width) / $n_fingers}]
        dict set rows n [mos::row n $x [expr {$n_top - $width}] fingers $n_fingers \
            width $width gate above {*}$common]
        foreach strip [mos::sources [dict get $rows n strips]] {
            lassign $strip x1 - x2 y2
            draw::rect metal1 $x1 [lindex $vss_rail 1] $x2 $y2
        }
    }
    set width [expr {double($p_width) / $p_fingers}]
    dict set rows p [mos::row p $x $p_bottom fingers $p_fingers width $width gate below {*}$common]
    foreach strip [mos::sources [dict get $rows p strips]] {
        lassign $strip x1 y1 x2
        draw::rect metal1 $x1 $y1 $x2 $vdd_y1
    }

    # drains
    set straps {}
    dict for {kind row} $rows {
        lappend straps [drain_strap $row]
    }
    set cut [lindex [mos::drains [dict get $rows p cuts]] 0]
    set cx1 [expr {[lindex $cut 0] - 0.05}]
    set cx2 [expr {[lindex $cut 2] + 0.05}]
    set low  [lindex [lindex $straps 0] 1]
    set high [lindex [lindex $straps end] 3]
    set output [list $cx1 $low $cx2 $high]
    draw::rect metal2 {*}$output

    # gate pad left of the active areas, joined to the bar
    lassign [dict get $rows p bars below] bx1 by1 bx2 by2
    set px2 [expr {$x - $pad_gap}]
    set px1 [expr {$px2 - $pad}]
    draw::rect metal1 $px1 $by1 $bx1 $by2
    set middle [expr {($by1 + $by2) / 2.0}]
    set input [list $px1 [expr {$middle - $pad / 2.0}] $px2 [expr {$middle + $pad / 2.0}]]
    draw::rect metal1 {*}$input
    draw::rect metal2 {*}$input
    draw::via 1 {*}$input

    return [dict create input $input output $output rows $rows p_top [lindex [dict get $rows p active] 3]]
}

# Tap rails, inverters, MS, the NWell and MCG. Returns the devices by name.
proc clamp::logic {inner} {
    variable logic
    variable vss_rail
    variable rail_space
    variable rail_height
    variable well_over
    variable n_top
    variable n_space
    variable p_space
    variable vdd_stack
    variable mcg
    variable cap_length
    variable cap_strip
    variable tap

    lassign $inner ix1 - ix2
    lassign $vss_rail ry1 ry2

    # VSS rail joins the ring on both sides
    draw::rect metal1 $ix1 $ry1 $ix2 $ry2
    tap psd psc [expr {$ix1 + 0.30}] [expr {$ix2 - 0.30}] [expr {($ry1 + $ry2) / 2.0}]

    # The VDD rail sits above the tallest PMOS.
    set p_bottom [expr {$n_top + $n_space + $p_space}]
    set tallest 0
    dict for {name spec} $logic {
        lassign $spec - - - p_fingers p_width
        set tallest [expr {max($tallest, double($p_width) / $p_fingers)}]
    }
    set vdd_y1 [expr {$p_bottom + $tallest + $rail_space}]
    set vdd_y2 [expr {$vdd_y1 + $rail_height}]

    set devices {}
    dict for {name spec} $logic {
        dict set devices $name [inverter {*}$spec $vdd_y1]
    }

    # VDD rail and ntap strip over every PMOS in the NWell, stacked to
    # the VDD bus above I4
    set first [lindex [dict get $logic I1] 0]
    set last [lindex [dict get $devices I4 rows p active] 2]
    set rail_x1 [expr {$first - 0.30}]
    set rail_x2 [expr {$last + 0.30}]
    draw::rect metal1 $rail_x1 $vdd_y1 $rail_x2 $vdd_y2
    tap nsd nsc $rail_x1 $rail_x2 [expr {($vdd_y1 + $vdd_y2) / 2.0}]
    lassign $vdd_stack sx1 sx2
    stack [list $sx1 $vdd_y1 $sx2 $vdd_y2]
    set well [list [expr {$rail_x1 - $well_over}] [expr {$n_top + $n_space}] \
        [expr {$rail_x2 + $well_over}] [expr {($vdd_y1 + $vdd_y2 + $tap) / 2.0 + $well_over}]]
    draw::rect nwell {*}$well

    # MCG beside the logic, sources and drains down to the VSS rail
    lassign $mcg x fingers
    set row [mos::row n $x [expr {$ry2 + $rail_space}] fingers $fingers length $cap_length \
        width $cap_length strip $cap_strip gate above]
    foreach strip [dict get $row strips] {
        lassign $strip x1 - x2 y2
        draw::rect metal1 $x1 $ry2 $x2 $y2
    }
    dict set devices MCG $row
    return [dict create devices $devices top [lindex $well 3]]
}

# ----------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------

# RD from VDD (right) to DET (left), then RT1 to RT4 in a meander from
# TIM (left) to VSS (left). Returns the EXTBlock boxes and the heads.
proc clamp::resistors {inner} {
    variable res_x
    variable res_y
    variable res_pitch
    variable res_width
    variable res_length

    set heads {}
    set blocks {}
    foreach name {RD RT1 RT2 RT3 RT4} index {0 1 2 3 4} {
        set y [expr {$res_y + $index * $res_pitch}]
        set resistor [polyres::draw $res_x $y [expr {$res_x + $res_length}] \
            [expr {$y + $res_width}] kind rhigh along x]
        dict set heads $name [list [dict get $resistor low] [dict get $resistor high]]
        lappend blocks [dict get $resistor block]
    }

    # meander links on Metal1
    foreach {lower upper end} {RT1 RT2 1 RT2 RT3 0 RT3 RT4 1} {
        lassign [lindex [dict get $heads $lower] $end] x1 y1 x2
        set y2 [lindex [dict get $heads $upper] $end 3]
        draw::rect metal1 $x1 $y1 $x2 $y2
    }

    # RT4 to the ring, RD to a stack under the VDD bus
    lassign [lindex [dict get $heads RT4] 0] x1 y1 x2 y2
    draw::rect metal1 [lindex $inner 0] $y1 $x2 $y2
    lassign [lindex [dict get $heads RD] 1] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set box [list [expr {$x2 - 0.50}] [expr {$middle - 0.25}] $x2 [expr {$middle + 0.25}]]
    draw::rect metal1 {*}$box
    stack $box

    # DET and TIM heads: Metal1 pads, RD's over its own body
    lassign [lindex [dict get $heads RD] 0] x1 y1 x2 y2
    set det [list [expr {$x1 + 0.70}] [expr {($y1 + $y2) / 2.0 - 0.20}] \
        [expr {$x1 + 1.10}] [expr {($y1 + $y2) / 2.0 + 0.20}]]
    draw::rect metal1 $x1 $y1 [lindex $det 2] $y2
    lassign [lindex [dict get $heads RT1] 0] x1 y1 x2 y2
    set tim [list $x1 [expr {($y1 + $y2) / 2.0 - 0.20}] [expr {$x1 + 0.40}] \
        [expr {($y1 + $y2) / 2.0 + 0.20}]]
    draw::rect metal1 {*}$tim
    foreach {net box} [list DET $det TIM $tim] {
        draw::rect metal1 {*}$box
        draw::rect metal2 {*}$box
        draw::via 1 {*}$box
        riser [middle $box] [lindex $box 1] $net
    }
    return $blocks
}

# ----------------------------------------------------------------------
# MOS capacitors
# ----------------------------------------------------------------------

# C1 (three MCT fingers, gate below) and, above a VSS tap rail, C2 (two
# MCT fingers) and MCD, gates above. Returns the top of the gate bars.
proc clamp::capacitors {inner y} {
    variable c1
    variable c2
    variable mcd
    variable cap_length
    variable cap_strip
    variable rail_space
    variable rail_height

    # C1's gate row and bar stand above Y
    set common [list length $cap_length width $cap_length strip $cap_strip]
    set gap [expr {0.24 + 0.16 + 0.05}]
    lassign $c1 x fingers riser_x
    set row [mos::row n $x [expr {$y + $gap}] fingers $fingers gate below {*}$common]
    set rail_y1 [expr {[lindex [dict get $row active] 3] + $rail_space}]
    set rail_y2 [expr {$rail_y1 + $rail_height}]
    foreach strip [dict get $row strips] {
        lassign $strip x1 y1 x2
        draw::rect metal1 $x1 $y1 $x2 $rail_y2
    }
    bar_riser [dict get $row bars below] $riser_x TIM

    # VSS tap rail joining the ring on both sides
    lassign $inner ix1 - ix2
    draw::rect metal1 $ix1 $rail_y1 $ix2 $rail_y2
    tap psd psc [expr {$ix1 + 0.30}] [expr {$ix2 - 0.30}] [expr {($rail_y1 + $rail_y2) / 2.0}]

    set top 0
    foreach spec [list $c2 $mcd] net {TIM DET} {
        lassign $spec x fingers riser_x
        set row [mos::row n $x [expr {$rail_y2 + $rail_space}] fingers $fingers gate above {*}$common]
        foreach strip [dict get $row strips] {
            lassign $strip x1 - x2 y2
            draw::rect metal1 $x1 $rail_y1 $x2 $y2
        }
        bar_riser [dict get $row bars above] $riser_x $net
        set top [expr {max($top, [lindex [dict get $row bars above] 3])}]
    }
    return $top
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc clamp::draw {cell} {
    variable width
    variable edge
    variable top_edge
    variable ring
    variable trunks
    variable trunk_x
    variable gate_route
    variable spine

    load $cell -silent
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0

    # The height follows from the parts, so the parts go in first with
    # the ring's inner sides, and the ring, buses and boundary last.
    set ix1 [expr {$edge + $ring}]
    set ix2 [expr {$width - $edge - $ring}]
    set inner [list $ix1 0 $ix2 0]

    set band [logic $inner]
    set devices [dict get $band devices]
    set blocks [resistors $inner]

    # net trunks
    lassign $trunk_x tx1 tx2
    foreach net $trunks {
        lassign [trunk $net] y1 y2
        draw::rect metal3 $tx1 $y1 $tx2 $y2
    }
    set cap_y [lindex [trunk [lindex $trunks end]] 1]
    set cap_top [capacitors $inner $cap_y]
    set array [nmos $cap_top]

    # logic wiring
    connect $devices I1 input DET
    connect $devices I1 output TRIG
    connect $devices I2 input TRIG
    connect $devices I2 output START
    connect $devices MS input START
    connect $devices MS output TIM
    connect $devices I3 output GB
    connect $devices I4 input GB
    bar_riser [dict get $devices MCG bars above] [lindex $clamp::mcg 2] GB

    # I3's input on the on-timer node
    connect $devices I3 input TIM

    # I4's output down to the GATE route and along it to the spine
    lassign [dict get $devices I4 output] ox1 oy1 ox2
    lassign $gate_route gy1 gy2
    draw::rect metal2 $ox1 $gy1 $ox2 $oy1
    draw::rect metal2 $ox1 $gy1 [lindex $spine 1] $gy2

    # ring, buses and the abutment box
    set height [draw::snap [expr {[lindex [dict get $array box] 3] + $clamp::tie_space + $ring + $top_edge}]]
    set inner [ring $height]
    buses $height

    # net labels for the benches' probes
    foreach net $trunks {
        lassign [trunk $net] y1 y2
        box values ${tx1}um ${y1}um [draw::snap [expr {$tx1 + 1.0}]]um ${y2}um
        label $net c metal3
    }
    box values ${ox1}um ${gy1}um ${ox2}um ${gy2}um
    label GATE c metal2

    marker::place ${cell}_extblock 111 0 $blocks
    marker::place ${cell}_nsd 7 0 $blocks
    units internal
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 200)}] [expr {round($height * 200)}]]
    units microns
    return $height
}

clamp::draw clamp_rc
