# ----------------------------------------------------------------------
# layers.tcl  check GDS layers against the kit table
# ----------------------------------------------------------------------

set usage "usage: tclsh tools/layers.tcl ?-inside LAYER? ?-equal {LAYER ...}? CELL ..."

set python_exe [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set script     [file join [file dirname [file normalize [info script]]] gds_layers.py]
set time_limit 300

# nBuLay under an NWell changes the devices the kit's LVS deck extracts.
set forbidden  {nBuLay.drawing}

# Areas are compared in units of 1e-6 um2, the last printed digit.
set tolerance  1

set problems 0

proc usage_error {message} {
    puts stderr "layers: $message"
    puts stderr $::usage
    exit 2
}

proc problem {subject reason} {
    puts "layers $subject: FAIL $reason"
    flush stdout
    incr ::problems
}

proc finish {} {
    if {$::problems == 0} {
        puts "layers: pass"
    } else {
        puts "layers: FAIL, problems: $::problems"
    }
    exit [expr {$::problems > 0}]
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

set equal_given 0
set equal_names {}
set inside      ""

while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    if {$option eq "--"} {
        set argv [lrange $argv 1 end]
        break
    }
    if {[llength $argv] < 2} {
        usage_error "option $option needs a value"
    }
    set value [lindex $argv 1]
    switch -- $option {
        -equal {
            if {[catch {llength $value} count] || $count == 0} {
                usage_error "-equal wants a list of layer names, got \"$value\""
            }
            set equal_given 1
            lappend equal_names {*}$value
        }
        -inside {
            if {![regexp {^\w+\.\w+$} $value]} {
                usage_error "-inside wants one LAYER.PURPOSE name, got \"$value\""
            }
            set inside $value
        }
        default { usage_error "unknown option $option" }
    }
    set argv [lrange $argv 2 end]
}

set cells $argv
if {[llength $cells] == 0} {
    usage_error "no cell given"
}
foreach cell $cells {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        usage_error "bad cell name \"$cell\""
    }
}
if {[llength [lsort -unique $cells]] != [llength $cells]} {
    usage_error "a cell is given twice"
}
if {$equal_given && [llength $cells] < 2} {
    usage_error "-equal needs two or more cells"
}

# ----------------------------------------------------------------------
# Script runs
# ----------------------------------------------------------------------

# Returns {STATUS STDOUT STDERR}. STDERR goes through a file so that a
# warning is never read as a layer line.
proc run_script {args} {
    global python time_limit script

    set channel [file tempfile error_path]
    close $channel
    set status 0
    try {
        set command [list timeout --kill-after=10 $time_limit {*}$python $script {*}$args]
        if {[catch {exec {*}$command < /dev/null 2> $error_path} output options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS { set status [lindex $code 2] }
                CHILDKILLED { set status "killed by [lindex $code 2]" }
                default     { error "cannot run $script: $output" }
            }
        }
        set channel [open $error_path r]
        set errors [string trim [read $channel]]
        close $channel
    } finally {
        file delete -- $error_path
    }
    if {$status in {124 137}} {
        set errors "time-out after $time_limit s"
    }
    return [list $status $output $errors]
}

proc script_failure {status errors} {
    set line [lindex [split $errors \n] 0]
    if {$line eq ""} {
        set line "no message"
    }
    return "gds_layers.py exit $status: $line"
}

# A value such as 1514.800000 becomes the integer 1514800000.
proc micro {area} {
    scan [string map {. ""} $area] %lld value
    return $value
}

# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------

set python [auto_execok $python_exe]
if {$python eq ""} {
    problem tools "missing python $python_exe"
}
if {[auto_execok timeout] eq ""} {
    problem tools "missing timeout command"
}
if {![file isfile $script]} {
    problem tools "missing $script"
}
if {$problems > 0} {
    finish
}

# ----------------------------------------------------------------------
# Kit layer table
# ----------------------------------------------------------------------

lassign [run_script --table] status output errors
if {$status ne "0"} {
    problem table [script_failure $status $errors]
    finish
}

set table_names [dict create]
set table_keys  [dict create]
foreach line [split $output \n] {
    if {![regexp {^(\d+) (\d+) (\S+)$} $line -> layer datatype name]} {
        problem table "garbled line from gds_layers.py: \"$line\""
        finish
    }
    dict set table_names $name "$layer/$datatype"
    dict set table_keys "$layer/$datatype" $name
}
if {[dict size $table_keys] == 0} {
    problem table "gds_layers.py printed no layer table"
    finish
}
foreach name $forbidden {
    if {![dict exists $table_names $name]} {
        problem table "the kit's layer table has no $name"
        finish
    }
}
if {$inside ne "" && ![dict exists $table_names $inside]} {
    usage_error "-inside: no layer $inside in the kit's layer table"
}

