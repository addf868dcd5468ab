#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] benches modellib.tcl]

set corner [bench::corner_option $argv]
set setup [bench::setup pll_records $corner]
bench::prepare $setup
set dir [dict get $setup dir]
set root [dict get $setup root]
set vdd [dict get $setup vdd]
set started [clock milliseconds]
set code 23
file mkdir [file join $root build pll]

proc write_record {path comment names rows} {
    set channel [open $path w]
    puts $channel "# $comment"
    puts $channel [join $names " "]
    puts $channel [join $rows \n]
    close $channel
}

# FREQUENCY AGAINST VTUNE
# Every band at the model's nine VTUNE points, from the oscillating frequency at tail code 23.
set points [dict create]
foreach tune [model::varactor_points $vdd] index {0 1 2 3 4 5 6 7 8} {
    dict set points point$index $tune
}
set rows {}
for {set bank 0} {$bank < 16} {incr bank} {
    set swings [bench::tank_swings $setup $bank $code $points bank_$bank]
    dict for {point tune} $points {
        lappend rows [format "%d %.4f %.6f %.5f" $bank $tune [dict get $swings f_${point}_ghz] \
            [dict get $swings vpp_$point]]
    }
    puts [format "pll records: %s bank code %2d, %.4f to %.4f GHz" $corner $bank \
        [dict get $swings f_point0_ghz] [dict get $swings f_point8_ghz]]
}
write_record [file join $root build pll tune_$corner.txt] \
    "$corner, oscillating frequency at tail code $code, extracted core" {bank vtune f_ghz vpp} $rows

# DRIFT AND PUSHING
# In the band that the production sequence chooses at tt, with VTUNE held at VDD / 2 of the
# nominal supply, from -40 to 85 C and from 1.62 to 1.98 V.
if {$corner eq "tt"} {
    set band [bench::band_choice $setup [dict get [bench::search_timing] tick]]
    set bank [dict get $band bank_code]
    set tune [expr {$bench::trimPoint * $vdd}]
    set settings [dict create]
    foreach temperature {-40 -15 10 27 50 85} {
        dict set settings t[expr {$temperature + 40}] [list "alterparam vtune = $tune" "reset" \
            "option temp = $temperature"]
    }
    set drift [bench::tank_swings_with $setup $bank $code $settings drift]
    set rows [lmap temperature {-40 -15 10 27 50 85} {
        format "%d %.6f %.5f" $temperature [dict get $drift f_t[expr {$temperature + 40}]_ghz] \
            [dict get $drift vpp_t[expr {$temperature + 40}]]}]
    write_record [file join $root build pll drift_tt.txt] \
        "tt, bank code $bank, tail code $code, VTUNE $tune V, extracted core" {temp_c f_ghz vpp} $rows

    set settings [dict create]
    foreach supply {1.62 1.71 1.80 1.89 1.98} {
        dict set settings v[string map {. _} $supply] [list "alterparam vdd = $supply" \
            "alterparam vtune = $tune" "reset"]
    }
    set pushing [bench::tank_swings_with $setup $bank $code $settings pushing]
    set rows [lmap supply {1.62 1.71 1.80 1.89 1.98} {
        set key v[string map {. _} $supply]
        format "%.2f %.6f %.5f" $supply [dict get $pushing f_${key}_ghz] [dict get $pushing vpp_$key]}]
    write_record [file join $root build pll pushing_tt.txt] \
        "tt, bank code $bank, tail code $code, VTUNE $tune V, extracted core" {vdd f_ghz vpp} $rows
}
puts [format "pll records: %s written in build/pll, %.0f s" $corner \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
