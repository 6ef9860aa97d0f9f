package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# run one post script
proc run_post {script args} {
    set errors [file join [temporaryDirectory] stderr.txt]
    set pipe [open |[list [info nameofexecutable] [file join $::root tcl $script] {*}$args 2> $errors] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set channel [open $errors]
    set text [read $channel]
    close $channel
    file delete $errors
    return [list $status [string trim $output] [string trim $text]]
}

proc figures {output args} {
    set values {}
    foreach name $args {
        foreach line [split $output \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found eq $name} {
                lappend values $value
            }
        }
    }
    return $values
}

proc close_to {tolerance relative expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {$e eq $a} {
            continue
        }
        if {![string is double -strict $e] || ![string is double -strict $a]} {
            return 0
        }
        set bound [expr {$relative ? $tolerance * abs($e) : $tolerance}]
        if {[catch {expr {abs($e - $a) <= $bound}} near] || !$near} {
            return 0
        }
    }
    return 1
}
customMatch hundredth {close_to 0.01 0}
customMatch percent {close_to 0.01 1}

# The loop with a pole is read on ten points a decade, so its crossover comes out
# within 0.3 percent and its margin within 0.1 degree of the exact answer.
customMatch pole_margin {close_to 0.2 0}

# a run folder from a log and the records at full gain (agc_ac_0) and at 2.0 V (agc_ac_10)
proc run_folder {name log records} {
    removeDirectory $name
    set folder [makeDirectory $name]
    if {$log ne ""} {
        file copy [case $log] [file join $folder run.log]
    }
    foreach {index record} $records {
        file copy [case $record] [file join $folder agc_ac_$index.dat]
    }
    return $folder
}

proc known_folder {name} {
    return [run_folder $name agc_hold_run.txt {0 agc_hold_capacitor.dat 10 agc_hold_capacitor.dat}]
}

proc pole_folder {name} {
    return [run_folder $name agc_hold_run.txt {0 agc_hold_flat_dump.dat 10 agc_hold_steep_keep.dat}]
}

proc swapped_folder {name} {
    set folder [pole_folder $name]
    foreach index {0 10} {
        rewrite [file join $folder agc_ac_$index.dat] {keep_db keep_deg dump_db dump_deg} {dump_db dump_deg keep_db keep_deg}
    }
    return $folder
}

proc rewrite {path pattern replacement} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "$path: nothing matches $pattern"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# known runs

test agc_hold-1.1 {the set level at full gain and the spread of the held level} -body {
    lassign [run_post agc_hold.tcl [known_folder known]] status output errors
    list $status {*}[figures $output level_dbmv hold_db]
} -match hundredth -result {0 17.50 0.4752}

test agc_hold-1.2 {the loop over a capacitor crosses where its gain meets 2 pi f C} -body {
    lassign [run_post agc_hold.tcl [known_folder known]] status output errors
    list $status {*}[figures $output crossover_flat_khz crossover_steep_khz]
} -match percent -result {0 3.2758 18.311}

test agc_hold-1.3 {the loop over a capacitor has 90 degrees at both ends} -body {
    lassign [run_post agc_hold.tcl [known_folder known]] status output errors
    list $status {*}[figures $output margin_flat_deg margin_steep_deg]
} -match hundredth -result {0 90.0 90.0}

test agc_hold-1.4 {held points, steering slopes and detector slopes of both ends} -body {
    lassign [run_post agc_hold.tcl [known_folder known]] status output errors
    list $status [split $errors \n]
} -result {0 {{agc_hold.tcl: flat end 2.65 uA held at 1.029 V, 10 dB/V, 20.6 nA/dB} {agc_hold.tcl: steep end 25 uA held at 1.917 V, 30 dB/V, 38.3 nA/dB}}}

