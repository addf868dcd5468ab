#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] modellib.tcl]

set corner [bench::corner_option $argv]
set setup [bench::setup model $corner]
bench::prepare $setup
set dir [dict get $setup dir]
set vdd [dict get $setup vdd]
set started [clock milliseconds]

set timing [bench::search_timing]
dict with timing {}

# BAND CHOICE
set band [bench::band_choice $setup $tick]
set bank [dict get $band bank_code]

# TRANSISTOR SEARCH
# Only amplitudes and codes are measured, so a search that ends on a dead tank still reports.
set lines [bench::search_lines $setup $band]
lappend lines ".control" "tran 5p ${stop}n 0 $step" "let vd = v(outp) - v(outn)" \
    "meas tran high max vd from=[expr {$stop - $window}]n to=${stop}n" \
    "meas tran low min vd from=[expr {$stop - $window}]n to=${stop}n" \
    "let vpp = high - low" {echo "vpp = $&vpp"}
set first_strobe [expr {$first_edge + $high - 0.3}]
lappend lines "meas tran first_high max vd from=[expr {$first_strobe - 20}]n to=${first_strobe}n" \
    "meas tran first_low min vd from=[expr {$first_strobe - 20}]n to=${first_strobe}n" \
    "let vpp_code16 = first_high - first_low" {echo "vpp_code16 = $&vpp_code16"}
foreach index {0 1 2 3 4} {
    lappend lines "meas tran final_bit$index find v(code_out$index) at=[expr {$stop - 1}]n" \
        "echo \"final_bit$index = \$&final_bit$index\""
}
lappend lines "meas tran done_level find v(done) at=[expr {$stop - 1}]n" \
    {echo "done_level = $&done_level"} ".endc" ".end"
set search [bench::ngspice $setup search [join $lines \n]]
set transistors [bench::figures $search {vpp vpp_code16 final_bit0 final_bit1 final_bit2 final_bit3 final_bit4 done_level}]
set code [bench::search_code $vdd [dict get $transistors done_level] \
    [lmap index {0 1 2 3 4} {dict get $transistors final_bit$index}]]

# BLOCK BENCHES
set pair [model::pair $setup]
set port [model::port $setup $bank [dict get $pair codes]]
set detector [model::detector $setup [expr {[dict get $band band_f_ghz] * 1e9}]]
set varactor [model::varactor $setup [expr {[dict get $band band_f_ghz] * 1e9}]]

# TRANSISTOR KVCO
# From the oscillating frequency one varactor point either side of the trim point, at tail
# code 23, which starts at every corner. The searched code would leave no frequency to read
# where a fault stops the search on a dead tank.
set kvco_code 23
set tunes [model::varactor_points $vdd]
set kvco_low [lindex $tunes 3]
set kvco_high [lindex $tunes 5]
# At 20 ps steps a frequency read 0.57% low at tt, which moves a difference of two by as much.
set swings [bench::tank_swings $setup $bank $kvco_code [dict create below $kvco_low above $kvco_high] kvco 20p]
set transistor_kvco [expr {([dict get $swings f_above_ghz] - [dict get $swings f_below_ghz]) * 1e3
    / ($kvco_high - $kvco_low)}]

# MODEL SEARCH
set temperature [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) :
    [dict get [bench::corner_table] $corner temp]}]
set parameters [file join $dir model.parameters]
model::write_parameters $parameters $temperature $detector [dict get $pair codes] [dict get $port codes] $varactor
set image [model::compile $setup model_search]
set output [model::simulate $image [list +parameters=$parameters +law_code=$code \
    +kvco_code=$kvco_code +kvco_low=$kvco_low +kvco_high=$kvco_high +fit_vtune=[dict get $varactor fit_vtune]]]
set channel [open [file join $dir model_search.log] w]
puts $channel $output
close $channel
set model [bench::figures [dict create log [file join $dir model_search.log] text $output] \
    {code vpp m startup_ns threshold_vpp vpp_code16 m_code16 law_vpp law_m f_ghz kvco_mhz_v}]

# REPORT
set transistor_vpp [dict get $transistors vpp]
if {!($transistor_vpp > 0)} {
    bench::fail "the transistor search measured no swing"
}
if {!($transistor_kvco > 0)} {
    bench::fail "the transistors' frequency does not rise with VTUNE (KVCO $transistor_kvco MHz/V)"
}
bench::report [dict create \
    kvco_error_pct [expr {100.0 * abs([dict get $model kvco_mhz_v] - $transistor_kvco) / $transistor_kvco}] \
    model_kvco_mhz_v [dict get $model kvco_mhz_v] transistor_kvco_mhz_v $transistor_kvco \
    model_f_ghz [dict get $model f_ghz] \
    amp_error_pct [expr {100.0 * abs([dict get $model vpp] - $transistor_vpp) / $transistor_vpp}] \
    law_error_pct [expr {100.0 * abs([dict get $model law_vpp] - $transistor_vpp) / $transistor_vpp}] \
    bank_code $bank \
    transistor_code $code transistor_vpp $transistor_vpp \
    model_code [dict get $model code] model_vpp [dict get $model vpp] \
    model_m [dict get $model m] model_startup_ns [dict get $model startup_ns] \
    model_threshold_vpp [dict get $model threshold_vpp] \
    model_vpp_at_transistor_code [dict get $model law_vpp] model_m_at_transistor_code [dict get $model law_m] \
    transistor_vpp_code16 [dict get $transistors vpp_code16] model_vpp_code16 [dict get $model vpp_code16] \
    model_m_code16 [dict get $model m_code16] \
    detector_gain [dict get $detector gain] detector_offset_mv [expr {1e3 * [dict get $detector offset]}] \
    comparator_offset_mv [expr {1e3 * [dict get $detector comparator_offset]}] \
    search_cpu_s [dict get $search seconds] pair_cpu_s [dict get $pair seconds] \
    port_cpu_s [dict get $port seconds] detector_cpu_s [dict get $detector seconds] \
    varactor_cpu_s [dict get $varactor seconds] kvco_cpu_s [dict get $swings seconds] \
    wall_s [expr {([clock milliseconds] - $started) / 1000.0}]]
