# ----------------------------------------------------------------------------
# param_check.test : fitted tables against fresh ngspice points
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases param_check]
source [file join $root bench param_check.tcl]
source [file join $root tests misses.tcl]

# ----------------------------------------------------------------------------
# Tolerance, in both orders
# ----------------------------------------------------------------------------

test inside-above {model 9.9 percent above ngspice passes} -body {
    param_check::judge 1.099e-8 1.0e-8
} -result {}

test past-above {model 10.1 percent above ngspice fails} -body {
    param_check::judge 1.101e-8 1.0e-8
} -match glob -result {{parameter check mismatch: model * is 1.101 times*}}

test inside-below {model 9.9 percent below ngspice passes} -body {
    param_check::judge 0.901e-8 1.0e-8
} -result {}

test past-below {model 10.1 percent below ngspice fails} -body {
    param_check::judge 0.899e-8 1.0e-8
} -match glob -result {{parameter check mismatch: model * is 0.899 times*}}

test factor-two {a factor of two either way fails} -body {
    list [llength [param_check::judge 2e-8 1e-8]] [llength [param_check::judge 1e-8 2e-8]]
} -result {1 1}

# ----------------------------------------------------------------------------
# Shift tolerance, in both orders
# ----------------------------------------------------------------------------

foreach {name ratio verdict} {
    inside-above 1.0299 0
    past-above   1.0301 1
    inside-below 0.9701 0
    past-below   0.9699 1
} {
    test shift-$name "a shift point with model $ratio times ngspice gives $verdict faults" -body {
        llength [param_check::judge [expr {[set ratio] * 1e-8}] 1e-8 $param_check::shift_tolerance]
    } -result $verdict
}

test shift-default-tolerance {without a limit the Table I tolerance applies} -body {
    list [llength [param_check::judge 1.05e-8 1e-8]] [llength [param_check::judge 1.05e-8 1e-8 0.03]]
} -result {0 1}

# ----------------------------------------------------------------------------
# Spline
# ----------------------------------------------------------------------------

# Knots 0, 1, 2 with values 0, 1, 0 give a second derivative of -3 at the
# middle knot, 0.6875 at 0.5 and an end slope of 1.5 on either side
test spline-hand {the natural spline meets the worked example inside and beyond the knots} -body {
    set spline [param_check::spline {0.0 1.0 2.0} {0.0 1.0 0.0}]
    lmap x {0.0 0.5 1.0 1.5 2.0 -1.0 3.0} {format %.6f [param_check::spline_at $spline $x]}
} -result {0.000000 0.687500 1.000000 0.687500 0.000000 -1.500000 -1.500000}

test spline-line {a straight line is kept exactly, inside and beyond the knots} -body {
    set knots {0.02 0.03 0.05 0.08 0.13}
    set spline [param_check::spline $knots [lmap x $knots {expr {0.02 * $x - 0.001}}]]
    set worst 0.0
    foreach x {0.0 0.02 0.025 0.07 0.13 0.2} {
        set worst [expr {max($worst, abs([param_check::spline_at $spline $x] - (0.02 * $x - 0.001)))}]
    }
    expr {$worst < 1e-15}
} -result 1

test spline-knots {the spline passes through every knot of a curved table} -body {
    set knots {0.02 0.03 0.04 0.05 0.06 0.07}
    set values [lmap x $knots {expr {-0.05 * exp(-$x / 0.015)}}]
    set spline [param_check::spline $knots $values]
    set worst 0.0
    foreach x $knots y $values {
        set worst [expr {max($worst, abs([param_check::spline_at $spline $x] - $y))}]
    }
    expr {$worst < 1e-15}
} -result 1

# Figures of scipy's natural CubicSpline on the same uneven knots, continued
# by its end slopes
test spline-uneven {the spline on uneven knots meets scipy's natural spline} -body {
    set spline [param_check::spline {0.0 1.0 3.0 4.0 7.0} {0.0 2.0 1.0 3.0 -1.0}]
    lmap x {0.5 2.0 3.5 5.5 -1.0 8.0} {format %.6f [param_check::spline_at $spline $x]}
} -result {1.246250 1.405000 1.920000 2.710000 -2.656667 -3.853333}

test spline-two-knots {a spline of two knots is refused} -body {
    param_check::spline {0.0 1.0} {0.0 1.0}
} -returnCodes error -result {param check: a spline needs at least three knots with a value each}

