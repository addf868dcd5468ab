load varactor
units internal
snap internal
source [file join [file dirname [info script]] common.tcl]

# HELPERS
# Both metals are 0.5 um wide, as the risers that end on them, and overlap the via by
# 0.03 um on the other two sides.
proc wide_via1 {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Resistor segments of one generator instance: centres along x, and the y of the lower
# and upper edges of each end's metal 1 contact, 0.59 um wide.
set segment_pitch 1.17
set contact_half 0.295
proc segments {x count} {
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        lappend centres [expr {$x + ($index - ($count - 1) / 2.0) * $::segment_pitch}]
    }
    return $centres
}
proc contact_span {length end} {
    set inner [expr {$length / 2.0 - 0.055}]
    set outer [expr {$length / 2.0 + 2.05}]
    if {$end eq "top"} {return [list $inner $outer]}
    return [list [expr {-$outer}] [expr {-$inner}]]
}
# Rings of the resistor generator: outer edge at half of (count x pitch + 0.82) from the
# centre in x and at l / 2 + 2.73 in y, 0.17 um of local interconnect.
proc ring_half_width {count} {
    return [expr {($count * $::segment_pitch + 0.82) / 2.0}]
}

# DIVIDER GEOMETRY
# The divider sits on the axis under the VTUNE straps: RBOTTOM as 7 x 30.65 um, RMIDDLE as
# 5 x 24.01 um and RTOP as 4 x 24.41 um. Segment counts near each resistor's share of the
# divider keep its contact heads near the same share of its value, so the taps stay within
# 2 mV of the schematic's with every segment extracted. Magic refuses ring contacts of
# two generated cells that abut, so the rings keep 0.3 um apart.
set divider {
    {RBOTTOM 7 30.65}
    {RMIDDLE 5 24.01}
    {RTOP 4 24.41}
}
set ring_gap 0.3
set divider_width [expr {-$ring_gap}]
foreach part $divider {
    lassign $part name count length
    set divider_width [expr {$divider_width + 2 * [ring_half_width $count] + $ring_gap}]
}
# The divider keeps 26.74 um and the bias column 3.78 um, more than their rings need, which
# holds the rows, the MIMs and every port where the assembled macro meets them. The rings
# sit centred in that space.
set divider_span 26.74
set column_span 3.78

# ROW GEOMETRY
# The kit's varactor puts each finger in its own n-well, 2.78 um apart. Rows repeat at
# 7.18 um, which keeps the n-wells of neighbouring rows 1.27 um apart. Rows 0 to 4 hold the
# high half and rows 5 to 9 the low half, 43 fingers each, the longer rows at the ends and
# the middle of each half.
set finger_pitch 2.78
set row_pitch 7.18
set row_fingers {9 8 9 8 9 9 8 9 8 9}
set inner_edge [expr {-$divider_span / 2.0 - 1.0}]
proc row_y {row} {return [expr {($row - 4.5) * $::row_pitch}]}
proc row_half {row} {return [expr {$row < 5 ? "HIGH" : "LOW"}]}
proc finger_x {index} {return [expr {$::inner_edge - 1.125 - $index * $::finger_pitch}]}
proc row_outer_edge {fingers} {return [expr {$::inner_edge - $fingers * $::finger_pitch + 0.53}]}

# Gate buses sit over the rings between rows, 2.04 um wide where both rows belong to one
# half. Between the halves each half gets 0.81 um, 0.42 um apart, since the gate spines
# above them are wide metal 4.
set buses {}
for {set row 0} {$row < 10} {incr row} {
    set y [row_y $row]
    set half [row_half $row]
    if {$row == 0} {
        lappend buses [list $half [expr {$y - 4.61}] [expr {$y - 2.57}]]
    } elseif {$row == 5} {
        lappend buses [list $half [expr {$y - 3.38}] [expr {$y - 2.57}]]
    }
    if {$row == 4} {
        lappend buses [list $half [expr {$y + 2.57}] [expr {$y + 3.38}]]
    } elseif {$row == 9} {
        lappend buses [list $half [expr {$y + 2.57}] [expr {$y + 4.61}]]
    } else {
        lappend buses [list $half [expr {$y + 2.57}] [expr {$y + $row_pitch - 2.57}]]
    }
}
set bus_inner [expr {$inner_edge - 0.53}]

