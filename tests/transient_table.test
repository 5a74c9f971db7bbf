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
set first [transient_table::read_first $first_path $spec]

test first {the first attempt's search gives each corner against its bound} -body {
    set text [transient_table::first_attempt $first $spec {tt_27 ss_m20} $first_path]
    list [llength [split $text \n]] [regexp {\| `tt_27` \| 171.87 \| 169.9 \| -510.5 \| 500 \| yes \|} $text] \
        [regexp {\| `ss_m20` \| 182.88 \| 179.9 \| -25.7 \| 250 \| no \|} $text]
} -result {4 1 1}

test first-missing {a first attempt without a corner is an error} -body {
    set path [file join $cases first_short.csv]
    transient_table::first_attempt [transient_table::read_first $path $spec] $spec {tt_27 ss_m20} $path
} -returnCodes error -match glob -result {transient table: *first_short.csv has no corner ss_m20}

test first-nan {a first attempt with a k that is not a number is an error} -body {
    transient_table::read_first [file join $cases first_nan.csv] $spec
} -returnCodes error -match glob -result {pigtrim: k_signed on line 3 of *first_nan.csv is 'nan', not a finite decimal number}

test first-none {a missing first attempt is an error} -body {
    transient_table::read_first [file join $cases none.csv] $spec
} -returnCodes error -match glob -result {pigtrim: cannot read *none.csv}

proc tied {name first first_path} {
    global cases spec
    set path [file join $cases $name]
    transient_table::tied [transient_table::read_tied $path $spec] $path $first {tt_27 ss_m20} $first_path
}

test tied {the tied gates stand beside the first attempt} -body {
    set text [tied tied.csv $first $first_path]
    list [regexp {\| `ss_m20` \| 181.9 \| -3.2 \| no \| -25.7 \|} $text] [regexp {\| `tt_27` \| 170.9 \| -120.5 \| yes \| -510.5 \|} $text]
} -result {1 1}

test tied-settled {a settled flag other than 0 or 1 is an error} -body {
    tied tied_bad_settled.csv $first $first_path
} -returnCodes error -match glob -result {transient table: settled on line 2 of *tied_bad_settled.csv is '2', not 0 or 1}

test tied-missing {a tied table without a corner is an error} -body {
    tied tied_short.csv $first $first_path
} -returnCodes error -match glob -result {*tied_short.csv has no corner ss_m20}

test tied-first-missing {a first attempt without a corner of the tied table is an error} -body {
    set path [file join $cases first_short.csv]
    tied tied.csv [transient_table::read_first $path $spec] $path
} -returnCodes error -match glob -result {*first_short.csv has no corner ss_m20}

# ----------------------------------------------------------------------------
# Attempt 2
# ----------------------------------------------------------------------------

transient_table::load_readers
set groups [transient_table::gain_groups [gain_study::read_table [file join $cases gain.csv] $spec]]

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
    set rows [lreverse [gain_study::read_table [file join $cases gain.csv] $spec]]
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
    set rows [gain_study::read_table [file join $cases gain.csv] $spec]
    set rows [lmap row $rows {
        if {[dict get $row corner] eq "ss_m20"} {
            dict set row vnw_mv 0.0
        }
        set row
    }]
    lindex [split [transient_table::gain_k [transient_table::gain_groups $rows] $spec {tt_27 ss_m20}] \n] 0
} -result {The run at commit 0123456789ab, with the well from 0 mV to 500 mV as set for each corner:}

test gain-current {the current at ff_85 is given where the variant ran there} -body {
    set rows [gain_study::read_table [file join $cases gain.csv] $spec]
    set rows [lmap row $rows {dict set row corner [string map {ss_m20 ff_85} [dict get $row corner]]; set row}]
    set text [transient_table::gain_variants [transient_table::gain_groups $rows] $spec]
    regexp {\| base \| 0123456789ab \| 4 \| 2 \| 11.5 \| 342.84 \| 3.758 \| 1.444 \|} $text
} -result 1

# ----------------------------------------------------------------------------
# Attempt 3 and the loop targets
# ----------------------------------------------------------------------------

set scan_paths [list [file join $cases scan.csv] [file join $cases scan_reverse.csv]]
set scan_rows [well_search::read_scans $scan_paths $spec]

test wells {the chosen well stands beside the well at vdet} -body {
    set text [transient_table::wells $scan_rows [well_search::choose $scan_rows $spec] $spec {tt_27 ss_m20} $scan_paths]
    list [regexp {\| `tt_27` \| -256.8 \| 45.2 \| 400 \| 100 \| -263.5 \| 500 \| 58.05 \| 4.5e-05 \|} $text] \
        [regexp {\| `ss_m20` \| -25.7 \| 1.444 \| 0 \| 500 \| -148.9 \| 250 \| 9.62 \| -0.00038 \|} $text]
} -result {1 1}

