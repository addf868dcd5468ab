#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

set corner [bench::corner_option $argv]
set setup [bench::setup noise $corner]
bench::prepare $setup

# BAND CHOICE
set band [bench::band_choice $setup 100e-12]
set bank [dict get $band bank_code]

# LEESON ESTIMATE
# The bank bits go in ahead of the deck's first analysis, which resets the circuit anyway.
set settings {}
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
set result [bench::figures $run {f0_ghz rpd_tank noise_factor pn_1mhz_dbc}]
bench::report [dict merge [dict create bank_code $bank tail_code 23 band_f_ghz [dict get $band band_f_ghz]] $result]
