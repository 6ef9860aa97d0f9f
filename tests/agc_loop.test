package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 agc_loop.test
source [file join $root tcl agc_loop.tcl]

# The runs are generated here, not committed, to keep the committed cases small.
set cases [file join [temporaryDirectory] agc_loop_cases]
file delete -force $cases
exec [info nameofexecutable] [file join $root tests generate_cases.tcl] $cases agc_loop

proc case {name} {
    return [file join $::cases $name]
}

proc near {tolerance expected actual} {
    return [expr {abs($expected - $actual) <= $tolerance}]
}

proc figures {result names} {
    return [lmap name $names {dict get $result $name}]
}

# known settling curves

test loop-1.1 {a fall from 30 mV above settles to 1.3 V at 5 ln(50) us, at 9 mV peak} -body {
    set result [agc_loop::closed_loop [case agc_loop_falling]]
    list [near 1e-5 1.3 [dict get $result agc_v]] [near 0.05 19.56 [dict get $result settle_us]] \
        [near 0.01 19.085 [dict get $result level_dbmv]] [near 1e-9 1.33 [dict get $result start_v]] \
        [near 1e-3 0.6 [dict get $result band_mv]] [figures $result {frequency tone}]
} -result {1 1 1 1 1 {1e+06 4e-06}}

test loop-1.2 {a rise from 20 mV below settles to 1.8 V at 3 ln(50) us, at 6 mV peak} -body {
    set result [agc_loop::closed_loop [case agc_loop_rising]]
    list [near 1e-5 1.8 [dict get $result agc_v]] [near 0.1 11.74 [dict get $result settle_us]] \
        [near 0.01 15.563 [dict get $result level_dbmv]] [near 1e-9 1.78 [dict get $result start_v]] \
        [near 1e-3 0.4 [dict get $result band_mv]]
} -result {1 1 1 1 1}

test loop-1.3 {the settling time needs the period means, as the node's ripple alone is wider than the band} -body {
    set table [measure::read_table [case agc_loop_falling/agc_loop.dat]]
    set time [measure::column $table time]
    set agc [measure::column $table agc]
    list [expr {[measure::settling $time $agc 1.3 0.0006] > 49e-6}] \
        [near 0.05 19.56 [dict get [agc_loop::settle [case agc_loop_falling/agc_loop.dat] 1e6] settle_us]]
} -result {1 1}

# open-loop held point

test loop-2.1 {a 12.895 uA tone is held at 1.5 V and 19.208 dBmV on a 30 dB/V law} -body {
    set result [agc_loop::open_loop [case agc_open_known] 1e6 12.895e-6]
    list [near 1e-4 1.5 [dict get $result agc_v]] [near 1e-3 19.208 [dict get $result level_dbmv]] \
        [near 1e-6 -30 [dict get $result slope_db_per_v]]
} -result {1 1 1}

test loop-2.2 {a larger tone is held further along the window} -body {
    set small [agc_loop::open_loop [case agc_open_known] 1e6 12.895e-6]
    set large [agc_loop::open_loop [case agc_open_known] 1e6 25.79e-6]
    near 1e-3 [expr {1.5 + 20 * log10(2) / (30 + 0.4 / 0.96)}] [dict get $large agc_v]
} -result 1

test loop-2.3 {a tone that rests at full gain has no held point} -body {
    agc_loop::open_loop [case agc_open_known] 1e6 1e-6
} -returnCodes error -match glob -result {*a tone of 1 uA is not held inside the control window*}

test loop-2.4 {an open-loop run at another frequency is not compared} -body {
    agc_loop::open_loop [case agc_open_known] 5e6 12.895e-6
} -returnCodes error -match glob -result {*the tone is at 1e+06 Hz where the comparison is at 5e+06 Hz}

test loop-2.5 {an open-loop run with one end of the window fails} -body {
    agc_loop::open_loop [case agc_open_one_end] 1e6 12.895e-6
} -returnCodes error -match glob -result {*0 detector points at one end of the window where two are needed}

# differences

