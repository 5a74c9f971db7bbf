# ----------------------------------------------------------------------------
# extract.tcl : subthreshold parameters from ngspice sweeps
# ----------------------------------------------------------------------------

namespace eval pigtrim::extract {
    variable threshold_vds 0.05
    variable dibl_low      0.1
    variable dibl_high     0.4
    variable half_window   0.030
    variable first_gap     0.100
    variable residual_max  0.05
    variable threshold_top 1.2
    variable threshold_step 0.001
    variable slope_step    0.0005
    variable devices       {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable knot_first    20
    variable knot_step     10
    variable shift_below   0.050
    variable shift_above   0.300
    variable shift_step    0.0005
    variable shift_header  device,w_um,l_um,vds_mv,vgs_mv,shift_mv
    variable shift_display {20 50 100 150 250 350 500}
    variable sweep_tolerance 1e-3

    # ranges of Table I
    variable table_limits {
        n         >=  1.0     n         <=  3.0
        io_ua     >   0.0     io_ua     <=  1e4
        vt0_mv    >   0.0     vt0_mv    <   1200.0
        lambda_ds >= -0.1     lambda_ds <=  0.5
        w_um      >   0.0     l_um      >   0.0
    }
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc pigtrim::extract::device_lines {device width length bulk} {
    variable devices
    set model [dict get $devices $device]
    if {$device eq "nmos"} {
        return [list "xm d g 0 0 $model w=${width}u l=${length}u ng=1 m=1"]
    }
    return [list [format "vw w 0 %.6g" $bulk] "xm d g 0 w $model w=${width}u l=${length}u ng=1 m=1"]
}

# The PMOS is driven with negative gate and drain voltages against a grounded
# source, so both devices give magnitudes. The PMOS well sits at bulk, which
# is the detector's vnw less vdet (negative where the well is forward
# biased). The NMOS bulk is always its source.
proc pigtrim::extract::deck {corner device width length {bulk 0.0}} {
    variable threshold_vds
    variable dibl_low
    variable dibl_high
    variable threshold_top
    variable threshold_step
    variable slope_step
    set vdd [dict get $corner params vdet]
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set lines [list \
        "* $device W=$width L=$length at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vg g 0 0" \
        "vd d 0 [expr {$sign * $threshold_vds}]" \
        {*}[device_lines $device $width $length $bulk] \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "dc vg 0 [expr {$sign * $threshold_top}] [expr {$sign * $threshold_step}]" \
        "wrdata threshold.dat i(vd)"]
    foreach {name vds} [list slope [expr {$vdd / 2.0}] dibl_low $dibl_low dibl_high $dibl_high] {
        lappend lines \
            "alter vd dc=[expr {$sign * $vds}]" \
            "dc vg 0 [expr {$sign * $vdd}] [expr {$sign * $slope_step}]" \
            "wrdata $name.dat i(vd)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

# A sweep is a list of {|V_GS| |I_D|} pairs from 0 V to stop. Every line
# holds two numbers as ngspice writes them, and every |V_GS| lies on its
# own step of the sweep, so a row out of order or missing is refused.
proc pigtrim::extract::read_sweep {path stop step} {
    variable sweep_tolerance
    if {![file readable $path]} {
        error "pigtrim: sweep file $path is missing"
    }
    set text [pigtrim::spec::read_text $path]
    set points {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != 2} {
            error "pigtrim: $path line $number is not two numbers: [string trim $line]"
        }
        lassign $words voltage current
        set voltage [printed_number $voltage "V_GS on line $number of $path"]
        set current [printed_number $current "I_D on line $number of $path"]
        lappend points [list [expr {abs($voltage)}] [expr {abs($current)}]]
        lappend lines $number
    }
    set expected [expr {int(round($stop / $step)) + 1}]
    if {[llength $points] != $expected} {
        error "pigtrim: $path holds [llength $points] points, not the $expected of a sweep to $stop V"
    }
    set index 0
    foreach point $points number $lines {
        set place [expr {$index * $step}]
        set voltage [lindex $point 0]
        if {abs($voltage - $place) > $sweep_tolerance * $step} {
            if {$index == 0} {
                set fault "where the sweep starts at 0 V"
            } elseif {$index == $expected - 1} {
                set fault "where the sweep ends at $stop V"
            } else {
                set fault [format "where its step of %g V puts %.9g V, so a row is out of order or missing" $step $place]
            }
            error [format "pigtrim: line %d of %s holds |V_GS| = %.9g V, %s" $number $path $voltage $fault]
        }
        incr index
    }
    return $points
}

# A number as ngspice's wrdata and print write it, with a mantissa and an
# exponent of at least two digits. A number cut short in its last line,
# such as 1.74e-0 for 1.74e-06, would otherwise be read as another number.
proc pigtrim::extract::printed_number {text what} {
    set value [pigtrim::spec::number $text $what]
    if {![regexp {^[+-]?[0-9]+(\.[0-9]*)?[eE][+-][0-9]{2,}$} $text]} {
        error "pigtrim: $what is '$text', not a number as ngspice writes it (such as 1.25e-06), so it was cut short"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Fit steps
# ----------------------------------------------------------------------------

# Step 1: linear extrapolation at maximum transconductance, less V_DS/2
proc pigtrim::extract::threshold {sweep vds} {
    set best 0.0
    set index 0
    for {set i 1} {$i < [llength $sweep] - 1} {incr i} {
        lassign [lindex $sweep [expr {$i - 1}]] v0 i0
        lassign [lindex $sweep [expr {$i + 1}]] v1 i1
        set gm [expr {($i1 - $i0) / ($v1 - $v0)}]
        if {$gm > $best} {
            set best $gm
            set index $i
        }
    }
    if {$best <= 0.0 || $index >= [llength $sweep] - 2} {
        error "pigtrim: no transconductance peak inside the threshold sweep"
    }
    lassign [lindex $sweep $index] voltage current
    return [expr {$voltage - $current / $best - $vds / 2.0}]
}

proc pigtrim::extract::in_window {sweep low high} {
    set points {}
    foreach point $sweep {
        lassign $point voltage current
        if {$voltage >= $low - 1e-9 && $voltage <= $high + 1e-9} {
            if {$current <= 0.0} {
                error "pigtrim: zero current at [format %.4f $voltage] V inside the fit window"
            }
            lappend points [list $voltage [expr {log($current)}]]
        }
    }
    if {[llength $points] < 10} {
        error "pigtrim: fit window [format %.3f $low] V to [format %.3f $high] V holds [llength $points] points"
    }
    return $points
}

# Step 2: least-squares slope of ln I_D against V_GS
proc pigtrim::extract::log_slope {points} {
    set count [llength $points]
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    return [expr {$sxy / $sxx}]
}

# ln I_D at a voltage, by linear interpolation of ln I_D
proc pigtrim::extract::log_current_at {sweep voltage} {
    for {set i 0} {$i < [llength $sweep] - 1} {incr i} {
        lassign [lindex $sweep $i] v0 i0
        lassign [lindex $sweep [expr {$i + 1}]] v1 i1
        if {$voltage >= $v0 && $voltage <= $v1} {
            if {min($i0, $i1) <= 0.0} {
                error "pigtrim: zero current near [format %.4f $voltage] V"
            }
            set fraction [expr {($voltage - $v0) / ($v1 - $v0)}]
            return [expr {log($i0) + $fraction * (log($i1) - log($i0))}]
        }
    }
    error "pigtrim: [format %.4f $voltage] V lies outside the sweep"
}

# V_GS at which ln I_D first reaches a level, rising through the sweep
proc pigtrim::extract::voltage_at {sweep level} {
    for {set i 0} {$i < [llength $sweep] - 1} {incr i} {
        lassign [lindex $sweep $i] v0 i0
        lassign [lindex $sweep [expr {$i + 1}]] v1 i1
        if {min($i0, $i1) <= 0.0} {
            continue
        }
        set y0 [expr {log($i0)}]
        set y1 [expr {log($i1)}]
        if {$y0 <= $level && $y1 >= $level && $y1 > $y0} {
            return [expr {$v0 + ($level - $y0) / ($y1 - $y0) * ($v1 - $v0)}]
        }
    }
    error "pigtrim: the sweep never reaches ln I_D = [format %.3f $level]"
}

# Steps 2 to 4 about one operating point. Step 3 takes out the
# (1 - exp(-V_DS/V_T)) factor of equation 6, which differs between the two
# drain voltages by about 1 mV of V_GS.
proc pigtrim::extract::fit {sweeps vt0 center vdd vt} {
    variable half_window
    variable dibl_low
    variable dibl_high
    set low [expr {$center - $half_window}]
    set high [expr {$center + $half_window}]
    if {$low < 0.0 || $high > $vdd} {
        error "pigtrim: fit window [format %.3f $low] V to [format %.3f $high] V leaves the sweep"
    }
    set slope [dict get $sweeps slope]
    set points [in_window $slope $low $high]
    set n [expr {1.0 / ([log_slope $points] * $vt)}]

    set level [log_current_at $slope $center]
    set shift [expr {[voltage_at [dict get $sweeps dibl_low] $level]
                     - [voltage_at [dict get $sweeps dibl_high] $level]}]
    set factor [expr {log(1.0 - exp(-$dibl_low / $vt)) - log(1.0 - exp(-$dibl_high / $vt))}]
    set lambda [expr {($shift + $n * $vt * $factor) / ($dibl_high - $dibl_low)}]

    set vds [expr {$vdd / 2.0}]
    set io [expr {exp($level) / (exp(($center - $vt0 + $lambda * $vds) / ($n * $vt)) * (1.0 - exp(-$vds / $vt)))}]
    set table [dict create n $n io $io vt0 $vt0 lambda $lambda \
        center $center low $low high $high]
    dict set table residual [residual $table $points $vds $vt]
    return $table
}

proc pigtrim::extract::residual {table points vds vt} {
    set sum 0.0
    foreach point $points {
        lassign $point voltage measured
        set model [expr {log([pigtrim::model::current $table $voltage $vds $vt])}]
        set sum [expr {$sum + ($model - $measured) ** 2}]
    }
    return [expr {sqrt($sum / [llength $points])}]
}

# A table is refused when its residual is too large or when the operating
# point that it predicts lies outside the window it was fitted in.
proc pigtrim::extract::refusals {table operating_point} {
    variable residual_max
    set faults {}
    if {[dict get $table residual] > $residual_max} {
        lappend faults [format "RMS error in ln I_D %.4f exceeds %.2f" [dict get $table residual] $residual_max]
    }
    if {$operating_point < [dict get $table low] || $operating_point > [dict get $table high]} {
        lappend faults [format "operating point %.1f mV lies outside the fit window %.1f mV to %.1f mV" \
            [expr {1e3 * $operating_point}] [expr {1e3 * [dict get $table low]}] [expr {1e3 * [dict get $table high]}]]
    }
    return $faults
}

# ----------------------------------------------------------------------------
# One inverter at one corner
# ----------------------------------------------------------------------------

proc pigtrim::extract::load_sweeps {folder vdd} {
    variable threshold_top
    variable threshold_step
    variable slope_step
    dict set sweeps threshold [read_sweep [file join $folder threshold.dat] $threshold_top $threshold_step]
    foreach name {slope dibl_low dibl_high} {
        dict set sweeps $name [read_sweep [file join $folder $name.dat] $vdd $slope_step]
    }
    return $sweeps
}

# Pass 1 fits a window that starts first_gap below V_t0 to find V_S. Pass 2
# fits about each device's own operating point at that V_S, and the V_S of
# pass 2 must fall inside.
proc pigtrim::extract::inverter {folders corner} {
    variable threshold_vds
    variable half_window
    variable first_gap
    set vdd [dict get $corner params vdet]
    set vt [pigtrim::model::thermal_voltage [dict get $corner temp]]
    foreach device {nmos pmos} {
        set sweeps($device) [load_sweeps [dict get $folders $device] $vdd]
        set vt0($device) [threshold [dict get $sweeps($device) threshold] $threshold_vds]
        set first($device) [fit $sweeps($device) $vt0($device) \
            [expr {$vt0($device) - $first_gap + $half_window}] $vdd $vt]
    }
    set vs_first [pigtrim::model::switching_voltage $first(nmos) $first(pmos) $vdd $vt]

    set center(nmos) $vs_first
    set center(pmos) [expr {$vdd - $vs_first}]
    foreach device {nmos pmos} {
        set final($device) [fit $sweeps($device) $vt0($device) $center($device) $vdd $vt]
    }
    set vs [pigtrim::model::switching_voltage $final(nmos) $final(pmos) $vdd $vt]

    set faults {}
    foreach {device point} [list nmos $vs pmos [expr {$vdd - $vs}]] {
        foreach fault [refusals $final($device) $point] {
            lappend faults "$device: $fault"
        }
        dict set final($device) operating_point $point
    }
    if {[llength $faults]} {
        error "pigtrim: table refused at [dict get $corner name]: [join $faults {; }]"
    }
    return [dict create nmos $final(nmos) pmos $final(pmos) vs $vs vs_first $vs_first]
}

# ----------------------------------------------------------------------------
# Shift of V_GS against V_DS
# ----------------------------------------------------------------------------

# Knots in mV from 20 mV to V_DD in steps of 10 mV. V_DD/2 must be a knot,
# because the shift is tied to lambda_DS there.
proc pigtrim::extract::knots {corner} {
    variable knot_first
    variable knot_step
    set half [expr {0.5e3 * [dict get $corner params vdet]}]
    set steps [expr {round(($half - $knot_first) / $knot_step)}]
    if {$steps < 0 || abs($knot_first + $steps * $knot_step - $half) > 1e-6} {
        error [format "pigtrim: V_DD/2 of corner %s (%g mV) is not a knot of the shift table (%d mV upwards in steps of %d mV)" \
            [dict get $corner name] $half $knot_first $knot_step]
    }
    set last [expr {2 * ($knot_first + $steps * $knot_step)}]
    set knots {}
    for {set knot $knot_first} {$knot <= $last} {incr knot $knot_step} {
        lappend knots $knot
    }
    return $knots
}

# One V_GS sweep per knot about the operating point. ngspice finds the
# crossing itself, and on ln I_D rather than I_D, so that its linear
# interpolation stays within about a microvolt.
proc pigtrim::extract::shift_deck {corner device width length op level knots {bulk 0.0}} {
    variable shift_below
    variable shift_above
    variable shift_step
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set lines [list \
        "* $device shift W=$width L=$length at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vg g 0 0" \
        "vd d 0 0" \
        {*}[device_lines $device $width $length $bulk] \
        ".control" \
        "set num_threads=1" \
        "set numdgt=10"]
    foreach knot $knots {
        lappend lines \
            [format "alter vd dc=%.4f" [expr {$sign * 1e-3 * $knot}]] \
            [format "dc vg %.6f %.6f %.6f" [expr {$sign * ($op - $shift_below)}] \
                [expr {$sign * ($op + $shift_above)}] [expr {$sign * $shift_step}]] \
            "let lcur = ln(abs(i(vd)))" \
            [format "meas dc vgs_%d when lcur=%.12g" $knot $level] \
            "print vgs_$knot" \
            "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The first knot whose crossing ngspice could not find, or nothing
proc pigtrim::extract::unreached {log} {
    if {[catch {pigtrim::spec::read_text $log} text]} {
        return {}
    }
    if {[regexp -line {^\s*meas dc vgs_(\d+) .*failed} $text -> knot]} {
        return $knot
    }
    return {}
}

# |V_GS| at every knot, from the printout of a shift deck
proc pigtrim::extract::read_crossings {log knots where} {
    if {![file readable $log]} {
        error "pigtrim: the run of $where left no log $log"
    }
    set knot [unreached $log]
    if {$knot ne {}} {
        error "pigtrim: $where never reaches its operating current at V_DS = $knot mV ($log)"
    }
    set text [pigtrim::spec::read_text $log]
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {![regexp {^vgs_\d+ =( |$)} $line]} {
            continue
        }
        if {![regexp {^vgs_(\d+) = (\S+)$} $line -> knot value]} {
            error "pigtrim: line $number of $log is '$line', not 'vgs_N = number' (a line broken or cut short)"
        }
        if {[dict exists $found $knot]} {
            error "pigtrim: $log gives V_GS at V_DS = $knot mV twice"
        }
        dict set found $knot [expr {abs([printed_number $value "vgs_$knot in $log"])}]
    }
    set crossings {}
    foreach knot $knots {
        if {![dict exists $found $knot]} {
            error "pigtrim: $log has no V_GS at V_DS = $knot mV for $where"
        }
        lappend crossings [dict get $found $knot]
        dict unset found $knot
    }
    if {[dict size $found]} {
        error "pigtrim: $log gives V_GS at V_DS = [join [dict keys $found] {, }] mV, which are not knots"
    }
    return $crossings
}

# Shift in volts at each knot, with V_GS in volts and knots in mV. It is
# lambda_DS V_ref at the reference knot, and elsewhere it carries the model
# of Table I through the measured V_GS at the operating current.
proc pigtrim::extract::shift_values {knots crossings reference n lambda vt} {
    set index [lsearch -exact $knots $reference]
    if {$index < 0 || [llength $crossings] != [llength $knots]} {
        error "pigtrim: the shift needs V_GS at every knot, including $reference mV"
    }
    set vref [expr {1e-3 * $reference}]
    set vgs_ref [lindex $crossings $index]
    set shifts {}
    foreach knot $knots vgs $crossings {
        set vds [expr {1e-3 * $knot}]
        lappend shifts [expr {$lambda * $vref + ($vgs_ref - $vgs)
            + $n * $vt * (log(1.0 - exp(-$vref / $vt)) - log(1.0 - exp(-$vds / $vt)))}]
    }
    return $shifts
}

# The second batch starts from the operating point and the current of Table
# I as printed, so that the two files agree at V_DD/2. It returns the lines
# of each corner's shift table. Without bulks every well sits at vdet.
proc pigtrim::extract::shift_tables {tables work_dir workers {bulks {}}} {
    variable slope_step
    set runs {}
    foreach {corner results} $tables {
        set name [dict get $corner name]
        set bulk 0.0
        if {[llength $bulks]} {
            set bulk [dict get $bulks $name]
        }
        set vdd [dict get $corner params vdet]
        set knots [knots $corner]
        set numeric {w_um l_um n op_mv lambda_ds}
        foreach row [rows_from_lines [csv_lines $results] "Table I of $name" $numeric $numeric] {
            set device [dict get $row device]
            set length [format %g [dict get $row l_um]]
            set op [expr {1e-3 * [dict get $row op_mv]}]
            set slope [read_sweep [file join $work_dir $name ${device}_l$length slope.dat] $vdd $slope_step]
            set folder [file join $work_dir $name ${device}_l${length}_shift]
            file delete -force $folder
            pigtrim::ngspice::prepare $folder [shift_deck $corner $device [dict get $row w_um] $length \
                $op [log_current_at $slope $op] $knots $bulk]
            lappend runs [dict create corner $corner row $row folder $folder knots $knots \
                where "the $device at L = $length um at $name"]
        }
    }

    # A failed meas also fails the run, so its knot is named first
    if {[catch {pigtrim::ngspice::run_all [lmap run $runs {dict get $run folder}] $workers} message]} {
        foreach run $runs {
            set knot [unreached [file join [dict get $run folder] run.log]]
            if {$knot ne {}} {
                error "pigtrim: [dict get $run where] never reaches its operating current at V_DS = $knot mV"
            }
        }
        error $message
    }

    set shifts {}
    foreach run $runs {
        dict with run {
            set crossings [read_crossings [file join $folder run.log] $knots $where]
            set vt [pigtrim::model::thermal_voltage [dict get $corner temp]]
            set values [shift_values $knots $crossings [expr {[lindex $knots end] / 2}] \
                [dict get $row n] [dict get $row lambda_ds] $vt]
            dict lappend shifts [dict get $corner name] [dict create device [dict get $row device] \
                w_um [dict get $row w_um] l_um [dict get $row l_um] knots $knots vgs $crossings shift $values]
        }
    }
    return [dict map {name entries} $shifts {shift_lines $entries}]
}

# NMOS before PMOS, each in the order of the grid
proc pigtrim::extract::shift_lines {entries} {
    variable shift_header
    set lines [list $shift_header]
    foreach device {nmos pmos} {
        foreach entry $entries {
            if {[dict get $entry device] ne $device} {
                continue
            }
            foreach knot [dict get $entry knots] vgs [dict get $entry vgs] shift [dict get $entry shift] {
                lappend lines [join [list $device [format %g [dict get $entry w_um]] [format %g [dict get $entry l_um]] \
                    $knot [format %.5f [expr {1e3 * $vgs}]] [format %.5f [expr {1e3 * $shift}]]] ,]
            }
        }
    }
    return $lines
}

# The rows of a CORNER.shift.csv table. Table I beside it, CORNER.csv, must
# hold exactly the same devices and lengths.
proc pigtrim::extract::read_shift {path {table_path {}}} {
    variable shift_header
    if {$table_path eq {} && ![regsub {\.shift\.csv$} $path .csv table_path]} {
        error "pigtrim: $path is not named CORNER.shift.csv, so its Table I is unknown"
    }
    set lines [split [string trim [pigtrim::spec::whole_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne $shift_header} {
        error "pigtrim: $path does not begin with the header $shift_header"
    }
    set numeric {w_um l_um vds_mv vgs_mv shift_mv}
    set rows [rows_from_lines $lines $path [list device {*}$numeric] $numeric]
    if {![llength $rows]} {
        error "pigtrim: $path holds no rows"
    }

    # Blocks of one device and length, knots ascending
    set blocks {}
    set number 1
    foreach row $rows {
        incr number
        dict with row {}
        if {$device ni {nmos pmos}} {
            error "pigtrim: line $number of $path names the device '$device', not nmos or pmos"
        }
        set key [list $device $l_um]
        if {[dict exists $blocks $key]} {
            set knots [dict get $blocks $key knots]
            if {$vds_mv in $knots} {
                error "pigtrim: $path has more than one $device row at L = [format %g $l_um] um and V_DS = [format %g $vds_mv] mV"
            }
            if {$vds_mv < [lindex $knots end]} {
                error "pigtrim: the knots of $device at L = [format %g $l_um] um in $path do not ascend at line $number"
            }
            if {$w_um != [dict get $blocks $key w_um]} {
                error "pigtrim: $path gives $device at L = [format %g $l_um] um two widths"
            }
            dict set blocks $key knots [list {*}$knots $vds_mv]
        } else {
            dict set blocks $key [dict create w_um $w_um knots [list $vds_mv]]
        }
    }
    set first [lindex [dict values $blocks] 0]
    if {[llength [dict get $first knots]] < 3} {
        error "pigtrim: $path holds fewer than three knots for each device and length"
    }
    dict for {key block} $blocks {
        if {[dict get $block knots] ne [dict get $first knots]} {
            error "pigtrim: $path has other knots for [lindex $key 0] at L = [format %g [lindex $key 1]] um than for [lindex [dict keys $blocks] 0 0] at L = [format %g [lindex [dict keys $blocks] 0 1]] um"
        }
    }

    # Same devices, lengths and widths as Table I
    foreach row [read_table $table_path] {
        set key [list [dict get $row device] [dict get $row l_um]]
        if {![dict exists $blocks $key]} {
            error "pigtrim: $path has no shift of [lindex $key 0] at L = [format %g [lindex $key 1]] um, which $table_path has"
        }
        if {[dict get $blocks $key w_um] != [dict get $row w_um]} {
            error "pigtrim: $path and $table_path give [lindex $key 0] at L = [format %g [lindex $key 1]] um other widths"
        }
        dict unset blocks $key
    }
    if {[dict size $blocks]} {
        set key [lindex [dict keys $blocks] 0]
        error "pigtrim: $path has a shift of [lindex $key 0] at L = [format %g [lindex $key 1]] um, which $table_path lacks"
    }
    return $rows
}

# Knots and shifts of one device and length, in volts, and at one width
# when a width is given
proc pigtrim::extract::shift_knots {rows device length {width {}} {where {}}} {
    set voltages {}
    set shifts {}
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row l_um] == $length
            && ($width eq {} || [dict get $row w_um] == $width)} {
            lappend voltages [expr {1e-3 * [dict get $row vds_mv]}]
            lappend shifts [expr {1e-3 * [dict get $row shift_mv]}]
        }
    }
    if {![llength $voltages]} {
        set table [expr {$where eq {} ? "the shift table" : $where}]
        if {$width eq {}} {
            error "pigtrim: $table has no $device rows at L = [format %g $length] um"
        }
        error "pigtrim: $table has no $device rows at W = [format %g $width] um and L = [format %g $length] um"
    }
    return [list $voltages $shifts]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc pigtrim::extract::csv_lines {results} {
    set lines [list "device,w_um,l_um,n,io_ua,vt0_mv,lambda_ds,vs_mv,op_mv,window_low_mv,window_high_mv,rms_ln_id"]
    foreach result $results {
        dict with result {
            foreach device {nmos pmos} {
                set table [dict get $inverter $device]
                lappend lines [join [list $device [format %g [dict get $widths $device]] [format %g $length] \
                    [format %.5f [dict get $table n]] \
                    [format %.6g [expr {1e6 * [dict get $table io]}]] \
                    [format %.2f [expr {1e3 * [dict get $table vt0]}]] \
                    [format %.5f [dict get $table lambda]] \
                    [format %.2f [expr {1e3 * [dict get $inverter vs]}]] \
                    [format %.2f [expr {1e3 * [dict get $table operating_point]}]] \
                    [format %.2f [expr {1e3 * [dict get $table low]}]] \
                    [format %.2f [expr {1e3 * [dict get $table high]}]] \
                    [format %.5f [dict get $table residual]]] ,]
            }
        }
    }
    return $lines
}

# One table in the layout of Table I of the paper
proc pigtrim::extract::table_one {corner results} {
    set lines [list [format "Corner %s (mos_%s, %g C, V_DD %g V)" [dict get $corner name] \
        [dict get $corner process] [dict get $corner temp] [dict get $corner params vdet]]]
    lappend lines [format "%-7s %-7s %-10s %-9s %-10s %s" Device n {I_o [uA]} {V_t [mV]} lambda_DS {W/L [um/um]}]
    foreach result $results {
        dict with result {
            foreach device {nmos pmos} {
                set table [dict get $inverter $device]
                lappend lines [format "%-7s %-7.3f %-10.4g %-9.1f %-10.4f %g/%g" [string toupper $device] \
                    [dict get $table n] [expr {1e6 * [dict get $table io]}] \
                    [expr {1e3 * [dict get $table vt0]}] [dict get $table lambda] \
                    [dict get $widths $device] $length]
            }
        }
    }
    return [join $lines \n]
}

# The rows of a small CSV file as dicts keyed by its header. Every column
# must be present, and the numeric ones hold the numbers read.
proc pigtrim::extract::read_csv {path required numeric} {
    set lines [split [string trim [pigtrim::spec::whole_text $path]] \n]
    return [rows_from_lines $lines $path $required $numeric]
}

# Lines are numbered from first, the line of the header in its file
proc pigtrim::extract::rows_from_lines {lines where required numeric {first 1}} {
    set header [column_names [lindex $lines 0] $where]
    foreach key $required {
        if {$key ni $header} {
            error "pigtrim: $where has no column $key"
        }
    }
    set rows {}
    set number $first
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "pigtrim: unparsed line $number in $where, with [llength $fields] fields where the header has [llength $header] (a row broken or cut short): $line"
        }
        set row {}
        foreach key $header value $fields {
            if {$key in $numeric} {
                set value [pigtrim::spec::number $value "$key on line $number of $where"]
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

# The column names of a CSV header, each once. The later of two columns of
# one name would otherwise silently win.
proc pigtrim::extract::column_names {line where {command pigtrim}} {
    set names {}
    foreach name [split $line ,] {
        set name [string trim $name]
        if {$name eq {}} {
            error "$command: the header of $where has an empty column name in column [expr {[llength $names] + 1}]"
        }
        if {$name in $names} {
            error "$command: the header of $where names the column $name twice"
        }
        lappend names $name
    }
    return $names
}

# The rows of a CORNER.csv table, one per device and channel length
proc pigtrim::extract::read_table {path} {
    set numeric {w_um l_um n io_ua vt0_mv lambda_ds vs_mv op_mv window_low_mv window_high_mv rms_ln_id}
    set rows [read_csv $path [list device {*}$numeric] $numeric]
    check_ranges $rows $path
    set seen {}
    foreach row $rows {
        set key [list [dict get $row device] [dict get $row l_um]]
        if {$key in $seen} {
            error "pigtrim: $path has more than one [lindex $key 0] row at L = [format %g [lindex $key 1]] um"
        }
        lappend seen $key
    }
    return $rows
}

# Every value of Table I must lie in its range of table_limits. lambda_DS
# may fall a little below zero on long devices, where the fit meets noise,
# and V_t0 must lie inside the threshold sweep, which stops at 1.2 V.
proc pigtrim::extract::check_ranges {rows path} {
    variable table_limits
    set number 1
    foreach row $rows {
        incr number
        foreach {column relation bound} $table_limits {
            if {[dict exists $row $column]
                && ![::tcl::mathop::$relation [dict get $row $column] $bound]} {
                error [format "pigtrim: %s on line %d of %s is %g, but must be %s %g" \
                    $column $number $path [dict get $row $column] $relation $bound]
            }
        }
    }
}

# The one row of a device at a channel length, and at a width when one is
# given. A sizing whose width has no row is refused with the widths there are.
proc pigtrim::extract::table_row {rows device length {width {}} {where {}}} {
    set found {}
    set widths {}
    foreach row $rows {
        if {[dict get $row device] ne $device || [dict get $row l_um] != $length} {
            continue
        }
        lappend widths [format %g [dict get $row w_um]]
        if {$width eq {} || [dict get $row w_um] == $width} {
            lappend found $row
        }
    }
    set table [expr {$where eq {} ? "" : "$where has "}]
    if {![llength $widths]} {
        error "pigtrim: ${table}no $device row at L = [format %g $length] um"
    }
    if {![llength $found]} {
        error "pigtrim: ${table}no $device row at W = [format %g $width] um and L = [format %g $length] um (only at W = [join [lsort -unique $widths] {, }] um)"
    }
    if {[llength $found] > 1} {
        error "pigtrim: more than one $device row at L = [format %g $length] um[expr {$where eq {} ? {} : " in $where"}]"
    }
    return [lindex $found 0]
}

# The paper's Table I, or its calculated figures
proc pigtrim::extract::read_paper {path} {
    set rows [read_csv $path {} {n io_ua vt0_mv lambda_ds l_um w_um value}]
    check_ranges $rows $path
    return $rows
}

# The tables of every corner at the sizes of the sizing's unit, whose two
# devices share one channel length
proc pigtrim::extract::markdown {spec params_dir unit} {
    set text {}
    foreach corner [dict get $spec corner] {
        set name [dict get $corner name]
        set path [file join $params_dir $name.csv]
        append text [format "### %s (mos_%s, %g C)\n\n" $name [dict get $corner process] [dict get $corner temp]]
        append text "| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |\n"
        append text "|---|---|---|---|---|---|---|---|\n"
        set rows [read_table $path]
        foreach device {nmos pmos} {
            set row [table_row $rows $device [dict get $unit ${device}_l] [dict get $unit ${device}_w] $path]
            set vs [dict get $row vs_mv]
            append text [format "| %s | %.3f | %.4g | %.1f | %.4f | %g/%g | %.1f to %.1f | %.4f |\n" \
                [string toupper $device] {*}[lmap key {n io_ua vt0_mv lambda_ds w_um l_um window_low_mv
                    window_high_mv rms_ln_id} {dict get $row $key}]]
        }
        append text [format "\nV_S predicted from the table: %.2f mV.\n\n" $vs]
        set shift_path [file join $params_dir $name.shift.csv]
        append text [shift_markdown [read_shift $shift_path] $unit $shift_path]
    }
    return [string trimright $text]
}

# A few knots of the shift table at the sizes of the unit, with the local
# lambda_DS taken over the neighbouring knots (one-sided at the ends)
proc pigtrim::extract::shift_markdown {rows unit {where {}}} {
    variable shift_display
    set text "Shift of V_GS against V_DS at the operating current:\n\n"
    append text "| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS "
    append text "| PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach device {nmos pmos} {
        set width [dict get $unit ${device}_w]
        set length [dict get $unit ${device}_l]
        shift_knots $rows $device $length $width $where
        set knots($device) {}
        foreach row $rows {
            if {[dict get $row device] eq $device && [dict get $row l_um] == $length
                && [dict get $row w_um] == $width} {
                lappend knots($device) [dict get $row vds_mv]
                lappend vgs($device) [dict get $row vgs_mv]
                lappend shift($device) [dict get $row shift_mv]
            }
        }
    }
    set last [expr {[llength $knots(nmos)] - 1}]
    foreach voltage $shift_display {
        if {$voltage > [lindex $knots(nmos) end]} {
            continue
        }
        set index [lsearch -exact -real $knots(nmos) $voltage]
        if {$index < 0} {
            error "pigtrim: $voltage mV is not a knot of the shift table"
        }
        set below [expr {max($index - 1, 0)}]
        set above [expr {min($index + 1, $last)}]
        set cells [list $voltage]
        foreach device {nmos pmos} {
            set local [expr {([lindex $shift($device) $above] - [lindex $shift($device) $below])
                / ([lindex $knots($device) $above] - [lindex $knots($device) $below])}]
            lappend cells [format %.2f [lindex $vgs($device) $index]] [format %.3f [lindex $shift($device) $index]] \
                [format %.4f $local]
        }
        append text "| [join $cells { | }] |\n"
    }
    return "$text\n"
}

proc pigtrim::extract::write_lines {path lines} {
    set temporary $path.partial
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Every input is read and every run is made before any table is written, and
# a corner whose fit is refused leaves no table behind. The well is a well
# table, or vdet for every well at vdet.
proc pigtrim::extract::run {spec_path sizing_path grid_path out_dir work_dir {names {}} {workers 0} {well vdet}} {
    set spec [pigtrim::spec::load $spec_path]
    set sizing [pigtrim::spec::sizing $sizing_path]
    set grid [pigtrim::spec::grid $grid_path]
    if {$names eq {}} {
        set names [pigtrim::spec::corner_names $spec]
    }
    set corners [lmap name $names {pigtrim::spec::corner $spec $name}]
    set widths [dict create nmos [dict get $sizing unit nmos_w] pmos [dict get $sizing unit pmos_w]]
    foreach corner $corners {
        knots $corner
    }
    set wells [pigtrim::well::table $well $spec]
    set bulks [bulks $wells $corners]
    pigtrim::ngspice::kit_setup

    set folders {}
    foreach name $names corner $corners {
        foreach length [dict get $grid lengths] {
            foreach device {nmos pmos} {
                set folder [file join $work_dir $name ${device}_l[format %g $length]]
                file delete -force $folder
                pigtrim::ngspice::prepare $folder [deck $corner $device [dict get $widths $device] $length \
                    [dict get $bulks $name]]
                lappend folders $folder
            }
        }
    }
    pigtrim::ngspice::run_all $folders $workers
    set tables [collect $spec $names [dict get $grid lengths] $widths $work_dir]
    write_tables $tables [shift_tables $tables $work_dir $workers $bulks] $out_dir
}

# The PMOS bulk of each corner's decks, vnw less vdet
proc pigtrim::extract::bulks {wells corners} {
    set bulks {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set bulks $name [expr {[pigtrim::well::voltage $wells $name] - [dict get $corner params vdet]}]
    }
    return $bulks
}

proc pigtrim::extract::collect {spec names lengths widths work_dir} {
    set tables {}
    foreach name $names {
        set corner [pigtrim::spec::corner $spec $name]
        set results {}
        foreach length $lengths {
            set folders [dict create nmos [file join $work_dir $name nmos_l[format %g $length]] \
                pmos [file join $work_dir $name pmos_l[format %g $length]]]
            if {[catch {inverter $folders $corner} inverter]} {
                error "$inverter (L = [format %g $length] um)"
            }
            lappend results [dict create length $length widths $widths inverter $inverter]
        }
        lappend tables $corner $results
    }
    return $tables
}

proc pigtrim::extract::write_tables {tables shifts out_dir} {
    set files {}
    set report {}
    foreach {corner results} $tables {
        set name [dict get $corner name]
        if {![dict exists $shifts $name]} {
            error "pigtrim: no shift table for corner $name"
        }
        lappend files [file join $out_dir $name.csv] [csv_lines $results] \
            [file join $out_dir $name.shift.csv] [dict get $shifts $name]
        lappend report [table_one $corner $results] ""
    }
    if {[catch {file mkdir $out_dir} message]} {
        error "pigtrim: cannot make the folder $out_dir of the tables ($message)"
    }
    foreach {path lines} $files {
        write_lines $path $lines
    }
    puts [join $report \n]
}
