# Output stage layout

set out_dir build/layout
file mkdir $out_dir

# Paint a rectangle given in um, snapped to the 5 nm grid
proc snap_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap_um [expr {min($x1, $x2)}]] [snap_um [expr {min($y1, $y2)}]] \
        [snap_um [expr {max($x1, $x2)}]] [snap_um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via or contact area inside a rectangle, inset on every side
proc cut {layer x1 y1 x2 y2 {inset 0.1}} {
    rect $layer [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [snap_um $x] [snap_um $y]
    } else {
        getcell $cell child 0 0 parent [snap_um $x] [snap_um $y] $orient
    }
    identify $name
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [snap_um [expr {min($x1, $x2)}]] [snap_um [expr {min($y1, $y2)}]] \
        [snap_um [expr {max($x1, $x2)}]] [snap_um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make $index
}

proc tag {name layer x1 y1 x2 y2} {
    box values [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]
    label $name c $layer
}

# Via stack from metal 1 to metal 4 over a rectangle
proc stack {x1 y1 x2 y2} {
    foreach layer {m2 m3 m4} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via1 via2 via3} {
        cut $layer $x1 $y1 $x2 $y2
    }
}

# Finger pitch of the generator at L = 0.15 um, and the finger width
set pitch 0.48
set finger_width 5.0
set finger_half [expr {$finger_width / 2.0}]

# Contact every finger at both ends. At this length the generator gives each finger one contact,
# at alternate ends, so each end gets a poly bar across every finger with a licon row on it.
proc gate_end {fingers sign} {
    global pitch finger_half
    set half [expr {($fingers - 1) / 2.0 * $pitch + 0.16}]
    set s $sign
    set e $finger_half

    rect poly [expr {-$half}] [expr {$s * ($e + 0.11)}] $half [expr {$s * ($e + 0.44)}]
    rect npc [expr {-$half - 0.1}] [expr {$s * ($e + 0.09)}] [expr {$half + 0.1}] [expr {$s * ($e + 0.46)}]
    rect li [expr {-$half - 0.01}] [expr {$s * ($e + 0.19)}] [expr {$half + 0.01}] [expr {$s * ($e + 0.36)}]
    rect m1 [expr {-$half - 0.01}] [expr {$s * ($e + 0.16)}] [expr {$half + 0.01}] [expr {$s * ($e + 0.45)}]

    # Licon and mcon over every finger, in line with the generator's own
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {($finger - ($fingers - 1) / 2.0) * $pitch}]
        rect pc [expr {$x - 0.085}] [expr {$s * ($e + 0.19)}] [expr {$x + 0.085}] [expr {$s * ($e + 0.36)}]
        rect mcon [expr {$x - 0.085}] [expr {$s * ($e + 0.19)}] [expr {$x + 0.085}] [expr {$s * ($e + 0.36)}]
    }
}

# Unit of the array from the PDK generator, with its gate ends
proc unit_cell {name fingers} {
    global finger_width
    load $name
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $finger_width l 0.15 nf $fingers guard 0]]
    gate_end $fingers 1
    gate_end $fingers -1
}

# Two-finger dummy whose gate pads are tied to its strips on li, so that the gate bars of its row
# can pass over it on metal 1
proc dummy_cell {name} {
    global finger_width finger_half
    load $name
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $finger_width l 0.15 nf 2 guard 0]]
    set e $finger_half
    foreach sign {-1 1} {
        box values [snap_um -0.7] [snap_um [expr {$sign > 0 ? $e + 0.05 : -$e - 0.5}]] \
            [snap_um 0.7] [snap_um [expr {$sign > 0 ? $e + 0.5 : -$e - 0.05}]]
        erase m1
        erase mcon
        rect li -0.565 [expr {$sign * ($e + 0.02)}] 0.565 [expr {$sign * ($e + 0.36)}]
    }
}

# Unit devices and passives from the PDK generators
set fingers 16
unit_cell pa_core_unit $fingers
dummy_cell pa_core_dummy

load pa_core_ccas
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 16 l 16}]

# The generator is asked for W = 1 um, which the kit models as plain res_high_po.
load pa_core_rcas
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
    {w 1.0 l 6 guard 1}]

load pa_core
box values 0 0 0 0

