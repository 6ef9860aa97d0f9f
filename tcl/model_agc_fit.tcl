source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] agc_hold.tcl]

namespace eval model_agc_fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command "make agc-parameters"

    # the integrator node is read as a capacitance over this band
    variable capacitance_band {10e3 1e6}
}

# The grid runs from the dump tap to the keep tap in equal steps, and the law is
# kept in dB of the gain at its first point.
proc model_agc_fit::steering {log} {
    lassign [agc_hold::grid $log] indices vagc gain
    set count [llength $vagc]
    set expected {}
    for {set k 0} {$k < $count} {incr k} {
        lappend expected $k
    }
    if {$indices ne $expected} {
        measure::fail "$log: gain points [join $indices] where 0 to [expr {$count - 1}] are needed in order of agc"
    }
    set low [lindex $vagc 0]
    set high [lindex $vagc end]
    set step [expr {($high - $low) / ($count - 1)}]
    if {!($step > 0)} {
        measure::fail "$log: the gain points span no agc range ($low to $high V)"
    }
    foreach k $indices v $vagc {
        if {abs($v - ($low + $k * $step)) > 1e-3 * $step} {
            measure::fail "$log: gain point $k at $v V is off the equal steps from $low to $high V"
        }
    }
    set law [lmap g $gain {expr {$g - [lindex $gain 0]}}]
    if {!([lindex $law end] < 0)} {
        measure::fail "$log: the gain does not fall from $low to $high V ([format %.4g [lindex $law end]] dB)"
    }
    return [dict create low_v $low high_v $high law_db $law]
}

# A squarer's current is a straight line in the output power, so the two tones
# at one end fix the set power, where the current crosses zero, and the idle
# current that it sinks at no signal.
proc model_agc_fit::square_law {log points} {
    if {[llength $points] != 2} {
        measure::fail "$log: [llength $points] detector points at one end of the window where two are needed"
    }
    lassign $points first second
    lassign $first - vagc - error_a amplitude_a
    lassign $second - vagc_b - error_b amplitude_b
    if {$vagc != $vagc_b} {
        measure::fail "$log: the two detector points of one end sit at $vagc and $vagc_b V"
    }
    if {!($amplitude_a > 0 && $amplitude_b > 0) || $amplitude_a == $amplitude_b} {
        measure::fail "$log: the detector points at $vagc V have output amplitudes $amplitude_a and $amplitude_b V"
    }
    set power_a [expr {($amplitude_a / 1e-3) ** 2}]
    set power_b [expr {($amplitude_b / 1e-3) ** 2}]
    set per_power [expr {($error_b - $error_a) / ($power_b - $power_a)}]
    if {!($per_power > 0)} {
        measure::fail "$log: at $vagc V the detector current falls as the output rises"
    }
    set idle [expr {$per_power * $power_a - $error_a}]
    if {!($idle > 0)} {
        measure::fail "$log: at $vagc V the detector would source [format %.4g [expr {-$idle}]] A at no signal"
    }
    return [list $vagc [expr {10 * log10($idle / $per_power)}] $idle]
}

# The full-gain end holds points 0 and 1, and the steep end points 2 and 3.
proc model_agc_fit::detector {log} {
    set points [agc_hold::log_lines $log agc_point 5]
    set low_points [lmap row $points {expr {[lindex $row 0] < 2 ? $row : [continue]}}]
    set high_points [lmap row $points {expr {[lindex $row 0] >= 2 ? $row : [continue]}}]
    lassign [square_law $log $low_points] low_v set_low idle_low
    lassign [square_law $log $high_points] high_v set_high idle_high
    if {!($high_v > $low_v)} {
        measure::fail "$log: the steep end at $high_v V does not lie above the full-gain end at $low_v V"
    }
    lassign [agc_hold::set_level $log $low_points] - held_level
    return [dict create AGC_DETECTOR_LOW_V $low_v AGC_SET_LOW_DBMV $set_low AGC_IDLE_LOW_A $idle_low \
        AGC_DETECTOR_HIGH_V $high_v AGC_SET_HIGH_DBMV $set_high AGC_IDLE_HIGH_A $idle_high \
        AGC_HELD_LEVEL_DBMV $held_level]
}

# The detector bench gives the current at no signal and 20 dB over the set
# level, where the squarer has run out of current.
proc model_agc_fit::limits {text source} {
    set figures [model_fit::figures $text {idle_na plus20_na} $source]
    set sink [expr {-[dict get $figures idle_na] * 1e-9}]
    set most [expr {[dict get $figures plus20_na] * 1e-9}]
    if {!($sink > 0)} {
        measure::fail "$source: the detector does not sink at no signal (idle_na [dict get $figures idle_na])"
    }
    if {!($most > 0)} {
        measure::fail "$source: the detector does not source 20 dB over its set level (plus20_na [dict get $figures plus20_na])"
    }
    return [dict create AGC_SINK_A $sink AGC_SOURCE_A $most]
}

