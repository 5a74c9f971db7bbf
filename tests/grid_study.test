# ----------------------------------------------------------------------------
# grid_study.test : predictions against single inverters over the grid
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases grid_study]
source [file join $root study grid_study.tcl]

set corner [dict create name tt_27 process tt temp 27.0 vdd 1.2 params [dict create vdet 0.5]]

set knots {}
for {set index 0} {$index <= 48} {incr index} {
    lappend knots [expr {0.02 + 0.01 * $index}]
}

# A device whose shift is its lambda_DS times V_DS, through both splines
proc linear {device} {
    global knots
    set values [lmap vds $knots {expr {[dict get $device lambda] * $vds}}]
    foreach kind {natural monotone} {
        dict set device $kind [pigtrim::core::spline $knots $values $kind]
    }
    return $device
}

set nmos [linear [dict create n 1.35 io 0.12e-6 vt0 0.26 lambda 0.021]]
set pmos [linear [dict create n 1.35 io 0.023e-6 vt0 0.36 lambda 0.0017]]
set simulated [dict create vs_mv 200.0 avmin_vv -100.0 avp_min -80000.0 avp_max 80000.0 \
    avp_min_change_pct 0.5 avp_max_change_pct 0.5]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test deck {the deck is the core bench on one unit inverter at halved steps} -body {
    set text [grid_study::deck $corner 0.3 4]
    list [regexp {\.subckt envdet_core vdd vdet vss rfin vb out pbias vnw} $text] \
        [regexp {xn det gate vss vss sg13_lv_nmos w=0.3u l=4u} $text] \
        [regexp {xp det pgate vdet vnw sg13_lv_pmos w=0.3u l=4u} $text] \
        [regexp -line {^set wide_step = 2e-5$} $text] [regexp -line {^set fine_step = 1e-5$} $text] \
        [regexp -line {^xdut vdd vdet 0 rfin vb out pbias vnw envdet_core$} $text] [regexp {\.lib cornerMOSlv.lib mos_tt} $text]
} -result {1 1 1 1 1 1 1}

test deck-well-vdet {the inverter's well keeps the bench's tie to vdet} -body {
    set text [grid_study::deck $corner 0.3 4]
    list [regexp -all -line {^vnw\s+vnw\s} $text] [regexp -line {^vnw  vnw  vdet 0$} $text]
} -result {1 1}

test deck-no-tie {a bench without its tie of vnw to vdet is refused} -body {
    grid_study::deck $corner 0.3 4 [file join $cases no_tie.sp]
} -returnCodes error -match glob -result {grid study: *no_tie.sp holds 0 lines 'vnw vnw vdet 0', not one}

test deck-two-ties {a bench with the tie twice is refused} -body {
    grid_study::deck $corner 0.3 4 [file join $cases two_ties.sp]
} -returnCodes error -match glob -result {grid study: *two_ties.sp holds 2 lines 'vnw vnw vdet 0', not one}

test deck-no-step {a bench without its step line is refused} -body {
    grid_study::deck $corner 0.3 4 [file join $cases no_fine_step.sp]
} -returnCodes error -match glob -result {*no_fine_step.sp has no single line 'set fine_step = ...'}

test deck-two-steps {a bench with the step line twice is refused} -body {
    grid_study::deck $corner 0.3 4 [file join $cases two_wide_steps.sp]
} -returnCodes error -match glob -result {*two_wide_steps.sp has no single line 'set wide_step = ...'}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

test rows {each form gives one row with its errors} -body {
    set rows [grid_study::rows $corner 2.0 $nmos $pmos $simulated]
    list [llength $rows] [lmap row $rows {lindex $row 2}] [llength [lindex $rows 0]]
} -result {3 {shift monotone paper} 15}

# With a straight table and equal n the three forms are one curve.
proc largest_difference {first second} {
    set largest 0.0
    foreach a [lrange $first 3 end] b [lrange $second 3 end] {
        set largest [expr {max($largest, abs($a - $b) / max(abs($b), 1e-9))}]
    }
    return $largest
}

test rows-straight {a straight table gives the same figures in every form} -body {
    set rows [grid_study::rows $corner 2.0 $nmos $pmos $simulated]
    list [expr {[largest_difference [lindex $rows 0] [lindex $rows 1]] < 1e-6}] \
        [expr {[largest_difference [lindex $rows 0] [lindex $rows 2]] < 1e-6}]
} -result {1 1}

foreach key {avp_min_change_pct avp_max_change_pct} {
    test rows-$key-inside "$key of exactly 1 percent is taken" -body {
        llength [grid_study::rows $corner 2.0 $nmos $pmos [dict replace $simulated $key 1.0]]
    } -result 3

    test rows-$key-past "$key just past 1 percent is refused" -body {
        grid_study::rows $corner 2.0 $nmos $pmos [dict replace $simulated $key 1.001]
    } -returnCodes error -match glob -result "*$key at tt_27, L = 2 um is 1 %, so the sweep has not converged"
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test missing-table {a missing table stops the study before any run} -body {
    set work [file join [makeDirectory grid_study_missing] work]
    list [catch {grid_study::main [list -params [makeDirectory grid_study_empty] -work $work]} message] \
        [string match {*cannot read*tt_27.csv*} $message] [file exists $work]
} -result {1 1 0}

test bad-jobs {a -jobs that is no whole number is refused} -body {
    grid_study::main {-jobs two}
} -returnCodes error -match glob -result {*-jobs is 'two', not a whole number*}

test jobs-zero {-jobs 0 is refused, and the command exits non-zero} -body {
    list [catch {exec tclsh [file join $root study grid_study.tcl] -jobs 0 2>@1} message] [lindex [split $message \n] 0]
} -result {1 {pigtrim: -jobs is '0', not a whole number of at least 1}}

test jobs-one {-jobs 1 is taken, so the study goes on to its tables} -body {
    set work [file join [makeDirectory grid_study_one] work]
    list [catch {grid_study::main [list -jobs 1 -params [makeDirectory grid_study_one_empty] -work $work]} message] \
        [string match {*cannot read*tt_27.csv*} $message]
} -result {1 1}

test unknown-option {an unknown option is refused} -body {
    grid_study::main {-corners tt_27}
} -returnCodes error -match glob -result {*unknown option -corners*}

cleanupTests
