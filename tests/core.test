# ----------------------------------------------------------------------------
# core.test : equation core
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases core]
foreach part {model spec extract core} {
    source [file join $root pigtrim $part.tcl]
}

set rows [pigtrim::extract::read_table [file join $cases tt_27.csv]]
set nmos [pigtrim::core::device $rows nmos 2]
set pmos [pigtrim::core::device $rows pmos 2]
set vt [pigtrim::model::thermal_voltage 27]
set result [pigtrim::core::solve $nmos $pmos 0.5 $vt]

# ----------------------------------------------------------------------------
# Equation 12
# ----------------------------------------------------------------------------

test vtc-residual {every V_OUT of the curve lies within 1 nV of equation 12} -body {
    set constants [pigtrim::core::constants $nmos $pmos 0.5 $vt]
    set worst 0.0
    foreach point [dict get $result curve] {
        lassign $point vb vin vout
        set error [expr {abs([pigtrim::core::residual $constants $vin $vout] / [pigtrim::core::slope $constants $vout])}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-9}
} -result 1

test vs-balance {V_S of the curve is the balance of the two currents of equation 6} -body {
    set balance [pigtrim::model::switching_voltage $nmos $pmos 0.5 $vt]
    expr {abs([dict get $result vs] - $balance) < 2e-6}
} -result 1

test no-convergence {a point that does not settle is an error} -setup {
    set saved $pigtrim::core::iterations
    set pigtrim::core::iterations 2
} -body {
    pigtrim::core::solve $nmos $pmos 0.5 $vt
} -cleanup {
    set pigtrim::core::iterations $saved
} -returnCodes error -match glob -result {*did not converge to 1 uV*}

# ----------------------------------------------------------------------------
# Equation 17 symmetry
# ----------------------------------------------------------------------------

# Equations 12 to 17 are point-symmetric about the point where V_OUT is
# V_DD/2, so the two extremes of A'_V are equal and opposite and lie equally
# far from that input, which is not V_S unless V_S is V_DD/2.
test symmetry-values {the A'_V extremes are equal and opposite} -body {
    set low [lindex [dict get $result avp_min] 1]
    set high [lindex [dict get $result avp_max] 1]
    expr {abs($low + $high) / $high < 1e-3}
} -result 1

proc midpoint {curve vdd} {
    foreach point $curve {
        lassign $point vb vin vout
        if {$vout < 0.5 * $vdd} {
            return [expr {$previous_vb + ($previous_out - 0.5 * $vdd) / ($previous_out - $vout) * ($vb - $previous_vb)}]
        }
        set previous_vb $vb
        set previous_out $vout
    }
}

test symmetry-places {the A'_V extremes lie equally far from the midpoint} -body {
    set middle [midpoint [dict get $result curve] 0.5]
    set below [expr {$middle - [lindex [dict get $result avp_min] 0]}]
    set above [expr {[lindex [dict get $result avp_max] 0] - $middle}]
    list [expr {$below > 0}] [expr {abs($below - $above) < 2e-5}]
} -result {1 1}

test negative-lobe-below {the negative lobe lies below V_S} -body {
    expr {[lindex [dict get $result avp_min] 0] < [dict get $result vs]}
} -result 1

# ----------------------------------------------------------------------------
# V_S at the ends of the sweep
# ----------------------------------------------------------------------------

# An offset moves V_S against V_B, so it can place the crossing in the first
# or the last step of the 0.1 mV sweep.
set vs [dict get $result vs]

test vs-first-step {a crossing in the first step of the sweep is found} -body {
    set moved [pigtrim::core::solve $nmos $pmos 0.5 $vt [expr {$vs - 0.5e-4}]]
    expr {abs([dict get $moved vs] - 0.5e-4) < 5e-6}
} -result 1

test vs-last-step {a crossing in the last step of the sweep is found} -body {
    set moved [pigtrim::core::solve $nmos $pmos 0.5 $vt [expr {$vs - 0.5 + 0.5e-4}]]
    expr {abs([dict get $moved vs] - (0.5 - 0.5e-4)) < 5e-6}
} -result 1

test vs-never-below {a curve that stays above V_OUT = V_IN is an error} -body {
    pigtrim::core::solve $nmos $pmos 0.5 $vt [expr {$vs - 0.6}]
} -returnCodes error -result {pigtrim: the curve never crosses V_OUT = V_IN}

test vs-never-above {a curve that stays below V_OUT = V_IN is an error} -body {
    pigtrim::core::solve $nmos $pmos 0.5 $vt [expr {$vs + 0.1}]
} -returnCodes error -result {pigtrim: the curve never crosses V_OUT = V_IN}

# ----------------------------------------------------------------------------
# Extremes
# ----------------------------------------------------------------------------

test vertex {a parabola's vertex is found exactly} -body {
    lassign [pigtrim::core::vertex 1.0 0.5 [expr {(0.5 - 1.2) ** 2}] [expr {(1.0 - 1.2) ** 2}] [expr {(1.5 - 1.2) ** 2}]] x y
    list [format %.6f $x] [format %.6f $y]
} -result {1.200000 0.000000}

test extreme-first {the smaller of two minima is picked when it comes first} -body {
    set curve {{0 0 0 0 -1} {1 0 0 0 -5} {2 0 0 0 -1} {3 0 0 0 -3} {4 0 0 0 -1}}
    lindex [pigtrim::core::extreme $curve 4 -1 1] 0
} -result 1.0

test extreme-second {the smaller of two minima is picked when it comes second} -body {
    set curve {{0 0 0 0 -1} {1 0 0 0 -3} {2 0 0 0 -1} {3 0 0 0 -5} {4 0 0 0 -1}}
    lindex [pigtrim::core::extreme $curve 4 -1 1] 0
} -result 3.0

test extreme-maximum {the larger of two maxima is picked in either order} -body {
    set first {{0 0 0 0 1} {1 0 0 0 5} {2 0 0 0 1} {3 0 0 0 3} {4 0 0 0 1}}
    set second {{0 0 0 0 1} {1 0 0 0 3} {2 0 0 0 1} {3 0 0 0 5} {4 0 0 0 1}}
    list [lindex [pigtrim::core::extreme $first 4 1 1] 0] [lindex [pigtrim::core::extreme $second 4 1 1] 0]
} -result {1.0 3.0}

# ----------------------------------------------------------------------------
# Offset and inputs
# ----------------------------------------------------------------------------

test offset {a gate offset moves V_S against V_B by the same amount} -body {
    set moved [pigtrim::core::solve $nmos $pmos 0.5 $vt 0.002]
    expr {abs([dict get $result vs] - [dict get $moved vs] - 0.002) < 5e-6}
} -result 1

test garbled-table {a garbled table is an error} -body {
    pigtrim::extract::read_table [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*io_ua on line 2 of *garbled.csv is '0.12x016', not a finite decimal number}

test missing-device {a table without the device is an error} -body {
    pigtrim::core::device $rows nmos 4
} -returnCodes error -match glob -result {*no nmos row at L = 4 um}

# predict passes rows of its own, so the device reader refuses a repeat too
test repeated-device {two rows of one device and length are refused} -body {
    set twice [list [lindex $rows 0] [lindex $rows 1] [dict replace [lindex $rows 1] n 1.0]]
    pigtrim::core::device $twice pmos 2
} -returnCodes error -result {pigtrim: more than one pmos row at L = 2 um}

test repeated-device-first {a repeat ahead of the true row is refused as well} -body {
    set twice [list [dict replace [lindex $rows 0] n 1.0] [lindex $rows 0] [lindex $rows 1]]
    pigtrim::core::device $twice nmos 2
} -returnCodes error -result {pigtrim: more than one nmos row at L = 2 um}

test other-length {a row of another length is not a repeat} -body {
    set two [list [lindex $rows 0] [dict replace [lindex $rows 0] l_um 4.0 n 1.0] [lindex $rows 1]]
    dict get [pigtrim::core::device $two nmos 2] n
} -result 1.3256

test width {a row is taken at the width asked for} -body {
    dict get [pigtrim::core::device $rows pmos 2 0.3 tt_27.csv] n
} -result 1.4734

foreach {device other} {nmos pmos pmos nmos} {
    test width-other-$device "a $device width without a row is refused, naming the table, the device and the size" -body {
        set wide [list [dict replace [lindex $rows 0] w_um 1.0] [dict replace [lindex $rows 1] w_um 1.0]]
        set mixed [lmap row $rows {expr {[dict get $row device] eq $other ? [dict replace $row w_um 1.0] : $row}}]
        list [catch {pigtrim::core::device $wide $device 2 0.3 tt_27.csv} message] $message \
            [dict get [pigtrim::core::device $mixed $device 2 0.3 tt_27.csv] n]
    } -result [list 1 "pigtrim: tt_27.csv has no $device row at W = 0.3 um and L = 2 um (only at W = 1 um)" \
        [expr {$device eq "nmos" ? 1.3256 : 1.4734}]]
}

test width-repeated {two rows of one device, length and width are refused, naming the table} -body {
    pigtrim::core::device [list {*}$rows [lindex $rows 0]] nmos 2 0.3 tt_27.csv
} -returnCodes error -result {pigtrim: more than one nmos row at L = 2 um in tt_27.csv}

test paper {Table I with the mean n gives the project's own figures} -body {
    set paper [pigtrim::extract::read_paper [file join $root pigtrim paper.csv]]
    set one [pigtrim::core::device $paper nmos 0.18]
    set two [pigtrim::core::device $paper pmos 0.18]
    set n [expr {0.5 * ([dict get $one n] + [dict get $two n])}]
    dict set one n $n
    dict set two n $n
    set figures [pigtrim::core::solve $one $two 0.5 [pigtrim::model::thermal_voltage 25]]
    list [format %.1f [expr {1e3 * [dict get $figures vs]}]] [format %.2f [lindex [dict get $figures avmin] 1]] \
        [format %.0f [lindex [dict get $figures avp_min] 1]] [format %.0f [lindex [dict get $figures avp_max] 1]]
} -result {227.0 -33.80 -6768 6768}

test missing-corner {solving a corner that the specification lacks is an error} -body {
    source [file join $root pigtrim pigtrim.tcl]
    pigtrim::solve_command [list -spec [file join $root tests cases extract spec.json] \
        -sizing [file join $root tests cases extract sizing.json] -params $cases \
        -corners ff_27 -out [makeDirectory missing_corner_solve]]
} -returnCodes error -match glob -result {*corner ff_27 is not in the specification *spec.json}

cleanupTests
