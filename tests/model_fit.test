package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_fit.tcl]

set pi [expr {acos(-1)}]

# complex response written as ngspice's wrdata writes it
proc response_file {name formula {sign 1.0} {delay 0.0}} {
    set lines [list "frequency h h"]
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e6 * 10 ** ($k / 50.0)}]
        lassign [{*}$formula $f] re im
        set phase [expr {-2 * $::pi * $f * $delay}]
        set rotated_re [expr {$sign * ($re * cos($phase) - $im * sin($phase))}]
        set rotated_im [expr {$sign * ($re * sin($phase) + $im * cos($phase))}]
        lappend lines [format "%.9e %.9e %.9e" $f $rotated_re $rotated_im]
    }
    return [makeFile [join $lines \n] $name]
}

proc divide {numerator re im} {
    set magnitude2 [expr {$re * $re + $im * $im}]
    return [list [expr {$numerator * $re / $magnitude2}] [expr {-$numerator * $im / $magnitude2}]]
}

proc pair {gain pole q f} {
    set x [expr {$f / $pole}]
    return [divide $gain [expr {1 - $x * $x}] [expr {$x / $q}]]
}

proc single {gain pole f} {
    return [divide $gain 1.0 [expr {$f / $pole}]]
}

proc rising {gain corner f} {
    lassign [single 1.0 $corner $f] re im
    return [list [expr {$gain * (1 - $re)}] [expr {-$gain * $im}]]
}

proc near {expected actual tolerance} {
    return [expr {abs($actual / $expected - 1) <= $tolerance}]
}

test pole-pair-known {a pole pair with peaking comes back} -body {
    set points [model_fit::response [response_file pair.dat {pair 900.0 1.5e9 1.1}] 30e6 2e9]
    lassign [model_fit::pole_pair $points] gain pole q
    list [near 900.0 $gain 1e-6] [near 1.5e9 $pole 1e-6] [near 1.1 $q 1e-6]
} -result {1 1 1}

test pole-pair-low-q {a damped pair keeps its own Q} -body {
    set points [model_fit::response [response_file damped.dat {pair 900.0 1.5e9 0.55}] 30e6 2e9]
    lassign [model_fit::pole_pair $points] gain pole q
    list [near 1.5e9 $pole 1e-6] [near 0.55 $q 1e-6]
} -result {1 1}

test pole-pair-inverted {an inverting stage fits the same pair} -body {
    set points [model_fit::response [response_file inverted.dat {pair 900.0 1.5e9 1.1} -1.0] 30e6 2e9]
    lassign [model_fit::pole_pair $points] gain pole q
    list [near 900.0 $gain 1e-6] [near 1.5e9 $pole 1e-6] [near 1.1 $q 1e-6]
} -result {1 1 1}

test pole-known {one pole and its gain come back} -body {
    set points [model_fit::response [response_file pole.dat {single 3.5 1.6e9}] 30e6 5e9]
    lassign [model_fit::pole $points] gain pole
    list [near 3.5 $gain 1e-6] [near 1.6e9 $pole 1e-6]
} -result {1 1}

test pole-delay {extra phase does not move the fitted magnitude} -body {
    set points [model_fit::response [response_file delayed.dat {single 1.6 6e9} 1.0 50e-12] 30e6 10e9]
    lassign [model_fit::pole $points] gain pole
    list [near 1.6 $gain 1e-6] [near 6e9 $pole 1e-6]
} -result {1 1}

test pole-residual {one pole cannot follow two far apart} -body {
    model_fit::pole [model_fit::response [response_file damped_pair.dat {pair 900.0 1e9 0.3}] 30e6 2e9]
} -returnCodes error -match glob -result {pole fit: the fit is * dB off the response at *}

test pole-rising {a high-pass response does not fit a low-pass pole} -body {
    model_fit::pole [model_fit::response [response_file rising.dat {rising 2.0 1e9}] 30e6 5e9]
} -returnCodes error -match glob -result {pole fit: no low-pass pole fits*}

test pole-pair-rising {a high-pass response does not fit a low-pass pair} -body {
    model_fit::pole_pair [model_fit::response [response_file rising2.dat {rising 2.0 1e9}] 30e6 5e9]
} -returnCodes error -match glob -result {pole pair fit:*}

test response-missing {a missing response fails} -body {
    model_fit::response [file join [temporaryDirectory] absent.dat] 30e6 2e9
} -returnCodes error -match glob -result {*no such file}

test response-garbled {a garbled response fails} -body {
    model_fit::response [makeFile "frequency h h\n1e6 0.5 x\n" garbled.dat] 30e6 2e9
} -returnCodes error -match glob -result {*is not a finite number}

test response-two-columns {a response with no imaginary part fails} -body {
    model_fit::response [makeFile "frequency h\n1e6 0.5\n2e6 0.5\n" real.dat] 30e6 2e9
} -returnCodes error -match glob -result {*columns are needed}

test response-band {a band with too few points fails} -body {
    model_fit::response [response_file short.dat {single 3.5 1.6e9}] 100e6 110e6
} -returnCodes error -match glob -result {*at least 4 are needed}

