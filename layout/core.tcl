# ermlc_core layout

# quad pairs, four units a side (blocks/ermlc_core.spice)
set quad_l        0.15
set nquad_finger  5.0
set nquad_nf      15
set pquad_finger  5.0
set pquad_nf      45

# tail and mirror reference, cut into equal units
set tail_l        0.5
set tail_finger   4.0
set tail_fingers  312
set ref_fingers   8
set tail_unit_nf  4
set tail_rows     4

# varactors, one array a side
set var_l         1.0
set var_finger    2.5
set var_nf        6
set var_units     16
set var_cols      4

# tail-node capacitor
set mim_w         70.0
set mim_l         70.0

# spacing and wire widths
set unit_gap      1.4
set axis_gap      3.0
set block_gap     3.0
set ring_w        0.5
set ring_clear    1.0
set tank_bus      1.5
set tank_trunk    3.0
set vtop_trunk    4.0
set vss_trunk     2.0
set vdd_trunk     3.0
set signal_trunk  1.5
set vtop_bus      1.2
set bias_bus      0.8
set var_bus       0.6

set out_dir build/layout

snap internal
cellname create ermlc_core
load ermlc_core

source [file join [file dirname [info script]] paint.tcl]

proc unit_span {dev} {
    return [expr {[dict get $dev nf] * [dict get $dev pitch] + 0.23}]
}

# draw a row of units: sources on one strap, drains and gates up to the bus channel
proc draw_row {dev prefix units cx cy snet sx1 sx2 buses} {
    global unit_gap axis_gap
    set w [dict get $dev w]
    set nf [dict get $dev nf]
    set pitch [dict get $dev pitch]
    set span [unit_span $dev]
    set ygt [expr {$cy + $w / 2.0 + [dict get $dev gate]}]
    set ygb [expr {$cy - $w / 2.0 - [dict get $dev gate]}]

    # space the units, wider where the half changes
    set centres {}
    set x 0.0
    set last ""
    foreach unit $units {
        set side [lindex $unit 2]
        if {$last ne ""} {
            set x [expr {$x + ($side eq $last ? $unit_gap : $axis_gap)}]
        }
        lappend centres [expr {$x + $span / 2.0}]
        set x [expr {$x + $span}]
        set last $side
    }
    set shift [expr {$cx - $x / 2.0}]
    set rx1 [expr {$shift - 0.75}]
    set rx2 [expr {$shift + $x + 0.75}]

    # lay the bus channel above the gate bars
    set by [expr {$ygt + 0.5}]
    set bus_y [dict create]
    foreach bus $buses {
        lassign $bus net width bx1 bx2
        if {$bx1 eq ""} {set bx1 $rx1}
        if {$bx2 eq ""} {set bx2 $rx2}
        rect m3 $bx1 $by $bx2 [expr {$by + $width}]
        dict set bus_y $net [list $by [expr {$by + $width}]]
        set by [expr {$by + $width + 0.4}]
    }

    # strap the sources
    set sy1 [expr {$cy - $w / 2.0 + 0.05}]
    set sy2 [expr {$cy - 0.2}]
    rect m2 $sx1 $sy1 $sx2 $sy2

    set index 0
    foreach unit $units ux [lmap c $centres {expr {$c + $shift}}] {
        lassign $unit dnet gnet side
        incr index
        place_unit $dev ${prefix}_$index $ux $cy

        # pick the drain strips so that the two halves mirror
        if {$nf % 2 == 1} {
            set dpar [expr {$side eq "L" ? 0 : 1}]
        } else {
            set dpar 1
        }
        set xd {}
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$ux + ($k - $nf / 2.0) * $pitch}]
            if {$k % 2 == $dpar} {
                lappend xd $xk
                set y1 [expr {$cy + 0.25}]
                set y2 [expr {$cy + $w / 2.0 - 0.1}]
            } else {
                set y1 [expr {$cy - $w / 2.0 + 0.1}]
                set y2 [expr {$cy - 0.25}]
            }
            # widen the strip where it meets the cut, which is wider
            rect m1 [expr {$xk - 0.13}] [expr {$y1 - 0.05}] [expr {$xk + 0.13}] [expr {$y2 + 0.05}]
            rect via1 [expr {$xk - 0.13}] $y1 [expr {$xk + 0.13}] $y2
        }

        # strap the drains and rise to their bus
        lassign [dict get $bus_y $dnet] b1 b2
        set dx1 [expr {[lindex $xd 0] - 0.13}]
        set dx2 [expr {[lindex $xd end] + 0.13}]
        rect m2 $dx1 [expr {$cy + 0.2}] $dx2 $b2
        cut via2 $dx1 $b1 $dx2 $b2 0.06 0.1

        # join the gate bars on the unit's outer side
        set edge [expr {$span / 2.0}]
        if {$side eq "L"} {
            set vx1 [expr {$ux - $edge - 0.75}]
            set vx2 [expr {$ux - $edge - 0.35}]
        } else {
            set vx1 [expr {$ux + $edge + 0.35}]
            set vx2 [expr {$ux + $edge + 0.75}]
        }
        set bx1 [expr {min($vx1, $ux - $edge)}]
        set bx2 [expr {max($vx2, $ux + $edge)}]
        rect m1 $bx1 [expr {$ygt - 0.115}] $bx2 [expr {$ygt + 0.115}]
        rect m1 $bx1 [expr {$ygb - 0.115}] $bx2 [expr {$ygb + 0.115}]
        rect m1 $vx1 [expr {$ygb - 0.115}] $vx2 [expr {$ygt + 0.25}]
        cut via1 $vx1 [expr {$ygt - 0.13}] $vx2 [expr {$ygt + 0.13}] 0.07 0
        lassign [dict get $bus_y $gnet] b1 b2
        rect m2 $vx1 [expr {$ygt - 0.18}] $vx2 $b2
        cut via2 $vx1 $b1 $vx2 $b2 0.06 0.1
    }
    return [dict create buses $bus_y x1 $rx1 x2 $rx2 \
        bottom [expr {$ygb - 0.3}] top [expr {$by - 0.4}] sy1 $sy1 sy2 $sy2]
}

