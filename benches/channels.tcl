#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

set corner [bench::corner_option $argv]
set setup [bench::setup channels $corner]
bench::prepare $setup
set vdd [dict get $setup vdd]
set started [clock milliseconds]

set timing [bench::search_timing]
dict with timing {}

# PER-BAND TRIM
# The production sequence at the edge channels: the band of each channel with VTUNE at the
# trim point, the search in that band, then the tank at both ends of VTUNE at the code found.
foreach channel {2.40 2.48} {
    set name [expr {round($channel * 1000)}]
    puts "channels: $channel GHz"
    flush stdout
    set band [bench::band_choice $setup $tick $channel]
    set bank [dict get $band bank_code]

    set lines [bench::search_lines $setup $band]
    lappend lines ".control" "tran 5p ${decided}n 0 $step"
    foreach index {0 1 2 3 4} {
        lappend lines "meas tran code_out$index find v(code_out$index) at=[expr {$decided - 1}]n" \
            "echo \"code_out$index = \$&code_out$index\""
    }
    lappend lines "meas tran done_level find v(done) at=[expr {$decided - 1}]n" \
        {echo "done_level = $&done_level"} ".endc" ".end"
    set search [bench::ngspice $setup search_$name [join $lines \n]]
    set result [bench::figures $search {code_out0 code_out1 code_out2 code_out3 code_out4 done_level}]
    set code [bench::search_code $vdd [dict get $result done_level] \
        [lmap index {0 1 2 3 4} {dict get $result code_out$index}]]

    set points [bench::tank_at_points $setup $bank $code ${name}_]
    set tank [dict get $points tank]
    set ends [bench::vtune_ends $setup $bank $code ${name}_]

    # The rows amplitude_vtune_channels and margin_vtune_channels judge each end of each band.
    foreach point {low high} {
        bench::report [dict create vpp_vtune [dict get $ends vpp_$point] m_vtune [dict get $tank $point m]]
    }
    # The channel's place in the band's fine range, 0 at VTUNE = 0.3 V and 1 at VDD - 0.3 V.
    set low [dict get $ends f_low_ghz]
    set high [dict get $ends f_high_ghz]
    bench::report [dict create bank_code_$name $bank band_f_ghz_$name [dict get $band band_f_ghz] \
        tail_code_$name $code vpp_diff_$name [dict get $ends vpp_mid] \
        vpp_low_$name [dict get $ends vpp_low] vpp_high_$name [dict get $ends vpp_high] \
        m_low_$name [dict get $tank low m] m_high_$name [dict get $tank high m] \
        f_low_ghz_$name $low f_high_ghz_$name $high \
        channel_position_$name [expr {($channel - $low) / ($high - $low)}] \
        tail_headroom_$name [expr {31 - $code}]]
}
bench::report [dict create wall_s [expr {([clock milliseconds] - $started) / 1000.0}]]