test wells-no-vdet {a corner without a passing row at vdet is an error} -body {
    set path [file join $cases scan_no_vdet.csv]
    set rows [well_search::read_scans [list $path] $spec]
    transient_table::wells $rows [well_search::choose $rows $spec] $spec {tt_27 ss_m20} [list $path]
} -returnCodes error -match glob -result {transient table: *scan_no_vdet.csv give no passing row at ss_m20 with the well at vdet}

test wells-garbled {a garbled scan is an error that names the file} -body {
    well_search::read_scans [list [file join $root tests cases well_search nan.csv]] $spec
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
    transient_table::applied [well_search::read_scans $paths $spec] [pigtrim::well::read $path $spec] {tt_27 ss_m20} $paths $path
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
    set rows [well_search::read_scans [list [file join $cases scan_limited.csv]] $spec]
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
    set rows [well_search::read_scans [list [file join $cases scan_limited.csv]] $spec]
    transient_table::loop [well_search::choose $rows $spec] $spec {tt_27 ss_m20}
} -returnCodes error -result {transient table: the best well lies on vss or vdd at every corner, so the scans set no current target}

test model {Pigtrim's k stands beside the bench's with their ratio} -body {
    set text [transient_table::model [transient_table::read_carrier [file join $cases carrier.csv] $spec] $runs command.out]
    list [regexp {\| `tt_27` \| 169.9 \| 45.2 \| 31.7 \| 7.28 \| 0.917 \| 0.969 \| -550.0 \| -500.0 \| 1.10 \|} $text] \
        [regexp {\| `ss_m20` \|.*\| -125.0 \| -250.0 \| 0.50 \|} $text]
} -result {1 1}

test model-other-vb {a model solved at another V_B than the bench ran is an error} -body {
    transient_table::model [transient_table::read_carrier [file join $cases carrier_other_vb.csv] $spec] $runs command.out
} -returnCodes error -match glob -result {*solved tt_27 at V_B 170.00 mV, the bench ran at 169.90 mV}

test model-repeated {a repeated corner of the model is an error} -body {
    transient_table::read_carrier [file join $cases carrier_repeated.csv] $spec
} -returnCodes error -match glob -result {*corner tt_27 is repeated in *carrier_repeated.csv}

