package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts startup.tcl]

namespace eval model {
    # g0 is the slope at the origin, fitted over the extraction's own +-50 mV window.
    variable slopeWindow 0.05

    # V0 comes from a cubic fitted over +-0.35 V. A current-limited pair is no cubic, so the
    # fitted V0 grows with the span. Over spans of 0.15 to 0.5 V this one put the law within 5%
    # of the transistors' trimmed amplitude at tt, ss_cold and ff_hot, while 0.4 V, the peak
    # swing at 0.8 Vpp, put ss_cold 11% high. The row model_law holds it to that.
    variable cubicSpan 0.35

    # The detector is read at three tones around the threshold and the comparator against a
    # staircase of 0.25% steps about the threshold that the tones give.
    variable tones {0.70 0.80 0.90}
    variable stairSteps 9
    variable stairStep 0.0025
}

# SWEEPS OF THE CORE
# One deck steps the tail switches through all 32 codes, so the kit is read once.
proc model::code_loop {vdd body {source vcode}} {
    set lines [list "let code = 0" "while code < 32"]
    foreach index {0 1 2 3 4} {
        lappend lines "let level = $vdd * (floor(code / [expr {1 << $index}]) - 2 * floor(code / [expr {2 << $index}]))" \
            "alter $source$index dc = \$&level"
    }
    return [list {*}$lines {*}$body "destroy" "let code = code + 1" "end"]
}

proc model::core_lines {setup bank} {
    return [bench::core_lines $setup $bank 0]
}

# Pair I-V at every tail code, with g0 from the slope window and V0 from the cubic span.
# The pair and the tail DAC are read as leaves, with their switch gates driven directly: in DC
# nothing else of the macro draws current from the tank ports, and the whole macro took 130 s
# of CPU for the 32 sweeps.
proc model::pair {setup} {
    variable slopeWindow
    variable cubicSpan
    set dir [dict get $setup dir]
    set lines [list "joilc pair I-V at every tail code" [bench::includes $setup {}] \
        "xpair tankp tankn tail 0 pair" "xtail tail iref sw0 sw1 sw2 sw3 sw4 0 tail_dac" \
        "vdd vdd 0 {vdd}" "iref vdd iref 50u"]
    foreach index {0 1 2 3 4} {
        lappend lines "vsw$index sw$index 0 0"
    }
    lappend lines "vdiff d 0 dc 0" "eplus tankp vdd d 0 0.5" "eminus vdd tankn d 0 0.5" ".control"
    lappend lines {*}[code_loop [dict get $setup vdd] [list "dc vdiff -0.4 0.4 0.002" \
        "let id = -(eplus#branch + eminus#branch) / 2" "wrdata iv_{\$&code}.data id"] vsw]
    lappend lines ".endc" ".end"
    set run [bench::ngspice $setup pair [join $lines \n]]

    set pair [dict create]
    for {set code 0} {$code < 32} {incr code} {
        set path [file join $dir iv_$code.txt]
        bench::write_sweep $path "pair I-V at tail code $code" {vd id} \
            [bench::read_wrdata [file join $dir iv_$code.data] 1]
        set sweep [startup::read_sweep $path {vd id}]
        if {[catch {startup::fit_iv $sweep $slopeWindow} slope]} {
            bench::fail "pair I-V at tail code $code, +-$slopeWindow V: $slope"
        }
        if {[catch {startup::fit_iv $sweep $cubicSpan} cubic]} {
            bench::fail "pair I-V at tail code $code, +-$cubicSpan V: $cubic"
        }
        dict set pair $code [dict create g0 [dict get $slope g0] v0 [dict get $cubic v0]]
    }
    return [dict create codes $pair seconds [dict get $run seconds]]
}

