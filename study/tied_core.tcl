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

# The aliases go before the .ends of envdet_core alone, so a netlist cut
# before it, or with its ports folded onto a continuation line, is refused.
proc tied_core {text path} {
    set old {^\.subckt envdet_core vdet vss rfin vb out\s*$}
    set found 0
    set closed 0
    set place outside
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp $old $line]} {
            incr found
            set place ports
            set line ".subckt envdet_core vdd vdet vss rfin vb out pbias vnw"
        } elseif {$place eq "ports" && [string match +* $line]} {
            error "tied core: $path continues the ports of envdet_core on a folded line"
        } elseif {$place ne "outside" && [regexp {^\.ends\M} $line]} {
            lappend lines "valias_pgate pgate gate 0" "valias_det det out 0"
            set place outside
            incr closed
        } elseif {$place eq "ports"} {
            set place inside
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "tied core: $path holds $found subcircuit lines 'envdet_core vdet vss rfin vb out', not one"
    }
    if {!$closed} {
        error "tied core: $path has no .ends after envdet_core, so it was cut short"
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
