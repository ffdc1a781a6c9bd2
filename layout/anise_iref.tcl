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
# Devices
# ----------------------------------------------------------------------------

# Every instance of the schematic with its size and nets, drain gate source
# body (a capacitor: top plate, bottom plate). LVS holds this list to the
# schematic. The matched units are written one by one in the schematic too,
# so each gets its own mismatch draw.
proc iref_devices {} {
    global iref
    set table {
        MP1   pfet_01v8      1    4    VBP   VBP   VSTORE VSTORE
        MP2A  pfet_01v8      1    4    VBN   VBP   VSTORE VSTORE
        MP2B  pfet_01v8      1    4    VBN   VBP   VSTORE VSTORE
        MP3A  pfet_01v8      1    4    NG    VBP   VSTORE VSTORE
        MP3B  pfet_01v8      1    4    NG    VBP   VSTORE VSTORE
        MN1   nfet_01v8      1    4    VBN   VBN   VSS    VSS
        MD1   nfet_01v8      0.42 8.71 NG    NG    ND1    VSS
        MD2   nfet_01v8      0.42 8.71 ND1   NG    ND2    VSS
        MD3   nfet_01v8      0.42 8.71 ND2   NG    NS     VSS
        MR1   nfet_01v8      0.42 8.71 NS    NG    NR1    VSS
        MR2   nfet_01v8      0.42 8.71 NR1   NG    NR2    VSS
        MR3   nfet_01v8      0.42 8.71 NR2   NG    NR3    VSS
        MR4   nfet_01v8      0.42 8.71 NR3   NG    NR4    VSS
        MR5   nfet_01v8      0.42 8.71 NR4   NG    NR5    VSS
        MR6   nfet_01v8      0.42 8.71 NR5   NG    NR6    VSS
        MR7   nfet_01v8      0.42 8.71 NR6   NG    NR7    VSS
        MR8   nfet_01v8      0.42 8.71 NR7   NG    NR8    VSS
        MR9   nfet_01v8      0.42 8.71 NR8   NG    NR9    VSS
        MR10  nfet_01v8      0.42 8.71 NR9   NG    VSS    VSS
        MCP   pfet_01v8      0.42 4    VBP   EN    VSTORE VSTORE
        MCN   nfet_01v8      1    0.5  VBN   ENB   VSS    VSS
        MCG   nfet_01v8      0.42 0.5  NG    ENB   VSS    VSS
        MCS   nfet_01v8      2    0.5  NS    ENB   VSS    VSS
        MPI   pfet_01v8      0.42 0.5  ENB   EN    VSTORE VSTORE
        MNI   nfet_01v8      0.42 2    ENB   EN    VSS    VSS
        MSL1  pfet_01v8      0.42 20   SL1   VSS   VSTORE VSTORE
        MSL2  pfet_01v8      0.42 20   SL2   VSS   SL1    VSTORE
        MSL3  pfet_01v8      0.42 20   SL3   VSS   SL2    VSTORE
        MSL4  pfet_01v8      0.42 20   SL4   VSS   SL3    VSTORE
        MSL5  pfet_01v8      0.42 20   SL5   VSS   SL4    VSTORE
        MSL6  pfet_01v8      0.42 20   SL6   VSS   SL5    VSTORE
        MSRN  pfet_01v8      0.42 0.5  SR    NSUB  SL6    VSTORE
        MSRH  pfet_01v8      0.42 0.5  SR    HR    SL6    VSTORE
        MSE   nfet_01v8      0.42 0.5  SR    EN    KX     VSS
        MSD   nfet_01v8      0.42 4    KX    KX    VSS    VSS
        MSK1  nfet_01v8      1    4    KX    VBN   VSS    VSS
        MSK2  nfet_01v8      1    4    KX    VBN   VSS    VSS
        MS1   nfet_01v8      0.42 4    VBP   KX    VSS    VSS
        MSH1  nfet_01v8      0.42 4    HR    KX    VSS    VSS
        MSH2  nfet_01v8      0.42 4    HR    KX    VSS    VSS
        MSH3  nfet_01v8      0.42 4    HR    KX    VSS    VSS
        MTL1  pfet_01v8      0.42 20   TL1   VSS   VSTORE VSTORE
        MTL2  pfet_01v8      0.42 20   TL2   VSS   TL1    VSTORE
        MTL3  pfet_01v8      0.42 20   TL3   VSS   TL2    VSTORE
        MTL4  pfet_01v8      0.42 20   TL4   VSS   TL3    VSTORE
        MTL5  pfet_01v8      0.42 20   TL5   VSS   TL4    VSTORE
        MTL6  pfet_01v8      0.42 20   TL6   VSS   TL5    VSTORE
        MTL7  pfet_01v8      0.42 20   TL7   VSS   TL6    VSTORE
        MTL8  pfet_01v8      0.42 20   TL8   VSS   TL7    VSTORE
        MTSN  pfet_01v8      0.42 0.5  NSU   NSUB  TL8    VSTORE
        MTSH  pfet_01v8      0.42 0.5  NSU   HR    TL8    VSTORE
        MNU   nfet_01v8      16   1    NSU   VBN   VSS    VSS
        MPH   pfet_01v8      0.42 0.5  NSU   EN    VSTORE VSTORE
        CSU   cap_mim_m3_1   6    6    VSTORE NSU
        MIP   pfet_01v8      0.42 0.5  NSUB  NSU   NX     VSTORE
        MIS   pfet_01v8      1    4    NX    VBP   VSTORE VSTORE
        MIE   pfet_01v8      0.42 0.5  NX    EN    VSTORE VSTORE
        MIN   nfet_01v8      0.42 0.5  NSUB  NSU   VSS    VSS
        MRP   pfet_01v8      1    4    HR    VBP   VSTORE VSTORE
        MRE   nfet_01v8      0.42 0.5  HR    ENB   VSS    VSS
        MHP   pfet_01v8      0.42 0.5  HL    HR    VSTORE VSTORE
        MHN   nfet_01v8      0.42 0.5  HL    HR    HX     VSS
        MHS   nfet_01v8      1    4    HX    VBN   VSS    VSS
        MHE   nfet_01v8      0.42 0.5  HX    ENB   VSS    VSS
        MPC   pfet_01v8      1    4    VC    VBP   VSTORE VSTORE
        MND   nfet_01v8      0.42 0.5  VC    NSU   VSS    VSS
        MND2  nfet_01v8      0.42 0.5  VC    HL    VSS    VSS
        MNDK  nfet_01v8      0.42 0.5  VC    KX    VSS    VSS
        MNE   nfet_01v8      0.42 0.5  VC    ENB   VSS    VSS
        C1    cap_mim_m3_1   15   15   VC    VSS
        MNV   nfet_01v8      1    4    VCB   VC    VSS    VSS
        MPVS  pfet_01v8      1    4    VX    VBP   VSTORE VSTORE
        MPV   pfet_01v8      0.42 0.5  VCB   RDY   VX     VSTORE
        MPVE  pfet_01v8      0.42 0.5  VCB   EN    VSTORE VSTORE
        MPVN  pfet_01v8      0.42 0.5  VCB   NSUB  VSTORE VSTORE
        MPVH  pfet_01v8      0.42 0.5  VCB   HR    VSTORE VSTORE
        MPR1  pfet_01v8      0.42 0.5  RX    VCB   VSTORE VSTORE
        MPR2  pfet_01v8      0.42 0.5  RDY   ENB   RX     VSTORE
        MPRE  pfet_01v8      0.42 0.5  RX    EN    VSTORE VSTORE
        MNR1  nfet_01v8      0.42 0.5  RDY   VCB   VSS    VSS
        MNR2  nfet_01v8      0.42 0.5  RDY   ENB   VSS    VSS
        MCAS  nfet_01v8_lvt  16   1    VBP   VBN   D2     VSS
    }
    set iref(devices) {}
    while {[llength $table] > 0} {
        set name [lindex $table 0]
        set model [lindex $table 1]
        set count [expr {[string match cap_* $model] ? 6 : 8}]
        lassign [lrange $table 1 $count-1] model w l
        iref_device $name $model $w $l [lrange $table 4 $count-1]
        set table [lrange $table $count end]
    }
    # the 32 MN2 units of the 1:K pair and the 16 MRN units of the replica
    for {set i 1} {$i <= 32} {incr i} {
        iref_device [format MN2%02d $i] nfet_01v8 1 4 {D2 VBN NS VSS}
    }
    for {set i 1} {$i <= 16} {incr i} {
        iref_device [format MRN%02d $i] nfet_01v8 1 4 {HR VBN NS VSS}
    }
}

