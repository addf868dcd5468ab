package require Tcl 8.6
package provide benchlib 0.1

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable leaves {pair tail_dac bank detector comparator varactor joilc_core}
    variable drawn {pair tail_dac bank varactor detector comparator joilc_core}
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # VREF sets the amplitude threshold at the pins half a step above 0.8 Vpp at tt. In the
    # assembled macro the trim bench read threshold_vpp = 0.836 Vpp at 78 mV, DET - REF moves
    # 0.114 V a volt of swing and the replica passes 0.88 of VREF, so 76 mV puts it near 0.821 Vpp.
    # The centre tap sits 3.7 mV below the VDD pin behind the VDD route, which raised it.
    variable vrefOffset 0.076

    # VTUNE at trim, as a fraction of VDD.
    variable trimPoint 0.5
}

proc bench::fail {message} {
    puts stderr "bench: $message"
    exit 1
}

# SETTINGS
# Under signoff the corner comes from SIGNOFF_*, otherwise from the corner table below.
proc bench::corner_table {} {
    return {
        tt {process tt vdd 1.8 temp 27 res nom cap nom rescap typical}
        ss_cold {process ss vdd 1.62 temp -40 res high cap high rescap high}
        ff_hot {process ff vdd 1.98 temp 85 res low cap low rescap low}
    }
}

# The same sections of the kit's combined library and the same seed that signoff writes into its header.
proc bench::header_text {values} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $values process]
    set rescap [dict get $values rescap]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list continuous/parameters_fet_$process.spice \
            continuous/parameters_res_[dict get $values res].spice \
            continuous/parameters_cap_[dict get $values cap].spice \
            continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice \
            continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice \
            corners/$process/specialized_cells.spice \
            rescap/res_${rescap}__cap_$rescap.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        set path [file join $kit $file]
        if {![file exists $path]} {
            fail "the kit has no $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]"
    return [join $lines \n]
}

# The corner of a standalone run, from --corner, tt by default.
proc bench::corner_option {arguments} {
    set corner tt
    foreach {option value} $arguments {
        switch -- $option {
            --corner { set corner $value }
            default { fail "unknown option $option" }
        }
    }
    return $corner
}

proc bench::setup {name corner} {
    variable root
    global env
    set setup [dict create root $root]
    if {[info exists env(SIGNOFF_HEADER)]} {
        foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
                            corner SIGNOFF_CORNER vdd SIGNOFF_VDD} {
            if {![info exists env($name)] || $env($name) eq ""} {
                fail "$name is not set"
            }
            dict set setup $key $env($name)
        }
        dict set setup seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
        return $setup
    }

    # standalone run
    set table [corner_table]
    if {![dict exists $table $corner]} {
        fail "unknown corner $corner, give one of [dict keys $table]"
    }
    set values [dict get $table $corner]
    set dir [file join $root build run $name $corner]
    file mkdir $dir
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel [header_text $values]
    close $channel
    set netlist [file join $dir cells.spice]
    set channel [open $netlist w]
    variable leaves
    variable drawn
    foreach leaf $leaves {
        if {$leaf in $drawn} {
            set path [file join $root build merged $leaf.spice]
        } else {
            set path [file join $root build netlist $leaf.spice]
        }
        if {![file exists $path]} {
            fail "$path is missing, run make first"
        }
        puts $channel ".include $path"
    }
    close $channel
    dict set setup dir $dir
    dict set setup header $header
    dict set setup netlist $netlist
    dict set setup corner $corner
    dict set setup vdd [dict get $values vdd]
    dict set setup seed ""
    return $setup
}

# RUN FOLDER
# ngspice lowercases the paths in d_cosim sim_args, so the compiled logic is linked in under bare names.
proc bench::prepare {setup} {
    set dir [dict get $setup dir]
    set root [dict get $setup root]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset enable_noisy_r"
    close $channel
    foreach name {joilc_trim.vvp} {
        set target [file join $root build rtl $name]
        if {![file exists $target]} {
            fail "$target is missing, run make first"
        }
        set link [file join $dir $name]
        file delete $link
        file link -symbolic $link $target
    }
    cd $dir
}