test spline-unequal {a spline with fewer values than knots is refused} -body {
    param_check::spline {0.0 1.0 2.0} {0.0 1.0}
} -returnCodes error -result {param check: a spline needs at least three knots with a value each}

test spline-descending {a spline whose knots do not ascend is refused} -body {
    param_check::spline {0.0 2.0 1.0} {0.0 1.0 0.0}
} -returnCodes error -result {param check: the knots of the shift table do not ascend}

# ----------------------------------------------------------------------------
# Shift table on recorded points, and planted faults
# ----------------------------------------------------------------------------

set input [file join $root tests cases input]

# A copy of the tables whose ff_85 shift column is replaced, as by a fault
# upstream: the table read backwards, s(V_DD - V_DS), or twice the shift
proc planted {name change} {
    global input
    set folder [makeDirectory planted_$name]
    foreach file {tt_27.csv ff_85.csv} {
        file copy -force [file join $input params $file] $folder
    }
    set rows [pigtrim::extract::read_shift [file join $input params ff_85.shift.csv]]
    set lines [list $pigtrim::extract::shift_header]
    foreach row $rows {
        dict with row {
            lassign [pigtrim::extract::shift_knots $rows $device $l_um] knots shifts
            set spline [param_check::spline $knots $shifts]
            set top [lindex $knots end]
            set value [apply [list {spline top vds shift} $change] $spline $top [expr {1e-3 * $vds_mv}] \
                [expr {1e-3 * $shift_mv}]]
            lappend lines [join [list $device [format %g $w_um] [format %g $l_um] [format %.0f $vds_mv] \
                [format %.5f $vgs_mv] [format %.5f [expr {1e3 * $value}]]] ,]
        }
    }
    set channel [open [file join $folder ff_85.shift.csv] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

set reversed {param_check::spline_at $spline [expr {$top - $vds}]}
set twice {expr {2.0 * $shift}}
set unchanged {set shift}

proc recorded_shift {params device vds} {
    global cases
    set table [param_check::table [file join $params ff_85.csv] $device 2]
    set shift [param_check::shift_table [file join $params ff_85.shift.csv] $device 2]
    set vgs [param_check::spline_at [dict get $shift vgs] $vds]
    set model [param_check::shift_current $table [dict get $shift shift] $vgs $vds \
        [pigtrim::model::thermal_voltage 85]]
    set log [file join $cases ff_85_${device}_shift_[format %.0f [expr {1e3 * $vds}]].out]
    llength [param_check::judge $model [param_check::simulated_current $log] $param_check::shift_tolerance]
}

foreach {name change verdict} [list unchanged $unchanged {0 0 0 0} reversed $reversed {1 1 1 1} twice $twice {1 1 1 1}] {
    test recorded-shift-$name "the $name ff_85 shift table on its recorded points gives the faults $verdict" -body {
        set params [planted recorded_$name [set change]]
        set faults {}
        foreach device {nmos pmos} {
            foreach vds $param_check::shift_vds {
                lappend faults [recorded_shift $params $device $vds]
            }
        }
        set faults
    } -result $verdict
}

test planted-copy {the unchanged copy holds the same figures as the table} -body {
    set params [planted copy $unchanged]
    set found [pigtrim::extract::read_shift [file join $params ff_85.shift.csv]]
    set known [pigtrim::extract::read_shift [file join $input params ff_85.shift.csv]]
    expr {$found eq $known}
} -result 1

# ----------------------------------------------------------------------------
# Swapped lambda_DS sense on recorded points
# ----------------------------------------------------------------------------

proc recorded {device {lambda_sign 1}} {
    global cases
    set table [param_check::table [file join $cases tt_27.csv] $device 2]
    dict set table lambda [expr {$lambda_sign * [dict get $table lambda]}]
    set vt [pigtrim::model::thermal_voltage 27]
    set model [pigtrim::model::current $table [dict get $table op] $param_check::vds $vt]
    param_check::judge $model [param_check::simulated_current [file join $cases tt_27_$device.out]]
}

test recorded-nmos {the tt_27 NMOS table meets its recorded point} -body {
    recorded nmos
} -result {}

test swapped-nmos {a swapped lambda_DS sense is caught on the tt_27 NMOS} -body {
    llength [recorded nmos -1]
} -result 1

test recorded-pmos {the tt_27 PMOS table meets its recorded point} -body {
    recorded pmos
} -result {}

# The tt_27 PMOS has lambda_DS near 0.002, so a swapped sense moves its
# current by 4 percent, inside the tolerance. The ff_85 PMOS point and both
# NMOS points carry the catch.
listed_miss swapped-pmos-tt27 {a swapped lambda_DS sense on the tt_27 PMOS} {
    llength [recorded pmos -1]
} 1

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

test garbled-log {a garbled current is an error} -body {
    param_check::simulated_current [file join $cases garbled.out]
} -returnCodes error -match glob -result {*drain_current in *garbled.out is '1.2x2e-08', not a finite decimal number}

test repeated-log {a repeated current is an error} -body {
    param_check::simulated_current [file join $cases repeated.out]
} -returnCodes error -match glob -result {*no single*}

test missing-log {a missing log is an error} -body {
    param_check::simulated_current [file join $cases absent.out]
} -returnCodes error -match glob -result {*cannot read*}

test missing-row {a table without the device is an error} -body {
    param_check::table [file join $cases no_pmos.csv] pmos 2
} -returnCodes error -match glob -result {*has no pmos row at L = 2 um}

test other-width {a table of another width is an error naming the width} -body {
    param_check::table [file join $cases tt_27.csv] nmos 2 1
} -returnCodes error -match glob -result {pigtrim: *tt_27.csv has no nmos row at W = 1 um and L = 2 um (only at W = 0.3 um)}

test other-width-shift {a shift table of another width is an error} -body {
    param_check::shift_table [file join $cases tt_27.shift.csv] pmos 2 1
} -returnCodes error -match glob -result {pigtrim: *tt_27.shift.csv*pmos*W = 1 um*}

test own-width {the table of the sizing's own width is read} -body {
    dict get [param_check::table [file join $cases tt_27.csv] nmos 2 0.3] n
} -match glob -result {1.*}

test missing-column {a table without the fitted columns is an error} -body {
    param_check::table [file join $cases no_columns.csv] nmos 2
} -returnCodes error -match glob -result {*has no column n}

test short-line {a short table line is an error} -body {
    param_check::table [file join $cases short_line.csv] nmos 2
} -returnCodes error -match glob -result {*unparsed line*}

test folded-line {a table row broken over two lines is an error naming the line} -body {
    param_check::table [file join $cases folded.csv] nmos 2
} -returnCodes error -match glob -result {pigtrim: unparsed line 4 in *folded.csv*}

test table-cut-last-line {a Table I cut inside the last figure of its last line is an error} -body {
    param_check::table [file join $cases cut_table.csv] pmos 4
} -returnCodes error -match glob -result {pigtrim: *cut_table.csv has no final newline, so it was cut short}

test nonpositive {a zero simulated current fails} -body {
    param_check::judge 1e-8 0.0
} -match glob -result {*not positive*}

test negative {a negative simulated current fails} -body {
    param_check::judge 1e-8 -1e-30
} -match glob -result {*not positive*}

test tiny-positive {a tiny positive current is judged by its ratio, not refused as zero} -body {
    param_check::judge 1e-8 1e-30
} -match glob -result {{parameter check mismatch:*}}

foreach {name text} {inf inf nan nan hex 0x10} {
    test log-$name "a current of $text in the log is an error" -body {
        param_check::simulated_current [file join $cases $name.out]
    } -returnCodes error -match glob -result "*drain_current in *$name.out is '$text', not a finite decimal number"
}

foreach {name pattern} {
    cut       {param check: *cut.out does not end in a newline, so the run was cut short}
    aborted   {pigtrim: *aborted.out holds a failed run on line * Error: simulation aborted}
    underflow {pigtrim: drain_current in *underflow.out is '1.282e-999', which underflows a double}
    empty     {pigtrim: *empty.out is empty}
} {
    test log-$name "the log $name.out gives no current" -body {
        param_check::simulated_current [file join $cases $name.out]
    } -returnCodes error -match glob -result $pattern
}

test log-least-normal {the least normal double is read as a current} -body {
    param_check::simulated_current [file join $cases least_normal.out]
} -result 2.2251e-308

test log-negative {a negative current in the log is read, and judge refuses it} -body {
    param_check::judge 1e-8 [param_check::simulated_current [file join $cases negative.out]]
} -match glob -result {*not positive*}

test repeated-row {a table that gives a device twice is refused} -body {
    param_check::table [file join $root tests cases input params_repeated ff_85.csv] nmos 2
} -returnCodes error -match glob -result {*ff_85.csv has more than one nmos row at L = 2 um}

# ----------------------------------------------------------------------------
# Bad inputs to the whole check
# ----------------------------------------------------------------------------

proc check_inputs {spec sizing params} {
    global input
    set work [file join [makeDirectory param_check_runs] work]
    file delete -force $work
    set failed [catch {param_check::main [file join $input $spec] [file join $input $sizing] \
        [file join $input $params] $work} message]
    list $failed $message [file exists $work]
}

foreach {name spec sizing params pattern} {
    spec-trailing   spec_trailing.json spec.json            params          {*spec_trailing.json is not one JSON value}
    sizing-trailing spec.json          sizing_trailing.json params          {*sizing_trailing.json is not one JSON value}
    sizing-text     spec.json          sizing_text.json     params          {*unit.pmos_l in *sizing_text.json is 'two'*}
    spec-text-temp  spec_text_temp.json sizing.json         params          {*temp of corner ff_85 in *spec_text_temp.json is 'warm'*}
    table-inf       spec.json          sizing.json          params_inf      {*n on line 6 of *params_inf/ff_85.csv is 'inf'*}
    table-hex       spec.json          sizing.json          params_hex      {*vt0_mv on line 7 of *params_hex/ff_85.csv is '0x100'*}
    table-nan       spec.json          sizing.json          params_nan      {*lambda_ds on line 6 of *params_nan/ff_85.csv is 'NaN'*}
    table-repeated  spec.json          sizing.json          params_repeated {*params_repeated/ff_85.csv has more than one nmos row*}
    table-missing   spec.json          sizing.json          params_missing  {*cannot read *params_missing/ff_85.csv}
    shift-missing   spec.json          sizing.json          params_shift_missing {*cannot read *params_shift_missing/ff_85.shift.csv}
    shift-garbled   spec.json          sizing.json          params_shift_garbled {*shift_mv on line 102 of *params_shift_garbled/ff_85.shift.csv is '-16.14657x'*}
} {
    test main-$name "$name fails before any run folder is made" -body {
        lassign [check_inputs [set spec] [set sizing] [set params]] failed message made
        list $failed [string match [set pattern] $message] $made
    } -result {1 1 0}
}
unset spec

test main-no-pdk-root {the check without PDK_ROOT says so before any run folder is made} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    check_inputs spec.json sizing.json params
} -cleanup {
    array set env $saved
} -result {1 {pigtrim: PDK_ROOT is not set. Set it to the folder that holds ihp-sg13g2, as the Makefile does (/opt/pdk).} 0}

test main-program {a bad table fails param_check.tcl with status 2 and no run folder} -body {
    set work [file join [makeDirectory param_check_program] work]
    set status [catch {exec tclsh [file join $root bench param_check.tcl] [file join $input spec.json] \
        [file join $input sizing.json] [file join $input params_inf] $work 2>@1} message options]
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string match {*n on line 6 of *ff_85.csv is 'inf'*} $message] [file exists $work]
} -result {CHILDSTATUS 2 1 0}

