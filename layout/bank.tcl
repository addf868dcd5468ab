# Create the cell before loading it: the kit's SRAM macros hold a cell named bank on
# Magic's search path, and a plain load would read that one.
cellname create bank
load bank
units internal
snap internal
source [file join [file dirname [info script]] common.tcl]

# HELPERS
# Cuts where two wires cross, inset so that both metals surround them.
proc crossing {side via x1 y1 x2 y2} {
    set left [expr {min($x1, $x2) + 0.06}]
    set right [expr {max($x1, $x2) - 0.06}]
    side_rect $side $via $left [expr {min($y1, $y2) + 0.06}] $right [expr {max($y1, $y2) - 0.06}]
}

# A capacitor goes in with the lower left of its metal 3 plate at (x, y) on side P.
# On side N it is flipped, so that its bottom-plate contact column faces the switches.
# The top-plate contact leaves a strip of the MIM free on the far side, because a via 4
# may not stand on the contact itself.
proc place_cap {name size coverage side x y} {
    box values 0 0 0 0
    generate $name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size ccov -$coverage]
    lassign [bbox_um] x1 y1 x2 y2
    if {$side eq "N"} {
        sideways
        set x [expr {-$x - ($x2 - $x1)}]
    }
    move to ${x}um ${y}um
    select clear
}

# UNIT ARRAY GEOMETRY
# A unit's metal 3 plate is 8.46 x 7 um: the 6.6 um MIM, 0.2 um of plate around it
# and the bottom-plate contact column on the right. Offsets are from the plate's
# lower left.
set unit 6.6
set unit_coverage 75
set unit_width 8.46
set unit_height 7.0
set top_left 0.395
set top_right 6.605
set strip_left 7.96
set strip_right 8.44
set strip_bottom 0.06
set strip_top 6.94

# Plates keep 1.5 um apart, which holds every MIM at least 1.34 um from the
# metal 3 of another unit.
set pitch_x [expr {$unit_width + 1.5}]
set track_width 0.8
set track_space 0.3
set clearance 0.4
set track_pitch [expr {$track_width + $track_space}]

# Rows 0 and 1, and rows 2 and 3, have a channel of three tracks between them.
set channel_gap [expr {2 * $clearance + 3 * $track_width + 2 * $track_space - 2 * $strip_bottom}]
set row_y [list 0.0]
lappend row_y [expr {[lindex $row_y 0] + $unit_height + $channel_gap}]
lappend row_y [expr {[lindex $row_y 1] + $unit_height + 1.5}]
lappend row_y [expr {[lindex $row_y 2] + $unit_height + $channel_gap}]

# Group of each cell, rows from the bottom and columns from the outside.
# The groups of 8, 4 and 2 are centrosymmetric, the LSB takes a centre cell and
# the dummy D the centre cell diagonally opposite.
set grid {
    {2 3 3 2}
    {3 0 1 3}
    {3 1 D 3}
    {2 3 3 2}
}

# Column 3 reaches the buses straight across. The other columns run in a channel
# beside their row, one track for each group: row, side of the row, and the tracks
# from the row outwards as group and first column.
set channels {
    {0 below {{3 1} {2 0}}}
    {1 below {{1 2} {0 1} {3 0}}}
    {2 above {{D 2} {1 1} {3 0}}}
    {3 above {{3 1} {2 0}}}
}

# SWITCH COLUMN GEOMETRY
# Offsets within a slice follow the generators' contacts for these sizes: the nfet
# fingers sit at a 0.48 um pitch and the gate contacts at 3.275 um from the centre.
# Bus D is VSS: it takes the dummy, the slices' ground lines and the fixed caps' sheet.
# Small groups keep their buses away from it, because a unit of bit 0 or 1 with more
# capacitance to ground than a unit of bit 3 makes the step from code 7 to 8 too large.
set finger_pitch 0.48
set pull_x -6.9
set vdd_wire {-9.7 -8.9}
set bus_x [dict create D {-11.0 -10.2} 3 {-12.7 -11.5} 2 {-14.2 -13.2} 1 {-15.5 -14.7} 0 {-16.8 -16.0}]
set array_right -17.6
set array_left [expr {$array_right - 3 * $pitch_x - $unit_width}]
set column_x {}
for {set column 0} {$column < 4} {incr column} {
    lappend column_x [expr {$array_left + $column * $pitch_x}]
}
set array_bottom [expr {$strip_bottom - $clearance - 2 * $track_width - $track_space}]
set array_top [expr {[lindex $row_y 3] + $strip_top + $clearance + 2 * $track_width + $track_space}]

