load tail_dac
source [file join [file dirname [info script]] common.tcl]

# FLOORPLAN
# Unit cell origin is the gate centre of the generated finger: drain strip x -0.51 to -0.28,
# source strip 0.28 to 0.51, both y -1.155 to 0.845, gate contact y 1.005 to 1.235.
set pitch_x 1.6
set pitch_y 3.0
set iref_line {1.0 1.3}
set track_centres {-0.905 -0.405 0.095 0.595}

# Rows from the top. Each group is centrosymmetric about the array centre, the reference R
# and the dummy D share the diagonal through it, and group 4 fills a checkerboard.
set plan {
    34343434
    43424243
    34141434
    424R4042
    2404D424
    43414143
    34242434
    43434343
}

# Buses are metal 3 (6.8 mA/um). TAIL is 2 um wide for the 3.1 mA of code 11111 and its
# peaks, MIRROR4 1.2 um for 1.6 mA, VSS 1.5 um for every branch.
array set bus_x {
    VSS {15.2 16.7}
    4 {17.1 18.3}
    3 {18.7 19.3}
    2 {19.7 20.3}
    1 {20.7 21.3}
    0 {21.7 22.3}
    TAIL {34.2 36.2}
}
set bus_y {-2.3 23.0}
# Each switch sits above one array row so that its metal 2 MIRROR bar crosses the buses in
# the gap between that row's tracks and the next row's.
set switch_x 24.2
set switch_rows {-1 1 3 5 7}
set pin_x 36.7
set spine_x {-4.5 -3.9}

proc group_at {row column} {
    global plan
    return [string index [lindex $plan [expr {7 - $row}]] $column]
}

# DEVICES
set unit [device sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}]
for {set row -1} {$row <= 8} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        place $unit [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
    }
}

for {set k 0} {$k < 5} {incr k} {
    set fingers [expr {1 << $k}]
    set switch_cell($k) [device sky130_fd_pr__nfet_01v8 [list w 2 l 0.15 nf $fingers guard 0]]
    set switch_y($k) [expr {[lindex $switch_rows $k] * $pitch_y + 1.895}]
    place $switch_cell($k) [expr {$switch_x + $fingers * 0.24}] $switch_y($k)
}

set cref [device sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}]
place $cref -18.73 10.5 h

# SUBSTRATE TAPS
ptap -31.0 -5.6 33.7 -5.0
ptap -3.5 26.0 33.7 26.6
ptap -3.5 -5.6 -2.9 26.6
ptap 14.1 -5.6 14.7 26.6
ptap 22.8 -5.6 23.4 26.6
ptap 33.1 -5.6 33.7 26.6

# DUMMIES
# Ring and centre dummies get one sheet of metal 1 over gate, source and drain, tied to the
# tap ring or to the row's VSS track, so that LVS drops them as shorted devices.
for {set row -1} {$row <= 8} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        set ring [expr {$row < 0 || $row > 7 || $column < 0 || $column > 7}]
        if {!$ring && [group_at $row $column] ne "D"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rect metal1 [expr {$x - 0.555}] [expr {$y - 1.155}] [expr {$x + 0.555}] [expr {$y + 1.3}]
        if {$column < 0} {rect metal1 -2.9 [expr {$y - 1.155}] $x [expr {$y + 1.3}]}
        if {$column > 7} {rect metal1 $x [expr {$y - 1.155}] 14.1 [expr {$y + 1.3}]}
        if {$row < 0} {rect metal1 [expr {$x - 0.555}] -5.0 [expr {$x + 0.555}] $y}
        if {$row > 7} {rect metal1 [expr {$x - 0.555}] $y [expr {$x + 0.555}] 26.0}
    }
}

# ARRAY ROWS
proc strip_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

