cellname create comparator
load comparator
source [file join [file dirname [info script]] common.tcl]

# HELPERS
# A rectangle on both sides of the axis.
proc pair_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Generate one device, take its definition and delete the instance, so that every copy
# is placed by getcell with its gate centre at a known point. A device with one gate
# contact is centred on its bounding box, not on its gate.
proc gate_device {generator parameters} {
    global gate_centre
    set before [cellname list children comparator]
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch \
        {*}[dict merge [sky130::${generator}_defaults] {guard 0} $parameters]
    foreach child [cellname list children comparator] {
        if {[lsearch $before $child] < 0} {set definition $child}
    }
    select cell scratch
    delete
    select clear
    load $definition
    box values -20um -20um 20um 20um
    select area nmos,pmos
    lassign [select bbox] x1 y1 x2 y2
    set gate_centre($definition) [list [magic::i2u [expr {($x1 + $x2) / 2}]] [magic::i2u [expr {($y1 + $y2) / 2}]]]
    select clear
    load comparator
    return $definition
}

proc gate_place {definition x y {transform {}}} {
    global gate_centre
    lassign $gate_centre($definition) gate_x gate_y
    getcell $definition child [format %.3fum $gate_x] [format %.3fum $gate_y] \
        parent [format %.3fum $x] [format %.3fum $y] {*}$transform
}

proc square_via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc stack {x y} {
    square_via1 $x $y
    via2 $x $y
}

# A long via1 down a source or drain strip, with the strip widened to hold it.
proc strip_via {x y1 y2} {
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc tap {kind x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect ${kind}diff $x1 $y1 $x2 $y2
    rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect locali $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

# FLOORPLAN
# The P side (INP, DRAINP, SET_N) lies at negative x and the N side is its mirror image about
# x = 0, except the output driver at the right. Strips of a one-finger device sit at its gate
# centre plus or minus l/2 + 0.145.
# Each input half is two fingers about its drain strip, with TAIL on both outer strips.
set quad_x 2.645
set finger_x [expr {$quad_x - 1.145}]
set tail_x [expr {$quad_x + 2.29}]
set dummy_x 6.79
# Input halves are W 11 tall, their rows 1.25 um either side of the channel tracks, and their
# strips end 0.25 um inside the diffusion.
set quad_half 5.5
set quad_y [expr {1.25 + $quad_half}]
set quad_end [expr {$quad_y + $quad_half - 0.25}]
set latch_x 2.25
set precharge_x 1.0
set drain_precharge_x 6.72
set riser_x 6.5
set nfet_y 17.5
# Strips of the W 8 latch nfets reach this far either side of nfet_y.
set latch_reach 3.9
set pfet_y 26.9
set tail_y -16.1
set edge 9.1

# Tracks of metal 3 between the latch nfets and pfets, from the bottom. SET_N and RESET_N lie
# between two VSS shields, so each sees the other and one shield, and the clock lies beyond.
set shield_y {22.3 24.4}
set reset_y 23.0
set set_y 23.7
set clock_y 25.1
# The bottom drains of the quad reach their risers on two tracks under the quad.
set drainp_y -13.1
set drainn_y -13.9
set drain_shield_y {-12.4 -14.6}

# The SR latch lies over the pfets, its NANDs mirrored about the axis with the driver beside.
# Inner columns take SET_N or RESET_N straight up from the latch, outer columns the other
# NAND's output.
set sr_pfet_y 30.9
set sr_nfet_y 34.1
set nand_inner 1.855
set nand_outer 3.355
set driver_x 5.0
set state_y 32.0
set state_n_y 32.7
set jog_y 33.3

# Taps, each 0.6 um high: VSS under the tail switch, VSS between the quad and the latch, VDD
# between the two pfet rows and VSS over the SR latch.
set bottom_tap {-18.1 -17.5}
set middle_tap {12.6 13.2}
set vdd_tap {28.7 29.3}
set top_tap {35.1 35.7}

# DEVICES
# Each input half is two fingers of W 11, L 2, so two halves give the schematic's W 44 in four
# fingers. The halves of one row take their gate contacts on the side of the channel between
# the rows, and each dummy is one finger.
set half_top [gate_device sky130_fd_pr__nfet_01v8 {w 11 l 2 nf 2 topc 0 botc 1}]
set half_bottom [gate_device sky130_fd_pr__nfet_01v8 {w 11 l 2 nf 2 topc 1 botc 0}]
set dummy_top [gate_device sky130_fd_pr__nfet_01v8 {w 11 l 2 nf 1 topc 0 botc 1}]
set dummy_bottom [gate_device sky130_fd_pr__nfet_01v8 {w 11 l 2 nf 1 topc 1 botc 0}]
set latch_n [gate_device sky130_fd_pr__nfet_01v8 {w 8 l 0.5 nf 1 topc 1 botc 0}]
set latch_p [gate_device sky130_fd_pr__pfet_01v8 {w 2 l 0.5 nf 1 topc 0 botc 1}]
set precharge [gate_device sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1}]
set tail [gate_device sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1}]
set nand_p [gate_device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 topc 1 botc 0}]
set nand_n [gate_device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 topc 0 botc 1}]
set driver_p [gate_device sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 topc 1 botc 0}]
set driver_n [gate_device sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1}]

