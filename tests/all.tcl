#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl : runs every tcltest file of the project
# ----------------------------------------------------------------------------

package require tcltest

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -file *.test -verbose e

# runAllTests only returns the failure, so turn it into the exit status
if {[tcltest::runAllTests]} {
    exit 1
}
