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
lappend lines ".control" "tran 5p ${stop}n 0 $step" \
    "let vd = v(outp) - v(outn)" "let vabs = abs(vd)" \
    "meas tran start_swing max vabs from=[expr {$enable + 0.02}]n to=[expr {$enable + 0.15}]n" \
    "meas tran swing_1ns max vabs from=[expr {$enable + 0.6}]n to=[expr {$enable + 1.0}]n" \
    "meas tran high max vd from=[expr {$stop - $window}]n to=${stop}n" \
    "meas tran low min vd from=[expr {$stop - $window}]n to=${stop}n" \
    "let vpp_diff = high - low" \
    "let start_mv = start_swing * 1000" "let swing_1ns_mv = swing_1ns * 1000"
foreach name {vpp_diff start_mv swing_1ns_mv} {
    lappend lines "echo \"$name = \$&$name\""
}
# BALANCE AT EACH STROBE
# DET minus REF just before each falling CLK edge, with the trial code and the swing of the
# 20 ns before it, so the amplitude at which the comparator balances in the whole macro can be read.
# These come before the final codes, whose measures take the names of the code nodes.
lappend lines "let balance = v(xjoilc.det) - v(xjoilc.ref)"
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
    lappend lines "meas tran code_out$index find v(code_out$index) at=[expr {$stop - 1}]n" \
        "echo \"code_out$index = \$&code_out$index\""
}

lappend lines "meas tran done_level find v(done) at=[expr {$stop - 1}]n" \
    {echo "done_level = $&done_level"} ".endc" ".end"
set search [bench::ngspice $setup search [join $lines \n]]
set result [bench::figures $search {vpp_diff start_mv swing_1ns_mv code_out0 code_out1 code_out2 code_out3 code_out4 done_level}]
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
# The core is the first instance of every deck, so its mismatch draw is the one of the search.
# At one ss_cold seed the pair's threshold voltages agreed within 1 uV between the two decks.
set switches [bench::bits $code 5]
set common [list [bench::includes $setup {spice/core.spice spice/ind_2n.spice benches/lo_load.spice}] \
    "vdd vdd 0 {vdd}" "iref vdd iref 50u"]
foreach level [bench::bits $bank 4] index {0 1 2 3} {
    lappend common "vb$index b$index 0 [expr {$level ? {{vdd}} : 0}]"
}
foreach level $switches index {0 1 2 3 4} {
    lappend common "vsw$index sw$index 0 [expr {$level ? {{vdd}} : 0}]"
}
set core "xcore outp outn b0 b1 b2 b3 iref sw0 sw1 sw2 sw3 sw4 vdd 0 joilc_core"

set lines [list "joilc pair I-V" $core {*}$common]
lappend lines "vdiff d 0 dc 0" "ep outp vdd d 0 0.5" "en vdd outn d 0 0.5" \
    ".control" "dc vdiff -0.3 0.3 0.002" \
    "let id = -(ep#branch + en#branch) / 2" "wrdata [file join [dict get $setup dir] iv.data] id" \
    ".endc" ".end"
set iv [bench::ngspice $setup iv [join $lines \n]]

set lines [list "joilc port admittance" $core {*}$common]
lappend lines "venable enable 0 {vdd}" "vref vref 0 {vdd + $vref_offset}" \
    "xind outp outn vdd ind_2n" \
    "xdetector outp outn vref iref enable det ref vdd 0 detector" \
    "xloadp outp 0 lo_load" "xloadn outn 0 lo_load" \
    "iprobe outn outp dc 0 ac 1" \
    ".control" "ac lin 281 1.6e9 3.4e9" \
    "let y = 1 / (v(outp) - v(outn))" "let yre = real(y)" "let yim = imag(y)" \
    "wrdata [file join [dict get $setup dir] ac.data] yre yim" ".endc" ".end"
set ac [bench::ngspice $setup ac [join $lines \n]]

set dir [dict get $setup dir]
bench::write_sweep [file join $dir iv.txt] "pair I-V at tail code $code, bank code $bank" {vd id} \
    [bench::read_wrdata [file join $dir iv.data] 1]
bench::write_sweep [file join $dir ac.txt] "port admittance at tail code $code, bank code $bank" \
    {frequency yre yim} [lmap row [bench::read_wrdata [file join $dir ac.data] 2] {
        list [lindex $row 0] [lindex $row 1] [lindex $row 2]}]
set tank [bench::extract $setup [list --iv [file join $dir iv.txt] --ac [file join $dir ac.txt] --add-back]]

# REPORT
if {$threshold eq ""} {
    puts "trim: threshold_vpp is not printed, no two trials balance on opposite sides"
} else {
    bench::report [dict create threshold_vpp $threshold balance_gain $balance_gain]
}
bench::report [dict create bank_code $bank tail_code $code vpp_diff [dict get $result vpp_diff] \
    band_f_ghz [dict get $band band_f_ghz] start_mv [dict get $result start_mv] \
    swing_1ns_mv [dict get $result swing_1ns_mv] m [dict get $tank m] \
    g0_ma_v [expr {[dict get $tank g0] * 1e3}] q [dict get $tank q] rpd [dict get $tank rpd] \
    rl [dict get $tank rl] band_cpu_s [dict get $band seconds] search_cpu_s [dict get $search seconds] \
    iv_cpu_s [dict get $iv seconds] ac_cpu_s [dict get $ac seconds] \
    wall_s [expr {([clock milliseconds] - $started) / 1000.0}]]
