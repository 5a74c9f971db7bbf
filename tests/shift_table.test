# ----------------------------------------------------------------------------
# shift_table.test : the V_DS shift table of the extraction
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases shift]
set logs [file join $root tests cases shift_logs]
foreach part {model spec ngspice well extract} {
    source [file join $root pigtrim $part.tcl]
}

proc corner {vdet} {
    dict create name tt_27 process tt temp 27 params [dict create vdet $vdet]
}

proc shift_case {name} {
    global cases
    file join $cases $name tt_27.shift.csv
}

# ----------------------------------------------------------------------------
# Knots
# ----------------------------------------------------------------------------

test knots-detector {0.5 V gives 49 knots from 20 mV to 500 mV} -body {
    set knots [pigtrim::extract::knots [corner 0.5]]
    list [llength $knots] [lindex $knots 0] [lindex $knots 1] [lindex $knots end] [expr {250 in $knots}]
} -result {49 20 30 500 1}

test knots-least {0.04 V, whose half is the first knot, gives three knots} -body {
    pigtrim::extract::knots [corner 0.04]
} -result {20 30 40}

test knots-other-supply {0.52 V gives knots up to 520 mV} -body {
    lindex [pigtrim::extract::knots [corner 0.52]] end
} -result 520

foreach {name vdet half} {
    below-least 0.03     15
    between     0.51     255
    just-above  0.500002 250.001
    just-below  0.499998 249.999
} {
    test knots-$name "V_DD of $vdet V, whose half is no knot, is refused" -body {
        pigtrim::extract::knots [corner $vdet]
    } -returnCodes error -result "pigtrim: V_DD/2 of corner tt_27 ($half mV) is not a knot of the shift table (20 mV upwards in steps of 10 mV)"
}

test knots-before-runs {a corner whose V_DD/2 is no knot fails before any run folder is made} -body {
    set work [file join [makeDirectory knots_before_runs] work]
    set failed [catch {pigtrim::extract::run [file join $cases .. extract odd_supply.json] \
        [file join $cases .. extract sizing.json] [file join $cases .. extract grid.json] \
        [file join [makeDirectory knots_before_out] params] $work} message]
    list $failed $message [file exists $work]
} -match glob -result {1 {pigtrim: V_DD/2 of corner tt_27 (255 mV) is not a knot*} 0}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test deck-pmos {the PMOS deck sweeps negative voltages from 50 mV below to 300 mV above the point} -body {
    set deck [split [pigtrim::extract::shift_deck [corner 0.5] pmos 0.3 2 0.32822 -17.5 {20 30 40}] \n]
    list [llength [lsearch -all -glob $deck {alter vd *}]] [lindex $deck [lsearch -glob $deck {alter vd *}]] \
        [lindex $deck [lsearch -glob $deck {dc vg *}]] [lindex $deck [lsearch -glob $deck {meas *}]] \
        [expr {"set num_threads=1" in $deck}]
} -result {3 {alter vd dc=-0.0200} {dc vg -0.278220 -0.628220 -0.000500} {meas dc vgs_20 when lcur=-17.5} 1}

test deck-nmos {the NMOS deck sweeps positive voltages and prints every knot} -body {
    set deck [split [pigtrim::extract::shift_deck [corner 0.5] nmos 0.3 2 0.17178 -17.5 {20 30 40}] \n]
    list [lindex $deck [lsearch -glob $deck {dc vg *}]] [lsearch -all -inline -glob $deck {print *}] \
        [lsearch -inline -glob $deck {xm *}]
} -result {{dc vg 0.121780 0.471780 0.000500} {{print vgs_20} {print vgs_30} {print vgs_40}} {xm d g 0 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1}}

# ----------------------------------------------------------------------------
# Crossings in the log
# ----------------------------------------------------------------------------

test crossings-good {the printed crossings are read as magnitudes in volts} -body {
    pigtrim::extract::read_crossings [file join $logs good.out] {20 30 40} "the pmos at L = 2 um at tt_27"
} -result {0.363631 0.3485599 0.3407555}