# The project's own subcircuits and the kit's standard cells, for decks written here.
proc bench::includes {setup files} {
    set root [dict get $setup root]
    set lines [list ".include [dict get $setup header]" ".include [dict get $setup netlist]"]
    lappend lines ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    foreach file $files {
        lappend lines ".include [file join $root $file]"
    }
    return [join $lines \n]
}

# NGSPICE
# Lines of the run that match watch are printed as they come, with the time since the start.
proc bench::ngspice {setup name text {watch ""}} {
    set dir [dict get $setup dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set start [clock milliseconds]
    if {[catch {open [list |ngspice -b $deck 2>@1] r} pipe]} {
        fail "ngspice on $deck did not run: $pipe"
    }
    set output [open $log w]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {$watch ne "" && [regexp $watch $line]} {
            puts [format "%s (%.0f s)" $line [expr {([clock milliseconds] - $start) / 1000.0}]]
            flush stdout
        }
    }
    close $output
    set status [catch {close $pipe} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [read_file $log]
    if {$status != 0} {
        fail "ngspice on $deck exited with an error ($message), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp {^(Error|ERROR)} $line] || [string match "*simulation(s) aborted*" $line]
            || [string match "*Timestep too small*" $line]} {
            fail "ngspice on $deck: [string trim $line] (see $log)"
        }
    }
    return [dict create log $log text $text seconds $seconds]
}

proc bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures printed by echo as "name = number". A name that is missing is an error.
proc bench::figures {run names} {
    variable numberPattern
    set found [dict create]
    foreach line [split [dict get $run text] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            dict set found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "[dict get $run log] prints no $name"
        }
        set value [dict get $found $name]
        if {![regexp $numberPattern $value]} {
            fail "[dict get $run log] prints $name = $value, not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Writes columns as a sweep file that the extraction scripts read.
proc bench::write_sweep {path comment names rows} {
    set channel [open $path w]
    puts $channel "# $comment"
    puts $channel [join $names "  "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] "  "]
    }
    close $channel
}

# Reads an ngspice wrdata file: each vector brings its own sweep column.
proc bench::read_wrdata {path count} {
    if {![file exists $path]} {
        fail "ngspice wrote no $path"
    }
    set rows {}
    foreach line [split [read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 * $count} {
            fail "$path: a row holds [llength $fields] fields, not [expr {2 * $count}]"
        }
        set row [list [lindex $fields 0]]
        for {set i 0} {$i < $count} {incr i} {
            lappend row [lindex $fields [expr {2 * $i + 1}]]
        }
        lappend rows $row
    }
    if {[llength $rows] < 10} {
        fail "$path holds [llength $rows] rows"
    }
    return $rows
}

# Runs the extraction script and returns its figures.
proc bench::extract {setup arguments} {
    set root [dict get $setup root]
    set log [file join [dict get $setup dir] extract.log]
    if {[catch {exec tclsh [file join $root scripts extract.tcl] {*}$arguments 2>@1} output]} {
        fail "extraction failed: $output"
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    return [figures [dict create log $log text $output] {g0 rpd q rl m f0_ghz}]
}

proc bench::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# BINARY CODES
# The code a search ended on, from DONE and the five CODE_OUT levels, LSB first.
proc bench::search_code {vdd done levels} {
    if {$done < $vdd / 2} {
        fail "DONE did not rise by the end of the search"
    }
    set code 0
    foreach level $levels index {0 1 2 3 4} {
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            fail "CODE_OUT$index sits at $level V, between the rails"
        }
        if {$level > $vdd / 2} {
            incr code [expr {1 << $index}]
        }
    }
    return $code
}

proc bench::bits {code width} {
    set bits {}
    for {set i 0} {$i < $width} {incr i} {
        lappend bits [expr {($code >> $i) & 1}]
    }
    return $bits
}

