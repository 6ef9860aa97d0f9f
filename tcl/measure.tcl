namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} bounded]} {
        return 0
    }
    return $bounded
}

proc measure::main {script body} {
    if {[catch {uplevel 1 $body} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
            set message "internal error: $message\n[dict get $options -errorinfo]"
        }
        puts stderr "$script: $message"
        exit 1
    }
}

proc measure::data_path {name arguments} {
    if {[llength $arguments] > 1} {
        fail "expected at most one file argument, got [llength $arguments]: $arguments"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set and no file was given, so $name cannot be found"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc measure::read_text {path} {
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc measure::read_table {path} {
    variable number_pattern

    set text [read_text $path]
    if {[string trim $text] eq ""} {
        fail "$path: file is empty"
    }

    # header then rows
    set names {}
    set rows {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            foreach field $fields {
                if {[regexp $number_pattern $field]} {
                    fail "$path: line $number: expected a header of vector names, found the number $field"
                }
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path: line $number: [llength $fields] fields where the header names [llength $names] ([join $names])"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field] || ![finite [scan $field %g]]} {
                fail "$path: line $number: \"[string range $field 0 39]\" is not a finite number"
            }
        }
        lappend rows $fields
        lappend lines $number
    }
    if {[llength $rows] == 0} {
        fail "$path: no data rows after the header"
    }

    # one list a column
    set columns {}
    for {set index 0} {$index < [llength $names]} {incr index} {
        lappend columns [lmap row $rows {scan [lindex $row $index] %g}]
    }
    return [dict create path $path names $names columns $columns lines $lines]
}

proc measure::column {table name} {
    set index [lsearch -exact -nocase [dict get $table names] $name]
    if {$index < 0} {
        fail "[dict get $table path]: no column $name (the header holds [join [dict get $table names]])"
    }
    return [lindex [dict get $table columns] $index]
}

proc measure::require_columns {table count} {
    set names [dict get $table names]
    if {[llength $names] < $count} {
        fail "[dict get $table path]: the header holds only [join $names] where $count columns are needed"
    }
}

proc measure::require_rows {table count} {
    set rows [llength [dict get $table lines]]
    if {$rows < $count} {
        fail "[dict get $table path]: record too short, $rows rows where at least $count are needed"
    }
}

# Pass strict 0 where the simulator may print two equal time points, as it can
# near a breakpoint once times are rounded to ten digits.
proc measure::axis {table {strict 1}} {
    set name [lindex [dict get $table names] 0]
    set values [lindex [dict get $table columns] 0]
    set lines [dict get $table lines]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set previous [lindex $values $index-1]
        set value [lindex $values $index]
        if {$value < $previous || ($strict && $value == $previous)} {
            fail "[dict get $table path]: line [lindex $lines $index]: $name is not increasing ([format %.6g $previous] then [format %.6g $value])"
        }
    }
    return $values
}

proc measure::uniform_step {table axis tolerance} {
    set count [llength $axis]
    if {$count < 2} {
        fail "[dict get $table path]: record too short, one row cannot give a step"
    }
    set step [expr {([lindex $axis end] - [lindex $axis 0]) / ($count - 1)}]
    set lines [dict get $table lines]
    for {set index 1} {$index < $count} {incr index} {
        set interval [expr {[lindex $axis $index] - [lindex $axis $index-1]}]
        if {abs($interval - $step) > $tolerance * $step} {
            fail "[dict get $table path]: line [lindex $lines $index]: step [format %.6g $interval] is not uniform (mean step [format %.6g $step], tolerance $tolerance)"
        }
    }
    return $step
}

proc measure::require_whole_periods {window frequencies} {
    foreach frequency $frequencies {
        set periods [expr {$window * $frequency}]
        if {abs($periods - round($periods)) > 1e-6} {
            measure::fail "window [format %.6g $window] s holds no whole number of periods at [format %.6g $frequency] Hz"
        }
    }
}

# power of each tone at each output side, as a list of pout_dbm figures
proc measure::side_powers {time sides start stop tones load} {
    set figures {}
    foreach side $sides {
        foreach frequency $tones {
            lappend figures pout_dbm [measure::dbm [measure::tone $time $side $start $stop $frequency] $load]
        }
    }
    return $figures
}

