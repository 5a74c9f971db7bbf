# ----------------------------------------------------------------------------
# transient_table.test : transient study document writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases transient_table]
source [file join $root bench transient_table.tcl]

set runs [file join $cases runs]
set spec [pigtrim::spec::load [file join $cases spec.json]]

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

test bound-typical {the typical corner takes the larger bound, whichever row comes first} -body {
    list [transient_table::bound $spec tt_27] \
        [transient_table::bound [pigtrim::spec::load [file join $cases spec_swapped.json]] tt_27]
} -result {500.0 500.0}

test bound-corner {another corner takes the bound of every corner} -body {
    transient_table::bound $spec ss_m20
} -result 250.0

test bound-none {a specification without a k_tran row is an error} -body {
    transient_table::bound [pigtrim::spec::load [file join $cases spec_no_rows.json]] tt_27
} -returnCodes error -result {transient table: no row of the specification holds ktran.k_abs at tt_27}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# The tt_27 run sits exactly on its bound of 500 and the ss_m20 run just
# below its bound of 250.
test attempt {each corner gets its figures and whether it meets its bound} -body {
    set text [transient_table::attempt $runs $spec {tt_27 ss_m20} command.out]
    list [llength [split $text \n]] \
        [regexp {\| `tt_27` \| 169.9 \| -500.0 \| 500 \| yes \| 112.4 \| -90.2 \| 0.077 \| 0.024 \| 0.917 \| 0.05 \|} $text] \
        [regexp {\| `ss_m20` \| 177.9 \| -250.0 \| 250 \| no \|} $text]
} -result {4 1 1}

test tied {the tied gates stand beside the first attempt} -body {
    set text [transient_table::tied [file join $cases tied.csv] $runs {tt_27 ss_m20} command.out]
    list [regexp {\| `ss_m20` \| 181.9 \| -3.2 \| no \| -250.0 \|} $text] [regexp {\| `tt_27` \| 170.9 \| -120.5 \| yes \| -500.0 \|} $text]
} -result {1 1}

test tied-settled {a settled flag other than 0 or 1 is an error} -body {
    transient_table::tied [file join $cases tied_bad_settled.csv] $runs {tt_27 ss_m20} command.out
} -returnCodes error -match glob -result {*settled at tt_27 in *tied_bad_settled.csv is '2.0', not 0 or 1}

test tied-missing {a tied table without a corner is an error} -body {
    transient_table::tied [file join $cases tied_short.csv] $runs {tt_27 ss_m20} command.out
} -returnCodes error -match glob -result {*tied_short.csv has no corner ss_m20}

test model {Pigtrim's k stands beside the bench's with their ratio} -body {
    set text [transient_table::model [file join $cases carrier.csv] $runs command.out]
    list [regexp {\| `tt_27` \| 169.9 \| 45.2 \| 31.7 \| 7.28 \| 0.917 \| 0.969 \| -550.0 \| -500.0 \| 1.10 \|} $text] \
        [regexp {\| `ss_m20` \|.*\| -125.0 \| -250.0 \| 0.50 \|} $text]
} -result {1 1}

test model-other-vb {a model solved at another V_B than the bench ran is an error} -body {
    transient_table::model [file join $cases carrier_other_vb.csv] $runs command.out
} -returnCodes error -match glob -result {*solved tt_27 at V_B 170.00 mV, the bench ran at 169.90 mV}

test model-repeated {a repeated corner of the model is an error} -body {
    transient_table::model [file join $cases carrier_repeated.csv] $runs command.out
} -returnCodes error -match glob -result {*corner tt_27 is repeated in *carrier_repeated.csv}

test model-missing-run {a corner of the model without its bench run is an error} -body {
    transient_table::model [file join $cases carrier.csv] [file join $cases absent] command.out
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test usage {a wrong number of arguments is an error} -body {
    transient_table::main {a b}
} -returnCodes error -match glob -result {usage: transient_table.tcl *}

# The command reads command.log, which git ignores, so the stored runs are
# copied under that name first.
proc logged_runs {} {
    global runs
    set folder [file join [temporaryDirectory] transient_runs]
    file delete -force $folder
    foreach corner {tt_27 ss_m20} {
        file mkdir [file join $folder $corner]
        file copy [file join $runs $corner command.out] [file join $folder $corner command.log]
    }
    return $folder
}

proc write_document {template} {
    global cases
    set output [file join [temporaryDirectory] study.md]
    file delete $output
    set status [catch {transient_table::main [list [logged_runs] [file join $cases spec.json] \
        [file join $cases tied.csv] [file join $cases carrier.csv] [file join $cases $template] $output]} message]
    list $status $message [file exists $output] $output
}

test document {the three tables land in the template} -body {
    lassign [write_document template.md] status message written output
    list $status $written [regexp {^# Study\n\n\| Corner \| V_B.*\n\n\| Corner \| Tied.*\n\n\| Corner \| V_B \(mV\) \| I} \
        [pigtrim::spec::read_text $output]]
} -result {0 1 1}

test no-mark {a template without one of its marks is an error} -body {
    lassign [write_document no_tied.md] status message written
    list $status [string match {*no_tied.md has no @TIED@ line} $message] $written
} -result {1 1 0}

cleanupTests
