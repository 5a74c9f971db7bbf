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

# ----------------------------------------------------------------------------
# Summary of the rows
# ----------------------------------------------------------------------------

namespace eval predict_table {
    # specification row, figure, heading
    variable rows {
        vs_prediction       vs_error_mv        {V_S error (mV)}
        av_prediction       avmin_error_pct    {min A_V error (%)}
        avp_min_prediction  avp_min_error_pct  {min A'_V error (%)}
        avp_max_prediction  avp_max_error_pct  {max A'_V error (%)}
    }
}

# The bound of a row whose figure must stay at or below it
proc predict_table::bound {spec row} {
    foreach entry [dict get $spec spec] {
        if {[dict get $entry name] eq $row} {
            if {![dict exists $entry max] || [dict exists $entry min]} {
                error "predict table: row $row of the specification has no lone max"
            }
            return [pigtrim::spec::number [dict get $entry max] "max of row $row in the specification"]
        }
    }
    error "predict table: the specification has no row $row"
}

# The corners that meet the bound and the worst figure, the first corner of
# the list winning a tie
proc predict_table::worst {figures bound} {
    set met 0
    set worst {}
    foreach {corner value} $figures {
        if {$value <= $bound} {
            incr met
        }
        if {$worst eq {} || $value > [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    if {$worst eq {}} {
        error "predict table: no figures to summarise"
    }
    return [list $met {*}$worst]
}

proc predict_table::summary {runs corners spec {log_name command.log}} {
    variable rows
    set text "| Row | Bound | Corners met | Worst | at |\n|---|---|---|---|---|\n"
    foreach {row figure heading} $rows {
        set bound [bound $spec $row]
        set figures {}
        foreach corner $corners {
            lappend figures $corner [dict get [gate_offset::figures [file join $runs $corner $log_name] \
                [list $figure] decimal] $figure]
        }
        lassign [worst $figures $bound] met corner value
        append text [format "| %s | %g | %d of %d | %.2f | `%s` |\n" $heading $bound $met [llength $corners] \
            $value $corner]
    }
    return [string trimright $text]
}

# ----------------------------------------------------------------------------
# Table of every corner
# ----------------------------------------------------------------------------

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
        set spec [pigtrim::spec::load $spec_path]
        set corners [pigtrim::spec::corner_names $spec]
        set table [predict_table::markdown $runs $corners]
        set summary [predict_table::summary $runs $corners $spec]
        set template [pigtrim::spec::read_text $template_path]
        foreach mark {@TABLE@ @SUMMARY@} {
            if {[string first $mark $template] < 0} {
                error "predict table: $template_path has no $mark line"
            }
        }
        set channel [open $output_path w]
        puts -nonewline $channel [string map [list @TABLE@ $table @SUMMARY@ $summary] $template]
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
