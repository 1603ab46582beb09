# ----------------------------------------------------------------------
# rx_cml_in.tcl  npn13G2 input pair, rppd loads, NMOS tail
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]
source [file join $::ciopad_root magic lib npn.tcl]
source [file join $::ciopad_root magic lib marker.tcl]
source [file join $::ciopad_root magic lib polyres.tcl]
source [file join $::ciopad_root magic lib mos.tcl]

namespace eval cml {
    # input pair, both outlines on the substrate below the NWell
    variable emitters     4
    variable npn_bottom   1.00
    variable npn_width    12.25

    # collector loads, body along y
    variable load_width   3.00
    variable load_length  4.065
    variable margin       0.44

    # The resistor's pSD (0.18 around its poly) stays 0.31 um from the
    # npn outline, and its EXTBlock stays 0.20 um below the NWell.
    variable load_gap     0.54
    variable load_top     9.42

    # tail NMOS, fingers across x, with a tall gate contact row close
    # to the active area and Metal1 only as wide as the strip contacts
    variable tail {
        fingers  8
        length   0.50
        width    5.00
        strip    0.56
        gate     above
        gate_gap 0.18
        gate_cut 0.34
        metal    cut
    }
    variable active_y1    1.30
    variable tail_gap     0.50
    variable drop_width   0.80

    # collector joint, from the load head into the collector bar
    variable joint_width  0.30

