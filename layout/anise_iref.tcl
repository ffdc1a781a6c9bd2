# ----------------------------------------------------------------------------
# anise_iref.tcl: current reference layout
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Bands from bottom to top. A band sends its wires down or up into the
# routing channel on that side; two bands share each channel. The logic of
# both types faces one channel, so the slow nodes (HR, KX, NSU, VC) stay short.
proc iref_floorplan {} {
    set dummy_n1 {DUMMY nfet_01v8 1 4}
    set dummy_p1 {DUMMY pfet_01v8 1 4}
    set replica_low [list $dummy_n1]
    set replica_high [list $dummy_n1]
    for {set i 1} {$i <= 8} {incr i} {
        set low [format MRN%02d $i]
        set high [format MRN%02d [expr {$i + 8}]]
        if {$i % 2 == 0} {
            set low [list FLIP $low]
            set high [list FLIP $high]
        }
        lappend replica_low $low
        lappend replica_high $high
    }
    lappend replica_low $dummy_n1
    lappend replica_high $dummy_n1
    return [list \
        channel \
        [list down {{FLIP MD1} {FLIP MD2} {FLIP MD3} {FLIP MR1} {FLIP MR2} {FLIP MR3}
                    {FLIP MR4} {FLIP MR5}}] \
        [list up   {{FLIP MR6} {FLIP MR7} {FLIP MR8} {FLIP MR9} {FLIP MR10} MCAS MNU C1
                    CSU}] \
        channel \
        [list down {ARRAY}] \
        [list up   [list {SPACE 16} {*}$replica_low]] \
        channel \
        [list down [list {SPACE 16} {*}$replica_high]] \
        [list up   {MCG MCN MHE MHS MSK1 MSK2 MSD MS1 MSE {SPACE 5.95} MRE MSH1 MSH2
                    MSH3 MHN MND2 MNDK MNE MNV MND MNR1 MNR2 MNI MIN MCS}] \
        channel \
        [list down [list $dummy_p1 MIS MPVS MP3A MP2A MP1 MP2B MP3B MPC MRP \
                        $dummy_p1 MHP MSRH MTSH MPVH MPVN MPVE MPV MPR1 MPR2 MPRE \
                        MPI MCP MSRN MIE MIP MPH MTSN]] \
        [list up   {MSL1 MSL2 MSL3 MSL4 MSL5}] \
        channel \
        [list down {MSL6 MTL1 MTL2 MTL3 MTL4}] \
        [list up   {MTL5 MTL6 MTL7 MTL8}] \
        channel]
}

# The 1:K array is 5 x 13 units with a ring of dummies; MN1 sits at the
# centre of the three active rows, so the 32 MN2 units share its centroid.
proc iref_array_grid {} {
    set grid {}
    set unit 1
    for {set row 0} {$row < 5} {incr row} {
        set line {}
        for {set col 0} {$col < 13} {incr col} {
            if {$row == 0 || $row == 4 || $col == 0 || $col == 12} {
                lappend line DUMMY
            } elseif {$row == 2 && $col == 6} {
                lappend line MN1
            } else {
                lappend line [format MN2%02d $unit]
                incr unit
            }
        }
        lappend grid $line
    }
    return $grid
}

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------

proc iref_rules {} {
    global iref
    array set iref {
        x0          2.5
        rail        2.2
        strap_x1    0.4
        strap_x2    1.4
        band_margin 0.3
        band_gap    0.6
        item_gap    1.0
        track_pitch 0.7
        track_half  0.17
        track_edge  0.6
        track_end   0.3
        spine_pitch 0.8
        spine_half  0.2
        stub_half   0.1
        port_half   0.25
        port_space  3.5
        land_half   0.14
        clearance   0.14
        cap_tab     2.2
        ring_gap    0.6
    }
}

# ----------------------------------------------------------------------------
# Painting helpers
# ----------------------------------------------------------------------------

proc iref_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc iref_paint {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [iref_um $xa] [iref_um $ya] [iref_um $xb] [iref_um $yb]
    paint $layer
}

proc iref_rect {layer x y half_x half_y} {
    iref_paint $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Each via gets its extra enclosure along the wire it joins (h or v).
proc iref_via1 {x y m1_dir m2_dir} {
    foreach {layer dir} [list metal1 $m1_dir metal2 $m2_dir] {
        if {$dir eq "h"} {
            iref_rect $layer $x $y 0.16 0.13
        } else {
            iref_rect $layer $x $y 0.13 0.16
        }
    }
    iref_rect via1 $x $y 0.13 0.13
}

proc iref_via2 {x y m2_dir} {
    if {$m2_dir eq "h"} {
        iref_rect metal2 $x $y 0.185 0.14
    } else {
        iref_rect metal2 $x $y 0.14 0.185
    }
    iref_rect metal3 $x $y 0.17 0.17
    iref_rect via2 $x $y 0.14 0.14
}

proc iref_via3 {x y m3_dir} {
    if {$m3_dir eq "h"} {
        iref_rect metal3 $x $y 0.19 0.17
    } else {
        iref_rect metal3 $x $y 0.17 0.19
    }
    iref_rect metal4 $x $y 0.2 0.2
    iref_rect via3 $x $y 0.16 0.16
}

proc iref_mcon {x y} {
    iref_rect locali $x $y 0.2 0.2
    iref_rect metal1 $x $y 0.2 0.2
    iref_rect viali $x $y 0.085 0.085
}

# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------

# Reads every instance of the subcircuit: model, W, L and nets.
proc iref_read_netlist {path cell} {
    global iref
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set inside 0
    set iref(devices) {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} continue
        set name [string range [lindex $words 0] 1 end]
        set nets {}
        set model {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model [string range $word 14 end]
            } else {
                lappend nets $word
            }
        }
        if {[dict exists $params nf] && [dict get $params nf] != 1} {
            error "$name: nf [dict get $params nf] is not drawn by this script"
        }
        set record [dict create model $model \
            w [dict get $params w] l [dict get $params l] nets $nets]
        set iref(dev,$name) $record
        lappend iref(devices) $name
    }
}

# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------

# Offsets of the generated nf=1 MOS cell from the centre of its channel:
# guard ring outline, pad centres and gate contact strips. The gate is
# contacted on the channel side only (side 1 on top, -1 below), which drops
# the far contact strip and shortens the ring on that side.
proc iref_mos_geometry {model w l side} {
    set pmos [string match pfet* $model]
    set half_x [expr {$l / 2.0 + 0.715}]
    if {$pmos} {
        set reach [expr {$w / 2.0 + 0.83}]
        set cut 0.35
        set gate_y [expr {$w / 2.0 + 0.32}]
        set gate_hi [expr {$w / 2.0 + 0.435}]
    } else {
        set reach [expr {$w / 2.0 + 0.785}]
        set cut 0.31
        set gate_y [expr {$w / 2.0 + 0.275}]
        set gate_hi [expr {$w / 2.0 + 0.39}]
    }
    set top [expr {$side > 0 ? $reach : $reach - $cut}]
    set bottom [expr {$side > 0 ? $reach - $cut : $reach}]
    return [dict create pmos $pmos side $side half_x $half_x top $top bottom $bottom \
        pad_x [expr {$l / 2.0 + 0.145}] gate_y $gate_y gate_hi $gate_hi \
        body [expr {$pmos ? "VSTORE" : "VSS"}]]
}

# A band entry is a schematic instance, {FLIP name} for one with its source
# on the right, {DUMMY model w l}, or the 1:K array.
proc iref_item {entry} {
    global iref
    if {[lindex $entry 0] eq "DUMMY"} {
        lassign $entry tag model w l
        incr iref(dummies)
        set body [expr {[string match pfet* $model] ? "VSTORE" : "VSS"}]
        return [dict create kind mos name DUMMY$iref(dummies) model $model \
            w $w l $l nets [list $body $body $body $body]]
    }
    if {[lindex $entry 0] eq "FLIP"} {
        return [dict merge [iref_item [lindex $entry 1]] {flip 1}]
    }
    if {$entry eq "ARRAY"} {
        return [dict create kind array name ARRAY]
    }
    if {![info exists iref(dev,$entry)]} {
        error "$entry is not an instance of the schematic"
    }
    if {[info exists iref(placed,$entry)]} {
        error "$entry is placed twice"
    }
    set iref(placed,$entry) 1
    set record $iref(dev,$entry)
    set kind [expr {[string match cap_mim* [dict get $record model]] ? "cap" : "mos"}]
    return [dict merge $record [dict create kind $kind name $entry]]
}

# Terminal actions of one MOS: tie to the ring, strap to the gate, or route.
proc iref_mos_roles {item} {
    lassign [dict get $item nets] drain gate source bulk
    set geometry [iref_mos_geometry [dict get $item model] [dict get $item w] [dict get $item l] 1]
    set body [dict get $geometry body]
    if {$bulk ne $body} {
        error "[dict get $item name]: body on $bulk"
    }
    # every source on the left unless flipped, so matched units conduct alike
    set left $source
    set right $drain
    if {[dict exists $item flip]} {
        set left $drain
        set right $source
    }
    set roles {}
    foreach {side net} [list left $left right $right] {
        if {$net eq $body} {
            dict set roles $side [list tie $net]
        } elseif {$net eq $gate} {
            dict set roles $side [list strap $net]
        } else {
            dict set roles $side [list route $net]
        }
    }
    dict set roles gate [list [expr {$gate eq $body ? "tie" : "route"}] $gate]
    return $roles
}

# ----------------------------------------------------------------------------
# Band placement
# ----------------------------------------------------------------------------

