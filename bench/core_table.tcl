#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# core_table.tcl : writes the core characterisation document
# ----------------------------------------------------------------------------

package require csv
package require json

source [file join [file dirname [file normalize [info script]]] gate_offset.tcl]

namespace eval core_table {
    # row, heading, format
    variable columns {
        core_vs                  {V_S (mV)}             %.2f
        core_avmin               {min A_V}              %.2f
        core_avmin_at            {at (mV)}              %.1f
        core_avp_min             {min A'_V (1/V)}       %.0f
        core_avp_min_at          {at (mV)}              %.1f
        core_avp_min_convergence {change (%)}           %.2f
        core_avp_max             {max A'_V (1/V)}       %.0f
        core_avp_max_at          {at (mV)}              %.1f
        core_avp_max_convergence {change (%)}           %.2f
        core_current             {I at V_S (nA)}        %.3g
        core_gate_offset_signed  {gate offset (uV)}     %.2f
    }
    variable follower_columns {
        core_vs                  {V_S (mV)}             %.2f
        core_out_at_vs           {out at V_S (mV)}      %.1f
        core_follower_current    {I from vdd (nA)}      %.2f
        core_gate_offset_signed  {gate offset (uV)}     %.2f
        core_pgate_offset_signed {pgate offset (uV)}    %.2f
    }
    variable microvolt_rows {core_gate_offset_signed core_pgate_offset_signed}
}

# Values are checked as they are read, so that a repeated row, a row of a
# corner outside the specification or a value that is no finite number
# never reaches a document.
proc core_table::read_values {path {corners {}}} {
    set text [pigtrim::spec::whole_text $path "core table"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "core table: $path does not start with the signoff values header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "core table: unparsed line $number in $path, a row broken or cut short: $line"
        }
        lassign $fields row where text unit netlist
        if {[llength $corners] && $where ni $corners} {
            error "core table: $row on line $number of $path is given at $where, which is not a corner of the specification"
        }
        if {[dict exists $values $row $where]} {
            error "core table: $path holds $row at $where twice"
        }
        dict set values $row $where [list [pigtrim::spec::number $text "$row at $where in $path"] $netlist]
    }
    return $values
}

# Every column must have a number at every corner, taken from the layout.
proc core_table::rows {values corners path columns} {
    variable microvolt_rows
    set table {}
    foreach corner $corners {
        set line [list $corner]
        foreach {row heading form} $columns {
            if {![dict exists $values $row $corner]} {
                error "core table: no $row at $corner in $path"
            }
            lassign [dict get $values $row $corner] value netlist
            if {$netlist ne "layout"} {
                error "core table: $row at $corner in $path comes from the $netlist, not the extracted layout"
            }
            if {$row in $microvolt_rows} {
                set value [expr {$value * 1000.0}]
            }
            lappend line [format $form $value]
        }
        lappend table $line
    }
    return $table
}

proc core_table::markdown {table columns} {
    set headings {Corner}
    foreach {row heading form} $columns {
        lappend headings $heading
    }
    set text "| [join $headings { | }] |\n|[string repeat ---| [llength $headings]]\n"
    foreach line $table {
        append text "| `[lindex $line 0]` | [join [lrange $line 1 end] { | }] |\n"
    }
    return $text
}

# R_B and the gate current at each corner, from the hand deck of
# gate_offset.tcl at the V_S that the bench found there.
proc core_table::resistor_rows {values spec sizing_path netlist folder} {
    set sizing [gate_offset::read_sizing $sizing_path]
    set table {}
    foreach corner [dict get $spec corner] {
        set name [dict get $corner name]
        foreach row {core_vs core_gate_offset_signed} {
            if {![dict exists $values $row $name]} {
                error "core table: no $row at $name"
            }
        }
        set vs_v [expr {[lindex [dict get $values core_vs $name] 0] * 1e-3}]
        set hand [gate_offset::simulate $corner $sizing $netlist $vs_v [file join $folder $name]]
        set hand_uv [expr {1e3 * [gate_offset::hand_mv [dict get $hand leak_pa] [dict get $hand rb_mohm]]}]
        set bench_uv [expr {1e3 * [lindex [dict get $values core_gate_offset_signed $name] 0]}]
        lappend table [list $name [format %.2f [dict get $hand rb_mohm]] \
            [format %.3f [dict get $hand leak_pa]] [format %.2f $hand_uv] [format %.2f $bench_uv]]
    }
    return $table
}

proc core_table::resistor_markdown {table} {
    set text "| Corner | R_B (MOhm) | gate current (pA) | hand offset (uV) | bench offset (uV) |\n|---|---|---|---|---|\n"
    foreach line $table {
        append text "| `[lindex $line 0]` | [join [lrange $line 1 end] { | }] |\n"
    }
    return $text
}

proc core_table::fill {template figures follower resistors} {
    foreach mark {@TABLE@ @FOLLOWER_TABLE@ @RB_TABLE@} {
        if {[string first $mark $template] < 0} {
            error "core table: the template has no $mark line"
        }
    }
    return [string map [list @TABLE@ [string trimright $figures] \
        @FOLLOWER_TABLE@ [string trimright $follower] \
        @RB_TABLE@ [string trimright $resistors]] $template]
}

proc core_table::main {values_path spec_path sizing_path netlist template_path output_path} {
    variable columns
    variable follower_columns
    file delete $output_path
    set spec [pigtrim::spec::load $spec_path]
    set corners [pigtrim::spec::corner_names $spec]
    set values [read_values $values_path $corners]
    set figures [markdown [rows $values $corners $values_path $columns] $columns]
    set follower [markdown [rows $values $corners $values_path $follower_columns] $follower_columns]
    set resistors [resistor_markdown [resistor_rows $values $spec $sizing_path $netlist \
        [file join build checks core_table]]]
    set text [fill [pigtrim::spec::read_text $template_path] $figures $follower $resistors]

    # written in full under another name first, so that no half document stays
    set part $output_path.part
    set channel [open $part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $part $output_path
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 6} {
        puts stderr "usage: core_table.tcl VALUES_CSV SPEC_JSON SIZING_JSON NETLIST TEMPLATE OUTPUT"
        exit 2
    }
    if {[catch {core_table::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
