# ----------------------------------------------------------------------
# test_side_by_side.tcl  tests of tools/side_by_side.sh
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set tool   [file join $test::root tools side_by_side.sh]
set folder [scratch side_by_side]

proc side_by_side {args} {
    run -env [list SIDE_BY_SIDE_DIR $::folder] bash $::tool {*}$args
}

# The first command ends last, and its output still comes first, while
# each one's time is its own.
case side_by_side_order {
    set result [side_by_side "slow=sleep 2; echo slow done" "quick=echo quick done"]
    expect_exit $result 0
    set lines [lsearch -all -inline -regexp [split [dict get $result output] \n] {done$}]
    assert {$lines eq {{slow done} {quick done}}} "order: $lines"
    assert {[regexp -line {^side_by_side\.sh: slow ended with status 0 at ([2-9]) s$} [dict get $result output]]} \
        "slow did not end after its 2 s"
    assert {[regexp -line {^side_by_side\.sh: quick ended with status 0 at [01] s$} [dict get $result output]]} \
        "quick took the time of slow"
}

# The first command waits for a file that only the second writes, so in
# turn it would give up after 100 looks.
case side_by_side_run_together {
    set mark [file join $::folder mark]
    file delete $mark
    set wait "for look in \$(seq 100); do \[ -f $mark \] && exit 0; sleep 0.1; done; exit 1"
    expect_exit [side_by_side "wait=$wait" "write=touch $mark"] 0
}

case side_by_side_status_first {
    set result [side_by_side "bad=echo broken; exit 3" "good=true"]
    expect_exit $result 1 {^side_by_side\.sh: bad ended with status 3 at \d+ s$}
    assert {[regexp -line {^broken$} [dict get $result output]]} "the failed command's output is missing"
}

case side_by_side_status_last {
    expect_exit [side_by_side "good=true" "bad=exit 3"] 1 {^side_by_side\.sh: bad ended with status 3 at \d+ s$}
}

# A stop from outside prints what each command wrote so far.
case side_by_side_stopped {
    set result [run -env [list SIDE_BY_SIDE_DIR $::folder] timeout -s TERM 2 bash $::tool \
                    "long=echo started; sleep 30" "short=echo short done"]
    expect_exit $result 124 {^side_by_side\.sh: long stopped at \d+ s$}
    set output [dict get $result output]
    assert {[regexp -line {^started$} $output] && [regexp -line {^short done$} $output]} "output lost: $output"
}

case side_by_side_no_command {
    expect_exit [side_by_side] 2 {^usage: side_by_side\.sh NAME=COMMAND}
}

case side_by_side_garbled {
    expect_exit [side_by_side "good=true" "no command"] 2 {^side_by_side\.sh: 'no command' is not NAME=COMMAND$}
}

case side_by_side_empty_command {
    expect_exit [side_by_side "empty="] 2 {^side_by_side\.sh: 'empty=' is not NAME=COMMAND$}
}

finish
