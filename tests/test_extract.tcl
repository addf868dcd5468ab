#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set extract [file join $root scripts extract.tcl]
source [file join $root scripts startup.tcl]

set passed 0
set failed 0

proc record {name problems} {
    global passed failed
    if {[llength $problems] == 0} {
        incr passed
        return
    }
    incr failed
    foreach problem $problems {
        puts "FAIL $name: $problem"
    }
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# Runs extract.tcl and returns its exit code, stdout and stderr.
proc run {arguments} {
    global extract
    set outputs {}
    foreach stream {out error} {
        set channel [file tempfile path]
        close $channel
        dict set outputs $stream $path
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $extract {*}$arguments \
            > [dict get $outputs out] 2> [dict get $outputs error]} message options]} {
        set errorCode [dict get $options -errorcode]
        set code [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
    }
    set result [dict create code $code]
    dict for {stream path} $outputs {
        set channel [open $path r]
        dict set result $stream [string trimright [read $channel] \n]
        close $channel
        file delete $path
    }
    if {$code == -1} {
        dict append result error "could not run extract.tcl: $message"
    }
    return $result
}

proc within {value expected tolerance} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {$expected == 0} {
        return [expr {abs($value) <= $tolerance}]
    }
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

# Expects exit 0, no stderr, exactly the named figures, each within its
# relative tolerance (absolute where the expected value is 0).
proc expect_figures {name arguments expected} {
    set result [run $arguments]
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]: [dict get $result error]"
    }
    if {[dict get $result error] ne ""} {
        lappend problems "stderr: [dict get $result error]"
    }
    set figures [dict create]
    foreach line [split [dict get $result out] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> figure value]} {
            lappend problems "unexpected line \"$line\""
            continue
        }
        dict set figures $figure $value
    }
    if {[lsort [dict keys $figures]] ne [lsort [dict keys $expected]]} {
        lappend problems "printed [lsort [dict keys $figures]], expected [lsort [dict keys $expected]]"
    }
    dict for {figure target} $expected {
        lassign $target value tolerance
        if {[dict exists $figures $figure] && ![within [dict get $figures $figure] $value $tolerance]} {
            lappend problems "$figure = [dict get $figures $figure], expected $value within $tolerance"
        }
    }
    record $name $problems
    return $figures
}

# Expects a non-zero exit, nothing on stdout and one stderr line matching the
# pattern.
proc expect_refusal {name arguments pattern} {
    set result [run $arguments]
    set problems {}
    if {[dict get $result code] == 0} {
        lappend problems "exit 0"
    }
    if {[dict get $result out] ne ""} {
        lappend problems "stdout: [dict get $result out]"
    }
    set errors [dict get $result error]
    if {[llength [split $errors \n]] != 1} {
        lappend problems "expected one stderr line, got \"$errors\""
    }
    if {![regexp -- $pattern $errors]} {
        lappend problems "stderr \"$errors\" does not match \"$pattern\""
    }
    record $name $problems
}

proc expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        record $name [list "no error, got \"$message\""]
    } elseif {![regexp -- $pattern $message]} {
        record $name [list "error \"$message\" does not match \"$pattern\""]
    } else {
        record $name {}
    }
}

# PAPER TANK
set iv [case paper_iv.txt]
set tank [case paper_ac_tank.txt]
set pair [case paper_ac_pair.txt]
set doubled [case double_loss_ac_pair.txt]

set pairFigures {
    g0 {1.44e-3 0.005}
    v0 {0.5 0.005}
}
set tankFigures {
    f0_ghz {0.0194924 0.001}
    rpd {1250 0.01}
    ld {2e-6 0.005}
    cd {32e-12 0.005}
    rl {25 0.01}
    q {5 0.01}
    g0_crit {0.8e-3 0.01}
}
set marginFigures {
    a_d {0.036 0.01}
    m {1.8 0.01}
    amp_norm {0.6667 0.01}
}

expect_figures iv_alone [list --iv $iv] $pairFigures
expect_figures tank_alone [list --ac $tank] $tankFigures
expect_figures tank_with_g0 [list --ac $tank --g0 1.44e-3 --no-add-back] \
    [dict merge $tankFigures $marginFigures [dict create g0 {1.44e-3 1e-9}]]
expect_figures tank_and_iv [list --iv $iv --ac $tank --no-add-back] \
    [dict merge $pairFigures $tankFigures $marginFigures]
set paper [expect_figures pair_added_back [list --iv $iv --ac $pair --add-back] \
    [dict merge $pairFigures $tankFigures $marginFigures]]
expect_figures pair_given_g0 [list --ac $pair --g0 1.44e-3 --add-back] \
    [dict merge $tankFigures $marginFigures [dict create g0 {1.44e-3 1e-9}]]
expect_figures iv_columns_mapped [list --iv $iv --iv-columns {v-sweep id}] $pairFigures
expect_figures iv_window [list --iv $iv --window 0.1] $pairFigures

