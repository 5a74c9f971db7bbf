#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# tied_core.tcl : old tied-gate core on the redrawn ports
# ----------------------------------------------------------------------------

# The core as first drawn had its NMOS and PMOS gates tied and its inverter
# driving out directly, with the ports vdet vss rfin vb out. Its extracted
# netlist is given the redrawn ports, so that the ktran bench and its search
# run on it unchanged: pgate is the gate itself, det is out, and vdd, pbias
# and vnw reach nothing inside.
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project pigtrim spec.tcl]

proc tied_core {text path} {
    set old {^\.subckt envdet_core vdet vss rfin vb out\s*$}
    set found 0
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp $old $line]} {
            incr found
            set line ".subckt envdet_core vdd vdet vss rfin vb out pbias vnw"
        } elseif {[regexp {^\.ends\M} $line]} {
            lappend lines "valias_pgate pgate gate 0" "valias_det det out 0"
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "tied core: $path holds $found subcircuit lines 'envdet_core vdet vss rfin vb out', not one"
    }
    return "[join $lines \n]\n"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tied_core.tcl OLD_EXTRACTED_NETLIST OUTPUT"
        exit 2
    }
    lassign $::argv input output
    if {[catch {
        set text [tied_core [pigtrim::spec::read_text $input] $input]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
