source [file join [file dirname [info script]] measure.tcl]

namespace eval node_loads {
    # signal net, its counterpart, the counterpart's scale, figure name
    variable pairs {
        INP xrgc_ind 2 dummy_input
        xrgc_g1p xrgc_g1n 2 booster_gate
        HP HN 1 follower_output
        xisolatorp_src xisolatorn_src 1 follower_source
        xp xn 2 rgc_output
    }
}

# total capacitance on each net, in fF, from the capacitor cards of a netlist
proc node_loads::load {path} {
    set text [measure::read_text $path]

    set loads [dict create]
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            measure::fail "$path: line $number: a capacitor card needs a name, two nets and a value, found \"$line\""
        }
        lassign $fields name one two value
        if {![measure::finite $value] || $value < 0} {
            measure::fail "$path: line $number: capacitance \"$value\" is not a plain number of farads"
        }
        foreach net [list [string tolower $one] [string tolower $two]] {
            set before [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0.0}]
            dict set loads $net [expr {$before + $value * 1e15}]
        }
        incr count
    }
    if {$count == 0} {
        measure::fail "$path: no capacitor cards, so this is no extracted netlist"
    }
    return $loads
}

proc node_loads::figures {loads} {
    variable pairs
    set figures {}
    foreach {signal counterpart scale name} $pairs {
        foreach net [list $signal $counterpart] {
            if {![dict exists $loads [string tolower $net]]} {
                measure::fail "net $net carries no capacitance in the extraction"
            }
        }
        set signal_ff [dict get $loads [string tolower $signal]]
        set counterpart_ff [dict get $loads [string tolower $counterpart]]
        if {$signal_ff <= 0} {
            measure::fail "net $signal carries no capacitance in the extraction"
        }
        lappend figures ${name}_signal_ff $signal_ff ${name}_counterpart_ff $counterpart_ff \
            ${name}_scale [expr {$counterpart_ff / ($scale * $signal_ff)}]
    }
    return $figures
}

if {[file tail $argv0] eq "node_loads.tcl"} {
    measure::main node_loads.tcl {
        if {[llength $argv] > 1} {
            measure::fail "usage: node_loads.tcl ?NETLIST?"
        }
        if {[llength $argv] == 1} {
            set path [lindex $argv 0]
        } elseif {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
            set path $::env(SIGNOFF_NETLIST)
        } else {
            measure::fail "SIGNOFF_NETLIST is not set and no netlist was given"
        }
        measure::report [dict create path $path] [node_loads::figures [node_loads::load $path]]
    }
}