# stack metal1 to metal4 on one landing, cuts side by side
proc stack {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3 m4} {rect $layer $x1 $y1 $x2 $y2}
    set step [expr {($x2 - $x1) / 3.0}]
    foreach layer {via1 via2 via3} i {0 1 2} {
        cut $layer [expr {$x1 + $i * $step}] $y1 [expr {$x1 + ($i + 1) * $step}] $y2 0.1 0.1
    }
}

# size a row: finger, gate bars, channel and clearance
proc row_pitch {dev buses} {
    set h [expr {[dict get $dev w] + 2.0 * [dict get $dev gate] + 0.8}]
    foreach bus $buses {set h [expr {$h + [lindex $bus 1] + 0.4}]}
    return [expr {$h + 0.6}]
}
proc row_offset {dev} {
    return [expr {[dict get $dev w] / 2.0 + [dict get $dev gate] + 0.5}]
}

# list a quad row from its centroid pattern, left half first
proc quad_row {members pattern} {
    global halves
    return [lmap member $pattern side $halves {
        list {*}[dict get $members $member] $side
    }]
}

# check that the units divide as planned
set tail_units [expr {$tail_fingers / $tail_unit_nf}]
set ref_units [expr {$ref_fingers / $tail_unit_nf}]
if {$tail_units * $tail_unit_nf != $tail_fingers || $ref_units * $tail_unit_nf != $ref_fingers} {
    error "tail or reference fingers are not a multiple of $tail_unit_nf"
}
set tail_cols [expr {($tail_units + $ref_units) / $tail_rows}]
if {$tail_cols * $tail_rows != $tail_units + $ref_units || $tail_cols % 2 != 0} {
    error "tail units do not fill $tail_rows rows of an even count"
}
set var_rows [expr {$var_units / $var_cols}]

# generate the unit cells, each with its gate contact offset from the finger end
set ndev [unit_cell sky130::sky130_fd_pr__nfet_01v8_lvt $nquad_finger $quad_l $nquad_nf 0.275]
set pdev [unit_cell sky130::sky130_fd_pr__pfet_01v8 $pquad_finger $quad_l $pquad_nf 0.32]
set tdev [unit_cell sky130::sky130_fd_pr__pfet_01v8 $tail_finger $tail_l $tail_unit_nf 0.32]
set vdev [unit_cell sky130::sky130_fd_pr__pfet_01v8 $var_finger $var_l $var_nf 0.32]