test crossings-failed {a failed meas names the corner, device, length and V_DS} -body {
    pigtrim::extract::read_crossings [file join $logs failed.out] {20 30 40} "the pmos at L = 2 um at tt_27"
} -returnCodes error -match glob -result {pigtrim: the pmos at L = 2 um at tt_27 never reaches its operating current at V_DS = 30 mV (*failed.out)}

test crossings-missing {a knot without a printed crossing is an error} -body {
    pigtrim::extract::read_crossings [file join $logs missing.out] {20 30 40} "the pmos at L = 2 um at tt_27"
} -returnCodes error -match glob -result {pigtrim: *missing.out has no V_GS at V_DS = 30 mV for the pmos at L = 2 um at tt_27}

test crossings-garbled {a garbled crossing is an error} -body {
    pigtrim::extract::read_crossings [file join $logs garbled.out] {20 30 40} "the pmos at L = 2 um at tt_27"
} -returnCodes error -match glob -result {pigtrim: vgs_30 in *garbled.out is '-3.48x5599e-01', not a finite decimal number}

test crossings-nan {a crossing of nan is an error} -body {
    pigtrim::extract::read_crossings [file join $logs nan.out] {20 30 40} "the pmos at L = 2 um at tt_27"
} -returnCodes error -match glob -result {pigtrim: vgs_30 in *nan.out is 'nan', not a finite decimal number}

test crossings-repeated {a crossing printed twice is an error} -body {
    pigtrim::extract::read_crossings [file join $logs repeated.out] {20 30 40} "the pmos at L = 2 um at tt_27"
} -returnCodes error -match glob -result {pigtrim: *repeated.out gives V_GS at V_DS = 40 mV twice}

test crossings-extra {a crossing at a V_DS that is no knot is an error} -body {
    pigtrim::extract::read_crossings [file join $logs extra.out] {20 30 40} "the pmos at L = 2 um at tt_27"
} -returnCodes error -match glob -result {pigtrim: *extra.out gives V_GS at V_DS = 45 mV, which are not knots}

test crossings-no-log {a missing log is an error} -body {
    pigtrim::extract::read_crossings [file join $logs absent.out] {20 30 40} "the pmos at L = 2 um at tt_27"
} -returnCodes error -match glob -result {pigtrim: the run of the pmos at L = 2 um at tt_27 left no log *absent.out}

foreach {name pattern} {
    cut_exponent {pigtrim: vgs_40 in *cut_exponent.out is '-3.407555000e-0', not a number as ngspice writes it*cut short}
    cut_at_e     {pigtrim: vgs_40 in *cut_at_e.out is '-3.407555000e', not a finite decimal number}
    cut_mantissa {pigtrim: vgs_40 in *cut_mantissa.out is '-3.4075', not a number as ngspice writes it*cut short}
    folded       {pigtrim: line 16 of *folded.out is 'vgs_30 =', not 'vgs_N = number' (a line broken or cut short)}
} {
    test crossings-$name "a log with $name is refused with the file" -body {
        pigtrim::extract::read_crossings [file join $logs $name.out] {20 30 40} "the pmos at L = 2 um at tt_27"
    } -returnCodes error -match glob -result $pattern
}

# ----------------------------------------------------------------------------
# Shift formula on a device that follows the model
# ----------------------------------------------------------------------------

set vt [pigtrim::model::thermal_voltage 27]
set device [dict create n 1.33 io 1.2e-7 vt0 0.258 lambda 0.021]
set knots [pigtrim::extract::knots [corner 0.5]]

# V_GS at which the device of equation 6 carries a current, at each knot
proc model_crossings {device current knots vt {extra {}}} {
    set crossings {}
    foreach knot $knots {
        set vds [expr {1e-3 * $knot}]
        set offset [expr {$extra eq {} ? 0.0 : [apply $extra $vds]}]
        dict with device {
            lappend crossings [expr {$vt0 - $lambda * $vds - $offset
                + $n * $vt * (log($current / $io) - log(1.0 - exp(-$vds / $vt)))}]
        }
    }
    return $crossings
}

