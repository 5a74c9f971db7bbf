#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ktran.tcl : carrier-frequency k of the detector core
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice well extract carrier} {
    source [file join $project pigtrim $part.tcl]
}

namespace eval ktran {
    variable carrier_hz    100e6
    variable tone_hz       1e6
    variable vm            5e-3
    variable index         1.0
    variable settle        4e-6
    variable window        2e-6
    variable step          50e-12
    variable load          20e-15
    variable bias          20e-9
    variable gate_bound_mv 1.0
    variable columns       {time v(out) v(xdut.gate) v(xdut.pgate) v(vb) v(rfin)}
    variable table_columns {corner vb_mv k_signed vs_mv}
    variable table         [file join $::project bench ktran_vb.csv]
    variable wells         [file join $::project sizing well.csv]

    # bounds of the carrier check
    variable carrier_bounds {
        carrier_peak_error_pct  1.0
        carrier_error_pct       1.0
        carrier_index_error_pct 1.0
        carrier_phase_deg       1.0
        envelope_phase_deg      1.0
        carrier_residual_pct    1.0
    }
}

# ----------------------------------------------------------------------------
# V_B table
# ----------------------------------------------------------------------------

# The row of one corner, read by Pigtrim's own reader of V_B tables, which
# refuses a bad row anywhere in the file. Without a specification the
# build's is taken, as the bench itself takes it.
proc ktran::read_table {path corner {spec {}}} {
    global project
    variable table_columns
    if {$spec eq {}} {
        set spec [pigtrim::spec::load [file join $project build spec.json]]
    }
    set rows [pigtrim::carrier::read_vb_table $path $spec $table_columns]
    if {![dict exists $rows $corner]} {
        error "ktran: corner $corner is not in $path"
    }
    return [dict get $rows $corner]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The core with its supplies, V_B and the follower's bias, which the bench
# and the V_S sweep of the search share. The well is driven at its voltage,
# or tied to vdet when none is given.
proc ktran::fixture {header netlist vb {well {}}} {
    variable bias
    set well_lines [list "xdut    vdd vdet 0 rfin vb out pbias vdet envdet_core"]
    if {$well ne {}} {
        set well_lines [list "xdut    vdd vdet 0 rfin vb out pbias vnw envdet_core" [format "vnw     vnw  0 %.6g" $well]]
    }
    return [list \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" \
        {*}$well_lines \
        "vdd     vdd  0 {vdd}" \
        "vdet    vdet 0 {vdet}" \
        [format "vb      vb   0 %.6g" $vb] \
        "xmirror pbias pbias vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=1" \
        [format "ibias   pbias 0 %.6g" $bias]]
}

# The carrier starts at zero phase, because a carrier that starts at its
# peak charges C_C, which then discharges only through R_B for hundreds of
# microseconds. A fourier line is added by the second-simulation check.
proc ktran::deck {header netlist vb {amplitude {}} {extra {}} {well {}}} {
    variable carrier_hz
    variable tone_hz
    variable vm
    variable index
    variable settle
    variable window
    variable step
    variable load
    variable bias
    variable columns
    if {$amplitude eq {}} {
        set amplitude $vm
    }
    set probes [join [lrange $columns 1 end]]
    set carrier [format "%.6g * (1 + %.6g * sin(%.16g * time)) * sin(%.16g * time)" \
        $amplitude $index [expr {2.0 * acos(-1) * $tone_hz}] [expr {2.0 * acos(-1) * $carrier_hz}]]
    set lines [list \
        "* ktran: carrier-frequency k of envdet_core" \
        {*}[fixture $header $netlist $vb $well] \
        [format "cload   out  0 %.6g" $load] \
        "brf     rfin 0 v = $carrier" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let out_rest = v(out)" \
        "print out_rest" \
        [format "tran %.6g %.6g %.6g" $step [expr {$settle + $window}] $settle] \
        {*}$extra \
        "linearize $probes" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata waves.txt $probes" \
        ".endc" \
        ".end"]
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# The level of out with no carrier, from the operating point ahead of the
# transient, printed once in the run log
proc ktran::rest_level {log} {
    set text [pigtrim::spec::read_text $log]
    set found [regexp -all -inline -line {^out_rest\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "ktran: $log has [expr {[llength $found] / 2}] lines 'out_rest = number', not one"
    }
    return [pigtrim::spec::number [lindex $found 1] "out_rest in $log"]
}

# The measured window of one run, with the rest level of out beside it
proc ktran::load {folder} {
    set waves [read_waves [file join $folder waves.txt]]
    dict set waves rest [rest_level [file join $folder run.log]]
    return $waves
}

# wrdata writes one time column and the probes, uniformly spaced after
# linearize. A file cut short loses rows or its final newline, and both
# are refused, as is any row that does not read as finite numbers.
proc ktran::read_waves {path} {
    variable columns
    variable settle
    variable window
    variable step
    set text [pigtrim::spec::whole_text $path ktran]
    if {[string trim $text] eq {}} {
        error "ktran: $path is empty"
    }
    set lines [split [string trimright $text \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "ktran: $path has the header '$header', not '$columns'"
    }
    set expected [expr {round($window / $step) + 1}]
    if {[llength $lines] - 1 != $expected} {
        error "ktran: $path has [expr {[llength $lines] - 1}] rows, not $expected"
    }
    set waves [dict create]
    foreach name $columns {
        dict set waves $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "ktran: line $row of $path has [llength $fields] fields, not [llength $columns]"
        }
        foreach name $columns field $fields {
            dict lappend waves $name [pigtrim::spec::number $field "$name on line $row of $path"]
        }
    }

    # window and spacing
    set times [dict get $waves time]
    set tolerance [expr {1e-3 * $step}]
    if {abs([lindex $times 0] - $settle) > $tolerance || abs([lindex $times end] - $settle - $window) > $tolerance} {
        error [format "ktran: %s runs from %.6g s to %.6g s, not %.6g s to %.6g s" \
            $path [lindex $times 0] [lindex $times end] $settle [expr {$settle + $window}]]
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > $tolerance} {
            error [format "ktran: %s is not spaced at %.6g s (%.6g s after %.6g s)" \
                $path $step [expr {$time - $previous}] $previous]
        }
        set previous $time
    }
    return $waves
}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

proc ktran::dot {first second} {
    set sum 0.0
    foreach x $first y $second {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting
proc ktran::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "ktran: the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            for {set inner $column} {$inner < $size} {incr inner} {
                lset matrix $row $inner [expr {[lindex $matrix $row $inner] - $factor * [lindex $matrix $column $inner]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set inner [expr {$row + 1}]} {$inner < $size} {incr inner} {
            set sum [expr {$sum - [lindex $matrix $row $inner] * [lindex $result $inner]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Coefficients of the columns that best fit the values, and the residual
proc ktran::fit {basis values} {
    set matrix {}
    set vector {}
    foreach first $basis {
        set row {}
        foreach second $basis {
            lappend row [dot $first $second]
        }
        lappend matrix $row
        lappend vector [dot $first $values]
    }
    set coefficients [solve $matrix $vector]
    set residual $values
    foreach column $basis coefficient $coefficients {
        set residual [lmap value $residual x $column {expr {$value - $coefficient * $x}}]
    }
    return [list $coefficients $residual]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Time is centred on the window for the trend, and taken from the start of
# the run for the tones, so that sin is in phase with the envelope.
proc ktran::basis {times frequencies} {
    set first [lindex $times 0]
    set half [expr {0.5 * ([lindex $times end] - $first)}]
    set middle [expr {$first + $half}]
    set basis [list [lmap time $times {expr {1.0}}] [lmap time $times {expr {($time - $middle) / $half}}]]
    foreach frequency $frequencies {
        set omega [expr {2.0 * acos(-1) * $frequency}]
        lappend basis [lmap time $times {expr {sin($omega * $time)}}] [lmap time $times {expr {cos($omega * $time)}}]
    }
    return $basis
}

proc ktran::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Phase of a sin and cos pair in degrees, zero for a pure sin
proc ktran::phase {sine cosine} {
    return [expr {atan2($cosine, $sine) * 180.0 / acos(-1)}]
}

# The carrier must be v_m (1 + m sin(w_m t)) sin(w_c t), so rfin is fitted
# with the carrier and its two sidebands in phase and in quadrature.
proc ktran::carrier_figures {times rfin amplitude} {
    variable carrier_hz
    variable tone_hz
    variable index
    set carrier_omega [expr {2.0 * acos(-1) * $carrier_hz}]
    set tone_omega [expr {2.0 * acos(-1) * $tone_hz}]
    set sine [lmap time $times {expr {sin($carrier_omega * $time)}}]
    set basis [list \
        [lmap time $times {expr {1.0}}] \
        $sine \
        [lmap time $times {expr {cos($carrier_omega * $time)}}] \
        [lmap time $times carrier $sine {expr {$carrier * sin($tone_omega * $time)}}] \
        [lmap time $times carrier $sine {expr {$carrier * cos($tone_omega * $time)}}]]
    lassign [fit $basis $rfin] coefficients residual
    lassign $coefficients offset in_phase quadrature envelope_sine envelope_cosine
    set fitted [expr {hypot($in_phase, $quadrature)}]
    if {$fitted < 1e-6 * $amplitude} {
        error "ktran: rfin carries no carrier"
    }
    set fitted_index [expr {hypot($envelope_sine, $envelope_cosine) / $fitted}]
    set peak [tcl::mathfunc::max {*}[lmap value $rfin {expr {abs($value)}}]]
    set expected_peak [expr {(1.0 + $index) * $amplitude}]
    set rms [expr {sqrt([dot $residual $residual] / [llength $residual])}]
    return [dict create \
        carrier_peak_mv         [expr {1e3 * $peak}] \
        carrier_peak_error_pct  [expr {100.0 * abs($peak - $expected_peak) / $expected_peak}] \
        carrier_mv              [expr {1e3 * $fitted}] \
        carrier_error_pct       [expr {100.0 * abs($fitted - $amplitude) / $amplitude}] \
        carrier_index           $fitted_index \
        carrier_index_error_pct [expr {100.0 * abs($fitted_index - $index) / $index}] \
        carrier_phase_deg       [phase $in_phase $quadrature] \
        envelope_phase_deg      [phase $envelope_sine $envelope_cosine] \
        carrier_residual_pct    [expr {100.0 * $rms / $amplitude}]]
}

# Carrier amplitude on a node, after its mean and trend
proc ktran::carrier_amplitude {basis values} {
    lassign [fit $basis $values] coefficients
    return [expr {hypot([lindex $coefficients 2], [lindex $coefficients 3])}]
}

# Every figure of the bench from the measured window
proc ktran::measure {waves {amplitude {}}} {
    variable vm
    variable carrier_hz
    variable tone_hz
    if {$amplitude eq {}} {
        set amplitude $vm
    }
    set times [dict get $waves time]
    set out [dict get $waves v(out)]
    set gate [dict get $waves v(xdut.gate)]
    set pgate [dict get $waves v(xdut.pgate)]
    set vb [dict get $waves v(vb)]
    set carrier [carrier_figures $times [dict get $waves v(rfin)] $amplitude]

    # The 2 MHz and 3 MHz harmonics are fitted too, because a trend alone
    # takes up part of them over two periods, which showed as a drift of
    # 0.9 mV on a settled out and moved k by 1 percent.
    lassign [fit [basis $times [list $tone_hz [expr {2.0 * $tone_hz}] [expr {3.0 * $tone_hz}]]] $out] coefficients
    lassign $coefficients level slope sine cosine second_sine second_cosine
    set tone [expr {hypot($sine, $cosine)}]
    set k_abs [expr {$tone / ($amplitude * $amplitude)}]

    # The sign is that of the shift of out's mean under the carrier, which
    # is the detector's polarity at low frequency. The tone's phase is no
    # guide, because where the node pole lies below 1 MHz the tone lags the
    # envelope by about 90 degrees and its in-phase part can take either sign.
    if {![dict exists $waves rest]} {
        error "ktran: the waveforms carry no rest level of out"
    }
    set shift [expr {$level - [dict get $waves rest]}]
    set k_signed [expr {$shift < 0.0 ? -$k_abs : $k_abs}]

    # carrier on both gate nodes
    set carrier_basis [basis $times $carrier_hz]
    set gate_carrier [carrier_amplitude $carrier_basis $gate]
    set pgate_carrier [carrier_amplitude $carrier_basis $pgate]
    if {$gate_carrier < 1e-6 * $amplitude} {
        error "ktran: the NMOS gates carry no carrier"
    }

    set figures [dict create \
        k_abs          $k_abs \
        k_signed       $k_signed \
        tone_mv        [expr {1e3 * $tone}] \
        tone_phase_deg [phase $sine $cosine] \
        tone2_mv       [expr {1e3 * hypot($second_sine, $second_cosine)}] \
        drift_mv       [expr {1e3 * abs($slope) * 2.0}] \
        out_mean_mv    [expr {1e3 * $level}] \
        shift_mv       [expr {1e3 * $shift}] \
        gate_mean_mv   [expr {1e3 * [mean [lmap x $gate y $vb {expr {$x - $y}}]]}] \
        vb_mv          [expr {1e3 * [mean $vb]}] \
        coupling_ratio [expr {$gate_carrier / $amplitude}] \
        pgate_ratio    [expr {$pgate_carrier / $gate_carrier}]]
    return [dict merge $figures $carrier]
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# Returns the faults, none when the run passes
proc ktran::judge {figures} {
    variable carrier_bounds
    variable gate_bound_mv
    set faults {}
    dict for {name bound} $carrier_bounds {
        set value [dict get $figures $name]
        if {abs($value) > $bound} {
            lappend faults [format "carrier check: %s is %.4g, beyond %g" $name $value $bound]
        }
    }
    set gate [dict get $figures gate_mean_mv]
    if {abs($gate) > $gate_bound_mv} {
        lappend faults [format "gate mean is %.4g mV from vb, beyond %g mV" $gate $gate_bound_mv]
    }
    set drift [dict get $figures drift_mv]
    set tone [dict get $figures tone_mv]
    if {$drift > $tone} {
        lappend faults [format "out drifts %.4g mV over the window, more than its %.4g mV tone" $drift $tone]
    }
    set k [dict get $figures k_signed]
    if {$k > 0.0} {
        lappend faults [format "k is %.4g 1/V, positive, so out rises with the envelope" $k]
    }
    return $faults
}

# Every figure is printed before a fault is raised
proc ktran::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    set faults [judge $figures]
    if {[llength $faults]} {
        error "ktran: [join $faults {; }]"
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# One run in its own folder, returning the figures
proc ktran::simulate {folder header netlist vb {amplitude {}} {well {}}} {
    file delete -force $folder
    pigtrim::ngspice::prepare $folder [deck $header $netlist $vb $amplitude {} $well]
    pigtrim::ngspice::run_all [list $folder] 1
    return [measure [load $folder] $amplitude]
}

proc ktran::main {arguments} {
    global project
    variable table
    variable wells
    if {[llength $arguments]} {
        error "ktran: unexpected argument '[join $arguments]' (the bench takes its settings from signoff)"
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "ktran: $name is not set (the bench runs under signoff)"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set vb [expr {1e-3 * [dict get [read_table $table $corner] vb_mv]}]
    set spec [pigtrim::spec::load [file join $project build spec.json]]
    set well [pigtrim::well::voltage [pigtrim::well::read $wells $spec] $corner]
    return [report [simulate [file join $::env(SIGNOFF_DIR) ktran] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $vb {} $well]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ktran::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