foreach {name jobs} {jobs-word abc jobs-zero 0x1 jobs-negative -2} {
    test main-$name "-jobs $jobs is refused before any run" -body {
        set work [file join [makeDirectory param_check_$name] work]
        set status [catch {exec tclsh [file join $root bench param_check.tcl] -jobs $jobs [file join $input spec.json] \
            [file join $input sizing.json] [file join $input params] $work 2>@1} message options]
        list [lindex [dict get $options -errorcode] 2] [string match "*-jobs is '$jobs', not a whole number*" $message] \
            [file exists $work]
    } -result {2 1 0}
}

test main-stray-word {a stray word before the paths is refused} -body {
    set status [catch {exec tclsh [file join $root bench param_check.tcl] fast [file join $input spec.json] \
        [file join $input sizing.json] [file join $input params] work 2>@1} message options]
    list [lindex [dict get $options -errorcode] 2] [string match "*unexpected argument 'fast'*" $message]
} -result {2 1}

# ----------------------------------------------------------------------------
# Whole check against the kit
# ----------------------------------------------------------------------------

set agreeing [join {
    "corner *"
    "tt_27    nmos   I      171.8     450.0 *"
    "tt_27    pmos   I      328.2     450.0 *"
    "ff_85    nmos   I      158.1     450.0 *"
    "ff_85    nmos   shift  195.0     45.0 *"
    "ff_85    nmos   shift  153.1     455.0 *"
    "ff_85    pmos   I      341.9     450.0 *"
    "ff_85    pmos   shift  411.3     45.0 *"
    "ff_85    pmos   shift  341.0     455.0 *"
    "parameter and shift tables agree with ngspice"
    ""} \n]

