# ----------------------------------------------------------------------------
# anise_cmp.tcl: comparator layout
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ----------------------------------------------------------------------------
# anise_cmp
# ----------------------------------------------------------------------------

proc draw_anise_cmp {} {
    lay_draw cmp_layout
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
    set row_end [lay_mirror_row mirror 1 4 1.0 $mirror_y 5.43]

    # Enable devices, the pull-down under its pull-up
    set output(M9)  [lay_device M9  nfet_01v8 0.42 1   [expr {$row_end + 1.0}] $mirror_y viagb 100]
    set output(M11) [lay_device M11 nfet_01v8 0.42 0.5 [expr {$row_end + 4.42}] $mirror_y viagb 100]
    lay_tie $output(M9) -1
    lay_tie $output(M11) -1
    lay_ring_bar $mirror_y 1.0 [expr {[lay_get $output(M11) cx] + [lay_get $output(M11) hx]}]

    # Second stage
    # Ringless on the centre line between mirror and pair, so that the
    # first-stage node is one short run; its source reaches the mirror ring.
    set center [expr {1.0 + 3 * 5.43}]
    box [lay_um [expr {$center - 0.79}]] [lay_um [expr {$stage2_y - 0.38}]] \
        [lay_um [expr {$center - 0.79}]] [lay_um [expr {$stage2_y - 0.38}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M5 w 0.5 l 1 nf 1 guard 0 botc 0
    set output(M5) [dict create cx $center cy $stage2_y w 0.5 l 1 gate 0.16 hx 0.79]
    set x [lay_strip $output(M5) -1]
    set ring_top [lay_get $mirror(DN0) top]
    lay_rect locali [expr {$x - 0.085}] $ring_top [expr {$x + 0.085}] $stage2_y

    # Input pair, ABBA in the tail well with end dummies
    set names {DP0 M2A M1A M1B M2B DP1}
    set x 1.0
    foreach name $names {
        set pair($name) [lay_device $name pfet_01v8_lvt 3 4 $x $pair_y \
            botc 0 viagt [lay_alternate $name $names] \
            viagb [expr {$name in {M1B DP1} ? 100 : 0}]]
        set x [expr {$x + 5.43}]
    }
    lay_dummy $pair(DP0)
    lay_dummy $pair(DP1)
    lay_tie $pair(M2A) -1
    lay_tie $pair(M1A) -1
    lay_tie $pair(M1B) 1
    lay_tie $pair(M2B) 1
    set tail_y [lay_get $pair(DP0) top]
    lay_ring_bar $tail_y 1.0 $row_end

    # Tail metal along the lower ring shields the pair from the OUT run
    # beneath it: 0.1 fF from OUT to INP made the slow ramp chatter.
    lay_ring_bar $pair_y [expr {$center + 0.5}] $row_end

    # Tail and output current sources
    set names {M7A M7B M7C M7D M6A M6B}
    set x 1.0
    foreach name $names {
        set source($name) [lay_device $name pfet_01v8 1 4 $x $source_y \
            viagt [lay_alternate $name $names]]
        lay_tie $source($name) -1
        set x [expr {$x + 5.43}]
    }
    lay_gate_bus $source(M7A) $source(M6B)
    set supply_y [lay_get $source(M7A) top]
    lay_ring_bar $supply_y 1.0 $x
    set height [expr {$supply_y - 0.16 + $rail}]

    # Abutting rings of two heights leave a partial tap overlap, so the
    # pull-up stands 1 um apart in a filled well, tied up to the rail.
    set output(M8) [lay_device M8 pfet_01v8 0.42 1 [expr {$x + 1.0}] $source_y viagt 100]
    lay_tie $output(M8) -1
    set top [lay_get $output(M8) top]
    lay_rect nwell $x [expr {$source_y - 0.265}] [expr {$x + 1.0}] [expr {$top + 0.265}]
    lay_rect metal1 [expr {$x + 1.0}] [expr {$top - 0.115}] \
        [expr {$x + 1.0 + 2 * [lay_get $output(M8) hx]}] [expr {$height - $rail}]

    # Supply rails
    lay_rect metal1 0 0 $width $rail
    lay_rect metal1 0 [expr {$height - $rail}] $width $height

    # stage1
    # The node holds only a few fF of its own, so its wiring shows directly
    # in the ramp lag; it is one run down the centre line, clear of OUT.
    set y_pair   [expr {[lay_get $pair(M1A) cy] - 1.3}]
    set y_mirror [lay_get $mirror(M3A) cy]
    foreach {device y} [list $pair(M1A) $y_pair $mirror(M3A) $y_mirror] {
        lay_rect metal1 [expr {[lay_strip $device 1] - 0.115}] [expr {$y - 0.16}] \
            [expr {$center + ($center - [lay_strip $device 1]) + 0.115}] [expr {$y + 0.16}]
    }
    lay_drop $center $y_pair $y_mirror
    lay_via1 $center [lay_gate $output(M5) 1]

    # mirror
    foreach {name side} {M2A 1 M2B -1} {
        set x [lay_strip $pair($name) $side]
        lay_drop $x [lay_get $pair($name) cy] [expr {[lay_get $mirror(M3A) cy] - 0.2}]
    }

    # tail
    foreach name {M7A M7B M7C M7D} {
        lay_drop [lay_strip $source($name) 1] [lay_get $source($name) cy] $tail_y
    }

    # INP and INM
    foreach {name track} [list M1A $track_inp M1B $track_inp M2A $track_inm M2B $track_inm] {
        lay_drop [lay_get $pair($name) cx] [lay_gate $pair($name) 1] $track
    }
    lay_track $track_inp [lay_get $pair(M1A) cx] [lay_get $pair(M1B) cx]
    lay_track $track_inm [lay_get $pair(M2A) cx] [lay_get $pair(M2B) cx]
    foreach {x track} [list $port_inp $track_inp $port_inm $track_inm] {
        lay_via1 $x $track
        lay_vwire $x $track $height 0.5
    }

    # OUT, the second-stage drain by a metal1 run under the pair
    set xs [list $port_out]
    foreach name {M6A M6B} {
        set x [lay_strip $source($name) 1]
        lay_drop $x [lay_get $source($name) cy] $track_out
        lappend xs $x
    }
    set x [lay_strip $output(M11) 1]
    lay_drop $x [lay_get $output(M11) cy] $track_out
    lappend xs $x
    lay_track $track_out [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    lay_rect metal1 [expr {[lay_strip $output(M5) 1] - 0.115}] [expr {$stage2_y - 0.16}] \
        [expr {$port_out + 0.16}] [expr {$stage2_y + 0.16}]
    lay_via1 $port_out $stage2_y
    lay_via1 $port_out $track_out
    lay_vwire $port_out $stage2_y $height 0.5

    # RDY, one stub through the pull-up gate down to the pull-down gate
    set port_rdy [lay_get $output(M8) cx]
    lay_via1 $port_rdy [lay_gate $output(M8) 1]
    lay_via1 $port_rdy [lay_gate $output(M9) 1]
    lay_vwire $port_rdy [lay_gate $output(M9) 1] $height 0.5

    # rdy_n
    set x [lay_strip $output(M8) 1]
    lay_via1 $x [lay_get $output(M8) cy]
    lay_drop $x [lay_get $output(M9) cy] [lay_get $output(M8) cy]
    lay_via1 $x $track_rdyn
    set reach [lay_gate_reach $output(M11) -1]
    lay_drop $reach [lay_gate $output(M11) 1] $track_rdyn
    lay_track $track_rdyn $x $reach

    # VBP
    lay_via1 $port_vbp [lay_gate $source(M7B) 1]
    lay_vwire $port_vbp [lay_gate $source(M7B) 1] $height 0.5

    # Labels
    lay_vwire $port_vbn [expr {$height - 1.5}] $height 0.5
    lay_comparator_ports $width $height $rail [list VBP $port_vbp VBN $port_vbn RDY $port_rdy \
        INP $port_inp INM $port_inm OUT $port_out]

    select top cell
    save anise_cmp
    writeall force
}
