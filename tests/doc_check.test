# ----------------------------------------------------------------------------
# doc_check.test : committed document against its rebuilt copy
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases doc_check]
set script [file join $root bench doc_check.tcl]
source $script

# Runs the script as CI does and returns its exit status and output
proc run {arguments} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return "exit $status: $output"
}

proc check {built {committed committed.md} args} {
    global cases
    run [list {*}$args [file join $cases $committed] [file join $cases $built]]
}

# ----------------------------------------------------------------------------
# Equal and inside the tolerance
# ----------------------------------------------------------------------------

test equal {an equal document matches} -body {
    check same.md
} -match glob -result {exit 0: *committed.md matches its run, every table figure within 0.2 percent or 1 unit in its last place, other text exact}

test one-line {a match prints exactly one line} -body {
    llength [split [check same.md] \n]
} -result 1

test inside-above {figures at the limit of either rule, built above, match} -body {
    check inside_above.md
} -match glob -result {exit 0: *matches its run*}

test inside-below {figures at the limit of either rule, built below, match} -body {
    check inside_below.md
} -match glob -result {exit 0: *matches its run*}

# ----------------------------------------------------------------------------
# Just past the tolerance
# ----------------------------------------------------------------------------

test share-past-above {one unit past 0.2 percent, built above, is stale} -body {
    check share_past_above.md
} -match glob -result {exit 1: *line 12 figure 3, 53500 against 53608 differs by 108, more than the 107 allowed*stale*}

test share-past-below {one unit past 0.2 percent, built below, is stale} -body {
    check share_past_below.md
} -match glob -result {exit 1: *line 12 figure 3, 53500 against 53392 differs by 108, more than the 107 allowed*stale*}

test share-odd-past-above {past an allowance of 89.694, built above, is stale} -body {
    check share_odd_past_above.md
} -match glob -result {exit 1: *44847 against 44937 differs by 90, more than the 89.694 allowed*}

test share-odd-past-below {past an allowance of 89.694, built below, is stale} -body {
    check share_odd_past_below.md
} -match glob -result {exit 1: *44847 against 44757 differs by 90, more than the 89.694 allowed*}

test place-past-above {two units in the last place, built above, is stale} -body {
    check place_past_above.md
} -match glob -result {exit 1: *line 11 figure 4, 4.69 against 4.71 differs by 0.02, more than the 0.01 allowed*}

test place-past-below {two units in the last place, built below, is stale} -body {
    check place_past_below.md
} -match glob -result {exit 1: *line 11 figure 4, 4.69 against 4.67 differs by 0.02, more than the 0.01 allowed*}

test report {a stale report gives the line, both texts and the remake command} -body {
    split [check place_past_above.md committed.md -remake {make prediction-doc}] \n
} -match glob -result [list "exit 1: *committed.md differs from its run, every table figure within 0.2 percent or 1 unit in its last place, other text exact" \
    "line 11 committed: | `tt_27` | 171.78 | -51409 | 44847 | 4.69 | 43.3 |" \
    "line 11 built:     | `tt_27` | 171.78 | -51409 | 44847 | 4.71 | 43.3 |" \
    "line 11 figure 4, 4.69 against 4.71 differs by 0.02, more than the 0.01 allowed" \
    "*committed.md is stale, regenerate it with 'make prediction-doc' and commit it"]

test sign {a figure of the other sign is stale} -body {
    check sign.md
} -match glob -result {exit 1: *-91714 against 91714 differs by 183428*}

# ----------------------------------------------------------------------------
# Text, names and lines
# ----------------------------------------------------------------------------

test word {a changed word is stale} -body {
    check word.md
} -match glob -result {exit 1: *line 7 built: *both runs*line 7 text differs outside a table*stale*}

test prose-figure {a figure outside a table must match exactly} -body {
    check prose_figure.md
} -match glob -result {exit 1: *line 14 text differs outside a table*stale*}

test table-row-lost {a table row that lost its bar is compared as prose} -body {
    check table_row_lost.md
} -match glob -result {exit 1: *line 11 text differs outside a table*stale*}

test corner-name {a number inside a corner name compares as text} -body {
    check corner.md
} -match glob -result {exit 1: *line 11 built: *`tt_28`*line 11 text or placement of figures differs*}

test dropped-figure {a row with one figure fewer is stale} -body {
    check dropped_figure.md
} -match glob -result {exit 1: *line 11 text or placement of figures differs*}

test added-figure {a row with one figure more is stale} -body {
    check added_figure.md
} -match glob -result {exit 1: *line 12 text or placement of figures differs*}

test extra-line {a built document with one line more is stale} -body {
    check extra_line.md
} -match glob -result {exit 1: *committed.md has 14 lines, *extra_line.md has 15*line 15 only in built: | `tt_85`*stale*}

test missing-line {a built document with one line fewer is stale} -body {
    check missing_line.md
} -match glob -result {exit 1: *committed.md has 14 lines, *missing_line.md has 13*line 14 only in committed: The devices*stale*}

