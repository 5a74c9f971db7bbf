# ----------------------------------------------------------------------------
# misses.test : listed misses and their pending rows
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests misses.tcl]

# Runs one listed miss against a record file of its own, so that these
# cases never reach the record of the whole run.
proc outcome {body expected} {
    set saved [expr {[info exists ::env(PIGTRIM_MISSES)] ? $::env(PIGTRIM_MISSES) : {}}]
    set ::env(PIGTRIM_MISSES) [makeFile {} outcome.txt]
    file delete $::env(PIGTRIM_MISSES)
    listed_miss probe {a probe} $body $expected
    set channel [open $::env(PIGTRIM_MISSES)]
    set text [string trim [read $channel]]
    close $channel
    if {$saved eq {}} {
        unset ::env(PIGTRIM_MISSES)
    } else {
        set ::env(PIGTRIM_MISSES) $saved
    }
    return $text
}

set pending "envdet:spec:area*   no top cell\npigtrim:miss:probe   a probe that fails\n"

# ----------------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------------

test missed {a case that gives another value is an ordinary miss} -body {
    outcome {expr {1 + 1}} 3
} -output {listed miss: probe*} -match glob -result {probe missed}

test met {a case that gives its expectation is met} -body {
    outcome {expr {1 + 2}} 3
} -output {listed miss now met: probe*} -match glob -result {probe met}

test broken {a case whose body throws is broken, not missed} -body {
    outcome {error "no such file"} 3
} -output {listed miss broken: probe*no such file*} -match glob -result {probe broken}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

test row-present {a miss with its pending row passes} -body {
    listed_miss_faults "probe missed\n" $pending
} -result {}

test row-absent {a miss without its pending row fails} -body {
    listed_miss_faults "other missed\n" $pending
} -result {{listed miss other has no pigtrim:miss:other row in signoff/pending}}

test row-prefix {a row of another key does not stand for the miss} -body {
    listed_miss_faults "area missed\n" "pigtrim:stretch:area  not built\n"
} -match glob -result {*has no pigtrim:miss:area row*}

test now-met {a met miss fails until it becomes a test} -body {
    listed_miss_faults "probe met\n" $pending
} -match glob -result {*probe is now met*}

test broken-fails {a broken miss fails even with its row} -body {
    listed_miss_faults "probe broken\n" $pending
} -result {{listed miss probe is broken}}

test garbled-record {a garbled record line fails} -body {
    listed_miss_faults "probe\n" $pending
} -match glob -result {{unparsed miss record 'probe'}}

test empty-record {no misses give no faults} -body {
    listed_miss_faults "" $pending
} -result {}

cleanupTests
