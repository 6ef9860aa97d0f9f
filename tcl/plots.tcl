set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/measure.tcl

set configuration signoff/ganlux.toml
set limits signoff/ganlux.limits.toml
set tables build/plots
set pictures doc
set reference 50e-6
set junction 0.5e-12

# plot, bench, corner, parameters and table of each run
set runs {
    transimpedance   ac    tt      {}           transimpedance_tt
    transimpedance   ac    ss_cold {}           transimpedance_ss_cold
    transimpedance   ac    ss_hot  {}           transimpedance_ss_hot
    transimpedance   ac    ff_cold {}           transimpedance_ff_cold
    transimpedance   ac    ff_hot  {}           transimpedance_ff_hot
    noise_density    noise tt      {}           noise_density_tt
    noise_density    noise ss_hot  {}           noise_density_ss_hot
    two_tone         im3   tt      {}           two_tone_tt
    servo_loop       servo tt      {iph 2e-4}   servo_loop_200ua
    servo_loop       servo tt      {iph 0}      servo_loop_dark
    supply_rejection psrr  tt      {}           supply_rejection_tt
    supply_rejection psrr  ss_cold {}           supply_rejection_ss_cold
    supply_rejection psrr  ff_cold {}           supply_rejection_ff_cold
    return_loss      return_loss tt      {}     return_loss_tt
    return_loss      return_loss ff_cold {}     return_loss_ff_cold
}
set plots {transimpedance noise_density two_tone servo_loop supply_rejection return_loss}

if {[llength $argv]} {
    foreach plot $argv {
        if {$plot ni $plots} {
            puts stderr "plots: no plot $plot, the plots are [join $plots {, }]"
            exit 2
        }
    }
    set plots $argv
}

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed (Debian package gnuplot-nox)"
    exit 1
}

# supply of each corner
# Each run holds the supply, the reference and the photodiode junction at the
# corner's own values, so that rows held at other values add no runs.
proc corner_supplies {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set supplies {}
    foreach block [lrange [split [string map [list {[[corner]]} \x01 {[[spec]]} \x02] $text] \x01] 1 end] {
        set block [lindex [split $block \x02] 0]
        if {[regexp -line {^name = "([^"]+)"} $block -> name] && [regexp -line {^vdd = (\S+)} $block -> vdd]} {
            dict set supplies $name $vdd
        }
    }
    return $supplies
}
set supplies [corner_supplies $limits]
foreach {plot bench corner parameters table} $runs {
    if {![dict exists $supplies $corner]} {
        puts stderr "plots: corner $corner is not in $limits"
        exit 1
    }
}

# plot tables
proc write_table {path names columns} {
    set channel [open $path w]
    puts $channel [join $names " "]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        puts $channel [join [lmap column $columns {format %.6e [lindex $column $index]}] " "]
    }
    close $channel
}

proc ac_table {folder path} {
    set table [measure::read_table [file join $folder ac.dat]]
    write_table $path {frequency_hz transimpedance_dbohm} \
        [list [measure::axis $table] [measure::column $table tz]]
}

proc noise_table {folder path} {
    set table [measure::read_table [file join $folder noise.dat]]
    set frequency [measure::axis $table]
    if {[lindex $frequency 0] > 30e6 || [lindex $frequency end] < 1e9} {
        measure::fail "[dict get $table path]: record does not cover 30 MHz to 1 GHz"
    }
    lassign [measure::clip $frequency [measure::column $table inoise_spectrum] 30e6 1e9] frequency density
    write_table $path {frequency_hz noise_pa_rthz} \
        [list $frequency [lmap value $density {expr {$value * 1e12}}]]
}

proc two_tone_table {folder path} {
    exec [info nameofexecutable] tcl/spectrum.tcl [file join $folder im3.dat] $path 400e6 620e6 2>@1
}

proc servo_table {folder path} {
    set table [measure::read_table [file join $folder servo.dat]]
    write_table $path {frequency_hz loop_db loop_deg} \
        [list [measure::axis $table] [measure::column $table loop_db] [measure::column $table loop_deg]]
}

proc psrr_table {folder path} {
    set table [measure::read_table [file join $folder psrr.dat]]
    write_table $path {frequency_hz supply_gain_db} \
        [list [measure::axis $table] [measure::column $table supply_gain_db]]
}

proc return_loss_table {folder path} {
    set outp [measure::read_table [file join $folder return_loss_outp.dat]]
    set outn [measure::read_table [file join $folder return_loss_outn.dat]]
    set frequency [measure::axis $outp]
    if {$frequency ne [measure::axis $outn]} {
        measure::fail "[dict get $outn path]: frequencies differ from [dict get $outp path]"
    }
    write_table $path {frequency_hz outp_db outn_db} \
        [list $frequency [measure::column $outp rl] [measure::column $outn rl]]
}

