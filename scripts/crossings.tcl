#!/usr/bin/env tclsh

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CROSSINGS
# Combinations of the specification's ranges that the three corners leave out.
set crossings {
    slow_hot {process ss vdd 1.62 temp 85 res high cap high}
    fast_hot_low {process ff vdd 1.62 temp 85 res low cap low}
    fast_cold_high {process ff vdd 1.98 temp -40 res low cap low}
    slow_passives_low {process ss vdd 1.62 temp -40 res low cap low}
    fast_passives_high {process ff vdd 1.98 temp 85 res high cap high}
}
set benches {tuning trim detector_trip}
set macro_crossings {slow_hot fast_hot_low}

set views {schematic extracted}
set run ""
foreach {option value} $argv {
    switch -- $option {
        --views { set views $value }
        --run { set run $value }
        default { puts stderr "crossings: unknown option $option"; exit 1 }
    }
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CONFIGURATIONS
# The project's library, drawn cells, spice settings and benches, with the specification's rows freed of
# their corners and samples, so that signoff judges every row once at each crossing.
proc blocks {text} {
    set blocks {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^\[} $line] && [llength $current] > 0} {
            lappend blocks [join $current \n]
            set current {}
        }
        lappend current $line
    }
    lappend blocks [join $current \n]
    return $blocks
}

proc configuration {name corners benches crossings} {
    set lines [list "name = \"$name\"" {kind = "models"} {kit = "sky130"} {[models]} \
        {no_liberty = "an LC oscillator macro has no timing arcs"}]
    foreach corner $corners {
        lappend lines {[[corner]]} "name = \"$corner\""
        dict for {key value} [dict get $crossings $corner] {
            lappend lines [expr {[string is double $value] ? "$key = $value" : "$key = \"$value\""}]
        }
    }
    foreach file {signoff/joilc.limits.toml signoff/joilc.toml} {
        foreach block [blocks [read_file $file]] {
            set head [lindex [split $block \n] 0]
            switch -- $head {
                {[library]} - {[spice]} - {[[cell]]} {
                    if {$file eq "signoff/joilc.toml"} {
                        lappend lines $block
                    }
                }
                {[[bench]]} {
                    regexp {name = "([^"]+)"} $block -> bench
                    if {$bench in $benches} {
                        lappend lines $block
                    }
                }
                {[[spec]]} {
                    regexp {figure = "([^."]+)\.} $block -> bench
                    if {$bench in $benches && ![string match "*stretch = true*" $block]} {
                        lappend lines {*}[lsearch -all -inline -not -regexp [split $block \n] \
                            {^(corners|samples|statistic|reason) =}]
                    }
                }
            }
        }
    }
    return "[join $lines \n]\n"
}

# RUNS
# One signoff sim for the three short benches at all five crossings and one for the macro
# at its two, side by side, each in its own folder.
proc run_view {view crossings benches macro_crossings} {
    set dir [file join build crossings $view]
    file delete -force $dir
    file mkdir $dir
    write_file build/crossings/crossings.toml \
        [configuration crossings [dict keys $crossings] [concat $benches macro] $crossings]
    set flag [expr {$view eq "schematic" ? "--schematic" : ""}]
    set short "signoff sim build/crossings/crossings.toml $benches $flag --samples 0 -j 6 --out $dir/short > $dir/short.log 2>&1"
    set macro "signoff sim build/crossings/crossings.toml macro $flag --samples 0 -j 2 --corner [join $macro_crossings ,] --out $dir/macro > $dir/macro.log 2>&1"
    write_file $dir/commit "[commit]\n"
    exec sh -c "$short & short=\$!; $macro & macro=\$!; wait \$short; echo short \$? > $dir/status; wait \$macro; echo macro \$? >> $dir/status"
    return [failures $view]
}

# A view left out of --run keeps the logs and the commit of its last run.
proc failures {view} {
    set failed {}
    foreach line [split [string trim [read_file [file join build crossings $view status]]] \n] {
        lassign $line name status
        if {$status != 0} {
            lappend failed $name
        }
    }
    return $failed
}

