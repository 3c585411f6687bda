# Output stage layout

set out_dir build/layout
file mkdir $out_dir

# Paint a rectangle given in um, snapped to the 5 nm grid
proc snap_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]
    paint $layer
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
    box values [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]
    label $name c $layer
    port make $index
}

# Unit devices and passives from the PDK generators
load pa_core_unit
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 5 l 0.15 nf 32 guard 0}]

load pa_core_dummy
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 5 l 0.15 nf 2 guard 0}]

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
set pitch 0.48
set half_width 7.825
set half_fingers 7.68
set xc(0) -28.055
set xc(1) -8.305
set xc(2) 8.305
set xc(3) 28.055
set yc(0) -12.6
set yc(1) -4.2
set yc(2) 4.2
set yc(3) 12.6
set x_dummy 37.105
set ring_outer 39.7
set ring_inner 38.2

# Columns 0 and 3 are the positive side, 1 and 2 the negative side.
# Rows 0 and 3 hold the bottom devices, rows 1 and 2 the top devices.
set side(0) P
set side(1) N
set side(2) N
set side(3) P

# Place the units and the end dummies
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 4} {incr col} {
        place pa_core_unit unit_r${row}_c${col} $xc($col) $yc($row)
    }
    place pa_core_dummy dummy_r${row}_w [expr {-$x_dummy}] $yc($row)
    place pa_core_dummy dummy_r${row}_e $x_dummy $yc($row)
}

# Widen the finger straps and drop via1 on the half that faces each strap's channel.
# Even strips are sources. Rows 0 and 1 have their sources below the row centre.
for {set row 0} {$row < 4} {incr row} {
    set y $yc($row)
    set source_below [expr {$row < 2}]
    for {set col 0} {$col < 4} {incr col} {
        for {set strip 0} {$strip <= 32} {incr strip} {
            set x [expr {$xc($col) - $half_fingers + $pitch * $strip}]
            rect m1 [expr {$x - 0.145}] [expr {$y - 2.5}] [expr {$x + 0.145}] [expr {$y + 2.5}]
            set below [expr {($strip % 2 == 0) == $source_below}]
            if {$below} {
                set via_y1 [expr {$y - 2.4}]
                set via_y2 [expr {$y - 0.35}]
            } else {
                set via_y1 [expr {$y + 0.35}]
                set via_y2 [expr {$y + 2.4}]
            }
            rect m2 [expr {$x - 0.145}] $via_y1 [expr {$x + 0.145}] $via_y2
            rect via1 [expr {$x - 0.13}] $via_y1 [expr {$x + 0.13}] $via_y2
        }
    }
}

# Substrate ring, with the channel taps at the bottom and top as its long sides
foreach sign {-1 1} {
    set tap_y1 [expr {$sign * 17.0}]
    set tap_y2 [expr {$sign * 17.6}]
    rect psd -39.6 $tap_y1 39.6 $tap_y2
    rect li -39.7 [expr {$sign * 16.9}] 39.7 [expr {$sign * 17.7}]
    rect m1 -39.7 [expr {$sign * 16.1}] 39.7 [expr {$sign * 17.7}]
    rect psc -39.5 [expr {$sign * 17.15}] 39.5 [expr {$sign * 17.45}]
    rect mcon -39.5 [expr {$sign * 17.15}] 39.5 [expr {$sign * 17.45}]

    set x1 [expr {$sign * 39.6}]
    set x2 [expr {$sign * 39.0}]
    rect psd $x1 -17.6 $x2 17.6
    rect li [expr {$sign * $ring_outer}] -17.7 [expr {$sign * 38.9}] 17.7
    rect m1 [expr {$sign * $ring_outer}] -17.7 [expr {$sign * $ring_inner}] 17.7
    rect psc [expr {$sign * 39.45}] -17.45 [expr {$sign * 39.15}] 17.45
    rect mcon [expr {$sign * 39.45}] -17.45 [expr {$sign * 39.15}] 17.45
}

# Tap the substrate along the drain channel, which is over 15 um from the ring
rect psd -39.6 -0.3 39.6 0.3
rect li -39.7 -0.35 39.7 0.35
rect m1 -39.7 -0.35 39.7 0.35
rect psc -39.5 -0.15 39.5 0.15
rect mcon -39.5 -0.15 39.5 0.15

# Tie every dummy terminal to the ring
for {set row 0} {$row < 4} {incr row} {
    set y $yc($row)
    rect m1 [expr {-$ring_inner}] [expr {$y - 2.95}] [expr {-$x_dummy + 0.6}] [expr {$y + 2.95}]
    rect m1 [expr {$x_dummy - 0.6}] [expr {$y - 2.95}] $ring_inner [expr {$y + 2.95}]
}