proc worst_gap {knots shifts lambda} {
    set worst 0.0
    foreach knot $knots shift $shifts {
        set worst [expr {max($worst, abs($shift - $lambda * 1e-3 * $knot))}]
    }
    return $worst
}

test formula-constant-lambda {with a constant lambda_DS the shift is lambda_DS V_DS} -body {
    set current [pigtrim::model::current $device 0.17 0.25 $vt]
    set shifts [pigtrim::extract::shift_values $knots [model_crossings $device $current $knots $vt] 250 \
        [dict get $device n] [dict get $device lambda] $vt]
    expr {[worst_gap $knots $shifts [dict get $device lambda]] < 1e-9}
} -result 1

test formula-reference {the shift at V_DD/2 is exactly lambda_DS V_DD/2} -body {
    set current [pigtrim::model::current $device 0.17 0.25 $vt]
    set shifts [pigtrim::extract::shift_values $knots [model_crossings $device $current $knots $vt] 250 \
        [dict get $device n] 0.013 $vt]
    expr {abs([lindex $shifts [lsearch $knots 250]] - 0.013 * 0.25) < 1e-15}
} -result 1

# Crossings printed to seven digits, as ngspice's meas gives them
test formula-printed {crossings read from a printed log keep the shift within 1 uV of lambda_DS V_DS} -body {
    set current [pigtrim::model::current $device 0.17 0.25 $vt]
    set log [makeFile {} printed.out]
    set channel [open $log w]
    foreach knot $knots vgs [model_crossings $device $current $knots $vt] {
        puts $channel [format "vgs_%d = %.9e" $knot [expr {-[format %.6e $vgs]}]]
    }
    close $channel
    set crossings [pigtrim::extract::read_crossings $log $knots "the pmos at L = 2 um at tt_27"]
    set shifts [pigtrim::extract::shift_values $knots $crossings 250 [dict get $device n] [dict get $device lambda] $vt]
    expr {[worst_gap $knots $shifts [dict get $device lambda]] < 1e-6}
} -result 1

# A device whose V_GS at the current moves by an extra amount against V_DS.
# The model with the shift must carry that current at every knot.
test formula-varying {with a varying shift the model carries the operating current at every knot} -body {
    set extra {{vds} {expr {0.03 * exp(-$vds / 0.04)}}}
    set current [pigtrim::model::current $device 0.17 0.25 $vt]
    set crossings [model_crossings $device $current $knots $vt $extra]
    set shifts [pigtrim::extract::shift_values $knots $crossings 250 [dict get $device n] \
        [dict get $device lambda] $vt]
    set reference [expr {[pigtrim::model::current $device [lindex $crossings 23] 0.25 $vt]}]
    set worst 0.0
    foreach knot $knots vgs $crossings shift $shifts {
        set vds [expr {1e-3 * $knot}]
        dict with device {
            set model [expr {$io * exp(($vgs - $vt0 + $shift) / ($n * $vt)) * (1.0 - exp(-$vds / $vt))}]
        }
        set worst [expr {max($worst, abs($model / $reference - 1.0))}]
    }
    list [expr {$worst < 1e-12}] [expr {abs([lindex $shifts 0] - 0.02 * [dict get $device lambda]) > 0.01}]
} -result {1 1}

test formula-no-reference {a reference that is no knot is an error} -body {
    pigtrim::extract::shift_values {20 30 40} {0.2 0.19 0.185} 25 1.3 0.02 $vt
} -returnCodes error -match glob -result {*at every knot, including 25 mV}

