# ----------------------------------------------------------------------
# slice.tcl  row template of the receiver slice cells
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

namespace eval slice {
    variable site         ciopad_slice
    variable pitch        0.48
    variable height       15.12

    # Metal1 rails, centred on the bottom (VSS) and top (VDD) edges.
    # Cell Metal1 that runs beside a rail for more than 1 um keeps the
    # wide-line space of M1.e from it.
    variable rail_width   1.00
    variable rail_space   0.22

    # tap strips under the rails, one contact per site
    variable tap_width    0.44
    variable contact      0.16

    # NWell band, shared with the row flipped about VDD
    variable well_bottom  9.80
    variable well_over    0.50
    variable well_side    0.24

    # bias tracks on Metal5: centre and width
    variable tracks {
        VCM {7.14 1.00}
        VBN {8.40 0.60}
    }
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

proc slice::width {sites} {
    variable pitch
    if {![string is integer -strict $sites] || $sites < 1} {
        error "slice: width '$sites' is not a whole number of sites"
    }
    return [format %.3f [expr {$sites * $pitch}]]
}

proc slice::track {name} {
    variable tracks
    if {![dict exists $tracks $name]} {
        error "slice: no bias track $name"
    }
    lassign [dict get $tracks $name] centre width
    return [list [expr {$centre - $width / 2.0}] [expr {$centre + $width / 2.0}]]
}

proc slice::rail {name} {
    variable height
    variable rail_width
    switch -- $name {
        VSS     { set centre 0 }
        VDD     { set centre $height }
        default { error "slice: no rail $name" }
    }
    return [list [expr {$centre - $rail_width / 2.0}] [expr {$centre + $rail_width / 2.0}]]
}

# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

proc slice::begin {cell sites} {
    variable height
    set width [width $sites]
    # A cell saved by an earlier build keeps its subcells through erase,
    # so paint and instances are deleted together.
    load $cell -silent
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0
    units internal
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 200)}] [expr {round($height * 200)}]]
    units microns
    return $width
}

proc slice::rails {width} {
    foreach name {VSS VDD} {
        lassign [rail $name] y1 y2
        draw::rect metal1 0 $y1 $width $y2
    }
}

# A contact in the middle of every site keeps the contact pitch across
# abutted cells, because Magic cuts each contact area on its own grid.
proc slice::taps {width} {
    variable pitch
    variable height
    variable tap_width
    variable contact

    set half [expr {$tap_width / 2.0}]
    set cut  [expr {$contact / 2.0}]
    foreach {centre diffusion cut_type} [list 0 psd psc $height nsd nsc] {
        draw::rect $diffusion 0 [expr {$centre - $half}] $width [expr {$centre + $half}]
        set sites [expr {round($width / $pitch)}]
        for {set index 0} {$index < $sites} {incr index} {
            set middle [expr {($index + 0.5) * $pitch}]
            draw::rect $cut_type [expr {$middle - $cut}] [expr {$centre - $cut}] \
                [expr {$middle + $cut}] [expr {$centre + $cut}]
        }
    }
}

# The well runs past both sides, so a one-site cell meets the NWell
# width rule alone and abutted wells overlap.
proc slice::well {width} {
    variable height
    variable well_bottom
    variable well_over
    variable well_side
    draw::rect nwell -$well_side $well_bottom [expr {$width + $well_side}] \
        [expr {$height + $well_over}]
}

proc slice::tracks {width} {
    foreach name {VCM VBN} {
        lassign [track $name] y1 y2
        draw::rect metal5 0 $y1 $width $y2
    }
}

# Via stack from metal LEVEL up to the bias track NAME, over X1..X2
proc slice::stack {name level x1 x2} {
    lassign [track $name] y1 y2
    for {set upper [expr {$level + 1}]} {$upper <= 4} {incr upper} {
        draw::rect [draw::metal $upper] $x1 $y1 $x2 $y2
    }
    for {set via $level} {$via <= 4} {incr via} {
        draw::via $via $x1 $y1 $x2 $y2
    }
}

# Ports of the shared parts, numbered from FIRST in the order VDD VSS VCM VBN
proc slice::pins {width first} {
    set index $first
    foreach {name layer use} {VDD metal1 power VSS metal1 ground VCM metal5 signal VBN metal5 signal} {
        if {$name in {VDD VSS}} {
            lassign [rail $name] y1 y2
        } else {
            lassign [track $name] y1 y2
        }
        draw::pin $name $layer $index $use 0 $y1 $width $y2
        incr index
    }
}

# ----------------------------------------------------------------------
# Whole template
# ----------------------------------------------------------------------

# Draws the shared parts of a row cell SITES wide and returns its width.
# Row cells set their LEF class and site here, so magic/lef.tcl keeps them.
proc slice::template {cell sites {first_pin 1}} {
    variable site
    set width [begin $cell $sites]
    rails $width
    taps $width
    well $width
    tracks $width
    pins $width $first_pin
    property LEFclass CORE
    property LEFsite $site
    property LEFsymmetry "X Y"
    return $width
}
