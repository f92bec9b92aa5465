# ermlc_buf layout

# followers and sinks, cut into equal units (blocks/ermlc_buf.spice)
set fol_l         0.15
set fol_finger    5.0
set fol_unit_nf   3
set sink_l        0.5
set sink_finger   5.0
set sink_unit_nf  2

# coupling MIMs and gate-bias resistors
set mim_w         12.0
set mim_l         12.0
set res_w         0.35
set res_l         50.0

# the MIM cell's bottom-plate contact and the resistor's contact heads, beyond the drawn w and l
set mim_span      [expr {$mim_w + 1.86}]
set res_span      [expr {$res_l + 4.16}]

# spacing and wire widths
set unit_gap      1.4
set axis_gap      3.0
set block_gap     3.0
set ring_w        0.5
set ring_clear    1.0
set out_bus       0.8
set gate_bus      0.6
set out_trunk     1.2
set gate_trunk    1.0
set vdd_trunk     1.0
set res_clear     1.5

set out_dir build/layout

snap internal
cellname create ermlc_buf
load ermlc_buf

source [file join [file dirname [info script]] paint.tcl]

proc unit_span {dev} {
    return [expr {[dict get $dev nf] * [dict get $dev pitch] + 0.23}]
}

# draw a row of units: common strips on one strap, the others and the gates up to the bus channel
# A unit whose drain net is "dummy" has every strip and both gate bars shorted in metal1 to the
# ring beside it, and no cut to the strap, so it sits on vss whatever the strap carries.
proc draw_row {dev prefix units cx cy sx1 sx2 ring_x buses} {
    global unit_gap axis_gap ring_w
    set w [dict get $dev w]
    set nf [dict get $dev nf]
    set pitch [dict get $dev pitch]
    set span [unit_span $dev]
    set edge [expr {$span / 2.0}]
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

    # strap the common strips
    set sy1 [expr {$cy - $w / 2.0 + 0.05}]
    set sy2 [expr {$cy - 0.2}]
    rect m2 $sx1 $sy1 $sx2 $sy2

    set index 0
    foreach unit $units ux [lmap c $centres {expr {$c + $shift}}] {
        lassign $unit dnet gnet side
        incr index
        place_unit $dev ${prefix}_$index $ux $cy

        # short a dummy to the ring on its outer side
        if {$dnet eq "dummy"} {
            set inner [expr {$side eq "L" ? -$ring_x + $ring_w : $ring_x - $ring_w}]
            set far [expr {$side eq "L" ? $ux + $edge : $ux - $edge}]
            rect m1 $inner [expr {$ygb - 0.115}] $far [expr {$ygt + 0.115}]
            continue
        }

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

        # strap the drains and rise to their bus, at least wide enough for the cut
        lassign [dict get $bus_y $dnet] b1 b2
        set dx1 [expr {min([lindex $xd 0] - 0.13, ([lindex $xd 0] + [lindex $xd end]) / 2.0 - 0.2)}]
        set dx2 [expr {max([lindex $xd end] + 0.13, ([lindex $xd 0] + [lindex $xd end]) / 2.0 + 0.2)}]
        rect m2 $dx1 [expr {$cy + 0.2}] $dx2 $b2
        cut via2 $dx1 $b1 $dx2 $b2 0.06 0.1

        # join the gate bars on the unit's outer side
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
    return [dict create buses $bus_y top [expr {$by - 0.4}] sy1 $sy1 sy2 $sy2]
}

# join metal1 to metal3 on one landing, cuts side by side
proc stack13 {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3} {rect $layer $x1 $y1 $x2 $y2}
    set xm [expr {($x1 + $x2) / 2.0}]
    cut via1 $x1 $y1 $xm $y2 0.1 0.1
    cut via2 $xm $y1 $x2 $y2 0.1 0.1
}

# size a row of units split in two halves
proc row_length {dev count} {
    global unit_gap axis_gap
    return [expr {$count * [unit_span $dev] + ($count - 2) * $unit_gap + $axis_gap}]
}

# place a row's centre above its ring's inner edge
proc row_offset {dev} {
    return [expr {[dict get $dev w] / 2.0 + [dict get $dev gate] + 0.5}]
}

# generate a kit device with its bounding box's lower left at x y, mirrored if asked
proc place_device {gen name x y flip args} {
    box values 0 0 0 0
    magic::gencell $gen $name {*}$args
    select cell $name
    if {$flip} {sideways}
    set bb [lmap v [box values] {magic::i2u $v}]
    move e [um [expr {$x - [lindex $bb 0]}]]
    move n [um [expr {$y - [lindex $bb 1]}]]
    return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
}

# generate the unit cells, each with its gate contact offset from the finger end
set fdev [unit_cell sky130::sky130_fd_pr__nfet_01v8 $fol_finger $fol_l $fol_unit_nf 0.275]
set kdev [unit_cell sky130::sky130_fd_pr__nfet_01v8 $sink_finger $sink_l $sink_unit_nf 0.275]

