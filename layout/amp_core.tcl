# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc amp_core.tcl
# writes CELL.gds into the working folder for every cell in the list at the end

# mirror_stage sizes (um), w is the width of one finger
# m8/m9 row from left to right: diffusion net, then the finger to its right (D is a dummy)
set mirror_row {out D out 9 vdd 8 n1 8 vdd 9 out 9 vdd 8 n1 8 vdd 9 out D out}
set mirror_m89 {w 4 l 0.5}
set mirror_m10 {w 4 l 1 nf 8}
# m11 and the sink m12 share one row on nbias and vss: m11 drains to g, m12 to out
set mirror_sink_row {vss g vss g vss g vss out vss out vss}
set mirror_m11 {w 4 l 1}
set mirror_cc  {w 12 l 2 nf 1}
set mirror_ra  30.14
set mirror_rb  36.82
set res_w      1.41

# grid and primitives
proc um {v} {format %.3fum [expr {round($v * 200) / 200.0}]}

proc area {x0 y0 x1 y1} {box values [um $x0] [um $y0] [um $x1] [um $y1]}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y} {
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# horizontal m2 track, vertical m3 lane
proc track {y x0 x1 {half 0.3}} {rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]}
proc lane {x y0 y1} {rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1}

# contacts from a ring's li up to m1
proc strap {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::mcon_draw
}

