#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# grid_study.tcl : predictions against single inverters over the grid
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project bench predict.tcl]

namespace eval grid_study {
    variable corners {tt_27 ss_m20 ff_85}
    variable steps   {wide_step 2e-5 fine_step 1e-5}

    # form, core form, spline kind
    variable forms {
        shift     shift  natural
        monotone  shift  monotone
        paper     paper  natural
    }
    variable figures {vs_mv avmin_vv avp_min avp_max avp_min_change_pct avp_max_change_pct}
    variable header  {corner l_um form predicted_vs_mv predicted_avmin_vv predicted_avp_min predicted_avp_max
                      simulated_vs_mv simulated_avmin_vv simulated_avp_min simulated_avp_max
                      vs_error_mv avmin_error_pct avp_min_error_pct avp_max_error_pct}
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# One unit inverter stands in for envdet_core, with both gates on vb and out
# on det, so that the core bench runs on it alike. The bench's follower
# figures then mean nothing and are not read. Its steps are halved, because the longest
# channels give lobes too narrow for the core's 0.02 mV. The well keeps the
# bench's tie to vdet, because the inverters stand for the grid and not for
# one corner's well, so the tables must be extracted with every well at vdet.
proc grid_study::deck {corner width length {bench {}}} {
    global project
    variable steps
    if {$bench eq {}} {
        set bench [file join $project bench core.sp]
    }
    set found {}
    set lines [list \
        "* unit inverter W=$width L=$length at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".param vdet=[dict get $corner params vdet]" \
        ".subckt envdet_core vdd vdet vss rfin vb out pbias vnw" \
        "vgate gate vb 0" \
        "vpgate pgate vb 0" \
        "vout out det 0" \
        "xn det gate vss vss sg13_lv_nmos w=${width}u l=${length}u ng=1 m=1" \
        "xp det pgate vdet vnw sg13_lv_pmos w=${width}u l=${length}u ng=1 m=1" \
        ".ends"]
    set ties 0
    foreach line [lrange [split [pigtrim::spec::read_text $bench] \n] 1 end] {
        if {[regexp -nocase {^\s*vnw\s+vnw\s+vdet\s+0\s*$} $line]} {
            incr ties
        }
        foreach {name value} $steps {
            if {[regexp "^set ${name} = " $line]} {
                set line "set $name = $value"
                dict incr found $name
            }
        }
        lappend lines $line
    }
    foreach {name value} $steps {
        if {![dict exists $found $name] || [dict get $found $name] != 1} {
            error "grid study: $bench has no single line 'set $name = ...'"
        }
    }
    if {$ties != 1} {
        error "grid study: $bench holds $ties lines 'vnw vnw vdet 0', not one"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Rows of the study, one for each form at one corner and length. The A'_V
# extremes of the sweep must have converged, or the row would judge noise.
proc grid_study::rows {corner length nmos pmos simulated} {
    variable forms
    foreach key {avp_min_change_pct avp_max_change_pct} {
        if {[dict get $simulated $key] > 1.0} {
            error [format "grid study: %s at %s, L = %g um is %.3g %%, so the sweep has not converged" \
                $key [dict get $corner name] $length [dict get $simulated $key]]
        }
    }
    set vdd [dict get $corner params vdet]
    set vt [pigtrim::model::thermal_voltage [dict get $corner temp]]
    set rows {}
    foreach {form core kind} $forms {
        set nmos_form [dict replace $nmos shift [dict get $nmos $kind]]
        set pmos_form [dict replace $pmos shift [dict get $pmos $kind]]
        set predicted [predict::predicted [pigtrim::core::solve $nmos_form $pmos_form $vdd $vt 0.0 1e-4 $core]]
        set errors [predict::errors $predicted $simulated]
        lappend rows [list [dict get $corner name] $length $form \
            {*}[lmap key {vs_mv avmin_vv avp_min avp_max} {dict get $predicted $key}] \
            {*}[lmap key {vs_mv avmin_vv avp_min avp_max} {dict get $simulated $key}] \
            {*}[lmap key {vs_error_mv avmin_error_pct avp_min_error_pct avp_max_error_pct} {dict get $errors $key}]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc grid_study::main {arguments} {
    global project
    variable corners
    variable figures
    variable header
    set options [pigtrim::spec::options grid_study.tcl $arguments [dict create \
        -spec [file join $project build spec.json] -sizing [file join $project build sizing.json] \
        -grid [file join $project sizing grid.json] -params [file join $project build study params] \
        -work [file join $project build study grid] -out [file join $project build study grid.csv] -jobs cores]]
    set jobs [dict get $options -jobs]
    if {$jobs eq "cores"} {
        set jobs [pigtrim::ngspice::cores]
    } else {
        set jobs [pigtrim::spec::count $jobs -jobs]
    }
    set spec [pigtrim::spec::load [dict get $options -spec]]
    set sizing [pigtrim::spec::sizing [dict get $options -sizing]]
    set lengths [dict get [pigtrim::spec::grid [dict get $options -grid]] lengths]
    set width [dict get $sizing unit nmos_w]
    if {[dict get $sizing unit pmos_w] != $width} {
        error "grid study: the unit NMOS and PMOS widths differ, and the tables hold one width"
    }

    # devices first, so that a bad table stops the study before any run
    set cases {}
    foreach name $corners {
        set corner [pigtrim::spec::corner $spec $name]
        set params [dict get $options -params]
        set table [pigtrim::extract::read_table [file join $params $name.csv]]
        set shift [pigtrim::extract::read_shift [file join $params $name.shift.csv]]
        foreach length $lengths {
            set devices {}
            foreach device {nmos pmos} {
                set model [pigtrim::core::device $table $device $length]
                foreach kind {natural monotone} {
                    dict set model $kind [dict get [pigtrim::core::with_shift $model $shift $device $length $kind] shift]
                }
                lappend devices $model
            }
            set folder [file join [dict get $options -work] ${name}_l[format %g $length]]
            lappend cases [list $corner $length {*}$devices $folder]
        }
    }

    foreach case $cases {
        lassign $case corner length nmos pmos folder
        file delete -force $folder
        pigtrim::ngspice::prepare $folder [deck $corner $width $length]
    }
    pigtrim::ngspice::run_all [lmap case $cases {lindex $case end}] $jobs

    set lines [list [join $header ,]]
    foreach case $cases {
        lassign $case corner length nmos pmos folder
        set simulated [gate_offset::figures [file join $folder run.log] $figures]
        foreach row [rows $corner $length $nmos $pmos $simulated] {
            lappend lines [join [lmap value $row {
                expr {[string is double -strict $value] ? [format %.6g $value] : $value}
            }] ,]
        }
    }
    file mkdir [file dirname [dict get $options -out]]
    pigtrim::extract::write_lines [dict get $options -out] $lines
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {grid_study::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