# Cross-quad: XM1 at top left and bottom right, XM2 at top right and bottom left, so both
# centroids sit at the origin. Dummies close each row.
foreach side {-1 1} {
    gate_place $half_top [expr {$side * $quad_x}] $quad_y
    gate_place $half_bottom [expr {$side * $quad_x}] -$quad_y
    gate_place $dummy_top [expr {$side * $dummy_x}] $quad_y
    gate_place $dummy_bottom [expr {$side * $dummy_x}] -$quad_y
    gate_place $latch_n [expr {$side * $latch_x}] $nfet_y
    gate_place $latch_p [expr {$side * $latch_x}] $pfet_y
    gate_place $precharge [expr {$side * $precharge_x}] $pfet_y
    gate_place $precharge [expr {$side * $drain_precharge_x}] $pfet_y
    foreach x [list $nand_inner $nand_outer] {
        gate_place $nand_p [expr {$side * $x}] $sr_pfet_y
        gate_place $nand_n [expr {$side * $x}] $sr_nfet_y
    }
}
gate_place $driver_p $driver_x $sr_pfet_y
gate_place $driver_n $driver_x $sr_nfet_y
# The tail switch lies across the axis, drain strip up to both TAIL lines.
gate_place $tail 0 $tail_y 90

# WELL AND TAPS
# One well holds both pfet rows around the VDD tap between them.
rect nwell -7.4 [expr {$pfet_y - 1.5}] 7.4 [expr {$sr_pfet_y + 1.8}]
tap nsub -7.0 [lindex $vdd_tap 0] 7.0 [lindex $vdd_tap 1]
tap psub -$edge [lindex $bottom_tap 0] $edge [lindex $bottom_tap 1]
tap psub -$edge [lindex $middle_tap 0] $edge [lindex $middle_tap 1]
tap psub -$edge [lindex $top_tap 0] $edge [lindex $top_tap 1]
set middle_y [expr {([lindex $middle_tap 0] + [lindex $middle_tap 1]) / 2}]
set top_y [expr {([lindex $top_tap 0] + [lindex $top_tap 1]) / 2}]
foreach side {-1 1} {
    tap psub [expr {$side * ($edge - 0.6)}] [lindex $bottom_tap 0] [expr {$side * $edge}] [lindex $middle_tap 1]
    # VSS up the sides to the SR latch's tap
    set x [expr {$side * ($edge - 0.3)}]
    square_via1 $x $middle_y
    square_via1 $x $top_y
    rect m2 [expr {$x - 0.13}] $middle_y [expr {$x + 0.13}] $top_y
}