# Slices from the bottom hold bits 0, 3, 1 and 2: bit 0 sits by its only track, and
# bit 3 near the middle of the rows that feed its bus. The pull-up's top gate contact
# and the pull-down's bottom one line up with the switch's gate bars.
set slice_pitch 8.6
set slice_bit {0 3 1 2}
set slice_y {}
for {set slice 0} {$slice < 4} {incr slice} {
    lappend slice_y [expr {($array_bottom + $array_top) / 2.0 + ($slice - 1.5) * $slice_pitch}]
}
set pull_up_dy 2.745
set pull_down_dy -2.79
# Switch-node straps on metal 2: APk above the slice centre, ANk below it.
set strap_inner 0.4
set strap_outer 2.0
set gate_x [dict create 3 -1.5 2 -0.5 1 0.5 0 1.5]

# The gate inputs leave at the bottom, under the supply rail.
set block_bottom $array_bottom
set vdd_bottom $array_bottom
set vdd_top [expr {$vdd_bottom + 1.0}]

# FIXED CAP GEOMETRY
# 2 x 2 units of 17.25 um a side above the arrays, plates 1.86 um wider and 0.4 um taller
# than the MIM, all eight on one metal 3 sheet that is VSS. The tank's current through
# the fixed caps crosses from side to side in that sheet, so the two sides meet at the axis.
set fixed 17.25
set fixed_coverage 91
set fixed_width [expr {$fixed + 1.86}]
set fixed_height [expr {$fixed + 0.4}]
set fixed_top_right [expr {$fixed + 0.005}]
set fixed_pitch_x [expr {$fixed_width + 0.5}]
set fixed_pitch_y [expr {$fixed_height + 0.6}]
set fixed_left [expr {-0.5 - $fixed_pitch_x - $fixed_width}]
set fixed_bottom [expr {$array_top + 1.5}]
set fixed_top [expr {$fixed_bottom + $fixed_pitch_y + $fixed_height}]
set spine_right [expr {$array_left - 1.0}]
set spine_left [expr {$spine_right - 3.0}]
set spine_bottom [expr {[lindex $row_y 0] + 0.88}]
set spine_top [expr {$fixed_top - 0.88}]

# BUS SPANS
foreach net {0 1 2 3 D} {dict set span $net {}}
foreach channel $channels {
    lassign $channel row direction tracks
    set y [lindex $row_y $row]
    set slot 0
    foreach track $tracks {
        lassign $track net first
        if {$direction eq "below"} {
            set track_top [expr {$y + $strip_bottom - $clearance - $slot * $track_pitch}]
            set track_bottom [expr {$track_top - $track_width}]
        } else {
            set track_bottom [expr {$y + $strip_top + $clearance + $slot * $track_pitch}]
            set track_top [expr {$track_bottom + $track_width}]
        }
        lappend track_list [list $net $first $row $direction $track_bottom $track_top]
        dict lappend span $net $track_bottom $track_top
        incr slot
    }
}
for {set row 0} {$row < 4} {incr row} {
    set y [lindex $row_y $row]
    dict lappend span [lindex $grid $row 3] [expr {$y + 3.1}] [expr {$y + 3.9}]
}
foreach slice {0 1 2 3} {
    set y [lindex $slice_y $slice]
    dict lappend span [lindex $slice_bit $slice] [expr {$y - $strap_outer}] [expr {$y + $strap_outer}]
    dict lappend span D [expr {$y - 3.95}] [expr {$y - 3.6}]
}
dict lappend span D [expr {$fixed_bottom + 0.5}]

# SWITCHES
foreach slice {0 1 2 3} {
    set bit [lindex $slice_bit $slice]
    set y [lindex $slice_y $slice]
    set fingers [expr {2 << $bit}]
    generate_at MS$bit sky130_fd_pr__nfet_01v8 [list w 6 l 0.15 nf $fingers viagb 100] 0 $y

    # Source and drain strips alternate: odd ones on APk, even ones on ANk.
    set last [expr {($fingers / 2 - 1) * $finger_pitch}]
    set first [expr {-$fingers / 2 * $finger_pitch}]
    rect m2 [lindex [dict get $bus_x $bit] 0] [expr {$y + $strap_inner}] [expr {$last + 0.18}] [expr {$y + $strap_outer}]
    rect m2 [expr {$first - 0.18}] [expr {$y - $strap_outer}] [expr {-[lindex [dict get $bus_x $bit] 0]}] [expr {$y - $strap_inner}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$first + $strip * $finger_pitch}]
        set low [expr {$strip % 2 ? $y + $strap_inner + 0.06 : $y - $strap_outer + 0.06}]
        set high [expr {$low + $strap_outer - $strap_inner - 0.12}]
        rect m1 [expr {$x - 0.13}] [expr {$low - 0.03}] [expr {$x + 0.13}] [expr {$high + 0.03}]
        rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }

    # Gate bars reach the pull-up's top contact and the pull-down's bottom one on both sides.
    rect m1 [expr {$pull_x - 0.48}] [expr {$y + 3.16}] [expr {-$pull_x + 0.48}] [expr {$y + 3.39}]
    rect m1 [expr {$pull_x - 0.145}] [expr {$y - 3.39}] [expr {-$pull_x + 0.145}] [expr {$y - 3.16}]
    set gate [dict get $gate_x $bit]
    foreach bar {3.275 -3.275} {
        via1 $gate [expr {$y + $bar}] x
        via2 $gate [expr {$y + $bar}]
    }
    rect m3 [expr {$gate - 0.25}] $block_bottom [expr {$gate + 0.25}] [expr {$y + 3.575}]

    # Ground line along the bottom rings of the switch and both pull-downs.
    rect m1 [lindex [dict get $bus_x D] 0] [expr {$y - 3.935}] [expr {-[lindex [dict get $bus_x D] 0]}] [expr {$y - 3.635}]
}

