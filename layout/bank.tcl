# ermlc_bank layout

# MIM units and the fixed pair (blocks/ermlc_bank.spice)
set unit_size     10.0
set fixed_size    17.0
set col_pitch     12.0
set row_pitch     11.6

# switches per bit, finger width and fingers
# Widths are written as integers. The generator names its cells by a hash of the parameter
# text, and 3.0 with nf 2 hashes as 4.0 with nf 6, which redraws one cell over the other.
set fet_l         0.15
set series_fets   {{4 6} {4 12} {4 24}}
set ground_fets   {{3 2} {4 3} {4 6}}

# bias resistors
set res_w         0.35
set divider_l     50
set plate_l       20

# rows of MIM units from the bias band up (bit 0, bit 1, bit 2 twice, then the fixed pair)
set bit_rows      {{0} {1} {2 3}}
set bit_cols      {{0} {0 1} {0 1}}
set fixed_row     4

# columns and trunks, measured from the axis
set trunk_x       7.6
set trunk_w       1.0
set mim_x         12.0
set line_x        9.4
set line_pitch    0.9
set gate_x        {-1.6 0.0 1.6}
set ground_x      3.2
set gate_gap      1.2

# bias band rows below the bit 0 band, one group a bit
set group_top     -2.4
set group_pitch   5.1
set div_drop      1.9
set pull_drop     1.3
set divider_shift 0.9
set supply_x      26.9

set out_dir build/layout

snap internal
cellname create ermlc_bank
load ermlc_bank

source [file join [file dirname [info script]] paint.tcl]

# generate a cell once and keep its definition and size
proc cell_def {gen args} {
    box values -2000um -2000um -2000um -2000um
    magic::gencell $gen tmp_def {*}$args
    select cell tmp_def
    set bb [lmap v [box values] {magic::i2u $v}]
    set def [instance list celldef tmp_def]
    delete
    return [dict create def $def \
        bw [expr {[lindex $bb 2] - [lindex $bb 0]}] bh [expr {[lindex $bb 3] - [lindex $bb 1]}]]
}

# place a cell with its lower-left corner at x y, optionally turned or flipped
proc put {cell name x y {ops {}}} {
    box values 0 0 0 0
    getcell [dict get $cell def]
    identify $name
    foreach op $ops {
        select cell $name
        switch $op {
            turn {clockwise 90}
            flip {sideways}
        }
    }
    select cell $name
    move to [um $x] [um $y]
}

# paint m1 to m4 on one landing with the three cuts stacked inside
proc stack {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3 m4} {rect $layer $x1 $y1 $x2 $y2}
    foreach layer {via1 via2 via3} {cut $layer $x1 $y1 $x2 $y2 0.08 0.08}
}

# draw a substrate tap with its contacts
proc tap {x1 y1 x2 y2} {
    foreach layer {psd li m1} {rect $layer $x1 $y1 $x2 $y2}
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$y2 - $y1 > $x2 - $x1 + 0.5} {
        set c [list [expr {$cx - 0.085}] [expr {$y1 + 0.3}] [expr {$cx + 0.085}] [expr {$y2 - 0.3}]]
    } else {
        set c [list [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]]
    }
    rect psc {*}$c
    rect mcon {*}$c
}