# A bare layer name stands for its drawing purpose and every other
# purpose of that layer that a cell contains.
set equal_rows  {}
set equal_bases {}
foreach name $equal_names {
    if {[dict exists $table_names $name]} {
        if {$name ni $equal_rows} {
            lappend equal_rows $name
        }
        continue
    }
    set purposes [lsearch -all -inline -glob [dict keys $table_names] $name.*]
    if {![regexp {^\w+$} $name] || [llength $purposes] == 0} {
        usage_error "-equal: no layer $name in the kit's layer table"
    }
    lappend equal_bases $name
    if {"$name.drawing" in $purposes && "$name.drawing" ni $equal_rows} {
        lappend equal_rows $name.drawing
    }
}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

# Returns a dictionary NAME -> {KEY AREA BOX} of CELL, or raises the
# reason. BOX holds X1 Y1 X2 Y2 in um.
proc cell_layers {cell gds} {
    global table_keys

    if {![file isfile $gds]} {
        error "missing GDS $gds"
    }
    lassign [run_script --box $gds] status output errors
    if {$status ne "0"} {
        error [script_failure $status $errors]
    }

    set number {(-?\d+\.\d{6})}
    set pattern "^(\\S+) (\\d+) (\\d+) (\\S+) (\\d+\\.\\d{6}) $number $number $number $number\$"
    set layers [dict create]
    foreach line [split $output \n] {
        if {![regexp $pattern $line -> top layer datatype name area x1 y1 x2 y2]} {
            error "garbled line from gds_layers.py: \"$line\""
        }
        if {[micro $x1] > [micro $x2] || [micro $y1] > [micro $y2]} {
            error "garbled line from gds_layers.py: \"$line\" has an empty box"
        }
        set key $layer/$datatype
        set listed [expr {[dict exists $table_keys $key] ? [dict get $table_keys $key] : "-"}]
        if {$name ne $listed} {
            error "garbled line from gds_layers.py: \"$line\" names $key $name, the table $listed"
        }
        if {$top ne $cell} {
            error "top cell of $gds is $top, expected $cell"
        }
        set label [expr {$name eq "-" ? $key : $name}]
        if {[dict exists $layers $label]} {
            error "garbled output from gds_layers.py: $key twice"
        }
        dict set layers $label [list $key $area [list $x1 $y1 $x2 $y2]]
    }
    if {[dict size $layers] == 0} {
        error "no shapes in $gds"
    }
    return $layers
}

set areas [dict create]
foreach cell $cells {
    set gds build/gds/$cell.gds
    if {[catch {cell_layers $cell $gds} layers]} {
        problem $cell [lindex [split $layers \n] 0]
        continue
    }
    dict set areas $cell $layers

    puts "layers $cell: [dict size $layers] layers in $gds"
    puts [format "  %-8s %-22s %16s" layer name area/um2]
    dict for {label entry} $layers {
        lassign $entry key area
        puts [format "  %-8s %-22s %16s" $key $label $area]
    }
    flush stdout

    dict for {label entry} $layers {
        lassign $entry key area
        if {[dict exists $table_keys $key]} {
            if {$label in $forbidden} {
                problem $cell "forbidden layer $label ($key), $area um2"
            }
        } else {
            problem $cell "layer $key is not in the kit's layer table, $area um2"
        }
    }
}

# ----------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------

# A pad-side cell keeps every layer inside its boundary, because the cell
# beside it may hold a layer that clashes there (nSD against pSD).
proc outside {cell layers boundary} {
    if {![dict exists $layers $boundary]} {
        problem $cell "no $boundary shape"
        return
    }
    lassign [dict get $layers $boundary] key area box
    lassign [lmap value $box {micro $value}] bx1 by1 bx2 by2
    set box_area [expr {($bx2 - $bx1) * ($by2 - $by1)}]
    if {$box_area == 0 || abs($box_area - [micro $area] * 1000000) > 1000000 * $::tolerance} {
        problem $cell "$boundary is no single rectangle: $area um2 in a box of $box"
        return
    }

    set count 0
    dict for {label entry} $layers {
        if {$label eq $boundary} {
            continue
        }
        lassign [lmap value [lindex $entry 2] {micro $value}] x1 y1 x2 y2
        foreach side {left bottom right top} beyond [list \
                [expr {$bx1 - $x1}] [expr {$by1 - $y1}] [expr {$x2 - $bx2}] [expr {$y2 - $by2}]] {
            if {$beyond > 0} {
                problem $cell [format "%s reaches %.6f um past the %s edge of %s" \
                    $label [expr {$beyond / 1e6}] $side $boundary]
                incr count
            }
        }
    }
    if {$count == 0} {
        puts "layers $cell: every layer inside $boundary"
        flush stdout
    }
}

if {$inside ne ""} {
    foreach cell $cells {
        if {![dict exists $areas $cell]} {
            problem $cell "boundary not checked, no layer list"
            continue
        }
        outside $cell [dict get $areas $cell] $inside
    }
}

# ----------------------------------------------------------------------
# Compared layers
# ----------------------------------------------------------------------

if {!$equal_given} {
    finish
}