# Array geometry
# Every row holds four units of one device, so that its gate bars run the whole row to tracks at
# both edges. A segment is a bottom unit and the top unit beside it, eight a side, and each
# device's two rows lie symmetric about the centre, so both sides share one centroid.
set columns 4
set column_gap 0.96
set row_pitch [expr {$finger_width + 3.4}]
set rows {
    {bottom P below}
    {top P below}
    {top N above}
    {bottom N above}
    {bottom N below}
    {top N below}
    {top P above}
    {bottom P above}
}
set unit_half [expr {$fingers / 2 * $pitch + 0.145}]
for {set col 0} {$col < $columns} {incr col} {
    set xc($col) [expr {($col - ($columns - 1) / 2.0) * (2 * $unit_half + $column_gap)}]
}
for {set row 0} {$row < 8} {incr row} {
    set yc($row) [expr {($row - 3.5) * $row_pitch}]
    lassign [lindex $rows $row] level($row) side($row) source($row)
    set gate_net($row) [expr {$level($row) eq "bottom" ? "G$side($row)" : "GT$side($row)"}]
}
set array_edge [expr {$xc([expr {$columns - 1}]) + $unit_half}]
set x_dummy [expr {$array_edge + 0.6 + 0.625}]

# Gate tracks outside the dummies, from the array outwards, each with its width and the space before it.
# Bottom gates run on metal 3 and top gates on metal 2. The top gates are returned by C_CAS, and their
# resistance costs nothing measurable, so their tracks are narrow and keep the two bottom gates, which
# swing in opposite phase, apart. The order is mirrored between the edges so that each device's bars
# cross the same tracks in all.
set tracks(-1) {{GP 2.0 0.6} {GTP 1.0 0.6} {GTN 1.0 0.6} {GN 2.0 0.6}}
set tracks(1) {{GN 2.0 0.6} {GTN 1.0 0.6} {GTP 1.0 0.6} {GP 2.0 0.6}}
set track_inner [expr {$x_dummy + 0.925}]
set track_outer $track_inner
foreach entry $tracks(1) {
    lassign $entry net width space
    set track_outer [expr {$track_outer + $space + $width}]
}
set ring_x [expr {$track_outer + 0.7}]
set ring_y [expr {$yc(7) + $finger_half + 1.95}]
set edge_x [expr {$ring_x + 2.0}]
set edge_width 6.0
set drain_x [expr {$edge_x + 4.6}]
set drain_width 5.0

# Metal 5 stripes by net, from the bottom up, split at the middle of the channels with 1.6 um between
set middles {}
foreach row {0 1 2 4 5 6} {
    lappend middles [expr {($yc($row) + $yc([expr {$row + 1}])) / 2}]
}
lassign $middles m1 m2 m3 m5 m6 m7
set stripes [list VSS [expr {-$ring_y}] [expr {$m1 - 0.8}] DP [expr {$m1 + 0.8}] [expr {$m2 - 0.8}] \
    DN [expr {$m2 + 0.8}] [expr {$m3 - 0.8}] VSS [expr {$m3 + 0.8}] [expr {$m5 - 0.8}] \
    DN [expr {$m5 + 0.8}] [expr {$m6 - 0.8}] DP [expr {$m6 + 0.8}] [expr {$m7 - 0.8}] \
    VSS [expr {$m7 + 0.8}] $ring_y]

# Gate bar width beyond the unit's own 0.29 um, to cut its resistance along the row
set bar_outer [expr {$finger_half + 0.86}]

proc track_span {net sign} {
    global tracks track_inner
    set x2 $track_inner
    foreach entry $tracks($sign) {
        lassign $entry name width space
        set x1 [expr {$x2 + $space}]
        set x2 [expr {$x1 + $width}]
        if {$name eq $net} {
            return [list [expr {$sign * $x1}] [expr {$sign * $x2}]]
        }
    }
    error "no track for $net"
}

# Place the units and the end dummies
proc array {} {
    global columns xc yc x_dummy
    for {set row 0} {$row < 8} {incr row} {
        for {set col 0} {$col < $columns} {incr col} {
            place pa_core_unit unit_r${row}_c${col} $xc($col) $yc($row)
        }
        place pa_core_dummy dummy_r${row}_w [expr {-$x_dummy}] $yc($row)
        place pa_core_dummy dummy_r${row}_e $x_dummy $yc($row)
    }
}