# draw an nfet with drains on the upper half of their strips and sources on the lower half,
# gate bars along both ends reaching out to the links on the given sides
# A half named in sheets is strapped by one metal2 sheet across every strip. Any other half
# gets a metal2 finger and via2 on each of its own strips only, for a metal3 strap above, so
# that no metal2 lies over the other terminal's strips.
proc draw_fet {dev name cx cy parity links sheets} {
    set w [dict get $dev w]
    set nf [dict get $dev nf]
    set pitch [dict get $dev pitch]
    place_unit $dev $name $cx $cy
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == $parity} {
            set half drain
            set y1 [expr {$cy + 0.25}]
            set y2 [expr {$cy + $w / 2.0 - 0.1}]
        } else {
            set half source
            set y1 [expr {$cy - $w / 2.0 + 0.1}]
            set y2 [expr {$cy - 0.25}]
        }
        rect m1 [expr {$xk - 0.13}] [expr {$y1 - 0.05}] [expr {$xk + 0.13}] [expr {$y2 + 0.05}]
        rect via1 [expr {$xk - 0.13}] $y1 [expr {$xk + 0.13}] $y2
        if {$half ni $sheets} {
            rect m2 [expr {$xk - 0.15}] [expr {$y1 - 0.05}] [expr {$xk + 0.15}] [expr {$y2 + 0.05}]
            rect via2 [expr {$xk - 0.15}] [expr {$y1 + 0.05}] [expr {$xk + 0.15}] [expr {$y2 - 0.05}]
        }
    }
    set sx1 [expr {$cx - $nf / 2.0 * $pitch - 0.25}]
    set sx2 [expr {$cx + $nf / 2.0 * $pitch + 0.25}]
    set drain [list $sx1 [expr {$cy + 0.2}] $sx2 [expr {$cy + $w / 2.0 - 0.05}]]
    set source [list $sx1 [expr {$cy - $w / 2.0 + 0.05}] $sx2 [expr {$cy - 0.2}]]
    foreach half $sheets {
        rect m2 {*}[set $half]
    }

    set edge [expr {($nf * $pitch + 0.23) / 2.0}]
    set ygt [expr {$cy + $w / 2.0 + [dict get $dev gate]}]
    set ygb [expr {$cy - $w / 2.0 - [dict get $dev gate]}]
    set bx1 [expr {$cx - $edge}]
    set bx2 [expr {$cx + $edge}]
    foreach side $links {
        if {$side eq "L"} {
            set vx1 [expr {$cx - $edge - 0.75}]
            set vx2 [expr {$cx - $edge - 0.35}]
            set bx1 $vx1
        } else {
            set vx1 [expr {$cx + $edge + 0.35}]
            set vx2 [expr {$cx + $edge + 0.75}]
            set bx2 $vx2
        }
        rect m1 $vx1 [expr {$ygb - 0.115}] $vx2 [expr {$ygt + 0.115}]
    }
    rect m1 $bx1 [expr {$ygt - 0.115}] $bx2 [expr {$ygt + 0.115}]
    rect m1 $bx1 [expr {$ygb - 0.115}] $bx2 [expr {$ygb + 0.115}]
    return [dict create drain $drain source $source top $ygt bottom $ygb x1 $bx1 x2 $bx2]
}

# generate the cells
set unit [cell_def sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_size l $unit_size wmax 0 lmax 0]
set fixed [cell_def sky130::sky130_fd_pr__cap_mim_m3_1 w $fixed_size l $fixed_size wmax 0 lmax 0]
set divider [cell_def sky130::sky130_fd_pr__res_high_po_0p35 w $res_w l $divider_l guard 0]
set pull [cell_def sky130::sky130_fd_pr__res_high_po_0p35 w $res_w l $plate_l guard 0]
set unit_w [dict get $unit bw]
set unit_h [dict get $unit bh]
set fixed_w [dict get $fixed bw]
set fixed_h [dict get $fixed bh]

# top plate inset of the generated MIM, and the capm inset under it
set plate_in  0.395
set capm_in   0.2

# place one side's units and return their top plates as {column row x1 y1 x2 y2}
# The generator widens the bottom plate on one edge for its contact. That edge faces the
# axis, so the right side is flipped.
proc mim_side {sign} {
    global unit fixed unit_w unit_h fixed_w fixed_h mim_x col_pitch row_pitch
    global bit_rows bit_cols fixed_row plate_in
    set ops [expr {$sign > 0 ? "flip" : ""}]
    set side [expr {$sign > 0 ? "n" : "p"}]
    set plates {}
    foreach rows $bit_rows cols $bit_cols bit {0 1 2} {
        set index 0
        foreach r $rows {
            foreach c $cols {
                incr index
                set inner [expr {$mim_x + $c * $col_pitch}]
                set x [expr {$sign > 0 ? $inner : -$inner - $unit_w}]
                set y [expr {$r * $row_pitch}]
                put $unit xC$bit$side$index $x $y $ops
                # top plate, away from the bottom plate's wide edge
                if {$sign > 0} {
                    set px1 [expr {$x + $unit_w - $unit_h + $plate_in}]
                } else {
                    set px1 [expr {$x + $plate_in}]
                }
                lappend plates [list $c $r $px1 [expr {$y + $plate_in}] \
                    [expr {$px1 + $unit_h - 2 * $plate_in}] [expr {$y + $unit_h - $plate_in}]]
            }
        }
        # join the bit's bottom plates
        set outer [expr {$mim_x + [lindex $cols end] * $col_pitch + $unit_w}]
        set y1 [expr {[lindex $rows 0] * $row_pitch}]
        set y2 [expr {[lindex $rows end] * $row_pitch + $unit_h}]
        rect m3 [expr {$sign * $mim_x}] $y1 [expr {$sign * $outer}] $y2
    }

    # put the fixed MIM beside the axis, bottom plate on vss
    set y [expr {$fixed_row * $row_pitch}]
    set x [expr {$sign > 0 ? $mim_x : -$mim_x - $fixed_w}]
    put $fixed xCf$side $x $y $ops
    if {$sign > 0} {
        set px1 [expr {$x + $fixed_w - $fixed_h + $plate_in}]
    } else {
        set px1 [expr {$x + $plate_in}]
    }
    lappend plates [list f $fixed_row $px1 [expr {$y + $plate_in}] \
        [expr {$px1 + $fixed_h - 2 * $plate_in}] [expr {$y + $fixed_h - $plate_in}]]
    return $plates
}