set unread {}
foreach cell $cells {
    if {![dict exists $areas $cell]} {
        lappend unread $cell
    }
}
if {[llength $unread] > 0} {
    problem equal "not compared, no layer list for [join $unread {, }]"
    finish
}

foreach cell $cells {
    dict for {label entry} [dict get $areas $cell] {
        foreach base $equal_bases {
            if {[string match $base.* $label] && $label ni $equal_rows} {
                lappend equal_rows $label
            }
        }
    }
}

# ----------------------------------------------------------------------
# Shape differences
# ----------------------------------------------------------------------

# Returns a dictionary LABEL -> {POLYGONS AREA} for the XOR of CELL
# against REFERENCE, or raises the reason.
proc cell_xor {reference cell labels} {
    global table_names

    set keys [dict create]
    foreach label $labels {
        dict set keys [dict get $table_names $label] $label
    }
    lassign [run_script --xor build/gds/$reference.gds build/gds/$cell.gds {*}[dict keys $keys]] \
        status output errors
    if {$status ne "0"} {
        error [script_failure $status $errors]
    }

    set result [dict create]
    foreach line [expr {$output eq "" ? {} : [split $output \n]}] {
        if {![regexp {^(\S+) (\S+) (\d+) (\d+) (\d+) (\d+\.\d{6})$} $line -> \
                  first second layer datatype polygons area]} {
            error "garbled line from gds_layers.py: \"$line\""
        }
        set key $layer/$datatype
        if {![dict exists $keys $key]} {
            error "garbled line from gds_layers.py: \"$line\", layer $key was not asked for"
        }
        set label [dict get $keys $key]
        if {[dict exists $result $label]} {
            error "garbled output from gds_layers.py: XOR of $key twice"
        }
        if {$first ne $reference || $second ne $cell} {
            error "top cells in the XOR are $first and $second, expected $reference and $cell"
        }
        if {$polygons == 0 && [micro $area] != 0} {
            error "garbled line from gds_layers.py: \"$line\" has an area without polygons"
        }
        dict set result $label [list $polygons $area]
    }
    foreach label $labels {
        if {![dict exists $result $label]} {
            error "no XOR line for $label from gds_layers.py"
        }
    }
    return $result
}

set reference [lindex $cells 0]
set xors      [dict create]
foreach cell [lrange $cells 1 end] {
    if {[llength $equal_rows] == 0} {
        break
    }
    if {[catch {cell_xor $reference $cell $equal_rows} result]} {
        problem equal "no XOR of $cell against $reference, [lindex [split $result \n] 0]"
        continue
    }
    dict set xors $cell $result
}

# ----------------------------------------------------------------------
# Comparison table
# ----------------------------------------------------------------------

set width 16
foreach cell $cells {
    set width [expr {max($width, [string length $cell], [string length "xor $cell"])}]
}
set header [format "  %-22s" name]
foreach cell $cells {
    append header [format " %${width}s" $cell]
}
foreach cell [lrange $cells 1 end] {
    append header [format " %${width}s" "xor $cell"]
}
puts "layers equal: merged area and XOR against $reference in um2"
puts "$header  result"

foreach label $equal_rows {
    set row    [format "  %-22s" $label]
    set values {}
    foreach cell $cells {
        set layers [dict get $areas $cell]
        if {[dict exists $layers $label]} {
            set area [lindex [dict get $layers $label] 1]
        } else {
            set area -
        }
        lappend values $area
        append row [format " %${width}s" $area]
    }

    set reference_area [lindex $values 0]
    set area_result    equal
    foreach value [lrange $values 1 end] {
        if {$value eq "-" || $reference_area eq "-"} {
            if {$value ne $reference_area} {
                set area_result differs
            }
        } elseif {abs([micro $value] - [micro $reference_area]) > $tolerance} {
            set area_result differs
        }
    }
    set result $area_result

    # The XOR has no tolerance. Its polygon count also catches a sliver
    # whose area rounds to zero in the printed digits.
    set shape_problems {}
    foreach cell [lrange $cells 1 end] {
        if {![dict exists $xors $cell]} {
            append row [format " %${width}s" ?]
            if {$result eq "equal"} {
                set result unchecked
            }
            continue
        }
        lassign [dict get $xors $cell $label] polygons area
        append row [format " %${width}s" $area]
        if {$polygons > 0 || [micro $area] > 0} {
            set result differs
            set noun [expr {$polygons == 1 ? "polygon" : "polygons"}]
            lappend shape_problems "$label shapes differ between $reference and $cell,\
                XOR $area um2 in $polygons $noun"
        }
    }

    if {[lsearch -exact -not $values -] < 0 && $result eq "equal"} {
        set result absent
    }
    puts "$row  $result"
    flush stdout

    if {$area_result eq "differs"} {
        set pairs [lmap cell $cells value $values {list $cell $value}]
        problem equal "$label differs: [join [lmap pair $pairs {join $pair { }}] {, }]"
    }
    foreach message $shape_problems {
        problem equal $message
    }
}

finish
