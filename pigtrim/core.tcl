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
    return [dict create form paper vdd $vdd vt $vt log_iso $log_iso \
        neff [expr {1.0 / (1.0 / $nn + 1.0 / $np)}] \
        dibl [expr {[dict get $nmos lambda] / $nn + [dict get $pmos lambda] / $np}] \
        n [expr {0.5 * ($nn + $np)}] \
        lambda [expr {0.5 * ([dict get $nmos lambda] + [dict get $pmos lambda])}]]
}

# The logarithm of equation 12, right side less left side. It falls
# monotonically in V_OUT over (0, V_DD).
proc pigtrim::core::residual {constants vin vout} {
    if {[dict get $constants form] eq "shift"} {
        return [shift_residual $constants $vin $vout]
    }
    dict with constants {
        return [expr {log(1.0 - exp(-($vdd - $vout) / $vt)) - log(1.0 - exp(-$vout / $vt))
            - $dibl * $vout / $vt - $log_iso - $vin / ($neff * $vt)}]
    }
}

proc pigtrim::core::slope {constants vout} {
    if {[dict get $constants form] eq "shift"} {
        return [lindex [shift_terms $constants $vout] 1]
    }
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
# Tabulated V_DS shift
# ----------------------------------------------------------------------------

# Natural cubic spline through the knots of a shift table, continued beyond
# the end knots by straight lines, so that the shift is smooth to its second
# derivative everywhere. Returns knots, values and second derivatives. The
# monotone kind is the piecewise cubic Hermite form with Fritsch and Butland
# slopes, kept for the interpolation study because its second derivative
# jumps at every knot.
proc pigtrim::core::spline {knots values {kind natural}} {
    set count [llength $knots]
    if {$count < 4 || $count != [llength $values]} {
        error "pigtrim: a shift table needs at least 4 knots with one value each, not $count knots and [llength $values] values"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $knots $i] <= [lindex $knots [expr {$i - 1}]]} {
            error "pigtrim: the knots of a shift table must rise, but [lindex $knots $i] V follows [lindex $knots [expr {$i - 1}]] V"
        }
    }

    switch -- $kind {
        natural {}
        monotone {
            return [dict create kind monotone knots $knots values $values slopes [hermite_slopes $knots $values]]
        }
        default {
            error "pigtrim: no spline kind '$kind' (natural or monotone)"
        }
    }

    # tridiagonal system of the inner second derivatives, Thomas algorithm
    set upper {0.0}
    set right {0.0}
    for {set i 1} {$i < $count - 1} {incr i} {
        set h0 [expr {[lindex $knots $i] - [lindex $knots [expr {$i - 1}]]}]
        set h1 [expr {[lindex $knots [expr {$i + 1}]] - [lindex $knots $i]}]
        set slope0 [expr {([lindex $values $i] - [lindex $values [expr {$i - 1}]]) / $h0}]
        set slope1 [expr {([lindex $values [expr {$i + 1}]] - [lindex $values $i]) / $h1}]
        set pivot [expr {2.0 * ($h0 + $h1) - $h0 * [lindex $upper end]}]
        lappend upper [expr {$h1 / $pivot}]
        lappend right [expr {(6.0 * ($slope1 - $slope0) - $h0 * [lindex $right end]) / $pivot}]
    }
    set curvatures [list 0.0]
    for {set i [expr {$count - 2}]} {$i >= 1} {incr i -1} {
        set curvatures [linsert $curvatures 0 [expr {[lindex $right $i] - [lindex $upper $i] * [lindex $curvatures 0]}]]
    }
    set curvatures [linsert $curvatures 0 0.0]
    return [dict create kind natural knots $knots values $values curvatures $curvatures]
}

