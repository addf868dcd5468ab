foreach leaf {pair tail_dac bank varactor detector comparator drivers} {
    gds read ../$leaf.gds
}
load joilc_core
units internal
snap internal
source [file join [file dirname [info script]] common.tcl]

# HELPERS

# A rectangle given for the left half, painted there and mirrored about the axis.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Each leaf takes its instance name from spice/joilc_core.spice, so a probe of a node inside a
# leaf has one name in the schematic and in the flattened extraction.
proc leaf {name cell x y {orientation {}}} {
    box values 0 0 0 0
    place $cell $x $y $orientation
    identify $name
    select clear
}

# Vias from one metal to another over one rectangle. Each metal is drawn 0.1 um wider
# than the cuts' region, and 0.2 um beside metal 5, for the enclosure rules.
set metals {metal1 metal2 metal3 metal4 metal5}
set cuts {via1 via2 via3 via4}
proc stack {from to x1 y1 x2 y2} {
    global metals cuts
    for {set level $from} {$level <= $to} {incr level} {
        set margin [expr {$level == 5 || ($level == 4 && $to == 5) ? 0.2 : 0.1}]
        rect [lindex $metals [expr {$level - 1}]] [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
            [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]
        if {$level < $to} {
            rect [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    net_label $name $layer $x1 $y1 $x2 $y2
    port make
}

# FLOORPLAN
# One vertical axis at x = 0 with OUTP on the left. From the top edge down: bank, varactor,
# the pair turned a quarter turn, tail DAC, detector with the comparator beside it, and the
# driver row along the bottom edge. Each y below is a leaf's origin.
set left -84.0
set right 84.0
set top 307.0
set bank_y 225.14
set varactor_y 176.05
set pair_y 123.7
set tail_x -30.0
set tail_y 84.5
set detector_y 67.7
set comparator_x 46.0
set comparator_y 34.2
set row_x 30.0
set row_y 6.0

leaf xbank bank 0 $bank_y
leaf xvaractor varactor 0 $varactor_y
leaf xpair pair 0 $pair_y 270
leaf xtail tail_dac $tail_x $tail_y
leaf xdetector detector 0 $detector_y
leaf xcomparator comparator $comparator_x $comparator_y
leaf xdrivers drivers $row_x $row_y

# TANK STRAPS
# Metal 5 along the outer edges from the pins down to the pair, with metal 4 under it where
# no supply line crosses. Each side joins the bank's plate, the varactor's outer bar and the
# pair's strap, and a narrow metal 4 tap runs down to the detector.
both metal5 -74.0 117.0 -65.6 $top
both metal4 -74.0 117.0 -65.9 214.5
both metal4 -74.0 223.5 -65.9 301.5
both via4 -73.6 117.4 -66.3 214.1
both via4 -73.6 223.9 -66.3 301.1
both metal5 -74.0 226.5 -59.0 301.0
both metal5 -74.0 295.0 -44.0 $top
foreach side {-1 1} {
    stack 3 5 [expr {$side * 67.6}] 156.0 [expr {$side * 66.0}] 196.0
}
both metal5 -74.0 117.0 -5.0 130.0
both metal4 -74.0 117.0 -1.4 130.0
both via4 -73.6 117.4 -5.4 129.6
both via3 -2.8 117.0 -1.5 130.0
both metal4 -4.12 75.1 -3.62 117.5
foreach side {-1 1} {
    rect metal2 [expr {$side * 4.02}] 73.4 [expr {$side * 3.72}] 75.5
    stack 2 4 [expr {$side * 4.12}] 75.2 [expr {$side * 3.62}] 75.7
}

# TAIL
rect metal3 -1.0 108.0 1.0 116.5

# BIAS
# The mirror gate leaves the detector's sink bar on metal 2 to the IREF pin, and on metal 4
# and 5 to the tail DAC's reference spine.
rect via1 0.3 55.65 0.7 55.95
rect metal2 0.2 0.0 0.8 57.0
stack 2 4 0.3 56.2 0.7 56.7
rect metal4 0.2 56.1 0.9 88.8
stack 4 5 -0.2 86.6 1.4 88.6
rect metal5 -30.2 86.4 1.6 88.8
stack 3 5 -30.0 86.6 -28.4 88.6
rect metal3 -34.5 86.7 -28.4 88.5
stack 2 3 -34.4 86.9 -34.0 88.3
rect metal2 -0.15 73.4 0.15 77.5
stack 2 3 -0.2 77.0 0.2 77.4
rect metal3 $left 76.9 0.3 77.5
rect metal3 -6.0 209.0 -4.0 216.0
rect metal3 $left 215.2 -4.0 216.0

# ENABLE
rect via1 -0.7 60.73 -0.3 61.03
rect metal2 -0.8 13.4 -0.2 61.13

# DETECTOR TO COMPARATOR
# DET and REF leave the bridges onto their filter MIMs, under the detector, and reach the
# comparator's INP at its left end and INN at its right end. The MIMs' own metal 4 takes no via.
stack 4 5 -5.2 21.0 -3.0 22.8
rect metal5 -5.4 16.5 -2.8 23.0
rect metal5 -5.4 16.5 35.0 18.5
net_label det metal5 -5.0 16.7 -3.2 18.3
rect metal5 33.0 16.5 35.0 35.0
stack 3 5 33.2 33.2 34.8 34.8
rect metal3 34.0 34.35 37.2 34.75
stack 4 5 3.0 21.0 5.2 22.8
rect metal5 2.8 20.8 5.4 39.0
net_label ref metal5 3.2 24.0 5.0 26.0
rect metal5 2.8 37.0 58.4 39.0
stack 3 5 56.6 37.2 58.2 38.8
rect metal3 56.6 34.35 57.2 37.2
rect metal3 54.8 34.35 57.2 34.75

# SUPPLIES
# VDD runs in a channel along the left edge and VSS along the right, joined across the top
# above the bank and in the gaps between leaves.
rect metal4 $left 0.0 -76.0 306.5
rect metal5 $left 4.0 -76.0 300.0
rect via4 -83.6 4.4 -76.4 299.6
rect metal3 76.0 0.0 $right 303.5
rect metal4 $left 302.5 $right 306.5
rect metal3 -39.0 301.5 $right 303.5
stack 4 5 -2.4 303.4 2.4 306.0
rect metal4 $left 215.3 12.9 219.5
rect metal4 -5.0 219.0 5.0 223.9
rect metal1 11.47 214.5 12.97 216.6
stack 1 4 11.5 215.4 12.9 216.2
stack 1 3 20.5 134.9 29.5 136.4
rect metal1 20.5 134.5 29.5 137.5
rect metal1 -3.465 131.8 3.465 135.0
stack 1 3 -2.5 134.9 2.5 136.4
rect metal3 -3.0 134.8 $right 136.5
stack 3 5 -15.0 100.2 -13.6 103.8
rect metal5 -15.2 100.0 $right 104.0
stack 3 5 77.0 100.2 83.0 103.8
stack 3 5 -2.2 70.8 -0.9 72.1
rect metal5 $left 70.5 -0.7 72.4
stack 1 3 7.65 48.0 8.15 52.0
stack 3 5 7.2 48.0 8.6 52.0
rect metal5 7.0 47.8 $right 52.2
stack 3 5 77.0 48.2 83.0 51.8
stack 1 5 40.2 62.2 42.4 64.2
rect metal5 $left 62.0 42.6 64.4

# DRIVERS
# The driver row's pins, by their x in the row. Inputs run down to the bottom edge, and
# outputs up to a metal 3 track each in the gap under the comparator.
set row_pins {
    CLK 0.73 clkc 1.15 decision_raw 2.10 decision 3.03 EN 3.96 enable 5.46
    CODE0 7.30 sw0 8.99 CODE1 10.06 sw1 11.75 CODE2 12.82 sw2 14.51 CODE3 15.46 sw3 17.48
    CODE4 18.68 sw4 20.70 BANK0 22.34 b0 23.27 BANK1 24.18 b1 25.11 BANK2 26.02 b2 26.95
    BANK3 27.86 b3 28.79
}
foreach {name x} $row_pins {
    set pin_x($name) [expr {$row_x + $x}]
}
set row_bottom [expr {$row_y - 0.24}]
set row_top [expr {$row_y + 2.96}]
foreach name {CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 BANK0 BANK1 BANK2 BANK3} {
    pin $name metal2 [expr {$pin_x($name) - 0.14}] 0.0 [expr {$pin_x($name) + 0.14}] $row_bottom
}

proc track {name y x_end} {
    global pin_x row_top
    set x $pin_x($name)
    rect metal2 [expr {$x - 0.14}] $row_top [expr {$x + 0.14}] [expr {$y + 0.3}]
    stack 2 3 [expr {$x - 0.14}] [expr {$y + 0.06}] [expr {$x + 0.14}] [expr {$y + 0.34}]
    rect metal3 [expr {min($x, $x_end) - 0.2}] $y [expr {max($x, $x_end) + 0.2}] [expr {$y + 0.4}]
}

# clock to the comparator's strobe
track clkc 9.4 46.2
rect metal2 46.0 9.4 46.4 17.3
stack 2 3 46.06 9.46 46.34 9.74

# decision to its pin
track decision 10.2 28.0
stack 2 3 27.86 10.26 28.14 10.54
pin DECISION metal2 27.86 0.0 28.14 10.6

# comparator output to the decision buffer
stack 2 4 51.02 68.0 51.42 68.5
rect metal4 35.6 67.9 51.62 68.6
rect metal4 35.6 2.5 36.0 68.6
stack 3 4 35.6 2.7 36.0 3.1
rect metal3 [expr {$pin_x(decision_raw) - 0.2}] 2.7 36.0 3.1
rect metal2 [expr {$pin_x(decision_raw) - 0.14}] 2.6 [expr {$pin_x(decision_raw) + 0.14}] $row_bottom
stack 2 3 [expr {$pin_x(decision_raw) - 0.14}] 2.76 [expr {$pin_x(decision_raw) + 0.14}] 3.04

# enable to the detector
track enable 13.5 -0.8
stack 2 3 -0.7 13.56 -0.3 13.84

# unit switches to the tail DAC
# Each switch line rises on metal 3 beside the comparator, the lowest track outermost, and
# reaches its SW stub on metal 2.
foreach bit {0 1 2 3 4} {
    set y [expr {11.0 + 0.8 * $bit}]
    set riser [expr {65.2 - 0.8 * $bit}]
    set stub [expr {$tail_y + 0.055 + 6.0 * $bit}]
    track sw$bit $y $riser
    rect metal3 [expr {$riser - 0.2}] $y [expr {$riser + 0.2}] [expr {$stub + 0.29}]
    rect metal2 [expr {$tail_x + 36.5}] $stub [expr {$riser + 0.2}] [expr {$stub + 0.29}]
    stack 2 3 [expr {$riser - 0.14}] [expr {$stub + 0.005}] [expr {$riser + 0.14}] [expr {$stub + 0.285}]
}

# bank bits to the bank
# They cross the switch lines on metal 2, rise under the VSS channel and turn in under the bank, the outermost
# highest, to its B stubs at x = 1.5, 0.5, -0.5 and -1.5.
foreach bit {0 1 2 3} {
    set y [expr {15.0 + 0.8 * $bit}]
    set riser [expr {80.5 - 1.0 * $bit}]
    set turn [expr {220.0 - 1.0 * $bit}]
    set target [expr {1.5 - 1.0 * $bit}]
    track b$bit $y 60.5
    stack 2 3 60.36 [expr {$y + 0.06}] 60.64 [expr {$y + 0.34}]
    rect metal2 60.3 $y [expr {$riser + 0.2}] [expr {$y + 0.4}]
    rect metal2 [expr {$riser - 0.2}] $y [expr {$riser + 0.2}] [expr {$turn + 0.4}]
    rect metal2 [expr {$target - 0.2}] $turn [expr {$riser + 0.2}] [expr {$turn + 0.4}]
    stack 2 3 [expr {$target - 0.14}] [expr {$turn + 0.06}] [expr {$target + 0.14}] [expr {$turn + 0.34}]
    rect metal3 [expr {$target - 0.25}] $turn [expr {$target + 0.25}] [expr {$bank_y - 2.0}]
}

# row supplies
rect metal3 [expr {$row_x + 29.9}] [expr {$row_y - 0.24}] $right [expr {$row_y + 0.24}]
rect metal3 $left [expr {$row_y + 2.48}] $row_x [expr {$row_y + 2.96}]
rect metal3 $left [expr {$row_y + 2.0}] -76.0 [expr {$row_y + 3.4}]
stack 3 4 -83.6 [expr {$row_y + 2.1}] -76.4 [expr {$row_y + 3.3}]

# comparator ground
stack 1 3 54.6 23.0 55.0 27.0
rect metal3 54.5 22.9 57.6 27.1
stack 3 5 56.0 23.2 57.4 26.8
rect metal5 55.8 23.0 $right 27.0
stack 3 5 77.0 23.2 83.0 26.8

# PINS
pin OUTP metal5 -74.0 305.5 -44.0 $top
pin OUTN metal5 44.0 305.5 74.0 $top
pin VDD metal5 -3.0 303.2 3.0 $top
pin VDD metal4 $left 0.0 -76.0 1.0
pin VSS metal3 76.0 0.0 $right 1.0
pin IREF metal2 0.2 0.0 0.8 1.0
pin VREF metal3 $left 76.9 [expr {$left + 1.0}] 77.5
pin VTUNE metal3 $left 215.2 [expr {$left + 1.0}] 216.0

gds write joilc_core
quit -noprompt
