# ermlc_bias layout

# filter capacitor Cf as an array of equal MIM units (blocks/ermlc_bias.spice)
set cf_unit       28.7
set cf_cols       6
set cf_rows       6
set cf_gap        1.2

# balance and delay capacitors
set cx_side       56.0
set cd_side       40.0

# serpentine resistors, fingers and finger length
# The finger lengths are set so that Magic extracts Rf as 400 um and Rd as 800 um.
set rf_fingers    11
set rf_finger_l   36.62
set rd_fingers    16
set rd_finger_l   50.14
set res_pitch     0.83

# spacing and wire widths
set rail_w        0.5
set track_w       0.5
set track_gap     0.4
set ring_w        0.5
set bar_w         2.0

set out_dir build/layout

snap internal
cellname create ermlc_bias
load ermlc_bias

source [file join [file dirname [info script]] paint.tcl]

# join metal layers lo to hi on one landing, cuts side by side
proc stack {x1 y1 x2 y2 lo hi} {
    set metals {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    set i1 [lsearch $metals $lo]
    set i2 [lsearch $metals $hi]
    for {set i $i1} {$i <= $i2} {incr i} {rect [lindex $metals $i] $x1 $y1 $x2 $y2}
    set step [expr {($x2 - $x1) / ($i2 - $i1)}]
    for {set i $i1} {$i < $i2} {incr i} {
        set xa [expr {$x1 + ($i - $i1) * $step}]
        cut [lindex $cuts $i] $xa $y1 [expr {$xa + $step}] $y2 0.08 0.08
    }
}

# place a device and strap it on metal2
# Even strips (terminal a) and odd strips (terminal b) each run to a rail, and the rail of the
# terminal named by up lies above the device. The gate bars join at a pad beside the strips.
proc device {dev name cx y align up side} {
    global rail_w
    set w [dict get $dev w]
    set nf [dict get $dev nf]
    set pitch [dict get $dev pitch]
    set reach [expr {$w / 2.0 + [dict get $dev gate] + 0.115 + 0.3}]
    set height [expr {2.0 * ($reach + $rail_w)}]
    set cy [expr {$align eq "bottom" ? $y + $height / 2.0 : $y - $height / 2.0}]
    place_unit $dev $name $cx $cy

    # a single short finger has its contacts 0.22 um from the gate, not half a pitch
    if {$nf == 1 && [dict get $dev l] < 0.2} {
        set xs [list [expr {$cx - 0.22}] [expr {$cx + 0.22}]]
    } else {
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]}
    }
    set x1 [expr {[lindex $xs 0] - 0.13}]
    set x2 [expr {[lindex $xs end] + 0.13}]
    set top [list $x1 [expr {$cy + $reach}] $x2 [expr {$cy + $reach + $rail_w}]]
    set bottom [list $x1 [expr {$cy - $reach - $rail_w}] $x2 [expr {$cy - $reach}]]
    rect m2 {*}$top
    rect m2 {*}$bottom

    # put every strip on via1 and run its stub to its rail
    set h [expr {max(0.13, $w / 2.0 - 0.15)}]
    set k 0
    foreach x $xs {
        set term [expr {$k % 2 == 0 ? "a" : "b"}]
        rect m1 [expr {$x - 0.13}] [expr {$cy - $h - 0.05}] [expr {$x + 0.13}] [expr {$cy + $h + 0.05}]
        rect via1 [expr {$x - 0.13}] [expr {$cy - $h}] [expr {$x + 0.13}] [expr {$cy + $h}]
        if {$term eq $up} {
            rect m2 [expr {$x - 0.13}] [expr {$cy - $h - 0.05}] [expr {$x + 0.13}] [expr {$cy + $reach}]
        } else {
            rect m2 [expr {$x - 0.13}] [expr {$cy - $reach}] [expr {$x + 0.13}] [expr {$cy + $h + 0.05}]
        }
        incr k
    }

    # join the gate bars at a link beside the strips
    set ygt [expr {$cy + $w / 2.0 + [dict get $dev gate]}]
    set ygb [expr {$cy - $w / 2.0 - [dict get $dev gate]}]
    if {$side eq "L"} {
        set vx1 [expr {$x1 - 0.75}]
        set vx2 [expr {$x1 - 0.35}]
        set bx1 $vx1
        set bx2 [lindex $xs end]
    } else {
        set vx1 [expr {$x2 + 0.35}]
        set vx2 [expr {$x2 + 0.75}]
        set bx1 [lindex $xs 0]
        set bx2 $vx2
    }
    rect m1 $bx1 [expr {$ygt - 0.115}] $bx2 [expr {$ygt + 0.115}]
    rect m1 $bx1 [expr {$ygb - 0.115}] $bx2 [expr {$ygb + 0.115}]
    rect m1 $vx1 [expr {$ygb - 0.115}] $vx2 [expr {$ygt + 0.115}]
    set gate [list $vx1 [expr {$cy - 0.25}] $vx2 [expr {$cy + 0.25}]]
    rect m2 {*}$gate
    cut via1 {*}$gate 0.07 0.05

    set rails [expr {$up eq "a" ? [list a $top b $bottom] : [list a $bottom b $top]}]
    return [dict create {*}$rails gate $gate cy $cy]
}