proc measure::window_start {table axis length} {
    set span [expr {[lindex $axis end] - [lindex $axis 0]}]
    if {$span < $length * (1 - 1e-9)} {
        fail "[dict get $table path]: record too short, it spans [format %.6g $span] where the window needs [format %.6g $length]"
    }
    return [expr {max([lindex $axis 0], [lindex $axis end] - $length)}]
}

proc measure::require_sampling {table axis start frequency minimum} {
    set first [expr {max(0, [lsearch -bisect -real $axis $start])}]
    set widest 0.0
    for {set index [expr {$first + 1}]} {$index < [llength $axis]} {incr index} {
        set widest [expr {max($widest, [lindex $axis $index] - [lindex $axis $index-1])}]
    }
    if {$widest * $frequency * $minimum > 1} {
        fail "[dict get $table path]: record too coarse, a step of [format %.6g $widest] gives fewer than $minimum samples a period at [format %.6g $frequency]"
    }
}

proc measure::interpolate {x y at} {
    set index [lsearch -bisect -real $x $at]
    set index [expr {min(max($index, 0), [llength $x] - 2)}]
    set x0 [lindex $x $index]
    set x1 [lindex $x $index+1]
    set y0 [lindex $y $index]
    set y1 [lindex $y $index+1]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
}

proc measure::clip {x y low high} {
    set clipped_x [list $low]
    set clipped_y [list [interpolate $x $y $low]]
    foreach xi $x yi $y {
        if {$xi > $low && $xi < $high} {
            lappend clipped_x $xi
            lappend clipped_y $yi
        }
    }
    lappend clipped_x $high
    lappend clipped_y [interpolate $x $y $high]
    return [list $clipped_x $clipped_y]
}

proc measure::trapezoid {x y} {
    set sum 0.0
    for {set index 1} {$index < [llength $x]} {incr index} {
        set sum [expr {$sum + 0.5 * ([lindex $y $index] + [lindex $y $index-1]) * ([lindex $x $index] - [lindex $x $index-1])}]
    }
    return $sum
}

proc measure::integral {x y low high} {
    lassign [clip $x $y $low $high] window_x window_y
    return [trapezoid $window_x $window_y]
}

proc measure::mean {x y low high} {
    return [expr {[integral $x $y $low $high] / ($high - $low)}]
}

# The trapezoid rule over a whole number of periods of uniform samples is exactly
# the single-bin DFT, and it stays accurate when the window edge falls between samples.
proc measure::tone {times values start stop frequency} {
    lassign [clip $times $values $start $stop] window_times window_values
    set omega [expr {2 * acos(-1) * $frequency}]
    set real [lmap t $window_times v $window_values {expr {$v * cos($omega * $t)}}]
    set imaginary [lmap t $window_times v $window_values {expr {$v * sin($omega * $t)}}]
    set length [expr {$stop - $start}]
    return [expr {2 / $length * hypot([trapezoid $window_times $real], [trapezoid $window_times $imaginary])}]
}

proc measure::worst {pairs} {
    set best {}
    foreach {label value} $pairs {
        if {[llength $best] == 0 || $value > [lindex $best 1]} {
            set best [list $label $value]
        }
    }
    return $best
}

proc measure::db20 {numerator denominator} {
    if {!($numerator > 0 && $denominator > 0)} {
        return NaN
    }
    return [expr {20 * log10($numerator / $denominator)}]
}

proc measure::dbm {amplitude load} {
    if {!($amplitude > 0)} {
        return NaN
    }
    return [expr {10 * log10($amplitude ** 2 / 2 / $load / 1e-3)}]
}

# An empty result means the last sample lies outside the band, and the caller
# must fail on it because the record ends before the column settles.
proc measure::settling {times values final tolerance} {
    # last sample outside the band
    set last -1
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $tolerance} {
            set last $index
            break
        }
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $values] - 1} {
        return {}
    }

    # crossing of the band edge
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set v0 [lindex $values $last]
    set v1 [lindex $values $last+1]
    set edge [expr {$v0 > $final ? $final + $tolerance : $final - $tolerance}]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

proc measure::report {table figures} {
    foreach {name value} $figures {
        if {![finite $value]} {
            fail "[dict get $table path]: $name is not finite ($value)"
        }
    }
    foreach {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}