# Admittance of the differential port at every tail code of one band, with every load the tank
# sees and each code's own g0 added back, so the pair's capacitance stays in C_d.
proc model::port {setup bank pair} {
    set dir [dict get $setup dir]
    set lines [list "joilc port admittance at every tail code" {*}[core_lines $setup $bank]]
    lappend lines [bench::tank_load] "iprobe tankn tankp dc 0 ac 1" ".control"
    lappend lines {*}[code_loop [dict get $setup vdd] [list "ac lin 281 1.6e9 3.4e9" \
        "let y = 1 / (v(tankp) - v(tankn))" "let yre = real(y)" "let yim = imag(y)" \
        "wrdata ac_{\$&code}.data yre yim"]]
    lappend lines ".endc" ".end"
    set run [bench::ngspice $setup port_$bank [join $lines \n]]

    set port [dict create]
    for {set code 0} {$code < 32} {incr code} {
        set path [file join $dir ac_$code.txt]
        bench::write_sweep $path "port admittance at tail code $code, bank code $bank" \
            {frequency yre yim} [lmap row [bench::read_wrdata [file join $dir ac_$code.data] 2] {
                list [lindex $row 0] [lindex $row 1] [lindex $row 2]}]
        set g0 [dict get $pair $code g0]
        if {[catch {
            set fit [startup::fit_tank [startup::read_sweep $path {frequency yre yim}] $g0 0.2]
            set tank [startup::tank_figures [dict get $fit f0] [dict get $fit rpd] [dict get $fit ld] [dict get $fit cd]]
        } message]} {
            bench::fail "port admittance at tail code $code, bank code $bank: $message"
        }
        dict set port $code [dict filter $tank key q rl cd ld f0 rpd]
    }
    return [dict create codes $port seconds [dict get $run seconds]]
}

