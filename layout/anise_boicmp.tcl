# ----------------------------------------------------------------------------
# anise_boicmp.tcl: brown-out warning comparator layout
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ----------------------------------------------------------------------------
# Device sizes, W and L in um
# ----------------------------------------------------------------------------

set boicmp_sizes [dict create \
    pair    {2    2}   \
    mirror  {1    2}   \
    stage2  {0.5  1}   \
    load    {1    4}   \
    tail    {1    4}   \
    rdy     {0.42 1}   \
    hold    {0.42 0.5}]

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

proc boicmp_layout {} {
    global boicmp_sizes
    foreach {key size} $boicmp_sizes {
        lassign $size w($key) l($key)
    }
    if {$w(load) != $w(tail)} {
        error "anise_boicmp: load and tail share one row of abutted rings, so they need one W"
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
    set track_rdyn [expr {$stage2_y + 0.7}]
    set pair_y     [expr {$stage2_y + 1.0}]
    set tail_y     [expr {$pair_y + $w(pair) + 1.31}]
    set track_inm  [expr {$tail_y + 1.19}]
    set track_inp  [expr {$track_inm + 0.8}]
    set track_out  [expr {$track_inp + 0.8}]
    set source_y   [expr {$track_out + 0.8}]

    # Mirror row, common-centroid with end dummies
    set names {DN0 M4A M3A M3B M4B DN1}
    set x [expr {$center - 3 * $pitch_m}]
    set mirror_start $x
    foreach name $names {
        set mirror($name) [lay_device $name nfet_01v8 $w(mirror) $l(mirror) $x $mirror_y \
            viagb [lay_alternate $name $names]]
        set x [expr {$x + $pitch_m}]
    }
    set mirror_end $x
    lay_dummy $mirror(DN0)
    lay_dummy $mirror(DN1)
    lay_tie $mirror(M4A) -1
    lay_tie $mirror(M3A) -1
    lay_tie $mirror(M3B) 1
    lay_tie $mirror(M4B) 1
    lay_gate_bus $mirror(M4A) $mirror(M4B)
    lay_bridge $mirror(M4A) 1
    lay_bridge $mirror(M4B) -1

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

    # Tail metal along the lower ring shields the pair from the OUT run
    # beneath it, as in the PG comparator.
    lay_ring_bar $pair_y [expr {$center + 0.5}] $pair_end

    # Tail and output current sources. Each tail unit drains on the side
    # farther from the pair's gate drops, which its drop to the tail ring
    # runs beside.
    set gates {}
    foreach name {M2A M1A M1B M2B} {
        lappend gates [lay_get $pair($name) cx]
    }
    set names  {M7A M7B M6A M6B M6C}
    set drains {}
    set x $left
    foreach name $names {
        set key [expr {[string match M7* $name] ? "tail" : "load"}]
        set source($name) [lay_device $name pfet_01v8 $w($key) $l($key) $x $source_y \
            viagt [lay_alternate $name $names]]
        set side 1
        if {$key eq "tail"} {
            set clear {}
            foreach way {-1 1} {
                set strip [lay_strip $source($name) $way]
                lappend clear [tcl::mathfunc::min {*}[lmap g $gates {expr {abs($g - $strip)}}]]
            }
            set side [expr {[lindex $clear 0] > [lindex $clear 1] ? -1 : 1}]
        }
        dict set drains $name $side
        lay_tie $source($name) [expr {-$side}]
        set x [expr {$x + [boicmp_pitch $l($key)]}]
    }
    set source_end $x
    lay_gate_bus $source(M7A) $source(M6C)
    set supply_y [lay_get $source(M7A) top]
    lay_ring_bar $supply_y $left $source_end
    set height [expr {$supply_y - 0.16 + $rail}]

    # Enable devices right of every row, the pull-up over the pull-down so
    # that one RDY stub reaches both gates
    set right [expr {max($mirror_end, $pair_end, $source_end) + 1.0}]
    set output(M9)  [lay_device M9  nfet_01v8 $w(rdy) $l(rdy) $right $mirror_y viagb 100]
    set output(M11) [lay_device M11 nfet_01v8 $w(hold) $l(hold) \
        [expr {$right + 2 * [lay_get $output(M9) hx] + 0.99}] $mirror_y viagb 100]
    lay_tie $output(M9) -1
    lay_tie $output(M11) -1
    set edge [expr {[lay_get $output(M11) cx] + [lay_get $output(M11) hx]}]
    lay_ring_bar $mirror_y $mirror_start $edge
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

    # Abutting rings of two heights leave a partial tap overlap, so the
    # pull-up stands 1 um apart in a filled well, tied up to the rail.
    set output(M8) [lay_device M8 pfet_01v8 $w(rdy) $l(rdy) $right $source_y viagt 100]
    lay_tie $output(M8) -1
    set top [lay_get $output(M8) top]
    lay_rect nwell $source_end [expr {$source_y - 0.265}] $right [expr {$top + 0.265}]
    lay_rect metal1 $right [expr {$top - 0.115}] \
        [expr {$right + 2 * [lay_get $output(M8) hx]}] [expr {$height - $rail}]

    # Supply rails
    lay_rect metal1 0 0 $width $rail
    lay_rect metal1 0 [expr {$height - $rail}] $width $height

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
    set port_out  [expr {([lay_strip $source(M6B) 1] + [lay_strip $source(M6C) 1]) / 2.0}]
    set port_vbn  [expr {($port_inm + $port_out) / 2.0}]
    set port_rdy  [lay_get $output(M8) cx]

    # stage1
    # The node holds only a few fF of its own, so its wiring shows directly
    # in the ramp lag; it is one run down the centre line, clear of OUT.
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

    # OUT
    # The load drains meet on the top track, above the inputs, and the
    # second-stage drain comes in under the pair's shielded lower ring.
    set xs [list $port_out]
    foreach name {M6A M6B M6C} {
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
    lay_via1 $port_vbp [lay_gate $source(M7A) 1]
    lay_vwire $port_vbp [lay_gate $source(M7A) 1] $height 0.5

    # Labels
    foreach {name layer x1 y1 x2 y2} [list \
        VSS    metal1 0 0 $width $rail \
        VSTORE metal1 0 [expr {$height - $rail}] $width $height] {
        box [lay_um $x1] [lay_um $y1] [lay_um $x2] [lay_um $y2]
        label $name c $layer
        port make
    }
    lay_vwire $port_vbn [expr {$height - 1.5}] $height 0.5
    foreach {name x} [list VBP $port_vbp VBN $port_vbn RDY $port_rdy INP $port_inp \
        INM $port_inm OUT $port_out] {
        box [lay_um [expr {$x - 0.25}]] [lay_um [expr {$height - 0.5}]] \
            [lay_um [expr {$x + 0.25}]] [lay_um $height]
        label $name c metal2
        port make
    }

    select top cell
    save anise_boicmp
    writeall force
}