test main-agree {the recorded tables agree with fresh ngspice points} -body {
    param_check::main [file join $input spec.json] [file join $input sizing.json] [file join $input params] \
        [makeDirectory param_check_agree]
} -match glob -output $agreeing -result 0

test main-disagree {an ff_85 NMOS table with I_o 20 percent high fails the check} -body {
    param_check::main [file join $input spec.json] [file join $input sizing.json] [file join $cases off] \
        [makeDirectory param_check_disagree]
} -match glob -output "*\nff_85 nmos: parameter check mismatch: model * is 1.2* times ngspice *\nff_85 nmos shift table at 45 mV: parameter check mismatch: * is 1.2* times *\nff_85 nmos shift table at 455 mV: parameter check mismatch: * is 1.2* times *\n" -result 1

test main-well-missing-corner {a well table without a corner fails param_check.tcl before any run} -body {
    set work [file join [makeDirectory param_check_well] work]
    set status [catch {exec tclsh [file join $root bench param_check.tcl] -well [file join $root tests cases well \
        missing_corner.csv] [file join $input spec.json] [file join $input sizing.json] [file join $input params] \
        $work 2>@1} message options]
    list [lindex [dict get $options -errorcode] 2] [string match {*corner ff_85 is not in *missing_corner.csv*} $message] \
        [file exists $work]
} -result {2 1 0}

