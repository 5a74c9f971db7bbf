#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# predict_table.tcl : writes the prediction document
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] gate_offset.tcl]

namespace eval predict_table {
    # figure, heading, format
    variable columns {
        predicted_vs_mv      {V_S Pigtrim (mV)}      %.2f
        simulated_vs_mv      {V_S ngspice (mV)}      %.2f
        vs_error_mv          {error (mV)}            %.2f
        predicted_avmin_vv   {min A_V Pigtrim}       %.2f
        simulated_avmin_vv   {min A_V ngspice}       %.2f
        avmin_error_pct      {error (%)}             %.1f
        predicted_avp_max    {A'_V peak Pigtrim}     %.0f
        simulated_avp_min    {min A'_V ngspice}      %.0f
        avp_min_error_pct    {error (%)}             %.1f
        simulated_avp_max    {max A'_V ngspice}      %.0f
        avp_max_error_pct    {error (%)}             %.1f
        lobe_asymmetry_pct   {equal-lobe share (%)}  %.1f
    }
}

proc predict_table::markdown {runs corners {log_name command.log}} {
    variable columns
    set names {}
    set headings {Corner}
    foreach {figure heading form} $columns {
        lappend names $figure
        lappend headings $heading
    }
    set text "| [join $headings { | }] |\n|[string repeat ---| [llength $headings]]\n"
    foreach corner $corners {
        set figures [gate_offset::figures [file join $runs $corner $log_name] $names decimal]
        set cells [list "`$corner`"]
        foreach {figure heading form} $columns {
            lappend cells [format $form [dict get $figures $figure]]
        }
        append text "| [join $cells { | }] |\n"
    }
    return [string trimright $text]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: predict_table.tcl RUNS_DIR SPEC_JSON TEMPLATE OUTPUT"
        exit 2
    }
    lassign $::argv runs spec_path template_path output_path
    if {[catch {
        set table [predict_table::markdown $runs [pigtrim::spec::corner_names [pigtrim::spec::load $spec_path]]]
        set template [pigtrim::spec::read_text $template_path]
        if {[string first @TABLE@ $template] < 0} {
            error "predict table: $template_path has no @TABLE@ line"
        }
        set channel [open $output_path w]
        puts -nonewline $channel [string map [list @TABLE@ $table] $template]
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
