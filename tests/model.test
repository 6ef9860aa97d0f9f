package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 model.test
source [file join $root tcl model_fit.tcl]
source [file join $root tcl model_measure.tcl]
source [file join $root tcl model_agc_fit.tcl]

set pi [expr {acos(-1)}]
set parameters [dict create SAMPLE_S 20e-12 TRANSIMPEDANCE_OHM 1000.0 INPUT_POLE_HZ 2e9 INPUT_Q 0.7071 \
    ISOLATOR_GAIN 0.5 ISOLATOR_COUPLING_HZ 1e6 ISOLATOR_POLE_HZ 3e9 GAIN_STAGE_GAIN 4.0 GAIN_STAGE_POLE_HZ 1.5e9 \
    OUTPUT_COUPLING_HZ 2e6 OUTPUT_GAIN 1.0 OUTPUT_POLE_HZ 6e9 CUBIC_PER_V2 0.0 NOISE_A_RTHZ 0.0 SERVO_HZ 100e3 SEED 1]

# A steering law of 4 dB a step, 24 dB/V, and a set level that rises by 1 dB
# from the full-gain end to the steep end.
set agc [dict create AGC_LOW_V 0.4 AGC_HIGH_V 2.9 AGC_CAPACITANCE_F 1e-12 AGC_SINK_A 0.1e-6 AGC_SOURCE_A 2e-6 \
    AGC_DETECTOR_LOW_V 1.0 AGC_SET_LOW_DBMV 17.6 AGC_IDLE_LOW_A 0.16e-6 \
    AGC_DETECTOR_HIGH_V 2.0 AGC_SET_HIGH_DBMV 18.6 AGC_IDLE_HIGH_A 0.32e-6 \
    AGC_STEERING_LOW_V 1.0 AGC_STEERING_HIGH_V 2.0 AGC_HELD_LEVEL_DBMV 17.6]
set law {0 -4 -8 -12 -16 -20 -24}

# one compiled model a parameter set
proc compile {name changes {agc_enable 0} {agc_changes {}}} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder ganlux_parameters.sv] w]
    puts $channel [model_fit::package [dict merge $::parameters $changes]]
    close $channel
    set channel [open [file join $folder agc_parameters.sv] w]
    puts $channel [model_agc_fit::package [dict merge $::agc $agc_changes] $::law]
    close $channel
    exec iverilog -g2012 -P ganlux_bench.AGC_ENABLE=$agc_enable -o [file join $folder model.vvp] \
        [file join $folder ganlux_parameters.sv] [file join $folder agc_parameters.sv] \
        [file join $::root model ganlux.sv] [file join $::root model bench.sv] 2>@1
    return $folder
}

proc run {folder name tones samples record args} {
    set tone_path [makeFile [join $tones \n] $name.tones $folder]
    set output [file join $folder $name.dat]
    exec vvp -n [file join $folder model.vvp] +tones=$tone_path +out=$output +average=200e-6 \
        +samples=$samples +record=$record {*}$args
    return $output
}

# The bilinear transform maps f to tan(pi f T), and each pole is prewarped.
proc ratio {f pole {sample 20e-12}} {
    return [expr {tan($::pi * $f * $sample) / tan($::pi * $pole * $sample)}]
}

proc magnitude_db {f {sample 20e-12}} {
    set x [ratio $f 2e9 $sample]
    set pair [expr {1.0 / hypot(1 - $x * $x, $x / 0.7071)}]
    set poles 1.0
    foreach pole {3e9 1.5e9 6e9} {
        set poles [expr {$poles / hypot(1, [ratio $f $pole $sample])}]
    }
    set coupling 1.0
    foreach corner {1e6 2e6} {
        set coupling [expr {$coupling * [ratio $f $corner $sample] / hypot(1, [ratio $f $corner $sample])}]
    }
    set servo [expr {$f / hypot($f, 100e3)}]
    return [expr {20 * log10(1000.0 * 0.5 * 4.0 * $pair * $poles * $coupling * $servo)}]
}

