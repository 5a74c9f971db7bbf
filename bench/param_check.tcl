#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# param_check.tcl : fitted tables against fresh ngspice points
# ----------------------------------------------------------------------------

set pigtrim_home [file join [file dirname [file dirname [file normalize [info script]]]] pigtrim]
foreach part {model spec ngspice well extract} {
    source [file join $pigtrim_home $part.tcl]
}
source [file join [file dirname $pigtrim_home] bench gate_offset.tcl]

namespace eval param_check {
    variable corners         {tt_27 ff_85}
    variable tolerance       0.10
    # V_DS of the point, away from the V_DD/2 of the fit so that the sense
    # of lambda_DS matters
    variable vds             0.45
    variable shift_corner    ff_85
    variable shift_tolerance 0.03
    # Off-knot points of the shift table, one where it is steep and one near
    # V_DD, so that a table read backwards moves both
    variable shift_vds       {0.045 0.455}
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# The row of one device, width and channel length in a CORNER.csv table
proc param_check::table {path device length {width {}}} {
    set row [pigtrim::extract::table_row [pigtrim::extract::read_table $path] $device $length $width $path]
    return [dict create n [dict get $row n] io [expr {[dict get $row io_ua] * 1e-6}] \
        vt0 [expr {[dict get $row vt0_mv] * 1e-3}] lambda [dict get $row lambda_ds] \
        op [expr {[dict get $row op_mv] * 1e-3}]]
}

# Splines of the shift and of V_GS at the operating current, for one device,
# width and channel length of a CORNER.shift.csv table
proc param_check::shift_table {path device length {width {}}} {
    set rows [pigtrim::extract::read_shift $path]
    lassign [pigtrim::extract::shift_knots $rows $device $length $width $path] knots shifts
    set voltages {}
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row l_um] == $length
            && ($width eq {} || [dict get $row w_um] == $width)} {
            lappend voltages [expr {1e-3 * [dict get $row vgs_mv]}]
        }
    }
    return [dict create shift [spline $knots $shifts] vgs [spline $knots $voltages]]
}

# The current of a whole run. A log that holds a failed run or does not end
# in a newline gives no current.
proc param_check::simulated_current {log} {
    set lines [gate_offset::log_lines $log]
    if {[lindex $lines end] ne {}} {
        error "param check: $log does not end in a newline, so the run was cut short"
    }
    set found [lsearch -all -inline -regexp $lines {^drain_current = \S+$}]
    if {[llength $found] != 1} {
        error "param check: $log has no single 'drain_current = number' line"
    }
    return [pigtrim::spec::number [lindex [split [lindex $found 0] =] 1] "drain_current in $log"]
}

# ----------------------------------------------------------------------------
# Shift table
# ----------------------------------------------------------------------------

# Natural cubic spline through the knots, by the tridiagonal system of its
# second derivatives, which are zero at both ends
proc param_check::spline {knots values} {
    set count [llength $knots]
    if {$count < 3 || [llength $values] != $count} {
        error "param check: a spline needs at least three knots with a value each"
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set step [expr {[lindex $knots [expr {$i + 1}]] - [lindex $knots $i]}]
        if {$step <= 0.0} {
            error "param check: the knots of the shift table do not ascend"
        }
        lappend steps $step
    }

    # Forward sweep of the Thomas algorithm over the inner knots
    set diagonal {}
    set right {}
    for {set i 1} {$i < $count - 1} {incr i} {
        set below [lindex $steps [expr {$i - 1}]]
        set above [lindex $steps $i]
        set d [expr {2.0 * ($below + $above)}]
        set r [expr {6.0 * (([lindex $values [expr {$i + 1}]] - [lindex $values $i]) / $above
            - ([lindex $values $i] - [lindex $values [expr {$i - 1}]]) / $below)}]
        if {$i > 1} {
            set factor [expr {$below / [lindex $diagonal end]}]
            set d [expr {$d - $factor * $below}]
            set r [expr {$r - $factor * [lindex $right end]}]
        }
        lappend diagonal $d
        lappend right $r
    }

    # Back substitution
    set inner [lrepeat [llength $diagonal] 0.0]
    for {set i [expr {[llength $diagonal] - 1}]} {$i >= 0} {incr i -1} {
        set next [expr {$i + 1 < [llength $diagonal] ? [lindex $inner [expr {$i + 1}]] : 0.0}]
        lset inner $i [expr {([lindex $right $i] - [lindex $steps [expr {$i + 1}]] * $next) / [lindex $diagonal $i]}]
    }
    return [dict create knots $knots values $values second [list 0.0 {*}$inner 0.0]]
}

