source [file join [file dirname [info script]] measure.tcl]

# Bins lie on multiples of the inverse window, where every tone of the grid is
# orthogonal to the others over the window, so the bins need no taper.
proc spectrum {path {low 400e6} {high 620e6} {window 100e-9}} {
    foreach {name value} [list low $low high $high] {
        if {![measure::finite $value] || $value <= 0} {
            measure::fail "$name bin \"$value\" is not a positive frequency"
        }
    }
    set spacing [expr {1.0 / $window}]
    if {$high <= $low} {
        measure::fail "bins from [format %.6g $low] to [format %.6g $high] Hz hold no span"
    }
    foreach frequency [list $low $high] {
        set periods [expr {$frequency * $window}]
        if {abs($periods - round($periods)) > 1e-6} {
            measure::fail "bin [format %.6g $frequency] Hz is not on the [format %.6g $spacing] Hz grid of the [format %.6g $window] s window"
        }
    }

    set table [measure::read_table $path]
    set time [measure::axis $table]
    measure::uniform_step $table $time 1e-3
    set outp [measure::column $table v(outp)]
    set outn [measure::column $table v(outn)]
    set stop [lindex $time end]
    set start [measure::window_start $table $time $window]
    measure::require_sampling $table $time $start $high 4

    # differential bins in dBV rms
    # An empty bin is written at -200 dBV, below any plot, so that its log stays finite.
    set difference [lmap p $outp n $outn {expr {$p - $n}}]
    set count [expr {round(($high - $low) * $window)}]
    set bins {}
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$low + $index * $spacing}]
        set amplitude [measure::tone $time $difference $start $stop $frequency]
        set rms [expr {max($amplitude / sqrt(2), 1e-10)}]
        lappend bins $frequency [expr {20 * log10($rms)}]
    }
    return $bins
}

proc write_spectrum {path bins} {
    if {[catch {open $path w} channel]} {
        measure::fail "$path: cannot be written ($channel)"
    }
    puts $channel "frequency_hz differential_dbv"
    foreach {frequency level} $bins {
        puts $channel [format "%.6e %.4f" $frequency $level]
    }
    close $channel
}

measure::main spectrum.tcl {
    if {[llength $argv] != 2 && [llength $argv] != 4} {
        measure::fail "usage: spectrum.tcl RECORD TABLE ?LOW HIGH?"
    }
    lassign $argv record output low high
    if {$low eq ""} {
        set bins [spectrum $record]
    } else {
        set bins [spectrum $record $low $high]
    }
    write_spectrum $output $bins
}
