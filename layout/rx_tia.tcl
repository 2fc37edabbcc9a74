# ------------------------------------------------------------------------------
# rx_tia.tcl  TIA layout from kit device generators
# ------------------------------------------------------------------------------

# Coordinates are in um on the 5 nm grid. Metal 2 runs across the device rows,
# metal 3 carries each net between rows on its own vertical spine, and metal 4
# joins the MIM top plates.

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [q [expr {min($x1, $x2)}]]
    set right  [q [expr {max($x1, $x2)}]]
    set bottom [q [expr {min($y1, $y2)}]]
    set top    [q [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1 {x y {height 0.26}} { centred via1 $x $y 0.26 $height }

# A generator strip (0.23 um) is narrower than via1 with its enclosure, so
# metal 1 is widened around each via on it.
proc strip_via {x y height} {
    centred m1 $x $y 0.32 [expr {$height + 0.12}]
    via1 $x $y $height
}

proc via2 {x y {height 0.28}} { centred via2 $x $y 0.40 $height }
proc via3 {x y} { centred via3 $x $y 0.60 0.60 }

proc stack12 {x y} {
    via1 $x $y
    centred m2 $x $y 0.60 0.40
    via2 $x $y
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# The generators paint into whatever cell is loaded, so a stale view is removed.
proc device {cell kind settings} {
    file delete -force rx_tia_$cell.mag
    load rx_tia_$cell -silent
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $settings { dict set params $key $value }
    sky130::sky130_fd_pr__${kind}_draw $params
    save rx_tia_$cell
    set bbox [property FIXED_BBOX]
    set width  [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]
    set ::cell($cell) [list $kind $settings $width $height]
    set ::shape($cell) [shapes rx_tia_$cell.mag]
}

# extents of each layer as saved, in um
proc shapes {file} {
    set handle [open $file]
    set layer ""
    set found [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        dict lappend found $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    }
    close $handle
    return $found
}

# centre of the channel and of the top and bottom gate contacts
proc channel_y {cell} {
    set low 1e9
    set high -1e9
    foreach layer {pdiffc ndiffc} {
        if {![dict exists $::shape($cell) $layer]} continue
        foreach r [dict get $::shape($cell) $layer] {
            set low  [expr {min($low, [lindex $r 1])}]
            set high [expr {max($high, [lindex $r 3])}]
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# bounding box of one layer of a placed cell, mirrored about its origin if flipped
proc extent {cell layer x y {flip 0}} {
    set left 1e9
    set bottom 1e9
    set right -1e9
    set top -1e9
    foreach r [dict get $::shape($cell) $layer] {
        lassign $r x1 y1 x2 y2
        if {$flip} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
        set left   [expr {min($left, $x1 + $x)}]
        set right  [expr {max($right, $x2 + $x)}]
        set bottom [expr {min($bottom, $y1 + $y)}]
        set top    [expr {max($top, $y2 + $y)}]
    }
    return [list $left $bottom $right $top]
}

proc gate_y {cell side} {
    set centre [channel_y $cell]
    set found {}
    foreach r [dict get $::shape($cell) polycont] {
        set y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        if {($side eq "top") == ($y > $centre)} { lappend found $y }
    }
    if {$found eq ""} { error "$cell has no $side gate contact" }
    return [lindex $found 0]
}

proc place {cell x y {orientation {}}} {
    load rx_tia -silent
    set x [q $x]
    set y [q $y]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq ""} {
        getcell rx_tia_$cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell rx_tia_$cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

proc setting {cell key} {
    return [dict get [lindex $::cell($cell) 1] $key]
}

proc is_pmos {cell} {
    return [string match pfet* [lindex $::cell($cell) 0]]
}

proc pitch {cell} {
    return [expr {[setting $cell l] + 0.29}]
}

# ------------------------------------------------------------------------------
# Spines and tracks
# ------------------------------------------------------------------------------
# A spine is a metal-3 line at a fixed x; every via2 that lands on it widens
# its span, and it is painted once at the end.
proc spine {net x {width 0.6}} {
    set ::spine($net) [list $x $width]
    set ::span($net) {}
}

proc touch {net y} {
    lappend ::span($net) $y
}

proc spine_x {net} {
    return [lindex $::spine($net) 0]
}

# A metal-2 track across a row, reaching the spine of its net
proc track {net y height x1 x2} {
    set x [spine_x $net]
    rect m2 [expr {min($x1, $x - 0.5)}] [expr {$y - $height / 2.0}] \
        [expr {max($x2, $x + 0.5)}] [expr {$y + $height / 2.0}]
    via2 $x $y [expr {min($height - 0.02, 0.6)}]
    touch $net $y
}

# ------------------------------------------------------------------------------
# Matched rows
# ------------------------------------------------------------------------------
# Units abut ring to ring, centred on x = 0 with their channels at y. A unit is
# {cell role}, where role is {even_net odd_net gate_net} for the strips of even
# and odd index and the gate, or {dummy power_net}. A dummy is covered by one
# metal-1 plate, which ties its drain, gate and source to its guard ring.
proc row {name y units tracks gate_top gate_bottom} {
    set total 0.0
    foreach unit $units {
        set total [expr {$total + [lindex $::cell([lindex $unit 0]) 2]}]
    }
    set x [expr {-$total / 2.0}]
    set left $x
    set half_height 0.0
    foreach unit $units {
        lassign $unit cell role
        set width [lindex $::cell($cell) 2]
        set ring [expr {[lindex $::cell($cell) 3] / 2.0}]
        set half_height [expr {max($half_height, $ring)}]
        set centre [expr {$x + $width / 2.0}]
        set origin [expr {$y - [channel_y $cell]}]
        place $cell $centre $origin
        set nf [setting $cell nf]
        set step [pitch $cell]
        set first [expr {$centre - $nf * $step / 2.0}]
        set last  [expr {$centre + $nf * $step / 2.0}]

        if {[lindex $role 0] eq "dummy"} {
            rect m1 [expr {$first - 0.2}] [expr {$origin - $ring}] \
                [expr {$last + 0.2}] [expr {$origin + $ring}]
            set power [lindex $role 1]
            foreach {net offset height} $tracks {
                if {$net ne $power} continue
                for {set i 0} {$i <= $nf} {incr i} {
                    strip_via [expr {$first + $i * $step}] [expr {$y + $offset}] $height
                }
            }
        } else {
            lassign $role even odd gate_net
            for {set i 0} {$i <= $nf} {incr i} {
                set net [expr {$i % 2 == 0 ? $even : $odd}]
                foreach {track_net offset height} $tracks {
                    if {$track_net eq $net} {
                        strip_via [expr {$first + $i * $step}] [expr {$y + $offset}] $height
                    }
                }
            }
            foreach side {top bottom} {
                set gy [expr {$origin + [gate_y $cell $side]}]
                rect m1 [expr {$first + $step / 2.0 - 0.2}] [expr {$gy - 0.13}] \
                    [expr {$last - $step / 2.0 + 0.2}] [expr {$gy + 0.13}]
                if {$gate_net eq [set gate_$side]} {
                    for {set i 0} {$i < $nf} {incr i} {
                        via1 [expr {$first + ($i + 0.5) * $step}] $gy
                    }
                    set joined 1
                }
            }
            if {![info exists joined]} { error "$name: gate $gate_net has no track" }
            unset joined
        }
        set x [expr {$x + $width}]
    }
    set right $x

    # tracks
    set sample [lindex $units 1 0]
    set origin [expr {$y - [channel_y $sample]}]
    foreach {net offset height} $tracks {
        track $net [expr {$y + $offset}] $height $left $right
    }
    if {$gate_top ne ""} {
        track $gate_top [expr {$origin + [gate_y $sample top]}] 0.30 $left $right
    }
    if {$gate_bottom ne ""} {
        track $gate_bottom [expr {$origin + [gate_y $sample bottom]}] 0.30 $left $right
    }
    set ::row($name) [list $left $right [expr {$y - $half_height}] [expr {$y + $half_height}]]
}

# ------------------------------------------------------------------------------
# Single devices with pins
# ------------------------------------------------------------------------------
# A lone single-finger device has its gate contact at the bottom only, so both
# strips run up in metal 1 to the track of their net above the row and the
# gate runs down to the track below it. The left side of the guard ring runs
# up to the supply track.
proc lone {cell x y even odd gate power above below} {
    set origin [expr {$y - [channel_y $cell]}]
    place $cell $x $origin
    set step [pitch $cell]
    set half [expr {[setting $cell w] / 2.0}]
    set ring_x [expr {$x - [lindex $::cell($cell) 2] / 2.0}]
    foreach {px net start} [list \
            [expr {$x - $step / 2.0}] $even [expr {$y + $half - 0.1}] \
            [expr {$x + $step / 2.0}] $odd  [expr {$y + $half - 0.1}] \
            $ring_x $power $origin] {
        set top [dict get $above $net]
        rect m1 [expr {$px - 0.115}] $start [expr {$px + 0.115}] [expr {$top + 0.13}]
        strip_via $px $top 0.26
    }
    set gy [expr {$origin + [gate_y $cell bottom]}]
    set bottom [dict get $below $gate]
    rect m1 [expr {$x - 0.145}] [expr {$bottom - 0.13}] [expr {$x + 0.145}] [expr {$gy + 0.115}]
    strip_via $x $bottom 0.26
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
file delete -force rx_tia.mag
set dummy {viagt 100 viagb 100}
set lone  {topc 0 viagl 100}

device src   pfet_01v8       {w 9    l 0.5 nf 12}
device srcd  pfet_01v8       [concat {w 9    l 0.5 nf 2} $dummy]
device tl    pfet_01v8       {w 9.25 l 0.5 nf 8}
device ct    pfet_01v8       {w 9.25 l 0.5 nf 4}
device tld   pfet_01v8       [concat {w 9.25 l 0.5 nf 2} $dummy]
device pr    pfet_01v8_lvt   {w 17.6 l 0.8 nf 5}
device prd   pfet_01v8_lvt   [concat {w 17.6 l 0.8 nf 2} $dummy]
device ld    nfet_01v8_lvt   {w 10.25 l 0.3 nf 2}
device ldd   nfet_01v8_lvt   [concat {w 10.25 l 0.3 nf 2} $dummy]
device dr    nfet_01v8_lvt   {w 10   l 0.3 nf 7}
device drd   nfet_01v8_lvt   [concat {w 10   l 0.3 nf 2} $dummy]
device cp    pfet_01v8_lvt   {w 7    l 0.5 nf 1}
device cpd   pfet_01v8_lvt   [concat {w 7    l 0.5 nf 1} $dummy]
device cd    nfet_01v8_lvt   {w 10.3 l 0.3 nf 1}
device cdd   nfet_01v8_lvt   [concat {w 10.3 l 0.3 nf 1} $dummy]
device sw1   nfet_01v8       [concat {w 1    l 0.15 nf 1} $lone]
device sw5   nfet_01v8       [concat {w 5    l 0.15 nf 1} $lone]
device pw1   pfet_01v8       [concat {w 1    l 0.15 nf 1} $lone]
device pw2   pfet_01v8       [concat {w 2    l 0.15 nf 1} $lone]
device bd    pfet_01v8       [concat {w 6    l 0.5  nf 1} $lone]

load rx_tia -silent

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
spine outp    -27.6
spine inn     -26.4
spine x1p     -25.2
spine outn     27.6
spine inp      26.4
spine x1n      25.2
spine vdd     -8.4  1.0
spine ibias   -6.9
spine tail    -5.7
spine ctail   -4.5
spine cmfb    -3.3
spine cmdump  -2.1
spine cm      -0.9
spine vcm      0.3
spine clamp    1.5
spine bias_en  2.7
spine cmfb_en  3.9
spine vss      5.4  1.0

# ------------------------------------------------------------------------------
# Output sources, tail and input pair
# ------------------------------------------------------------------------------
row sources -5.33 [list \
    {srcd {dummy vdd}} {src {vdd outp ibias}} {src {vdd outn ibias}} \
    {src {vdd outn ibias}} {src {vdd outp ibias}} {srcd {dummy vdd}}] \
    {outp 2.8 1.4  outn 0.0 1.4  vdd -2.8 1.4} ibias ""

row tail -17.315 [list \
    {tld {dummy vdd}} {tl {vdd tail ibias}} {ct {vdd ctail ibias}} \
    {tl {vdd tail ibias}} {tld {dummy vdd}}] \
    {tail 2.8 1.4  ctail 0.0 1.0  vdd -2.8 1.4} ibias ""

row pair -33.6 [list \
    {prd {dummy vdd}} {pr {x1p tail inp}} {pr {x1n tail inn}} \
    {pr {x1n tail inn}} {pr {x1p tail inp}} {prd {dummy vdd}}] \
    {x1p 5.0 1.6  tail 0.5 2.4  x1n -4.0 1.6  vdd -7.3 1.2} inp inn

# one well over the three rows
set well_left  [expr {min([lindex $::row(sources) 0], [lindex $::row(pair) 0]) - 0.3}]
set well_right [expr {max([lindex $::row(sources) 1], [lindex $::row(pair) 1]) + 0.3}]
rect nwell $well_left [expr {[lindex $::row(pair) 2] - 0.3}] \
    $well_right [expr {[lindex $::row(sources) 3] + 0.3}]

# ------------------------------------------------------------------------------
# Loads and output drivers
# ------------------------------------------------------------------------------
row loads -51.64 [list \
    {ldd {dummy vss}} {ld {vss x1p cmfb}} {ld {vss x1n cmfb}} \
    {ld {vss x1n cmfb}} {ld {vss x1p cmfb}} {ldd {dummy vss}}] \
    {x1p 3.0 1.2  x1n 0.0 1.2  vss -3.0 1.6} cmfb ""

row drivers -64.335 [list \
    {drd {dummy vss}} {dr {vss outp x1p}} {dr {vss outn x1n}} \
    {dr {vss outn x1n}} {dr {vss outp x1p}} {drd {dummy vss}}] \
    {outp 3.0 1.2  outn 0.0 1.2  vss -3.0 1.6} x1p x1n

# ------------------------------------------------------------------------------
# Common-mode feedback
# ------------------------------------------------------------------------------
row sense -76.95 [list \
    {cpd {dummy vdd}} {cp {ctail cmfb cm}} {cp {ctail cmdump vcm}} \
    {cp {ctail cmdump vcm}} {cp {ctail cmfb cm}} {cpd {dummy vdd}}] \
    {cmfb 2.4 0.8  cmdump 0.8 0.8  ctail -0.8 0.8  vdd -2.4 0.8} cm vcm

row mirror -89.715 [list \
    {cdd {dummy vss}} {cd {vss cmfb cmfb}} {cd {vss cmdump cmdump}} {cdd {dummy vss}}] \
    {cmfb 3.0 1.2  cmdump 0.0 1.2  vss -3.0 1.6} cmfb cmdump

# ------------------------------------------------------------------------------
# Sense resistors
# ------------------------------------------------------------------------------
# Dummy, Rs_p, Rs_n, dummy, turned to run across the block; each dummy has
# both ends tied to the guard ring, which is tied to VSS.
device rs  res_high_po_0p69 {w 0.69 l 41.07 nx 4 viagl 100 viagr 100}

set rs_y -100.3
place rs 0 $rs_y 90
set rs_pad 21.53
set rs_step 1.17
set rs_ring [expr {[lindex $::cell(rs) 2] / 2.0}]
foreach index {0 1 2 3} {
    set rs_line($index) [expr {$rs_y - ($index - 1.5) * $rs_step}]
}
foreach {index toward} {0 1 3 -1} {
    foreach end {-1 1} {
        set x [expr {$end * $rs_pad}]
        rect m1 [expr {$x - 0.5}] $rs_line($index) [expr {$x + 0.5}] \
            [expr {$rs_y + $toward * $rs_ring}]
    }
}
set ring_y [expr {$rs_y + $rs_ring}]
centred m1 [spine_x vss] $ring_y 0.32 0.38
stack12 [spine_x vss] $ring_y
touch vss $ring_y

# cm in the middle, outputs at the ends
foreach {index end net} {1 -1 outp  1 1 cm  2 -1 cm  2 1 outn} {
    set x [expr {$end * $rs_pad}]
    set y $rs_line($index)
    via1 $x $y
    set far [spine_x $net]
    rect m2 [expr {min($x, $far) - 0.3}] [expr {$y - 0.2}] [expr {max($x, $far) + 0.3}] [expr {$y + 0.2}]
    via2 $far $y
    touch $net $y
}

# ------------------------------------------------------------------------------
# Bias, clamps and power-down switches
# ------------------------------------------------------------------------------
set above {}
set track_y -104.0
foreach net {outn outp cmdump cmfb x1n x1p clamp ibias vss vdd} {
    dict set above $net $track_y
    set track_y [expr {$track_y - 0.8}]
}
set switches {
    sw5 outp   vss  clamp    vss 0.0
    sw5 outp   vss  clamp    vss 1.0
    sw1 cmfb   vss  clamp    vss 1.0
    sw1 clamp  vss  cmfb_en  vss 1.0
    pw1 x1p    vdd  bias_en  vdd 2.5
    pw1 ibias  vdd  bias_en  vdd 1.0
    bd  ibias  vdd  ibias    vdd 1.0
    pw2 clamp  vdd  cmfb_en  vdd 1.0
    pw1 x1n    vdd  bias_en  vdd 1.0
    sw1 cmdump vss  clamp    vss 2.5
    sw5 outn   vss  clamp    vss 1.0
    sw5 outn   vss  clamp    vss 0.0
}

# channels: the tallest ring sits 1 um under the lowest track above
set total 0.0
set reach 0.0
foreach {unit even odd gate power gap} $switches {
    set total [expr {$total + $gap + [lindex $::cell($unit) 2]}]
    set reach [expr {max($reach, [lindex $::cell($unit) 3] / 2.0 - [channel_y $unit])}]
}
set switch_y [expr {$track_y + 0.8 - 1.0 - $reach}]
set below {}
set lowest 1e9
foreach {unit even odd gate power gap} $switches {
    set lowest [expr {min($lowest, $switch_y - [channel_y $unit] - [lindex $::cell($unit) 3] / 2.0)}]
}
set track_y [expr {$lowest - 1.0}]
foreach net {clamp bias_en cmfb_en ibias} {
    dict set below $net $track_y
    set track_y [expr {$track_y - 0.8}]
}

set x [expr {-$total / 2.0}]
set left $x
set well_x {}
set well_y {}
foreach {unit even odd gate power gap} $switches {
    set width [lindex $::cell($unit) 2]
    set x [expr {$x + $gap + $width / 2.0}]
    lone $unit $x $switch_y $even $odd $gate $power $above $below
    if {[is_pmos $unit]} {
        set origin [expr {$switch_y - [channel_y $unit]}]
        set half [expr {[lindex $::cell($unit) 3] / 2.0}]
        lappend well_x [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]
        lappend well_y [expr {$origin - $half}] [expr {$origin + $half}]
    }
    set x [expr {$x + $width / 2.0}]
}
set right $x

# one well over the PMOS switches and the bias diode
rect nwell [expr {[tcl::mathfunc::min {*}$well_x] - 0.6}] [expr {[tcl::mathfunc::min {*}$well_y] - 0.6}] \
    [expr {[tcl::mathfunc::max {*}$well_x] + 0.6}] [expr {[tcl::mathfunc::max {*}$well_y] + 0.6}]
foreach channel [list $above $below] {
    dict for {net y} $channel {
        track $net $y 0.4 [expr {$left - 0.4}] [expr {$right + 0.4}]
    }
}
set bottom_edge [expr {$track_y - 0.4}]

# ------------------------------------------------------------------------------
# Feedback, Miller and sense capacitors at the sides
# ------------------------------------------------------------------------------
device cc  cap_mim_m3_1 {w 17.3 l 17.3}
device cs  cap_mim_m3_1 {w 8.7 l 8.7}
device cf  cap_mim_m3_1 {w 26.25 l 26.25}
device rz  res_high_po_2p85 {w 2.85 l 6.2}
device rf  res_high_po_2p85 {w 2.85 l 14.57 nx 3 viagl 100 viagr 100}

# contact centre of the top (1) or bottom (-1) end of a resistor placed at y
proc pad_y {cell y end} {
    foreach r [dict get $::shape($cell) xpolycontact] {
        set centre [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        if {$centre * $end > 0} { return [expr {$y + $centre}] }
    }
    error "$cell has no contact at end $end"
}

# metal-2 run from a resistor pad to a spine
proc pad_to_spine {x y net} {
    via1 $x $y
    set far [spine_x $net]
    rect m2 [expr {min($x, $far) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $far) + 0.3}] [expr {$y + 0.3}]
    via2 $far $y 0.5
    touch $net $y
}

# metal-4 run from a top plate to a spine
proc plate_to_spine {edge y net} {
    set far [spine_x $net]
    rect m4 $edge [expr {$y - 0.5}] [expr {$far + ($far > $edge ? 0.35 : -0.35)}] [expr {$y + 0.5}]
    via3 $far $y
    touch $net $y
}

proc side {sign out in x1} {
    # the plate contact of each capacitor faces outward
    set flip [expr {$sign < 0}]
    set orient [expr {$flip ? "h" : ""}]
    set column [expr {$sign * 39.6}]

    # Miller capacitor and zero resistor
    set cc_y -40.0
    place cc $column $cc_y $orient
    set plate [extent cc mimcapcontact $column $cc_y $flip]
    set m3 [extent cc metal3 $column $cc_y $flip]
    set inner [expr {$sign < 0 ? [lindex $plate 2] - 1.0 : [lindex $plate 0] + 1.0}]
    plate_to_spine $inner $cc_y $x1

    set rz_y -57.5
    place rz $column $rz_y
    set top [pad_y rz $rz_y 1]
    stack12 $column $top
    rect m3 [expr {$column - 0.5}] [expr {$top - 0.3}] [expr {$column + 0.5}] [expr {[lindex $m3 1] + 0.2}]
    pad_to_spine $column [pad_y rz $rz_y -1] $out

    # feedback resistor between two dummies tied to its guard ring
    set rf_y -77.0
    place rf $column $rf_y
    set pads [extent rf xpolycontact $column $rf_y]
    set offset [expr {[lindex $pads 2] - $column - [setting rf w] / 2.0}]
    set ring [expr {[lindex $::cell(rf) 2] / 2.0}]
    foreach end {-1 1} {
        set y [pad_y rf $rf_y $end]
        foreach dummy {-1 1} {
            rect m1 [expr {$column + $dummy * $offset}] [expr {$y - 0.3}] \
                [expr {$column + $dummy * $ring}] [expr {$y + 0.3}]
        }
    }
    pad_to_spine $column [pad_y rf $rf_y 1] $out
    pad_to_spine $column [pad_y rf $rf_y -1] $in

    # sense capacitor, its bottom plate joined to cm on the sense resistor line
    set cs_y $::rs_y
    place cs [expr {$sign * 36.0}] $cs_y $orient
    set plate [extent cs mimcapcontact [expr {$sign * 36.0}] $cs_y $flip]
    set m3 [extent cs metal3 [expr {$sign * 36.0}] $cs_y $flip]
    set inner [expr {$sign < 0 ? [lindex $plate 2] - 1.0 : [lindex $plate 0] + 1.0}]
    plate_to_spine $inner $cs_y $out
    set edge [expr {$sign < 0 ? [lindex $m3 2] : [lindex $m3 0]}]
    set line [expr {$sign < 0 ? $::rs_line(2) : $::rs_line(1)}]
    set tab [expr {$edge - $sign * 0.9}]
    rect m3 $edge [expr {$line - 0.5}] [expr {$edge - $sign * 1.5}] [expr {$line + 0.5}]
    via2 $tab $line
    rect m2 [expr {$tab + $sign * 0.4}] [expr {$line - 0.2}] [expr {$sign * $::rs_pad}] [expr {$line + 0.2}]

    # feedback capacitor, 2 x 2 units on one bottom plate
    set units {}
    set bottom {}
    set risers {}
    set probe [extent cf metal3 0 0 $flip]
    set unit_width  [expr {[lindex $probe 2] - [lindex $probe 0]}]
    set unit_height [expr {[lindex $probe 3] - [lindex $probe 1]}]
    foreach {column_index row_index} {0 0 0 1 1 0 1 1} {
        set edge [expr {51.5 + $column_index * ($unit_width + 1.5)}]
        set x [expr {$sign * ($edge + $unit_width / 2.0) - ([lindex $probe 0] + [lindex $probe 2]) / 2.0}]
        set y [expr {-3.0 - $unit_height / 2.0 - $row_index * ($unit_height + 1.5)}]
        place cf $x $y $orient
        lappend units [extent cf mimcapcontact $x $y $flip]
        lappend bottom [extent cf metal3 $x $y $flip]
    }
    set left   [tcl::mathfunc::min {*}[lmap b $bottom {lindex $b 0}]]
    set right  [tcl::mathfunc::max {*}[lmap b $bottom {lindex $b 2}]]
    set low    [tcl::mathfunc::min {*}[lmap b $bottom {lindex $b 1}]]
    set high   [tcl::mathfunc::max {*}[lmap b $bottom {lindex $b 3}]]
    rect m3 $left $low $right $high

    # top plates: each column joined, both columns joined above the array
    set bar_y [expr {$high + 1.0}]
    foreach {upper lower} [list [lindex $units 0] [lindex $units 1] [lindex $units 2] [lindex $units 3]] {
        set centre [expr {([lindex $upper 0] + [lindex $upper 2]) / 2.0}]
        rect m4 [expr {$centre - 1.0}] [expr {[lindex $lower 3] - 1.0}] \
            [expr {$centre + 1.0}] [expr {[lindex $upper 1] + 1.0}]
        rect m4 [expr {$centre - 1.0}] [expr {[lindex $upper 3] - 1.0}] \
            [expr {$centre + 1.0}] [expr {$bar_y + 0.5}]
        lappend risers $centre
    }
    set outer [expr {$sign < 0 ? [tcl::mathfunc::min {*}$risers] - 1.0 : [tcl::mathfunc::max {*}$risers] + 1.0}]
    plate_to_spine $outer $bar_y $out

    # bottom plate to the input spine
    set edge [expr {$sign < 0 ? $right : $left}]
    set tab_y -10.0
    rect m3 $edge [expr {$tab_y - 0.5}] [expr {$edge - $sign * 2.0}] [expr {$tab_y + 0.5}]
    set tab [expr {$edge - $sign * 1.2}]
    via2 $tab $tab_y 0.5
    set far [spine_x $in]
    rect m2 [expr {min($tab, $far) - 0.3}] [expr {$tab_y - 0.3}] [expr {max($tab, $far) + 0.3}] [expr {$tab_y + 0.3}]
    via2 $far $tab_y 0.5
    touch $in $tab_y
}

side -1 outp inn x1p
side  1 outn inp x1n

# ------------------------------------------------------------------------------
# Spines and ports
# ------------------------------------------------------------------------------
set ports {inp inn outp outn ibias vcm bias_en cmfb_en vdd vss}
set top_ports {inp inn outp outn}
set top_edge 1.0

foreach net [array names ::spine] {
    lassign $::spine($net) x width
    if {[llength $::span($net)] == 0} { error "spine $net joins nothing" }
    set low  [expr {[tcl::mathfunc::min {*}$::span($net)] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$::span($net)] + 0.4}]
    if {[lsearch $ports $net] >= 0} {
        if {[lsearch $top_ports $net] >= 0} {
            set high $top_edge
        } else {
            set low $bottom_edge
        }
    }
    rect m3 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
}

set index 1
foreach net $ports {
    lassign $::spine($net) x width
    set end [expr {[lsearch $top_ports $net] >= 0 ? $top_edge - 0.3 : $bottom_edge + 0.3}]
    centred m3 $x $end 0.6 0.6
    label $net c metal3
    port make $index
    incr index
}

save rx_tia
gds write rx_tia.gds
quit -noprompt
