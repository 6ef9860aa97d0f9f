package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 model_agc_fit.test
source [file join $root tcl model_agc_fit.tcl]

set pi [expr {acos(-1)}]

# held-point log lines, as the bench echoes them
proc hold_log {name lines} {
    return [makeFile [join [concat {"Circuit: ganlux AGC held points"} $lines {"ngspice-45 done"}] \n] $name]
}

set grid {
    "agc_grid 0 1.0 1000"
    "agc_grid 1 1.25 900"
    "agc_grid 2 1.5 500"
    "agc_grid 3 1.75 100"
    "agc_grid 4 2.0 10"
}

# A squarer of 160 nA idle and a set level of 17.6 dBmV at the full-gain end,
# 150 nA and 17.8 dBmV at the steep end.
proc point {k vagc idle set amplitude} {
    set power [expr {($amplitude / 1e-3) ** 2}]
    set error [expr {$idle * ($power / 10 ** ($set / 10.0) - 1)}]
    return [format "agc_point %d %s 2.0e-06 %.9e %.9e" $k $vagc $error $amplitude]
}
set points [list [point 0 1.0 160e-9 17.6 7.7e-3] [point 1 1.0 160e-9 17.6 8.6e-3] \
    [point 2 1.75 150e-9 17.8 7.7e-3] [point 3 1.75 150e-9 17.8 8.6e-3]]

test steering-known {the law is the grid's gain in dB of its first point} -body {
    set law [model_agc_fit::steering [hold_log grid.log $grid]]
    list [dict get $law low_v] [dict get $law high_v] [lmap value [dict get $law law_db] {format %.3f $value}]
} -result {1.0 2.0 {0.000 -0.915 -6.021 -20.000 -40.000}}

test steering-order {grid lines in any order give the same law} -body {
    set law [model_agc_fit::steering [hold_log shuffled.log [lreverse $grid]]]
    lmap value [dict get $law law_db] {format %.3f $value}
} -result {0.000 -0.915 -6.021 -20.000 -40.000}

test steering-uneven {a grid off its equal steps fails} -body {
    model_agc_fit::steering [hold_log uneven.log [lreplace $grid 2 2 "agc_grid 2 1.55 500"]]
} -returnCodes error -match glob -result {*gain point 2 at 1.55 V is off the equal steps*}

test steering-rising {a gain that rises over the grid fails} -body {
    model_agc_fit::steering [hold_log rising.log [lmap line $grid {
        lassign $line tag k vagc ohm
        list $tag $k $vagc [expr {10000.0 / $ohm}]
    }]]
} -returnCodes error -match glob -result {*the gain does not fall*}

test steering-missing-point {a grid without one of its points fails} -body {
    model_agc_fit::steering [hold_log gap.log [lreplace $grid 1 1]]
} -returnCodes error -match glob -result {*gain points 0 2 3 4 where 0 to 3 are needed*}

test steering-garbled {a garbled grid line fails} -body {
    model_agc_fit::steering [hold_log garbled.log [lreplace $grid 3 3 "agc_grid 3 1.75 nan"]]
} -returnCodes error -match glob -result {*not a finite number*}

test steering-absent {a log with no grid fails} -body {
    model_agc_fit::steering [hold_log empty.log {}]
} -returnCodes error -match glob -result {*0 gain points*}