test names {numbers glued to names stay in the text} -body {
    lindex [doc_check::split_line doc 1 "`tt_27` `0.5` sg13_lv_nmos tt_m20 mos_ss A'_V x-5 1.e5 1e5000 12.3 -20 C 1e-6 V_DD/2 end 7."] 1
} -result {12.3 -20 1e-6 2 7}

test glue {each joining character keeps a number in the text, on either side} -body {
    lindex [doc_check::split_line doc 1 "x5 _5 `5 '5 ..5 a9-5 5x 5_ 5` 5' 5.x 5.5.5 tt_27, 1 -2 +3 .4 5.6e-7 (8)"] 1
} -result {1 -2 +3 .4 5.6e-7 8}

test name-text {the text around the numbers is kept whole} -body {
    lindex [doc_check::split_line doc 1 "| `tt_27` | -78.79 |"] 0
} -result {{| `tt_27` | } { |}}

# ----------------------------------------------------------------------------
# Allowance rules in both orders
# ----------------------------------------------------------------------------

test share-larger {0.2 percent is taken where it exceeds the last place} -body {
    list [doc_check::judge 171.78 172.12] [doc_check::judge 171.78 172.13] \
        [doc_check::judge 171.78 171.44] [doc_check::judge 171.78 171.43]
} -result {{} {171.78 against 172.13 differs by 0.35, more than the 0.34356 allowed} {} {171.78 against 171.43 differs by 0.35, more than the 0.34356 allowed}}

test place-larger {the last place is taken where it exceeds 0.2 percent} -body {
    list [doc_check::judge 3.45 3.46] [doc_check::judge 3.45 3.47] \
        [doc_check::judge 3.45 3.44] [doc_check::judge 3.45 3.43]
} -result {{} {3.45 against 3.47 differs by 0.02, more than the 0.01 allowed} {} {3.45 against 3.43 differs by 0.02, more than the 0.01 allowed}}

test committed-side {the allowance is taken on the committed figure} -body {
    list [doc_check::judge 4.5 4.6] [doc_check::judge 4.50 4.6]
} -result {{} {4.50 against 4.6 differs by 0.1, more than the 0.01 allowed}}

test exponent {a figure with an exponent is compared by value} -body {
    list [doc_check::judge 1.000e-6 1.002e-6] [doc_check::judge 1.000e-6 1.003e-6] [doc_check::judge 1.000e-6 0.000998e-3]
} -result {{} {1.000e-6 against 1.003e-6 differs by 0.000000003, more than the 0.000000002 allowed} {}}

# ----------------------------------------------------------------------------
# Bad inputs and arguments
# ----------------------------------------------------------------------------

test missing-committed {a missing committed document is an error} -body {
    check same.md absent.md
} -match glob -result {exit 2: doc check: *absent.md is missing or not a file}

test missing-built {a missing built document is an error} -body {
    check absent.md
} -match glob -result {exit 2: doc check: *absent.md is missing or not a file}

test directory {a folder in place of a document is an error} -body {
    check {}
} -match glob -result {exit 2: doc check: *doc_check is missing or not a file}

test empty {an empty committed document is an error} -body {
    check same.md empty.md
} -match glob -result {exit 2: doc check: *empty.md is empty}

test blank {a built document of blank lines is an error} -body {
    check blank.md
} -match glob -result {exit 2: doc check: *blank.md is empty}

test truncated-built {a built document cut short is an error} -body {
    check truncated.md
} -match glob -result {exit 2: doc check: *truncated.md is truncated*}

test truncated-committed {a committed document cut short is an error} -body {
    check same.md truncated.md
} -match glob -result {exit 2: doc check: *truncated.md is truncated*}

test not-text {a document with control characters is an error} -body {
    check not_text.md
} -match glob -result {exit 2: doc check: *not_text.md is not text*}

test garbled-figure {a figure that is not finite is an error} -body {
    check garbled.md
} -match glob -result {exit 2: pigtrim: figure '1e400' on line 12 of *garbled.md is '1e400', not a finite decimal number}

foreach {name cell line} {nan nan 11 inf -inf 12 hex 0x2B 11} {
    test table-$name "a table cell of $cell in both documents is an error" -body {
        check $name.md $name.md
    } -match glob -result "exit 2: doc check: line $line of *$name.md holds '$cell' in a table, not a finite figure"
}

test nan-as-text {nan as a name in a table or as a word in prose is text} -body {
    check nan_name.md nan_name.md
} -match glob -result {exit 0: *nan_name.md matches its run*}

test unknown-option {an unknown option is an error} -body {
    check same.md committed.md -make prediction-doc
} -match glob -result {exit 2: doc_check: unknown option -make*}

test stray-word {a stray word before the paths is an error} -body {
    check same.md committed.md again
} -match glob -result {exit 2: doc_check: unexpected argument 'again'*}

test option-last {an option after the paths is an error} -body {
    run [list [file join $cases committed.md] -remake prediction-doc]
} -match glob -result {exit 2: doc_check: unexpected argument*}

test one-path {a single path is an error} -body {
    run [list [file join $cases committed.md]]
} -match glob -result {exit 2: usage: *}

cleanupTests