set linear [compile linear {}]

test model-100mhz {transimpedance at 100 MHz follows the equations} -body {
    set path [run $linear tz100 {"100e6 20e-6 0"} 15000 5001 +noise=0]
    expr {abs([model_measure::transimpedance $path 100e6 99e-9] - [magnitude_db 100e6]) < 0.003}
} -result 1

test model-1ghz {transimpedance at 1 GHz follows the equations} -body {
    set path [run $linear tz1g {"1e9 2e-6 0"} 7500 2501 +noise=0]
    expr {abs([model_measure::transimpedance $path 1e9 49e-9] - [magnitude_db 1e9]) < 0.003}
} -result 1

# The record starts 1 us in, when the couplings have settled.
test model-5mhz {both couplings shape the lower band} -body {
    set path [run $linear tz5m {"5e6 20e-6 0"} 100000 50000 +noise=0]
    expr {abs([model_measure::transimpedance $path 5e6 999e-9] - [magnitude_db 5e6]) < 0.05}
} -result 1

test model-servo {the servo takes up the average photocurrent} -body {
    set folder [compile servo {SERVO_HZ 1e6}]
    set path [run $folder servo {} 100000 10 +noise=0 +servo_start=0]
    set table [measure::read_table $path]
    set servo [lindex [measure::column $table i(servo)] end]
    set output [lindex [measure::column $table v(out)] end]
    list [expr {abs($servo / 200e-6 - 1) < 1e-3}] [expr {abs($output) < 1e-3}]
} -result {1 1}

test model-cubic {two tones give the product of the cubic} -body {
    set folder [compile cubic {CUBIC_PER_V2 0.5 INPUT_POLE_HZ 8e9 ISOLATOR_POLE_HZ 20e9 GAIN_STAGE_POLE_HZ 20e9 OUTPUT_POLE_HZ 20e9}]
    set drive [expr {0.0775 / 2000.0}]
    set path [run $folder two_tone [list "500e6 $drive 0" "510e6 $drive 0"] 10001 5001 +noise=0]
    lassign [model_measure::intermodulation $path] im3
    expr {abs($im3 - 20 * log10(0.75 * 0.5 * 0.0775 ** 2)) < 0.3}
} -result 1

# The pair alone sets the noise bandwidth, pi/2 Q f0, with the other poles far out.
test model-noise {the output noise follows the input density} -body {
    set folder [compile noise {NOISE_A_RTHZ 10e-12 ISOLATOR_POLE_HZ 20e9 GAIN_STAGE_POLE_HZ 20e9 OUTPUT_POLE_HZ 20e9 INPUT_POLE_HZ 1e9}]
    set path [run $folder noise {} 30000 25000 +noise=1]
    set values [measure::column [measure::read_table $path] v(out)]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    set rms [expr {sqrt($sum / [llength $values])}]
    set expected [expr {2000.0 * 10e-12 * sqrt($::pi / 2 * 0.7071 * 1e9)}]
    expr {abs($rms / $expected - 1) < 0.1}
} -result 1

test model-seed {the noise repeats with its seed} -body {
    set folder [compile seeded {NOISE_A_RTHZ 10e-12}]
    set first [measure::column [measure::read_table [run $folder first {} 200 100 +noise=1]] v(out)]
    set second [measure::column [measure::read_table [run $folder second {} 200 100 +noise=1]] v(out)]
    list [expr {$first eq $second}] [expr {[lindex $first end] != 0}]
} -result {1 1}

test model-missing-tones {a missing tone file stops the model} -body {
    exec vvp -n [file join $linear model.vvp] +tones=[file join $linear absent.tones] \
        +out=[file join $linear absent.dat] +average=200e-6 +samples=10 +record=5
} -returnCodes error -match glob -result {*cannot open*}

