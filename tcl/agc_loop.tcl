source [file join [file dirname [info script]] agc_hold.tcl]

namespace eval agc_loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder build/agc_loop
    variable corner tt

    # tone frequency, and the set level the open-loop detector points are placed at
    variable frequency 5e6
    variable level 8.7e-3

    # name, tone amplitude, start offset from the held point, run length in periods
    variable cases {
        flat  4e-6  -0.03 1000
        steep 35e-6  0.03  300
    }

    # settling band as a share of the start offset, and the share of the run that
    # gives the settled values
    variable band 0.02
    variable tail 0.1
    variable least_offset 0.005
    variable least_periods 20
    variable least_tone 1e-4
}

proc agc_loop::one_value {path tag} {
    set rows [agc_hold::log_lines $path $tag 1]
    if {[llength $rows] != 1} {
        measure::fail "$path: [llength $rows] lines \"$tag\" where one is needed"
    }
    return [lindex $rows 0 0]
}

proc agc_loop::same_frequency {path found expected} {
    if {abs($found - $expected) > 1e-6 * abs($expected)} {
        measure::fail "$path: the tone is at [format %.6g $found] Hz where the comparison is at [format %.6g $expected] Hz"
    }
}

# Each whole period of the tone from the record's start gives the mean of the agc
# node and the peak of the differential output from its rms, both at the period's
# centre. The squares go by the trapezoid rule over the samples, not by the
# square of the linear piece between them, because that reads a tone of 16 samples
# a period 0.1 dB low where the samples' own rms is exact.
proc agc_loop::periods {path frequency} {
    variable least_periods

    set table [measure::read_table $path]
    set time [measure::axis $table 0]
    set agc [measure::column $table agc]
    set difference [measure::column $table difference]
    set period [expr {1.0 / $frequency}]
    set origin [lindex $time 0]
    set span [expr {[lindex $time end] - $origin}]
    set count [expr {int(floor($span / $period + 1e-6))}]
    if {$count < $least_periods} {
        measure::fail "$path: record too short, [format %.6g $span] s holds $count periods of the tone where at least $least_periods are needed"
    }

    set slack [expr {1e-6 * $period}]
    set centres {}
    set means {}
    set amplitudes {}
    set k 0
    set boundary [expr {$origin + $period}]
    lassign {0.0 0.0 0.0} sum_agc sum_difference sum_square
    set t0 $origin
    set a0 [lindex $agc 0]
    set d0 [lindex $difference 0]
    for {set index 1} {$index < [llength $time] && $k < $count} {incr index} {
        set t1 [lindex $time $index]
        set a1 [lindex $agc $index]
        set d1 [lindex $difference $index]

        # close every period that ends inside this piece
        while {$k < $count && $t1 >= $boundary - $slack} {
            set share [expr {$t1 > $t0 ? min(1.0, max(0.0, ($boundary - $t0) / ($t1 - $t0))) : 1.0}]
            set am [expr {$a0 + $share * ($a1 - $a0)}]
            set dm [expr {$d0 + $share * ($d1 - $d0)}]
            set width [expr {min($boundary, $t1) - $t0}]
            set sum_agc [expr {$sum_agc + 0.5 * ($a0 + $am) * $width}]
            set sum_difference [expr {$sum_difference + 0.5 * ($d0 + $dm) * $width}]
            set sum_square [expr {$sum_square + 0.5 * ($d0 * $d0 + $dm * $dm) * $width}]
            set mean_difference [expr {$sum_difference / $period}]
            lappend centres [expr {$origin + ($k + 0.5) * $period}]
            lappend means [expr {$sum_agc / $period}]
            lappend amplitudes [expr {sqrt(2 * max(0.0, $sum_square / $period - $mean_difference ** 2))}]
            lassign {0.0 0.0 0.0} sum_agc sum_difference sum_square
            incr k
            set t0 [expr {min($boundary, $t1)}]
            set a0 $am
            set d0 $dm
            set boundary [expr {$origin + ($k + 1) * $period}]
        }

        if {$t1 > $t0} {
            set width [expr {$t1 - $t0}]
            set sum_agc [expr {$sum_agc + 0.5 * ($a0 + $a1) * $width}]
            set sum_difference [expr {$sum_difference + 0.5 * ($d0 + $d1) * $width}]
            set sum_square [expr {$sum_square + 0.5 * ($d0 * $d0 + $d1 * $d1) * $width}]
            set t0 $t1
        }
        set a0 $a1
        set d0 $d1
    }
    return [list $centres $means $amplitudes $origin [lindex $agc 0]]
}

