# ------------------------------------------------------------------------------
# rx_switches.tcl  switch bank layout, eight switches and C0 arrays
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via with both metals 0.1 um beyond it on every side
proc via {cut lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $cut $x1 $y1 $x2 $y2
}

# metal 4 and 5 in parallel, stitched by via4 all along
proc stack {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The eight switches stand in one row across the middle of a channel between
# two rows of four C0 arrays. The phase generator abuts the notch above the
# row and the RF port the notch below it. Path k + 4 is path k mirrored in x.
set notch      35.0
set array_w    94.0
set array_h    89.61

# The bb straps lie 1.5 um above the row, so the channel is centred on them
# and every feed rises or falls 26 um from its strap to its array.
set top_edge   27.5
set bottom_edge -24.5
set gate_y     2.5

# Switch x, half (1 top, -1 bottom), array column (0 inner, 1 outer) and entry
# x of the feed into its array, for paths 0 to 3; paths 4 to 7 mirror them.
# Each pair of feeds into one half straddles the boundary between its two
# arrays, so that every feed runs 139 um along its centre line.
set paths {
    {-28  1 1 -141.0}
    {-20 -1 1 -133.0}
    {-12 -1 0 -125.0}
    { -4  1 0 -117.0}
}

# lane centres, by half and array column
set lanes {{20.0 9.0} {-18.5 -7.5}}
set lane_w     9.0
set riser_w    6.0
set entry_w    5.0

# ------------------------------------------------------------------------------
# Switch, 48 um lvt in 8 fingers of 6 um
# ------------------------------------------------------------------------------
# The generators and the script paint into whatever view of the same name is
# already on disk, so a stale one is removed first.
file delete -force rx_switches_sw.mag
load rx_switches_sw -silent
set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set p w 6
dict set p l 0.15
dict set p nf 8
dict set p viagt 100
dict set p viagb 100
sky130::sky130_fd_pr__nfet_01v8_lvt_draw $p

# ------------------------------------------------------------------------------
# C0, 3 x 3 MIM units of 28.67 um
# ------------------------------------------------------------------------------
file delete -force rx_switches_c0.mag
load rx_switches_c0 -silent
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 28.67
dict set p l 28.67
dict set p nx 3
dict set p ny 3
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

# One metal-3 sheet joins every bottom plate and abuts the next array.
rect m3 -47.0 -44.805 47.0 44.805

# The generator joins the top plates of a column with one narrow stub and puts
# a bottom-plate strap on metal 4 between the columns. Full-width metal-4
# bridges in the gaps of each column carry via4 up to one metal-5 plate, so the
# nine units are fed in parallel. The bridges stop short of the straps.
set columns {{-46.60 -18.32} {-14.87 13.41} {16.86 45.14}}
foreach column $columns {
    set x1 [lindex $column 0]
    set x2 [lindex $column 1]
    foreach gap {-15.135 15.135} {
        rect m4 $x1 [expr {$gap - 1.0}] $x2 [expr {$gap + 1.0}]
        rect via4 [expr {$x1 + 0.5}] [expr {$gap - 0.6}] [expr {$x2 - 0.5}] [expr {$gap + 0.6}]
    }
}
rect m5 -46.60 -44.40 45.14 44.40

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
file delete -force rx_switches.mag
load rx_switches -silent

for {set k 0} {$k < 8} {incr k} {
    set mirror [expr {$k < 4 ? 1 : -1}]
    set path   [lindex $paths [expr {$k % 4}]]
    set x      [expr {$mirror * [lindex $path 0]}]
    set half   [lindex $path 1]
    set outer  [lindex $path 2]
    set entry  [expr {$mirror * [lindex $path 3]}]
    place rx_switches_sw $x 0

    # Every stripe gets its own metal-2 finger with via1 over its whole length,
    # so a finger's current does not run along the stripe to a strap. The four
    # odd stripes go to rf on the south metal-3 strap and the five even ones,
    # the outer two among them, to bb on the north strap, as the schematic's
    # junction areas assume. A 0.23 um stripe at a 0.48 um pitch can't have
    # 0.085 um of metal 1 or 2 across a via, so it gets it along the stripe.
    rect m3 [expr {$x - 2.2}] -2.8 [expr {$x + 2.2}] -0.3
    rect m3 [expr {$x - 2.2}]  0.3 [expr {$x + 2.2}]  2.8
    for {set stripe 0} {$stripe < 9} {incr stripe} {
        set sx [expr {$x - 1.92 + 0.48 * $stripe}]
        rect m1 [expr {$sx - 0.13}] -2.7 [expr {$sx + 0.13}] 2.7
        rect via1 [expr {$sx - 0.13}] -2.6 [expr {$sx + 0.13}] 2.6
        rect m2 [expr {$sx - 0.14}] -2.9 [expr {$sx + 0.14}] 2.9
        if {$stripe % 2} {
            rect via2 [expr {$sx - 0.14}] -2.6 [expr {$sx + 0.14}] -0.5
        } else {
            rect via2 [expr {$sx - 0.14}] 0.5 [expr {$sx + 0.14}] 2.6
        }
    }

    # gate contacts, top and bottom, joined east of the guard ring
    rect m1 [expr {$x - 1.345}] 3.16 [expr {$x + 3.45}] 3.39
    rect m1 [expr {$x - 1.825}] -3.39 [expr {$x + 3.45}] -3.16
    rect m1 [expr {$x + 2.85}] -3.39 [expr {$x + 3.45}] 3.39

    # gate line, straight up to the notch
    set gx [expr {$x + 3.15}]
    via via1 m1 m2 [expr {$gx - 0.2}] [expr {$gate_y - 0.3}] [expr {$gx + 0.2}] [expr {$gate_y + 0.3}]
    via via2 m2 m3 [expr {$gx - 0.2}] [expr {$gate_y - 0.3}] [expr {$gx + 0.2}] [expr {$gate_y + 0.3}]
    rect m3 [expr {$gx - 0.4}] [expr {$gate_y - 0.4}] [expr {$gx + 0.4}] $top_edge
    pin lo$k m3 [expr {$gx - 0.4}] [expr {$top_edge - 0.8}] [expr {$gx + 0.4}] $top_edge

    # bb strap up to metal 4, where the riser's own via4 takes it to metal 5
    via via3 m3 m4 [expr {$x - 1.9}] 0.5 [expr {$x + 1.9}] 2.5

    # feed: riser from the strap, lane along the channel, entry into C0
    set lane [lindex $lanes [expr {$half > 0 ? 0 : 1}] $outer]
    set lane1 [expr {$lane - $lane_w / 2}]
    set lane2 [expr {$lane + $lane_w / 2}]
    set rx1 [expr {$x - $riser_w / 2}]
    set rx2 [expr {$x + $riser_w / 2}]
    # The riser's via4 stays clear of the strap's via3. Magic cuts a stacked
    # via3 and via4 on its own grid, which put via4 rows 0.6 um apart where
    # the two grids met.
    set ry1 [expr {$half > 0 ? 0.3 : $lane1}]
    set ry2 [expr {$half > 0 ? $lane2 : 2.7}]
    rect m4 $rx1 $ry1 $rx2 $ry2
    rect m5 $rx1 $ry1 $rx2 $ry2
    rect via4 [expr {$rx1 + 0.5}] [expr {$half > 0 ? 3.0 : $ry1 + 0.5}] \
        [expr {$rx2 - 0.5}] [expr {$half > 0 ? $ry2 - 0.5 : 0.0}]
    set ex1 [expr {$entry - $entry_w / 2}]
    set ex2 [expr {$entry + $entry_w / 2}]
    stack [expr {min($ex1, $rx1)}] $lane1 [expr {max($ex2, $rx2)}] $lane2

    # metal 4 stops 1 um short of the array, clear of its bottom-plate straps
    set edge [expr {$half > 0 ? $top_edge : $bottom_edge}]
    set near [expr {$edge - $half}]
    stack $ex1 [expr {min($lane, $near)}] $ex2 [expr {max($lane, $near)}]
    rect m5 $ex1 [expr {min($near, $edge + $half)}] $ex2 [expr {max($near, $edge + $half)}]

    # C0 array, its bb pin on the outer edge of the cell
    set ax [expr {$mirror * -($notch + $array_w * ($outer + 0.5))}]
    set ay [expr {$edge + $half * $array_h / 2}]
    place rx_switches_c0 $ax $ay
    set outside [expr {$edge + $half * ($array_h - 0.41)}]
    pin bb$k m5 [expr {$ax - 1.0}] [expr {min($outside, $outside - $half)}] \
        [expr {$ax + 1.0}] [expr {max($outside, $outside - $half)}]
}

# ------------------------------------------------------------------------------
# RF star
# ------------------------------------------------------------------------------
# A binary tree on metal 3 under the row: 16 um, 8 um and 4 um of bar with a
# riser between each, the same to every rf strap. The pin is on the notch edge
# of the first bar.
foreach side {1 -1} {
    foreach centre {8 24} {
        set cx [expr {$side * $centre}]
        rect m3 [expr {$cx - 5.5}] -10.0 [expr {$cx + 5.5}] -6.0
        rect m3 [expr {$cx - 2.0}] -14.5 [expr {$cx + 2.0}] -8.0
        foreach leaf {-4 4} {
            set lx [expr {$cx + $leaf}]
            rect m3 [expr {$lx - 1.5}] -8.0 [expr {$lx + 1.5}] -0.4
        }
    }
    rect m3 [expr {min($side * 6.0, $side * 26.0)}] -17.0 [expr {max($side * 6.0, $side * 26.0)}] -12.0
    rect m3 [expr {$side * 16 - 2.5}] -21.5 [expr {$side * 16 + 2.5}] -14.5
}
rect m3 -18.5 $bottom_edge 18.5 -18.5
pin rf m3 -4.0 $bottom_edge 4.0 [expr {$bottom_edge + 0.8}]

# ------------------------------------------------------------------------------
# VSS
# ------------------------------------------------------------------------------
# The C0 return is part of every path, so it is drawn as symmetric as the RF
# star. The pin sits between the two middle switches, on a strap to metal-1
# and metal-2 sheets above and below the row. These reach a metal-3 bar at
# each end of the channel that lands on the bottom-plate sheets of both
# halves. The guard-ring straps of the row join the sheets along their length.
foreach side {1 -1} {
    set bx1 [expr {min($side * 36.0, $side * 60.0)}]
    set bx2 [expr {max($side * 36.0, $side * 60.0)}]
    rect m3 $bx1 [expr {$bottom_edge - 0.5}] $bx2 [expr {$top_edge + 0.5}]

    set y1 [expr {min($side * 3.57, $side * 24.5)}]
    set y2 [expr {max($side * 3.57, $side * 24.5)}]
    rect m2 -60.0 $y1 60.0 $y2
    rect via2 [expr {$bx1 + 0.5}] [expr {$y1 + 1.0}] [expr {$bx2 - 0.5}] [expr {$y2 - 0.5}]

    set ring [expr {$side > 0 ? 3.67 : -4.3}]
    rect m1 -39.0 $ring 39.0 [expr {$ring + 0.63}]
    rect via1 -38.8 [expr {$ring + 0.1}] 38.8 [expr {$ring + 0.53}]

    # metal 1 under the sheets, stitched every 5 um
    rect m1 -60.0 [expr {min($side * 3.67, $side * 24.5)}] 60.0 [expr {max($side * 3.67, $side * 24.5)}]
    foreach row {6.0 11.0 16.0 21.0} {
        set vy [expr {$side * $row}]
        rect via1 -59.5 [expr {$vy - 0.2}] 59.5 [expr {$vy + 0.2}]
    }
}
rect m1 -0.25 -3.67 1.2 3.67
rect via1 -0.1 -3.5 1.05 3.5
rect m2 -0.25 -4.6 1.5 4.6
rect m3 0.0 -4.6 1.5 4.6
rect via2 0.1 -4.5 1.4 4.5
pin vss m3 0.0 -0.5 1.5 0.5

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write rx_switches
quit -noprompt