# DUMMIES
# One sheet of metal 1 over gate, source and drain, tied to the side tap, so that LVS drops
# them as shorted devices.
foreach side {-1 1} {
    foreach row {-1 1} {
        set y [expr {$row * $quad_y}]
        rect m1 [expr {$side * ($dummy_x - 1.26)}] [expr {$y + $row * $quad_half}] [expr {$side * ($dummy_x + 1.26)}] [expr {$y - $row * ($quad_half + 0.39)}]
        rect m1 [expr {$side * ($dummy_x + 1.26)}] [expr {$y - 0.25}] [expr {$side * ($edge - 0.6)}] [expr {$y + 0.25}]
    }
}

# QUAD SOURCES
# Inner and outer strips of all four halves are TAIL. Two inner metal 2 lines join them and
# drop to the tail switch's drain strip. The outer lines join them on a metal 1 bar under the
# quad, clear of the bottom drain strips.
set tail_bar_y [expr {-$quad_end - 0.6}]
foreach side {-1 1} {
    set x [expr {$side * 0.355}]
    strip_via $x 1.5 $quad_end
    strip_via $x -$quad_end -1.5
    rect m2 [expr {$x - 0.13}] [expr {$tail_y + 0.06}] [expr {$x + 0.13}] $quad_end
    rect m1 [expr {$x - 0.16}] [expr {$tail_y + 0.09}] [expr {$x + 0.16}] [expr {$tail_y + 0.35}]
    rect via1 [expr {$x - 0.13}] [expr {$tail_y + 0.09}] [expr {$x + 0.13}] [expr {$tail_y + 0.35}]
    square_via1 $x $tail_bar_y
    set x [expr {$side * $tail_x}]
    strip_via $x 1.5 $quad_end
    strip_via $x -$quad_end -1.5
    rect m2 [expr {$x - 0.13}] $tail_bar_y [expr {$x + 0.13}] $quad_end
    square_via1 $x $tail_bar_y
}
rect m1 [expr {-$tail_x - 0.16}] [expr {$tail_bar_y - 0.16}] [expr {$tail_x + 0.16}] [expr {$tail_bar_y + 0.16}]

# QUAD GATES
# The generator gives each finger its own gate contact, so a metal 1 bar under the drain
# strip's end joins the two. Top halves drop to the upper channel track and bottom halves
# rise to the lower one.
set upper_y 0.35
set lower_y -0.35
foreach side {-1 1} {
    rect m1 [expr {$side * $finger_x}] 0.86 [expr {$side * ($finger_x + 2.29)}] 1.09
    rect m1 [expr {$side * $finger_x}] -0.86 [expr {$side * ($finger_x + 2.29)}] -1.09
    set x [expr {$side * $finger_x}]
    rect m1 [expr {$x - 0.16}] 0.95 [expr {$x + 0.16}] $upper_y
    stack $x $upper_y
    rect m1 [expr {$x - 0.16}] -0.95 [expr {$x + 0.16}] $lower_y
    stack $x $lower_y
}

# Two tracks change places on the axis: the first turns there in metal 3 and the second
# passes under it in metal 1. Each net then runs beside the same devices on both sides.
proc twist {first_y second_y reach} {
    track $first_y [expr {-$reach}] 0.2
    rect m3 -0.2 [expr {min($first_y, $second_y) - 0.2}] 0.2 [expr {max($first_y, $second_y) + 0.2}]
    track $second_y -0.2 $reach
    track $second_y [expr {-$reach}] -0.6
    stack -0.8 $second_y
    rect m1 -0.96 [expr {$second_y - 0.16}] 0.96 [expr {$second_y + 0.16}]
    rect m1 0.64 [expr {min($first_y, $second_y) - 0.16}] 0.96 [expr {max($first_y, $second_y) + 0.16}]
    stack 0.8 $first_y
    track $first_y 0.6 $reach
}

# INP runs over the top half on the left and the bottom half on the right, INN the other way.
twist $upper_y $lower_y $edge

