#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

# OPTIONS
set rtl [file join $root rtl joilc_trim.sv]
if {[llength $argv] % 2 != 0} {
    fail "options come in pairs, as --rtl FILE"
}
foreach {option value} $argv {
    switch -- $option {
        --rtl { set rtl [file normalize $value] }
        default { fail "unknown option $option" }
    }
}
if {![file isfile $rtl]} {
    fail "no RTL file $rtl"
}

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
}
file mkdir $dir
set benches {logic_bench failures reset_test unknown_outputs}

# COMPILE
foreach {bench figure} $benches {
    set binary [file join $dir $bench.vvp]
    set log [file join $dir $bench.compile.log]
    file delete $binary [file join $dir $bench.log]
    set sources [list [file join $root model joilc_model.sv] $rtl [file join $root benches $bench.sv]]
    if {[catch {exec iverilog -g2012 -Wall -o $binary -s $bench {*}$sources >& $log}]} {
        fail "iverilog could not compile $bench, see $log"
    }
    if {![file isfile $binary]} {
        fail "iverilog wrote no $binary, see $log"
    }
}

# RUN
# The bench prints its summary line only once it has run to the end, and a $fatal leaves
# vvp with a non-zero status.
cd $dir
set counts {}
foreach {bench figure} $benches {
    set log [file join $dir $bench.log]
    if {[catch {exec vvp -n [file join $dir $bench.vvp] >& $log} message]} {
        fail "vvp on $bench failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[string match "$figure =*" $line]} {
            if {![regexp "^$figure = (\[0-9\]+)\$" $line -> value]} {
                fail "$bench printed an unreadable line '$line', see $log"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        fail "$bench printed [llength $values] lines of $figure, not one, see $log"
    }
    set count [lindex $values 0]
    if {$count > 0} {
        puts stderr "logic_bench: $bench gives $figure = $count, see $log"
    }
    lappend counts $figure $count
}

foreach {figure count} $counts {
    puts "$figure = $count"
}
