package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# The servo bench's own lines from its first ac to its loop gain go into a loop whose gain is known.
proc injection_lines {deck} {
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -regexp $lines {^ac }]
    set last [lsearch -regexp $lines {^let loop = }]
    if {$first < 0 || $last < $first} {
        error "$deck: no double injection from an ac line to let loop"
    }
    return [join [lrange $lines $first $last] \n]
}

proc run_known_loop {name injection} {
    set channel [open [file join $::root tests cases double_injection.sp] r]
    set template [read $channel]
    close $channel
    set deck [makeFile [string map [list @INJECTION@ $injection] $template] $name.sp]
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {low_frequency = ([-+0-9.eE]+)} $log -> low] || ![regexp {worst_error = ([-+0-9.eE]+)} $log -> worst]} {
        error "$name: no loop gain in the ngspice log"
    }
    return [list $low $worst]
}

test servo-injection-1 {the bench recovers a known loop gain in magnitude and phase} -body {
    lassign [run_known_loop bench [injection_lines [file join $root benches servo.sp]]] low worst
    list [format %.3f $low] [expr {$worst < 1e-3}]
} -result {3.333 1}

test servo-injection-2 {a current ratio of the wrong sign is caught} -body {
    set injection [string map {{let current_ratio = i(vinject)} {let current_ratio = -i(vinject)}} \
        [injection_lines [file join $root benches servo.sp]]]
    lassign [run_known_loop flipped $injection] low worst
    expr {$worst > 0.5}
} -result 1

test servo-injection-3 {a deck without a double injection fails} -body {
    injection_lines [makeFile "servo\nop\n.end" no_injection.sp]
} -returnCodes error -match glob -result {*no double injection*}

cleanupTests
