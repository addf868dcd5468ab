#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $root build test varactor_lvs]
file delete -force $dir
file mkdir $dir

proc fail {message} {
    puts "FAIL varactor_lvs: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path is missing, run make first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# NETLISTS
# The project's extraction of the drawn varactor has its parallel fingers counted into vm and
# its resistor segments joined. netgen compares a count only as m, so vm is written as m on
# both sides, and the layout's capacitors are left out. Nothing else in either copy changes.
set layout {}
set fingers 0
foreach line [split [read_text [file join $root build merged varactor.spice]] \n] {
    if {[regexp {^C} $line]} continue
    if {[regsub {^(X\S+ .* sky130_fd_pr__cap_var_hvt .*) vm=([0-9]+)$} $line {\1 m=\2} line]} {
        incr fingers
    }
    lappend layout $line
}
if {$fingers != 4} {
    fail "the extracted varactor holds $fingers varactor groups, not 4"
}
write_text [file join $dir layout.spice] [join $layout \n]
set count [regsub -all {(sky130_fd_pr__cap_var_hvt W=\S+ L=\S+) VM=([0-9]+)} \
    [read_text [file join $root build netlist varactor.spice]] {\1 m=\2} schematic]
if {$count != 4} {
    fail "the schematic holds $count varactors with VM, not 4"
}
write_text [file join $dir schematic.spice] $schematic

# NETGEN
set report [file join $dir lvs.out]
set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
if {[catch {exec netgen -batch lvs "[file join $dir layout.spice] varactor" \
        "[file join $dir schematic.spice] varactor" $setup $report \
        < /dev/null > [file join $dir netgen.log] 2>@1} message]} {
    fail "netgen did not run ($message), see [file join $dir netgen.log]"
}
set text [read_text $report]
if {![regexp {Final result: Circuits match uniquely\.} $text]} {
    fail "netgen finds no unique match, see $report"
}
if {[regexp {Property errors were found} $text]} {
    fail "netgen finds property errors, see $report"
}
puts "PASS varactor_lvs: the extracted varactor matches its schematic with its fingers counted"
