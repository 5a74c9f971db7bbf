# ----------------------------------------------------------------------------
# well.test : reader of the n-well voltage table
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases well]
foreach part {spec well} {
    source [file join $root pigtrim $part.tcl]
}

set spec [pigtrim::spec::load [file join $root tests cases input spec.json]]

proc wells {file} {
    global cases spec
    pigtrim::well::read [file join $cases $file] $spec
}

# ----------------------------------------------------------------------------
# Good tables
# ----------------------------------------------------------------------------

test good {each corner's well comes back in volts} -body {
    wells good.csv
} -result {tt_27 0.5 ff_85 0.3}

test order {the rows may stand in any order} -body {
    set table [wells order.csv]
    list [pigtrim::well::voltage $table tt_27] [pigtrim::well::voltage $table ff_85]
} -result {0.5 0.3}

test at-vss {a well exactly at vss is taken} -body {
    dict get [wells at_vss.csv] tt_27
} -result 0.0

test at-vdd {a well exactly at vdd is taken} -body {
    dict get [wells at_vdd.csv] ff_85
} -result 1.2

test project-table {the committed table holds every corner of the specification between vss and vdd} -body {
    set full [pigtrim::spec::load [file join $root build spec.json]]
    set table [pigtrim::well::read [file join $root sizing well.csv] $full]
    expr {[lsort [dict keys $table]] eq [lsort [pigtrim::spec::corner_names $full]]}
} -result 1

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test below-vss {a well 0.1 mV below vss is refused, naming the file} -body {
    wells below_vss.csv
} -returnCodes error -match glob -result {pigtrim: the well of corner tt_27 in *below_vss.csv is -0.1 mV, below vss}

test above-vdd {a well 0.1 mV above vdd is refused, naming the file} -body {
    wells above_vdd.csv
} -returnCodes error -match glob -result {pigtrim: the well of corner ff_85 in *above_vdd.csv is 1200.1 mV, above vdd (1200 mV)}

# ----------------------------------------------------------------------------
# Faulty tables
# ----------------------------------------------------------------------------

foreach {name file message} {
    missing-corner   missing_corner.csv   {pigtrim: corner ff_85 is not in *missing_corner.csv}
    header-only      header_only.csv      {pigtrim: corner tt_27 is not in *header_only.csv}
    repeated         repeated.csv         {pigtrim: corner tt_27 is repeated in *repeated.csv}
    unknown-corner   unknown_corner.csv   {pigtrim: line 5 of *unknown_corner.csv names the corner 'ss_m20', which is not in the specification}
    garbled          garbled.csv          {pigtrim: vnw_mv of corner tt_27 in *garbled.csv is '5OO', not a finite decimal number}
    nan              nan.csv              {pigtrim: vnw_mv of corner tt_27 in *nan.csv is 'nan', not a finite decimal number}
    infinite         infinite.csv         {pigtrim: vnw_mv of corner ff_85 in *infinite.csv is 'inf', not a finite decimal number}
    hex              hex.csv              {pigtrim: vnw_mv of corner tt_27 in *hex.csv is '0x1f4', not a finite decimal number}
    empty-value      empty_value.csv      {pigtrim: vnw_mv of corner tt_27 in *empty_value.csv is '', not a finite decimal number}
    three-fields     three_fields.csv     {pigtrim: line 3 of *three_fields.csv is 'tt_27,500,1', not a corner and a well voltage}
    blank-line       blank_line.csv       {pigtrim: line 4 of *blank_line.csv is '', not a corner and a well voltage}
    no-comment       no_comment.csv       {pigtrim: *no_comment.csv does not begin with a comment naming the run that made it}
    other-header     other_header.csv     {pigtrim: line 2 of *other_header.csv is 'corner,vnw_v', not the header corner,vnw_mv}
    cut-short        no_final_newline.csv {pigtrim: *no_final_newline.csv has no final newline, so it was cut short}
    empty            empty.csv            {pigtrim: *empty.csv does not begin with a comment naming the run that made it}
    absent           absent.csv           {pigtrim: cannot read *absent.csv}
} {
    test $name "a table that is $name is refused" -body {
        wells $file
    } -returnCodes error -match glob -result $message
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

test at-vdet {the word vdet puts every well at the corner's vdet} -body {
    pigtrim::well::table vdet $spec
} -result {tt_27 0.5 ff_85 0.5}

test table-file {a path is read as a table} -body {
    pigtrim::well::table [file join $cases good.csv] $spec
} -result {tt_27 0.5 ff_85 0.3}

test voltage-missing {a corner without a well is an error} -body {
    pigtrim::well::voltage {tt_27 0.5} ff_85
} -returnCodes error -result {pigtrim: no well voltage for corner ff_85}

cleanupTests
