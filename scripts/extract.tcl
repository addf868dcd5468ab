#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] startup.tcl]

set usage {usage: extract.tcl ?--iv FILE? ?--ac FILE? ?options?
  --iv FILE             DC I-V of the pair, columns vd and id
  --ac FILE             admittance of the differential port, columns frequency, yre and yim
  --window VOLTS        half-width of the cubic fit around 0 V (0.05)
  --fit-band FRACTION   tank fit uses frequencies within this fraction of f0 (0.2)
  --iv-columns "V I"    header names of the I-V columns ("vd id")
  --ac-columns "F G B"  header names of the AC columns ("frequency yre yim")
  --g0 SIEMENS          g0 known beforehand, in place of --iv
  --add-back            the AC sweep holds the biased pair, so g0 is added back to Re(Y)
  --no-add-back         the AC sweep holds the tank alone}

proc usage_error {message} {
    puts stderr "extract: $message (see --help)"
    exit 2
}

proc positive_number {option value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        usage_error "$option needs a positive number, got \"$value\""
    }
    return $value
}

# OPTIONS
set settings [dict create iv {} ac {} window 0.05 band 0.2 \
    ivColumns {vd id} acColumns {frequency yre yim} g0 {} addBack {}]
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    if {$option in {--add-back --no-add-back}} {
        if {[dict get $settings addBack] ne ""} {
            usage_error "give --add-back or --no-add-back once"
        }
        dict set settings addBack [expr {$option eq "--add-back"}]
        continue
    }
    if {$option in {-h --help}} {
        puts $usage
        exit 0
    }
    if {[llength $arguments] == 0} {
        usage_error "$option needs a value"
    }
    set arguments [lassign $arguments value]
    switch -- $option {
        --iv { dict set settings iv $value }
        --ac { dict set settings ac $value }
        --window { dict set settings window [positive_number $option $value] }
        --fit-band { dict set settings band [positive_number $option $value] }
        --g0 { dict set settings g0 [positive_number $option $value] }
        --iv-columns {
            if {[catch {llength $value} length] || $length != 2} {
                usage_error "--iv-columns needs two names, got \"$value\""
            }
            dict set settings ivColumns $value
        }
        --ac-columns {
            if {[catch {llength $value} length] || $length != 3} {
                usage_error "--ac-columns needs three names, got \"$value\""
            }
            dict set settings acColumns $value
        }
        default { usage_error "unknown option $option" }
    }
}

# consistency
dict with settings {}
if {$iv eq "" && $ac eq ""} {
    usage_error "give --iv, --ac or both"
}
if {$iv ne "" && $g0 ne ""} {
    usage_error "give g0 by --iv or by --g0, not both"
}
set haveG0 [expr {$iv ne "" || $g0 ne ""}]
if {$addBack ne "" && $ac eq ""} {
    usage_error "--add-back and --no-add-back apply to an --ac sweep"
}
if {$addBack eq 1 && !$haveG0} {
    usage_error "--add-back needs g0 from --iv or --g0"
}
# A biased sweep read without the add-back inflates Rp,d and m, silently when
# m < 1, so the caller must say which sweep it is whenever g0 is known.
if {$ac ne "" && $haveG0 && $addBack eq ""} {
    usage_error "say whether the AC sweep holds the biased pair with --add-back or --no-add-back"
}

# EXTRACTION
set figures [dict create]
set status [catch {
    if {$iv ne ""} {
        set pair [startup::fit_iv [startup::read_sweep $iv $ivColumns] $window]
        set g0 [dict get $pair g0]
        dict set figures g0 $g0
        dict set figures v0 [dict get $pair v0]
    } elseif {$g0 ne ""} {
        dict set figures g0 $g0
    }
    if {$ac ne ""} {
        set conductance [expr {$addBack eq 1 ? $g0 : 0.0}]
        set fit [startup::fit_tank [startup::read_sweep $ac $acColumns] $conductance $band]
        set tank [startup::tank_figures [dict get $fit f0] [dict get $fit rpd] \
            [dict get $fit ld] [dict get $fit cd]]
        dict set figures f0_ghz [expr {[dict get $tank f0] * 1e-9}]
        foreach name {rpd ld cd rl q} {
            dict set figures $name [dict get $tank $name]
        }
        if {$g0 ne ""} {
            set figures [dict merge $figures [startup::margin $g0 $tank]]
        }
        dict set figures g0_crit [dict get $tank g0_crit]
    }
} message]
if {$status != 0} {
    puts stderr "extract: [string map {\n { }} $message]"
    exit 1
}

# REPORT
foreach name {g0 v0 f0_ghz rpd ld cd rl q a_d m g0_crit amp_norm} {
    if {[dict exists $figures $name]} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
