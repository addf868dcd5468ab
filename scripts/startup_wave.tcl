#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] benches benchlib.tcl]

if {[llength $argv] > 0} {
    bench::fail "startup_wave.tcl takes no options"
}
set setup [bench::setup startup_wave tt]
bench::prepare $setup
set root [dict get $setup root]
set plots [file join $root build plots]
file mkdir $plots
set wave [file join $plots startup_wave.data]
set summary [file join $plots startup_wave.txt]
file delete $wave $summary

# CODES AND TIMING IN NS
# The trim bench settles on these codes at tt.
set tail 23
set bank 6
set enable 2.0
set stop [expr {$enable + 40.0}]
set window 5.0
set tick 100e-12

# DECK
set lines [list "joilc start-up wave" \
    [bench::includes $setup [bench::macro_files]]]
lappend lines "vdd vdd 0 {vdd}" "iref vdd iref 50u" [bench::loop_filter] "vref vref 0 {vdd + $bench::vrefOffset}"
foreach level [bench::bits $bank 4] index {0 1 2 3} {
    lappend lines [bench::level_pin bank$index bank$index $level]
}
lappend lines [bench::pin en en [list 0 0 $enable 1]]
foreach level [bench::bits $tail 5] index {0 1 2 3 4} {
    lappend lines [bench::level_pin code$index code$index $level]
}
lappend lines "vclock clk 0 0" [bench::macro] "iprobe tankp tankn dc 0 ac 1"
lappend lines "* The 1 mV start is a charge of C_d times 1 mV at the enable edge, with no inductor current."
lappend lines "istart tankn tankp pulse(0 210u ${enable}n 1p 1p 10p 1)"
lappend lines "* The noise steps start 7.3 ps late, because a step that falls on a source breakpoint stops the run."
lappend lines ".param isigma = 0" "vunit unit 0 dc 0 trrandom(2 $tick 7.3p 1 0)" \
    "bnoise tankn tankp i = {isigma} * v(unit)"

# TANK NOISE AND TRANSIENT
# The operating point precedes the enable edge, so the noise analysis sees the tank with the
# tail off, as the band choice does. The source holds each value for one tick, so its density
# at f0 is 2 sigma^2 tick sinc^2(pi f0 tick).
lappend lines ".control" "noise v(tankp,tankn) iprobe lin 1 2.44e9 2.44e9" \
    "let current = inoise_spectrum" "let hold = pi * 2.44e9 * $tick" \
    "let sigma = current / sqrt(2 * $tick) / (sin(hold) / hold)" \
    {echo "noise_sigma = $&sigma"} "alterparam isigma = \$&sigma" "reset" "destroy all" \
    "save v(outp) v(outn)" "tran 5p ${stop}n 0 10p" \
    "let vd = v(outp) - v(outn)" "let vabs = abs(vd)" \
    "meas tran high max vd from=[expr {$stop - $window}]n to=${stop}n" \
    "meas tran low min vd from=[expr {$stop - $window}]n to=${stop}n" \
    "let vpp_final = high - low" "let half_90 = 0.45 * vpp_final" "let t90 = 0" \
    "meas tran t90 when vabs=\$&half_90 rise=1 from=${enable}n" \
    "let t90_ns = t90 * 1e9 - $enable" \
    {echo "vpp_final = $&vpp_final"} {echo "t90_ns = $&t90_ns"} \
    "wrdata $wave vd" ".endc" ".end"
set run [bench::ngspice $setup startup [join $lines \n]]
set figures [bench::figures $run {noise_sigma vpp_final t90_ns}]
if {[dict get $figures vpp_final] < 0.5} {
    bench::fail "the tank ends at [dict get $figures vpp_final] Vpp, it did not start"
}
if {!([dict get $figures t90_ns] > 0)} {
    bench::fail "the swing never reached 90% of its final amplitude, see [dict get $run log]"
}

# waveform check
bench::read_wrdata $wave 1

# SUMMARY
set channel [open $summary w]
puts $channel "# extracted core, standalone transistor run, corner tt"
foreach {name value} [list corner tt tail_code $tail bank_code $bank enable_ns $enable \
        noise_sigma [dict get $figures noise_sigma] vpp_final [dict get $figures vpp_final] \
        t90_ns [dict get $figures t90_ns] cpu_s [dict get $run seconds]] {
    puts $channel "$name = $value"
}
close $channel
puts "startup_wave: [dict get $run log] wrote $wave"
bench::report [dict merge $figures [dict create cpu_s [dict get $run seconds]]]
