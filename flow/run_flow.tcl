#!/usr/bin/env tclsh
package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# REPORT READING
# The flow writes a metrics file for each step. 5_2_route.json counts the violations left by
# the detailed router's last pass. 6_report.json holds the final slack on extracted parasitics,
# both the flow's worst over all corners and each corner's from corner_slack.tcl, and the two
# must agree.
proc read_metrics {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$path is not a metrics file"
    }
    return $metrics
}

proc metric {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$path gives $key as '$value'"
    }
    return $value
}

proc read_figures {folder} {
    set route [file join $folder 5_2_route.json]
    set violations [metric [read_metrics $route] detailedroute__route__drc_errors $route]
    if {![string is integer -strict $violations] || $violations < 0} {
        error "$route gives detailedroute__route__drc_errors as '$violations'"
    }
    set figures [dict create route_violations $violations]

    set report [file join $folder 6_report.json]
    set metrics [read_metrics $report]
    foreach {name check} {setup_slack_ns setup hold_slack_ns hold} {
        set worst {}
        foreach corner {slow fast} {
            set slack [metric $metrics finish__timing__${check}__ws__corner:$corner $report]
            # OpenSTA gives 1e30 where nothing is timed.
            if {$slack >= 1e29} {
                error "$report times no $check path at the $corner corner"
            }
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
        set overall [metric $metrics finish__timing__${check}__ws $report]
        if {abs($worst - $overall) > 0.001} {
            error "$report gives a worst $check slack of $overall and $worst at its worst corner"
        }
        dict set figures $name $worst
    }
    return $figures
}

# FLOW
proc config_text {root work} {
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set settings [list \
        DESIGN_NAME joilc_trim \
        PLATFORM sky130hd \
        VERILOG_FILES [file join $root rtl joilc_trim.sv] \
        SDC_FILE [file join $root flow joilc_trim.sdc] \
        WORK_HOME $work \
        CORNERS {slow fast} \
        SLOW_LIB_FILES [file join $liberty sky130_fd_sc_hd__ss_100C_1v60.lib] \
        FAST_LIB_FILES [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib] \
        DIE_AREA {0 0 60 60} \
        CORE_AREA {5 5 55 55} \
        HOLD_SLACK_MARGIN 0.1 \
        POST_FINAL_REPORT_TCL [file join $root flow corner_slack.tcl] \
        NUM_CORES 2 \
        OR_SEED 7]
    set lines {}
    foreach {name value} $settings {
        lappend lines "export $name = $value"
    }
    return [join $lines \n]\n
}

proc run_flow {root folder} {
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME holds no OpenROAD-flow-scripts"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    # The flow's make rules do not depend on the SDC or the configuration, so each run starts empty.
    set work [file join $folder orfs]
    file delete -force $work
    file mkdir $work
    set config [file join $folder config.mk]
    set channel [open $config w]
    puts -nonewline $channel [config_text $root $work]
    close $channel
    # The flow's output goes to a log, since signoff reads every "name = number" line on stdout.
    set log [file join $folder flow.log]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config finish >& $log}]} {
        error "the flow failed, see $log"
    }
    return [file join $work logs sky130hd joilc_trim base]
}

# MAIN
if {[llength $argv] == 2 && [lindex $argv 0] eq "--reports"} {
    set reports [lindex $argv 1]
} elseif {[llength $argv] == 0} {
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    if {[catch {run_flow $root $folder} reports]} {
        fail $reports
    }
} else {
    fail "usage: run_flow.tcl \[--reports FOLDER\]"
}

if {[catch {read_figures $reports} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts "$name = $value"
}