# Widen a unit's finger straps and drop via1 on the half that faces each strap's channel.
# Even strips are sources.
proc finger_straps {row col} {
    global yc xc fingers pitch source finger_half
    set y $yc($row)
    set source_below [expr {$source($row) eq "below"}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$xc($col) - $fingers / 2 * $pitch + $pitch * $strip}]
        rect m1 [expr {$x - 0.145}] [expr {$y - $finger_half}] [expr {$x + 0.145}] [expr {$y + $finger_half}]
        if {($strip % 2 == 0) == $source_below} {
            set via_y1 [expr {$y - $finger_half + 0.1}]
            set via_y2 [expr {$y - 0.35}]
        } else {
            set via_y1 [expr {$y + 0.35}]
            set via_y2 [expr {$y + $finger_half - 0.1}]
        }
        rect m2 [expr {$x - 0.145}] $via_y1 [expr {$x + 0.145}] $via_y2
        rect via1 [expr {$x - 0.13}] $via_y1 [expr {$x + 0.13}] $via_y2
    }
}

# Run a row's two gate bars across the row to its track at each edge
proc feed {row} {
    global yc gate_net bar_outer finger_half
    set y $yc($row)
    foreach sign {-1 1} {
        set y1 [expr {$y + $sign * ($finger_half + 0.16)}]
        set y2 [expr {$y + $sign * $bar_outer}]
        lassign [track_span $gate_net($row) -1] west_inner west_outer
        lassign [track_span $gate_net($row) 1] east_inner east_outer
        rect m1 $west_outer $y1 $east_outer $y2
        foreach {inner outer} [list $west_inner $west_outer $east_inner $east_outer] {
            cut via1 $inner $y1 $outer $y2 0.08
            if {[track_layer $gate_net($row)] eq "m3"} {
                rect m2 $inner $y1 $outer $y2
                cut via2 $inner $y1 $outer $y2 0.08
            }
        }
    }
}

# Gate track on both edges, between two heights: bottom gates on metal 3, top gates on metal 2
proc track {net y1 y2} {
    foreach sign {-1 1} {
        lassign [track_span $net $sign] x1 x2
        rect [track_layer $net] $x1 $y1 $x2 $y2
    }
}

proc track_layer {net} {
    return [expr {[string match GT* $net] ? "m2" : "m3"}]
}

# Parts of a channel's span that lie over the fingers of a row. The plates stop there, so that they
# do not cover the gate bars between the rows.
proc over_fingers {y1 y2} {
    global yc finger_half
    set parts {}
    for {set row 0} {$row < 8} {incr row} {
        set low [expr {max($y1, $yc($row) - $finger_half)}]
        set high [expr {min($y2, $yc($row) + $finger_half)}]
        if {$high > $low} {
            lappend parts $low $high
        }
    }
    return $parts
}

# Channel plate on metal 2 across the array, over the fingers only
proc plate {y1 y2} {
    global array_edge
    foreach {low high} [over_fingers $y1 $y2] {
        rect m2 [expr {-$array_edge}] $low $array_edge $high
    }
}

# Channel strap on metal 3 across the array, with via2 onto its plate
# The via2 is drawn in blocks a finger pair apart, because Magic's resistance extraction takes one
# contact area as one node and would send every finger's current along the plate to its middle.
proc strap {x1 y1 x2 y2 plate_y1 plate_y2} {
    global array_edge pitch
    rect m3 $x1 $y1 $x2 $y2
    set step [expr {2 * $pitch}]
    set blocks [expr {int(floor((2 * $array_edge - 0.3) / $step))}]
    foreach {low high} [over_fingers [expr {max($y1, $plate_y1)}] [expr {min($y2, $plate_y2)}]] {
        for {set block 0} {$block < $blocks} {incr block} {
            set left [expr {-$array_edge + 0.15 + $block * $step}]
            rect via2 $left [expr {$low + 0.15}] [expr {$left + $step - 0.36}] [expr {$high - 0.15}]
        }
    }
}