# SOURCES
# A digital pin driven through 100 ohm of source, with 100 ps edges, from a list of
# {time_ns level} steps that starts at time zero.
proc bench::pin {name node steps} {
    set points {}
    set previous ""
    foreach {time level} $steps {
        set value [expr {$level ? "{vdd}" : "0"}]
        if {$previous eq ""} {
            lappend points "0 $value"
        } else {
            lappend points "${time}n $previous" "[expr {$time + 0.1}]n $value"
        }
        set previous $value
    }
    return "v$name ${name}_source 0 pwl([join $points { }])\nr$name ${name}_source $node 100"
}

proc bench::level_pin {name node level} {
    set value [expr {$level ? "{vdd}" : "0"}]
    return "v$name ${name}_source 0 $value\nr$name ${name}_source $node 100"
}

# The PLL's loop filter drives VTUNE through its 10 kohm. Trim and the specification's rows
# hold it at the trim point.
proc bench::loop_filter {} {
    variable trimPoint
    return ".param vtune = {$trimPoint * vdd}\nvloop loop 0 {vtune}\nrloop loop vtune 10k"
}

# The macro with its leads, the inductor and the LO load. OUTP and OUTN are the pins, where
# the swing is read, and TANKP and TANKN the drawn cell's tank ports, where the pair meets the
# tank and the start charge, the noise source and the AC probe go. The macro is the deck's
# first instance wherever a search's mismatch draw must be repeated.
proc bench::core_instance {} {
    return {xcore tankp tankn en bank0 bank1 bank2 bank3 code0 code1 code2 code3 code4 clk decision
+ iref vref vtune vdd 0 joilc_core}
}

proc bench::macro {} {
    return "[core_instance]\n[tank_load]"
}

# Leads, inductor and LO load of the macro's pins.
proc bench::tank_load {} {
    return {xleads outp outn tankp tankn vdd tap leads
xind outp outn tap ind_2n
xloadp outp 0 lo_load
xloadn outn 0 lo_load}
}

# The files that a deck of the macro includes, beside the cells that signoff gives it.
proc bench::macro_files {} {
    return {spice/leads.spice spice/ind_2n.spice benches/lo_load.spice}
}

# The macro with every load the tank sees, an AC port across its tank ports and the detector
# enabled with EN. The deck sets the bank and code pins.
proc bench::loaded_tank {} {
    return "ven en 0 {vdd}\nvref vref 0 {vdd + 0.3}\nvclock clk 0 0\n[macro]\niprobe tankn tankp dc 0 ac 1"
}

# A deck of benches/ run from a command bench: the header and cells go in after its title line.
proc bench::deck_text {setup path} {
    set root [dict get $setup root]
    set lines [split [string map [list {$ROOT} $root] [read_file [file join $root $path]]] \n]
    return [join [linsert $lines 1 [includes $setup {}]] \n]
}

