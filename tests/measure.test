package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl measure.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc close_to {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {$e eq $a} {
            continue
        }
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {[catch {expr {abs($e - $a) <= $tolerance}} near] || !$near} {
                return 0
            }
        } else {
            return 0
        }
    }
    return 1
}
customMatch micro {close_to 1e-6}
customMatch milli {close_to 1e-3}

proc sine {times amplitude frequency phase} {
    return [lmap t $times {expr {$amplitude * cos(2 * acos(-1) * $frequency * $t + $phase)}}]
}

proc grid {count step} {
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# reading tables

test read_table-1.1 {header names and columns of a wrdata record} -body {
    set table [measure::read_table [case im3_490_worse.dat]]
    list [dict get $table names] [llength [lindex [dict get $table columns] 0]] \
        [lindex [dict get $table columns] 0 1] [lindex [dict get $table lines] 0]
} -result {{time v(outp) v(outn)} 481 2.5e-10 2}

test read_table-1.2 {blank lines and spacing are ignored} -setup {
    set path [makeFile "\n  time   v(a)\n\n 0.0  1.5\n 1.0e-09\t2.5  \n\n" spaced.dat]
} -body {
    dict get [measure::read_table $path] columns
} -cleanup {
    removeFile spaced.dat
} -result {{0.0 1e-9} {1.5 2.5}}

test read_table-1.3 {leading zeros are decimal, not octal} -setup {
    set path [makeFile "time v(a)\n010 08\n" zeros.dat]
} -body {
    dict get [measure::read_table $path] columns
} -cleanup {
    removeFile zeros.dat
} -result {10.0 8.0}

set index 0
foreach {name message} {
    missing.dat      {*missing.dat: no such file}
    empty.dat        {*empty.dat: file is empty}
    blank.dat        {*blank.dat: file is empty}
    header_only.dat  {*header_only.dat: no data rows after the header}
    no_header.dat    {*no_header.dat: line 1: expected a header of vector names, found the number 0.000000000e+00}
    garbled.dat      {*garbled.dat: line 3: "x7" is not a finite number}
    ragged.dat       {*ragged.dat: line 3: 2 fields where the header names 3 (time v(outp) v(outn))}
    not_a_number.dat {*not_a_number.dat: line 3: "nan" is not a finite number}
} {
    test read_table-2.[incr index] "$name fails with a clear message" -body {
        measure::read_table [case $name]
    } -returnCodes error -match glob -result $message
}

test read_table-2.9 {an overflowing number is not finite} -setup {
    set path [makeFile "time v(a)\n0 1e999\n" overflow.dat]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile overflow.dat
} -returnCodes error -match glob -result {*overflow.dat: line 2: "1e999" is not a finite number}

test read_table-2.10 {a failure carries the MEASURE error code} -body {
    catch {measure::read_table [case empty.dat]} message options
    dict get $options -errorcode
} -result MEASURE

# columns and axes

test column-1.1 {a column is found by name, in any case} -body {
    set table [measure::read_table [case im3_490_worse.dat]]
    lindex [measure::column $table V(OUTN)] 0
} -result 1.551871029

test column-1.2 {a missing column names the header} -body {
    measure::column [measure::read_table [case im3_no_outn.dat]] v(outn)
} -returnCodes error -match glob -result {*im3_no_outn.dat: no column v(outn) (the header holds time v(outp))}

test column-1.3 {too few columns fail} -body {
    measure::require_columns [measure::read_table [case noise_one_column.dat]] 2
} -returnCodes error -match glob -result {*noise_one_column.dat: the header holds only frequency where 2 columns are needed}

test column-1.4 {too few rows fail} -body {
    measure::require_rows [measure::read_table [case settle_short.dat]] 20
} -returnCodes error -match glob -result {*settle_short.dat: record too short, 10 rows where at least 20 are needed}

test axis-1.1 {a decreasing time fails with its line} -body {
    measure::axis [measure::read_table [case im3_backwards.dat]]
} -returnCodes error -match glob -result {*im3_backwards.dat: line 10: time is not increasing (2e-09 then 1.75e-09)}

test axis-1.2 {a repeated time fails when strict} -setup {
    set path [makeFile "time v(a)\n0 1\n1 1\n1 2\n2 2\n" repeated.dat]
} -body {
    measure::axis [measure::read_table $path]
} -cleanup {
    removeFile repeated.dat
} -returnCodes error -match glob -result {*repeated.dat: line 4: time is not increasing (1 then 1)}

test axis-1.3 {a repeated time passes when not strict} -setup {
    set path [makeFile "time v(a)\n0 1\n1 1\n1 2\n2 2\n" repeated.dat]
} -body {
    measure::axis [measure::read_table $path] 0
} -cleanup {
    removeFile repeated.dat
} -result {0.0 1.0 1.0 2.0}

test axis-2.1 {the step of a uniform record} -body {
    set table [measure::read_table [case im3_490_worse.dat]]
    measure::uniform_step $table [measure::axis $table] 1e-3
} -match micro -result 2.5e-10

test axis-2.2 {a step off by 2 percent fails} -body {
    set table [measure::read_table [case im3_uneven.dat]]
    measure::uniform_step $table [measure::axis $table] 1e-3
} -returnCodes error -match glob -result {*im3_uneven.dat: line 12: step 2.55e-10 is not uniform (mean step 2.5e-10, tolerance 1e-3)}

test axis-3.1 {the window starts its length before the end} -body {
    set table [measure::read_table [case im3_490_worse.dat]]
    expr {[measure::window_start $table [measure::axis $table] 100e-9] * 1e9}
} -match micro -result 20.0

test axis-3.2 {a record shorter than the window fails} -body {
    set table [measure::read_table [case im3_short.dat]]
    measure::window_start $table [measure::axis $table] 100e-9
} -returnCodes error -match glob -result {*im3_short.dat: record too short, it spans 6e-08 where the window needs 1e-07}

test axis-3.3 {four samples a period pass} -body {
    set table [measure::read_table [case im3_490_worse.dat]]
    measure::require_sampling $table [measure::axis $table] 20e-9 520e6 4
} -result {}

test axis-3.4 {fewer than four samples a period fail} -body {
    set table [measure::read_table [case im3_coarse.dat]]
    measure::require_sampling $table [measure::axis $table] 20e-9 520e6 4
} -returnCodes error -match glob -result {*im3_coarse.dat: record too coarse, a step of 1e-09 gives fewer than 4 samples a period at 5.2e+08}

# integrals

test integral-1.1 {interpolation between and at samples} -body {
    list [measure::interpolate {0 1 2} {1 3 2} 0.25] [measure::interpolate {0 1 2} {1 3 2} 1] \
        [measure::interpolate {0 1 2} {1 3 2} 1.5]
} -match micro -result {1.5 3 2.5}

test integral-1.2 {a line from one edge between samples to another} -body {
    measure::integral {0 1 2 3} {1 3 5 7} 0.25 2.5
} -match micro -result 8.4375

test integral-1.3 {edges inside one interval} -body {
    measure::integral {0 4} {0 8} 1 2
} -match micro -result 3.0

test integral-1.4 {mean over the last part of a record} -body {
    measure::mean {0 1 2 3 4} {0 0 0 2 4} 3 4
} -match micro -result 3.0

# single-bin amplitude

test tone-1.1 {amplitude of one tone over whole periods} -body {
    set times [grid 150 1e-9]
    measure::tone $times [sine $times 0.3 50e6 0.4] 50e-9 150e-9 50e6
} -match micro -result 0.3

test tone-1.2 {a neighbouring bin and a mean level stay out} -body {
    set times [grid 150 1e-9]
    set values [lmap a [sine $times 0.3 50e6 0.4] b [sine $times 1.0 70e6 1.3] {expr {$a + $b + 0.8}}]
    list [measure::tone $times $values 50e-9 150e-9 50e6] [measure::tone $times $values 50e-9 150e-9 70e6] \
        [measure::tone $times $values 50e-9 150e-9 60e6]
} -match micro -result {0.3 1.0 0.0}

test tone-1.3 {a window edge between samples} -body {
    set times [grid 500 0.3e-9]
    measure::tone $times [sine $times 0.3 50e6 0.4] 50e-9 150e-9 50e6
} -match milli -result 0.3

test tone-1.4 {samples before the window are ignored} -body {
    set times [grid 150 1e-9]
    set values [lmap t $times v [sine $times 0.3 50e6 0.4] {expr {$t < 49.5e-9 ? $v + 5.0 : $v}}]
    measure::tone $times $values 50e-9 150e-9 50e6
} -match micro -result 0.3

# picks and levels

test worst-1.1 {the higher product wins, first listed} -body {
    measure::worst {{490 MHz} -54.0 {520 MHz} -60.0}
} -result {{490 MHz} -54.0}

test worst-1.2 {the higher product wins, last listed} -body {
    measure::worst {{490 MHz} -60.0 {520 MHz} -54.0}
} -result {{520 MHz} -54.0}

test worst-1.3 {the latest settling wins in either order} -body {
    list [measure::worst {v(a) 2e-6 v(b) 3e-6}] [measure::worst {v(b) 3e-6 v(a) 2e-6}]
} -result {{v(b) 3e-6} {v(b) 3e-6}}

test level-1.1 {amplitude ratio in dB} -body {
    list [measure::db20 2.0 1.0] [measure::db20 1.0 2.0] [measure::db20 0.0 1.0] [measure::db20 1.0 0.0]
} -match milli -result {6.0206 -6.0206 NaN NaN}

test level-1.2 {power of an amplitude into 75 Ohm} -body {
    list [measure::dbm [expr {sqrt(1.5e-3)}] 75] [measure::dbm [expr {2 * sqrt(1.5e-3)}] 75] [measure::dbm 0 75]
} -match milli -result {-20.0 -13.9794 NaN}

test level-1.3 {finite values} -body {
    lmap value {1.5 -2e-9 Inf -Inf NaN {} abc} {measure::finite $value}
} -result {1 1 0 0 0 0 0}

# settling

test settling-1.1 {a rising exponential leaves the band at tau times ln of step over tolerance} -body {
    set times [grid 2000 10e-9]
    set values [lmap t $times {expr {1.2 * (1 - exp(-$t / 0.5e-6))}}]
    expr {[measure::settling $times $values 1.2 0.01] * 1e6}
} -match milli -result 2.39372

test settling-1.2 {a falling exponential uses the upper edge} -body {
    set times [grid 2000 10e-9]
    set values [lmap t $times {expr {0.8 + 0.5 * exp(-$t / 1e-6)}}]
    expr {[measure::settling $times $values 0.8 0.01] * 1e6}
} -match milli -result 3.91202

test settling-1.3 {a column never outside the band settles at zero} -body {
    measure::settling {0 1 2} {1.0 1.005 0.995} 1.0 0.01
} -result 0.0

test settling-1.4 {a last sample outside the band gives no time} -body {
    measure::settling {0 1 2} {1.0 1.0 1.5} 1.0 0.01
} -result {}

# figures and paths

test report-1.1 {figures are printed as name = number} -body {
    measure::report {path x.dat} {im3_dbc -54.123456789 pout_dbm -20.0}
} -output "im3_dbc = -54.1235\npout_dbm = -20\n"

test report-1.2 {a non-finite figure prints nothing and fails} -body {
    measure::report {path x.dat} {pout_dbm -20.0 im3_dbc NaN}
} -returnCodes error -output {} -result {x.dat: im3_dbc is not finite (NaN)}

test path-1.1 {a file argument wins} -body {
    measure::data_path im3.dat {/tmp/other.dat}
} -result /tmp/other.dat

test path-1.2 {the run folder names the file} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) /tmp/run
} -body {
    measure::data_path im3.dat {}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result /tmp/run/im3.dat

test path-1.3 {no run folder and no file fail} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    measure::data_path im3.dat {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set and no file was given, so im3.dat cannot be found}

test path-1.4 {two file arguments fail} -body {
    measure::data_path im3.dat {a.dat b.dat}
} -returnCodes error -result {expected at most one file argument, got 2: a.dat b.dat}

# committed cases

test cases-1.1 {the committed cases match their generator} -setup {
    set folder [file join [temporaryDirectory] generated]
    file delete -force $folder
} -body {
    exec [info nameofexecutable] [file join $root tests generate_cases.tcl] $folder
    set differences {}
    foreach path [lsort [glob -directory $folder *.dat]] {
        set name [file tail $path]
        set channel [open $path]
        set fresh [read $channel]
        close $channel
        set channel [open [case $name]]
        set committed [read $channel]
        close $channel
        if {$fresh ne $committed} {
            lappend differences $name
        }
    }
    list [expr {[llength [glob -directory $folder *.dat]] == [llength [glob -directory $cases *.dat]]}] $differences
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test cases-1.2 {the committed cases stay small} -body {
    set total 0
    foreach path [glob -directory $cases *] {
        incr total [file size $path]
    }
    expr {$total < 200000}
} -result 1

cleanupTests