test model-garbled-tones {a garbled tone stops the model} -body {
    run $linear garbled {"100e6 twenty 0"} 10 5
} -returnCodes error -match glob -result {*unreadable line*}

test model-record {a record longer than the run stops the model} -body {
    run $linear long {"100e6 20e-6 0"} 10 20
} -returnCodes error -match glob -result {*no +record count within the samples*}

# AGC
# The AGC runs step at 62.5 ps. A tone of 10 dB over the set level at full gain
# is held where 24 dB/V less the 1 dB/V rise of the set level takes 10 dB off,
# 1.4 V, at 18.0 dBmV.
set agc_sample 62.5e-12
set full_db [magnitude_db 100e6 $agc_sample]
proc agc_tone {over_db} {
    return [expr {1e-3 * 10 ** ((17.6 + $over_db - $::full_db) / 20.0)}]
}

proc agc_run {folder name tone samples record args} {
    set output [run $folder $name [list "100e6 $tone 0"] $samples $record +noise=0 {*}$args]
    return $output
}

# control voltage of a level record at a time
proc control_at {path at} {
    set table [measure::read_table $path]
    return [measure::interpolate [measure::axis $table] [measure::column $table v(agc)] $at]
}

set agc_off [compile agc_off [list SAMPLE_S $agc_sample]]
set agc_on [compile agc_on [list SAMPLE_S $agc_sample] 1]

test model-agc-off {with the AGC off a tone over the set level comes out at full gain} -body {
    set path [agc_run $agc_off off [agc_tone 10] 16000 8001]
    expr {abs([model_measure::transimpedance $path 100e6 499e-9] - $full_db) < 0.003}
} -result 1

test model-agc-off-parameters {with the AGC off its parameters do not reach the output} -body {
    set other [compile agc_other [list SAMPLE_S $agc_sample] 0 {AGC_SET_LOW_DBMV -20 AGC_CAPACITANCE_F 1e-15}]
    set first [measure::read_text [agc_run $agc_off same [agc_tone 10] 4000 4000]]
    set second [measure::read_text [agc_run $other same [agc_tone 10] 4000 4000]]
    expr {$first eq $second}
} -result 1

# After 15 us the loop's time constant of about 1 us leaves nothing of the
# start, and the detector's ripple at 200 MHz is 0.5 percent of its mean square,
# so the level is held within 0.01 dB. A swapped sign rails the integrator, and
# a peak read as the rms or a set level read at the wrong end is off by 0.2 dB
# or more.
test model-agc-held {a tone over the set level is held at the set level} -body {
    set path [agc_run $agc_on held [agc_tone 10] 240000 16000 +agc_start=1.0 +level=[file join $agc_on held_level.dat] +every=160]
    set level [model_measure::output_level $path 100e6 999e-9]
    set control [control_at [file join $agc_on held_level.dat] 14.9e-6]
    list [expr {abs($level - 18.0) < 0.02}] [expr {abs($control - 1.4) < 0.002}]
} -result {1 1}

# Below the steering grid the gain is full, and past it 24 dB down where the set
# level is 1 dB higher, so 3 dB over the set level at each end gives
# idle (10^0.3 - 1) / C, 0.159 V/us at the full-gain end and twice that at the
# steep end.
test model-agc-square-law {the detector current follows the output power} -body {
    set low [file join $agc_on low_level.dat]
    agc_run $agc_on low [agc_tone 3] 32000 1 +agc_start=0.5 +level=$low +every=160
    set high [file join $agc_on high_level.dat]
    agc_run $agc_on high [agc_tone 28] 32000 1 +agc_start=2.05 +level=$high +every=160
    set low_rate [expr {([control_at $low 1.8e-6] - [control_at $low 0.8e-6]) / 1.0}]
    set high_rate [expr {([control_at $high 1.9e-6] - [control_at $high 1.0e-6]) / 0.9}]
    list [expr {abs($low_rate / 0.1592 - 1) < 0.01}] [expr {abs($high_rate / 0.3185 - 1) < 0.01}]
} -result {1 1}

