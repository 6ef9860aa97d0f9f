# Generator of the measurement test inputs in tests/cases, which are committed with it:
# tclsh tests/generate_cases.tcl ?folder? ?agc_loop?
# With agc_loop it writes only the closed AGC loop runs, which their test makes in its own
# temporary folder, because the committed cases are held under 200 kB.

set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [file normalize [info script]]] cases]}]
set part [expr {[llength $argv] > 1 ? [lindex $argv 1] : "committed"}]
if {$part ni {committed agc_loop}} {
    puts stderr "generate_cases.tcl: unknown part $part, expected agc_loop"
    exit 1
}
file mkdir $folder
set pi [expr {acos(-1)}]

# rows as ngspice wrdata prints them with wr_singlescale and wr_vecnames
proc write_table {name names rows {format "% .9e"}} {
    set channel [open [file join $::folder $name] w]
    fconfigure $channel -translation lf
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format $format $value}] " "]
    }
    close $channel
}

proc write_text {name text} {
    set channel [open [file join $::folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# closed AGC loop runs at 1 MHz
# The agc node falls to 1.3 V with 5 us from 30 mV above, so at 2 percent of the
# offset it settles at 5 ln(50) = 19.56 us, and rises to 1.8 V with 3 us from
# 20 mV below, settling at 3 ln(50) = 11.74 us. A 2 mV second harmonic on the
# node must average out. The output tones settle at 9 and 6 mV peak (19.08 and
# 15.56 dBmV) on 5 mV of offset. A 2 mV bump on the node from 47 to 48 us falls
# inside the last tenth that gives the settled value, and one in the last period
# leaves the node outside its band at the end.
proc loop_rows {periods samples final offset tau level swing {bump {}}} {
    set step [expr {1e-6 / $samples}]
    set rows {}
    for {set n 0} {$n <= $periods * $samples} {incr n} {
        set t [expr {$n * $step}]
        set w [expr {2 * $::pi * 1e6 * $t}]
        set decay [expr {exp(-$t / $tau)}]
        set agc [expr {$final + $offset * $decay + 0.002 * sin(2 * $w)}]
        if {[llength $bump] && $t > [lindex $bump 0] && $t < [lindex $bump 1]} {
            set agc [expr {$agc + 0.002}]
        }
        set difference [expr {0.005 + $level * (1 + $swing * $decay) * sin($w + 0.3)}]
        lappend rows [list $t $agc $difference]
    }
    return $rows
}

proc loop_run {name rows {log "agc_frequency 1e+06\nagc_tone 4e-06\n"} {names {time agc difference}}} {
    file mkdir [file join $::folder $name]
    write_text [file join $name run.log] "\nCircuit: * closed loop\n\n$log\nNo. of Data Rows : [llength $rows]\n"
    if {[llength $rows]} {
        write_table [file join $name agc_loop.dat] $names $rows
    }
}

# open-loop held-point log at 1 MHz
# The gain falls from 72 dBOhm at 1.0 V by 30 dB/V, and the set level rises from
# 19.0 dBmV at 1.0 V to 19.4 dBmV at 1.96 V, so a tone of 12.895 uA is held at
# 1.5 V and 19.208 dBmV, and one of 1 uA rests at full gain below the set level.
proc open_log {ends} {
    set text "\nCircuit: * open loop\n\nagc_frequency 1e+06\n"
    for {set k 0} {$k <= 12} {incr k} {
        set vagc [expr {1.0 + 0.08 * $k}]
        append text [format "agc_grid %d %.9g %.9g\n" $k $vagc [expr {10 ** ((72 - 30 * ($vagc - 1.0)) / 20.0)}]]
    }
    set k 0
    foreach {vagc level} [lrange {1.0 19.0 1.96 19.4} 0 [expr {2 * $ends - 1}]] {
        foreach {step error} {-0.5 -1e-8 0.5 1e-8} {
            append text [format "agc_point %d %.9g %g %g %.9g\n" $k $vagc 3e-6 $error [expr {1e-3 * 10 ** (($level + $step) / 20.0)}]]
            incr k
        }
    }
    return $text
}

if {$part eq "agc_loop"} {
    loop_run agc_loop_falling [loop_rows 50 16 1.3 0.03 5e-6 0.009 0.2]
    loop_run agc_loop_rising [loop_rows 50 20 1.8 -0.02 3e-6 0.006 -0.5]
    loop_run agc_loop_slow [loop_rows 50 16 1.3 0.03 20e-6 0.009 0.2]
    loop_run agc_loop_late [loop_rows 50 16 1.3 0.03 5e-6 0.009 0.2 {47e-6 48e-6}]
    loop_run agc_loop_unsettled [loop_rows 50 16 1.3 0.03 5e-6 0.009 0.2 {49e-6 51e-6}]
    loop_run agc_loop_still [loop_rows 50 16 1.5 0.0 5e-6 0.009 0.2]
    loop_run agc_loop_short [loop_rows 10 16 1.3 0.03 5e-6 0.009 0.2]
    loop_run agc_loop_silent [loop_rows 50 16 1.3 0.03 5e-6 0.0 0.0]
    loop_run agc_loop_no_record {}
    loop_run agc_loop_no_frequency [loop_rows 50 16 1.3 0.03 5e-6 0.009 0.2] "agc_tone 4e-06\n"
    loop_run agc_loop_no_difference [lmap row [loop_rows 50 16 1.3 0.03 5e-6 0.009 0.2] {lrange $row 0 1}] \
        "agc_frequency 1e+06\nagc_tone 4e-06\n" {time agc}
    loop_run agc_loop_garbled {}
    write_text [file join agc_loop_garbled agc_loop.dat] "time agc difference\n 0.000000000e+00  1.33e+00  5.0e-03\n 6.250000000e-08  1.33e+00  x7\n"
    file mkdir [file join $folder agc_open_known] [file join $folder agc_open_one_end]
    write_text [file join agc_open_known run.log] [open_log 2]
    write_text [file join agc_open_one_end run.log] [open_log 1]
    exit 0
}

proc amplitude_for_dbm {dbm} {
    return [expr {sqrt(2 * 75 * 1e-3 * 10 ** ($dbm / 10.0))}]
}

proc uniform_times {stop step} {
    set count [expr {round($stop / $step)}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# two-tone records
# Tones per side at -20 and -21 dBm on outp, -19.5 and -20.5 dBm on outn, so a
# swapped tone, side or reference shows in pout_dbm or im3_dbc. A common-mode
# 490 MHz tone and a burst before the window must both stay out of the result.
proc im3_rows {stop step low_dbc high_dbc} {
    set positive_low [amplitude_for_dbm -20.0]
    set positive_high [amplitude_for_dbm -21.0]
    set negative_low [amplitude_for_dbm -19.5]
    set negative_high [amplitude_for_dbm -20.5]
    set product_low [expr {($positive_low + $negative_low) * 10 ** ($low_dbc / 20.0)}]
    set product_high [expr {($positive_high + $negative_high) * 10 ** ($high_dbc / 20.0)}]
    set rows {}
    foreach t [uniform_times $stop $step] {
        set w [expr {2 * $::pi * 1e6 * $t}]
        set common [expr {1.6 + 0.01 * cos(490 * $w + 0.7)}]
        set burst [expr {$t < 19.5e-9 ? 0.02 * cos(490 * $w) + 0.05 : 0.0}]
        set outp [expr {$common + $burst + $positive_low * cos(500 * $w + 0.3) + $positive_high * cos(510 * $w + 1.1)
                        + $product_low * cos(490 * $w + 2.0) + $product_high * sin(520 * $w + 0.4)}]
        set outn [expr {$common - $negative_low * cos(500 * $w + 0.3) - $negative_high * cos(510 * $w + 1.1)}]
        lappend rows [list $t $outp $outn]
    }
    return $rows
}

write_table im3_490_worse.dat {time v(outp) v(outn)} [im3_rows 120e-9 250e-12 -54.0 -60.0]
write_table im3_520_worse.dat {time v(outp) v(outn)} [im3_rows 120e-9 250e-12 -61.0 -53.0]
write_table im3_short.dat {time v(outp) v(outn)} [im3_rows 60e-9 1e-9 -54.0 -60.0]
write_table im3_coarse.dat {time v(outp) v(outn)} [im3_rows 120e-9 1e-9 -54.0 -60.0]
write_table im3_no_outn.dat {time v(outp)} [lmap row [im3_rows 10e-9 250e-12 -54.0 -60.0] {lrange $row 0 1}]

set rows [im3_rows 5e-9 250e-12 -54.0 -60.0]
lset rows 10 0 [expr {[lindex $rows 10 0] + 5e-12}]
write_table im3_uneven.dat {time v(outp) v(outn)} $rows

set rows [im3_rows 5e-9 250e-12 -54.0 -60.0]
set swapped [lindex $rows 7]
lset rows 7 [lindex $rows 8]
lset rows 8 $swapped
write_table im3_backwards.dat {time v(outp) v(outn)} $rows

# second-order records
# Output tones per side as in the IM3 records, so the smaller differential tone
# is the 550 MHz one. XP's smaller tone is at 400 MHz and HP less HN's at 550 MHz,
# so a product taken against the wrong tone or node is off by a decibel or more.
# A common-mode 950 MHz tone on both output and isolator sides and a burst
# before the window must stay out of the result. A 1 mV offset decaying with
# 45 ns on OUTP, as the couplings recover from the tones' start, moves the
# difference product by 0.75 dB untapered and by 0.07 dB with the taper.
proc im2_rows {stop step out_sum out_difference xp_sum xp_difference h_sum h_difference {drift 0.0}} {
    set positive_low [amplitude_for_dbm -20.0]
    set positive_high [amplitude_for_dbm -21.0]
    set negative_low [amplitude_for_dbm -19.5]
    set negative_high [amplitude_for_dbm -20.5]
    set output_reference [expr {$positive_high + $negative_high}]
    set rows {}
    foreach t [uniform_times $stop $step] {
        set w [expr {2 * $::pi * 1e6 * $t}]
        set common [expr {1.6 + 0.01 * cos(950 * $w + 0.7)}]
        set burst [expr {$t < $stop - 20.5e-9 ? 0.02 * cos(150 * $w) + 0.05 : 0.0}]
        set outp [expr {$common + $burst + $drift * exp(-$t / 45e-9) + $positive_low * cos(400 * $w + 0.3) + $positive_high * cos(550 * $w + 1.1)
                        + $output_reference * (10 ** ($out_sum / 20.0) * cos(950 * $w + 2.0)
                                               + 10 ** ($out_difference / 20.0) * sin(150 * $w + 0.4))}]
        set outn [expr {$common - $negative_low * cos(400 * $w + 0.3) - $negative_high * cos(550 * $w + 1.1)}]
        set xp [expr {2.9 + $burst + 0.09 * cos(400 * $w + 0.5) + 0.11 * cos(550 * $w + 0.9)
                      + 0.09 * (10 ** ($xp_sum / 20.0) * cos(950 * $w + 1.3) + 10 ** ($xp_difference / 20.0) * cos(150 * $w + 2.2))}]
        set isolator_common [expr {1.58 + 0.02 * cos(950 * $w + 0.1)}]
        set hp [expr {$isolator_common + 0.2 * cos(400 * $w + 0.5) + 0.15 * cos(550 * $w + 0.9)
                      + 0.31 * (10 ** ($h_sum / 20.0) * cos(950 * $w + 0.6) + 10 ** ($h_difference / 20.0) * cos(150 * $w + 1.7))}]
        set hn [expr {$isolator_common - 0.18 * cos(400 * $w + 0.5) - 0.16 * cos(550 * $w + 0.9)}]
        lappend rows [list $t $outp $outn $xp $hp $hn]
    }
    return $rows
}

set im2_names {time v(outp) v(outn) v(xdut.xcore.xp) v(xdut.hp) v(xdut.hn)}
write_table im2_sum_larger.dat $im2_names [im2_rows 25e-9 250e-12 -47.0 -55.0 -41.0 -60.0 -42.0 -59.0]
write_table im2_difference_larger.dat $im2_names [im2_rows 25e-9 250e-12 -58.0 -52.5 -62.0 -44.0 -61.0 -45.0 1e-3]
write_table im2_short.dat $im2_names [im2_rows 2e-9 250e-12 -47.0 -55.0 -41.0 -60.0 -42.0 -59.0]
write_table im2_no_xp.dat {time v(outp) v(outn) v(xdut.hp) v(xdut.hn)} \
    [lmap row [im2_rows 2e-9 250e-12 -47.0 -55.0 -41.0 -60.0 -42.0 -59.0] {lreplace $row 3 3}]

# photodiode transient
# 40 mV at 100 MHz over 20 uA gives 2000 Ohm, 66.0206 dBOhm. The second
# harmonic, the 200 uA average and an early disturbance must not count.
proc tran_rows {stop step} {
    set rows {}
    foreach t [uniform_times $stop $step] {
        set w [expr {2 * $::pi * 100e6 * $t}]
        set early [expr {$t < 19.5e-9 ? 0.05 * cos($w) : 0.0}]
        set voltage [expr {0.002 + 0.04 * cos($w + 0.3) + 0.01 * cos(2 * $w) + $early}]
        set current [expr {200e-6 + 20e-6 * sin($w)}]
        lappend rows [list $t $voltage $current]
    }
    return $rows
}

write_table tran_66db.dat {time v(outp,outn) i(vphoto)} [tran_rows 80e-9 200e-12]
write_table tran_short.dat {time v(outp,outn) i(vphoto)} [tran_rows 40e-9 1e-9]
write_table tran_two_columns.dat {time v(outp,outn)} [lmap row [tran_rows 2e-9 200e-12] {lrange $row 0 1}]

set rows [tran_rows 5e-9 200e-12]
lset rows 12 0 [expr {[lindex $rows 12 0] + 1e-12}]
write_table tran_uneven.dat {time v(outp,outn) i(vphoto)} $rows

# noise densities on log-spaced frequencies
proc log_frequencies {start stop per_decade} {
    set decades [expr {log10($stop / $start)}]
    set count [expr {round($decades * $per_decade)}]
    set frequencies {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$start * 10 ** (double($index) / $per_decade)}]
    }
    return $frequencies
}

write_table noise_flat.dat {frequency inoise_spectrum} \
    [lmap f [log_frequencies 1e6 1e10 50] {list $f 10e-12}]
write_table noise_linear_power.dat {frequency inoise_spectrum} \
    [lmap f [log_frequencies 1e6 1e10 50] {list $f [expr {20e-12 * sqrt($f / 1e9)}]}]
write_table noise_linear_density.dat {frequency inoise_spectrum} \
    [lmap f [log_frequencies 1e6 1e10 100] {list $f [expr {20e-12 * $f / 1e9}]}]
write_table noise_from_100meg.dat {frequency inoise_spectrum} \
    [lmap f [log_frequencies 1e8 1e10 20] {list $f 10e-12}]
write_table noise_to_900meg.dat {frequency inoise_spectrum} \
    [lmap f [log_frequencies 1e6 9e8 20] {list $f 10e-12}]
write_table noise_one_column.dat {frequency} \
    [lmap f [log_frequencies 1e6 1e10 5] {list $f}]

set rows [lmap f [log_frequencies 1e6 1e10 10] {list $f 10e-12}]
lset rows 20 1 -10e-12
write_table noise_negative.dat {frequency inoise_spectrum} $rows

set rows [lmap f [log_frequencies 1e6 1e10 10] {list $f 10e-12}]
lset rows 15 0 [lindex $rows 13 0]
write_table noise_backwards.dat {frequency inoise_spectrum} $rows

# start-up records
# v(a) rises to 1.2 V with 0.5 us, v(b) falls to 0.8 V with 1 us, so at 10 mV
# v(b) sets the figure at ln(50) us, and at 60 mV at ln(0.5/0.06) us. The
# glitch is a 50 mV triangle from 15.0 to 15.4 us.
proc startup_rows {columns {glitch 0} {step 100e-9}} {
    set rows {}
    foreach t [uniform_times 20e-6 $step] {
        set value(a) [expr {1.2 * (1 - exp(-$t / 0.5e-6))}]
        if {$glitch && $t > 15e-6 && $t < 15.4e-6} {
            set value(a) [expr {$value(a) + 0.05 * (1 - abs($t - 15.2e-6) / 0.2e-6)}]
        }
        set value(b) [expr {0.8 + 0.5 * exp(-$t / 1e-6)}]
        set value(flat) 1.5
        set value(ramp) [expr {$t / 20e-6}]
        lappend rows [list $t {*}[lmap column $columns {set value($column)}]]
    }
    return $rows
}

write_table settle_exponential.dat {time v(a) v(b)} [startup_rows {a b}]
write_table settle_reversed.dat {time v(b) v(a)} [startup_rows {b a}]
write_table settle_glitch.dat {time v(a) v(b)} [startup_rows {a b} 1]
write_table settle_flat.dat {time v(flat)} [startup_rows flat 0 1e-6]
write_table settle_ramp.dat {time v(b) v(ramp)} [startup_rows {b ramp} 0 0.5e-6]
write_table settle_short.dat {time v(a) v(b)} [lrange [startup_rows {a b}] 0 9]
write_table settle_time_only.dat {time} [lmap row [startup_rows {} 0 1e-6] {lrange $row 0 0}]

# extracted netlists for the node loads
# INP carries 42 fF and the dummy input 80 fF, so the dummy input reads 0.952 of
# twice INP; HN carries 1.25 of HP, which a swap of the pair turns into 0.8.
proc node_netlist {hp hn} {
    return "* core, extracted\n.subckt core INP HP HN VDD VSS\nX0 xp xrgc_g1p INP VSS sg13_hv_nmos w=5u l=0.6u\nCw0 INP VSS 40e-15\nCw1 INP xrgc_ind 2e-15\ncw2 xrgc_ind VSS 78e-15\nCw3 xrgc_g1p VSS 10e-15\nCw4 xrgc_g1n VSS 30e-15\nCw5 HP VSS $hp\nCw6 HN VDD $hn\nCw7 xisolatorp_src VSS 100e-15\nCw8 xisolatorn_src VSS 100e-15\nCw9 xp VSS 30e-15\nCw10 xn VSS 60e-15\n.ends core\n"
}
write_text node_loads.spice [node_netlist 20e-15 25e-15]
write_text node_loads_swapped.spice [node_netlist 25e-15 20e-15]

# monitor sweeps
# Each entry of errors is a photocurrent in uA and the error of ten times the
# monitor against it, in uA. The other sweep points are exact.
proc imon_rows {errors {currents {}}} {
    if {[llength $currents] == 0} {
        for {set current 20} {$current <= 200} {incr current 20} {
            lappend currents $current
        }
    }
    set rows {}
    foreach current $currents {
        set error [expr {[dict exists $errors $current] ? [dict get $errors $current] : 0.0}]
        set photocurrent [expr {$current * 1e-6}]
        lappend rows [list $photocurrent $photocurrent [expr {($current + $error) * 1e-7}]]
    }
    return $rows
}

write_table imon_known.dat {i-sweep photocurrent monitor} [imon_rows {20 1.0 40 -3.0 60 2.5 100 2.0 140 8.4 200 -8.0}]
write_table imon_exact.dat {i-sweep photocurrent monitor} [imon_rows {}]
write_table imon_negative_first.dat {i-sweep photocurrent monitor} [imon_rows {40 -4.0 80 4.5 120 8.4 180 -13.5}]
write_table imon_positive_first.dat {i-sweep photocurrent monitor} [imon_rows {40 4.0 80 -4.5 120 -8.4 180 13.5}]
write_table imon_columns.dat {i-sweep monitor photocurrent} [lmap row [imon_rows {40 -3.0 140 8.4}] {
    lassign $row sweep photocurrent monitor
    list $sweep $monitor $photocurrent
}]
write_table imon_no_monitor.dat {i-sweep photocurrent} [lmap row [imon_rows {}] {lrange $row 0 1}]
write_table imon_short_sweep.dat {i-sweep photocurrent monitor} [imon_rows {} {20 40 60 80 100 120 140}]
write_table imon_sparse.dat {i-sweep photocurrent monitor} [imon_rows {} {20 60 200}]

# AGC held-point runs
# The gain grid runs from 1.0 to 2.2 V in steps of 0.1 V. Full gain is 69.3412 dBOhm, so
# the 2.5 uA tone comes out at 17.30 dBmV, and the gain falls by 10 dB/V up to 1.4 V and
# by 30 dB/V past it. It is 22 dB down at 2.0 V and 25 dB down at 2.1 V, which makes
# 2.0 V the last point within 24 dB and the high end of the detector points. The error
# crosses zero at 17.50 dBmV with 20 nA/dB at 1.0 V and at 17.80 dBmV with 40 nA/dB at
# 2.0 V, so the set level rises by 0.3 dB/V.
# The 2.5 uA tone rests at full gain at 17.30 dBmV. The next tone, 0.5 dB up, is held
# where 17.80 - 10 (v - 1) = 17.50 + 0.3 (v - 1), at 1.029126 V and 17.508738 dBmV. The
# 25 uA tone is held where 37.30 - 4 - 30 (v - 1.4) = 17.50 + 0.3 (v - 1), at 1.917492 V
# and 17.775248 dBmV, so the held level spreads by 0.475248 dB. The detector slopes
# there are 20.582524 and 38.349835 nA/dB, so the loop gains are 205.82524 nA/V at the
# flat end and 1150.4950 nA/V at the steep end. Over 10 pF alone they cross unity at
# 3.27582 and 18.3108 kHz with 90 degrees of margin.
# A steering line with a pole has it at 1/sqrt(2) of that crossover at the flat end, so
# the loop crosses at the pole, 2.31636 kHz, with 45 degrees. At the steep end the pole
# sits at the crossover itself, so the loop crosses at sqrt((sqrt(5) - 1) / 2) of it,
# 14.3951 kHz, with 90 - atan(0.786151) = 51.827 degrees. The other line is flat and
# smaller, so picking it gives 90 degrees. The tests swap the lines' names in the header
# for the other order.
proc agc_gain_db {vagc} {
    set loss [expr {$vagc <= 1.4 ? 10 * ($vagc - 1.0) : 4.0 + 30 * ($vagc - 1.4)}]
    return [expr {17.30 - 20 * log10(2.5e-6 / 1e-3) - $loss}]
}

proc agc_point_line {index vagc set_level slope step} {
    set ohm [expr {10 ** ([agc_gain_db $vagc] / 20)}]
    set amplitude [expr {7.7e-3 * (1 + 0.122 * $step)}]
    set error [expr {$slope * (20 * log10($amplitude / 1e-3) - $set_level)}]
    set measures [format "error               =  %.6e from=  2.000000e-08 to=  4.000000e-08\n" $error]
    return "$measures[format "agc_point %d %.6G %.6G %.6G %.6G" $index $vagc [expr {$amplitude / $ohm}] $error $amplitude]"
}

# ngspice's log as the bench writes it, with the grid run only at full gain when grid is 0
proc agc_log {low_slope high_slope {grid 1}} {
    set lines [list "Circuit: * ganlux agc held points, open loop over the control window" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    foreach k [expr {$grid ? {0 1 2 3 4 5 6 7 8 9 10 11 12} : {0}}] {
        set vagc [expr {1.0 + 0.1 * $k}]
        lappend lines "No. of Data Rows : 1" \
            [format "agc_grid %d %.6G %.6G" $k $vagc [expr {10 ** ([agc_gain_db $vagc] / 20)}]]
    }
    if {$grid} {
        lappend lines "No. of Data Rows : 81" "No. of Data Rows : 81"
    }
    foreach step {0 1} {
        lappend lines "No. of Data Rows : 501" [agc_point_line $step 1.0 17.50 $low_slope $step]
    }
    if {$grid} {
        foreach step {0 1} {
            lappend lines "No. of Data Rows : 501" [agc_point_line [expr {$step + 2}] 2.0 17.80 $high_slope $step]
        }
    }
    return "[join $lines \n]\n"
}

write_text agc_hold_run.txt [agc_log 20e-9 40e-9]
write_text agc_hold_level_run.txt [agc_log 20e-9 40e-9 0]
write_text agc_hold_falling_low_run.txt [agc_log -20e-9 40e-9]
write_text agc_hold_falling_high_run.txt [agc_log 20e-9 -40e-9]

# The line that is larger at the first point carries the pole, and a pole of 0 leaves
# both lines flat. The sweep holds its first point at 1 Hz, where the script takes the
# lines' low-frequency level, and 10 points a decade from 100 Hz past both crossovers,
# with seven digits, so that the committed cases stay small.
proc agc_ac_rows {larger pole} {
    set capacitance 10e-12
    set rows {}
    foreach f [concat 1 [log_frequencies 100 1e5 10]] {
        set admittance_db [expr {20 * log10(2 * $::pi * $f * $capacitance)}]
        set roll_db [expr {$pole > 0 ? -10 * log10(1 + ($f / $pole) ** 2) : 0.0}]
        set roll_deg [expr {$pole > 0 ? -atan($f / $pole) * 180 / $::pi : 0.0}]
        if {$larger eq "keep"} {
            lappend rows [list $f $admittance_db 90.0 [expr {$roll_db - 3.0}] [expr {180.0 + $roll_deg}] -40.0 0.0]
        } else {
            lappend rows [list $f $admittance_db 90.0 -57.0 180.0 [expr {$roll_db + 6.0}] $roll_deg]
        }
    }
    return $rows
}

set agc_ac_names {frequency admittance_db admittance_deg keep_db keep_deg dump_db dump_deg}
set flat_held [expr {1 + 0.3 / 10.3}]
set steep_held [expr {58.1 / 30.3}]
set flat_crossover [expr {20e-9 * $flat_held * 10 / (2 * $pi * 10e-12)}]
set steep_crossover [expr {20e-9 * $steep_held * 30 / (2 * $pi * 10e-12)}]
write_table agc_hold_capacitor.dat $agc_ac_names [agc_ac_rows dump 0] %.7g
write_table agc_hold_flat_dump.dat $agc_ac_names [agc_ac_rows dump [expr {$flat_crossover / sqrt(2)}]] %.7g
write_table agc_hold_steep_keep.dat $agc_ac_names [agc_ac_rows keep $steep_crossover] %.7g

# malformed files shared by every measurement
write_text empty.dat ""
write_text blank.dat "\n   \n\n"
write_text header_only.dat "time v(outp) v(outn)\n"
write_text no_header.dat " 0.000000000e+00  1.000000000e+00\n 1.000000000e-09  1.000000000e+00\n"
write_text garbled.dat "time v(outp) v(outn)\n 0.000000000e+00  1.0e-01  1.0e-01\n 2.500000000e-10  1.0e-01  x7\n"
write_text ragged.dat "time v(outp) v(outn)\n 0.000000000e+00  1.0e-01  1.0e-01\n 2.500000000e-10  1.0e-01\n"
write_text not_a_number.dat "time v(outp) v(outn)\n 0.000000000e+00  1.0e-01  1.0e-01\n 2.500000000e-10  nan  1.0e-01\n"
