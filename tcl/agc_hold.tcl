source [file join [file dirname [info script]] measure.tcl]

namespace eval agc_hold {
    # the hold range of tones at 100 MHz, amperes
    variable range {2.5e-6 25e-6}
    variable tones 41
}

proc agc_hold::log_lines {path tag count} {
    set rows {}
    foreach line [split [measure::read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $tag} {
            continue
        }
        if {[llength $fields] != $count + 1} {
            measure::fail "$path: \"$line\" holds [expr {[llength $fields] - 1}] values where $tag takes $count"
        }
        set values [lrange $fields 1 end]
        foreach value $values {
            if {![measure::finite $value]} {
                measure::fail "$path: \"$line\" holds \"$value\", not a finite number"
            }
        }
        lappend rows $values
    }
    return $rows
}

# The set level at one end is where the error crosses zero between a tone near it
# and one about a dB above, both in dB of a millivolt.
proc agc_hold::set_level {path points} {
    if {[llength $points] != 2} {
        measure::fail "$path: [llength $points] detector points at one end of the window where two are needed"
    }
    lassign $points first second
    lassign $first - vagc - error_a amplitude_a
    lassign $second - vagc_b - error_b amplitude_b
    if {$vagc != $vagc_b} {
        measure::fail "$path: the two detector points of one end sit at $vagc and $vagc_b V"
    }
    set level_a [measure::db20 $amplitude_a 1e-3]
    set level_b [measure::db20 $amplitude_b 1e-3]
    if {![measure::finite $level_a] || ![measure::finite $level_b] || $level_a == $level_b} {
        measure::fail "$path: the detector points at $vagc V have output levels $amplitude_a and $amplitude_b V"
    }
    set slope [expr {($error_b - $error_a) / ($level_b - $level_a)}]
    if {!($slope > 0)} {
        measure::fail "$path: at $vagc V the detector error falls as the output rises ([format %.4g $slope] A/dB)"
    }
    return [list $vagc [expr {$level_a - $error_a / $slope}] $slope]
}

proc agc_hold::grid {path} {
    set rows [lsort -real -index 1 [log_lines $path agc_grid 3]]
    if {[llength $rows] < 2} {
        measure::fail "$path: [llength $rows] gain points over the window where at least two are needed"
    }
    set vagc {}
    set gain {}
    foreach row $rows {
        lassign $row index value ohm
        if {!($ohm > 0)} {
            measure::fail "$path: gain point $index at $value V has no gain ($ohm Ohm)"
        }
        lappend vagc $value
        lappend gain [expr {20 * log10($ohm)}]
    }
    return [list [lmap row $rows {expr {int([lindex $row 0])}}] $vagc $gain]
}

# Below the window the loop rests at full gain under its set level, and past it the
# output rises with the tone, so either end is the level there.
proc agc_hold::held {tone vagc gain low high} {
    lassign $low low_vagc low_level
    lassign $high high_vagc high_level
    set previous {}
    foreach v $vagc g $gain {
        set target [expr {$low_level + ($high_level - $low_level) * ($v - $low_vagc) / ($high_vagc - $low_vagc)}]
        set excess [expr {20 * log10($tone / 1e-3) + $g - $target}]
        if {[llength $previous] == 0} {
            if {$excess <= 0} {
                return [list [expr {$target + $excess}] {}]
            }
        } elseif {$excess <= 0} {
            lassign $previous v0 excess0 target0
            set share [expr {$excess0 / ($excess0 - $excess)}]
            set at [expr {$v0 + $share * ($v - $v0)}]
            return [list [expr {$target0 + $share * ($target - $target0)}] $at]
        }
        set previous [list $v $excess $target]
    }
    return [list [expr {$target + $excess}] {}]
}

proc agc_hold::response {path} {
    set table [measure::read_table $path]
    measure::require_rows $table 10
    set result {}
    foreach name {frequency admittance_db admittance_deg keep_db keep_deg dump_db dump_deg} {
        dict set result $name [measure::column $table $name]
    }
    return $result
}

