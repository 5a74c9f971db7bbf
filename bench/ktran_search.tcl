#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ktran_search.tcl : V_B search and second simulation of ktran
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project bench ktran.tcl]
source [file join $project bench gate_offset.tcl]

namespace eval ktran_search {
    variable below_mv   8
    variable above_mv   2
    variable sweep_step 1e-4
    variable tolerance  0.1
}

# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

# The same lines that signoff writes for an IHP corner: every model file at
# the corner's sections, the diodes at tt except for ss and ff, the seed,
# the temperature, vdd and the corner's own parameters.
proc ktran_search::header {corner} {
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

proc ktran_search::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# V_S of the core
# ----------------------------------------------------------------------------

# rfin is held at 0 V, so the NMOS and PMOS gates both sit at vb, and V_S
# is the vb at which the inverter output det equals its input.
proc ktran_search::vs_deck {header netlist top {well {}}} {
    variable sweep_step
    return [join [list \
        "* ktran search: V_S of envdet_core" \
        {*}[ktran::fixture $header $netlist 0 $well] \
        "vrf     rfin 0 0" \
        "" \
        ".control" \
        "set num_threads=1" \
        [format "dc vb 0 %.6g %.6g" $top $sweep_step] \
        "meas dc vs when v(xdut.det)=v(vb)" \
        "let vs_mv = vs * 1000" \
        "print vs_mv" \
        ".endc" \
        ".end"] \n]
}

# V_B points from V_S rounded to 0.1 mV, in whole millivolts
proc ktran_search::points {vs_mv} {
    variable below_mv
    variable above_mv
    set centre [expr {round(10.0 * $vs_mv) / 10.0}]
    set points {}
    for {set offset -$below_mv} {$offset <= $above_mv} {incr offset} {
        lappend points $offset [format %.1f [expr {$centre + $offset}]]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Choice of V_B
# ----------------------------------------------------------------------------

# Each run is a dict with vb_mv, k_signed and faults. The largest |k| among
# the runs that pass with a negative k is taken, the lower V_B on a tie.
# The largest |k| among the runs that pass every check with a negative k.
# With unsettled kept, a corner where no run passes takes its largest |k|
# among the runs whose only fault is a drift larger than the tone, marked so.
proc ktran_search::pick {runs {unsettled refuse}} {
    set best [largest $runs {}]
    if {$best ne {}} {
        return [dict replace $best settled 1]
    }
    if {$unsettled eq "keep"} {
        set best [largest $runs {out drifts *}]
        if {$best ne {}} {
            return [dict replace $best settled 0]
        }
    }
    error "ktran: no V_B passes the bench with a negative k"
}

proc ktran_search::largest {runs allowed} {
    set best {}
    foreach run $runs {
        set faults [dict get $run faults]
        if {$allowed eq {} && [llength $faults]} {
            continue
        }
        if {$allowed ne {} && (![llength $faults] || [llength [lsearch -all -inline -not -glob $faults $allowed]])} {
            continue
        }
        if {![string is double -strict [dict get $run k_signed]] || !([dict get $run k_signed] < 0.0)} {
            continue
        }
        if {$best eq {}} {
            set best $run
            continue
        }
        set size [expr {abs([dict get $run k_signed])}]
        set best_size [expr {abs([dict get $best k_signed])}]
        if {$size > $best_size || ($size == $best_size && [dict get $run vb_mv] < [dict get $best vb_mv])} {
            set best $run
        }
    }
    return $best
}

# The V_B table of the bench, or with unsettled kept a study table that
# says of each corner whether its run settled
proc ktran_search::table {rows command commit {unsettled refuse}} {
    set columns $ktran::table_columns
    if {$unsettled eq "keep"} {
        lappend columns settled
    }
    set lines [list "# made by '$command' at commit $commit" [join $columns ,]]
    foreach row $rows {
        set line [format "%s,%.1f,%.6g,%.2f" [dict get $row corner] [dict get $row vb_mv] \
            [dict get $row k_signed] [dict get $row vs_mv]]
        if {$unsettled eq "keep"} {
            append line ,[dict get $row settled]
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# Runs every folder, then returns the ngspice fault of each folder, empty
# for a clean run, so that one failed point does not void the others.
proc ktran_search::run {folders jobs} {
    catch {pigtrim::ngspice::run_all $folders $jobs}
    set faults {}
    foreach folder $folders {
        dict set faults $folder [pigtrim::ngspice::errors [file join $folder run.log]]
    }
    return $faults
}

proc ktran_search::commit {} {
    global project
    if {[catch {exec git -C $project describe --always --dirty --abbrev=12} commit]} {
        error "ktran: cannot name the commit of $project: $commit"
    }
    return $commit
}

proc ktran_search::search {arguments} {
    set options [pigtrim::spec::options "ktran search" $arguments {
        -jobs    4
        -spec    build/spec.json
        -netlist build/extracted/envdet_core.spice
        -folder  build/ktran_search
        -table   bench/ktran_vb.csv
        -well    sizing/well.csv
        -unsettled refuse
    }]
    set jobs [pigtrim::spec::count [dict get $options -jobs] "-jobs"]
    set unsettled [dict get $options -unsettled]
    if {$unsettled ni {refuse keep}} {
        error "ktran search: -unsettled is '$unsettled', not refuse or keep"
    }
    set spec [pigtrim::spec::load [dict get $options -spec]]
    set wells [pigtrim::well::table [dict get $options -well] $spec]
    set netlist [file normalize [dict get $options -netlist]]
    if {![file readable $netlist]} {
        error "ktran: cannot read the netlist $netlist"
    }
    set folder [file normalize [dict get $options -folder]]
    file delete -force $folder
    set commit [commit]

    # V_S at every corner
    set corners [pigtrim::spec::corner_names $spec]
    set folders {}
    foreach name $corners {
        set corner [pigtrim::spec::corner $spec $name]
        set header [file join $folder $name header.spice]
        write $header [header $corner]
        set run [file join $folder $name vs]
        pigtrim::ngspice::prepare $run [vs_deck $header $netlist [dict get $corner params vdet] \
            [pigtrim::well::voltage $wells $name]]
        lappend folders $run
    }
    pigtrim::ngspice::run_all $folders $jobs
    foreach name $corners {
        dict set vs $name [dict get [gate_offset::figures [file join $folder $name vs run.log] vs_mv] vs_mv]
    }

    # every V_B point, each in its own folder
    set folders {}
    foreach name $corners {
        foreach {offset vb_mv} [points [dict get $vs $name]] {
            set run [file join $folder $name vb_$offset]
            pigtrim::ngspice::prepare $run [ktran::deck [file join $folder $name header.spice] $netlist \
                [expr {1e-3 * $vb_mv}] {} {} [pigtrim::well::voltage $wells $name]]
            dict set points $run [list $name $offset $vb_mv]
            lappend folders $run
        }
    }
    set ngspice [run $folders $jobs]

    # figures of each point, whose waveforms are then dropped
    set scan [list "corner,offset_mv,vb_mv,k_signed,tone_phase_deg,drift_mv,tone_mv,gate_mean_mv,pgate_ratio,faults"]
    set rows {}
    foreach name $corners {
        set runs {}
        foreach run $folders {
            lassign [dict get $points $run] corner offset vb_mv
            if {$corner ne $name} {
                continue
            }
            set waves [file join $run waves.txt]
            if {[dict get $ngspice $run] ne {}} {
                set figures {}
                set faults [list "ngspice: [dict get $ngspice $run]"]
            } elseif {[catch {ktran::measure [ktran::load $run]} figures]} {
                set faults [list $figures]
                set figures {}
            } else {
                set faults [ktran::judge $figures]
            }
            file delete $waves
            set k [expr {[dict exists $figures k_signed] ? [dict get $figures k_signed] : "nan"}]
            lappend runs [dict create vb_mv $vb_mv k_signed $k faults $faults]
            set line [list $name $offset $vb_mv]
            foreach key {k_signed tone_phase_deg drift_mv tone_mv gate_mean_mv pgate_ratio} {
                lappend line [expr {[dict exists $figures $key] ? [format %.5g [dict get $figures $key]] : ""}]
            }
            lappend line [string map {, ;} [join $faults {; }]]
            lappend scan [join $line ,]
            puts [join $line ,]
        }
        if {[catch {pick $runs $unsettled} best]} {
            lappend missing $name
            continue
        }
        if {[dict get $best vb_mv] == [lindex [points [dict get $vs $name]] 1] ||
            [dict get $best vb_mv] == [lindex [points [dict get $vs $name]] end]} {
            puts "ktran search: the best V_B at $name lies on the edge of its range"
        }
        lappend rows [dict create corner $name vb_mv [dict get $best vb_mv] k_signed [dict get $best k_signed] \
            vs_mv [dict get $vs $name] settled [dict get $best settled]]
    }
    write [file join $folder scan.csv] "[join $scan \n]\n"
    if {[info exists missing]} {
        error "ktran: no V_B passes with a negative k at [join $missing {, }], so [dict get $options -table] is not written"
    }
    set command "tclsh bench/ktran_search.tcl search -netlist [dict get $options -netlist] -well [dict get $options -well]"
    if {$unsettled eq "keep"} {
        append command " -unsettled keep"
    }
    write [dict get $options -table] [table $rows $command $commit $unsettled]
    puts "ktran search: wrote [dict get $options -table]"
}

# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

# The fundamental row of an ngspice fourier block: magnitude and phase, the
# phase referred to a sine
proc ktran_search::fourier {path node frequency} {
    set text [pigtrim::spec::read_text $path]
    set lines [split $text \n]
    set start [lsearch -exact $lines "Fourier analysis for $node:"]
    if {$start < 0} {
        error "ktran: $path has no fourier analysis for $node"
    }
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
proc ktran_search::ngspice_figures {path amplitude} {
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
    return [dict create k $k pgate_ratio [expr {$pgate / $gate}] \
        gate_mean_mv [dict get [gate_offset::figures $path gate_mean_mv] gate_mean_mv]]
}

# Returns the faults, none when the two figures agree in sign and within
# the tolerance
proc ktran_search::agree {what reference value} {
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

proc ktran_search::judge {full half second} {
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

proc ktran_search::check {arguments} {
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

proc ktran_search::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        search {
            search $arguments
            return 0
        }
        check {
            return [check $arguments]
        }
        default {
            error "ktran: the command is search or check, not '$command'"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ktran_search::main $::argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