# DETECTOR AND COMPARATOR
# The detector with its replica, filter and comparator load, as in the macro, fed a tone at the
# band's frequency through 50 ohm a side. Each level is held for one clock period from 10 ns after
# the rising edge, over 20 filter time constants, and DET minus REF is averaged over one cycle
# before the strobe. Each decision is read 90 ns after its strobe.
proc model::detector_deck {setup frequency levels} {
    set period 200.0
    set points {}
    set time 0.0
    set previous [lindex $levels 0]
    foreach level $levels {
        lappend points "[expr {$time + 10.0}]n $previous" "[expr {$time + 10.1}]n $level"
        set time [expr {$time + $period}]
        set previous $level
    }
    set lines [list "joilc detector balance" \
        [bench::includes $setup {benches/lo_load.spice}] \
        "vdda vdda 0 {vdd}" "venable en 0 {vdd}" "vref vref 0 {vdd + $bench::vrefOffset}" \
        "iref 0 vbn 50u" \
        "xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0" \
        "vlevel level 0 pwl(0 [lindex $levels 0] [join $points { }])" \
        "bp sp 0 v = {vdd} + v(level) / 4 * sin(2 * pi * $frequency * time)" \
        "bn sn 0 v = {vdd} - v(level) / 4 * sin(2 * pi * $frequency * time)" \
        "rp sp outp 50" "rn sn outn 50" \
        "xloadp outp 0 lo_load" "xloadn outn 0 lo_load" \
        "vclock clock_source 0 pulse(0 {vdd} 0 100p 100p [expr {$period / 2 - 0.1}]n ${period}n)" \
        "rclock clock_source clk 100" \
        "xclock clk 0 0 vdda vdda clkc sky130_fd_sc_hd__inv_2" \
        "xdetector outp outn vref vbn en det ref vdda 0 detector" \
        "xcomparator det ref clkc decision_raw vdda 0 comparator" \
        "xdecision decision_raw 0 0 vdda vdda decision sky130_fd_sc_hd__buf_2" \
        ".save v(outp) v(outn) v(det) v(ref) v(decision)" ".control" \
        "tran 20p ${time}n" "let diff = v(det) - v(ref)" "let vd = v(outp) - v(outn)"]
    set cycle [expr {1e9 / $frequency}]
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set strobe [expr {$k * $period + $period / 2 - 0.3}]
        lappend lines \
            "meas tran balance$k avg diff from=[expr {$strobe - $cycle}]n to=${strobe}n" \
            "meas tran high$k max vd from=[expr {$strobe - 20}]n to=${strobe}n" \
            "meas tran low$k min vd from=[expr {$strobe - 20}]n to=${strobe}n" \
            "meas tran decision$k find v(decision) at=[expr {$strobe + 90}]n" \
            "let vpp$k = high$k - low$k" \
            "echo \"balance$k = \$&balance$k\"" "echo \"vpp$k = \$&vpp$k\"" \
            "echo \"decision$k = \$&decision$k\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc model::detector {setup frequency} {
    variable tones
    variable stairSteps
    variable stairStep
    set vdd [dict get $setup vdd]

    # balance against amplitude
    set run [bench::ngspice $setup detector [detector_deck $setup $frequency $tones]]
    set rows {}
    set right {}
    for {set k 0} {$k < [llength $tones]} {incr k} {
        set figures [bench::figures $run [list balance$k vpp$k]]
        lappend rows [list 1.0 [dict get $figures vpp$k]]
        lappend right [dict get $figures balance$k]
    }
    lassign [startup::least_squares $rows $right] offset gain
    if {!($gain > 0)} {
        bench::fail "DET - REF does not rise with amplitude (gain $gain)"
    }
    set seconds [dict get $run seconds]

    # comparator against a staircase about the threshold
    # The tone is set at the source, so the staircase is centred through the ratio of the
    # swing at the detector to the source's level.
    set ratio 0.0
    foreach row $rows tone $tones {
        set ratio [expr {$ratio + [lindex $row 1] / $tone / [llength $tones]}]
    }
    set source_threshold [expr {-$offset / $gain / $ratio}]
    set levels {}
    for {set k 0} {$k < $stairSteps} {incr k} {
        lappend levels [expr {$source_threshold * (1.0 + $stairStep * ($k - ($stairSteps - 1) / 2))}]
    }
    set run [bench::ngspice $setup comparator [detector_deck $setup $frequency $levels]]
    set seconds [expr {$seconds + [dict get $run seconds]}]
    set previous ""
    set flip ""
    for {set k 0} {$k < $stairSteps} {incr k} {
        set figures [bench::figures $run [list balance$k decision$k]]
        set high [expr {[dict get $figures decision$k] > $vdd / 2}]
        if {$previous ne "" && [lindex $previous 0] == 0 && $high && $flip eq ""} {
            set flip [expr {([lindex $previous 1] + [dict get $figures balance$k]) / 2}]
        }
        set previous [list $high [dict get $figures balance$k]]
    }
    if {$flip eq ""} {
        bench::fail "the comparator did not flip inside the staircase of [expr {100 * $stairStep}]% steps"
    }
    return [dict create gain $gain offset $offset comparator_offset $flip seconds $seconds]
}

# VARACTOR
# The varactor alone, driven on both sides by a sine at the band's frequency and 0.8 Vpp
# differential, at nine VTUNE points an eighth of the span apart. C is read from the fundamental
# of each side's current over the last 4 periods of 20 ns at 32 points a period, by which the
# gates have settled through their 20 kohm to the mean that the swing gives them. At tt this read
# C within 0.3% and its slope across the trim point within 0.1% of a 40 ns run at 64 points a
# period, for a quarter of its CPU. The tank's C_d takes half a side's C.
proc model::varactor_points {vdd} {
    set step [expr {($vdd - 0.6) / 8}]
    return [lmap k {0 1 2 3 4 5 6 7 8} {expr {0.3 + $k * $step}}]
}