# The settled values are the means over the last tenth of the periods. The agc
# node's own start counts as the first point, so a loop that settles within its
# first period still crosses the band's edge.
proc agc_loop::settle {path frequency} {
    variable band
    variable tail
    variable least_offset
    variable least_tone

    lassign [periods $path $frequency] centres means amplitudes origin start
    set count [llength $means]
    set first [expr {$count - max(1, int(round($tail * $count)))}]
    set tail_means [lrange $means $first end]
    set tail_amplitudes [lrange $amplitudes $first end]
    set final [expr {[tcl::mathop::+ {*}$tail_means] / [llength $tail_means]}]
    set amplitude [expr {[tcl::mathop::+ {*}$tail_amplitudes] / [llength $tail_amplitudes]}]
    set tail_start [expr {[lindex $centres $first] - 0.5 / $frequency}]
    if {!($amplitude >= $least_tone)} {
        measure::fail "$path: the differential output carries [format %.3g [expr {$amplitude * 1e3}]] mV of tone over the last tenth of the run, under the [format %.3g [expr {$least_tone * 1e3}]] mV that a held tone needs"
    }
    set level [measure::db20 $amplitude 1e-3]

    set offset [expr {$start - $final}]
    if {abs($offset) < $least_offset} {
        measure::fail "$path: the agc node starts at [format %.4f $start] V, within [format %.3g [expr {$least_offset * 1e3}]] mV of where it settles, so the run shows no settling"
    }
    set tolerance [expr {$band * abs($offset)}]
    set settled [measure::settling [linsert $centres 0 $origin] \
        [linsert $means 0 $start] $final $tolerance]
    if {$settled eq ""} {
        measure::fail "$path: the agc node has not settled, its last period lies outside [format %.4f $final] V plus or minus [format %.3g [expr {$tolerance * 1e3}]] mV"
    }
    if {$settled > $tail_start} {
        measure::fail "$path: the agc node settles at [format %.4g [expr {$settled * 1e6}]] us, inside the last tenth of the run that gives its settled value"
    }
    set drift [expr {[tcl::mathfunc::max {*}$tail_means] - [tcl::mathfunc::min {*}$tail_means]}]
    if {$drift > 0.5 * $tolerance} {
        measure::fail "$path: the agc node still moves by [format %.3g [expr {$drift * 1e3}]] mV over the last tenth of the run, more than half its band of [format %.3g [expr {$tolerance * 1e3}]] mV"
    }
    return [dict create start_v $start agc_v $final level_dbmv $level settle_us [expr {$settled * 1e6}] \
        band_mv [expr {$tolerance * 1e3}]]
}

# A closed-loop run is its log, which names the tone, and its record.
proc agc_loop::closed_loop {folder} {
    set log [file join $folder run.log]
    set frequency [one_value $log agc_frequency]
    set tone [one_value $log agc_tone]
    if {!($frequency > 0) || !($tone > 0)} {
        measure::fail "$log: a tone of $tone A at $frequency Hz"
    }
    set result [settle [file join $folder agc_loop.dat] $frequency]
    return [dict merge [dict create frequency $frequency tone $tone] $result]
}