test response-zero {a zero response fails} -body {
    model_fit::response [makeFile "frequency h h\n1e8 0 0\n2e8 1 0\n3e8 1 0\n4e8 1 0\n" zero.dat] 30e6 2e9
} -returnCodes error -match glob -result {*the response is zero*}

proc cascade {f} {
    lassign [pair 900.0 1.3e9 1.0 $f] a b
    lassign [single 0.77 2.7e9 $f] c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

# The divisor's points are a quarter as dense, so most quotients are interpolated.
proc coarse_follower {} {
    set points {}
    for {set k 0} {$k <= 50} {incr k} {
        set f [expr {1e6 * 10 ** ($k / 12.5)}]
        lappend points [list $f {*}[single 0.77 2.7e9 $f]]
    }
    return $points
}

test quotient-known {the core less its follower gives back the pair} -body {
    set core [model_fit::response [response_file quotient_core.dat cascade] 30e6 1.2e9]
    lassign [model_fit::pole_pair [model_fit::quotient $core [coarse_follower]]] gain pole q
    list [near 900.0 $gain 2e-3] [near 1.3e9 $pole 2e-3] [near 1.0 $q 5e-3]
} -result {1 1 1}

test quotient-short-divisor {a divisor that stops below the band fails} -body {
    set core [model_fit::response [response_file quotient_short.dat cascade] 30e6 1.2e9]
    model_fit::quotient $core [lrange [coarse_follower] 0 30]
} -returnCodes error -match glob -result {quotient: the divisor does not reach*}

test least-squares-singular {one frequency cannot fix two unknowns} -body {
    model_fit::least_squares {{1.0 2.0 1.0 4.0} {1.0 2.0 1.0 4.0}}
} -returnCodes error -match glob -result {least squares:*}

# 3/4 c U^2 with U = 2 x 38.73 mV
test cubic-known {the cubic gives back its own product} -body {
    set side [expr {sqrt(2 * 75 * 1e-3 * 10 ** (-20 / 10.0))}]
    set im3 [expr {20 * log10(0.75 * 0.2 * (2 * $side) ** 2)}]
    near 0.2 [model_fit::cubic $im3 -20.0 75.0] 1e-9
} -result 1

test cubic-level {a tone 6 dB higher needs a quarter of the cubic} -body {
    set low [model_fit::cubic -60.0 -20.0 75.0]
    set high [model_fit::cubic -60.0 -14.0 75.0]
    near 0.25 [expr {$high / $low}] 1e-2
} -result 1

test cubic-above {a product above its tone fails} -body {
    model_fit::cubic 3.0 -20.0 75.0
} -returnCodes error -match glob -result {*is not below its tone}

test cubic-not-number {a missing product fails} -body {
    model_fit::cubic nan -20.0 75.0
} -returnCodes error -match glob -result {*im3_dbc is not a finite number*}

test quadrature-known {noise shares add in power} -body {
    model_fit::quadrature 3.0 4.0
} -result 5.0

test quadrature-negative {a negative density fails} -body {
    model_fit::quadrature 3.0 -4.0
} -returnCodes error -match glob -result {*is not a noise density}

test figures-known {printed figures are read by name} -body {
    model_fit::figures "total_pa = 9.5\nother = 1\n  in_pa            =  1.234000e+00\n" {total_pa in_pa} bench
} -result {total_pa 9.5 in_pa 1.234000e+00}

test figures-missing {a figure that was not printed fails} -body {
    model_fit::figures "total_pa = 9.5\n" {total_pa in_pa} rgc
} -returnCodes error -result {rgc: no figure in_pa}

test figures-garbled {a figure that is no number fails} -body {
    model_fit::figures "total_pa = nan\n" {total_pa} rgc
} -returnCodes error -match glob -result {rgc: total_pa is not a finite number*}

set complete [dict create SAMPLE_S 2e-11 TRANSIMPEDANCE_OHM 850 INPUT_POLE_HZ 1.5e9 INPUT_Q 1.0 \
    ISOLATOR_GAIN 0.77 ISOLATOR_COUPLING_HZ 1.75e6 ISOLATOR_POLE_HZ 2.8e9 GAIN_STAGE_GAIN 3.5 \
    GAIN_STAGE_POLE_HZ 1.7e9 OUTPUT_COUPLING_HZ 1.8e6 OUTPUT_GAIN 1.64 OUTPUT_POLE_HZ 6.6e9 CUBIC_PER_V2 0.14 \
    NOISE_A_RTHZ 1e-11 SERVO_HZ 3.6e5 SEED 1]

test package-known {the package carries every parameter} -body {
    set text [model_fit::package $complete]
    list [regexp {localparam real TRANSIMPEDANCE_OHM = 850;} $text] [regexp {localparam integer SEED = 1;} $text] \
        [regexp -all {localparam} $text]
} -result {1 1 16}

test package-missing {a missing parameter fails} -body {
    model_fit::package [dict remove $complete INPUT_Q]
} -returnCodes error -result {model parameters: INPUT_Q is missing or not finite}

cleanupTests