# The spline inside the knots and a straight line of its end slope beyond
proc param_check::spline_at {spline x} {
    set knots [dict get $spline knots]
    set values [dict get $spline values]
    set second [dict get $spline second]
    set last [expr {[llength $knots] - 1}]
    if {$x < [lindex $knots 0]} {
        set h [expr {[lindex $knots 1] - [lindex $knots 0]}]
        set slope [expr {([lindex $values 1] - [lindex $values 0]) / $h - $h * [lindex $second 1] / 6.0}]
        return [expr {[lindex $values 0] + $slope * ($x - [lindex $knots 0])}]
    }
    if {$x > [lindex $knots $last]} {
        set h [expr {[lindex $knots $last] - [lindex $knots $last-1]}]
        set slope [expr {([lindex $values $last] - [lindex $values $last-1]) / $h + $h * [lindex $second $last-1] / 6.0}]
        return [expr {[lindex $values $last] + $slope * ($x - [lindex $knots $last])}]
    }
    set i 0
    while {$i < $last - 1 && $x > [lindex $knots $i+1]} {
        incr i
    }
    set x0 [lindex $knots $i]
    set x1 [lindex $knots $i+1]
    set h [expr {$x1 - $x0}]
    set m0 [lindex $second $i]
    set m1 [lindex $second $i+1]
    set y0 [lindex $values $i]
    set y1 [lindex $values $i+1]
    return [expr {$m0 * ($x1 - $x)**3 / (6.0 * $h) + $m1 * ($x - $x0)**3 / (6.0 * $h)
        + ($y0 / $h - $m0 * $h / 6.0) * ($x1 - $x) + ($y1 / $h - $m1 * $h / 6.0) * ($x - $x0)}]
}

