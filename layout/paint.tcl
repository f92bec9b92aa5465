# ermlc layout: painting helpers shared by the block scripts (sourced by layout/*.tcl)
# Coordinates are in um, snapped to the 5 nm grid.

proc um {v} {
    return [format %.3fum [expr {floor($v * 200.0 + 0.5) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# paint a cut inside its landing, less a margin
proc cut {layer x1 y1 x2 y2 mx my} {
    rect $layer [expr {min($x1,$x2) + $mx}] [expr {min($y1,$y2) + $my}] \
        [expr {max($x1,$x2) - $mx}] [expr {max($y1,$y2) - $my}]
}

proc label_net {name layer x1 y1 x2 y2 {index 0}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
        port class inout
    }
}

# generate one unit cell and note its finger geometry
proc unit_cell {gen w l nf gate_offset} {
    box values -2000um -2000um -2000um -2000um
    # name the scratch instance by generator and size, so two devices never share it
    set tmp tmp_[string map {. _ :: _} "[namespace tail $gen]$nf$w$l"]
    magic::gencell $gen $tmp w $w l $l nf $nf guard 0
    select cell $tmp
    set bb [lmap v [box values] {magic::i2u $v}]
    set def [instance list celldef $tmp]
    delete
    set half [expr {max($l, 0.185) / 2.0}]
    set half [expr {floor($half * 200.0 + 0.5 - 1e-6) / 200.0}]
    if {$half * 2.0 < max($l, 0.185)} {set half [expr {$half + 0.005}]}
    return [dict create def $def w $w l $l nf $nf \
        pitch [expr {2.0 * ($half + 0.145)}] gate $gate_offset \
        bw [expr {[lindex $bb 2] - [lindex $bb 0]}] \
        bh [expr {[lindex $bb 3] - [lindex $bb 1]}]]
}

proc place_unit {dev name cx cy} {
    set x [expr {$cx - [dict get $dev bw] / 2.0}]
    set y [expr {$cy - [dict get $dev bh] / 2.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $dev def]
    identify $name
}

# draw a tap strip with its contacts, kind p (substrate) or n (well)
proc tap_strip {x1 y1 x2 y2 kind} {
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach layer [list $tap li m1] {rect $layer $x1 $y1 $x2 $y2}
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        set c [list [expr {$x1 + 0.5}] [expr {$cy - 0.085}] [expr {$x2 - 0.5}] [expr {$cy + 0.085}]]
    } else {
        set c [list [expr {$cx - 0.085}] [expr {$y1 + 0.5}] [expr {$cx + 0.085}] [expr {$y2 - 0.5}]]
    }
    rect $contact {*}$c
    rect mcon {*}$c
}

# draw a tap ring of width ring_w by its outer edges, with a well under an n ring
proc ring {x1 y1 x2 y2 {kind p}} {
    global ring_w
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    }
    tap_strip $x1 $y1 $x2 [expr {$y1 + $ring_w}] $kind
    tap_strip $x1 [expr {$y2 - $ring_w}] $x2 $y2 $kind
    tap_strip $x1 $y1 [expr {$x1 + $ring_w}] $y2 $kind
    tap_strip [expr {$x2 - $ring_w}] $y1 $x2 $y2 $kind
}

# print the top cell's size and write it as build/layout/CELL.gds
proc write_gds {cell out_dir} {
    select top cell
    set bb [lmap v [box values] {magic::i2u $v}]
    puts [format "%s: %.2f x %.2f um" $cell [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    file mkdir $out_dir
    gds write $out_dir/$cell.gds
}