# the held-point bench's method at the tone's frequency
proc agc_loop::open_loop {folder frequency tone} {
    set log [file join $folder run.log]
    same_frequency $log [one_value $log agc_frequency] $frequency
    set points [agc_hold::log_lines $log agc_point 5]
    set low [agc_hold::set_level $log [lmap row $points {expr {[lindex $row 0] < 2 ? $row : [continue]}}]]
    set high [agc_hold::set_level $log [lmap row $points {expr {[lindex $row 0] >= 2 ? $row : [continue]}}]]
    lassign [agc_hold::grid $log] indices vagc gain
    lassign [agc_hold::held $tone $vagc $gain $low $high] level at
    if {$at eq ""} {
        measure::fail "$log: a tone of [format %.3g [expr {$tone * 1e6}]] uA is not held inside the control window, and its output level rests at [format %.2f $level] dBmV"
    }
    set index [expr {min(max([lsearch -bisect -real $vagc $at], 0), [llength $vagc] - 2)}]
    set slope [expr {([lindex $gain $index+1] - [lindex $gain $index]) / ([lindex $vagc $index+1] - [lindex $vagc $index])}]
    return [dict create agc_v $at level_dbmv $level slope_db_per_v $slope \
        step_mv [expr {1e3 * ([lindex $vagc end] - [lindex $vagc 0]) / ([llength $vagc] - 1)}]]
}

proc agc_loop::compare {closed open} {
    return [dict create \
        agc_mv [expr {1e3 * ([dict get $closed agc_v] - [dict get $open agc_v])}] \
        level_db [expr {[dict get $closed level_dbmv] - [dict get $open level_dbmv]}]]
}

# runs

proc agc_loop::configuration {} {
    variable folder
    set path [file join $folder agc_loop.toml]
    set channel [::open $path w]
    puts $channel "include = \"signoff/ganlux.toml\""
    puts $channel "\n\[\[bench\]\]\nname = \"agc_loop\"\ndeck = \"benches/agc_loop.sp\"\nminutes = 120"
    puts $channel "\n\[\[bench\]\]\nname = \"agc_open\"\ndeck = \"benches/agc_hold.sp\""
    close $channel
    return $path
}

proc agc_loop::command {bench name settings} {
    variable folder
    variable corner
    set command [list signoff sim -j 1 [file join $folder agc_loop.toml] $bench --corner $corner]
    foreach {key value} $settings {
        lappend command --at $key=$value
    }
    lappend command --out [file join $folder $name]
    return $command
}

# Each run simulates on one thread, and at most two run at once.
proc agc_loop::simulate {jobs} {
    variable folder
    variable running
    variable finished
    variable outcome

    set queue $jobs
    array unset running
    array unset outcome
    while {[llength $queue] || [array size running]} {
        while {[llength $queue] && [array size running] < 2} {
            set queue [lassign $queue name command]
            file delete -force [file join $folder $name]
            puts "agc_loop: [join $command]"
            set channel [::open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            set running($channel) [list $name {}]
            fileevent $channel readable [list agc_loop::drain $channel]
        }
        vwait agc_loop::finished
    }
    return [array get outcome]
}

proc agc_loop::drain {channel} {
    variable folder
    variable running
    variable finished
    variable outcome

    lassign $running($channel) name text
    append text [read $channel]
    if {![eof $channel]} {
        set running($channel) [list $name $text]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel}]} {
        set status 1
    }
    unset running($channel)
    set log [::open [file join $folder $name.txt] w]
    puts -nonewline $log $text
    close $log
    if {$status || ![regexp -line {^Not a sign-off\.} $text]} {
        set outcome($name) "signoff sim did not finish, see [file join $folder $name.txt]"
    } else {
        set outcome($name) ""
    }
    puts "agc_loop: $name done"
    set finished 1
}

proc agc_loop::run_folder {name bench} {
    variable folder
    set found [glob -nocomplain -types d [file join $folder $name spec $bench *]]
    if {[llength $found] != 1} {
        measure::fail "[file join $folder $name spec $bench]: [llength $found] run folders where one is needed"
    }
    return [lindex $found 0]
}