test agc_hold-1.5 {only figure lines on standard output, in order} -body {
    lassign [run_post agc_hold.tcl [known_folder known]] status output errors
    lmap line [split $output \n] {lindex [regexp -inline {^(\S+) = -?[0-9.]+(e[-+][0-9]+)?$} $line] 1}
} -result {level_dbmv hold_db crossover_flat_khz margin_flat_deg crossover_steep_khz margin_steep_deg}

test agc_hold-1.6 {dump line larger at full gain and keep line larger at 2.0 V, each with the pole} -body {
    lassign [run_post agc_hold.tcl [pole_folder pole]] status output errors
    list $status {*}[figures $output crossover_flat_khz crossover_steep_khz]
} -match percent -result {0 2.3164 14.395}

test agc_hold-1.7 {the same margins through the dump line and then the keep line} -body {
    lassign [run_post agc_hold.tcl [pole_folder pole]] status output errors
    list $status {*}[figures $output margin_flat_deg margin_steep_deg]
} -match pole_margin -result {0 45.00 51.83}

test agc_hold-1.8 {keep line larger at full gain and dump line larger at 2.0 V, each with the pole} -body {
    lassign [run_post agc_hold.tcl [swapped_folder swapped]] status output errors
    list $status {*}[figures $output crossover_flat_khz crossover_steep_khz]
} -match percent -result {0 2.3164 14.395}

test agc_hold-1.9 {the same margins through the keep line and then the dump line} -body {
    lassign [run_post agc_hold.tcl [swapped_folder swapped]] status output errors
    list $status {*}[figures $output margin_flat_deg margin_steep_deg]
} -match pole_margin -result {0 45.00 51.83}

test agc_hold-1.10 {a run at full gain alone gives the set level only} -body {
    lassign [run_post agc_hold.tcl [run_folder level agc_hold_level_run.txt {}]] status output errors
    list $status [llength [split $output \n]] {*}[figures $output level_dbmv]
} -match hundredth -result {0 1 17.50}

test agc_hold-1.11 {the run folder is found from the run log's place} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [known_folder signoff_dir]
} -body {
    lassign [run_post agc_hold.tcl] status output errors
    list $status {*}[figures $output level_dbmv hold_db]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -match hundredth -result {0 17.50 0.4752}

# bad runs

test agc_hold-2.1 {no run folder given or set} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_post agc_hold.tcl
} -cleanup {
    array set ::env $saved
} -result {1 {} {agc_hold.tcl: SIGNOFF_DIR is not set and no file was given, so run.log cannot be found}}

test agc_hold-2.2 {two run folders} -body {
    run_post agc_hold.tcl [known_folder first] [known_folder second]
} -match glob -result {1 {} {agc_hold.tcl: expected at most one run folder, got 2:*}}

test agc_hold-2.3 {an error that falls with level at full gain} -body {
    run_post agc_hold.tcl [run_folder falling_low agc_hold_falling_low_run.txt {0 agc_hold_capacitor.dat 10 agc_hold_capacitor.dat}]
} -match glob -result {1 {} {agc_hold.tcl: */run.log: at 1 V the detector error falls as the output rises (-2e-08 A/dB)}}

test agc_hold-2.4 {an error that falls with level at the high end} -body {
    run_post agc_hold.tcl [run_folder falling_high agc_hold_falling_high_run.txt {0 agc_hold_capacitor.dat 10 agc_hold_capacitor.dat}]
} -match glob -result {1 {} {agc_hold.tcl: */run.log: at 2 V the detector error falls as the output rises (-4e-08 A/dB)}}

test agc_hold-2.5 {no run log} -body {
    run_post agc_hold.tcl [run_folder no_log {} {0 agc_hold_capacitor.dat 10 agc_hold_capacitor.dat}]
} -match glob -result {1 {} {agc_hold.tcl: */no_log/run.log: no such file}}

test agc_hold-2.6 {no record at the high end} -body {
    run_post agc_hold.tcl [run_folder no_high agc_hold_run.txt {0 agc_hold_flat_dump.dat}]
} -match glob -result {1 {} {agc_hold.tcl: */no_high/agc_ac_10.dat: no such file}}