# BIAS COLUMN GEOMETRY
# Both 42.45 um bias resistors of a side sit in one generator ring beyond the rows, under
# the gate spines. The outer one takes the low half.
set bias_length 42.45
set column_inner [expr {[row_outer_edge 9] - 1.0}]
set column_x [expr {$column_inner - $column_span / 2.0}]
set column_outer [expr {$column_inner - $column_span}]
set column_ring [expr {$column_x - [ring_half_width 2]}]
lassign [segments $column_x 2] bias_low_x bias_high_x

# MIM GEOMETRY
# The 18.3 um MIM's metal 3 plate is 20.16 x 18.7 um. It keeps 1.5 um from the gate buses'
# metal 3, which holds the MIM 1.7 um from them. Each MIM is centred on its half.
set plate_width 20.16
set plate_height 18.7
set plate_inner [expr {$column_outer - 1.5}]
set plate_outer [expr {$plate_inner - $plate_width}]
set top_plate_inner [expr {$plate_inner - 0.395}]
set half_centre [dict create HIGH [expr {([row_y 0] + [row_y 4]) / 2.0}] LOW [expr {([row_y 5] + [row_y 9]) / 2.0}]]

# EDGE LINES
# BIAS_HIGH runs along the top, BIAS_LOW and VSS along the bottom, each 0.38 um beyond
# the outer gate buses or the line before it.
set edge [lindex $buses end 2]
set bias_high_line [list [expr {$edge + 0.38}] [expr {$edge + 0.88}]]
set bias_low_line [list [expr {-$edge - 0.88}] [expr {-$edge - 0.38}]]
set vss_line [list [expr {-$edge - 1.98}] [expr {-$edge - 1.18}]]
set vdd_pad [list [expr {$edge + 1.18}] [expr {$edge + 1.98}]]

