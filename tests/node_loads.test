package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc run_loads {args} {
    set pipe [open |[list [info nameofexecutable] [file join $::root tcl node_loads.tcl] {*}$args 2>@1] r]
    set output [read $pipe]
    set status [catch {close $pipe}]
    return [list $status [string trim $output]]
}

# a copy of the known netlist with one card changed, in the test's own folder
proc variant {name from to} {
    set channel [open [file join $::cases node_loads.spice]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "node_loads.spice holds no \"$from\""
    }
    return [makeFile [string map [list $from $to] $text] $name]
}

proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found eq $name} {
            return $value
        }
    }
    return ""
}

# known loads

test node_loads-1.1 {each net sums its cards, couplings counted on both nets} -body {
    lassign [run_loads [file join $cases node_loads.spice]] status output
    list $status [figure $output dummy_input_signal_ff] [figure $output dummy_input_counterpart_ff] \
        [figure $output dummy_input_scale]
} -result {0 42 80 0.952381}

test node_loads-1.2 {the dummy's scale divides its counterpart} -body {
    lassign [run_loads [file join $cases node_loads.spice]] status output
    list [figure $output booster_gate_scale] [figure $output rgc_output_scale] [figure $output follower_source_scale]
} -result {1.5 1 1}

test node_loads-1.3 {HN against HP in one order and the other} -body {
    lassign [run_loads [file join $cases node_loads.spice]] status one
    lassign [run_loads [file join $cases node_loads_swapped.spice]] status two
    list [figure $one follower_output_scale] [figure $two follower_output_scale]
} -result {1.25 0.8}

# inputs that must fail

test node_loads-2.1 {a missing netlist fails} -body {
    lassign [run_loads [file join $cases no_such_netlist.spice]] status output
    list $status [string match "*no such file*" $output]
} -result {1 1}

test node_loads-2.2 {a net with no card fails} -body {
    lassign [run_loads [variant no_hn.spice "Cw6 HN VDD 25e-15\n" ""]] status output
    list $status [string match "*net HN carries no capacitance*" $output]
} -result {1 1}

test node_loads-2.3 {a garbled value fails} -body {
    lassign [run_loads [variant garbled.spice "HN VDD 25e-15" "HN VDD x7"]] status output
    list $status [string match "*x7*" $output]
} -result {1 1}

test node_loads-2.4 {a card without its value fails} -body {
    lassign [run_loads [variant short_card.spice "Cw5 HP VSS 20e-15" "Cw5 HP 20e-15"]] status output
    list $status [string match "*needs a name, two nets and a value*" $output]
} -result {1 1}

test node_loads-2.5 {a schematic netlist with no capacitance fails} -body {
    set channel [open [file join $cases node_loads.spice]]
    set text [read $channel]
    close $channel
    set schematic [join [lsearch -all -inline -not -regexp [split $text \n] {^[cC]}] \n]
    lassign [run_loads [makeFile $schematic schematic.spice]] status output
    list $status [string match "*no extracted netlist*" $output]
} -result {1 1}

test node_loads-2.6 {no netlist named and none in the environment fails} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    lassign [run_loads] status output
    array set ::env $saved
    list $status [string match "*SIGNOFF_NETLIST is not set*" $output]
} -result {1 1}

cleanupTests
