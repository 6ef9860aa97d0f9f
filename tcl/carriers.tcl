package require math::fourier
source [file join [file dirname [info script]] measure.tcl]

namespace eval carriers {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # visual carriers of the usual 6 MHz plan, 55.25 to 997.25 MHz
    variable first_hz 55.25e6
    variable spacing_hz 6e6
    variable count 158

    # 3.5 percent modulation of 200 uA a carrier, phases drawn with a fixed seed
    variable average_a 200e-6
    variable modulation 0.035
    variable seed 7

    # A 4 us record of 2^16 samples puts every carrier and every beat on a bin
    # 250 kHz wide, after 1 us for the couplings and the servo to settle.
    variable record 65536
    variable settle 16384
    variable sample_s [expr {4e-6 / 65536}]
    variable second_order_offset_hz 1.25e6
}

proc carriers::plan {{without {}}} {
    variable first_hz
    variable spacing_hz
    variable count
    variable average_a
    variable modulation
    variable seed
    expr {srand($seed)}
    set tones {}
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {360.0 * rand()}]
        if {$k ni $without} {
            lappend tones [list [expr {$first_hz + $k * $spacing_hz}] [expr {$modulation * $average_a}] $phase]
        }
    }
    return $tones
}

# amplitude of every bin of a record of 2^n uniform samples
proc carriers::spectrum {path} {
    set table [measure::read_table $path]
    set time [measure::axis $table]
    set step [measure::uniform_step $table $time 1e-6]
    set values [measure::column $table v(out)]
    set length [llength $values]
    if {$length < 2 || ($length & ($length - 1)) != 0} {
        measure::fail "$path: $length samples, the record must hold a power of two"
    }
    set bins [::math::fourier::dft $values]
    set amplitudes [lmap bin [lrange $bins 0 [expr {$length / 2}]] {
        lassign $bin re im
        expr {2.0 * hypot($re, $im) / $length}
    }]
    return [dict create path $path bin_hz [expr {1.0 / ($length * $step)}] amplitudes $amplitudes]
}

proc carriers::amplitude {spectrum frequency} {
    set position [expr {$frequency / [dict get $spectrum bin_hz]}]
    set bin [expr {round($position)}]
    if {abs($position - $bin) > 1e-6} {
        measure::fail "[dict get $spectrum path]: [format %.6g $frequency] Hz falls between bins"
    }
    if {$bin < 0 || $bin >= [llength [dict get $spectrum amplitudes]]} {
        measure::fail "[dict get $spectrum path]: [format %.6g $frequency] Hz lies outside the record's band"
    }
    return [lindex [dict get $spectrum amplitudes] $bin]
}

# The beat under a switched-off carrier, against that carrier in the full run.
proc carriers::triple_beat {full without frequency} {
    return [measure::db20 [amplitude $without $frequency] [amplitude $full $frequency]]
}

# The worse of the two second-order beat bins beside each carrier, over the plan.
proc carriers::second_order {full frequencies offset} {
    set pairs {}
    foreach frequency $frequencies {
        set carrier [amplitude $full $frequency]
        foreach side [list -1 1] {
            set beat [expr {$frequency + $side * $offset}]
            lappend pairs [format %.6g $beat] [measure::db20 [amplitude $full $beat] $carrier]
        }
    }
    return [measure::worst $pairs]
}

# output level of one carrier at each side, rms into 75 Ohm, in dBmV
proc carriers::side_dbmv {amplitude} {
    return [expr {20 * log10($amplitude / 2.0 / sqrt(2.0) / 1e-3)}]
}

proc carriers::model_run {folder name tones} {
    variable average_a
    variable record
    variable settle
    set tone_path [file join $folder $name.tones]
    set channel [open $tone_path w]
    puts $channel [join $tones \n]
    close $channel
    set output [file join $folder $name.dat]
    if {[catch {exec -ignorestderr vvp -n [file join $folder model.vvp] +tones=$tone_path +out=$output \
            +average=$average_a +samples=[expr {$settle + $record}] +record=$record +noise=0 2>@1} message]} {
        measure::fail "carrier run $name failed ($message)"
    }
    return $output
}

