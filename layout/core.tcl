# device sizes and nets, named as in spice/rgc.spice and spice/isolator.spice
# MOS: w is the total width, nets are drain gate source and, where it is not the rail, body.
# Resistors: nets are the two ends. Capacitors: top plate first.
set devices {
    xrni             rppd          {w 0.5 l 96}          {NI nif}
    xcni             cap_cmim      {w 36.5 l 36.5}       {nif VSS}
    xrpb             rppd          {w 0.5 l 96}          {PB pbf}
    xcpb             cap_cmim      {w 36.5 l 36.5}       {VDD pbf}
    xrsv             rppd          {w 0.5 l 38}          {SERVO svf}
    xcsv             cap_cmim      {w 18.3 l 18.3}       {svf VSS}

    xm1p             sg13_hv_nmos  {w 30 l 0.6 ng 6}     {XP g1p INP}
    xr1p             rppd          {w 2 l 6.8}           {VDD XP}
    xm2p             sg13_hv_nmos  {w 80 l 0.45 ng 10}    {g1p INP VSS}
    xmbp             sg13_hv_pmos  {w 300 l 1 ng 30}     {g1p pbf VDD}
    xr2p             rppd          {w 1 l 6.3}            {VDD g1p}
    xrip1            rppd          {w 1 l 35.4}          {INP VSS}
    xrip2            rppd          {w 1 l 35.4}          {INP VSS}
    xrip3            rppd          {w 1 l 35.4}          {INP VSS}
    xrip4            rppd          {w 1 l 35.4}          {INP VSS}
    xrip5            rppd          {w 1 l 35.4}          {INP VSS}
    xrip6            rppd          {w 1 l 35.4}          {INP VSS}
    xrip7            rppd          {w 1 l 35.4}          {INP VSS}
    xmkp             sg13_hv_pmos  {w 8 l 0.4 ng 2}      {kgp g1p INP INP}
    xrkp             rppd          {w 0.5 l 96}          {kgp VSS}
    xmksp            sg13_hv_nmos  {w 40 l 0.45 ng 4}    {INP kgp VSS}
    xmsp             sg13_hv_nmos  {w 40 l 1 ng 4}       {INP svf sdp}
    xrsp             rppd          {w 1 l 4.4}           {sdp scp}
    xmcp             sg13_hv_nmos  {w 36 l 2 ng 6}       {scp nif VSS}

    xmmp             sg13_hv_nmos  {w 4 l 1 ng 1}        {imp svf msp}
    xrmp             rppd          {w 1 l 44}            {msp mcp}
    xmmcp            sg13_hv_nmos  {w 3.6 l 2 ng 1}      {mcp nif VSS}
    xmmcas           sg13_hv_nmos  {w 4 l 1 ng 1}        {IMON vmb imp}
    xmmd             sg13_hv_nmos  {w 4.9 l 1 ng 1}      {imd dark mdd}
    xrmd             rppd          {w 1 l 44}            {mdd mcd}
    xmmcd            sg13_hv_nmos  {w 3.6 l 2 ng 1}      {mcd nif VSS}
    xmmdc            sg13_hv_nmos  {w 2 l 2 ng 1}        {pmd vmb imd}
    xmmpd            sg13_hv_pmos  {w 2 l 20 ng 1}       {pmd pmd VDD}
    xmmpo            sg13_hv_pmos  {w 2 l 20 ng 1}       {imp pmd VDD}
    xmmb             sg13_hv_pmos  {w 16 l 2 ng 4}        {vmb pbf VDD}
    xmmbc            sg13_hv_nmos  {w 16 l 1 ng 4}        {vmb vmb vmr}
    xmmbr            sg13_hv_nmos  {w 2 l 0.45 ng 1}  {vmr vmr VSS}

    xm1n             sg13_hv_nmos  {w 60 l 0.6 ng 12}    {XN g1n ind}
    xr1n             rppd          {w 4 l 6.8}           {VDD XN}
    xm2n             sg13_hv_nmos  {w 160 l 0.45 ng 20}   {g1n ind VSS}
    xmbn             sg13_hv_pmos  {w 600 l 1 ng 60}     {g1n pbf VDD}
    xr2n             rppd          {w 2 l 6.3}           {VDD g1n}
    xrin1            rppd          {w 1 l 35.4}          {ind VSS}
    xrin2            rppd          {w 1 l 35.4}          {ind VSS}
    xrin3            rppd          {w 1 l 35.4}          {ind VSS}
    xrin4            rppd          {w 1 l 35.4}          {ind VSS}
    xrin5            rppd          {w 1 l 35.4}          {ind VSS}
    xrin6            rppd          {w 1 l 35.4}          {ind VSS}
    xrin7            rppd          {w 1 l 35.4}          {ind VSS}
    xrin8            rppd          {w 1 l 35.4}          {ind VSS}
    xrin9            rppd          {w 1 l 35.4}          {ind VSS}
    xrin10           rppd          {w 1 l 35.4}          {ind VSS}
    xrin11           rppd          {w 1 l 35.4}          {ind VSS}
    xrin12           rppd          {w 1 l 35.4}          {ind VSS}
    xrin13           rppd          {w 1 l 35.4}          {ind VSS}
    xrin14           rppd          {w 1 l 35.4}          {ind VSS}
    xmkn             sg13_hv_pmos  {w 16 l 0.4 ng 4}     {kgn g1n ind ind}
    xrkn             rppd          {w 1 l 96}            {kgn VSS}
    xmksn            sg13_hv_nmos  {w 80 l 0.45 ng 8}    {ind kgn VSS}
    xmsn             sg13_hv_nmos  {w 80 l 1 ng 8}       {ind dark sdn}
    xrsn             rppd          {w 2 l 4.4}           {sdn scn}
    xmcn             sg13_hv_nmos  {w 72 l 2 ng 12}      {scn nif VSS}

    xmdk             sg13_hv_pmos  {w 4 l 1 ng 1}        {dark pbf VDD}
    xmdd             sg13_hv_nmos  {w 40 l 1 ng 4}       {dark dark sdd}
    xrdd             rppd          {w 1 l 4.4}           {sdd scd}
    xmcd             sg13_hv_nmos  {w 36 l 2 ng 6}       {scd nif VSS}
    xcdk             cap_cmim      {w 18.3 l 18.3}       {dark VSS}

    xrpd             rsil          {w 4 l 2}             {ind pdn}
    xcpd             cap_cmim      {w 25.9 l 25.9}       {VPD pdn}
    xcpad            cap_cmim      {w 11.6 l 11.6}       {ind VSS}

    xrvpd            rppd          {w 4 l 5.9}           {VDD VPD}
    xrvpd2           rppd          {w 4 l 5.9}           {VDD VPD}
    xcvpd1           cap_cmim      {w 73 l 73}           {VPD VSS}
    xcvpd2           cap_cmim      {w 73 l 73}           {VPD VSS}
    xcvpd3           cap_cmim      {w 73 l 73}           {VPD VSS}
    xcvpd4           cap_cmim      {w 73 l 73}           {VPD VSS}
    xcxn             cap_cmim      {w 5 l 5}             {XN VSS}

    xrtp             rppd          {w 0.5 l 38}          {XP SENSEP}
    xctp             cap_cmim      {w 18.3 l 18.3}       {SENSEP VSS}
    xrtn             rppd          {w 0.5 l 38}          {XN SENSEN}
    xctn             cap_cmim      {w 18.3 l 18.3}       {SENSEN VSS}

    xisolatorp.xmf   sg13_hv_nmos  {w 100 l 0.45 ng 10}  {VDD XP srcp}
    xisolatorp.xmsc  sg13_hv_nmos  {w 80 l 0.45 ng 8}    {srcp VBG sinkp}
    xisolatorp.xms   sg13_hv_nmos  {w 200 l 0.5 ng 20}   {sinkp NB VSS}
    xisolatorp.xcc   cap_cmim      {w 73 l 73}           {HP srcp}
    xisolatorp.xrb   rppd          {w 0.5 l 12.6}        {HP VBG}

    xisolatorn.xmf   sg13_hv_nmos  {w 100 l 0.45 ng 10}  {VDD XN srcn}
    xisolatorn.xmsc  sg13_hv_nmos  {w 80 l 0.45 ng 8}    {srcn VBG sinkn}
    xisolatorn.xms   sg13_hv_nmos  {w 200 l 0.5 ng 20}   {sinkn NB VSS}
    xisolatorn.xcc   cap_cmim      {w 73 l 73}           {HN srcn}
    xisolatorn.xrb   rppd          {w 0.5 l 12.6}        {HN VBG}
}