# Knot slopes of the monotone cubic: the weighted harmonic mean of the two
# neighbouring chords inside, zero at a turning point, and a shape-keeping
# three-point estimate at each end
proc pigtrim::core::hermite_slopes {knots values} {
    set count [llength $knots]
    set widths {}
    set chords {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set width [expr {[lindex $knots [expr {$i + 1}]] - [lindex $knots $i]}]
        lappend widths $width
        lappend chords [expr {([lindex $values [expr {$i + 1}]] - [lindex $values $i]) / $width}]
    }
    set slopes [list [end_slope [lindex $widths 0] [lindex $widths 1] [lindex $chords 0] [lindex $chords 1]]]
    for {set i 1} {$i < $count - 1} {incr i} {
        set before [lindex $chords [expr {$i - 1}]]
        set after [lindex $chords $i]
        if {$before * $after <= 0.0} {
            lappend slopes 0.0
            continue
        }
        set weight_before [expr {2.0 * [lindex $widths $i] + [lindex $widths [expr {$i - 1}]]}]
        set weight_after [expr {[lindex $widths $i] + 2.0 * [lindex $widths [expr {$i - 1}]]}]
        lappend slopes [expr {($weight_before + $weight_after) / ($weight_before / $before + $weight_after / $after)}]
    }
    lappend slopes [end_slope [lindex $widths end] [lindex $widths end-1] [lindex $chords end] [lindex $chords end-1]]
    return $slopes
}

proc pigtrim::core::end_slope {width next_width chord next_chord} {
    set slope [expr {((2.0 * $width + $next_width) * $chord - $width * $next_chord) / ($width + $next_width)}]
    if {$slope * $chord <= 0.0} {
        return 0.0
    }
    if {$chord * $next_chord < 0.0 && abs($slope) > abs(3.0 * $chord)} {
        return [expr {3.0 * $chord}]
    }
    return $slope
}