# ----------------------------------------------------------------------------
# Well of the PMOS point
# ----------------------------------------------------------------------------

set point_corner [dict create name tt_27 process tt temp 27 vdd 1.2 params [dict create vdet 0.5]]
set point_table [dict create width 0.3 length 2]

test deck-well {the PMOS point has its well at the bulk voltage, and the NMOS its bulk on the source} -body {
    set pmos [param_check::deck $point_corner pmos $point_table 0.33 0.45 -0.2]
    set nmos [param_check::deck $point_corner nmos $point_table 0.17 0.45 -0.2]
    list [regexp -line {^vw w 0 -0.2$} $pmos] [regexp -line {^xm d g 0 w sg13_lv_pmos w=0.3u l=2u ng=1 m=1$} $pmos] \
        [regexp -line {^vw } $nmos] [regexp -line {^xm d g 0 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1$} $nmos]
} -result {1 1 0 1}

# The sign of the bulk against the kit: a well below the source lowers the
# PMOS threshold and raises its current, and a well above it lowers it.
test well-direction {a forward-biased well raises the PMOS current and a reverse-biased one lowers it} -body {
    set folders {}
    foreach {name bulk} {reverse 0.2 vdet 0.0 forward -0.2} {
        set folder [file join [makeDirectory param_check_well_direction] $name]
        pigtrim::ngspice::prepare $folder [param_check::deck $point_corner pmos $point_table 0.33 0.25 $bulk]
        lappend folders $folder
    }
    pigtrim::ngspice::run_all $folders 1
    lassign [lmap folder $folders {param_check::simulated_current [file join $folder run.log]}] reverse vdet forward
    list [expr {$forward > 1.5 * $vdet}] [expr {$reverse < $vdet / 1.5}]
} -result {1 1}

foreach {name change} [list reversed $reversed twice $twice] {
    test main-$name "an ff_85 shift table planted $name fails the whole check at both points of both devices" -body {
        set out [param_check::main [file join $input spec.json] [file join $input sizing.json] \
            [planted main_$name [set change]] [makeDirectory param_check_$name]]
        list $out
    } -match regexp -output "(.*\n)?ff_85 nmos shift table at 45 mV: parameter check mismatch: \[^\n\]*\nff_85 nmos shift table at 455 mV: \[^\n\]*\nff_85 pmos shift table at 45 mV: \[^\n\]*\nff_85 pmos shift table at 455 mV: \[^\n\]*\n" -result 1
}

cleanupTests