# The fitted package is kept and only its sample period is set for the record.
proc carriers::compile {run folder} {
    variable root
    variable sample_s
    set path [file join $run ganlux_parameters.sv]
    if {![file exists $path]} {
        measure::fail "$path: no such file, so there is no model bench run to take parameters from"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set count [regsub -line {^(\s*localparam real SAMPLE_S = ).*;$} $text "\\1[format %.12g $sample_s];" text]
    if {$count != 1} {
        measure::fail "$path: the package sets SAMPLE_S $count times"
    }
    set package [file join $folder ganlux_parameters.sv]
    set channel [open $package w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec -ignorestderr iverilog -g2012 -o [file join $folder model.vvp] $package \
            [file join $root model agc_parameters.sv] [file join $root model ganlux.sv] \
            [file join $root model bench.sv] 2>@1} message]} {
        measure::fail "iverilog failed ($message)"
    }
    return [regexp -all -inline -line {^\s*localparam \S+ (\w+) = (\S+);$} $text]
}

proc carriers::main {run} {
    variable root
    variable count
    variable second_order_offset_hz
    # The tree is read before the plot and the record are rewritten.
    set tree [tree_state]

    set folder [file join $root build carriers record]
    file delete -force $folder
    file mkdir $folder
    set parameters [compile $run $folder]

    # model bench figures of the run
    set channel [open [file join $run command.log]]
    set log [read $channel]
    close $channel
    set figures [regexp -all -inline -line {^(\w+) = (\S+)$} $log]
    if {[llength $figures] == 0} {
        measure::fail "$run/command.log: the model bench printed no figures"
    }

    # full plan, then each measured channel switched off
    set full [spectrum [model_run $folder full [plan]]]
    set channels [list 0 [expr {$count / 2}] [expr {$count - 1}]]
    set rows {}
    foreach k $channels {
        set frequency [lindex [plan] $k 0]
        set without [spectrum [model_run $folder without_$k [plan $k]]]
        lappend rows [list $frequency [triple_beat $full $without $frequency]]
        if {$k == [expr {$count / 2}]} {
            set middle $without
        }
    }
    lassign [second_order $full [lmap tone [plan] {lindex $tone 0}] $second_order_offset_hz] cso_hz cso_dbc
    set levels [lmap tone [plan] {side_dbmv [amplitude $full [lindex $tone 0]]}]
    set least_level [tcl::mathfunc::min {*}$levels]
    set greatest_level [tcl::mathfunc::max {*}$levels]
    foreach value [concat [lmap row $rows {lindex $row 1}] $cso_dbc $least_level $greatest_level] {
        if {![measure::finite $value]} {
            measure::fail "carrier record: a figure is not finite ($value)"
        }
    }

    # spectrum table for the plot
    set table [file join $root build carriers spectrum.dat]
    set channel [open $table w]
    set bin_hz [dict get $full bin_hz]
    foreach a [dict get $full amplitudes] b [dict get $middle amplitudes] {
        incr index
        set f [expr {($index - 1) * $bin_hz}]
        if {$f > 1.2e9} {
            break
        }
        puts $channel [format "%.6e %.4f %.4f" $f [side_dbmv [expr {max($a, 1e-12)}]] [side_dbmv [expr {max($b, 1e-12)}]]]
    }
    close $channel
    if {[catch {exec gnuplot -e "table='$table'; middle=[format %.2f [expr {[lindex $rows 1 0] / 1e6}]]" \
            [file join $root doc carriers.gp] 2>@1} message]} {
        measure::fail "gnuplot failed: $message"
    }

    write_record $tree $run $parameters $figures $rows $cso_hz $cso_dbc $least_level $greatest_level
    foreach row $rows {
        puts "ctb_[format %.2f [expr {[lindex $row 0] / 1e6}]]mhz_dbc = [format %.4g [lindex $row 1]]"
    }
    puts "cso_dbc = [format %.4g $cso_dbc] (at [format %.6g [expr {$cso_hz / 1e6}]] MHz)"
    puts "carrier_dbmv = [format %.4g $least_level] to [format %.4g $greatest_level]"
}

