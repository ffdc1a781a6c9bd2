# ----------------------------------------------------------------------------
# anise_core.tcl: reference, divider and comparators core layout
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc core_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc core_paint {layer x0 y0 x1 y1} {
    box [core_um $x0] [core_um $y0] [core_um $x1] [core_um $y1]
    paint $layer
}

proc core_via1 {x y} {
    core_paint via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc core_via2 {x y} {
    core_paint via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc core_label {name layer x0 y0 x1 y1 {index 0}} {
    box [core_um $x0] [core_um $y0] [core_um $x1] [core_um $y1]
    label $name center $layer
    if {$index > 0} {
        port make $index
    }
}

# Labels of a saved cell: name -> {layer x0 y0 x1 y1} in um
proc core_labels {file} {
    set labels [dict create]
    set channel [open $file]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line \
                -> layer x0 y0 x1 y1 name]} {
        } elseif {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line \
                -> layer x0 y0 x1 y1 name]} {
        } else {
            continue
        }
        dict set labels $name [list $layer [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
            [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
    }
    close $channel
    return $labels
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

set root  [pwd]
set order {iref vref cmp boicmp div}
set drawn {}
foreach block $order {
    if {[file exists layout/anise_$block.tcl]} {
        source layout/anise_$block.tcl
        draw_anise_$block
        cd $root
        lappend drawn $block
    }
}

# Net of each block port in the core
set nets [dict create \
    iref   {EN EN VBP VBP VBN VBN RDY RDY} \
    vref   {VBP VBP VREF VREF} \
    cmp    {VBP VBP VBN VBN RDY RDY INP VSENSE INM VREF OUT CMPO} \
    boicmp {VBP VBP VBN VBN RDY RDY INP VREF INM VWARN OUT WARNO} \
    div    {EN EN PG PG BOI BOI TRIM0 TRIM0 TRIM1 TRIM1 TRIM2 TRIM2 TRIM3 TRIM3 \
            TRIM4 TRIM4 VSENSE VSENSE VWARN VWARN}]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

cd build/layout
file delete -force anise_core.mag
load anise_core -silent
select clear
units microns

set gap    4.0
set x      0.0
set height 0.0
foreach block $drawn {
    box [core_um $x] 0um [core_um $x] 0um
    set use [getcell anise_$block]
    set bounds [box values]
    select cell $use
    identify x$block
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set top    [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    dict set place $block [list $x $width $top]
    set height [expr {max($height, $top)}]
    set x      [expr {$x + $width + $gap}]
    select clear
}
set width [expr {$x - $gap}]

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

# Port stubs rise in met2 into met3 tracks above the row, one track for
# each net that joins two blocks; the VSTORE bus runs above the tracks.
# VREF, VSENSE, VWARN and the bias lines are nanoampere nodes: with RDY
# next to VREF, RDY's edge kicked VREF by 15 % on a fast supply ramp, so
# grounded shields (-) keep the logic tracks away from them. VWARN takes
# the lowest track, so that only the warning comparator's stubs right of
# its INM cross it; it needs no shield from VSENSE, since both are taps of
# the one divider.
set tracks {VWARN VSENSE - VREF - VBP VBN - RDY EN}
set ytrack [expr {$height + 2.0}]
set shields {}
foreach net $tracks {
    if {$net eq "-"} {
        lappend shields $ytrack
    } else {
        set yof($net) $ytrack
    }
    set ytrack [expr {$ytrack + 1.5}]
}
set tracks [lsearch -all -inline -not $tracks -]
set ybus  [expr {$ytrack + 0.5}]
set ytop  [expr {$ybus + 2.0}]

# VREF is a megaohm node, so the warning comparator takes it from the PG
# comparator's stub by a met3 link just above the two blocks, which saves
# a stub the height of the row.
set link [dict create]
if {"cmp" in $drawn && "boicmp" in $drawn} {
    set link  [dict create cmp INM boicmp INP]
    set ylink [expr {max([lindex [dict get $place cmp] 2], \
        [lindex [dict get $place boicmp] 2]) + 1.5}]
}

# Stubs: each rises to its net's track; one stub of each core port goes on
# to the top edge
set ports {EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG BOI RDY CMPO WARNO}
set index 3
foreach net $ports {
    set portindex($net) $index
    incr index
}
foreach block $drawn {
    lassign [dict get $place $block] x0 w top
    set labels [core_labels anise_$block.mag]
    foreach {port net} [dict get $nets $block] {
        if {![dict exists $labels $port]} {
            puts "core: anise_$block has no label $port"
            continue
        }
        lassign [dict get $labels $port] layer lx0 ly0 lx1 ly1
        set xs [expr {$x0 + ($lx0 + $lx1) / 2.0}]
        if {[dict exists $link $block] && [dict get $link $block] eq $port} {
            core_via2 $xs $ylink
            lappend linked $xs
            if {$block eq "boicmp"} {
                core_paint metal2 [expr {$xs - 0.25}] [expr {$top - 0.5}] \
                    [expr {$xs + 0.25}] [expr {$ylink + 0.25}]
                continue
            }
        }
        if {[info exists portindex($net)] && ![info exists reached($net)]} {
            set yend $ytop
            set reached($net) $xs
        } elseif {[info exists yof($net)]} {
            set yend [expr {$yof($net) + 0.25}]
        } else {
            puts "core: $net of anise_$block goes nowhere"
            continue
        }
        core_paint metal2 [expr {$xs - 0.25}] [expr {$top - 0.5}] [expr {$xs + 0.25}] $yend
        if {[info exists yof($net)]} {
            core_via2 $xs $yof($net)
            lappend span($net) $xs
        }
    }
}
if {[info exists linked]} {
    set xs [lsort -real $linked]
    core_paint metal3 [expr {[lindex $xs 0] - 0.5}] [expr {$ylink - 0.2}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$ylink + 0.2}]
}
foreach net $tracks {
    if {![info exists span($net)]} {
        continue
    }
    set xs [lsort -real $span($net)]
    core_paint metal3 [expr {[lindex $xs 0] - 0.5}] [expr {$yof($net) - 0.2}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$yof($net) + 0.2}]
    if {[lsearch $ports $net] < 0} {
        core_label $net metal3 [lindex $xs 0] [expr {$yof($net) - 0.2}] \
            [expr {[lindex $xs 0] + 0.4}] [expr {$yof($net) + 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# VSS bar under the row; VSTORE straps at both ends of every block up to
# the bus
core_paint metal1 0 0 $width 2.0
core_paint metal1 0 $ybus $width $ytop
foreach block $drawn {
    lassign [dict get $place $block] x0 w top
    core_paint metal1 $x0 [expr {$top - 2.0}] [expr {$x0 + 2.0}] $ybus
    core_paint metal1 [expr {$x0 + $w - 2.0}] [expr {$top - 2.0}] [expr {$x0 + $w}] $ybus
}

# Shields, tied to the last block's VSTORE strap
foreach y $shields {
    set xs [expr {$width - 1.0}]
    core_paint metal3 0.5 [expr {$y - 0.2}] [expr {$width - 0.5}] [expr {$y + 0.2}]
    core_via2 $xs $y
    core_paint metal2 [expr {$xs - 0.2}] [expr {$y - 0.8}] [expr {$xs + 0.2}] [expr {$y + 0.2}]
    core_via1 $xs [expr {$y - 0.6}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

core_label VSTORE metal1 0 $ybus $width $ytop 1
core_label VSS metal1 0 0 $width 2.0 2
foreach net $ports {
    if {[info exists reached($net)]} {
        set xs $reached($net)
        core_label $net metal2 [expr {$xs - 0.25}] [expr {$ytop - 0.5}] \
            [expr {$xs + 0.25}] $ytop $portindex($net)
    }
}

save anise_core
writeall force
gds write anise_core
puts "core: [join $drawn {, }] placed, [format {%.1f x %.1f} $width $ytop] um"
cd $root
quit -noprompt
