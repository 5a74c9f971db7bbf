# ----------------------------------------------------------------------------
# core.tcl : equation core of the inverter detector
# ----------------------------------------------------------------------------

namespace eval pigtrim::core {
    variable tolerance  1e-9
    variable iterations 50
    variable converged  1e-6
}

# ----------------------------------------------------------------------------
# Voltage transfer characteristic, equation 12
# ----------------------------------------------------------------------------

# Constants of equations 11 and 13 for one pair of tables
proc pigtrim::core::constants {nmos pmos vdd vt} {
    set nn [dict get $nmos n]
    set np [dict get $pmos n]
    set log_iso [expr {log([dict get $nmos io] / [dict get $pmos io]) - $vdd / ($np * $vt)
        - ([dict get $nmos vt0] / ($nn * $vt) - [dict get $pmos vt0] / ($np * $vt))
        - [dict get $pmos lambda] * $vdd / ($np * $vt)}]
    return [dict create vdd $vdd vt $vt log_iso $log_iso \
        neff [expr {1.0 / (1.0 / $nn + 1.0 / $np)}] \
        dibl [expr {[dict get $nmos lambda] / $nn + [dict get $pmos lambda] / $np}] \
        n [expr {0.5 * ($nn + $np)}] \
        lambda [expr {0.5 * ([dict get $nmos lambda] + [dict get $pmos lambda])}]]
}

# The logarithm of equation 12, right side less left side. It falls
# monotonically in V_OUT over (0, V_DD).
proc pigtrim::core::residual {constants vin vout} {
    dict with constants {
        return [expr {log(1.0 - exp(-($vdd - $vout) / $vt)) - log(1.0 - exp(-$vout / $vt))
            - $dibl * $vout / $vt - $log_iso - $vin / ($neff * $vt)}]
    }
}

proc pigtrim::core::slope {constants vout} {
    lassign [rail_ratios $constants $vout] upper lower
    dict with constants {
        return [expr {-($upper + $lower + $dibl) / $vt}]
    }
}

# Newton iteration from a starting guess, with bisection whenever a step
# leaves the bracket. A point that does not settle is an error, never a value.
proc pigtrim::core::output {constants vin guess} {
    variable tolerance
    variable iterations
    variable converged
    set vdd [dict get $constants vdd]
    set low [expr {$vdd * 1e-12}]
    set high [expr {$vdd * (1.0 - 1e-12)}]
    set vout [expr {min(max($guess, $low), $high)}]
    for {set step 1} {$step <= $iterations} {incr step} {
        set value [residual $constants $vin $vout]
        if {$value > 0.0} {
            set low $vout
        } else {
            set high $vout
        }
        set next [expr {$vout - $value / [slope $constants $vout]}]
        if {$next <= $low || $next >= $high} {
            set next [expr {0.5 * ($low + $high)}]
        }
        set change [expr {abs($next - $vout)}]
        set vout $next
        if {$change < $tolerance} {
            return $vout
        }
    }
    if {$change < $converged} {
        return $vout
    }
    error [format "pigtrim: V_OUT did not converge to 1 uV at V_IN = %.4f V after %d iterations" $vin $iterations]
}

# ----------------------------------------------------------------------------
# Gain and curvature, equations 14 and 17 to 20
# ----------------------------------------------------------------------------

# x/(1 - x) and y/(1 - y) of equations 14 and 17, with x = exp(-(V_DD -
# V_OUT)/V_T) at the upper rail and y = exp(-V_OUT/V_T) at the lower
proc pigtrim::core::rail_ratios {constants vout} {
    dict with constants {
        set x [expr {exp(-($vdd - $vout) / $vt)}]
        set y [expr {exp(-$vout / $vt)}]
    }
    return [list [expr {$x / (1.0 - $x)}] [expr {$y / (1.0 - $y)}]]
}

proc pigtrim::core::gain {constants vout} {
    lassign [rail_ratios $constants $vout] upper lower
    dict with constants {
        return [expr {-1.0 / ($lambda + 0.5 * $n * $upper + 0.5 * $n * $lower)}]
    }
}

proc pigtrim::core::alpha {constants vout} {
    lassign [rail_ratios $constants $vout] upper lower
    return [expr {$upper * (1.0 + $upper)}]
}

proc pigtrim::core::beta {constants vout} {
    lassign [rail_ratios $constants $vout] upper lower
    return [expr {$lower * (1.0 + $lower)}]
}

proc pigtrim::core::curvature {constants vout} {
    set av [gain $constants $vout]
    set alpha [alpha $constants $vout]
    set beta [beta $constants $vout]
    dict with constants {
        return [expr {$av ** 3 / $vt * 0.5 * $n * ($alpha - $beta)}]
    }
}

# ----------------------------------------------------------------------------
# Sweep and figures
# ----------------------------------------------------------------------------

# Vertex of the parabola through three equally spaced points
proc pigtrim::core::vertex {x step y0 y1 y2} {
    set bend [expr {$y0 - 2.0 * $y1 + $y2}]
    if {$bend == 0.0} {
        return [list $x $y1]
    }
    set shift [expr {0.5 * ($y0 - $y2) / $bend}]
    return [list [expr {$x + $shift * $step}] [expr {$y1 - 0.25 * ($y0 - $y2) * $shift}]]
}

