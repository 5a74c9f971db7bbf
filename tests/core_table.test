# ----------------------------------------------------------------------------
# core_table.test : core characterisation document writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases core_table]
source [file join $root bench core_table.tcl]

proc write_table {values} {
    global cases
    set corners [pigtrim::spec::corner_names [pigtrim::spec::load [file join $cases spec.json]]]
    set path [file join $cases $values]
    core_table::markdown [core_table::rows [core_table::read_values $path] $corners $path]
}

test good {both corners land in corner order} -body {
    set text [write_table good.csv]
    list [regexp {\| `tt_27` \| 171.90 \| -78.80 } $text] [regexp {`tt_27`.*\n.*`ss_m20`} $text] \
        [regexp {\| 4.80 \|} $text]
} -result {1 1 1}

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

test fill {both tables land in the template} -body {
    core_table::fill [pigtrim::spec::read_text [file join $cases template.md]] FIGURES RESISTORS
} -result "# Core\n\nFIGURES\n\nRESISTORS\n"

test no-table-line {a template without a table line is an error} -body {
    core_table::fill [pigtrim::spec::read_text [file join $cases no_table.md]] FIGURES RESISTORS
} -returnCodes error -match glob -result {*no @TABLE@ line}

test no-resistor-line {a template without the R_B table line is an error} -body {
    core_table::fill [pigtrim::spec::read_text [file join $cases no_rb_table.md]] FIGURES RESISTORS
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
cleanupTests