set fixed_y [expr {$fixed_row * $row_pitch}]
set top_y [expr {$fixed_y + $fixed_h}]

# draw both sides of MIM units mirrored about the axis
foreach sign {-1 1} tank {tp tn} {
    set plates [mim_side $sign]

    # bridge the top plates across each row gap, with via4 to the strap outside the capm
    set strap_y1 ""
    foreach a $plates {
        lassign $a - - ax1 ay1 ax2 ay2
        foreach b $plates {
            lassign $b - - bx1 by1 bx2 by2
            if {$by1 <= $ay2 || $by1 - $ay2 > 3.0} continue
            set x1 [expr {max($ax1, $bx1)}]
            set x2 [expr {min($ax2, $bx2)}]
            if {$x2 - $x1 < 2.0} continue
            rect m4 $x1 $ay2 $x2 $by1
            set gy1 [expr {$ay2 + $plate_in - $capm_in + 0.05}]
            set gy2 [expr {$by1 - $plate_in + $capm_in - 0.05}]
            rect via4 [expr {$x1 + 0.2}] $gy1 [expr {$x2 - 0.2}] $gy2
            if {$strap_y1 eq "" || $gy1 < $strap_y1} {set strap_y1 $gy1}
        }
    }

    # carry the fixed top plate over its capm edge to the port bar
    set f [lsearch -index 0 -inline $plates f]
    lassign $f - - fx1 - fx2 fy2
    set bar_y1 [expr {$top_y - $capm_in + 0.05}]
    set bar_y2 [expr {$bar_y1 + 1.6}]
    rect m4 $fx1 $fy2 $fx2 $bar_y2
    rect via4 [expr {$fx1 + 0.2}] $bar_y1 [expr {$fx2 - 0.2}] $bar_y2

    # run the tank strap on metal5 over the side's units
    set sx1 [expr {$sign * ($mim_x + $col_pitch + $unit_w - $plate_in)}]
    set sx2 [expr {$sign * ($mim_x + $unit_w - $unit_h + $plate_in)}]
    rect m5 $sx1 $strap_y1 $sx2 $bar_y2
    set lx [expr {($sx1 + $sx2) / 2.0}]
    label_net $tank m5 [expr {$lx - 1.0}] [expr {$bar_y2 - 1.4}] [expr {$lx + 1.0}] [expr {$bar_y2 - 0.2}] \
        [expr {$tank eq "tp" ? 3 : 4}]
}

# generate the switch units, gate contact 0.275 um off the finger end
foreach spec $series_fets {
    lassign $spec fw nf
    lappend series_devs [unit_cell sky130::sky130_fd_pr__nfet_01v8 $fw $fet_l $nf 0.275]
}
foreach spec $ground_fets {
    lassign $spec fw nf
    lappend ground_devs [unit_cell sky130::sky130_fd_pr__nfet_01v8 $fw $fet_l $nf 0.275]
}
set md_dev [unit_cell sky130::sky130_fd_pr__nfet_01v8 1 $fet_l 1 0.275]

