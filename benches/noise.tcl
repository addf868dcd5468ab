#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

set corner [bench::corner_option $argv]
set setup [bench::setup noise $corner]
bench::prepare $setup

# BAND CHOICE
set band [bench::band_choice $setup 100e-12]
set bank [dict get $band bank_code]

# KVCO
# From the oscillating frequency 0.1 V apart at each point, inside the span, at the deck's tail
# code. A small-signal C-V would read it high where the C-V is steep. At 20 ps steps a
# frequency read 0.57% low at tt, which moves a difference of two by as much.
set tunes [bench::tune_points [dict get $setup vdd]]
dict with tunes {}
set swings [bench::tank_swings $setup $bank 23 [dict create low_a $low low_b [expr {$low + 0.1}] \
    mid_a [expr {$mid - 0.05}] mid_b [expr {$mid + 0.05}] high_a [expr {$high - 0.1}] high_b $high] kvco 20p]
set kvco [lmap point {mid low high} {
    expr {([dict get $swings f_${point}_b_ghz] - [dict get $swings f_${point}_a_ghz]) * 1e9 / 0.1}}]

# LEESON ESTIMATE AND FM TERM
# The bank bits and KVCO go in ahead of the deck's first analysis, which resets the circuit anyway.
set settings [list "let kvco = vector(3)"]
foreach value $kvco index {0 1 2} {
    lappend settings "let kvco\[$index\] = $value"
}
foreach bit [bench::bits $bank 4] index {0 1 2 3} {
    lappend settings "alterparam bank$index = $bit"
}
set text [bench::deck_text $setup benches/noise.sp]
set at [string first "\n.control\n" $text]
if {$at < 0} {
    bench::fail "benches/noise.sp has no .control block"
}
set text [string replace $text $at [expr {$at + 9}] "\n.control\n[join $settings \n]\n"]
set run [bench::ngspice $setup leeson $text]
set names {f0_ghz rpd_tank noise_factor pn_1mhz_dbc}
foreach point {mid low high} {
    lappend names kvco_${point}_mhz_v tune_noise_${point}_nv_rthz fm_${point}_dbc pn_total_${point}_dbc
}
lappend names pn_leeson_low_dbc pn_leeson_high_dbc
set result [bench::figures $run $names]
bench::report [dict merge [dict create bank_code $bank tail_code 23 band_f_ghz [dict get $band band_f_ghz]] $result]