# one short strap in the middle of a ring side, because straps that meet at a corner break the mcon spacing
proc tap {x y dir} {
    if {$dir eq "h"} {
        strap [expr {$x - 0.5}] [expr {$y - 0.085}] [expr {$x + 0.5}] [expr {$y + 0.085}]
    } else {
        strap [expr {$x - 0.085}] [expr {$y - 0.5}] [expr {$x + 0.085}] [expr {$y + 0.5}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# kit generator in a cell of its own; returns the half size of the cell and of the guard ring's centre line
# and keeps a MOS cell's kind, w, l, nf and finger pitch in ::mos(cell)
proc device {cell kind params} {
    cellname create $cell
    load $cell
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    sky130::sky130_fd_pr__${kind}_draw $params
    select top cell
    set cell_box [select bbox]
    select area li
    set li_box [select bbox]
    select area m1
    set m1_box [select bbox]
    select clear
    lassign [lmap v [concat $cell_box $li_box $m1_box] {magic::i2u $v}] x0 y0 x1 y1 lx0 ly0 lx1 ly1 mx0 - mx1 -
    if {[string match *fet* $kind]} {
        # the pitch comes from the met1 over the outer columns, because short gates stretch it
        dict with params {}
        set ::mos($cell) [list kind $kind w $w l $l nf $nf pitch [expr {($mx1 - $mx0 - 0.23) / $nf}]]
    }
    list $x1 $y1 [expr {$lx1 - 0.085}] [expr {$ly1 - 0.085}]
}

proc place {cell x y {angle 0}} {
    area $x $y $x $y
    getcell $cell $angle child 0 0 parent [um $x] [um $y]
}

# finger geometry of a MOS cell placed with its centre at x
proc column {cell x k} {
    dict with ::mos($cell) {}
    expr {$x + ($k - $nf / 2.0) * $pitch}
}
proc finger {cell x j} {
    dict with ::mos($cell) {}
    expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}
}
proc gate_y {cell} {
    dict with ::mos($cell) {}
    expr {$w / 2.0 + [dict get {pfet_01v8 0.32 nfet_01v8 0.275} $kind]}
}

proc alternate {nf even odd} {
    for {set k 0} {$k <= $nf} {incr k} {lappend nets [expr {$k % 2 ? $odd : $even}]}
    return $nets
}

# MOS placed at x y: via1 from each diffusion column to the m2 track of its net (tracks: net and height)
proc mos {cell x y nets tracks} {
    place $cell $x $y
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set net [lindex $nets $k]
        if {[dict exists $tracks $net]} {via1 [column $cell $x $k] [dict get $tracks $net]}
    }
}

# m1 bar over the top (side 1) or bottom (side -1) gate contacts of fingers first to last, via1 at the last;
# returns that point. Gates shorter than 0.26 um have their contacts on alternate sides and need both bars
proc gate_bar {cell x y first last {side 1}} {
    set bar_y [expr {$y + $side * [gate_y $cell]}]
    set x0 [finger $cell $x $first]
    set x1 [finger $cell $x $last]
    set half [expr {max([dict get $::mos($cell) l] / 2 - 0.02, 0.145)}]
    rect m1 [expr {$x0 - $half}] [expr {$bar_y - 0.115}] [expr {$x1 + $half}] [expr {$bar_y + 0.115}]
    via1 $x1 $bar_y
    list $x1 $bar_y
}

# deep n-well around the p-well ring (half size rx ry) of an nfet at x y, with contacts along its top side
proc isolate {x y rx ry margin} {
    set dx [expr {$rx + 0.085 + $margin}]
    set dy [expr {$ry + 0.085 + $margin}]
    area [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    sky130::deep_nwell_draw
    set top [expr {$y + $dy + 0.03}]
    strap [expr {$x - $dx + 0.3}] [expr {$top - 0.085}] [expr {$x + $dx - 0.3}] [expr {$top + 0.085}]
    list $dx $dy $top
}

proc mirror_stage {} {
    global mirror_row mirror_sink_row mirror_m89 mirror_m10 mirror_m11 mirror_cc mirror_ra mirror_rb res_w

    set nets [lmap {net gate} $mirror_row {set net}]
    set gates [lrange [lmap {net gate} $mirror_row {set gate}] 0 end-1]
    set m89 [concat $mirror_m89 nf [llength $gates]]
    set nf89 [dict get $m89 nf]
    set w89 [dict get $m89 w]
    set nf10 [dict get $mirror_m10 nf]
    set nf11 [expr {[llength $mirror_sink_row] - 1}]
    set m11 [concat $mirror_m11 nf $nf11]
    set lcc [dict get $mirror_cc l]

    # devices
    lassign [device mirror_stage_m89 pfet_01v8 $m89] - - rx89 ry89
    lassign [device mirror_stage_m10 nfet_01v8 $mirror_m10] - - rx10 ry10
    lassign [device mirror_stage_m11 nfet_01v8 $m11] - - rx11 ry11
    lassign [device mirror_stage_cc nfet_01v8 $mirror_cc] - - rxcc rycc
    lassign [device mirror_stage_ra res_high_po_1p41 [list w $res_w l $mirror_ra guard 0]] - hra
    lassign [device mirror_stage_rb res_high_po_1p41 [list w $res_w l [expr {$mirror_rb / 2.0}] guard 0]] hw hrb

    # floorplan: m3 lanes, device centres, resistor rows
    set vdd_left 0.6
    set out_left 1.6
    set n1_left 2.6
    set g_lane 16.4
    set x89 10.2
    set x10 27.0
    set y1 12.6
    set y2 21.3
    set dnwell_margin 1.6
    set res_x 4.0
    set res_y 2.0
    set res_pitch 2.6
    set res_margin 0.6
    set ring_x0 [expr {$res_x - $res_margin}]
    set ring_x1 [expr {$res_x + 2 * max($hra, $hrb) + $res_margin}]
    set right [expr {max($x10 + $rx10 + $dnwell_margin + 1.5, $ring_x1 + 0.8)}]
    set vdd_right [expr {$right - 0.6}]

    cellname create mirror_stage
    load mirror_stage

    # load resistors: RA from out to vss, RB in two halves from vdd to out
    set yra $res_y
    set yrb2 [expr {$res_y + $res_pitch}]
    set yrb1 [expr {$res_y + 2 * $res_pitch}]
    place mirror_stage_ra [expr {$res_x + $hra}] $yra 90
    place mirror_stage_rb [expr {$res_x + $hrb}] $yrb2 90
    place mirror_stage_rb [expr {$res_x + $hrb}] $yrb1 90
    set pad_left [expr {$res_x + ($hrb - $mirror_rb / 4.0) / 2}]
    set pad_ra [expr {$res_x + 2 * $hra - ($hra - $mirror_ra / 2.0) / 2}]
    set pad_rb [expr {$res_x + 2 * $hrb - ($hrb - $mirror_rb / 4.0) / 2}]
    set ring_y0 [expr {$yra - $hw - $res_margin}]
    set ring_y1 [expr {$yrb1 + $hw + $res_margin}]
    area $ring_x0 $ring_y0 $ring_x1 $ring_y1
    sky130::subconn_guard_draw
    strap $ring_x0 [expr {$ring_y0 - 0.085}] $ring_x1 [expr {$ring_y0 + 0.085}]
    strap $ring_x0 [expr {$ring_y1 - 0.085}] $ring_x1 [expr {$ring_y1 + 0.085}]
    rect m1 [expr {$pad_rb - 0.3}] $yrb2 [expr {$pad_rb + 0.3}] $yrb1
    rect m1 [expr {$pad_ra - 0.3}] $ring_y0 [expr {$pad_ra + 0.3}] $yra
    foreach {y x} [list $yrb1 $vdd_left $yrb2 $out_left $yra $out_left] {
        via1 $pad_left $y
        track $y [expr {$x - 0.2}] [expr {$pad_left + 0.2}]
        via2 $x $y
    }

    # vss rail over the bottom of the resistor ring
    area [expr {$ring_x0 + 0.3}] [expr {$ring_y0 - 0.13}] [expr {$ring_x1 - 0.3}] [expr {$ring_y0 + 0.13}]
    sky130::via1_draw
    track $ring_y0 0.2 $right

    # m11 and m12, their ring joined to the resistor ring
    set vss_y [expr {$y1 - 1.4}]
    set g_y [expr {$y1 + 1.4}]
    set sink_y [expr {$y1 - 0.7}]
    mos mirror_stage_m11 $x10 $y1 $mirror_sink_row [list vss $vss_y g $g_y out $sink_y]
    set sink_x1 [column mirror_stage_m11 $x10 [lindex [lsearch -all $mirror_sink_row out] end]]
    track $sink_y [expr {$out_left - 0.2}] [expr {$sink_x1 + 0.2}] 0.15
    via2 $out_left $sink_y
    track $vss_y [expr {$x10 - $rx11 - 0.2}] [expr {$x10 + $rx11 - 0.5}]
    tap [expr {$x10 - $rx11}] $vss_y v
    via1 [expr {$x10 - $rx11}] $vss_y
    track $g_y [expr {$g_lane - 0.2}] [expr {$x10 + $rx11 - 0.5}]
    via2 $g_lane $g_y
    tap $x10 [expr {$y1 - $ry11}] h
    rect m1 [expr {$x10 - 0.3}] $ring_y1 [expr {$x10 + 0.3}] [expr {$y1 - $ry11}]
    lassign [gate_bar mirror_stage_m11 $x10 $y1 0 [expr {$nf11 - 1}]] x y
    track $y $x $right 0.15
    pin nbias m2 [expr {$right - 0.4}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]

    # cc turned so that its channel runs along x: source and drain strips and its ring on vss, gates on n1
    place mirror_stage_cc $x89 $y1 90
    foreach side {-1 1} {
        tap $x89 [expr {$y1 + $side * $rxcc}] h
        rect m1 [expr {$x89 - 0.3}] [expr {$y1 + $side * ($lcc / 2 + 0.145)}] \
            [expr {$x89 + 0.3}] [expr {$y1 + $side * $rxcc}]
    }
    rect m1 [expr {$x89 - 0.3}] $ring_y1 [expr {$x89 + 0.3}] [expr {$y1 - $rxcc}]
    set pad_cc [expr {$x89 - [gate_y mirror_stage_cc]}]
    via1 $pad_cc $y1
    track $y1 [expr {$n1_left - 0.2}] [expr {$pad_cc + 0.2}]
    via2 $n1_left $y1

    # m10 in deep n-well, its p-well ring on g
    set vdd_y [expr {$y2 - 1.4}]
    set g_y [expr {$y2 + 1.4}]
    mos mirror_stage_m10 $x10 $y2 [alternate $nf10 vdd g] [list vdd $vdd_y g $g_y]
    lassign [isolate $x10 $y2 $rx10 $ry10 $dnwell_margin] dx dy rail_y
    track $vdd_y [expr {$x10 - $rx10 + 0.5}] [expr {$vdd_right + 0.2}]
    via2 $vdd_right $vdd_y
    track $g_y [expr {$g_lane - 0.2}] [expr {$x10 + $rx10 - 0.5}]
    tap [expr {$x10 - $rx10}] $g_y v
    via1 [expr {$x10 - $rx10}] $g_y
    via2 $g_lane $g_y
    lassign [gate_bar mirror_stage_m10 $x10 $y2 0 [expr {$nf10 - 1}]] x y
    track $y $x $right 0.15
    pin sense m2 [expr {$right - 0.4}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]

    # m8/m9 row, tracks for vdd, n1 and out across the fingers, its n-well ring on vdd
    set y_vdd [expr {$y2 - 1.4}]
    set y_n1 $y2
    set y_out [expr {$y2 + 1.4}]
    mos mirror_stage_m89 $x89 $y2 $nets [list vdd $y_vdd n1 $y_n1 out $y_out]
    set row_x1 [expr {[column mirror_stage_m89 $x89 $nf89] + 0.2}]
    foreach {y x} [list $y_vdd $vdd_left $y_n1 $n1_left $y_out $out_left] {
        track $y [expr {$x - 0.2}] $row_x1
        via2 $x $y
    }
    tap [expr {$x89 - $rx89}] $y_vdd v
    via1 [expr {$x89 - $rx89}] $y_vdd
    set active [lsearch -all -not $gates D]
    lassign [gate_bar mirror_stage_m89 $x89 $y2 [lindex $active 0] [lindex $active end]] x y
    track $y $x [expr {$g_lane + 0.2}] 0.15
    via2 $g_lane $y
    lane $g_lane [expr {$y1 + 1.2}] [expr {$y + 0.2}]

    # dummies shorted: bottom gate contact joined to the outer column, which carries the inner net
    set pad_y [expr {$y2 - [gate_y mirror_stage_m89]}]
    foreach j [lsearch -all $gates D] {
        set xf [finger mirror_stage_m89 $x89 $j]
        set xk [column mirror_stage_m89 $x89 [expr {$j == 0 ? 0 : $nf89}]]
        rect m1 [expr {$xk - 0.115}] [expr {$pad_y - 0.115}] [expr {$xk + 0.115}] [expr {$y2 - $w89 / 2}]
        rect m1 [expr {min($xk, $xf) - 0.115}] [expr {$pad_y - 0.115}] [expr {max($xk, $xf) + 0.115}] [expr {$pad_y + 0.115}]
    }

    # vdd rail over the top of the deep n-well ring
    area [expr {$x10 - $dx + 0.4}] [expr {$rail_y - 0.13}] [expr {$x10 + $dx - 0.4}] [expr {$rail_y + 0.13}]
    sky130::via1_draw
    track $rail_y 0.2 $right
    via2 $vdd_left $rail_y
    via2 $vdd_right $rail_y

    # lanes
    lane $vdd_left $yrb1 $rail_y
    lane $out_left $yra $y_out
    lane $n1_left $y1 $y_n1
    lane $vdd_right $y_vdd $rail_y

    pin n1 m3 [expr {$n1_left - 0.2}] [expr {$y1 + 2}] [expr {$n1_left + 0.2}] [expr {$y1 + 2.4}]
    pin out m3 [expr {$out_left - 0.2}] [expr {$y1 + 2}] [expr {$out_left + 0.2}] [expr {$y1 + 2.4}]
    pin vdd m2 0.2 [expr {$rail_y - 0.3}] 0.6 [expr {$rail_y + 0.3}]
    pin vss m2 0.2 [expr {$ring_y0 - 0.3}] 0.6 [expr {$ring_y0 + 0.3}]
}

# magic ends with status 0 on an error in a script, so report it and exit
foreach cell {mirror_stage} {
    if {[catch {$cell; load $cell; gds write $cell.gds} problem]} {
        puts stderr "$cell: $problem"
        exit 1
    }
}
quit -noprompt
