#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] benches modellib.tcl]

set corner [bench::corner_option $argv]
set setup [bench::setup model_sweeps $corner]
bench::prepare $setup
set dir [dict get $setup dir]
set root [dict get $setup root]
set started [clock milliseconds]

# BLOCK BENCHES
set band [bench::band_choice $setup [dict get [bench::search_timing] tick]]
set pair [model::pair $setup]
set detector [model::detector $setup [expr {[dict get $band band_f_ghz] * 1e9}]]
set varactor [model::varactor $setup [expr {[dict get $band band_f_ghz] * 1e9}]]
set image [model::compile $setup model_sweep]
set temperature [dict get [bench::corner_table] $corner temp]

# EVERY BANK CODE
file mkdir [file join $root build model]
set path [file join $root build model sweeps_$corner.txt]
set tune_path [file join $root build model tune_$corner.txt]
set rows {}
set tune_rows {}
for {set bank 0} {$bank < 16} {incr bank} {
    set port [model::port $setup $bank [dict get $pair codes]]
    set parameters [file join $dir bank_$bank.parameters]
    model::write_parameters $parameters $temperature $detector [dict get $pair codes] [dict get $port codes] $varactor
    set output [model::simulate $image [list +parameters=$parameters]]
    set count 0
    set tunes 0
    foreach line [split $output \n] {
        if {[regexp {^tail (\d+) m (\S+) vpp (\S+) t90_ns (\S+)$} $line -> tail m vpp t90]} {
            # The model gives -1 where the tank does not start.
            if {$t90 < 0} {
                set t90 nan
            } else {
                set t90 [format %.3f $t90]
            }
            lappend rows [format "%d %d %.5f %.5f %s" $bank $tail $m $vpp $t90]
            incr count
        } elseif {[regexp {^tune (\S+) tail (\d+) f_ghz (\S+)$} $line -> tune tail frequency]} {
            lappend tune_rows [format "%d %d %.4f %.6f" $bank $tail $tune $frequency]
            incr tunes
        }
    }
    if {$count != 32 || $tunes != 9} {
        bench::fail "the model sweep of bank code $bank printed $count tail codes and $tunes VTUNE points, not 32 and 9"
    }
    puts [format "model sweeps: %s bank code %2d, f0 %.4f GHz at tail code 24, m %.3f to %.3f" $corner $bank \
        [expr {[dict get $port codes 24 f0] * 1e-9}] \
        [lindex [split [lindex $rows end-31] " "] 2] [lindex [split [lindex $rows end] " "] 2]]
}

# RECORD
set channel [open $path w]
puts $channel "# band [dict get $band bank_code]"
puts $channel [format "# %s, real-number model from block benches on the extracted core, V0 over +-%.2f V" \
    $corner $model::cubicSpan]
puts $channel "bank tail m vpp t90_ns"
puts $channel [join $rows \n]
close $channel
# The varactor is read once, at the chosen band's frequency, for every band.
set channel [open $tune_path w]
puts $channel "# band [dict get $band bank_code]"
puts $channel [format "# %s, real-number model, varactor at %.4f GHz and 0.8 Vpp, frequency at the tail code nearest 0.8 Vpp" \
    $corner [dict get $band band_f_ghz]]
puts $channel "bank tail vtune f_ghz"
puts $channel [join $tune_rows \n]
close $channel
puts [format "model sweeps: %s written, band code %d, %.0f s" $path [dict get $band bank_code] \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
