# ----------------------------------------------------------------------------
# solve.test : pigtrim solve against a stored result
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases solve]
source [file join $root pigtrim pigtrim.tcl]

# The stored paper-form result was written once by pigtrim solve at commit
# 4ecded4 from the ss_m20 table of the cross-check case, and the shift-form
# result at commit 1768598 from the shift table that pigtrim extract wrote
# for the same corner. Each curve keeps every tenth row and every row from
# 175 mV to 190 mV, where the lobes lie.
set expected [file join $cases expected]
set tolerance 1e-9

proc close_enough {found stored} {
    global tolerance
    expr {abs($found - $stored) <= $tolerance * max(abs($found), abs($stored)) + 1e-15}
}

proc curve_rows {path} {
    lrange [split [string trim [pigtrim::spec::read_text $path]] \n] 1 end
}

set out [makeDirectory solve_stored]

proc run_solve {} {
    global cases out
    pigtrim::main [list solve -spec [file join $cases spec.json] -sizing [file join $cases sizing.json] \
        -params [file join $cases params] -out $out]
}

test stored-run {pigtrim solve runs on the stored tables} -body {
    run_solve
} -output [join [list \
    "ss_m20 paper   V_S  182.82 mV  min A_V  -109.56 at  182.20 mV  A'_V    -82383 at  180.79 mV,     82385 at  183.61 mV" \
    "ss_m20 shift   V_S  182.88 mV  min A_V  -109.52 at  181.30 mV  A'_V   -127351 at  180.70 mV,    118693 at  183.87 mV" \
    ""] \n] -result {}

foreach form {{} .shift} {
    set name ss_m20$form

    test stored-curve-length$form {the curve holds every 0.1 mV step from 0 V to 0.5 V} -body {
        llength [curve_rows [file join $out $name.csv]]
    } -result 5001

    test stored-curve-header$form {the curve has its stored header} -body {
        string equal [lindex [split [pigtrim::spec::read_text [file join $out $name.csv]] \n] 0] \
            [lindex [split [pigtrim::spec::read_text [file join $expected $name.csv]] \n] 0]
    } -result 1

    test stored-curve$form {every stored row of the curve is met within 1e-9} -body {
        set fresh [curve_rows [file join $out $name.csv]]
        set misses {}
        foreach line [curve_rows [file join $expected $name.csv]] {
            set stored [split $line ,]
            set index [expr {int(round([lindex $stored 0] / 1e-4))}]
            set found [split [lindex $fresh $index] ,]
            if {[llength $found] != 6} {
                lappend misses "row $index is missing"
                continue
            }
            foreach value $found reference $stored column {vb vin vout av avp k} {
                if {![close_enough $value $reference]} {
                    lappend misses "$column at V_B $reference: $value against $reference"
                }
            }
        }
        lrange $misses 0 4
    } -result {}

    test stored-summary$form {the summary meets the stored one within 1e-9} -body {
        set found [pigtrim::spec::read_json [file join $out $name.json]]
        set stored [pigtrim::spec::read_json [file join $expected $name.json]]
        set misses {}
        if {[lsort [dict keys $found]] ne [lsort [dict keys $stored]]} {
            lappend misses "keys [dict keys $found]"
        }
        foreach path {vdd temp_c offset_v vs_v {nmos n} {nmos io} {nmos vt0} {nmos lambda}
                      {pmos n} {pmos io} {pmos vt0} {pmos lambda} {avmin at_v} {avmin value}
                      {avp_min at_v} {avp_min value} {avp_max at_v} {avp_max value}} {
            if {![dict exists $found {*}$path] || ![close_enough [dict get $found {*}$path] [dict get $stored {*}$path]]} {
                lappend misses $path
            }
        }
        list [dict get $found name] $misses
    } -result {ss_m20 {}}
}

test stored-shift-knots {the shift-form summary carries the knots of the table} -body {
    set found [pigtrim::spec::read_json [file join $out ss_m20.shift.json]]
    list [llength [dict get $found nmos vds_v]] [lindex [dict get $found nmos vds_v] 0] \
        [lindex [dict get $found pmos vds_v] end] [llength [dict get $found pmos shift_v]]
} -result {49 0.02 0.5 49}

# Moving one figure by twice the tolerance must be seen
test stored-tolerance {a figure 2e-9 off its stored value is a miss, 0.5e-9 off is not} -body {
    set stored [dict get [pigtrim::spec::read_json [file join $expected ss_m20.json]] avp_max value]
    list [close_enough [expr {$stored * (1.0 + 2e-9)}] $stored] [close_enough [expr {$stored * (1.0 - 2e-9)}] $stored] \
        [close_enough [expr {$stored * (1.0 + 0.5e-9)}] $stored] [close_enough [expr {$stored * (1.0 - 0.5e-9)}] $stored]
} -result {0 0 1 1}

cleanupTests
