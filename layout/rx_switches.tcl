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

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Switch k sits in row k / 4 (top, then bottom) and column k % 4. Everything
# below is drawn for the top half and mirrored in y for the bottom half.
set pitch      8.0
set column0    8.0
set row_y      8.0
set arm_y      2.5
set array_x0   48.995
set array_dx   94.0
set array_y    66.0
set east       380.0

# gate line offset from the row centre, by column
set gate_dy    {-3 -1 1 3}
# baseband channel height, by column; column 0 runs highest so no two cross
set channel_y  {18.0 16.5 15.0 13.5}

set centre_x   [expr {$column0 + 1.5 * $pitch}]
set line_end   [expr {$column0 + 3 * $pitch + 3.45}]
set bar_y      [expr {$array_y - 46.805}]

# ------------------------------------------------------------------------------
# Switch, 48 um lvt in 8 fingers of 6 um
# ------------------------------------------------------------------------------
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
load rx_switches_c0 -silent
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 28.67
dict set p l 28.67
dict set p nx 3
dict set p ny 3
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

# The generator joins the units of a column only. One metal-3 sheet joins
# every bottom plate and abuts the next array; a metal-4 bar at each end
# joins the top plates.
rect m3 -47.0 -44.805 47.0 44.805
foreach sign {1 -1} {
    foreach stub {-32.72 -0.99 30.74} {
        set x2 [expr {$stub + 0.52}]
        rect m4 $stub [expr {$sign * 45.4}] $x2 [expr {$sign * 45.9}]
    }
    rect m4 -32.72 [expr {$sign * 45.805}] 31.26 [expr {$sign * 46.805}]
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
load rx_switches -silent

for {set k 0} {$k < 8} {incr k} {
    set column [expr {$k % 4}]
    set sign   [expr {$k < 4 ? 1 : -1}]
    set x      [expr {$column0 + $column * $pitch}]
    set y      [expr {$sign * $row_y}]
    place rx_switches_sw $x $y

    # The four odd stripes go to rf on the strap nearer the fold and the five
    # even ones, the outer two among them, to bb on the strap farther out, as
    # the schematic's junction areas assume.
    set near_y1 [expr {$y - $sign * 2.7}]
    set near_y2 [expr {$y - $sign * 0.3}]
    set far_y1  [expr {$y + $sign * 0.3}]
    set far_y2  [expr {$y + $sign * 2.7}]
    rect m2 [expr {$x - 1.6}] $near_y1 [expr {$x + 1.6}] $near_y2
    rect m2 [expr {$x - 2.1}] $far_y1  [expr {$x + 2.1}] $far_y2

    # The stripes are 0.23 um wide at a 0.48 um pitch, so a via can't have
    # 0.085 um of metal 1 across the stripe. It gets it along the stripe.
    for {set stripe 0} {$stripe < 9} {incr stripe} {
        set sx [expr {$x - 1.92 + 0.48 * $stripe}]
        if {$stripe % 2} {
            set y1 [expr {min($near_y1, $near_y2) + 0.1}]
            set y2 [expr {max($near_y1, $near_y2) - 0.1}]
        } else {
            set y1 [expr {min($far_y1, $far_y2) + 0.1}]
            set y2 [expr {max($far_y1, $far_y2) - 0.1}]
        }
        rect m1 [expr {$sx - 0.13}] [expr {$y1 - 0.1}] [expr {$sx + 0.13}] [expr {$y2 + 0.1}]
        rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
    }

    # gate contacts, top and bottom, joined east of the guard ring
    rect m1 [expr {$x - 1.345}] [expr {$y + 3.16}] [expr {$x + 3.45}] [expr {$y + 3.39}]
    rect m1 [expr {$x - 1.825}] [expr {$y - 3.39}] [expr {$x + 3.45}] [expr {$y - 3.16}]
    rect m1 [expr {$x + 2.85}]  [expr {$y - 3.39}] [expr {$x + 3.45}] [expr {$y + 3.39}]

    # gate line, full length for every path, tapped at its own switch
    set gy [expr {$sign * ($row_y + [lindex $gate_dy $column])}]
    foreach {cut lower upper} {via1 m1 m2 via2 m2 m3 via3 m3 m4} {
        via $cut $lower $upper [expr {$x + 2.95}] [expr {$gy - 0.3}] [expr {$x + 3.35}] [expr {$gy + 0.3}]
    }
    rect m4 0 [expr {$gy - 0.4}] $line_end [expr {$gy + 0.4}]
    box 0um [expr {$gy - 0.4}]um 0.8um [expr {$gy + 0.4}]um
    label lo$k c m4
    port make

    # rf tail to the star
    set tail_y1 [expr {$sign * ($arm_y - 0.5)}]
    set tail_y2 [expr {$y - $sign * 1.0}]
    rect m2 [expr {$x - 0.4}] [expr {min($tail_y1, $tail_y2)}] \
        [expr {$x + 0.4}] [expr {max($tail_y1, $tail_y2)}]
    via via2 m2 m3 [expr {$x - 0.3}] [expr {$sign * $arm_y - 0.3}] \
        [expr {$x + 0.3}] [expr {$sign * $arm_y + 0.3}]

    # bb tail, channel to the east edge, riser to the C0 array
    set cy [expr {$sign * [lindex $channel_y $column]}]
    rect m2 [expr {$x - 0.4}] [expr {min($y + $sign, $cy)}] \
        [expr {$x + 0.4}] [expr {max($y + $sign, $cy)}]
    rect m2 [expr {$x - 0.4}] [expr {$cy - 0.4}] $east [expr {$cy + 0.4}]
    box [expr {$east - 0.8}]um [expr {$cy - 0.4}]um ${east}um [expr {$cy + 0.4}]um
    label bb$k c m2
    port make

    set ax [expr {$array_x0 + $column * $array_dx}]
    place rx_switches_c0 $ax [expr {$sign * $array_y}]
    via via2 m2 m3 [expr {$ax - 0.3}] [expr {$cy - 0.3}] [expr {$ax + 0.3}] [expr {$cy + 0.3}]
    via via3 m3 m4 [expr {$ax - 0.3}] [expr {$cy - 0.3}] [expr {$ax + 0.3}] [expr {$cy + 0.3}]
    set bar_edge [expr {$sign * ($bar_y + 0.5)}]
    rect m4 [expr {$ax - 0.4}] [expr {min($cy - $sign * 0.4, $bar_edge)}] \
        [expr {$ax + 0.4}] [expr {max($cy - $sign * 0.4, $bar_edge)}]
}

# ------------------------------------------------------------------------------
# RF star
# ------------------------------------------------------------------------------
# Centre, half the trunk, a riser and half an arm: the same length to every
# drain. The feed from the west edge is on metal 4 and lands at the centre only.
set left  [expr {$centre_x - $pitch}]
set right [expr {$centre_x + $pitch}]
rect m3 [expr {$left - 0.5}] -0.5 [expr {$right + 0.5}] 0.5
foreach x [list $left $right] {
    rect m3 [expr {$x - 0.5}] [expr {-$arm_y - 0.5}] [expr {$x + 0.5}] [expr {$arm_y + 0.5}]
    foreach sign {1 -1} {
        rect m3 [expr {$x - $pitch / 2 - 0.4}] [expr {$sign * $arm_y - 0.5}] \
            [expr {$x + $pitch / 2 + 0.4}] [expr {$sign * $arm_y + 0.5}]
    }
}
via via3 m3 m4 [expr {$centre_x - 0.3}] -0.3 [expr {$centre_x + 0.3}] 0.3
rect m4 0 -0.5 [expr {$centre_x + 0.4}] 0.5
box 0um -0.5um 0.8um 0.5um
label rf c m4
port make

# ------------------------------------------------------------------------------
# VSS
# ------------------------------------------------------------------------------
# Guard rings along each row in metal 1, a metal-3 spine at the west edge,
# and the C0 bottom-plate sheets, which the spine reaches in both halves.
foreach sign {1 -1} {
    foreach ring {3.67 -4.3} {
        set y1 [expr {$sign * $row_y + $ring}]
        set y2 [expr {$y1 + 0.63}]
        rect m1 0 $y1 $line_end $y2
        via via1 m1 m2 0.5 [expr {$y1 + 0.1}] 2.0 [expr {$y2 - 0.1}]
        via via2 m2 m3 0.5 [expr {$y1 + 0.1}] 2.0 [expr {$y2 - 0.1}]
    }
}
set spine [expr {$array_y - 44.805 + 4.0}]
rect m3 0 [expr {-$spine}] 2.5 $spine
box 0um -1um 2.5um 1um
label vss c m3
port make

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write rx_switches
quit -noprompt
