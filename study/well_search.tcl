#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# well_search.tcl : n-well voltage search of the transient study
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project study ktran_search.tcl]
source [file join $project study table.tcl]

namespace eval well_search {
    variable step_mv        100
    variable first_mv       -4
    variable last_mv        -1
    variable sweep_step     1e-4
    variable current_max_na 450.0
    variable well_max_na    1.0
    variable point_columns  {vb_mv k_signed detector_na well_na}

    # columns of the scan and the kind of each (study/table.tcl)
    variable scan_kinds {
        corner      corner
        vnw_mv      vdd_mv
        forward_mv  number
        vs_mv       vdet_mv
        vb_mv       vdet_mv
        k_signed    negative
        detector_na {least 0}
        well_na     number
        edge        flag
        faults      text
    }
    variable scan_columns [dict keys $scan_kinds]
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

# Well voltages in mV from vdet down to vss, and at the corners named for
# reverse bias on up to vdd, each in steps of step_mv. Wells below the
# lowest are left out.
proc well_search::wells {corner reverse {lowest 0}} {
    variable step_mv
    set vdet_mv [expr {round(1e3 * [dict get $corner params vdet])}]
    set vdd_mv [expr {round(1e3 * [dict get $corner vdd])}]
    set wells {}
    for {set well $vdet_mv} {$well >= $lowest} {incr well -$step_mv} {
        lappend wells $well
    }
    if {[dict get $corner name] in $reverse} {
        for {set well [expr {$vdet_mv + $step_mv}]} {$well <= $vdd_mv} {incr well $step_mv} {
            if {$well >= $lowest} {
                lappend wells $well
            }
        }
    }
    return $wells
}

# V_B points from first_mv to last_mv about V_S rounded to 0.1 mV, in
# whole millivolts
proc well_search::points {vs_mv} {
    variable first_mv
    variable last_mv
    set centre [expr {round(10.0 * $vs_mv) / 10.0}]
    set points {}
    for {set offset $first_mv} {$offset <= $last_mv} {incr offset} {
        lappend points [format %.1f [expr {$centre + $offset}]]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# V_S, and the currents of vdet and vnw along the sweep of vb without carrier,
# so that the detector and well currents can be read at any V_B
proc well_search::sweep_deck {header netlist top well} {
    variable sweep_step
    return [join [list \
        "* well search: V_S and currents of envdet_core" \
        {*}[ktran::fixture $header $netlist 0 $well] \
        "vrf     rfin 0 0" \
        "" \
        ".control" \
        "set num_threads=1" \
        [format "dc vb 0 %.6g %.6g" $top $sweep_step] \
        "meas dc vs when v(xdut.det)=v(vb)" \
        "let vs_mv = vs * 1000" \
        "print vs_mv" \
        "let detector = -i(vdet)" \
        "let well = -i(vnw)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata currents.txt detector well" \
        ".endc" \
        ".end"] \n]
}

# The sweep as rows of vb, detector current and well current. A file cut
# short, a garbled row or a sweep that does not run from 0 V at its step is
# refused.
proc well_search::read_currents {path top} {
    variable sweep_step
    set text [pigtrim::spec::whole_text $path "well search"]
    set lines [split [string trimright $text \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 3 || [lrange $header 1 end] ne {detector well}} {
        error "well search: $path has the header '[lindex $lines 0]', not a sweep, detector and well"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "well search: line $number of $path has [llength $fields] fields, not 3"
        }
        lappend rows [lmap field $fields {pigtrim::spec::number $field "line $number of $path"}]
    }
    set expected [expr {round($top / $sweep_step) + 1}]
    if {[llength $rows] != $expected} {
        error [format "well search: %s has %d rows, not the %d of a sweep to %g V" $path [llength $rows] $expected $top]
    }
    set index 0
    foreach row $rows {
        if {abs([lindex $row 0] - $index * $sweep_step) > 1e-3 * $sweep_step} {
            error [format "well search: line %d of %s lies at %.6g V, not %.6g V" \
                [expr {$index + 2}] $path [lindex $row 0] [expr {$index * $sweep_step}]]
        }
        incr index
    }
    return $rows
}

# Detector and well currents in nA at a V_B on the sweep, interpolated
# between its two neighbouring rows
proc well_search::currents_at {rows vb} {
    variable sweep_step
    set position [expr {$vb / $sweep_step}]
    set index [expr {int(floor($position + 1e-9))}]
    if {$index < 0 || $index >= [llength $rows]} {
        error [format "well search: %.6g V lies outside the sweep" $vb]
    }
    set fraction [expr {$position - $index}]
    if {$fraction < 1e-6 || $index == [llength $rows] - 1} {
        lassign [lindex $rows $index] sweep detector well
        return [list [expr {1e9 * $detector}] [expr {1e9 * $well}]]
    }
    lassign [lindex $rows $index] sweep detector_low well_low
    lassign [lindex $rows [expr {$index + 1}]] sweep detector_high well_high
    return [list [expr {1e9 * ($detector_low + $fraction * ($detector_high - $detector_low))}] \
        [expr {1e9 * ($well_low + $fraction * ($well_high - $well_low))}]]
}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

# The reasons that a scan row may not be chosen, none when it may
proc well_search::refusals {row} {
    variable current_max_na
    variable well_max_na
    if {[dict get $row faults] ne {}} {
        return [list "no V_B passes the bench: [dict get $row faults]"]
    }
    set faults {}
    if {[dict get $row vnw_mv] < 0.0} {
        lappend faults [format "the well lies at %g mV, below vss" [dict get $row vnw_mv]]
    }
    if {abs([dict get $row well_na]) >= $well_max_na} {
        lappend faults [format "the well carries %.4g nA, not below %g nA, so its junction conducts" \
            [dict get $row well_na] $well_max_na]
    }
    if {[dict get $row detector_na] > $current_max_na} {
        lappend faults [format "the detector draws %.4g nA, beyond %g nA" [dict get $row detector_na] $current_max_na]
    }
    if {!([dict get $row k_signed] < 0.0)} {
        lappend faults [format "k is %.4g 1/V, not negative" [dict get $row k_signed]]
    }
    return $faults
}

# At each corner the row of the largest |k| among those that may be chosen.
# On equal |k| the well nearer vdet is taken, and then the higher one, so
# that the junction is forward biased no more than it must be.
proc well_search::choose {rows spec} {
    set chosen {}
    foreach name [pigtrim::spec::corner_names $spec] {
        set vdet_mv [expr {1e3 * [dict get [pigtrim::spec::corner $spec $name] params vdet]}]
        set best {}
        set found 0
        foreach row $rows {
            if {[dict get $row corner] ne $name} {
                continue
            }
            incr found
            if {[llength [refusals $row]]} {
                continue
            }
            if {$best eq {} || [better $row $best $vdet_mv]} {
                set best $row
            }
        }
        if {!$found} {
            error "well search: the scan has no row at $name"
        }
        if {$best eq {}} {
            error "well search: no well at $name gives a settled negative k with the junction off and the current within bounds"
        }
        dict set chosen $name $best
    }
    return $chosen
}

proc well_search::better {row best vdet_mv} {
    set size [expr {abs([dict get $row k_signed])}]
    set best_size [expr {abs([dict get $best k_signed])}]
    if {$size != $best_size} {
        return [expr {$size > $best_size}]
    }
    set distance [expr {abs([dict get $row vnw_mv] - $vdet_mv)}]
    set best_distance [expr {abs([dict get $best vnw_mv] - $vdet_mv)}]
    if {$distance != $best_distance} {
        return [expr {$distance < $best_distance}]
    }
    return [expr {[dict get $row vnw_mv] > [dict get $best vnw_mv]}]
}

# ----------------------------------------------------------------------------
# Scan file
# ----------------------------------------------------------------------------

proc well_search::scan_line {row} {
    variable scan_columns
    set fields {}
    foreach column $scan_columns {
        set value [dict get $row $column]
        if {$column eq "faults"} {
            lappend fields [string map {, ;} $value]
        } elseif {$column eq "corner"} {
            lappend fields $value
        } elseif {$value eq {}} {
            lappend fields {}
        } elseif {$column in {vnw_mv forward_mv edge}} {
            lappend fields [format %g $value]
        } else {
            lappend fields [format %.6g $value]
        }
    }
    return [join $fields ,]
}

# The scan's rows as dicts. The first line names the run, the header must
# name the columns exactly, and a row where no V_B passed has its faults and
# no V_B, k or currents. The forward bias is vdet less the well.
proc well_search::read_scan {path spec} {
    variable scan_kinds
    variable point_columns
    if {![string match #* [lindex [split [pigtrim::spec::read_text $path] \n] 0]]} {
        error "well search: $path does not begin with a comment naming the run that made it"
    }
    set rows {}
    set seen {}
    foreach {number row} [study_table::read "well search" $path $spec $scan_kinds exact $point_columns] {
        set failed [expr {[dict get $row faults] ne {}}]
        foreach column $point_columns {
            if {$failed && [dict get $row $column] ne {}} {
                error "well search: line $number of $path gives $column beside the faults of a point that did not pass"
            }
            if {!$failed && [dict get $row $column] eq {}} {
                error "well search: line $number of $path gives no $column and no faults"
            }
        }
        set vdet_mv [expr {1e3 * [dict get [pigtrim::spec::corner $spec [dict get $row corner]] params vdet]}]
        set forward_mv [expr {$vdet_mv - [dict get $row vnw_mv]}]
        if {abs([dict get $row forward_mv] - $forward_mv) > 1e-3} {
            error [format "well search: forward_mv on line %d of %s is %g mV, not vdet less the well (%g mV)" \
                $number $path [dict get $row forward_mv] $forward_mv]
        }
        set key [list [dict get $row corner] [dict get $row vnw_mv]]
        if {$key in $seen} {
            error "well search: $path gives [dict get $row corner] with the well at [dict get $row vnw_mv] mV twice"
        }
        lappend seen $key
        lappend rows $row
    }
    return $rows
}

proc well_search::table_text {chosen comment} {
    set lines [list "# $comment" corner,vnw_mv]
    dict for {name row} $chosen {
        lappend lines "$name,[format %g [dict get $row vnw_mv]]"
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Targets of the bias loop
# ----------------------------------------------------------------------------

# Each corner's chosen row beside its row with the well at vdet, and the
# span of the chosen wells and currents over the corners that are biased and
# that are not
proc well_search::summary {rows chosen spec} {
    set lines [list [format "%-8s %8s %9s %9s %11s %10s %11s %9s" corner {vnw mV} {fwd mV} {k 1/V} \
        {I_det nA} {I_well nA} {I_vdet nA} {k_vdet}]]
    set biased {}
    set unbiased {}
    dict for {name row} $chosen {
        set vdet_mv [expr {1e3 * [dict get [pigtrim::spec::corner $spec $name] params vdet]}]
        set at_vdet {}
        foreach candidate $rows {
            if {[dict get $candidate corner] eq $name && [dict get $candidate vnw_mv] == $vdet_mv} {
                set at_vdet $candidate
            }
        }
        set vdet_current -
        set vdet_k -
        if {$at_vdet ne {} && [dict get $at_vdet faults] eq {}} {
            set vdet_current [format %.4g [dict get $at_vdet detector_na]]
            set vdet_k [format %.1f [dict get $at_vdet k_signed]]
        }
        lappend lines [format "%-8s %8g %9g %9.1f %11.4g %10.3g %11s %9s" $name [dict get $row vnw_mv] \
            [dict get $row forward_mv] [dict get $row k_signed] [dict get $row detector_na] [dict get $row well_na] \
            $vdet_current $vdet_k]
        if {[dict get $row vnw_mv] != $vdet_mv} {
            lappend biased $row
        } else {
            lappend unbiased $row
        }
    }
    set worst {}
    dict for {name row} $chosen {
        if {$worst eq {} || abs([dict get $row k_signed]) < abs([dict get $worst k_signed])} {
            set worst $row
        }
    }
    lappend lines [format "worst corner %s, k %.1f 1/V" [dict get $worst corner] [dict get $worst k_signed]]
    foreach {what group} [list "wells moved from vdet" $biased "wells left at vdet" $unbiased] {
        if {![llength $group]} {
            lappend lines "$what: none"
            continue
        }
        set currents [lmap row $group {dict get $row detector_na}]
        set wells [lmap row $group {dict get $row vnw_mv}]
        lappend lines [format "%s: %s, wells %g mV to %g mV, detector current %.4g nA to %.4g nA" $what \
            [join [lmap row $group {dict get $row corner}] { }] [tcl::mathfunc::min {*}$wells] \
            [tcl::mathfunc::max {*}$wells] [tcl::mathfunc::min {*}$currents] [tcl::mathfunc::max {*}$currents]]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc well_search::offset {text what} {
    if {![regexp {^-?[0-9]+$} [string trim $text]]} {
        error "well search: $what is '$text', not a whole number of millivolts"
    }
    return [scan [string trim $text] %d]
}

proc well_search::search {arguments} {
    variable first_mv
    variable last_mv
    variable point_columns
    set options [pigtrim::spec::options "well search" $arguments {
        -jobs    4
        -spec    build/spec.json
        -netlist build/extracted/envdet_core.spice
        -folder  build/well_search
        -scan    study/well_scan.csv
        -table   sizing/well.csv
        -corners all
        -reverse ff_85
        -lowest  0
        -first   -4
        -last    -1
    }]
    set jobs [pigtrim::spec::count [dict get $options -jobs] "-jobs"]
    set lowest [pigtrim::spec::count [dict get $options -lowest] "-lowest" 0]
    set first_mv [offset [dict get $options -first] "-first"]
    set last_mv [offset [dict get $options -last] "-last"]
    if {$first_mv > $last_mv} {
        error "well search: -first $first_mv lies above -last $last_mv"
    }
    set spec [pigtrim::spec::load [dict get $options -spec]]
    set reverse [split [dict get $options -reverse] ,]
    foreach name $reverse {
        pigtrim::spec::corner $spec $name
    }
    set names [pigtrim::spec::corner_names $spec]
    if {[dict get $options -corners] ne "all"} {
        set names [split [dict get $options -corners] ,]
    }
    foreach name $names {
        pigtrim::spec::corner $spec $name
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "well search: corner $name is named twice in -corners"
        }
    }
    set netlist [file normalize [dict get $options -netlist]]
    if {![file readable $netlist]} {
        error "well search: cannot read the netlist $netlist"
    }
    set folder [file normalize [dict get $options -folder]]
    file delete -force $folder
    set commit [ktran_search::commit]

    # V_S and currents at every corner and well
    set cases {}
    set folders {}
    foreach name $names {
        set corner [pigtrim::spec::corner $spec $name]
        set header [file join $folder $name header.spice]
        ktran_check::write $header [ktran_check::header $corner]
        foreach well_mv [wells $corner $reverse $lowest] {
            set run [file join $folder $name well_$well_mv sweep]
            pigtrim::ngspice::prepare $run [sweep_deck $header $netlist [dict get $corner params vdet] \
                [expr {1e-3 * $well_mv}]]
            lappend folders $run
            lappend cases [list $name $well_mv $header [file dirname $run]]
        }
    }
    pigtrim::ngspice::run_all $folders $jobs

    # every V_B point of every well, each in its own folder
    set folders {}
    set swept {}
    foreach case $cases {
        lassign $case name well_mv header base
        set top [dict get [pigtrim::spec::corner $spec $name] params vdet]
        set vs_mv [dict get [gate_offset::figures [file join $base sweep run.log] vs_mv] vs_mv]
        dict set swept $base [list $vs_mv [read_currents [file join $base sweep currents.txt] $top]]
        file delete [file join $base sweep currents.txt]
        foreach vb_mv [points $vs_mv] {
            set run [file join $base vb_$vb_mv]
            pigtrim::ngspice::prepare $run [ktran::deck $header $netlist [expr {1e-3 * $vb_mv}] {} {} \
                [expr {1e-3 * $well_mv}]]
            lappend folders $run
        }
    }
    puts "well search: [llength $cases] wells and [llength $folders] transient runs on $jobs workers"
    set ngspice [ktran_search::run $folders $jobs]

    # figures of each point, whose waveforms are then dropped
    set point_lines [list "corner,vnw_mv,vb_mv,k_signed,detector_na,well_na,drift_mv,tone_mv,gate_mean_mv,faults"]
    set rows {}
    foreach case $cases {
        lassign $case name well_mv header base
        lassign [dict get $swept $base] vs_mv currents
        set vdet_mv [expr {1e3 * [dict get [pigtrim::spec::corner $spec $name] params vdet]}]
        set runs {}
        foreach vb_mv [points $vs_mv] {
            set run [file join $base vb_$vb_mv]
            if {[dict get $ngspice $run] ne {}} {
                set figures {}
                set faults [list "ngspice: [dict get $ngspice $run]"]
            } elseif {[catch {ktran::measure [ktran::load $run]} figures]} {
                set faults [list $figures]
                set figures {}
            } else {
                set faults [ktran::judge $figures]
            }
            file delete [file join $run waves.txt]
            lassign [currents_at $currents [expr {1e-3 * $vb_mv}]] detector_na well_na
            set k [expr {[dict exists $figures k_signed] ? [dict get $figures k_signed] : "nan"}]
            lappend runs [dict create vb_mv $vb_mv k_signed $k faults $faults detector_na $detector_na well_na $well_na]
            set line [list $name $well_mv $vb_mv]
            lappend line [expr {$k eq "nan" ? "" : [format %.6g $k]}] [format %.6g $detector_na] [format %.6g $well_na]
            foreach key {drift_mv tone_mv gate_mean_mv} {
                lappend line [expr {[dict exists $figures $key] ? [format %.5g [dict get $figures $key]] : ""}]
            }
            lappend line [string map {, ;} [join $faults {; }]]
            lappend point_lines [join $line ,]
            puts [join $line ,]
        }
        set row [dict create corner $name vnw_mv $well_mv forward_mv [expr {$vdet_mv - $well_mv}] vs_mv $vs_mv \
            edge 0 faults {}]
        if {[catch {ktran_search::pick $runs} best]} {
            set reasons [lsort -unique [concat {*}[lmap run $runs {dict get $run faults}]]]
            foreach column $point_columns {
                dict set row $column {}
            }
            dict set row faults [join $reasons {; }]
        } else {
            foreach column $point_columns {
                dict set row $column [dict get $best $column]
            }
            set ends [list [lindex [points $vs_mv] 0] [lindex [points $vs_mv] end]]
            dict set row edge [expr {[dict get $best vb_mv] in $ends}]
        }
        lappend rows $row
    }
    ktran_check::write [file join $folder points.csv] "[join $point_lines \n]\n"

    set command "tclsh study/well_search.tcl search -netlist [dict get $options -netlist] -corners [dict get $options -corners] -reverse [dict get $options -reverse] -lowest $lowest -first $first_mv -last $last_mv"
    set lines [list "# made by '$command' at commit $commit" [join $well_search::scan_columns ,]]
    foreach row $rows {
        lappend lines [scan_line $row]
    }
    ktran_check::write [dict get $options -scan] "[join $lines \n]\n"
    puts "well search: wrote [dict get $options -scan]"
    if {[dict get $options -table] ne "none"} {
        write_choice [dict get $options -scan] [dict get $options -table] $spec
    }
}

# The rows of several scans, of which no two may give one corner and well
proc well_search::read_scans {paths spec} {
    set rows {}
    set seen {}
    foreach path $paths {
        foreach row [read_scan $path $spec] {
            set key [list [dict get $row corner] [dict get $row vnw_mv]]
            if {$key in $seen} {
                error "well search: [dict get $row corner] with the well at [dict get $row vnw_mv] mV stands in more than one of [join $paths {, }]"
            }
            lappend seen $key
            lappend rows $row
        }
    }
    return $rows
}

# The table of the wells chosen from the scans, which it names with the run
# that made each, and the summary of the choice
proc well_search::write_choice {scans table spec} {
    set paths [split $scans ,]
    set rows [read_scans $paths $spec]
    set chosen [choose $rows $spec]
    set sources {}
    foreach path $paths {
        lappend sources "$path [string trimleft [lindex [split [pigtrim::spec::read_text $path] \n] 0] {# }]"
    }
    ktran_check::write $table [table_text $chosen "chosen by 'tclsh study/well_search.tcl choose' from [join $sources {; }]"]
    pigtrim::well::read $table $spec
    puts "well search: wrote $table"
    puts [summary $rows $chosen $spec]
}

proc well_search::choose_command {arguments} {
    set options [pigtrim::spec::options "well choose" $arguments {
        -spec  build/spec.json
        -scan  study/well_scan.csv
        -table sizing/well.csv
    }]
    write_choice [dict get $options -scan] [dict get $options -table] [pigtrim::spec::load [dict get $options -spec]]
}

proc well_search::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        search {
            search $arguments
        }
        choose {
            choose_command $arguments
        }
        default {
            error "well search: the command is search or choose, not '$command'"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {well_search::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