proc agc_loop::tree_state {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set state [expr {[exec git -C $root status --porcelain --untracked-files=no] eq "" ? "clean" : "with uncommitted changes"}]
    return "$commit ($state)"
}

proc agc_loop::main {} {
    variable root
    variable folder
    variable corner
    variable frequency
    variable level
    variable cases

    cd $root
    file mkdir $folder
    configuration
    set failures {}
    set open_settings [list freq $frequency level $level]
    set open_command [command agc_open open $open_settings]

    # open loop
    set held {}
    set outcome [simulate [list open $open_command]]
    if {[dict get $outcome open] ne ""} {
        lappend failures "open loop: [dict get $outcome open]"
    } else {
        foreach {name tone offset count} $cases {
            if {[catch {open_loop [run_folder open agc_open] $frequency $tone} result options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
                    return -options $options $result
                }
                lappend failures "$name, open loop: $result"
            } else {
                dict set held $name $result
            }
        }
    }

    # closed loop, started off each held point
    set jobs {}
    set commands {}
    foreach {name tone offset count} $cases {
        if {![dict exists $held $name]} {
            lappend failures "$name: the closed loop was not run, because its open-loop held point is missing"
            continue
        }
        set start [format %.4f [expr {[dict get $held $name agc_v] + $offset}]]
        set job [command agc_loop $name [list freq $frequency tone $tone start $start periods $count]]
        lappend jobs $name $job
        dict set commands $name $job
    }
    set outcome [simulate $jobs]
    set rows {}
    foreach {name tone offset count} $cases {
        if {![dict exists $outcome $name]} {
            continue
        }
        if {[dict get $outcome $name] ne ""} {
            lappend failures "$name: [dict get $outcome $name]"
            continue
        }
        if {[catch {
            set run [run_folder $name agc_loop]
            set result [closed_loop $run]
            same_frequency [file join $run run.log] [dict get $result frequency] $frequency
        } message options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
                return -options $options $message
            }
            lappend failures "$name: $message"
            continue
        }
        lappend rows $name $tone $count $result [dict get $held $name] [compare $result [dict get $held $name]]
    }

    write_record [tree_state] $open_command $commands $rows $failures
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "agc_loop: $failure"
        }
        measure::fail "[llength $failures] failed, listed in doc/agc_loop.rst"
    }
    puts "agc_loop: every case settled, recorded in doc/agc_loop.rst"
}

# a difference with its sign, and none where it rounds to zero
proc agc_loop::signed {pattern value} {
    set text [format $pattern $value]
    if {[format $pattern 0] eq [string trimleft $text -]} {
        return [string trimleft $text -]
    }
    return [format "%+[string range $pattern 1 end]" $value]
}

