source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model_agc_fit.tcl]
source [file join [file dirname [info script]] model_measure.tcl]

namespace eval agc_model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # 62.5 ps keeps every pole of the fit under half the sample rate, and the
    # level is read every 100 ns
    variable sample_s 62.5e-12
    variable every 1600

    # the least tone of the hold range on 200 uA, and its 6 dB step
    variable average_a 200e-6
    variable tone_a 2.5e-6
    variable step_scale 2.0
    variable step_up_s 50e-6
    variable step_down_s 1050e-6
    variable step_end_s 2050e-6

    # 1 mA over the average for 20 us
    variable burst_a 1e-3
    variable burst_start_s 50e-6
    variable burst_length_s 20e-6
    variable burst_end_s 1050e-6

    # settled within 0.1 dB, judged on the mean of the last 20 us of a stretch
    variable band_db 0.1
    variable final_s 20e-6
}

proc agc_model::level_table {path} {
    set table [measure::read_table $path]
    measure::require_rows $table 2
    set time [measure::axis $table]
    set levels [lmap value [measure::column $table detector_v2] {
        if {!($value > 0)} {
            measure::fail "$path: the detector reads no output (mean square $value)"
        }
        expr {10 * log10(2 * $value / 1e-6)}
    }]
    return [list $time $levels [measure::column $table v(agc)]]
}

# samples strictly inside a stretch, so none is taken across a change at its ends
proc agc_model::window {time values from to} {
    set times {}
    set inside {}
    foreach t $time value $values {
        if {$t > $from && $t < $to} {
            lappend times $t
            lappend inside $value
        }
    }
    return [list $times $inside]
}

proc agc_model::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Time from a change until the level stays within the band around the mean of
# the stretch's last part, over which it must move by less than a quarter of
# the band.
proc agc_model::settling {time levels from to final_length band} {
    if {[lindex $time 0] > $from || [lindex $time end] < $to} {
        measure::fail "settling: the record from [format %.6g [lindex $time 0]] to [format %.6g [lindex $time end]] s does not hold [format %.6g $from] to [format %.6g $to] s"
    }
    lassign [window $time $levels $from $to] times values
    lassign [window $time $levels [expr {$to - $final_length}] $to] - tail
    if {[llength $tail] < 2 || [llength $values] < 3} {
        measure::fail "settling: too few samples from [format %.6g $from] to [format %.6g $to] s"
    }
    set final [average $tail]
    set spread [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    if {$spread > 0.25 * $band} {
        measure::fail "settling: the level still moves by [format %.3g $spread] dB in the last [format %.3g [expr {$final_length * 1e6}]] us before [format %.6g $to] s"
    }
    set settled [measure::settling $times $values $final $band]
    if {$settled eq ""} {
        measure::fail "settling: the level is outside the band at [format %.6g $to] s"
    }
    return [list [expr {max($settled - $from, 0.0)}] $final]
}

# Time from the burst's end until the level stays within the band around its
# mean just before the burst.
proc agc_model::recovery {time levels start end stop before band} {
    if {[lindex $time 0] > $start - $before || [lindex $time end] < $stop} {
        measure::fail "recovery: the record from [format %.6g [lindex $time 0]] to [format %.6g [lindex $time end]] s does not hold [format %.6g [expr {$start - $before}]] to [format %.6g $stop] s"
    }
    lassign [window $time $levels [expr {$start - $before}] $start] - held
    lassign [window $time $levels $end $stop] times values
    if {[llength $held] < 2 || [llength $values] < 3} {
        measure::fail "recovery: too few samples before [format %.6g $start] s or after [format %.6g $end] s"
    }
    set reference [average $held]
    set settled [measure::settling $times $values $reference $band]
    if {$settled eq ""} {
        measure::fail "recovery: the level is not back within $band dB of [format %.4g $reference] dBmV at [format %.6g $stop] s"
    }
    return [list [expr {max($settled - $end, 0.0)}] $reference]
}

# The fitted package is kept and only its sample period is set for the record.
proc agc_model::compile {run folder} {
    variable root
    variable sample_s
    set path [file join $run ganlux_parameters.sv]
    set text [measure::read_text $path]
    set count [regsub -line {^(\s*localparam real SAMPLE_S = ).*;$} $text "\\1[format %.12g $sample_s];" text]
    if {$count != 1} {
        measure::fail "$path: the package sets SAMPLE_S $count times"
    }
    foreach {- name value} [regexp -all -inline -line {^\s*localparam real (\w+_POLE_HZ) = (\S+);$} $text] {
        if {!($value * $sample_s < 0.5)} {
            measure::fail "$path: $name of [format %.4g $value] Hz lies above half the record's sample rate"
        }
    }
    set package [file join $folder ganlux_parameters.sv]
    set channel [open $package w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec -ignorestderr iverilog -g2012 -P ganlux_bench.AGC_ENABLE=1 -o [file join $folder model.vvp] \
            $package [file join $root model agc_parameters.sv] [file join $root model ganlux.sv] \
            [file join $root model bench.sv] 2>@1} message]} {
        measure::fail "iverilog failed ($message)"
    }
}

