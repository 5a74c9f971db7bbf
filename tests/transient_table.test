# ----------------------------------------------------------------------------
# transient_table.test : transient study document writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases transient_table]
source [file join $root study transient_table.tcl]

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

set first_path [file join $cases first.csv]
set first [transient_table::read_first $first_path]

test first {the first attempt's search gives each corner against its bound} -body {
    set text [transient_table::first_attempt $first $spec {tt_27 ss_m20} $first_path]
    list [llength [split $text \n]] [regexp {\| `tt_27` \| 171.87 \| 169.9 \| -510.5 \| 500 \| yes \|} $text] \
        [regexp {\| `ss_m20` \| 182.88 \| 179.9 \| -25.7 \| 250 \| no \|} $text]
} -result {4 1 1}

test first-missing {a first attempt without a corner is an error} -body {
    set path [file join $cases first_short.csv]
    transient_table::first_attempt [transient_table::read_first $path] $spec {tt_27 ss_m20} $path
} -returnCodes error -match glob -result {transient table: *first_short.csv has no corner ss_m20}

test first-nan {a first attempt with a k that is not a number is an error} -body {
    transient_table::read_first [file join $cases first_nan.csv]
} -returnCodes error -match glob -result {pigtrim: k_signed on line 2 of *first_nan.csv is 'nan', not a finite decimal number}

test first-none {a missing first attempt is an error} -body {
    transient_table::read_first [file join $cases none.csv]
} -returnCodes error -match glob -result {pigtrim: cannot read *none.csv}

test tied {the tied gates stand beside the first attempt} -body {
    set text [transient_table::tied [file join $cases tied.csv] $first {tt_27 ss_m20} $first_path]
    list [regexp {\| `ss_m20` \| 181.9 \| -3.2 \| no \| -25.7 \|} $text] [regexp {\| `tt_27` \| 170.9 \| -120.5 \| yes \| -510.5 \|} $text]
} -result {1 1}

test tied-settled {a settled flag other than 0 or 1 is an error} -body {
    transient_table::tied [file join $cases tied_bad_settled.csv] $first {tt_27 ss_m20} $first_path
} -returnCodes error -match glob -result {*settled at tt_27 in *tied_bad_settled.csv is '2.0', not 0 or 1}

test tied-missing {a tied table without a corner is an error} -body {
    transient_table::tied [file join $cases tied_short.csv] $first {tt_27 ss_m20} $first_path
} -returnCodes error -match glob -result {*tied_short.csv has no corner ss_m20}

test tied-first-missing {a first attempt without a corner of the tied table is an error} -body {
    set path [file join $cases first_short.csv]
    transient_table::tied [file join $cases tied.csv] [transient_table::read_first $path] {tt_27 ss_m20} $path
} -returnCodes error -match glob -result {*first_short.csv has no corner ss_m20}

# ----------------------------------------------------------------------------
# Attempt 2
# ----------------------------------------------------------------------------

transient_table::load_readers
set groups [transient_table::gain_groups [gain_study::read_table [file join $cases gain.csv]]]

test gain-groups {a variant run at two commits stands once for each commit} -body {
    dict keys $groups
} -result {base@0123456789ab u1@0123456789ab u1@89abcdef0123 l4@89abcdef0123}

# base: 256.8 / 500 and 25.7 / 250, so 0.103 at ss_m20; u1 at the first
# commit: 342.4 / 500 = 0.685 and 26.0 / 250 = 0.104, the least again at
# ss_m20, the corner listed second
test gain-variants {each variant gives its sizes and its worst k over the bound} -body {
    set text [transient_table::gain_variants $groups $spec]
    list [llength [split $text \n]] \
        [regexp {\| base \| 0123456789ab \| 4 \| 2 \| 11.5 \| 342.84 \| 3.758 \| - \| 0.103 \|} $text] \
        [regexp {\| u1 \| 0123456789ab \| 1 \| 2 \| 11.5 \| 300.00 \| 0.960 \| - \| 0.104 \|} $text] \
        [regexp {\| l4 \| 89abcdef0123 \| 4 \| 4 \| 11.5 \| 529.59 \| 3.943 \| - \| 0.373 \|} $text]
} -result {6 1 1 1}

test gain-variants-order {the worst k over the bound does not depend on the order of the corners} -body {
    set rows [lreverse [gain_study::read_table [file join $cases gain.csv]]]
    set text [transient_table::gain_variants [transient_table::gain_groups $rows] $spec]
    regexp {\| base \| 0123456789ab \| 4 \| 2 \| 11.5 \| 342.84 \| 3.758 \| - \| 0.103 \|} $text
} -result 1