array set converter {ac ac_table noise noise_table im3 two_tone_table servo servo_table psrr psrr_table return_loss return_loss_table}

# one run
# signoff sim exits non-zero on a missed row, so the run counts as failed only
# when it never reached its closing line or the bench printed no figures.
proc command_of {bench corner parameters} {
    set command [list signoff sim -j 1 $::configuration $bench --corner $corner \
        --at iref=$::reference --at cjunction=$::junction --at vdd=[dict get $::supplies $corner]]
    foreach {name value} $parameters {
        lappend command --at $name=$value
    }
    return $command
}

proc finish {job text} {
    lassign $job plot bench corner parameters table
    puts $::log "== [join [command_of $bench $corner $parameters]]\n$text"
    set figures {}
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner\[^:\]*: " $line]} {
            lappend figures $line
        }
    }
    if {![regexp -line {^Not a sign-off\.} $text]} {
        error "$bench at $corner: signoff sim did not finish"
    }
    if {[llength $figures] == 0} {
        error "$bench at $corner: no figures printed"
    }
    foreach line $figures {
        if {![regexp {: [a-z0-9_]+=[-+0-9.]} $line]} {
            error "$bench at $corner: $line"
        }
    }
    set folders [glob -nocomplain -types d -directory build/signoff/ganlux.sim.$bench/spec/$bench ${corner}*]
    if {[llength $folders] != 1} {
        error "$bench at $corner: [llength $folders] run folders where one was expected"
    }
    if {[catch {$::converter($bench) [lindex $folders 0] [file join $::tables $table.dat]} message]} {
        error "$bench at $corner: $message"
    }
    lappend ::record($plot) [list [join [command_of $bench $corner $parameters]] $figures]
}

# queues
# Runs of one bench share its run folder, so they go one after another in one
# queue, and two queues run side by side with one core each.
set parallel 2
set queues {}
foreach bench {im3 ac noise servo psrr return_loss} {
    set queue {}
    foreach {plot run_bench corner parameters table} $runs {
        if {$run_bench eq $bench && $plot in $plots} {
            lappend queue [list $plot $bench $corner $parameters $table]
        }
    }
    if {[llength $queue]} {
        lappend queues $queue
    }
}

proc start_queue {} {
    if {[llength $::queues] == 0} {
        if {[incr ::running -1] == 0} {
            set ::done 1
        }
        return
    }
    set ::queues [lassign $::queues queue]
    start_job $queue
}

proc start_job {queue} {
    set queue [lassign $queue job]
    lassign $job plot bench corner parameters
    puts "plots: $bench at $corner [join [lmap {name value} $parameters {string cat $name=$value}]]"
    set channel [open |[list {*}[command_of $bench $corner $parameters] 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $job $queue ""]
}

proc collect {channel job queue text} {
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list collect $channel $job $queue $text]
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    if {[catch {finish $job $text} message]} {
        lappend ::failures $message
    }
    if {[llength $queue]} {
        start_job $queue
    } else {
        start_queue
    }
}

file mkdir $tables
foreach plot $plots {
    file delete [file join $tables $plot.runs]
}
set log [open [file join $tables run.log] w]
set failures {}
set running 0
set done 0
while {$running < $parallel && [llength $queues]} {
    incr running
    start_queue
}
if {$running} {
    vwait done
}
close $log

if {[llength $failures]} {
    puts stderr "plots: [llength $failures] runs failed, see $tables/run.log"
    foreach failure $failures {
        puts stderr "  $failure"
    }
    exit 1
}

# pictures
set status [catch {exec gnuplot -e "tables='$tables'; pictures='$pictures'; plots='$plots'" doc/plots.gp 2>@1} message]
if {$status} {
    puts stderr "plots: gnuplot failed: $message"
    exit 1
}

# record of the runs
set revision [string trim [exec git rev-parse --short HEAD]]
set changed [expr {[string trim [exec git status --porcelain -- spice benches signoff tcl doc/plots.gp layout]] ne ""}]
set day [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
foreach plot $plots {
    set channel [open [file join $tables $plot.runs] w]
    puts $channel "$pictures/$plot.png, made $day from commit $revision[expr {$changed ? " with uncommitted changes" : ""}]"
    foreach run $record($plot) {
        lassign $run command figures
        puts $channel "  $command"
        foreach line $figures {
            puts $channel "    $line"
        }
    }
    close $channel
}

set channel [open [file join $tables runs.txt] w]
foreach plot {transimpedance noise_density two_tone servo_loop supply_rejection} {
    set path [file join $tables $plot.runs]
    if {[file exists $path]} {
        set source [open $path r]
        puts -nonewline $channel [read $source]
        close $source
    }
}
close $channel
puts "plots: [join [lmap plot $plots {string cat $pictures/$plot.png}] {, }], runs in $tables/runs.txt"
