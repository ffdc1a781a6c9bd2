# ----------------------------------------------------------------------------
# anise_div.tcl: sense divider layout
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc div_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc div_paint {layer x0 y0 x1 y1} {
    box [div_um $x0] [div_um $y0] [div_um $x1] [div_um $y1]
    paint $layer
}

proc div_via1 {x y} {
    div_paint via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc div_via2 {x y} {
    div_paint via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc div_label {name index layer x0 y0 x1 y1} {
    box [div_um $x0] [div_um $y0] [div_um $x1] [div_um $y1]
    label $name center $layer
    port make $index
}

# Left edge of resistor run i; runs are 0.35 um strips at a 0.83 um pitch
proc div_run {i} {
    return [expr {2.0 + 0.83 * $i}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Place a kit generator cell with its bounding box at x, y.
proc div_place {device name x y args} {
    box [div_um $x] [div_um $y] [div_um $x] [div_um $y]
    magic::gencell sky130::$device $name {*}$args
    select clear
}

# A MOS of one finger with its gate contact on top, centred on xc, its
# bounding box bottom at y. Offsets are those of the kit generator with
# guard 0, topc 1 and botc 0. Returns the pin geometry.
proc div_mos {type name w l xc y} {
    if {$type eq "p"} {
        set edge 0.47; set below 0.49; set shift 0.18;  set gate 0.255
    } else {
        set edge 0.29; set below 0.335; set shift 0.155; set gate 0.235
    }
    div_place sky130_fd_pr__${type}fet_01v8 $name [expr {$xc - $l / 2.0 - $edge}] $y \
        w $w l $l nf 1 guard 0 topc 1 botc 0
    set yc [expr {$y + $w / 2.0 + $below}]
    set pitch [expr {$l / 2.0 + 0.145}]
    return [dict create xc $xc w $w l $l \
        xs [expr {$xc - $pitch}] xd [expr {$xc + $pitch}] \
        y0 [expr {$yc - $w / 2.0 - $shift}] y1 [expr {$yc + $w / 2.0 - $shift}] \
        gate [expr {$yc + $w / 2.0 + $gate}]]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# Source or drain down to a met2 track of the lower channel
proc div_down {device pin ytrack} {
    set x [dict get $device $pin]
    div_paint metal1 [expr {$x - 0.115}] [expr {$ytrack - 0.16}] \
        [expr {$x + 0.115}] [expr {[dict get $device y0] + 0.1}]
    div_via1 $x $ytrack
    return $x
}

# Source or drain out sideways, then up in met2 to ytop
proc div_up {device pin ytop} {
    set x [dict get $device $pin]
    set l [dict get $device l]
    set ym [expr {([dict get $device y0] + [dict get $device y1]) / 2.0}]
    if {$pin eq "xs"} {
        set xo [expr {[dict get $device xc] - $l / 2.0 - 0.95}]
        div_paint metal1 [expr {$xo - 0.16}] [expr {$ym - 0.16}] [expr {$x + 0.115}] [expr {$ym + 0.16}]
    } else {
        set xo [expr {[dict get $device xc] + $l / 2.0 + 0.95}]
        div_paint metal1 [expr {$x - 0.115}] [expr {$ym - 0.16}] [expr {$xo + 0.16}] [expr {$ym + 0.16}]
    }
    div_via1 $xo $ym
    div_paint metal2 [expr {$xo - 0.15}] $ym [expr {$xo + 0.15}] $ytop
    return $xo
}

# Gate contact up in met2 to ytop
proc div_gate {device ytop} {
    set x [dict get $device xc]
    set g [dict get $device gate]
    div_paint metal1 [expr {$x - 0.16}] [expr {$g - 0.2}] [expr {$x + 0.16}] [expr {$g + 0.4}]
    div_via1 $x [expr {$g + 0.24}]
    div_paint metal2 [expr {$x - 0.15}] [expr {$g + 0.24}] [expr {$x + 0.15}] $ytop
    return $x
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc draw_anise_div {} {
    set home [pwd]
    file mkdir build/layout
    cd build/layout
    file delete -force anise_div.mag
    load anise_div -silent
    select clear

    # Resistor row: dummies, five trim segments, upper leg in two snakes,
    # lower leg in four with the warning taps between them, hysteresis
    # segment, dummies. The snakes are flattened into this cell: as separate
    # subcells their poly implants left 0.08 um slits between neighbours
    # (urpm.1a, urpm.2), which one cell's implant closes.
    set runs     {2 4 8 16 32 64 80 80 6 6 1 87 8 2}
    set names    {DUMMYL RS0 RS1 RS2 RS3 RS4 RUA RUB RLA RLD RLB RLC RH DUMMYR}
    set ybottom  3.0
    set length   21.39
    set height   26.75
    set ytop     [expr {$ybottom + $height}]
    set first    {}
    set index    0
    set side     top
    foreach n $runs name $names {
        lappend first $index
        set ends($name) [list $side]

        # A snake of odd runs ends on the far side, its last contact 2.68 um
        # past the bends, so the snake after it is turned over to start
        # there. A lone run is drawn 1.2 um longer, so that its contacts sit
        # where a snake's end contacts sit and it is the same unit run.
        set l [expr {$n == 1 ? $length + 1.2 : $length}]
        div_place sky130_fd_pr__res_xhigh_po_0p35 $name [div_run $index] $ybottom \
            l $l nx $n snake 1 guard 0
        if {$side eq "bottom"} {
            select cell $name
            upsidedown
            select clear
        }
        flatten -doinplace $name
        if {$n % 2} {
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
        lappend ends($name) $side
        incr index $n
    }
    set total $index
    box [div_um 0] [div_um $ybottom] [div_um [div_run $total]] [div_um $ytop]
    select area
    upsidedown
    select clear

    # Contact pads, met1 over each end run, at the top or at the bottom; a
    # lone run comes with its own contacts, and more would crowd them
    set pad(top)    [list [expr {$ytop - 1.9}] [expr {$ytop - 0.3}]]
    set pad(bottom) [list [expr {$ybottom + 0.3}] [expr {$ybottom + 1.9}]]
    lassign $pad(top) padlow padhigh
    foreach n $runs s $first name $names {
        if {$n == 1} {
            continue
        }
        foreach i [list $s [expr {$s + $n - 1}]] end $ends($name) {
            lassign $pad($end) y0 y1
            div_paint mcon [div_run $i] $y0 [expr {[div_run $i] + 0.35}] $y1
        }
    }

    # Channels: met2 tracks between the resistor row and the device row join
    # the taps to the switches, met3 tracks above the devices carry the
    # gate nets to the port stubs
    set width   [expr {[div_run $total] + 2.2}]
    set trackv  [expr {$ytop + 0.93}]
    set lower   {VR VW VP VS VWARN VSS NH VSENSE N5 N4 N3 N2 N1 NT}
    foreach net $lower {
        set ylow($net) $trackv
        set trackv [expr {$trackv + 0.8}]
    }
    set ydevice [expr {$trackv + 0.8}]
    set trackv  [expr {$ydevice + 6.2}]
    set upper   {ENB EN PGD PGB PG BOID BOIB BOI T0B TRIM0 T1B TRIM1 T2B TRIM2 T3B TRIM3 T4B TRIM4}
    foreach net $upper {
        set yhigh($net) $trackv
        set trackv [expr {$trackv + 1.0}]
    }
    set height  [expr {$trackv + 2.6}]
    set yrail   [expr {$height - 2.0}]

    # Rails
    div_paint metal1 0 0 $width 2.0
    div_paint metal1 0 $yrail $width $height

    # Substrate taps under VSS
    div_paint psd 0.3 0.3 [expr {$width - 0.3}] 0.9
    div_paint psc 0.5 0.45 [expr {$width - 0.5}] 0.75
    div_paint locali 0.4 0.4 [expr {$width - 0.4}] 1.6
    div_paint mcon 0.5 1.05 [expr {$width - 0.5}] 1.45

    # Divider ends tied to VSS by straps at both cell edges
    set right [expr {[div_run $total] + 0.5}]
    div_paint metal1 0.3 0 1.5 [expr {$ylow(VSS) + 0.16}]
    div_paint metal1 $right 0 [expr {$right + 1.2}] [expr {$ylow(VSS) + 0.16}]
    div_paint metal1 0.3 $padlow [expr {[div_run 1] + 0.35}] $padhigh
    div_paint metal1 [div_run [expr {$total - 3}]] $padlow [expr {$right + 1.2}] $padhigh
    div_via1 0.9 $ylow(VSS)
    div_via1 [expr {$right + 0.6}] $ylow(VSS)

    # Junctions between snakes
    set join(NT) [expr {[div_run [lindex $first 1]] + 0.175}]
    div_paint metal1 [expr {$join(NT) - 0.175}] $padlow [expr {$join(NT) + 0.175}] $padhigh
    foreach k {1 2 3 4 5 6 7 8 9 10 11} net {N1 N2 N3 N4 N5 NU VSENSE VP VW VR NH} {
        set i [lindex $first [expr {$k + 1}]]
        lassign $pad([lindex $ends([lindex $names $k]) 1]) y0 y1
        div_paint metal1 [div_run [expr {$i - 1}]] $y0 [expr {[div_run $i] + 0.35}] $y1
        set join($net) [expr {[div_run $i] - 0.24}]
    }
    foreach net {NT N1 N2 N3 N4 N5 VSENSE VP VW NH} {
        div_paint metal1 [expr {$join($net) - 0.115}] $padlow [expr {$join($net) + 0.115}] $ylow($net)
        div_via1 $join($net) $ylow($net)
        set span($net) [list $join($net) $join($net)]
    }
    set span(VSS) [list 0.9 [expr {$right + 0.6}]]

    # VR is joined under the row and rises in met2 over the gap between its
    # two snakes to the lowest track, so it crosses no other track
    set y [expr {[lindex $pad(bottom) 0] + 0.8}]
    div_via1 $join(VR) $y
    div_paint metal2 [expr {$join(VR) - 0.15}] $y [expr {$join(VR) + 0.15}] $ylow(VR)
    div_via1 $join(VR) $ylow(VR)
    set span(VR) [list $join(VR) $join(VR)]

    # Device row: NMOS, then PMOS in one nwell, each in its own column
    # The string switches end the row, over the junctions of VSENSE, VP
    # and VW, since only their stubs stop on tracks above those junctions.
    set nmos {
        MNTD  0.42 0.5   MH    1    0.15  MHD   0.5  0.15  MNEN  0.42 0.5
        MNT0  0.42 0.5   MNT1  0.42 0.5   MNT2  0.42 0.5   MNT3  0.42 0.5
        MNT4  0.42 0.5   MNPG  0.42 2     MNBOI 0.42 2     MNPGD 0.42 2
        MNBOD 0.42 2     MWN   0.42 0.15  MRN   0.42 0.15  MPN   0.42 0.15
        MSN   0.42 0.15
    }
    set pmos {
        MPBOD 0.42 2     MPPGD 0.42 2     MPBOI 0.42 2     MPPG  0.42 2
        MPEN  0.42 0.5   MPT0  0.42 0.5   MPT1  0.42 0.5   MPT2  0.42 0.5
        MPT3  0.42 0.5   MPT4  0.42 0.5   MWP   0.42 0.15  MRP   0.42 0.15
        MPP   0.42 0.15  MSP   0.42 0.15  MPD   1    0.5   MS0   2    0.15
        MS1   2    0.15  MS2   2    0.15  MS3   4    0.25  MS4   4    0.25
    }

    # Substrate tap beside the NMOS
    set x 110.0
    div_paint psd $x $ydevice [expr {$x + 0.6}] [expr {$ydevice + 2.0}]
    div_paint psc [expr {$x + 0.15}] [expr {$ydevice + 0.15}] [expr {$x + 0.45}] [expr {$ydevice + 1.85}]
    div_paint locali [expr {$x + 0.1}] [expr {$ydevice + 0.1}] [expr {$x + 0.5}] [expr {$ydevice + 1.9}]
    div_paint mcon [expr {$x + 0.1}] [expr {$ydevice + 0.2}] [expr {$x + 0.5}] [expr {$ydevice + 1.8}]
    div_paint metal1 [expr {$x + 0.14}] [expr {$ylow(VSS) - 0.16}] [expr {$x + 0.46}] [expr {$ydevice + 1.8}]
    div_via1 [expr {$x + 0.3}] $ylow(VSS)
    lappend span(VSS) [expr {$x + 0.3}]
    set x [expr {$x + 2.0}]

    set previous 0
    foreach {name w l} $nmos {
        set x [expr {$x + $previous + $l / 2.0 + 1.5}]
        set dev($name) [div_mos n $name $w $l $x $ydevice]
        set previous [expr {$l / 2.0 + 1.5}]
    }
    set nwell0 [expr {$x + $previous + 1.0}]
    set x [expr {$x + 2.0}]
    foreach {name w l} $pmos {
        set x [expr {$x + $previous + $l / 2.0 + 1.5}]
        set dev($name) [div_mos p $name $w $l $x $ydevice]
        set previous [expr {$l / 2.0 + 1.5}]
    }
    set nwell1 [expr {$x + $previous + 1.5}]

    # Tap strips under the device row, within latch-up distance of every
    # device; the p strip joins the tap column, the n strip a column at the
    # right end of the nwell that rises to the VSTORE rail
    set ytap [expr {$ydevice - 0.95}]
    div_paint psd 110.0 $ytap [expr {$nwell0 - 0.6}] [expr {$ytap + 0.6}]
    div_paint psc 110.15 [expr {$ytap + 0.15}] [expr {$nwell0 - 0.75}] [expr {$ytap + 0.45}]
    div_paint locali 110.1 [expr {$ytap + 0.1}] [expr {$nwell0 - 0.7}] [expr {$ytap + 0.5}]
    set xtap [expr {$nwell1 - 1.2}]
    div_paint nsd [expr {$nwell0 + 0.4}] $ytap [expr {$xtap + 0.6}] [expr {$ytap + 0.6}]
    div_paint nsd $xtap $ytap [expr {$xtap + 0.6}] [expr {$ydevice + 2.0}]
    div_paint nsc [expr {$nwell0 + 0.55}] [expr {$ytap + 0.15}] [expr {$xtap + 0.45}] [expr {$ytap + 0.45}]
    div_paint nsc [expr {$xtap + 0.15}] [expr {$ytap + 0.15}] [expr {$xtap + 0.45}] [expr {$ydevice + 1.85}]
    div_paint locali [expr {$nwell0 + 0.5}] [expr {$ytap + 0.1}] [expr {$xtap + 0.5}] [expr {$ytap + 0.5}]
    div_paint locali [expr {$xtap + 0.1}] [expr {$ytap + 0.1}] [expr {$xtap + 0.5}] [expr {$ydevice + 1.9}]
    div_paint mcon [expr {$xtap + 0.1}] [expr {$ydevice + 0.2}] [expr {$xtap + 0.5}] [expr {$ydevice + 1.8}]
    div_paint metal1 [expr {$xtap + 0.14}] [expr {$ydevice + 0.2}] [expr {$xtap + 0.46}] $height

    # nwell from the PMOS up under the VSTORE rail, with its taps
    div_paint nwell $nwell0 [expr {$ytap - 0.2}] $nwell1 [expr {$height - 0.2}]
    div_paint nsd [expr {$nwell0 + 0.4}] [expr {$height - 1.75}] [expr {$nwell1 - 0.4}] [expr {$height - 1.15}]
    div_paint nsc [expr {$nwell0 + 0.6}] [expr {$height - 1.6}] [expr {$nwell1 - 0.6}] [expr {$height - 1.3}]
    div_paint locali [expr {$nwell0 + 0.5}] [expr {$height - 1.65}] [expr {$nwell1 - 0.5}] [expr {$height - 0.45}]
    div_paint mcon [expr {$nwell0 + 0.6}] [expr {$height - 0.95}] [expr {$nwell1 - 0.6}] [expr {$height - 0.55}]

    # Pin list: device pin net, down for the lower channel, up for the upper
    set pins {
        MNTD  xd NT     MNTD  xs VSS    MNTD  xc ENB
        MH    xd NH     MH    xs VSS    MH    xc PGB
        MNEN  xd ENB    MNEN  xs VSS    MNEN  xc EN
        MNT0  xd T0B    MNT0  xs VSS    MNT0  xc TRIM0
        MNT1  xd T1B    MNT1  xs VSS    MNT1  xc TRIM1
        MNT2  xd T2B    MNT2  xs VSS    MNT2  xc TRIM2
        MNT3  xd T3B    MNT3  xs VSS    MNT3  xc TRIM3
        MNT4  xd T4B    MNT4  xs VSS    MNT4  xc TRIM4
        MNPG  xd PGB    MNPG  xs VSS    MNPG  xc PG
        MNBOI xd BOIB   MNBOI xs VSS    MNBOI xc BOI
        MNPGD xd PGD    MNPGD xs VSS    MNPGD xc PGB
        MNBOD xd BOID   MNBOD xs VSS    MNBOD xc BOIB
        MWN   xs VW     MWN   xd VS     MWN   xc BOIB
        MRN   xs VR     MRN   xd VS     MRN   xc BOID
        MPN   xs VP     MPN   xd VWARN  MPN   xc PGB
        MSN   xs VS     MSN   xd VWARN  MSN   xc PGD
        MHD   xc PG
        MPBOD xd BOID   MPBOD xs VSTORE MPBOD xc BOIB
        MPPGD xd PGD    MPPGD xs VSTORE MPPGD xc PGB
        MPBOI xd BOIB   MPBOI xs VSTORE MPBOI xc BOI
        MPPG  xd PGB    MPPG  xs VSTORE MPPG  xc PG
        MPEN  xd ENB    MPEN  xs VSTORE MPEN  xc EN
        MPT0  xd T0B    MPT0  xs VSTORE MPT0  xc TRIM0
        MPT1  xd T1B    MPT1  xs VSTORE MPT1  xc TRIM1
        MPT2  xd T2B    MPT2  xs VSTORE MPT2  xc TRIM2
        MPT3  xd T3B    MPT3  xs VSTORE MPT3  xc TRIM3
        MPT4  xd T4B    MPT4  xs VSTORE MPT4  xc TRIM4
        MPD   xd NT     MPD   xs VSTORE MPD   xc ENB
        MS0   xs NT     MS0   xd N1     MS0   xc T0B
        MS1   xs N1     MS1   xd N2     MS1   xc T1B
        MS2   xs N2     MS2   xd N3     MS2   xc T2B
        MS3   xs N3     MS3   xd N4     MS3   xc T3B
        MS4   xs N4     MS4   xd N5     MS4   xc T4B
        MWP   xs VW     MWP   xd VS     MWP   xc BOID
        MRP   xs VR     MRP   xd VS     MRP   xc BOIB
        MPP   xs VP     MPP   xd VWARN  MPP   xc PGD
        MSP   xs VS     MSP   xd VWARN  MSP   xc PGB
    }
    foreach {name pin net} $pins {
        set device $dev($name)
        if {$pin eq "xc"} {
            lappend span($net) [div_gate $device $yhigh($net)]
            div_via2 [lindex $span($net) end] $yhigh($net)
        } elseif {$net eq "VSTORE"} {
            set xo [div_up $device $pin [expr {$yrail + 1.0}]]
            div_via1 $xo [expr {$yrail + 1.0}]
        } elseif {[info exists ylow($net)]} {
            lappend span($net) [div_down $device $pin $ylow($net)]
        } else {
            lappend span($net) [div_up $device $pin $yhigh($net)]
            div_via2 [lindex $span($net) end] $yhigh($net)
        }
    }

    # Dummy beside MH: source and drain both on NH, one via between them
    set device $dev(MHD)
    div_paint metal1 [expr {[dict get $device xs] - 0.115}] [expr {$ylow(NH) - 0.16}] \
        [expr {[dict get $device xd] + 0.115}] [expr {[dict get $device y0] + 0.1}]
    div_via1 [dict get $device xc] $ylow(NH)
    lappend span(NH) [dict get $device xc]

    # Port stubs right of the device row; VWARN and VSENSE rise from their
    # tracks in met1
    set xport [expr {$nwell1 + 2.0}]
    foreach net {VWARN VSENSE} index {12 11} {
        div_paint metal1 [expr {$xport - 0.115}] [expr {$ylow($net) - 0.16}] \
            [expr {$xport + 0.115}] [expr {$yhigh(ENB) - 1.0}]
        div_via1 $xport $ylow($net)
        div_via1 $xport [expr {$yhigh(ENB) - 1.0}]
        lappend span($net) $xport
        div_paint metal2 [expr {$xport - 0.25}] [expr {$yhigh(ENB) - 1.16}] [expr {$xport + 0.25}] $height
        div_label $net $index metal2 [expr {$xport - 0.25}] [expr {$height - 0.5}] [expr {$xport + 0.25}] $height
        set xport [expr {$xport + 3.0}]
    }
    foreach net {EN PG BOI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4} index {3 4 5 6 7 8 9 10} {
        div_via2 $xport $yhigh($net)
        div_paint metal2 [expr {$xport - 0.25}] $yhigh($net) [expr {$xport + 0.25}] $height
        div_label $net $index metal2 [expr {$xport - 0.25}] [expr {$height - 0.5}] [expr {$xport + 0.25}] $height
        lappend span($net) $xport
        set xport [expr {$xport + 3.0}]
    }

    # Tracks
    foreach net $lower {
        set xs [lsort -real $span($net)]
        div_paint metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$ylow($net) - 0.16}] \
            [expr {[lindex $xs end] + 0.16}] [expr {$ylow($net) + 0.16}]
    }
    foreach net $upper {
        set xs [lsort -real $span($net)]
        div_paint metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$yhigh($net) - 0.2}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$yhigh($net) + 0.2}]
    }

    # Rail labels
    div_label VSTORE 1 metal1 0 $yrail $width $height
    div_label VSS 2 metal1 0 0 $width 2.0

    save anise_div
    writeall force
    cd $home
}
