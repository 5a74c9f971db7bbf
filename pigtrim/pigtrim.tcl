#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pigtrim.tcl : command line of Pigtrim
# ----------------------------------------------------------------------------

package require cmdline

set pigtrim_home [file dirname [file normalize [info script]]]
foreach part {model spec ngspice extract} {
    source [file join $pigtrim_home $part.tcl]
}

proc pigtrim::usage {} {
    return "usage: pigtrim extract ?options?\n       pigtrim tables ?options?"
}

proc pigtrim::extract_command {arguments} {
    set options {
        {spec.arg    build/spec.json   "specification as JSON"}
        {sizing.arg  build/sizing.json "sizing"}
        {grid.arg    sizing/grid.json  "sizing grid"}
        {out.arg     build/params      "table folder"}
        {work.arg    build/extract     "run folders"}
        {corners.arg {}                "corners, comma-separated (default: all)"}
        {jobs.arg    0                 "parallel ngspice runs (default: cores)"}
    }
    array set value [cmdline::getoptions arguments $options [usage]]
    if {[llength $arguments]} {
        error "pigtrim extract: unexpected arguments: $arguments"
    }
    pigtrim::extract::run $value(spec) $value(sizing) $value(grid) $value(out) $value(work) \
        [split $value(corners) ,] $value(jobs)
}

# The tables of all corners at one channel length, put into a template
proc pigtrim::tables_command {arguments} {
    set options {
        {spec.arg     build/spec.json        "specification as JSON"}
        {sizing.arg   build/sizing.json      "sizing, for the detector's channel length"}
        {params.arg   build/params           "table folder"}
        {template.arg doc/parameters.md.in   "template with a @TABLES@ line"}
        {out.arg      doc/parameters.md      "document"}
    }
    array set value [cmdline::getoptions arguments $options [usage]]
    set spec [pigtrim::spec::load $value(spec)]
    set sizing [pigtrim::spec::read_json $value(sizing)]
    if {[dict get $sizing unit nmos_l] != [dict get $sizing unit pmos_l]} {
        error "pigtrim tables: the NMOS and PMOS channel lengths differ"
    }
    set text [pigtrim::extract::markdown $spec $value(params) [dict get $sizing unit nmos_l]]
    set channel [open $value(template)]
    set template [read $channel]
    close $channel
    if {[string first @TABLES@ $template] < 0} {
        error "pigtrim tables: $value(template) has no @TABLES@ line"
    }
    pigtrim::extract::write_lines $value(out) [list [string trimright [string map [list @TABLES@ $text] $template]]]
}

proc pigtrim::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        extract {
            extract_command $arguments
        }
        tables {
            tables_command $arguments
        }
        default {
            error [usage]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pigtrim::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
