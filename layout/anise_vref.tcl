# ----------------------------------------------------------------------------
# anise_vref.tcl: voltage reference layout
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc vref_um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc vref_rect {layer x1 y1 x2 y2} {
    box [vref_um [expr {min($x1, $x2)}]] [vref_um [expr {min($y1, $y2)}]] \
        [vref_um [expr {max($x1, $x2)}]] [vref_um [expr {max($y1, $y2)}]]
    paint $layer
}

# Pads first, so that the cut is painted last and keeps both metals.
proc vref_via1 {x y} {
    vref_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    vref_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    vref_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vref_vwire {x y1 y2 {width 0.32}} {
    vref_rect metal2 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc vref_track {y x1 x2} {
    vref_rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] \
        [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

# Strip via, then a metal2 run to a metal1 track
proc vref_drop {x y track} {
    vref_via1 $x $y
    vref_vwire $x $y $track
    vref_via1 $x $track
}

# ----------------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------------

# Places a generator device with its guard ring centre line at x0, y0 and
# returns its geometry. Gates are contacted on top only, which keeps the
# lower poly bars off the slow bias nodes. Offsets are those of the kit
# generator for nf 1.
proc vref_device {name model w l x0 y0 args} {
    set type  [string index $model 0]
    set gate  [expr {$type eq "n" ? 0.160 : 0.205}]
    set hx    [expr {$l / 2.0 + 0.715}]
    set below [expr {$w / 2.0 + 0.475}]
    set above [expr {$w / 2.0 + ($type eq "n" ? 0.785 : 0.835)}]
    box [vref_um $x0] [vref_um $y0] [vref_um $x0] [vref_um $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 botc 0 {*}$args
    return [dict create cx [expr {$x0 + $hx}] cy [expr {$y0 + $below}] hx $hx \
        top [expr {$y0 + $below + $above}] w $w l $l gate $gate]
}

proc vref_get {device key} {
    return [dict get $device $key]
}

# Centre x of the source/drain strip on one side (-1 left, 1 right)
proc vref_strip {device side} {
    return [expr {[vref_get $device cx] + $side * ([vref_get $device l] / 2.0 + 0.145)}]
}

# Centre y of the gate contact bar
proc vref_gate {device} {
    return [expr {[vref_get $device cy] + [vref_get $device w] / 2.0 + [vref_get $device gate] + 0.115}]
}

# Local interconnect from a strip to the guard ring
proc vref_tie {device side} {
    set cx [vref_get $device cx]
    set cy [vref_get $device cy]
    set half [expr {min([vref_get $device w] / 2.0, 0.25)}]
    set inner [expr {$cx + $side * ([vref_get $device l] / 2.0 + 0.06)}]
    set outer [expr {$cx + $side * [vref_get $device hx]}]
    vref_rect locali $inner [expr {$cy - $half}] $outer [expr {$cy + $half}]
}

# Metal1 from the top of a strip to the top gate bar
proc vref_bridge {device side} {
    set cx [vref_get $device cx]
    set cy [vref_get $device cy]
    set l2 [expr {[vref_get $device l] / 2.0}]
    set top [expr {$cy + [vref_get $device w] / 2.0 + [vref_get $device gate] + 0.23}]
    set inner [expr {$cx + $side * ($l2 - 0.3)}]
    set outer [expr {$cx + $side * ($l2 + 0.26)}]
    vref_rect metal1 $inner [expr {$cy + [vref_get $device w] / 2.0 - 0.3}] $outer $top
}

# Metal1 joining the top gate bars of two devices in one row
proc vref_gate_bus {first last} {
    set y [vref_gate $first]
    set x1 [expr {[vref_get $first cx] - [vref_get $first l] / 2.0 + 0.02}]
    set x2 [expr {[vref_get $last cx] + [vref_get $last l] / 2.0 - 0.02}]
    vref_rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Ring contacts on every other unit only, since the generator's contacts of
# two abutted units end 0.17 um apart, under the mcon spacing.
proc vref_alternate {name names} {
    return [expr {[lsearch $names $name] % 2 == 0 ? 100 : 0}]
}

# Metal1 along a guard ring bar, joining the contacted units
proc vref_ring_bar {y x1 x2} {
    vref_rect metal1 [expr {$x1 - 0.085}] [expr {$y - 0.115}] [expr {$x2 + 0.085}] [expr {$y + 0.115}]
}

proc vref_dummy {device} {
    vref_tie $device -1
    vref_tie $device 1
    vref_bridge $device -1
}

# ----------------------------------------------------------------------------
# anise_vref
# ----------------------------------------------------------------------------

# Draws into build/layout and returns to the caller's folder and units,
# also after an error.
proc draw_anise_vref {} {
    set here  [pwd]
    set units [lindex [units] 0]
    set snap  [snap list]
    file mkdir build/layout
    cd build/layout
    try {
        vref_layout
    } finally {
        cd $here
        units $units
        snap $snap
    }
}

proc vref_layout {} {
    file delete -force anise_vref.mag
    load anise_vref
    units microns
    snap internal
    box 0 0 0 0

    # Floorplan
    set width     76.0
    set height    21.8
    set rail      2.0
    set sink_y    1.9
    set upper_y   8.0
    set pmos_y    12.5
    set track_vg1 5.6
    set track_mid 6.4
    set track_ref 7.2
    set track_c2  16.8
    set track_c4  17.6
    set track_vg3 18.4
    set track_vg5 19.2

    # Sink row, common-centroid with end dummies
    set sink_w 1.7
    set sink_l 6.8
    set pitch [expr {$sink_l + 1.43}]
    set names {DA0 M1A MS2A MS2B MS4 MS2C MS2D M1B DA1}
    set x 1.0
    foreach name $names {
        set sink($name) [vref_device $name nfet_01v8 $sink_w $sink_l $x $sink_y \
            viagb [vref_alternate $name $names]]
        set x [expr {$x + $pitch}]
    }
    vref_ring_bar $sink_y 1.0 $x
    vref_dummy $sink(DA0)
    vref_dummy $sink(DA1)
    foreach name [lrange $names 1 end-1] {
        vref_tie $sink($name) -1
    }
    vref_gate_bus $sink(M1A) $sink(M1B)
    vref_bridge $sink(M1A) 1
    vref_bridge $sink(M1B) 1

    # Delta-VGS row, one pair with end dummies
    set delta_w 1.4
    set delta_l 11.2
    set pitch [expr {$delta_l + 1.43}]
    set x 1.0
    foreach name {DB0 M3 M5 DB1} {
        set delta($name) [vref_device $name nfet_01v8_lvt $delta_w $delta_l $x $upper_y \
            viagb [vref_alternate $name {DB0 M3 M5 DB1}]]
        set x [expr {$x + $pitch}]
    }
    vref_dummy $delta(DB0)
    vref_dummy $delta(DB1)
    vref_bridge $delta(M3) 1
    vref_bridge $delta(M5) 1

    # Follower pair with end dummies, then the cascodes
    set follow_w 6.6
    set follow_l 2.5
    set pitch [expr {$follow_l + 1.43}]
    # The source strip of M2 stands over the drain strip of MS2D, so one
    # run serves both.
    set mid_x [vref_strip $sink(MS2D) 1]
    set x [expr {$mid_x - $pitch - 0.57}]
    foreach name {DC0 M2 M4 DC1} {
        set follow($name) [vref_device $name nfet_01v8 $follow_w $follow_l $x $upper_y \
            viagb [vref_alternate $name {DC0 M2 M4 DC1}]]
        set x [expr {$x + $pitch}]
    }
    vref_dummy $follow(DC0)
    vref_dummy $follow(DC1)
    set cascode_x [expr {$x + 1.5}]
    set cascode(MC2) [vref_device MC2 nfet_01v8_lvt 5 0.5 $cascode_x $upper_y viagb 100]
    set cascode(MC4) [vref_device MC4 nfet_01v8_lvt 5 0.5 [expr {$cascode_x + 1.93}] $upper_y]

    # Bias mirror
    set mirror(MP1) [vref_device MP1 pfet_01v8 1 4 1.0 $pmos_y viagt 100]
    set mirror(MP5) [vref_device MP5 pfet_01v8 1 4 [expr {1.0 + 5.43}] $pmos_y]
    set ring_top [vref_get $mirror(MP1) top]
    vref_ring_bar $ring_top 1.0 [expr {1.0 + 2 * 5.43}]
    vref_tie $mirror(MP1) -1
    vref_tie $mirror(MP5) -1
    vref_gate_bus $mirror(MP1) $mirror(MP5)

    # Supply rails
    vref_rect metal1 0 0 $width $rail
    vref_rect metal1 0 [expr {$height - $rail}] $width $height

    # Substrate ties of the upper rows
    set ring_y $upper_y
    vref_ring_bar $ring_y 1.0 [expr {[vref_get $cascode(MC4) cx] + [vref_get $cascode(MC4) hx]}]
    foreach x [list [vref_get $sink(DA0) cx] [vref_get $sink(DA1) cx]] {
        vref_via1 $x $ring_y
        vref_vwire $x 1.0 $ring_y
        vref_via1 $x 1.0
    }

    # VG1
    set x [vref_get $sink(MS4) cx]
    vref_rect metal1 [expr {$x - 0.16}] [vref_gate $sink(MS4)] [expr {$x + 0.16}] $track_vg1
    set x_m3 [vref_strip $delta(M3) -1]
    vref_drop $x_m3 [vref_get $delta(M3) cy] $track_vg1
    vref_track $track_vg1 $x_m3 $x

    # MID
    set xs {}
    foreach name {MS2A MS2B MS2C MS2D} {
        set x [vref_strip $sink($name) 1]
        vref_drop $x [vref_get $sink($name) cy] $track_mid
        lappend xs $x
    }
    set x [vref_strip $delta(M5) -1]
    vref_drop $x [vref_get $delta(M5) cy] $track_mid
    lappend xs $x
    set x [vref_strip $follow(M2) -1]
    vref_drop $x [vref_get $follow(M2) cy] $track_mid
    lappend xs $x
    vref_track $track_mid [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

    # VREF
    set x_ms4 [vref_strip $sink(MS4) 1]
    vref_drop $x_ms4 [vref_get $sink(MS4) cy] $track_ref
    set x_m4 [vref_strip $follow(M4) -1]
    vref_drop $x_m4 [vref_get $follow(M4) cy] $track_ref
    set x_port [expr {[vref_get $delta(DB1) cx] + [vref_get $delta(DB1) hx] + 1.0}]
    vref_via1 $x_port $track_ref
    vref_vwire $x_port $track_ref $height 0.5
    vref_track $track_ref $x_ms4 $x_m4

    # VG3 and VG5
    set gate_x2 [expr {[vref_get $cascode(MC2) cx] - 1.6}]
    set gate_x4 [expr {[vref_get $cascode(MC4) cx] + 1.6}]
    foreach {device side} [list $cascode(MC2) -1 $cascode(MC4) 1] {
        set y [vref_gate $device]
        set x [expr {[vref_get $device cx] + $side * 1.6}]
        vref_rect metal1 [vref_get $device cx] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    }
    set vg3 {}
    set vg5 {}
    foreach {device net} [list $delta(M3) vg3 $delta(M5) vg5 $mirror(MP1) vg3 $mirror(MP5) vg5] {
        set x [vref_strip $device 1]
        vref_drop $x [vref_get $device cy] [set track_$net]
        lappend $net $x
    }
    foreach {x y net} [list \
        [vref_get $follow(M2) cx] [vref_gate $follow(M2)] vg3 \
        [vref_get $follow(M4) cx] [vref_gate $follow(M4)] vg5 \
        $gate_x2 [vref_gate $cascode(MC2)] vg3 \
        $gate_x4 [vref_gate $cascode(MC4)] vg5] {
        vref_drop $x $y [set track_$net]
        lappend $net $x
    }
    vref_track $track_vg3 [tcl::mathfunc::min {*}$vg3] [tcl::mathfunc::max {*}$vg3]
    vref_track $track_vg5 [tcl::mathfunc::min {*}$vg5] [tcl::mathfunc::max {*}$vg5]

    # CAS2 and CAS4
    foreach {drain source track} [list $follow(M2) $cascode(MC2) $track_c2 \
        $follow(M4) $cascode(MC4) $track_c4] {
        set x1 [vref_strip $drain 1]
        set x2 [vref_strip $source -1]
        vref_drop $x1 [vref_get $drain cy] $track
        vref_drop $x2 [vref_get $source cy] $track
        vref_track $track $x1 $x2
    }

    # VSTORE
    foreach device [list $cascode(MC2) $cascode(MC4)] {
        set x [vref_strip $device 1]
        vref_drop $x [vref_get $device cy] [expr {$height - 1.0}]
    }
    vref_drop 1.6 $ring_top [expr {$height - 1.0}]

    # VBP
    set x [vref_get $mirror(MP1) cx]
    set y [vref_gate $mirror(MP1)]
    vref_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.115}] [expr {$x + 0.16}] [expr {$y + 0.205}]
    vref_via1 $x [expr {$y + 0.045}]
    vref_vwire $x [expr {$y + 0.045}] $height 0.5

    # Labels
    foreach {name layer x1 y1 x2 y2} [list \
        VSS    metal1 0 0 $width $rail \
        VSTORE metal1 0 [expr {$height - $rail}] $width $height \
        VBP    metal2 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height \
        VREF   metal2 [expr {$x_port - 0.25}] [expr {$height - 0.5}] [expr {$x_port + 0.25}] $height] {
        box [vref_um $x1] [vref_um $y1] [vref_um $x2] [vref_um $y2]
        label $name c $layer
        port make
    }

    select top cell
    save anise_vref
    writeall force
}
