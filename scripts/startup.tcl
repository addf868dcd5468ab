package require Tcl 8.6
package require math::linearalgebra
package provide startup 0.1

namespace eval startup {
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable minimumWindowSide 7
    variable minimumCrossingSide 5
    variable rankTolerance 1e-10
}

proc startup::fail {where message} {
    return -code error -errorcode {STARTUP INPUT} "$where: $message"
}

proc startup::span {path lines first last} {
    return "$path:[lindex $lines $first]-[lindex $lines $last]"
}

# READING

# Returns a dict with the file's path, the line number of every data row and
# one list of values per requested column, the first column being the sweep.
proc startup::read_sweep {path names} {
    variable numberPattern

    if {![file exists $path]} {
        fail $path "no such file"
    }
    if {[catch {open $path r} channel]} {
        fail $path "cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail $path "file is empty"
    }

    set header {}
    set indices {}
    set rowLines {}
    set columns [lrepeat [llength $names] {}]
    set blankLine 0
    set lineNumber 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineNumber
        set line [string trimright $line \r]
        set trimmed [string trim $line]

        # comments and header
        if {$header eq ""} {
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set header [regexp -all -inline {\S+} $line]
            if {[regexp $numberPattern [lindex $header 0]]} {
                fail "$path:$lineNumber" "no header line, the first line holds numbers"
            }
            foreach name $names {
                set matches [lsearch -all -exact -nocase $header $name]
                if {[llength $matches] == 0} {
                    fail "$path:$lineNumber" "no column \"$name\" in the header ([join $header { }])"
                }
                if {[llength $matches] > 1} {
                    fail "$path:$lineNumber" "column \"$name\" appears [llength $matches] times in the header"
                }
                lappend indices [lindex $matches 0]
            }
            continue
        }

        # data rows
        if {$trimmed eq ""} {
            if {$blankLine == 0} {
                set blankLine $lineNumber
            }
            continue
        }
        if {$blankLine != 0} {
            fail "$path:$blankLine" "blank line inside the data"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path:$lineNumber" "row has [llength $fields] fields but the header names [llength $header]"
        }
        foreach field $fields {
            if {![regexp $numberPattern $field] || abs(double($field)) > 1.7976931348623157e308} {
                fail "$path:$lineNumber" "field \"$field\" is not a finite number"
            }
        }
        set column 0
        foreach index $indices {
            lset columns $column end+1 [expr {double([lindex $fields $index])}]
            incr column
        }
        lappend rowLines $lineNumber
    }

    if {$header eq ""} {
        fail $path "no header line, only comments"
    }
    if {[llength $rowLines] == 0} {
        fail "$path:$lineNumber" "header but no data rows"
    }
    # A writer that was stopped leaves its last line without a newline, even
    # when the cut falls inside a field and every field still parses.
    if {[string index $text end] ne "\n"} {
        fail "$path:$lineNumber" "last line is not terminated, the file was cut short"
    }

    # sweep order
    set sweep [lindex $columns 0]
    for {set i 1} {$i < [llength $sweep]} {incr i} {
        set previous [lindex $sweep [expr {$i - 1}]]
        set value [lindex $sweep $i]
        set here "$path:[lindex $rowLines $i]"
        set previousLine [lindex $rowLines [expr {$i - 1}]]
        if {$value == $previous} {
            fail $here "sweep value $value repeats the one of line $previousLine"
        }
        if {$value < $previous} {
            fail $here "sweep value $value is below $previous of line $previousLine, the sweep is not sorted"
        }
    }

    return [dict create path $path lines $rowLines columns $columns]
}

# LINEAR LEAST SQUARES

