# ----------------------------------------------------------------------------
# gain_study.test : core variants of the transient gain study
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gain_study]
source [file join $root study gain_study.tcl]

set scratch [file join $root build tests gain_study]
file delete -force $scratch
file mkdir $scratch

set lengths {0.5 1.0 2.0 4.0}
set spec [pigtrim::spec::load [file join $cases spec.json]]
set base [gain_study::read_sizing [file join $cases hand.json]]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc unit_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {envdet_unit$}]
}

proc device_line {text name} {
    return [lsearch -inline -regexp [split $text \n] "^$name "]
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

test sizing-read {the hand-chosen sizing reads with every size} -body {
    list [dict get $base detector_units] [dict get $base unit nmos_l] [dict get $base cc w] [dict get $base follower_source l]
} -result {4 2.0 11.5 4.0}

test sizing-missing-group {a sizing without cc is refused} -body {
    gain_study::read_sizing [case no_cc.json]
} -returnCodes error -match glob -result {gain study: *no_cc.json has no cc.w}

test sizing-text {a size that is text is refused} -body {
    gain_study::read_sizing [case text_length.json]
} -returnCodes error -match glob -result {pigtrim: unit.pmos_l in *text_length.json is 'long', not a finite decimal number}

test sizing-no-units {zero detector units are refused} -body {
    gain_study::read_sizing [case no_units.json]
} -returnCodes error -match glob -result {pigtrim: detector_units in *no_units.json is '0', not a whole number of at least 1}

test sizing-fraction-units {a fraction of a unit is refused} -body {
    gain_study::read_sizing [case fraction_units.json]
} -returnCodes error -match glob -result {pigtrim: detector_units in *fraction_units.json is '2.5', not a whole number of at least 1}

test sizing-negative {a negative width is refused} -body {
    gain_study::read_sizing [case negative_width.json]
} -returnCodes error -match glob -result {gain study: follower.w in *negative_width.json is -0.3, not a positive size}

test sizing-string {a size given as a JSON string is refused} -body {
    set text [string map {{"nmos_l": 2.0} {"nmos_l": "2.0"}} [pigtrim::spec::read_text [case hand.json]]]
    gain_study::read_sizing [makeFile $text string_length.json]
} -returnCodes error -match glob -result {pigtrim: unit.nmos_l in *string_length.json is the string "2.0", not a JSON number}

test sizing-missing-file {a missing sizing file is refused} -body {
    gain_study::read_sizing [case none.json]
} -returnCodes error -match glob -result {pigtrim: cannot read *none.json}

test sizing-same-text {the base sizing is written back as the hand-chosen file} -body {
    expr {[gain_study::sizing_text $base] eq [pigtrim::spec::read_text [case hand.json]]}
} -result 1

test sizing-round-trip {a variant's sizing reads back with its changes} -body {
    set path [file join $scratch variant.json]
    ktran_check::write $path [gain_study::sizing_text [gain_study::variant $base {units 1 length 4 cc 20} $lengths]]
    set sizing [gain_study::read_sizing $path]
    list [dict get $sizing detector_units] [dict get $sizing unit nmos_l] [dict get $sizing unit pmos_l] \
        [dict get $sizing unit nmos_w] [dict get $sizing cc w] [dict get $sizing cc l] [dict get $sizing decap l]
} -result {1 4.0 4.0 0.3 20.0 20.0 5.5}

# ----------------------------------------------------------------------------
# Changes of a variant
# ----------------------------------------------------------------------------

test variant-none {no change leaves the base} -body {
    expr {[gain_study::variant $base {} $lengths] eq $base}
} -result 1

test variant-units {a unit count replaces the base's four} -body {
    dict get [gain_study::variant $base {units 2} $lengths] detector_units
} -result 2

test variant-zero-units {zero units are refused} -body {
    gain_study::variant $base {units 0} $lengths
} -returnCodes error -result {pigtrim: the number of detector units is '0', not a whole number of at least 1}

test variant-length-grid {a length on the grid sets both unit devices} -body {
    set sizing [gain_study::variant $base {length 0.5} $lengths]
    list [dict get $sizing unit nmos_l] [dict get $sizing unit pmos_l]
} -result {0.5 0.5}

test variant-length-below {a length just below a grid point is refused} -body {
    gain_study::variant $base {length 3.999} $lengths
} -returnCodes error -result {gain study: a unit channel length of 3.999 um is not on the grid (0.5, 1.0, 2.0, 4.0 um)}

test variant-length-above {a length just above a grid point is refused} -body {
    gain_study::variant $base {length 4.001} $lengths
} -returnCodes error -result {gain study: a unit channel length of 4.001 um is not on the grid (0.5, 1.0, 2.0, 4.0 um)}

test variant-cc-least {C_C of 2 um passes} -body {
    dict get [gain_study::variant $base {cc 2} $lengths] cc
} -result {w 2.0 l 2.0}

test variant-cc-below {C_C just below 2 um is refused} -body {
    gain_study::variant $base {cc 1.995} $lengths
} -returnCodes error -result {gain study: a C_C side of 1.995 um lies outside 2.0 um to 30.0 um}

test variant-cc-most {C_C of 30 um passes} -body {
    dict get [gain_study::variant $base {cc 30} $lengths] cc
} -result {w 30.0 l 30.0}

test variant-cc-above {C_C just above 30 um is refused} -body {
    gain_study::variant $base {cc 30.005} $lengths
} -returnCodes error -result {gain study: a C_C side of 30.005 um lies outside 2.0 um to 30.0 um}

test variant-unknown {an unknown change is refused} -body {
    gain_study::variant $base {width 1} $lengths
} -returnCodes error -result {gain study: unknown change 'width' (units, length or cc)}

test variant-listed {every listed variant is a valid change of the hand-chosen sizing} -body {
    set counts {}
    dict for {name changes} $gain_study::variants {
        lappend counts [dict get [gain_study::variant $base $changes $lengths] detector_units]
    }
    lsort -unique $counts
} -result {1 2 4}

test variant-selected {a name that is not a variant is refused} -body {
    gain_study::selected base,u3
} -returnCodes error -match glob -result {gain study: unknown variant 'u3' (variants are base, *)}

# ----------------------------------------------------------------------------
# Netlist of a variant
# ----------------------------------------------------------------------------

test netlist-base {the base sizing leaves the schematic's netlist as it is} -body {
    set text [pigtrim::spec::read_text [case schematic.spice]]
    expr {[gain_study::netlist $text $base schematic.spice] eq $text}
} -result 1

test netlist-variant {a variant repeats its units and takes its sizes} -body {
    set text [gain_study::netlist [pigtrim::spec::read_text [case schematic.spice]] \
        [gain_study::variant $base {units 2 length 4 cc 20} $lengths] schematic.spice]
    list [unit_lines $text] [device_line $text XC1] [device_line $text XM1] [device_line $text XM2] [device_line $text XC2]
} -result {{{x1 gate pgate det vdet vnw vss envdet_unit} {x2 gate pgate det vdet vnw vss envdet_unit}} {XC1 gate rfin cap_cmim w=20e-6 l=20e-6 m=1} {XM1 gate vdet vb vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1} {XM2 vss det out out sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1} {XC2 pgate vss cap_cmim w=7e-6 l=5.5e-6 m=1}}

test netlist-unit-devices {the unit's devices take the variant's length} -body {
    set text [gain_study::netlist [pigtrim::spec::read_text [case schematic.spice]] \
        [gain_study::variant $base {length 0.5} $lengths] schematic.spice]
    lsearch -all -inline -regexp [split $text \n] {^XM[12] out}
} -result {{XM2 out gp vdet vnw sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1} {XM1 out gn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1}}

test netlist-more-units {more units than the schematic are repeated} -body {
    llength [unit_lines [gain_study::netlist [pigtrim::spec::read_text [case schematic.spice]] \
        [gain_study::variant $base {units 6} $lengths] schematic.spice]]
} -result 6

test netlist-no-cc {a netlist without C_C is refused} -body {
    gain_study::netlist [pigtrim::spec::read_text [case no_cc.spice]] $base no_cc.spice
} -returnCodes error -result {gain study: no_cc.spice has 0 lines for XC1 of envdet_core, not one}

test netlist-two-cc {a netlist with C_C twice is refused} -body {
    gain_study::netlist [pigtrim::spec::read_text [case two_cc.spice]] $base two_cc.spice
} -returnCodes error -result {gain study: two_cc.spice has 2 lines for XC1 of envdet_core, not one}

test netlist-no-units {a netlist without unit instances is refused} -body {
    gain_study::netlist [pigtrim::spec::read_text [case no_units.spice]] $base no_units.spice
} -returnCodes error -result {gain study: no_units.spice has no unit instance in envdet_core}

test netlist-no-width {a device line without its width is refused} -body {
    gain_study::netlist [pigtrim::spec::read_text [case no_width.spice]] $base no_width.spice
} -returnCodes error -result {gain study: the line of XM1 of envdet_unit in no_width.spice has no single w=}

test netlist-missing {a missing schematic netlist is refused} -body {
    gain_study::netlist [pigtrim::spec::read_text [case none.spice]] $base none.spice
} -returnCodes error -match glob -result {pigtrim: cannot read *none.spice}

test run-no-netlist {the study refuses to start without the schematic netlist} -body {
    gain_study::run [list -spec [case spec.json] -base [case hand.json] -netlist [case none.spice] \
        -folder [file join $scratch runs] -table [file join $scratch table.csv]]
} -returnCodes error -match glob -result {gain study: cannot read the schematic netlist *none.spice (make netlists)}

test run-bad-sizing {the study refuses a bad base sizing before it builds} -body {
    gain_study::run [list -spec [case spec.json] -base [case no_cc.json] -netlist [case schematic.spice] \
        -folder [file join $scratch runs] -table [file join $scratch table.csv]]
} -returnCodes error -match glob -result {gain study: *no_cc.json has no cc.w}

test run-repeated-corner {the study refuses a corner named twice} -body {
    gain_study::run [list -spec [case spec.json] -corners tt_27,ff_85,tt_27 -netlist [case schematic.spice]]
} -returnCodes error -result {gain study: corner tt_27 is named twice}

test variant-twice {a variant named twice is refused} -body {
    gain_study::selected u1,base,u1
} -returnCodes error -result {gain study: variant u1 is named twice}

test run-unknown-corner {the study refuses a corner outside the specification} -body {
    gain_study::run [list -spec [case spec.json] -corners tt_27,sf_m20 -netlist [case schematic.spice]]
} -returnCodes error -result {gain study: corner sf_m20 is not in the specification}

# ----------------------------------------------------------------------------
# Layout figures
# ----------------------------------------------------------------------------

test report-good {area and wiring come from a passing report} -body {
    gain_study::report_figures [case report.json] envdet_core
} -result {area_um2 427.99 wiring_ff 26.323}

test report-drc-fail {a report whose DRC failed is refused} -body {
    gain_study::report_figures [case report_drc_fail.json] envdet_core
} -returnCodes error -match glob -result {gain study: the drc check of envdet_core is 'fail' in *report_drc_fail.json}

test report-no-lvs {a report without LVS is refused} -body {
    gain_study::report_figures [case report_no_lvs.json] envdet_core
} -returnCodes error -match glob -result {gain study: *report_no_lvs.json has no lvs check}

test report-no-wiring {a report without the wiring figure is refused} -body {
    gain_study::report_figures [case report_no_wiring.json] envdet_core
} -returnCodes error -match glob -result {gain study: *report_no_wiring.json has no figure envdet_core.wiring_fF}

test report-nan {an area that is no number is refused} -body {
    gain_study::report_figures [case report_nan_area.json] envdet_core
} -returnCodes error -match glob -result {pigtrim: envdet_core.area_um2 in *report_nan_area.json is 'nan', not a finite decimal number}

test report-cut {a report cut short is refused} -body {
    gain_study::report_figures [case report_cut.json] envdet_core
} -returnCodes error -match glob -result {gain study: *report_cut.json is not a signoff report}

test report-missing {a missing report is refused} -body {
    gain_study::report_figures [case none.json] envdet_core
} -returnCodes error -match glob -result {pigtrim: cannot read *none.json}

test wiring-det {det takes every wiring capacitor with one end on it or its pieces} -body {
    format %.4f [gain_study::net_wiring [pigtrim::spec::read_text [case extracted.spice]] det extracted.spice]
} -result 0.4750

test wiring-other-net {another net is summed the same way} -body {
    format %.4f [gain_study::net_wiring [pigtrim::spec::read_text [case extracted.spice]] vdet extracted.spice]
} -result 0.7000

test wiring-none {a net without wiring capacitance is refused, never zero} -body {
    gain_study::net_wiring [pigtrim::spec::read_text [case no_det.spice]] det no_det.spice
} -returnCodes error -result {gain study: no_det.spice has no wiring capacitance on det}

test wiring-garbled {a garbled capacitance is refused} -body {
    gain_study::net_wiring [pigtrim::spec::read_text [case garbled_cap.spice]] det garbled_cap.spice
} -returnCodes error -result {pigtrim: Cw2 on line 7 of garbled_cap.spice is '3e-16f', not a finite decimal number}

test wiring-cut {a netlist cut inside its last value is refused} -body {
    gain_study::net_wiring [pigtrim::spec::read_text [case cut_cap.spice]] det cut_cap.spice
} -returnCodes error -result {gain study: cut_cap.spice does not end on .ends, so it was cut short}

test wiring-short {a capacitor line without its value is refused} -body {
    gain_study::net_wiring [pigtrim::spec::read_text [case short_cap.spice]] det short_cap.spice
} -returnCodes error -result {gain study: line 6 of short_cap.spice is not a wiring capacitor with two nodes and a value}

# ----------------------------------------------------------------------------
# Search range
# ----------------------------------------------------------------------------

test points-range {V_B runs from 6 mV below V_S to 1 mV above, in whole millivolts} -body {
    gain_study::points 171.87
} -result {-6 165.9 -5 166.9 -4 167.9 -3 168.9 -2 169.9 -1 170.9 0 171.9 1 172.9}

test points-restore {the ktran search keeps its own range} -body {
    gain_study::points 171.87
    list $ktran_search::below_mv $ktran_search::above_mv
} -result {8 2}

# ----------------------------------------------------------------------------
# Study table
# ----------------------------------------------------------------------------

test table-read {every block of the table is read} -body {
    set rows [gain_study::read_table [case table.csv] $spec]
    list [llength $rows] [dict get [lindex $rows end] commit] [dict get [lindex $rows 4] settled]
} -result {7 89abcdef0123 0}

test table-garbled {a garbled current is refused} -body {
    gain_study::read_table [case table_garbled.csv] $spec
} -returnCodes error -match glob -result {pigtrim: current_na on line 4 of *table_garbled.csv is '1.4x4', not a finite decimal number}

test table-repeated {a variant repeated at one commit and corner is refused} -body {
    gain_study::read_table [case table_repeated.csv] $spec
} -returnCodes error -match glob -result {gain study: *table_repeated.csv repeats variant base at commit 0123456789ab and corner tt_27}

test table-header {a table without its commit column is refused} -body {
    gain_study::read_table [case table_header.csv] $spec
} -returnCodes error -match glob -result {gain study: *table_header.csv has the header 'variant,*,current_na', not '*,current_na,commit'}

test table-settled {a settled flag other than 0 or 1 is refused} -body {
    gain_study::read_table [case table_settled.csv] $spec
} -returnCodes error -match glob -result {gain study: settled on line 7 of *table_settled.csv is '2', not 0 or 1}

test table-short {a row without its commit is refused} -body {
    gain_study::read_table [case table_short.csv] $spec
} -returnCodes error -match glob -result {gain study: line 8 of *table_short.csv has 14 fields, not 15}

test table-name {a variant name with a space is refused} -body {
    gain_study::read_table [case table_name.csv] $spec
} -returnCodes error -match glob -result {gain study: variant on line 6 of *table_name.csv is 'u 1'}

test table-comments {a table of comments alone is refused} -body {
    gain_study::read_table [case table_comments.csv] $spec
} -returnCodes error -match glob -result {gain study: *table_comments.csv has no header}

test table-missing {a missing table is refused} -body {
    gain_study::read_table [case none.csv] $spec
} -returnCodes error -match glob -result {pigtrim: cannot read *none.csv}

test table-block {a run's block reads back as written} -body {
    set row [dict create variant u1 sizing [gain_study::variant $base {units 1} $lengths] area_um2 406.4 \
        wiring_ff 18.822 det_ff 0.964 corner ff_85 vnw_mv 1000 vs_mv 157.123 vb_mv 155.1 k_signed -250.25 settled 1 \
        current_na 98.123 commit 0123456789ab]
    set path [file join $scratch block.csv]
    ktran_check::write $path [gain_study::block [list $row] "tclsh study/gain_study.tcl run" 0123456789ab 1]
    set read [lindex [gain_study::read_table $path $spec] 0]
    list [lindex [split [pigtrim::spec::read_text $path] \n] 0] [dict get $read units] [dict get $read vs_mv] \
        [dict get $read k_signed] [dict get $read current_na] [dict get $read vnw_mv]
} -result {{# made by 'tclsh study/gain_study.tcl run' at commit 0123456789ab} 1 157.12 -250.25 98.12 1000.0}

foreach {name message} {
    table_unknown_corner  {gain study: line 4 of *table_unknown_corner.csv names the corner 'xx_99', which is not in the specification}
    table_repeated_column {gain study: the header of *table_repeated_column.csv names the column k_signed twice}
    table_units_fraction  {pigtrim: units on line 6 of *table_units_fraction.csv is '4.7', not a whole number of at least 1}
    table_units_zero      {pigtrim: units on line 6 of *table_units_zero.csv is '0', not a whole number of at least 1}
    table_length_zero     {gain study: length_um on line 10 of *table_length_zero.csv is 0, not positive}
    table_cc_below        {gain study: cc_um on line 10 of *table_cc_below.csv is 1.99, outside 2.0 to 30.0}
    table_cc_above        {gain study: cc_um on line 10 of *table_cc_above.csv is 30.01, outside 2.0 to 30.0}
    table_area_plate      {gain study: area_um2 on line 10 of *table_area_plate.csv is 132.24 um2, less than the 132.25 um2 of its C_C plate alone}
    table_det_wiring      {gain study: det_ff on line 10 of *table_det_wiring.csv is 26.001 fF, more than the 26.0 fF of all the wiring}
    table_well_below      {gain study: vnw_mv on line 4 of *table_well_below.csv is -0.1, outside 0 mV (vss) to 1200 mV (vdd at ss_m20)}
    table_well_above      {gain study: vnw_mv on line 4 of *table_well_above.csv is 1200.1, outside 0 mV (vss) to 1200 mV (vdd at ss_m20)}
    table_vs_below        {gain study: vs_mv on line 8 of *table_vs_below.csv is -0.1, outside 0 mV (vss) to 500 mV (vdet at ff_85)}
    table_vb_above        {gain study: vb_mv on line 3 of *table_vb_above.csv is 500.1, outside 0 mV (vss) to 500 mV (vdet at tt_27)}
    table_k_zero          {gain study: k_signed on line 7 of *table_k_zero.csv is 0, not negative}
    table_current_below   {gain study: current_na on line 5 of *table_current_below.csv is -0.001, below 0}
    table_layout_differs  {gain study: line 7 of *table_layout_differs.csv gives variant u1 at commit 0123456789ab other sizes or layout figures than line 6}
    table_cut             {gain study: *table_cut.csv has no final newline, so it was cut short}
    table_folded          {gain study: line 5 of *table_folded.csv has 8 fields, not 15}
} {
    test refused-$name "the reader refuses $name.csv" -body {
        gain_study::read_table [case $name.csv] $spec
    } -returnCodes error -match glob -result $message
}

test table-edges {values on every limit of the table are read} -body {
    set rows [gain_study::read_table [case table_edges.csv] $spec]
    lmap row $rows {
        lmap column {units cc_um area_um2 det_ff vnw_mv vs_mv vb_mv k_signed current_na} {dict get $row $column}
    }
} -result {{4 11.5 427.99 3.285 0.0 171.87 0.0 -0.001 45.2} {4 11.5 427.99 3.285 1200.0 500.0 500.0 -30.1 1.444} {4 11.5 427.99 3.285 500.0 0.0 155.1 -200.2 0.0} {1 2.0 4.0 18.822 500.0 171.8 169.8 -400.0 11.3} {1 2.0 4.0 18.822 500.0 182.9 180.9 -60.0 0.36} {1 2.0 4.0 18.822 500.0 157.1 155.1 -250.0 98.1} {4 30.0 900.0 3.0 500.0 171.87 169.9 -310.0 45.2}}

foreach {label text} {nan nan inf inf minus-inf -Inf hex 0x1F overflow 1e999 empty {}} {
    test table-not-decimal-$label "the reader refuses '$text' as a figure" -body {
        set lines [split [pigtrim::spec::read_text [case table.csv]] \n]
        set fields [split [lindex $lines 5] ,]
        lset fields 10 $text
        lset lines 5 [join $fields ,]
        set path [file join $scratch not_decimal.csv]
        ktran_check::write $path [join $lines \n]
        gain_study::read_table $path $spec
    } -returnCodes error -match glob -result "pigtrim: vb_mv on line 6 of *not_decimal.csv is '$text', not a finite decimal number"
}

# ----------------------------------------------------------------------------
# Choice of a variant
# ----------------------------------------------------------------------------

set bounds [gain_study::bounds [pigtrim::spec::load [case spec.json]] {tt_27 ss_m20 ff_85}]

# Rows of one variant at the three study corners
proc rows {name ks {current 300.0} {settled {1 1 1}} {area 400.0}} {
    set rows {}
    foreach corner {tt_27 ss_m20 ff_85} k $ks flag $settled {
        lappend rows [dict create variant $name commit c1 corner $corner k_signed $k settled $flag \
            current_na [expr {$corner eq "ff_85" ? $current : 10.0}] area_um2 $area]
    }
    return $rows
}

test bounds-spec {the bounds are the specification's k_tran rows} -body {
    set bounds
} -result {tt_27 500.0 ss_m20 250.0 ff_85 250.0}

test best-worst-corner {the variant whose worse ranking corner is better is taken, in either order} -body {
    set first [rows a {-450 -100 -200}]
    set second [rows b {-420 -50 -240}]
    list [gain_study::best [gain_study::candidates [concat $first $second]] $bounds] \
        [gain_study::best [gain_study::candidates [concat $second $first]] $bounds]
} -result {{b@c1 0.84} {b@c1 0.84}}

test best-typical-bound {tt_27 is held against its own bound of 500} -body {
    set first [rows a {-200 -200 -200}]
    set second [rows b {-300 -10 -150}]
    list [gain_study::best [gain_study::candidates [concat $first $second]] $bounds] \
        [gain_study::best [gain_study::candidates [concat $second $first]] $bounds]
} -result {{b@c1 0.6} {b@c1 0.6}}

test best-ss-m20-apart {k at ss_m20 does not rank the variants, in either order} -body {
    set first [rows a {-400 -10 -300}]
    set second [rows b {-350 -200 -300}]
    list [gain_study::best [gain_study::candidates [concat $first $second]] $bounds] \
        [gain_study::best [gain_study::candidates [concat $second $first]] $bounds]
} -result {{a@c1 0.8} {a@c1 0.8}}

test best-budget-inside {a variant just inside the budget at ff_85 is taken} -body {
    gain_study::best [gain_study::candidates [concat [rows a {-400 -200 -300} 449.99] [rows b {-300 -100 -300}]]] $bounds
} -result {a@c1 0.8}

test best-budget-past {a variant just past the budget at ff_85 is passed over} -body {
    gain_study::best [gain_study::candidates [concat [rows a {-400 -200 -300} 450.01] [rows b {-300 -100 -300}]]] $bounds
} -result {b@c1 0.6}

test best-unsettled {a variant unsettled at a ranking corner is passed over} -body {
    gain_study::best [gain_study::candidates [concat [rows a {-400 -200 -300} 300 {1 1 0}] [rows b {-300 -100 -300}]]] $bounds
} -result {b@c1 0.6}

test best-unsettled-ss-m20 {a variant unsettled at ss_m20 alone is still ranked} -body {
    gain_study::best [gain_study::candidates [concat [rows a {-400 -200 -300} 300 {1 0 1}] [rows b {-300 -100 -300}]]] $bounds
} -result {a@c1 0.8}

test best-missing-corner {a variant without every ranking corner is passed over} -body {
    gain_study::best [gain_study::candidates [concat [lrange [rows a {-400 -200 -300}] 0 1] [rows b {-300 -100 -300}]]] $bounds
} -result {b@c1 0.6}

test best-tie-area {of two equal variants the smaller one is taken, in either order} -body {
    set first [rows a {-400 -200 -300} 300 {1 1 1} 500.0]
    set second [rows b {-400 -200 -300} 300 {1 1 1} 450.0]
    list [lindex [gain_study::best [gain_study::candidates [concat $first $second]] $bounds] 0] \
        [lindex [gain_study::best [gain_study::candidates [concat $second $first]] $bounds] 0]
} -result {b@c1 b@c1}

test best-commit {one variant at two commits is two candidates} -body {
    set first [rows a {-400 -200 -300}]
    set second [lmap row [rows a {-450 -220 -300}] {dict replace $row commit c2}]
    gain_study::best [gain_study::candidates [concat $first $second]] $bounds
} -result {a@c2 0.9}

test best-none {no variant inside the budget is an error} -body {
    gain_study::best [gain_study::candidates [rows a {-400 -200 -300} 500.0]] $bounds
} -returnCodes error -result {gain study: no variant holds tt_27, ff_85 settled within 450 nA at ff_85}

test best-from-table {the table's settled variants are ranked} -body {
    lassign [gain_study::best [gain_study::candidates [gain_study::read_table [case table.csv] $spec]] $bounds] key score
    list $key [format %.4f $score]
} -result {u1@0123456789ab 0.8000}

test pick-command {the pick command names the best variant of a table} -body {
    gain_study::pick [list -spec [case spec.json] -table [case table.csv]]
} -output "gain study: u1@0123456789ab, worst |k| over its bound 0.800\n"

test pick-unknown-corner {the pick command refuses a table with a corner outside the specification} -body {
    list [catch {exec tclsh [file join $root study gain_study.tcl] pick -spec [case spec.json] \
        -table [case table_unknown_corner.csv] 2>@1} message] \
        [string match {gain study: line 4 of *table_unknown_corner.csv names the corner 'xx_99'*} $message] \
        [string match {*worst |k|*} $message]
} -result {1 1 0}

test pick-edges {the pick command takes a table with values on every limit} -body {
    gain_study::pick [list -spec [case spec.json] -table [case table_edges.csv]]
} -output "gain study: u1@0123456789ab, worst |k| over its bound 0.800\n"

test run-bad-table {the study refuses a bad table before it builds} -body {
    set folder [file join $scratch run_bad_table]
    list [catch {gain_study::run [list -spec [case spec.json] -base [case hand.json] -netlist [case schematic.spice] \
        -folder $folder -table [case table_unknown_corner.csv]]} message] \
        [string match {*table_unknown_corner.csv names the corner 'xx_99'*} $message] [file exists $folder]
} -result {1 1 0}

test command-unknown {an unknown command is refused} -body {
    gain_study::main {draw}
} -returnCodes error -result {gain study: the command is run, build, pick or sizing, not 'draw'}

test sizing-command {the sizing command writes a variant's file} -body {
    set path [file join $scratch u1_l4.json]
    gain_study::main [list sizing -variant u1_l4 -base [case hand.json] -out $path]
    set sizing [gain_study::read_sizing $path]
    list [dict get $sizing detector_units] [dict get $sizing unit pmos_l]
} -result {1 4.0}

test current-deck {the current deck drives the well and ends on .end} -body {
    set lines [split [gain_study::current_deck header.spice core.spice 0.17 0.3] \n]
    list [lsearch -inline -glob $lines {vnw *}] [lindex $lines end] [llength [lsearch -all -glob $lines {*envdet_core}]]
} -result {{vnw     vnw  0 0.3} .end 2}

cleanupTests
