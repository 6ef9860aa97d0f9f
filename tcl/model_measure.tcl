source [file join [file dirname [info script]] tone_amplitude.tcl]
source [file join [file dirname [info script]] im3_pick.tcl]

namespace eval model_measure {}

proc model_measure::transimpedance {path frequency record} {
    lassign [tone_transimpedance $path $frequency $record] table value
    if {![measure::finite $value]} {
        measure::fail "$path: no tone at [format %.6g $frequency] Hz"
    }
    return $value
}

# differential peak of one tone at the output, in dB of a millivolt
proc model_measure::output_level {path frequency longest} {
    set table [measure::read_table $path]
    set time [measure::axis $table]
    measure::uniform_step $table $time 1e-3
    set output [measure::column $table v(out)]
    set window [expr {floor($longest * $frequency + 1e-9) / $frequency}]
    if {!($window > 0)} {
        measure::fail "$path: a window of [format %.6g $longest] s holds no period at [format %.6g $frequency] Hz"
    }
    set stop [lindex $time end]
    set start [measure::window_start $table $time $window]
    measure::require_sampling $table $time $start $frequency 4
    set level [measure::db20 [measure::tone $time $output $start $stop $frequency] 1e-3]
    if {![measure::finite $level]} {
        measure::fail "$path: no tone at [format %.6g $frequency] Hz"
    }
    return $level
}

# Points are frequency and level in dB, the first one the reference. The edge
# is the last fall through 3 dB below it, interpolated in log frequency.
proc model_measure::band_edge {points} {
    if {[llength $points] < 2} {
        measure::fail "band edge: [llength $points] points, at least two are needed"
    }
    set edge [expr {[lindex $points 0 1] - 3.0}]
    set found {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] f0 level0
        lassign [lindex $points $index] f1 level1
        if {!($f1 > $f0)} {
            measure::fail "band edge: frequencies do not rise ([format %.6g $f0] then [format %.6g $f1])"
        }
        if {$level0 >= $edge && $level1 < $edge} {
            set share [expr {($level0 - $edge) / ($level0 - $level1)}]
            set found [expr {$f0 * ($f1 / $f0) ** $share}]
        }
    }
    if {$found eq ""} {
        measure::fail "band edge: the level never falls 3 dB below [format %.4g [lindex $points 0 1]] dB up to [format %.6g [lindex $points end 0]] Hz"
    }
    return $found
}

proc model_measure::intermodulation {path} {
    lassign [im3_figures $path] table figures worse
    foreach {name value} $figures {
        if {![measure::finite $value]} {
            measure::fail "$path: $name is not finite ($value)"
        }
    }
    return [list [dict get $figures im3_dbc] [lindex $figures 3]]
}
