# ----------------------------------------------------------------------------
# param_check.test : fitted tables against fresh ngspice points
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases param_check]
source [file join $root bench param_check.tcl]
source [file join $root tests misses.tcl]

# ----------------------------------------------------------------------------
# Tolerance, in both orders
# ----------------------------------------------------------------------------

test inside-above {model 9.9 percent above ngspice passes} -body {
    param_check::judge 1.099e-8 1.0e-8
} -result {}

test past-above {model 10.1 percent above ngspice fails} -body {
    param_check::judge 1.101e-8 1.0e-8
} -match glob -result {{parameter check mismatch: model * is 1.101 times*}}

test inside-below {model 9.9 percent below ngspice passes} -body {
    param_check::judge 0.901e-8 1.0e-8
} -result {}

test past-below {model 10.1 percent below ngspice fails} -body {
    param_check::judge 0.899e-8 1.0e-8
} -match glob -result {{parameter check mismatch: model * is 0.899 times*}}

test factor-two {a factor of two either way fails} -body {
    list [llength [param_check::judge 2e-8 1e-8]] [llength [param_check::judge 1e-8 2e-8]]
} -result {1 1}

# ----------------------------------------------------------------------------
# Swapped lambda_DS sense on recorded points
# ----------------------------------------------------------------------------

proc recorded {device {lambda_sign 1}} {
    global cases
    set table [param_check::table [file join $cases tt_27.csv] $device 2]
    dict set table lambda [expr {$lambda_sign * [dict get $table lambda]}]
    set vt [pigtrim::model::thermal_voltage 27]
    set model [pigtrim::model::current $table [dict get $table op] $param_check::vds $vt]
    param_check::judge $model [param_check::simulated_current [file join $cases tt_27_$device.out]]
}

test recorded-nmos {the tt_27 NMOS table meets its recorded point} -body {
    recorded nmos
} -result {}

test swapped-nmos {a swapped lambda_DS sense is caught on the tt_27 NMOS} -body {
    llength [recorded nmos -1]
} -result 1

test recorded-pmos {the tt_27 PMOS table meets its recorded point} -body {
    recorded pmos
} -result {}

# The tt_27 PMOS has lambda_DS near 0.002, so a swapped sense moves its
# current by 4 percent, inside the tolerance. The ff_85 PMOS point and both
# NMOS points carry the catch.
listed_miss swapped-pmos-tt27 {a swapped lambda_DS sense on the tt_27 PMOS} {
    llength [recorded pmos -1]
} 1

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

test garbled-log {a garbled current is an error} -body {
    param_check::simulated_current [file join $cases garbled.out]
} -returnCodes error -match glob -result {*no single 'drain_current = number' line}

test repeated-log {a repeated current is an error} -body {
    param_check::simulated_current [file join $cases repeated.out]
} -returnCodes error -match glob -result {*no single*}

test missing-log {a missing log is an error} -body {
    param_check::simulated_current [file join $cases absent.out]
} -returnCodes error -match glob -result {*cannot read*}

test missing-row {a table without the device is an error} -body {
    param_check::table [file join $cases no_pmos.csv] pmos 2
} -returnCodes error -match glob -result {*has no pmos row at L = 2 um}

test missing-column {a table without the fitted columns is an error} -body {
    param_check::table [file join $cases no_columns.csv] nmos 2
} -returnCodes error -match glob -result {*has no column n}

test short-line {a short table line is an error} -body {
    param_check::table [file join $cases short_line.csv] nmos 2
} -returnCodes error -match glob -result {*unparsed line*}

test nonpositive {a zero simulated current fails} -body {
    param_check::judge 1e-8 0.0
} -match glob -result {*not positive*}

cleanupTests
