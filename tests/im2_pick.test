package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl im2_pick.tcl]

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

proc figures {output args} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found in $args} {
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
customMatch tenth {close_to 0.1}

# known records

test im2_pick-1.1 {the sum product at -47 dBc is the larger one} -body {
    lassign [run_post im2_pick.tcl [case im2_sum_larger.dat]] status output errors
    list $status {*}[figures $output im2_dbc sum_dbc difference_dbc] $errors
} -match hundredth -result {0 -47.0 -47.0 -55.0 {im2_pick.tcl: the larger product is the sum at 950 MHz}}

test im2_pick-1.2 {the difference product at -52.5 dBc is the larger one, under a decaying offset} -body {
    lassign [run_post im2_pick.tcl [case im2_difference_larger.dat]] status output errors
    list $status {*}[figures $output im2_dbc sum_dbc difference_dbc] $errors
} -match tenth -result {0 -52.5 -58.0 -52.5 {im2_pick.tcl: the larger product is the difference at 150 MHz}}

test im2_pick-1.3 {tone power per tone and side, outp then outn} -body {
    lassign [run_post im2_pick.tcl [case im2_sum_larger.dat]] status output errors
    list $status {*}[figures $output pout_dbm]
} -match hundredth -result {0 -20.0 -21.0 -19.5 -20.5}

test im2_pick-1.4 {products at XP and at HP less HN, sum larger} -body {
    lassign [run_post im2_pick.tcl [case im2_sum_larger.dat]] status output errors
    list $status {*}[figures $output xp_sum_dbc xp_difference_dbc h_sum_dbc h_difference_dbc]
} -match hundredth -result {0 -41.0 -60.0 -42.0 -59.0}

test im2_pick-1.5 {products at XP and at HP less HN, difference larger} -body {
    lassign [run_post im2_pick.tcl [case im2_difference_larger.dat]] status output errors
    list $status {*}[figures $output xp_sum_dbc xp_difference_dbc h_sum_dbc h_difference_dbc]
} -match hundredth -result {0 -62.0 -44.0 -61.0 -45.0}

test im2_pick-1.6 {only figure lines on standard output} -body {
    lassign [run_post im2_pick.tcl [case im2_difference_larger.dat]] status output errors
    lmap line [split $output \n] {regexp {^(im2_dbc|sum_dbc|difference_dbc|pout_dbm|xp_sum_dbc|xp_difference_dbc|h_sum_dbc|h_difference_dbc) = -?[0-9.]+(e[-+][0-9]+)?$} $line}
} -result {1 1 1 1 1 1 1 1 1 1 1}

test im2_pick-1.7 {the record is read from the run folder} -setup {
    set folder [file join [temporaryDirectory] run]
    file mkdir $folder
    file copy -force [case im2_difference_larger.dat] [file join $folder im2.dat]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_post im2_pick.tcl] status output errors
    list $status [figures $output im2_dbc]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
} -match tenth -result {0 -52.5}

# window

test im2_pick-2.1 {a 25 ns window holds no whole number of 550 MHz periods} -body {
    list [catch {im2_figures [case im2_sum_larger.dat] 25e-9} message] $message
} -result {1 {window 2.5e-08 s holds no whole number of periods at 5.5e+08 Hz}}

# bad records

test im2_pick-3.1 {no run folder and no file} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_post im2_pick.tcl
} -cleanup {
    array set ::env $saved
} -result {1 {} {im2_pick.tcl: SIGNOFF_DIR is not set and no file was given, so im2.dat cannot be found}}

set index 1
foreach {name message} {
    im2_no_xp.dat     {no column v(xdut.xcore.xp) (the header holds time v(outp) v(outn) v(xdut.hp) v(xdut.hn))}
    im2_short.dat     {record too short, it spans 2e-09 where the window needs 2e-08}
    im3_490_worse.dat {no column v(xdut.xcore.xp) (the header holds time v(outp) v(outn))}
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
    test im2_pick-3.[incr index] "$name fails and prints no figure" -body {
        run_post im2_pick.tcl [case $name]
    } -match glob -result [list 1 {} "im2_pick.tcl: */$name: $message"]
}

cleanupTests