# Gate bars and spines. Each unit's spine faces the gap that holds its gate tracks.
# The bars are kept to 0.29 um, just over the poly contact pads, to avoid wiring capacitance on the gate nets.
set spine_east(0) 1
set spine_east(1) 0
set spine_east(2) 1
set spine_east(3) 0
for {set row 0} {$row < 4} {incr row} {
    set y $yc($row)
    for {set col 0} {$col < 4} {incr col} {
        set x $xc($col)
        if {$spine_east($col)} {
            set bar_x1 [expr {$x - 7.585}]
            set bar_x2 [expr {$x + 8.4}]
            set spine_x1 [expr {$x + 8.0}]
        } else {
            set bar_x1 [expr {$x - 8.4}]
            set bar_x2 [expr {$x + 7.585}]
            set spine_x1 [expr {$x - 8.4}]
        }
        rect m1 $bar_x1 [expr {$y - 2.95}] $bar_x2 [expr {$y - 2.66}]
        rect m1 $bar_x1 [expr {$y + 2.66}] $bar_x2 [expr {$y + 2.95}]
        rect m1 $spine_x1 [expr {$y - 3.2}] [expr {$spine_x1 + 0.4}] [expr {$y + 3.2}]
    }
}

# Gate tracks on metal 2 in the two gaps, mirrored about the centre line.
# Track 1 carries GP, 2 GTP, 3 GTN, 4 GN, counted from the positive column.
set track_x1(1) 19.23
set track_x1(2) 18.33
set track_x1(3) 17.43
set track_x1(4) 16.53
set track_span(1) {-20.0 12.9}
set track_span(2) {-4.5 20.0}
set track_span(3) {-4.5 21.8}
set track_span(4) {-21.8 12.9}
foreach sign {-1 1} {
    foreach track {1 2 3 4} {
        lassign $track_span($track) y1 y2
        set x1 [expr {$sign * ($track_x1($track) + 0.1)}]
        set x2 [expr {$sign * ($track_x1($track) + 0.5)}]
        rect m2 $x1 $y1 $x2 $y2
    }
}

# Feed each unit's spine to its gate track: column, row, track
set gate_feeds {
    {0 0 1}
    {0 3 1}
    {3 0 1}
    {3 3 1}
    {1 0 4}
    {1 3 4}
    {2 0 4}
    {2 3 4}
    {0 1 2}
    {0 2 2}
    {3 1 2}
    {3 2 2}
    {1 1 3}
    {1 2 3}
    {2 1 3}
    {2 2 3}
}
foreach feed $gate_feeds {
    lassign $feed col row track
    set y $yc($row)
    set sign [expr {$col < 2 ? -1 : 1}]
    set track_near [expr {$sign * ($track_x1($track) + 0.1)}]
    set track_far [expr {$sign * ($track_x1($track) + 0.5)}]
    if {$spine_east($col)} {
        set spine_x [expr {$xc($col) + 8.0}]
    } else {
        set spine_x [expr {$xc($col) - 8.0}]
    }
    if {abs($spine_x - $track_near) < abs($spine_x - $track_far)} {
        set stub_end $track_far
    } else {
        set stub_end $track_near
    }
    rect m1 [expr {min($spine_x, $stub_end)}] [expr {$y - 0.3}] [expr {max($spine_x, $stub_end)}] [expr {$y + 0.3}]
    set track_mid [expr {($track_near + $track_far) / 2.0}]
    rect via1 [expr {$track_mid - 0.13}] [expr {$y - 0.13}] [expr {$track_mid + 0.13}] [expr {$y + 0.13}]
}

# Channel plates on metal 2, one per column group and channel
set groups {{-35.88 -20.23} {-16.13 16.13} {20.23 35.88}}
set plate_spans {{-16.6 -12.8} {-12.4 -4.4} {-4.0 4.0} {4.4 12.4} {12.8 16.6}}
foreach group $groups {
    lassign $group x1 x2
    foreach span $plate_spans {
        lassign $span y1 y2
        rect m2 $x1 $y1 $x2 $y2
    }
}

# Join the source plates to the channel taps
foreach group $groups {
    lassign $group x1 x2
    rect via1 [expr {$x1 + 0.1}] -16.5 [expr {$x2 - 0.1}] -16.2
    rect via1 [expr {$x1 + 0.1}] 16.2 [expr {$x2 - 0.1}] 16.5
}

# Channel straps on metal 3
set p_groups {{-35.88 -20.23} {20.23 35.88}}
set n_groups {{-16.13 16.13}}
proc strap {net x1 y1 x2 y2 groups} {
    rect m3 $x1 $y1 $x2 $y2
    foreach group $groups {
        lassign $group gx1 gx2
        rect via2 [expr {max($x1, $gx1) + 0.15}] [expr {$y1 + 0.15}] [expr {min($x2, $gx2) - 0.15}] [expr {$y2 - 0.15}]
    }
}
strap VSS [expr {-$ring_outer}] -16.5 $ring_outer -13.5 $groups
strap VSS [expr {-$ring_outer}] 13.5 $ring_outer 16.5 $groups
strap MIDN -16.13 -11.9 16.13 -8.7 $n_groups
strap MIDP -35.88 -8.1 35.88 -4.9 $p_groups
strap DN -16.13 -3.5 41.0 -0.3 $n_groups
strap DP -41.0 0.3 35.88 3.5 $p_groups
strap MIDP -35.88 4.9 35.88 8.1 $p_groups
strap MIDN -16.13 8.7 16.13 11.9 $n_groups

