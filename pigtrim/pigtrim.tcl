#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pigtrim.tcl : command line of Pigtrim
# ----------------------------------------------------------------------------

package require cmdline

set pigtrim_home [file dirname [file normalize [info script]]]
foreach part {model spec ngspice extract core} {
    source [file join $pigtrim_home $part.tcl]
}

proc pigtrim::usage {} {
    return "usage: pigtrim extract|tables|solve|paper ?options?"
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
    set template [pigtrim::spec::read_text $value(template)]
    if {[string first @TABLES@ $template] < 0} {
        error "pigtrim tables: $value(template) has no @TABLES@ line"
    }
    pigtrim::extract::write_lines $value(out) [list [string trimright [string map [list @TABLES@ $text] $template]]]
}

# The equation core on each corner's table at the detector's channel lengths
proc pigtrim::solve_command {arguments} {
    set options {
        {spec.arg      build/spec.json   "specification as JSON"}
        {sizing.arg    build/sizing.json "sizing, for the detector's channel lengths"}
        {params.arg    build/params      "table folder"}
        {corners.arg   {}                "corners, comma-separated (default: all)"}
        {offset_mv.arg 0                 "gate offset added to V_B (mV)"}
        {out.arg       build/solve       "curve and summary folder"}
    }
    array set value [cmdline::getoptions arguments $options [usage]]
    if {![string is double -strict $value(offset_mv)]} {
        error "pigtrim solve: offset '$value(offset_mv)' is not a number"
    }
    set spec [pigtrim::spec::load $value(spec)]
    set sizing [pigtrim::spec::read_json $value(sizing)]
    set names [split $value(corners) ,]
    if {$names eq {}} {
        set names [pigtrim::spec::corner_names $spec]
    }
    file mkdir $value(out)
    foreach name $names {
        set corner [pigtrim::spec::corner $spec $name]
        set rows [pigtrim::extract::read_table [file join $value(params) $name.csv]]
        set nmos [pigtrim::core::device $rows nmos [dict get $sizing unit nmos_l]]
        set pmos [pigtrim::core::device $rows pmos [dict get $sizing unit pmos_l]]
        set vdd [dict get $corner params vdet]
        set temp [dict get $corner temp]
        set result [pigtrim::core::solve $nmos $pmos $vdd [pigtrim::model::thermal_voltage $temp] \
            [expr {1e-3 * $value(offset_mv)}]]
        pigtrim::core::write_curve [file join $value(out) $name.csv] $result
        pigtrim::core::write_summary [file join $value(out) $name.json] $name $nmos $pmos $vdd $temp $result
        puts [pigtrim::core::summary_line $name $result]
    }
}

# Table I of the paper, solved as its Section IV did: one n, the mean of the
# two devices, at 0.5 V. The paper gives no temperature, so 25 C is taken.
proc pigtrim::paper_command {arguments} {
    global pigtrim_home
    set options {
        {out.arg build/solve "curve and summary folder"}
    }
    array set value [cmdline::getoptions arguments $options [usage]]
    set rows [pigtrim::extract::read_paper [file join $pigtrim_home paper.csv]]
    set nmos [pigtrim::core::device $rows nmos 0.18]
    set pmos [pigtrim::core::device $rows pmos 0.18]
    set mean [expr {0.5 * ([dict get $nmos n] + [dict get $pmos n])}]
    dict set nmos n $mean
    dict set pmos n $mean
    set vdd 0.5
    set temp 25.0
    set result [pigtrim::core::solve $nmos $pmos $vdd [pigtrim::model::thermal_voltage $temp]]
    file mkdir $value(out)
    pigtrim::core::write_curve [file join $value(out) paper.csv] $result
    pigtrim::core::write_summary [file join $value(out) paper.json] paper $nmos $pmos $vdd $temp $result

    set published [pigtrim::extract::read_paper [file join $pigtrim_home paper_figures.csv]]
    foreach row $published {
        set quoted([dict get $row figure]) [dict get $row value]
    }
    set own(vs) [expr {1e3 * [dict get $result vs]}]
    set own(avmin) [lindex [dict get $result avmin] 1]
    set own(avp_min) [lindex [dict get $result avp_min] 1]
    set own(avp_max) [lindex [dict get $result avp_max] 1]
    puts [format "Table I of the paper, n = %.4f for both devices, V_DD 0.5 V, 25 C" $mean]
    puts [format "%-22s %12s %12s %10s" figure Pigtrim published difference]
    foreach {key label} {vs {V_S (mV)} avmin {min A_V (V/V)} avp_min {min A'_V (1/V)} avp_max {max A'_V (1/V)}} {
        if {![info exists quoted($key)]} {
            error "pigtrim paper: paper_figures.csv has no $key"
        }
        puts [format "%-22s %12.2f %12.2f %9.1f%%" $label $own($key) $quoted($key) \
            [expr {100.0 * ($own($key) - $quoted($key)) / abs($quoted($key))}]]
    }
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
        solve {
            solve_command $arguments
        }
        paper {
            paper_command $arguments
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
