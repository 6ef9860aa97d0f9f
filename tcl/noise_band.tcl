source [file join [file dirname [info script]] measure.tcl]

proc noise_band {path {low 30e6} {high 1e9}} {
    set table [measure::read_table $path]
    measure::require_columns $table 2
    measure::require_rows $table 2
    set frequency [measure::axis $table]
    set density [lindex [dict get $table columns] 1]

    # band coverage
    if {[lindex $frequency 0] > $low * (1 + 1e-6) || [lindex $frequency end] < $high * (1 - 1e-6)} {
        measure::fail "$path: record covers [format %.6g [lindex $frequency 0]] to [format %.6g [lindex $frequency end]] Hz, not the band [format %.6g $low] to [format %.6g $high] Hz"
    }
    foreach value $density line [dict get $table lines] {
        if {$value < 0} {
            measure::fail "$path: line $line: negative noise density $value"
        }
    }

    # rms average over the band
    set power [lmap value $density {expr {$value * $value}}]
    set average [expr {[measure::integral $frequency $power $low $high] / ($high - $low)}]
    measure::report $table [list inoise_pa [expr {sqrt($average) * 1e12}]]
}

measure::main noise_band.tcl {
    noise_band [measure::data_path noise.dat $argv]
}
