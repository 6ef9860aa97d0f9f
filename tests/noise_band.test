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

proc figures {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found eq $name} {
            lappend values $value
        }
    }
    return $values
}

proc close_to {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {$e eq $a} {
            continue
        }
        if {![string is double -strict $e] || ![string is double -strict $a]
                || [catch {expr {abs($e - $a) <= $tolerance}} near] || !$near} {
            return 0
        }
    }
    return 1
}
customMatch thousandth {close_to 0.001}

# known densities

test noise_band-1.1 {a flat 10 pA/rtHz density} -body {
    lassign [run_post noise_band.tcl [case noise_flat.dat]] status output errors
    list $status [llength [split $output \n]] {*}[figures $output inoise_pa]
} -match thousandth -result {0 1 10.0}

# A density squared that rises linearly with frequency averages to its value at
# the band centre, 20 pA/rtHz times the root of 0.515.
test noise_band-1.2 {a density whose square is linear in frequency} -body {
    lassign [run_post noise_band.tcl [case noise_linear_power.dat]] status output errors
    list $status {*}[figures $output inoise_pa]
} -match thousandth -result {0 14.3527}

test noise_band-1.3 {a density linear in frequency against the closed form} -body {
    lassign [run_post noise_band.tcl [case noise_linear_density.dat]] status output errors
    set low 30e6
    set high 1e9
    set expected [expr {20.0 / 1e9 * sqrt(($high ** 3 - $low ** 3) / (3 * ($high - $low)))}]
    list $status [expr {abs([figures $output inoise_pa] / $expected - 1) < 2e-4}]
} -result {0 1}

test noise_band-1.4 {the record is read from the run folder} -setup {
    set folder [file join [temporaryDirectory] run]
    file mkdir $folder
    file copy -force [case noise_linear_power.dat] [file join $folder noise.dat]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_post noise_band.tcl] status output errors
    list $status {*}[figures $output inoise_pa]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
} -match thousandth -result {0 14.3527}

# bad records

test noise_band-2.1 {no run folder and no file} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_post noise_band.tcl
} -cleanup {
    array set ::env $saved
} -result {1 {} {noise_band.tcl: SIGNOFF_DIR is not set and no file was given, so noise.dat cannot be found}}

set index 1
foreach {name message} {
    noise_from_100meg.dat {record covers 1e+08 to 1e+10 Hz, not the band 3e+07 to 1e+09 Hz}
    noise_to_900meg.dat   {record covers 1e+06 to 8.91251e+08 Hz, not the band 3e+07 to 1e+09 Hz}
    noise_one_column.dat  {the header holds only frequency where 2 columns are needed}
    noise_negative.dat    {line 22: negative noise density -1e-11}
    noise_backwards.dat   {line 17: frequency is not increasing (2.51189e+07 then 1.99526e+07)}
    missing.dat           {no such file}
    empty.dat             {file is empty}
    blank.dat             {file is empty}
    header_only.dat       {no data rows after the header}
    no_header.dat         {line 1: expected a header of vector names*}
    garbled.dat           {line 3: "x7" is not a finite number}
    ragged.dat            {line 3: 2 fields where the header names 3*}
    not_a_number.dat      {line 3: "nan" is not a finite number}
} {
    test noise_band-2.[incr index] "$name fails and prints no figure" -body {
        run_post noise_band.tcl [case $name]
    } -match glob -result [list 1 {} "noise_band.tcl: */$name: $message"]
}

cleanupTests
