# BOXES
# Coordinates are in um, rounded to 1 nm, with the corners in either order.
proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Coordinates are given for side P, which lies at negative x. Side N is its mirror
# image about x = 0.
proc mx {side x} {
    if {$side eq "N"} {return [expr {-$x}]}
    return $x
}

proc side_rect {side layer x1 y1 x2 y2} {
    rect $layer [mx $side $x1] $y1 [mx $side $x2] $y2
}

# VIAS
# Both metals overlap a via by 0.03 um more on two opposite sides, metal 1 along the
# wire it lands on.
proc via1 {x y {axis y}} {
    if {$axis eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# SUBSTRATE TAPS
proc ptap {xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect locali $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# DEVICES
# Generate one device, take its definition and delete the instance, so that every copy
# is placed by getcell with its origin, the centre of the generated device, at a known point.
proc device {generator parameters} {
    set parent [cellname list window]
    set before [cellname list children $parent]
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch {*}[dict merge [sky130::${generator}_defaults] $parameters]
    foreach child [cellname list children $parent] {
        if {[lsearch $before $child] < 0} {set definition $child}
    }
    select cell scratch
    delete
    select clear
    return $definition
}

proc place {definition x y {transform {}}} {
    getcell $definition child 0 0 parent [format %.3fum $x] [format %.3fum $y] {*}$transform
}

proc bbox_um {} {
    return [lmap value [box values] {magic::i2u $value}]
}

# The generated instance stays selected.
proc generate {name device params} {
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    select cell $name
}

# A device goes in with the centre of its bounding box at (x, y).
proc generate_at {name device params x y} {
    box values 0 0 0 0
    generate $name $device $params
    lassign [bbox_um] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# LABELS
# A net label names a net and makes no port.
proc net_label {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
}

proc port_label {name index layer x1 y1 x2 y2} {
    net_label $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# The shape under the label is painted first.
proc labelled_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}