test agc_hold-2.7 {no record at full gain} -body {
    run_post agc_hold.tcl [run_folder no_low agc_hold_run.txt {10 agc_hold_steep_keep.dat}]
} -match glob -result {1 {} {agc_hold.tcl: */no_low/agc_ac_0.dat: no such file}}

test agc_hold-2.8 {no record at either end} -body {
    run_post agc_hold.tcl [run_folder no_records agc_hold_run.txt {}]
} -match glob -result {1 {} {agc_hold.tcl: */no_records/agc_ac_0.dat: no such file}}

test agc_hold-2.9 {a detector point without its tone, as ngspice echoes an empty variable} -body {
    set folder [known_folder point_count]
    rewrite [file join $folder run.log] {^(agc_point 2 \S+) \S+} {\1 }
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */run.log: "agc_point 2 2  -2.80742E-09 0.0077" holds 4 values where agc_point takes 5}}

test agc_hold-2.10 {a detector point with one value too many} -body {
    set folder [known_folder point_extra]
    rewrite [file join $folder run.log] {^(agc_point 1 .*)$} {\1 0.0086394}
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */run.log: "agc_point 1 * 0.0086394 0.0086394" holds 6 values where agc_point takes 5}}

test agc_hold-2.11 {a detector point whose error is not a number} -body {
    set folder [known_folder point_nan]
    rewrite [file join $folder run.log] {^(agc_point 3 \S+ \S+) \S+} {\1 nan}
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */run.log: "agc_point 3 2 3.71042E-05 nan 0.0086394" holds "nan", not a finite number}}

test agc_hold-2.12 {a detector point whose amplitude is a word} -body {
    set folder [known_folder point_word]
    rewrite [file join $folder run.log] {^(agc_point 0 \S+ \S+ \S+) \S+} {\1 amplitude}
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */run.log: "agc_point 0 1 2.62682E-06 4.59629E-09 amplitude" holds "amplitude", not a finite number}}

test agc_hold-2.13 {a gain point without its gain} -body {
    set folder [known_folder grid_count]
    rewrite [file join $folder run.log] {^(agc_grid 4 \S+) \S+} {\1 }
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */run.log: "agc_grid 4 1.4 " holds 2 values where agc_grid takes 3}}

test agc_hold-2.14 {a record with its header alone} -body {
    set folder [known_folder header_only]
    rewrite [file join $folder agc_ac_10.dat] {\n(.|\n)*} "\n"
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */header_only/agc_ac_10.dat: no data rows after the header}}

test agc_hold-2.15 {a record of five rows} -body {
    set folder [known_folder short]
    rewrite [file join $folder agc_ac_0.dat] {^((?:[^\n]*\n){6})(.|\n)*} {\1}
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */short/agc_ac_0.dat: record too short, 5 rows where at least 10 are needed}}

test agc_hold-2.16 {a record without the dump line's phase} -body {
    set folder [known_folder no_dump_phase]
    rewrite [file join $folder agc_ac_0.dat] {^(.*) dump_deg$} {\1 dump_phase}
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */no_dump_phase/agc_ac_0.dat: no column dump_deg (the header holds *)}}

test agc_hold-2.17 {detector points at the high end off the gain grid} -body {
    set folder [known_folder off_grid]
    foreach k {2 3} {
        rewrite [file join $folder run.log] "^(agc_point $k) 2 " {\1 2.05 }
    }
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */run.log: no gain point at 2.05 V, where detector points sit}}

test agc_hold-2.18 {detector points at full gain off the gain grid} -body {
    set folder [known_folder off_grid_low]
    foreach k {0 1} {
        rewrite [file join $folder run.log] "^(agc_point $k) 1 " {\1 1.05 }
    }
    run_post agc_hold.tcl $folder
} -match glob -result {1 {} {agc_hold.tcl: */run.log: no gain point at 1.05 V, where detector points sit}}

cleanupTests
