#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# core_table.tcl : writes the core characterisation document
# ----------------------------------------------------------------------------

package require csv
package require json

namespace eval core_table {
    # row, heading, format
    variable columns {
        core_vs                 {V_S (mV)}            %.2f
        core_avmin              {min A_V}             %.2f
        core_avmin_at           {at (mV)}             %.1f
        core_avp_min            {min A'_V (1/V)}      %.0f
        core_avp_min_at         {at (mV)}             %.1f
        core_avp_max            {max A'_V (1/V)}      %.0f
        core_avp_max_at         {at (mV)}             %.1f
        core_current            {I at V_S (nA)}       %.3g
        core_gate_offset_signed {gate offset (uV)}    %.2f
    }
}

proc core_table::read_values {path} {
    if {![file readable $path]} {
        error "core table: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "core table: $path does not start with the signoff values header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "core table: unparsed line in $path: $line"
        }
        lassign $fields row where value unit netlist
        dict set values $row $where [list $value $netlist]
    }
    return $values
}

# Every column must have a number at every corner, taken from the layout.
proc core_table::rows {values corners} {
    variable columns
    set table {}
    foreach corner $corners {
        set line [list $corner]
        foreach {row heading form} $columns {
            if {![dict exists $values $row $corner]} {
                error "core table: no $row at $corner"
            }
            lassign [dict get $values $row $corner] value netlist
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "core table: $row at $corner is '$value', not a number"
            }
            if {$netlist ne "layout"} {
                error "core table: $row at $corner comes from the $netlist, not the extracted layout"
            }
            if {$row eq "core_gate_offset_signed"} {
                set value [expr {$value * 1000.0}]
            }
            lappend line [format $form $value]
        }
        lappend table $line
    }
    return $table
}

proc core_table::markdown {table} {
    variable columns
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

proc core_table::main {values_path corners_path template_path output_path} {
    set corners {}
    set channel [open $corners_path]
    foreach corner [json::json2dict [read $channel]] {
        lappend corners [dict get $corner name]
    }
    close $channel
    set table [markdown [rows [read_values $values_path] $corners]]

    set channel [open $template_path]
    set template [read $channel]
    close $channel
    if {[string first @TABLE@ $template] < 0} {
        error "core table: $template_path has no @TABLE@ line"
    }
    set channel [open $output_path w]
    puts -nonewline $channel [string map [list @TABLE@ [string trimright $table]] $template]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: core_table.tcl VALUES_CSV CORNERS_JSON TEMPLATE OUTPUT"
        exit 2
    }
    if {[catch {core_table::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