# Items are abutted left to right so that neighbouring guard rings merge;
# each item is aligned to the channel side of its band.
proc iref_build_band {index dir entries} {
    global iref
    set cursor $iref(x0)
    set items {}
    set height 0.0
    set previous ""
    set ring_edge $iref(x0)
    set margin $iref(band_margin)
    foreach entry $entries {
        if {[lindex $entry 0] eq "SPACE"} {
            set cursor [expr {$cursor + [lindex $entry 1]}]
            set previous gap
            continue
        }
        set item [iref_item $entry]
        switch [dict get $item kind] {
            mos {
                set geometry [iref_mos_geometry [dict get $item model] \
                    [dict get $item w] [dict get $item l] [expr {$dir eq "up" ? 1 : -1}]]
                dict set item geometry $geometry
                set half_x [dict get $geometry half_x]
                set ring_height [expr {[dict get $geometry top] + [dict get $geometry bottom]}]

                # Rings of unequal height do not abut: their contact rows
                # would clash, so they are spaced and joined by local interconnect.
                if {$previous eq "gap"} {
                    dict set item bridge $ring_edge
                } elseif {$previous ne "" && abs($previous - $ring_height) > 0.001} {
                    dict set item bridge $cursor
                    set cursor [expr {$cursor + $iref(ring_gap)}]
                }
                set previous $ring_height
                dict set item x [expr {$cursor + $half_x}]
                set cursor [expr {$cursor + 2.0 * $half_x}]
                set ring_edge $cursor
                set size [expr {$ring_height + 2.0 * $margin}]
            }
            cap {
                set previous gap
                set cursor [expr {$cursor + $iref(item_gap)}]
                set plate_w [expr {[dict get $item w] + 1.86}]
                dict set item x [expr {$cursor + $plate_w / 2.0}]
                set cursor [expr {$cursor + $plate_w + $iref(item_gap)}]
                set size [expr {[dict get $item l] + 0.4 + $iref(cap_tab) + $margin}]
            }
            array {
                set unit [iref_mos_geometry nfet_01v8 1 4 1]
                dict set item geometry $unit
                set cells {}
                foreach line [iref_array_grid] {
                    set row {}
                    foreach name $line {
                        if {$name eq "DUMMY"} { set name {DUMMY nfet_01v8 1 4} }
                        lappend row [iref_item $name]
                    }
                    lappend cells $row
                }
                dict set item cells $cells
                dict set item x [expr {$cursor + [dict get $unit half_x]}]
                set pitch_x [expr {2.0 * [dict get $unit half_x]}]
                set cursor [expr {$cursor + 13 * $pitch_x}]
                dict set item collector [expr {$cursor + 1.0}]
                set cursor [expr {$cursor + 3.4}]
                set size [expr {5 * ([dict get $unit top] + [dict get $unit bottom]) + 2.0 * $margin}]
            }
        }
        dict set item size $size
        set height [expr {max($height, $size)}]
        lappend items $item
    }
    set iref(band,$index) [dict create dir $dir items [iref_pad_jumpers [iref_gate_buses $items]] \
        height $height width $cursor]
}

# Facing pads of abutted units on one routed net are joined by a met1 jumper
# across the shared ring, and only the left one is routed.
proc iref_pad_jumpers {items} {
    for {set i 1} {$i < [llength $items]} {incr i} {
        set left [lindex $items [expr {$i - 1}]]
        set right [lindex $items $i]
        if {[dict get $left kind] ne "mos" || [dict get $right kind] ne "mos"} continue
        if {[dict exists $right bridge]} continue
        if {[dict get $left geometry bottom] != [dict get $right geometry bottom]} continue
        lassign [dict get [iref_mos_roles $left] right] action_left net_left
        lassign [dict get [iref_mos_roles $right] left] action_right net_right
        if {$action_left ne "route" || $action_right ne "route" || $net_left ne $net_right} continue
        dict set left jumper [expr {[dict get $right x] - [dict get $right geometry pad_x]}]
        dict set right joined 1
        lset items [expr {$i - 1}] $left
        lset items $i $right
    }
    return $items
}

# Abutted units of one width whose gates share a routed net get one met1 bus
# along their gate strips and a single stub from the middle unit.
proc iref_gate_buses {items} {
    set groups {}
    set current {}
    set key ""
    for {set i 0} {$i < [llength $items]} {incr i} {
        set item [lindex $items $i]
        set this ""
        if {[dict get $item kind] eq "mos"} {
            lassign [dict get [iref_mos_roles $item] gate] action net
            if {$action eq "route"} {
                set this [list $net [dict get $item w] [dict get $item model]]
            }
        }
        if {$this ne "" && $this eq $key && ![dict exists $item bridge]} {
            lappend current $i
        } else {
            if {[llength $current] > 0} { lappend groups $current }
            set current [expr {$this eq "" ? {} : [list $i]}]
        }
        set key $this
    }
    if {[llength $current] > 0} { lappend groups $current }
    foreach group $groups {
        if {[llength $group] < 2} continue
        set first [lindex $group 0]
        set last [lindex $group end]
        set middle [lindex $group [expr {[llength $group] / 2}]]
        foreach i $group {
            set item [lindex $items $i]
            dict set item gate_stub [expr {$i == $middle}]
            if {$i == $first} {
                dict set item gate_bus [list [dict get [lindex $items $first] x] \
                    [dict get [lindex $items $first] l] [dict get [lindex $items $last] x] \
                    [dict get [lindex $items $last] l]]
            }
            lset items $i $item
        }
    }
    return $items
}

# Channel centre of a device within its band, its ring on the channel side.
proc iref_align {band geometry} {
    global iref
    if {[dict get $band dir] eq "down"} {
        return [expr {$iref(band_margin) + [dict get $geometry bottom]}]
    }
    return [expr {[dict get $band height] - $iref(band_margin) - [dict get $geometry top]}]
}

# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

# A terminal is a met2 stub from a device into a channel: net, x, the side
# it comes from, its half width, and what it starts on (via1 on met1, via2
# on met3, or nothing).
proc iref_add_terminal {channel net x side half start band y_rel} {
    global iref
    lappend iref(terms,$channel) [dict create net $net x $x side $side \
        half $half start $start band $band y_rel $y_rel]
}

