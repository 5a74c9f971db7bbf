# ----------------------------------------------------------------------------
# core_table.test : core characterisation document writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases core_table]
source [file join $root bench core_table.tcl]

proc write_table {values {columns {}}} {
    global cases
    if {$columns eq {}} {
        set columns $core_table::columns
    }
    set corners [pigtrim::spec::corner_names [pigtrim::spec::load [file join $cases spec.json]]]
    set path [file join $cases $values]
    core_table::markdown [core_table::rows [core_table::read_values $path] $corners $path $columns] $columns
}

proc write_follower_table {values} {
    write_table $values $core_table::follower_columns
}

test good {both corners land in corner order} -body {
    set text [write_table good.csv]
    list [regexp {\| `tt_27` \| 171.90 \| -78.80 } $text] [regexp {`tt_27`.*\n.*`ss_m20`} $text] \
        [regexp {\| 4.80 \|} $text]
} -result {1 1 1}

test follower-good {the follower figures land in corner order, offsets in microvolts} -body {
    set text [write_follower_table good.csv]
    list [regexp {\| `tt_27` \| 171.90 \| 492.5 \| 20.16 \| 4.80 \| 4.80 \|} $text] \
        [regexp {\| `ss_m20` \| 171.90 \| 594.1 \| 20.09 \| 4.80 \| 1.90 \|} $text] \
        [regexp {`tt_27`.*\n.*`ss_m20`} $text] [regexp {pgate offset \(uV\)} $text]
} -result {1 1 1 1}

test follower-missing {a corner without the follower current is an error} -body {
    write_follower_table follower_missing.csv
} -returnCodes error -match glob -result {*no core_follower_current at ss_m20 in *follower_missing.csv}

test follower-nan {nan as the pgate offset is an error} -body {
    write_follower_table pgate_nan.csv
} -returnCodes error -match glob -result {*core_pgate_offset_signed at ss_m20 in *pgate_nan.csv is 'nan', not a finite decimal number}

test follower-schematic {a follower level from the schematic is refused} -body {
    write_follower_table out_schematic.csv
} -returnCodes error -match glob -result {*core_out_at_vs at tt_27 in *out_schematic.csv comes from the schematic*}

test follower-old-run {values from a run without the follower rows are an error} -body {
    write_follower_table old_run.csv
} -returnCodes error -match glob -result {*no core_out_at_vs at tt_27 in *old_run.csv}

test missing-corner {a corner without figures is an error} -body {
    write_table missing_corner.csv
} -returnCodes error -match glob -result {*no core_vs at ss_m20 in *missing_corner.csv}

test nan {nan is an error} -body {
    write_table nan.csv
} -returnCodes error -match glob -result {*core_vs at ss_m20 in *nan.csv is 'nan', not a finite decimal number}

test infinite {inf is an error} -body {
    write_table infinite.csv
} -returnCodes error -match glob -result {*core_avp_max at tt_27 in *infinite.csv is 'inf', not a finite decimal number}

test negative-infinite {-inf is an error} -body {
    write_table negative_infinite.csv
} -returnCodes error -match glob -result {*core_avp_min at ss_m20 in *negative_infinite.csv is '-inf', not a finite decimal number}

test repeated {a corner row given twice is an error} -body {
    write_table repeated.csv
} -returnCodes error -match glob -result {*repeated.csv holds core_vs at tt_27 twice}

test repeated-same-value {a repeated row is an error even with the same value} -body {
    write_table repeated_same.csv
} -returnCodes error -match glob -result {*repeated_same.csv holds core_avmin at ss_m20 twice}

test schematic {a figure from the schematic is refused} -body {
    write_table schematic.csv
} -returnCodes error -match glob -result {*core_avmin at tt_27 in *schematic.csv comes from the schematic*}

test garbled {a short line is an error} -body {
    write_table garbled.csv
} -returnCodes error -match glob -result {*unparsed line*}