# place the trunks outside the widest blocks
set pq_span [expr {4 * [unit_span $pdev] + 2 * $unit_gap + $axis_gap + 1.5}]
set tail_span [expr {($tail_cols + 2) * [unit_span $tdev] + ($tail_cols) * $unit_gap + $axis_gap + 1.5}]
set tank_x [expr {$pq_span / 2.0 + $ring_clear + $ring_w + 1.0 + $tank_trunk / 2.0}]
set tail_ring_x [expr {$tail_span / 2.0 + $ring_clear + $ring_w}]
set vdd_x [expr {$tail_ring_x + 1.0 + $vdd_trunk / 2.0}]
set vtop_x [expr {max($tank_x + $tank_trunk / 2.0, $vdd_x + $vdd_trunk / 2.0) + 1.5 + $vtop_trunk / 2.0}]

# place the tail-node MIM, bottom plate on vss
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xctop w $mim_w l $mim_l wmax 0 lmax 0
select cell xctop
set bb [lmap v [box values] {magic::i2u $v}]
move w [um [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]]
set mim_top [expr {[lindex $bb 3] - [lindex $bb 1]}]
set plate_top [expr {$mim_top - 0.395}]

# join the top plate to a vtop bar above the MIM
# The tongue stops short of the right edge, where the cell brings the bottom plate up to metal4.
set bar_y1 [expr {$mim_top + 1.0}]
set bar_y2 [expr {$bar_y1 + $vtop_trunk}]
rect m4 [expr {-$vtop_x - $vtop_trunk / 2.0}] $bar_y1 [expr {$vtop_x + $vtop_trunk / 2.0}] $bar_y2
rect m4 [expr {-$mim_w / 2.0 + 2.0}] [expr {$plate_top - 2.0}] [expr {$mim_w / 2.0 - 4.0}] $bar_y1

# run a vss riser from the bottom plate under the bar
set vss_y0 [expr {$bar_y2 + 1.5}]
rect m3 [expr {-$vss_trunk / 2.0}] [expr {$mim_top - 0.5}] [expr {$vss_trunk / 2.0}] [expr {$vss_y0 + $vss_trunk}]
cut via2 [expr {-$vss_trunk / 2.0}] $vss_y0 [expr {$vss_trunk / 2.0}] [expr {$vss_y0 + $vss_trunk}] 0.1 0.1

# draw the varactor arrays mirrored about the axis, wells on the tank nodes
set var_buses [list [list vss $var_bus] [list vtune $var_bus]]
set var_span [expr {$var_cols * [unit_span $vdev] + ($var_cols - 1) * $unit_gap + 1.5}]
set var_pitch [row_pitch $vdev $var_buses]
set var_ring_y1 [expr {$vss_y0 + $vss_trunk + $block_gap}]
set var_row_y0 [expr {$var_ring_y1 + $ring_w + $ring_clear + [row_offset $vdev]}]
set var_inner [expr {$axis_gap / 2.0 + $vss_trunk / 2.0 + 1.5}]
set var_cx [expr {$var_inner + $ring_w + $ring_clear + $var_span / 2.0}]
foreach sign {-1 1} name {Cv1 Cv2} side {L R} {
    set cx [expr {$sign * $var_cx}]
    set inner [expr {$sign * $var_inner}]
    set outer [expr {$sign * ($var_cx + $var_span / 2.0 + $ring_clear + $ring_w)}]
    set units [lrepeat $var_cols [list vss vtune $side]]
    set ends [if {$sign < 0} {list "" 0.0} else {list 0.0 ""}]
    set buses [list [list vss $var_bus {*}$ends] [list vtune $var_bus {*}$ends]]
    for {set r 0} {$r < $var_rows} {incr r} {
        set cy [expr {$var_row_y0 + $r * $var_pitch}]
        set sx1 [expr {$sign < 0 ? $cx - $var_span / 2.0 : 0.0}]
        set sx2 [expr {$sign < 0 ? 0.0 : $cx + $var_span / 2.0}]
        set row [draw_row $vdev x${name}_[expr {$r + 1}] $units $cx $cy vss $sx1 $sx2 $buses]
        # land the buses on the axis trunks
        lassign [dict get $row buses vss] b1 b2
        cut via2 [expr {-$vss_trunk / 2.0}] $b1 [expr {$vss_trunk / 2.0}] $b2 0.1 0.1
        lassign [dict get $row buses vtune] b1 b2
        cut via3 [expr {-$signal_trunk / 2.0}] $b1 [expr {$signal_trunk / 2.0}] $b2 0.1 0.1
        set var_top [dict get $row top]
    }
    set var_ring_y2 [expr {$var_top + $ring_clear + $ring_w}]
    ring [expr {min($inner, $outer)}] $var_ring_y1 [expr {max($inner, $outer)}] $var_ring_y2 n

    # tie the well to its tank trunk on the ring's top side
    set tx [expr {$sign * $tank_x}]
    set ox [expr {$outer - $sign * $ring_w}]
    rect m4 [expr {min($tx, $ox) - $tank_trunk / 2.0}] [expr {$var_ring_y2 - $ring_w}] \
        [expr {max($tx, $ox) + $tank_trunk / 2.0}] [expr {$var_ring_y2 + 1.0}]
    set s1 [expr {$outer - $sign * 1.0}]
    set s2 [expr {$outer - $sign * 11.0}]
    stack [expr {min($s1, $s2)}] [expr {$var_ring_y2 - $ring_w}] [expr {max($s1, $s2)}] [expr {$var_ring_y2 + 0.5}]
    rect m4 [expr {min($s1, $s2)}] [expr {$var_ring_y2 - $ring_w}] [expr {max($s1, $s2)}] [expr {$var_ring_y2 + 1.0}]
}
set vtune_y1 $var_row_y0
set vtune_y2 $var_top