for {set row 0} {$row < 8} {incr row} {
    set y [expr {$row * $pitch_y}]
    set line_bottom [expr {$y + [lindex $iref_line 0]}]
    set line_top [expr {$y + [lindex $iref_line 1]}]
    set groups [lsort -unique [regexp -all -inline {[0-4]} [lindex $plan [expr {7 - $row}]]]]
    set slots [linsert $groups 0 VSS]

    # Mirror gate line
    set start -0.23
    for {set column 0} {$column < 8} {incr column} {
        set x [expr {$column * $pitch_x}]
        if {[group_at $row $column] eq "D"} {
            rect metal1 $start $line_bottom [expr {$x - $pitch_x + 0.23}] $line_top
            set start [expr {$x + $pitch_x - 0.23}]
        }
    }
    rect metal1 $start $line_bottom [expr {7 * $pitch_x + 0.23}] $line_top

    # Drain and source vias
    foreach slot $slots {set first($slot) {}}
    set vss_y [expr {$y + [lindex $track_centres 0]}]
    for {set column 0} {$column < 8} {incr column} {
        set x [expr {$column * $pitch_x}]
        set group [group_at $row $column]
        strip_via [expr {$x + 0.395}] $vss_y
        switch -- $group {
            R {rect metal1 [expr {$x - 0.51}] [expr {$y + 0.845}] [expr {$x - 0.28}] $line_top}
            D {}
            default {
                set track_y [expr {$y + [lindex $track_centres [lsearch $slots $group]]}]
                strip_via [expr {$x - 0.395}] $track_y
                if {$first($group) eq {}} {set first($group) [expr {$x - 0.555}]}
            }
        }
    }

    # Tracks to the buses
    foreach slot $slots {
        set centre [expr {$y + [lindex $track_centres [lsearch $slots $slot]]}]
        set left [expr {$slot eq "VSS" ? 0.235 : $first($slot)}]
        lassign $bus_x($slot) bus_left bus_right
        rect metal2 $left [expr {$centre - 0.15}] $bus_right [expr {$centre + 0.15}]
        rect via2 [expr {$bus_left + 0.05}] [expr {$centre - 0.14}] [expr {$bus_right - 0.05}] [expr {$centre + 0.14}]
    }
    rect via1 14.27 [expr {$vss_y - 0.13}] 14.53 [expr {$vss_y + 0.13}]

    # Gate to the reference spine
    rect via1 -0.13 [expr {$line_bottom + 0.02}] 0.13 [expr {$line_top - 0.02}]
    rect metal2 [lindex $spine_x 0] $line_bottom 0.16 $line_top
}

# The centre dummy breaks its row's gate line, so metal 2 bridges it.
for {set row 0} {$row < 8} {incr row} {
    set column [string first D [lindex $plan [expr {7 - $row}]]]
    if {$column < 0} continue
    set y [expr {$row * $pitch_y}]
    set line_bottom [expr {$y + [lindex $iref_line 0]}]
    set line_top [expr {$y + [lindex $iref_line 1]}]
    foreach side {-1 1} {
        set x [expr {($column + $side) * $pitch_x}]
        rect via1 [expr {$x - 0.13}] [expr {$line_bottom + 0.02}] [expr {$x + 0.13}] [expr {$line_top - 0.02}]
    }
    rect metal2 [expr {($column - 1) * $pitch_x - 0.16}] $line_bottom \
        [expr {($column + 1) * $pitch_x + 0.16}] $line_top
}

# BUSES
foreach name {VSS 4 3 2 1 0} {
    lassign $bus_x($name) left right
    rect metal3 $left [lindex $bus_y 0] $right [lindex $bus_y 1]
}
lassign $bus_x(TAIL) tail_left tail_right
rect metal3 $tail_left [expr {$switch_y(0) - 0.2}] $tail_right [expr {$switch_y(4) + 1.2}]

