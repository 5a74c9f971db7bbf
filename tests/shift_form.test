# ----------------------------------------------------------------------------
# shift_form.test : equation core with the tabulated V_DS shift
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {model spec extract core} {
    source [file join $root pigtrim $part.tcl]
}

set vt [pigtrim::model::thermal_voltage 27]
set knots {}
for {set index 0} {$index <= 48} {incr index} {
    lappend knots [expr {0.02 + 0.01 * $index}]
}

proc linear_table {device} {
    global knots
    dict set device shift [pigtrim::core::spline $knots \
        [lmap vds $knots {expr {[dict get $device lambda] * $vds}}]]
    return $device
}

proc relative {a b} {
    expr {abs($a - $b) / max(abs($b), 1e-300)}
}

# worst relative difference of two columns of two curves, over the points
# where the second curve's column exceeds a share of its own peak
proc worst_difference {curve other column {share 0.0}} {
    set peak 0.0
    foreach point $other {
        set peak [expr {max($peak, abs([lindex $point $column]))}]
    }
    set worst 0.0
    foreach point $curve reference $other {
        set value [lindex $reference $column]
        if {abs($value) > $share * $peak} {
            set worst [expr {max($worst, [relative [lindex $point $column] $value])}]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Spline
# ----------------------------------------------------------------------------

test spline-knots {the spline passes through every knot} -body {
    set values [lmap x $knots {expr {sin(20.0 * $x)}}]
    set spline [pigtrim::core::spline $knots $values]
    set worst 0.0
    foreach x $knots y $values {
        set worst [expr {max($worst, abs([lindex [pigtrim::core::shift_at $spline $x] 0] - $y))}]
    }
    expr {$worst < 1e-15}
} -result 1

test spline-linear {a straight table gives a straight line and no curvature} -body {
    set spline [pigtrim::core::spline $knots [lmap x $knots {expr {0.03 * $x + 0.001}}]]
    lassign [pigtrim::core::shift_at $spline 0.1234] value slope bend
    list [expr {abs($value - (0.03 * 0.1234 + 0.001)) < 1e-15}] [expr {abs($slope - 0.03) < 1e-12}] \
        [expr {abs($bend) < 1e-9}]
} -result {1 1 1}

test spline-smooth {value, slope and curvature agree on both sides of a knot} -body {
    set spline [pigtrim::core::spline $knots [lmap x $knots {expr {exp(-$x / 0.05)}}]]
    set left [pigtrim::core::shift_at $spline [expr {0.1 - 1e-9}]]
    set right [pigtrim::core::shift_at $spline [expr {0.1 + 1e-9}]]
    lmap a $left b $right {expr {abs($a - $b) < 1e-5 * max(abs($b), 1.0)}}
} -result {1 1 1}

test spline-natural {the curvature is zero at both end knots} -body {
    set spline [pigtrim::core::spline $knots [lmap x $knots {expr {exp(-$x / 0.05)}}]]
    list [lindex [pigtrim::core::shift_at $spline 0.02] 2] [lindex [pigtrim::core::shift_at $spline 0.5] 2]
} -result {0.0 0.0}

test spline-beyond {beyond the end knots the shift runs on straight with the end slope} -body {
    set spline [pigtrim::core::spline $knots [lmap x $knots {expr {exp(-$x / 0.05)}}]]
    lassign [pigtrim::core::shift_at $spline 0.02] first slope
    lassign [pigtrim::core::shift_at $spline 0.005] value below bend
    lassign [pigtrim::core::shift_at $spline 0.5] last end
    lassign [pigtrim::core::shift_at $spline 0.6] far above high
    list [expr {abs($value - ($first - 0.015 * $slope)) < 1e-15}] [expr {$below == $slope}] $bend \
        [expr {abs($far - ($last + 0.1 * $end)) < 1e-15}] [expr {$above == $end}] $high
} -result {1 1 0.0 1 1 0.0}

# The spline of sin(20 V) on 10 mV knots is compared with the function
# itself away from the ends, where the natural end condition does not hold.
test spline-accuracy {the spline follows a smooth function to third order} -body {
    set spline [pigtrim::core::spline $knots [lmap x $knots {expr {sin(20.0 * $x)}}]]
    set worst {0.0 0.0 0.0}
    for {set x 0.1} {$x < 0.42} {set x [expr {$x + 0.0037}]} {
        lassign [pigtrim::core::shift_at $spline $x] value slope bend
        set worst [list [expr {max([lindex $worst 0], abs($value - sin(20.0 * $x)))}] \
            [expr {max([lindex $worst 1], abs($slope - 20.0 * cos(20.0 * $x)))}] \
            [expr {max([lindex $worst 2], abs($bend + 400.0 * sin(20.0 * $x)))}]]
    }
    lmap error $worst limit {1e-5 3e-3 3.0} {expr {$error < $limit}}
} -result {1 1 1}

test spline-few-knots {fewer than four knots are refused} -body {
    pigtrim::core::spline {0.1 0.2 0.3} {0.0 0.0 0.0}
} -returnCodes error -match glob -result {*at least 4 knots*}

test spline-falling-knots {knots that do not rise are refused} -body {
    pigtrim::core::spline {0.1 0.2 0.2 0.3} {0.0 0.0 0.0 0.0}
} -returnCodes error -match glob -result {*knots of a shift table must rise*}

test spline-values {a value count other than the knot count is refused} -body {
    pigtrim::core::spline {0.1 0.2 0.3 0.4} {0.0 0.0 0.0}
} -returnCodes error -match glob -result {*4 knots and 3 values*}

# ----------------------------------------------------------------------------
# Monotone cubic of the interpolation study
# ----------------------------------------------------------------------------

# A step of the ff_85 PMOS table, with the values that scipy's
# PchipInterpolator gives on the same knots at 85 mV
set step_knots {0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1}
set step_values {-0.16639025 -0.09184062 -0.05383624 -0.03225474 -0.01911977 -0.0108003 -0.00542174 -0.00187952 0.00049997}

test monotone-reference {the monotone cubic gives scipy's values and slopes} -body {
    set spline [pigtrim::core::spline $step_knots $step_values monotone]
    lassign [pigtrim::core::shift_at $spline 0.085] value slope
    list [format %.9f $value] [format %.6f $slope]
} -result {-0.003472545 0.353381}

test monotone-rising {the monotone cubic never falls between rising knots} -body {
    set spline [pigtrim::core::spline {0.0 0.1 0.2 0.3 0.4} {0.0 0.0 1.0 1.0 1.0} monotone]
    set falls 0
    for {set x 0.0} {$x <= 0.4} {set x [expr {$x + 0.001}]} {
        if {[lindex [pigtrim::core::shift_at $spline $x] 1] < -1e-12} {
            incr falls
        }
    }
    set falls
} -result 0

test monotone-turning {a knot between a rise and a fall gets zero slope} -body {
    set spline [pigtrim::core::spline {0.0 0.1 0.2 0.3} {0.0 1.0 0.5 0.2} monotone]
    lindex [pigtrim::core::shift_at $spline 0.1] 1
} -result 0.0

test monotone-linear {a straight table stays straight} -body {
    set spline [pigtrim::core::spline $knots [lmap x $knots {expr {0.03 * $x}}] monotone]
    lassign [pigtrim::core::shift_at $spline 0.2345] value slope bend
    list [expr {abs($value - 0.03 * 0.2345) < 1e-15}] [expr {abs($slope - 0.03) < 1e-12}] [expr {abs($bend) < 1e-9}]
} -result {1 1 1}

test spline-kind {an unknown spline kind is refused} -body {
    pigtrim::core::spline $knots $knots akima
} -returnCodes error -result {pigtrim: no spline kind 'akima' (natural or monotone)}

# ----------------------------------------------------------------------------
# Reduction to equations 12 to 20
# ----------------------------------------------------------------------------

set nmos [dict create n 1.35 io 0.12e-6 vt0 0.26 lambda 0.021]
set pmos [dict create n 1.35 io 0.023e-6 vt0 0.36 lambda 0.0017]

test linear-equal-n {a straight table with equal n gives equations 12 to 20} -body {
    set paper [pigtrim::core::solve $nmos $pmos 0.5 $vt 0.0 1e-3]
    set shift [pigtrim::core::solve [linear_table $nmos] [linear_table $pmos] 0.5 $vt 0.0 1e-3 shift]
    list [expr {[worst_difference [dict get $shift curve] [dict get $paper curve] 2] < 1e-6}] \
        [expr {[worst_difference [dict get $shift curve] [dict get $paper curve] 3] < 1e-6}] \
        [expr {[worst_difference [dict get $shift curve] [dict get $paper curve] 4 1e-3] < 1e-6}] \
        [expr {[relative [dict get $shift vs] [dict get $paper vs]] < 1e-6}] \
        [expr {[relative [lindex [dict get $shift avp_max] 1] [lindex [dict get $paper avp_max] 1]] < 1e-6}]
} -result {1 1 1 1 1}

# With unequal n equation 14 takes the mean n, so only V_OUT of equation 12
# is the same, and A'_V is held to a second difference of that V_OUT.
test linear-unequal-n {a straight table with unequal n keeps the V_OUT of equation 12} -body {
    set unequal [dict replace $pmos n 1.47]
    set paper [pigtrim::core::solve $nmos $unequal 0.5 $vt 0.0 1e-3]
    set shift [pigtrim::core::solve [linear_table $nmos] [linear_table $unequal] 0.5 $vt 0.0 1e-3 shift]
    expr {[worst_difference [dict get $shift curve] [dict get $paper curve] 2] < 1e-6}
} -result 1

test second-difference {A'_V of the shift form is the second derivative of its own V_OUT} -body {
    set spline_nmos [dict replace $nmos shift [pigtrim::core::spline $knots \
        [lmap x $knots {expr {0.021 * $x + 0.004 * exp(-$x / 0.04)}}]]]
    set spline_pmos [dict replace $pmos n 1.47 shift [pigtrim::core::spline $knots \
        [lmap x $knots {expr {0.0017 * $x - 0.002 * exp(-$x / 0.06)}}]]]
    set result [pigtrim::core::solve $spline_nmos $spline_pmos 0.5 $vt 0.0 1e-5 shift]
    set curve [dict get $result curve]
    lassign [dict get $result avp_min] at
    set index [expr {int(round($at / 1e-5))}]
    set numeric [expr {([lindex $curve [expr {$index + 1}] 2] - 2.0 * [lindex $curve $index 2]
        + [lindex $curve [expr {$index - 1}] 2]) / 1e-10}]
    expr {[relative $numeric [lindex $curve $index 4]] < 1e-3}
} -result 1

test derivatives {g' and g'' agree with differences of g} -body {
    set spline_nmos [dict replace $nmos shift [pigtrim::core::spline $knots \
        [lmap x $knots {expr {0.021 * $x + 0.004 * exp(-$x / 0.04)}}]]]
    set spline_pmos [dict replace $pmos shift [pigtrim::core::spline $knots \
        [lmap x $knots {expr {0.0017 * $x - 0.002 * exp(-$x / 0.06)}}]]]
    set constants [pigtrim::core::shift_constants $spline_nmos $spline_pmos 0.5 $vt]
    set h 1e-6
    lmap vout {0.01 0.0834 0.2517 0.41} {
        lassign [pigtrim::core::shift_terms $constants $vout] g g1 g2
        set above [pigtrim::core::shift_terms $constants [expr {$vout + $h}]]
        set below [pigtrim::core::shift_terms $constants [expr {$vout - $h}]]
        list [expr {[relative [expr {([lindex $above 0] - [lindex $below 0]) / (2 * $h)}] $g1] < 1e-6}] \
            [expr {[relative [expr {([lindex $above 1] - [lindex $below 1]) / (2 * $h)}] $g2] < 1e-5}]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test folding-table {a shift that makes the transfer curve fold back is an error} -body {
    set falling [dict replace $nmos shift [pigtrim::core::spline $knots [lmap x $knots {expr {-2.0 * $x}}]]]
    pigtrim::core::solve $falling [linear_table $pmos] 0.5 $vt 0.0 1e-3 shift
} -returnCodes error -match glob -result {*rise with V_OUT*not unique}

test unknown-form {a form other than paper or shift is an error} -body {
    pigtrim::core::solve $nmos $pmos 0.5 $vt 0.0 1e-3 monotone
} -returnCodes error -result {pigtrim: no form 'monotone' of the equation core (paper or shift)}

cleanupTests
