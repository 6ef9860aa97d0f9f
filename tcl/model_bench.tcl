source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] model_measure.tcl]
source [file join [file dirname [info script]] model_agc_fit.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable average_a 200e-6

    # The stages are fitted from the lower band edge to a fifth beyond the
    # upper one. Above that the drawn RGC falls faster than any one pair.
    variable fit_band {30e6 1.2e9}

    # The AGC runs step at 62.5 ps, 160 samples a period of their 100 MHz tone,
    # and each reads its last 1 us.
    variable agc_sample_s 62.5e-12
    variable agc_samples 160000
    variable agc_record 16000
}

proc model_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        measure::fail "$name is not set, so the model bench has no corner to run"
    }
    return $::env($name)
}

proc model_bench::subcircuits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [lmap {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {string tolower $name}]
}

# The netlist brings the cells, so an include that only defines cells in it
# is dropped and every other include is made absolute.
proc model_bench::deck {bench header netlist} {
    variable root
    set path [file join $root benches $bench.sp]
    if {![file exists $path]} {
        measure::fail "$path: no such bench"
    }
    set cells [subcircuits $netlist]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> included]} {
            set included [file join $root [string trim $included {"'}]]
            set defined [subcircuits $included]
            if {[llength $defined] > 0 && [llength [lmap cell $defined {expr {$cell in $cells ? [continue] : $cell}}]] == 0} {
                continue
            }
            set line ".include $included"
        }
        lappend deck $line
    }
    return [join $deck \n]
}

proc model_bench::simulate {bench folder header netlist} {
    set run [file join $folder $bench]
    file mkdir $run
    set channel [open [file join $run run.sp] w]
    puts $channel [deck $bench $header $netlist]
    close $channel
    set log [file join $run run.log]
    if {[catch {exec -ignorestderr sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"} message]} {
        measure::fail "$bench: ngspice failed ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^\s*error\b.*$} $text line] || [regexp -line {simulation\(s\) aborted} $text line]} {
        measure::fail "$bench: $line, see $log"
    }
    return [list $run $text]
}

proc model_bench::model_run {folder name tones samples record noise} {
    variable average_a
    set tone_path [file join $folder $name.tones]
    set output_path [file join $folder $name.dat]
    set channel [open $tone_path w]
    foreach tone $tones {
        puts $channel $tone
    }
    close $channel
    if {[catch {exec -ignorestderr vvp -n [file join $folder model.vvp] +tones=$tone_path +out=$output_path \
            +average=$average_a +samples=$samples +record=$record +noise=$noise > [file join $folder $name.log] 2>@1} message]} {
        measure::fail "model run $name failed ($message)"
    }
    return $output_path
}

proc model_bench::fit {folder header netlist} {
    variable fit_band
    lassign [simulate rgc $folder $header $netlist] run text
    set noise [model_fit::figures $text total_pa rgc]

    lassign [simulate isolator $folder $header $netlist] run text
    set coupling [dict get [model_fit::figures $text corner_mhz isolator] corner_mhz]
    set isolator [model_fit::response [file join $run isolator_response.dat] 10e6 20e9]
    lassign [model_fit::pole [model_fit::response [file join $run isolator_response.dat] {*}$fit_band]] \
        isolator_gain isolator_pole

    # The RGC is taken from the drawn core, whose wiring slows its input
    # pair, less the follower of the isolator bench.
    lassign [simulate core $folder $header $netlist] run text
    set core [model_fit::response [file join $run core_response.dat] {*}$fit_band]
    lassign [model_fit::pole_pair [model_fit::quotient $core $isolator]] transimpedance input_pole input_q

    lassign [simulate gain $folder $header $netlist] run text
    dict set noise in_pa [dict get [model_fit::figures $text in_pa gain] in_pa]
    lassign [model_fit::pole [model_fit::response [file join $run gain_response.dat] {*}$fit_band]] \
        gain_gain gain_pole

    lassign [simulate output $folder $header $netlist] run text
    set distortion [model_fit::figures $text {im3_dbc pout_dbm} output]
    set output_coupling [dict get [model_fit::figures $text coupling_mhz output] coupling_mhz]
    lassign [model_fit::pole [model_fit::response [file join $run output_response.dat] {*}$fit_band]] \
        output_gain output_pole

    lassign [simulate servo $folder $header $netlist] run text
    set crossover [dict get [model_fit::figures $text fu_khz servo] fu_khz]

    return [dict create \
        SAMPLE_S 20e-12 \
        TRANSIMPEDANCE_OHM $transimpedance \
        INPUT_POLE_HZ $input_pole \
        INPUT_Q $input_q \
        ISOLATOR_GAIN $isolator_gain \
        ISOLATOR_COUPLING_HZ [expr {$coupling * 1e6}] \
        ISOLATOR_POLE_HZ $isolator_pole \
        GAIN_STAGE_GAIN $gain_gain \
        GAIN_STAGE_POLE_HZ $gain_pole \
        OUTPUT_COUPLING_HZ [expr {$output_coupling * 1e6}] \
        OUTPUT_GAIN $output_gain \
        OUTPUT_POLE_HZ $output_pole \
        CUBIC_PER_V2 [model_fit::cubic [dict get $distortion im3_dbc] [dict get $distortion pout_dbm] 75.0] \
        NOISE_A_RTHZ [expr {[model_fit::quadrature [dict get $noise total_pa] [dict get $noise in_pa]] * 1e-12}] \
        SERVO_HZ [expr {$crossover * 1e3}] \
        SEED 1]
}

proc model_bench::compile {folder parameters {agc 0}} {
    variable root
    set package [file join $folder ganlux_parameters.sv]
    set channel [open $package w]
    puts -nonewline $channel [model_fit::package $parameters]
    close $channel
    if {[catch {exec -ignorestderr iverilog -g2012 -P ganlux_bench.AGC_ENABLE=$agc -o [file join $folder model.vvp] \
            $package [file join $root model agc_parameters.sv] [file join $root model ganlux.sv] \
            [file join $root model bench.sv] 2>@1} message]} {
        measure::fail "iverilog failed ($message)"
    }
}

# 20 ps samples, so 50 a nanosecond
proc model_bench::figures {folder} {
    set tz100 [model_measure::transimpedance \
        [model_run $folder tz100 {"100e6 20e-6 0"} 25000 10000 1] 100e6 199e-9]

    # small tone swept in frequency, noise off
    set points [list [list 100e6 [model_measure::transimpedance \
        [model_run $folder sweep_reference {"100e6 2e-6 0"} 5000 2500 0] 100e6 49e-9]]]
    for {set step 0} {$step <= 40} {incr step} {
        set frequency [expr {300e6 * (4e9 / 300e6) ** ($step / 40.0)}]
        set path [model_run $folder sweep_$step [list "$frequency 2e-6 0"] 3500 2500 0]
        lappend points [list $frequency [model_measure::transimpedance $path $frequency 49e-9]]
    }
    set f3db [model_measure::band_edge $points]

    # drive for 38.73 mV per tone at each side, then two tones
    set drives {}
    foreach frequency {500e6 510e6} {
        set path [model_run $folder drive_[expr {int($frequency / 1e6)}] [list "$frequency 2e-6 0"] 5000 2500 0]
        set ohms [expr {10 ** ([model_measure::transimpedance $path $frequency 49e-9] / 20.0)}]
        lappend drives [expr {0.03873 / (0.5 * $ohms)}]
    }
    set path [model_run $folder two_tone [list "500e6 [lindex $drives 0] 0" "510e6 [lindex $drives 1] 0"] 10001 5001 0]
    lassign [model_measure::intermodulation $path] im3 pout

    return [list $tz100 [expr {$f3db / 1e9}] $im3 $pout]
}

proc model_bench::agc_run {run name tone samples record start} {
    variable average_a
    variable agc_sample_s
    set tone_path [file join $run $name.tones]
    set channel [open $tone_path w]
    puts $channel "100e6 $tone 0"
    close $channel
    set output_path [file join $run $name.dat]
    if {[catch {exec -ignorestderr vvp -n [file join $run model.vvp] +tones=$tone_path +out=$output_path \
            +average=$average_a +samples=$samples +record=$record +noise=0 +agc_start=$start \
            > [file join $run $name.log] 2>@1} message]} {
        measure::fail "model run $name failed ($message)"
    }
    return [model_measure::output_level $output_path 100e6 [expr {($record - 1) * $agc_sample_s}]]
}

# The loop holds a tone that comes out 1 dB over the set level at full gain.
# Near full gain it takes hundreds of microseconds to settle, so a first run
# reads the full-gain level with the integrator still below the dump tap, and
# the second starts the integrator at the model's held point for that level.
proc model_bench::agc_level {folder parameters tz100} {
    variable root
    variable agc_sample_s
    variable agc_samples
    variable agc_record
    lassign [model_agc_fit::read_package [file join $root model agc_parameters.sv]] agc law
    set tone [expr {1e-3 * 10 ** (([dict get $agc AGC_SET_LOW_DBMV] + 1.0 - $tz100) / 20.0)}]
    set run [file join $folder agc]
    file mkdir $run
    compile $run [dict replace $parameters SAMPLE_S $agc_sample_s] 1
    set full [agc_run $run agc_full $tone [expr {3 * $agc_record}] $agc_record [dict get $agc AGC_LOW_V]]
    set start [model_agc_fit::held_control $agc $law $full]
    set level [agc_run $run agc_held $tone $agc_samples $agc_record $start]
    return [list $level [dict get $agc AGC_HELD_LEVEL_DBMV]]
}

proc model_bench::main {} {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]

    set parameters [fit $folder $header $netlist]
    compile $folder $parameters
    lassign [figures $folder] tz100 f3db im3 pout
    lassign [agc_level $folder $parameters $tz100] agc_level transistor_agc_level

    # transistors on the same netlist
    lassign [simulate ac $folder $header $netlist] run text
    set transistors [dict get [model_fit::figures $text tz100_dbohm ac] tz100_dbohm]

    foreach {name value} [list tz100_error_db [expr {$tz100 - $transistors}] tz100_dbohm $tz100 \
            transistor_tz100_dbohm $transistors f3db_ghz $f3db im3_dbc $im3 pout_dbm $pout \
            model_agc_level_dbmv $agc_level transistor_agc_level_tt_dbmv $transistor_agc_level] {
        puts "$name = [format %.6g $value]"
    }
}

if {[file tail $argv0] eq "model_bench.tcl"} {
    measure::main model_bench.tcl {
        model_bench::main
    }
}