# With no tone the detector would sink its idle current, 0.16 uA, and is held to
# the sink limit of 0.1 uA, and far over the set level it sources 2 uA.
test model-agc-limits {the detector current is held to its sink and source limits} -body {
    set dark [file join $agc_on dark_level.dat]
    run $agc_on dark {} 96000 1 +noise=0 +agc_start=1.5 +level=$dark +every=160
    set loud [file join $agc_on loud_level.dat]
    agc_run $agc_on loud [agc_tone 40] 16000 1 +agc_start=0.5 +level=$loud +every=160
    set sink_rate [expr {([control_at $dark 5e-6] - [control_at $dark 1e-6]) / 4.0}]
    set source_rate [expr {([control_at $loud 0.5e-6] - [control_at $loud 0.3e-6]) / 0.2}]
    list [expr {abs($sink_rate / -0.1 - 1) < 0.01}] [expr {abs($source_rate / 2.0 - 1) < 0.01}]
} -result {1 1}

test model-agc-clamps {the clamps hold the integrator in its window} -body {
    set dark [file join $agc_on clamp_dark_level.dat]
    run $agc_on clamp_dark {} 240000 1 +noise=0 +agc_start=1.5 +level=$dark +every=1600
    set loud [file join $agc_on clamp_loud_level.dat]
    agc_run $agc_on clamp_loud [agc_tone 40] 32000 1 +agc_start=1.5 +level=$loud +every=1600
    list [format %.4f [control_at $dark 14.9e-6]] [format %.4f [control_at $loud 1.9e-6]]
} -result {0.4000 2.9000}

# A capacitance of 1 F holds the integrator where it starts. Read in dB, half
# way from -4 to -8 dB is -6 dB, where a line in amplitude gives -5.77 dB.
test model-agc-steering {the steering law sets the gain in dB between its points} -body {
    set held [compile agc_held [list SAMPLE_S $agc_sample] 1 {AGC_CAPACITANCE_F 1.0}]
    set result {}
    foreach control {0.8 1.25 2.2} {
        set path [agc_run $held steer_$control [agc_tone 0] 16000 8001 +agc_start=$control]
        lappend result [format %.2f [expr {[model_measure::transimpedance $path 100e6 499e-9] - $full_db}]]
    }
    set result
} -result {0.00 -6.00 -24.00}

test model-agc-level-off {a level record with the AGC off stops the model} -body {
    agc_run $agc_off level_off [agc_tone 0] 100 10 +level=[file join $agc_off level.dat] +every=10
} -returnCodes error -match glob -result {*a level record needs the AGC on*}

test model-agc-events {events out of order stop the model} -body {
    set events [makeFile "1e-6 200e-6 1\n0.5e-6 200e-6 2" backward.events $agc_on]
    agc_run $agc_on backward [agc_tone 0] 100 10 +events=$events
} -returnCodes error -match glob -result {*event times do not rise*}

test model-agc-garbled-events {a garbled event stops the model} -body {
    set events [makeFile "1e-6 lots 1" garbled.events $agc_on]
    agc_run $agc_on garbled_events [agc_tone 0] 100 10 +events=$events
} -returnCodes error -match glob -result {*unreadable line*}

test model-agc-missing-package {the model does not build without its AGC parameters} -body {
    set folder [makeDirectory agc_missing]
    set channel [open [file join $folder ganlux_parameters.sv] w]
    puts $channel [model_fit::package $::parameters]
    close $channel
    exec iverilog -g2012 -o [file join $folder model.vvp] [file join $folder ganlux_parameters.sv] \
        [file join $::root model ganlux.sv] [file join $::root model bench.sv] 2>@1
} -returnCodes error -match glob -result {*syntax error*}

foreach name {linear servo cubic noise seeded agc_off agc_other agc_on agc_held agc_missing} {
    removeDirectory $name
}
cleanupTests
