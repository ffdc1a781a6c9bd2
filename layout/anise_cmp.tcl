# ----------------------------------------------------------------------------
# anise_cmp.tcl: comparator layout
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc cmp_um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc cmp_rect {layer x1 y1 x2 y2} {
    box [cmp_um [expr {min($x1, $x2)}]] [cmp_um [expr {min($y1, $y2)}]] \
        [cmp_um [expr {max($x1, $x2)}]] [cmp_um [expr {max($y1, $y2)}]]
    paint $layer
}

# Pads first, so that the cut is painted last and keeps both metals.
proc cmp_via1 {x y} {
    cmp_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    cmp_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    cmp_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cmp_vwire {x y1 y2 {width 0.32}} {
    cmp_rect metal2 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc cmp_track {y x1 x2} {
    cmp_rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] \
        [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

# Strip via, then a metal2 run to a metal1 track
proc cmp_drop {x y track} {
    cmp_via1 $x $y
    cmp_vwire $x $y $track
    cmp_via1 $x $track
}

# ----------------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------------

# Places a generator device with its guard ring centre line at x0, y0 and
# returns its geometry. Offsets are those of the kit generator for nf 1.
proc cmp_device {name model w l x0 y0 args} {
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
    box [cmp_um $x0] [cmp_um $y0] [cmp_um $x0] [cmp_um $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 {*}$args
    return [dict create cx [expr {$x0 + $hx}] cy [expr {$y0 + $below}] hx $hx \
        top [expr {$y0 + $below + $above}] w $w l $l gate $gate]
}

proc cmp_get {device key} {
    return [dict get $device $key]
}

# Centre x of the source/drain strip on one side (-1 left, 1 right)
proc cmp_strip {device side} {
    return [expr {[cmp_get $device cx] + $side * ([cmp_get $device l] / 2.0 + 0.145)}]
}

# Centre y of the gate contact bar (1 top, -1 bottom)
proc cmp_gate {device side} {
    set offset [expr {[cmp_get $device w] / 2.0 + [cmp_get $device gate] + 0.115}]
    return [expr {[cmp_get $device cy] + $side * $offset}]
}

# Local interconnect from a strip to the guard ring
proc cmp_tie {device side} {
    set cx [cmp_get $device cx]
    set cy [cmp_get $device cy]
    set half [expr {min([cmp_get $device w] / 2.0, 0.25)}]
    set inner [expr {$cx + $side * ([cmp_get $device l] / 2.0 + 0.06)}]
    set outer [expr {$cx + $side * [cmp_get $device hx]}]
    cmp_rect locali $inner [expr {$cy - $half}] $outer [expr {$cy + $half}]
}

# Metal1 from the top of a strip to the top gate bar
proc cmp_bridge {device side} {
    set cx [cmp_get $device cx]
    set cy [cmp_get $device cy]
    set l2 [expr {[cmp_get $device l] / 2.0}]
    set top [expr {$cy + [cmp_get $device w] / 2.0 + [cmp_get $device gate] + 0.23}]
    set inner [expr {$cx + $side * ($l2 - 0.3)}]
    set outer [expr {$cx + $side * ($l2 + 0.26)}]
    cmp_rect metal1 $inner [expr {$cy + [cmp_get $device w] / 2.0 - 0.3}] $outer $top
}

# Metal1 joining the top gate bars of two devices in one row
proc cmp_gate_bus {first last} {
    set y [cmp_gate $first 1]
    set x1 [expr {[cmp_get $first cx] - [cmp_get $first l] / 2.0 + 0.02}]
    set x2 [expr {[cmp_get $last cx] + [cmp_get $last l] / 2.0 - 0.02}]
    cmp_rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Ring contacts on every other unit only, since the generator's contacts of
# two abutted units end 0.17 um apart, under the mcon spacing.
proc cmp_alternate {name names} {
    return [expr {[lsearch $names $name] % 2 == 0 ? 100 : 0}]
}

# Metal1 along a guard ring bar, joining the contacted units
proc cmp_ring_bar {y x1 x2} {
    cmp_rect metal1 [expr {$x1 - 0.085}] [expr {$y - 0.115}] [expr {$x2 + 0.085}] [expr {$y + 0.115}]
}

proc cmp_dummy {device} {
    cmp_tie $device -1
    cmp_tie $device 1
    cmp_bridge $device -1
}

# Metal1 from the top gate bar out past the guard ring, for a via clear of
# the strips of a short device; returns the x of that via
proc cmp_gate_reach {device side} {
    set y [cmp_gate $device 1]
    set x [expr {[cmp_get $device cx] + $side * ([cmp_get $device hx] + 0.6)}]
    cmp_rect metal1 [cmp_get $device cx] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    return $x
}

# ----------------------------------------------------------------------------
# anise_cmp
# ----------------------------------------------------------------------------

# Draws into build/layout and returns to the caller's folder and units,
# also after an error.
proc draw_anise_cmp {} {
    set here  [pwd]
    set units [lindex [units] 0]
    set snap  [snap list]
    file mkdir build/layout
    cd build/layout
    try {
        cmp_layout
    } finally {
        cd $here
        units $units
        snap $snap
    }
}

proc cmp_layout {} {
    file delete -force anise_cmp.mag
    load anise_cmp
    units microns
    snap internal
    box 0 0 0 0

    # Floorplan
    set width         40.5
    set rail          2.0
    set mirror_y      1.9
    set stage2_y      5.3
    set pair_y        6.3
    set source_y      13.4
    set track_rdyn    6.0
    set track_inm     11.8
    set track_out     11.8
    set track_inp     12.6
    set port_vbp      8.5
    set port_inm      13.5
    set port_inp      18.4
    set port_vbn      24.6
    set port_out      31.0

    # Mirror row, common-centroid with end dummies
    set names {DN0 M4A M3A M3B M4B DN1}
    set x 1.0
    foreach name $names {
        set mirror($name) [cmp_device $name nfet_01v8 1 4 $x $mirror_y \
            viagb [cmp_alternate $name $names]]
        set x [expr {$x + 5.43}]
    }
    set row_end $x
    cmp_dummy $mirror(DN0)
    cmp_dummy $mirror(DN1)
    cmp_tie $mirror(M4A) -1
    cmp_tie $mirror(M3A) -1
    cmp_tie $mirror(M3B) 1
    cmp_tie $mirror(M4B) 1
    cmp_gate_bus $mirror(M4A) $mirror(M4B)
    cmp_bridge $mirror(M4A) 1
    cmp_bridge $mirror(M4B) -1

    # Enable devices, the pull-down under its pull-up
    set output(M9)  [cmp_device M9  nfet_01v8 0.42 1   [expr {$row_end + 1.0}] $mirror_y viagb 100]
    set output(M11) [cmp_device M11 nfet_01v8 0.42 0.5 [expr {$row_end + 4.42}] $mirror_y viagb 100]
    cmp_tie $output(M9) -1
    cmp_tie $output(M11) -1
    cmp_ring_bar $mirror_y 1.0 [expr {[cmp_get $output(M11) cx] + [cmp_get $output(M11) hx]}]

    # Second stage
    # Ringless on the centre line between mirror and pair, so that the
    # first-stage node is one short run; its source reaches the mirror ring.
    set center [expr {1.0 + 3 * 5.43}]
    box [cmp_um [expr {$center - 0.79}]] [cmp_um [expr {$stage2_y - 0.38}]] \
        [cmp_um [expr {$center - 0.79}]] [cmp_um [expr {$stage2_y - 0.38}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M5 w 0.5 l 1 nf 1 guard 0 botc 0
    set output(M5) [dict create cx $center cy $stage2_y w 0.5 l 1 gate 0.16 hx 0.79]
    set x [cmp_strip $output(M5) -1]
    set ring_top [cmp_get $mirror(DN0) top]
    cmp_rect locali [expr {$x - 0.085}] $ring_top [expr {$x + 0.085}] $stage2_y

    # Input pair, ABBA in the tail well with end dummies
    set names {DP0 M2A M1A M1B M2B DP1}
    set x 1.0
    foreach name $names {
        set pair($name) [cmp_device $name pfet_01v8_lvt 3 4 $x $pair_y \
            botc 0 viagt [cmp_alternate $name $names] \
            viagb [expr {$name in {M1B DP1} ? 100 : 0}]]
        set x [expr {$x + 5.43}]
    }
    cmp_dummy $pair(DP0)
    cmp_dummy $pair(DP1)
    cmp_tie $pair(M2A) -1
    cmp_tie $pair(M1A) -1
    cmp_tie $pair(M1B) 1
    cmp_tie $pair(M2B) 1
    set tail_y [cmp_get $pair(DP0) top]
    cmp_ring_bar $tail_y 1.0 $row_end

    # Tail metal along the lower ring shields the pair from the OUT run
    # beneath it: 0.1 fF from OUT to INP made the slow ramp chatter.
    cmp_ring_bar $pair_y [expr {$center + 0.5}] $row_end

    # Tail and output current sources
    set names {M7A M7B M7C M7D M6A M6B}
    set x 1.0
    foreach name $names {
        set source($name) [cmp_device $name pfet_01v8 1 4 $x $source_y \
            viagt [cmp_alternate $name $names]]
        cmp_tie $source($name) -1
        set x [expr {$x + 5.43}]
    }
    cmp_gate_bus $source(M7A) $source(M6B)
    set supply_y [cmp_get $source(M7A) top]
    cmp_ring_bar $supply_y 1.0 $x
    set height [expr {$supply_y - 0.16 + $rail}]

    # Abutting rings of two heights leave a partial tap overlap, so the
    # pull-up stands 1 um apart in a filled well, tied up to the rail.
    set output(M8) [cmp_device M8 pfet_01v8 0.42 1 [expr {$x + 1.0}] $source_y viagt 100]
    cmp_tie $output(M8) -1
    set top [cmp_get $output(M8) top]
    cmp_rect nwell $x [expr {$source_y - 0.265}] [expr {$x + 1.0}] [expr {$top + 0.265}]
    cmp_rect metal1 [expr {$x + 1.0}] [expr {$top - 0.115}] \
        [expr {$x + 1.0 + 2 * [cmp_get $output(M8) hx]}] [expr {$height - $rail}]

    # Supply rails
    cmp_rect metal1 0 0 $width $rail
    cmp_rect metal1 0 [expr {$height - $rail}] $width $height

    # stage1
    # The node holds only a few fF of its own, so its wiring shows directly
    # in the ramp lag; it is one run down the centre line, clear of OUT.
    set y_pair   [expr {[cmp_get $pair(M1A) cy] - 1.3}]
    set y_mirror [cmp_get $mirror(M3A) cy]
    foreach {device y} [list $pair(M1A) $y_pair $mirror(M3A) $y_mirror] {
        cmp_rect metal1 [expr {[cmp_strip $device 1] - 0.115}] [expr {$y - 0.16}] \
            [expr {$center + ($center - [cmp_strip $device 1]) + 0.115}] [expr {$y + 0.16}]
    }
    cmp_drop $center $y_pair $y_mirror
    cmp_via1 $center [cmp_gate $output(M5) 1]

    # mirror
    foreach {name side} {M2A 1 M2B -1} {
        set x [cmp_strip $pair($name) $side]
        cmp_drop $x [cmp_get $pair($name) cy] [expr {[cmp_get $mirror(M3A) cy] - 0.2}]
    }

    # tail
    foreach name {M7A M7B M7C M7D} {
        cmp_drop [cmp_strip $source($name) 1] [cmp_get $source($name) cy] $tail_y
    }

    # INP and INM
    foreach {name track} [list M1A $track_inp M1B $track_inp M2A $track_inm M2B $track_inm] {
        cmp_drop [cmp_get $pair($name) cx] [cmp_gate $pair($name) 1] $track
    }
    cmp_track $track_inp [cmp_get $pair(M1A) cx] [cmp_get $pair(M1B) cx]
    cmp_track $track_inm [cmp_get $pair(M2A) cx] [cmp_get $pair(M2B) cx]
    foreach {x track} [list $port_inp $track_inp $port_inm $track_inm] {
        cmp_via1 $x $track
        cmp_vwire $x $track $height 0.5
    }

    # OUT, the second-stage drain by a metal1 run under the pair
    set xs [list $port_out]
    foreach name {M6A M6B} {
        set x [cmp_strip $source($name) 1]
        cmp_drop $x [cmp_get $source($name) cy] $track_out
        lappend xs $x
    }
    set x [cmp_strip $output(M11) 1]
    cmp_drop $x [cmp_get $output(M11) cy] $track_out
    lappend xs $x
    cmp_track $track_out [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    cmp_rect metal1 [expr {[cmp_strip $output(M5) 1] - 0.115}] [expr {$stage2_y - 0.16}] \
        [expr {$port_out + 0.16}] [expr {$stage2_y + 0.16}]
    cmp_via1 $port_out $stage2_y
    cmp_via1 $port_out $track_out
    cmp_vwire $port_out $stage2_y $height 0.5

    # RDY, one stub through the pull-up gate down to the pull-down gate
    set port_rdy [cmp_get $output(M8) cx]
    cmp_via1 $port_rdy [cmp_gate $output(M8) 1]
    cmp_via1 $port_rdy [cmp_gate $output(M9) 1]
    cmp_vwire $port_rdy [cmp_gate $output(M9) 1] $height 0.5

    # rdy_n
    set x [cmp_strip $output(M8) 1]
    cmp_via1 $x [cmp_get $output(M8) cy]
    cmp_drop $x [cmp_get $output(M9) cy] [cmp_get $output(M8) cy]
    cmp_via1 $x $track_rdyn
    set reach [cmp_gate_reach $output(M11) -1]
    cmp_drop $reach [cmp_gate $output(M11) 1] $track_rdyn
    cmp_track $track_rdyn $x $reach

    # VBP
    cmp_via1 $port_vbp [cmp_gate $source(M7B) 1]
    cmp_vwire $port_vbp [cmp_gate $source(M7B) 1] $height 0.5

    # Labels
    foreach {name layer x1 y1 x2 y2} [list \
        VSS    metal1 0 0 $width $rail \
        VSTORE metal1 0 [expr {$height - $rail}] $width $height] {
        box [cmp_um $x1] [cmp_um $y1] [cmp_um $x2] [cmp_um $y2]
        label $name c $layer
        port make
    }
    cmp_vwire $port_vbn [expr {$height - 1.5}] $height 0.5
    foreach {name x} [list VBP $port_vbp VBN $port_vbn RDY $port_rdy INP $port_inp \
        INM $port_inm OUT $port_out] {
        box [cmp_um [expr {$x - 0.25}]] [cmp_um [expr {$height - 0.5}]] \
            [cmp_um [expr {$x + 0.25}]] [cmp_um $height]
        label $name c metal2
        port make
    }

    select top cell
    save anise_cmp
    writeall force
}