proc iref_device {name model w l nets} {
    global iref
    if {[info exists iref(dev,$name)]} { error "$name is listed twice" }
    set iref(dev,$name) [dict create model $model w $w l $l nets $nets]
    lappend iref(devices) $name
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

# Local straps inside a band. A gate bus is a met1 bar along the gate
# strips of abutted units of one width and gate net, with a single stub
# from the named unit: first, last, stub.
proc iref_gate_bus_table {} {
    return {
        MD1   MR5   MR2
        MR6   MR10  MR8
        MRN01 MRN08 MRN05
        MRN09 MRN16 MRN13
        MHS   MSK2  MSK1
        MSD   MS1   MS1
        MSH1  MSH3  MSH2
        MIS   MRP   MP1
        MHP   MPVH  MTSH
        MPRE  MCP   MPI
        MSL1  MSL5  MSL3
        MSL6  MTL4  MTL2
        MTL5  MTL8  MTL7
    }
}

# A jumper is a met1 bar across the shared ring of two abutted units, from
# the right pad of the named unit to the left pad of its neighbour on the
# same net; only the left pad is routed.
proc iref_jumper_table {} {
    return {
        MD1 MD2 MD3 MR1 MR2 MR3 MR4
        MR6 MR7 MR8 MR9
        MRN01 MRN02 MRN03 MRN04 MRN05 MRN06 MRN07
        MRN09 MRN10 MRN11 MRN12 MRN13 MRN14 MRN15
        MPR1 MIE
        MSL1 MSL2 MSL3 MSL4
        MTL1 MTL2 MTL3
        MTL5 MTL6 MTL7
    }
}

proc iref_index {items name} {
    for {set i 0} {$i < [llength $items]} {incr i} {
        if {[dict get [lindex $items $i] name] eq $name} { return $i }
    }
    return -1
}

proc iref_pad_jumpers {items} {
    foreach name [iref_jumper_table] {
        set i [iref_index $items $name]
        if {$i < 0} continue
        set left [lindex $items $i]
        set right [lindex $items [expr {$i + 1}]]
        if {$right eq "" || [dict get $left kind] ne "mos" || [dict get $right kind] ne "mos" \
                || [dict exists $right bridge] \
                || [dict get $left geometry bottom] != [dict get $right geometry bottom]} {
            error "$name: no abutted unit on its right to jump to"
        }
        lassign [dict get [iref_mos_roles $left] right] action_left net_left
        lassign [dict get [iref_mos_roles $right] left] action_right net_right
        if {$action_left ne "route" || $action_right ne "route" || $net_left ne $net_right} {
            error "$name: the jumper joins $net_left to $net_right"
        }
        dict set left jumper [expr {[dict get $right x] - [dict get $right geometry pad_x]}]
        dict set right joined 1
        lset items $i $left
        lset items [expr {$i + 1}] $right
    }
    return $items
}

proc iref_gate_buses {items} {
    foreach {first last stub} [iref_gate_bus_table] {
        set i1 [iref_index $items $first]
        if {$i1 < 0} continue
        set i2 [iref_index $items $last]
        set is [iref_index $items $stub]
        if {$i2 <= $i1 || $is < $i1 || $is > $i2} {
            error "gate bus $first to $last: not one row with $stub inside"
        }
        set key ""
        for {set i $i1} {$i <= $i2} {incr i} {
            set item [lindex $items $i]
            if {[dict get $item kind] ne "mos" || ($i > $i1 && [dict exists $item bridge])} {
                error "gate bus $first to $last: [dict get $item name] is not an abutted unit"
            }
            lassign [dict get [iref_mos_roles $item] gate] action net
            set this [list $action $net [dict get $item w] [dict get $item model]]
            if {$key ne "" && $this ne $key} {
                error "gate bus $first to $last: [dict get $item name] differs"
            }
            set key $this
            dict set item gate_stub [expr {$i == $is}]
            if {$i == $i1} {
                dict set item gate_bus [list [dict get $item x] [dict get $item l] \
                    [dict get [lindex $items $i2] x] [dict get [lindex $items $i2] l]]
            }
            lset items $i $item
        }
        if {[lindex $key 0] ne "route"} { error "gate bus $first to $last: gates are tied" }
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
# Wiring
# ----------------------------------------------------------------------------

# Met3 tracks of each channel as net and track, counted from the bottom.
# A routed terminal drops in met2 straight to its net's track in the channel
# on its band's side, and a track runs between its net's outermost terminals
# and spine. Where a stub rising from below meets a stub coming down from
# above at the same x, the lower net takes the lower track. Channel 3 is the
# logic channel; the slow nodes HR, VC and VCB take its lowest tracks, next
# to the devices they join.
proc iref_tracks {} {
    return {
        0 {VSS 0  NR3 0  NR4 0  NR5 0
           ND1 1  ND2 1  NG 1   NR2 1
           NS 2
           NR1 3}
        1 {NR5 0
           NG 1   NR6 1  NR7 1  NR8 1  NR9 1  VBN 1  VSTORE 1
           D2 2
           NSU 3  VBP 3
           VSS 4
           NS 5
           VC 6}
        2 {NS 0
           HR 1
           VBN 2}
        3 {HR 0   NG 0   VCB 0
           VBN 1  VC 1
           HX 2   TL8 2
           NX 3
           VX 4
           KX 5   NSUB 5
           VBP 6
           NS 7
           HL 8   NSU 8
           SL6 9
           RDY 10
           ENB 11
           EN 12
           SR 13
           RX 14}
        4 {SL5 0
           SL1 1  SL2 1  SL3 1  SL4 1  TL4 1  VSS 1
           SL6 2  TL3 2
           TL1 3  TL2 3}
        5 {TL4 0
           EN 1   RDY 1  TL5 1  TL6 1  TL7 1  TL8 1  VBN 1  VSS 1
           VBP 2  VSTORE 2}
    }
}

# Met4 spines joining one net's tracks in several channels: net, x, and the
# lowest and highest channel joined. They sit on a 0.8 um pitch from the
# left edge (x = 2.5 + 0.8 k), near the middle of the net's terminals, and
# stay clear of the capacitors' met4.
proc iref_spines {} {
    return {
        NG      28.1  0 3
        NS      44.9  0 3
        NR5     87.3  0 1
        VSS     56.1  0 5
        VBN     48.1  1 5
        VBP     55.3  1 5
        VSTORE  82.5  1 5
        NSU     88.1  1 3
        VC      68.9  1 3
        HR      52.9  2 3
        EN      85.7  3 5
        RDY     81.7  3 5
        TL8     87.3  3 5
        SL6     65.7  3 4
        TL4     108.9 4 5
    }
}

# Met2 port stubs at the top edge, each 0.4 um right of its spine, and the
# VSTORE stub from its spine's track to the top rail, clear of RDY's port.
proc iref_ports {} {
    return {VBN 48.5  VBP 55.7  RDY 82.1  EN 86.1}
}

proc iref_vstore_stub {} {
    return 83.1
}

# Nets that leave the cell through the top channel.
proc iref_top_nets {} {
    return {VSTORE EN VBP VBN RDY}
}

# ----------------------------------------------------------------------------
# Wire extents and checks
# ----------------------------------------------------------------------------

# Loads the tables and gives each track its extent.
proc iref_wire_channels {} {
    global iref
    set iref(spines) {}
    foreach {net x low high} [iref_spines] {
        dict set iref(spines) $net [list $x $low $high]
    }
    set tracks [iref_tracks]
    for {set c 0} {$c < $iref(channels)} {incr c} {
        set iref(channel,$c) {}
        set count 0
        foreach {net track} [dict get $tracks $c] {
            set xs {}
            foreach term $iref(terms,$c) {
                if {[dict get $term net] eq $net} { lappend xs [dict get $term x] }
            }
            if {[llength $xs] == 0} { error "channel $c: track of $net joins no terminal" }
            if {[dict exists $iref(spines) $net]} {
                lappend xs [lindex [dict get $iref(spines) $net] 0]
            }
            set a [expr {[tcl::mathfunc::min {*}$xs] - $iref(track_end)}]
            set b [expr {[tcl::mathfunc::max {*}$xs] + $iref(track_end)}]
            if {$b - $a < 1.0} { set b [expr {$a + 1.0}] }
            if {[dict exists $iref(channel,$c) $net]} { error "channel $c: $net listed twice" }
            dict set iref(channel,$c) $net [list $track $a $b]
            set count [expr {max($count, $track + 1)}]
        }
        set iref(tracks,$c) $count
    }
}

# Stops the drawing on a terminal without a track, two nets on one track,
# a stub crossing another net's track, or a net in two channels without a
# spine. The written tables are not changed here.
proc iref_check_wiring {} {
    global iref
    array set seen {}
    for {set c 0} {$c < $iref(channels)} {incr c} {
        set table $iref(channel,$c)
        foreach term $iref(terms,$c) {
            set net [dict get $term net]
            if {![dict exists $table $net]} { error "channel $c: $net has no track" }
            lappend seen($net) $c
        }
        set rows {}
        dict for {net record} $table { lappend rows [list {*}$record $net] }
        foreach first $rows {
            lassign $first t1 a1 b1 n1
            foreach second $rows {
                lassign $second t2 a2 b2 n2
                if {$n1 ne $n2 && $t1 == $t2 && $a1 <= $a2 && $a2 < $b1 + 0.31} {
                    error "channel $c: $n1 and $n2 share track $t1"
                }
            }
        }
        foreach low $iref(terms,$c) {
            if {[dict get $low side] ne "below"} continue
            foreach high $iref(terms,$c) {
                if {[dict get $high side] ne "above"} continue
                set net_low [dict get $low net]
                set net_high [dict get $high net]
                if {$net_low eq $net_high} continue
                set reach [expr {max([dict get $low half], $iref(land_half)) + \
                    max([dict get $high half], $iref(land_half)) + $iref(clearance)}]
                if {abs([dict get $low x] - [dict get $high x]) >= $reach} continue
                if {[lindex [dict get $table $net_low] 0] >= [lindex [dict get $table $net_high] 0]} {
                    error "channel $c: the stub of $net_low at [dict get $low x] crosses $net_high"
                }
            }
        }
    }
    foreach net [array names seen] {
        set channels [lsort -integer -unique $seen($net)]
        if {[llength $channels] < 2 && [lsearch [iref_top_nets] $net] < 0} continue
        if {![dict exists $iref(spines) $net]} { error "$net has tracks in $channels and no spine" }
        lassign [dict get $iref(spines) $net] x low high
        if {$low > [lindex $channels 0] || $high < [lindex $channels end]} {
            error "the spine of $net misses a channel of $channels"
        }
    }
    dict for {net record} $iref(spines) {
        lassign $record x low high
        if {$x < $iref(x0) || $x > $iref(spine_max)} { error "the spine of $net leaves the cell" }
        dict for {other record2} $iref(spines) {
            lassign $record2 x2 low2 high2
            if {$other ne $net && abs($x - $x2) < $iref(spine_pitch) - 0.01 \
                    && $low <= $high2 && $low2 <= $high} {
                error "the spines of $net and $other are too close"
            }
        }
        foreach block $iref(m4_blocks) {
            lassign $block x1 x2 blow bhigh
            if {$x > $x1 - 0.8 && $x < $x2 + 0.8 && $low <= $bhigh && $blow <= $high} {
                error "the spine of $net crosses a capacitor"
            }
        }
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
    iref_devices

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
    set iref(ports) [iref_ports]
    set last -1e9
    foreach {net x} $iref(ports) {
        if {$x < $last + $iref(port_space)} { error "port $net is too close to its neighbour" }
        set last $x
        iref_add_terminal $top_channel $net $x above $iref(port_half) port rail 0.0
    }
    set vstore_x [iref_vstore_stub]
    dict for {net x} $iref(ports) {
        if {abs($x - $vstore_x) < 1.0} { error "the VSTORE stub is too close to port $net" }
    }
    iref_add_terminal $top_channel VSTORE $vstore_x above $iref(stub_half) rail rail 0.0

    # tracks, checks and vertical placement
    iref_wire_channels
    iref_check_wiring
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
