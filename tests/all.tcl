#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl : runs every tcltest file of the project
# ----------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests]
file mkdir $scratch
source [file join $here misses.tcl]

set record [file join $scratch misses.txt]
file delete $record
close [open $record w]
set env(PIGTRIM_MISSES) $record

tcltest::configure -testdir $here -tmpdir $scratch -file *.test -verbose e

# runAllTests only returns the failure, so turn it into the exit status
set failed [tcltest::runAllTests]

set channel [open $record]
set outcomes [read $channel]
close $channel
set channel [open [file join $root signoff pending]]
set pending [read $channel]
close $channel
set faults [listed_miss_faults $outcomes $pending]
foreach fault $faults {
    puts "all.tcl: $fault"
}
if {$failed || [llength $faults]} {
    exit 1
}