foreach side {P N} {
    # UNIT CAPS
    set count [dict create 0 0 1 0 2 0 3 0 D 0]
    for {set row 0} {$row < 4} {incr row} {
        set y [lindex $row_y $row]
        for {set column 0} {$column < 4} {incr column} {
            set net [lindex $grid $row $column]
            set x [lindex $column_x $column]
            set name C${side}${net}_[dict get $count $net]
            dict incr count $net
            place_cap $name $unit $unit_coverage $side $x $y
            side_rect $side m4 [expr {$x + $top_left}] [expr {$y + $top_left}] [expr {$x + $top_right}] [expr {$y + $top_right}]
            if {$net eq "D"} {
                side_rect $side m4 [expr {$x + $top_right - 0.1}] [expr {$y + 3.1}] \
                    [expr {$x + $strip_left + 0.1}] [expr {$y + 3.9}]
            }
        }
    }

    # TOP PLATES
    # A metal 5 strip over each row joins its top plates to the spine. The dummy gets no cuts.
    for {set row 0} {$row < 4} {incr row} {
        set y [lindex $row_y $row]
        side_rect $side m5 $spine_left [expr {$y + 0.88}] [expr {[lindex $column_x 3] + $top_right}] [expr {$y + 6.12}]
        for {set column 0} {$column < 4} {incr column} {
            if {[lindex $grid $row $column] eq "D"} continue
            set x [lindex $column_x $column]
            side_rect $side via4 [expr {$x + 0.45}] [expr {$y + 1.0}] [expr {$x + 1.63}] [expr {$y + 6.0}]
        }
    }

    # BOTTOM PLATES
    for {set row 0} {$row < 4} {incr row} {
        set y [lindex $row_y $row]
        lassign [dict get $bus_x [lindex $grid $row 3]] bus_left bus_right
        side_rect $side m4 [expr {[lindex $column_x 3] + $strip_left}] [expr {$y + 3.1}] $bus_right [expr {$y + 3.9}]
        crossing $side via3 $bus_left [expr {$y + 3.1}] $bus_right [expr {$y + 3.9}]
    }
    foreach track $track_list {
        lassign $track net first row direction track_bottom track_top
        set y [lindex $row_y $row]
        lassign [dict get $bus_x $net] bus_left bus_right
        side_rect $side m4 [expr {[lindex $column_x $first] + $strip_left}] $track_bottom $bus_right $track_top
        crossing $side via3 $bus_left $track_bottom $bus_right $track_top
        for {set column $first} {$column < 3} {incr column} {
            if {[lindex $grid $row $column] ne $net} continue
            set x [lindex $column_x $column]
            if {$direction eq "below"} {
                side_rect $side m4 [expr {$x + $strip_left}] $track_bottom [expr {$x + $strip_right}] [expr {$y + $strip_bottom}]
            } else {
                side_rect $side m4 [expr {$x + $strip_left}] [expr {$y + $strip_top}] [expr {$x + $strip_right}] $track_top
            }
        }
    }

    # BUSES
    foreach net {0 1 2 3 D} {
        lassign [dict get $bus_x $net] bus_left bus_right
        set ends [lsort -real [dict get $span $net]]
        side_rect $side m3 $bus_left [lindex $ends 0] $bus_right [lindex $ends end]
    }
    foreach slice {0 1 2 3} {
        set bit [lindex $slice_bit $slice]
        set y [lindex $slice_y $slice]
        lassign [dict get $bus_x $bit] bus_left bus_right
        if {$side eq "P"} {
            crossing $side via2 $bus_left [expr {$y + $strap_inner}] $bus_right [expr {$y + $strap_outer}]
        } else {
            crossing $side via2 $bus_left [expr {$y - $strap_outer}] $bus_right [expr {$y - $strap_inner}]
        }
        lassign [dict get $bus_x D] bus_left bus_right
        set x [mx $side [expr {($bus_left + $bus_right) / 2.0}]]
        via1 $x [expr {$y - 3.785}] x
        via2 $x [expr {$y - 3.785}]
    }

    # PULL-UPS AND PULL-DOWNS
    # Each drain faces the switch and each source is tied to its own ring by local interconnect.
    set strap [expr {($side eq "P" ? 0.5 : -0.5) * ($strap_inner + $strap_outer)}]
    foreach slice {0 1 2 3} {
        set bit [lindex $slice_bit $slice]
        set y [lindex $slice_y $slice]
        set up_y [expr {$y + $pull_up_dy}]
        set down_y [expr {$y + $pull_down_dy}]
        generate_at MU${side}$bit sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 1 viagt 100} [mx $side $pull_x] $up_y
        generate_at MD${side}$bit sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 viagb 100} [mx $side $pull_x] $down_y
        side_rect $side li [expr {$pull_x - 1.13}] [expr {$up_y - 0.085}] [expr {$pull_x - 0.73}] [expr {$up_y + 0.085}]
        side_rect $side li [expr {$pull_x - 0.705}] [expr {$down_y - 0.085}] [expr {$pull_x - 0.305}] [expr {$down_y + 0.085}]
        # The pull-down's unused top gate contact is too small alone for the metal 1 area rule.
        side_rect $side m1 [expr {$pull_x - 0.145}] [expr {$down_y + 0.37}] [expr {$pull_x + 0.145}] [expr {$down_y + 0.7}]

        set drain [mx $side [expr {$pull_x + 0.645}]]
        via1 $drain $up_y
        rect m2 [expr {$drain - 0.13}] [expr {$y + $strap}] [expr {$drain + 0.13}] $up_y
        set drain [mx $side [expr {$pull_x + 0.22}]]
        via1 $drain $down_y
        rect m2 [expr {$drain - 0.13}] $down_y [expr {$drain + 0.13}] [expr {$y + $strap}]

        # Supply line along the pull-up's top ring.
        lassign $vdd_wire wire_left wire_right
        side_rect $side m1 $wire_left [expr {$y + 3.635}] $pull_x [expr {$y + 3.935}]
        set x [mx $side [expr {($wire_left + $wire_right) / 2.0}]]
        via1 $x [expr {$y + 3.785}] x
        via2 $x [expr {$y + 3.785}]
    }
    lassign $vdd_wire wire_left wire_right
    side_rect $side m3 $wire_left $vdd_bottom $wire_right [expr {[lindex $slice_y 3] + 3.95}]
    crossing $side via3 $wire_left $vdd_bottom $wire_right $vdd_top

    # FIXED CAPS
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$fixed_bottom + $row * $fixed_pitch_y}]
        for {set column 0} {$column < 2} {incr column} {
            set x [expr {$fixed_left + $column * $fixed_pitch_x}]
            place_cap CF${side}_[expr {2 * $row + $column}] $fixed $fixed_coverage $side $x $y
            side_rect $side m4 [expr {$x + $top_left}] [expr {$y + $top_left}] [expr {$x + $fixed_top_right}] [expr {$y + $fixed_top_right}]
            side_rect $side via4 [expr {$x + 0.45}] [expr {$y + 1.0}] [expr {$x + 1.63}] [expr {$y + $fixed_height - 1.0}]
        }
    }
    # Metal 5 over both rows, 2 um from the other side's at the axis.
    side_rect $side m5 $spine_left [expr {$fixed_bottom + 0.88}] -1.0 $spine_top
    side_rect $side m5 $spine_left $spine_bottom $spine_right $spine_top
}

# SUPPLIES
rect m3 $fixed_left $fixed_bottom [expr {-$fixed_left}] $fixed_top
rect m4 [lindex $vdd_wire 0] $vdd_bottom [expr {-[lindex $vdd_wire 0]}] $vdd_top

# PORTS
set spine_middle [expr {($spine_bottom + $spine_top) / 2.0}]
labelled_rect OUTP m5 $spine_left [expr {$spine_middle - 1.0}] $spine_right [expr {$spine_middle + 1.0}]
labelled_rect OUTN m5 [expr {-$spine_right}] [expr {$spine_middle - 1.0}] [expr {-$spine_left}] [expr {$spine_middle + 1.0}]
foreach bit {0 1 2 3} {
    set gate [dict get $gate_x $bit]
    labelled_rect B$bit m3 [expr {$gate - 0.25}] $block_bottom [expr {$gate + 0.25}] [expr {$block_bottom + 0.5}]
}
labelled_rect VDD m4 -1.0 $vdd_bottom 1.0 $vdd_top
labelled_rect VSS m3 -1.0 $fixed_bottom 1.0 [expr {$fixed_bottom + 2.0}]

select top cell
gds write bank
quit -noprompt