# BAND CHOICE AND TANK NOISE
# The tester reads the oscillation with its counter while it steps BANK at tail code 11000, as
# the tuning bench does, and takes the code nearest the channel. Here only two codes are read.
# The small-signal resonance of every code picks one, and it sits 9 to 22 MHz below the
# oscillation, so the pick adds 15 MHz, and its neighbour on the channel's side is read with
# it. The read widens while the channel lies outside the codes read. The tank noise is referred to a current at the port with the tail off, at the
# chosen code, and sizes the search's noise source. That source holds each random value for one
# tick, so its density at f0 is 2 sigma^2 tick sinc^2(pi f0 tick).
proc bench::band_choice {setup tick {target 2.44}} {
    set vdd [dict get $setup vdd]
    set seconds 0.0

    # small-signal resonance of every code
    set lines [list "joilc band resonance" [includes $setup [macro_files]]]
    lappend lines "vdd vdd 0 {vdd}" "iref vdd iref 50u" [loop_filter] [loaded_tank]
    foreach name {bank0 bank1 bank2 bank3 code0 code1 code2} {
        lappend lines "v$name $name 0 0"
    }
    lappend lines "vcode3 code3 0 {vdd}" "vcode4 code4 0 {vdd}" .control
    for {set code 0} {$code < 16} {incr code} {
        foreach bit [bits $code 4] index {0 1 2 3} {
            lappend lines "alter vbank$index dc = [expr {$bit * $vdd}]"
        }
        lappend lines "ac lin 181 1.6e9 3.4e9" "let yim = imag(1 / (v(tankp) - v(tankn)))" \
            "meas ac resonance$code when yim=0 cross=1" "echo \"resonance$code = \$&resonance$code\""
    }
    lappend lines .endc .end
    set run [ngspice $setup band_resonance [join $lines \n]]
    set seconds [expr {$seconds + [dict get $run seconds]}]
    set resonance [figures $run [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat resonance $code}]]
    set pick 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([dict get $resonance resonance$code] + 15e6 - $target * 1e9)
                < abs([dict get $resonance resonance$pick] + 15e6 - $target * 1e9)} {
            set pick $code
        }
    }

    # oscillation of the pick and its neighbour on the channel's side
    if {[dict get $resonance resonance$pick] + 15e6 > $target * 1e9} {
        set low $pick
        set high [expr {min($pick + 1, 15)}]
    } else {
        set low [expr {max($pick - 1, 0)}]
        set high $pick
    }
    set read [dict create]
    while 1 {
        set codes {}
        for {set code $low} {$code <= $high} {incr code} {
            if {![dict exists $read $code]} {
                lappend codes $code
            }
        }
        set run [band_transient $setup $codes]
        set seconds [expr {$seconds + [dict get $run seconds]}]
        set k 0
        foreach code $codes {
            set figures [figures $run [list f$k vpp$k runs$k]]
            dict set read $code [list [dict get $figures f$k] [dict get $figures runs$k]]
            incr k
        }
        # bank code up, frequency down
        lassign [dict get $read $low] f_low runs_low
        lassign [dict get $read $high] f_high runs_high
        if {$low > 0 && !($runs_low && $f_low > $target)} {
            incr low -1
        } elseif {$high < 15 && !($runs_high && $f_high < $target)} {
            incr high
        } else {
            break
        }
    }
    set code -1
    set best 0.0
    dict for {candidate values} $read {
        lassign $values f runs
        if {$runs && abs($f - $target) < abs($best - $target)} {
            set code $candidate
            set best $f
        }
    }
    if {$code < 0} {
        fail "no bank code read oscillates at tail code 11000"
    }
    set band [dict create f_best_ghz $best]

    # tank noise at the chosen code, tail off
    set lines [list "joilc tank noise" [includes $setup [macro_files]]]
    lappend lines "vdd vdd 0 {vdd}" "iref vdd iref 50u" [loop_filter]
    foreach bit [bits $code 4] index {0 1 2 3} {
        lappend lines "vbank$index bank$index 0 [expr {$bit ? {{vdd}} : 0}]"
    }
    foreach index {0 1 2 3 4} {
        lappend lines "vcode$index code$index 0 0"
    }
    set frequency [dict get $band f_best_ghz]e9
    lappend lines [loaded_tank] .control
    lappend lines "noise v(tankp,tankn) iprobe lin 1 $frequency $frequency" \
        "let si = inoise_spectrum" \
        "let hold = pi * $frequency * $tick" \
        "let sigma = si / sqrt(2 * $tick) / (sin(hold) / hold)" \
        {echo "noise_current = $&si"} {echo "noise_sigma = $&sigma"} ".endc" ".end"
    set run [ngspice $setup tank_noise [join $lines \n]]
    set noise [figures $run {noise_current noise_sigma}]
    return [dict create bank_code $code band_f_ghz [dict get $band f_best_ghz] \
        noise_sigma [dict get $noise noise_sigma] noise_current [dict get $noise noise_current] \
        pick $pick codes_read [dict size $read] seconds [expr {$seconds + [dict get $run seconds]}]]
}

