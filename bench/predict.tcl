#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# predict.tcl : Pigtrim's predictions against the extracted core
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {model spec ngspice well extract core} {
    source [file join $project pigtrim $part.tcl]
}
source [file join $project bench gate_offset.tcl]
source [file join $project bench core.tcl]

namespace eval predict {
    variable figures {vs_mv avmin_vv avp_min avp_max}
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# The deck is the core bench itself, with the well at the same voltage, so
# both benches measure alike.
proc predict::deck {bench header netlist {well {}}} {
    return [core_bench::deck $bench $header $netlist $well "* predict: core bench on the extracted envdet_core"]
}

proc predict::simulated {log} {
    variable figures
    return [gate_offset::figures $log $figures]
}

# The hand deck of gate_offset.tcl with the gates and vb at the V_S that the
# bench simulated. Returns the gate current, R_B and the offset that the
# current leaves across R_B.
proc predict::hand {corner sizing netlist simulated folder well} {
    set hand [gate_offset::simulate $corner $sizing $netlist \
        [expr {1e-3 * [dict get $simulated vs_mv]}] $folder $well]
    dict set hand offset_mv [gate_offset::hand_mv [dict get $hand leak_pa] [dict get $hand rb_mohm]]
    return $hand
}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

# The equal-lobe share is the least error that any prediction with equal and
# opposite A'_V extremes can reach against the simulated pair.
proc predict::errors {predicted simulated} {
    foreach key {avmin_vv avp_min avp_max} {
        if {[dict get $simulated $key] == 0.0} {
            error "predict: simulated $key is zero"
        }
        dict set result ${key}_error_pct [expr {100.0 * abs([dict get $predicted $key] - [dict get $simulated $key])
            / abs([dict get $simulated $key])}]
    }
    set low [expr {abs([dict get $simulated avp_min])}]
    set high [expr {abs([dict get $simulated avp_max])}]
    return [dict create \
        vs_error_mv        [expr {abs([dict get $predicted vs_mv] - [dict get $simulated vs_mv])}] \
        avmin_error_pct    [dict get $result avmin_vv_error_pct] \
        avp_min_error_pct  [dict get $result avp_min_error_pct] \
        avp_max_error_pct  [dict get $result avp_max_error_pct] \
        lobe_asymmetry_pct [expr {100.0 * abs($high - $low) / ($high + $low)}]]
}

proc predict::predicted {result} {
    return [dict create \
        vs_mv    [expr {1e3 * [dict get $result vs]}] \
        avmin_vv [lindex [dict get $result avmin] 1] \
        avp_min  [lindex [dict get $result avp_min] 1] \
        avp_max  [lindex [dict get $result avp_max] 1]]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc predict::main {arguments} {
    global project
    if {[llength $arguments]} {
        error "predict: unexpected argument '[join $arguments]' (the bench takes its settings from signoff)"
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "predict: $name is not set (the bench runs under signoff)"
        }
    }
    set corner_name $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
    set spec [pigtrim::spec::load [file join $project build spec.json]]
    set corner [pigtrim::spec::corner $spec $corner_name]
    set sizing [gate_offset::read_sizing [file join $project build sizing.json]]
    set well [pigtrim::well::voltage [pigtrim::well::read $core_bench::wells $spec] $corner_name]

    # Simulated figures on signoff's header and netlist. The kit's .spiceinit
    # in the run folder lets the bench run outside signoff, and under signoff
    # it is read in place of signoff's own, so ngspice prints six digits.
    set run [file join $folder predict]
    file delete -force $run
    pigtrim::ngspice::prepare $run [deck [file join $project bench core.sp] $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST) $well]
    pigtrim::ngspice::run_all [list $run] 1
    set simulated [simulated [file join $run run.log]]

    # predicted figures with the gate offset of R_B
    set hand [hand $corner $sizing [file join $project build xschem envdet_core.spice] $simulated \
        [file join $folder hand] $well]
    set offset_mv [dict get $hand offset_mv]
    lassign [pigtrim::core::devices [file join $project build params] $corner_name $sizing] nmos pmos
    set vdd [dict get $corner params vdet]
    set vt [pigtrim::model::thermal_voltage [dict get $corner temp]]
    set offset [expr {1e-3 * $offset_mv}]
    set predicted [predicted [pigtrim::core::solve $nmos $pmos $vdd $vt $offset 1e-4 shift]]
    set paper [predicted [pigtrim::core::solve $nmos $pmos $vdd $vt $offset]]

    # The rows judge the shift form. The paper's form is printed beside it.
    foreach key [dict keys $predicted] {
        puts [format "predicted_%s = %.6g" $key [dict get $predicted $key]]
        puts [format "paper_%s = %.6g" $key [dict get $paper $key]]
        puts [format "simulated_%s = %.6g" $key [dict get $simulated $key]]
    }
    puts [format "offset_mv = %.6g" $offset_mv]
    dict for {key value} [errors $predicted $simulated] {
        puts [format "%s = %.6g" $key $value]
    }
    dict for {key value} [errors $paper $simulated] {
        if {$key ne "lobe_asymmetry_pct"} {
            puts [format "paper_%s = %.6g" $key $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {predict::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