# Value, slope and second derivative of the shift at one V_DS
proc pigtrim::core::shift_at {spline vds} {
    set knots [dict get $spline knots]
    set last [expr {[llength $knots] - 1}]
    if {$vds < [lindex $knots 0]} {
        lassign [shift_at $spline [lindex $knots 0]] value slope
        return [list [expr {$value + $slope * ($vds - [lindex $knots 0])}] $slope 0.0]
    }
    if {$vds > [lindex $knots $last]} {
        lassign [shift_at $spline [lindex $knots $last]] value slope
        return [list [expr {$value + $slope * ($vds - [lindex $knots $last])}] $slope 0.0]
    }

    # interval by bisection
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$vds < [lindex $knots $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set x0 [lindex $knots $low]
    set x1 [lindex $knots $high]
    set y0 [lindex [dict get $spline values] $low]
    set y1 [lindex [dict get $spline values] $high]
    if {[dict get $spline kind] eq "monotone"} {
        return [hermite_at $x0 $x1 $y0 $y1 [lindex [dict get $spline slopes] $low] \
            [lindex [dict get $spline slopes] $high] $vds]
    }
    set m0 [lindex [dict get $spline curvatures] $low]
    set m1 [lindex [dict get $spline curvatures] $high]
    set h [expr {$x1 - $x0}]
    set a [expr {($x1 - $vds) / $h}]
    set b [expr {($vds - $x0) / $h}]
    return [list \
        [expr {$a * $y0 + $b * $y1 + (($a ** 3 - $a) * $m0 + ($b ** 3 - $b) * $m1) * $h * $h / 6.0}] \
        [expr {($y1 - $y0) / $h - (3.0 * $a * $a - 1.0) / 6.0 * $h * $m0 + (3.0 * $b * $b - 1.0) / 6.0 * $h * $m1}] \
        [expr {$a * $m0 + $b * $m1}]]
}

proc pigtrim::core::hermite_at {x0 x1 y0 y1 d0 d1 x} {
    set h [expr {$x1 - $x0}]
    set t [expr {($x - $x0) / $h}]
    return [list \
        [expr {(2.0 * $t ** 3 - 3.0 * $t ** 2 + 1.0) * $y0 + ($t ** 3 - 2.0 * $t ** 2 + $t) * $h * $d0
            + (-2.0 * $t ** 3 + 3.0 * $t ** 2) * $y1 + ($t ** 3 - $t ** 2) * $h * $d1}] \
        [expr {((6.0 * $t ** 2 - 6.0 * $t) * $y0 + (-6.0 * $t ** 2 + 6.0 * $t) * $y1) / $h
            + (3.0 * $t ** 2 - 4.0 * $t + 1.0) * $d0 + (3.0 * $t ** 2 - 2.0 * $t) * $d1}] \
        [expr {((12.0 * $t - 6.0) * $y0 + (-12.0 * $t + 6.0) * $y1) / ($h * $h)
            + ((6.0 * $t - 4.0) * $d0 + (6.0 * $t - 2.0) * $d1) / $h}]]
}

# Constants of equation 12 with each device's tabulated shift in place of
# lambda_DS times V_DS. Each device dict carries a spline under "shift".
proc pigtrim::core::shift_constants {nmos pmos vdd vt} {
    set nn [dict get $nmos n]
    set np [dict get $pmos n]
    set constant [expr {log([dict get $pmos io] / [dict get $nmos io]) + ($vdd - [dict get $pmos vt0]) / ($np * $vt)
        + [dict get $nmos vt0] / ($nn * $vt)}]
    set constants [dict create form shift vdd $vdd vt $vt nn $nn np $np constant $constant \
        neff [expr {1.0 / (1.0 / $nn + 1.0 / $np)}] \
        nmos_shift [dict get $nmos shift] pmos_shift [dict get $pmos shift]]

    # A table whose slope makes equation 12 rise anywhere would fold the
    # transfer curve, and Newton could step past the fold unseen, so the
    # whole output range is scanned once.
    for {set vout 1e-4} {$vout < $vdd} {set vout [expr {$vout + 5e-4}]} {
        if {!([lindex [shift_terms $constants $vout] 1] < 0.0)} {
            error [format "pigtrim: the shift tables make equation 12 rise with V_OUT at %.4f V, so V_OUT is not unique" $vout]
        }
    }
    return $constants
}

# g(V_OUT) of V_IN = n_eff V_T (constant + g), with its first and second
# derivatives. g carries the shifts and the two rail terms of equation 6.
proc pigtrim::core::shift_terms {constants vout} {
    lassign [shift_at [dict get $constants nmos_shift] $vout] sn sn1 sn2
    lassign [shift_at [dict get $constants pmos_shift] [expr {[dict get $constants vdd] - $vout}]] sp sp1 sp2
    lassign [rail_ratios $constants $vout] upper lower
    dict with constants {
        return [list \
            [expr {$sp / ($np * $vt) - $sn / ($nn * $vt)
                + log(1.0 - exp(-($vdd - $vout) / $vt)) - log(1.0 - exp(-$vout / $vt))}] \
            [expr {-$sp1 / ($np * $vt) - $sn1 / ($nn * $vt) - ($upper + $lower) / $vt}] \
            [expr {$sp2 / ($np * $vt) - $sn2 / ($nn * $vt)
                + ($lower * (1.0 + $lower) - $upper * (1.0 + $upper)) / ($vt * $vt)}]]
    }
}

proc pigtrim::core::shift_residual {constants vin vout} {
    set g [lindex [shift_terms $constants $vout] 0]
    dict with constants {
        return [expr {$g + $constant - $vin / ($neff * $vt)}]
    }
}

# Exact A_V and A'_V of the shift form
proc pigtrim::core::shift_gain {constants vout} {
    lassign [shift_terms $constants $vout] g g1 g2
    set scale [expr {[dict get $constants neff] * [dict get $constants vt]}]
    return [list [expr {1.0 / ($scale * $g1)}] [expr {-$g2 / ($scale * $scale * $g1 ** 3)}]]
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
# is given against V_B. Rows: V_B, V_IN, V_OUT, A_V, A'_V, k. The paper's
# form takes equations 14 and 17, the shift form its own exact derivatives.
proc pigtrim::core::solve {nmos pmos vdd vt {offset 0.0} {step 1e-4} {form paper}} {
    switch -- $form {
        paper {
            set constants [constants $nmos $pmos $vdd $vt]
        }
        shift {
            set constants [shift_constants $nmos $pmos $vdd $vt]
        }
        default {
            error "pigtrim: no form '$form' of the equation core (paper or shift)"
        }
    }
    set count [expr {int(round($vdd / $step))}]
    set curve {}
    set guess [expr {$vdd * (1.0 - 1e-6)}]
    for {set i 0} {$i <= $count} {incr i} {
        set vb [expr {$i * $step}]
        set vin [expr {$vb + $offset}]
        set vout [output $constants $vin $guess]
        set guess $vout
        if {$form eq "shift"} {
            lassign [shift_gain $constants $vout] av avp
        } else {
            set av [gain $constants $vout]
            set avp [curvature $constants $vout]
        }
        lappend curve [list $vb $vin $vout $av $avp [expr {0.5 * $avp}]]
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
# hold exactly one row of that device and length, and of that width when a
# width is given
proc pigtrim::core::device {rows device length {width {}} {where {}}} {
    set row [pigtrim::extract::table_row $rows $device $length $width $where]
    return [dict create n [dict get $row n] io [expr {[dict get $row io_ua] * 1e-6}] \
        vt0 [expr {[dict get $row vt0_mv] * 1e-3}] lambda [dict get $row lambda_ds]]
}

# Both devices of a corner at the detector's widths and channel lengths,
# from Table I and the shift table in the parameter folder
proc pigtrim::core::devices {params name sizing {kind natural}} {
    set table [file join $params $name.csv]
    set shift_table [file join $params $name.shift.csv]
    set rows [pigtrim::extract::read_table $table]
    set shift_rows [pigtrim::extract::read_shift $shift_table]
    set devices {}
    foreach device {nmos pmos} {
        set width [dict get $sizing unit ${device}_w]
        set length [dict get $sizing unit ${device}_l]
        lappend devices [with_shift [device $rows $device $length $width $table] $shift_rows $device $length \
            $kind $width $shift_table]
    }
    return $devices
}

# The device with its shift spline from the rows of a CORNER.shift.csv table
proc pigtrim::core::with_shift {device rows name length {kind natural} {width {}} {where {}}} {
    lassign [pigtrim::extract::shift_knots $rows $name $length $width $where] knots values
    dict set device shift [spline $knots $values $kind]
    return $device
}

proc pigtrim::core::write_curve {path result} {
    set lines [list "vb_v,vin_v,vout_v,av,avp,k"]
    foreach point [dict get $result curve] {
        lappend lines [join [lmap value $point {format %.10g $value}] ,]
    }
    pigtrim::extract::write_lines $path $lines
}

proc pigtrim::core::json_device {table} {
    set text [format {"n": %.10g, "io": %.10g, "vt0": %.10g, "lambda": %.10g} \
        [dict get $table n] [dict get $table io] [dict get $table vt0] [dict get $table lambda]]
    if {[dict exists $table shift]} {
        foreach {key field} {vds_v knots shift_v values} {
            append text [format {, "%s": [%s]} $key \
                [join [lmap value [dict get $table shift $field] {format %.10g $value}] {, }]]
        }
    }
    return "\{$text\}"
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
    return [format "%-14s V_S %7.2f mV  min A_V %8.2f at %7.2f mV  A'_V %9.0f at %7.2f mV, %9.0f at %7.2f mV" \
        $name [expr {1e3 * [dict get $result vs]}] $avmin [expr {1e3 * $avmin_at}] \
        $avp_min [expr {1e3 * $avp_min_at}] $avp_max [expr {1e3 * $avp_max_at}]]
}
