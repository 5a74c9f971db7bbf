#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# predict_table.tcl : writes the prediction document
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] gate_offset.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] pigtrim extract.tcl]

namespace eval predict_table {
    # figure, heading, format
    variable columns {
        predicted_vs_mv      {V_S Pigtrim (mV)}      %.2f
        simulated_vs_mv      {V_S ngspice (mV)}      %.2f
        vs_error_mv          {error (mV)}            %.2f
        predicted_avmin_vv   {min A_V Pigtrim}       %.2f
        simulated_avmin_vv   {min A_V ngspice}       %.2f
        avmin_error_pct      {error (%)}             %.1f
        predicted_avp_min    {min A'_V Pigtrim}      %.0f
        simulated_avp_min    {min A'_V ngspice}      %.0f
        avp_min_error_pct    {error (%)}             %.1f
        predicted_avp_max    {max A'_V Pigtrim}      %.0f
        simulated_avp_max    {max A'_V ngspice}      %.0f
        avp_max_error_pct    {error (%)}             %.1f
    }

    # the errors of both forms side by side
    variable forms {
        vs_error_mv              {V_S shift (mV)}        %.2f
        paper_vs_error_mv        {V_S paper (mV)}        %.2f
        avmin_error_pct          {min A_V shift (%)}     %.1f
        paper_avmin_error_pct    {min A_V paper (%)}     %.1f
        avp_min_error_pct        {min A'_V shift (%)}    %.1f
        paper_avp_min_error_pct  {min A'_V paper (%)}    %.1f
        avp_max_error_pct        {max A'_V shift (%)}    %.1f
        paper_avp_max_error_pct  {max A'_V paper (%)}    %.1f
        lobe_asymmetry_pct       {equal-lobe share (%)}  %.1f
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The figures of each corner's run log, in corner order
proc predict_table::read_runs {runs corners names {log_name command.log}} {
    set figures [dict create]
    foreach corner $corners {
        set path [file join $runs $corner $log_name]
        if {![file isfile $path]} {
            error "predict table: cannot read the run log of corner $corner, $path"
        }
        dict set figures $corner [gate_offset::figures $path $names decimal]
    }
    return $figures
}

# A run folder of a corner that the specification does not hold means that
# the runs and the specification are not of one sign-off run.
proc predict_table::check_folders {runs corners spec_path} {
    if {![file isdirectory $runs]} {
        error "predict table: $runs is not a folder of runs"
    }
    foreach folder [lsort [glob -nocomplain -type d -tails -directory $runs *]] {
        if {$folder ni $corners} {
            error "predict table: $runs holds a run of $folder, which is not a corner of $spec_path"
        }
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
        dict for {corner values} [read_runs $runs $corners [list $figure] $log_name] {
            lappend figures $corner [dict get $values $figure]
        }
        lassign [worst $figures $bound] met corner value
        append text [format "| %s | %g | %d of %d | %.2f | `%s` |\n" $heading $bound $met [llength $corners] \
            $value $corner]
    }
    return [string trimright $text]
}

# ----------------------------------------------------------------------------
# Grid study
# ----------------------------------------------------------------------------

# The rows of bench/grid_study.tcl, each form's four errors with a verdict
# against the bounds of the prediction rows. The study is no row of the
# specification, so a miss is shown here and listed in signoff/pending.
proc predict_table::grid_markdown {path spec} {
    variable rows
    set numeric {l_um vs_error_mv avmin_error_pct avp_min_error_pct avp_max_error_pct}
    set lines [pigtrim::extract::read_csv $path [list corner form {*}$numeric] $numeric]
    if {![llength $lines]} {
        error "predict table: $path holds no rows"
    }
    set bounds [lmap {row figure heading} $rows {bound $spec $row}]
    set text "| Corner | L (um) | Form | V_S error (mV) | min A_V error (%) | min A'_V error (%) | max A'_V error (%) | Within the rows |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    set seen {}
    foreach line $lines {
        set key [list [dict get $line corner] [dict get $line l_um] [dict get $line form]]
        if {$key in $seen} {
            error "predict table: $path repeats [join $key {, }]"
        }
        lappend seen $key
        set errors [lmap {row figure heading} $rows {dict get $line $figure}]
        set met yes
        foreach error $errors bound $bounds {
            if {$error > $bound} {
                set met no
            }
        }
        append text [format "| `%s` | %g | %s | %.2f | %.1f | %.1f | %.1f | %s |\n" [dict get $line corner] \
            [dict get $line l_um] [dict get $line form] {*}$errors $met]
    }
    return [string trimright $text]
}

# ----------------------------------------------------------------------------
# Table of every corner
# ----------------------------------------------------------------------------

proc predict_table::markdown {runs corners {log_name command.log} {table columns}} {
    variable $table
    set columns [set $table]
    set names {}
    set headings {Corner}
    foreach {figure heading form} $columns {
        lappend names $figure
        lappend headings $heading
    }
    set text "| [join $headings { | }] |\n|[string repeat ---| [llength $headings]]\n"
    dict for {corner figures} [read_runs $runs $corners $names $log_name] {
        set cells [list "`$corner`"]
        foreach {figure heading form} $columns {
            lappend cells [format $form [dict get $figures $figure]]
        }
        append text "| [join $cells { | }] |\n"
    }
    return [string trimright $text]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Every run and the study are read and judged before the document is
# written, and a refused input leaves no document, not even an earlier one.
proc predict_table::main {runs grid_path spec_path template_path output_path} {
    file delete $output_path
    set spec [pigtrim::spec::load $spec_path]
    set corners [pigtrim::spec::corner_names $spec]
    check_folders $runs $corners $spec_path

    set table [markdown $runs $corners]
    set form_table [markdown $runs $corners command.log forms]
    set summary [summary $runs $corners $spec]
    set grid [grid_markdown $grid_path $spec]
    set template [pigtrim::spec::read_text $template_path]
    foreach mark {@TABLE@ @FORMS@ @SUMMARY@ @GRID@} {
        if {[string first $mark $template] < 0} {
            error "predict table: $template_path has no $mark line"
        }
    }

    # written in full under another name first, so that no half document stays
    set part $output_path.part
    set channel [open $part w]
    puts -nonewline $channel [string map [list @TABLE@ $table @FORMS@ $form_table @SUMMARY@ $summary \
        @GRID@ $grid] $template]
    close $channel
    file rename -force $part $output_path
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 5} {
        puts stderr "usage: predict_table.tcl RUNS_DIR GRID_CSV SPEC_JSON TEMPLATE OUTPUT"
        exit 2
    }
    if {[catch {predict_table::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