# Join the ground straps to the ring
foreach sign {-1 1} {
    foreach {y1 y2} {-16.5 -13.5 13.5 16.5} {
        set x1 [expr {$sign * $ring_outer}]
        set x2 [expr {$sign * $ring_inner}]
        rect m2 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
        rect via1 [expr {min($x1, $x2) + 0.1}] [expr {$y1 + 0.1}] [expr {max($x1, $x2) - 0.1}] [expr {$y2 - 0.1}]
        rect via2 [expr {min($x1, $x2) + 0.15}] [expr {$y1 + 0.15}] [expr {max($x1, $x2) - 0.15}] [expr {$y2 - 0.15}]
    }
}

# Join the two mid channels of each side on metal 4
foreach x1 {-35.055 21.055} {
    set x2 [expr {$x1 + 14.0}]
    rect m4 $x1 -8.1 $x2 8.1
    rect via3 [expr {$x1 + 0.1}] -8.0 [expr {$x2 - 0.1}] -5.0
    rect via3 [expr {$x1 + 0.1}] 5.0 [expr {$x2 - 0.1}] 8.0
}
rect m4 -15.9 -11.9 15.9 11.9
rect via3 -15.8 -11.8 15.8 -8.8
rect via3 -15.8 8.8 15.8 11.8

# Bottom-gate buses
rect m3 -19.83 -20.0 19.83 -19.0
rect m3 -17.13 -21.8 17.13 -20.8
foreach sign {-1 1} {
    set x [expr {$sign * 19.53}]
    rect via2 [expr {$x - 0.2}] -19.9 [expr {$x + 0.2}] -19.1
    set x [expr {$sign * 16.83}]
    rect via2 [expr {$x - 0.2}] -21.7 [expr {$x + 0.2}] -20.9
}

# Top-gate buses, each running out to its own side's capacitor
rect m3 -24.6 19.0 18.93 20.0
rect m3 -18.03 20.8 24.6 21.8
foreach sign {-1 1} {
    set x [expr {$sign * 18.63}]
    rect via2 [expr {$x - 0.2}] 19.1 [expr {$x + 0.2}] 19.9
    set x [expr {$sign * 17.73}]
    rect via2 [expr {$x - 0.2}] 20.9 [expr {$x + 0.2}] 21.7
}
rect via3 -24.5 19.1 -22.7 19.9
rect m4 -24.6 19.0 -22.6 27.0
rect m3 22.6 20.8 24.6 21.8
rect via3 22.7 20.9 24.5 21.7
rect m4 22.6 20.8 24.6 27.0

# Cascode return capacitors, bottom plates on the ground straps
set y_cap 33.0
place pa_core_ccas ccas_p $xc(0) $y_cap h
place pa_core_ccas ccas_n $xc(3) $y_cap
rect m3 -36.9 16.5 -25.4 25.5
rect m3 25.4 16.5 36.9 25.5

# Cascode feed resistors, body rings tied down to the top tap
set y_res 30.0
place pa_core_rcas rcas_p -3.0 $y_res h
place pa_core_rcas rcas_n 3.0 $y_res
foreach x {-3.0 3.0} {
    rect li [expr {$x - 0.4}] 23.7 [expr {$x + 0.4}] 24.44
    rect mcon [expr {$x - 0.2}] 23.8 [expr {$x + 0.2}] 24.2
    rect m1 [expr {$x - 0.4}] 17.0 [expr {$x + 0.4}] 24.3
    rect m2 [expr {$x - 0.3}] 33.1 [expr {$x + 0.3}] 34.9
    rect via1 [expr {$x - 0.2}] 33.2 [expr {$x + 0.2}] 34.8
}
rect m2 -3.3 33.1 3.3 34.9

# Drop the resistor ends onto the top-gate buses
rect m2 -3.3 19.0 -2.7 26.9
rect via1 -3.2 25.2 -2.8 26.8
rect via2 -3.2 19.1 -2.8 19.9
rect m2 2.7 20.8 3.3 26.9
rect via1 2.8 25.2 3.2 26.8
rect via2 2.8 20.9 3.2 21.7

# Ports in the schematic's order
pin VSS metal1 -39.7 -1.0 -38.2 1.0 1
pin GP metal3 -1.0 -20.0 1.0 -19.0 2
pin GN metal3 -1.0 -21.8 1.0 -20.8 3
pin VCAS metal2 -1.0 33.1 1.0 34.9 4
pin DP metal3 -41.0 0.3 -40.0 3.5 5
pin DN metal3 40.0 -3.5 41.0 -0.3 6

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