# The string carries one current through segments of one width, so each tap sits
# at its share of the length from VSS.
proc model_agc_fit::clamps {text source tap_dump tap_keep} {
    foreach segment {0 1 2 3} {
        set found [regexp -all -inline -line -nocase \
            "^\\s*xrstring$segment\\s+\\S+\\s+\\S+\\s+\\S+\\s+rppd\\s+w=(\\S+)\\s+l=(\\S+)u\\M" $text]
        if {[llength $found] != 3} {
            measure::fail "$source: [expr {[llength $found] / 3}] resistors xrstring$segment where one is needed"
        }
        lassign $found - width($segment) length($segment)
        if {!([string is double -strict $length($segment)] && $length($segment) > 0)} {
            measure::fail "$source: xrstring$segment has the length $length($segment)u"
        }
        if {$width($segment) ne $width(0)} {
            measure::fail "$source: xrstring$segment is $width($segment) wide where xrstring0 is $width(0)"
        }
    }
    set dump [expr {$length(0) + $length(1)}]
    set keep [expr {$dump + $length(2)}]
    set whole [expr {$keep + $length(3)}]
    return [dict create AGC_LOW_V [expr {$tap_dump * $length(0) / $dump}] AGC_HIGH_V [expr {$tap_keep * $whole / $keep}]]
}