# The dummy half is twice the signal half. Both are drawn from equal unit
# pieces, the matched groups framed by dummies.
set pieces {
    xm1p 3 xm1n 6 xr1p 1 xr1n 2 xm2p 5 xm2n 10
    xmbp 2 xmbn 4 xmkp 1 xmkn 2 xmksp 1 xmksn 2 xmsp 1 xmsn 2 xmcp 1 xmcn 2
    xr2p 1 xr2n 2 xrkp 1 xrkn 2 xrsp 1 xrsn 2
}

# Resistors longer than this are drawn as series pieces in a serpentine, which
# netgen merges back into one, so that they stay within the MOS row height.
# All pieces but the last are whole microns long, because the comparison drops
# the fraction of each such piece's length and the total then misses the schematic.
set fold_length 13.0

# The monitor's degenerations are ten units of the servo sink's resistor in
# series, each with its own heads. They are drawn as ten pieces with the same
# total body and heads, whole microns but the last, as the comparison needs.
set series_units {xrmp 10 xrmd 10}

# Device row, left to right. M1 and R1 are each a group of units in the order
# n p n repeated and framed by dummies, so that both halves of a group share
# one centroid. R1 sits on the XP side of M1. Each booster sits whole on the
# far side of the other half's follower, so that INP and XP leave the middle
# on opposite sides, with its clamp, R2 and PMOS source beside it and the INP
# sinks beyond, which keeps g1p and g1n short. The boosters need no
# interdigitation, because the sinks set the M1 currents and an M2 offset only
# moves INP and ind. The bias devices and the long filters go to the ends.
proc centroid {a b count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out $b $a $b
    }
    return $out
}

