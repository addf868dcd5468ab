#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

set corner [bench::corner_option $argv]
set setup [bench::setup trim $corner]
bench::prepare $setup
set started [clock milliseconds]

set timing [bench::search_timing]
dict with timing {}
set vref_offset $bench::vrefOffset

# BAND CHOICE
set band [bench::band_choice $setup $tick]
set bank [dict get $band bank_code]

# SEARCH
set lines [bench::search_lines $setup $band]
# The search runs until DONE. The trimmed swing is read at power-up with the code programmed.
lappend lines ".control" "tran 5p ${decided}n 0 $step" \
    "let vd = v(outp) - v(outn)" "let vabs = abs(vd)" \
    "meas tran start_swing max vabs from=[expr {$enable + 0.02}]n to=[expr {$enable + 0.15}]n" \
    "meas tran swing_1ns max vabs from=[expr {$enable + 0.6}]n to=[expr {$enable + 1.0}]n" \
    "let start_mv = start_swing * 1000" "let swing_1ns_mv = swing_1ns * 1000"
foreach name {start_mv swing_1ns_mv} {
    lappend lines "echo \"$name = \$&$name\""
}
# BALANCE AT EACH STROBE
# DET minus REF just before each falling CLK edge, with the trial code and the swing of the
# 20 ns before it, so the amplitude at which the comparator balances in the whole macro can be read.
# These come before the final codes, whose measures take the names of the code nodes.
lappend lines "let balance = v(xjoilc.xcore.det) - v(xjoilc.xcore.ref)"
for {set k 0} {$k < 5} {incr k} {
    set strobe [expr {$first_edge + $k * $bit + $high - 0.3}]
    lappend lines "meas tran strobe${k}_balance find balance at=${strobe}n" \
        "meas tran strobe${k}_high max vd from=[expr {$strobe - 20}]n to=${strobe}n" \
        "meas tran strobe${k}_low min vd from=[expr {$strobe - 20}]n to=${strobe}n" \
        "let strobe${k}_vpp = strobe${k}_high - strobe${k}_low" \
        "echo \"strobe${k}_balance = \$&strobe${k}_balance\"" \
        "echo \"strobe${k}_vpp = \$&strobe${k}_vpp\""
    foreach index {0 1 2 3 4} {
        lappend lines "meas tran strobe${k}_bit$index find v(code_out$index) at=${strobe}n" \
            "echo \"strobe${k}_bit$index = \$&strobe${k}_bit$index\""
    }
}
foreach index {0 1 2 3 4} {
    lappend lines "meas tran code_out$index find v(code_out$index) at=[expr {$decided - 1}]n" \
        "echo \"code_out$index = \$&code_out$index\""
}

lappend lines "meas tran done_level find v(done) at=[expr {$decided - 1}]n" \
    {echo "done_level = $&done_level"} ".endc" ".end"
set search [bench::ngspice $setup search [join $lines \n]]
set result [bench::figures $search {start_mv swing_1ns_mv code_out0 code_out1 code_out2 code_out3 code_out4 done_level}]
set vdd [dict get $setup vdd]

# THRESHOLD IN THE MACRO
# The threshold is read between the two trials of nearest swing whose balances have opposite signs.
set trials {}
for {set k 0} {$k < 5} {incr k} {
    set names [list strobe${k}_balance strobe${k}_vpp]
    foreach index {0 1 2 3 4} {
        lappend names strobe${k}_bit$index
    }
    set strobe [bench::figures $search $names]
    set trial 0
    foreach index {0 1 2 3 4} {
        if {[dict get $strobe strobe${k}_bit$index] > $vdd / 2} {
            incr trial [expr {1 << $index}]
        }
    }
    lappend trials [list [dict get $strobe strobe${k}_vpp] [dict get $strobe strobe${k}_balance] $trial]
    puts [format "trim: strobe %d at tail code %d, %.4f Vpp, DET - REF %.2f mV" $k $trial \
        [dict get $strobe strobe${k}_vpp] [expr {1e3 * [dict get $strobe strobe${k}_balance]}]]
}
set threshold ""
set trials [lsort -real -index 0 $trials]
for {set k 1} {$k < [llength $trials]} {incr k} {
    lassign [lindex $trials [expr {$k - 1}]] low_vpp low_balance
    lassign [lindex $trials $k] high_vpp high_balance
    if {$low_balance < 0 && $high_balance >= 0 && $high_vpp > $low_vpp} {
        set threshold [expr {$low_vpp - $low_balance * ($high_vpp - $low_vpp) / ($high_balance - $low_balance)}]
        set balance_gain [expr {($high_balance - $low_balance) / ($high_vpp - $low_vpp)}]
    }
}
set code [bench::search_code $vdd [dict get $result done_level] \
    [lmap index {0 1 2 3 4} {dict get $result code_out$index}]]

# PAIR I-V AND PORT ADMITTANCE
# At one ss_cold seed the pair's threshold voltages agreed within 1 uV between the search and these decks.
set points [bench::tank_at_points $setup $bank $code ""]
set tank [dict get $points tank]

# VTUNE ENDS
# The ends run at 20 ps steps, since only their swings are read here.
set ends [bench::vtune_ends $setup $bank $code "" 20p]

# REPORT
if {$threshold eq ""} {
    puts "trim: threshold_vpp is not printed, no two trials balance on opposite sides"
} else {
    bench::report [dict create threshold_vpp $threshold balance_gain $balance_gain]
}
bench::report [dict create bank_code $bank tail_code $code vpp_diff [dict get $ends vpp_mid] \
    band_f_ghz [dict get $band band_f_ghz] start_mv [dict get $result start_mv] \
    swing_1ns_mv [dict get $result swing_1ns_mv] m [dict get $tank mid m] \
    g0_ma_v [expr {[dict get $tank mid g0] * 1e3}] q [dict get $tank mid q] rpd [dict get $tank mid rpd] \
    rl [dict get $tank mid rl]]

# The rows amplitude_vtune and margin_vtune judge each end, printed under one name.
foreach point {low high} {
    bench::report [dict create vpp_vtune [dict get $ends vpp_$point] m_vtune [dict get $tank $point m]]
}
dict for {point figures} $tank {
    bench::report [dict create m_$point [dict get $figures m] q_$point [dict get $figures q] \
        rpd_$point [dict get $figures rpd]]
}
bench::report [dict remove $ends seconds f_low_ghz f_mid_ghz f_high_ghz]

# The swing at the cell's tank ports over the swing at the pins, against the leads' formula.
set swing_ratio [expr {[dict get $ends vpp_tank_mid] / [dict get $ends vpp_mid]}]
set lead_ratio [bench::lead_ratio $setup [dict get $band band_f_ghz]]
bench::report [dict create swing_ratio $swing_ratio lead_ratio $lead_ratio \
    lead_ratio_error_pct [expr {100.0 * ($swing_ratio / $lead_ratio - 1.0)}]]
bench::report [dict create tail_headroom [expr {31 - $code}] band_cpu_s [dict get $band seconds] \
    search_cpu_s [dict get $search seconds] \
    iv_ac_cpu_s [dict get $points seconds] ends_cpu_s [dict get $ends seconds] \
    wall_s [expr {([clock milliseconds] - $started) / 1000.0}]]
