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
customMatch hundredth {close_to 0.01}

# known records

test im3_pick-1.1 {the 490 MHz product at -54 dBc is the worse one} -body {
    lassign [run_post im3_pick.tcl [case im3_490_worse.dat]] status output errors
    list $status [figures $output im3_dbc] $errors
} -match hundredth -result {0 -54.0 {im3_pick.tcl: the worse product is at 490 MHz}}

test im3_pick-1.2 {the 520 MHz product at -53 dBc is the worse one} -body {
    lassign [run_post im3_pick.tcl [case im3_520_worse.dat]] status output errors
    list $status [figures $output im3_dbc] $errors
} -match hundredth -result {0 -53.0 {im3_pick.tcl: the worse product is at 520 MHz}}

test im3_pick-1.3 {tone power per tone and side, outp then outn} -body {
    lassign [run_post im3_pick.tcl [case im3_490_worse.dat]] status output errors
    list $status {*}[figures $output pout_dbm]
} -match hundredth -result {0 -20.0 -21.0 -19.5 -20.5}

test im3_pick-1.4 {only figure lines on standard output} -body {
    lassign [run_post im3_pick.tcl [case im3_520_worse.dat]] status output errors
    lmap line [split $output \n] {regexp {^(im3_dbc|pout_dbm) = -?[0-9.]+(e[-+][0-9]+)?$} $line}
} -result {1 1 1 1 1}

test im3_pick-1.5 {the record is read from the run folder} -setup {
    set folder [file join [temporaryDirectory] run]
    file mkdir $folder
    file copy -force [case im3_520_worse.dat] [file join $folder im3.dat]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_post im3_pick.tcl] status output errors
    list $status [figures $output im3_dbc]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
} -match hundredth -result {0 -53.0}

# bad records

test im3_pick-2.1 {no run folder and no file} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_post im3_pick.tcl
} -cleanup {
    array set ::env $saved
} -result {1 {} {im3_pick.tcl: SIGNOFF_DIR is not set and no file was given, so im3.dat cannot be found}}

set index 1
foreach {name message} {
    im3_no_outn.dat   {no column v(outn) (the header holds time v(outp))}
    im3_short.dat     {record too short, it spans 6e-08 where the window needs 1e-07}
    im3_coarse.dat    {record too coarse, a step of 1e-09 gives fewer than 4 samples a period at 5.2e+08}
    im3_uneven.dat    {line 12: step 2.55e-10 is not uniform (mean step 2.5e-10, tolerance 1e-3)}
    im3_backwards.dat {line 10: time is not increasing (2e-09 then 1.75e-09)}
    missing.dat       {no such file}
    empty.dat         {file is empty}
    blank.dat         {file is empty}
    header_only.dat   {no data rows after the header}
    no_header.dat     {line 1: expected a header of vector names*}
    garbled.dat       {line 3: "x7" is not a finite number}
    ragged.dat        {line 3: 2 fields where the header names 3*}
    not_a_number.dat  {line 3: "nan" is not a finite number}
} {
    test im3_pick-2.[incr index] "$name fails and prints no figure" -body {
        run_post im3_pick.tcl [case $name]
    } -match glob -result [list 1 {} "im3_pick.tcl: */$name: $message"]
}

cleanupTests