# VARACTOR ROWS
foreach side {P N} {
    for {set row 0} {$row < 10} {incr row} {
        set fingers [lindex $row_fingers $row]
        set y [row_y $row]
        set centre [expr {($inner_edge + [row_outer_edge $fingers]) / 2.0}]
        generate_at CV${side}$row sky130_fd_pr__cap_var_hvt [list w 5 l 0.18 nf $fingers] [mx $side $centre] $y

        for {set index 0} {$index < $fingers} {incr index} {
            set x [finger_x $index]
            # Gate contacts grow to hold a via 1, top and bottom.
            foreach sign {1 -1} {
                side_rect $side m1 [expr {$x - 0.16}] [expr {$y + $sign * 2.60}] [expr {$x + 0.16}] [expr {$y + $sign * 2.92}]
                side_rect $side via1 [expr {$x - 0.13}] [expr {$y + $sign * 2.63}] [expr {$x + 0.13}] [expr {$y + $sign * 2.89}]
            }
            # The metal 1 shield over each gate is the n-well terminal.
            side_rect $side via1 [expr {$x - 0.4}] [expr {$y - 0.97}] [expr {$x + 0.4}] [expr {$y + 0.97}]
            side_rect $side via2 [expr {$x - 0.35}] [expr {$y - 0.9}] [expr {$x + 0.35}] [expr {$y + 0.9}]
        }
        # VTUNE straps: metal 2 along the row, metal 3 across the axis to the mirror row.
        # A row carries a fifth of its half's current, and 2 um straps keep 1.5 um from the
        # gate buses, which takes 12 fF off each gate.
        set outer [row_outer_edge $fingers]
        side_rect $side m2 $inner_edge [expr {$y - 1.03}] $outer [expr {$y + 1.03}]
        side_rect $side m3 0 [expr {$y - 1.0}] $outer [expr {$y + 1.0}]

        # Ring tie to VSS at the row's inner end.
        side_rect $side viali [expr {$inner_edge - 0.17}] [expr {$y - 3.0}] $inner_edge [expr {$y + 3.0}]
    }
    side_rect $side m1 [expr {$inner_edge - 0.2}] [lindex $vss_line 0] [expr {$inner_edge + 0.03}] [expr {[row_y 9] + 3.325}]

    # GATE BUSES
    # Metal 2 alone along the rows, which takes 10 fF off each gate against metal 3 beside
    # the VTUNE straps. The buses climb to the spine over the bias column.
    foreach bus $buses {
        lassign $bus half bottom top
        side_rect $side m2 $bus_inner $bottom $column_outer $top
        side_rect $side m3 $column_inner $bottom $column_outer $top
        side_rect $side via2 [expr {$column_outer + 0.1}] [expr {$bottom + 0.1}] [expr {$column_inner - 0.1}] [expr {$top - 0.1}]
        side_rect $side via3 [expr {$column_outer + 0.1}] [expr {$bottom + 0.06}] [expr {$column_inner - 0.1}] [expr {$top - 0.06}]
    }

    # GATE SPINES AND COUPLING CAPS
    # The MIM's bottom-plate contacts face outwards, to the tank strap. Its top plate on
    # metal 4 reaches the gate spine over the bias column.
    foreach half {HIGH LOW} {
        set spans [lmap bus $buses {if {[lindex $bus 0] ne $half} continue; lrange $bus 1 2}]
        set spans [lsort -real [concat {*}$spans]]
        set spine_bottom [lindex $spans 0]
        set spine_top [lindex $spans end]
        side_rect $side m4 $column_outer $spine_bottom $column_inner $spine_top
        labelled_rect GATE${side}_$half m4 [mx $side $column_outer] [expr {($spine_bottom + $spine_top) / 2.0 - 1.0}] \
            [mx $side $column_inner] [expr {($spine_bottom + $spine_top) / 2.0 + 1.0}]

        set y [dict get $half_centre $half]
        box values 0 0 0 0
        generate CC${side}_$half sky130_fd_pr__cap_mim_m3_1 {w 18.3 l 18.3}
        if {$side eq "P"} {
            sideways
            move to ${plate_outer}um [expr {$y - $plate_height / 2.0}]um
        } else {
            move to [expr {-$plate_inner}]um [expr {$y - $plate_height / 2.0}]um
        }
        select clear
        side_rect $side m4 [expr {$top_plate_inner - 0.1}] [expr {$y - 8.955}] $column_outer [expr {$y + 8.955}]
    }

    # TANK STRAP
    set strap_bottom [expr {[dict get $half_centre HIGH] - $plate_height / 2.0}]
    set strap_top [expr {[dict get $half_centre LOW] + $plate_height / 2.0}]
    labelled_rect OUT$side m3 [mx $side [expr {$plate_outer - 2.5}]] $strap_bottom [mx $side [expr {$plate_outer + 0.3}]] $strap_top

    # BIAS RESISTORS
    generate_at RB${side} sky130_fd_pr__res_high_po_0p69 [list l $bias_length nx 2] [mx $side $column_x] 0
    set low_x $bias_low_x
    set high_x $bias_high_x
    lassign [contact_span $bias_length top] top_inner top_outer
    lassign [contact_span $bias_length bottom] bottom_outer bottom_inner
    set top_bus [lindex $buses end]
    set bottom_bus [lindex $buses 0]
    set top_via [expr {([lindex $top_bus 1] + [lindex $top_bus 2]) / 2.0}]
    set bottom_via [expr {([lindex $bottom_bus 1] + [lindex $bottom_bus 2]) / 2.0}]
    set bias_high_via [expr {([lindex $bias_high_line 0] + [lindex $bias_high_line 1]) / 2.0}]
    set bias_low_via [expr {([lindex $bias_low_line 0] + [lindex $bias_low_line 1]) / 2.0}]
    # Low half: gate at the top, BIAS_LOW at the bottom. High half: the other way round.
    side_rect $side m1 [expr {$low_x - 0.25}] $top_inner [expr {$low_x + 0.25}] [expr {$top_via + 0.16}]
    wide_via1 [mx $side $low_x] $top_via
    side_rect $side m1 [expr {$low_x - 0.25}] [expr {$bias_low_via - 0.16}] [expr {$low_x + 0.25}] $bottom_inner
    wide_via1 [mx $side $low_x] $bias_low_via
    side_rect $side m1 [expr {$high_x - 0.25}] $top_inner [expr {$high_x + 0.25}] [expr {$bias_high_via + 0.16}]
    wide_via1 [mx $side $high_x] $bias_high_via
    side_rect $side m1 [expr {$high_x - 0.25}] [expr {$bottom_via - 0.16}] [expr {$high_x + 0.25}] $bottom_inner
    wide_via1 [mx $side $high_x] $bottom_via

    # Ring tie to VSS on the column's outer side.
    set ring_top [expr {$bias_length / 2.0 + 2.73}]
    side_rect $side viali $column_ring [expr {-$ring_top + 0.4}] [expr {$column_ring + 0.17}] [expr {$ring_top - 0.4}]
    side_rect $side m1 [expr {$column_ring - 0.03}] [lindex $vss_line 0] [expr {$column_ring + 0.2}] $ring_top
}

