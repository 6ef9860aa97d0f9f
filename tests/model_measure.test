package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 model_measure.test
source [file join $root tcl model_measure.tcl]

set pi [expr {acos(-1)}]

# a model record, 20 ps samples
proc record {name samples voltage current} {
    set lines [list "time v(out) i(photo) v(outp) v(outn) i(servo)"]
    for {set n 0} {$n < $samples} {incr n} {
        set t [expr {$n * 20e-12}]
        set v [{*}$voltage $t]
        lappend lines [format "%.12e %.9e %.9e %.9e %.9e 0" $t $v [{*}$current $t] [expr {0.5 * $v}] [expr {-0.5 * $v}]]
    }
    return [makeFile [join $lines \n] $name]
}

proc tone {amplitude frequency t} {
    return [expr {$amplitude * sin(2 * $::pi * $frequency * $t + 0.3)}]
}

proc tones {pairs t} {
    set sum 0.0
    foreach {amplitude frequency} $pairs {
        set sum [expr {$sum + [tone $amplitude $frequency $t]}]
    }
    return $sum
}

proc nothing {t} {
    return 0.0
}

test transimpedance-known {2 kOhm at 100 MHz reads 66.02 dBOhm} -body {
    set path [record tz.dat 5000 {tone 0.04 100e6} {tone 20e-6 100e6}]
    format %.3f [model_measure::transimpedance $path 100e6 99e-9]
} -result 66.021

test transimpedance-frequency {a tone at another frequency is not read} -body {
    set path [record other.dat 5000 {tone 0.04 200e6} {tone 20e-6 100e6}]
    expr {[model_measure::transimpedance $path 100e6 99e-9] < 20}
} -result 1

test transimpedance-no-drive {a record with no drive fails} -body {
    model_measure::transimpedance [record dark.dat 2000 {tone 0.04 100e6} nothing] 100e6 39e-9
} -returnCodes error -match glob -result {*no tone at 1e+08 Hz}

test transimpedance-short {a record shorter than its window fails} -body {
    model_measure::transimpedance [record short.dat 200 {tone 0.04 100e6} {tone 20e-6 100e6}] 100e6 99e-9
} -returnCodes error -match glob -result {*record too short*}

test transimpedance-missing {a missing record fails} -body {
    model_measure::transimpedance [file join [temporaryDirectory] absent.dat] 100e6 99e-9
} -returnCodes error -match glob -result {*no such file}

test transimpedance-garbled {a garbled record fails} -body {
    model_measure::transimpedance [makeFile "time v(out) i(photo)\n0 1 x\n" garbled.dat] 100e6 99e-9
} -returnCodes error -match glob -result {*is not a finite number}

test band-edge-known {the edge lies halfway in log frequency} -body {
    format %.6g [model_measure::band_edge {{1e8 70.0} {1e9 68.0} {2e9 66.0} {4e9 60.0}}]
} -result 1.41421e+09

test band-edge-last {the last fall through the edge counts} -body {
    format %.6g [model_measure::band_edge {{1e8 70.0} {1e9 66.0} {2e9 68.0} {4e9 66.0} {8e9 60.0}}]
} -result 2.82843e+09

test band-edge-never {a level that never falls 3 dB fails} -body {
    model_measure::band_edge {{1e8 70.0} {1e9 68.0} {2e9 67.5}}
} -returnCodes error -match glob -result {band edge: the level never falls*}

test band-edge-order {frequencies out of order fail} -body {
    model_measure::band_edge {{1e8 70.0} {2e9 66.0} {1e9 68.0}}
} -returnCodes error -match glob -result {band edge: frequencies do not rise*}

test intermodulation-low-worse {the product at 490 MHz is the worse} -body {
    set path [record low.dat 10001 {tones {0.0775 500e6 0.0775 510e6 7.75e-5 490e6 2.45e-5 520e6}} nothing]
    lassign [model_measure::intermodulation $path] im3 pout
    list [format %.2f $im3] [format %.2f $pout]
} -result {-60.00 -20.00}

test intermodulation-high-worse {the product at 520 MHz is the worse} -body {
    set path [record high.dat 10001 {tones {0.0775 500e6 0.0775 510e6 2.45e-5 490e6 7.75e-5 520e6}} nothing]
    lassign [model_measure::intermodulation $path] im3 pout
    format %.2f $im3
} -result -60.00

test intermodulation-silent {a record with no tones fails} -body {
    model_measure::intermodulation [record silent.dat 10001 nothing nothing]
} -returnCodes error -match glob -result {*is not finite*}

# 7.7 mV of differential peak is 17.73 dBmV, twice it 6.02 dB more
test output-level-known {the output level is the tone's peak in dB of a millivolt} -body {
    set small [record level_small.dat 6000 {tone 7.7e-3 100e6} nothing]
    set large [record level_large.dat 6000 {tone 15.4e-3 100e6} nothing]
    list [format %.3f [model_measure::output_level $small 100e6 99e-9]] \
        [format %.3f [model_measure::output_level $large 100e6 99e-9]]
} -result {17.730 23.750}

test output-level-frequency {a tone at another frequency is not read} -body {
    set path [record level_other.dat 6000 {tone 7.7e-3 200e6} nothing]
    expr {[model_measure::output_level $path 100e6 99e-9] < -40}
} -result 1

test output-level-silent {a silent output fails} -body {
    model_measure::output_level [record level_silent.dat 6000 nothing nothing] 100e6 99e-9
} -returnCodes error -match glob -result {*no tone at 1e+08 Hz}

test output-level-short {a record shorter than its window fails} -body {
    model_measure::output_level [record level_short.dat 200 {tone 7.7e-3 100e6} nothing] 100e6 99e-9
} -returnCodes error -match glob -result {*record too short*}

test output-level-column {a record without the output fails} -body {
    model_measure::output_level [makeFile "time v(a)\n0 0\n1e-9 1\n" level_column.dat] 100e6 99e-9
} -returnCodes error -match glob -result {*no column v(out)*}

cleanupTests