# check that every distinct size got its own cell
set seen [dict create]
foreach dev [list {*}$series_devs {*}$ground_devs $md_dev] {
    set size [list [dict get $dev w] [dict get $dev nf]]
    set def [dict get $dev def]
    if {[dict exists $seen $def] && [dict get $seen $def] ne $size} {
        error "$def was generated for both [dict get $seen $def] and $size"
    }
    dict set seen $def $size
}

# draw each bit's switches between its units, the series switch on the axis, grounding pair above
foreach bit {0 1 2} sdev $series_devs gdev $ground_devs gx $gate_x {
    set rows [lindex $bit_rows $bit]
    set y1 [expr {[lindex $rows 0] * $row_pitch}]
    set y2 [expr {[lindex $rows end] * $row_pitch + $unit_h}]
    set sw [dict get $sdev w]
    set gw [dict get $gdev w]
    set stack_h [expr {$sw + $gw + 4 * 0.275 + $gate_gap + 0.23}]
    set ys [expr {($y1 + $y2 - $stack_h) / 2.0 + 0.115 + 0.275 + $sw / 2.0}]
    set yg [expr {$ys + $sw / 2.0 + 0.275 + $gate_gap + 0.275 + $gw / 2.0}]

    set ms [draw_fet $sdev xMs$bit 0.0 $ys 1 {L R} {}]
    set gnf [dict get $gdev nf]
    set mgp [draw_fet $gdev xMg${bit}p [expr {-$ground_x}] $yg [expr {$gnf % 2 == 0 ? 1 : 0}] {L} source]
    set mgn [draw_fet $gdev xMg${bit}n $ground_x $yg 1 {R} source]

    # join the gate bars between the rows and rise to the bit's line
    rect m1 [expr {min([dict get $ms x1], [dict get $mgp x1])}] [expr {[dict get $ms top] - 0.115}] \
        [expr {max([dict get $ms x2], [dict get $mgn x2])}] [expr {[dict get $mgp bottom] + 0.115}]
    set ylink [expr {([dict get $ms top] + [dict get $mgp bottom]) / 2.0}]
    stack [expr {$gx - 0.35}] [expr {$ylink - 0.35}] [expr {$gx + 0.35}] [expr {$ylink + 0.35}]
    set gate_top($bit) [expr {$ylink + 0.35}]

    # strap the plates on metal3 to the bottom plates
    lassign [dict get $ms drain] x1 sy1 x2 sy2
    rect m3 [expr {-$mim_x}] $sy1 $x2 $sy2
    lassign [dict get $ms source] x1 sy1 x2 sy2
    rect m3 $x1 $sy1 $mim_x $sy2
    lassign [dict get $mgp drain] x1 sy1 x2 sy2
    rect m3 [expr {-$mim_x}] $sy1 $x2 $sy2
    lassign [dict get $mgn drain] x1 sy1 x2 sy2
    rect m3 $x1 $sy1 $mim_x $sy2

    # run the grounding switches' sources out to the vss trunks
    lassign [dict get $mgp source] x1 sy1 x2 sy2
    rect m2 [expr {-$trunk_x}] $sy1 $x2 $sy2
    lassign [dict get $mgn source] x1 sy1 x2 sy2
    rect m2 $x1 $sy1 $trunk_x $sy2

    # fill the channel between the trunks and the units
    set cx [expr {$trunk_x + $trunk_w / 2.0 + 0.3}]
    rect m3 [expr {-$mim_x}] $y1 [expr {-$cx}] $y2
    rect m3 $cx $y1 $mim_x $y2
    set channel($bit) [list $y1 $y2]
}

# tie the fixed MIMs' bottom plates to the vss trunks
foreach sign {-1 1} {
    set x1 [expr {$sign * ($trunk_x - $trunk_w / 2.0)}]
    set x2 [expr {$sign * $mim_x}]
    rect m3 $x1 [expr {$fixed_y + 1.0}] $x2 [expr {$top_y - 1.0}]
    set vx [expr {$sign * $trunk_x}]
    cut via2 [expr {$vx - $trunk_w / 2.0}] [expr {$fixed_y + 1.0}] [expr {$vx + $trunk_w / 2.0}] \
        [expr {$top_y - 1.0}] 0.1 0.1
}

# tap the substrate under the trunks along the switches
set tap_y2 [expr {[lindex [lindex $bit_rows end] end] * $row_pitch + $unit_h}]
foreach sign {-1 1} {
    set vx [expr {$sign * $trunk_x}]
    tap [expr {$vx - 0.25}] 0.0 [expr {$vx + 0.25}] $tap_y2
    cut via1 [expr {$vx - 0.25}] 0.3 [expr {$vx + 0.25}] [expr {$tap_y2 - 0.3}] 0.05 0.05
}