test steering-no-file {a missing log fails} -body {
    model_agc_fit::steering [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result {*no such file}

test detector-known {each end gives its set level and idle current} -body {
    set figures [model_agc_fit::detector [hold_log points.log $points]]
    lmap name {AGC_DETECTOR_LOW_V AGC_SET_LOW_DBMV AGC_IDLE_LOW_A AGC_DETECTOR_HIGH_V AGC_SET_HIGH_DBMV AGC_IDLE_HIGH_A} {
        format %.6g [dict get $figures $name]
    }
} -result {1 17.6 1.6e-07 1.75 17.8 1.5e-07}

# The bench's own level is the zero of a line in dB through the two points, a
# few hundredths of a dB from the square law's.
test detector-held-level {the transistors' held level is the bench's zero at full gain} -body {
    set figures [model_agc_fit::detector [hold_log points_level.log $points]]
    expr {abs([dict get $figures AGC_HELD_LEVEL_DBMV] - 17.6) < 0.05}
} -result 1

test detector-order {points in either order give the same ends} -body {
    set figures [model_agc_fit::detector [hold_log reversed.log [lreverse $points]]]
    lmap name {AGC_SET_LOW_DBMV AGC_SET_HIGH_DBMV} {format %.6g [dict get $figures $name]}
} -result {17.6 17.8}

test detector-three-points {an end with three points fails} -body {
    model_agc_fit::detector [hold_log three.log [linsert $points 1 [point 1 1.0 160e-9 17.6 9.6e-3]]]
} -returnCodes error -match glob -result {*3 detector points at one end*}

test detector-two-places {two points of one end at different control voltages fail} -body {
    model_agc_fit::detector [hold_log apart.log [lreplace $points 1 1 [point 1 1.1 160e-9 17.6 8.6e-3]]]
} -returnCodes error -match glob -result {*sit at 1.0 and 1.1 V}

test detector-falling {a detector whose current falls with the output fails} -body {
    set falling [lmap line $points {
        lassign $line tag k vagc tone error amplitude
        list $tag $k $vagc $tone [expr {-$error}] $amplitude
    }]
    model_agc_fit::detector [hold_log falling.log $falling]
} -returnCodes error -match glob -result {*the detector current falls as the output rises}

test detector-no-steep-end {a run without the steep end fails} -body {
    model_agc_fit::detector [hold_log flat_only.log [lrange $points 0 1]]
} -returnCodes error -match glob -result {*0 detector points at one end*}

test detector-garbled {a garbled point fails} -body {
    model_agc_fit::detector [hold_log garbled_points.log [lreplace $points 2 2 "agc_point 2 1.75 2e-06 oops 0.0077"]]
} -returnCodes error -match glob -result {*not a finite number*}

test limits-known {the sink and source currents come from the detector bench} -body {
    set limits [model_agc_fit::limits "zero_mv = 7.59\nidle_na = -134.4\nplus20_na = 3608.9\n" bench]
    list [format %.4g [dict get $limits AGC_SINK_A]] [format %.5g [dict get $limits AGC_SOURCE_A]]
} -result {1.344e-07 3.6089e-06}

test limits-swapped {a detector that sources at no signal fails} -body {
    model_agc_fit::limits "idle_na = 134.4\nplus20_na = 3608.9\n" bench
} -returnCodes error -match glob -result {*does not sink at no signal*}

test limits-missing {a bench without the figure at 20 dB fails} -body {
    model_agc_fit::limits "idle_na = -134.4\n" bench
} -returnCodes error -match glob -result {*no figure plus20_na}

set string_lines {
    "xrstring3 taph tapkeep VSS rppd w=0.5u l=143u               $ high clamp"
    "xrstring2 tapkeep tapdump VSS rppd w=0.5u l=228u"
    "xrstring1 tapdump tapl VSS rppd w=0.5u l=171u"
    "xrstring0 tapl VSS VSS rppd w=0.5u l=114u"
}

test clamps-known {the clamps sit at their share of the string's length} -body {
    set clamps [model_agc_fit::clamps [join $string_lines \n] agc.spice 1.0 1.8]
    list [format %.5f [dict get $clamps AGC_LOW_V]] [format %.5f [dict get $clamps AGC_HIGH_V]]
} -result {0.40000 2.30175}

test clamps-missing {a string without one of its segments fails} -body {
    model_agc_fit::clamps [join [lrange $string_lines 0 2] \n] agc.spice 1.0 1.8
} -returnCodes error -match glob -result {*0 resistors xrstring0*}

test clamps-width {a segment of another width fails} -body {
    model_agc_fit::clamps [join [lreplace $string_lines 1 1 "xrstring2 tapkeep tapdump VSS rppd w=1u l=228u"] \n] agc.spice 1.0 1.8
} -returnCodes error -match glob -result {*xrstring2 is 1u wide*}

# integrator node records as the bench writes them
proc admittance {name formula} {
    set lines [list "frequency admittance_db admittance_deg keep_db keep_deg dump_db dump_deg"]
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {10 ** ($k / 10.0)}]
        lassign [{*}$formula $f] db deg
        lappend lines [format "%.9e %.9e %.9e -50 0 7 0" $f $db $deg]
    }
    return [makeFile [join $lines \n] $name]
}

proc capacitor {c f} {
    return [list [expr {20 * log10(2 * $::pi * $f * $c)}] 90.0]
}

# 400 MOhm beside the capacitor, a corner of 14 Hz
proc leaky {c f} {
    set g [expr {1 / 400e6}]
    set b [expr {2 * $::pi * $f * $c}]
    return [list [expr {20 * log10(hypot($g, $b))}] [expr {atan2($b, $g) * 180 / $::pi}]]
}

