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
set mirror_ra  25.15
set mirror_rb  60.32
set res_w      1.41

# rgc_input sizes (um)
set rgc_m1 {w 4 l 0.25 nf 9}
set rgc_m2 {w 5 l 0.15 nf 18}
set rgc_m3 {w 4 l 0.15 nf 15}
set rgc_m4 {w 4 l 1 nf 4}
set rgc_m6 {w 5 l 1 nf 24}
set rgc_r1 {w 0.69 l 16}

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

# inner net named for the benches' probes
proc name {net layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $net c $layer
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

# deep n-well over a box, with contacts along its top side; returns the height of those contacts
proc deep_well {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::deep_nwell_draw
    set top [expr {$y1 + 0.03}]
    strap [expr {$x0 + 0.3}] [expr {$top - 0.085}] [expr {$x1 - 0.3}] [expr {$top + 0.085}]
    return $top
}

# deep n-well around the p-well ring (half size rx ry) of an nfet at x y
proc isolate {x y rx ry margin} {
    set dx [expr {$rx + 0.085 + $margin}]
    set dy [expr {$ry + 0.085 + $margin}]
    list $dx $dy [deep_well [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
}

# m1 bars over the gate contacts on both sides of a short-gate MOS, from x0 to x1
proc gate_bars {cell x y x0 x1} {
    foreach side {-1 1} {
        set bar_y [expr {$y + $side * [gate_y $cell]}]
        rect m1 $x0 [expr {$bar_y - 0.115}] $x1 [expr {$bar_y + 0.115}]
    }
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
    set xg [expr {($g_lane + $x10 + $rx10 - 0.7) / 2}]
    name g m2 [expr {$xg - 0.2}] [expr {$g_y - 0.2}] [expr {$xg + 0.2}] [expr {$g_y + 0.2}]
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

proc rgc_input {} {
    global rgc_m1 rgc_m2 rgc_m3 rgc_m4 rgc_m6 rgc_r1

    set nf1 [dict get $rgc_m1 nf]
    set nf2 [dict get $rgc_m2 nf]
    set nf3 [dict get $rgc_m3 nf]
    set nf4 [dict get $rgc_m4 nf]
    set nf6 [dict get $rgc_m6 nf]

    # devices
    lassign [device rgc_input_m1 nfet_01v8 $rgc_m1] - - rx1 ry1
    lassign [device rgc_input_m2 nfet_01v8 $rgc_m2] - - rx2 ry2
    lassign [device rgc_input_m3 nfet_01v8 $rgc_m3] - - rx3 ry3
    lassign [device rgc_input_m4 nfet_01v8 $rgc_m4] - - rx4 ry4
    lassign [device rgc_input_m6 pfet_01v8 $rgc_m6] hx6 hy6 rx6 ry6
    lassign [device rgc_input_r1 res_high_po_0p69 [dict replace $rgc_r1 guard 0]] hw hr

    # floorplan: r1 upright on the left, m1 beside its foot, m4 under m3, m6 across the top.
    # m2 and m3 share one deep n-well, their p-wells split by an n-well strip. The tap rings keep 0.2 um from
    # the n-well, because Magic's GDS input merges p-wells whose taps are 1.1 um apart or less and its GDS
    # output flags the n-well at 0.13 um
    set sense_lane 0.5
    set res_margin 0.6
    set tap_space 0.2
    set strip 0.84
    set well_inside 1.03
    set ya 3.4
    set ring_x0 1.0
    set xa [expr {$ring_x0 + $res_margin + $hw}]
    set ring_x1 [expr {$xa + $hw + $res_margin}]
    set well_x0 [expr {$ring_x1 + 0.8}]
    set x1 [expr {$ring_x1 + 0.685 + $rx1}]
    set x2 [expr {$well_x0 + $well_inside + $tap_space + $rx2 + 0.085}]
    set strip_x0 [expr {$x2 + $rx2 + 0.085 + $tap_space}]
    set strip_x1 [expr {$strip_x0 + $strip}]
    set x_lane [expr {($strip_x0 + $strip_x1) / 2}]
    set x3 [expr {$strip_x1 + $tap_space + $rx3 + 0.085}]
    set x4 $x3
    set well_x1 [expr {$x3 + $rx3 + 0.085 + $tap_space + $well_inside}]
    set well_dy [expr {$ry2 + 0.085 + $tap_space + $well_inside}]
    set yb [expr {$ya + $ry1 + 0.085 + 0.8 + $well_dy}]
    set well_y0 [expr {$yb - $well_dy}]
    set well_y1 [expr {$yb + $well_dy}]
    set yc [expr {$well_y1 + 0.4 + $hy6}]

    # m6 as far left as r1 allows, with a finger over the x lane so that its via2 misses the drain vias
    set pitch6 [dict get $::mos(rgc_input_m6) pitch]
    set j [expr {int(floor(($x_lane - $ring_x1 - 0.4 - $hx6) / $pitch6 + ($nf6 - 1) / 2.0))}]
    set x6 [expr {$x_lane - [finger rgc_input_m6 0 $j]}]
    set right [expr {$x6 + $hx6 + 0.3}]
    set vdd_lane [expr {$right - 0.6}]
    set b_lane [column rgc_input_m1 $x1 1]
    set in_lane [expr {$x3 + $rx3 + 0.6}]

    cellname create rgc_input
    load rgc_input

    # m2 and m3 in deep n-well
    set vdd_y [deep_well $well_x0 $well_y0 $well_x1 $well_y1]
    rect nwell $strip_x0 $well_y0 $strip_x1 $well_y1

    # m2, a diode: drain columns run into both gate bars, sources and p-well ring on b
    mos rgc_input_m2 $x2 $yb [alternate $nf2 b x] [list b $yb]
    set gate2 [gate_y rgc_input_m2]
    for {set k 1} {$k < $nf2} {incr k 2} {
        set xk [column rgc_input_m2 $x2 $k]
        rect m1 [expr {$xk - 0.115}] [expr {$yb - $gate2}] [expr {$xk + 0.115}] [expr {$yb + $gate2}]
    }
    set bar_x0 [expr {[finger rgc_input_m2 $x2 0] - 0.145}]
    gate_bars rgc_input_m2 $x2 $yb $bar_x0 [expr {[finger rgc_input_m2 $x2 [expr {$nf2 - 1}]] + 0.145}]
    tap [expr {$x2 + $rx2}] $yb v
    via1 [expr {$x2 + $rx2}] $yb
    track $yb [expr {$b_lane - 0.2}] [expr {$x2 + $rx2 + 0.2}]
    name b m2 [expr {$x2 - 0.2}] [expr {$yb - 0.3}] [expr {$x2 + 0.2}] [expr {$yb + 0.3}]

    # m3: gate bars joined on the left side of its ring, and to the top bar of m2 across the strip
    mos rgc_input_m3 $x3 $yb [alternate $nf3 in n1] [list in [expr {$yb - 1.4}] n1 [expr {$yb + 1.4}]]
    set gate3 [gate_y rgc_input_m3]
    set join_x0 [expr {$x3 - $rx3 - 0.18}]
    set join_x1 [expr {[column rgc_input_m3 $x3 0] - 0.33}]
    gate_bars rgc_input_m3 $x3 $yb $join_x0 [expr {[finger rgc_input_m3 $x3 [expr {$nf3 - 1}]] + 0.145}]
    rect m1 $join_x0 [expr {$yb - $gate3 - 0.115}] $join_x1 [expr {$yb + $gate2 + 0.115}]
    rect m1 $bar_x0 [expr {$yb + $gate2 - 0.115}] $join_x1 [expr {$yb + $gate2 + 0.115}]
    tap [expr {$x3 + $rx3}] [expr {$yb - 1.4}] v
    via1 [expr {$x3 + $rx3}] [expr {$yb - 1.4}]
    track [expr {$yb - 1.4}] [expr {[column rgc_input_m3 $x3 0] - 0.2}] $right
    track [expr {$yb + 1.4}] [expr {[column rgc_input_m3 $x3 1] - 0.2}] $right

    # x from the strip up to m6
    set via_y [expr {$yb + $gate2 + 0.65}]
    via1 $x_lane [expr {$yb + $gate2}]
    rect m2 [expr {$x_lane - 0.15}] [expr {$yb + $gate2}] [expr {$x_lane + 0.15}] $via_y
    via2 $x_lane $via_y
    lane $x_lane [expr {$via_y - 0.2}] [expr {$yc - 1.2}]
    via2 $x_lane [expr {$yc - 1.4}]
    name x m3 [expr {$x_lane - 0.2}] [expr {$via_y + 0.4}] [expr {$x_lane + 0.2}] [expr {$via_y + 0.8}]

    # m6 across the top, its n-well on the n-well ring of the deep n-well
    set top_y [expr {$yc + $ry6}]
    mos rgc_input_m6 $x6 $yc [alternate $nf6 vdd x] [list vdd [expr {$yc + 1.4}] x [expr {$yc - 1.4}]]
    track [expr {$yc - 1.4}] [expr {[column rgc_input_m6 $x6 1] - 0.2}] [expr {[column rgc_input_m6 $x6 [expr {$nf6 - 1}]] + 0.2}]
    track [expr {$yc + 1.4}] [expr {[column rgc_input_m6 $x6 0] - 0.2}] [expr {[column rgc_input_m6 $x6 $nf6] + 0.2}]
    foreach k [list 0 [expr {$nf6 / 2}] $nf6] {
        set xk [column rgc_input_m6 $x6 $k]
        rect m2 [expr {$xk - 0.2}] [expr {$yc + 1.4}] [expr {$xk + 0.2}] $top_y
    }
    lassign [gate_bar rgc_input_m6 $x6 $yc 0 [expr {$nf6 - 1}] -1] x y
    track $y $x $right 0.15
    pin pbias m2 [expr {$right - 0.4}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]

    # r1 in a ring on vss, b at its foot and sense at its head
    set ring_y0 [expr {$ya - $ry1}]
    set yr [expr {$ring_y0 + $res_margin + $hr}]
    set ring_y1 [expr {$yr + $hr + $res_margin}]
    set pad [expr {[dict get $rgc_r1 l] / 2 + 1.0}]
    place rgc_input_r1 $xa $yr
    area $ring_x0 $ring_y0 $ring_x1 $ring_y1
    sky130::subconn_guard_draw
    strap $ring_x0 [expr {$ring_y0 - 0.085}] $ring_x1 [expr {$ring_y0 + 0.085}]
    via1 $xa [expr {$ya - 1.4}]
    via1 $xa [expr {$yr + $pad}]
    track [expr {$yr + $pad}] [expr {$sense_lane - 0.2}] [expr {$xa + 0.2}]
    via2 $sense_lane [expr {$yr + $pad}]

    # m1, gate bars joined on the left side of its ring (sense)
    mos rgc_input_m1 $x1 $ya [alternate $nf1 b vss] [list b [expr {$ya - 1.4}] vss [expr {$ya + 1.4}]]
    set gate1 [gate_y rgc_input_m1]
    set sense_x0 [expr {$x1 - $rx1 - 0.1}]
    set sense_x1 [expr {[column rgc_input_m1 $x1 0] - 0.33}]
    gate_bars rgc_input_m1 $x1 $ya $sense_x0 [expr {[finger rgc_input_m1 $x1 [expr {$nf1 - 1}]] + 0.145}]
    rect m1 $sense_x0 [expr {$ya - $gate1 - 0.115}] $sense_x1 [expr {$ya + $gate1 + 0.115}]
    set sense_x [expr {($sense_x0 + $sense_x1) / 2}]
    via1 $sense_x $ya
    track $ya 0.2 [expr {$sense_x + 0.2}]
    via2 $sense_lane $ya
    lane $sense_lane [expr {$ya - 0.2}] [expr {$yr + $pad + 0.2}]
    track [expr {$ya - 1.4}] [expr {$xa - 0.2}] [expr {[column rgc_input_m1 $x1 [expr {$nf1 - 1}]] + 0.2}]
    via2 $b_lane [expr {$ya - 1.4}]
    via2 $b_lane $yb
    lane $b_lane [expr {$ya - 1.6}] [expr {$yb + 0.2}]
    track [expr {$ya + 1.4}] [expr {[column rgc_input_m1 $x1 1] - 0.2}] [expr {$x1 + $rx1 + 0.2}]

    # m4, its drain on in, its gate on nbias
    mos rgc_input_m4 $x4 $ya [alternate $nf4 vss in] [list vss [expr {$ya - 1.4}] in [expr {$ya + 1.4}]]
    track [expr {$ya - 1.4}] [expr {$x4 - $rx4 - 0.2}] [expr {$x4 + $rx4 + 0.2}]
    track [expr {$ya + 1.4}] [expr {[column rgc_input_m4 $x4 1] - 0.2}] [expr {$in_lane + 0.2}]
    via2 $in_lane [expr {$ya + 1.4}]
    via2 $in_lane [expr {$yb - 1.4}]
    lane $in_lane [expr {$ya + 1.2}] [expr {$yb - 1.2}]
    lassign [gate_bar rgc_input_m4 $x4 $ya 0 [expr {$nf4 - 1}]] x y
    track $y $x $right 0.15
    pin nbias m2 [expr {$right - 0.4}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]

    # vss: source tracks tied to the rings and to the rail under them
    foreach {x y} [list [expr {$x1 + $rx1}] [expr {$ya + 1.4}] [expr {$x4 - $rx4}] [expr {$ya - 1.4}] \
            [expr {$x4 + $rx4}] [expr {$ya - 1.4}]] {
        tap $x $y v
        via1 $x $y
        rect m2 [expr {$x - 0.2}] $ring_y0 [expr {$x + 0.2}] $y
    }
    foreach {x rx} [list $x1 $rx1 $x4 $rx4] {
        strap [expr {$x - $rx + 0.3}] [expr {$ring_y0 - 0.085}] [expr {$x + $rx - 0.3}] [expr {$ring_y0 + 0.085}]
        area [expr {$x - $rx + 0.4}] [expr {$ring_y0 - 0.13}] [expr {$x + $rx - 0.4}] [expr {$ring_y0 + 0.13}]
        sky130::via1_draw
    }
    area [expr {$ring_x0 + 0.3}] [expr {$ring_y0 - 0.13}] [expr {$ring_x1 - 0.3}] [expr {$ring_y0 + 0.13}]
    sky130::via1_draw
    track $ring_y0 0.2 $right

    # vdd: rail over the top of the m6 ring, track over the top of the deep n-well, lane between
    strap [expr {$x6 - $rx6 + 0.3}] [expr {$top_y - 0.085}] [expr {$x6 + $rx6 - 0.3}] [expr {$top_y + 0.085}]
    area [expr {$x6 - $rx6 + 0.4}] [expr {$top_y - 0.13}] [expr {$x6 + $rx6 - 0.4}] [expr {$top_y + 0.13}]
    sky130::via1_draw
    track $top_y 0.2 $right
    area [expr {$well_x0 + 0.4}] [expr {$vdd_y - 0.13}] [expr {$well_x1 - 0.4}] [expr {$vdd_y + 0.13}]
    sky130::via1_draw
    track $vdd_y [expr {$well_x0 + 0.3}] [expr {$vdd_lane + 0.2}]
    via2 $vdd_lane $vdd_y
    via2 $vdd_lane $top_y
    lane $vdd_lane [expr {$vdd_y - 0.2}] [expr {$top_y + 0.2}]

    pin in m2 [expr {$right - 0.4}] [expr {$yb - 1.7}] $right [expr {$yb - 1.1}]
    pin sense m2 0.2 [expr {$ya - 0.3}] 0.6 [expr {$ya + 0.3}]
    pin n1 m2 [expr {$right - 0.4}] [expr {$yb + 1.1}] $right [expr {$yb + 1.7}]
    pin vdd m2 0.2 [expr {$top_y - 0.3}] 0.6 [expr {$top_y + 0.3}]
    pin vss m2 0.2 [expr {$ring_y0 - 0.3}] 0.6 [expr {$ring_y0 + 0.3}]
}

# magic ends with status 0 on an error in a script, so report it and exit
foreach cell {mirror_stage rgc_input} {
    if {[catch {$cell; load $cell; gds write $cell.gds} problem]} {
        puts stderr "$cell: $problem"
        exit 1
    }
}
quit -noprompt