# DOUBLED LOSS
# Twice the loss per half halves q and Rp,d, so m drops below 1.
set lossy [expect_figures doubled_loss [list --iv $iv --ac $doubled --add-back] \
    [dict merge $pairFigures {
        f0_ghz {0.0182335 0.001}
        rpd {625 0.01}
        ld {2e-6 0.005}
        cd {32e-12 0.005}
        rl {50 0.01}
        q {2.5 0.01}
        g0_crit {1.6e-3 0.01}
        a_d {0.072 0.01}
        m {0.9 0.01}
        amp_norm {0 1e-9}
    }]]
set problems {}
if {[dict exists $paper m] && [dict exists $lossy m]} {
    if {![within [expr {[dict get $lossy m] / [dict get $paper m]}] 0.5 0.01]} {
        lappend problems "m ratio [dict get $lossy m] / [dict get $paper m], expected 0.5"
    }
} else {
    lappend problems "m missing from a run"
}
record doubled_loss_halves_m $problems

# SYNTHETIC TANK
# A 2.44 GHz tank with a parallel load and the pair's capacitance and -g0 in
# the sweep. Expected values come from the closed form of Y at Im(Y) = 0.
proc synthetic_sweep {ld cd r gp pairCapacitance g0 count} {
    set pi [expr {acos(-1)}]
    set frequencies {}
    set real {}
    set imaginary {}
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        set frequency [expr {1.8e9 + 1.4e9 * $i / ($count - 1)}]
        set omega [expr {2 * $pi * $frequency}]
        set magnitude [expr {$r ** 2 + ($omega * $ld) ** 2}]
        lappend frequencies $frequency
        lappend real [expr {$gp - $g0 + $r / $magnitude}]
        lappend imaginary [expr {$omega * ($cd + $pairCapacitance) - $omega * $ld / $magnitude}]
        lappend lines [expr {$i + 2}]
    }
    return [dict create path synthetic lines $lines columns [list $frequencies $real $imaginary]]
}

set ld 2e-9
set r [expr {2 * acos(-1) * 2.44e9 * $ld / 10}]
set gp 2e-4
set pairCapacitance 0.3e-12
set cd [expr {1.0 / ((2 * acos(-1) * 2.44e9) ** 2 * $ld) - $pairCapacitance}]
set g0 5e-3
set total [expr {$cd + $pairCapacitance}]
set expectedRpd [expr {1.0 / ($gp + $r * $total / $ld)}]
set expectedF0 [expr {sqrt(($ld / $total - $r ** 2) / $ld ** 2) / (2 * acos(-1))}]
set sweep [synthetic_sweep $ld $cd $r $gp $pairCapacitance $g0 281]
set problems {}
if {[catch {startup::fit_tank $sweep $g0 0.2} fit]} {
    lappend problems $fit
} else {
    foreach {figure expected tolerance} [list f0 $expectedF0 1e-4 rpd $expectedRpd 0.005 \
        ld $ld 0.005 cd $total 0.005 gp $gp 0.005] {
        if {![within [dict get $fit $figure] $expected $tolerance]} {
            lappend problems "$figure = [dict get $fit $figure], expected $expected"
        }
    }
    set figures [startup::tank_figures [dict get $fit f0] [dict get $fit rpd] [dict get $fit ld] [dict get $fit cd]]
    set q [dict get $figures q]
    set rl [dict get $figures rl]
    if {![within [expr {2 * $q ** 2 * $rl}] $expectedRpd 0.005]} {
        lappend problems "2 q^2 rL = [expr {2 * $q ** 2 * $rl}], expected Rp,d $expectedRpd"
    }
    if {![within [expr {$rl * 2 * $total * $expectedRpd}] $ld 0.005]} {
        lappend problems "rL = $rl does not refer the parallel load into the inductor branch"
    }
}
record synthetic_parallel_load $problems

expect_error synthetic_without_add_back {startup::fit_tank $sweep 0.0 0.2} {Re\(Y\) is .* not positive}
expect_error negative_ld {startup::tank_figures 2.4e9 300 -2e-9 2e-12} {ld is .* not positive}
expect_error negative_cd {startup::tank_figures 2.4e9 300 2e-9 -2e-12} {cd is .* not positive}

# SYNTHETIC I-V
proc synthetic_iv {g0 v0 step} {
    set voltages {}
    set currents {}
    set lines {}
    for {set i -200} {$i <= 200} {incr i} {
        set voltage [expr {$i * $step}]
        lappend voltages $voltage
        lappend currents [expr {$g0 * $voltage * (($voltage / $v0) ** 2 - 1)}]
        lappend lines [expr {$i + 202}]
    }
    return [dict create path synthetic lines $lines columns [list $voltages $currents]]
}
set problems {}
set fit [startup::fit_iv [synthetic_iv 3e-3 0.25 1e-3] 0.05]
if {![within [dict get $fit g0] 3e-3 1e-6] || ![within [dict get $fit v0] 0.25 1e-6]} {
    lappend problems "g0 [dict get $fit g0], v0 [dict get $fit v0], expected 3e-3 and 0.25"
}
record synthetic_cubic $problems
expect_error synthetic_positive_slope {startup::fit_iv [synthetic_iv -3e-3 0.25 1e-3] 0.05} {slope at the origin is \+}