# Solves rows * x = right in the least-squares sense by tcllib's SVD after
# scaling every column to unit norm.
proc startup::least_squares {rows right} {
    variable rankTolerance

    set rowCount [llength $rows]
    set unknowns [llength [lindex $rows 0]]
    if {$rowCount < $unknowns} {
        error "least squares needs at least $unknowns rows, got $rowCount"
    }

    # column scaling
    set matrix $rows
    set scales {}
    for {set j 0} {$j < $unknowns} {incr j} {
        set column [math::linearalgebra::getcol $rows $j]
        set scale [math::linearalgebra::norm_two $column]
        if {$scale == 0.0} {
            error "least squares column $j is zero"
        }
        math::linearalgebra::setcol matrix $j [math::linearalgebra::scale [expr {1.0 / $scale}] $column]
        lappend scales $scale
    }

    # tcllib's leastSquaresSVD divides by every singular value above zero and
    # returns one of the many solutions of a singular matrix without a word,
    # so we take the decomposition ourselves and refuse a near-singular matrix.
    lassign [math::linearalgebra::determineSVD $matrix] leftVectors singular rightVectors
    if {[tcl::mathfunc::min {*}$singular] <= $rankTolerance * [tcl::mathfunc::max {*}$singular]} {
        error "least squares matrix is rank deficient"
    }

    # solution from the decomposition
    set solution [lrepeat $unknowns 0.0]
    for {set j 0} {$j < $unknowns} {incr j} {
        set weight [expr {[math::linearalgebra::dotproduct [math::linearalgebra::getcol $leftVectors $j] $right]
            / [lindex $singular $j]}]
        set solution [math::linearalgebra::axpy $weight [math::linearalgebra::getcol $rightVectors $j] $solution]
    }
    set result {}
    foreach value $solution scale $scales {
        lappend result [expr {$value / $scale}]
    }
    return $result
}

# PAIR I-V

# Fits a0 + a1 V + a2 V^2 + a3 V^3 inside +-window and returns g0 = -a1 and
# V0 = sqrt(g0/a3) with the coefficients.
proc startup::fit_iv {sweep window} {
    variable minimumWindowSide

    set path [dict get $sweep path]
    set lines [dict get $sweep lines]
    lassign [dict get $sweep columns] voltages currents
    set last [expr {[llength $voltages] - 1}]
    if {!($window > 0)} {
        error "fit window must be positive, got $window"
    }

    # window coverage
    set edge [expr {$window * (1.0 - 1e-6)}]
    if {[lindex $voltages 0] > -$edge} {
        fail "$path:[lindex $lines 0]" "sweep starts at [lindex $voltages 0] V, inside the fit window of +-$window V"
    }
    if {[lindex $voltages end] < $edge} {
        fail "$path:[lindex $lines end]" "sweep ends at [lindex $voltages end] V, inside the fit window of +-$window V"
    }

    # points in the window
    set limit [expr {$window * (1.0 + 1e-9)}]
    set zero [expr {$window * 1e-9}]
    set rows {}
    set right {}
    set below 0
    set above 0
    set first -1
    set final -1
    for {set i 0} {$i <= $last} {incr i} {
        set voltage [lindex $voltages $i]
        if {abs($voltage) > $limit} {
            continue
        }
        if {$first < 0} {
            set first $i
        }
        set final $i
        if {$voltage < -$zero} {
            incr below
        } elseif {$voltage > $zero} {
            incr above
        }
        set x [expr {$voltage / $window}]
        lappend rows [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}]]
        lappend right [lindex $currents $i]
    }
    if {$below < $minimumWindowSide || $above < $minimumWindowSide} {
        set where [expr {$first < 0 ? "$path" : [span $path $lines $first $final]}]
        fail $where "the +-$window V window holds $below points below 0 V and $above above, at least $minimumWindowSide each needed"
    }

    # cubic fit
    lassign [least_squares $rows $right] c0 c1 c2 c3
    set a0 $c0
    set a1 [expr {$c1 / $window}]
    set a2 [expr {$c2 / $window ** 2}]
    set a3 [expr {$c3 / $window ** 3}]
    set g0 [expr {-$a1}]
    set where [span $path $lines $first $final]
    if {$g0 <= 0} {
        fail $where [format "slope at the origin is %+.4g A/V, not negative, so the sweep is no negative conductance (current sign swapped?)" $a1]
    }
    if {$a3 <= 0} {
        fail $where [format "cubic coefficient is %.4g A/V^3, not positive, so V0 is undefined" $a3]
    }
    set v0 [expr {sqrt($g0 / $a3)}]

    return [dict create g0 $g0 v0 $v0 a0 $a0 a1 $a1 a2 $a2 a3 $a3 points [llength $rows]]
}

