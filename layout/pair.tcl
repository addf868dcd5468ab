load pair
source [file join [file dirname [info script]] common.tcl]

# HELPERS
# A rectangle given in the frame of an M2 device, turned by 180 degrees for M1 (sign -1).
proc turned {layer centre sign x1 y1 x2 y2} {
    rect $layer [expr {$centre + $sign * $x1}] [expr {$sign * $y1}] \
        [expr {$centre + $sign * $x2}] [expr {$sign * $y2}]
}

proc place_nfet {name x y parameters} {
    box_um $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name \
        {*}[dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $parameters {guard 0}]
}

# ROW
# Devices of four fingers repeat at 1.92 um, so the end sources of neighbours fall on one strip.
set pitch 1.92
set order {A B B A B A A B}
set half_width 1.105
set half_height 2.94
set index 0
foreach kind $order {
    set centre [expr {($index - 3.5) * $pitch}]
    set device [expr {$kind eq "A" ? "M1" : "M2"}]
    place_nfet ${device}_$index [expr {$centre - $half_width}] -$half_height {w 5 l 0.15 nf 4}
    lappend centres $kind $centre
    incr index
}

# DUMMIES
# Dummies keep their own diffusion 0.27 um from the row, so all four terminals sit on VSS.
set dummy_centre 8.46
set dummy_half_width 0.365
foreach side {-1 1} {
    place_nfet dummy_$side [expr {$side * $dummy_centre - $dummy_half_width}] -$half_height {w 5 l 0.15 nf 1}
}

# GATES
# The generator contacts fingers alternately at top and bottom, so a poly bar joins all four
# fingers on one side: M2 at the top under OUTP, M1 at the bottom over OUTN. The pads left
# on the other side grow to the metal 1 minimum area.
foreach {kind centre} $centres {
    set sign [expr {$kind eq "B" ? 1 : -1}]
    turned poly $centre $sign -0.795 2.61 0.885 2.94
    turned metal1 $centre $sign -0.385 2.645 0.865 2.965
    turned via1 $centre $sign -0.30 2.675 0.78 2.935
    turned metal1 $centre $sign -0.865 -2.95 -0.575 -2.66
    turned metal1 $centre $sign 0.095 -2.95 0.385 -2.66
}

# SOURCE AND DRAIN STRIPS
# Drain strips are widened from 0.23 to 0.33 um for their current and drop to their own strap:
# M1 drains in the upper band, M2 drains in the lower band. Sources reach TAIL in the middle
# band within 1.7 um and keep the generator's width, which keeps 1.1 fF a side off TAIL.
set strips [expr {4 * [llength $order] + 1}]
for {set j 0} {$j < $strips} {incr j} {
    set x [expr {-7.68 + 0.48 * $j}]
    if {$j % 2 == 0} {
        rect via1 [expr {$x - 0.13}] -0.8 [expr {$x + 0.13}] 0.8
    } elseif {[lindex $order [expr {$j / 4}]] eq "A"} {
        rect metal1 [expr {$x - 0.165}] -2.5 [expr {$x + 0.165}] 2.5
        rect via1 [expr {$x - 0.13}] 1.2 [expr {$x + 0.13}] 2.44
    } else {
        rect metal1 [expr {$x - 0.165}] -2.5 [expr {$x + 0.165}] 2.5
        rect via1 [expr {$x - 0.13}] -2.44 [expr {$x + 0.13}] -1.2
    }
}

# STRAPS
# Each strap is metal 2 under metal 3 for 3.1 mA with margin: TAIL carries all of it in DC,
# and OUTP or OUTN all of it at the peak of the swing.
set end 7.845
rect metal2 -$end 1.14 $end 2.965
rect metal2 -$end -1.0 $end 1.0
rect metal2 -$end -2.965 $end -1.14
rect metal3 -$end 1.3 $end 2.965
rect metal3 -$end -1.0 $end 1.0
rect metal3 -$end -2.965 $end -1.3
rect via2 -7.7 1.4 7.7 2.865
rect via2 -7.7 -0.9 7.7 0.9
rect via2 -7.7 -2.865 7.7 -1.4

# SUBSTRATE RING
set ring_x 9.225
set ring_y 3.35
box -${ring_x}um -${ring_y}um ${ring_x}um ${ring_y}um
sky130::subconn_guard_draw
rect metal1 -9.34 -3.465 9.34 -3.235
rect metal1 -9.34 3.235 9.34 3.465
rect metal1 -9.34 -3.465 -9.11 3.465
rect metal1 9.11 -3.465 9.34 3.465
rect viali -8.925 -3.435 8.925 -3.265
rect viali -8.925 3.265 8.925 3.435
rect viali -9.31 -3.05 -9.14 3.05
rect viali 9.14 -3.05 9.31 3.05
foreach side {-1 1} {
    rect metal1 [expr {$side * 9.34}] -2.965 [expr {$side * 8.125}] 2.965
}

# PORTS
port_label OUTP 1 metal3 -$end 1.3 $end 2.965
port_label OUTN 2 metal3 -$end -2.965 $end -1.3
port_label TAIL 3 metal3 -$end -1.0 $end 1.0
port_label VSS 4 metal1 -9.34 3.235 9.34 3.465

gds write pair
quit -noprompt