# bias band, per bit the plate resistors, the divider and its pull-down
# Each resistor head's contact centre lies 1.08 um in from the end.
set head 1.08
set pull_len [dict get $pull bh]
set div_len [dict get $divider bh]
set bottom_y [expr {$group_top - 2 * $group_pitch - $div_drop - $pull_drop - 1.9}]

# place a resistor lying along x, centred at cx cy
proc res_at {cell name cx cy} {
    set len [dict get $cell bh]
    set thick [dict get $cell bw]
    put $cell $name [expr {$cx - $len / 2.0}] [expr {$cy - $thick / 2.0}] turn
}

# land a via1 on a resistor head
proc head_via {x y} {
    rect m1 [expr {$x - 0.45}] [expr {$y - 0.15}] [expr {$x + 0.45}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.4}] [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
}

foreach bit {0 1 2} gx $gate_x {
    set ya [expr {$group_top - $bit * $group_pitch}]
    set yb [expr {$ya - $div_drop}]
    set yc [expr {$yb - $pull_drop}]
    set xp [expr {$line_x + $bit * $line_pitch}]
    set xo [expr {$xp + $pull_len - 2 * $head}]

    # place the plate resistors mirrored, plate ends on the plate lines
    res_at $pull xR${bit}p [expr {-($xp + $xo) / 2.0}] $ya
    res_at $pull xR${bit}n [expr {($xp + $xo) / 2.0}] $ya
    foreach sign {-1 1} {
        set x [expr {$sign * $xp}]
        head_via $x $ya
        set ytop [expr {[lindex $channel($bit) 0] + 1.6}]
        rect m2 [expr {$x - 0.25}] [expr {$ya - 0.3}] [expr {$x + 0.25}] $ytop
        cut via2 [expr {$x - 0.25}] [expr {$ytop - 1.3}] [expr {$x + 0.25}] $ytop 0.0 0.1
        set x [expr {$sign * $xo}]
        head_via $x $ya
        rect m2 [expr {$x - 0.25}] [expr {$yb - 0.25}] [expr {$x + 0.25}] [expr {$ya + 0.15}]
        cut via2 [expr {$x - 0.25}] [expr {$yb - 0.25}] [expr {$x + 0.25}] [expr {$yb + 0.25}] 0.0 0.0
    }

    # lay the divider's top leg from vdd on the left and its bottom leg to vss on the right
    res_at $divider xRt$bit [expr {-$divider_shift}] $yb
    res_at $divider xRb$bit $divider_shift $yc
    set xh [expr {$div_len / 2.0 - $head}]
    head_via [expr {-$divider_shift - $xh}] $yb
    head_via [expr {$divider_shift + $xh}] $yc
    set x [expr {-$divider_shift + $xh}]
    head_via $x $yb
    rect m2 [expr {$x - 0.5}] [expr {$yb - 0.25}] [expr {$x + 0.5}] [expr {$yb + 0.25}]
    cut via2 [expr {$x - 0.5}] [expr {$yb - 0.25}] [expr {$x + 0.5}] [expr {$yb + 0.25}] 0.0 0.0
    set x [expr {$divider_shift - $xh}]
    head_via $x $yc
    rect m2 [expr {$x - 0.25}] [expr {$yc - 0.15}] [expr {$x + 0.25}] [expr {$yb + 0.25}]
    cut via2 [expr {$x - 0.25}] [expr {$yb - 0.25}] [expr {$x + 0.25}] [expr {$yb + 0.25}] 0.0 0.0

    # run the divider node on metal3 over the top leg
    rect m3 [expr {-$xo - 0.3}] [expr {$yb - 0.25}] [expr {$xo + 0.3}] [expr {$yb + 0.25}]
    label_net pb$bit m3 [expr {-$xo + 3.0}] [expr {$yb - 0.25}] [expr {-$xo + 4.0}] [expr {$yb + 0.25}]

    # place the pull-down under the bit's gate line, source to a tap and the left trunk
    place_unit $md_dev xMd$bit $gx $ya
    set xd [expr {$gx + 0.22}]
    set xs [expr {$gx - 0.22}]
    rect m1 [expr {$xd - 0.13}] [expr {$ya - 0.45}] [expr {$xd + 0.13}] [expr {$ya + 0.45}]
    rect via1 [expr {$xd - 0.13}] [expr {$ya - 0.4}] [expr {$xd + 0.13}] [expr {$ya + 0.4}]
    rect m2 [expr {$xd - 0.2}] [expr {$yb - 0.25}] [expr {$xd + 0.2}] [expr {$ya + 0.4}]
    cut via2 [expr {$xd - 0.2}] [expr {$yb - 0.25}] [expr {$xd + 0.2}] [expr {$yb + 0.25}] 0.0 0.0
    tap [expr {$gx - 1.5}] [expr {$ya - 0.3}] [expr {$gx - 0.9}] [expr {$ya + 0.3}]
    rect m1 [expr {-$trunk_x - 0.35}] [expr {$ya - 0.15}] [expr {$xs + 0.07}] [expr {$ya + 0.15}]
    rect via1 [expr {-$trunk_x - 0.3}] [expr {$ya - 0.13}] [expr {-$trunk_x + 0.3}] [expr {$ya + 0.13}]
    rect m1 [expr {$gx - 0.3}] [expr {$ya + 0.66}] [expr {$gx + 0.3}] [expr {$ya + 1.0}]
    rect m1 [expr {$gx - 0.2}] [expr {$ya - 0.89}] [expr {$gx + 0.2}] [expr {$ya - 0.66}]
    stack [expr {$gx - 0.35}] [expr {$ya + 0.9}] [expr {$gx + 0.35}] [expr {$ya + 1.6}]
}

