load detector
source [file join [file dirname [info script]] common.tcl]

# HELPERS
# A rectangle given for the left half, painted there and mirrored about x = 0.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# DEVICES
# Generated devices have their centre at the origin. Offsets below follow their contacts:
# strips of the L 1 followers lie 1.29 um apart, of the L 2 sinks 1.145 um from the centre
# and of the switches 0.22 um from it.
set follower [device sky130_fd_pr__nfet_01v8 {w 11 l 1 nf 2 guard 0}]
set row_dummy [device sky130_fd_pr__nfet_01v8 {w 11 l 1 nf 1 guard 0}]
set sink [device sky130_fd_pr__nfet_01v8 {w 11 l 2 nf 1 guard 0 topc 1 botc 0}]
set switch [device sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set resistor [device sky130_fd_pr__res_high_po_1p41 {l 16.66}]
set mim [device sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}]

# FLOORPLAN
# One column on the axis holds the follower row, the switches, the sinks and the two
# resistors, and the two MIMs flank the resistors. Below the row everything of DET lies left
# of the axis and its mirror image is REF.
set switch_y -9.0
set sink_y -17.6
set tap_y {-25.0 -24.4}
set resistor_x 2.73
set resistor_y -36.5
set mim_x 17.64
set ring_x {7.6 8.2}
set ring_top {6.4 7.0}

# FOLLOWER ROW
# A B B A: XM1 (OUTP) and XM2 (OUTN) at the ends, the replicas XM5 and XM6 in the middle,
# so both pairs share the row's centre. Neighbours share their VDD end strips.
set pitch 2.58
place $follower [expr {-1.5 * $pitch}] 0
place $follower [expr {-0.5 * $pitch}] 0
place $follower [expr {0.5 * $pitch}] 0
place $follower [expr {1.5 * $pitch}] 0

# Dummies keep their own diffusion 0.27 um from the row, so all their terminals sit on VSS.
set dummy_x 6.365
place $row_dummy -$dummy_x 0
place $row_dummy $dummy_x 0
both metal1 -7.125 -5.89 -5.605 5.89
both metal1 -7.6 -0.5 -7.125 0.5

# Gates: each bar joins the top contacts of its fingers and is grown for a via.
rect metal1 -4.995 5.66 -2.745 6.0
rect metal1 -2.415 5.66 2.415 6.0
rect metal1 2.745 5.66 4.995 6.0

# Strips from the left: VDD at the even ones, PEAK at the outer sources, PEAKR at the
# inner ones. The straps are metal 2 of 1 to 1.5 um, far above the 0.2 mA they carry.
rect metal2 -5.45 3.0 5.45 4.5
rect metal3 -5.45 3.0 5.45 4.5
for {set strip 0} {$strip <= 8} {incr strip} {
    set x [expr {-5.16 + 1.29 * $strip}]
    switch -- $strip {
        0 - 2 - 4 - 6 - 8 {
            rect metal1 [expr {$x - 0.13}] 2.97 [expr {$x + 0.13}] 4.53
            rect via1 [expr {$x - 0.13}] 3.0 [expr {$x + 0.13}] 4.5
            rect via2 [expr {$x - 0.14}] 3.1 [expr {$x + 0.14}] 4.4
        }
        1 - 7 {
            rect metal1 [expr {$x - 0.13}] 0.47 [expr {$x + 0.13}] 1.53
            rect via1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] 1.5
        }
        3 - 5 {
            rect metal1 [expr {$x - 0.13}] -1.53 [expr {$x + 0.13}] -0.47
            rect via1 [expr {$x - 0.13}] -1.5 [expr {$x + 0.13}] -0.5
        }
    }
}
# Both straps run the same length of the row, so PEAK and PEAKR cross the same wiring.
rect metal2 -4.0 0.5 4.0 1.5
rect metal2 -4.0 -1.5 4.0 -0.5

# PEAK AND PEAKR
# Metal 3 down each side of the axis to the switch drain and the resistor's top head. Both
# start above the upper strap, so each crosses the other side's strap once.
set rail_x [expr {-$resistor_x}]
both metal3 [expr {$rail_x - 0.25}] 1.5 [expr {$rail_x + 0.25}] [expr {$resistor_y + 9.0}]
via2 $rail_x 1.0
via2 [expr {-$rail_x}] -1.0

# SWITCHES
# XM3 and XM7 sit with their inner strip over the sink drain, outer strip on PEAK or PEAKR.
place $switch -2.51 $switch_y
place $switch 2.51 $switch_y
foreach side {-1 1} {
    set x [expr {$side * 2.73}]
    via1 $x [expr {$switch_y + 0.7}]
    via2 $x [expr {$switch_y + 0.7}]
}
rect metal1 -2.655 [expr {$switch_y + 2.16}] 2.655 [expr {$switch_y + 2.46}]

# SINKS
# XM4 and XM8 share their VSS source strip on the axis, with a dummy of the same size
# outside each. The gate bar joins the top contacts on VBN.
place $sink -1.145 $sink_y
place $sink 1.145 $sink_y
set sink_dummy_x 3.995
place $sink -$sink_dummy_x $sink_y
place $sink $sink_dummy_x $sink_y
rect metal1 -2.125 [expr {$sink_y + 5.66}] 2.125 [expr {$sink_y + 5.89}]
both metal1 -5.255 [lindex $tap_y 1] -2.735 [expr {$sink_y + 5.89}]
rect metal1 -0.115 [lindex $tap_y 1] 0.115 [expr {$sink_y - 5.5}]

