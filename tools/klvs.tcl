# ----------------------------------------------------------------------
# klvs.tcl  run the kit's KLayout LVS deck on cells
# ----------------------------------------------------------------------

set usage "usage: tclsh tools/klvs.tcl ?-layout GDS? ?-netlist SPICE? ?-timeout SECONDS? CELL ..."

set python_exe [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set pdk_root   [expr {[info exists env(PDK_ROOT)]   ? $env(PDK_ROOT)   : "/opt/pdk"}]
set deck       [file join $pdk_root ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]

set pass_outcome {Comparison mode: PASS (netlists match)}

proc usage_error {message} {
    puts stderr "klvs: $message"
    puts stderr $::usage
    exit 2
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

set layout_override  ""
set netlist_override ""
set time_limit       600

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
        -layout  { set layout_override $value }
        -netlist { set netlist_override $value }
        -timeout {
            if {![string is digit -strict $value] || $value < 1} {
                usage_error "-timeout wants a whole number of seconds, got \"$value\""
            }
            set time_limit [expr {$value}]
        }
        default  { usage_error "unknown option $option" }
    }
    set argv [lrange $argv 2 end]
}

set cells $argv
if {[llength $cells] == 0} {
    usage_error "no cell given"
}
if {($layout_override ne "" || $netlist_override ne "") && [llength $cells] != 1} {
    usage_error "-layout and -netlist take exactly one cell"
}

# ----------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------

# The deck prints its summary as a table, for example
# "| Outcome          | Comparison mode: PASS (netlists match). |".
proc summary_outcome {text} {
    set outcome ""
    foreach line [split $text \n] {
        if {[regexp {\|\s*Outcome\s*\|([^|]*)\|} $line -> value]} {
            set outcome [string trim $value]
        }
    }
    return $outcome
}

proc first_deck_error {text} {
    foreach line [split $text \n] {
        if {![regexp {\|\s*ERROR\s*\|(.*)$} $line -> message]} {
            continue
        }
        set message [string trim $message]
        regsub {^-\s*} $message "" message
        regsub {^KLayout stderr:\s*} $message "" message
        if {$message eq "Key errors:" || [string match "KLayout run failed*" $message]} {
            continue
        }
        return $message
    }
    return ""
}

# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------

proc check_cell {cell} {
    global python_exe deck pass_outcome time_limit layout_override netlist_override

    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        return "bad cell name \"$cell\""
    }

    set layout  [expr {$layout_override  ne "" ? $layout_override  : "build/gds/$cell.gds"}]
    set netlist [expr {$netlist_override ne "" ? $netlist_override : "build/spice/$cell.spice"}]
    set run_dir build/klvs/$cell

    # inputs
    if {![file isfile $layout]} {
        return "missing GDS $layout"
    }
    if {![file isfile $netlist]} {
        return "missing netlist $netlist"
    }
    set python [auto_execok $python_exe]
    if {$python eq ""} {
        return "missing python $python_exe"
    }
    if {![file isfile $deck]} {
        return "missing deck $deck"
    }
    if {[auto_execok timeout] eq ""} {
        return "missing timeout command"
    }

    # run
    file delete -force $run_dir
    file mkdir $run_dir
    set output_file $run_dir/run_lvs.out
    set command [list timeout --kill-after=10 $time_limit {*}$python $deck \
        --layout=$layout --netlist=$netlist --run_dir=$run_dir --topcell=$cell]
    set status 0
    if {[catch {exec {*}$command < /dev/null >& $output_file} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { return "deck killed by [lindex $code 2]" }
            default     { return "cannot run deck: $message" }
        }
    }
    if {$status == 124 || $status == 137} {
        return "time-out after $time_limit s"
    }

    # result
    if {[catch {
        set channel [open $output_file r]
        set text [read $channel]
        close $channel
    } message]} {
        return "cannot read deck output: $message"
    }
    set outcome [summary_outcome $text]
    if {$status != 0} {
        set detail [first_deck_error $text]
        if {$detail eq ""} {
            set detail [expr {$outcome ne "" ? $outcome : "no summary"}]
        }
        return "deck exit $status: $detail"
    }
    if {$outcome eq ""} {
        return "no Outcome line in the deck summary ($output_file)"
    }
    if {[string first $pass_outcome $outcome] < 0} {
        return "outcome \"$outcome\""
    }
    if {![file isfile $run_dir/$cell.lvsdb]} {
        return "no $run_dir/$cell.lvsdb"
    }
    return ""
}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

set failures 0
foreach cell $cells {
    if {[catch {check_cell $cell} reason]} {
        set reason "error: [lindex [split $reason \n] 0]"
    }
    if {$reason eq ""} {
        puts "klvs $cell: pass"
    } else {
        puts "klvs $cell: FAIL $reason"
        incr failures
    }
    flush stdout
}
exit [expr {$failures > 0}]