# RESULTS
# Rows come from the lines that signoff sim prints, "row NAME, VERDICT at CORNER", and figures
# from the lines "name = number" of each run's own log.
proc results {view benches} {
    set figures [dict create]
    set rows [dict create]
    set runs [dict create]
    foreach part {short macro} {
        set log [file join build crossings $view $part.log]
        if {[file exists $log]} {
            foreach line [split [read_file $log] \n] {
                if {[regexp {^row (\S+), ([^:]+):} $line -> row verdict]} {
                    dict set rows $row verdict $verdict
                }
            }
        }
        set values [file join build crossings $view $part spec values.csv]
        if {[file exists $values]} {
            foreach line [lrange [split [string trim [read_file $values]] \n] 1 end] {
                lassign [split $line ,] row corner value unit
                dict set rows $row $corner "$value $unit"
            }
        }
        foreach bench $benches {
            foreach folder [glob -nocomplain -directory [file join build crossings $view $part spec $bench] -type d *] {
                set corner [file tail $folder]
                foreach name {run.log command.log} {
                    set path [file join $folder $name]
                    if {![file exists $path]} {
                        continue
                    }
                    dict set runs $bench $corner $path
                    foreach line [split [read_file $path] \n] {
                        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$} [string trim $line] -> figure value]} {
                            dict set figures $bench $figure $corner $value
                        }
                    }
                }
            }
        }
    }
    return [dict create figures $figures rows $rows runs $runs]
}

proc table {header rows} {
    set lines [list ".. csv-table::" "   :header: [join [lmap cell $header {string cat \" $cell \"}] {, }]" ""]
    foreach row $rows {
        lappend lines "   [join [lmap cell $row {string cat \" $cell \"}] {, }]"
    }
    return [join $lines \n]
}

proc view_section {view crossings benches macro_crossings failed} {
    set result [results $view [concat $benches macro]]
    set names [dict keys $crossings]
    set title [expr {$view eq "schematic" ? "Schematic" : "Extracted core"}]
    set lines [list $title [string repeat - [string length $title]] "" \
        "Run at commit [string trim [read_file [file join build crossings $view commit]]]." ""]
    if {[llength $failed] > 0} {
        lappend lines "signoff sim exited with an error for the [join $failed { and }] benches. The logs are in build/crossings/$view/." ""
    }

    # rows
    set body {}
    dict for {row values} [dict get $result rows] {
        set cells [list $row]
        foreach corner $names {
            lappend cells [expr {[dict exists $values $corner] ? [dict get $values $corner] : "not run"}]
        }
        lappend cells [expr {[dict exists $values verdict] ? [dict get $values verdict] : "no verdict"}]
        lappend body $cells
    }
    lappend lines "Each row's figure at each crossing, and signoff's verdict over the crossings where it ran:" "" \
        [table [concat row $names verdict] $body] ""

    # runs that printed no figures
    foreach bench [concat $benches macro] {
        set run_corners [expr {$bench eq "macro" ? $macro_crossings : $names}]
        foreach corner $run_corners {
            if {![dict exists [dict get $result runs] $bench $corner]} {
                lappend lines "- $bench left no log at $corner."
            }
        }
    }
    lappend lines ""

    # figures
    foreach bench [concat $benches macro] {
        if {![dict exists [dict get $result figures] $bench]} {
            continue
        }
        set run_corners [expr {$bench eq "macro" ? $macro_crossings : $names}]
        set body {}
        dict for {name values} [dict get $result figures $bench] {
            set cells [list $name]
            foreach corner $run_corners {
                lappend cells [expr {[dict exists $values $corner] ? [dict get $values $corner] : "none"}]
            }
            lappend body $cells
        }
        lappend lines "Figures of $bench:" "" [table [concat figure $run_corners] $body] ""
    }
    return [join $lines \n]
}

# DOCUMENT
if {$run eq ""} {
    set run $views
}
set sections {}
foreach view $views {
    puts "crossings: $view view"
    flush stdout
    if {$view in $run} {
        set failed [run_view $view $crossings $benches $macro_crossings]
    } else {
        set failed [failures $view]
    }
    lappend sections [view_section $view $crossings $benches $macro_crossings $failed]
}

set body {}
dict for {name values} $crossings {
    lappend body [list $name [dict get $values process] "[dict get $values vdd] V" \
        "[dict get $values temp] C" [dict get $values res]]
}
set text [join [list "Corner crossings" "================" "" \
    "This file is written by \`make crossings\` (scripts/crossings.tcl) from its own runs. Each bench runs once a crossing through \`signoff sim\` with no mismatch samples, and signoff judges the specification's rows at every crossing, whatever corners the rows name. The trim, tuning and detector_trip benches run at all five crossings, the macro bench at slow_hot and fast_hot_low. The schematic view simulates every leaf as a schematic, with the wiring estimates that spice/core.spice held at its commit. The extracted view takes the drawn leaves' extracted netlists, as signoff/joilc.toml gives them." "" \
    [table {crossing process supply temperature "res and cap"} $body] "" \
    {*}$sections] \n]
write_file doc/crossings.rst "$text\n"
puts "crossings: wrote doc/crossings.rst"
