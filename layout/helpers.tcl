# ----------------------------------------------------------------------------
# helpers.tcl: drawing helpers shared by the row-built blocks (vref, cmp)
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Drawing into build/layout
# ----------------------------------------------------------------------------

# Runs a block's drawing procedure in build/layout and returns to the
# caller's folder and units, also after an error.
proc lay_draw {procedure} {
    set here  [pwd]
    set units [lindex [units] 0]
    set snap  [snap list]
    file mkdir build/layout
    cd build/layout
    try {
        $procedure
    } finally {
        cd $here
        units $units
        snap $snap
    }
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc lay_um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc lay_rect {layer x1 y1 x2 y2} {
    box [lay_um [expr {min($x1, $x2)}]] [lay_um [expr {min($y1, $y2)}]] \
        [lay_um [expr {max($x1, $x2)}]] [lay_um [expr {max($y1, $y2)}]]
    paint $layer
}

# Pads first, so that the cut is painted last and keeps both metals.
proc lay_via1 {x y} {
    lay_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lay_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lay_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lay_vwire {x y1 y2 {width 0.32}} {
    lay_rect metal2 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc lay_track {y x1 x2} {
    lay_rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] \
        [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

# Strip via, then a metal2 run to a metal1 track
proc lay_drop {x y track} {
    lay_via1 $x $y
    lay_vwire $x $y $track
    lay_via1 $x $track
}

# ----------------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------------

# Places a generator device with its guard ring centre line at x0, y0 and
# returns its geometry. Offsets are those of the kit generator for nf 1.
proc lay_device {name model w l x0 y0 args} {
    set type  [string index $model 0]
    set ring  [expr {$type eq "n" ? 0.785 : 0.830}]
    set gate  [expr {$type eq "n" ? 0.160 : 0.205}]
    set hx    [expr {$l / 2.0 + 0.715}]
    set below [expr {$w / 2.0 + $ring}]
    set above $below
    if {[dict exists $args botc] && [dict get $args botc] == 0} {
        # without the lower gate contact
        set below [expr {$w / 2.0 + 0.475}]
        set above [expr {$w / 2.0 + ($type eq "n" ? 0.785 : 0.835)}]
    }
    box [lay_um $x0] [lay_um $y0] [lay_um $x0] [lay_um $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 {*}$args
    return [dict create cx [expr {$x0 + $hx}] cy [expr {$y0 + $below}] hx $hx \
        top [expr {$y0 + $below + $above}] w $w l $l gate $gate]
}

proc lay_get {device key} {
    return [dict get $device $key]
}

# Centre x of the source/drain strip on one side (-1 left, 1 right)
proc lay_strip {device side} {
    return [expr {[lay_get $device cx] + $side * ([lay_get $device l] / 2.0 + 0.145)}]
}

# Centre y of the gate contact bar (1 top, -1 bottom)
proc lay_gate {device {side 1}} {
    set offset [expr {[lay_get $device w] / 2.0 + [lay_get $device gate] + 0.115}]
    return [expr {[lay_get $device cy] + $side * $offset}]
}

# Local interconnect from a strip to the guard ring
proc lay_tie {device side} {
    set cx [lay_get $device cx]
    set cy [lay_get $device cy]
    set half [expr {min([lay_get $device w] / 2.0, 0.25)}]
    set inner [expr {$cx + $side * ([lay_get $device l] / 2.0 + 0.06)}]
    set outer [expr {$cx + $side * [lay_get $device hx]}]
    lay_rect locali $inner [expr {$cy - $half}] $outer [expr {$cy + $half}]
}

# Metal1 from the top of a strip to the top gate bar
proc lay_bridge {device side} {
    set cx [lay_get $device cx]
    set cy [lay_get $device cy]
    set l2 [expr {[lay_get $device l] / 2.0}]
    set top [expr {$cy + [lay_get $device w] / 2.0 + [lay_get $device gate] + 0.23}]
    set inner [expr {$cx + $side * ($l2 - 0.3)}]
    set outer [expr {$cx + $side * ($l2 + 0.26)}]
    lay_rect metal1 $inner [expr {$cy + [lay_get $device w] / 2.0 - 0.3}] $outer $top
}

# Metal1 joining the top gate bars of two devices in one row
proc lay_gate_bus {first last} {
    set y [lay_gate $first 1]
    set x1 [expr {[lay_get $first cx] - [lay_get $first l] / 2.0 + 0.02}]
    set x2 [expr {[lay_get $last cx] + [lay_get $last l] / 2.0 - 0.02}]
    lay_rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Ring contacts on every other unit only, since the generator's contacts of
# two abutted units end 0.17 um apart, under the mcon spacing.
proc lay_alternate {name names} {
    return [expr {[lsearch $names $name] % 2 == 0 ? 100 : 0}]
}

# Metal1 along a guard ring bar, joining the contacted units
proc lay_ring_bar {y x1 x2} {
    lay_rect metal1 [expr {$x1 - 0.085}] [expr {$y - 0.115}] [expr {$x2 + 0.085}] [expr {$y + 0.115}]
}

proc lay_dummy {device} {
    lay_tie $device -1
    lay_tie $device 1
    lay_bridge $device -1
}

# Metal1 from the top gate bar out past the guard ring, for a via clear of
# the strips of a short device; returns the x of that via
proc lay_gate_reach {device side} {
    set y [lay_gate $device 1]
    set x [expr {[lay_get $device cx] + $side * ([lay_get $device hx] + 0.6)}]
    lay_rect metal1 [lay_get $device cx] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    return $x
}

# Comparator ports: supply rails, then met2 stubs at the top edge in the
# schematic's port order
proc lay_comparator_ports {width height rail stubs} {
    foreach {name layer x1 y1 x2 y2} [list \
        VSS    metal1 0 0 $width $rail \
        VSTORE metal1 0 [expr {$height - $rail}] $width $height] {
        box [lay_um $x1] [lay_um $y1] [lay_um $x2] [lay_um $y2]
        label $name c $layer
        port make
    }
    foreach {name x} $stubs {
        box [lay_um [expr {$x - 0.25}]] [lay_um [expr {$height - 0.5}]] \
            [lay_um [expr {$x + 0.25}]] [lay_um $height]
        label $name c metal2
        port make
    }
}

# Mirror row: M4A M3A M3B M4B common-centroid between two end dummies, with
# their ring ties, gate bus and diode bridges; fills the array and returns
# the x past the last unit
proc lay_mirror_row {arrayname w l x y pitch} {
    upvar $arrayname mirror
    set names {DN0 M4A M3A M3B M4B DN1}
    foreach name $names {
        set mirror($name) [lay_device $name nfet_01v8 $w $l $x $y \
            viagb [lay_alternate $name $names]]
        set x [expr {$x + $pitch}]
    }
    lay_dummy $mirror(DN0)
    lay_dummy $mirror(DN1)
    lay_tie $mirror(M4A) -1
    lay_tie $mirror(M3A) -1
    lay_tie $mirror(M3B) 1
    lay_tie $mirror(M4B) 1
    lay_gate_bus $mirror(M4A) $mirror(M4B)
    lay_bridge $mirror(M4A) 1
    lay_bridge $mirror(M4B) -1
    return $x
}