test loop-3.1 {the closed loop above and louder than the open loop gives positive differences} -body {
    set difference [agc_loop::compare {agc_v 1.31 level_dbmv 19.1} {agc_v 1.3 level_dbmv 18.9}]
    list [near 1e-9 10 [dict get $difference agc_mv]] [near 1e-9 0.2 [dict get $difference level_db]]
} -result {1 1}

test loop-3.2 {the same points the other way round give negative differences} -body {
    set difference [agc_loop::compare {agc_v 1.3 level_dbmv 18.9} {agc_v 1.31 level_dbmv 19.1}]
    list [near 1e-9 -10 [dict get $difference agc_mv]] [near 1e-9 -0.2 [dict get $difference level_db]]
} -result {1 1}

test loop-3.3 {a difference that rounds to zero carries no sign} -body {
    list [agc_loop::signed %.2f -0.001] [agc_loop::signed %.2f 0.03] [agc_loop::signed %.1f -1.3]
} -result {0.00 +0.03 -1.3}

# record

test loop-3.4 {a failed case is written into the record, which says how it was made} -setup {
    set saved $agc_loop::root
    set agc_loop::root [file join [temporaryDirectory] record]
    file mkdir [file join $agc_loop::root doc]
} -body {
    agc_loop::write_record "abc1234 (clean)" {signoff sim open} {} {} {{flat: the agc node has not settled}}
    set channel [open [file join $agc_loop::root doc agc_loop.rst]]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [expr {"Failures" in $lines}] [expr {"- flat: the agc node has not settled" in $lines}] \
        [expr {"Every case settled." in $lines}]
} -cleanup {
    file delete -force $agc_loop::root
    set agc_loop::root $saved
} -result {{.. Generated by make agc-loop (tcl/agc_loop.tcl) from runs at the tt corner. Do not edit.} 1 1 0}

# runs that fail

test loop-4.1 {a loop still moving over the last tenth fails} -body {
    agc_loop::closed_loop [case agc_loop_slow]
} -returnCodes error -match glob -result {*the agc node still moves by 0.559 mV over the last tenth of the run*}

test loop-4.2 {a bump inside the last tenth fails} -body {
    agc_loop::closed_loop [case agc_loop_late]
} -returnCodes error -match glob -result {*the agc node settles at 47.98 us, inside the last tenth*}

test loop-4.3 {a node outside its band at the end fails} -body {
    agc_loop::closed_loop [case agc_loop_unsettled]
} -returnCodes error -match glob -result {*the agc node has not settled*}

test loop-4.4 {a run that starts where it settles shows no settling} -body {
    agc_loop::closed_loop [case agc_loop_still]
} -returnCodes error -match glob -result {*starts at 1.5000 V, within 5 mV of where it settles*}

test loop-4.5 {a run of ten periods is too short} -body {
    agc_loop::closed_loop [case agc_loop_short]
} -returnCodes error -match glob -result {*record too short, 1e-05 s holds 10 periods*}

test loop-4.6 {an output without the tone fails} -body {
    agc_loop::closed_loop [case agc_loop_silent]
} -returnCodes error -match glob -result {*carries 1.83e-07 mV of tone*}

test loop-4.7 {a run without its record fails} -body {
    agc_loop::closed_loop [case agc_loop_no_record]
} -returnCodes error -match glob -result {*agc_loop.dat: no such file}

test loop-4.8 {a garbled record fails} -body {
    agc_loop::closed_loop [case agc_loop_garbled]
} -returnCodes error -match glob -result {*line 3: "x7" is not a finite number}

test loop-4.9 {a record without the output fails} -body {
    agc_loop::closed_loop [case agc_loop_no_difference]
} -returnCodes error -match glob -result {*no column difference*}

test loop-4.10 {a log that does not name the tone's frequency fails} -body {
    agc_loop::closed_loop [case agc_loop_no_frequency]
} -returnCodes error -match glob -result {*0 lines "agc_frequency" where one is needed}

test loop-4.11 {a missing run folder fails} -body {
    agc_loop::closed_loop [case agc_loop_absent]
} -returnCodes error -match glob -result {*run.log: no such file}

test loop-4.12 {an empty record fails} -body {
    agc_loop::settle [file join $root tests cases empty.dat] 1e6
} -returnCodes error -match glob -result {*file is empty}

file delete -force $cases
cleanupTests