# QUAD DRAINS
# Top drains rise straight to the latch nfets. Bottom drains drop to two tracks under the quad,
# from which the risers climb to the drain precharge devices. The tracks lie between two VSS
# shields, so each sees the other and one shield, and every bottom stub and riser runs down to
# the lower track, so that each drain crosses the other's track once.
set drain_x $quad_x
foreach side {-1 1} {
    set x [expr {$side * $drain_x}]
    set riser [expr {$side * $riser_x}]
    strip_via $x 1.5 $quad_end
    strip_via $x -$quad_end -1.5
    rect m2 [expr {$x - 0.13}] $quad_end [expr {$x + 0.13}] [expr {$nfet_y + $latch_reach}]
    rect m2 [expr {$x - 0.13}] [expr {$drainn_y - 0.2}] [expr {$x + 0.13}] -$quad_end
    rect m2 [expr {$riser - 0.13}] [expr {$drainn_y - 0.2}] [expr {$riser + 0.13}] [expr {$pfet_y + 0.45}]
    via2 $x $middle_y
    via2 $riser $middle_y
    track $middle_y [expr {$riser + $side * 0.2}] [expr {$x - $side * 0.2}]
}
via2 $drain_x $drainp_y
via2 -$riser_x $drainp_y
track $drainp_y [expr {-$riser_x - 0.2}] [expr {$drain_x + 0.2}]
via2 -$drain_x $drainn_y
via2 $riser_x $drainn_y
track $drainn_y [expr {-$drain_x - 0.2}] [expr {$riser_x + 0.2}]
foreach y $drain_shield_y {
    track $y [expr {0.3 - $edge}] [expr {$edge - 0.3}]
    foreach side {-1 1} {stack [expr {$side * ($edge - 0.3)}] $y}
}

# LATCH
# Each latch nfet sits under its pfet: outer strips DRAINP and VDD, inner strips SET_N, joined
# in metal 2 and carried up to the SR latch, and one metal 1 link between the gate contacts.
# Both have L 0.5, so the nfet's outer strip stands on the drain riser.
foreach side {-1 1} {
    set centre [expr {$side * $latch_x}]
    set n_centre $centre
    set outer [expr {$n_centre + $side * 0.395}]
    set inner [expr {$centre - $side * 0.395}]
    strip_via $outer [expr {$nfet_y - $latch_reach}] [expr {$nfet_y + $latch_reach}]
    strip_via $inner [expr {$nfet_y - $latch_reach}] [expr {$nfet_y + $latch_reach}]
    strip_via $inner [expr {$pfet_y - 0.9}] [expr {$pfet_y + 0.9}]
    rect m2 [expr {$inner - 0.13}] $nfet_y [expr {$inner + 0.13}] [expr {$sr_pfet_y + 0.86}]
    rect m1 [expr {min($centre, $n_centre) - 0.23}] [expr {$nfet_y + $latch_reach + 0.26}] \
        [expr {max($centre, $n_centre) + 0.23}] [expr {$pfet_y - 1.205}]
}

# CROSS COUPLING
# Each link reaches the other side's drain line through a stub outside its outer strip, where
# no metal 2 runs.
foreach {side y} [list -1 $reset_y 1 $set_y] {
    set centre [expr {$side * $latch_x}]
    set stub [expr {$side * 3.0}]
    rect m1 $centre [expr {$y - 0.16}] [expr {$stub + $side * 0.16}] [expr {$y + 0.16}]
    stack $stub $y
    via2 [expr {-$side * 1.855}] $y
}
track $reset_y -3.2 2.055
track $set_y -2.055 3.2
foreach y $shield_y {
    track $y -4.2 4.2
    foreach side {-1 1} {via2 [expr {$side * 4.0}] $y}
}
foreach side {-1 1} {
    set x [expr {$side * 4.0}]
    square_via1 $x $middle_y
    rect m2 [expr {$x - 0.13}] $middle_y [expr {$x + 0.13}] [lindex $shield_y 1]
}