# place a MIM capacitor by its centre and return its plates
proc mim {name w l cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax 0 lmax 0
    select cell $name
    set bb [lmap v [box values] {magic::i2u $v}]
    move e [um [expr {$cx - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]]
    move n [um [expr {$cy - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    return [dict create \
        top [list [expr {$cx - $hw - 0.53}] [expr {$cy - $hl + 0.2}] [expr {$cx + $hw - 0.93}] [expr {$cy + $hl - 0.2}]] \
        bottom [list [expr {$cx - $hw - 0.93}] [expr {$cy - $hl - 0.2}] [expr {$cx + $hw + 0.93}] [expr {$cy + $hl + 0.2}]]]
}

# place a serpentine by its lower left corner and return its two ends on metal1
# The first finger ends at the bottom left, and the last at the top right for an odd count.
proc serpentine {name fingers finger_l x y} {
    global res_pitch
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $finger_l \
        nx $fingers snake 1 guard 0
    set ends {}
    foreach k [list 0 [expr {$fingers - 1}]] {
        set xc [expr {$x + 0.175 + $k * $res_pitch}]
        if {$k > 0 && $fingers % 2 == 1} {
            set y1 [expr {$y + $finger_l - 2.16}]
            set y2 [expr {$y + $finger_l}]
        } else {
            set y1 $y
            set y2 [expr {$y + 2.16}]
        }
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect m1 [expr {$xc - 0.16}] $y1 [expr {$xc + 0.16}] $y2
        lappend ends [list [expr {$xc - 0.16}] $y1 [expr {$xc + 0.16}] $y2]
    }
    return $ends
}

# bring a resistor end up to metal2
proc end_via {end} {
    lassign $end x1 y1 x2 y2
    rect via1 $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
    rect m2 $x1 [expr {$y1 + 0.25}] $x2 [expr {$y2 - 0.25}]
}

# generate the device cells
# The generator names its cells by a hash of the parameter text, and some sizes of different
# devices hash alike, so those widths are spelled apart (5.00 against 5.0).
set nmin   [unit_cell sky130::sky130_fd_pr__nfet_01v8 1.0 0.15 1 0.275]
set n2     [unit_cell sky130::sky130_fd_pr__nfet_01v8 2.0 0.15 1 0.275]
set nlong1 [unit_cell sky130::sky130_fd_pr__nfet_01v8 1.0 0.5 1 0.275]
set nlong2 [unit_cell sky130::sky130_fd_pr__nfet_01v8 2.0 0.5 1 0.275]
set p2     [unit_cell sky130::sky130_fd_pr__pfet_01v8 2.00 0.15 1 0.32]
set p4     [unit_cell sky130::sky130_fd_pr__pfet_01v8 4.00 0.15 1 0.32]
set plong1 [unit_cell sky130::sky130_fd_pr__pfet_01v8 1.00 0.5 1 0.32]
set pleg   [unit_cell sky130::sky130_fd_pr__pfet_01v8 5.00 0.5 2 0.32]
set nsw    [unit_cell sky130::sky130_fd_pr__nfet_01v8 5.0 0.15 32 0.275]
set nxs    [unit_cell sky130::sky130_fd_pr__nfet_01v8 5.0 0.15 2 0.275]
set nbyp   [unit_cell sky130::sky130_fd_pr__nfet_01v8_lvt 5.00 0.15 2 0.275]

# size the array and the block from the filter units
mim xprobe $cf_unit $cf_unit 0 0
select cell xprobe
set bb [lmap v [box values] {magic::i2u $v}]
delete
set cf_bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
set cf_bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
set cf_dx [expr {$cf_bw + $cf_gap}]
set cf_dy [expr {$cf_bh + $cf_gap}]
set width [expr {$cf_cols * $cf_dx - $cf_gap}]

# floor plan, bottom to top
# The ports sit on the bottom edge, which faces the core. Above it lies a band with the delay
# capacitor, the resistors, the logic rows under the filter node's devices and the balance
# capacitor. The vf bar and the filter array take the far side.
set vss_y2        1.0
set nrow_y        0.4
set channel_y     5.5
set prow_y        20.0
set vdd_y1        19.4
set vdd_y2        20.5
set logic_x       72.0
set band_top      57.5
set bar_y         [expr {$band_top + 1.0}]
set array_y       [expr {$bar_y + $bar_w + 1.0}]

# channel tracks on metal3, one a net
set nets {en enb enbuf dly byp tailg vbn}
set track_y [dict create]
set track_x [dict create]
set i 0
foreach net $nets {
    dict set track_y $net [expr {$channel_y + $i * ($track_w + $track_gap)}]
    incr i
}

# run a metal2 or metal4 line from y to the net's track and drop a via on it
proc to_track {layer net x1 x2 y} {
    global track_y track_x track_w
    set t1 [dict get $track_y $net]
    set t2 [expr {$t1 + $track_w}]
    rect $layer $x1 [expr {min($y, $t1)}] $x2 [expr {max($y, $t2)}]
    cut [expr {$layer eq "m2" ? "via2" : "via3"}] $x1 $t1 $x2 $t2 0.06 0.06
    dict lappend track_x $net $x1 $x2
}

# take the drain rail and the gate of a logic device to their tracks
proc to_tracks {row drain gate} {
    set rail [dict get $row b]
    set pad [dict get $row gate]
    if {[lindex $rail 1] < [dict get $row cy]} {
        to_track m2 $drain [lindex $rail 0] [lindex $rail 2] [lindex $rail 3]
        to_track m2 $gate [lindex $pad 0] [lindex $pad 2] [lindex $pad 3]
    } else {
        to_track m2 $drain [lindex $rail 0] [lindex $rail 2] [lindex $rail 1]
        to_track m2 $gate [lindex $pad 0] [lindex $pad 2] [lindex $pad 1]
    }
}

# tie a source rail to the supply strip under it
proc tie {row} {
    cut via1 {*}[dict get $row a] 0.1 0.1
}

# vss strip along the bottom edge, its tap kept clear of the nfet implants
tap_strip 0.5 0 107.0 0.7 p
rect m1 0.5 0 107.0 $vss_y2

# nfet row with the enable buffers, bypass timing and buffer bias leg
foreach {name dev dx drain gate} {
    xMi1n nmin    1.5 enb   en
    xMi2n n2      6.5 enbuf enb
    xMdr  nmin   11.5 dly   enb
    xMbn  nlong1 16.5 byp   dly
    xMpd  nmin   21.5 vbn   enb
    xMdio nlong2 26.5 vbn   vbn
} {
    set row [device [set $dev] $name [expr {$logic_x + $dx}] $nrow_y bottom b L]
    tie $row
    to_tracks $row $drain $gate
}

# pfet row in one well under the vdd strip
rect nwell [expr {$logic_x - 0.5}] 12.3 [expr {$logic_x + 31.0}] [expr {$vdd_y2 + 0.3}]
tap_strip $logic_x [expr {$vdd_y2 - 0.8}] [expr {$logic_x + 30.5}] $vdd_y2 n
rect m1 $logic_x $vdd_y1 [expr {$logic_x + 58.0}] $vdd_y2
foreach {name dev dx drain gate} {
    xMi1p p2      4.0 enb   en
    xMi2p p4      9.0 enbuf enb
    xMbp  plong1 14.0 byp   dly
    xMpu  p4     24.0 tailg enbuf
    xMleg pleg   29.0 vbn   tailg
} {
    set row [device [set $dev] $name [expr {$logic_x + $dx}] $prow_y top a L]
    tie $row
    to_tracks $row $drain $gate
}

# delay capacitor, top plate on dly, bottom plate on vss at its lower left corner
set cd [mim xCd $cd_side $cd_side [expr {$cd_side / 2.0 + 0.93}] [expr {1.5 + $cd_side / 2.0 + 0.2}]]
rect m3 0.5 0 3.0 2.0
stack 0.5 0 3.0 $vss_y2 m1 m3

# delay resistor, both ends at the bottom (dly left, enbuf right)
# dly runs along the bottom edge to the delay capacitor's top plate.
set rd_x 45.0
set rd_y 3.0
foreach end [serpentine xRd $rd_fingers $rd_finger_l $rd_x $rd_y] net {dly enbuf} {
    lassign $end x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect m1 $x1 1.6 $x2 $y2
    stack [expr {$xc - 0.8}] 1.5 [expr {$xc + 0.8}] 2.5 m1 m4
    to_track m4 $net [expr {$xc - 0.8}] [expr {$xc + 0.8}] 2.5
    if {$net eq "dly"} {
        set cd_x [expr {[lindex [dict get $cd top] 0] + $cd_side / 2.0}]
        rect m4 [expr {$cd_x - 0.75}] 0.3 [expr {$xc + 0.8}] 1.1
        rect m4 [expr {$cd_x - 0.75}] 0.3 [expr {$cd_x + 0.75}] [expr {[lindex [dict get $cd top] 1] + 0.5}]
        rect m4 [expr {$xc - 0.8}] 0.3 [expr {$xc + 0.8}] 2.5
    }
}

# the filter node's devices in one substrate ring, top rails on vf under the array
set ring_x1       71.0
set ring_x2       103.5
set vf_y          [expr {$band_top - 2.5}]
set ring_y1       [expr {$vf_y - 11.5}]
set ring_y2       [expr {$vf_y + 1.5}]
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
set byp [device $nbyp xMbyp 74.5 $vf_y top b R]
set sw  [device $nsw  xMsw  85.0 $vf_y top b R]
set xs  [device $nxs  xMxs  95.6 $vf_y top b L]
set xc  [device $n2   xMxc  99.5 $ring_y1 bottom b R]
tie $xc

# join the vf rails and take them up to the bar, which gathers the array's top plates
lassign [dict get $byp b] vx1 vy1
lassign [dict get $xs b] - - vx2 vy2
rect m2 $vx1 $vy1 $vx2 $vy2
# The metal3 stops low in the bar, 1.34 um clear of the bottom plates on vdd.
rect m3 80.0 [expr {$vy1 - 0.1}] 90.0 [expr {$bar_y + 0.6}]
cut via2 80.0 $vy1 90.0 $vy2 0.1 0.06
cut via3 80.0 $bar_y 90.0 [expr {$bar_y + 0.6}] 0.1 0.1

# filter resistor, iref at the bottom left and vf at the top right beside the vf rail
set rf_x 59.0
set rf_y [expr {$vf_y - $rf_finger_l}]
lassign [serpentine xRf $rf_fingers $rf_finger_l $rf_x $rf_y] rf_iref rf_vf
end_via $rf_vf
lassign $rf_vf x1 y1 x2 y2
rect m2 $x1 [expr {$y2 - 0.5}] $vx1 $y2

# run iref from the bottom edge to the bypass switch and the filter resistor
set iref_x1 68.5
set iref_x2 69.5
rect m4 $iref_x1 0 $iref_x2 [expr {$vy1 - 6.0}]
lassign [dict get $byp a] ax1 ay1 ax2 ay2
rect m2 [expr {$iref_x1 - 0.3}] $ay1 $ax2 $ay2
stack [expr {$iref_x1 - 0.3}] [expr {$ay1 - 0.5}] [expr {$iref_x2 + 0.3}] $ay2 m2 m4
lassign $rf_iref x1 y1 x2 y2
rect m1 $x1 [expr {$y1 - 1.5}] $x2 $y2
rect m1 $x1 [expr {$y1 - 1.5}] [expr {$x1 + 1.0}] [expr {$y1 - 0.5}]
cut via1 $x1 [expr {$y1 - 1.5}] [expr {$x1 + 1.0}] [expr {$y1 - 0.5}] 0.05 0.1
rect m2 $x1 [expr {$y1 - 1.5}] [expr {$iref_x2 + 0.3}] [expr {$y1 - 0.5}]
stack [expr {$iref_x1 - 0.3}] [expr {$y1 - 1.5}] [expr {$iref_x2 + 0.3}] [expr {$y1 - 0.5}] m2 m4

# run the tail gate from the pass switch down to the bottom edge
lassign [dict get $sw a] - ty1
set tail_x 85.0
rect m2 [expr {$tail_x - 1.0}] [expr {$ty1 - 2.0}] [expr {$tail_x + 1.0}] $ty1
stack [expr {$tail_x - 1.0}] [expr {$ty1 - 2.0}] [expr {$tail_x + 1.0}] [expr {$ty1 - 0.9}] m2 m4
rect m4 [expr {$tail_x - 0.5}] 0 [expr {$tail_x + 0.5}] [expr {$ty1 - 0.9}]
to_track m4 tailg [expr {$tail_x - 0.5}] [expr {$tail_x + 0.5}] [expr {$ty1 - 2.0}]

# take the bypass gate to its track
lassign [dict get $byp gate] gx1 gy1 gx2 gy2
set byp_x [expr {($gx1 + $gx2) / 2.0}]
rect m2 $gx1 [expr {$ty1 - 2.0}] $gx2 $gy2
stack [expr {$byp_x - 0.6}] [expr {$ty1 - 2.0}] [expr {$byp_x + 0.6}] [expr {$ty1 - 0.9}] m2 m4
to_track m4 byp [expr {$byp_x - 0.5}] [expr {$byp_x + 0.5}] [expr {$ty1 - 0.9}]

# join the pass and balance switch gates and take them to the enbuf track
lassign [dict get $sw gate] gx1 gy1
lassign [dict get $xs gate] - - gx2 gy2
rect m2 $gx1 $gy1 $gx2 $gy2
set enbuf_x [expr {$gx1 + 0.3}]
rect m2 $gx1 [expr {$ty1 - 2.0}] [expr {$gx1 + 0.6}] $gy2
stack [expr {$enbuf_x - 0.6}] [expr {$ty1 - 2.0}] [expr {$enbuf_x + 0.6}] [expr {$ty1 - 0.9}] m2 m4
to_track m4 enbuf [expr {$enbuf_x - 0.5}] [expr {$enbuf_x + 0.5}] [expr {$ty1 - 0.9}]

# take the precharge switch gate to the enb track
lassign [dict get $xc gate] gx1 gy1 gx2 gy2
set enb_x [expr {$gx2 + 0.8}]
rect m2 $gx1 $gy1 [expr {$enb_x + 0.6}] $gy2
stack [expr {$enb_x - 0.6}] [expr {$gy1 - 0.3}] [expr {$enb_x + 0.6}] [expr {$gy2 + 0.3}] m2 m4
to_track m4 enb [expr {$enb_x - 0.5}] [expr {$enb_x + 0.5}] [expr {$gy1 - 0.3}]

# tie the ring to the vss strip
set vss_x [expr {$ring_x2 + 1.5}]
rect m1 [expr {$ring_x2 - 1.0}] [expr {$ring_y1 - 2.0}] [expr {$vss_x + 1.0}] [expr {$ring_y1 + 0.5}]
stack [expr {$vss_x - 1.0}] [expr {$ring_y1 - 2.0}] [expr {$vss_x + 1.0}] [expr {$ring_y1 - 0.8}] m1 m4
rect m4 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] [expr {$ring_y1 - 0.8}]
stack [expr {$vss_x - 1.0}] 0 [expr {$vss_x + 1.0}] $vss_y2 m1 m4

# balance capacitor, top plate on vdd, bottom plate on qx
set cx [mim xCx $cx_side $cx_side [expr {$width - $cx_side / 2.0 - 0.93}] [expr {$band_top - $cx_side / 2.0 - 0.2}]]
lassign [dict get $cx top] px1 py1 px2 py2

# run vdd from the vdd strip up beside the balance capacitor, across to its top plate, and on
# metal3 under the bar to the array's bottom plates
set vdd_x [expr {$logic_x + 56.0}]
set jog_y2 [expr {$bar_y - 0.4}]
rect m4 [expr {$vdd_x - 1.0}] $vdd_y1 [expr {$vdd_x + 1.0}] $jog_y2
stack [expr {$vdd_x - 1.0}] $vdd_y1 [expr {$vdd_x + 1.0}] $vdd_y2 m1 m4
rect m4 [expr {$vdd_x - 1.0}] [expr {$py2 - 1.0}] [expr {$px1 + 30.0}] $jog_y2
rect m3 [expr {$vdd_x - 1.0}] [expr {$py2 - 1.0}] [expr {$vdd_x + 1.0}] [expr {$array_y + 1.0}]
cut via3 [expr {$vdd_x - 1.0}] [expr {$py2 - 1.0}] [expr {$vdd_x + 1.0}] $jog_y2 0.1 0.1

# join qx from the balance switches to the capacitor's bottom plate
lassign [dict get $xs a] qx1 qa1 - qa2
lassign [dict get $xc b] - qb1 - qb2
set qy1 [expr {min($qa1, $qb1)}]
set qy2 [expr {max($qa2, $qb2)}]
set qx2 [expr {$ring_x2 + 3.5}]
rect m2 $qx1 $qy1 $qx2 $qy2
rect m3 [expr {$qx2 - 1.2}] [expr {$qy1 - 0.1}] [expr {[lindex [dict get $cx bottom] 0] + 1.0}] [expr {$qy2 + 0.1}]
cut via2 [expr {$qx2 - 1.2}] $qy1 $qx2 $qy2 0.1 0.1

# filter array, bottom plates joined on metal3 to vdd and top plates down each column to the
# bar on vf
# The bottom plates' capacitance to the substrate then loads vdd. On vf it coupled about 0.8 %
# of any supply ripple into the tail's source-gate voltage (0.46 pF against 60 pF).
rect m4 0 $bar_y $width [expr {$bar_y + $bar_w}]
set cf_top 0
for {set c 0} {$c < $cf_cols} {incr c} {
    set x [expr {$cf_bw / 2.0 + $c * $cf_dx}]
    set below [expr {$bar_y + 1.0}]
    for {set r 0} {$r < $cf_rows} {incr r} {
        set y [expr {$array_y + $cf_bh / 2.0 + $r * $cf_dy}]
        set unit [mim xCf_[expr {$c + 1}]_[expr {$r + 1}] $cf_unit $cf_unit $x $y]
        lassign [dict get $unit top] px1 py1 px2 py2
        rect m4 [expr {$px1 + 4.0}] $below [expr {$px2 - 4.0}] [expr {$py1 + 1.0}]
        set below [expr {$py2 - 1.0}]
        set cf_top [expr {max($cf_top, [lindex [dict get $unit bottom] 3])}]
    }
}
rect m3 0 $array_y $width $cf_top

# bring en and vbn in from the bottom edge
set en_x 70.6
set vbn_x 108.5
to_track m4 en [expr {$en_x - 0.4}] [expr {$en_x + 0.4}] 0
to_track m4 vbn [expr {$vbn_x - 0.5}] [expr {$vbn_x + 0.5}] 0

# draw the channel tracks over their connections
foreach net $nets {
    set spans [dict get $track_x $net]
    set t1 [dict get $track_y $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$spans] - 0.2}] $t1 \
        [expr {[tcl::mathfunc::max {*}$spans] + 0.2}] [expr {$t1 + $track_w}]
}

# label the ports in the schematic's order, and the nets that benches probe
label_net vdd m1 [expr {$vdd_x - 1.0}] $vdd_y1 [expr {$vdd_x + 1.0}] $vdd_y2 1
label_net vss m1 [expr {$vss_x - 1.0}] 0 [expr {$vss_x + 1.0}] $vss_y2 2
label_net en m4 [expr {$en_x - 0.4}] 0 [expr {$en_x + 0.4}] 1.0 3
label_net iref m4 $iref_x1 0 $iref_x2 1.0 4
label_net tailg m4 [expr {$tail_x - 0.5}] 0 [expr {$tail_x + 0.5}] 1.0 5
label_net vbn m4 [expr {$vbn_x - 0.5}] 0 [expr {$vbn_x + 0.5}] 1.0 6
label_net vf m2 $vx1 $vy1 [expr {$vx1 + 1.0}] $vy2
label_net qx m2 [expr {$qx2 - 1.0}] $qy1 $qx2 $qy2
foreach net {enbuf enb dly byp} {
    set t1 [dict get $track_y $net]
    set x [tcl::mathfunc::min {*}[dict get $track_x $net]]
    label_net $net m3 $x $t1 [expr {$x + 0.5}] [expr {$t1 + $track_w}]
}

# write the GDS
write_gds ermlc_bias $out_dir
quit -noprompt
