# ----------------------------------------------------------------------------
# anise_boicmp.tcl: brown-out warning comparator layout
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ----------------------------------------------------------------------------
# Device sizes, W and L in um
# ----------------------------------------------------------------------------

set boicmp_sizes [dict create \
    pair        {4    4}   \
    mirror      {2    4}   \
    stage2      {0.5  0.5} \
    load        {1    4}   \
    tail        {1    4}   \
    rdy         {0.42 1}   \
    hold        {0.42 0.5} \
    first_pfet  {0.42 1}   \
    first_nfet  {0.42 0.5} \
    second      {0.42 0.5}]

# ----------------------------------------------------------------------------
# anise_boicmp
# ----------------------------------------------------------------------------

proc draw_anise_boicmp {} {
    lay_draw boicmp_layout
}

# Width of a unit with its guard ring, abutted to its neighbours
proc boicmp_pitch {l} {
    return [expr {$l + 1.43}]
}

# Centre of the widest stretch of lo to hi that holds none of the xs
proc boicmp_gap {lo hi xs} {
    set edges [list $lo]
    foreach x [lsort -real $xs] {
        if {$x > $lo && $x < $hi} {
            lappend edges $x
        }
    }
    lappend edges $hi
    set best 0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$b - $a > $best} {
            set best   [expr {$b - $a}]
            set center [expr {($a + $b) / 2.0}]
        }
    }
    return $center
}

# A generator device without its upper gate contact. lay_device places its
# lower ring at y0 but assumes both contacts, so the centre and top are
# taken from the generator's offsets here.
proc boicmp_device_low {name model w l x0 y0 args} {
    set device [lay_device $name $model $w $l $x0 $y0 topc 0 {*}$args]
    set ring [expr {[string index $model 0] eq "n" ? 0.785 : 0.835}]
    dict set device cy  [expr {$y0 + $w / 2.0 + $ring}]
    dict set device top [expr {$y0 + $w + $ring + 0.475}]
    return $device
}

