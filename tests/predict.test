# ----------------------------------------------------------------------------
# predict.test : predictions against the extracted core
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases predict]
source [file join $root bench predict.tcl]

set simulated [dict create vs_mv 171.87 avmin_vv -78.789 avp_min -51409.0 avp_max 53903.0]

proc rounded {values} {
    dict map {key value} $values {format %.4f $value}
}

# ----------------------------------------------------------------------------
# Errors, in both orders
# ----------------------------------------------------------------------------

test above {predictions above the simulated figures} -body {
    rounded [predict::errors [dict create vs_mv 172.87 avmin_vv -94.5468 avp_min -61690.8 avp_max 64683.6] $simulated]
} -result {vs_error_mv 1.0000 avmin_error_pct 20.0000 avp_min_error_pct 20.0000 avp_max_error_pct 20.0000 lobe_asymmetry_pct 2.3682}

test below {predictions below the simulated figures} -body {
    rounded [predict::errors [dict create vs_mv 170.87 avmin_vv -63.0312 avp_min -41127.2 avp_max 43122.4] $simulated]
} -result {vs_error_mv 1.0000 avmin_error_pct 20.0000 avp_min_error_pct 20.0000 avp_max_error_pct 20.0000 lobe_asymmetry_pct 2.3682}

test asymmetry-either-lobe {the lobe asymmetry is the same whichever lobe is larger} -body {
    set swapped [dict replace $simulated avp_min -53903.0 avp_max 51409.0]
    list [format %.4f [dict get [predict::errors $simulated $simulated] lobe_asymmetry_pct]] \
        [format %.4f [dict get [predict::errors $swapped $swapped] lobe_asymmetry_pct]]
} -result {2.3682 2.3682}

test swapped-lobes {a prediction with the lobes swapped in sign is far off} -body {
    set swapped [dict replace $simulated avp_min 51409.0 avp_max -53903.0]
    dict get [rounded [predict::errors $swapped $simulated]] avp_max_error_pct
} -result 200.0000

test zero-simulated {a zero simulated figure is an error} -body {
    predict::errors $simulated [dict replace $simulated avmin_vv 0.0]
} -returnCodes error -match glob -result {*simulated avmin_vv is zero}

# ----------------------------------------------------------------------------
# Deck and bench output
# ----------------------------------------------------------------------------

test deck {the deck is the core bench less its vdet default} -body {
    set text [predict::deck [file join $root bench core.sp] HEADER NETLIST]
    list [regexp {\.include "HEADER"} $text] [regexp {\.include "NETLIST"} $text] \
        [regexp -line {^\.param vdet} $text] [regexp {envdet_core} $text] [regexp {print vs_mv} $text]
} -result {1 1 0 1 1}

test good-output {the four simulated figures are read} -body {
    dict get [predict::simulated [file join $cases good.out]] avp_max
} -result 53903.0

test truncated-output {a missing figure is an error} -body {
    predict::simulated [file join $cases truncated.out]
} -returnCodes error -match glob -result {*'avp_max = number' in *truncated.out, found 0}

test garbled-output {a garbled figure is an error} -body {
    predict::simulated [file join $cases garbled.out]
} -returnCodes error -match glob -result {*avp_min in *garbled.out is '-5.14O9e+04', not a complete ngspice figure}

test infinite-output {inf is an error, never a value} -body {
    predict::simulated [file join $cases infinite.out]
} -returnCodes error -match glob -result {*avp_max in *infinite.out is 'inf', not a complete ngspice figure}

test cut-short-output {a log cut inside a figure is an error} -body {
    predict::simulated [file join $cases cut_short.out]
} -returnCodes error -match glob -result {*avp_max in *cut_short.out is on a line without a newline*}

test outside-signoff {the bench refuses to run without signoff's settings} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    predict::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}

cleanupTests