proc model::varactor {setup frequency} {
    set vdd [dict get $setup vdd]
    set period [expr {1.0 / $frequency}]
    set tick [expr {$period / 32}]
    set count [expr {int(ceil(20e-9 / $period))}]
    set stop [expr {$count * $period}]
    set first [expr {($count - 4) * 32}]
    set last [expr {$count * 32 - 1}]
    set lines [list "joilc varactor at the tank's swing" [bench::includes $setup {}] \
        "vdd vdd 0 {vdd}" [bench::loop_filter] \
        "vp outp 0 dc {vdd} sin({vdd} 0.2 $frequency 0 0 0)" \
        "vn outn 0 dc {vdd} sin({vdd} 0.2 $frequency 0 0 180)" \
        "xvaractor outp outn vtune vdd 0 varactor" ".save v(outp) v(outn) vp#branch vn#branch" ".control"]
    set k 0
    foreach tune [varactor_points $vdd] {
        lappend lines "alterparam vtune = $tune" "reset" "tran $tick $stop 0 $tick" \
            "linearize v(outp) v(outn) vp#branch vn#branch" \
            "let phase = 2 * pi * $frequency * time\[$first,$last\]"
        foreach side {p n} {
            lappend lines "let wave = v(out$side)\[$first,$last\] - $vdd" \
                "let current = -v$side#branch\[$first,$last\]" \
                "let vc = mean(wave * cos(phase))" "let vs = mean(wave * sin(phase))" \
                "let ic = mean(current * cos(phase))" "let is = mean(current * sin(phase))" \
                "let c_$side = (ic * vs - is * vc) / (vc^2 + vs^2) / (2 * pi * $frequency)"
        }
        lappend lines "let c_diff$k = (c_p + c_n) / 4" "echo \"c_diff$k = \$&c_diff$k\"" "destroy all"
        incr k
    }
    lappend lines ".endc" ".end"
    set run [bench::ngspice $setup varactor [join $lines \n]]
    set figures [bench::figures $run [lmap k {0 1 2 3 4 5 6 7 8} {set k c_diff$k}]]
    set points {}
    foreach tune [varactor_points $vdd] k {0 1 2 3 4 5 6 7 8} {
        set capacitance [dict get $figures c_diff$k]
        if {!($capacitance > 0)} {
            bench::fail "the varactor reads $capacitance F at VTUNE $tune V"
        }
        lappend points $tune $capacitance
    }
    return [dict create points $points fit_vtune [expr {$bench::trimPoint * $vdd}] seconds [dict get $run seconds]]
}

# PARAMETER FILE OF THE MODEL
proc model::write_parameters {path temperature detector pair port varactor} {
    set channel [open $path w]
    puts $channel "temperature $temperature"
    puts $channel [format "fit_vtune %.6f" [dict get $varactor fit_vtune]]
    foreach {tune capacitance} [dict get $varactor points] {
        puts $channel [format "varactor %.6f %.9e" $tune $capacitance]
    }
    foreach {name key} {detector_gain gain detector_offset offset comparator_offset comparator_offset} {
        puts $channel [format "%s %.9e" $name [dict get $detector $key]]
    }
    for {set code 0} {$code < 32} {incr code} {
        puts $channel [format "code %d %.9e %.9e %.9e %.9e %.9e %.9e" $code \
            [dict get $pair $code g0] [dict get $pair $code v0] \
            [dict get $port $code q] [dict get $port $code rl] [dict get $port $code cd] \
            [dict get $port $code ld]]
    }
    close $channel
}

# ICARUS
proc model::compile {setup top} {
    set root [dict get $setup root]
    set image [file join [dict get $setup dir] $top.vvp]
    set sources [list [file join $root rtl joilc_trim.sv] [file join $root model joilc_model.sv] \
        [file join $root benches $top.sv]]
    if {[catch {exec iverilog -g2012 -Wall -o $image -s $top {*}$sources 2>@1} message]} {
        bench::fail "iverilog on $top: $message"
    }
    return $image
}

proc model::simulate {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        bench::fail "vvp on [file tail $image]: $output"
    }
    if {[regexp -line {^(ERROR|FATAL|.*\$fatal).*$} $output line]} {
        bench::fail "vvp on [file tail $image]: $line"
    }
    return $output
}
