# ----------------------------------------------------------------------------
# predict_table.test : prediction document writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root tests cases predict_table]
source [file join $root bench predict_table.tcl]

test row {one corner gives one row with its figures} -body {
    set text [predict_table::markdown $runs tt_27 command.out]
    list [regexp {\| `tt_27` \| 171.78 \| 171.87 \| 0.09 \| -87.46 \| -78.79 \| 11.0 \|} $text] \
        [llength [split $text \n]]
} -result {1 3}

test missing-figure {a run without one of its figures is an error} -body {
    predict_table::markdown $runs {tt_27 ss_m20} command.out
} -returnCodes error -match glob -result {*'avp_max_error_pct = number', found 0}

test missing-corner {a corner without a run is an error} -body {
    predict_table::markdown $runs ff_85 command.out
} -returnCodes error -match glob -result {*cannot read*ff_85*}

cleanupTests
