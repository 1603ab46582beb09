# ----------------------------------------------------------------------
# npn.tcl  npn13G2 devices from the kit's KLayout PCells
# ----------------------------------------------------------------------

# Magic's own npn generator writes GDS that the kit's deck refuses, so
# klayout/npn_cells.py writes each device as a flat GDS cell, and Magic
# reads it with 'gds readonly true', which keeps the kit's layers when
# the parent's GDS is written.

source [file join [file dirname [info script]] draw.tcl]

namespace eval npn {
    variable folder [file join $::ciopad_root build gds devices]
    variable script [file join $::ciopad_root klayout npn_cells.py]
    variable loaded {}

    # Magic name of each orientation: mirror about x, mirror about y
    variable orients {
        N  {0   1  1}
        FN {h  -1  1}
        FS {v   1 -1}
        S  {180 -1 -1}
    }
}

# ----------------------------------------------------------------------
# Device files
# ----------------------------------------------------------------------

proc npn::cell {nx} {
    return npn13G2_nx$nx
}

# Writes the device when its files are missing. The Makefile rewrites
# them when the generator changes.
proc npn::files {nx} {
    variable folder
    variable script
    set base [file join $folder [cell $nx]]
    if {![file exists $base.gds] || ![file exists $base.terminals]} {
        set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
        exec $python $script $folder $nx 2>@ stderr
    }
    return $base
}

proc npn::terminals {nx} {
    set channel [open [files $nx].terminals r]
    set found [read $channel]
    close $channel
    return $found
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

proc npn::transform {box orient x y} {
    variable orients
    lassign [dict get $orients $orient] name sx sy
    lassign $box x1 y1 x2 y2
    set ax [expr {$x + $sx * $x1}]
    set bx [expr {$x + $sx * $x2}]
    set ay [expr {$y + $sy * $y1}]
    set by [expr {$y + $sy * $y2}]
    return [lmap value [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]] {draw::snap $value}]
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# Places an npn13G2 with NX emitters in the cell being edited, with the
# lower left corner of its outline (the device's pSD) at X Y in um.
# ORIENT is N, FN (mirrored left to right), FS or S, the four that both
# LVS decks were run on. Returns a dict of boxes in the parent's um:
# outline, ring (the substrate ring's Activ), collector and base
# (Metal1), emitter (Metal2), and the device's origin.
proc npn::place {name nx x y {orient N}} {
    variable orients
    variable loaded
    if {![dict exists $orients $orient]} {
        error "npn: orientation '$orient' is not one of [dict keys $orients]"
    }
    set parent [cellname list self]
    set device [cell $nx]
    set base [files $nx]
    set found [terminals $nx]

    # A parent .mag of an earlier run leaves an empty cell of this name,
    # so the GDS is read once per session whatever Magic holds.
    if {$device ni $loaded} {
        gds readonly true
        gds read $base.gds
        gds readonly false

        # 'save NAME' would rename the edit cell, so the device is loaded
        # first. Its .mag lets a later session (lef) find the subcell.
        load $device
        save
        load $parent
        lappend loaded $device
    }

    # origin that puts the turned outline's corner on X Y
    lassign [transform [dict get $found outline] $orient 0 0] x1 y1
    set origin_x [draw::snap [expr {$x - $x1}]]
    set origin_y [draw::snap [expr {$y - $y1}]]

    box values 0 0 0 0
    getcell $device child 0 0 parent $origin_x $origin_y [lindex [dict get $orients $orient] 0]
    identify $name
    select clear

    set placed [dict create origin [list $origin_x $origin_y]]
    foreach key {outline ring collector base emitter} {
        dict set placed $key [transform [dict get $found $key] $orient $origin_x $origin_y]
    }
    return $placed
}
