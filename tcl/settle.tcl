source [file join [file dirname [info script]] measure.tcl]

proc settle {path tolerance {tail 0.05} {shortest 20}} {
    set table [measure::read_table $path]
    measure::require_columns $table 2
    measure::require_rows $table $shortest
    set time [measure::axis $table 0]
    set stop [lindex $time end]
    set start [expr {$stop - $tail * ($stop - [lindex $time 0])}]

    # last exit from each band
    set times {}
    foreach name [lrange [dict get $table names] 1 end] values [lrange [dict get $table columns] 1 end] {
        set final [measure::mean $time $values $start $stop]
        set settled [measure::settling $time $values $final $tolerance]
        if {$settled eq ""} {
            measure::fail "$path: $name has not settled, its last sample lies outside [format %.6g $final] plus or minus $tolerance V"
        }
        lappend times $name $settled
    }

    lassign [measure::worst $times] column latest
    measure::report $table [list settle_us [expr {$latest * 1e6}]]
    puts stderr "settle.tcl: $column sets settle_us"
}

measure::main settle.tcl {
    set tolerance 0.01
    set files {}
    foreach argument $argv {
        if {[string is double -strict $argument]} {
            set tolerance $argument
        } else {
            lappend files $argument
        }
    }
    if {![measure::finite $tolerance] || $tolerance <= 0} {
        measure::fail "tolerance must be a positive number of volts, got $tolerance"
    }
    settle [measure::data_path startup.dat $files] $tolerance
}