# name the quad members by drain and gate: A is Mn1 or Mp1, B is Mn2 or Mp2
set nfet_members {A {tp tn} B {tn tp}}
set pfet_members {A {tp tn} B {tn tp}}
set centroid {{A B B A} {B A A B}}
set halves {L L R R}

# swap the tank buses between rows so tp and tn load alike
set n_buses [list \
    [list [list tp $tank_bus [expr {-$tank_x}] ""] [list tn $tank_bus "" $tank_x]] \
    [list [list tn $tank_bus "" $tank_x] [list tp $tank_bus [expr {-$tank_x}] ""]]]

# draw the nfet pair, ABBA over BAAB, in a vss substrate ring
set n_span [expr {4 * [unit_span $ndev] + 2 * $unit_gap + $axis_gap + 1.5}]
set n_ring_x [expr {$n_span / 2.0 + $ring_clear + $ring_w}]
set n_ring_y1 [expr {$var_ring_y2 + 1.0 + $block_gap}]
set n_pitch [row_pitch $ndev [lindex $n_buses 0]]
set cy [expr {$n_ring_y1 + $ring_w + $ring_clear + [row_offset $ndev]}]
set n_names {xMn_a xMn_b}
for {set r 0} {$r < 2} {incr r} {
    set units [quad_row $nfet_members [lindex $centroid $r]]
    set row [draw_row $ndev [lindex $n_names $r] $units 0.0 $cy vss \
        [expr {-$n_ring_x}] $n_ring_x [lindex $n_buses $r]]
    foreach sign {-1 1} {
        set x [expr {$sign * ($n_ring_x - $ring_w / 2.0)}]
        cut via1 [expr {$x - 0.25}] [dict get $row sy1] [expr {$x + 0.25}] [dict get $row sy2] 0.12 0.1
    }
    # land the tank buses on their trunks
    foreach net {tp tn} sign {-1 1} {
        lassign [dict get $row buses $net] b1 b2
        set x [expr {$sign * $tank_x}]
        cut via3 [expr {$x - $tank_trunk / 2.0}] $b1 [expr {$x + $tank_trunk / 2.0}] $b2 0.1 0.1
    }
    set n_top [dict get $row top]
    set cy [expr {$cy + $n_pitch}]
}
set n_ring_y2 [expr {$n_top + $ring_clear + $ring_w}]
ring [expr {-$n_ring_x}] $n_ring_y1 $n_ring_x $n_ring_y2 p

# run the vss trunk from the MIM riser through the nfet axis gap
rect m2 [expr {-$vss_trunk / 2.0}] $vss_y0 [expr {$vss_trunk / 2.0}] $n_top
cut via1 [expr {-$vss_trunk / 2.0}] $n_ring_y1 [expr {$vss_trunk / 2.0}] [expr {$n_ring_y1 + $ring_w}] 0.1 0.12

# run the vtune trunk over the varactor channels
rect m4 [expr {-$signal_trunk / 2.0}] $vtune_y1 [expr {$signal_trunk / 2.0}] $vtune_y2