test model-missing-run {a corner of the model without its bench run is an error} -body {
    transient_table::model [transient_table::read_carrier [file join $cases carrier.csv] $spec] [file join $cases absent] command.out
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Tables refused at the reader
# ----------------------------------------------------------------------------

foreach {name reader message} {
    first_unknown_corner     read_first   {transient table: line 4 of *first_unknown_corner.csv names the corner 'xx_99', which is not in the specification}
    first_repeated_column    read_first   {transient table: the header of *first_repeated_column.csv names the column k_signed twice}
    first_vb_below           read_first   {transient table: vb_mv on line 4 of *first_vb_below.csv is -0.1, outside 0 mV (vss) to 500 mV (vdet at ss_m20)}
    first_vb_above           read_first   {transient table: vb_mv on line 4 of *first_vb_above.csv is 500.1, outside 0 mV (vss) to 500 mV (vdet at ss_m20)}
    first_vs_above           read_first   {transient table: vs_mv on line 3 of *first_vs_above.csv is 500.1, outside 0 mV (vss) to 500 mV (vdet at tt_27)}
    first_k_zero             read_first   {transient table: k_signed on line 4 of *first_k_zero.csv is 0, not negative}
    first_cut                read_first   {transient table: *first_cut.csv has no final newline, so it was cut short}
    first_folded             read_first   {transient table: line 4 of *first_folded.csv has 3 fields, not 4}
    tied_unknown_corner      read_tied    {transient table: line 4 of *tied_unknown_corner.csv names the corner 'xx_99', which is not in the specification}
    tied_repeated_column     read_tied    {transient table: the header of *tied_repeated_column.csv names the column vs_mv twice}
    tied_vb_above            read_tied    {transient table: vb_mv on line 3 of *tied_vb_above.csv is 500.1, outside 0 mV (vss) to 500 mV (vdet at tt_27)}
    tied_k_zero              read_tied    {transient table: k_signed on line 3 of *tied_k_zero.csv is 0.0, not negative}
    carrier_unknown_corner   read_carrier {transient table: line 3 of *carrier_unknown_corner.csv names the corner 'xx_99', which is not in the specification}
    carrier_repeated_column  read_carrier {transient table: the header of *carrier_repeated_column.csv names the column k twice}
    carrier_empty_column     read_carrier {transient table: the header of *carrier_empty_column.csv has an empty column name in column *}
    carrier_coupling_below   read_carrier {transient table: coupling on line 2 of *carrier_coupling_below.csv is -0.001, outside 0 to 1}
    carrier_coupling_above   read_carrier {transient table: coupling on line 2 of *carrier_coupling_above.csv is 1.001, outside 0 to 1}
    carrier_follower_above   read_carrier {transient table: follower_gain on line 3 of *carrier_follower_above.csv is 1.001, outside 0 to 1}
    carrier_current_below    read_carrier {transient table: current_na on line 3 of *carrier_current_below.csv is -0.001, below 0}
    carrier_conductance_zero read_carrier {transient table: conductance_ns on line 2 of *carrier_conductance_zero.csv is 0, not positive}
    carrier_capacitance_zero read_carrier {transient table: capacitance_ff on line 2 of *carrier_capacitance_zero.csv is 0, not positive}
    carrier_vb_above         read_carrier {transient table: vb_mv on line 3 of *carrier_vb_above.csv is 500.1, outside 0 mV (vss) to 500 mV (vdet at ss_m20)}
    carrier_cut              read_carrier {transient table: *carrier_cut.csv has no final newline, so it was cut short}
} {
    test refused-$name "$reader refuses $name.csv" -body {
        transient_table::$reader [file join $cases $name.csv] $spec
    } -returnCodes error -match glob -result $message
}

test edges-first {V_B and V_S on 0 mV and vdet and a k just below zero are read} -body {
    set first [transient_table::read_first [file join $cases first_edges.csv] $spec]
    list [dict get $first tt_27 vb_mv] [dict get $first tt_27 vs_mv] [dict get $first tt_27 k_signed] \
        [dict get $first ss_m20 vb_mv] [dict get $first ss_m20 vs_mv]
} -result {0.0 500.0 -0.001 500.0 0.0}

test edges-carrier {coupling and follower gain on 0 and 1, no current and V_B on 0 mV are read} -body {
    set model [transient_table::read_carrier [file join $cases carrier_edges.csv] $spec]
    lmap column {coupling follower_gain current_na vb_mv} {
        list [dict get $model tt_27 $column] [dict get $model ss_m20 $column]
    }
} -result {{1.0 0.0} {1.0 0.0} {0.0 1.36} {169.9 0.0}}

# A copy of a good table with one field replaced, for the texts that no
# table may hold as a number
proc replaced {name line column text} {
    global cases
    set lines [split [pigtrim::spec::read_text [file join $cases $name]] \n]
    set header [split [lindex [lsearch -all -inline -not -glob $lines #*] 0] ,]
    set fields [split [lindex $lines $line-1] ,]
    lset fields [lsearch -exact $header $column] $text
    lset lines $line-1 [join $fields ,]
    set path [file join [temporaryDirectory] replaced_$name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

foreach {reader name line column} {
    read_first   first.csv   4 k_signed
    read_tied    tied.csv    3 vb_mv
    read_carrier carrier.csv 2 coupling
} {
    foreach {label text} {nan nan inf inf minus-inf -Inf hex 0x1F overflow 1e999 empty {}} {
        test not-decimal-$reader-$label "$reader refuses '$text' as $column" -body {
            transient_table::$reader [replaced $name $line $column $text] $spec
        } -cleanup {
            file delete [file join [temporaryDirectory] replaced_$name]
        } -returnCodes error -match glob \
            -result "pigtrim: $column on line $line of *replaced_$name is '$text', not a finite decimal number"
    }
}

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

proc document_options {template} {
    global cases
    return [list -runs [logged_runs] -spec [file join $cases spec.json] \
        -tied [file join $cases tied.csv] -carrier [file join $cases carrier.csv] -first [file join $cases first.csv] \
        -gain [file join $cases gain.csv] -base-scans [join $::scan_paths ,] -scans [file join $cases scan.csv] -well [file join $cases well.csv] \
        -template [file join $cases $template] -output [file join [temporaryDirectory] study.md]]
}

proc write_document {template {changes {}}} {
    set options [dict merge [document_options $template] $changes]
    set output [dict get $options -output]
    file delete $output
    set status [catch {transient_table::main $options} message]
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

# One bad table of each kind stops the command before it writes a line
foreach {option name fault} {
    -first    first_unknown_corner.csv    {names the corner 'xx_99'}
    -tied     tied_unknown_corner.csv     {names the corner 'xx_99'}
    -gain     gain_unknown_corner.csv     {names the corner 'xx_99'}
    -scans    scan_unknown_corner.csv     {names the corner 'xx_99'}
    -carrier  carrier_repeated_column.csv {names the column k twice}
} {
    test document-refused$option "a bad table given as $option writes no document" -body {
        lassign [write_document template.md [list $option [file join $cases $name]]] status message written
        list $status [string match "*: * of *$name $fault*" $message] $written
    } -result {1 1 0}
}

test document-exit {the command exits non-zero on a bad table and prints nothing on stdout} -body {
    set options [dict merge [document_options template.md] [list -first [file join $cases first_unknown_corner.csv]]]
    file delete [dict get $options -output]
    set status [catch {exec tclsh [file join $root study transient_table.tcl] {*}$options 2> [file join [temporaryDirectory] stderr.txt]} stdout]
    list $status [string trim $stdout] [string match {*first_unknown_corner.csv names the corner 'xx_99'*} \
        [pigtrim::spec::read_text [file join [temporaryDirectory] stderr.txt]]] [file exists [dict get $options -output]]
} -cleanup {
    file delete [file join [temporaryDirectory] stderr.txt]
} -result {1 {child process exited abnormally} 1 0}

cleanupTests
