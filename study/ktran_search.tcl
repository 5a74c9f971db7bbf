#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ktran_search.tcl : V_B search of the ktran bench
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project bench ktran_check.tcl]

namespace eval ktran_search {
    variable below_mv   8
    variable above_mv   2
    variable sweep_step 1e-4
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
        ktran_check::write $header [ktran_check::header $corner]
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
    ktran_check::write [file join $folder scan.csv] "[join $scan \n]\n"
    if {[info exists missing]} {
        error "ktran: no V_B passes with a negative k at [join $missing {, }], so [dict get $options -table] is not written"
    }
    set command "tclsh study/ktran_search.tcl search -netlist [dict get $options -netlist] -well [dict get $options -well]"
    if {$unsettled eq "keep"} {
        append command " -unsettled keep"
    }
    ktran_check::write [dict get $options -table] [table $rows $command $commit $unsettled]
    puts "ktran search: wrote [dict get $options -table]"
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc ktran_search::main {arguments} {
    set arguments [lassign $arguments command]
    if {$command ne "search"} {
        error "ktran: the command is search, not '$command' (the check is bench/ktran_check.tcl)"
    }
    search $arguments
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ktran_search::main $::argv} message]} {
        puts stderr $message
        exit 2
    }
}
