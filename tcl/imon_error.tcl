source [file join [file dirname [info script]] measure.tcl]

namespace eval imon_error {
    variable ratio 10.0
    variable low_range {20e-6 100e-6}
    variable high_range {100e-6 200e-6}

    # a sweep point counts as a range end within this share of it
    variable slack 1e-6
}

# The worst error is the one of largest magnitude, and it keeps its sign.
proc imon_error::worst_magnitude {pairs} {
    set worst {}
    foreach {label value} $pairs {
        if {[llength $worst] == 0 || abs($value) > abs([lindex $worst 1])} {
            set worst [list $label $value]
        }
    }
    return $worst
}

proc imon_error::range_points {table photocurrent monitor range} {
    variable slack
    lassign $range low high
    set lowest [tcl::mathfunc::min {*}$photocurrent]
    set highest [tcl::mathfunc::max {*}$photocurrent]
    if {$lowest > $low * (1 + $slack) || $highest < $high * (1 - $slack)} {
        measure::fail "[dict get $table path]: the photocurrent runs from [format %.6g $lowest] to [format %.6g $highest] A and does not cover [format %.6g $low] to [format %.6g $high] A"
    }
    set points {}
    foreach current $photocurrent value $monitor {
        if {$current >= $low * (1 - $slack) && $current <= $high * (1 + $slack)} {
            lappend points $current $value
        }
    }
    if {[llength $points] < 4} {
        measure::fail "[dict get $table path]: fewer than two sweep points from [format %.6g $low] to [format %.6g $high] A"
    }
    return $points
}

proc imon_error::figures {path} {
    variable ratio
    variable low_range
    variable high_range

    set table [measure::read_table $path]
    set photocurrent [measure::column $table photocurrent]
    set monitor [measure::column $table monitor]

    # low range in microamperes of photocurrent
    set errors {}
    foreach {current value} [range_points $table $photocurrent $monitor $low_range] {
        lappend errors $current [expr {($ratio * $value - $current) * 1e6}]
    }
    lassign [worst_magnitude $errors] low_at low_error

    # high range in percent of the photocurrent
    set errors {}
    foreach {current value} [range_points $table $photocurrent $monitor $high_range] {
        lappend errors $current [expr {($ratio * $value - $current) / $current * 100}]
    }
    lassign [worst_magnitude $errors] high_at high_error

    set figures [list imon_low_error_ua $low_error imon_high_error_pct $high_error]
    return [list $table $figures $low_at $high_at]
}

proc imon_error::main {path} {
    lassign [figures $path] table figures low_at high_at
    measure::report $table $figures
    puts stderr [format "imon_error.tcl: worst at %.6g uA in the low range and at %.6g uA in the high range" \
        [expr {$low_at * 1e6}] [expr {$high_at * 1e6}]]
}

if {[file tail $argv0] eq "imon_error.tcl"} {
    measure::main imon_error.tcl {
        imon_error::main [measure::data_path imon.dat $argv]
    }
}
