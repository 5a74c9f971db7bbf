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
    core_table::markdown [core_table::rows [core_table::read_values [file join $cases $values]] $corners]
}

test good {both corners land in corner order} -body {
    set text [write_table good.csv]
    list [regexp {\| `tt_27` \| 171.90 \| -78.80 } $text] [regexp {`tt_27`.*\n.*`ss_m20`} $text] \
        [regexp {\| 4.80 \|} $text]
} -result {1 1 1}

test missing-corner {a corner without figures is an error} -body {
    write_table missing_corner.csv
} -returnCodes error -match glob -result {*no core_vs at ss_m20}

test nan {nan is an error} -body {
    write_table nan.csv
} -returnCodes error -match glob -result {*core_vs at ss_m20 is 'nan'*}

test schematic {a figure from the schematic is refused} -body {
    write_table schematic.csv
} -returnCodes error -match glob -result {*comes from the schematic*}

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

cleanupTests