test gain-k {one table of k for each commit, a dash where a variant was not run} -body {
    set text [transient_table::gain_k $groups $spec {tt_27 ss_m20}]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] \
        [regexp {\| `ss_m20` \| 250 \| -25.7 \| -26.0 \(not settled\) \|} $text] \
        [regexp {The run at commit 89abcdef0123, with the well at 500 mV at every corner:\n\n\| Corner \| Bound \(1/V\) \| u1 \| l4 \|} $text] \
        [regexp {\| `ss_m20` \| 250 \| - \| - \|} $text]
} -result {{The run at commit 0123456789ab, with the well at 500 mV at every corner:} {| Corner | Bound (1/V) | base | u1 |} 1 1 1}

test gain-k-wells {a run with wells set per corner gives their range} -body {
    set rows [gain_study::read_table [file join $cases gain.csv]]
    set rows [lmap row $rows {
        if {[dict get $row corner] eq "ss_m20"} {
            dict set row vnw_mv 0.0
        }
        set row
    }]
    lindex [split [transient_table::gain_k [transient_table::gain_groups $rows] $spec {tt_27 ss_m20}] \n] 0
} -result {The run at commit 0123456789ab, with the well from 0 mV to 500 mV as set for each corner:}

test gain-current {the current at ff_85 is given where the variant ran there} -body {
    set rows [gain_study::read_table [file join $cases gain.csv]]
    set rows [lmap row $rows {dict set row corner [string map {ss_m20 ff_85} [dict get $row corner]]; set row}]
    set text [transient_table::gain_variants [transient_table::gain_groups $rows] $spec]
    regexp {\| base \| 0123456789ab \| 4 \| 2 \| 11.5 \| 342.84 \| 3.758 \| 1.444 \|} $text
} -result 1

# ----------------------------------------------------------------------------
# Attempt 3 and the loop targets
# ----------------------------------------------------------------------------

set scan_paths [list [file join $cases scan.csv] [file join $cases scan_reverse.csv]]
set scan_rows [well_search::read_scans $scan_paths]

test wells {the chosen well stands beside the well at vdet} -body {
    set text [transient_table::wells $scan_rows [well_search::choose $scan_rows $spec] $spec {tt_27 ss_m20} $scan_paths]
    list [regexp {\| `tt_27` \| -256.8 \| 45.2 \| 400 \| 100 \| -263.5 \| 500 \| 58.05 \| 4.5e-05 \|} $text] \
        [regexp {\| `ss_m20` \| -25.7 \| 1.444 \| 0 \| 500 \| -148.9 \| 250 \| 9.62 \| -0.00038 \|} $text]
} -result {1 1}

test wells-no-vdet {a corner without a passing row at vdet is an error} -body {
    set path [file join $cases scan_no_vdet.csv]
    set rows [well_search::read_scans [list $path]]
    transient_table::wells $rows [well_search::choose $rows $spec] $spec {tt_27 ss_m20} [list $path]
} -returnCodes error -match glob -result {transient table: *scan_no_vdet.csv give no passing row at ss_m20 with the well at vdet}

test wells-garbled {a garbled scan is an error that names the file} -body {
    well_search::read_scans [list [file join $root tests cases well_search nan.csv]]
} -returnCodes error -match glob -result {*nan.csv*}

proc applied {name} {
    global cases spec scan_rows scan_paths
    set path [file join $cases $name]
    transient_table::applied $scan_rows [pigtrim::well::read $path $spec] {tt_27 ss_m20} $scan_paths $path
}

test applied {the well table picks its row of the scan at every corner} -body {
    set chosen [applied well.csv]
    list [dict get $chosen tt_27 vnw_mv] [dict get $chosen tt_27 k_signed] [dict get $chosen ss_m20 vnw_mv]
} -result {400.0 -263.5 0.0}

test applied-unscanned {a well that the scan never ran is an error} -body {
    applied well_unscanned.csv
} -returnCodes error -match glob -result {transient table: *scan.csv, *scan_reverse.csv give no row at ss_m20 with the well of *well_unscanned.csv at 100 mV}