# SWITCHES
# The generator alternates gate contacts top and bottom at L 0.15, so a metal 1 line on
# each side joins them and a connector at the right end ties the two lines.
for {set k 0} {$k < 5} {incr k} {
    set fingers [expr {1 << $k}]
    set y $switch_y($k)
    set right_strip [expr {$switch_x + $fingers * 0.48}]
    set connector [expr {$right_strip + 0.365}]

    # Strips are 0.48 apart, drains on even ones. A one-finger switch has its strips 17.5 nm
    # further in, which the 0.32 um via pads still cover.
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$switch_x + $i * 0.48}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.16}] [expr {$y + 0.25}] [expr {$x + 0.16}] [expr {$y + 0.85}]
            rect via1 [expr {$x - 0.13}] [expr {$y + 0.25}] [expr {$x + 0.13}] [expr {$y + 0.85}]
        } else {
            rect metal1 [expr {$x - 0.16}] [expr {$y - 0.85}] [expr {$x + 0.16}] [expr {$y - 0.25}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.85}] [expr {$x + 0.13}] [expr {$y - 0.25}]
        }
    }
    set last_source [expr {$switch_x + ($fingers == 1 ? 1 : $fingers - 1) * 0.48}]

    # Drains to TAIL
    # Metal 3 over the metal 2 bar takes the 1.6 mA of the largest switch with margin.
    rect metal2 [expr {$switch_x - 0.16}] [expr {$y + 0.15}] $tail_right [expr {$y + 0.95}]
    rect metal3 [expr {$switch_x - 0.16}] [expr {$y + 0.15}] $tail_right [expr {$y + 0.95}]
    rect via2 $switch_x [expr {$y + 0.25}] $right_strip [expr {$y + 0.85}]
    rect via2 [expr {$tail_left + 0.05}] [expr {$y + 0.25}] [expr {$tail_right - 0.05}] [expr {$y + 0.85}]

    # Sources to MIRROR
    lassign $bus_x($k) bus_left bus_right
    rect metal2 $bus_left [expr {$y - 0.95}] [expr {$last_source + 0.16}] [expr {$y - 0.15}]
    rect via2 [expr {$bus_left + 0.05}] [expr {$y - 0.85}] [expr {$bus_right - 0.05}] [expr {$y - 0.25}]

    # Gate lines and pin
    rect metal1 [expr {$switch_x + 0.095}] [expr {$y + 1.16}] [expr {$connector + 0.32}] [expr {$y + 1.45}]
    rect metal1 [expr {$switch_x + 0.095}] [expr {$y - 1.45}] [expr {$connector + 0.32}] [expr {$y - 1.16}]
    rect metal1 $connector [expr {$y - 1.45}] [expr {$connector + 0.32}] [expr {$y + 1.45}]
    rect via1 [expr {$connector + 0.03}] [expr {$y + 1.175}] [expr {$connector + 0.29}] [expr {$y + 1.435}]
    rect metal2 $connector [expr {$y + 1.16}] $pin_x [expr {$y + 1.45}]
    net_label SW$k metal2 [expr {$pin_x - 0.3}] [expr {$y + 1.16}] $pin_x [expr {$y + 1.45}]
}

# REFERENCE DECOUPLING
# Top plate on IREF through metal 4 to the spine, bottom plate down to the tap ring on VSS.
rect metal2 [lindex $spine_x 0] 1.0 [lindex $spine_x 1] 22.3
rect metal4 -7.6 10.0 -3.88 11.0
rect metal3 [lindex $spine_x 0] 10.1 [lindex $spine_x 1] 10.9
rect via3 -4.46 10.2 -3.94 10.8
rect via2 -4.45 10.2 -3.95 10.8
rect metal3 -20.0 -5.6 -10.0 -0.7
rect metal2 -20.0 -5.6 -10.0 -5.0
rect via2 -19.9 -5.44 -10.1 -5.16
rect via1 -19.9 -5.43 -10.1 -5.17

# PORTS
net_label TAIL metal3 $tail_left [expr {$switch_y(2) - 0.5}] $tail_right [expr {$switch_y(2) + 0.5}]
net_label IREF metal2 [lindex $spine_x 0] 15.0 [lindex $spine_x 1] 16.0
lassign $bus_x(VSS) left right
net_label VSS metal3 $left 10.0 $right 11.0

gds write tail_dac
quit -noprompt