# The core at tail code 11000 through a list of bank codes: the first gets the start-up, then
# each holds for one window and is judged on its last 10.5 ns, as in the tuning bench. The
# start-up takes 40 ns: at each corner the VTUNE-ends deck, at the trimmed code, read the
# frequency at 40 ns within 0.15 MHz of its read at 60 ns. A window stays at 27 ns: at 20 ns the tuning bench read the code after
# an all-bits change 1.2 MHz low.
proc bench::band_transient {setup codes} {
    set first 40.0
    set window 27.0
    set lines [list "joilc band oscillation" [includes $setup [macro_files]]]
    lappend lines "vdd vdd 0 {vdd}" "iref vdd iref 50u" [loop_filter]
    foreach index {0 1 2 3} {
        set steps {}
        set time 0.0
        foreach code $codes {
            lappend steps $time [expr {($code >> $index) & 1}]
            set time [expr {$time == 0 ? $first : $time + $window}]
        }
        lappend lines [pin bank$index bank$index $steps]
    }
    lappend lines "ven en_source 0 pwl(0 0 100p {vdd})" "ren en_source en 100"
    foreach level {0 0 0 1 1} index {0 1 2 3 4} {
        lappend lines [level_pin code$index code$index $level]
    }
    lappend lines "vclock clk 0 0" "vref vref 0 {vdd + $bench::vrefOffset}" [macro] \
        {* The 1 mV start is a charge of C_d times 1 mV at the enable edge, with no inductor current.
istart tankn tankp pulse(0 210u 0 1p 1p 10p 1)}
    set stop [expr {$first + ([llength $codes] - 1) * $window}]
    lappend lines ".save v(outp) v(outn)" .control "tran 5p ${stop}n 0 10p" "let vd = v(outp) - v(outn)"
    for {set k 0} {$k < [llength $codes]} {incr k} {
        set end [expr {$first + $k * $window}]
        set from [expr {$end - 10.5}]
        set middle [expr {$end - 6.0}]
        set late [expr {$end - 4.5}]
        foreach name {t1 t21 high low higha lowa highb lowb} {
            lappend lines "let ${name}_$k = -1"
        }
        lappend lines "meas tran t1_$k when vd=0 rise=1 from=${from}n to=${end}n" \
            "meas tran t21_$k when vd=0 rise=21 from=${from}n to=${end}n" \
            "meas tran high_$k max vd from=${from}n to=${end}n" \
            "meas tran low_$k min vd from=${from}n to=${end}n" \
            "meas tran higha_$k max vd from=${from}n to=${middle}n" \
            "meas tran lowa_$k min vd from=${from}n to=${middle}n" \
            "meas tran highb_$k max vd from=${late}n to=${end}n" \
            "meas tran lowb_$k min vd from=${late}n to=${end}n" \
            "let f$k = 0" "let runs$k = 0" \
            "if t21_$k > t1_$k & t1_$k > 0" "let f$k = 20 / (t21_$k - t1_$k) / 1e9" "end" \
            "let vpp$k = high_$k - low_$k" \
            "if vpp$k >= 0.5 & highb_$k - lowb_$k >= 0.97 * (higha_$k - lowa_$k) & f$k > 0" \
            "let runs$k = 1" "end" \
            "echo \"f$k = \$&f$k\"" "echo \"vpp$k = \$&vpp$k\"" "echo \"runs$k = \$&runs$k\""
    }
    lappend lines .endc .end
    return [ngspice $setup band_[join $codes _] [join $lines \n]]
}

# LEADS
# Swing at the drawn cell's tank ports over the swing at the pins, from the inductor half and
# the strap that spice/leads.spice gives for each side, |r + R + jw(L + L_lead)| / |r + jwL|.
proc bench::lead_ratio {setup f_ghz} {
    set root [dict get $setup root]
    set values [dict create]
    foreach {file names} {spice/ind_2n.spice {lp rp} spice/leads.spice {lp rp}} {
        foreach line [split [read_file [file join $root $file]] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] in $names} {
                dict set values $file,[lindex $words 0] [spice_value [lindex $words 3]]
            }
        }
    }
    foreach key {spice/ind_2n.spice,lp spice/ind_2n.spice,rp spice/leads.spice,lp spice/leads.spice,rp} {
        if {![dict exists $values $key]} {
            fail "no value for $key"
        }
    }
    set w [expr {2 * acos(-1) * $f_ghz * 1e9}]
    set r [dict get $values spice/ind_2n.spice,rp]
    set l [dict get $values spice/ind_2n.spice,lp]
    set rl [dict get $values spice/leads.spice,rp]
    set ll [dict get $values spice/leads.spice,lp]
    return [expr {hypot($r + $rl, $w * ($l + $ll)) / hypot($r, $w * $l)}]
}

