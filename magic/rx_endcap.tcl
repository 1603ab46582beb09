# ----------------------------------------------------------------------
# rx_endcap.tcl  row end cap with VCM and VBN decoupling
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]

namespace eval endcap {
    variable sites        83

    # Metal5 and TopMetal1 stay half their wide-metal space inside the
    # cell, so stacked, mirrored and abutted end caps stay clean.
    variable m5_edge      0.30
    variable m5_space     0.60
    variable tm1_edge     0.82

    # VSS stack from the rail up to TopMetal1, at the open end
    variable stack        {0.30 0.30 2.30 2.30}

    # VCM plates: joint around the VBN track end, MIM and contact insets
    variable joint        2.00
    variable mim_inset    0.60
    variable mimcc_inset  0.20

    # VBN gate capacitor, NMOS fingers with source and drain on VSS
    variable fingers      6
    variable gate_length  2.00
    variable active       {3.00 1.00 7.40}
    variable strip        0.72
    variable cut_cover    0.07
    variable m1_cover     0.05
    variable cut_to_gate  0.11
    variable poly_end     0.18
    variable gate_cut     {7.58 7.92}
    variable gate_bar     {7.53 7.97}
    variable strip_top    7.25
    variable drop_width   0.80
}

# ----------------------------------------------------------------------
# Template and track ends
# ----------------------------------------------------------------------

set width [slice::template rx_endcap $endcap::sites]
lassign [slice::track VCM] vcm_y1 vcm_y2
lassign [slice::track VBN] vbn_y1 vbn_y2

# The template's track pins span the full width, so they go with the
# track metal and are drawn again on what is left.
box values 0um ${vcm_y1}um ${width}um ${vbn_y2}um
erase labels
erase metal5

# ----------------------------------------------------------------------
# VCM plates on Metal5
# ----------------------------------------------------------------------

set plate_x1 [expr {[lindex $endcap::stack 2] + $endcap::m5_space}]
set plate_x2 [expr {$width - $endcap::m5_edge}]
set joint_x2 [expr {$plate_x1 + $endcap::joint}]
set vbn_x1   [expr {$joint_x2 + $endcap::m5_space}]

set lower [list $plate_x1 $endcap::m5_edge $plate_x2 $vcm_y2]
set upper [list $plate_x1 [expr {$vbn_y2 + $endcap::m5_space}] \
    $plate_x2 [expr {$slice::height - $endcap::m5_edge}]]

draw::rect metal5 {*}$lower
draw::rect metal5 {*}$upper
draw::rect metal5 $plate_x1 $vcm_y1 $width $vcm_y2
draw::rect metal5 $plate_x1 $vcm_y2 $joint_x2 [lindex $upper 1]
draw::rect metal5 $vbn_x1 $vbn_y1 $width $vbn_y2

# ----------------------------------------------------------------------
# MIM capacitors, bottom plate VCM, top plate VSS
# ----------------------------------------------------------------------

foreach plate [list $lower $upper] {
    lassign $plate x1 y1 x2 y2
    set inset $endcap::mim_inset
    lassign [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]] x1 y1 x2 y2
    draw::rect mimcap $x1 $y1 $x2 $y2
    set inset $endcap::mimcc_inset
    draw::rect mimcc [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# one TopMetal1 sheet over both top plates and the VSS stack
set sheet [list $endcap::tm1_edge $endcap::tm1_edge \
    [expr {$width - $endcap::tm1_edge}] [expr {$slice::height - $endcap::tm1_edge}]]
draw::rect metal6 {*}$sheet

# ----------------------------------------------------------------------
# VSS stack
# ----------------------------------------------------------------------

lassign $endcap::stack stack_x1 stack_y1 stack_x2 stack_y2
draw::rect metal1 $stack_x1 0 $stack_x2 $stack_y2
foreach level {2 3 4 5} {
    draw::rect [draw::metal $level] {*}$endcap::stack
}
foreach level {1 2 3 4} {
    draw::via $level {*}$endcap::stack
}
draw::via 5 {*}[draw::overlap $endcap::stack $sheet]

# ----------------------------------------------------------------------
# VBN gate capacitor
# ----------------------------------------------------------------------

lassign $endcap::active active_x1 active_y1 active_y2
set cover     $endcap::cut_cover
set pitch     [expr {$endcap::strip + $endcap::gate_length}]
set last      $endcap::fingers
set active_x2 [expr {$active_x1 + $last * $pitch + $endcap::strip}]
draw::rect ndiff $active_x1 $active_y1 $active_x2 $active_y2

# gates, with poly contacts above the active area
lassign $endcap::gate_cut cut_y1 cut_y2
set poly_y1 [expr {$active_y1 - $endcap::poly_end}]
set poly_y2 [expr {$cut_y2 + $cover}]
for {set finger 0} {$finger < $last} {incr finger} {
    set gate_x1 [expr {$active_x1 + $endcap::strip + $finger * $pitch}]
    set gate_x2 [expr {$gate_x1 + $endcap::gate_length}]
    draw::rect nfet $gate_x1 $active_y1 $gate_x2 $active_y2
    draw::rect poly $gate_x1 $poly_y1 $gate_x2 $active_y1
    draw::rect poly $gate_x1 $active_y2 $gate_x2 $poly_y2
    draw::rect pc [expr {$gate_x1 + $cover}] $cut_y1 [expr {$gate_x2 - $cover}] $cut_y2
}

# source and drain strips run down into the VSS rail
for {set index 0} {$index <= $last} {incr index} {
    set strip_x1 [expr {$active_x1 + $index * $pitch}]
    set strip_x2 [expr {$strip_x1 + $endcap::strip}]
    set cut_x1 [expr {$strip_x1 + ($index == 0 ? $cover : $endcap::cut_to_gate)}]
    set cut_x2 [expr {$strip_x2 - ($index == $last ? $cover : $endcap::cut_to_gate)}]
    draw::rect ndc $cut_x1 [expr {$active_y1 + $cover}] $cut_x2 [expr {$endcap::strip_top - $endcap::m1_cover}]
    draw::rect metal1 $cut_x1 0 $cut_x2 $endcap::strip_top
}

# gate bar and the via stack up to the VBN track
lassign $endcap::gate_bar bar_y1 bar_y2
draw::rect metal1 [expr {$active_x1 + $endcap::strip}] $bar_y1 \
    [expr {$active_x2 - $endcap::strip}] $bar_y2
set drop [list $vbn_x1 $vbn_y1 [expr {$vbn_x1 + $endcap::drop_width}] $vbn_y2]
draw::rect metal1 $vbn_x1 $bar_y1 [lindex $drop 2] $vbn_y2
foreach level {2 3 4} {
    draw::rect [draw::metal $level] {*}$drop
}
foreach level {1 2 3 4} {
    draw::via $level {*}$drop
}

# ----------------------------------------------------------------------
# Pins on the remaining tracks
# ----------------------------------------------------------------------

draw::pin VCM metal5 3 signal $plate_x1 $vcm_y1 $width $vcm_y2
draw::pin VBN metal5 4 signal $vbn_x1 $vbn_y1 $width $vbn_y2
property LEFclass CORE