test formula-short {fewer crossings than knots is an error} -body {
    pigtrim::extract::shift_values {20 30 40} {0.2 0.19} 30 1.3 0.02 $vt
} -returnCodes error -match glob -result {*at every knot*}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test read-good {the rows come back with numeric values} -body {
    set rows [pigtrim::extract::read_shift [shift_case good]]
    list [llength $rows] [dict get [lindex $rows 0] device] [dict get [lindex $rows 0] vds_mv] \
        [dict get [lindex $rows end] shift_mv]
} -result {8 nmos 20.0 -1.60354}

test read-table-given {Table I can be named apart from the shift table} -body {
    llength [pigtrim::extract::read_shift [shift_case good] [file join $cases good tt_27.csv]]
} -result 8

foreach {name pattern} {
    garbled            {pigtrim: vgs_mv on line 3 of *garbled/tt_27.shift.csv is '191.3x490', not a finite decimal number}
    inf                {pigtrim: shift_mv on line 8 of *inf/tt_27.shift.csv is 'inf', not a finite decimal number}
    nan                {pigtrim: shift_mv on line 4 of *nan/tt_27.shift.csv is 'NaN', not a finite decimal number}
    hex                {pigtrim: vds_mv on line 7 of *hex/tt_27.shift.csv is '0x1e', not a finite decimal number}
    empty_field        {pigtrim: vgs_mv on line 5 of *empty_field/tt_27.shift.csv is '', not a finite decimal number}
    short_line         {pigtrim: unparsed line 6 in *short_line/tt_27.shift.csv, with 5 fields where the header has 6 *}
    repeated           {pigtrim: *repeated/tt_27.shift.csv has more than one nmos row at L = 2 um and V_DS = 30 mV}
    repeated_spelling  {pigtrim: *repeated_spelling/tt_27.shift.csv has more than one nmos row at L = 2 um and V_DS = 30 mV}
    descending         {pigtrim: the knots of nmos at L = 2 um in *descending/tt_27.shift.csv do not ascend at line 4}
    other_knots        {pigtrim: *other_knots/tt_27.shift.csv has other knots for pmos at L = 2 um than for nmos at L = 2 um}
    other_knots_first  {pigtrim: *other_knots_first/tt_27.shift.csv has other knots for pmos at L = 2 um than for nmos at L = 2 um}
    fewer_knots        {pigtrim: *fewer_knots/tt_27.shift.csv has other knots for pmos at L = 2 um than for nmos at L = 2 um}
    fewer_knots_first  {pigtrim: *fewer_knots_first/tt_27.shift.csv has other knots for pmos at L = 2 um than for nmos at L = 2 um}
    missing_device     {pigtrim: *missing_device/tt_27.shift.csv has no shift of pmos at L = 2 um, which *missing_device/tt_27.csv has}
    extra_length       {pigtrim: *extra_length/tt_27.shift.csv has a shift of nmos at L = 4 um, which *extra_length/tt_27.csv lacks}
    width              {pigtrim: *width/tt_27.shift.csv and *width/tt_27.csv give pmos at L = 2 um other widths}
    header             {pigtrim: *header/tt_27.shift.csv does not begin with the header device,w_um,l_um,vds_mv,vgs_mv,shift_mv}
    repeated_column    {pigtrim: *repeated_column/tt_27.shift.csv does not begin with the header device,w_um,l_um,vds_mv,vgs_mv,shift_mv}
    device_name        {pigtrim: line 6 of *device_name/tt_27.shift.csv names the device 'pfet', not nmos or pmos}
    header_only        {pigtrim: *header_only/tt_27.shift.csv holds no rows}
    two_knots          {pigtrim: *two_knots/tt_27.shift.csv holds fewer than three knots for each device and length}
    no_table           {pigtrim: cannot read *no_table/tt_27.csv}
} {
    test read-$name "the reader refuses the case $name, naming the file" -body {
        pigtrim::extract::read_shift [shift_case $name]
    } -returnCodes error -match glob -result $pattern
}

test read-missing {a missing shift table is refused, naming the file} -body {
    pigtrim::extract::read_shift [file join $cases good ff_85.shift.csv]
} -returnCodes error -match glob -result {pigtrim: cannot read *good/ff_85.shift.csv}