    # signal pins on Metal2 tracks
    variable pin_width    0.30
    variable base_low     0.90
    variable output_high  9.90
    variable metal2_space 0.21
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

proc cml::active_width {} {
    variable tail
    return [mos::span [dict get $tail fingers] [dict get $tail length] [dict get $tail strip]]
}

proc cml::sites {} {
    variable margin
    variable load_width
    variable load_gap
    variable npn_width
    variable tail_gap
    set half [expr {$margin + $load_width + $load_gap + $npn_width + $tail_gap}]
    set least [expr {2 * $half + [active_width]}]
    return [expr {int(ceil($least / $slice::pitch - 1e-6))}]
}

# Middle of the first Metal2 track at or right of X
proc cml::track {x} {
    set pitch $slice::pitch
    return [expr {(ceil($x / $pitch - 0.5 - 1e-6) + 0.5) * $pitch}]
}

# ----------------------------------------------------------------------
# Mirrored drawing
# ----------------------------------------------------------------------

# The right half is the left half mirrored about the cell's middle, so
# both halves are drawn from the same left-half coordinates.
proc cml::mirror {side x1 x2} {
    variable width
    return [draw::half $width $side $x1 $x2]
}

proc cml::rect {side args} {
    variable width
    draw::half_rect $width $side {*}$args
}

proc cml::via {side args} {
    variable width
    draw::half_via $width $side {*}$args
}

proc cml::pin {side name index x1 y1 x2 y2} {
    lassign [mirror $side $x1 $x2] x1 x2
    set class [expr {$name in {INP INN} ? "input" : "output"}]
    draw::pin $name metal2 $index signal $x1 $y1 $x2 $y2 $class
}

# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

# Load resistor with its poly from x1 to x2 and its top at load_top,
# upper head straight up into the VDD rail. Returns the EXTBlock
# rectangle and the lower head's Metal1 box in left-half coordinates.
proc cml::load {side x1 x2} {
    variable load_length
    variable load_top
    set y2 [expr {$load_top - [polyres::head]}]
    set y1 [expr {$y2 - $load_length}]

    lassign [mirror $side $x1 $x2] rx1 rx2
    set resistor [polyres::draw $rx1 $y1 $rx2 $y2]
    lassign [dict get $resistor high] mx1 my1 mx2
    draw::rect metal1 $mx1 $my1 $mx2 $slice::height

    lassign [dict get $resistor low] lx1 ly1 lx2 ly2
    lassign [mirror $side $lx1 $lx2] lx1 lx2
    return [list [dict get $resistor block] [list $lx1 $ly1 $lx2 $ly2]]
}

# Collector side: load head to collector bar on Metal1, output pin on
# Metal2 over the collector bar
proc cml::collector {side device lower name index} {
    variable joint_width
    variable pin_width
    variable output_high
    lassign [dict get $device collector] cx1 cy1 cx2 cy2
    lassign $lower hx1 hy1 hx2 hy2

    set jx2 [expr {$cx1 + $joint_width}]
    rect $side metal1 $hx1 $hy1 $jx2 $hy2
    rect $side metal1 $cx1 $hy1 $jx2 $cy2

    set middle [track [expr {$jx2 + $pin_width}]]
    set px1 [expr {$middle - $pin_width / 2.0}]
    set px2 [expr {$middle + $pin_width / 2.0}]
    rect $side metal2 $px1 $cy1 $px2 $output_high
    via  $side 1 $px1 $cy1 $px2 $cy2
    pin  $side $name $index $px1 $cy1 $px2 $output_high
}

# Base side: Metal1 strap down from the base bar, input pin on Metal2
# below the emitter bar
proc cml::base {side device name index} {
    variable pin_width
    variable base_low
    variable metal2_space
    lassign [dict get $device base] bx1 by1 bx2 by2
    lassign [dict get $device emitter] - ey1

    set middle [track [expr {($bx1 + $bx2) / 2.0}]]
    set px1 [expr {$middle - $pin_width / 2.0}]
    set px2 [expr {$middle + $pin_width / 2.0}]
    set py2 [expr {$ey1 - $metal2_space}]
    set cut_top [expr {$base_low + 2 * $pin_width}]
    rect $side metal1 $px1 $base_low $px2 $by2
    rect $side metal2 $px1 $base_low $px2 $py2
    via  $side 1 $px1 $base_low $px2 $cut_top
    pin  $side $name $index $px1 $base_low $px2 $py2
}

# Tail NMOS centred on the cell, drains on the emitter rail, sources
# into the VSS rail, gates up to the VBN track. Fingers and strips are
# symmetric about the middle, so it is drawn as it stands.
proc cml::tail {emitter_y1 emitter_y2} {
    variable width
    variable tail
    variable active_y1
    variable drop_width

    set active_x1 [expr {($width - [active_width]) / 2.0}]
    set row [mos::row n $active_x1 $active_y1 {*}$tail]
    set strips [dict get $row strips]
    lassign [dict get $row bars above] - bar_y1

    foreach box [mos::sources $strips] {
        lassign $box x1 - x2 y2
        draw::rect metal1 $x1 0 $x2 $y2
    }
    foreach box [mos::drains $strips] {
        lassign $box x1 - x2
        draw::via 1 $x1 $emitter_y1 $x2 $emitter_y2
    }

    # gate bar up to the VBN track
    lassign [slice::track VBN] vbn_y1 vbn_y2
    set dx1 [expr {($width - $drop_width) / 2.0}]
    set dx2 [expr {$dx1 + $drop_width}]
    draw::rect metal1 $dx1 $bar_y1 $dx2 $vbn_y2
    foreach level {2 3 4} {
        draw::rect [draw::metal $level] $dx1 $vbn_y1 $dx2 $vbn_y2
    }
    foreach level {1 2 3 4} {
        draw::via $level $dx1 $vbn_y1 $dx2 $vbn_y2
    }
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc cml::draw {cell} {
    variable width
    variable emitters
    variable npn_bottom
    variable npn_width
    variable margin
    variable load_width
    variable load_gap
    variable tail_gap

    set width [slice::template $cell [sites] 5]

    # outlines placed from the middle outwards
    set npn_x2 [expr {($width - [active_width]) / 2.0 - $tail_gap}]
    set npn_x1 [expr {$npn_x2 - $npn_width}]
    set load_x2 [expr {$npn_x1 - $load_gap}]
    set load_x1 [expr {$load_x2 - $load_width}]
    if {$load_x1 < $margin - 1e-6} {
        error "rx_cml_in: load resistor at x = $load_x1 is inside the side margin"
    }

    # Q2 is Q1 mirrored, so Q1's boxes serve both halves.
    set device [npn::place Q1 $emitters $npn_x1 $npn_bottom N]
    npn::place Q2 $emitters [expr {$width - $npn_x2}] $npn_bottom FN

    set blocks {}
    foreach {side output output_index input input_index} {
        left  OUTN 4 INP 1
        right OUTP 3 INN 2
    } {
        lassign [load $side $load_x1 $load_x2] block lower
        lappend blocks $block
        collector $side $device $lower $output $output_index
        base $side $device $input $input_index
    }

    # emitter rail across both emitter bars and the tail drains
    lassign [dict get $device emitter] - ey1 ex2 ey2
    set rail_x1 [expr {$ex2 - 2 * $slice::pitch}]
    draw::rect metal2 $rail_x1 $ey1 [expr {$width - $rail_x1}] $ey2
    tail $ey1 $ey2

    # probe label on the emitter node, no port
    set middle [expr {$width / 2.0}]
    box values [draw::snap [expr {$middle - 0.1}]]um [draw::snap $ey1]um \
        [draw::snap [expr {$middle + 0.1}]]um [draw::snap $ey2]um
    label TAIL c metal2
    select clear

    marker::place ${cell}_extblock 111 0 $blocks
    return $width
}

puts "rx_cml_in: width [cml::draw rx_cml_in] um"