proc bench::spice_value {text} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        fail "can't read the value $text"
    }
    set scale [dict create {} 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        fail "can't read the value $text"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# VTUNE ENDS
# The span that a charge pump drives, and the trim point at its middle.
proc bench::tune_points {vdd} {
    variable trimPoint
    return [dict create low 0.3 mid [expr {$trimPoint * $vdd}] high [expr {$vdd - 0.3}]]
}

# The core at one bank and tail code with static pins, for the I-V and AC decks.
# The core is the first instance of every deck, so its mismatch draw is the one of the search.
proc bench::core_lines {setup bank code} {
    variable vrefOffset
    set lines [list [includes $setup [macro_files]] \
        "vdd vdd 0 {vdd}" "iref vdd iref 50u" [loop_filter] "ven en 0 {vdd}" "vclock clk 0 0" \
        "vref vref 0 {vdd + $vrefOffset}"]
    foreach level [bits $bank 4] index {0 1 2 3} {
        lappend lines "vbank$index bank$index 0 [expr {$level ? {{vdd}} : 0}]"
    }
    foreach level [bits $code 5] index {0 1 2 3 4} {
        lappend lines "vcode$index code$index 0 [expr {$level ? {{vdd}} : 0}]"
    }
    return [linsert $lines 0 [core_instance]]
}

# Pair I-V, and port admittance of the loaded tank at each point of the span, read by the
# extraction into the tank's figures at each point. Files take the prefix, one set a band.
proc bench::tank_at_points {setup bank code prefix} {
    variable vrefOffset
    set dir [dict get $setup dir]
    set points [tune_points [dict get $setup vdd]]
    set seconds 0.0

    # pair I-V
    set lines [list "joilc pair I-V" {*}[core_lines $setup $bank $code]]
    lappend lines "vdiff d 0 dc 0" "eplus tankp vdd d 0 0.5" "eminus vdd tankn d 0 0.5" \
        ".control" "dc vdiff -0.3 0.3 0.002" \
        "let id = -(eplus#branch + eminus#branch) / 2" "wrdata [file join $dir ${prefix}iv.data] id" \
        ".endc" ".end"
    set run [ngspice $setup ${prefix}iv [join $lines \n]]
    set seconds [expr {$seconds + [dict get $run seconds]}]
    set iv [file join $dir ${prefix}iv.txt]
    write_sweep $iv "pair I-V at tail code $code, bank code $bank" {vd id} \
        [read_wrdata [file join $dir ${prefix}iv.data] 1]

    # port admittance
    set lines [list "joilc port admittance" {*}[core_lines $setup $bank $code]]
    lappend lines [tank_load] "iprobe tankn tankp dc 0 ac 1" ".control"
    dict for {point tune} $points {
        lappend lines "alterparam vtune = $tune" "reset" "ac lin 281 1.6e9 3.4e9" \
            "let y = 1 / (v(tankp) - v(tankn))" "let yre = real(y)" "let yim = imag(y)" \
            "wrdata [file join $dir ${prefix}ac_$point.data] yre yim" "destroy all"
    }
    lappend lines ".endc" ".end"
    set run [ngspice $setup ${prefix}ac [join $lines \n]]
    set seconds [expr {$seconds + [dict get $run seconds]}]

    set tank [dict create]
    dict for {point tune} $points {
        set path [file join $dir ${prefix}ac_$point.txt]
        write_sweep $path "port admittance at tail code $code, bank code $bank, VTUNE $tune V" \
            {frequency yre yim} [lmap row [read_wrdata [file join $dir ${prefix}ac_$point.data] 2] {
                list [lindex $row 0] [lindex $row 1] [lindex $row 2]}]
        dict set tank $point [extract $setup [list --iv $iv --ac $path --add-back]]
    }
    return [dict create tank $tank seconds $seconds]
}

# The core, detector and load at one bank and tail code, started from an EN edge at the trim
# point and each end of the span, as at power-up with the code programmed. VTUNE sits at its
# point from the operating point, so only the tank starts, and the swing is read over the last
# 10.5 ns of 60 ns against the 10 ns before it. At the trim point at tt this read 0.783 Vpp
# where the whole macro's search, run on to its settled swing, read 0.784. The step is at most
# 10 ps unless given: 20 ps halves the CPU and reads the swing 0.15% high but the frequency
# 14 MHz low (assembled macro, tt), so a frequency read at 20 ps is not printed.
proc bench::vtune_ends {setup bank code {prefix ""} {step 10p}} {
    return [tank_swings $setup $bank $code [tune_points [dict get $setup vdd]] ${prefix}ends $step]
}

# The same at any points, a dict of name and VTUNE.
proc bench::tank_swings {setup bank code points name {step 10p}} {
    set settings [dict map {point tune} $points {list "alterparam vtune = $tune" "reset"}]
    return [tank_swings_with $setup $bank $code $settings $name $step]
}

# The same at any settings, a dict of name and the control lines that set each point up. A
# temperature goes in by option after the reset, because reset restores the deck's .temp.
proc bench::tank_swings_with {setup bank code settings name {step 10p}} {
    variable vrefOffset
    set lines [list "joilc tank at VTUNE points" [includes $setup [macro_files]] \
        "vdd vdd 0 {vdd}" "iref vdd iref 50u" [loop_filter]]
    foreach level [bits $bank 4] index {0 1 2 3} {
        lappend lines [level_pin bank$index bank$index $level]
    }
    lappend lines "ven en_source 0 pwl(0 0 100p {vdd})" "ren en_source en 100"
    foreach level [bits $code 5] index {0 1 2 3 4} {
        lappend lines [level_pin code$index code$index $level]
    }
    lappend lines "vclock clk 0 0" "vref vref 0 {vdd + $vrefOffset}" [macro] \
        "* The 1 mV start is a charge of C_d times 1 mV at the enable edge, with no inductor current." \
        "istart tankn tankp pulse(0 210u 0 1p 1p 10p 1)" ".save v(outp) v(outn) v(tankp) v(tankn)" ".control"
    dict for {point setting} $settings {
        lappend lines {*}$setting "tran 5p 60n 0 $step" \
            "let vd = v(outp) - v(outn)" "let vt = v(tankp) - v(tankn)" \
            "meas tran tank_high_$point max vt from=49.5n to=60n" "meas tran tank_low_$point min vt from=49.5n to=60n" \
            "let vpp_tank_$point = tank_high_$point - tank_low_$point" \
            "echo \"vpp_tank_$point = \$&vpp_tank_$point\"" \
            "meas tran high_$point max vd from=49.5n to=60n" "meas tran low_$point min vd from=49.5n to=60n" \
            "meas tran early_high_$point max vd from=39.5n to=49.5n" \
            "meas tran early_low_$point min vd from=39.5n to=49.5n" \
            "meas tran t1_$point when vd=0 rise=1 from=49.5n to=60n" \
            "meas tran t21_$point when vd=0 rise=21 from=49.5n to=60n" \
            "let vpp_$point = high_$point - low_$point" \
            "let settled_$point = vpp_$point / (early_high_$point - early_low_$point)" \
            "let f_${point}_ghz = 20 / (t21_$point - t1_$point) / 1e9" \
            "echo \"vpp_$point = \$&vpp_$point\"" "echo \"settled_$point = \$&settled_$point\"" \
            "echo \"f_${point}_ghz = \$&f_${point}_ghz\"" "destroy all"
    }
    lappend lines ".endc" ".end"
    set run [ngspice $setup $name [join $lines \n]]
    set names {}
    foreach point [dict keys $settings] {
        lappend names vpp_$point vpp_tank_$point settled_$point f_${point}_ghz
    }
    return [dict merge [figures $run $names] [dict create seconds [dict get $run seconds]]]
}

# TRIM SEARCH
# The logic is reset and loaded with 10000 before the enable edge, so the tank starts from
# the edge with its tail on. TRIM rises 60 ns after EN, 40 ns sooner than the production
# sequence asks, which at tt, ss_cold and ff_hot left the trimmed codes, swings and m of the
# assembled macro unchanged and moved the threshold by at most 1.5 mVpp, and cuts 11% of the
# search's simulated time. A 50 ns bit is strobed 35 ns in.
# The 15 ns low phase is at least twice the comparator's slowest decision, which its own row
# holds to 7.5 ns, and 35 ns is over seven time constants of the detector's filter. Times in
# ns. DONE and the code stand 5 ns after the last edge, and the final swing settles by stop.
# The search steps at 20 ps at most, which at tt held every strobe's swing within 0.3% of a
# 10 ps run for half its CPU but read the frequency 9 MHz low, so no frequency is read from it.
proc bench::search_timing {} {
    set enable 6.0
    set first_edge 70.0
    set bit 50.0
    set settle 45.0
    set window 20.0
    set last_edge [expr {$first_edge + 5 * $bit}]
    return [dict create enable $enable trim [expr {$enable + 60.0}] first_edge $first_edge \
        bit $bit high 35.0 settle $settle window $window last_edge $last_edge \
        stop [expr {$last_edge + $settle + $window}] decided [expr {$last_edge + 5.0}] \
        tick 100e-12 step 20p]
}

# The whole macro through one search at the band's bank code, up to its .save line.
proc bench::search_lines {setup band} {
    variable vrefOffset
    set timing [search_timing]
    dict with timing {}
    set clock_steps {0 0 3 1 33 0}
    for {set k 0} {$k < 6} {incr k} {
        set rise [expr {$first_edge + $k * $bit}]
        lappend clock_steps $rise 1 [expr {$rise + $high}] 0
    }
    set lines [list "joilc trim search" \
        [includes $setup {spice/leads.spice spice/ind_2n.spice spice/joilc.spice spice/joilc_logic.spice benches/lo_load.spice}]]
    lappend lines "vdd vdd 0 {vdd}" "iref vdd iref 50u" [loop_filter] "vref vref 0 {vdd + $vrefOffset}"
    lappend lines [pin clk clk $clock_steps]
    lappend lines [pin rst_n rst_n {0 0 1 1}]
    lappend lines [pin trim trim [list 0 0 $trim 1]]
    lappend lines [pin en en [list 0 0 $enable 1]]
    foreach level {0 0 0 0 1} index {0 1 2 3 4} {
        lappend lines [level_pin code_in$index code_in$index $level]
    }
    foreach level [bits [dict get $band bank_code] 4] index {0 1 2 3} {
        lappend lines [level_pin bank$index bank$index $level]
    }
    lappend lines {xjoilc outp outn en bank0 bank1 bank2 bank3 iref vref vtune clk rst_n trim
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_out0 code_out1 code_out2 code_out3 code_out4
+ done vdd 0 joilc
xloadp outp 0 lo_load
xloadn outn 0 lo_load}
    lappend lines "* The start charge and the noise source sit at the drawn cell's tank ports, which ngspice"
    lappend lines "* names xjoilc.tankp and xjoilc.tankn inside the top level."
    lappend lines "* The 1 mV start is a charge of C_d times 1 mV at the enable edge, with no inductor current."
    lappend lines "istart xjoilc.tankn xjoilc.tankp pulse(0 210u ${enable}n 1p 1p 10p 1)"
    lappend lines "* The noise steps start 7.3 ps late, because a step that falls on a source breakpoint stops the run."
    lappend lines "vunit unit 0 dc 0 trrandom(2 $tick 7.3p 1 0)"
    lappend lines "bnoise xjoilc.tankn xjoilc.tankp i = [dict get $band noise_sigma] * v(unit)"
    lappend lines ".save v(outp) v(outn) v(xjoilc.tankp) v(xjoilc.tankn) v(xjoilc.xcore.det) v(xjoilc.xcore.ref) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(done)"
    return $lines
}