# Substrate tap row in metal 1, from one side of the ring to the other
proc tap_row {y} {
    global ring_x
    set x [expr {$ring_x + 0.5}]
    rect psd [expr {-$x}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    rect li [expr {-$x}] [expr {$y - 0.35}] $x [expr {$y + 0.35}]
    rect m1 [expr {-$x}] [expr {$y - 0.35}] $x [expr {$y + 0.35}]
    rect psc [expr {-$x + 0.1}] [expr {$y - 0.15}] [expr {$x - 0.1}] [expr {$y + 0.15}]
    rect mcon [expr {-$x + 0.1}] [expr {$y - 0.15}] [expr {$x - 0.1}] [expr {$y + 0.15}]
}

# Substrate ring with its tap in the outer part of a metal 1 band
proc ring {x y} {
    foreach sign {-1 1} {
        set y_in [expr {$sign * $y}]
        set y_out [expr {$sign * ($y + 1.7)}]
        rect m1 [expr {-$x - 1.5}] $y_in [expr {$x + 1.5}] $y_out
        rect li [expr {-$x - 1.5}] [expr {$sign * ($y + 0.9)}] [expr {$x + 1.5}] $y_out
        rect psd [expr {-$x - 1.4}] [expr {$sign * ($y + 1.0)}] [expr {$x + 1.4}] [expr {$sign * ($y + 1.6)}]
        rect psc [expr {-$x - 1.3}] [expr {$sign * ($y + 1.15)}] [expr {$x + 1.3}] [expr {$sign * ($y + 1.45)}]
        rect mcon [expr {-$x - 1.3}] [expr {$sign * ($y + 1.15)}] [expr {$x + 1.3}] [expr {$sign * ($y + 1.45)}]

        set x_in [expr {$sign * $x}]
        rect m1 $x_in [expr {-$y - 1.7}] [expr {$sign * ($x + 1.5)}] [expr {$y + 1.7}]
        rect li [expr {$sign * ($x + 0.7)}] [expr {-$y - 1.7}] [expr {$sign * ($x + 1.5)}] [expr {$y + 1.7}]
        rect psd [expr {$sign * ($x + 0.8)}] [expr {-$y - 1.6}] [expr {$sign * ($x + 1.4)}] [expr {$y + 1.6}]
        rect psc [expr {$sign * ($x + 0.95)}] [expr {-$y - 1.45}] [expr {$sign * ($x + 1.25)}] [expr {$y + 1.45}]
        rect mcon [expr {$sign * ($x + 0.95)}] [expr {-$y - 1.45}] [expr {$sign * ($x + 1.25)}] [expr {$y + 1.45}]
    }
}

array

for {set row 0} {$row < 8} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        finger_straps $row $col
    }
}

ring $ring_x $ring_y

# Tap the substrate along the drain channels and the middle ground channel, which are over 15 um from the ring
foreach y [list [expr {($yc(1) + $yc(2)) / 2}] 0 [expr {($yc(5) + $yc(6)) / 2}]] {
    tap_row $y
}

# Tie every dummy terminal to the ring on li, under the gate bars that pass over it
for {set row 0} {$row < 8} {incr row} {
    set y $yc($row)
    foreach sign {-1 1} {
        rect li [expr {$sign * ($x_dummy - 0.565)}] [expr {$y - 1.0}] [expr {$sign * ($ring_x + 1.0)}] [expr {$y + 1.0}]
    }
}

# Gate bars of every row
for {set row 0} {$row < 8} {incr row} {
    feed $row
}

# Channels: plates on metal 2 and straps on metal 3. A drain channel holds the drains of a P row and of an
# N row, each on its own half.
set edge_plate [expr {$ring_y - 0.7}]
set plate(0) [list [expr {-$edge_plate}] [expr {$yc(0) - 0.2}]]
set plate(8) [list [expr {$yc(7) + 0.2}] $edge_plate]
for {set channel 1} {$channel < 8} {incr channel} {
    set plate($channel) [list [expr {$yc([expr {$channel - 1}]) + 0.2}] [expr {$yc($channel) - 0.2}]]
}
foreach channel {0 1 3 4 5 7 8} {
    plate {*}$plate($channel)
}
foreach channel {2 6} {
    set middle [expr {($yc([expr {$channel - 1}]) + $yc($channel)) / 2}]
    plate [lindex $plate($channel) 0] [expr {$middle - 0.2}]
    plate [expr {$middle + 0.2}] [lindex $plate($channel) 1]
}