# Drain current of equation 6 with the tabulated shift in place of lambda_DS V_DS
proc param_check::shift_current {table spline vgs vds vt} {
    dict with table {
        set shift [spline_at $spline $vds]
        return [expr {$io * exp(($vgs - $vt0 + $shift) / ($n * $vt)) * (1.0 - exp(-$vds / $vt))}]
    }
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc param_check::judge {model simulated {limit {}}} {
    variable tolerance
    if {$limit eq {}} {
        set limit $tolerance
    }
    if {$simulated <= 0.0} {
        return [list "simulated current $simulated A is not positive"]
    }
    set ratio [expr {$model / $simulated}]
    if {abs($ratio - 1.0) > $limit} {
        return [list [format "parameter check mismatch: model %.4g A is %.3f times ngspice %.4g A" \
            $model $ratio $simulated]]
    }
    return {}
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# The PMOS well sits at bulk, vnw less vdet, as in the extraction
proc param_check::deck {corner device table vgs vds {bulk 0.0}} {
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    return [join [list \
        "* $device point at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vg g 0 [expr {$sign * $vgs}]" \
        "vd d 0 [expr {$sign * $vds}]" \
        {*}[pigtrim::extract::device_lines $device [dict get $table width] [dict get $table length] $bulk] \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let drain_current = abs(i(vd))" \
        "print drain_current" \
        ".endc" \
        ".end"] \n]
}

# Model current of a point, from Table I alone or with the shift table
proc param_check::model_current {point} {
    set vt [pigtrim::model::thermal_voltage [dict get $point corner temp]]
    set table [dict get $point table]
    set vgs [dict get $point vgs]
    set vds [dict get $point vds]
    if {[dict get $point kind] eq "shift"} {
        return [shift_current $table [dict get $point shift shift] $vgs $vds $vt]
    }
    return [pigtrim::model::current $table $vgs $vds $vt]
}

# Table I at the operating point of each device, and the shift table at
# V_GS of its own operating current. Every input is read before the first
# run folder is made.
proc param_check::main {spec_path sizing_path params work {workers 0} {well vdet}} {
    variable corners
    variable vds
    variable tolerance
    variable shift_corner
    variable shift_tolerance
    variable shift_vds
    set spec [pigtrim::spec::load $spec_path]
    set sizing [pigtrim::spec::sizing $sizing_path]
    set points {}
    set names $corners
    if {$shift_corner ni $names} {
        lappend names $shift_corner
    }
    foreach name $names {
        set corner [pigtrim::spec::corner $spec $name]
        foreach device {nmos pmos} {
            set length [dict get $sizing unit ${device}_l]
            set width [dict get $sizing unit ${device}_w]
            set table [table [file join $params $name.csv] $device $length $width]
            dict set table width $width
            dict set table length $length
            set point [dict create corner $corner device $device table $table]
            if {$name in $corners} {
                lappend points [dict merge $point [dict create kind table vgs [dict get $table op] vds $vds \
                    limit $tolerance folder [file join $work $name $device]]]
            }
            if {$name eq $shift_corner} {
                set shift [shift_table [file join $params $name.shift.csv] $device $length $width]
                foreach voltage $shift_vds {
                    set knot [format %g [expr {1e3 * $voltage}]]
                    lappend points [dict merge $point [dict create kind shift shift $shift \
                        vgs [spline_at [dict get $shift vgs] $voltage] vds $voltage limit $shift_tolerance \
                        folder [file join $work $name ${device}_shift_$knot]]]
                }
            }
        }
    }
    set wells [pigtrim::well::table $well $spec]
    foreach point $points {
        set corner [dict get $point corner]
        dict set point bulk [expr {[pigtrim::well::voltage $wells [dict get $corner name]] - [dict get $corner params vdet]}]
        pigtrim::ngspice::prepare [dict get $point folder] [deck [dict get $point corner] [dict get $point device] \
            [dict get $point table] [dict get $point vgs] [dict get $point vds] [dict get $point bulk]]
    }
    pigtrim::ngspice::run_all [lmap point $points {dict get $point folder}] $workers

    set faults {}
    puts [format "%-8s %-6s %-6s %-9s %-9s %-12s %-12s %s" corner device table {V_GS mV} {V_DS mV} {model A} {ngspice A} ratio]
    foreach point $points {
        set model [model_current $point]
        set simulated [simulated_current [file join [dict get $point folder] run.log]]
        set name [dict get $point corner name]
        set device [dict get $point device]
        set voltage [expr {1e3 * [dict get $point vds]}]
        set shifted [expr {[dict get $point kind] eq "shift"}]
        puts [format "%-8s %-6s %-6s %-9.1f %-9.1f %-12.4g %-12.4g %.3f" $name $device \
            [expr {$shifted ? "shift" : "I"}] [expr {1e3 * [dict get $point vgs]}] $voltage \
            $model $simulated [expr {$model / $simulated}]]
        foreach fault [judge $model $simulated [dict get $point limit]] {
            if {$shifted} {
                lappend faults [format "%s %s shift table at %g mV: %s" $name $device $voltage $fault]
            } else {
                lappend faults "$name $device: $fault"
            }
        }
    }
    foreach fault $faults {
        puts $fault
    }
    if {[llength $faults]} {
        return 1
    }
    puts "parameter and shift tables agree with ngspice"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: param_check.tcl ?-jobs N? ?-well WELL_CSV|vdet? SPEC_JSON SIZING_JSON PARAMS_DIR WORK_DIR"
    if {[llength $::argv] < 4} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        set options [pigtrim::spec::options param_check.tcl [lrange $::argv 0 end-4] {-jobs 0 -well sizing/well.csv}]
        set jobs [dict get $options -jobs]
        if {$jobs ne "0"} {
            set jobs [pigtrim::spec::count $jobs "-jobs"]
        }
        param_check::main {*}[lrange $::argv end-3 end] $jobs [dict get $options -well]
    } status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