proc framed {group dummy} {
    list dummy:$dummy {*}$group dummy:$dummy
}

proc unit_pieces {name} {
    global pieces
    lrepeat [dict get $pieces $name] $name
}

set m1 [framed [centroid xm1p xm1n [dict get $pieces xm1p]] xm1p]
set r1 [framed [centroid xr1p xr1n [dict get $pieces xr1p]] xr1p]
set boosters_p [framed [unit_pieces xm2p] xm2p]
set boosters_n [framed [unit_pieces xm2n] xm2n]
set row [list \
    xrni xrsv xisolatorn.xms xisolatorn.xmsc \
    xmmbr xmmbc xmmb xmmpd xmmpo xmmcd xrmd xmmd xmmdc xmmcas xmmp xrmp xmmcp \
    {*}[unit_pieces xmcp] xrsp {*}[unit_pieces xmsp] \
    xrip1 xrip2 xrip3 xrip4 xrip5 xrip6 xrip7 {*}[unit_pieces xmbp] xr2p {*}[unit_pieces xmkp] {*}[unit_pieces xrkp] {*}[unit_pieces xmksp] {*}$boosters_p \
    xisolatorn.xrb xisolatorn.xmf xrtn \
    {*}$m1 {*}$r1 \
    xrtp xisolatorp.xmf xisolatorp.xrb \
    {*}$boosters_n {*}[unit_pieces xmksn] {*}[unit_pieces xrkn] {*}[unit_pieces xmkn] {*}[unit_pieces xr2n] {*}[unit_pieces xmbn] \
    xrin1 xrin2 xrin3 xrin4 xrin5 xrin6 xrin7 xrin8 xrin9 xrin10 xrin11 xrin12 xrin13 xrin14 xrpd xrvpd xrvpd2 {*}[unit_pieces xmsn] {*}[unit_pieces xrsn] {*}[unit_pieces xmcn] \
    xisolatorp.xmsc xisolatorp.xms xmdd xrdd xmcd xmdk xrpb]

