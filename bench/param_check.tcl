#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# param_check.tcl : fitted tables against fresh ngspice points
# ----------------------------------------------------------------------------

set pigtrim_home [file join [file dirname [file dirname [file normalize [info script]]]] pigtrim]
foreach part {model spec ngspice extract} {
    source [file join $pigtrim_home $part.tcl]
}

namespace eval param_check {
    variable corners   {tt_27 ff_85}
    variable tolerance 0.10
    # V_DS of the point, away from the V_DD/2 of the fit so that the sense
    # of lambda_DS matters
    variable vds       0.45
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# The row of one device and channel length in a CORNER.csv table
proc param_check::table {path device length} {
    foreach row [pigtrim::extract::read_table $path] {
        if {[dict get $row device] eq $device && [dict get $row l_um] == $length} {
            return [dict create n [dict get $row n] io [expr {[dict get $row io_ua] * 1e-6}] \
                vt0 [expr {[dict get $row vt0_mv] * 1e-3}] lambda [dict get $row lambda_ds] \
                op [expr {[dict get $row op_mv] * 1e-3}]]
        }
    }
    error "param check: $path has no $device row at L = [format %g $length] um"
}

proc param_check::simulated_current {log} {
    set text [pigtrim::spec::read_text $log]
    set found [regexp -all -inline -line {^drain_current = (\S+)$} $text]
    if {[llength $found] != 2} {
        error "param check: $log has no single 'drain_current = number' line"
    }
    return [pigtrim::spec::number [lindex $found 1] "drain_current in $log"]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc param_check::judge {model simulated} {
    variable tolerance
    if {$simulated <= 0.0} {
        return [list "simulated current $simulated A is not positive"]
    }
    set ratio [expr {$model / $simulated}]
    if {abs($ratio - 1.0) > $tolerance} {
        return [list [format "parameter check mismatch: model %.4g A is %.3f times ngspice %.4g A" \
            $model $ratio $simulated]]
    }
    return {}
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc param_check::deck {corner device table vds} {
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    return [join [list \
        "* $device point at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vg g 0 [expr {$sign * [dict get $table op]}]" \
        "vd d 0 [expr {$sign * $vds}]" \
        "xm d g 0 0 sg13_lv_$device w=[dict get $table width]u l=[dict get $table length]u ng=1 m=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let drain_current = abs(i(vd))" \
        "print drain_current" \
        ".endc" \
        ".end"] \n]
}

# Every input is read before the first run folder is made
proc param_check::main {spec_path sizing_path params work {workers 0}} {
    variable corners
    variable vds
    set spec [pigtrim::spec::load $spec_path]
    set sizing [pigtrim::spec::sizing $sizing_path]
    set points {}
    foreach name $corners {
        set corner [pigtrim::spec::corner $spec $name]
        foreach device {nmos pmos} {
            set length [dict get $sizing unit ${device}_l]
            set table [table [file join $params $name.csv] $device $length]
            dict set table width [dict get $sizing unit ${device}_w]
            dict set table length $length
            lappend points [list $corner $device $table [file join $work $name $device]]
        }
    }
    foreach point $points {
        lassign $point corner device table folder
        pigtrim::ngspice::prepare $folder [deck $corner $device $table $vds]
    }
    pigtrim::ngspice::run_all [lmap point $points {lindex $point 3}] $workers

    set faults {}
    puts [format "%-8s %-6s %-9s %-9s %-12s %-12s %s" corner device {V_GS mV} {V_DS mV} {model A} {ngspice A} ratio]
    foreach point $points {
        lassign $point corner device table folder
        set vt [pigtrim::model::thermal_voltage [dict get $corner temp]]
        set model [pigtrim::model::current $table [dict get $table op] $vds $vt]
        set simulated [simulated_current [file join $folder run.log]]
        puts [format "%-8s %-6s %-9.1f %-9.1f %-12.4g %-12.4g %.3f" [dict get $corner name] $device \
            [expr {1e3 * [dict get $table op]}] [expr {1e3 * $vds}] $model $simulated [expr {$model / $simulated}]]
        foreach fault [judge $model $simulated] {
            lappend faults "[dict get $corner name] $device: $fault"
        }
    }
    foreach fault $faults {
        puts $fault
    }
    if {[llength $faults]} {
        return 1
    }
    puts "parameter tables agree with ngspice"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: param_check.tcl ?-jobs N? SPEC_JSON SIZING_JSON PARAMS_DIR WORK_DIR"
    if {[llength $::argv] < 4} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        set options [pigtrim::spec::options param_check.tcl [lrange $::argv 0 end-4] {-jobs 0}]
        set jobs [dict get $options -jobs]
        if {$jobs ne "0"} {
            set jobs [pigtrim::spec::count $jobs "-jobs"]
        }
        param_check::main {*}[lrange $::argv end-3 end] $jobs
    } status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