# draw the pfet pair, ABBA over BAAB, in a vtop well ring
set p_buses $n_buses
set p_ring_x [expr {$pq_span / 2.0 + $ring_clear + $ring_w}]
set p_ring_y1 [expr {$n_ring_y2 + $block_gap}]
set p_pitch [row_pitch $pdev [lindex $p_buses 0]]
set cy [expr {$p_ring_y1 + $ring_w + $ring_clear + [row_offset $pdev]}]
set p_names {xMp_a xMp_b}
for {set r 0} {$r < 2} {incr r} {
    set units [quad_row $pfet_members [lindex $centroid $r]]
    set row [draw_row $pdev [lindex $p_names $r] $units 0.0 $cy vtop \
        [expr {-$vtop_x - $vtop_trunk / 2.0}] [expr {$vtop_x + $vtop_trunk / 2.0}] [lindex $p_buses $r]]
    foreach sign {-1 1} {
        set x [expr {$sign * ($p_ring_x - $ring_w / 2.0)}]
        cut via1 [expr {$x - 0.25}] [dict get $row sy1] [expr {$x + 0.25}] [dict get $row sy2] 0.12 0.1
        set x [expr {$sign * $vtop_x}]
        rect m3 [expr {$x - $vtop_trunk / 2.0}] [dict get $row sy1] \
            [expr {$x + $vtop_trunk / 2.0}] [dict get $row sy2]
        cut via2 [expr {$x - $vtop_trunk / 2.0}] [dict get $row sy1] $x [dict get $row sy2] 0.1 0.1
        cut via3 $x [dict get $row sy1] [expr {$x + $vtop_trunk / 2.0}] [dict get $row sy2] 0.1 0.1
    }
    foreach net {tp tn} sign {-1 1} {
        lassign [dict get $row buses $net] b1 b2
        set x [expr {$sign * $tank_x}]
        cut via3 [expr {$x - $tank_trunk / 2.0}] $b1 [expr {$x + $tank_trunk / 2.0}] $b2 0.1 0.1
    }
    set p_top [dict get $row top]
    set cy [expr {$cy + $p_pitch}]
}
set p_ring_y2 [expr {$p_top + $ring_clear + $ring_w}]
ring [expr {-$p_ring_x}] $p_ring_y1 $p_ring_x $p_ring_y2 n

# run the tank trunks from the varactor wells to the top pfet row
foreach sign {-1 1} {
    set x [expr {$sign * $tank_x}]
    rect m4 [expr {$x - $tank_trunk / 2.0}] $var_ring_y2 [expr {$x + $tank_trunk / 2.0}] $p_top
}

# draw the tail and reference interdigitated, dummies at the row ends, in a vdd well ring
set centre_a [list [expr {$tail_rows / 2 - 1}] [expr {$tail_cols / 2 - 1}]]
set centre_b [list [expr {$tail_rows / 2}] [expr {$tail_cols / 2}]]
set t_buses [list \
    [list vdd $bias_bus [expr {-$vdd_x - $vdd_trunk / 2.0}] [expr {$vdd_x + $vdd_trunk / 2.0}]] \
    [list vtop $vtop_bus [expr {-$vtop_x - $vtop_trunk / 2.0}] [expr {$vtop_x + $vtop_trunk / 2.0}]] \
    [list tailg $bias_bus "" [expr {$vdd_x + $signal_trunk / 2.0}]] \
    [list iref $bias_bus [expr {-$vdd_x - $signal_trunk / 2.0}] ""]]