# Straps leave the array over the gate tracks on upper metal, so that the bottom-gate tracks can run on
# metal 3. Each strap ends on a landing over the dummies, ground rises to metal 4 and out to the edge
# straps, and a drain rises to metal 5 and drops to its pin beyond the edge straps.
set west [expr {-$array_edge}]
set east $array_edge
set landing_x1 [expr {$array_edge + 0.45}]
set landing_x2 [expr {$track_inner + 0.15}]

proc landing {sign y1 y2} {
    global landing_x1 landing_x2
    set x1 [expr {$sign * $landing_x1}]
    set x2 [expr {$sign * $landing_x2}]
    rect m4 $x1 $y1 $x2 $y2
    cut via3 $x1 $y1 $x2 $y2
}

proc ground_strap {y1 y2 plate_y1 plate_y2 exit_width} {
    global landing_x2 edge_x
    strap [expr {-$landing_x2}] $y1 $landing_x2 $y2 $plate_y1 $plate_y2
    set exit_y1 [expr {($y1 + $y2 - $exit_width) / 2}]
    set exit_y2 [expr {$exit_y1 + $exit_width}]
    foreach sign {-1 1} {
        landing $sign $y1 $y2
        rect m4 [expr {$sign * $landing_x2}] $exit_y1 [expr {$sign * ($edge_x + 3.0)}] $exit_y2
    }
}

# A drain's strap rises at its landing and at the islands across the array to the drain's metal 5 stripe
proc drain_strap {net y1 y2 plate_y1 plate_y2} {
    global landing_x1 landing_x2 array_edge
    set sign [expr {$net eq "DP" ? -1 : 1}]
    strap [expr {-$sign * $array_edge}] $y1 [expr {$sign * $landing_x2}] $y2 $plate_y1 $plate_y2
    landing $sign $y1 $y2
    lassign [stripe_overlap $y1 $y2] via_y1 via_y2
    rect via4 [expr {$sign * ($landing_x1 + 0.2)}] $via_y1 [expr {$sign * ($landing_x2 - 0.2)}] $via_y2
}

# Height where a strap's rectangle lies under its metal 5 stripe, inset for the via4 enclosures
proc stripe_overlap {y1 y2} {
    global stripes
    foreach {net low high} $stripes {
        if {$y1 < $high && $y2 > $low} {
            return [list [expr {max($y1 + 0.2, $low + 0.35)}] [expr {min($y2 - 0.2, $high - 0.35)}]]
        }
    }
    error "no stripe over $y1 $y2"
}

set outer_exit 2.5
set middle_exit 4.0
ground_strap [expr {$yc(0) - $finger_half - 1.45}] [expr {$yc(0) - 0.2}] {*}$plate(0) $outer_exit
ground_strap {*}$plate(4) {*}$plate(4) $middle_exit
ground_strap [expr {$yc(7) + 0.2}] [expr {$yc(7) + $finger_half + 1.45}] {*}$plate(8) $outer_exit
foreach channel {1 3 5 7} {
    lassign $plate($channel) y1 y2
    strap $west $y1 $east $y2 $y1 $y2
}
foreach {channel lower upper} {2 DP DN 6 DN DP} {
    set middle [expr {($yc([expr {$channel - 1}]) + $yc($channel)) / 2}]
    lassign $plate($channel) y1 y2
    drain_strap $lower $y1 [expr {$middle - 0.3}] $y1 [expr {$middle - 0.2}]
    drain_strap $upper [expr {$middle + 0.3}] $y2 [expr {$middle + 0.2}] $y2
}

# Join the mid channels of each side on a metal 4 strip down the middle of each column, P over the inner
# columns and N over the outer ones, all over the same height so that both sides see the same crossings.
# The mid channels carry no current between them, so the strips are narrow and leave metal 4 islands
# between them for the ground and drain straps to rise to metal 5.
set mid_y1 [lindex $plate(1) 0]
set mid_y2 [lindex $plate(7) 1]
set mid_half 0.75
for {set col 0} {$col < $columns} {incr col} {
    set x1 [expr {$xc($col) - $mid_half}]
    set x2 [expr {$xc($col) + $mid_half}]
    rect m4 $x1 $mid_y1 $x2 $mid_y2
    set joined [expr {$col == 0 || $col == $columns - 1 ? {3 5} : {1 7}}]
    foreach channel $joined {
        lassign $plate($channel) y1 y2
        cut via3 $x1 $y1 $x2 $y2
    }
}