proc model_agc_fit::capacitance {path} {
    variable capacitance_band
    lassign $capacitance_band low high
    set response [agc_hold::response $path]
    set values {}
    foreach f [dict get $response frequency] db [dict get $response admittance_db] deg [dict get $response admittance_deg] {
        if {$f < $low || $f > $high} {
            continue
        }
        if {abs($deg - 90) > 10} {
            measure::fail "$path: the integrator node is not a capacitance at [format %.4g $f] Hz ([format %.3g $deg] degrees)"
        }
        lappend values [expr {10 ** ($db / 20.0) * sin($deg * acos(-1) / 180) / (2 * acos(-1) * $f)}]
    }
    if {[llength $values] < 3} {
        measure::fail "$path: [llength $values] points from [format %.4g $low] to [format %.4g $high] Hz where at least 3 are needed"
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

proc model_agc_fit::package {parameters law {note {}}} {
    variable command
    set order {
        AGC_LOW_V AGC_HIGH_V AGC_CAPACITANCE_F AGC_SINK_A AGC_SOURCE_A
        AGC_DETECTOR_LOW_V AGC_SET_LOW_DBMV AGC_IDLE_LOW_A AGC_DETECTOR_HIGH_V AGC_SET_HIGH_DBMV AGC_IDLE_HIGH_A
        AGC_STEERING_LOW_V AGC_STEERING_HIGH_V AGC_HELD_LEVEL_DBMV
    }
    set lines [list "// Generated by $command (tcl/model_agc_fit.tcl) from the agc_hold and agc_detector benches at tt. Do not edit."]
    foreach line $note {
        lappend lines "// $line"
    }
    lappend lines "package ganlux_agc_parameters;"
    foreach name $order {
        if {![dict exists $parameters $name] || ![measure::finite [dict get $parameters $name]]} {
            measure::fail "AGC parameters: $name is missing or not finite"
        }
        lappend lines "    localparam real $name = [format %.9g [dict get $parameters $name]];"
    }
    if {[llength $law] < 2} {
        measure::fail "AGC parameters: a steering law of [llength $law] points, at least two are needed"
    }
    lappend lines "    localparam integer AGC_STEERING_POINTS = [llength $law];" "" \
        "    // gain of the steered stage in dB, in equal steps of agc from AGC_STEERING_LOW_V" \
        "    function automatic real agc_steering_db(input integer point);" \
        "        case (point)"
    foreach value $law {
        if {![measure::finite $value]} {
            measure::fail "AGC parameters: the steering law holds \"$value\""
        }
    }
    for {set point 0} {$point < [llength $law] - 1} {incr point} {
        lappend lines "            $point: return [format %.6f [lindex $law $point]];"
    }
    lappend lines "            default: return [format %.6f [lindex $law end]];" "        endcase" "    endfunction" "endpackage"
    return [join $lines \n]\n
}

# parameters and steering law of a written package
proc model_agc_fit::read_package {path} {
    set text [measure::read_text $path]
    set parameters {}
    foreach {- name value} [regexp -all -inline -line {^\s*localparam (?:real|integer) (\w+) = (\S+);$} $text] {
        if {![measure::finite $value]} {
            measure::fail "$path: $name is \"$value\", not a finite number"
        }
        dict set parameters $name $value
    }
    if {![dict exists $parameters AGC_STEERING_POINTS]} {
        measure::fail "$path: no AGC_STEERING_POINTS"
    }
    set law {}
    foreach {- point value} [regexp -all -inline -line {^\s*(\d+|default): return (\S+);$} $text] {
        set expected [expr {$point eq "default" ? [dict get $parameters AGC_STEERING_POINTS] - 1 : $point}]
        if {$expected != [llength $law] || ![measure::finite $value]} {
            measure::fail "$path: the steering law's line \"$point: return $value\" is out of order or not a number"
        }
        lappend law $value
    }
    if {[llength $law] != [dict get $parameters AGC_STEERING_POINTS]} {
        measure::fail "$path: [llength $law] steering points where AGC_STEERING_POINTS is [dict get $parameters AGC_STEERING_POINTS]"
    }
    return [list $parameters $law]
}

# the model's steering and set level at one control voltage, as the model reads them
proc model_agc_fit::steering_at {parameters law control} {
    set low [dict get $parameters AGC_STEERING_LOW_V]
    set high [dict get $parameters AGC_STEERING_HIGH_V]
    set position [expr {($control - $low) / ($high - $low) * ([llength $law] - 1)}]
    if {$position <= 0} {
        return [lindex $law 0]
    }
    if {$position >= [llength $law] - 1} {
        return [lindex $law end]
    }
    set point [expr {int($position)}]
    set share [expr {$position - $point}]
    return [expr {[lindex $law $point] + $share * ([lindex $law $point+1] - [lindex $law $point])}]
}

proc model_agc_fit::set_level_at {parameters control} {
    set low [dict get $parameters AGC_DETECTOR_LOW_V]
    set high [dict get $parameters AGC_DETECTOR_HIGH_V]
    set share [expr {min(max(($control - $low) / ($high - $low), 0.0), 1.0)}]
    set set_low [dict get $parameters AGC_SET_LOW_DBMV]
    return [expr {$set_low + $share * ([dict get $parameters AGC_SET_HIGH_DBMV] - $set_low)}]
}

# The control voltage where a tone that comes out at full gain at the given level
# is brought down to the set level, found by bisection over the steering grid.
proc model_agc_fit::held_control {parameters law full_dbmv} {
    set low [dict get $parameters AGC_STEERING_LOW_V]
    set high [dict get $parameters AGC_STEERING_HIGH_V]
    set excess {apply {{parameters law full control} {
        expr {$full + [model_agc_fit::steering_at $parameters $law $control] - [model_agc_fit::set_level_at $parameters $control]}
    }}}
    if {!([{*}$excess $parameters $law $full_dbmv $low] > 0)} {
        measure::fail "held point: a tone of [format %.4g $full_dbmv] dBmV at full gain is not above the set level"
    }
    if {!([{*}$excess $parameters $law $full_dbmv $high] < 0)} {
        measure::fail "held point: a tone of [format %.4g $full_dbmv] dBmV at full gain is beyond the steering grid"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$excess $parameters $law $full_dbmv $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc model_agc_fit::fit {hold detector} {
    variable root
    set log [file join $hold run.log]
    set steering [steering $log]
    set parameters [detector $log]
    set parameters [dict merge $parameters [limits [measure::read_text [file join $detector run.log]] \
        [file join $detector run.log]]]
    set netlist [file join $root spice agc.spice]
    set parameters [dict merge $parameters [clamps [measure::read_text $netlist] $netlist \
        [dict get $steering low_v] [dict get $steering high_v]]]
    dict set parameters AGC_CAPACITANCE_F [capacitance [file join $hold agc_ac_0.dat]]
    dict set parameters AGC_STEERING_LOW_V [dict get $steering low_v]
    dict set parameters AGC_STEERING_HIGH_V [dict get $steering high_v]
    return [list $parameters [dict get $steering law_db]]
}

proc model_agc_fit::main {hold detector} {
    variable root
    lassign [fit $hold $detector] parameters law
    set commit [exec git -C $root rev-parse --short HEAD]
    set changed [string trim [exec git -C $root status --porcelain -- spice benches]]
    set note [list "Runs of commit $commit[expr {$changed eq "" ? "" : " with uncommitted changes in spice or benches"}]."]
    set path [file join $root model agc_parameters.sv]
    set channel [open $path w]
    puts -nonewline $channel [package $parameters $law $note]
    close $channel
    foreach {name value} $parameters {
        puts "$name = [format %.6g $value]"
    }
    puts "steering_db = [join [lmap value $law {format %.3f $value}]]"
    puts "written $path"
}

if {[file tail $argv0] eq "model_agc_fit.tcl"} {
    measure::main model_agc_fit.tcl {
        if {[llength $argv] != 2} {
            measure::fail "usage: tclsh tcl/model_agc_fit.tcl AGC_HOLD_RUN AGC_DETECTOR_RUN"
        }
        model_agc_fit::main {*}[lmap folder $argv {file normalize $folder}]
    }
}
