# ----------------------------------------------------------------------
# cml2cmos.tcl  two mirrored OTAs and an inverter chain to Y
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]
source [file join $::ciopad_root magic lib mos.tcl]
source [file join $::ciopad_root magic lib logic.tcl]

namespace eval c2c {
    variable margin       0.48

    # OTA rows: lower left corner in the left half, then mos::row options.
    # The pair is interleaved ABBA, the diode-side device on the upper bar.
    variable tail_y       1.00
    variable tail         {fingers 4 length 0.50 width 3.00}
    variable pair_y       5.20
    variable pair         {fingers 8 length 0.13 width 2.00 gate both
                           contacts {above above below below below below above above}}
    variable load_y       10.20
    variable load         {fingers 8 length 0.13 width 2.50 gate below}

    # drains of the pair and of the PMOS mirror, from the outer side in
    variable drains       {diode output output diode}

    # VBN riser beside the pair, and the source bus over the tail drains
    variable riser        0.60
    variable riser_gap    0.30
    variable source_bus   {3.30 3.90}

    # Metal2 columns, via boxes on strips, gate pads and Metal3 lines
    variable column       0.30
    variable via          0.30
    variable pad          0.40
    variable pad_gap      0.24
    variable pad_space    0.30
    variable line         0.30
    variable frame_gap    0.30

    # inverters from left to right: name, NMOS and PMOS width, input
    # side and the gap to the one before.  X and Z swing from the pair's
    # source node to VDD, so MI1 and MI3 take a wide PMOS that puts
    # their threshold near the middle of that swing.
    variable inverters {
        MI1 1.0 3.5 left  0
        MI7 2.0 4.0 left  0.25
        MI5 1.0 1.6 right 0.30
        MI3 1.0 3.5 right 0.25
    }