proc agc_model::run {folder name events length start} {
    variable sample_s
    variable every
    variable average_a
    variable tone_a
    set tone_path [file join $folder $name.tones]
    set channel [open $tone_path w]
    puts $channel "100e6 $tone_a 0"
    close $channel
    set event_path [file join $folder $name.events]
    set channel [open $event_path w]
    puts $channel [join $events \n]
    close $channel
    set samples [expr {round($length / $sample_s) + $every}]
    set level_path [file join $folder $name.dat]
    if {[catch {exec -ignorestderr vvp -n [file join $folder model.vvp] +tones=$tone_path +events=$event_path \
            +out=[file join $folder $name.output.dat] +average=$average_a +samples=$samples +record=1 +noise=0 \
            +agc_start=$start +level=$level_path +every=$every > [file join $folder $name.log] 2>@1} message]} {
        measure::fail "model run $name failed ($message)"
    }
    return $level_path
}

# 3 us, the last 1 us read
proc agc_model::full_level {folder start} {
    variable sample_s
    variable average_a
    variable tone_a
    set tone_path [file join $folder full.tones]
    set channel [open $tone_path w]
    puts $channel "100e6 $tone_a 0"
    close $channel
    set output_path [file join $folder full.dat]
    set record [expr {round(1e-6 / $sample_s)}]
    if {[catch {exec -ignorestderr vvp -n [file join $folder model.vvp] +tones=$tone_path +out=$output_path \
            +average=$average_a +samples=[expr {3 * $record}] +record=$record +noise=0 +agc_start=$start \
            > [file join $folder full.log] 2>@1} message]} {
        measure::fail "model run full failed ($message)"
    }
    return [model_measure::output_level $output_path 100e6 [expr {($record - 1) * $sample_s}]]
}

