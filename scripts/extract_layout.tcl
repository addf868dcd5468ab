set cell $env(CELL)

# PORTS
# The top cell's labels name its nets but are not all ports, so the subcircuit takes the
# schematic's ports in the schematic's order, and each must name a net of the layout.
set channel [open $env(SCHEMATIC) r]
set ports ""
foreach line [split [read $channel] \n] {
    if {[regexp "^\\.subckt $cell (.*)$" $line -> ports]} {
        break
    }
}
close $channel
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

# ONE DEVICE A GROUP
# Magic writes merged fingers as M copies, and copies made with M share one mismatch draw.
# A merged MOS becomes one device of M fingers with its widths, areas and perimeters summed,
# as the schematic draws it, so its mismatch is that of its whole gate area.
set input [open $env(OUT).merged r]
set lines {}
set body ""
while {[gets $input line] >= 0} {
    if {[regexp "^\\.subckt $cell\\M" $line]} {
        set line ".subckt $cell $ports"
    } elseif {[regexp {^(X\S+ .* sky130_fd_pr__[np]fet_01v8 )(.*) M=([0-9]+)$} $line -> head parameters copies]} {
        set scaled {}
        foreach parameter $parameters {
            lassign [split $parameter =] name value
            if {$name in {w ad as pd ps}} {
                set value [format %.6g [expr {$value * $copies}]]
            }
            lappend scaled $name=$value
        }
        set line "$head[join $scaled { }] nf=$copies"
    }
    if {![regexp {^(\.subckt|\*)} $line]} {
        append body " $line "
    }
    lappend lines $line
}
close $input
foreach port $ports {
    if {![regexp "\\s$port\\s" $body]} {
        error "the layout of $cell has no net $port"
    }
}
set output [open $env(OUT) w]
puts $output [join $lines \n]
close $output
quit -noprompt