    # signal pins on Metal2 tracks under the inverters
    variable pin_width    0.30
    variable pin_low      1.00
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

proc c2c::pair_x {} {
    variable margin
    variable riser
    variable riser_gap
    return [expr {$margin + $riser + $riser_gap}]
}

proc c2c::span {options} {
    set options [dict merge $mos::defaults $options]
    return [mos::span [dict get $options fingers] [dict get $options length] [dict get $options strip]]
}

# Left-half x of the gate pads: the upper pad and OTA a's lower pad
# beside the pair, OTA b's lower pad one riser further in
proc c2c::pads {} {
    variable pair
    variable pad
    variable pad_gap
    variable pad_space
    set x1 [expr {[pair_x] + [span $pair] + $pad_gap}]
    set near [list $x1 [expr {$x1 + $pad}]]
    set x1 [expr {$x1 + $pad + $pad_space}]
    set far [list $x1 [expr {$x1 + $pad}]]
    return [list $near $far]
}

proc c2c::group_width {} {
    variable inverters
    set total 0
    foreach {- - - - gap} $inverters {
        set total [expr {$total + $gap + [logic::extent]}]
    }
    return $total
}

proc c2c::sites {} {
    variable frame_gap
    set frame [lindex [pads] 1 1]
    set least [expr {2 * ($frame + $frame_gap) + [group_width]}]
    return [expr {int(ceil($least / $slice::pitch - 1e-6))}]
}

# Middle of the first Metal2 track at or right of X
proc c2c::track {x} {
    set pitch $slice::pitch
    return [expr {(ceil($x / $pitch - 0.5 - 1e-6) + 0.5) * $pitch}]
}

proc c2c::middle {box} {
    lassign $box x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}

# ----------------------------------------------------------------------
# Mirrored drawing
# ----------------------------------------------------------------------

# OTA b is OTA a mirrored about the cell's middle, so both are drawn
# from the same left-half coordinates.
proc c2c::mirror {side x1 x2} {
    variable width
    return [draw::half $width $side $x1 $x2]
}

proc c2c::rect {side args} {
    variable width
    draw::half_rect $width $side {*}$args
}

proc c2c::via {side args} {
    variable width
    draw::half_via $width $side {*}$args
}

proc c2c::flip {side box} {
    lassign $box x1 y1 x2 y2
    lassign [mirror $side $x1 $x2] x1 x2
    return [list $x1 $y1 $x2 $y2]
}

# A MOS row placed in the left half, or its mirror image on the right.
# The rows are symmetric, so the strips and bars come back in left-half
# coordinates in both cases.
proc c2c::place {side kind x y options} {
    lassign [mirror $side $x [expr {$x + [span $options]}]] x1
    set row [mos::row $kind $x1 $y {*}$options]
    if {$side eq "left"} {
        return $row
    }
    set strips [lmap strip [lreverse [dict get $row strips]] {flip $side $strip}]
    dict set row strips $strips
    dict for {key value} [dict get $row bars] {
        dict set row bars $key [flip $side $value]
    }
    dict set row active [flip $side [dict get $row active]]
    return $row
}

# Metal2 column centred on a strip from Y1 to Y2. The outer strips'
# middles fall between grid points, so the column is snapped whole to
# keep its width and its mirror image.
proc c2c::column {strip y1 y2} {
    variable column
    set x1 [draw::snap [expr {[middle $strip] - $column / 2.0}]]
    return [list $x1 $y1 [expr {$x1 + $column}] $y2]
}

# ----------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------

# Tail, ABBA pair and PMOS mirror of one OTA, with the tail gates on
# the VBN track, the pair's sources on the tail drains and each pair
# drain on the PMOS drain above it. The pair's upper bar ends in a pad
# at the near pad column and its lower bar at the column LOWER (near or
# far). Returns the pads' Metal1 boxes (upper, lower) and the output
# columns, in left-half coordinates.
proc c2c::ota {side lower} {
    variable margin
    variable tail_y
    variable tail
    variable pair_y
    variable pair
    variable load_y
    variable load
    variable riser
    variable source_bus
    variable drains
    variable via
    variable pad

    set pair_x [pair_x]
    set tail_x [expr {$pair_x + ([span $pair] - [span $tail]) / 2.0}]
    set tail_row [place $side n $tail_x $tail_y $tail]
    set pair_row [place $side n $pair_x $pair_y $pair]
    set load_row [place $side p $pair_x $load_y $load]

    # tail sources into the VSS rail, drains on the source bus
    lassign $source_bus bus_y1 bus_y2
    foreach strip [mos::sources [dict get $tail_row strips]] {
        lassign $strip x1 - x2 y2
        rect $side metal1 $x1 0 $x2 $y2
    }
    foreach strip [mos::drains [dict get $tail_row strips]] {
        lassign $strip x1 - x2
        via $side 1 $x1 $bus_y1 $x2 $bus_y2
    }

    # tail gates across to the riser and up to the VBN track
    lassign [dict get $tail_row bars above] bar_x1 bar_y1 - bar_y2
    set riser_x2 [expr {$margin + $riser}]
    lassign [slice::track VBN] - vbn_y2
    rect $side metal1 $margin $bar_y1 $bar_x1 $bar_y2
    rect $side metal1 $margin $bar_y1 $riser_x2 $vbn_y2
    lassign [mirror $side $margin $riser_x2] x1 x2
    slice::stack VBN 1 $x1 $x2

    # pair sources down to the source bus
    set pair_strips [dict get $pair_row strips]
    set columns {}
    foreach strip [mos::sources $pair_strips] {
        lassign $strip - y1
        set box [column $strip $bus_y1 [expr {$y1 + $via}]]
        rect $side metal2 {*}$box
        via $side 1 [lindex $box 0] $y1 [lindex $box 2] [expr {$y1 + $via}]
        lappend columns $box
    }
    rect $side metal2 [lindex $columns 0 0] $bus_y1 [lindex $columns end 2] $bus_y2

    # probe label on the source node, no port
    lassign [mirror $side [lindex $columns 0 0] [lindex $columns end 2]] sx1 sx2
    probe [expr {$side eq "left" ? "SA" : "SB"}] [list $sx1 $bus_y1 $sx2 $bus_y2] metal2

    # pair drains up to the PMOS drains, diode drains onto the PMOS gate bar
    set load_strips [dict get $load_row strips]
    lassign [dict get $load_row bars below] - load_bar_y1
    set outputs {}
    foreach lower_strip [mos::drains $pair_strips] upper_strip [mos::drains $load_strips] name $drains {
        lassign $lower_strip - - - low
        lassign $upper_strip x1 high x2
        set box [column $lower_strip [expr {$low - $via}] [expr {$high + $via}]]
        rect $side metal2 {*}$box
        via $side 1 [lindex $box 0] [expr {$low - $via}] [lindex $box 2] $low
        via $side 1 [lindex $box 0] $high [lindex $box 2] [expr {$high + $via}]
        if {$name eq "diode"} {
            rect $side metal1 $x1 $load_bar_y1 $x2 $high
        } else {
            lappend outputs $box
        }
    }

    # PMOS sources into the VDD rail
    foreach strip [mos::sources $load_strips] {
        lassign $strip x1 - x2 y2
        rect $side metal1 $x1 $y2 $x2 $slice::height
    }

    # gate pads at the inner ends of the pair's bars
    set boxes {}
    foreach bar_side {above below} pad_x [list [lindex [pads] 0] $lower] {
        lassign [dict get $pair_row bars $bar_side] - y1 bar_x2 y2
        lassign $pad_x px1 px2
        set centre [expr {($y1 + $y2) / 2.0}]
        rect $side metal1 $bar_x2 $y1 $px2 $y2
        set box [list $px1 [expr {$centre - $pad / 2.0}] $px2 [expr {$centre + $pad / 2.0}]]
        rect $side metal1 {*}$box
        lappend boxes $box
    }
    return [list {*}$boxes $outputs]
}

# ----------------------------------------------------------------------
# Input wiring
# ----------------------------------------------------------------------

# Metal3 line at the height of BOX from X1 to X2, in real coordinates
proc c2c::line {box x1 x2} {
    variable line
    set centre [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
    set box [list $x1 [expr {$centre - $line / 2.0}] $x2 [expr {$centre + $line / 2.0}]]
    draw::rect metal3 {*}$box
    return $box
}

# Via1 and Metal2 on a pad, in left-half coordinates
proc c2c::landing {side box} {
    rect $side metal2 {*}$box
    via $side 1 {*}$box
}

# INP reaches OTA a's upper bar and OTA b's lower bar, INN the other two.
# Both Metal3 lines start on OTA a's pads; on OTA b each line ends on a
# Metal2 riser from the other bar's pad, so the lines never cross.
proc c2c::inputs {a b} {
    lassign $a a_upper a_lower
    lassign $b b_upper b_lower

    foreach box [list $a_upper $a_lower] {
        landing left $box
    }
    landing right $b_upper
    landing right $b_lower

    lassign [flip left $a_upper] ax1
    set inp [line $a_upper $ax1 [lindex [flip right $b_lower] 2]]
    set inn [line $a_lower $ax1 [lindex [flip right $b_upper] 2]]
    foreach {box level} [list $a_upper $inp $a_lower $inn] {
        lassign [flip left $box] x1 - x2
        draw::via 2 $x1 [lindex $level 1] $x2 [lindex $level 3]
    }

    # risers on OTA b, upper pad down to INN and lower pad up to INP
    foreach {pad_box level} [list $b_upper $inn $b_lower $inp] {
        lassign [flip right $pad_box] x1 y1 x2 y2
        set low  [expr {min($y1, [lindex $level 1])}]
        set high [expr {max($y2, [lindex $level 3])}]
        draw::rect metal2 $x1 $low $x2 $high
        draw::via 2 $x1 [lindex $level 1] $x2 [lindex $level 3]
    }
    return [list $inp $inn]
}

# ----------------------------------------------------------------------
# Inverter chain
# ----------------------------------------------------------------------

# Metal2 or Metal3 across two boxes at the inverter level
proc c2c::bridge {layer from to level} {
    set x1 [expr {min([lindex $from 0], [lindex $to 0])}]
    set x2 [expr {max([lindex $from 2], [lindex $to 2])}]
    draw::rect $layer $x1 [lindex $level 1] $x2 [lindex $level 3]
}

proc c2c::via2 {box level} {
    lassign $box x1 - x2
    draw::via 2 $x1 [lindex $level 1] $x2 [lindex $level 3]
}

proc c2c::chain {x_outputs z_outputs} {
    variable width
    variable inverters
    variable line

    # inverters centred in the cell
    set x [expr {($width - [group_width]) / 2.0}]
    set drawn {}
    foreach {name n_width p_width input gap} $inverters {
        set x [expr {$x + $gap}]
        set start [expr {$input eq "left" ? $x + $logic::pad + $logic::pad_gap : $x}]
        dict set drawn $name [logic::inverter $start $n_width $p_width $input]
        set x [expr {$x + [logic::extent]}]
    }
    foreach name [dict keys $drawn] {
        set ${name}_input  [dict get $drawn $name input]
        set ${name}_output [dict get $drawn $name output]
    }

    # level of the pads
    set centre [expr {([lindex $MI1_input 1] + [lindex $MI1_input 3]) / 2.0}]
    set level [list 0 [expr {$centre - $line / 2.0}] 0 [expr {$centre + $line / 2.0}]]

    # X from OTA a's outputs to MI1, Z from OTA b's to MI3
    set x_line [list [lindex [flip left [lindex $x_outputs 0]] 0] [lindex $level 1] \
        [lindex $MI1_input 2] [lindex $level 3]]
    draw::rect metal3 {*}$x_line
    foreach output $x_outputs {
        via2 [flip left $output] $level
    }
    via2 $MI1_input $level
    set z_line [list [lindex $MI3_input 0] [lindex $level 1] \
        [lindex [flip right [lindex $z_outputs 0]] 2] [lindex $level 3]]
    draw::rect metal3 {*}$z_line
    foreach output $z_outputs {
        via2 [flip right $output] $level
    }
    via2 $MI3_input $level

    # M: MI1 on Metal2 and MI5 on Metal3 into MI7; ZB: MI3 into MI5
    bridge metal2 $MI1_output $MI7_input $level
    bridge metal3 $MI5_output $MI7_input $level
    via2 $MI5_output $level
    via2 $MI7_input $level
    bridge metal2 $MI3_output $MI5_input $level

    # Y column up over the MI8 drain
    lassign $MI7_output x1 y1 x2
    set top [lindex [dict get $drawn MI7 p strips] 1 3]
    set y_pin [list $x1 $y1 $x2 $top]
    draw::rect metal2 {*}$y_pin
    return [list $x_line $z_line $y_pin]
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc c2c::probe {name box {layer metal3}} {
    lassign $box x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    box values [draw::snap [expr {$middle - 0.1}]]um [draw::snap $y1]um \
        [draw::snap [expr {$middle + 0.1}]]um [draw::snap $y2]um
    label $name c $layer
    select clear
}

proc c2c::draw {cell} {
    variable width
    variable pin_width
    variable pin_low

    set width [slice::template $cell [sites] 4]
    lassign [pads] near far
    set a [ota left $near]
    set b [ota right $far]
    lassign [inputs $a $b] inp inn
    lassign [chain [lindex $a 2] [lindex $b 2]] x_line z_line y_pin

    # input pins on Metal2 under the inverters, each up to its own line
    set middle [expr {$width / 2.0}]
    foreach {name index level x} [list INP 1 $inp [track [expr {$middle - 1.0}]] \
                                       INN 2 $inn [track [expr {$middle + 0.5}]]] {
        set px1 [expr {$x - $pin_width / 2.0}]
        set px2 [expr {$x + $pin_width / 2.0}]
        lassign $level - y1 - y2
        draw::rect metal2 $px1 $pin_low $px2 $y2
        draw::via 2 $px1 $y1 $px2 $y2
        draw::pin $name metal2 $index signal $px1 $pin_low $px2 $y2 input
    }
    draw::pin Y metal2 3 signal {*}$y_pin output

    # probe labels on the OTA outputs, no port
    probe X $x_line
    probe Z $z_line
    return $width
}

puts "cml2cmos: width [c2c::draw cml2cmos] um"
