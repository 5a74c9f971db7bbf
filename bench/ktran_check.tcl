#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ktran_check.tcl : second simulation of the ktran bench
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project bench ktran.tcl]
source [file join $project bench gate_offset.tcl]

namespace eval ktran_check {
    variable tolerance 0.1
}

# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

# The same lines that signoff writes for an IHP corner: every model file at
# the corner's sections, the diodes at tt except for ss and ff, the seed,
# the temperature, vdd and the corner's own parameters.
proc ktran_check::header {corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "ktran: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set sections [list \
        MOSlv mos_$process \
        MOShv mos_$process \
        RES   res_[expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}] \
        CAP   cap_[expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}] \
        HBT   hbt_[expr {[dict exists $corner hbt] ? [dict get $corner hbt] : "typ"}] \
        DIO   dio_[expr {$process in {ss ff} ? $process : "tt"}]]
    set lines [list "* [dict get $corner name]"]
    foreach {file section} $sections {
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    lappend lines ".include $folder/sg13g2_bondpad.lib" \
        ".option seed=1 " \
        [format ".temp %g" [dict get $corner temp]] \
        [format ".param vdd=%g" [dict get $corner vdd]]
    dict for {name value} [dict get $corner params] {
        lappend lines [format ".param %s=%g" $name $value]
    }
    return "[join $lines \n]\n"
}

proc ktran_check::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

# The fundamental row of an ngspice fourier block: magnitude and phase, the
# phase referred to a sine. The log must be whole and hold exactly one block
# for the node.
proc ktran_check::fourier {path node frequency} {
    set lines [gate_offset::log_lines $path]
    if {[lindex $lines end] ne {}} {
        error "ktran: $path does not end in a newline, so the run was cut short"
    }
    set starts [lsearch -all -exact $lines "Fourier analysis for $node:"]
    if {![llength $starts]} {
        error "ktran: $path has no fourier analysis for $node"
    }
    if {[llength $starts] > 1} {
        error "ktran: $path holds [llength $starts] fourier analyses for $node, not one"
    }
    set start [lindex $starts 0]
    foreach line [lrange $lines [expr {$start + 1}] [expr {$start + 8}]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "1"} {
            if {[llength $fields] != 6} {
                error "ktran: the fundamental of $node in $path reads '[string trim $line]'"
            }
            set found [pigtrim::spec::number [lindex $fields 1] "fourier frequency of $node in $path"]
            if {abs($found - $frequency) > 1e-6 * $frequency} {
                error "ktran: the fundamental of $node in $path lies at $found Hz, not $frequency Hz"
            }
            return [list [pigtrim::spec::number [lindex $fields 2] "fourier magnitude of $node in $path"] \
                [pigtrim::spec::number [lindex $fields 3] "fourier phase of $node in $path"]]
        }
    }
    error "ktran: $path has no fundamental in the fourier analysis of $node"
}

# The same figures from ngspice's own fourier and meas. k is taken over the
# last tone period, its sign from out's projection on the envelope, and the
# gate ratio over the last carrier period.
proc ktran_check::ngspice_figures {path amplitude} {
    set gate_mean_mv [dict get [gate_offset::figures $path gate_mean_mv] gate_mean_mv]
    lassign [fourier $path v(out) $ktran::tone_hz] magnitude phase
    lassign [fourier $path envelope $ktran::tone_hz] envelope_magnitude envelope_phase
    if {abs($envelope_magnitude - 1.0) > 1e-3} {
        error "ktran: the envelope in $path has the magnitude $envelope_magnitude, not 1"
    }
    set k [expr {$magnitude / ($amplitude * $amplitude)}]
    if {cos(($phase - $envelope_phase) * acos(-1) / 180.0) < 0.0} {
        set k [expr {-$k}]
    }
    set gate [lindex [fourier $path v(xdut.gate) $ktran::carrier_hz] 0]
    set pgate [lindex [fourier $path v(xdut.pgate) $ktran::carrier_hz] 0]
    if {$gate == 0.0} {
        error "ktran: the gate carries no carrier in the fourier of $path"
    }
    return [dict create k $k pgate_ratio [expr {$pgate / $gate}] gate_mean_mv $gate_mean_mv]
}

# Returns the faults, none when the two figures agree in sign and within
# the tolerance
proc ktran_check::agree {what reference value} {
    variable tolerance
    if {$reference == 0.0 || $reference * $value <= 0.0} {
        return [list [format "%s: %.4g and %.4g differ in sign" $what $reference $value]]
    }
    set ratio [expr {$value / $reference}]
    if {abs($ratio - 1.0) > $tolerance} {
        return [list [format "%s: %.4g is %.4g times %.4g" $what $value $ratio $reference]]
    }
    return {}
}