test applied-failed {a well whose row passed no V_B is an error} -body {
    set path [file join $cases well_failed.csv]
    set paths [list [file join $cases scan_no_vdet.csv]]
    transient_table::applied [well_search::read_scans $paths] [pigtrim::well::read $path $spec] {tt_27 ss_m20} $paths $path
} -returnCodes error -match glob -result {transient table: the well of *well_failed.csv at ss_m20 (500 mV) passed no V_B in *scan_no_vdet.csv}

test loop {the best well inside the range sets the floor and the ceiling} -body {
    transient_table::loop [well_search::choose $scan_rows $spec] $spec {tt_27 ss_m20}
} -result {| Quantity | Value | Corners |
|---|---|---|
| Current floor (nA) | 58.05 | `tt_27` |
| Current ceiling (nA) | 58.05 | `tt_27` |
| Well range (mV) | 0 to 400 | every corner |
| Best well on vss or vdd | 1 of 2 | `ss_m20` |}

# two inside corners in both orders: the floor and the ceiling must not
# depend on which corner comes first
test loop-order {the floor is the least and the ceiling the greatest in either corner order} -body {
    set rows [lmap row $scan_rows {
        if {[dict get $row corner] eq "ss_m20" && [dict get $row vnw_mv] == 0} {
            dict set row vnw_mv 100
            dict set row forward_mv 400
        }
        set row
    }]
    set chosen [well_search::choose $rows $spec]
    list [lrange [split [transient_table::loop $chosen $spec {tt_27 ss_m20}] \n] 2 3] \
        [lrange [split [transient_table::loop $chosen $spec {ss_m20 tt_27}] \n] 2 3]
} -result {{{| Current floor (nA) | 9.62 | `ss_m20` |} {| Current ceiling (nA) | 58.05 | `tt_27` |}} {{| Current floor (nA) | 9.62 | `ss_m20` |} {| Current ceiling (nA) | 58.05 | `tt_27` |}}}

# 1 mV inside vss and vdd counts as inside the range
test loop-edges {a well 1 mV inside either supply is inside the range} -body {
    set rows [well_search::read_scans [list [file join $cases scan_limited.csv]]]
    set rows [lmap row $rows {
        switch -- [dict get $row vnw_mv] {
            1200.0 - 1200 { dict set row vnw_mv 1199 }
            0.0 - 0 { dict set row vnw_mv 1 }
        }
        set row
    }]
    lindex [split [transient_table::loop [well_search::choose $rows $spec] $spec {tt_27 ss_m20}] \n] end
} -result {| Best well on vss or vdd | 0 of 2 | none |}

test loop-limited {scans whose best wells all sit on vss or vdd set no target} -body {
    set rows [well_search::read_scans [list [file join $cases scan_limited.csv]]]
    transient_table::loop [well_search::choose $rows $spec] $spec {tt_27 ss_m20}
} -returnCodes error -result {transient table: the best well lies on vss or vdd at every corner, so the scans set no current target}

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

test usage {an option left out is an error} -body {
    transient_table::main {-runs a}
} -returnCodes error -result {transient table: -spec is not given}

test unknown-option {an unknown option is an error} -body {
    transient_table::main {-rows a}
} -returnCodes error -match glob -result {transient table: unknown option -rows *}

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
    set status [catch {transient_table::main [list -runs [logged_runs] -spec [file join $cases spec.json] \
        -tied [file join $cases tied.csv] -carrier [file join $cases carrier.csv] -first [file join $cases first.csv] \
        -gain [file join $cases gain.csv] -base-scans [join $::scan_paths ,] -scans [file join $cases scan.csv] -well [file join $cases well.csv] \
        -template [file join $cases $template] -output $output]} message]
    list $status $message [file exists $output] $output
}

test document {every table lands in the template} -body {
    lassign [write_document template.md] status message written output
    set text [pigtrim::spec::read_text $output]
    list $status $written [regexp {^# Study\n\n\| Corner \| V_B.*\n\n\| Corner \| V_S.*\n\n\| Corner \| Tied.*\n\n\| Variant.*\n\n\| Corner \| Bound.*\n\n\| Corner \| k, well.*\n\n\| Corner \| k, well.*\n\n\| Quantity.*\n\n\| Corner \| V_B \(mV\) \| I} $text] \
        [regexp {@[A-Z_]+@} $text]
} -result {0 1 1 0}

test no-mark {a template without one of its marks is an error} -body {
    lassign [write_document no_tied.md] status message written
    list $status [string match {*no_tied.md has no @TIED@ line} $message] $written
} -result {1 1 0}

cleanupTests