set t_ring_y1 [expr {$p_ring_y2 + $block_gap}]
set t_pitch [row_pitch $tdev $t_buses]
set cy [expr {$t_ring_y1 + $ring_w + $ring_clear + [row_offset $tdev]}]
for {set r 0} {$r < $tail_rows} {incr r} {
    set units [list [list vdd vdd L]]
    for {set c 0} {$c < $tail_cols} {incr c} {
        set side [expr {$c < $tail_cols / 2 ? "L" : "R"}]
        if {[list $r $c] eq $centre_a || [list $r $c] eq $centre_b} {
            lappend units [list iref iref $side]
        } else {
            lappend units [list vtop tailg $side]
        }
    }
    lappend units [list vdd vdd R]
    set row [draw_row $tdev xMt_[expr {$r + 1}] $units 0.0 $cy vdd \
        [expr {-$vdd_x - $vdd_trunk / 2.0}] [expr {$vdd_x + $vdd_trunk / 2.0}] $t_buses]
    foreach sign {-1 1} {
        set x [expr {$sign * ($tail_ring_x - $ring_w / 2.0)}]
        cut via1 [expr {$x - 0.25}] [dict get $row sy1] [expr {$x + 0.25}] [dict get $row sy2] 0.12 0.1
        set x [expr {$sign * $vdd_x}]
        lassign [dict get $row buses vdd] b1 b2
        cut via2 [expr {$x - $vdd_trunk / 2.0}] $b1 [expr {$x + $vdd_trunk / 2.0}] $b2 0.1 0.1
        set x [expr {$sign * $vtop_x}]
        lassign [dict get $row buses vtop] b1 b2
        cut via3 [expr {$x - $vtop_trunk / 2.0}] $b1 [expr {$x + $vtop_trunk / 2.0}] $b2 0.1 0.1
    }
    lassign [dict get $row buses tailg] b1 b2
    cut via3 [expr {$vdd_x - $signal_trunk / 2.0}] $b1 [expr {$vdd_x + $signal_trunk / 2.0}] $b2 0.1 0.1
    lassign [dict get $row buses iref] b1 b2
    cut via3 [expr {-$vdd_x - $signal_trunk / 2.0}] $b1 [expr {-$vdd_x + $signal_trunk / 2.0}] $b2 0.1 0.1
    set t_top [dict get $row top]
    if {$r == 0} {set t_first $cy}
    set cy [expr {$cy + $t_pitch}]

    # add a well tap across the middle, since every finger must lie within 15 um of a tap (LU.3)
    if {$r == $tail_rows / 2 - 1} {
        set y [expr {$t_top + 0.8}]
        tap_strip [expr {-$tail_ring_x}] $y $tail_ring_x [expr {$y + $ring_w}] n
        set cy [expr {$cy + $ring_w + 1.6}]
    }
}
set t_ring_y2 [expr {$t_top + $ring_clear + $ring_w}]
ring [expr {-$tail_ring_x}] $t_ring_y1 $tail_ring_x $t_ring_y2 n

# run the supply and bias trunks beside the tail
set t_low [expr {$t_first - $tail_finger / 2.0}]
foreach sign {-1 1} {
    set x [expr {$sign * $vdd_x}]
    rect m2 [expr {$x - $vdd_trunk / 2.0}] $t_low [expr {$x + $vdd_trunk / 2.0}] $t_top
}
rect m4 [expr {$vdd_x - $signal_trunk / 2.0}] $t_low [expr {$vdd_x + $signal_trunk / 2.0}] $t_top
rect m4 [expr {-$vdd_x - $signal_trunk / 2.0}] $t_low [expr {-$vdd_x + $signal_trunk / 2.0}] $t_top

# run the vtop trunks from the MIM bar to the top tail row
foreach sign {-1 1} {
    set x [expr {$sign * $vtop_x}]
    rect m4 [expr {$x - $vtop_trunk / 2.0}] $bar_y1 [expr {$x + $vtop_trunk / 2.0}] $t_top
}

# label the ports in the schematic's order, and vtop for probes
set lx [expr {-$tank_x}]
set ly [expr {$var_ring_y2 + 4.0}]
label_net vdd m2 [expr {-$vdd_x - 1.0}] [expr {$t_low + 1.0}] [expr {-$vdd_x + 1.0}] [expr {$t_low + 3.0}] 1
label_net vss m2 -0.5 [expr {$vss_y0 + 3.0}] 0.5 [expr {$vss_y0 + 4.0}] 2
label_net tp m4 [expr {-$tank_x - 1.0}] $ly [expr {-$tank_x + 1.0}] [expr {$ly + 2.0}] 3
label_net tn m4 [expr {$tank_x - 1.0}] $ly [expr {$tank_x + 1.0}] [expr {$ly + 2.0}] 4
label_net vtune m4 -0.5 [expr {$vtune_y1 + 0.5}] 0.5 [expr {$vtune_y1 + 1.5}] 5
label_net iref m4 [expr {-$vdd_x - 0.5}] [expr {$t_top - 2.0}] [expr {-$vdd_x + 0.5}] [expr {$t_top - 1.0}] 6
label_net tailg m4 [expr {$vdd_x - 0.5}] [expr {$t_top - 2.0}] [expr {$vdd_x + 0.5}] [expr {$t_top - 1.0}] 7
label_net vtop m4 [expr {-$vtop_x - 1.0}] [expr {$bar_y2 + 2.0}] [expr {-$vtop_x + 1.0}] [expr {$bar_y2 + 4.0}]

# write the GDS
write_gds ermlc_core $out_dir
quit -noprompt