# The loop gain is the detector's slope times the steering slope, through the
# steering line's own response, over the integrator node's admittance.
proc agc_hold::margin {response gain_per_volt} {
    set frequency [dict get $response frequency]
    set keep [lindex [dict get $response keep_db] 0]
    set dump [lindex [dict get $response dump_db] 0]
    set line [expr {$keep > $dump ? "keep" : "dump"}]
    set line_db [dict get $response ${line}_db]
    set line_deg [dict get $response ${line}_deg]
    set line_db0 [lindex $line_db 0]
    set line_deg0 [lindex $line_deg 0]
    set previous {}
    foreach f $frequency ydb [dict get $response admittance_db] ydeg [dict get $response admittance_deg] \
            mdb $line_db mdeg $line_deg {
        set loop_db [expr {20 * log10($gain_per_volt) + $mdb - $line_db0 - $ydb}]
        set loop_deg [expr {$mdeg - $line_deg0 - $ydeg}]
        if {[llength $previous] == 0} {
            if {$loop_db <= 0} {
                measure::fail "the loop gain is below unity from the sweep's first point at [format %.4g $f] Hz"
            }
        } elseif {$loop_db <= 0} {
            lassign $previous f0 db0 deg0
            set share [expr {$db0 / ($db0 - $loop_db)}]
            set crossover [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
            set phase [expr {$deg0 + $share * ($loop_deg - $deg0)}]
            set phase [expr {$phase - 360 * round($phase / 360.0)}]
            return [list [expr {$crossover / 1e3}] [expr {180 + $phase}]]
        }
        set previous [list $f $loop_db $loop_deg]
    }
    measure::fail "the loop gain stays above unity to the sweep's last point"
}

proc agc_hold::figures {folder} {
    variable range
    variable tones

    set log [file join $folder run.log]
    set points [log_lines $log agc_point 5]
    set low_points [lmap row $points {expr {[lindex $row 0] < 2 ? $row : [continue]}}]
    set low [set_level $log $low_points]
    set figures [list level_dbmv [lindex $low 1]]
    set high_points [lmap row $points {expr {[lindex $row 0] >= 2 ? $row : [continue]}}]
    if {[llength $high_points] == 0} {
        return [list $figures {}]
    }
    set high [set_level $log $high_points]
    lassign [grid $log] indices vagc gain

    # held level over the hold range
    lassign $range first last
    set levels {}
    set regulated {}
    for {set step 0} {$step < $tones} {incr step} {
        set tone [expr {$first * ($last / $first) ** ($step / double($tones - 1))}]
        lassign [held $tone $vagc $gain $low $high] level at
        lappend levels $level
        if {$at ne ""} {
            lappend regulated [list $tone $at]
        }
    }
    lappend figures hold_db [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    if {[llength $regulated] == 0} {
        measure::fail "$log: no tone from [format %.3g $first] to [format %.3g $last] A is held inside the window"
    }

    # loop at the flat and the steep end of the held range
    foreach {name entry} [list flat [lindex $regulated 0] steep [lindex $regulated end]] {
        lassign $entry tone at
        set index [expr {min(max([lsearch -bisect -real $vagc $at], 0), [llength $vagc] - 2)}]
        set slope [expr {abs(([lindex $gain $index+1] - [lindex $gain $index]) / ([lindex $vagc $index+1] - [lindex $vagc $index]))}]
        set share [expr {($at - [lindex $low 0]) / ([lindex $high 0] - [lindex $low 0])}]
        set detector [expr {[lindex $low 2] + $share * ([lindex $high 2] - [lindex $low 2])}]

        # The record is the one at the nearer end of the detector points, and a missing
        # one must fail rather than fall back on the other end's.
        set end [expr {abs($at - [lindex $low 0]) <= abs([lindex $high 0] - $at) ? [lindex $low 0] : [lindex $high 0]}]
        set position [lsearch -exact -real $vagc $end]
        if {$position < 0} {
            measure::fail "$log: no gain point at $end V, where detector points sit"
        }
        set response [response [file join $folder agc_ac_[lindex $indices $position].dat]]
        if {[catch {margin $response [expr {$detector * $slope}]} result options]} {
            measure::fail "$log: at the $name end ([format %.4g $at] V): $result"
        }
        lassign $result crossover phase
        lappend figures crossover_${name}_khz $crossover margin_${name}_deg $phase
        puts stderr [format "agc_hold.tcl: %s end %.3g uA held at %.4g V, %.3g dB/V, %.3g nA/dB" \
            $name [expr {$tone * 1e6}] $at $slope [expr {$detector * 1e9}]]
    }
    return [list $figures $levels]
}

proc agc_hold::main {folder} {
    lassign [figures $folder] figures
    measure::report [dict create path [file join $folder run.log]] $figures
}

if {[file tail $argv0] eq "agc_hold.tcl"} {
    measure::main agc_hold.tcl {
        if {[llength $argv] > 1} {
            measure::fail "expected at most one run folder, got [llength $argv]: $argv"
        }
        if {[llength $argv] == 1} {
            set folder [lindex $argv 0]
        } else {
            set folder [file dirname [measure::data_path run.log {}]]
        }
        agc_hold::main $folder
    }
}