# PRECHARGE
# SET_N precharge sits inside its latch pfet and the drain precharge over its riser. Their
# gates drop to the clock track; the drain precharge's stub steps outward, clear of the riser.
foreach side {-1 1} {
    set x [expr {$side * $precharge_x}]
    rect m1 [expr {$side * 1.855}] [expr {$pfet_y - 0.15}] [expr {$side * 1.22}] [expr {$pfet_y + 0.15}]
    rect m1 [expr {$x - 0.16}] [expr {$clock_y - 0.16}] [expr {$x + 0.16}] [expr {$pfet_y - 0.705}]
    stack $x $clock_y
    set x [expr {$side * $drain_precharge_x}]
    strip_via [expr {$side * $riser_x}] [expr {$pfet_y - 0.45}] [expr {$pfet_y + 0.45}]
    rect m1 [expr {$x - 0.145}] [expr {$clock_y - 0.16}] [expr {$x + 0.145}] [expr {$pfet_y - 0.705}]
    rect m1 [expr {$side * 7.36}] [expr {$clock_y - 0.16}] $x [expr {$clock_y + 0.16}]
    stack [expr {$side * 7.2}] $clock_y
}
track $clock_y -7.4 7.4

# SR LATCH
# Pull-ups meet on a metal 1 bar between the columns, and so do the stacked pull-downs. Each
# output climbs from its outer nfet strip, steps in over the bar and drops to it, and crosses
# to the other NAND's outer gates on a metal 3 track.
foreach {side output_y input_y} [list -1 $state_y $state_n_y 1 $state_n_y $state_y] {
    set inner [expr {$side * $nand_inner}]
    set outer [expr {$side * $nand_outer}]
    set bar_inner [expr {$inner + $side * 0.22}]
    set bar_outer [expr {$outer - $side * 0.22}]
    set middle [expr {($bar_inner + $bar_outer) / 2}]
    set output [expr {$outer + $side * 0.22}]
    foreach x [list $inner $outer] {
        rect m1 [expr {$x - 0.145}] [expr {$sr_pfet_y + 0.415}] [expr {$x + 0.145}] [expr {$sr_nfet_y - 0.37}]
    }
    rect m1 $bar_inner [expr {$sr_pfet_y - 0.15}] $bar_outer [expr {$sr_pfet_y + 0.15}]
    rect m1 $bar_inner [expr {$sr_nfet_y - 0.15}] $bar_outer [expr {$sr_nfet_y + 0.15}]
    # Output
    strip_via $output [expr {$sr_nfet_y - 0.2}] [expr {$sr_nfet_y + 0.2}]
    square_via1 $middle $sr_pfet_y
    rect m2 [expr {$output - 0.13}] [expr {$jog_y - 0.13}] [expr {$output + 0.13}] $sr_nfet_y
    rect m2 [expr {$output - $side * 0.13}] [expr {$jog_y - 0.13}] [expr {$middle + $side * 0.13}] [expr {$jog_y + 0.13}]
    rect m2 [expr {$middle - 0.13}] $sr_pfet_y [expr {$middle + 0.13}] [expr {$jog_y + 0.13}]
    via2 $middle $output_y
    # Inputs
    # SET_N or RESET_N lands on the inner link just over the pfet's gate contact.
    stack $outer $input_y
    square_via1 $inner [expr {$sr_pfet_y + 0.7}]
    # Supplies
    rect m1 [expr {$inner - $side * 0.335}] [lindex $vdd_tap 1] [expr {$inner - $side * 0.105}] [expr {$sr_pfet_y - 0.21}]
    rect m1 [expr {$output - 0.115}] [lindex $vdd_tap 1] [expr {$output + 0.115}] [expr {$sr_pfet_y - 0.21}]
    rect m1 [expr {$inner - $side * 0.335}] [expr {$sr_nfet_y + 0.21}] [expr {$inner - $side * 0.105}] [lindex $top_tap 0]
}
track $state_y [expr {-$nand_inner - 0.95}] [expr {$nand_outer + 0.2}]
track $state_n_y [expr {-$nand_outer - 0.2}] [expr {$driver_x - 0.3}]

