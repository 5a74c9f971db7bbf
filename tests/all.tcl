#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl : runs every tcltest file of the project
# ----------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch

tcltest::configure -testdir $here -tmpdir $scratch -file *.test -verbose e

# runAllTests only returns the failure, so turn it into the exit status
if {[tcltest::runAllTests]} {
    exit 1
}