# Spans between the mid strips, from one landing to the other
set island_x [list [expr {-$landing_x2}]]
for {set col 0} {$col < $columns} {incr col} {
    lappend island_x [expr {$xc($col) - $mid_half - 0.45}] [expr {$xc($col) + $mid_half + 0.45}]
}
lappend island_x $landing_x2

# Island of metal 4 over a strap's rectangle, between the mid strips, with via3 below and via4 above
proc islands {y1 y2 {x_low -1000} {x_high 1000}} {
    global island_x
    lassign [stripe_overlap $y1 $y2] via_y1 via_y2
    foreach {x1 x2} $island_x {
        set x1 [expr {max($x1, $x_low)}]
        set x2 [expr {min($x2, $x_high)}]
        if {$x2 - $x1 < 1.2} {
            continue
        }
        rect m4 $x1 $y1 $x2 $y2
        cut via3 $x1 $y1 $x2 $y2
        rect via4 [expr {$x1 + 0.2}] $via_y1 [expr {$x2 - 0.2}] $via_y2
    }
}

# Outer ground channels lie beyond the mid strips, so their metal 4 runs the whole strap
foreach {y1 y2} [list [expr {$yc(0) - $finger_half - 1.45}] [expr {$yc(0) - 0.2}] \
        [expr {$yc(7) + 0.2}] [expr {$yc(7) + $finger_half + 1.45}]] {
    lassign [stripe_overlap $y1 $y2] via_y1 via_y2
    rect m4 [expr {-$landing_x2}] $y1 $landing_x2 $y2
    cut via3 [expr {-$landing_x2}] $y1 $landing_x2 $y2
    rect via4 [expr {-$landing_x2 + 0.2}] $via_y1 [expr {$landing_x2 - 0.2}] $via_y2
}
islands {*}$plate(4)
foreach {channel lower upper} {2 DP DN 6 DN DP} {
    set middle [expr {($yc([expr {$channel - 1}]) + $yc($channel)) / 2}]
    lassign $plate($channel) y1 y2
    foreach {net low high} [list $lower $y1 [expr {$middle - 0.3}] $upper [expr {$middle + 0.3}] $y2] {
        if {$net eq "DP"} {
            islands $low $high -1000 $array_edge
        } else {
            islands $low $high [expr {-$array_edge}] 1000
        }
    }
}

# Metal 5 stripes over the array: ground over the bottom rows and drains over the top rows. Ground runs
# over both edge straps and drops onto them, and each drain runs to its own bar beyond the edge strap.
set stripe_x [expr {$edge_x + 3.0}]
foreach {net low high} $stripes {
    switch $net {
        VSS {rect m5 [expr {-$stripe_x}] $low $stripe_x $high
             foreach sign {-1 1} {
                 rect via4 [expr {$sign * ($edge_x + 0.2)}] [expr {$low + 0.35}] [expr {$sign * ($stripe_x - 0.35)}] [expr {$high - 0.35}]
             }}
        DP {rect m5 [expr {-$drain_x - $drain_width}] $low $array_edge $high}
        DN {rect m5 [expr {-$array_edge}] $low [expr {$drain_x + $drain_width}] $high}
    }
}

# Drain bars join each drain's two stripes, with a pin tab outside the bar at each stripe
set bar_y [expr {-[lindex $stripes 4]}]
set drain_tabs [list [expr {$yc(1) - 2.5}] [expr {$yc(1) + 2.5}] [expr {$yc(6) - 2.5}] [expr {$yc(6) + 2.5}]]
foreach sign {-1 1} {
    rect m5 [expr {$sign * $drain_x}] [expr {-$bar_y}] [expr {$sign * ($drain_x + $drain_width)}] $bar_y
    foreach {y1 y2} $drain_tabs {
        rect m5 [expr {$sign * ($drain_x + $drain_width)}] $y1 [expr {$sign * ($drain_x + $drain_width + 2.0)}] $y2
    }
}

