cellname create drivers
load drivers
source [file join [file dirname [info script]] common.tcl]

# HELPERS
proc pin_contact {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ROW
# Kit cells abut at their LEF widths from x = 0, rails centred on y = 0 (VSS) and 2.72 (VDD).
# No diffusion lies more than 7.4 um from a tap, against the kit's 15 um latch-up limit.
set widths {tapvpwrvgnd_1 0.46 inv_2 1.38 buf_2 1.84 buf_4 2.76 and2_2 2.76 and2_4 3.22}
set row {
    tap0 tapvpwrvgnd_1
    xclock inv_2
    xdecision buf_2
    xenable buf_4
    tap1 tapvpwrvgnd_1
    xswitch0 and2_2
    xswitch1 and2_2
    xswitch2 and2_2
    xswitch3 and2_4
    xswitch4 and2_4
    tap2 tapvpwrvgnd_1
    xbank0 buf_2
    xbank1 buf_2
    xbank2 buf_2
    xbank3 buf_2
    tap3 tapvpwrvgnd_1
}
set x 0.0
foreach {instance cell} $row {
    box values 0 0 0 0
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [format %.3fum $x] 0
    identify $instance
    select clear
    set origin($instance) $x
    if {$cell eq "tapvpwrvgnd_1"} {lappend taps [expr {$x + 0.23}]}
    set x [expr {$x + [dict get $widths $cell]}]
}
set length $x
set bottom -0.24
set top 2.96

# PINS
# Each pin is reached at a point of its cell's li1 pin shape, in the cell's own frame.
# Inputs run down in metal 2 to the bottom edge and outputs up to the top edge, each labelled
# from its via to the edge. The inverter's output is taken high on its pin so that its stub
# clears the input's by 0.5 um.
set pins {
    CLK          xclock    in  0.27 1.20
    clkc         xclock    out 0.69 2.18
    decision_raw xdecision in  0.26 1.20
    decision     xdecision out 1.19 2.00
    EN           xenable   in  0.28 1.20
    enable       xenable   out 1.78 1.20
    CODE0        xswitch0  in  0.40 1.20
    sw0          xswitch0  out 2.09 1.60
    CODE1        xswitch1  in  0.40 1.20
    sw1          xswitch1  out 2.09 1.60
    CODE2        xswitch2  in  0.40 1.20
    sw2          xswitch2  out 2.09 1.60
    CODE3        xswitch3  in  0.28 1.20
    sw3          xswitch3  out 2.30 1.65
    CODE4        xswitch4  in  0.28 1.20
    sw4          xswitch4  out 2.30 1.65
    BANK0        xbank0    in  0.26 1.20
    b0           xbank0    out 1.19 2.00
    BANK1        xbank1    in  0.26 1.20
    b1           xbank1    out 1.19 2.00
    BANK2        xbank2    in  0.26 1.20
    b2           xbank2    out 1.19 2.00
    BANK3        xbank3    in  0.26 1.20
    b3           xbank3    out 1.19 2.00
}
set ports {
    CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 BANK0 BANK1 BANK2 BANK3 decision_raw
    clkc decision enable sw0 sw1 sw2 sw3 sw4 b0 b1 b2 b3 VDD VSS
}
foreach {name instance direction local_x y} $pins {
    set index [expr {[lsearch $ports $name] + 1}]
    set x [expr {$origin($instance) + $local_x}]
    pin_contact $x $y
    if {$direction eq "in"} {
        rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] [expr {$y + 0.16}]
        port_label $name $index m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] [expr {$y - 0.16}]
    } else {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] $top
        port_label $name $index m2 [expr {$x - 0.14}] [expr {$y + 0.16}] [expr {$x + 0.14}] $top
    }
}

# ENABLE
# The enable buffer's output reaches every AND gate's B input on a metal 3 track along the row.
set track_y 1.2
set enable_pins {xenable 1.78 xswitch0 1.17 xswitch1 1.17 xswitch2 1.17 xswitch3 0.79 xswitch4 0.79}
foreach {instance local_x} $enable_pins {
    set x [expr {$origin($instance) + $local_x}]
    if {$instance ne "xenable"} {pin_contact $x $track_y}
    via2 $x $track_y
    lappend track_x $x
}
rect m3 [expr {[lindex $track_x 0] - 0.2}] [expr {$track_y - 0.2}] \
    [expr {[lindex $track_x end] + 0.2}] [expr {$track_y + 0.2}]

# RAILS AND STRAPS
# Both rails are strapped in metal 3 over their whole length, down to the rail at every tap.
foreach {name rail_y} {VSS 0.0 VDD 2.72} {
    rect m1 0 [expr {$rail_y - 0.24}] $length [expr {$rail_y + 0.24}]
    rect m3 0 [expr {$rail_y - 0.24}] $length [expr {$rail_y + 0.24}]
    foreach x $taps {
        rect via1 [expr {$x - 0.13}] [expr {$rail_y - 0.13}] [expr {$x + 0.13}] [expr {$rail_y + 0.13}]
        via2 $x $rail_y
    }
    # The strap's label is kept narrower than the rail's, because Magic replaces a label
    # given over the same box.
    set index [expr {[lsearch $ports $name] + 1}]
    port_label $name $index m1 0 [expr {$rail_y - 0.24}] $length [expr {$rail_y + 0.24}]
    port_label $name $index m3 0 [expr {$rail_y - 0.2}] $length [expr {$rail_y + 0.2}]
}

gds write drivers
quit -noprompt
