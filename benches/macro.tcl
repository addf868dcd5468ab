#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

set corner [bench::corner_option $argv]
set setup [bench::setup macro $corner]
bench::prepare $setup
set dir [dict get $setup dir]
set started [clock milliseconds]

# PRODUCTION SEQUENCE IN NS
# The tester releases RST_N at the first falling edge, raises EN with CODE_IN at 11000,
# raises TRIM at the first falling edge 100 ns after EN, programs the result once DONE
# is seen, and holds EN low for 60 ns before the power-up that is measured.
set period 200.0
set high 100.0
set enable 290.0
set settle 100.0
set enable_low 60.0
set window 20.0
set stop 1810.0
set tick 100e-12
set vref_offset $bench::vrefOffset

# BAND CHOICE
puts "macro: band choice at tail code 11000"
flush stdout
set band [bench::band_choice $setup $tick]
set bank [dict get $band bank_code]

# TESTER
# vlnggen passes -G settings to Verilator and names its library after the .v source.
set source [file join $dir tester.v]
file delete $source [file join $dir tester.so]
file link -symbolic $source [file join [dict get $setup root] benches tester.sv]
set settings [list -GPERIOD=$period -GHIGH=$high -GEN_TIME=$enable -GSETTLE=$settle \
    -GEN_LOW=$enable_low -GRESET_CYCLES=1 -GBANK=$bank]
set build_log [file join $dir tester_build.log]
if {[catch {exec sh -c "cd '$dir' && ngspice -- vlnggen --timing $settings tester.v > '$build_log' 2>&1 < /dev/null"} message]} {
    bench::fail "the tester did not build: $message"
}
if {![file exists [file join $dir tester.so]]} {
    bench::fail "the tester did not build, see $build_log"
}

