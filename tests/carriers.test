package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 carriers.test
source [file join $root tcl carriers.tcl]

set pi [expr {acos(-1)}]

# 1024 samples of 1 ns, so bins are 976.5625 kHz apart
proc record {name samples tones} {
    set lines [list "time v(out)"]
    for {set n 0} {$n < $samples} {incr n} {
        set t [expr {$n * 1e-9}]
        set v 0.0
        foreach {amplitude bin} $tones {
            set v [expr {$v + $amplitude * cos(2 * $::pi * $bin / 1024.0 * $n + 0.7)}]
        }
        lappend lines [format "%.12e %.12e" $t $v]
    }
    return [makeFile [join $lines \n] $name]
}

proc bin {k} {
    return [expr {$k * 1e9 / 1024.0}]
}

test plan-channels {the plan runs from 55.25 to 997.25 MHz at 7 uA} -body {
    set tones [carriers::plan]
    list [llength $tones] [format %.6g [lindex $tones 0 0]] [format %.6g [lindex $tones end 0]] \
        [format %.3g [lindex $tones 0 1]]
} -result {158 5.525e+07 9.9725e+08 7e-06}

test plan-seeded {the phases repeat and a switched-off channel keeps the others} -body {
    set full [carriers::plan]
    set without [carriers::plan 79]
    list [expr {$full eq [carriers::plan]}] [llength $without] \
        [expr {[lindex $without 79] eq [lindex $full 80]}] [expr {[lindex $without 78] eq [lindex $full 78]}]
} -result {1 157 1 1}

test spectrum-known {two tones come back at their bins} -body {
    set spectrum [carriers::spectrum [record two.dat 1024 {0.5 100 0.002 300}]]
    list [format %.6f [carriers::amplitude $spectrum [bin 100]]] [format %.6f [carriers::amplitude $spectrum [bin 300]]] \
        [expr {[carriers::amplitude $spectrum [bin 200]] < 1e-9}]
} -result {0.500000 0.002000 1}

test spectrum-length {a record of no power of two fails} -body {
    carriers::spectrum [record odd.dat 1000 {0.5 100}]
} -returnCodes error -match glob -result {*must hold a power of two}

test spectrum-missing {a missing record fails} -body {
    carriers::spectrum [file join [temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {*no such file}

test spectrum-garbled {a garbled record fails} -body {
    carriers::spectrum [makeFile "time v(out)\n0 1\n1e-9 x\n" garbled.dat]
} -returnCodes error -match glob -result {*is not a finite number}

test spectrum-column {a record without the output fails} -body {
    carriers::spectrum [makeFile "time v(outp)\n0 1\n1e-9 2\n" column.dat]
} -returnCodes error -match glob -result {*no column v(out)*}

test amplitude-between {a frequency between bins fails} -body {
    carriers::amplitude [carriers::spectrum [record between.dat 1024 {0.5 100}]] [expr {[bin 100] + 1e5}]
} -returnCodes error -match glob -result {*falls between bins}

test triple-beat-known {a beat a thousandth of its carrier reads -60 dBc} -body {
    set full [carriers::spectrum [record full.dat 1024 {0.5 100}]]
    set without [carriers::spectrum [record without.dat 1024 {0.0005 100}]]
    format %.3f [carriers::triple_beat $full $without [bin 100]]
} -result -60.000

test second-order-below {the worse beat lies below its carrier} -body {
    set full [carriers::spectrum [record below.dat 1024 {0.5 100 0.5 200 0.0005 99 0.005 199 0.0005 201}]]
    lassign [carriers::second_order $full [list [bin 100] [bin 200]] [bin 1]] frequency level
    list [expr {$frequency == [format %.6g [bin 199]]}] [format %.3f $level]
} -result {1 -40.000}

test second-order-above {the worse beat lies above its carrier} -body {
    set full [carriers::spectrum [record above.dat 1024 {0.5 100 0.5 200 0.005 101 0.0005 199 0.0005 201}]]
    lassign [carriers::second_order $full [list [bin 100] [bin 200]] [bin 1]] frequency level
    list [expr {$frequency == [format %.6g [bin 101]]}] [format %.3f $level]
} -result {1 -40.000}

test side-level {a differential 2.83 mV peak is 0 dBmV at each side} -body {
    format %.3f [carriers::side_dbmv [expr {2 * sqrt(2) * 1e-3}]]
} -result 0.000

cleanupTests