# capacitor row above the wiring channel
set caps {
    xcni xcsv xcxn xctn xisolatorn.xcc xisolatorp.xcc xctp xcpad xcpd xcvpd1 xcvpd2 xcvpd3 xcvpd4 xcdk xcpb
}

# channel tracks, bottom up; the rails are wider
set tracks {
    XP XN ind INP g1p g1n kgp kgn srcp srcn sinkp sinkn VSS
    nif pbf svf sdp scp sdn scn dark sdd scd pdn VPD
    imp msp mcp imd mdd mcd pmd vmb vmr IMON
    SENSEP SENSEN SERVO NI PB NB VBG HP HN VDD
}
set wide {VDD 2.0 VSS 2.0 XP 0.3 XN 0.3 ind 1.0}

# the nets that set the bandwidth and the noise keep a wider space above them
set spaced {XP XN INP ind g1p g1n HP HN}
set spaced_pitch 2.4
set ports {INP VPD IMON HP HN SENSEP SENSEN SERVO NI NB PB VBG VDD VSS}

set gap 2.0
set track_pitch 1.2
set stub 0.3

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a square via of the given layer centred on a point
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# landing: a net reached at x, y from below on metal3 or from above on metal5 or topmetal1
set landings {}
proc land {net x y layer} {
    global landings
    lappend landings [list $net $x $y $layer]
}

proc place {name kind size x y} {
    box [um $x] [um $y] [um $x] [um $y]
    switch $kind {
        sg13_hv_nmos - sg13_hv_pmos {
            set nf [dict get $size ng]
            magic::gencell sg13g2::$kind $name w [expr {double([dict get $size w]) / $nf}] \
                l [dict get $size l] nf $nf guard 1 viasrc 0 viadrn 0
        }
        rppd - rsil {
            magic::gencell sg13g2::$kind $name w [dict get $size w] l [dict get $size l] bar 0 guard 0
        }
        cap_cmim {
            magic::gencell sg13g2::$kind $name w [dict get $size w] l [dict get $size l] wmax 75 lmax 75
        }
    }
    return [move_cell $name $x $y]
}

