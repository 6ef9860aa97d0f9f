package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl measure.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# run the script, then read its table back
proc run_spectrum {args} {
    set table [file join [temporaryDirectory] spectrum.dat]
    file delete $table
    set errors [file join [temporaryDirectory] stderr.txt]
    set pipe [open |[list [info nameofexecutable] [file join $::root tcl spectrum.tcl] {*}[lmap argument $args {expr {$argument eq "table" ? $table : $argument}}] 2> $errors] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set channel [open $errors]
    set text [string trim [read $channel]]
    close $channel
    file delete $errors
    set bins {}
    if {[file exists $table]} {
        set read [measure::read_table $table]
        foreach frequency [measure::column $read frequency_hz] level [measure::column $read differential_dbv] {
            dict set bins [expr {round($frequency / 1e6)}] $level
        }
        file delete $table
    }
    return [list $status [string trim $output] $text $bins]
}

proc levels {bins frequencies} {
    return [lmap frequency $frequencies {dict get $bins $frequency}]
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
# The tones are 38.73 and 40.99 mV at 500 MHz on OUTP and OUTN in opposite sign,
# 34.52 and 36.54 mV at 510 MHz, so the differential bins read -24.98 and
# -25.98 dBV rms. The products sit 54 and 60 dB below them on OUTP alone.

test spectrum-1.1 {tones and products of the 490 MHz record} -body {
    lassign [run_spectrum [case im3_490_worse.dat] table] status output errors bins
    list $status {*}[levels $bins {490 500 510 520}]
} -match hundredth -result {0 -78.98 -24.98 -25.98 -85.98}

test spectrum-1.2 {tones and products of the 520 MHz record} -body {
    lassign [run_spectrum [case im3_520_worse.dat] table] status output errors bins
    list $status {*}[levels $bins {490 500 510 520}]
} -match hundredth -result {0 -85.98 -24.98 -25.98 -78.98}

test spectrum-1.3 {the common-mode tone and the early burst stay out, empty bins at the floor} -body {
    lassign [run_spectrum [case im3_490_worse.dat] table] status output errors bins
    list $status {*}[levels $bins {400 450 480 530 620}]
} -match hundredth -result {0 -200 -200 -200 -200 -200}

test spectrum-1.4 {bins every 10 MHz from 400 to 620 MHz, nothing printed} -body {
    lassign [run_spectrum [case im3_490_worse.dat] table] status output errors bins
    list $status $output $errors [llength [dict keys $bins]] [lindex [dict keys $bins] 0] [lindex [dict keys $bins] end]
} -result {0 {} {} 23 400 620}

test spectrum-1.5 {a narrower span given in Hz} -body {
    lassign [run_spectrum [case im3_520_worse.dat] table 480e6 530e6] status output errors bins
    list $status [dict keys $bins] {*}[levels $bins {490 520}]
} -match hundredth -result {0 {480 490 500 510 520 530} -85.98 -78.98}

# bad spans and arguments

set index 0
foreach {span message} {
    {405e6 620e6}  {bin 4.05e+08 Hz is not on the 1e+07 Hz grid of the 1e-07 s window}
    {400e6 615e6}  {bin 6.15e+08 Hz is not on the 1e+07 Hz grid of the 1e-07 s window}
    {620e6 400e6}  {bins from 6.2e+08 to 4e+08 Hz hold no span}
    {400e6 400e6}  {bins from 4e+08 to 4e+08 Hz hold no span}
    {low 620e6}    {low bin "low" is not a positive frequency}
    {400e6 -1}     {high bin "-1" is not a positive frequency}
} {
    test spectrum-2.[incr index] "span $span fails and writes no table" -body {
        run_spectrum [case im3_490_worse.dat] table {*}$span
    } -result [list 1 {} "spectrum.tcl: $message" {}]
}

test spectrum-2.[incr index] {one argument is a usage error} -body {
    run_spectrum [case im3_490_worse.dat]
} -result {1 {} {spectrum.tcl: usage: spectrum.tcl RECORD TABLE ?LOW HIGH?} {}}

test spectrum-2.[incr index] {a table that cannot be written} -body {
    lassign [run_spectrum [case im3_490_worse.dat] [temporaryDirectory]] status output errors
    list $status $output $errors
} -match glob -result {1 {} {spectrum.tcl: *: cannot be written (*)}}

# bad records

set index 0
foreach {name message} {
    im3_no_outn.dat   {no column v(outn) (the header holds time v(outp))}
    im3_short.dat     {record too short, it spans 6e-08 where the window needs 1e-07}
    im3_coarse.dat    {record too coarse, a step of 1e-09 gives fewer than 4 samples a period at 6.2e+08}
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
    test spectrum-3.[incr index] "$name fails and writes no table" -body {
        run_spectrum [case $name] table
    } -match glob -result [list 1 {} "spectrum.tcl: */$name: $message" {}]
}

cleanupTests