test read-wrong-name {a table not named CORNER.shift.csv is refused} -body {
    pigtrim::extract::read_shift [file join $cases good tt_27.csv]
} -returnCodes error -match glob -result {pigtrim: *good/tt_27.csv is not named CORNER.shift.csv, so its Table I is unknown}

test knots-volts {shift_knots gives the knots and shifts of one device in volts} -body {
    lassign [pigtrim::extract::shift_knots [pigtrim::extract::read_shift [shift_case good]] pmos 2] voltages shifts
    list $voltages [lmap shift $shifts {format %.8f $shift}]
} -result {{0.02 0.03 0.04 0.05} {-0.01139405 -0.00557605 -0.00298007 -0.00160354}}

test knots-absent-length {shift_knots names a length that the table lacks} -body {
    pigtrim::extract::shift_knots [pigtrim::extract::read_shift [shift_case good]] nmos 4
} -returnCodes error -result {pigtrim: the shift table has no nmos rows at L = 4 um}

test knots-width {shift_knots takes the rows of the width asked for} -body {
    lindex [pigtrim::extract::shift_knots [pigtrim::extract::read_shift [shift_case good]] pmos 2 0.3] 0
} -result {0.02 0.03 0.04 0.05}

test knots-absent-width {shift_knots names the table, the device and the size of a width that the table lacks} -body {
    pigtrim::extract::shift_knots [pigtrim::extract::read_shift [shift_case good]] pmos 2 1 tt_27.shift.csv
} -returnCodes error -result {pigtrim: tt_27.shift.csv has no pmos rows at W = 1 um and L = 2 um}

test knots-absent-device {shift_knots names a device that the table lacks} -body {
    pigtrim::extract::shift_knots [lrange [pigtrim::extract::read_shift [shift_case good]] 0 3] pmos 2
} -returnCodes error -result {pigtrim: the shift table has no pmos rows at L = 2 um}

# ----------------------------------------------------------------------------
# Lines as written
# ----------------------------------------------------------------------------

test lines-order {NMOS rows come before PMOS, each in the order of the grid, in the written format} -body {
    set entries {}
    foreach length {0.5 2} {
        foreach device {nmos pmos} {
            lappend entries [dict create device $device w_um 0.3 l_um $length knots {20 30 40} \
                vgs {0.2 0.19 0.18512345678} shift {-0.003 0.0001 0.000312345678}]
        }
    }
    set lines [pigtrim::extract::shift_lines $entries]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 3] [lindex $lines 4] [lindex $lines 7] [llength $lines]
} -result {device,w_um,l_um,vds_mv,vgs_mv,shift_mv nmos,0.3,0.5,20,200.00000,-3.00000 nmos,0.3,0.5,40,185.12346,0.31235 nmos,0.3,2,20,200.00000,-3.00000 pmos,0.3,0.5,20,200.00000,-3.00000 13}

test write-needs-shift {a corner without its shift table writes no table} -body {
    set out [file join [makeDirectory write_needs_shift] params]
    set failed [catch {pigtrim::extract::write_tables [list [corner 0.5] {}] {} $out} message]
    list $failed $message [file exists $out]
} -result {1 {pigtrim: no shift table for corner tt_27} 0}

test cut-last-line {a shift table cut inside its last figure is an error} -body {
    set folder [makeDirectory shift_cut]
    file copy -force [file join $cases good tt_27.csv] $folder
    set channel [open [file join $cases good tt_27.shift.csv]]
    set text [string trimright [read $channel]]
    close $channel
    set channel [open [file join $folder tt_27.shift.csv] w]
    puts -nonewline $channel [string range $text 0 end-2]
    close $channel
    pigtrim::extract::read_shift [file join $folder tt_27.shift.csv]
} -returnCodes error -match glob -result {pigtrim: *tt_27.shift.csv has no final newline, so it was cut short}

cleanupTests