proc boicmp_layout {} {
    global boicmp_sizes
    foreach {key size} $boicmp_sizes {
        lassign $size w($key) l($key)
    }
    foreach key {hold first_pfet first_nfet second} {
        if {$w($key) != $w(rdy)} {
            error "anise_boicmp: the output rows abut their rings, so $key needs the W of rdy"
        }
    }

    file delete -force anise_boicmp.mag
    load anise_boicmp
    units microns
    snap internal
    box 0 0 0 0

    # Floorplan
    # The pair and mirror rows share a centre line, the source row starts
    # at the left edge; the rows stack from the VSS rail up.
    set rail       2.0
    set left       1.0
    set mirror_y   1.9
    set pitch_m    [boicmp_pitch $l(mirror)]
    set pitch_p    [boicmp_pitch $l(pair)]
    set center     [expr {$left + 3 * max($pitch_m, $pitch_p)}]
    set stage2_y   [expr {$mirror_y + $w(mirror) + 1.57 + 0.83}]
    set pair_y     [expr {$stage2_y + 1.0}]
    set tail_y     [expr {$pair_y + $w(pair) + 1.31}]
    set track_inm  [expr {$tail_y + 1.19}]
    set track_inp  [expr {$track_inm + 0.8}]
    set source_y   [expr {$track_inp + 0.8}]

    # Mirror row, common-centroid with end dummies
    set mirror_start [expr {$center - 3 * $pitch_m}]
    set mirror_end [lay_mirror_row mirror $w(mirror) $l(mirror) $mirror_start $mirror_y $pitch_m]
    lay_ring_bar $mirror_y $mirror_start $mirror_end

    # Input pair, ABBA in the tail well with end dummies
    set names {DP0 M2A M1A M1B M2B DP1}
    set x [expr {$center - 3 * $pitch_p}]
    set pair_start $x
    foreach name $names {
        set pair($name) [lay_device $name pfet_01v8_lvt $w(pair) $l(pair) $x $pair_y \
            botc 0 viagt [lay_alternate $name $names] \
            viagb [expr {$name in {M1B DP1} ? 100 : 0}]]
        set x [expr {$x + $pitch_p}]
    }
    set pair_end $x
    lay_dummy $pair(DP0)
    lay_dummy $pair(DP1)
    lay_tie $pair(M2A) -1
    lay_tie $pair(M1A) -1
    lay_tie $pair(M1B) 1
    lay_tie $pair(M2B) 1

    # Tail metal along the lower ring shields the pair from the X run
    # beneath it, as in the PG comparator.
    lay_ring_bar $pair_y [expr {$center + 0.5}] $pair_end

    # Tail current sources. Each unit drains on the side farther from the
    # pair's gate drops, which its drop to the tail ring runs beside.
    set gates {}
    foreach name {M2A M1A M1B M2B} {
        lappend gates [lay_get $pair($name) cx]
    }
    set names  {M7A M7B}
    set drains {}
    set x $left
    foreach name $names {
        set source($name) [lay_device $name pfet_01v8 $w(tail) $l(tail) $x $source_y \
            viagt [lay_alternate $name $names]]
        set clear {}
        foreach way {-1 1} {
            set strip [lay_strip $source($name) $way]
            lappend clear [tcl::mathfunc::min {*}[lmap g $gates {expr {abs($g - $strip)}}]]
        }
        set side [expr {[lindex $clear 0] > [lindex $clear 1] ? -1 : 1}]
        dict set drains $name $side
        lay_tie $source($name) [expr {-$side}]
        set x [expr {$x + [boicmp_pitch $l(tail)]}]
    }
    set source_end $x
    lay_gate_bus $source(M7A) $source(M7B)
    set supply_y [lay_get $source(M7A) top]
    lay_ring_bar $supply_y $left $source_end
    set height [expr {$supply_y - 0.16 + $rail}]

    # Output block
    # Right of the pair: the loads stacked in one column, then the inverters
    # and the enable pair, each pfet over its nfet, with X between the two
    # rows at the second-stage height. Each device keeps only the gate
    # contact it uses, which spares X two contacts and keeps the rings of a
    # row at one height. The loads' well stands 1.37 um from the tail well,
    # where wells at different potentials need 1.27 um.
    set load_x [expr {max($mirror_end, $pair_end) + 1.9}]
    set output(M6A) [lay_device M6A pfet_01v8 $w(load) $l(load) $load_x $pair_y botc 0]
    set output(M6B) [lay_device M6B pfet_01v8 $w(load) $l(load) $load_x \
        [lay_get $output(M6A) top] botc 0 viagt 100]
    lay_tie $output(M6A) -1
    lay_tie $output(M6B) -1
    set load_end [expr {$load_x + 2 * [lay_get $output(M6A) hx]}]

    # Abutting rings of two heights leave a partial tap overlap, so the
    # inverters stand 1 um apart from the loads in a filled well.
    set inverter_x [expr {$load_end + 1.0}]
    set x $inverter_x
    foreach {name key via} {
        MI1P first_pfet 100
        MI2P second     0
        M8   rdy        100
    } {
        set output($name) [boicmp_device_low $name pfet_01v8 $w($key) $l($key) $x $pair_y \
            viagt $via]
        lay_tie $output($name) -1
        set x [expr {$x + 2 * [lay_get $output($name) hx]}]
    }
    set edge $x
    set upper_top [lay_get $output(MI1P) top]
    lay_rect nwell $load_end [expr {$pair_y - 0.265}] $inverter_x [expr {$upper_top + 0.265}]

    # Each nfet ends on its pfet's right ring line, which keeps the row
    # abutted and puts both drains of an inverter beside one ring bar; the
    # hold device abuts on the left.
    set lower_y [expr {[lay_get $mirror(DN0) top] - $w(rdy) - 1.26}]
    foreach {name key partner via} {
        MI1N first_nfet MI1P 100
        MI2N second     MI2P 0
        M9   rdy        M8   100
    } {
        set right [expr {[lay_get $output($partner) cx] + [lay_get $output($partner) hx]}]
        set x [expr {$right - [boicmp_pitch $l($key)]}]
        set output($name) [lay_device $name nfet_01v8 $w($key) $l($key) $x $lower_y \
            botc 0 viagb $via]
        lay_tie $output($name) -1
    }
    set x [expr {[lay_get $output(MI1N) cx] - [lay_get $output(MI1N) hx] \
        - [boicmp_pitch $l(hold)]}]
    set output(M11) [boicmp_device_low M11 nfet_01v8 $w(hold) $l(hold) $x $lower_y]
    lay_tie $output(M11) -1
    set width [expr {$edge + 0.6}]

    # Second stage
    # Ringless on the centre line between mirror and pair, so that the
    # first-stage node is one short run; its source reaches the mirror ring.
    set hx [expr {$l(stage2) / 2.0 + 0.29}]
    box [lay_um [expr {$center - $hx}]] [lay_um [expr {$stage2_y - $w(stage2) / 2.0 - 0.13}]] \
        [lay_um [expr {$center - $hx}]] [lay_um [expr {$stage2_y - $w(stage2) / 2.0 - 0.13}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M5 w $w(stage2) l $l(stage2) nf 1 guard 0 botc 0
    set output(M5) [dict create cx $center cy $stage2_y w $w(stage2) l $l(stage2) gate 0.16 hx $hx]
    set x [lay_strip $output(M5) -1]
    set ring_top [lay_get $mirror(DN0) top]
    lay_rect locali [expr {$x - 0.085}] $ring_top [expr {$x + 0.085}] $stage2_y

    # Supply rails
    lay_rect metal1 0 0 $width $rail
    lay_rect metal1 0 [expr {$height - $rail}] $width $height

    # Output supplies
    foreach name {MI1N M9} {
        set cx [lay_get $output($name) cx]
        lay_rect metal1 [expr {$cx - 0.3}] [expr {$rail - 0.1}] [expr {$cx + 0.3}] \
            [expr {$lower_y + 0.115}]
    }
    lay_ring_bar $upper_top $inverter_x $edge
    lay_rect metal1 [expr {$edge - 0.5}] [expr {$upper_top - 0.115}] \
        [expr {$edge + 0.085}] [expr {$height - $rail}]
    set load_top [lay_get $output(M6B) top]
    lay_ring_bar $load_top $load_x $load_end
    lay_rect metal1 [expr {$load_end - 1.0}] [expr {$load_top - 0.115}] \
        [expr {$load_end + 0.085}] [expr {$height - $rail}]

    # Port columns, each in the widest gap between the drops that cross
    # its height; INP and INM keep to their own half of the pair.
    set drops {}
    foreach name [dict keys $drains] {
        lappend drops [lay_strip $source($name) [dict get $drains $name]]
    }
    set port_vbp  [expr {[lay_get $source(M7A) cx] + 0.3}]
    set port_inp  [boicmp_gap [lay_get $pair(M1A) cx] [lay_get $pair(M1B) cx] $drops]
    set port_inm  [boicmp_gap [lay_get $pair(M1B) cx] [lay_get $pair(M2B) cx] \
        [concat $drops $port_inp]]
    set port_out  [expr {[lay_get $output(MI2P) cx] + [lay_get $output(MI2P) hx]}]
    set port_vbn  [expr {($port_inm + $port_out) / 2.0}]
    set port_rdy  [lay_get $output(M8) cx]

    # stage1
    # Its wiring shows directly in the warning delay: without its 3.6 fF the
    # 15 V/ms delay fell by 1.1 us at ss. It is one run down the centre
    # line, clear of X.
    set y_pair   [expr {[lay_get $pair(M1A) cy] - $w(pair) / 2.0 + 0.2}]
    set y_mirror [lay_get $mirror(M3A) cy]
    foreach {device y} [list $pair(M1A) $y_pair $mirror(M3A) $y_mirror] {
        lay_rect metal1 [expr {[lay_strip $device 1] - 0.115}] [expr {$y - 0.16}] \
            [expr {$center + ($center - [lay_strip $device 1]) + 0.115}] [expr {$y + 0.16}]
    }
    lay_drop $center $y_pair $y_mirror
    lay_via1 $center [lay_gate $output(M5) 1]

    # mirror
    # Each drop lands on the diode strip below it; when the two rows differ
    # in pitch it steps across in met2 above the mirror ring.
    set y_step [expr {[lay_get $mirror(DN0) top] + 0.4}]
    foreach {name diode side} {M2A M4A 1 M2B M4B -1} {
        set x_pair   [lay_strip $pair($name) $side]
        set x_mirror [lay_strip $mirror($diode) $side]
        set y_land   [expr {[lay_get $mirror($diode) cy] - 0.2}]
        if {abs($x_pair - $x_mirror) < 0.01} {
            lay_drop $x_pair [lay_get $pair($name) cy] $y_land
        } else {
            lay_via1 $x_pair [lay_get $pair($name) cy]
            lay_vwire $x_pair [lay_get $pair($name) cy] $y_step
            lay_rect metal2 [expr {min($x_pair, $x_mirror) - 0.16}] [expr {$y_step - 0.16}] \
                [expr {max($x_pair, $x_mirror) + 0.16}] [expr {$y_step + 0.16}]
            lay_vwire $x_mirror $y_step $y_land
            lay_via1 $x_mirror $y_land
        }
    }

    # tail, on the ring bar over the pair, carried on past the pair's end
    # where a drain falls outside it
    set xs [list $pair_start $pair_end]
    foreach name {M7A M7B} {
        set x [lay_strip $source($name) [dict get $drains $name]]
        lay_drop $x [lay_get $source($name) cy] $tail_y
        lappend xs $x
    }
    lay_ring_bar $tail_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

    # INP and INM
    foreach {name track} [list M1A $track_inp M1B $track_inp M2A $track_inm M2B $track_inm] {
        lay_drop [lay_get $pair($name) cx] [lay_gate $pair($name) 1] $track
    }
    foreach {x track first last} [list $port_inp $track_inp M1A M1B $port_inm $track_inm M2A M2B] {
        set xs [list $x [lay_get $pair($first) cx] [lay_get $pair($last) cx]]
        lay_track $track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        lay_via1 $x $track
        lay_vwire $x $track $height 0.5
    }

    # X
    # The node that the loads charge; each fF on it cost about 0.2 us of the
    # 15 V/ms warning delay at ss. One minimum-width met1 run under the
    # pair's shielded lower ring, from the second-stage drain to the first
    # inverter's gates.
    # The lower load's drain strip reaches down to it and the hold device's
    # up to it, both without a via.
    set x_gate [lay_get $output(MI1N) cx]
    lay_rect metal1 [expr {[lay_strip $output(M5) 1] - 0.115}] [expr {$stage2_y - 0.07}] \
        [expr {$x_gate + 0.115}] [expr {$stage2_y + 0.07}]
    set x [lay_strip $output(M6A) 1]
    lay_rect metal1 [expr {$x - 0.115}] [expr {$stage2_y - 0.07}] \
        [expr {$x + 0.115}] [lay_get $output(M6A) cy]
    lay_drop $x [lay_get $output(M6B) cy] [lay_get $output(M6A) cy]
    set x [lay_strip $output(M11) 1]
    lay_rect metal1 [expr {$x - 0.115}] [lay_get $output(M11) cy] \
        [expr {$x + 0.115}] [expr {$stage2_y + 0.07}]

    # Inverter gates
    # One met1 strap from the nfet's upper gate contact to the pfet's lower
    # one; it crosses both rings, which carry no met1 there.
    foreach {pfet nfet} {MI1P MI1N MI2P MI2N} {
        set x [lay_get $output($nfet) cx]
        lay_rect metal1 [expr {$x - 0.115}] [expr {[lay_gate $output($nfet) 1] - 0.115}] \
            [expr {$x + 0.115}] [expr {[lay_gate $output($pfet) -1] + 0.115}]
    }

    # XB and OUT
    # Each inverter's drains join over the ring bar on its right, which
    # keeps XB clear of the X strap.
    foreach {pfet nfet} {MI1P MI1N MI2P MI2N} {
        set x [expr {[lay_get $output($pfet) cx] + [lay_get $output($pfet) hx]}]
        foreach name [list $pfet $nfet] {
            set strip [lay_strip $output($name) 1]
            set y [lay_get $output($name) cy]
            lay_via1 $strip $y
            lay_rect metal2 [expr {$strip - 0.16}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
        }
    }
    set x [expr {[lay_get $output(MI1P) cx] + [lay_get $output(MI1P) hx]}]
    lay_vwire $x [lay_get $output(MI1N) cy] [lay_get $output(MI1P) cy]
    lay_rect metal2 [expr {$x - 0.16}] [expr {$stage2_y - 0.16}] \
        [lay_get $output(MI2N) cx] [expr {$stage2_y + 0.16}]
    lay_via1 [lay_get $output(MI2N) cx] $stage2_y
    lay_vwire $port_out [lay_get $output(MI2N) cy] $height 0.5

    # RDY, one stub through the pull-up gate down to the pull-down gate
    lay_via1 $port_rdy [lay_gate $output(M8) -1]
    lay_via1 $port_rdy [lay_gate $output(M9) 1]
    lay_vwire $port_rdy [lay_gate $output(M9) 1] $height 0.5

    # rdy_n
    # In met2 under the nfet row, across its VSS straps, up to the hold
    # device's lower gate contact; that ring carries no met1, so the
    # contact's met1 can reach down across it.
    set track_rdyn [expr {($rail + $lower_y) / 2.0}]
    set x [lay_strip $output(M8) 1]
    lay_via1 $x [lay_get $output(M8) cy]
    lay_via1 $x [lay_get $output(M9) cy]
    lay_vwire $x $track_rdyn [lay_get $output(M8) cy]
    set gate [lay_get $output(M11) cx]
    lay_rect metal2 [expr {$gate - 0.16}] [expr {$track_rdyn - 0.16}] \
        [expr {$x + 0.16}] [expr {$track_rdyn + 0.16}]
    lay_via1 $gate $track_rdyn
    lay_rect metal1 [expr {$gate - 0.16}] $track_rdyn \
        [expr {$gate + 0.16}] [lay_gate $output(M11) -1]

    # VBP, along the tail row's gate bus to the loads' column
    lay_via1 $port_vbp [lay_gate $source(M7A) 1]
    lay_vwire $port_vbp [lay_gate $source(M7A) 1] $height 0.5
    set x [lay_get $output(M6A) cx]
    set y [lay_gate $source(M7B) 1]
    lay_rect metal1 [lay_get $source(M7B) cx] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    lay_drop $x $y [lay_gate $output(M6A) 1]
    lay_via1 $x [lay_gate $output(M6B) 1]

    # Labels
    lay_vwire $port_vbn [expr {$height - 1.5}] $height 0.5
    lay_comparator_ports $width $height $rail [list VBP $port_vbp VBN $port_vbn RDY $port_rdy \
        INP $port_inp INM $port_inm OUT $port_out]

    select top cell
    save anise_boicmp
    writeall force
}
