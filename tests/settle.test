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

proc figures {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found eq $name} {
            lappend values $value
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
customMatch settled {close_to 0.003}

# known start-ups

test settle-1.1 {the slower exponential sets the figure at ln(50) us} -body {
    lassign [run_post settle.tcl [case settle_exponential.dat]] status output errors
    list $status {*}[figures $output settle_us] $errors
} -match settled -result {0 3.91202 {settle.tcl: v(b) sets settle_us}}

test settle-1.2 {the same columns in the other order} -body {
    lassign [run_post settle.tcl [case settle_reversed.dat]] status output errors
    list $status {*}[figures $output settle_us] $errors
} -match settled -result {0 3.91202 {settle.tcl: v(b) sets settle_us}}

test settle-1.3 {a late 50 mV glitch sets the figure where it falls back inside 10 mV} -body {
    lassign [run_post settle.tcl [case settle_glitch.dat]] status output errors
    list $status {*}[figures $output settle_us] $errors
} -match settled -result {0 15.36 {settle.tcl: v(a) sets settle_us}}

test settle-1.4 {a 60 mV tolerance hides the glitch} -body {
    lassign [run_post settle.tcl [case settle_glitch.dat] 0.06] status output errors
    list $status {*}[figures $output settle_us] $errors
} -match settled -result {0 2.12026 {settle.tcl: v(b) sets settle_us}}

test settle-1.5 {the tolerance may come before the file} -body {
    lassign [run_post settle.tcl 0.06 [case settle_glitch.dat]] status output errors
    list $status {*}[figures $output settle_us]
} -match settled -result {0 2.12026}

test settle-1.6 {a column that never leaves the band settles at zero} -body {
    lassign [run_post settle.tcl [case settle_flat.dat]] status output errors
    list $status $output
} -result {0 {settle_us = 0}}

test settle-1.7 {the record and tolerance as signoff passes them} -setup {
    set folder [file join [temporaryDirectory] run]
    file mkdir $folder
    file copy -force [case settle_glitch.dat] [file join $folder startup.dat]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_post settle.tcl] status output errors
    lassign [run_post settle.tcl 0.06] wide_status wide_output wide_errors
    list $status {*}[figures $output settle_us] $wide_status {*}[figures $wide_output settle_us]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
} -match settled -result {0 15.36 0 2.12026}

# bad records

test settle-2.1 {no run folder and no file} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_post settle.tcl 0.01
} -cleanup {
    array set ::env $saved
} -result {1 {} {settle.tcl: SIGNOFF_DIR is not set and no file was given, so startup.dat cannot be found}}

test settle-2.2 {a negative tolerance} -body {
    run_post settle.tcl [case settle_exponential.dat] -0.01
} -result {1 {} {settle.tcl: tolerance must be a positive number of volts, got -0.01}}

test settle-2.3 {two files} -body {
    run_post settle.tcl [case settle_exponential.dat] [case settle_glitch.dat]
} -match glob -result {1 {} {settle.tcl: expected at most one file argument, got 2: *}}

set index 3
foreach {name message} {
    settle_ramp.dat      {v(ramp) has not settled, its last sample lies outside 0.975 plus or minus 0.01 V}
    settle_short.dat     {record too short, 10 rows where at least 20 are needed}
    settle_time_only.dat {the header holds only time where 2 columns are needed}
    im3_backwards.dat    {line 10: time is not increasing (2e-09 then 1.75e-09)}
    missing.dat          {no such file}
    empty.dat            {file is empty}
    blank.dat            {file is empty}
    header_only.dat      {no data rows after the header}
    no_header.dat        {line 1: expected a header of vector names*}
    garbled.dat          {line 3: "x7" is not a finite number}
    ragged.dat           {line 3: 2 fields where the header names 3*}
    not_a_number.dat     {line 3: "nan" is not a finite number}
} {
    test settle-2.[incr index] "$name fails and prints no figure" -body {
        run_post settle.tcl [case $name]
    } -match glob -result [list 1 {} "settle.tcl: */$name: $message"]
}

cleanupTests
