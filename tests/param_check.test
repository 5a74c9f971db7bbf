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

test missing-column {a table without the fitted columns is an error} -body {
    param_check::table [file join $cases no_columns.csv] nmos 2
} -returnCodes error -match glob -result {*has no column n}

test short-line {a short table line is an error} -body {
    param_check::table [file join $cases short_line.csv] nmos 2
} -returnCodes error -match glob -result {*unparsed line*}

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

test log-negative {a negative current in the log is read, and judge refuses it} -body {
    param_check::judge 1e-8 [param_check::simulated_current [file join $cases negative.out]]
} -match glob -result {*not positive*}

test repeated-row {a table that gives a device twice is refused} -body {
    param_check::table [file join $root tests cases input params_repeated ff_85.csv] nmos 2
} -returnCodes error -match glob -result {*ff_85.csv has more than one nmos row at L = 2 um}

# ----------------------------------------------------------------------------
# Bad inputs to the whole check
# ----------------------------------------------------------------------------

set input [file join $root tests cases input]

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

test main-agree {the recorded tables agree with fresh ngspice points} -body {
    param_check::main [file join $input spec.json] [file join $input sizing.json] [file join $input params] \
        [makeDirectory param_check_agree]
} -match glob -output "corner *\ntt_27 *nmos *\ntt_27 *pmos *\nff_85 *nmos *\nff_85 *pmos *\nparameter tables agree with ngspice\n" -result 0

test main-disagree {an ff_85 NMOS table with I_o 20 percent high fails the check} -body {
    param_check::main [file join $input spec.json] [file join $input sizing.json] [file join $cases off] \
        [makeDirectory param_check_disagree]
} -match glob -output "*ff_85 nmos: parameter check mismatch: model * is 1.2* times ngspice *\n" -result 1

cleanupTests