# OUTPUT DRIVER
# The gate link steps inward to its track, clear of the OUT line on the drain strips.
rect m1 [expr {$driver_x - 0.145}] [expr {$sr_pfet_y + 1.205}] [expr {$driver_x + 0.145}] [expr {$sr_nfet_y - 0.66}]
rect m1 4.34 [expr {$state_n_y - 0.16}] [expr {$driver_x + 0.145}] [expr {$state_n_y + 0.16}]
stack 4.5 $state_n_y
strip_via 5.22 [expr {$sr_pfet_y - 0.9}] [expr {$sr_pfet_y + 0.9}]
strip_via 5.22 [expr {$sr_nfet_y - 0.4}] [expr {$sr_nfet_y + 0.4}]
rect m2 5.09 $sr_pfet_y 5.35 $sr_nfet_y
rect m1 4.665 [lindex $vdd_tap 1] 4.895 [expr {$sr_pfet_y - 1.0}]
rect m1 4.665 [expr {$sr_nfet_y + 0.5}] 4.895 [lindex $top_tap 0]

# SUPPLY STRIPS
# Every pfet source of the StrongARM climbs in metal 1 to the well tap.
foreach {x y_top} [list -2.645 [expr {$pfet_y + 1.0}] -0.78 [expr {$pfet_y + 0.5}] -6.94 [expr {$pfet_y + 0.5}]] {
    pair_rect m1 [expr {$x - 0.115}] $y_top [expr {$x + 0.115}] [lindex $vdd_tap 0]
}

# TAIL SWITCH
# Gate contacts at both ends meet under the switch in metal 2. Two clock lines of metal 4 climb
# from there to the clock track, one each side of the axis, so that they cross the tracks of
# both sides alike and clear the twists.
set clock_bar_y [expr {$tail_y - 0.9}]
foreach side {-1 1} {
    set x [expr {$side * 1.32}]
    rect m1 [expr {$side * 1.16}] [expr {$tail_y - 0.16}] [expr {$side * 1.48}] [expr {$tail_y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$tail_y - 0.13}] [expr {$x + 0.13}] [expr {$tail_y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$clock_bar_y - 0.15}] [expr {$x + 0.16}] [expr {$tail_y + 0.16}]
    set x [expr {$side * 1.2}]
    via2 $x $clock_bar_y
    rect m3 [expr {$x - 0.25}] [expr {$clock_bar_y - 0.25}] [expr {$x + 0.25}] [expr {$clock_bar_y + 0.25}]
    via3 $x $clock_bar_y
    via3 $x $clock_y
    rect m4 [expr {$x - 0.2}] [expr {$clock_bar_y - 0.2}] [expr {$x + 0.2}] [expr {$clock_y + 0.2}]
}
rect m2 -2.48 [expr {$clock_bar_y - 0.15}] 2.48 [expr {$clock_bar_y + 0.15}]
rect m1 -0.9 [lindex $bottom_tap 1] 0.9 [expr {$tail_y - 0.105}]

# PORTS
net_label INP m3 -$edge [expr {$upper_y - 0.2}] [expr {-$edge + 0.4}] [expr {$upper_y + 0.2}]
net_label INN m3 [expr {$edge - 0.4}] [expr {$upper_y - 0.2}] $edge [expr {$upper_y + 0.2}]
net_label CLKC m2 -2.48 [expr {$clock_bar_y - 0.15}] 2.48 [expr {$clock_bar_y + 0.15}]
net_label OUT m2 5.09 [expr {$sr_pfet_y + 1.4}] 5.35 [expr {$sr_pfet_y + 2.4}]
net_label VDD m1 -7.0 [lindex $vdd_tap 0] 7.0 [lindex $vdd_tap 1]
net_label VSS m1 -$edge [lindex $bottom_tap 0] $edge [lindex $bottom_tap 1]

gds write comparator
quit -noprompt