proc move_cell {name x y} {
    select cell $name
    move to [um $x] [um $y]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

proc wire_mos {kind size nets bbox} {
    lassign $bbox x1 y1 x2 y2
    lassign $nets drain gate source body
    if {$body eq ""} { set body [expr {$kind eq "sg13_hv_pmos" ? "VDD" : "VSS"}] }
    set nf [dict get $size ng]
    set finger [expr {double([dict get $size w]) / $nf}]
    set pitch [expr {[dict get $size l] + 0.38}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set left [expr {$cx - $nf * $pitch / 2.0}]
    set right [expr {$cx + $nf * $pitch / 2.0}]
    set strip [expr {$finger / 2.0 - 0.07}]

    # gate pads joined on metal2, top and bottom
    foreach side {1 -1} {
        set yg [expr {$cy + $side * ($finger / 2.0 + 0.22)}]
        rect metal2 [expr {$left - 0.19}] [expr {$yg - 0.145}] [expr {$right + 0.19}] [expr {$yg + 0.145}]
    }

    # Drain bar in the upper half, source bar in the lower half. The bars stop
    # 0.7 um short of the gate pads, which cuts the gate to drain wiring capacitance,
    # or less on a narrow finger, where the bar must still hold a via.
    set inset [expr {min(0.6, $finger / 2.0 - 0.64)}]
    set top [expr {$cy + $strip - $inset}]
    set bottom [expr {$cy - $strip + $inset}]
    rect metal2 [expr {$left - 0.1}] [expr {$cy + 0.15}] [expr {$right + 0.1}] $top
    rect metal2 [expr {$left - 0.1}] $bottom [expr {$right + 0.1}] [expr {$cy - 0.15}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$left + $i * $pitch}]
        if {$i % 2 == 0} {
            rect via1 [expr {$xs - 0.1}] [expr {$cy + 0.21}] [expr {$xs + 0.1}] [expr {$top - 0.06}]
        } else {
            rect via1 [expr {$xs - 0.1}] [expr {$bottom + 0.06}] [expr {$xs + 0.1}] [expr {$cy - 0.21}]
        }
    }

    # stubs from the bars
    set yd [expr {($cy + 0.15 + $top) / 2.0}]
    set ys [expr {($bottom + $cy - 0.15) / 2.0}]
    set yg [expr {$cy + $finger / 2.0 + 0.22}]
    set xg [expr {($left + $right) / 2.0}]

    # a single short finger has no room for the gate stub between the others
    if {$xg - $left < 0.51} {
        set xg [expr {$left - 0.6}]
        rect metal2 [expr {$xg - 0.25}] [expr {$yg - 0.145}] $left [expr {$yg + 0.145}]
    }
    via via2 $left $yd
    land $drain $left $yd metal3
    via via2 $xg $yg
    land $gate $xg $yg metal3
    via via2 $right $ys
    land $source $right $ys metal3

    # body from the guard ring's top edge
    set ring [expr {$cy + $finger / 2.0 + 0.51}]
    set xb [expr {$right + 0.79}]
    rect metal1 [expr {$xb - 0.25}] $ring [expr {$xb + 0.25}] [expr {$ring + 0.66}]
    via via1 $xb [expr {$ring + 0.41}]
    rect metal2 [expr {$xb - 0.25}] [expr {$ring + 0.16}] [expr {$xb + 0.25}] [expr {$ring + 0.66}]
    via via2 $xb [expr {$ring + 0.41}]
    land $body $xb [expr {$ring + 0.41}] metal3
}