proc agc_loop::write_record {tree open_command commands rows failures} {
    variable root
    variable corner
    variable frequency
    variable level
    variable cases
    variable band
    variable tail

    set megahertz [format %g [expr {$frequency / 1e6}]]
    set spacing ""
    if {[llength $rows]} {
        set spacing ", [format %.0f [dict get [lindex $rows 4] step_mv]] mV apart,"
    }
    set lines [list \
        ".. Generated by make agc-loop (tcl/agc_loop.tcl) from runs at the $corner corner. Do not edit." \
        "" \
        "AGC loop on the whole circuit" \
        "=============================" \
        "" \
        "The AGC loop is closed on the whole circuit at the $corner corner, with AGCEN high and the integrator node free, and the point where it settles is compared with the held point that the open-loop method finds for the same tone. The record was made from the tree of commit $tree by ``make agc-loop``. It gates nothing." \
        "" \
        "Runs" \
        "----" \
        "" \
        "Every run hangs the input on the photodiode model with 200 uA of average photocurrent and a tone of $megahertz MHz on it, and loads each output with 75 Ohm and 0.5 pF. The tone is low so that a run over the loop's settling stays short. The detector's input couplings, with their corner near 3.2 MHz, and the couplings of the signal path take more of a $megahertz MHz tone than of a 100 MHz one, so the level held here is not the one of the held-point rows, and both sides of the comparison use the $megahertz MHz tone." \
        "" \
        "The open-loop held point comes from the held-point bench at $megahertz MHz, with its detector points placed about a set level of [format %g [expr {$level * 1e3}]] mV::" \
        "" \
        "    [join $open_command]" \
        "" \
        "It holds the integrator node with a source, takes the steered gain at the tone's frequency on a grid of 13 points$spacing over the control window, and finds the set level at each end of the window as the zero of the detector's error current. The held point of a tone is where its output level on that gain meets the set level." \
        "" \
        "The closed-loop bench starts the integrator node (29.2 pF) off the held point by an initial condition, so the run shows the loop settling, and runs for a whole number of periods of the tone with a step of a fiftieth of a period. Each case was run as::" \
        ""]
    foreach {name job} $commands {
        lappend lines "    [join $job]"
    }
    lappend lines "" \
        "The settled control voltage and output level are means, period by period, over the last [format %g [expr {$tail * 100}]] percent of the run. The output level is the peak of the differential output from its rms over each period, in dBmV, as in the open-loop method. The settling time is the last time at which the period mean of the control voltage lies outside a band of [format %g [expr {$band * 100}]] percent of the start offset around its settled value. A case fails when a run does not finish, its record cannot be read, or the loop has not settled before the stretch that gives the settled values or still moves within it by more than half the band. The differences are the closed loop's values less the open loop's." \
        "" \
        "Results" \
        "-------" \
        ""
    if {[llength $rows]} {
        lappend lines ".. list-table::" "   :header-rows: 1" "" \
            "   * - Case" \
            "     - Tone (uA)" \
            "     - Start (V)" \
            "     - Settled, closed loop (V)" \
            "     - Held, open loop (V)" \
            "     - Difference (mV)" \
            "     - Level, closed loop (dBmV)" \
            "     - Held level, open loop (dBmV)" \
            "     - Difference (dB)" \
            "     - Steering slope (dB/V)" \
            "     - Settling time (us)"
        foreach {name tone count closed open difference} $rows {
            lappend lines "   * - $name" \
                "     - [format %g [expr {$tone * 1e6}]]" \
                "     - [format %.4f [dict get $closed start_v]]" \
                "     - [format %.4f [dict get $closed agc_v]]" \
                "     - [format %.4f [dict get $open agc_v]]" \
                "     - [signed %.1f [dict get $difference agc_mv]]" \
                "     - [format %.2f [dict get $closed level_dbmv]]" \
                "     - [format %.2f [dict get $open level_dbmv]]" \
                "     - [signed %.2f [dict get $difference level_db]]" \
                "     - [format %.0f [dict get $open slope_db_per_v]]" \
                "     - [format %.1f [dict get $closed settle_us]]"
        }
        lappend lines ""
        foreach {name tone count closed open difference} $rows {
            set offset [expr {1e3 * ([dict get $closed start_v] - [dict get $open agc_v])}]
            lappend lines "The $name case ran [format %d $count] periods ([format %g [expr {$count / $frequency * 1e6}]] us) from [format %.0f [expr {abs($offset)}]] mV [expr {$offset < 0 ? "below" : "above"}] the held point, and its band was [format %.2f [dict get $closed band_mv]] mV wide on each side."
        }
        lappend lines ""
    }
    if {[llength $failures]} {
        lappend lines "Failures" "--------" "" "The following cases failed, and the target exited with an error:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
        lappend lines ""
    } elseif {[llength $rows]} {
        lappend lines "Every case settled." ""
    }
    set channel [::open [file join $root doc agc_loop.rst] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

if {[file tail $argv0] eq "agc_loop.tcl"} {
    measure::main agc_loop.tcl {
        if {[llength $argv] != 0} {
            measure::fail "expected no arguments, got [llength $argv]: $argv"
        }
        agc_loop::main
    }
}