# BAD INPUTS
set file {[^ ]*}
foreach {name arguments pattern} [list \
    missing_file [list --iv [case missing.txt]] "missing.txt: no such file" \
    empty_file [list --iv [case empty.txt]] "empty.txt: file is empty" \
    iv_garbled [list --iv [case bad_iv_garbled.txt]] {bad_iv_garbled.txt:283: field "[^"]*x[^"]*" is not a finite number} \
    iv_nan [list --iv [case bad_iv_nan.txt]] {bad_iv_nan.txt:323: field "nan" is not a finite number} \
    iv_cut_row [list --iv [case bad_iv_cut_row.txt]] {bad_iv_cut_row.txt:603: row has 2 fields} \
    iv_short [list --iv [case bad_iv_short.txt]] {bad_iv_short.txt:333: sweep ends at 0.03 V, inside the fit window} \
    iv_sparse [list --iv [case bad_iv_sparse.txt]] {bad_iv_sparse.txt:[0-9]+-[0-9]+: .* holds 5 points below 0 V and 5 above} \
    iv_narrow_window [list --iv $iv --window 0.005] {paper_iv.txt:[0-9]+-[0-9]+: .* holds 5 points below 0 V and 5 above} \
    iv_wide_window [list --iv $iv --window 0.4] {paper_iv.txt:3: sweep starts at -0.3 V, inside the fit window} \
    iv_unsorted [list --iv [case bad_iv_unsorted.txt]] {bad_iv_unsorted.txt:314: .* not sorted} \
    iv_repeated [list --iv [case bad_iv_repeated.txt]] {bad_iv_repeated.txt:294: .* repeats the one of line 293} \
    iv_swapped [list --iv [case bad_iv_swapped.txt]] {bad_iv_swapped.txt:[0-9]+-[0-9]+: slope at the origin is \+0.00144} \
    iv_no_column [list --iv [case bad_iv_no_column.txt]] {bad_iv_no_column.txt:2: no column "id"} \
    iv_wrong_mapping [list --iv $iv --iv-columns {v(vd) id}] {paper_iv.txt:2: no column "v\(vd\)"} \
    iv_no_header [list --iv [case bad_iv_no_header.txt]] {bad_iv_no_header.txt:2: no header line} \
    iv_blank [list --iv [case bad_iv_blank.txt]] {bad_iv_blank.txt:202: blank line inside the data} \
    ac_garbled [list --ac [case bad_ac_garbled.txt]] {bad_ac_garbled.txt:103: field "[^"]*x[^"]*" is not a finite number} \
    ac_inf [list --ac [case bad_ac_inf.txt]] {bad_ac_inf.txt:203: field "inf" is not a finite number} \
    ac_cut_field [list --ac [case bad_ac_cut_field.txt]] {bad_ac_cut_field.txt:453: last line is not terminated} \
    ac_short [list --ac [case bad_ac_short.txt]] {bad_ac_short.txt:123: Im\(Y\) is still negative at the last point} \
    ac_few_above [list --ac [case bad_ac_few_above.txt]] {bad_ac_few_above.txt:147-148: crossing has 145 points below it and 3 above} \
    ac_unsorted [list --ac [case bad_ac_unsorted.txt]] {bad_ac_unsorted.txt:54: .* not sorted} \
    ac_repeated [list --ac [case bad_ac_repeated.txt]] {bad_ac_repeated.txt:304: .* repeats the one of line 303} \
    ac_inverted [list --ac [case bad_ac_inverted.txt]] {bad_ac_inverted.txt:147-148: Im\(Y\) crosses zero only from positive to negative} \
    ac_no_column [list --ac [case bad_ac_no_column.txt]] {bad_ac_no_column.txt:2: no column "yim"} \
    ac_empty [list --ac [case empty.txt]] "empty.txt: file is empty" \
    pair_not_added_back [list --iv $iv --ac $pair --no-add-back] {paper_ac_pair.txt:147-148: Re\(Y\) is -0.00064 A/V at the crossing} \
    pair_alone_not_added_back [list --ac $pair] {paper_ac_pair.txt:147-148: Re\(Y\) is -0.00064} \
    good_iv_bad_ac [list --iv $iv --ac [case bad_ac_garbled.txt] --add-back] {bad_ac_garbled.txt:103:} \
    bad_iv_good_ac [list --iv [case bad_iv_swapped.txt] --ac $pair --add-back] {bad_iv_swapped.txt:} \
    add_back_unstated [list --iv $iv --ac $pair] {--add-back or --no-add-back} \
    add_back_without_g0 [list --ac $pair --add-back] {--add-back needs g0} \
    g0_twice [list --iv $iv --g0 1e-3] {not both} \
    no_input {} {give --iv, --ac or both} \
    bad_window [list --iv $iv --window -0.05] {--window needs a positive number} \
    unknown_option [list --iv $iv --frobnicate 1] {unknown option} \
] {
    expect_refusal $name $arguments "^extract: .*$pattern"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