# Ground edge straps on metal 4, with a pin tab outside each at the height of each ground stripe
set ground_middle [expr {$yc(7) + (0.2 + $finger_half + 1.45) / 2}]
set ground_tabs [list [expr {-$ground_middle - 2.5}] [expr {-$ground_middle + 2.5}] -2.5 2.5 \
    [expr {$ground_middle - 2.5}] [expr {$ground_middle + 2.5}]]
foreach sign {-1 1} {
    set x1 [expr {$sign * $edge_x}]
    set x2 [expr {$sign * ($edge_x + $edge_width)}]
    rect m4 $x1 [expr {-$ring_y - 1.7}] $x2 [expr {$ring_y + 1.7}]
    foreach {y1 y2} $ground_tabs {
        rect m4 $x2 $y1 [expr {$sign * ($edge_x + $edge_width + 2.0)}] $y2
    }
}

# Give the substrate ring its own way to the edge straps, apart from the source straps
foreach sign {-1 1} {
    foreach y {-8.5 7.0} {
        set x1 [expr {$sign * $ring_x}]
        set x2 [expr {$sign * ($ring_x + 1.5)}]
        stack $x1 $y $x2 [expr {$y + 1.5}]
        rect m4 $x2 $y [expr {$sign * $edge_x}] [expr {$y + 1.5}]
    }
}

# Bus heights: bottom gates below the ring, top gates above it
set bus_width 6.0
set bottom_bus(GN) [list [expr {-$ring_y - 2.5 - $bus_width}] [expr {-$ring_y - 2.5}]]
set bottom_bus(GP) [list [expr {-$ring_y - 4.0 - 2 * $bus_width}] [expr {-$ring_y - 4.0 - $bus_width}]]
set top_bus(GTN) [list [expr {$ring_y + 2.5}] [expr {$ring_y + 4.5}]]
set top_bus(GTP) [list [expr {$ring_y + 6.0}] [expr {$ring_y + 8.0}]]

# Tracks from the buses to the farthest row of their level. Both tracks of a level span the same
# height, so that P and N carry the same track capacitance.
set bottom_reach -1000
set top_reach 1000
for {set row 0} {$row < 8} {incr row} {
    if {$level($row) eq "bottom"} {
        set bottom_reach [expr {max($bottom_reach, $yc($row) + $bar_outer)}]
    } else {
        set top_reach [expr {min($top_reach, $yc($row) - $bar_outer)}]
    }
}
set bottom_end [expr {min([lindex $bottom_bus(GP) 0], [lindex $bottom_bus(GN) 0])}]
set top_end [expr {max([lindex $top_bus(GTP) 1], [lindex $top_bus(GTN) 1])}]
foreach net {GP GN} {
    track $net $bottom_end $bottom_reach
}
foreach net {GTP GTN} {
    track $net $top_reach $top_end
}

# Gate buses across both edges, one for each net: metal 4 over the metal 3 bottom-gate tracks, which cross
# each other's buses, and metal 3 for the top gates
foreach net {GP GN GTP GTN} {
    if {[info exists bottom_bus($net)]} {
        lassign $bottom_bus($net) y1 y2
    } else {
        lassign $top_bus($net) y1 y2
    }
    lassign [track_span $net -1] west_inner west_outer
    lassign [track_span $net 1] east_inner east_outer
    if {[track_layer $net] eq "m3"} {
        rect m4 $west_outer $y1 $east_outer $y2
        cut via3 $west_outer $y1 $west_inner $y2
        cut via3 $east_inner $y1 $east_outer $y2
    } else {
        rect m3 $west_outer $y1 $east_outer $y2
        cut via2 $west_outer $y1 $west_inner $y2 0.1
        cut via2 $east_inner $y1 $east_outer $y2 0.1
    }
}
foreach net {GTP GTN} {
    tag $net metal3 -1.0 [lindex $top_bus($net) 0] 1.0 [lindex $top_bus($net) 1]
}