# SEQUENCE
puts [format "macro: production sequence at bank code %d (%.0f s)" $bank \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
flush stdout
set lines [list "joilc production sequence" \
    [bench::includes $setup {spice/leads.spice spice/ind_2n.spice spice/joilc.spice
        spice/joilc_logic.spice spice/tester.spice benches/lo_load.spice}]]
lappend lines "vdd vdd 0 {vdd}" "iref vdd iref 50u" [bench::loop_filter] "vref vref 0 {vdd + $vref_offset}"
lappend lines {xjoilc outp outn en bank0 bank1 bank2 bank3 iref vref vtune clk rst_n trim
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_out0 code_out1 code_out2 code_out3 code_out4
+ done vdd 0 joilc
xtester done code_out0 code_out1 code_out2 code_out3 code_out4 clk rst_n trim en
+ code_in0 code_in1 code_in2 code_in3 code_in4 bank0 bank1 bank2 bank3 timeout vdd 0 joilc_tester
xloadp outp 0 lo_load
xloadn outn 0 lo_load}
lappend lines "* The start charge and the noise source sit at the drawn cell's tank ports, which ngspice"
lappend lines "* names xjoilc.tankp and xjoilc.tankn inside the top level."
lappend lines "* Each rising EN edge puts a charge of C_d times 1 mV on the tank, with no inductor current."
lappend lines "bstart xjoilc.tankn xjoilc.tankp i = 2.1e-15 / {vdd} * max(ddt(v(en)), 0)"
lappend lines "* The noise steps start 7.3 ps late, because a step that falls on a source breakpoint stops the run."
lappend lines "vunit unit 0 dc 0 trrandom(2 $tick 7.3p 1 0)"
lappend lines "bnoise xjoilc.tankn xjoilc.tankp i = [dict get $band noise_sigma] * v(unit)"
# The tail current is read in the two inductor halves, whose sum carries the pair's current
# and no swing, because the pair's devices lose their names once the pair is extracted.
set tail "@r.xjoilc.xind.rp\[i\] @r.xjoilc.xind.rn\[i\]"
lappend lines ".save v(outp) v(outn) v(en) v(done) v(timeout) i(vdd) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) $tail"
lappend lines ".control" "tran 5p ${stop}n 0 10p" \
    "let vd = v(outp) - v(outn)" "let vabs = abs(vd)" \
    "let itail = -(@r.xjoilc.xind.rp\[i\] + @r.xjoilc.xind.rn\[i\])" \
    "let idd = -i(vdd)" \
    "meas tran enable_low when v(en)=\$&vdd/2 fall=1" \
    "meas tran power_up when v(en)=\$&vdd/2 rise=2" \
    "meas tran start_swing max vabs from=power_up+100p to=power_up+250p" \
    "meas tran swing_1ns max vabs from=power_up+600p to=power_up+1n" \
    "meas tran high max vd from=[expr {$stop - $window}]n to=${stop}n" \
    "meas tran low min vd from=[expr {$stop - $window}]n to=${stop}n" \
    "meas tran t1 when vd=0 rise=1 from=[expr {$stop - $window}]n" \
    "meas tran t21 when vd=0 rise=21 from=[expr {$stop - $window}]n" \
    "meas tran idd_avg avg idd from=[expr {$stop - $window}]n to=${stop}n" \
    "meas tran tail_final avg itail from=[expr {$stop - $window}]n to=${stop}n" \
    "let vpp_diff = high - low" \
    "let tail_time = 0" "let t90 = 0" \
    "let tail_90 = 0.9 * tail_final" \
    "meas tran tail_time when itail=\$&tail_90 rise=1 from=power_up" \
    "let half_90 = 0.45 * vpp_diff" \
    "meas tran t90 when vabs=\$&half_90 rise=1 from=power_up" \
    "let t90_ns = (t90 - power_up) * 1e9" \
    "let tail_ns = (tail_time - power_up) * 1e9" \
    "let enable_low_ns = (power_up - enable_low) * 1e9" \
    "let f_ghz = 20 / (t21 - t1) / 1e9" \
    "let idd_ma = idd_avg * 1e3" \
    "let tail_ma = tail_final * 1e3" \
    "let start_mv = start_swing * 1000" "let swing_1ns_mv = swing_1ns * 1000"
foreach name {vpp_diff f_ghz idd_ma tail_ma t90_ns tail_ns enable_low_ns start_mv swing_1ns_mv} {
    lappend lines "echo \"$name = \$&$name\""
}
foreach index {0 1 2 3 4} {
    lappend lines "meas tran code_out$index find v(code_out$index) at=[expr {$stop - 1}]n" \
        "echo \"code_out$index = \$&code_out$index\""
}
lappend lines "meas tran timeout_level find v(timeout) at=[expr {$stop - 1}]n" \
    {echo "timeout_level = $&timeout_level"} ".endc" ".end"
# vdd is a deck parameter, so the control block reads it from the supply node.
set text [string map [list "\$&vdd/2" [expr {[dict get $setup vdd] / 2.0}]] [join $lines \n]]
set run [bench::ngspice $setup sequence $text {^tester: }]
set names {vpp_diff f_ghz idd_ma tail_ma t90_ns tail_ns enable_low_ns start_mv swing_1ns_mv timeout_level}
set result [bench::figures $run [concat $names {code_out0 code_out1 code_out2 code_out3 code_out4}]]
set vdd [dict get $setup vdd]
if {[dict get $result timeout_level] > $vdd / 2} {
    bench::fail "the tester saw no DONE"
}
set code 0
foreach index {0 1 2 3 4} {
    if {[dict get $result code_out$index] > $vdd / 2} {
        incr code [expr {1 << $index}]
    }
}

# REPORT
# t90 stands only where the tank ends at 0.5 Vpp or more, so a tank that never starts fails its row.
set figures [dict create bank_code $bank tail_code $code band_f_ghz [dict get $band band_f_ghz]]
foreach name {vpp_diff f_ghz idd_ma tail_ma tail_ns enable_low_ns start_mv swing_1ns_mv} {
    dict set figures $name [dict get $result $name]
}
if {[dict get $result vpp_diff] >= 0.5} {
    dict set figures t90_ns [dict get $result t90_ns]
} else {
    puts "t90_ns is not printed: the tank ends at [dict get $result vpp_diff] Vpp"
}
dict set figures sequence_cpu_s [dict get $run seconds]
dict set figures wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
bench::report $figures