proc resistor {f} {
    return [list [expr {20 * log10(1e-6)}] 0.0]
}

test capacitance-known {the integrator node reads as its capacitance} -body {
    format %.4g [model_agc_fit::capacitance [admittance cap.dat {capacitor 29.2e-12}]]
} -result 2.92e-11

test capacitance-leaky {the detector's output resistance does not change it} -body {
    format %.4g [model_agc_fit::capacitance [admittance leaky.dat {leaky 29.2e-12}]]
} -result 2.92e-11

test capacitance-resistive {a node that is no capacitance fails} -body {
    model_agc_fit::capacitance [admittance resistive.dat resistor]
} -returnCodes error -match glob -result {*is not a capacitance*}

test capacitance-garbled {a garbled record fails} -body {
    set text [measure::read_text [admittance good.dat {capacitor 29.2e-12}]]
    model_agc_fit::capacitance [makeFile [string map {" 9.000000000e+01 " " ninety "} $text] garbled.dat]
} -returnCodes error -match glob -result {*is not a finite number}

test capacitance-short {a record without the band fails} -body {
    set lines [lrange [split [measure::read_text [admittance all.dat {capacitor 29.2e-12}]] \n] 0 30]
    model_agc_fit::capacitance [makeFile [join $lines \n] low_band.dat]
} -returnCodes error -match glob -result {*0 points from 1e+04 to 1e+06 Hz*}

set parameters [dict create AGC_LOW_V 0.4 AGC_HIGH_V 2.4 AGC_CAPACITANCE_F 29.2e-12 AGC_SINK_A 0.13e-6 \
    AGC_SOURCE_A 3.6e-6 AGC_DETECTOR_LOW_V 1.0 AGC_SET_LOW_DBMV 17.6 AGC_IDLE_LOW_A 0.16e-6 \
    AGC_DETECTOR_HIGH_V 2.0 AGC_SET_HIGH_DBMV 18.6 AGC_IDLE_HIGH_A 0.16e-6 \
    AGC_STEERING_LOW_V 1.0 AGC_STEERING_HIGH_V 2.0 AGC_HELD_LEVEL_DBMV 17.6]
set law {0 -4 -8 -12 -16 -20 -24}

test package-header {the package says that it is generated and by what} -body {
    lindex [split [model_agc_fit::package $parameters $law] \n] 0
} -match glob -result {// Generated by make agc-parameters (tcl/model_agc_fit.tcl)*Do not edit.}

test package-round-trip {a written package reads back} -body {
    set path [makeFile [model_agc_fit::package $parameters $law {"a note"}] round.sv]
    lassign [model_agc_fit::read_package $path] read read_law
    list [dict get $read AGC_SET_HIGH_DBMV] [dict get $read AGC_STEERING_POINTS] $read_law
} -result {18.6 7 {0.000000 -4.000000 -8.000000 -12.000000 -16.000000 -20.000000 -24.000000}}

test package-missing {a package without one of its parameters fails} -body {
    model_agc_fit::package [dict remove $parameters AGC_SINK_A] $law
} -returnCodes error -match glob -result {*AGC_SINK_A is missing or not finite}

test package-garbled-law {a steering law with no number fails} -body {
    model_agc_fit::package $parameters {0 -4 x}
} -returnCodes error -match glob -result {*the steering law holds "x"}

test package-read-garbled {a package whose law lost a line fails} -body {
    set text [model_agc_fit::package $parameters $law]
    regsub -line {^\s*3: return .*$} $text {} text
    model_agc_fit::read_package [makeFile $text lost.sv]
} -returnCodes error -match glob -result {*out of order*}

# 10 dB over the set level at full gain is held where 24 dB/V less the 1 dB/V
# rise of the set level takes 10 dB off.
test held-control-known {the held point solves the steering law against the set level} -body {
    format %.5f [model_agc_fit::held_control $parameters $law 27.6]
} -result 1.40000

test held-control-low {a tone under the set level at full gain has no held point} -body {
    model_agc_fit::held_control $parameters $law 17.0
} -returnCodes error -match glob -result {*is not above the set level}

test held-control-high {a tone beyond the steering grid has no held point} -body {
    model_agc_fit::held_control $parameters $law 50.0
} -returnCodes error -match glob -result {*beyond the steering grid}

cleanupTests
