source [file join [file dirname [info script]] measure.tcl]

# The tones shift the operating point as they start, and the shift decays
# through the 3 MHz couplings across the window. A Hann taper (1 - cos, which
# leaves a tone on the window's grid at its own amplitude) keeps that drift out
# of the 150 MHz bin, where it moved the untapered product by more than 5 dB.
proc im2_tapered {time values start stop frequency} {
    set length [expr {$stop - $start}]
    set omega [expr {2 * acos(-1) / $length}]
    set tapered [lmap t $time v $values {expr {$v * (1 - cos($omega * ($t - $start)))}}]
    return [measure::tone $time $tapered $start $stop $frequency]
}

# Both products are taken against the smaller tone, so the figure errs towards
# the worse ratio when the two tones reach a node at unequal levels.
proc im2_products {time values start stop tone_low tone_high} {
    set tones {}
    foreach frequency [list $tone_low $tone_high] {
        lappend tones [im2_tapered $time $values $start $stop $frequency]
    }
    set reference [tcl::mathfunc::min {*}$tones]
    set sum [im2_tapered $time $values $start $stop [expr {$tone_high + $tone_low}]]
    set difference [im2_tapered $time $values $start $stop [expr {$tone_high - $tone_low}]]
    return [list [measure::db20 $sum $reference] [measure::db20 $difference $reference]]
}

proc im2_figures {
    path
    {window 20e-9}
    {tone_low 400e6}
    {tone_high 550e6}
    {load 75.0}
} {
    set table [measure::read_table $path]
    set time [measure::axis $table]
    measure::uniform_step $table $time 1e-3
    set outp [measure::column $table v(outp)]
    set outn [measure::column $table v(outn)]
    set xp [measure::column $table v(xdut.xcore.xp)]
    set hp [measure::column $table v(xdut.hp)]
    set hn [measure::column $table v(xdut.hn)]

    # window of whole periods
    set sum [expr {$tone_high + $tone_low}]
    set difference [expr {$tone_high - $tone_low}]
    measure::require_whole_periods $window [list $tone_low $tone_high $sum $difference]
    set stop [lindex $time end]
    set start [measure::window_start $table $time $window]
    measure::require_sampling $table $time $start $sum 4

    # differential output products
    set output [lmap p $outp n $outn {expr {$p - $n}}]
    lassign [im2_products $time $output $start $stop $tone_low $tone_high] sum_dbc difference_dbc
    set products [list \
        "sum at [format %g [expr {$sum / 1e6}]] MHz" $sum_dbc \
        "difference at [format %g [expr {$difference / 1e6}]] MHz" $difference_dbc]
    lassign [measure::worst $products] larger_label im2

    # tone power at each side
    set figures [list im2_dbc $im2 sum_dbc $sum_dbc difference_dbc $difference_dbc]
    lappend figures {*}[measure::side_powers $time [list $outp $outn] $start $stop [list $tone_low $tone_high] $load]

    # products along the chain
    lassign [im2_products $time $xp $start $stop $tone_low $tone_high] xp_sum xp_difference
    set isolators [lmap p $hp n $hn {expr {$p - $n}}]
    lassign [im2_products $time $isolators $start $stop $tone_low $tone_high] h_sum h_difference
    lappend figures xp_sum_dbc $xp_sum xp_difference_dbc $xp_difference h_sum_dbc $h_sum h_difference_dbc $h_difference

    return [list $table $figures $larger_label]
}

proc im2_pick {path} {
    lassign [im2_figures $path] table figures larger_label
    measure::report $table $figures
    puts stderr "im2_pick.tcl: the larger product is the $larger_label"
}

if {[file tail $argv0] eq "im2_pick.tcl"} {
    measure::main im2_pick.tcl {
        im2_pick [measure::data_path im2.dat $argv]
    }
}