proc ktran_check::judge {full half second} {
    set faults {}
    foreach {what figures} [list "full carrier" $full "half carrier" $half] {
        foreach fault [ktran::judge $figures] {
            lappend faults "$what: $fault"
        }
    }
    lappend faults {*}[agree "k by fourier against the fit" [dict get $full k_signed] [dict get $second k]]
    lappend faults {*}[agree "k at half the carrier against the full" [dict get $full k_signed] [dict get $half k_signed]]
    lappend faults {*}[agree "gate mean by meas against the bench" [dict get $full gate_mean_mv] \
        [dict get $second gate_mean_mv]]
    lappend faults {*}[agree "pgate ratio by fourier against the fit" [dict get $full pgate_ratio] \
        [dict get $second pgate_ratio]]
    return $faults
}

proc ktran_check::check {arguments} {
    set options [pigtrim::spec::options "ktran check" $arguments {
        -corner  tt_27
        -jobs    2
        -spec    build/spec.json
        -netlist build/xschem/envdet_core.spice
        -table   bench/ktran_vb.csv
        -well    sizing/well.csv
        -folder  build/checks/ktran
    }]
    set jobs [pigtrim::spec::count [dict get $options -jobs] "-jobs"]
    set spec [pigtrim::spec::load [dict get $options -spec]]
    set name [dict get $options -corner]
    set corner [pigtrim::spec::corner $spec $name]
    set well [pigtrim::well::voltage [pigtrim::well::table [dict get $options -well] $spec] $name]
    set netlist [file normalize [dict get $options -netlist]]
    if {![file readable $netlist]} {
        error "ktran: cannot read the netlist $netlist"
    }
    set vb [expr {1e-3 * [dict get [ktran::read_table [dict get $options -table] $name] vb_mv]}]
    set folder [file normalize [dict get $options -folder]]
    file delete -force $folder
    set header [file join $folder header.spice]
    write $header [header $corner]

    # the bench's run with a fourier of the last period, and half the carrier
    set omega [expr {2.0 * acos(-1) * $ktran::tone_hz}]
    set full [file join $folder full]
    set half [file join $folder half]
    set amplitude $ktran::vm
    pigtrim::ngspice::prepare $full [ktran::deck $header $netlist $vb $amplitude [list \
        [format "let envelope = sin(%.16g * time)" $omega] \
        [format "fourier %.6g v(out) envelope" $ktran::tone_hz] \
        [format "fourier %.6g v(xdut.gate) v(xdut.pgate)" $ktran::carrier_hz] \
        "let offset = v(xdut.gate) - v(vb)" \
        [format "meas tran gate_offset avg offset from=%.6g to=%.6g" $ktran::settle \
            [expr {$ktran::settle + $ktran::window}]] \
        "let gate_mean_mv = gate_offset * 1000" \
        "print gate_mean_mv"] $well]
    pigtrim::ngspice::prepare $half [ktran::deck $header $netlist $vb [expr {0.5 * $amplitude}] {} $well]
    pigtrim::ngspice::run_all [list $full $half] $jobs
    set full_figures [ktran::measure [ktran::load $full] $amplitude]
    set half_figures [ktran::measure [ktran::load $half] [expr {0.5 * $amplitude}]]
    set second [ngspice_figures [file join $full run.log] $amplitude]

    foreach {figure value} [list \
        vb_mv                [expr {1e3 * $vb}] \
        k_fit                [dict get $full_figures k_signed] \
        k_fourier            [dict get $second k] \
        k_half               [dict get $half_figures k_signed] \
        tone_ratio           [expr {[dict get $full_figures tone_mv] / [dict get $half_figures tone_mv]}] \
        gate_mean_mv         [dict get $full_figures gate_mean_mv] \
        gate_mean_meas_mv    [dict get $second gate_mean_mv] \
        pgate_ratio          [dict get $full_figures pgate_ratio] \
        pgate_ratio_fourier  [dict get $second pgate_ratio]] {
        puts [format "%s = %.6g" $figure $value]
    }
    set faults [judge $full_figures $half_figures $second]
    foreach fault $faults {
        puts "ktran check: $fault"
    }
    if {[llength $faults]} {
        return 1
    }
    puts "ktran check: the bench agrees with ngspice's fourier and meas and with half the carrier at $name"
    return 0
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ktran_check::check $::argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
