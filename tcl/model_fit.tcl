source [file join [file dirname [info script]] measure.tcl]

namespace eval model_fit {}

# The sign of the response at its lowest frequency in the band is taken out,
# so an inverting stage fits the same poles as a follower.
proc model_fit::response {path low high} {
    set table [measure::read_table $path]
    measure::require_columns $table 3
    set frequency [measure::axis $table]
    lassign [lrange [dict get $table columns] 1 2] real imaginary
    set points {}
    foreach f $frequency re $real im $imaginary {
        if {$f >= $low && $f <= $high} {
            if {$re == 0 && $im == 0} {
                measure::fail "$path: the response is zero at [format %.6g $f] Hz"
            }
            lappend points [list $f $re $im]
        }
    }
    if {[llength $points] < 4} {
        measure::fail "$path: [llength $points] points between [format %.6g $low] and [format %.6g $high] Hz, at least 4 are needed"
    }
    set sign [expr {[lindex $points 0 1] < 0 ? -1.0 : 1.0}]
    return [lmap point $points {
        lassign $point f re im
        list $f [expr {$sign * $re}] [expr {$sign * $im}]
    }]
}

# The divisor is interpolated in log frequency onto the numerator's points,
# and must span them.
proc model_fit::quotient {numerator denominator} {
    set frequencies [lmap point $denominator {lindex $point 0}]
    set points {}
    foreach point $numerator {
        lassign $point f re im
        set index [lsearch -bisect -real $frequencies $f]
        if {$index < 0 || $index >= [llength $frequencies] - 1 && $f != [lindex $frequencies end]} {
            measure::fail "quotient: the divisor does not reach [format %.6g $f] Hz"
        }
        set index [expr {min($index, [llength $frequencies] - 2)}]
        lassign [lindex $denominator $index] f0 re0 im0
        lassign [lindex $denominator $index+1] f1 re1 im1
        set share [expr {log($f / $f0) / log($f1 / $f0)}]
        set dre [expr {$re0 + $share * ($re1 - $re0)}]
        set dim [expr {$im0 + $share * ($im1 - $im0)}]
        set magnitude2 [expr {$dre * $dre + $dim * $dim}]
        lappend points [list $f [expr {($re * $dre + $im * $dim) / $magnitude2}] [expr {($im * $dre - $re * $dim) / $magnitude2}]]
    }
    return $points
}

# Rows are a weight, a target and the basis values. The normal equations are
# solved by elimination with partial pivoting.
proc model_fit::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 2}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows {
        set basis [lrange $row 2 end]
        lassign $row weight target
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $weight * [lindex $basis $i] * [lindex $basis $j]}]
            }
            set matrix($i,$size) [expr {$matrix($i,$size) + $weight * [lindex $basis $i] * $target}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs($matrix($i,$column)) > abs($matrix($pivot,$column))} {
                set pivot $i
            }
        }
        if {$matrix($pivot,$column) == 0} {
            measure::fail "least squares: the points do not fix $size unknowns"
        }
        for {set j 0} {$j <= $size} {incr j} {
            lassign [list $matrix($column,$j) $matrix($pivot,$j)] matrix($pivot,$j) matrix($column,$j)
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i != $column} {
                set factor [expr {$matrix($i,$column) / $matrix($column,$column)}]
                for {set j $column} {$j <= $size} {incr j} {
                    set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($column,$j)}]
                }
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {$matrix($i,$size) / $matrix($i,$i)}]
    }
    return $solution
}

# Only the magnitude is fitted, because the stages add phase of their own
# (wiring, the next stage's input) that no pole of the model carries. Each
# row is weighted to relative error.
proc model_fit::inverse_square {points} {
    return [lmap point $points {
        lassign $point f re im
        set y [expr {1.0 / ($re * $re + $im * $im)}]
        list $f $y [expr {1.0 / ($y * $y)}]
    }]
}

# The fit must follow the response within half the agreement that the model
# is held to, or its poles mean nothing.
proc model_fit::check_residual {fit points fitted} {
    variable worst_residual_db 0.0
    foreach point $points inverse_square $fitted {
        lassign $point f re im
        if {!($inverse_square > 0)} {
            measure::fail "$fit: the fitted magnitude is not real at [format %.6g $f] Hz"
        }
        set residual [expr {abs(10 * log10(($re * $re + $im * $im) * $inverse_square))}]
        if {$residual > $worst_residual_db} {
            set worst_residual_db $residual
            set worst_frequency $f
        }
    }
    if {$worst_residual_db > 0.25} {
        measure::fail "$fit: the fit is [format %.3g $worst_residual_db] dB off the response at [format %.6g $worst_frequency] Hz"
    }
}