# A is the p side (Mfp, Mkp), B the n side, in ABBA between dummies
set fol_units {{dummy dummy L} {outp gp L} {outn gn L} {outn gn R} {outp gp R} {dummy dummy R}}
set sink_units {{dummy dummy L} {outp vbn L} {outn vbn L} {outn vbn R} {outp vbn R} {dummy dummy R}}

# size the ring that holds both rows
set ring_x [expr {max([row_length $fdev 6], [row_length $kdev 6]) / 2.0 + $ring_clear + $ring_w}]

# place the trunks outside the ring: outputs, then the gate nodes at the MIMs' outer edge
set mim_x1 [expr {$axis_gap / 2.0}]
set out_x [expr {$ring_x + 1.0 + $out_trunk / 2.0}]
set gate_x [expr {max($out_x + $out_trunk / 2.0 + 1.5 + $gate_trunk / 2.0, \
    $mim_x1 + $mim_span + $gate_trunk / 2.0 - 0.5)}]

# place the resistors beyond the gate trunks, with room for a cut stack at each head
set res_x [expr {$gate_x + $gate_trunk / 2.0 + $res_clear + 1.2}]
set vdd_x [expr {$res_x - 1.0}]

# draw the sinks, outputs and bias in their channel
set sink_buses [list \
    [list outp $out_bus [expr {-$out_x - $out_trunk / 2.0}] ""] \
    [list vbn $gate_bus] \
    [list outn $out_bus "" [expr {$out_x + $out_trunk / 2.0}]]]
set sink_y1 0.0
set cy [expr {$sink_y1 + $ring_w + $ring_clear + [row_offset $kdev]}]
set row [draw_row $kdev xMk $sink_units 0.0 $cy [expr {-$ring_x}] $ring_x $ring_x $sink_buses]
set vss_y1 [dict get $row sy1]
set vss_y2 [dict get $row sy2]
foreach sign {-1 1} {
    set x [expr {$sign * ($ring_x - $ring_w / 2.0)}]
    cut via1 [expr {$x - 0.25}] $vss_y1 [expr {$x + 0.25}] $vss_y2 0.12 0.1
}
foreach net {outp outn} sign {-1 1} {
    lassign [dict get $row buses $net] b1 b2
    set x [expr {$sign * $out_x}]
    cut via3 [expr {$x - $out_trunk / 2.0}] $b1 [expr {$x + $out_trunk / 2.0}] $b2 0.1 0.1
}
set sink_low [expr {$cy - $sink_finger / 2.0}]
set vbn_y [dict get $row buses vbn]
set sink_y2 [expr {[dict get $row top] + $ring_clear + $ring_w}]
ring [expr {-$ring_x}] $sink_y1 $ring_x $sink_y2

# draw the followers in the ring above, sharing its lower side, with vdd on their strap
# The output buses change order from the sink channel so that outp and outn load alike.
set fol_buses [list \
    [list gp $gate_bus [expr {-$gate_x - $gate_trunk / 2.0}] ""] \
    [list outp $out_bus [expr {-$out_x - $out_trunk / 2.0}] ""] \
    [list outn $out_bus "" [expr {$out_x + $out_trunk / 2.0}]] \
    [list gn $gate_bus "" [expr {$gate_x + $gate_trunk / 2.0}]]]
set fol_y1 [expr {$sink_y2 - $ring_w}]
set cy [expr {$fol_y1 + $ring_w + $ring_clear + [row_offset $fdev]}]
set row [draw_row $fdev xMf $fol_units 0.0 $cy [expr {-$vdd_x - $vdd_trunk / 2.0}] \
    [expr {$vdd_x + $vdd_trunk / 2.0}] $ring_x $fol_buses]
foreach net {outp outn} sign {-1 1} {
    lassign [dict get $row buses $net] b1 b2
    set x [expr {$sign * $out_x}]
    cut via3 [expr {$x - $out_trunk / 2.0}] $b1 [expr {$x + $out_trunk / 2.0}] $b2 0.1 0.1
}
set vdd_y1 [dict get $row sy1]
set vdd_y2 [dict get $row sy2]
set gate_y [dict get $row buses gp]
set out_top [lindex [dict get $row buses outn] 1]
set fol_y2 [expr {[dict get $row top] + $ring_clear + $ring_w}]
ring [expr {-$ring_x}] $fol_y1 $ring_x $fol_y2

# run the output trunks from the follower channel down past the sink row, mirrored
foreach sign {-1 1} {
    set x [expr {$sign * $out_x}]
    rect m4 [expr {$x - $out_trunk / 2.0}] $sink_low [expr {$x + $out_trunk / 2.0}] $out_top
}

