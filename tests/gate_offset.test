# ----------------------------------------------------------------------------
# gate_offset.test : hand check of the R_B gate offset
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gate_offset]
source [file join $root bench gate_offset.tcl]
source [file join $root tests misses.tcl]

proc check {log {hand agree} args} {
    global cases
    gate_offset::main [list -bench [file join $cases $log.out] -hand [file join $cases $hand.hand] \
        -spec [file join $cases spec.json] {*}$args]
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

test at-bound-bench {a bench figure of exactly 1 mV fails} -body {
    gate_offset::judge 1.0 0.9
} -match glob -result {{bench gate offset 1 mV is not below the 1 mV bound}}

test at-bound-hand {a hand figure of exactly 1 mV fails} -body {
    gate_offset::judge 0.9 1.0
} -match glob -result {{hand gate offset 1 mV is not below the 1 mV bound}}

test at-bound-negative {-1 mV fails as 1 mV does} -body {
    llength [gate_offset::judge -1.0 -0.9]
} -result 1

test judge-bound-either-side {the bound is held on either figure} -body {
    list [llength [gate_offset::judge 1.2 0.5]] [llength [gate_offset::judge 0.5 1.2]]
} -result {2 2}

# ----------------------------------------------------------------------------
# Ratio limits of 0.8 and 1.25
# ----------------------------------------------------------------------------

test double {bench twice the hand figure fails} -body {
    check double
} -output {*gate offset mismatch*} -match glob -result 1

test half {bench half the hand figure fails} -body {
    check half
} -output {*gate offset mismatch*} -match glob -result 1

test ratio-past-low {0.799 times the hand figure fails} -body {
    gate_offset::judge [expr {0.799 * 0.004}] 0.004
} -match glob -result {{*is 0.799 times the hand*}}

test ratio-inside-low {0.801 times the hand figure passes} -body {
    gate_offset::judge [expr {0.801 * 0.004}] 0.004
} -result {}

test ratio-inside-high {1.249 times the hand figure passes} -body {
    gate_offset::judge [expr {1.249 * 0.004}] 0.004
} -result {}

test ratio-past-high {1.251 times the hand figure fails} -body {
    gate_offset::judge [expr {1.251 * 0.004}] 0.004
} -match glob -result {{*is 1.251 times the hand*}}

test ratio-negative {the limits hold for two negative figures} -body {
    list [llength [gate_offset::judge -0.003196 -0.004]] [llength [gate_offset::judge -0.003204 -0.004]] \
        [llength [gate_offset::judge -0.004996 -0.004]] [llength [gate_offset::judge -0.005004 -0.004]]
} -result {1 0 0 1}

# ----------------------------------------------------------------------------
# Sign
# ----------------------------------------------------------------------------

test sign-bench {a negative bench against a positive hand figure fails} -body {
    check sign
} -output {*differ in sign*} -match glob -result 1

test sign-hand {a positive bench against a negative hand figure fails} -body {
    check agree negative
} -output {*differ in sign*} -match glob -result 1

test sign-both-negative {two negative figures that agree pass} -body {
    check sign negative
} -output {*gate offset agrees*} -match glob -result 0

test sign-zero {a zero figure on either side fails} -body {
    list [gate_offset::judge 0.0 0.004] [gate_offset::judge 0.004 0.0]
} -match glob -result {{{*differ in sign}} {{*differ in sign}}}

# ----------------------------------------------------------------------------
# Bad logs
# ----------------------------------------------------------------------------

test garbled {a garbled figure is an error} -body {
    check garbled
} -returnCodes error -match glob -result {*gate_offset_mv in *garbled.out is '3.55x2e-03', not a complete ngspice figure}

test nan {nan is an error, never a value} -body {
    check nan
} -returnCodes error -match glob -result {*gate_offset_mv in *nan.out is 'nan', not a complete ngspice figure}

test infinite {inf is an error, never a value} -body {
    check infinite
} -returnCodes error -match glob -result {*gate_offset_mv in *infinite.out is 'inf', not a complete ngspice figure}

test negative-infinite {-inf is an error, never a value} -body {
    check negative_infinite
} -returnCodes error -match glob -result {*gate_offset_mv in *negative_infinite.out is '-inf', not a complete ngspice figure}

test infinite-hand {inf in the hand file is an error} -body {
    check agree infinite
} -returnCodes error -match glob -result {*leak_pa in *infinite.hand is 'inf', not a complete ngspice figure}

test cut-short {a log cut inside a figure is an error} -body {
    check cut_short
} -returnCodes error -match glob -result {*gate_offset_mv in *cut_short.out is read from a log without a final newline, so the log was cut short}

test unterminated {a whole figure on the unterminated last line is an error} -body {
    check unterminated
} -returnCodes error -match glob -result {*gate_offset_mv in *unterminated.out is read from a log without a final newline*}

test short-exponent {a figure with a one-digit exponent is an error} -body {
    check short_exponent
} -returnCodes error -match glob -result {*gate_offset_mv in *short_exponent.out is '3.24e-0', not a complete ngspice figure}

test truncated {a missing figure is an error} -body {
    check truncated
} -returnCodes error -match glob -result {*'gate_offset_mv = number' in *truncated.out, found 0}

test repeated {a repeated figure is an error} -body {
    check repeated
} -returnCodes error -match glob -result {*'gate_offset_mv = number' in *repeated.out, found 2}

test truncated-hand {a hand file without R_B is an error} -body {
    check agree truncated
} -returnCodes error -match glob -result {*'rb_mohm = number' in *truncated.hand, found 0}

test missing-file {a missing bench log is an error} -body {
    check absent
} -returnCodes error -match glob -result {*cannot read*absent.out}

test missing-file-corner {a missing bench log names its corner} -body {
    check absent
} -returnCodes error -match glob -result {gate offset: cannot read the core bench log of corner sf_m20, *absent.out}

test empty {an empty bench log is an error} -body {
    check empty
} -returnCodes error -match glob -result {pigtrim: *empty.out is empty}

test aborted {a log that says the simulation aborted is an error, whatever figures it holds} -body {
    check aborted
} -returnCodes error -match glob -result {pigtrim: *aborted.out holds a failed run on line 3: Error: simulation aborted}

test timestep {a log with a time step too small is an error} -body {
    check timestep
} -returnCodes error -match glob -result {pigtrim: *timestep.out holds a failed run on line 3: doAnalyses: TRAN:  Timestep too small*}

test notes {the notes of a whole run are no failure} -body {
    check note
} -output {*gate offset agrees*} -match glob -result 0

test aborted-script {the script exits non-zero on an aborted log and prints no figure} -body {
    set status [catch {exec tclsh [file join $root bench gate_offset.tcl] -bench [file join $cases aborted.out] \
        -hand [file join $cases agree.hand] -spec [file join $cases spec.json]} message options]
    list $status [lindex [dict get $options -errorcode] 2] [string match {*aborted.out holds a failed run*} $message] \
        [string match {*V_S*} $message] [string match {*agrees*} $message]
} -result {1 2 1 0 0}

test underflow {a figure that underflows to zero is an error} -body {
    check underflow
} -returnCodes error -match glob -result {pigtrim: gate_offset_mv in *underflow.out is '3.5542e-999', which underflows a double}

test denormal {a figure that underflows to a denormal is an error} -body {
    check denormal
} -returnCodes error -match glob -result {pigtrim: gate_offset_mv in *denormal.out is '3.5542e-310', which underflows a double}

test underflow-hand {an R_B that underflows in the hand file is an error} -body {
    check agree underflow
} -returnCodes error -match glob -result {pigtrim: rb_mohm in *underflow.hand is '4.634e-999', which underflows a double}

test least-normal {the least normal double is read as it stands} -body {
    dict get [gate_offset::figures [file join $cases least_normal.out] gate_offset_mv] gate_offset_mv
} -result 2.2251e-308

test zero {a zero figure is read as zero, and judge refuses it} -body {
    pigtrim::spec::number 0.0000e+00 zero
} -result 0.0

# A figure on the last line of a log that ends in a newline is whole. The
# log is cut short only when the newline is missing.
test last-line {a figure on the last line of a whole log is read} -body {
    gate_offset::figures [file join $cases agree.out] {gate_offset_mv vs_mv}
} -result {gate_offset_mv 0.0035542 vs_mv 210.25}

# ----------------------------------------------------------------------------
# Specification and options
# ----------------------------------------------------------------------------

test missing-corner {a corner not in the specification is an error} -body {
    gate_offset::main [list -bench [file join $cases agree.out] -corner ff_27 \
        -spec [file join $cases spec.json]]
} -returnCodes error -match glob -result {*corner ff_27 is not in *spec.json}

test missing-corner-hand {the corner is checked when a hand file is given} -body {
    check agree agree -corner ff_27
} -returnCodes error -match glob -result {*corner ff_27 is not in *spec.json}

test nokit-hand {a specification of another kit is refused when a hand file is given} -body {
    check agree agree -spec [file join $cases nokit.json]
} -returnCodes error -match glob -result {*kit nokit in *nokit.json is not supported*}

test missing-spec-hand {a missing specification is an error when a hand file is given} -body {
    check agree agree -spec [file join $cases absent.json]
} -returnCodes error -match glob -result {*cannot read*absent.json}

test hand-without-value {-hand without a value is an error} -body {
    gate_offset::main [list -spec [file join $cases spec.json] -bench [file join $cases agree.out] -hand]
} -returnCodes error -result {gate offset: option -hand needs a value}

test unknown-option {an unknown option is an error} -body {
    check agree agree -tolerance 0.4
} -returnCodes error -match glob -result {gate offset: unknown option -tolerance*}

test stray-word {a stray word is an error} -body {
    gate_offset::main [list stray -bench [file join $cases agree.out]]
} -returnCodes error -match glob -result {gate offset: unexpected argument 'stray'*}

test no-bench {a run without -bench is an error} -body {
    gate_offset::main [list -spec [file join $cases spec.json]]
} -returnCodes error -match glob -result {*-bench names the core bench log*}

# ----------------------------------------------------------------------------
# Hand deck
# ----------------------------------------------------------------------------

test deck-split-gates {the hand deck holds the NMOS and PMOS gates apart at V_S} -body {
    set corner [pigtrim::spec::corner [pigtrim::spec::load [file join $cases spec.json]] sf_m20]
    set text [gate_offset::deck $corner [gate_offset::read_sizing [file join $root sizing hand.json]] NETLIST 0.21]
    list [regexp -line {^vhold gate 0 0.21$} $text] [regexp -line {^vholdp pgate 0 0.21$} $text] \
        [regexp -all -line {^xunit[1-4] gate pgate det vdet vdet 0 envdet_unit$} $text] \
        [regexp -line {^xrb gate vdet vb 0 sg13_lv_nmos w=0.15u l=10.0u } $text] \
        [regexp -line {^let leak = i\(vhold\)$} $text]
} -result {1 1 1 1 1}

test deck-well {with a well the units' PMOS wells sit on vnw at its voltage} -body {
    set corner [pigtrim::spec::corner [pigtrim::spec::load [file join $cases spec.json]] sf_m20]
    set text [gate_offset::deck $corner [gate_offset::read_sizing [file join $root sizing hand.json]] NETLIST 0.21 0.3]
    list [regexp -line {^vnw vnw 0 0.3$} $text] \
        [regexp -all -line {^xunit[1-4] gate pgate det vdet vnw 0 envdet_unit$} $text]
} -result {1 1}

test well-missing-corner {a well table without the corner stops the hand deck before ngspice} -body {
    set folder [file join $root build tests gate_offset_well]
    file delete -force $folder
    list [catch {gate_offset::main [list -bench [file join $cases agree.out] -spec [file join $cases spec.json] \
        -sizing [file join $root sizing hand.json] -well [file join $cases well_no_corner.csv] \
        -folder $folder]} message] $message [file exists $folder]
} -match glob -result {1 {pigtrim: corner sf_m20 is not in *well_no_corner.csv} 0}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

test sizing {the hand sizing of the project is taken} -body {
    dict get [gate_offset::read_sizing [file join $root sizing hand.json]] detector_units
} -result 1

test sizing-units-text {text as the unit count is an error, never an endless deck} -body {
    gate_offset::read_sizing [file join $cases units_text.json]
} -returnCodes error -match glob -result {*detector_units in *units_text.json is 'four', not a whole number*}

# Text in a size would otherwise reach ngspice and come back as its failure
test sizing-checked-by-main {the command checks the sizing before the hand deck} -body {
    gate_offset::main [list -bench [file join $cases agree.out] -spec [file join $cases spec.json] \
        -sizing [file join $cases rb_text.json] -folder [file join $root build tests gate_offset_sizing]]
} -returnCodes error -match glob -result {*rb.w in *rb_text.json is '0.15u', not a finite decimal number}

test sizing-count-string {a unit count given as a string is refused} -body {
    gate_offset::read_sizing [file join $cases units_leading_zero.json]
} -returnCodes error -match glob -result {pigtrim: detector_units in *units_leading_zero.json is the string "08", not a JSON number}

test sizing-units-zero {no detector unit is an error} -body {
    gate_offset::read_sizing [file join $cases units_zero.json]
} -returnCodes error -match glob -result {*detector_units in *units_zero.json is '0', not a whole number of at least 1}

test sizing-rb-text {text as the R_B width is an error} -body {
    gate_offset::read_sizing [file join $cases rb_text.json]
} -returnCodes error -match glob -result {*rb.w in *rb_text.json is '0.15u', not a finite decimal number}

test sizing-rb-negative {a negative R_B length is an error} -body {
    gate_offset::read_sizing [file join $cases rb_negative.json]
} -returnCodes error -match glob -result {*rb.l in *rb_negative.json is -10.0, not a positive size}

test sizing-rb-missing {a sizing without the R_B length is an error} -body {
    gate_offset::read_sizing [file join $cases rb_missing.json]
} -returnCodes error -match glob -result {*rb_missing.json has no rb.l}

test nokit-names-file {the kit error names the specification file} -body {
    check agree agree -spec [file join $cases nokit.json]
} -returnCodes error -match glob -result {*kit nokit in *nokit.json is not supported*}

cleanupTests
