# ----------------------------------------------------------------------------
# predict_table.test : prediction document writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root tests cases predict_table]
source [file join $root bench predict_table.tcl]

# The command reads command.log, which git ignores, so the stored run is
# copied under that name first.
proc write_document {runs template} {
    global root
    set folder [file join $root build tests predict_table]
    file delete -force $folder
    file mkdir [file join $folder tt_27]
    file copy [file join $runs tt_27 command.out] [file join $folder tt_27 command.log]
    set output [file join $folder prediction.md]
    set status [catch {exec tclsh [file join $root bench predict_table.tcl] $folder \
        [file join $root tests cases predict_table grid.csv] [file join $root tests cases predict_table spec.json] [file join $root tests cases predict_table $template] \
        $output} message]
    list $status $message [file exists $output]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

test row {one corner gives one row with its figures} -body {
    set text [predict_table::markdown $runs tt_27 command.out]
    list [regexp {\| `tt_27` \| 171.86 \| 171.87 \| 0.01 \| -79.48 \| -78.74 \| 0.9 \| -52867 \| -51262 \| 3.1 \|} $text] \
        [llength [split $text \n]]
} -result {1 3}

test document {the summary and the table land in the template} -body {
    lassign [write_document $runs template.md] status message written
    list $status $written [regexp {^# Predictions\n\n\| Row \|.*\n\n\| Corner \|.*\n\| `tt_27` \| 171.86 \|.*\n\n\| Corner \| V_S shift.*\n\| `tt_27` \| 0.01 \| 0.09 \|.*\n\n\| Corner \| L \(um\) \|} \
        [pigtrim::spec::read_text [file join $root build tests predict_table prediction.md]]]
} -result {0 1 1}

# ----------------------------------------------------------------------------
# Summary of the rows
# ----------------------------------------------------------------------------

test worst-later {the greater figure is the worst when it comes second} -body {
    predict_table::worst {tt_27 12.0 ss_m20 31.0} 20
} -result {1 ss_m20 31.0}

test worst-earlier {the greater figure is the worst when it comes first} -body {
    predict_table::worst {tt_27 31.0 ss_m20 12.0} 20
} -result {1 tt_27 31.0}

test worst-tie {a tie goes to the first corner} -body {
    predict_table::worst {tt_27 31.0 ss_m20 31.0} 20
} -result {0 tt_27 31.0}

test bound-edge {a figure at the bound meets it and one just past does not} -body {
    list [lindex [predict_table::worst {tt_27 20.0} 20] 0] [lindex [predict_table::worst {tt_27 20.001} 20] 0]
} -result {1 0}

test worst-none {no figures is an error} -body {
    predict_table::worst {} 20
} -returnCodes error -result {predict table: no figures to summarise}

test summary {each prediction row gets its bound, count and worst corner} -body {
    set spec [pigtrim::spec::load [file join $runs spec.json]]
    set text [predict_table::summary [file join $runs summary] {tt_27 ss_m20} $spec command.out]
    list [regexp {\| min A'_V error \(%\) \| 20 \| 2 of 2 \| 3.13 \| `tt_27` \|} $text] \
        [regexp {\| V_S error \(mV\) \| 10 \| 2 of 2 \| 0.01 \| `tt_27` \|} $text] [llength [split $text \n]]
} -result {1 1 6}

test summary-no-row {a specification without a prediction row is an error} -body {
    predict_table::summary $runs {tt_27} [dict create kit ihp-sg13g2 spec {}] command.out
} -returnCodes error -result {predict table: the specification has no row vs_prediction}

test summary-no-max {a prediction row without a lone max is an error} -body {
    predict_table::bound [dict create spec [list [dict create name vs_prediction min 1 max 10]]] vs_prediction
} -returnCodes error -result {predict table: row vs_prediction of the specification has no lone max}

# ----------------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------------

test missing-figure {a run without one of its figures is an error} -body {
    predict_table::markdown $runs {tt_27 ss_m20} command.out
} -returnCodes error -match glob -result {*'avp_max_error_pct = number' in *ss_m20/command.out, found 0}

test missing-corner {a corner without a run is an error} -body {
    predict_table::markdown $runs ff_85 command.out
} -returnCodes error -match glob -result {*cannot read*ff_85*}

test infinite {inf is an error, never a figure} -body {
    predict_table::markdown [file join $runs infinite] tt_27 command.out
} -returnCodes error -match glob -result {*avp_min_error_pct in *infinite/tt_27/command.out is 'inf', not a finite decimal number}

test negative-infinite {-inf is an error, never a figure} -body {
    predict_table::markdown [file join $runs negative_infinite] tt_27 command.out
} -returnCodes error -match glob -result {*simulated_vs_mv in *negative_infinite/tt_27/command.out is '-inf', not a finite decimal number}

test cut-short {a run log cut inside its last figure is an error} -body {
    predict_table::markdown [file join $runs cut_short] tt_27 command.out
} -returnCodes error -match glob -result {*predicted_vs_mv in *cut_short/tt_27/command.out is read from a log without a final newline*}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test no-document {a refused figure leaves no document} -body {
    lassign [write_document [file join $runs infinite] template.md] status message written
    list $status [string match {*avp_min_error_pct in *tt_27/command.log is 'inf'*} $message] $written
} -result {1 1 0}

test no-table-line {a template without the table line is an error} -body {
    lassign [write_document $runs no_table.md] status message written
    list $status [string match {*no_table.md has no @TABLE@ line} $message] $written
} -result {1 1 0}

test no-summary-line {a template without the summary line is an error} -body {
    lassign [write_document $runs no_summary.md] status message written
    list $status [string match {*no_summary.md has no @SUMMARY@ line} $message] $written
} -result {1 1 0}

test no-grid-line {a template without the grid line is an error} -body {
    lassign [write_document $runs no_grid.md] status message written
    list $status [string match {*no_grid.md has no @GRID@ line} $message] $written
} -result {1 1 0}

test hex {a hexadecimal figure is an error} -body {
    predict_table::markdown [file join $runs hex] tt_27 command.out
} -returnCodes error -match glob -result {pigtrim: avp_max_error_pct in *hex/tt_27/command.out is '0x10', not a finite decimal number}

test underflow {a figure that underflows a double is an error} -body {
    predict_table::markdown [file join $runs underflow] tt_27 command.out forms
} -returnCodes error -match glob -result {pigtrim: avp_max_error_pct in *underflow/tt_27/command.out is '2.38311e-999', which underflows a double}

test missing-corner-named {a missing run log names its corner} -body {
    predict_table::summary [file join $runs summary] {tt_27 ff_85} [pigtrim::spec::load [file join $runs spec.json]] \
        command.out
} -returnCodes error -match glob -result {predict table: cannot read the run log of corner ff_85, *summary/ff_85/command.out}

# Runs of tt_27 and ss_m20 in a folder of their own, the ss_m20 log copied
# from the given run of the cases or left out, with an earlier document in
# place. Returns the exit status, what the command printed on each channel
# and whether a document is left.
proc two_corner_document {second {extra {}}} {
    global root runs
    set folder [file join [makeDirectory predict_table_two] runs]
    file delete -force $folder
    file mkdir [file join $folder tt_27]
    file copy [file join $runs tt_27 command.out] [file join $folder tt_27 command.log]
    if {$second ne {}} {
        file mkdir [file join $folder ss_m20]
        file copy [file join $runs $second command.out] [file join $folder ss_m20 command.log]
    }
    foreach name $extra {
        file mkdir [file join $folder $name]
    }
    set output [file join [file dirname $folder] prediction.md]
    set channel [open $output w]
    puts $channel "an earlier document"
    close $channel
    set printed [file join [file dirname $folder] stdout.txt]
    set errors [file join [file dirname $folder] stderr.txt]
    set status [catch {exec tclsh [file join $root bench predict_table.tcl] $folder [file join $runs grid.csv] \
        [file join $runs spec_two.json] [file join $runs template.md] $output > $printed 2> $errors}]
    list $status [pigtrim::spec::read_text $printed] [pigtrim::spec::read_text $errors] [file exists $output]
}

test bad-corner-prints-nothing {a bad second corner leaves no document and prints nothing but the error} -body {
    lassign [two_corner_document infinite/tt_27] status printed errors written
    list $status $printed [string match {*avp_min_error_pct in *ss_m20/command.log is 'inf'*} $errors] $written
} -result {1 {} 1 0}

test two-corners {two good corners give the document} -body {
    lassign [two_corner_document tt_27] status printed errors written
    list $status $printed $errors $written
} -result {0 {} {} 1}

test missing-corner-log {a corner of the specification without a run log is named} -body {
    lassign [two_corner_document {}] status printed errors written
    list $status $printed [string match {predict table: cannot read the run log of corner ss_m20, *ss_m20/command.log*} \
        $errors] $written
} -result {1 {} 1 0}

test unknown-corner-run {a run of a corner that the specification does not hold is an error} -body {
    lassign [two_corner_document tt_27 xx_99] status printed errors written
    list $status $printed [string match {predict table: *runs holds a run of xx_99, which is not a corner of *spec_two.json*} \
        $errors] $written
} -result {1 {} 1 0}

# ----------------------------------------------------------------------------
# Grid study
# ----------------------------------------------------------------------------

set spec [pigtrim::spec::load [file join $runs spec.json]]

test grid {each form of the study gets its errors and a verdict} -body {
    set text [predict_table::grid_markdown [file join $runs grid.csv] $spec]
    list [llength [split $text \n]] \
        [regexp {\| `tt_27` \| 2 \| shift \| 0.01 \| 0.9 \| 3.1 \| 0.3 \| yes \|} $text] \
        [regexp {\| `ff_85` \| 4 \| monotone \| 0.09 \| 4.5 \| 11.1 \| 29.2 \| no \|} $text] \
        [regexp {\| `ff_85` \| 4 \| paper \| 1.24 \| 45.0 \| 76.0 \| 82.9 \| no \|} $text]
} -result {8 1 1 1}

# One error at its bound and one just past, for each of the four rows
foreach {column bound} {vs_error_mv 10 avmin_error_pct 15 avp_min_error_pct 20 avp_max_error_pct 20} {
    test grid-bound-$column "$column at $bound is within the rows and just past is not" -body {
        set path [makeFile {} grid_$column.csv]
        set header "corner,l_um,form,vs_error_mv,avmin_error_pct,avp_min_error_pct,avp_max_error_pct"
        set at [lmap name {vs_error_mv avmin_error_pct avp_min_error_pct avp_max_error_pct} {
            expr {$name eq $column ? $bound : 0.5}
        }]
        set past [lmap name {vs_error_mv avmin_error_pct avp_min_error_pct avp_max_error_pct} {
            expr {$name eq $column ? $bound + 0.001 : 0.5}
        }]
        set channel [open $path w]
        puts $channel "$header\ntt_27,2,shift,[join $at ,]\nff_85,2,shift,[join $past ,]"
        close $channel
        set text [predict_table::grid_markdown $path $spec]
        list [regexp {`tt_27`[^\n]*\| yes \|} $text] [regexp {`ff_85`[^\n]*\| no \|} $text]
    } -result {1 1}
}

test grid-repeated {a repeated row of the study is an error} -body {
    predict_table::grid_markdown [file join $runs grid_repeated.csv] $spec
} -returnCodes error -match glob -result {*grid_repeated.csv repeats tt_27, 2.0, shift}

test grid-empty {a study without rows is an error} -body {
    predict_table::grid_markdown [file join $runs grid_empty.csv] $spec
} -returnCodes error -match glob -result {*grid_empty.csv holds no rows}

test grid-infinite {inf in the study is an error} -body {
    predict_table::grid_markdown [file join $runs grid_inf.csv] $spec
} -returnCodes error -match glob -result {*inf*}

test grid-cut {a study whose last row was cut short is an error} -body {
    predict_table::grid_markdown [file join $runs grid_cut.csv] $spec
} -returnCodes error -match glob -result {pigtrim: *grid_cut.csv has no final newline, so it was cut short}

test grid-folded {a study row broken over two lines is an error naming the line} -body {
    predict_table::grid_markdown [file join $runs grid_folded.csv] $spec
} -returnCodes error -match glob -result {pigtrim: unparsed line 3 in *grid_folded.csv*}

test grid-missing {a missing study is an error} -body {
    predict_table::grid_markdown [file join $runs no_grid.csv] $spec
} -returnCodes error -match glob -result {*cannot read*no_grid.csv}

test usage {a wrong number of arguments is an error} -body {
    exec tclsh [file join $root bench predict_table.tcl] $runs
} -returnCodes error -match glob -result {usage: predict_table.tcl *}

cleanupTests