proc agc_model::main {run} {
    variable root
    variable average_a
    variable tone_a
    variable step_scale
    variable step_up_s
    variable step_down_s
    variable step_end_s
    variable burst_a
    variable burst_start_s
    variable burst_length_s
    variable burst_end_s
    variable band_db
    variable final_s
    variable sample_s
    set tree [tree_state]

    set folder [file join $root build agc_model record]
    file delete -force $folder
    file mkdir $folder
    compile $run $folder

    # model bench figures of the run
    set log [measure::read_text [file join $run command.log]]
    set figures [regexp -all -inline -line {^(\w+) = (\S+)$} $log]
    if {[llength $figures] == 0} {
        measure::fail "$run/command.log: the model bench printed no figures"
    }

    # Both runs start where the least tone is held, found from its level at full
    # gain in a short run with the integrator on its low clamp.
    lassign [model_agc_fit::read_package [file join $root model agc_parameters.sv]] agc law
    set full [full_level $folder [dict get $agc AGC_LOW_V]]
    set start [model_agc_fit::held_control $agc $law $full]

    # runs side by side
    set step_events [list "0 $average_a 1" "$step_up_s $average_a $step_scale" "$step_down_s $average_a 1"]
    set burst_stop [expr {$burst_start_s + $burst_length_s}]
    set burst_events [list "0 $average_a 1" "$burst_start_s [expr {$average_a + $burst_a}] 1" "$burst_stop $average_a 1"]
    set clock_start [clock seconds]
    set jobs {}
    foreach {name events length} [list step $step_events $step_end_s burst $burst_events $burst_end_s] {
        lappend jobs [open |[list [info nameofexecutable] [info script] --run $folder $name $events $length $start 2>@1] r]
    }
    foreach job $jobs {
        set text [read $job]
        if {[catch {close $job} message]} {
            measure::fail "a record run failed: $text $message"
        }
    }
    set seconds [expr {[clock seconds] - $clock_start}]

    # step
    lassign [level_table [file join $folder step.dat]] time levels control
    lassign [settling $time $levels $step_up_s $step_down_s $final_s $band_db] up_s up_level
    lassign [settling $time $levels $step_down_s $step_end_s $final_s $band_db] down_s down_level
    lassign [window $time $control $step_up_s $step_down_s] - up_control
    lassign [window $time $control $step_down_s $step_end_s] - down_control

    # burst
    lassign [level_table [file join $folder burst.dat]] burst_time burst_levels burst_control
    lassign [recovery $burst_time $burst_levels $burst_start_s $burst_stop $burst_end_s $final_s $band_db] \
        recovery_s held_level
    lassign [window $burst_time $burst_control $burst_start_s $burst_end_s] - after_control
    lassign [window $burst_time $burst_levels $burst_stop $burst_end_s] - after_levels
    set least_level [tcl::mathfunc::min {*}$after_levels]
    set most_control [tcl::mathfunc::max {*}$after_control]

    set results [dict create \
        up_us [expr {$up_s * 1e6}] up_level_dbmv $up_level up_control_v [lindex $up_control end] \
        down_us [expr {$down_s * 1e6}] down_level_dbmv $down_level down_control_v [lindex $down_control end] \
        recovery_us [expr {$recovery_s * 1e6}] held_level_dbmv $held_level least_level_dbmv $least_level \
        most_control_v $most_control start_v $start seconds $seconds]
    dict for {name value} $results {
        if {![measure::finite $value]} {
            measure::fail "AGC record: $name is not finite ($value)"
        }
    }

    set picture {}
    if {[auto_execok gnuplot] ne ""} {
        if {[catch {exec gnuplot -e "step='[file join $folder step.dat]'; burst='[file join $folder burst.dat]'; output='[file join $root doc agc_model.png]'" \
                [file join $root doc agc_model.gp] 2>@1} message]} {
            measure::fail "gnuplot failed: $message"
        }
        set picture agc_model.png
    } else {
        puts stderr "agc_model.tcl: gnuplot is not installed, so the record has no plot"
    }
    write_record $tree $figures $agc $results $picture
    dict for {name value} $results {
        puts "$name = [format %.6g $value]"
    }
}

proc agc_model::tree_state {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set state [expr {[exec git -C $root status --porcelain --untracked-files=no] eq "" ? "clean" : "with uncommitted changes"}]
    return "$commit ($state)"
}

