set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set crossings {
    ss_hot_bcs     ss 2.97 85  bcs "slow devices, hot, low supply, low resistors"
    ff_hot_low_bcs ff 2.97 85  bcs "fast devices, hot, low supply, low resistors"
    ff_hot_low_wcs ff 2.97 85  wcs "fast devices, hot, low supply, high resistors"
    ss_cold_bcs    ss 2.97 -40 bcs "slow devices, cold, low supply, low resistors"
    ff_cold_wcs    ff 3.63 -40 wcs "fast devices, cold, high supply, high resistors"
    ff_cold_low_wcs_reference_low ff 2.97 -40 wcs "fast devices, cold, low supply, high resistors, reference 45 uA"
}
# the longest benches first, so that the queue does not end on them
set benches {im3 im2 overload noise ac psrr return_loss reference_low rgc isolator gain output bias bias_startup reference}

# configuration with the crossing corners
file mkdir build/crossings
set configuration build/crossings/crossings.toml
set channel [open $configuration w]
puts $channel "include = \"signoff/ganlux.toml\""
foreach {name process vdd temp passives about} $crossings {
    puts $channel "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    foreach key {res cap hbt} {
        puts $channel "$key = \"$passives\""
    }
    if {[string match *reference_low $name]} {
        puts $channel "params = {iref = 45e-6}"
    }
}
close $channel

# stretch rows, which gate nothing
set stretch {}
foreach path {signoff/ganlux.toml signoff/ganlux.limits.toml} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
        if {[regexp -line {^name = "([^"]+)"} $block -> row] && [regexp -line {^stretch = true} $block]} {
            lappend stretch $row
        }
    }
}

# open rows
set open {}
set channel [open signoff/pending r]
foreach line [split [read $channel] \n] {
    if {[regexp {^ganlux:spec:(\S+)} $line -> row]} {
        lappend open $row
    }
}
close $channel

# signoff sim exits non-zero on a missed row, so only a run that never reached
# its closing line counts as failed here
proc collect {name bench text} {
    global log open stretch failures result
    puts $log "== $bench at $name\n$text"
    set result($name,$bench) {}
    if {![regexp -line {^Not a sign-off\.} $text]} {
        lappend failures "$bench at $name: signoff sim did not finish, see build/crossings/run.log"
        return
    }
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), (met|missed)( on [^:]*)?: (.*)$} $line -> row verdict where value]} {
            set found 1
            set status $verdict
            if {$verdict eq "missed" && $row in $stretch} {
                set status "missed (stretch)"
            } elseif {$verdict eq "missed" && $row in $open} {
                set status "missed (open in signoff/pending)"
            } elseif {$verdict eq "missed"} {
                lappend failures "$row at $name: $value"
            }
            regsub { at \S+$} $value {} value
            lappend result($name,$bench) $row $value $status
        }
    }
    if {!$found} {
        lappend failures "$bench at $name: no row was judged"
    }
}

# The bias bench holds its unit currents to the nominal reference, so the crossing
# with the reference 10 percent low runs the stages and the whole circuit only.
proc benches_at {name} {
    if {[string match *reference_low $name]} {
        return {im3 im2 overload noise ac psrr return_loss gain output}
    }
    return $::benches
}

# every bench at every crossing
# Each run has its own folder, so the runs of all crossings share one queue of
# as many parallel runs as the machine has cores. Each run simulates its
# conditions one after another (-j 1), because three im3 simulations to a core
# ran past signoff's 30 minute time-out.
set parallel [exec nproc]
set log [open build/crossings/run.log w]
set failures {}
set queue {}
foreach {name process vdd temp passives about} $crossings {
    set run($name) [benches_at $name]
}
foreach bench $benches {
    foreach {name process vdd temp passives about} $crossings {
        if {$bench in $run($name)} {
            lappend queue $name $bench
        }
    }
}

proc start {name bench} {
    global configuration running
    set folder build/crossings/$name/$bench
    file delete -force $folder
    set channel [open "|signoff sim -j 1 $configuration $bench --corner $name --out $folder 2>@1" r]
    fconfigure $channel -blocking 0
    set running($channel) [list $name $bench {}]
    fileevent $channel readable [list drain $channel]
}

proc drain {channel} {
    global running finished
    lassign $running($channel) name bench text
    append text [read $channel]
    if {![eof $channel]} {
        set running($channel) [list $name $bench $text]
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    unset running($channel)
    collect $name $bench $text
    puts "crossings: $bench at $name done"
    set finished 1
}

while {[llength $queue] || [array size running]} {
    while {[llength $queue] && [array size running] < $parallel} {
        start {*}[lrange $queue 0 1]
        set queue [lrange $queue 2 end]
    }
    vwait finished
}
close $log

# record
set revision [string trim [exec git rev-parse --short HEAD]]
set changed [expr {[string trim [exec git status --porcelain -- spice benches signoff]] ne "" ? ", with uncommitted changes to the circuit or benches" : ""}]
set channel [open doc/crossings.rst w]
puts $channel "Crossings\n========="
puts $channel ""
set day [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
puts $channel "This record is generated by ``make crossings`` (tcl/crossings.tcl) and is not edited by hand. It was made on $day from the tree of commit $revision$changed. The core is simulated from the extraction of its drawn layout and the other blocks from their schematics, as in every whole-circuit row. Each crossing runs the block benches, the bandgap bench and the whole-circuit ac, noise, im3, im2, overload, supply rejection, return loss and weak-reference benches once through ``signoff sim``, and each row is judged by signoff against its limit. A missed row that is not a stretch row and not open in signoff/pending fails the target. The last crossing, with the reference 10 percent low, runs the stage benches and the whole circuit only, because the bias bench holds its unit currents to the nominal reference and the weak-reference bench sets its own reference."
foreach {name process vdd temp passives about} $crossings {
    set title "$name: $about"
    puts $channel "\n$title\n[string repeat - [string length $title]]\n"
    puts $channel "Process $process, $vdd V, $temp C, resistors and capacitors $passives.\n"
    puts $channel ".. list-table::\n   :header-rows: 1\n   :widths: 20 60 20\n"
    puts $channel "   * - Row\n     - Figure and limit\n     - Status"
    foreach bench $run($name) {
        foreach {row value status} $result($name,$bench) {
            puts $channel "   * - $row\n     - $value\n     - $status"
        }
    }
}
if {[llength $failures]} {
    puts $channel "\nMissed at the crossings\n-----------------------\n"
    foreach failure $failures {
        puts $channel "- $failure"
    }
}
close $channel

if {[llength $failures]} {
    puts stderr "crossings: [llength $failures] missed or failed, listed in doc/crossings.rst and build/crossings/run.log"
    foreach failure $failures {
        puts stderr "  $failure"
    }
    exit 1
}
puts "crossings: every row met or open, recorded in doc/crossings.rst"
