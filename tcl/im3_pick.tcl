source [file join [file dirname [info script]] measure.tcl]

proc im3_figures {
    path
    {window 100e-9}
    {tone_low 500e6}
    {tone_high 510e6}
    {product_low 490e6}
    {product_high 520e6}
    {load 75.0}
} {
    set table [measure::read_table $path]
    set time [measure::axis $table]
    measure::uniform_step $table $time 1e-3
    set outp [measure::column $table v(outp)]
    set outn [measure::column $table v(outn)]

    # window of whole periods
    measure::require_whole_periods $window [list $tone_low $tone_high $product_low $product_high]
    set stop [lindex $time end]
    set start [measure::window_start $table $time $window]
    measure::require_sampling $table $time $start $product_high 4

    # differential tones and products
    set difference [lmap p $outp n $outn {expr {$p - $n}}]
    foreach frequency [list $tone_low $tone_high $product_low $product_high] {
        set amplitude($frequency) [measure::tone $time $difference $start $stop $frequency]
    }
    set products [list \
        "[format %g [expr {$product_low / 1e6}]] MHz" [measure::db20 $amplitude($product_low) $amplitude($tone_low)] \
        "[format %g [expr {$product_high / 1e6}]] MHz" [measure::db20 $amplitude($product_high) $amplitude($tone_high)]]
    lassign [measure::worst $products] worse_label im3

    # tone power at each side
    set figures [list im3_dbc $im3 {*}[measure::side_powers $time [list $outp $outn] $start $stop [list $tone_low $tone_high] $load]]

    return [list $table $figures $worse_label]
}

proc im3_pick {path} {
    lassign [im3_figures $path] table figures worse_label
    measure::report $table $figures
    puts stderr "im3_pick.tcl: the worse product is at $worse_label"
}

# the model's measurements source this file for its procedures
if {[file tail $argv0] eq "im3_pick.tcl"} {
    measure::main im3_pick.tcl {
        im3_pick [measure::data_path im3.dat $argv]
    }
}