test no-header {a file without the header is an error} -body {
    write_table no_header.csv
} -returnCodes error -match glob -result {*values header}

test missing-file {a missing values file is an error} -body {
    write_table absent.csv
} -returnCodes error -match glob -result {*cannot read*}

test cut {a values file cut inside its last line is an error} -body {
    write_table cut.csv
} -returnCodes error -match glob -result {core table: *cut.csv has no final newline, so it was cut short}

test folded {a row broken over two lines is an error naming the line} -body {
    write_table folded.csv
} -returnCodes error -match glob -result {core table: unparsed line 4 in *folded.csv, a row broken or cut short: core_avmin,tt_27,-78.8,}

test hex {a hexadecimal value is an error} -body {
    write_table hex.csv
} -returnCodes error -match glob -result {*core_avmin at ss_m20 in *hex.csv is '0x10', not a finite decimal number}

test underflow {a value that underflows a double is an error} -body {
    write_table underflow.csv
} -returnCodes error -match glob -result {*core_vs at ss_m20 in *underflow.csv is '1.719e-999', which underflows a double}

test unknown-corner {a row at a corner outside the specification is an error} -body {
    core_table::read_values [file join $cases unknown_corner.csv] {tt_27 ss_m20}
} -returnCodes error -match glob -result {core table: core_vs on line 30 of *unknown_corner.csv is given at xx_99, which is not a corner of the specification}

test known-corners {every row at a corner of the specification is taken} -body {
    dict size [core_table::read_values [file join $cases good.csv] {tt_27 ss_m20}]
} -result 14

test fill {the three tables land in the template} -body {
    core_table::fill [pigtrim::spec::read_text [file join $cases template.md]] FIGURES FOLLOWER RESISTORS
} -result "# Core\n\nFIGURES\n\nFOLLOWER\n\nRESISTORS\n"

test no-table-line {a template without a table line is an error} -body {
    core_table::fill [pigtrim::spec::read_text [file join $cases no_table.md]] FIGURES FOLLOWER RESISTORS
} -returnCodes error -match glob -result {*no @TABLE@ line}

test no-follower-line {a template without the follower table line is an error} -body {
    core_table::fill [pigtrim::spec::read_text [file join $cases no_follower_table.md]] FIGURES FOLLOWER RESISTORS
} -returnCodes error -match glob -result {*no @FOLLOWER_TABLE@ line}

test no-resistor-line {a template without the R_B table line is an error} -body {
    core_table::fill [pigtrim::spec::read_text [file join $cases no_rb_table.md]] FIGURES FOLLOWER RESISTORS
} -returnCodes error -match glob -result {*no @RB_TABLE@ line}

# No sizing file is given, so the command fails whether or not the values
# are refused. The message tells which, and no document may be left.
test no-document {a refused value leaves no document} -setup {
    set output [file join $root build tests core_table.md]
    file delete $output
} -body {
    list [catch {exec tclsh [file join $root bench core_table.tcl] [file join $cases infinite.csv] \
        [file join $cases spec.json] [file join $cases absent.json] [file join $cases absent.spice] \
        [file join $cases template.md] $output} message] \
        [string match {*core_avp_max at tt_27 in *infinite.csv is 'inf'*} $message] [file exists $output]
} -result {1 1 0}

test stale-document {a refused value also removes an earlier document} -setup {
    set output [file join $root build tests core_table_stale.md]
    set channel [open $output w]
    puts $channel "an earlier document"
    close $channel
} -body {
    list [catch {exec tclsh [file join $root bench core_table.tcl] [file join $cases unknown_corner.csv] \
        [file join $cases spec.json] [file join $cases absent.json] [file join $cases absent.spice] \
        [file join $cases template.md] $output} message] \
        [string match {*is given at xx_99, which is not a corner*} $message] [file exists $output]
} -result {1 1 0}
cleanupTests
