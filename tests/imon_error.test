package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# run one post script
proc run_post {script args} {
    set errors [file join [temporaryDirectory] stderr.txt]
    set pipe [open |[list [info nameofexecutable] [file join $::root tcl $script] {*}$args 2> $errors] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set channel [open $errors]
    set text [read $channel]
    close $channel
    file delete $errors
    return [list $status [string trim $output] [string trim $text]]
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value]} {
            lappend values $found $value
        }
    }
    return $values
}

proc close_to {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {$e eq $a} {
            continue
        }
        if {![string is double -strict $e] || ![string is double -strict $a]
                || [catch {expr {abs($e - $a) <= $tolerance}} near] || !$near} {
            return 0
        }
    }
    return 1
}
customMatch thousandth {close_to 0.001}

# known sweeps

test imon_error-1.1 {a -3 uA error at 40 uA and a +6 percent error at 140 uA are the worst} -body {
    lassign [run_post imon_error.tcl [case imon_known.dat]] status output errors
    list $status {*}[figures $output] $errors
} -match thousandth -result {0 imon_low_error_ua -3 imon_high_error_pct 6 {imon_error.tcl: worst at 40 uA in the low range and at 140 uA in the high range}}

test imon_error-1.2 {an exact monitor reads no error} -body {
    lassign [run_post imon_error.tcl [case imon_exact.dat]] status output errors
    list $status {*}[figures $output]
} -match thousandth -result {0 imon_low_error_ua 0 imon_high_error_pct 0}

test imon_error-1.3 {a larger positive error after a negative one wins, as does a larger negative one} -body {
    lassign [run_post imon_error.tcl [case imon_negative_first.dat]] status output errors
    list $status {*}[figures $output] $errors
} -match thousandth -result {0 imon_low_error_ua 4.5 imon_high_error_pct -7.5 {imon_error.tcl: worst at 80 uA in the low range and at 180 uA in the high range}}

test imon_error-1.4 {the same errors with their signs turned} -body {
    lassign [run_post imon_error.tcl [case imon_positive_first.dat]] status output errors
    list $status {*}[figures $output]
} -match thousandth -result {0 imon_low_error_ua -4.5 imon_high_error_pct 7.5}

test imon_error-1.5 {columns are found by name} -body {
    lassign [run_post imon_error.tcl [case imon_columns.dat]] status output errors
    list $status {*}[figures $output]
} -match thousandth -result {0 imon_low_error_ua -3 imon_high_error_pct 6}

test imon_error-1.6 {the sweep is read from the run folder} -setup {
    set folder [file join [temporaryDirectory] imon_run]
    file mkdir $folder
    file copy -force [case imon_known.dat] [file join $folder imon.dat]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_post imon_error.tcl] status output errors
    list $status {*}[figures $output]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
} -match thousandth -result {0 imon_low_error_ua -3 imon_high_error_pct 6}

# sweeps that cannot give both ranges

test imon_error-2.1 {a sweep that stops at 140 uA} -body {
    run_post imon_error.tcl [case imon_short_sweep.dat]
} -match glob -result {1 {} {imon_error.tcl: */imon_short_sweep.dat: the photocurrent runs from 2e-05 to 0.00014 A and does not cover 0.0001 to 0.0002 A}}

test imon_error-2.2 {a high range with one sweep point} -body {
    run_post imon_error.tcl [case imon_sparse.dat]
} -match glob -result {1 {} {imon_error.tcl: */imon_sparse.dat: fewer than two sweep points from 0.0001 to 0.0002 A}}

# bad records

test imon_error-3.1 {no run folder and no file} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_post imon_error.tcl
} -cleanup {
    array set ::env $saved
} -result {1 {} {imon_error.tcl: SIGNOFF_DIR is not set and no file was given, so imon.dat cannot be found}}

set index 1
foreach {name message} {
    imon_no_monitor.dat {no column monitor (the header holds i-sweep photocurrent)}
    missing.dat         {no such file}
    empty.dat           {file is empty}
    blank.dat           {file is empty}
    header_only.dat     {no data rows after the header}
    no_header.dat       {line 1: expected a header of vector names*}
    garbled.dat         {line 3: "x7" is not a finite number}
    ragged.dat          {line 3: 2 fields where the header names 3*}
    not_a_number.dat    {line 3: "nan" is not a finite number}
} {
    test imon_error-3.[incr index] "$name fails and prints no figure" -body {
        run_post imon_error.tcl [case $name]
    } -match glob -result [list 1 {} "imon_error.tcl: */$name: $message"]
}

cleanupTests
