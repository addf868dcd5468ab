#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root flow run_flow.tcl]
set scratch [file join $root build flow test_reports]

set passed 0
set failed 0

proc record {name problems} {
    global passed failed
    if {[llength $problems] == 0} {
        incr passed
        return
    }
    incr failed
    foreach problem $problems {
        puts "FAIL $name: $problem"
    }
}

# Puts the route and report cases under the flow's names in a folder of their own, an empty
# name leaving that file out, and runs the script's reading on it.
proc read_case {name route report} {
    global cases script scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {case flowName} [list $route 5_2_route.json $report 6_report.json] {
        if {$case ne ""} {
            file copy [file join $cases $case] [file join $folder $flowName]
        }
    }
    set outFile [file join $folder stdout.txt]
    set errorFile [file join $folder stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $script --reports $folder > $outFile 2> $errorFile} \
            message options]} {
        set errorCode [dict get $options -errorcode]
        set code [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
    }
    set result [dict create code $code]
    foreach {stream path} [list out $outFile error $errorFile] {
        set channel [open $path r]
        dict set result $stream [string trimright [read $channel] \n]
        close $channel
    }
    if {$code == -1} {
        dict append result error "could not run run_flow.tcl: $message"
    }
    return $result
}

proc expect_figures {name route report expected} {
    set result [read_case $name $route $report]
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]: [dict get $result error]"
    }
    if {[dict get $result out] ne $expected} {
        lappend problems "printed {[dict get $result out]}, expected {$expected}"
    }
    record $name $problems
}

proc expect_refusal {name route report pattern} {
    set result [read_case $name $route $report]
    set problems {}
    if {[dict get $result code] != 1} {
        lappend problems "exit [dict get $result code], expected 1"
    }
    if {[dict get $result out] ne ""} {
        lappend problems "printed figures {[dict get $result out]}"
    }
    if {![regexp -- $pattern [dict get $result error]]} {
        lappend problems "said {[dict get $result error]}, expected /$pattern/"
    }
    record $name $problems
}

# KNOWN FIGURES
expect_figures setup_worse_at_slow flow_route_clean.json flow_report_setup_slow.json \
    "route_violations = 0\nsetup_slack_ns = -0.125\nhold_slack_ns = 0.27"
expect_figures setup_worse_at_fast flow_route_three.json flow_report_setup_fast.json \
    "route_violations = 3\nsetup_slack_ns = 1.5\nhold_slack_ns = -0.0183"

# REFUSALS
foreach {name route report pattern} {
    no_route_file {} flow_report_setup_slow.json {no report .*5_2_route\.json}
    no_report_file flow_route_clean.json {} {no report .*6_report\.json}
    route_unfinished flow_route_unfinished.json flow_report_setup_slow.json {has no detailedroute__route__drc_errors$}
    route_fraction flow_route_fraction.json flow_report_setup_slow.json {gives detailedroute__route__drc_errors as '2\.5'}
    no_fast_hold flow_route_clean.json flow_report_no_fast_hold.json {has no finish__timing__hold__ws__corner:fast}
    garbled_slack flow_route_clean.json flow_report_garbled.json {gives finish__timing__hold__ws__corner:slow as '0\.9693\.46'}
    cut_report flow_route_clean.json flow_report_cut.json {6_report\.json is not a metrics file}
    corners_disagree flow_route_clean.json flow_report_disagree.json {worst hold slack of 0\.105 and 0\.265906}
    untimed_corner flow_route_clean.json flow_report_untimed.json {times no setup path at the fast corner}
} {
    expect_refusal $name $route $report "^flow: .*$pattern"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