# DIVIDER
# One serpentine through all 16 segments from left to right: VSS at the top of the
# first, BIAS_LOW between RBOTTOM and RMIDDLE at the bottom, BIAS_HIGH between RMIDDLE and
# RTOP at the top, and VDD at the top of the last.
set left [expr {-$divider_width / 2.0}]
set chain {}
foreach part $divider {
    lassign $part name count length
    set centre [expr {$left + [ring_half_width $count]}]
    generate_at $name sky130_fd_pr__res_high_po_0p69 [list l $length nx $count] $centre 0
    foreach x [segments $centre $count] {
        lappend chain [list $x $length]
    }
    set left [expr {$left + 2 * [ring_half_width $count] + $ring_gap}]
}
set taps [dict create 7 BIAS_LOW 12 BIAS_HIGH]
for {set joint 1} {$joint < [llength $chain]} {incr joint} {
    lassign [lindex $chain [expr {$joint - 1}]] x1 length1
    lassign [lindex $chain $joint] x2 length2
    set end [expr {$joint % 2 ? "bottom" : "top"}]
    lassign [contact_span $length1 $end] low1 high1
    lassign [contact_span $length2 $end] low2 high2
    # The joint runs along the first contact and climbs the second segment's contact column.
    rect m1 [expr {$x1 - $contact_half}] $low1 [expr {$x2 + $contact_half}] $high1
    rect m1 [expr {$x2 - $contact_half}] [expr {min($low1, $low2)}] [expr {$x2 + $contact_half}] [expr {max($high1, $high2)}]
    if {[dict exists $taps $joint]} {
        if {$end eq "bottom"} {
            rect m1 [expr {$x2 - 0.25}] [expr {$bias_low_via - 0.16}] [expr {$x2 + 0.25}] $low1
            wide_via1 $x2 $bias_low_via
        } else {
            rect m1 [expr {$x2 - 0.25}] $high2 [expr {$x2 + 0.25}] [expr {$bias_high_via + 0.16}]
            wide_via1 $x2 $bias_high_via
        }
    }
}
# VSS: the first segment's top contact joins its own ring, which a riser takes to the VSS line.
lassign [lindex $chain 0] x length
set ring_top [expr {$length / 2.0 + 2.73}]
rect m1 [expr {$x - 0.25}] [lindex [contact_span $length top] 1] [expr {$x + 0.25}] [expr {$ring_top + 0.03}]
rect viali [expr {$x - 0.25}] [expr {$ring_top - 0.17}] [expr {$x + 0.25}] $ring_top
rect viali [expr {$x - 0.25}] [expr {-$ring_top}] [expr {$x + 0.25}] [expr {-$ring_top + 0.17}]
rect m1 [expr {$x - 0.25}] [lindex $vss_line 0] [expr {$x + 0.25}] [expr {-$ring_top + 0.2}]
# VDD: the last segment's top contact jogs over its ring to the pad, which stays where the
# assembled macro meets it.
set vdd_x 12.22
lassign [lindex $chain end] x length
set jog [expr {$length / 2.0 + 3.73}]
rect m1 [expr {$x - 0.25}] [lindex [contact_span $length top] 1] [expr {$x + 0.25}] [expr {$jog + 0.25}]
rect m1 [expr {$x - 0.25}] [expr {$jog - 0.25}] [expr {$vdd_x + 0.25}] [expr {$jog + 0.25}]
rect m1 [expr {$vdd_x - 0.25}] [expr {$jog - 0.25}] [expr {$vdd_x + 0.25}] [lindex $vdd_pad 1]

# EDGE LINES AND PORTS
labelled_rect BIAS_HIGH m2 [expr {$bias_high_x - 0.25}] [lindex $bias_high_line 0] [expr {-$bias_high_x + 0.25}] [lindex $bias_high_line 1]
labelled_rect BIAS_LOW m2 [expr {$bias_low_x - 0.25}] [lindex $bias_low_line 0] [expr {-$bias_low_x + 0.25}] [lindex $bias_low_line 1]
labelled_rect VSS m1 [expr {$column_outer - 0.03}] [lindex $vss_line 0] [expr {-$column_outer + 0.03}] [lindex $vss_line 1]
labelled_rect VDD m1 [expr {$vdd_x - 0.75}] [lindex $vdd_pad 0] [expr {$vdd_x + 0.75}] [lindex $vdd_pad 1]
labelled_rect VTUNE m3 -1.0 [expr {[row_y 0] - 2.0}] 1.0 [expr {[row_y 9] + 2.0}]

select top cell
gds write varactor
quit -noprompt
