source [file join [file dirname [info script]] measure.tcl]

proc tone_transimpedance {path {frequency 100e6} {longest 50e-9}} {
    set table [measure::read_table $path]
    measure::require_columns $table 3
    set time [measure::axis $table]
    measure::uniform_step $table $time 1e-3
    lassign [lrange [dict get $table columns] 1 2] voltage current

    # last whole periods
    set window [expr {floor($longest * $frequency + 1e-9) / $frequency}]
    set stop [lindex $time end]
    set start [measure::window_start $table $time $window]
    measure::require_sampling $table $time $start $frequency 4

    set voltage_amplitude [measure::tone $time $voltage $start $stop $frequency]
    set current_amplitude [measure::tone $time $current $start $stop $frequency]
    return [list $table [measure::db20 $voltage_amplitude $current_amplitude]]
}

proc tone_amplitude {path} {
    lassign [tone_transimpedance $path] table transimpedance
    measure::report $table [list tz_dbohm $transimpedance]
}

# the model's measurements source this file for its procedures
if {[file tail $argv0] eq "tone_amplitude.tcl"} {
    measure::main tone_amplitude.tcl {
        tone_amplitude [measure::data_path tran.dat $argv]
    }
}
