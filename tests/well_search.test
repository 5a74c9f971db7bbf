# ----------------------------------------------------------------------------
# well_search.test : n-well voltage search and its choice
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases well_search]
source [file join $root study well_search.tcl]

set spec [pigtrim::spec::load [file join $root tests cases input spec.json]]
set corner [dict create name tt_27 process tt temp 27 vdd 1.2 params [dict create vdet 0.5]]

proc row {name well k args} {
    dict merge [dict create corner $name vnw_mv $well forward_mv [expr {500 - $well}] vs_mv 171.9 vb_mv 169.9 \
        k_signed $k detector_na 45.0 well_na 0.0 edge 0 faults {}] $args
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

test wells {wells from vdet down to vss in steps of 100 mV} -body {
    well_search::wells $corner {}
} -result {500 400 300 200 100 0}

test wells-reverse {a corner named for reverse bias also runs from vdet up to vdd} -body {
    well_search::wells $corner {ff_85 tt_27}
} -result {500 400 300 200 100 0 600 700 800 900 1000 1100 1200}

test wells-lowest {wells below the lowest are left out} -body {
    list [well_search::wells $corner {tt_27} 600] [well_search::wells $corner {} 600] [well_search::wells $corner {} 300]
} -result {{600 700 800 900 1000 1100 1200} {} {500 400 300}}

test points {four V_B points from 4 mV to 1 mV below V_S, rounded to 0.1 mV} -body {
    well_search::points 171.87
} -result {167.9 168.9 169.9 170.9}

test offset {an offset is a whole number of millivolts, of either sign} -body {
    list [well_search::offset -4 -first] [well_search::offset 2 -last]
} -result {-4 2}

foreach text {x 1.5 {} --1} {
    test offset-[expr {$text eq {} ? "empty" : $text}] "'$text' is no offset" -body {
        well_search::offset $text -first
    } -returnCodes error -result "well search: -first is '$text', not a whole number of millivolts"
}

test search-range {a first offset above the last stops the search before any run} -body {
    set folder [file join $root build tests well_search_range]
    file delete -force $folder
    list [catch {well_search::main [list search -first 0 -last -1 -folder $folder]} message] $message \
        [file exists $folder]
} -result {1 {well search: -first 0 lies above -last -1} 0}

test search-option {an unknown option is an error} -body {
    well_search::main {search -step 50}
} -returnCodes error -match glob -result {well search: unknown option -step *}

test search-reverse-corner {a reverse-bias corner that the specification lacks is an error} -body {
    well_search::main [list search -spec [file join $root build spec.json] -reverse nokit_85 \
        -folder [file join $root build tests well_search_reverse]]
} -returnCodes error -match glob -result {pigtrim: corner nokit_85 is not in the specification *}

test search-repeated-corner {a corner named twice stops the search before any run} -body {
    set folder [file join [temporaryDirectory] well_search_repeated]
    list [catch {well_search::main [list search -spec [file join $root tests cases input spec.json] \
        -corners tt_27,ff_85,tt_27 -folder $folder]} message] $message [file exists $folder]
} -result {1 {well search: corner tt_27 is named twice in -corners} 0}

test search-unknown-corner {a corner outside the specification stops the search before any run} -body {
    set folder [file join [temporaryDirectory] well_search_unknown]
    list [catch {well_search::main [list search -spec [file join $root tests cases input spec.json] \
        -corners tt_27,xx_99 -folder $folder]} message] [string match {pigtrim: corner xx_99 is not in the specification*} $message] \
        [file exists $folder]
} -result {1 1 0}

test command {an unknown command is an error} -body {
    well_search::main {find}
} -returnCodes error -result {well search: the command is search or choose, not 'find'}

# ----------------------------------------------------------------------------
# Currents along the sweep
# ----------------------------------------------------------------------------

test currents {the sweep is read as rows of vb and both currents} -body {
    lmap value [lindex [well_search::read_currents [file join $cases currents.txt] 3e-4] 1] {format %g $value}
} -result {0.0001 2e-09 2e-12}

foreach {name file message} {
    cut       currents_cut.txt     {well search: *currents_cut.txt has no final newline, so it was cut short}
    garbled   currents_garbled.txt {pigtrim: line 3 of *currents_garbled.txt is '2.0000O000e-09', not a finite decimal number}
    short     currents_short.txt   {well search: *currents_short.txt has 3 rows, not the 4 of a sweep to 0.0003 V}
    spacing   currents_spacing.txt {well search: line 3 of *currents_spacing.txt lies at 0.00015 V, not 0.0001 V}
    header    currents_header.txt  {well search: *currents_header.txt has the header ' v-sweep detector nwell', not a sweep, detector and well}
    absent    currents_absent.txt  {pigtrim: cannot read *currents_absent.txt}
} {
    test currents-$name "a sweep file that is $name is refused" -body {
        well_search::read_currents [file join $cases $file] 3e-4
    } -returnCodes error -match glob -result $message
}

set sweep [well_search::read_currents [file join $cases currents.txt] 3e-4]

test currents-at-point {the currents at a point of the sweep are its own, in nA} -body {
    lmap value [well_search::currents_at $sweep 1e-4] {format %.4f $value}
} -result {2.0000 0.0020}

test currents-between {the currents between two points are interpolated} -body {
    lmap value [well_search::currents_at $sweep 1.5e-4] {format %.4f $value}
} -result {2.5000 0.0025}

test currents-last {the currents at the end of the sweep are its last row's} -body {
    lmap value [well_search::currents_at $sweep 3e-4] {format %.4f $value}
} -result {4.0000 0.0040}

test currents-below {a V_B below the sweep is an error} -body {
    well_search::currents_at $sweep -1e-4
} -returnCodes error -result {well search: -0.0001 V lies outside the sweep}

test currents-above {a V_B above the sweep is an error} -body {
    well_search::currents_at $sweep 4e-4
} -returnCodes error -result {well search: 0.0004 V lies outside the sweep}

# ----------------------------------------------------------------------------
# Limits of a row
# ----------------------------------------------------------------------------

foreach {name settings expected} {
    well-inside-out    {well_na 0.999}      0
    well-past-out      {well_na 1.0}        1
    well-inside-in     {well_na -0.999}     0
    well-past-in       {well_na -1.001}     1
    current-inside     {detector_na 450.0}  1x
    current-past       {detector_na 450.01} 1
    at-vss             {vnw_mv 0}           0
    below-vss          {vnw_mv -100}        1
    k-positive         {k_signed 5.0}       1
    k-zero             {k_signed 0.0}       1
    faults             {faults {out drifts 3 mV over the window}} 1
} {
    if {$expected eq "1x"} {
        set expected 0
    }
    test limit-$name "a row with $settings is [expr {$expected ? {refused} : {taken}}]" -body {
        llength [well_search::refusals [dict merge [row ff_85 500 -170.0] $settings]]
    } -result $expected
}

test limit-message {the refusal names the well current and its bound} -body {
    well_search::refusals [row ss_85 0 -200.0 well_na -2.5]
} -result {{the well carries -2.5 nA, not below 1 nA, so its junction conducts}}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

proc chosen_wells {rows} {
    global spec
    dict map {name row} [well_search::choose $rows $spec] {format %g [dict get $row vnw_mv]}
}

test choose-larger-second {the larger |k| is chosen when it comes second} -body {
    chosen_wells [list [row tt_27 500 -250.0] [row tt_27 400 -260.0] [row ff_85 500 -170.0]]
} -result {tt_27 400 ff_85 500}

test choose-larger-first {the larger |k| is chosen when it comes first} -body {
    chosen_wells [list [row tt_27 400 -260.0] [row tt_27 500 -250.0] [row ff_85 500 -170.0]]
} -result {tt_27 400 ff_85 500}

test choose-tie-nearer-second {on equal |k| the well nearer vdet is chosen, coming second} -body {
    chosen_wells [list [row tt_27 300 -250.0] [row tt_27 400 -250.0] [row ff_85 500 -170.0]]
} -result {tt_27 400 ff_85 500}

test choose-tie-nearer-first {on equal |k| the well nearer vdet is chosen, coming first} -body {
    chosen_wells [list [row tt_27 400 -250.0] [row tt_27 300 -250.0] [row ff_85 500 -170.0]]
} -result {tt_27 400 ff_85 500}

test choose-tie-higher-second {on equal |k| and distance the higher well is chosen, coming second} -body {
    chosen_wells [list [row tt_27 400 -250.0] [row tt_27 600 -250.0] [row ff_85 500 -170.0]]
} -result {tt_27 600 ff_85 500}

test choose-tie-higher-first {on equal |k| and distance the higher well is chosen, coming first} -body {
    chosen_wells [list [row tt_27 600 -250.0] [row tt_27 400 -250.0] [row ff_85 500 -170.0]]
} -result {tt_27 600 ff_85 500}

test choose-skips-refused {a larger |k| with its junction conducting is passed over} -body {
    chosen_wells [list [row tt_27 500 -250.0] [row tt_27 0 -400.0 well_na -1.5] [row ff_85 500 -170.0]]
} -result {tt_27 500 ff_85 500}

test choose-skips-current {a larger |k| beyond the current bound is passed over} -body {
    chosen_wells [list [row tt_27 500 -250.0] [row ff_85 500 -170.0] [row ff_85 400 -180.0 detector_na 453.5]]
} -result {tt_27 500 ff_85 500}

test choose-none {a corner where no row may be chosen is an error} -body {
    chosen_wells [list [row tt_27 500 -250.0] [row ff_85 500 -170.0 well_na 1.2]]
} -returnCodes error -result {well search: no well at ff_85 gives a settled negative k with the junction off and the current within bounds}

test choose-missing-corner {a scan without a corner is an error} -body {
    chosen_wells [list [row tt_27 500 -250.0]]
} -returnCodes error -result {well search: the scan has no row at ff_85}

test summary-worst-second {the worst corner is the smaller |k|, coming second} -body {
    set rows [list [row tt_27 500 -250.0] [row ff_85 500 -170.0]]
    regexp -inline -line {^worst corner .*$} [well_search::summary $rows [well_search::choose $rows $spec] $spec]
} -result {{worst corner ff_85, k -170.0 1/V}}

test summary-worst-first {the worst corner is the smaller |k|, coming first} -body {
    set rows [list [row tt_27 500 -150.0] [row ff_85 500 -170.0]]
    regexp -inline -line {^worst corner .*$} [well_search::summary $rows [well_search::choose $rows $spec] $spec]
} -result {{worst corner tt_27, k -150.0 1/V}}

test summary-groups {the summary gives the wells and currents moved from vdet and left there} -body {
    set rows [list [row tt_27 500 -250.0] [row tt_27 300 -300.0 detector_na 90.0] [row ff_85 500 -170.0 detector_na 392.0]]
    lrange [split [well_search::summary $rows [well_search::choose $rows $spec] $spec] \n] end-1 end
} -result {{wells moved from vdet: tt_27, wells 300 mV to 300 mV, detector current 90 nA to 90 nA} {wells left at vdet: ff_85, wells 500 mV to 500 mV, detector current 392 nA to 392 nA}}

# ----------------------------------------------------------------------------
# Scan and table files
# ----------------------------------------------------------------------------

test scan-good {the scan is read, and a point that did not pass keeps its faults and no figures} -body {
    set rows [well_search::read_scan [file join $cases good.csv] $spec]
    set failed [lindex $rows end]
    list [llength $rows] [dict get [lindex $rows 0] k_signed] [dict get $failed k_signed] \
        [dict get $failed faults] [dict get $failed vs_mv]
} -result {5 -256.8 {} {out drifts 3.3 mV over the window; more than its 1.2 mV tone} 207.0}

test scan-choice {the choice from the scan takes the largest |k| within the bounds} -body {
    chosen_wells [well_search::read_scan [file join $cases good.csv] $spec]
} -result {tt_27 500 ff_85 500}

foreach {name file message} {
    failed-with-k failed_with_k.csv {well search: line 4 of *failed_with_k.csv gives vb_mv beside the faults of a point that did not pass}
    garbled       garbled.csv       {pigtrim: k_signed on line 3 of *garbled.csv is '-25O.8', not a finite decimal number}
    nan           nan.csv           {pigtrim: detector_na on line 3 of *nan.csv is 'nan', not a finite decimal number}
    short-row     short_row.csv     {well search: line 3 of *short_row.csv has 9 fields, not 10}
    repeated      repeated.csv      {well search: *repeated.csv gives tt_27 with the well at 500.0 mV twice}
    no-comment    no_comment.csv    {well search: *no_comment.csv does not begin with a comment naming the run that made it}
    other-header  other_header.csv  {well search: *other_header.csv has the header '*', not 'corner,vnw_mv,*'}
    header-only   header_only.csv   {well search: *header_only.csv holds no rows}
    absent        absent.csv        {pigtrim: cannot read *absent.csv}
} {
    test scan-$name "a scan that is $name is refused" -body {
        well_search::read_scan [file join $cases $file] $spec
    } -returnCodes error -match glob -result $message
}

foreach {name message} {
    unknown_corner   {well search: line 4 of *unknown_corner.csv names the corner 'xx_99', which is not in the specification}
    repeated_column  {well search: the header of *repeated_column.csv names the column well_na twice}
    well_below       {well search: vnw_mv on line 4 of *well_below.csv is -0.1, outside 0 mV (vss) to 1200 mV (vdd at tt_27)}
    well_above       {well search: vnw_mv on line 4 of *well_above.csv is 1200.1, outside 0 mV (vss) to 1200 mV (vdd at tt_27)}
    forward_differs  {well search: forward_mv on line 4 of *forward_differs.csv is 99 mV, not vdet less the well (100 mV)}
    vs_below         {well search: vs_mv on line 7 of *vs_below.csv is -0.1, outside 0 mV (vss) to 500 mV (vdet at ff_85)}
    vb_above         {well search: vb_mv on line 3 of *vb_above.csv is 500.1, outside 0 mV (vss) to 500 mV (vdet at tt_27)}
    k_zero           {well search: k_signed on line 4 of *k_zero.csv is 0, not negative}
    detector_below   {well search: detector_na on line 5 of *detector_below.csv is -0.001, below 0}
    edge_two         {well search: edge on line 6 of *edge_two.csv is '2', not 0 or 1}
    passed_without_k {well search: line 4 of *passed_without_k.csv gives no k_signed and no faults}
    cut              {well search: *cut.csv has no final newline, so it was cut short}
    folded           {well search: line 4 of *folded.csv has 5 fields, not 10}
} {
    test refused-$name "the scan reader refuses $name.csv" -body {
        well_search::read_scan [file join $cases $name.csv] $spec
    } -returnCodes error -match glob -result $message
}

test scan-edges {wells on vss and vdd, V_B and V_S on 0 mV and vdet, no current and a k just below zero are read} -body {
    lmap row [well_search::read_scan [file join $cases edges.csv] $spec] {
        lmap column {vnw_mv forward_mv vs_mv vb_mv k_signed detector_na} {dict get $row $column}
    }
} -result {{500.0 0.0 500.0 0.0 -0.001 0.0} {0.0 500.0 0.0 500.0 -240.5 60.3} {500.0 0.0 157.12 155.1 -173.7 392.4} {1200.0 -700.0 165.5 163.5 -164.6 453.5} {0.0 500.0 207.0 {} {} {}}}

test choose-unknown-corner {choose refuses a scan with a corner outside the specification and writes no table} -body {
    set path [file join [makeDirectory well_search_unknown] well.csv]
    list [catch {well_search::main [list choose -spec [file join $root tests cases input spec.json] \
        -scan [file join $cases unknown_corner.csv] -table $path]} message] \
        [string match {*unknown_corner.csv names the corner 'xx_99'*} $message] [file exists $path]
} -result {1 1 0}

foreach {label text} {nan nan inf inf minus-inf -Inf hex 0x1F overflow 1e999} {
    test scan-not-decimal-$label "the scan reader refuses '$text' as a figure" -body {
        set lines [split [pigtrim::spec::read_text [file join $cases good.csv]] \n]
        lset lines 3 [join [lreplace [split [lindex $lines 3] ,] 6 6 $text] ,]
        set path [file join [makeDirectory well_search_not_decimal] scan.csv]
        ktran_check::write $path [join $lines \n]
        well_search::read_scan $path $spec
    } -returnCodes error -match glob -result "pigtrim: detector_na on line 4 of *scan.csv is '$text', not a finite decimal number"
}

test scan-round-trip {rows written as scan lines read back the same} -body {
    set rows [list [row tt_27 500 -256.8] \
        [dict merge [row ff_85 0 {}] {vb_mv {} detector_na {} well_na {} faults {out drifts, slowly}}]]
    set path [file join [makeDirectory well_search_round] scan.csv]
    set lines [list "# test" [join $well_search::scan_columns ,] {*}[lmap row $rows {well_search::scan_line $row}]]
    ktran_check::write $path "[join $lines \n]\n"
    set read [well_search::read_scan $path $spec]
    list [dict get [lindex $read 0] k_signed] [dict get [lindex $read 0] forward_mv] [dict get [lindex $read 1] faults]
} -result {-256.8 0.0 {out drifts; slowly}}

test table-round-trip {the table of a choice reads back through the well reader} -body {
    set rows [list [row tt_27 300 -300.0] [row ff_85 500 -170.0]]
    set path [file join [makeDirectory well_search_table] well.csv]
    ktran_check::write $path [well_search::table_text [well_search::choose $rows $spec] "made by a test"]
    list [pigtrim::well::read $path $spec] [lindex [split [pigtrim::spec::read_text $path] \n] 0]
} -result {{tt_27 0.3 ff_85 0.5} {# made by a test}}

test choose-command {choose writes the table of a scan and names the scan's run} -body {
    set path [file join [makeDirectory well_search_choose] well.csv]
    well_search::main [list choose -spec [file join $root tests cases input spec.json] \
        -scan [file join $cases good.csv] -table $path]
    list [pigtrim::well::read $path $spec] \
        [string match "# chosen by 'tclsh study/well_search.tcl choose' from *good.csv test input of the well scan reader" \
            [lindex [split [pigtrim::spec::read_text $path] \n] 0]]
} -match glob -output {*wrote *well.csv*worst corner ff_85, k -173.7 1/V*} -result {{tt_27 0.5 ff_85 0.5} 1}

test choose-two-scans {the choice runs over two scans and names both} -body {
    set path [file join [makeDirectory well_search_choose_two] well.csv]
    well_search::main [list choose -spec [file join $root tests cases input spec.json] \
        -scan [file join $cases good.csv],[file join $cases reverse.csv] -table $path]
    list [pigtrim::well::read $path $spec] \
        [string match "# chosen by * from *good.csv test input of the well scan reader; *reverse.csv test input: reverse bias at ff_85" \
            [lindex [split [pigtrim::spec::read_text $path] \n] 0]]
} -match glob -output {*worst corner ff_85, k -183.1 1/V*} -result {{tt_27 0.5 ff_85 0.7} 1}

test choose-overlap {two scans that give one corner and well are refused} -body {
    well_search::read_scans [list [file join $cases good.csv] [file join $cases overlap.csv]] $spec
} -returnCodes error -match glob -result {well search: ff_85 with the well at 500.0 mV stands in more than one of *good.csv, *overlap.csv}

cleanupTests
