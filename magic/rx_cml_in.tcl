# ----------------------------------------------------------------------
# rx_cml_in.tcl  npn13G2 input pair, rppd loads, NMOS tail
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]
source [file join $::ciopad_root magic lib npn.tcl]
source [file join $::ciopad_root magic lib marker.tcl]

namespace eval cml {
    # input pair, both outlines on the substrate below the NWell
    variable emitters     4
    variable npn_bottom   1.00
    variable npn_width    12.25

    # collector loads, body along y
    variable load_width   3.00
    variable load_length  4.065
    variable head_space   0.20
    variable contact      0.16
    variable poly_over    0.07
    variable metal_over   0.05
    variable metal_inset  0.02
    variable extblock     0.18
    variable margin       0.44

    # The resistor's pSD (0.18 around its poly) stays 0.31 um from the
    # npn outline, and its EXTBlock stays 0.20 um below the NWell.
    variable load_gap     0.54
    variable load_top     9.42

    # tail NMOS, fingers across x
    variable fingers      8
    variable gate_length  0.50
    variable finger_width 5.00
    variable strip        0.56
    variable active_y1    1.30
    variable cut_cover    0.07
    variable m1_cover     0.05
    variable cut_to_gate  0.11
    variable poly_end     0.18
    variable gate_space   0.18
    variable gate_cut     0.34
    variable strip_space  0.18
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
    variable fingers
    variable gate_length
    variable strip
    return [expr {$fingers * ($strip + $gate_length) + $strip}]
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

proc cml::head {} {
    variable head_space
    variable contact
    variable poly_over
    return [expr {$head_space + $contact + $poly_over}]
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
    if {$side eq "left"} {
        return [list $x1 $x2]
    }
    return [list [expr {$width - $x2}] [expr {$width - $x1}]]
}

proc cml::rect {side type x1 y1 x2 y2} {
    lassign [mirror $side $x1 $x2] x1 x2
    draw::rect $type $x1 $y1 $x2 $y2
}

proc cml::via {side level x1 y1 x2 y2} {
    lassign [mirror $side $x1 $x2] x1 x2
    draw::via $level $x1 $y1 $x2 $y2
}

proc cml::pin {side name index x1 y1 x2 y2} {
    lassign [mirror $side $x1 $x2] x1 x2
    set class [expr {$name in {INP INN} ? "input" : "output"}]
    draw::pin $name metal2 $index signal $x1 $y1 $x2 $y2 $class
}

# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

# Load resistor with its poly from x1 to x2 and its top at load_top.
# Returns the EXTBlock rectangle and the lower head's Metal1 box.
proc cml::load {side x1 x2} {
    variable load_length
    variable head_space
    variable contact
    variable poly_over
    variable metal_over
    variable metal_inset
    variable load_top
    variable extblock
    set head [head]
    set y2 [expr {$load_top - $head}]
    set y1 [expr {$y2 - $load_length}]
    set bottom [expr {$y1 - $head}]

    rect $side ppolyres $x1 $y1 $x2 $y2
    rect $side poly $x1 $bottom $x2 $y1
    rect $side poly $x1 $y2 $x2 $load_top

    set cx1  [expr {$x1 + $poly_over}]
    set cx2  [expr {$x2 - $poly_over}]
    set low  [expr {$y1 - $head_space}]
    set high [expr {$y2 + $head_space}]
    rect $side pc $cx1 [expr {$low - $contact}] $cx2 $low
    rect $side pc $cx1 $high $cx2 [expr {$high + $contact}]

    # upper head straight up into the VDD rail
    set mx1 [expr {$x1 + $metal_inset}]
    set mx2 [expr {$x2 - $metal_inset}]
    rect $side metal1 $mx1 [expr {$high - $metal_over}] $mx2 $slice::height

    set lower [list $mx1 [expr {$low - $contact - $metal_over}] $mx2 [expr {$low + $metal_over}]]
    rect $side metal1 {*}$lower

    lassign [mirror $side [expr {$x1 - $extblock}] [expr {$x2 + $extblock}]] bx1 bx2
    set block [list $bx1 [expr {$bottom - $extblock}] $bx2 [expr {$load_top + $extblock}]]
    return [list $block $lower]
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
    variable fingers
    variable gate_length
    variable finger_width
    variable strip
    variable active_y1
    variable cut_cover
    variable m1_cover
    variable cut_to_gate
    variable poly_end
    variable gate_space
    variable gate_cut
    variable strip_space
    variable drop_width

    set pitch [expr {$strip + $gate_length}]
    set active_x1 [expr {($width - [active_width]) / 2.0}]
    set active_x2 [expr {$active_x1 + [active_width]}]
    set active_y2 [expr {$active_y1 + $finger_width}]
    draw::rect ndiff $active_x1 $active_y1 $active_x2 $active_y2

    # gates and their contacts above the active area
    set cut_y1  [expr {$active_y2 + $gate_space}]
    set cut_y2  [expr {$cut_y1 + $gate_cut}]
    set poly_y2 [expr {$cut_y2 + $cut_cover}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx1 [expr {$active_x1 + $strip + $finger * $pitch}]
        set gx2 [expr {$gx1 + $gate_length}]
        draw::rect nfet $gx1 $active_y1 $gx2 $active_y2
        draw::rect poly $gx1 [expr {$active_y1 - $poly_end}] $gx2 $active_y1
        draw::rect poly $gx1 $active_y2 $gx2 $poly_y2
        draw::rect pc [expr {$gx1 + $cut_cover}] $cut_y1 [expr {$gx2 - $cut_cover}] $cut_y2
    }
    set bar_y1 [expr {$cut_y1 - $m1_cover}]
    set bar_y2 [expr {$cut_y2 + $m1_cover}]
    draw::rect metal1 [expr {$active_x1 + $strip}] $bar_y1 [expr {$active_x2 - $strip}] $bar_y2

    # strips: even ones are sources, odd ones drains
    set strip_top [expr {$bar_y1 - $strip_space}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set sx1 [expr {$active_x1 + $index * $pitch}]
        set sx2 [expr {$sx1 + $strip}]
        set cx1 [expr {$sx1 + ($index == 0 ? $cut_cover : $cut_to_gate)}]
        set cx2 [expr {$sx2 - ($index == $fingers ? $cut_cover : $cut_to_gate)}]
        set cy1 [expr {$active_y1 + $cut_cover}]
        draw::rect ndc $cx1 $cy1 $cx2 [expr {$strip_top - $m1_cover}]
        if {$index % 2 == 0} {
            draw::rect metal1 $cx1 0 $cx2 $strip_top
        } else {
            draw::rect metal1 $cx1 [expr {$cy1 - $m1_cover}] $cx2 $strip_top
            draw::via 1 $cx1 $emitter_y1 $cx2 $emitter_y2
        }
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