proc iref_collect_terminals {} {
    global iref
    for {set b 0} {$b < $iref(bands)} {incr b} {
        set band $iref(band,$b)
        set dir [dict get $band dir]
        set channel $iref(band_channel,$b)
        set side [expr {$dir eq "down" ? "above" : "below"}]
        foreach item [dict get $band items] {
            switch [dict get $item kind] {
                mos {
                    set geometry [dict get $item geometry]
                    set y_rel [iref_align $band $geometry]
                    set roles [iref_mos_roles $item]
                    set x [dict get $item x]
                    set pad [dict get $geometry pad_x]
                    set toward [expr {$dir eq "up" ? 1.0 : -1.0}]
                    foreach {role dx dy start} [list \
                        left [expr {-$pad}] 0.0 pad \
                        right $pad 0.0 pad \
                        gate 0.0 [expr {$toward * [dict get $geometry gate_y]}] gate] {
                        lassign [dict get $roles $role] action net
                        if {$action ne "route"} continue
                        if {$role eq "gate" && [dict exists $item gate_stub] \
                                && ![dict get $item gate_stub]} continue
                        if {$role eq "left" && [dict exists $item joined]} continue
                        iref_add_terminal $channel $net [expr {$x + $dx}] $side \
                            $iref(stub_half) $start $b [expr {$y_rel + $dy}]
                    }
                }
                cap {
                    lassign [dict get $item nets] top bottom
                    set x [dict get $item x]
                    if {$dir eq "down"} {
                        set y_rel [expr {$iref(band_margin) + 0.6}]
                    } else {
                        set y_rel [expr {[dict get $band height] - $iref(band_margin) - 0.6}]
                    }
                    iref_add_terminal $channel $top $x $side $iref(stub_half) tab $b $y_rel
                    iref_add_terminal $channel $bottom \
                        [expr {$x + [dict get $item w] / 2.0 + 0.3}] $side \
                        $iref(stub_half) tab $b $y_rel
                }
                array {
                    set x [dict get $item collector]
                    foreach net {VBN D2 NS} {
                        iref_add_terminal $channel $net $x $side $iref(stub_half) \
                            collector $b $iref(band_margin)
                        set x [expr {$x + $iref(spine_pitch)}]
                    }
                }
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

# A net seen in more than one channel gets a vertical met4 spine at a free
# slot near the middle of its terminals.
proc iref_place_spines {top_nets top_channel} {
    global iref
    array set low {}
    array set high {}
    array set xs {}
    for {set c 0} {$c < $iref(channels)} {incr c} {
        foreach term $iref(terms,$c) {
            set net [dict get $term net]
            lappend xs($net) [dict get $term x]
            if {![info exists low($net)] || $c < $low($net)} { set low($net) $c }
            if {![info exists high($net)] || $c > $high($net)} { set high($net) $c }
        }
    }
    foreach net $top_nets {
        set high($net) $top_channel
        if {![info exists low($net)]} { set low($net) $top_channel }
    }
    set iref(spines) {}
    set taken {}
    foreach net [lsort [array names low]] {
        if {$low($net) == $high($net)} continue
        set sorted [lsort -real $xs($net)]
        set middle [lindex $sorted [expr {[llength $sorted] / 2}]]
        set best {}
        for {set step 0} {$step < 400} {incr step} {
            foreach sign {1 -1} {
                set slot [expr {round(($middle - $iref(x0)) / $iref(spine_pitch)) + $sign * $step}]
                set x [expr {$iref(x0) + $slot * $iref(spine_pitch)}]
                if {$x < $iref(x0) || $x > $iref(spine_max)} continue
                if {[iref_spine_blocked $x $low($net) $high($net) $taken]} continue
                set best $x
                break
            }
            if {$best ne ""} break
        }
        if {$best eq ""} { error "no spine slot for $net" }
        lappend taken [list $best $low($net) $high($net)]
        dict set iref(spines) $net [list $best $low($net) $high($net)]
    }
}

proc iref_spine_blocked {x low high taken} {
    global iref
    foreach other $taken {
        lassign $other ox olow ohigh
        if {abs($ox - $x) < $iref(spine_pitch) - 0.01 && $low <= $ohigh && $olow <= $high} {
            return 1
        }
    }
    foreach block $iref(m4_blocks) {
        lassign $block x1 x2 blow bhigh
        if {$x > $x1 - 0.8 && $x < $x2 + 0.8 && $low <= $bhigh && $blow <= $high} {
            return 1
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------

# Tracks are packed from the bottom by left edge. A stub from below must end
# on a lower track than a stub from above at the same x, unless both carry
# the same net.
proc iref_route_channel {c} {
    global iref
    set terms $iref(terms,$c)
    array set span {}
    foreach term $terms {
        set net [dict get $term net]
        set x [dict get $term x]
        if {![info exists span($net)]} {
            set span($net) [list $x $x]
        }
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    foreach net [array names span] {
        if {[dict exists $iref(spines) $net]} {
            set sx [lindex [dict get $iref(spines) $net] 0]
            lassign $span($net) a b
            set span($net) [list [expr {min($a, $sx)}] [expr {max($b, $sx)}]]
        }
        lassign $span($net) a b
        set a [expr {$a - $iref(track_end)}]
        set b [expr {$b + $iref(track_end)}]
        if {$b - $a < 1.0} {
            set b [expr {$a + 1.0}]
        }
        set span($net) [list $a $b]
    }

    # vertical constraints
    array set below {}
    foreach net [array names span] { set below($net) {} }
    foreach low $terms {
        if {[dict get $low side] ne "below"} continue
        foreach high $terms {
            if {[dict get $high side] ne "above"} continue
            set net_low [dict get $low net]
            set net_high [dict get $high net]
            if {$net_low eq $net_high} continue
            set reach [expr {max([dict get $low half], $iref(land_half)) + \
                max([dict get $high half], $iref(land_half)) + $iref(clearance)}]
            if {abs([dict get $low x] - [dict get $high x]) < $reach} {
                lappend iref(clashes,$c) [list $net_low [dict get $low x] $net_high [dict get $high x]]
                if {[lsearch -exact $below($net_high) $net_low] < 0} {
                    lappend below($net_high) $net_low
                }
            }
        }
    }

    # constrained left-edge packing
    set left [array names span]
    set track 0
    array set assigned {}
    while {[llength $left] > 0} {
        set ready {}
        foreach net $left {
            set ok 1
            foreach other $below($net) {
                if {![info exists assigned($other)] || $assigned($other) >= $track} {
                    set ok 0
                    break
                }
            }
            if {$ok} { lappend ready [list [lindex $span($net) 0] $net] }
        }
        if {[llength $ready] == 0} {
            error "channel $c: cyclic stub constraints among $left: $iref(clashes,$c)"
        }
        set edge -1e9
        set placed {}
        foreach pair [lsort -real -index 0 $ready] {
            lassign $pair a net
            if {$a >= $edge} {
                set assigned($net) $track
                lappend placed $net
                set edge [expr {[lindex $span($net) 1] + 0.31}]
            }
        }
        set remaining {}
        foreach net $left {
            if {[lsearch -exact $placed $net] < 0} { lappend remaining $net }
        }
        set left $remaining
        incr track
    }
    set iref(tracks,$c) $track
    foreach net [array names span] {
        dict set iref(channel,$c) $net [list $assigned($net) {*}$span($net)]
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc iref_draw_mos {item cx cy} {
    set geometry [dict get $item geometry]
    set model [dict get $item model]
    set w [dict get $item w]
    set l [dict get $item l]
    set half_x [dict get $geometry half_x]
    set low [expr {$cy - [dict get $geometry bottom]}]
    box [iref_um [expr {$cx - $half_x}]] [iref_um $low] [iref_um [expr {$cx - $half_x}]] [iref_um $low]
    set side [dict get $geometry side]
    magic::gencell sky130::sky130_fd_pr__$model [dict get $item name] w $w l $l nf 1 \
        topc [expr {$side > 0}] botc [expr {$side < 0}]
    iref_mos_terminals $item $cx $cy [iref_mos_roles $item]
}

# Ties, straps and the via1 landings of the routed terminals.
proc iref_mos_terminals {item cx cy roles} {
    set geometry [dict get $item geometry]
    set w [dict get $item w]
    set l [dict get $item l]
    set half_x [dict get $geometry half_x]
    set pad [dict get $geometry pad_x]
    set gate_y [dict get $geometry gate_y]
    set gate_hi [dict get $geometry gate_hi]
    set toward [dict get $geometry side]
    set ring [expr {$toward > 0 ? [dict get $geometry top] : -[dict get $geometry bottom]}]
    foreach {side sign} {left -1 right 1} {
        lassign [dict get $roles $side] action net
        set px [expr {$cx + $sign * $pad}]
        switch $action {
            tie {
                iref_paint locali [expr {$cx + $sign * ($l / 2.0 + 0.06)}] [expr {$cy - 0.085}] \
                    [expr {$cx + $sign * $half_x}] [expr {$cy + 0.085}]
            }
            strap {
                iref_paint metal1 [expr {$cx + $sign * ($l / 2.0 - 0.1)}] \
                    [expr {$cy + $toward * ($w / 2.0 - 0.1)}] \
                    [expr {$cx + $sign * ($l / 2.0 + 0.26)}] [expr {$cy + $toward * $gate_hi}]
            }
            route {
                if {$side eq "left" && [dict exists $item joined]} continue
                iref_via1 $px $cy v v
                if {$side eq "right" && [dict exists $item jumper]} {
                    iref_paint metal1 [expr {$px - 0.115}] [expr {$cy - 0.13}] \
                        [expr {[dict get $item jumper] + 0.115}] [expr {$cy + 0.13}]
                }
            }
        }
    }
    lassign [dict get $roles gate] action net
    if {$action eq "tie"} {
        iref_paint locali [expr {$cx - 0.085}] [expr {$cy + $toward * ($w / 2.0 + 0.25)}] \
            [expr {$cx + 0.085}] [expr {$cy + $ring}]
    } elseif {![dict exists $item gate_stub] || [dict get $item gate_stub]} {
        iref_via1 $cx [expr {$cy + $toward * $gate_y}] h v
    }
    if {[dict exists $item gate_bus]} {
        lassign [dict get $item gate_bus] x1 l1 x2 l2
        set gy [expr {$cy + $toward * $gate_y}]
        iref_paint metal1 [expr {$x1 - $l1 / 2.0 + 0.02}] [expr {$gy - 0.115}] \
            [expr {$x2 + $l2 / 2.0 - 0.02}] [expr {$gy + 0.115}]
    }
}

# The plate faces its channel through two tabs: the top plate by met4 past
# the bottom plate, then via3 and via2; the bottom plate by a met3 tab.
proc iref_draw_cap {item cx base band} {
    global iref
    set w [dict get $item w]
    set l [dict get $item l]
    set plate_x [expr {$cx - $w / 2.0 - 0.93}]
    set plate_h [expr {$l + 0.4}]
    if {[dict get $band dir] eq "down"} {
        set toward -1.0
        set plate_y [expr {$base + $iref(band_margin) + $iref(cap_tab)}]
        set near $plate_y
    } else {
        set toward 1.0
        set near [expr {$base + [dict get $band height] - $iref(band_margin) - $iref(cap_tab)}]
        set plate_y [expr {$near - $plate_h}]
    }
    box [iref_um $plate_x] [iref_um $plate_y] [iref_um $plate_x] [iref_um $plate_y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 [dict get $item name] w $w l $l
    set tab_y [expr {$near + $toward * ($iref(cap_tab) - 0.6)}]

    # top plate
    iref_paint metal4 [expr {$cx - 0.3}] [expr {$tab_y + $toward * 0.3}] [expr {$cx + 0.3}] \
        [expr {$near - $toward * 0.7}]
    iref_rect metal3 $cx $tab_y 0.3 0.3
    iref_via3 $cx $tab_y h
    iref_via2 $cx $tab_y v

    # bottom plate
    set bx [expr {$cx + $w / 2.0 + 0.3}]
    iref_paint metal3 [expr {$bx - 0.3}] [expr {$tab_y + $toward * 0.3}] [expr {$bx + 0.3}] \
        [expr {$near - $toward * 0.5}]
    iref_via2 $bx $tab_y v
}

# The 1:K array routes inside itself: a met1 gate bus per row, met2 rows for
# D2 and NS over the pads, and met3 collectors at the right end.
proc iref_draw_array {item base} {
    global iref
    set unit [dict get $item geometry]
    set half_x [dict get $unit half_x]
    set pitch_y [expr {[dict get $unit top] + [dict get $unit bottom]}]
    set pad [dict get $unit pad_x]
    set gate_y [dict get $unit gate_y]
    set cells [dict get $item cells]
    set x_first [dict get $item x]
    set collector [dict get $item collector]
    set l 4.0
    set w 1.0
    for {set row 0} {$row < 5} {incr row} {
        set cy [expr {$base + $iref(band_margin) + [dict get $unit bottom] + $row * $pitch_y}]
        set tracks {}
        for {set col 0} {$col < 13} {incr col} {
            set device [lindex [lindex $cells $row] $col]
            set name [dict get $device name]
            set cx [expr {$x_first + $col * 2.0 * $half_x}]
            if {[dict get $device model] ne "nfet_01v8" || [dict get $device w] != $w \
                    || [dict get $device l] != $l} {
                error "$name does not match the array unit"
            }
            dict set device geometry $unit
            set low [expr {$cy - [dict get $unit bottom]}]
            box [iref_um [expr {$cx - $half_x}]] [iref_um $low] [iref_um [expr {$cx - $half_x}]] \
                [iref_um $low]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 [dict get $device name] \
                w $w l $l nf 1 topc 1 botc 0
            set roles [iref_mos_roles $device]
            if {[string match DUMMY* [dict get $device name]]} {
                iref_mos_terminals $device $cx $cy $roles
                continue
            }
            foreach {side sign} {left -1 right 1} {
                lassign [dict get $roles $side] action net
                set px [expr {$cx + $sign * $pad}]
                switch $action {
                    tie {
                        iref_paint locali [expr {$cx + $sign * ($l / 2.0 + 0.06)}] \
                            [expr {$cy - 0.085}] [expr {$cx + $sign * $half_x}] [expr {$cy + 0.085}]
                    }
                    strap {
                        iref_paint metal1 [expr {$cx + $sign * ($l / 2.0 - 0.1)}] \
                            [expr {$cy + $w / 2.0 - 0.1}] [expr {$cx + $sign * ($l / 2.0 + 0.26)}] \
                            [expr {$cy + [dict get $unit gate_hi]}]
                    }
                    route {
                        set track_y [expr {$cy + ($net eq "D2" ? 0.3 : -0.3)}]
                        iref_via1 $px $track_y v h
                        dict lappend tracks $net $px
                    }
                }
            }
            dict lappend tracks VBN $cx
        }
        if {[llength $tracks] == 0} continue

        # gate bus and the row's exits to the collectors
        set gates [lsort -real [dict get $tracks VBN]]
        set gy [expr {$cy + $gate_y}]
        iref_paint metal1 [expr {[lindex $gates 0] - $l / 2.0 + 0.02}] [expr {$gy - 0.115}] \
            [expr {[lindex $gates end] + $l / 2.0 - 0.02}] [expr {$gy + 0.115}]
        iref_via1 [lindex $gates end] $gy h h
        set x_collector $collector
        foreach {net y_off start} [list VBN $gate_y [lindex $gates end] D2 0.3 {} NS -0.3 {}] {
            set ty [expr {$cy + $y_off}]
            if {$start eq ""} {
                set start [lindex [lsort -real [dict get $tracks $net]] 0]
            }
            iref_paint metal2 [expr {$start - 0.13}] [expr {$ty - 0.13}] \
                [expr {$x_collector + 0.185}] [expr {$ty + 0.13}]
            iref_via2 $x_collector $ty h
            dict lappend iref(collector_rows) $net $ty
            set x_collector [expr {$x_collector + $iref(spine_pitch)}]
        }
    }

    # collectors down to the band edge
    set x_collector $collector
    foreach net {VBN D2 NS} {
        set top [lindex [lsort -real [dict get $iref(collector_rows) $net]] end]
        iref_paint metal3 [expr {$x_collector - 0.17}] [expr {$base + $iref(band_margin) - 0.17}] \
            [expr {$x_collector + 0.17}] [expr {$top + 0.17}]
        iref_via2 $x_collector [expr {$base + $iref(band_margin)}] v
        set x_collector [expr {$x_collector + $iref(spine_pitch)}]
    }
}

# Stubs, tracks and via3 landings of one channel.
proc iref_draw_channel {c} {
    global iref
    set floor $iref(channel_base,$c)
    set vias {}
    dict for {net record} $iref(channel,$c) { dict set vias $net {} }
    foreach term $iref(terms,$c) {
        set net [dict get $term net]
        lassign [dict get $iref(channel,$c) $net] track
        set ty [expr {$floor + $iref(track_edge) + $track * $iref(track_pitch)}]
        set x [dict get $term x]
        set half [dict get $term half]
        set band [dict get $term band]
        if {$band eq "rail"} {
            set y0 [dict get $term y_rel]
        } else {
            set y0 [expr {$iref(band_base,$band) + [dict get $term y_rel]}]
        }
        iref_paint metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $ty

        # A stub of the same net close by shares its via, so no notch is left.
        set shared ""
        foreach other [dict get $vias $net] {
            if {abs($other - $x) < 0.6} { set shared $other }
        }
        if {$shared eq ""} {
            iref_via2 $x $ty v
            dict lappend vias $net $x
        } else {
            iref_paint metal2 [expr {min($x, $shared) - 0.14}] [expr {$ty - 0.185}] \
                [expr {max($x, $shared) + 0.14}] [expr {$ty + 0.185}]
        }
        if {[dict get $term start] eq "rail"} {
            iref_via1 $x $y0 v v
        }
    }
    dict for {net record} $iref(channel,$c) {
        lassign $record track a b
        set ty [expr {$floor + $iref(track_edge) + $track * $iref(track_pitch)}]
        iref_paint metal3 $a [expr {$ty - $iref(track_half)}] $b [expr {$ty + $iref(track_half)}]
        set iref(track_y,$c,$net) $ty
    }
}

proc iref_draw_spines {} {
    global iref
    dict for {net record} $iref(spines) {
        lassign $record x low high
        set ys {}
        for {set c $low} {$c <= $high} {incr c} {
            if {[info exists iref(track_y,$c,$net)]} {
                set ty $iref(track_y,$c,$net)
                iref_via3 $x $ty h
                lappend ys $ty
            }
        }
        set ys [lsort -real $ys]
        iref_paint metal4 [expr {$x - $iref(spine_half)}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$x + $iref(spine_half)}] [expr {[lindex $ys end] + 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc draw_anise_iref {} {
    global iref
    array unset iref
    iref_rules
    set iref(dummies) 0
    set iref(collector_rows) {}
    iref_read_netlist build/xschem/anise_iref.spice anise_iref

    # bands and channels
    set iref(bands) 0
    set iref(channels) 0
    set previous_channel -1
    set pending_up {}
    foreach entry [iref_floorplan] {
        if {$entry eq "channel"} {
            set iref(terms,$iref(channels)) {}
            foreach b $pending_up { set iref(band_channel,$b) $iref(channels) }
            set pending_up {}
            set previous_channel $iref(channels)
            incr iref(channels)
            lappend iref(sequence) [list channel [expr {$iref(channels) - 1}]]
            continue
        }
        lassign $entry dir entries
        set b $iref(bands)
        iref_build_band $b $dir $entries
        if {$dir eq "down"} {
            set iref(band_channel,$b) $previous_channel
        } else {
            lappend pending_up $b
        }
        lappend iref(sequence) [list band $b]
        incr iref(bands)
    }
    foreach name $iref(devices) {
        if {![info exists iref(placed,$name)]} { error "$name is not placed" }
    }
    set width 0.0
    for {set b 0} {$b < $iref(bands)} {incr b} {
        set width [expr {max($width, [dict get $iref(band,$b) width])}]
    }
    set width [expr {$width + 1.0}]
    set top_channel [expr {$iref(channels) - 1}]

    # capacitors block the spines that would cross their band
    set iref(m4_blocks) {}
    set iref(spine_max) [expr {$width - 1.0}]
    for {set b 0} {$b < $iref(bands)} {incr b} {
        foreach item [dict get $iref(band,$b) items] {
            if {[dict get $item kind] ne "cap"} continue
            set half [expr {[dict get $item w] / 2.0 + 0.93}]
            set c $iref(band_channel,$b)
            if {[dict get $iref(band,$b) dir] eq "up"} { incr c -1 }
            lappend iref(m4_blocks) [list [expr {[dict get $item x] - $half}] \
                [expr {[dict get $item x] + $half}] $c $c]
        }
    }

    iref_collect_terminals

    # rail terminals and port stubs
    iref_add_terminal 0 VSS $iref(x0) below $iref(stub_half) rail rail 0.0
    iref_place_spines {VSTORE EN VBP VBN RDY} $top_channel
    set port_x {}
    foreach net {EN VBP VBN RDY} {
        lappend port_x [list [lindex [dict get $iref(spines) $net] 0] $net]
    }
    set last -1e9
    set iref(ports) {}
    foreach pair [lsort -real -index 0 $port_x] {
        lassign $pair x net
        set x [expr {max($x + 0.4, $last + $iref(port_space))}]
        set last $x
        dict set iref(ports) $net $x
        iref_add_terminal $top_channel $net $x above $iref(port_half) port rail 0.0
    }
    set vstore_x [expr {[lindex [dict get $iref(spines) VSTORE] 0] + 0.4}]
    dict for {net x} $iref(ports) {
        if {abs($x - $vstore_x) < 1.0} { set vstore_x [expr {$x + 1.0}] }
    }
    iref_add_terminal $top_channel VSTORE $vstore_x above $iref(stub_half) rail rail 0.0

    # channel routing and vertical placement
    for {set c 0} {$c < $iref(channels)} {incr c} {
        iref_route_channel $c
    }
    set y $iref(rail)
    foreach entry $iref(sequence) {
        lassign $entry kind index
        if {$kind eq "channel"} {
            set iref(channel_base,$index) $y
            set y [expr {$y + 2.0 * $iref(track_edge) + \
                ($iref(tracks,$index) - 1) * $iref(track_pitch)}]
        } else {
            set iref(band_base,$index) $y
            set y [expr {$y + [dict get $iref(band,$index) height] + $iref(band_gap)}]
        }
    }
    set height [expr {$y + $iref(rail)}]
    set iref(width) $width
    set iref(height) $height

    # rail terminals need absolute starts
    set fixed {}
    foreach term $iref(terms,0) {
        if {[dict get $term start] eq "rail"} {
            dict set term y_rel [expr {$iref(rail) / 2.0}]
        }
        lappend fixed $term
    }
    set iref(terms,0) $fixed
    set fixed {}
    foreach term $iref(terms,$top_channel) {
        switch [dict get $term start] {
            rail { dict set term y_rel [expr {$height - $iref(rail) / 2.0}] }
            port { dict set term y_rel $height }
        }
        lappend fixed $term
    }
    set iref(terms,$top_channel) $fixed

    # devices
    file mkdir build/layout
    # A saved copy found on the search path is cleared before drawing.
    load anise_iref -force
    select top cell
    select area
    delete
    for {set b 0} {$b < $iref(bands)} {incr b} {
        set band $iref(band,$b)
        set base $iref(band_base,$b)
        foreach item [dict get $band items] {
            switch [dict get $item kind] {
                mos {
                    set cy [expr {$base + [iref_align $band [dict get $item geometry]]}]
                    iref_draw_mos $item [dict get $item x] $cy
                    if {[dict exists $item bridge]} {
                        if {[dict get $band dir] eq "down"} {
                            set ring_y [expr {$base + $iref(band_margin)}]
                        } else {
                            set ring_y [expr {$base + [dict get $band height] - $iref(band_margin)}]
                        }
                        iref_paint locali [dict get $item bridge] [expr {$ring_y - 0.085}] \
                            [expr {[dict get $item x] - [dict get $item geometry half_x]}] \
                            [expr {$ring_y + 0.085}]
                    }
                }
                cap { iref_draw_cap $item [dict get $item x] $base $band }
                array { iref_draw_array $item $base }
            }
        }
    }

    # channels and spines
    for {set c 0} {$c < $iref(channels)} {incr c} {
        iref_draw_channel $c
    }
    iref_draw_spines

    # rails, ring straps and the nwell
    iref_paint metal1 0 0 $width $iref(rail)
    iref_paint metal1 0 [expr {$height - $iref(rail)}] $width $height
    set nmos_top 0
    set pmos_bottom $height
    set nwell_low $height
    set nwell_high 0
    for {set b 0} {$b < $iref(bands)} {incr b} {
        set band $iref(band,$b)
        set first [lindex [dict get $band items] 0]
        set base $iref(band_base,$b)
        if {[dict get $first kind] eq "array"} {
            set cy [expr {$base + $iref(band_margin) + [dict get $first geometry bottom]}]
            set pmos 0
        } else {
            set cy [expr {$base + [iref_align $band [dict get $first geometry]]}]
            set pmos [dict get $first geometry pmos]
        }
        iref_paint locali $iref(strap_x1) [expr {$cy - 0.2}] [expr {$iref(x0) + 0.085}] \
            [expr {$cy + 0.2}]
        iref_mcon [expr {($iref(strap_x1) + $iref(strap_x2)) / 2.0}] $cy
        if {$pmos} {
            set pmos_bottom [expr {min($pmos_bottom, $cy - 0.5)}]
            set nwell_low [expr {min($nwell_low, $base)}]
            set nwell_high [expr {max($nwell_high, $base + [dict get $band height])}]
        } else {
            set nmos_top [expr {max($nmos_top, $cy + 0.5)}]
        }
    }
    iref_paint metal1 $iref(strap_x1) 0 $iref(strap_x2) $nmos_top
    iref_paint metal1 $iref(strap_x1) $pmos_bottom $iref(strap_x2) $height
    iref_paint nwell [expr {$iref(x0) - 0.8}] [expr {$nwell_low - 0.1}] \
        [expr {$width - 0.5}] [expr {$nwell_high + 0.1}]

    # labels and ports
    set order 1
    foreach {net layer x1 y1 x2 y2} [list \
        VSTORE metal1 0 [expr {$height - $iref(rail)}] $width $height \
        VSS metal1 0 0 $width $iref(rail)] {
        box [iref_um $x1] [iref_um $y1] [iref_um $x2] [iref_um $y2]
        label $net c $layer
        port make $order
        incr order
    }
    foreach net {EN VBP VBN RDY} {
        set x [dict get $iref(ports) $net]
        iref_paint metal2 [expr {$x - $iref(port_half)}] [expr {$height - 1.0}] \
            [expr {$x + $iref(port_half)}] $height
        box [iref_um [expr {$x - $iref(port_half)}]] [iref_um [expr {$height - 1.0}]] \
            [iref_um [expr {$x + $iref(port_half)}]] [iref_um $height]
        label $net c metal2
        port make $order
        incr order
    }

    select top cell
    set cells [concat anise_iref [cellname list children anise_iref]]
    set here [pwd]
    cd build/layout
    writeall force {*}$cells
    cd $here
    puts [format "anise_iref: %.2f x %.2f um" $width $height]
}