# run the supply lines at the divider ends and the vss trunks down to the bar
set y_sup [expr {$group_top + 0.3}]
rect m2 [expr {-$supply_x - 0.3}] $bottom_y [expr {-$supply_x + 0.3}] $y_sup
rect m2 [expr {$supply_x - 0.3}] $bottom_y [expr {$supply_x + 0.3}] [expr {$group_top - $div_drop - $pull_drop + 0.3}]
foreach sign {-1 1} {
    set vx [expr {$sign * $trunk_x}]
    rect m2 [expr {$vx - $trunk_w / 2.0}] $bottom_y [expr {$vx + $trunk_w / 2.0}] [expr {$top_y - 1.0}]
}
set bar_y2 [expr {$bottom_y + 0.8}]
rect m3 [expr {-$trunk_x - $trunk_w / 2.0}] $bottom_y [expr {$supply_x + 0.3}] $bar_y2
foreach x [list [expr {-$trunk_x}] $trunk_x] {
    cut via2 [expr {$x - $trunk_w / 2.0}] $bottom_y [expr {$x + $trunk_w / 2.0}] $bar_y2 0.1 0.1
}
cut via2 [expr {$supply_x - 0.3}] $bottom_y [expr {$supply_x + 0.3}] $bar_y2 0.0 0.1

# run the gate lines from the bottom edge to each bit's switches
foreach bit {0 1 2} gx $gate_x {
    rect m4 [expr {$gx - 0.3}] $bottom_y [expr {$gx + 0.3}] $gate_top($bit)
}

# label the ports in the schematic's order, and the probed nets
label_net vdd m2 [expr {-$supply_x - 0.3}] $bottom_y [expr {-$supply_x + 0.3}] [expr {$bottom_y + 0.8}] 1
label_net vss m3 0.0 $bottom_y 1.0 $bar_y2 2
foreach bit {0 1 2} gx $gate_x index {5 6 7} {
    label_net b$bit m4 [expr {$gx - 0.3}] $bottom_y [expr {$gx + 0.3}] [expr {$bottom_y + 0.8}] $index
}
foreach bit {0 1 2} {
    lassign $channel($bit) y1 y2
    set x [expr {$mim_x - 1.5}]
    label_net p$bit m3 [expr {-$x - 0.5}] [expr {$y2 - 1.0}] [expr {-$x + 0.5}] [expr {$y2 - 0.2}]
    label_net n$bit m3 [expr {$x - 0.5}] [expr {$y2 - 1.0}] [expr {$x + 0.5}] [expr {$y2 - 0.2}]
}

# write the GDS
write_gds ermlc_bank $out_dir
quit -noprompt
