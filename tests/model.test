package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 model.test
source [file join $root tcl model_fit.tcl]
source [file join $root tcl model_measure.tcl]

set pi [expr {acos(-1)}]
set parameters [dict create SAMPLE_S 20e-12 TRANSIMPEDANCE_OHM 1000.0 INPUT_POLE_HZ 2e9 INPUT_Q 0.7071 \
    ISOLATOR_GAIN 0.5 ISOLATOR_COUPLING_HZ 1e6 ISOLATOR_POLE_HZ 3e9 GAIN_STAGE_GAIN 4.0 GAIN_STAGE_POLE_HZ 1.5e9 \
    OUTPUT_COUPLING_HZ 2e6 OUTPUT_GAIN 1.0 OUTPUT_POLE_HZ 6e9 CUBIC_PER_V2 0.0 NOISE_A_RTHZ 0.0 SERVO_HZ 100e3 SEED 1]

# one compiled model a parameter set
proc compile {name changes} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder ganlux_parameters.sv] w]
    puts $channel [model_fit::package [dict merge $::parameters $changes]]
    close $channel
    exec iverilog -g2012 -o [file join $folder model.vvp] [file join $folder ganlux_parameters.sv] \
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
proc ratio {f pole} {
    return [expr {tan($::pi * $f * 20e-12) / tan($::pi * $pole * 20e-12)}]
}

proc magnitude_db {f} {
    set x [ratio $f 2e9]
    set pair [expr {1.0 / hypot(1 - $x * $x, $x / 0.7071)}]
    set poles 1.0
    foreach pole {3e9 1.5e9 6e9} {
        set poles [expr {$poles / hypot(1, [ratio $f $pole])}]
    }
    set coupling 1.0
    foreach corner {1e6 2e6} {
        set coupling [expr {$coupling * [ratio $f $corner] / hypot(1, [ratio $f $corner])}]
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

foreach name {linear servo cubic noise seeded} {
    removeDirectory $name
}
cleanupTests