# Switch sources drop to the sink drains on metal 2, clear of the gate bars.
foreach side {-1 1} {
    set x [expr {$side * 2.29}]
    via1 $x [expr {$switch_y - 0.8}]
    via1 $x [expr {$sink_y + 3.0}]
    rect metal2 [expr {$x - 0.13}] [expr {$sink_y + 3.0}] [expr {$x + 0.13}] [expr {$switch_y - 0.8}]
}

# SUBSTRATE TIES
# A ring of taps round the transistors, closed below the sinks by a strip along the top
# edges of the MIMs, where their bottom plates come up to it.
ptap -[lindex $ring_x 1] [lindex $ring_top 0] [lindex $ring_x 1] [lindex $ring_top 1]
foreach side {-1 1} {
    ptap [expr {$side * [lindex $ring_x 0]}] [lindex $tap_y 0] [expr {$side * [lindex $ring_x 1]}] [lindex $ring_top 1]
}
set mim_outer [expr {$mim_x + 11.93}]
ptap -$mim_outer [lindex $tap_y 0] $mim_outer [lindex $tap_y 1]

# RESISTORS
# The kit's generators draw res_high_po only at fixed widths, so the schematic's 1 um became
# 1.41 um, with L 16.66 for the same 4.11 kohm at tt. Top head on PEAK, bottom on DET.
place $resistor -$resistor_x $resistor_y
place $resistor $resistor_x $resistor_y
foreach side {-1 1} {
    set x [expr {$side * $resistor_x}]
    via1 $x [expr {$resistor_y + 9.0}]
    via2 $x [expr {$resistor_y + 9.0}]
    # Guard ring to the tap strip above.
    rect locali [expr {$x - 0.5}] [expr {$resistor_y + 10.89}] [expr {$x + 0.5}] [lindex $tap_y 1]
}

# MIMS
# The left MIM is flipped, so both top plates face the resistors and both bottom-plate
# contacts face outwards.
place $mim -$mim_x $resistor_y h
place $mim $mim_x $resistor_y

# DET AND REF
# A stack on each bottom head and a metal 4 bridge onto the top plate, one the mirror of
# the other.
set head_y [expr {$resistor_y - 9.3}]
foreach side {-1 1} {
    set x [expr {$side * $resistor_x}]
    via1 $x $head_y
    via2 $x $head_y
    via3 $x $head_y
    rect metal3 [expr {$x - 0.3}] [expr {$head_y - 0.3}] [expr {$x + 0.3}] [expr {$head_y + 0.3}]
}
both metal4 -6.3 [expr {$head_y - 0.3}] [expr {-$resistor_x + 0.25}] [expr {$head_y + 0.3}]

# Bottom plates up to the tap strip on metal 3 tabs.
set tab_left [expr {$mim_outer - 8.0}]
both metal3 -$mim_outer [expr {$resistor_y + 11.2}] -$tab_left [lindex $tap_y 1]
for {set x [expr {$tab_left + 0.5}]} {$x < $mim_outer - 0.4} {set x [expr {$x + 0.8}]} {
    via1 -$x [expr {[lindex $tap_y 0] + 0.3}]
    via2 -$x [expr {[lindex $tap_y 0] + 0.3}]
    via1 $x [expr {[lindex $tap_y 0] + 0.3}]
    via2 $x [expr {[lindex $tap_y 0] + 0.3}]
}

# GATE STUBS
foreach x {-3.87 0 3.87} {
    via1 $x 5.83
    rect metal2 [expr {$x - 0.15}] 5.67 [expr {$x + 0.15}] [lindex $ring_top 1]
}

# PORTS
set top [lindex $ring_top 1]
port_label OUTP 1 metal2 -4.02 [expr {$top - 0.4}] -3.72 $top
port_label OUTN 2 metal2 3.72 [expr {$top - 0.4}] 4.02 $top
port_label VREF 3 metal2 -0.15 [expr {$top - 0.4}] 0.15 $top
port_label VBN 4 metal1 -0.5 [expr {$sink_y + 5.66}] 0.5 [expr {$sink_y + 5.89}]
port_label EN 5 metal1 -0.5 [expr {$switch_y + 2.16}] 0.5 [expr {$switch_y + 2.46}]
port_label DET 6 metal4 -6.3 [expr {$head_y - 0.3}] -5.0 [expr {$head_y + 0.3}]
port_label REF 7 metal4 5.0 [expr {$head_y - 0.3}] 6.3 [expr {$head_y + 0.3}]
port_label VDD 8 metal3 -1.0 3.0 1.0 4.5
port_label VSS 9 metal1 -1.0 [lindex $tap_y 0] 1.0 [lindex $tap_y 1]

# INNER NETS
# Named for probes in the extracted netlist, not ports.
net_label PEAK metal2 -0.5 0.5 0.5 1.5
net_label PEAKR metal2 -0.5 -1.5 0.5 -0.5
net_label SINK metal2 -2.42 [expr {$sink_y + 4.0}] -2.16 [expr {$sink_y + 5.0}]
net_label SINKR metal2 2.16 [expr {$sink_y + 4.0}] 2.42 [expr {$sink_y + 5.0}]

select top cell
gds write detector
quit -noprompt
