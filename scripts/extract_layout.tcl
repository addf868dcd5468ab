set cell $env(CELL)

# PORTS
# The top cell's labels name its nets but are not all ports, so the subcircuit takes the
# schematic's ports in the schematic's order, and each must name a net of the layout.
set channel [open $env(SCHEMATIC) r]
set ports ""
set reading 0
foreach line [split [read $channel] \n] {
    if {[regexp "^\\.subckt $cell (.*)$" $line -> ports]} {
        set reading 1
    } elseif {$reading && [regexp {^\+(.*)$} $line -> more]} {
        append ports " $more"
    } elseif {$reading} {
        break
    }
}
close $channel
set ports [join $ports " "]
if {$ports eq ""} {
    error "$env(SCHEMATIC) has no subcircuit $cell"
}

# FLATTEN
# Parallel fingers merge only within one cell, so the generated devices are flattened first.
gds read $env(GDS)
load $cell
flatten flat_$cell
load flat_$cell
cellname delete $cell
cellname rename flat_$cell $cell

# EXTRACT
# Capacitance only, every coupling kept, parallel devices merged.
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $env(OUT).merged

# Magic writes a large value with a SPICE suffix, as the shared source area of the dummies
# does in the assembled macro (ps=1.13122k).
proc spice_number {text} {
    if {![regexp {^(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)([kmunpf]?)$} $text -> number suffix]} {
        error "can't read the number $text"
    }
    return [expr {$number * [dict get {k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1.0} $suffix]}]
}

# ONE DEVICE A GROUP
# Magic writes merged fingers as M copies, and copies made with M share one mismatch draw.
# A merged MOS becomes one device of M fingers with its widths, areas and perimeters summed,
# as the schematic draws it, so its mismatch is that of its whole gate area.
set input [open $env(OUT).merged r]
set lines {}
while {[gets $input line] >= 0} {
    if {[regexp "^\\.subckt $cell\\M" $line]} {
        set line ".subckt $cell $ports"
    } elseif {[regexp {^(X\S+ .* sky130_fd_pr__[np]fet_01v8 )(.*) M=([0-9]+)$} $line -> head parameters copies]} {
        set scaled {}
        foreach parameter $parameters {
            lassign [split $parameter =] name value
            if {$name in {w ad as pd ps}} {
                set value [format %.6g [expr {[spice_number $value] * $copies}]]
            }
            lappend scaled $name=$value
        }
        set line "$head[join $scaled { }] nf=$copies"
    }
    lappend lines $line
}
close $input

# VARACTORS
# Magic leaves every varactor finger a device of its own. Parallel fingers become one
# device of vm fingers, as the schematic draws it: the kit scales a varactor's mismatch
# with vm, so one draw a group keeps the mismatch of the group's whole area.
set groups [dict create]
set kept {}
foreach line $lines {
    if {[regexp {^(X\S+) (\S+ \S+ \S+) (sky130_fd_pr__cap_var\S*) (.*?)(?: M=([0-9]+))?$} $line -> name nets model parameters copies]} {
        set key [list $nets $model $parameters]
        if {![dict exists $groups $key]} {
            dict set groups $key [list [llength $kept] $name 0]
            lappend kept $line
        }
        lassign [dict get $groups $key] at first count
        dict set groups $key [list $at $first [expr {$count + ($copies eq "" ? 1 : $copies)}]]
        continue
    }
    lappend kept $line
}
dict for {key group} $groups {
    lassign $key nets model parameters
    lassign $group at first count
    lset kept $at "$first $nets $model $parameters vm=$count"
}
set lines $kept