proc carriers::tree_state {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set state [expr {[exec git -C $root status --porcelain --untracked-files=no] eq "" ? "clean" : "with uncommitted changes"}]
    return "$commit ($state)"
}

proc carriers::write_record {tree run parameters figures rows cso_hz cso_dbc least_level greatest_level} {
    variable root
    variable count
    variable first_hz
    variable spacing_hz
    variable modulation
    variable average_a
    variable seed
    variable sample_s
    variable record
    variable settle

    set last [expr {$first_hz + ($count - 1) * $spacing_hz}]

    set lines [list \
        ".. Generated by make carriers (tcl/carriers.tcl) from a model bench run. Do not edit." \
        "" \
        "Multi-carrier record" \
        "====================" \
        "" \
        "The real-number model runs a full channel plan at tt, which a transistor transient could not do in reasonable time. The record gates nothing and is kept as it comes out." \
        "" \
        "Run" \
        "---" \
        "" \
        "The record was made from the tree of commit $tree. Its parameters are those that the model bench fitted at tt on the same tree just before (`signoff sim signoff/ganlux.toml model --corner tt`), which printed:" \
        ""]
    foreach {- name value} $figures {
        lappend lines "- $name = $value"
    }
    lappend lines "" \
        "Channel plan" \
        "------------" \
        "" \
        "There are $count carriers at [format %.2f [expr {$first_hz / 1e6}]] MHz and every [format %g [expr {$spacing_hz / 1e6}]] MHz up to [format %.2f [expr {$last / 1e6}]] MHz. Each carries [format %g [expr {$modulation * 100}]] percent of the [format %g [expr {$average_a * 1e6}]] uA average photocurrent ([format %g [expr {$modulation * $average_a * 1e6}]] uA peak), with phases drawn from seed $seed. The output level of one carrier at each side is [format %.1f $least_level] to [format %.1f $greatest_level] dBmV. The model steps at [format %.2f [expr {$sample_s * 1e12}]] ps, settles for [expr {$settle}] samples and records [expr {$record}] samples (4 us), with its noise source off, so every carrier and beat falls on a bin 250 kHz wide." \
        "" \
        "Composite triple beat is read at a channel whose carrier is switched off in a run of its own, against that carrier in the full run. Composite second order is the worse of the two bins 1.25 MHz beside each carrier in the full run." \
        "" \
        "Results" \
        "-------" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Beat" \
        "     - Frequency (MHz)" \
        "     - Level (dBc)"
    foreach row $rows {
        lassign $row frequency value
        lappend lines "   * - CTB" "     - [format %.2f [expr {$frequency / 1e6}]]" "     - [format %.1f $value]"
    }
    lappend lines "   * - CSO, worst" "     - [format %.2f [expr {$cso_hz / 1e6}]]" "     - [format %.1f $cso_dbc]" \
        "" \
        "The model carries no even-order term, so its CSO is only the numerical floor of the record. The second-order beats of the transistors are not covered by this record. The triple beats come from the cubic term of the output stage, fitted to its two-tone bench, and leave out the other stages' distortion and its frequency dependence." \
        "" \
        ".. image:: carriers.png" \
        "" \
        "Parameters" \
        "----------" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Parameter" \
        "     - Value"
    foreach {- name value} $parameters {
        lappend lines "   * - $name" "     - $value"
    }
    set channel [open [file join $root doc carriers.rst] w]
    puts $channel [join $lines \n]
    close $channel
}

if {[file tail $argv0] eq "carriers.tcl"} {
    measure::main carriers.tcl {
        if {[llength $argv] != 1} {
            measure::fail "usage: tclsh tcl/carriers.tcl MODEL_RUN_FOLDER"
        }
        carriers::main [file normalize [lindex $argv 0]]
    }
}
