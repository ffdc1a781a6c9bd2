# ----------------------------------------------------------------------------
# anise_vref.tcl: voltage reference layout
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# Every vref device has its gate contacted on top only, which keeps the
# lower poly bars off the slow bias nodes.
proc vref_device {name model w l x0 y0 args} {
    return [lay_device $name $model $w $l $x0 $y0 botc 0 {*}$args]
}

# ----------------------------------------------------------------------------
# anise_vref
# ----------------------------------------------------------------------------

proc draw_anise_vref {} {
    lay_draw vref_layout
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
            viagb [lay_alternate $name $names]]
        set x [expr {$x + $pitch}]
    }
    lay_ring_bar $sink_y 1.0 $x
    lay_dummy $sink(DA0)
    lay_dummy $sink(DA1)
    foreach name [lrange $names 1 end-1] {
        lay_tie $sink($name) -1
    }
    lay_gate_bus $sink(M1A) $sink(M1B)
    lay_bridge $sink(M1A) 1
    lay_bridge $sink(M1B) 1

    # Delta-VGS row, one pair with end dummies
    set delta_w 1.4
    set delta_l 11.2
    set pitch [expr {$delta_l + 1.43}]
    set x 1.0
    foreach name {DB0 M3 M5 DB1} {
        set delta($name) [vref_device $name nfet_01v8_lvt $delta_w $delta_l $x $upper_y \
            viagb [lay_alternate $name {DB0 M3 M5 DB1}]]
        set x [expr {$x + $pitch}]
    }
    lay_dummy $delta(DB0)
    lay_dummy $delta(DB1)
    lay_bridge $delta(M3) 1
    lay_bridge $delta(M5) 1

    # Follower pair with end dummies, then the cascodes
    set follow_w 6.6
    set follow_l 2.5
    set pitch [expr {$follow_l + 1.43}]
    # The source strip of M2 stands over the drain strip of MS2D, so one
    # run serves both.
    set mid_x [lay_strip $sink(MS2D) 1]
    set x [expr {$mid_x - $pitch - 0.57}]
    foreach name {DC0 M2 M4 DC1} {
        set follow($name) [vref_device $name nfet_01v8 $follow_w $follow_l $x $upper_y \
            viagb [lay_alternate $name {DC0 M2 M4 DC1}]]
        set x [expr {$x + $pitch}]
    }
    lay_dummy $follow(DC0)
    lay_dummy $follow(DC1)
    set cascode_x [expr {$x + 1.5}]
    set cascode(MC2) [vref_device MC2 nfet_01v8_lvt 5 0.5 $cascode_x $upper_y viagb 100]
    set cascode(MC4) [vref_device MC4 nfet_01v8_lvt 5 0.5 [expr {$cascode_x + 1.93}] $upper_y]

    # Bias mirror
    set mirror(MP1) [vref_device MP1 pfet_01v8 1 4 1.0 $pmos_y viagt 100]
    set mirror(MP5) [vref_device MP5 pfet_01v8 1 4 [expr {1.0 + 5.43}] $pmos_y]
    set ring_top [lay_get $mirror(MP1) top]
    lay_ring_bar $ring_top 1.0 [expr {1.0 + 2 * 5.43}]
    lay_tie $mirror(MP1) -1
    lay_tie $mirror(MP5) -1
    lay_gate_bus $mirror(MP1) $mirror(MP5)

    # Supply rails
    lay_rect metal1 0 0 $width $rail
    lay_rect metal1 0 [expr {$height - $rail}] $width $height

    # Substrate ties of the upper rows
    set ring_y $upper_y
    lay_ring_bar $ring_y 1.0 [expr {[lay_get $cascode(MC4) cx] + [lay_get $cascode(MC4) hx]}]
    foreach x [list [lay_get $sink(DA0) cx] [lay_get $sink(DA1) cx]] {
        lay_via1 $x $ring_y
        lay_vwire $x 1.0 $ring_y
        lay_via1 $x 1.0
    }

    # VG1
    set x [lay_get $sink(MS4) cx]
    lay_rect metal1 [expr {$x - 0.16}] [lay_gate $sink(MS4)] [expr {$x + 0.16}] $track_vg1
    set x_m3 [lay_strip $delta(M3) -1]
    lay_drop $x_m3 [lay_get $delta(M3) cy] $track_vg1
    lay_track $track_vg1 $x_m3 $x

    # MID
    set xs {}
    foreach name {MS2A MS2B MS2C MS2D} {
        set x [lay_strip $sink($name) 1]
        lay_drop $x [lay_get $sink($name) cy] $track_mid
        lappend xs $x
    }
    set x [lay_strip $delta(M5) -1]
    lay_drop $x [lay_get $delta(M5) cy] $track_mid
    lappend xs $x
    set x [lay_strip $follow(M2) -1]
    lay_drop $x [lay_get $follow(M2) cy] $track_mid
    lappend xs $x
    lay_track $track_mid [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

    # VREF
    set x_ms4 [lay_strip $sink(MS4) 1]
    lay_drop $x_ms4 [lay_get $sink(MS4) cy] $track_ref
    set x_m4 [lay_strip $follow(M4) -1]
    lay_drop $x_m4 [lay_get $follow(M4) cy] $track_ref
    set x_port [expr {[lay_get $delta(DB1) cx] + [lay_get $delta(DB1) hx] + 1.0}]
    lay_via1 $x_port $track_ref
    lay_vwire $x_port $track_ref $height 0.5
    lay_track $track_ref $x_ms4 $x_m4

    # VG3 and VG5
    set gate_x2 [expr {[lay_get $cascode(MC2) cx] - 1.6}]
    set gate_x4 [expr {[lay_get $cascode(MC4) cx] + 1.6}]
    foreach {device side} [list $cascode(MC2) -1 $cascode(MC4) 1] {
        set y [lay_gate $device]
        set x [expr {[lay_get $device cx] + $side * 1.6}]
        lay_rect metal1 [lay_get $device cx] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    }
    set vg3 {}
    set vg5 {}
    foreach {device net} [list $delta(M3) vg3 $delta(M5) vg5 $mirror(MP1) vg3 $mirror(MP5) vg5] {
        set x [lay_strip $device 1]
        lay_drop $x [lay_get $device cy] [set track_$net]
        lappend $net $x
    }
    foreach {x y net} [list \
        [lay_get $follow(M2) cx] [lay_gate $follow(M2)] vg3 \
        [lay_get $follow(M4) cx] [lay_gate $follow(M4)] vg5 \
        $gate_x2 [lay_gate $cascode(MC2)] vg3 \
        $gate_x4 [lay_gate $cascode(MC4)] vg5] {
        lay_drop $x $y [set track_$net]
        lappend $net $x
    }
    lay_track $track_vg3 [tcl::mathfunc::min {*}$vg3] [tcl::mathfunc::max {*}$vg3]
    lay_track $track_vg5 [tcl::mathfunc::min {*}$vg5] [tcl::mathfunc::max {*}$vg5]

    # CAS2 and CAS4
    foreach {drain source track} [list $follow(M2) $cascode(MC2) $track_c2 \
        $follow(M4) $cascode(MC4) $track_c4] {
        set x1 [lay_strip $drain 1]
        set x2 [lay_strip $source -1]
        lay_drop $x1 [lay_get $drain cy] $track
        lay_drop $x2 [lay_get $source cy] $track
        lay_track $track $x1 $x2
    }

    # VSTORE
    foreach device [list $cascode(MC2) $cascode(MC4)] {
        set x [lay_strip $device 1]
        lay_drop $x [lay_get $device cy] [expr {$height - 1.0}]
    }
    lay_drop 1.6 $ring_top [expr {$height - 1.0}]

    # VBP
    set x [lay_get $mirror(MP1) cx]
    set y [lay_gate $mirror(MP1)]
    lay_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.115}] [expr {$x + 0.16}] [expr {$y + 0.205}]
    lay_via1 $x [expr {$y + 0.045}]
    lay_vwire $x [expr {$y + 0.045}] $height 0.5

    # Labels
    foreach {name layer x1 y1 x2 y2} [list \
        VSS    metal1 0 0 $width $rail \
        VSTORE metal1 0 [expr {$height - $rail}] $width $height \
        VBP    metal2 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height \
        VREF   metal2 [expr {$x_port - 0.25}] [expr {$height - 0.5}] [expr {$x_port + 0.25}] $height] {
        box [lay_um $x1] [lay_um $y1] [lay_um $x2] [lay_um $y2]
        label $name c $layer
        port make
    }

    select top cell
    save anise_vref
    writeall force
}
