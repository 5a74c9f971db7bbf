#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# core.tcl : core DC bench with the well at its corner's voltage
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice well} {
    source [file join $project pigtrim $part.tcl]
}
source [file join $project bench gate_offset.tcl]

namespace eval core_bench {
    variable bench [file join $::project bench core.sp]
    variable wells [file join $::project sizing well.csv]
    variable title "* core: DC characterisation of the extracted envdet_core"

    # figures of every run, and those that an extreme on the sweep edge holds back
    variable always   {vs_mv ivs_na gate_offset_mv gate_offset_abs_mv pgate_offset_mv out_at_vs_mv follower_na
                       well_na well_forward_mv}
    variable extremes {avmin_vv avmin_at_mv avp_min avp_min_at_mv avp_max avp_max_at_mv avp_min_change_pct
                       avp_max_change_pct}
    variable edge     "core: an extreme lies on the edge of the fine sweep*"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The deck of core.sp on signoff's header and netlist. Its tie of vnw to vdet
# is replaced by a source at the well voltage, and an empty well keeps the
# tie. A vdet default of the deck is dropped, because it would override the
# corner's.
proc core_bench::deck {bench header netlist {well {}} {title {}}} {
    if {$title eq {}} {
        set title $core_bench::title
    }
    set lines [lrange [split [pigtrim::spec::read_text $bench] \n] 1 end]
    set kept [list $title ".include \"$header\"" ".include \"$netlist\""]
    set ties 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s+vdet\s*=} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*vnw\s+vnw\s+vdet\s+0\s*$} $line]} {
            incr ties
            if {$well ne {}} {
                set line [format "vnw  vnw  0 %.6g" $well]
            }
        }
        lappend kept $line
    }
    if {$ties != 1} {
        error "core: $bench holds $ties lines 'vnw vnw vdet 0', not one"
    }
    return [join $kept \n]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The figures of the run log, 'name = number' as ngspice prints them, and
# the deck's own messages, so that signoff judges what the deck printed. A
# log that was cut short, holds a failed run, prints a figure twice or lacks
# one of the deck's figures is refused. The A'_V figures may be missing only
# when the deck says that an extreme lies on the edge of its sweep.
proc core_bench::printed {log} {
    variable always
    variable extremes
    variable edge
    set lines [gate_offset::log_lines $log]
    if {[lindex $lines end] ne {}} {
        error "core: $log does not end in a newline, so the run was cut short"
    }
    set kept {}
    set names {}
    set on_edge 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $names} {
                error "core: $log prints $name a second time on line $number"
            }
            gate_offset::value $name $value $log
            lappend names $name
            lappend kept "$name = $value"
        } elseif {[string match "core: *" $line]} {
            set on_edge [expr {$on_edge || [string match $edge $line]}]
            lappend kept $line
        }
    }

    # every figure of the deck, or the message of an edge in place of A'_V
    foreach name $always {
        if {$name ni $names} {
            error "core: $log has no figure $name"
        }
    }
    set shown [lmap name $extremes {expr {$name in $names ? $name : [continue]}}]
    if {[llength $shown] == 0 && !$on_edge} {
        error "core: $log has neither the A'_V figures nor the message of an extreme on the sweep edge"
    }
    if {[llength $shown] != 0 && $on_edge} {
        error "core: $log holds A'_V figures beside the message of an extreme on the sweep edge"
    }
    if {[llength $shown] != 0 && [llength $shown] != [llength $extremes]} {
        error "core: $log holds [join $shown {, }] but not every A'_V figure of the deck"
    }
    return $kept
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc core_bench::main {arguments} {
    global project
    variable bench
    variable wells
    if {[llength $arguments]} {
        error "core: unexpected argument '[join $arguments]' (the bench takes its settings from signoff)"
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "core: $name is not set (the bench runs under signoff)"
        }
    }
    set spec [pigtrim::spec::load [file join $project build spec.json]]
    set well [pigtrim::well::voltage [pigtrim::well::read $wells $spec] $::env(SIGNOFF_CORNER)]

    # one run in its own folder, with the kit's .spiceinit
    set run [file join $::env(SIGNOFF_DIR) core]
    file delete -force $run
    pigtrim::ngspice::prepare $run [deck $bench $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $well]
    pigtrim::ngspice::run_all [list $run] 1
    return [printed [file join $run run.log]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {core_bench::main $::argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
