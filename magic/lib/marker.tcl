# ----------------------------------------------------------------------
# marker.tcl  kit layers that Magic leaves out of its GDS
# ----------------------------------------------------------------------

# Magic's GDS output has no EXTBlock (111/0) over rppd and rhigh, and the
# kit's decks need it. The rectangles go into a small GDS cell that Magic
# reads with 'gds readonly true', so its own GDS writes them unchanged.

namespace eval marker {
    variable database 1e-9
    variable user     1e-3
}

# ----------------------------------------------------------------------
# GDS records
# ----------------------------------------------------------------------

proc marker::record {type {data ""}} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc marker::text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [record $type [encoding convertto ascii $value]]
}

# Eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction
proc marker::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign 0
    if {$value < 0} {
        set sign 128
        set value [expr {-$value}]
    }
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {wide(round($value * (2 ** 56)))}]
    return [binary format c [expr {$sign | ($exponent + 64)}]][string range [binary format W $fraction] 1 end]
}

# ----------------------------------------------------------------------
# Cell file
# ----------------------------------------------------------------------

# Writes CELL with one boundary per rectangle {x1 y1 x2 y2} in um
proc marker::write {path cell layer datatype rects} {
    variable database
    variable user

    set dates [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0x0002 [binary format S 600]]
    append data [record 0x0102 $dates]
    append data [text 0x0206 $cell]
    append data [record 0x0305 [real8 $user][real8 $database]]
    append data [record 0x0502 $dates]
    append data [text 0x0606 $cell]

    set scale [expr {1e-6 / $database}]
    foreach rect $rects {
        if {[llength $rect] != 4} {
            error "marker: rectangle '$rect' is not x1 y1 x2 y2"
        }
        lassign [lmap value $rect {expr {round($value * $scale)}}] x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "marker: empty rectangle '$rect'"
        }
        append data [record 0x0800]
        append data [record 0x0D02 [binary format S $layer]]
        append data [record 0x0E02 [binary format S $datatype]]
        append data [record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [record 0x1100]
    }

    append data [record 0x0700]
    append data [record 0x0400]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# Places the marker cell CELL at the origin of the cell being edited.
# The file stays in Magic's folder, because 'gds write' copies from it.
proc marker::place {cell layer datatype rects} {
    set parent [cellname list self]
    set path [file join [pwd] $cell.gds]
    write $path $cell $layer $datatype $rects

    gds readonly true
    gds read $path
    gds readonly false
    save $cell

    load $parent
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    select clear
}