# RESISTOR STRINGS
# Long resistors are drawn as segments in series. A string joined only through unlabelled
# nets of its own becomes one device of the summed length, as the schematic draws it. The
# capacitance on each joint goes to the string's two ends in proportion to where the joint
# lies along it, so the capacitance to every other net is kept.
set terminals [dict create]
set resistors [dict create]
set capacitors {}
foreach line $lines {
    if {[regexp {^X\S+ } $line]} {
        set words [split $line " "]
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        set at [lsearch -exact $words $model]
        set nets [lrange $words 1 [expr {$at - 1}]]
        set name [lindex $words 0]
        set position 0
        foreach net $nets {
            dict lappend terminals $net [list $name $position]
            incr position
        }
        if {[string match sky130_fd_pr__res_* $model] && [llength $nets] == 3} {
            set parameters [lrange $words [expr {$at + 1}] end]
            set sizes [dict create]
            foreach parameter $parameters {
                lassign [split $parameter =] key value
                dict set sizes $key $value
            }
            # A fixed-width resistor carries its width in its model's name and has no w.
            set width [expr {[dict exists $sizes w] ? [dict get $sizes w] : ""}]
            dict set resistors $name [dict create nets $nets model $model parameters $parameters \
                width $width length [dict get $sizes l]]
        }
    } elseif {[regexp {^C\S+ (\S+) (\S+) (-?[0-9.eE+-]+)([fpa]?)$} $line -> first second value unit]} {
        set scale [dict get {f 1.0 p 1000.0 a 0.001 {} 1e15} $unit]
        lappend capacitors [list $first $second [expr {$value * $scale}]]
    } elseif {[regexp {^C} $line]} {
        error "can't read the capacitor line: $line"
    }
}
set joined 0
set dropped 0.0
foreach net [dict keys $terminals] {
    set ends [dict get $terminals $net]
    if {$net in $ports || ![string match *# $net] || [llength $ends] != 2} continue
    lassign $ends end1 end2
    lassign $end1 name1 position1
    lassign $end2 name2 position2
    if {$name1 eq $name2 || $position1 > 1 || $position2 > 1} continue
    if {![dict exists $resistors $name1] || ![dict exists $resistors $name2]} continue
    set first [dict get $resistors $name1]
    set second [dict get $resistors $name2]
    if {[dict get $first model] ne [dict get $second model] || [dict get $first width] ne [dict get $second width] \
            || [lindex [dict get $first nets] 2] ne [lindex [dict get $second nets] 2]} continue
    set near [lindex [dict get $first nets] [expr {1 - $position1}]]
    set far [lindex [dict get $second nets] [expr {1 - $position2}]]
    set length1 [dict get $first length]
    set length [expr {$length1 + [dict get $second length]}]
    set share [expr {$length1 / $length}]
    set nets [dict get $first nets]
    lset nets $position1 $far
    dict set first nets $nets
    dict set first length [format %.6g $length]
    dict set resistors $name1 $first
    dict unset resistors $name2
    dict set terminals $far [lmap end [dict get $terminals $far] {
        expr {[lindex $end 0] eq $name2 ? [list $name1 $position1] : $end}
    }]
    set spread {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {$a ne $net && $b ne $net} {
            lappend spread $capacitor
            continue
        }
        set other [expr {$a eq $net ? $b : $a}]
        foreach {end weight} [list $near [expr {1 - $share}] $far $share] {
            if {$end eq $other} {
                set dropped [expr {$dropped + $value * $weight}]
            } else {
                lappend spread [list $end $other [expr {$value * $weight}]]
            }
        }
    }
    set capacitors $spread
    incr joined
}
# Once a string has merged, every capacitor is written again, one a pair of nets.
if {$joined > 0} {
    set kept {}
    foreach line $lines {
        set name [lindex [split $line " "] 0]
        if {[regexp {^X} $line] && [string match "sky130_fd_pr__res_*" [lsearch -inline -glob [split $line " "] sky130_fd_pr__*]]} {
            if {![dict exists $resistors $name]} continue
            set resistor [dict get $resistors $name]
            set parameters [lmap parameter [dict get $resistor parameters] {
                expr {[string match l=* $parameter] ? "l=[dict get $resistor length]" : $parameter}
            }]
            set line "$name [dict get $resistor nets] [dict get $resistor model] [join $parameters { }]"
        } elseif {[regexp {^C\S+ } $line]} {
            continue
        } elseif {$line eq ".ends"} {
            set totals [dict create]
            foreach capacitor $capacitors {
                lassign $capacitor a b value
                set pair [lsort [list $a $b]]
                if {![dict exists $totals $pair]} {
                    dict set totals $pair 0.0
                }
                dict set totals $pair [expr {[dict get $totals $pair] + $value}]
            }
            set index 0
            dict for {pair value} $totals {
                lappend kept "C$index [join $pair { }] [format %.6gf $value]"
                incr index
            }
        }
        lappend kept $line
    }
    set lines $kept
    puts "extract_layout: $joined resistor joints merged, [format %.4g $dropped] fF between a joint and its own string's ends dropped"
}

set body ""
foreach line $lines {
    if {![regexp {^(\.subckt|\*)} $line]} {
        append body " $line "
    }
}
foreach port $ports {
    if {![regexp "\\s$port\\s" $body]} {
        error "the layout of $cell has no net $port"
    }
}
set output [open $env(OUT) w]
puts $output [join $lines \n]
close $output
quit -noprompt