proc agc_model::write_record {tree figures agc results picture} {
    variable root
    variable sample_s
    variable every
    variable average_a
    variable tone_a
    variable step_scale
    variable step_up_s
    variable step_down_s
    variable step_end_s
    variable burst_a
    variable burst_start_s
    variable burst_length_s
    variable burst_end_s
    variable band_db
    variable final_s
    set us {apply {{seconds} {format %.4g [expr {$seconds * 1e6}]}}}
    set r {apply {{results name digits} {format %.${digits}f [dict get $results $name]}}}

    set lines [list \
        ".. Generated by make agc-model (tcl/agc_model.tcl) from a model bench run. Do not edit." \
        "" \
        "AGC record of the real-number model" \
        "===================================" \
        "" \
        "The real-number model closes the AGC loop over a millisecond at tt, which a transistor transient with a 100 MHz tone could not do in reasonable time. The record gates nothing and is kept as it comes out." \
        "" \
        "Model" \
        "-----" \
        "" \
        "The detector squares the differential output and low-passes the square at 1 MHz. Its current follows the output power over the set power, from the idle current that it sinks at no signal, limited to the sink and source currents of the detector bench. The current charges the integrator's capacitance, which the clamps hold in their window, and the control voltage sets the gain of the steered stage through the steering law of the held-point bench, read in dB between its grid points. The detector runs on every sample and the integrator and the steering on every sixteenth. The parameters come from the held-point and detector benches at tt, written into the model's AGC parameters by `make agc-parameters`:" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Parameter" \
        "     - Value"]
    dict for {name value} $agc {
        lappend lines "   * - $name" "     - [format %.6g $value]"
    }
    lappend lines "" \
        "The steering law in dB, from [format %.4g [dict get $agc AGC_STEERING_LOW_V]] V to [format %.4g [dict get $agc AGC_STEERING_HIGH_V]] V in equal steps, is [join [lmap value [lindex [model_agc_fit::read_package [file join $root model agc_parameters.sv]] 1] {format %.2f $value}] {, }]." \
        "" \
        "Run" \
        "---" \
        "" \
        "The record was made from the tree of commit $tree. The other parameters are those that the model bench fitted at tt on the same tree just before (`signoff sim signoff/ganlux.toml model --corner tt`), which printed:" \
        ""
    foreach {- name value} $figures {
        lappend lines "- $name = $value"
    }
    lappend lines "" \
        "The model steps at [format %.4g [expr {$sample_s * 1e12}]] ps with its noise source off, on [format %g [expr {$average_a * 1e6}]] uA of average photocurrent and a 100 MHz tone of [format %g [expr {$tone_a * 1e6}]] uA, the least tone of the hold range. The level is the detector's mean square read as the differential peak of a sine, every [format %g [expr {$every * $sample_s * 1e9}]] ns. Both runs start with the integrator at [format %.4f [dict get $results start_v]] V, where the model holds that tone, and ran side by side in [dict get $results seconds] s of wall time." \
        "" \
        "In the step run the tone doubles at [{*}$us $step_up_s] us and halves again at [{*}$us $step_down_s] us, and the run ends at [{*}$us $step_end_s] us. In the burst run the average photocurrent rises by [format %g [expr {$burst_a * 1e3}]] mA from [{*}$us $burst_start_s] us for [{*}$us $burst_length_s] us with the tone on, and the run ends at [{*}$us $burst_end_s] us. A settling time runs from the change until the level stays within $band_db dB of the mean of the last [{*}$us $final_s] us of its stretch, and the recovery from the burst's end until the level stays within $band_db dB of its mean over the [{*}$us $final_s] us before the burst." \
        "" \
        "Results" \
        "-------" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Event" \
        "     - Time to settle (us)" \
        "     - Level after (dBmV)" \
        "     - Control after (V)" \
        "   * - tone up 6 dB" \
        "     - [{*}$r $results up_us 1]" \
        "     - [{*}$r $results up_level_dbmv 3]" \
        "     - [{*}$r $results up_control_v 4]" \
        "   * - tone down 6 dB" \
        "     - [{*}$r $results down_us 1]" \
        "     - [{*}$r $results down_level_dbmv 3]" \
        "     - [{*}$r $results down_control_v 4]" \
        "   * - burst of [format %g [expr {$burst_a * 1e3}]] mA, [{*}$us $burst_length_s] us" \
        "     - [{*}$r $results recovery_us 1]" \
        "     - [{*}$r $results held_level_dbmv 3] before the burst" \
        "     - up to [{*}$r $results most_control_v 4]" \
        "" \
        "In the model the burst reaches the output only at its two edges, through the couplings and the servo. Each edge holds the detector at its source limit for about a microsecond and raises the control voltage, so the gain falls and the level after the burst drops as low as [{*}$r $results least_level_dbmv 1] dBmV before the loop brings it back. Near the held points of these tones the steering is flat, so the loop crosses over at a few kHz and settles in hundreds of microseconds." \
        "" \
        "The model holds the steering law flat past the keep tap, where the held-point bench has no figures, and keeps the steered stage's pole where it is at full gain. The detector's own poles are not measured by any bench, so its 1 MHz low-pass is a choice of the model, more than ten times the loop's crossover at the steep end of the steering. The model does not clip: its RGC and gain stage stay linear through the burst and only the output stage's cubic compresses, so the record says nothing of the transistors' overload."
    if {$picture ne ""} {
        lappend lines "" ".. image:: $picture"
    }
    set channel [open [file join $root doc agc_model.rst] w]
    puts $channel [join $lines \n]
    close $channel
}

if {[file tail $argv0] eq "agc_model.tcl"} {
    measure::main agc_model.tcl {
        if {[lindex $argv 0] eq "--run"} {
            agc_model::run {*}[lrange $argv 1 end]
        } elseif {[llength $argv] == 1} {
            agc_model::main [file normalize [lindex $argv 0]]
        } else {
            measure::fail "usage: tclsh tcl/agc_model.tcl MODEL_RUN_FOLDER"
        }
    }
}
