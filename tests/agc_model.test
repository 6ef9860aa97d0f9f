package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 agc_model.test
source [file join $root tcl agc_model.tcl]

# a level record as the model bench writes it, every 100 ns up to 500 us
proc record {name level} {
    set lines [list "time detector_v2 v(agc) i(average)"]
    for {set n 1} {$n <= 5000} {incr n} {
        set t [expr {$n * 100e-9}]
        set v2 [expr {0.5e-6 * 10 ** ([{*}$level $t] / 10.0)}]
        lappend lines [format "%.12e %.9e 1.2 2e-4" $t $v2]
    }
    return [makeFile [join $lines \n] $name]
}

# 17.6 dBmV, and from a change a departure that decays with its time constant
proc decay {at size tau t} {
    if {$t <= $at} {
        return 17.6
    }
    return [expr {17.6 + $size * exp(-($t - $at) / $tau)}]
}

proc bump {at length size t} {
    return [expr {$t > $at && $t < $at + $length ? 17.6 + $size : 17.6}]
}

proc both {first second t} {
    return [expr {[{*}$first $t] + [{*}$second $t] - 17.6}]
}

proc settle {path from to} {
    lassign [agc_model::level_table $path] time levels
    lassign [agc_model::settling $time $levels $from $to 20e-6 0.1] seconds final
    return [list [format %.1f [expr {$seconds * 1e6}]] [format %.3f $final]]
}

# 6 dB decaying in 20 us is within 0.1 dB after 20 ln(60) = 81.9 us
test settling-up {a step up settles after its time constant times ln 60} -body {
    settle [record up.dat {decay 100e-6 6.0 20e-6}] 100e-6 450e-6
} -result {81.9 17.600}

test settling-down {a step down settles in the same time} -body {
    settle [record down.dat {decay 100e-6 -6.0 20e-6}] 100e-6 450e-6
} -result {81.9 17.600}

test settling-slower {twice the time constant takes twice as long} -body {
    lassign [settle [record slower.dat {decay 100e-6 6.0 40e-6}] 100e-6 450e-6] seconds
    expr {abs($seconds - 163.8) < 1}
} -result 1

# the last exit from the band counts, whether it is the larger or the smaller
test settling-late-small {a small late excursion sets the time} -body {
    settle [record late_small.dat {both {decay 100e-6 6.0 20e-6} {bump 300e-6 1e-6 0.15}}] 100e-6 450e-6
} -result {200.9 17.600}

test settling-late-large {a large late excursion sets the time} -body {
    settle [record late_large.dat {both {bump 150e-6 1e-6 0.15} {decay 250e-6 6.0 20e-6}}] 100e-6 450e-6
} -result {231.8 17.600}

test settling-not-settled {a level still moving at the end of its stretch fails} -body {
    settle [record moving.dat {decay 100e-6 6.0 200e-6}] 100e-6 450e-6
} -returnCodes error -match glob -result {*the level still moves by 0.109 dB in the last 20 us*}

test settling-short {a stretch past the record's end fails} -body {
    settle [record short.dat {decay 100e-6 6.0 20e-6}] 100e-6 600e-6
} -returnCodes error -match glob -result {*does not hold*}

# 20 dB under the held level, back within 0.1 dB after 10 ln(200) = 53.0 us
test recovery-known {the recovery runs from the burst's end back into the band} -body {
    lassign [agc_model::level_table [record burst.dat {decay 70e-6 -20.0 10e-6}]] time levels
    lassign [agc_model::recovery $time $levels 50e-6 70e-6 450e-6 20e-6 0.1] seconds held
    list [format %.1f [expr {$seconds * 1e6}]] [format %.3f $held]
} -result {53.0 17.600}

test recovery-not-back {a level not back by the end fails} -body {
    lassign [agc_model::level_table [record stuck.dat {decay 70e-6 -20.0 1e-3}]] time levels
    agc_model::recovery $time $levels 50e-6 70e-6 450e-6 20e-6 0.1
} -returnCodes error -match glob -result {*not back within 0.1 dB*}

test recovery-short {a record without the time before the burst fails} -body {
    lassign [agc_model::level_table [record early.dat {decay 70e-6 -20.0 10e-6}]] time levels
    agc_model::recovery $time $levels 10e-6 30e-6 450e-6 20e-6 0.1
} -returnCodes error -match glob -result {*does not hold*}

test level-dark {a record where the detector reads nothing fails} -body {
    agc_model::level_table [makeFile "time detector_v2 v(agc) i(average)\n1e-7 0 1.2 2e-4\n2e-7 0 1.2 2e-4\n" dark.dat]
} -returnCodes error -match glob -result {*the detector reads no output*}

test level-garbled {a garbled record fails} -body {
    agc_model::level_table [makeFile "time detector_v2 v(agc) i(average)\n1e-7 1e-5 high 2e-4\n2e-7 1e-5 1.2 2e-4\n" garbled.dat]
} -returnCodes error -match glob -result {*is not a finite number}

test level-missing {a missing record fails} -body {
    agc_model::level_table [file join [temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {*no such file}

test compile-pole {a pole above half the record's sample rate fails} -body {
    set run [makeDirectory fast_pole]
    makeFile "package ganlux_parameters;\n    localparam real SAMPLE_S = 2e-11;\n    localparam real OUTPUT_POLE_HZ = 9e+09;\nendpackage\n" \
        ganlux_parameters.sv $run
    agc_model::compile $run [makeDirectory fast_pole_record]
} -returnCodes error -match glob -result {*OUTPUT_POLE_HZ of 9e+09 Hz lies above half the record's sample rate}

test compile-missing {a run without its fitted package fails} -body {
    agc_model::compile [makeDirectory empty_run] [makeDirectory empty_record]
} -returnCodes error -match glob -result {*ganlux_parameters.sv: no such file}

cleanupTests
