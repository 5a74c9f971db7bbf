# ----------------------------------------------------------------------------
# gate_offset.test : hand check of the R_B gate offset
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gate_offset]
source [file join $root bench gate_offset.tcl]

proc check {log {hand agree}} {
    global cases
    gate_offset::main [list -bench [file join $cases $log.out] -hand [file join $cases $hand.hand]]
}

# ----------------------------------------------------------------------------
# Agreement and the 1 mV bound
# ----------------------------------------------------------------------------

test agree {bench and hand agree at sf_m20} -body {
    check agree
} -output {*gate offset agrees*} -match glob -result 0

test inside-bound {0.999 mV on both sides passes} -body {
    check inside_bound inside_bound
} -output {*gate offset agrees*} -match glob -result 0

test past-bound {1.001 mV on both sides fails} -body {
    check past_bound past_bound
} -output {*not below the 1 mV bound*} -match glob -result 1

# ----------------------------------------------------------------------------
# Factor of two and sign
# ----------------------------------------------------------------------------

test double {bench twice the hand figure fails} -body {
    check double
} -output {*gate offset mismatch*} -match glob -result 1

test half {bench half the hand figure fails} -body {
    check half
} -output {*gate offset mismatch*} -match glob -result 1

test sign {bench of the other sign fails} -body {
    check sign
} -output {*differ in sign*} -match glob -result 1

test judge-both-orders {a mismatch is found with either figure the larger} -body {
    list [llength [gate_offset::judge 0.002 0.001]] [llength [gate_offset::judge 0.001 0.002]]
} -result {1 1}

test judge-bound-either-side {the bound is held on either figure} -body {
    list [llength [gate_offset::judge 1.2 0.5]] [llength [gate_offset::judge 0.5 1.2]]
} -result {2 2}

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

test garbled {a garbled figure is an error} -body {
    check garbled
} -returnCodes error -match glob -result {*is not a number}

test truncated {a missing figure is an error} -body {
    check truncated
} -returnCodes error -match glob -result {*found 0}

test repeated {a repeated figure is an error} -body {
    check repeated
} -returnCodes error -match glob -result {*found 2}

test nan {nan is an error, never a value} -body {
    check nan
} -returnCodes error -match glob -result {*is not a number}

test truncated-hand {a hand file without R_B is an error} -body {
    check agree truncated
} -returnCodes error -match glob -result {*rb_mohm*found 0}

test missing-file {a missing bench log is an error} -body {
    check absent
} -returnCodes error -match glob -result {*cannot read*}

test missing-corner {a corner not in the specification is an error} -body {
    gate_offset::main [list -bench [file join $cases agree.out] -corner ff_27 \
        -spec [file join $cases spec.json]]
} -returnCodes error -match glob -result {*corner ff_27 is not in the specification}

cleanupTests
