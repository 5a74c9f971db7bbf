# ----------------------------------------------------------------------------
# ktran_check.test : fourier reader of the ktran check
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ktran_check]
source [file join $root bench ktran_check.tcl]

# ----------------------------------------------------------------------------
# Whole log
# ----------------------------------------------------------------------------

test good {the fundamental of out is read from a whole log} -body {
    ktran_check::fourier [file join $cases good.out] v(out) 1e6
} -result {0.00997447 131.662}

test good-figures {the gate mean and both fourier figures come from a whole log} -body {
    dict map {name value} [ktran_check::ngspice_figures [file join $cases good.out] 5e-3] {format %.6g $value}
} -result {k -398.979 pgate_ratio 0.00565889 gate_mean_mv 0.0802665}

# ----------------------------------------------------------------------------
# Bad logs
# ----------------------------------------------------------------------------

foreach {name pattern} {
    cut            {ktran: *cut.out does not end in a newline, so the run was cut short}
    aborted        {pigtrim: *aborted.out holds a failed run on line 69: Error: simulation aborted}
    repeated_block {ktran: *repeated_block.out holds 2 fourier analyses for v(out), not one}
    inf            {pigtrim: fourier magnitude of v(out) in *inf.out is 'inf', not a finite decimal number}
    hex            {pigtrim: fourier magnitude of v(out) in *hex.out is '0x10', not a finite decimal number}
    underflow      {pigtrim: fourier magnitude of v(out) in *underflow.out is '9.97447e-999', which underflows a double}
} {
    test fourier-$name "the fourier of out in $name.out is refused" -body {
        ktran_check::fourier [file join $cases $name.out] v(out) 1e6
    } -returnCodes error -match glob -result $pattern
}

test figures-aborted {the figures of an aborted run are refused} -body {
    ktran_check::ngspice_figures [file join $cases aborted.out] 5e-3
} -returnCodes error -match glob -result {pigtrim: *aborted.out holds a failed run*}

# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

test unknown-corner {a corner outside the specification stops the check before any run} -body {
    set folder [file join [makeDirectory ktran_check_corner] runs]
    list [catch {ktran_check::check [list -corner xx_99 -spec [file join $root build spec.json] \
        -folder $folder]} message] $message [file exists $folder]
} -match glob -result {1 {pigtrim: corner xx_99 is not in the specification *spec.json} 0}

cleanupTests