# place the coupling MIMs mirrored about the axis, bottom-plate contacts outward
set mim_y [expr {$fol_y2 + $block_gap}]
place_device sky130::sky130_fd_pr__cap_mim_m3_1 xCcp [expr {-$mim_x1 - $mim_span}] $mim_y 1 \
    w $mim_w l $mim_l wmax 0 lmax 0
set mim_size [place_device sky130::sky130_fd_pr__cap_mim_m3_1 xCcn $mim_x1 $mim_y 0 \
    w $mim_w l $mim_l wmax 0 lmax 0]
set mim_top [expr {$mim_y + [lindex $mim_size 1]}]

# run the gate trunks on metal3 from the resistor heads past the bottom plates to the gate buses
set top_y [expr {$mim_top + 2.0}]
foreach sign {-1 1} {
    set x [expr {$sign * $gate_x}]
    rect m3 [expr {$x - $gate_trunk / 2.0}] [lindex $gate_y 0] [expr {$x + $gate_trunk / 2.0}] [expr {$top_y - 0.05}]
}

# bring the top plates up to the block's edge
set plate_x [expr {$mim_x1 + 0.2 + $mim_w / 2.0}]
foreach sign {-1 1} {
    set xc [expr {$sign * $plate_x}]
    rect m4 [expr {$xc - 2.0}] [expr {$mim_top - 2.0}] [expr {$xc + 2.0}] $top_y
}

# place the gate-bias resistors upright beside the MIMs, gp and gn ends at the top
set res_y [expr {$top_y - $res_span}]
place_device sky130::sky130_fd_pr__res_high_po_0p35 xRgp [expr {-$res_x - $res_w}] $res_y 0 \
    w $res_w l $res_l guard 0
place_device sky130::sky130_fd_pr__res_high_po_0p35 xRgn $res_x $res_y 0 w $res_w l $res_l guard 0

# join each resistor's top head to its gate trunk
foreach sign {-1 1} {
    set head [expr {$sign * ($res_x + 0.175)}]
    set inner [expr {$sign * ($gate_x + $gate_trunk / 2.0)}]
    set y1 [expr {$top_y - 2.1}]
    set y2 [expr {$top_y - 0.05}]
    rect m1 [expr {$head - 0.125}] $y1 [expr {$head + 0.125}] $y2
    stack13 [expr {$head - $sign * 1.4}] $y1 [expr {$head - $sign * 0.125}] $y2
    rect m3 $inner $y1 [expr {$head - $sign * 0.125}] $y2
}

# join each bottom head to vdd, a trunk up to the followers' strap
foreach sign {-1 1} {
    set head [expr {$sign * ($res_x + 0.175)}]
    set x [expr {$sign * $vdd_x}]
    set y1 [expr {$res_y + 0.05}]
    set y2 [expr {$res_y + 2.1}]
    rect m1 [expr {$head + $sign * 0.125}] $y1 [expr {$x - $sign * $vdd_trunk / 2.0}] $y2
    rect m2 [expr {$x - $vdd_trunk / 2.0}] $y1 [expr {$x + $vdd_trunk / 2.0}] $vdd_y2
    cut via1 [expr {$x - $vdd_trunk / 2.0}] $y1 [expr {$x + $vdd_trunk / 2.0}] $y2 0.1 0.1
}

# label the ports in the schematic's order, and the gate nodes for probes
label_net vdd m2 [expr {-$vdd_x - 0.4}] $vdd_y1 [expr {-$vdd_x + 0.4}] $vdd_y2 1
label_net vss m2 -1.0 $vss_y1 1.0 $vss_y2 2
label_net tp m4 [expr {-$plate_x - 1.0}] [expr {$top_y - 1.5}] [expr {-$plate_x + 1.0}] [expr {$top_y - 0.5}] 3
label_net tn m4 [expr {$plate_x - 1.0}] [expr {$top_y - 1.5}] [expr {$plate_x + 1.0}] [expr {$top_y - 0.5}] 4
label_net vbn m3 [expr {-$ring_x + 1.5}] [lindex $vbn_y 0] [expr {-$ring_x + 2.5}] [lindex $vbn_y 1] 5
label_net outp m4 [expr {-$out_x - 0.5}] $sink_low [expr {-$out_x + 0.5}] [expr {$sink_low + 1.0}] 6
label_net outn m4 [expr {$out_x - 0.5}] $sink_low [expr {$out_x + 0.5}] [expr {$sink_low + 1.0}] 7
label_net gp m3 [expr {-$gate_x - 0.3}] [expr {$mim_y - 1.5}] [expr {-$gate_x + 0.3}] [expr {$mim_y - 0.5}]
label_net gn m3 [expr {$gate_x - 0.3}] [expr {$mim_y - 1.5}] [expr {$gate_x + 0.3}] [expr {$mim_y - 0.5}]

# write the GDS
write_gds ermlc_buf $out_dir
quit -noprompt