# a resistor drawn as series pieces side by side, joined alternately at the
# bottom and the top; a single piece is the plain case
proc wire_resistor {kind nets boxes} {
    lassign $nets one two
    set inset [expr {$kind eq "rsil" ? 0.15 : 0.19}]
    set ends {}
    foreach bbox $boxes {
        lassign $bbox x1 y1 x2 y2
        lappend ends [list [expr {($x1 + $x2) / 2.0}] [expr {$y2 - $inset}] [expr {$y1 + $inset}] $x2]
    }

    lassign [lindex $ends 0] cx yt
    rect metal2 [expr {$cx - 0.25}] [expr {$yt - 0.25}] [expr {$cx + 0.25}] [expr {$yt + 0.25}]
    via via2 $cx $yt
    land $one $cx $yt metal3

    # jumpers
    set last [expr {[llength $ends] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        lassign [lindex $ends $i] xa ta ba
        lassign [lindex $ends [expr {$i + 1}]] xb tb bb
        set ya [expr {$i % 2 ? $ta : $ba}]
        set yb [expr {$i % 2 ? $tb : $bb}]
        rect metal2 [expr {$xa - 0.25}] [expr {min($ya, $yb) - 0.25}] [expr {$xb + 0.25}] [expr {max($ya, $yb) + 0.25}]
    }

    lassign [lindex $ends $last] cx yt yb x2
    if {$last % 2} {
        rect metal2 [expr {$cx - 0.25}] [expr {$yt - 0.25}] [expr {$cx + 0.25}] [expr {$yt + 0.25}]
        via via2 $cx $yt
        land $two $cx $yt metal3
    } else {
        # the lower end turns right on metal2 to clear the upper end's stub
        set xr [expr {$x2 + 0.8}]
        rect metal2 [expr {$cx - 0.25}] [expr {$yb - 0.25}] [expr {$xr + 0.25}] [expr {$yb + 0.25}]
        via via2 $xr $yb
        land $two $xr $yb metal3
    }
}

# a cap left of the centre line lands mirrored, so that its partner's wires match
proc wire_cap {nets bbox {side 1}} {
    lassign $bbox x1 y1 x2 y2
    lassign $nets top bottom
    set cx [expr {($x1 + $x2) / 2.0}]
    set quarter [expr {$side * ($x2 - $x1) / 4.0}]
    land $bottom [expr {$cx - $quarter}] $y1 metal5
    land $top [expr {$cx + $quarter}] [expr {$y1 + 1.5}] metal6
}

load core
snap internal

# expand the matched pieces
set sized [dict create]
set wired [dict create]
foreach {name kind size nets} $devices {
    set count [expr {[dict exists $pieces $name] ? [dict get $pieces $name] : 1}]
    if {[dict exists $size ng] && [dict get $size ng] % $count} {
        error "$name: $count pieces do not share [dict get $size ng] fingers"
    }
    set each $size
    # Widths are divided as reals, because Tcl divides integers to an integer and
    # would draw a 1 um resistor in two pieces as two of no width.
    dict set each w [expr {double([dict get $size w]) / $count}]
    if {[dict exists $size ng]} {
        dict set each ng [expr {[dict get $size ng] / $count}]
    }
    set lengths {}
    if {$kind in {rppd rsil}} {
        set length [dict get $size l]
        set folds [expr {int(ceil($length / $fold_length))}]
        set whole [expr {int($length / $folds)}]
        if {$folds == 1} { set whole $length }
        for {set i 1} {$i < $folds} {incr i} {
            set piece [expr {$length - $whole * ($folds - $i) > $whole * 1.0 ? $whole + 1 : $whole}]
            lappend lengths $piece
            set length [expr {$length - $piece}]
        }
        lappend lengths [expr {round($length * 1000) / 1000.0}]
        if {[dict exists $series_units $name]} {
            set units [dict get $series_units $name]
            set whole [expr {int([dict get $size l] / $units)}]
            set lengths [lrepeat [expr {$units - 1}] $whole]
            lappend lengths [expr {round(([dict get $size l] - $whole * ($units - 1)) * 1000) / 1000.0}]
        }
    }
    dict set sized $name [list $kind $each $nets $lengths]
}

# device row, hung from its top edge so that the stubs into the channel stay short
set x 0.0
set serial 0
set extblock {}
set axis_low 1e9
set axis_high -1e9
foreach entry $row {
    if {[string match dummy:* $entry]} {
        lassign [dict get $sized [string range $entry 6 end]] kind size nets lengths
        set nets [lrepeat [llength $nets] VSS]
    } else {
        lassign [dict get $sized $entry] kind size nets lengths
    }
    set boxes {}
    if {$lengths eq ""} { set lengths [list {}] }
    foreach length $lengths {
        if {$length ne ""} { dict set size l $length }
        set name [string map {. _ : _} $entry]_[incr serial]
        set bbox [place $name $kind $size $x 0.0]
        set bbox [move_cell $name $x [expr {[lindex $bbox 1] - [lindex $bbox 3]}]]
        lappend boxes $bbox
        if {$entry in $m1 || $entry in $r1} {
            set axis_low [expr {min($axis_low, [lindex $bbox 0])}]
            set axis_high [expr {max($axis_high, [lindex $bbox 2])}]
        }
        if {$kind eq "rppd"} { lappend extblock $bbox }
        set x [expr {[lindex $bbox 2] + $gap + ($kind in {rppd rsil} ? 1.2 : 0.0)}]
        if {$kind eq "sg13_hv_pmos"} { set x [expr {$x + 1.0}] }
    }
    switch $kind {
        sg13_hv_nmos - sg13_hv_pmos { wire_mos $kind $size $nets $bbox }
        rppd - rsil { wire_resistor $kind $nets $boxes }
    }
}
set row_width $x

# channel above the tallest device
select top cell
set channel [expr {[lindex [box values] 3] + 3.0}]
set level $channel
set track_y [dict create]
foreach net $tracks {
    set width [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.6}]
    dict set track_y $net [list [expr {$level + $width / 2.0}] $width]
    set pitch [expr {$net in $spaced ? $spaced_pitch : $track_pitch}]
    set level [expr {$level + $width + $pitch - 0.6}]
}
set channel_top $level