# Cascode return capacitors above the top-gate buses, bottom plates down to the top ground strap
set x_cap 12.0
set y_cap [expr {[lindex $top_bus(GTP) 1] + 11.3}]
place pa_core_ccas ccas_p [expr {-$x_cap}] $y_cap h
place pa_core_ccas ccas_n $x_cap $y_cap
foreach sign {-1 1} {
    set x1 [expr {$sign * ($x_cap + 8.43)}]
    set x2 [expr {$sign * ($x_cap + 10.43)}]
    rect m4 $x1 [expr {$yc(7) + 0.2}] $x2 [expr {$y_cap - 6.0}]
    if {$x_cap + 10.43 < $landing_x2} {
        cut via3 $x1 [expr {$yc(7) + 0.2}] $x2 [expr {$yc(7) + $finger_half + 1.45}]
    }
}

# Top plates down to their own top-gate bus
foreach {net sign} {GTP -1 GTN 1} {
    lassign $top_bus($net) y1 y2
    set x1 [expr {$sign * ($x_cap - 4.0)}]
    set x2 [expr {$sign * ($x_cap - 2.0)}]
    rect m4 $x1 $y1 $x2 [expr {$y_cap - 7.0}]
    cut via3 $x1 $y1 $x2 $y2
}

# Cascode feed resistors between the capacitors, body rings tied down to the top of the substrate ring
set x_res 1.6
set y_res [expr {[lindex $top_bus(GTP) 1] + 5.6}]
place pa_core_rcas rcas_p [expr {-$x_res}] $y_res h
place pa_core_rcas rcas_n $x_res $y_res
foreach sign {-1 1} {
    set x [expr {$sign * $x_res}]
    rect li [expr {$x - 0.4}] [expr {$y_res - 6.3}] [expr {$x + 0.4}] [expr {$y_res - 5.56}]
    rect mcon [expr {$x - 0.2}] [expr {$y_res - 6.2}] [expr {$x + 0.2}] [expr {$y_res - 5.8}]
    rect m1 [expr {$x - 0.4}] [expr {$ring_y + 1.0}] [expr {$x + 0.4}] [expr {$y_res - 5.7}]
    rect m2 [expr {$x - 0.3}] [expr {$y_res + 3.1}] [expr {$x + 0.3}] [expr {$y_res + 4.9}]
    rect via1 [expr {$x - 0.2}] [expr {$y_res + 3.2}] [expr {$x + 0.2}] [expr {$y_res + 4.8}]
}
rect m2 [expr {-$x_res - 0.3}] [expr {$y_res + 3.1}] [expr {$x_res + 0.3}] [expr {$y_res + 4.9}]

# Drop the resistor ends onto the top-gate buses
foreach {net sign} {GTP -1 GTN 1} {
    lassign $top_bus($net) y1 y2
    set x [expr {$sign * $x_res}]
    rect m2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y_res - 3.1}]
    rect via1 [expr {$x - 0.2}] [expr {$y_res - 4.8}] [expr {$x + 0.2}] [expr {$y_res - 3.2}]
    cut via2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 0.05
}

# Ports in the schematic's order
foreach sign {-1 1} {
    foreach {y1 y2} $ground_tabs {
        pin VSS metal4 [expr {$sign * ($edge_x + $edge_width)}] $y1 [expr {$sign * ($edge_x + $edge_width + 2.0)}] $y2 1
    }
}
pin GP metal4 -1.0 [lindex $bottom_bus(GP) 0] 1.0 [lindex $bottom_bus(GP) 1] 2
pin GN metal4 -1.0 [lindex $bottom_bus(GN) 0] 1.0 [lindex $bottom_bus(GN) 1] 3
pin VCAS metal2 -1.0 [expr {$y_res + 3.1}] 1.0 [expr {$y_res + 4.9}] 4
foreach {y1 y2} $drain_tabs {
    pin DP metal5 [expr {-$drain_x - $drain_width - 2.0}] $y1 [expr {-$drain_x - $drain_width}] $y2 5
    pin DN metal5 [expr {$drain_x + $drain_width}] $y1 [expr {$drain_x + $drain_width + 2.0}] $y2 6
}

# Write, then check, because the full DRC style loads its own CIF output style
select top cell
units microns
puts "pa_core bounding box (um): [box values]"
gds write $out_dir/pa_core.gds
puts "wrote $out_dir/pa_core.gds"

drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "pa_core Magic DRC errors: $errors"
if {$errors > 0} {
    puts [drc listall why]
    file delete $out_dir/pa_core.gds
}
quit -noprompt
