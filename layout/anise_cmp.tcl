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
    set hy    [expr {$w / 2.0 + $ring}]
    box [cmp_um $x0] [cmp_um $y0] [cmp_um $x0] [cmp_um $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 {*}$args
    return [dict create cx [expr {$x0 + $hx}] cy [expr {$y0 + $hy}] hx $hx hy $hy \
        w $w l $l gate $gate]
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

proc draw_anise_cmp {} {
    set here [pwd]
    file mkdir build/layout
    cd build/layout
    file delete -force anise_cmp.mag
    load anise_cmp
    units microns
    snap internal
    box 0 0 0 0

    # Floorplan
    set width        44.0
    set rail         2.0
    set mirror_y     1.9
    set pair_y       9.3
    set source_y     16.4
    set track_mirror 5.2
    set track_stage1 6.0
    set track_out    6.8
    set track_rdyn   7.6
    set track_rdy    8.4
    set track_inm    14.8
    set track_inp    15.6
    set port_vbp     8.5
    set port_inp     13.9
    set port_inm     19.0
    set port_vbn     24.5
    set port_out     31.0

    # Mirror row, common-centroid with end dummies
    set names {DN0 M3A M4A M4B M3B DN1}
    set x 1.0
    foreach name $names {
        set mirror($name) [cmp_device $name nfet_01v8 1 4 $x $mirror_y \
            viagb [cmp_alternate $name $names]]
        set x [expr {$x + 5.43}]
    }
    set mirror_end $x
    cmp_dummy $mirror(DN0)
    cmp_dummy $mirror(DN1)
    cmp_tie $mirror(M3A) -1
    cmp_tie $mirror(M4A) -1
    cmp_tie $mirror(M4B) 1
    cmp_tie $mirror(M3B) 1
    cmp_gate_bus $mirror(M3A) $mirror(M3B)
    cmp_bridge $mirror(M4A) 1
    cmp_bridge $mirror(M4B) -1

    # Output and enable devices
    set output(M5)  [cmp_device M5  nfet_01v8 0.5  1   34.5 $mirror_y viagb 100]
    set output(M9)  [cmp_device M9  nfet_01v8 0.42 1   37.8 $mirror_y viagb 100]
    set output(M11) [cmp_device M11 nfet_01v8 0.42 0.5 41.4 $mirror_y viagb 100]
    foreach name {M5 M9 M11} {
        cmp_tie $output($name) -1
    }
    cmp_ring_bar $mirror_y 1.0 43.33

    # Input pair, ABBA in the tail well with end dummies
    set names {DP0 M1A M2A M2B M1B DP1}
    set x 1.0
    foreach name $names {
        set pair($name) [cmp_device $name pfet_01v8_lvt 3 4 $x $pair_y \
            viagt [cmp_alternate $name $names]]
        set x [expr {$x + 5.43}]
    }
    cmp_dummy $pair(DP0)
    cmp_dummy $pair(DP1)
    cmp_tie $pair(M1A) -1
    cmp_tie $pair(M2A) -1
    cmp_tie $pair(M2B) 1
    cmp_tie $pair(M1B) 1
    set tail_y [expr {[cmp_get $pair(DP0) cy] + [cmp_get $pair(DP0) hy]}]
    cmp_ring_bar $tail_y 1.0 $mirror_end

    # Tail and output current sources, then the RDY inverter pull-up
    set names {M7A M7B M7C M7D M6A M6B}
    set x 1.0
    foreach name $names {
        set source($name) [cmp_device $name pfet_01v8 1 4 $x $source_y \
            viagt [cmp_alternate $name $names]]
        cmp_tie $source($name) -1
        set x [expr {$x + 5.43}]
    }
    cmp_gate_bus $source(M7A) $source(M6B)
    set supply_y [expr {[cmp_get $source(M7A) cy] + [cmp_get $source(M7A) hy]}]
    cmp_ring_bar $supply_y 1.0 $x
    set height [expr {$supply_y - 0.16 + $rail}]

    # Abutting rings of two heights leave a partial tap overlap, so the
    # pull-up stands 1 um apart in a filled well, tied up to the rail.
    set output(M8) [cmp_device M8 pfet_01v8 0.42 1 [expr {$x + 1.0}] $source_y viagt 100]
    cmp_tie $output(M8) -1
    set top [expr {[cmp_get $output(M8) cy] + [cmp_get $output(M8) hy]}]
    cmp_rect nwell $x [expr {$source_y - 0.265}] [expr {$x + 1.0}] [expr {$top + 0.265}]
    cmp_rect metal1 [expr {$x + 1.0}] [expr {$top - 0.115}] \
        [expr {$x + 1.0 + 2 * [cmp_get $output(M8) hx]}] [expr {$height - $rail}]

    # Supply rails
    cmp_rect metal1 0 0 $width $rail
    cmp_rect metal1 0 [expr {$height - $rail}] $width $height

    # mirror
    set x [cmp_get $mirror(M4A) cx]
    cmp_rect metal1 [expr {$x - 0.16}] [cmp_gate $mirror(M4A) 1] [expr {$x + 0.16}] $track_mirror
    set xs [list $x]
    foreach name {M2A M2B} {
        set x [cmp_strip $pair($name) [expr {$name eq "M2A" ? 1 : -1}]]
        cmp_drop $x [cmp_get $pair($name) cy] $track_mirror
        lappend xs $x
    }
    cmp_track $track_mirror [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

    # stage1, one run from each pair drain down to its mirror drain
    foreach {upper lower side} {M1A M3A 1 M1B M3B -1} {
        set x [cmp_strip $pair($upper) $side]
        set y [cmp_get $mirror($lower) cy]
        cmp_via1 $x $y
        cmp_drop $x [cmp_get $pair($upper) cy] $y
        cmp_via1 $x $track_stage1
    }
    set x_m5 [cmp_get $output(M5) cx]
    cmp_drop $x_m5 [cmp_gate $output(M5) 1] $track_stage1
    cmp_track $track_stage1 [cmp_strip $pair(M1A) 1] $x_m5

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

    # OUT
    set xs [list $port_out]
    foreach name {M6A M6B} {
        set x [cmp_strip $source($name) 1]
        cmp_drop $x [cmp_get $source($name) cy] $track_out
        lappend xs $x
    }
    foreach name {M5 M11} {
        set x [cmp_strip $output($name) 1]
        cmp_drop $x [cmp_get $output($name) cy] $track_out
        lappend xs $x
    }
    cmp_via1 $port_out $track_out
    cmp_vwire $port_out $track_out $height 0.5
    cmp_track $track_out [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

    # rdy_n
    set xs {}
    foreach name {M8 M9} {
        set x [cmp_strip $output($name) 1]
        cmp_drop $x [cmp_get $output($name) cy] $track_rdyn
        lappend xs $x
    }
    set x [cmp_gate_reach $output(M11) -1]
    cmp_drop $x [cmp_gate $output(M11) 1] $track_rdyn
    lappend xs $x
    cmp_track $track_rdyn [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

    # RDY, one stub down past the pull-up gate to the pull-down gate
    set port_rdy [cmp_get $output(M8) cx]
    cmp_via1 $port_rdy [cmp_gate $output(M8) 1]
    cmp_via1 $port_rdy $track_rdy
    cmp_vwire $port_rdy $track_rdy $height 0.5
    set x [cmp_get $output(M9) cx]
    cmp_drop $x [cmp_gate $output(M9) 1] $track_rdy
    cmp_track $track_rdy $port_rdy $x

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
    cd $here
}