proc pigtrim::core::extreme {curve column sense step} {
    set best 0
    for {set i 1} {$i < [llength $curve]} {incr i} {
        set value [lindex $curve $i $column]
        if {$sense * $value > $sense * [lindex $curve $best $column]} {
            set best $i
        }
    }
    if {$best == 0 || $best == [llength $curve] - 1} {
        return [list [lindex $curve $best 0] [lindex $curve $best $column]]
    }
    return [vertex [lindex $curve $best 0] $step [lindex $curve [expr {$best - 1}] $column] \
        [lindex $curve $best $column] [lindex $curve [expr {$best + 1}] $column]]
}

# The curve runs over the bias V_B from 0 to V_DD. The inverter input is
# V_B plus the offset that gate current leaves across R_B, and every figure
# is given against V_B. Rows: V_B, V_IN, V_OUT, A_V, A'_V, k.
proc pigtrim::core::solve {nmos pmos vdd vt {offset 0.0} {step 1e-4}} {
    set constants [constants $nmos $pmos $vdd $vt]
    set count [expr {int(round($vdd / $step))}]
    set curve {}
    set guess [expr {$vdd * (1.0 - 1e-6)}]
    for {set i 0} {$i <= $count} {incr i} {
        set vb [expr {$i * $step}]
        set vin [expr {$vb + $offset}]
        set vout [output $constants $vin $guess]
        set guess $vout
        set avp [curvature $constants $vout]
        lappend curve [list $vb $vin $vout [gain $constants $vout] $avp [expr {0.5 * $avp}]]
    }

    set vs {}
    for {set i 0} {$i < [llength $curve] - 1} {incr i} {
        lassign [lindex $curve $i] vb0 vin0 vout0
        lassign [lindex $curve [expr {$i + 1}]] vb1 vin1 vout1
        set d0 [expr {$vout0 - $vin0}]
        set d1 [expr {$vout1 - $vin1}]
        if {$d0 >= 0.0 && $d1 < 0.0} {
            set vs [expr {$vb0 + $d0 / ($d0 - $d1) * ($vb1 - $vb0)}]
            break
        }
    }
    if {$vs eq {}} {
        error "pigtrim: the curve never crosses V_OUT = V_IN"
    }
    return [dict create curve $curve vs $vs offset $offset \
        avmin [extreme $curve 3 -1 $step] \
        avp_min [extreme $curve 4 -1 $step] \
        avp_max [extreme $curve 4 1 $step]]
}

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------

# The model of one device from the rows of a CORNER.csv table, which must
# hold exactly one row of that device and length
proc pigtrim::core::device {rows device length} {
    set found {}
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row l_um] == $length} {
            lappend found $row
        }
    }
    if {![llength $found]} {
        error "pigtrim: no $device row at L = [format %g $length] um"
    }
    if {[llength $found] > 1} {
        error "pigtrim: more than one $device row at L = [format %g $length] um"
    }
    set row [lindex $found 0]
    return [dict create n [dict get $row n] io [expr {[dict get $row io_ua] * 1e-6}] \
        vt0 [expr {[dict get $row vt0_mv] * 1e-3}] lambda [dict get $row lambda_ds]]
}

proc pigtrim::core::write_curve {path result} {
    set lines [list "vb_v,vin_v,vout_v,av,avp,k"]
    foreach point [dict get $result curve] {
        lappend lines [join [lmap value $point {format %.10g $value}] ,]
    }
    pigtrim::extract::write_lines $path $lines
}

proc pigtrim::core::json_device {table} {
    return [format {{"n": %.10g, "io": %.10g, "vt0": %.10g, "lambda": %.10g}} \
        [dict get $table n] [dict get $table io] [dict get $table vt0] [dict get $table lambda]]
}

proc pigtrim::core::write_summary {path name nmos pmos vdd temp result} {
    set figures [lmap key {avmin avp_min avp_max} {
        lassign [dict get $result $key] at value
        format {"%s": {"at_v": %.10g, "value": %.10g}} $key $at $value
    }]
    set lines [list "\{" \
        [format {  "name": "%s",} $name] \
        [format {  "vdd": %.10g,} $vdd] \
        [format {  "temp_c": %.10g,} $temp] \
        [format {  "offset_v": %.10g,} [dict get $result offset]] \
        "  \"nmos\": [json_device $nmos]," \
        "  \"pmos\": [json_device $pmos]," \
        [format {  "vs_v": %.10g,} [dict get $result vs]] \
        "  [join $figures ",\n  "]" \
        "\}"]
    pigtrim::extract::write_lines $path $lines
}

proc pigtrim::core::summary_line {name result} {
    lassign [dict get $result avmin] avmin_at avmin
    lassign [dict get $result avp_min] avp_min_at avp_min
    lassign [dict get $result avp_max] avp_max_at avp_max
    return [format "%-8s V_S %7.2f mV  min A_V %8.2f at %7.2f mV  A'_V %9.0f at %7.2f mV, %9.0f at %7.2f mV" \
        $name [expr {1e3 * [dict get $result vs]}] $avmin [expr {1e3 * $avmin_at}] \
        $avp_min [expr {1e3 * $avp_min_at}] $avp_max [expr {1e3 * $avp_max_at}]]
}