# TANK ADMITTANCE

# Third-order Lagrange interpolation through four points.
proc startup::interpolate {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Locates the upward zero crossing of Im(Y), takes Rp,d there, and fits
# Y = Gp + j w Cd + 1/(r + j w Ld) on the points within band*f0 of it.
# addBack is added to every Re(Y) first.
proc startup::fit_tank {sweep addBack band} {
    variable minimumCrossingSide

    set path [dict get $sweep path]
    set lines [dict get $sweep lines]
    lassign [dict get $sweep columns] frequencies real imaginary
    set count [llength $frequencies]
    if {!($band > 0)} {
        error "fit band must be positive, got $band"
    }
    if {[lindex $frequencies 0] <= 0} {
        fail "$path:[lindex $lines 0]" "frequency [lindex $frequencies 0] Hz is not positive"
    }

    # add-back
    set conductance {}
    foreach value $real {
        lappend conductance [expr {$value + $addBack}]
    }

    # upward crossing
    set crossings {}
    set downward {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set here [lindex $imaginary $i]
        set next [lindex $imaginary [expr {$i + 1}]]
        if {$here < 0 && $next >= 0} {
            lappend crossings $i
        } elseif {$here >= 0 && $next < 0} {
            lappend downward $i
        }
    }
    if {[llength $crossings] == 0} {
        if {[llength $downward] > 0} {
            set i [lindex $downward 0]
            fail [span $path $lines $i [expr {$i + 1}]] "Im(Y) crosses zero only from positive to negative, capacitive to inductive (sign of Im(Y) swapped?)"
        }
        if {[lindex $imaginary end] < 0} {
            fail "$path:[lindex $lines end]" [format "Im(Y) is still negative at the last point (%.6g Hz), the sweep stops before the crossing" [lindex $frequencies end]]
        }
        fail "$path:[lindex $lines 0]" [format "Im(Y) is already positive at the first point (%.6g Hz), the sweep starts after the crossing" [lindex $frequencies 0]]
    }
    if {[llength $crossings] > 1} {
        set places {}
        foreach i $crossings {
            lappend places [lindex $lines $i]
        }
        fail $path "Im(Y) crosses zero upward [llength $crossings] times (lines [join $places {, }]), one resonance expected"
    }
    set k [lindex $crossings 0]
    set below [expr {$k + 1}]
    set above [expr {$count - $k - 1}]
    if {$below < $minimumCrossingSide || $above < $minimumCrossingSide} {
        fail [span $path $lines $k [expr {$k + 1}]] "crossing has $below points below it and $above above, at least $minimumCrossingSide each needed"
    }

    # crossing by cubic interpolation, bisected a bounded number of times
    set neighbours [lrange $frequencies [expr {$k - 1}] [expr {$k + 2}]]
    set imaginaryNear [lrange $imaginary [expr {$k - 1}] [expr {$k + 2}]]
    set low [lindex $frequencies $k]
    set high [lindex $frequencies [expr {$k + 1}]]
    if {[lindex $imaginary [expr {$k + 1}]] == 0} {
        set low $high
    }
    for {set i 0} {$i < 200 && $high - $low > 1e-15 * $high} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[interpolate $neighbours $imaginaryNear $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f0 [expr {0.5 * ($low + $high)}]
    set g [interpolate $neighbours [lrange $conductance [expr {$k - 1}] [expr {$k + 2}]] $f0]
    if {$g <= 0} {
        fail [span $path $lines $k [expr {$k + 1}]] [format "Re(Y) is %.4g A/V at the crossing (%.6g Hz), not positive (pair conductance not added back?)" $g $f0]
    }
    set rpd [expr {1.0 / $g}]

    # fit band
    set rows {}
    set right {}
    set fitBelow 0
    set fitAbove 0
    set first -1
    set final -1
    set omega0 [expr {2.0 * acos(-1) * $f0}]
    for {set i 0} {$i < $count} {incr i} {
        set s [expr {[lindex $frequencies $i] / $f0}]
        if {abs($s - 1.0) > $band} {
            continue
        }
        if {$first < 0} {
            set first $i
        }
        set final $i
        if {$s < 1.0} {
            incr fitBelow
        } else {
            incr fitAbove
        }
        set yr [expr {[lindex $conductance $i] / $g}]
        set yi [expr {[lindex $imaginary $i] / $g}]
        lappend rows [list $yr [expr {-$s * $yi}] 0.0 [expr {$s * $s}]]
        lappend right 1.0
        lappend rows [list $yi [expr {$s * $yr}] [expr {-$s}] 0.0]
        lappend right 0.0
    }
    if {$fitBelow < $minimumCrossingSide || $fitAbove < $minimumCrossingSide} {
        fail [span $path $lines $first $final] "within $band of f0 there are $fitBelow points below it and $fitAbove above, at least $minimumCrossingSide each needed"
    }

    # The model gives Y (r + j w Ld) = 1 + Gp r + j w (Gp Ld + Cd r) - w^2 Ld Cd.
    # Divided by 1 + Gp r it is linear in the four unknowns below. Fixing the
    # constant at 1 with Gp r as a fifth unknown would not do, because
    # Gp r = -1 with every other unknown zero solves that form exactly.
    lassign [least_squares $rows $right] scaledA scaledB scaledF scaledD
    set a [expr {$scaledA / $g}]
    set b [expr {$scaledB / ($g * $omega0)}]
    set f [expr {$scaledF / $omega0}]
    set d [expr {$scaledD / $omega0 ** 2}]
    set cd [expr {$d / $b}]
    set gp [expr {($f - $cd * $a) / $b}]
    set denominator [expr {1.0 - $gp * $a}]
    set ld [expr {$denominator > 0 ? $b / $denominator : -Inf}]

    # residual
    set sum 0.0
    set solution [list $scaledA $scaledB $scaledF $scaledD]
    foreach row $rows value $right {
        set estimate 0.0
        foreach coefficient $row unknown $solution {
            set estimate [expr {$estimate + $coefficient * $unknown}]
        }
        set sum [expr {$sum + ($estimate - $value) ** 2}]
    }
    set residual [expr {sqrt($sum / [llength $rows])}]

    set where [span $path $lines $first $final]
    if {!($ld > 0)} {
        fail $where [format "fitted Ld is %.4g H, not positive, so the sweep is no parallel tank" $ld]
    }
    if {!($cd > 0)} {
        fail $where [format "fitted Cd is %.4g F, not positive, so the sweep is no parallel tank" $cd]
    }

    return [dict create f0 $f0 rpd $rpd ld $ld cd $cd gp $gp residual $residual points [expr {[llength $rows] / 2}]]
}

# FIGURES

# Refers every loss to a series rd in the inductive branch, so rd and q
# reproduce Rp,d = 2 q^2 rL exactly.
proc startup::tank_figures {f0 rpd ld cd} {
    foreach {name value} [list f0 $f0 rpd $rpd ld $ld cd $cd] {
        if {!($value > 0)} {
            return -code error -errorcode {STARTUP FIGURE} "$name is $value, not positive"
        }
    }
    set rd [expr {$ld / ($cd * $rpd)}]
    return [dict create f0 $f0 rpd $rpd ld $ld cd $cd rd $rd \
        rl [expr {$rd / 2.0}] \
        q [expr {sqrt($ld / $cd) / $rd}] \
        g0_crit [expr {1.0 / $rpd}]]
}

proc startup::margin {g0 tank} {
    if {!($g0 > 0)} {
        return -code error -errorcode {STARTUP FIGURE} "g0 is $g0, not positive"
    }
    set m [expr {$g0 * [dict get $tank rpd]}]
    return [dict create \
        a_d [expr {$g0 * [dict get $tank rl]}] \
        m $m \
        amp_norm [expr {$m > 1.0 ? sqrt(1.0 - 1.0 / $m) : 0.0}]]
}