# capacitor row above the channel
# The two coupling caps meet on the centre line of the M1 and R1 groups, so that
# the HP and HN wires and the follower source wires come out alike.
set x 0.0
set y [expr {$channel_top + 6.0}]
set placed {}
foreach entry $caps {
    lassign [dict get $sized $entry] kind size nets
    set name [string map {. _} $entry]_[incr serial]
    set bbox [place $name $kind $size $x $y]
    lappend placed $entry $name $bbox
    set x [expr {[lindex $bbox 2] + 2 * $gap}]
}
foreach {entry name bbox} $placed {
    if {$entry eq "xisolatorn.xcc"} { set right_edge [lindex $bbox 2] }
    if {$entry eq "xisolatorp.xcc"} { set left_edge [lindex $bbox 0] }
}
set shift [expr {($axis_low + $axis_high) / 2.0 - ($right_edge + $left_edge) / 2.0}]
set side -1
foreach {entry name bbox} $placed {
    lassign [dict get $sized $entry] kind size nets
    set bbox [move_cell $name [expr {[lindex $bbox 0] + $shift}] [lindex $bbox 1]]
    wire_cap $nets $bbox $side
    if {$entry eq "xisolatorn.xcc"} { set side 1 }
}

# stubs and tracks
set ends [dict create]
foreach landing $landings {
    lassign $landing net x y layer
    if {![dict exists $track_y $net]} { error "no track for net $net" }
    lassign [dict get $track_y $net] yt width
    switch $layer {
        metal3 {
            rect metal3 [expr {$x - $stub / 2}] [expr {$y - 0.15}] [expr {$x + $stub / 2}] [expr {$yt + 0.15}]
            via via3 $x $yt
        }
        metal5 {
            rect metal5 [expr {$x - 0.5}] [expr {$yt - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            via via4 $x $yt
        }
        metal6 {
            rect metal6 [expr {$x - 1.0}] [expr {$yt - 1.0}] [expr {$x + 1.0}] $y
            via via5 $x $yt 0.31
            via via4 $x $yt
        }
    }
    if {[dict exists $ends $net]} {
        lassign [dict get $ends $net] low high
        dict set ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ends $net [list $x $x]
    }
}
dict for {net span} $ends {
    lassign $span low high
    lassign [dict get $track_y $net] yt width
    rect metal4 [expr {$low - 0.5}] [expr {$yt - $width / 2}] [expr {$high + 0.5}] [expr {$yt + $width / 2}]
}

# port labels on the tracks
foreach port $ports {
    lassign [dict get $ends $port] low high
    lassign [dict get $track_y $port] yt width
    box [um $low] [um $yt] [um $low] [um $yt]
    label $port c metal4
}

# Label the inner nets that the whole-circuit benches probe, under their
# flattened schematic names, so that they keep those names when the layout
# does not match. Magic drops a label with a slash, hence the underscores.
set probed {XP XP XN XN g1p xrgc_g1p g1n xrgc_g1n sdp xrgc_sdp svf xrgc_svf}
foreach {net name} $probed {
    lassign [dict get $ends $net] low high
    lassign [dict get $track_y $net] yt width
    box [um $high] [um $yt] [um $high] [um $yt]
    label $name c metal4
}

# rppd needs EXTBlock, which Magic leaves out; the build adds it over these boxes
set out [open build/layout/core.extblock w]
foreach bbox $extblock { puts $out $bbox }
close $out

select top cell
gds write build/layout/core.gds
quit -noprompt