# 1/|H|^2 = (1 + (1/Q^2 - 2) f^2/f0^2 + f^4/f0^4) / R^2
proc model_fit::pole_pair {points} {
    set rows [lmap point [inverse_square $points] {
        lassign $point f y weight
        list $weight $y 1.0 [expr {$f * $f}] [expr {$f ** 4}]
    }]
    lassign [least_squares $rows] c0 c1 c2
    if {!($c0 > 0 && $c2 > 0)} {
        measure::fail "pole pair fit: no low-pass pair fits (1/R^2 [format %.4g $c0], 1/(R^2 f0^4) [format %.4g $c2])"
    }
    check_residual "pole pair fit" $points [lmap point $points {
        set f2 [expr {[lindex $point 0] ** 2}]
        expr {$c0 + $c1 * $f2 + $c2 * $f2 * $f2}
    }]
    set pole [expr {($c0 / $c2) ** 0.25}]
    set inverse_q2 [expr {$c1 / $c0 * $pole * $pole + 2.0}]
    if {!($inverse_q2 > 0)} {
        measure::fail "pole pair fit: the peaking needs Q beyond any real pair (1/Q^2 [format %.4g $inverse_q2])"
    }
    return [list [expr {1.0 / sqrt($c0)}] $pole [expr {1.0 / sqrt($inverse_q2)}]]
}

# 1/|H|^2 = (1 + f^2/fp^2) / A^2
proc model_fit::pole {points} {
    set rows [lmap point [inverse_square $points] {
        lassign $point f y weight
        list $weight $y 1.0 [expr {$f * $f}]
    }]
    lassign [least_squares $rows] c0 c1
    if {!($c0 > 0 && $c1 > 0)} {
        measure::fail "pole fit: no low-pass pole fits (1/A^2 [format %.4g $c0], 1/(A^2 fp^2) [format %.4g $c1])"
    }
    check_residual "pole fit" $points [lmap point $points {expr {$c0 + $c1 * [lindex $point 0] ** 2}}]
    return [list [expr {1.0 / sqrt($c0)}] [expr {sqrt($c0 / $c1)}]]
}

# Two tones of differential amplitude U give a third-order product of
# 3/4 c U^3 on y = u - c u^3, and each side carries half of U.
proc model_fit::cubic {im3_dbc side_dbm load} {
    foreach {name value} [list im3_dbc $im3_dbc pout_dbm $side_dbm] {
        if {![measure::finite $value]} {
            measure::fail "cubic fit: $name is not a finite number ($value)"
        }
    }
    if {$im3_dbc >= 0} {
        measure::fail "cubic fit: a third-order product of $im3_dbc dBc is not below its tone"
    }
    set side [expr {sqrt(2.0 * $load * 1e-3 * 10 ** ($side_dbm / 10.0))}]
    set differential [expr {2.0 * $side}]
    return [expr {4.0 * 10 ** ($im3_dbc / 20.0) / (3.0 * $differential ** 2)}]
}

proc model_fit::quadrature {args} {
    set sum 0.0
    foreach value $args {
        if {![measure::finite $value] || $value < 0} {
            measure::fail "noise sum: $value is not a noise density"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# printed figures of a run, name = number
proc model_fit::figures {text names source} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {![measure::finite $value]} {
                measure::fail "$source: $name is not a finite number ($value)"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            measure::fail "$source: no figure $name"
        }
    }
    return $found
}

proc model_fit::package {parameters} {
    set order {
        SAMPLE_S TRANSIMPEDANCE_OHM INPUT_POLE_HZ INPUT_Q ISOLATOR_GAIN ISOLATOR_COUPLING_HZ ISOLATOR_POLE_HZ
        GAIN_STAGE_GAIN GAIN_STAGE_POLE_HZ OUTPUT_COUPLING_HZ OUTPUT_GAIN OUTPUT_POLE_HZ CUBIC_PER_V2
        NOISE_A_RTHZ SERVO_HZ
    }
    set lines [list "package ganlux_parameters;"]
    foreach name $order {
        if {![dict exists $parameters $name] || ![measure::finite [dict get $parameters $name]]} {
            measure::fail "model parameters: $name is missing or not finite"
        }
        lappend lines "    localparam real $name = [format %.9g [dict get $parameters $name]];"
    }
    if {![dict exists $parameters SEED] || ![string is integer -strict [dict get $parameters SEED]]} {
        measure::fail "model parameters: SEED is missing or not an integer"
    }
    lappend lines "    localparam integer SEED = [dict get $parameters SEED];" "endpackage"
    return [join $lines \n]\n
}
