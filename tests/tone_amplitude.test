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
customMatch thousandth {close_to 0.001}

# known records

test tone_amplitude-1.1 {40 mV over 20 uA at 100 MHz is 66.02 dBOhm} -body {
    lassign [run_post tone_amplitude.tcl [case tran_66db.dat]] status output errors
    list $status [llength [split $output \n]] {*}[figures $output tz_dbohm]
} -match thousandth -result {0 1 66.0206}

test tone_amplitude-1.2 {the record is read from the run folder} -setup {
    set folder [file join [temporaryDirectory] run]
    file mkdir $folder
    file copy -force [case tran_66db.dat] [file join $folder tran.dat]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_post tone_amplitude.tcl] status output errors
    list $status {*}[figures $output tz_dbohm]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
} -match thousandth -result {0 66.0206}

# bad records

test tone_amplitude-2.1 {no run folder and no file} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_post tone_amplitude.tcl
} -cleanup {
    array set ::env $saved
} -result {1 {} {tone_amplitude.tcl: SIGNOFF_DIR is not set and no file was given, so tran.dat cannot be found}}

set index 1
foreach {name message} {
    tran_two_columns.dat {the header holds only time v(outp,outn) where 3 columns are needed}
    tran_short.dat       {record too short, it spans 4e-08 where the window needs 5e-08}
    tran_uneven.dat      {line 14: step 2.01e-10 is not uniform (mean step 2e-10, tolerance 1e-3)}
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
    test tone_amplitude-2.[incr index] "$name fails and prints no figure" -body {
        run_post tone_amplitude.tcl [case $name]
    } -match glob -result [list 1 {} "tone_amplitude.tcl: */$name: $message"]
}

cleanupTests
