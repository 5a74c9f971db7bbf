#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gain_study.tcl : core variants for the transient gain study
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project study ktran_search.tcl]
source [file join $project study table.tcl]
# transient_table.tcl loads this file for its reader, so it is sourced only
# when it is not loaded yet
if {[info procs ::transient_table::bound] eq {}} {
    source [file join $project study transient_table.tcl]
}

namespace eval gain_study {
    variable below_mv      6
    variable above_mv      1
    variable budget_na     450
    variable budget_corner ff_85
    variable study_corners {tt_27 ss_m20 ff_85}

    # Variants are ranked where the node pole lies near or above the tone,
    # because k at ss_m20 follows the current, which the n-well bias sets.
    variable rank_corners  {tt_27 ff_85}

    # The kit's cap_cmim generator in Magic takes sides of 2 um to 30 um.
    variable cc_least_um   2.0
    variable cc_most_um    30.0

    # columns of the study table and the kind of each (study/table.tcl)
    variable kinds [dict create \
        variant    name \
        units      count \
        length_um  positive \
        cc_um      [list between $cc_least_um $cc_most_um] \
        area_um2   positive \
        wiring_ff  positive \
        det_ff     positive \
        corner     corner \
        vnw_mv     vdd_mv \
        vs_mv      vdet_mv \
        vb_mv      vdet_mv \
        k_signed   negative \
        settled    flag \
        current_na {least 0} \
        commit     name]
    variable layout_columns {units length_um cc_um area_um2 wiring_ff det_ff}

    # name and its changes to the base sizing
    variable variants {
        base        {}
        l4          {length 4}
        u2          {units 2}
        u1          {units 1}
        cc15        {cc 15}
        cc20        {cc 20}
        l4_cc20     {length 4 cc 20}
        u2_cc20     {units 2 cc 20}
        u1_cc20     {units 1 cc 20}
        u2_l4       {units 2 length 4}
        u1_l4       {units 1 length 4}
        u2_l4_cc20  {units 2 length 4 cc 20}
        u1_l4_cc20  {units 1 length 4 cc 20}
        u2_l1       {units 2 length 1}
        u1_l1       {units 1 length 1}
        u1_l05      {units 1 length 0.5}
        u1_l1_cc20  {units 1 length 1 cc 20}
    }

    # every field that the layout generator reads
    variable sizes {
        {unit nmos_w} {unit nmos_l} {unit pmos_w} {unit pmos_l}
        {rb w} {rb l} {cc w} {cc l} {decap w} {decap l}
        {follower w} {follower l} {follower_source w} {follower_source l}
    }

    # schematic instances and the sizes that they take
    variable instances {
        envdet_core XM1 {rb w}              {rb l}              mos
        envdet_core XM4 {rb w}              {rb l}              mos
        envdet_core XC1 {cc w}              {cc l}              cap
        envdet_core XC2 {decap w}           {decap l}           cap
        envdet_core XM2 {follower w}        {follower l}        mos
        envdet_core XM3 {follower_source w} {follower_source l} mos
        envdet_unit XM1 {unit nmos_w}       {unit nmos_l}       mos
        envdet_unit XM2 {unit pmos_w}       {unit pmos_l}       mos
    }
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

proc gain_study::read_sizing {path} {
    variable sizes
    return [pigtrim::spec::json_sizes $path $sizes detector_units "gain study"]
}

# The base sizing with a variant's changes: units, the channel length of
# both unit devices, and the side of the square C_C
proc gain_study::variant {base changes lengths} {
    variable cc_least_um
    variable cc_most_um
    set sizing $base
    dict for {name text} $changes {
        switch -- $name {
            units {
                dict set sizing detector_units [pigtrim::spec::count $text "the number of detector units"]
            }
            length {
                set length [pigtrim::spec::number $text "the unit channel length"]
                set found 0
                foreach grid $lengths {
                    if {abs($length - $grid) < 1e-9} {
                        set found 1
                    }
                }
                if {!$found} {
                    error "gain study: a unit channel length of $text um is not on the grid ([join $lengths {, }] um)"
                }
                dict set sizing unit nmos_l $length
                dict set sizing unit pmos_l $length
            }
            cc {
                set side [pigtrim::spec::number $text "the side of C_C"]
                if {$side < $cc_least_um || $side > $cc_most_um} {
                    error "gain study: a C_C side of $text um lies outside $cc_least_um um to $cc_most_um um"
                }
                dict set sizing cc w $side
                dict set sizing cc l $side
            }
            default {
                error "gain study: unknown change '$name' (units, length or cc)"
            }
        }
    }
    return $sizing
}

# The layout of sizing/hand.json
proc gain_study::sizing_text {sizing} {
    set unit [dict get $sizing unit]
    set lines [list "\{" "  \"unit\": \{"]
    lappend lines \
        [format {    "nmos_w": %s,} [number_text [dict get $unit nmos_w]]] \
        [format {    "nmos_l": %s,} [number_text [dict get $unit nmos_l]]] \
        [format {    "pmos_w": %s,} [number_text [dict get $unit pmos_w]]] \
        [format {    "pmos_l": %s}  [number_text [dict get $unit pmos_l]]] \
        "  \}," \
        [format {  "detector_units": %d,} [dict get $sizing detector_units]]
    set groups {rb cc decap follower follower_source}
    foreach group $groups {
        set comma [expr {$group eq [lindex $groups end] ? "" : ","}]
        lappend lines "  \"$group\": \{" \
            [format {    "w": %s,} [number_text [dict get $sizing $group w]]] \
            [format {    "l": %s}  [number_text [dict get $sizing $group l]]] \
            "  \}$comma"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Sizes keep a decimal point, as the hand-chosen file has them
proc gain_study::number_text {value} {
    set text [format %.6g $value]
    if {![string match {*[.e]*} $text]} {
        append text .0
    }
    return $text
}

# ----------------------------------------------------------------------------
# Schematic netlist of a variant
# ----------------------------------------------------------------------------

# The variant's netlist is the xschem netlist of xschem/envdet_core.sch with
# each sized line rewritten and the unit instance repeated to the variant's
# count. Every instance must be found exactly once, with one w and one l.
proc gain_study::netlist {text sizing path} {
    variable instances
    set unit_line {^x[0-9]+\s+gate\s+pgate\s+det\s+vdet\s+vnw\s+vss\s+envdet_unit\s*$}
    set found {}
    set units 0
    set cell {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[regexp {^\.ends\M} $line]} {
            set cell {}
        }
        if {$cell eq "envdet_core" && [regexp $unit_line $line]} {
            if {$units == 0} {
                for {set index 1} {$index <= [dict get $sizing detector_units]} {incr index} {
                    lappend lines "x$index gate pgate det vdet vnw vss envdet_unit"
                }
            }
            incr units
            continue
        }
        set instance [lindex [regexp -all -inline {\S+} $line] 0]
        foreach {owner name width length kind} $instances {
            if {$cell ne $owner || $instance ne $name} {
                continue
            }
            dict incr found "$owner $name"
            set line [resize $line [dict get $sizing {*}$width] [dict get $sizing {*}$length] $kind \
                "$name of $owner in $path"]
        }
        lappend lines $line
    }
    if {$units == 0} {
        error "gain study: $path has no unit instance in envdet_core"
    }
    foreach {owner name width length kind} $instances {
        set count [expr {[dict exists $found "$owner $name"] ? [dict get $found "$owner $name"] : 0}]
        if {$count != 1} {
            error "gain study: $path has $count lines for $name of $owner, not one"
        }
    }
    return [join $lines \n]
}

# xschem writes MOS sizes in microns (w=0.3u) and cap_cmim sizes in metres
# (w=11.5e-6), and each keeps its own form.
proc gain_study::resize {line width length kind what} {
    set form [expr {$kind eq "mos" ? "%gu" : "%ge-6"}]
    foreach key {w l} value [list $width $length] {
        set pattern "(^|\\s)$key=\\S+"
        if {[llength [regexp -all -inline $pattern $line]] != 2} {
            error "gain study: the line of $what has no single $key="
        }
        regsub $pattern $line "\\1$key=[format $form $value]" line
    }
    return $line
}

# ----------------------------------------------------------------------------
# Layout figures
# ----------------------------------------------------------------------------

# Area and wiring capacitance from the report of a signoff run limited to
# drc, lvs and pex, each of which must have passed
proc gain_study::report_figures {path cell} {
    set text [pigtrim::spec::read_text $path]
    if {[catch {json::json2dict $text} report] || ![json::validate $text]} {
        error "gain study: $path is not a signoff report"
    }
    set figures {}
    foreach {check figure key} [list drc {} {} lvs $cell.area_um2 area_um2 pex $cell.wiring_fF wiring_ff] {
        if {[catch {dict get $report checks $check status} status]} {
            error "gain study: $path has no $check check"
        }
        if {$status ne "pass"} {
            error "gain study: the $check check of $cell is '$status' in $path"
        }
        if {$figure eq {}} {
            continue
        }
        if {[catch {dict get $report checks $check figures $figure value} value]} {
            error "gain study: $path has no figure $figure"
        }
        dict set figures $key [pigtrim::spec::number $value "$figure in $path"]
    }
    return $figures
}

# Wiring capacitance on one net of an extracted netlist: every wiring
# capacitor with one end on the net or one of its pieces (net__*). The
# netlist must end on its .ends, because a file cut inside a value would
# still read as a number.
proc gain_study::net_wiring {text net path} {
    if {![regexp {(^|\n)\.ends\M[^\n]*\s*$} $text]} {
        error "gain study: $path does not end on .ends, so it was cut short"
    }
    set total 0.0
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^Cw} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "gain study: line $number of $path is not a wiring capacitor with two nodes and a value"
        }
        lassign $fields name first second value
        set ends 0
        foreach node [list $first $second] {
            if {$node eq $net || [string match "${net}__*" $node]} {
                incr ends
            }
        }
        if {$ends != 1} {
            continue
        }
        set total [expr {$total + [pigtrim::spec::number $value "$name on line $number of $path"]}]
        incr count
    }
    if {$count == 0} {
        error "gain study: $path has no wiring capacitance on $net"
    }
    return [expr {1e15 * $total}]
}

# ----------------------------------------------------------------------------
# Study table
# ----------------------------------------------------------------------------

# Each run appends a block that starts with its own comment line. A
# variant is known by its name and commit, so that a variant run again on
# a changed layout stands beside its earlier figures. Its rows must agree on
# its sizes and layout figures, because the study shows them once.
proc gain_study::read_table {path spec} {
    variable kinds
    variable layout_columns
    set rows {}
    set seen {}
    set layouts {}
    foreach {number row} [study_table::read "gain study" $path $spec $kinds] {
        set where "on line $number of $path"

        # A drawn core holds at least the plate of its C_C, and the wiring
        # on det is part of the core's wiring.
        set plate [expr {[dict get $row cc_um] ** 2}]
        if {[dict get $row area_um2] < $plate} {
            error [format "gain study: area_um2 %s is %s um2, less than the %g um2 of its C_C plate alone" \
                $where [dict get $row area_um2] $plate]
        }
        if {[dict get $row det_ff] > [dict get $row wiring_ff]} {
            error [format "gain study: det_ff %s is %s fF, more than the %s fF of all the wiring" \
                $where [dict get $row det_ff] [dict get $row wiring_ff]]
        }

        set key [list [dict get $row variant] [dict get $row commit] [dict get $row corner]]
        if {$key in $seen} {
            error "gain study: $path repeats variant [lindex $key 0] at commit [lindex $key 1] and corner [lindex $key 2]"
        }
        lappend seen $key
        set group [lrange $key 0 1]
        set layout [lmap column $layout_columns {dict get $row $column}]
        if {![dict exists $layouts $group]} {
            dict set layouts $group [list $number $layout]
        } elseif {[lindex [dict get $layouts $group] 1] ne $layout} {
            error [format "gain study: line %d of %s gives variant %s at commit %s other sizes or layout figures than line %d" \
                $number $path {*}$group [lindex [dict get $layouts $group] 0]]
        }
        lappend rows $row
    }
    return $rows
}

proc gain_study::row_text {row} {
    set sizing [dict get $row sizing]
    return [format "%s,%d,%g,%g,%.2f,%.3f,%.3f,%s,%g,%.2f,%.1f,%.6g,%d,%.4g,%s" \
        [dict get $row variant] [dict get $sizing detector_units] [dict get $sizing unit nmos_l] \
        [dict get $sizing cc w] [dict get $row area_um2] [dict get $row wiring_ff] [dict get $row det_ff] \
        [dict get $row corner] [dict get $row vnw_mv] [dict get $row vs_mv] [dict get $row vb_mv] [dict get $row k_signed] \
        [dict get $row settled] [dict get $row current_na] [dict get $row commit]]
}

# The text of a run's block, with the header when the table is new
proc gain_study::block {rows command commit header} {
    variable kinds
    set lines [list "# made by '$command' at commit $commit"]
    if {$header} {
        lappend lines [join [dict keys $kinds] ,]
    }
    foreach row $rows {
        lappend lines [row_text $row]
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Choice of a variant
# ----------------------------------------------------------------------------

# Rows grouped by variant and commit, each with its corners
proc gain_study::candidates {rows} {
    set groups {}
    foreach row $rows {
        set key "[dict get $row variant]@[dict get $row commit]"
        dict set groups $key area_um2 [dict get $row area_um2]
        dict set groups $key corners [dict get $row corner] $row
    }
    return $groups
}

# The variant with the largest worst-corner ratio of |k| to its bound over
# the ranking corners, among those settled there that draw no more than the
# budget at the budget corner. A tie goes to the smaller area.
proc gain_study::best {groups bounds} {
    variable rank_corners
    variable budget_na
    variable budget_corner
    set best {}
    dict for {key group} $groups {
        set corners [dict get $group corners]
        set score {}
        foreach corner $rank_corners {
            if {![dict exists $corners $corner] || ![dict get $corners $corner settled]} {
                set score {}
                break
            }
            set ratio [expr {abs([dict get $corners $corner k_signed]) / [dict get $bounds $corner]}]
            if {$score eq {} || $ratio < $score} {
                set score $ratio
            }
        }
        if {$score eq {} || ![dict exists $corners $budget_corner]} {
            continue
        }
        if {[dict get $corners $budget_corner current_na] > $budget_na} {
            continue
        }
        set area [dict get $group area_um2]
        if {$best eq {} || $score > [lindex $best 1] || ($score == [lindex $best 1] && $area < [lindex $best 2])} {
            set best [list $key $score $area]
        }
    }
    if {$best eq {}} {
        error "gain study: no variant holds [join $rank_corners {, }] settled within $budget_na nA at $budget_corner"
    }
    return [lrange $best 0 1]
}

proc gain_study::bounds {spec corners} {
    set bounds {}
    foreach corner $corners {
        dict set bounds $corner [transient_table::bound $spec $corner]
    }
    return $bounds
}

# ----------------------------------------------------------------------------
# Build and extraction
# ----------------------------------------------------------------------------

proc gain_study::configuration {name folder} {
    set relative [relative $folder]
    return [join [list \
        "include = \"signoff/envdet.limits.toml\"" \
        "name    = \"gain-$name\"" \
        "" \
        "\[library\]" \
        "cells      = \[\"envdet_core\"\]" \
        "layout     = \"$relative/layout/{cell}.gds\"" \
        "schematic  = \"$relative/xschem/{cell}.spice\"" \
        "parasitics = \"rc\""] \n]\n
}

proc gain_study::relative {path} {
    global project
    set path [file normalize $path]
    if {[string first $project/ $path] != 0} {
        error "gain study: $path lies outside the project"
    }
    return [string range $path [string length $project/] end]
}

# Sizing, netlist, layout, the drawn checks and the extraction of one
# variant in its own folder. Returns the figures of the layout.
proc gain_study::build {name sizing schematic folder} {
    global project
    file delete -force $folder
    file mkdir [file join $folder xschem]
    ktran_check::write [file join $folder sizing.json] [sizing_text $sizing]
    ktran_check::write [file join $folder xschem envdet_core.spice] \
        [netlist [pigtrim::spec::read_text $schematic] $sizing $schematic]

    # layout
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set layout [file join $folder layout]
    set ::env(ENVDET_SIZING) [file join $folder sizing.json]
    set ::env(ENVDET_LAYOUT) $layout
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc [file join $project layout envdet_core.tcl] \
        < /dev/null > [file join $folder magic.log] 2>@1}]
    unset ::env(ENVDET_SIZING) ::env(ENVDET_LAYOUT)
    set gds [file join $layout envdet_core.gds]
    if {$failed || ![file exists $gds] || [file size $gds] == 0} {
        error "gain study: Magic drew no layout of $name, see [file join $folder magic.log]"
    }

    # drawn checks, then the netlist that the bench characterises
    set configuration [file join $folder gain.toml]
    ktran_check::write $configuration [configuration $name $folder]
    set relative [relative $configuration]
    catch {exec signoff run $relative --only drc,lvs,pex > [file join $folder signoff.txt] 2>@1}
    set figures [report_figures [file join $project build signoff gain-$name report.json] envdet_core]
    if {[catch {exec signoff extract $relative envdet_core --out [relative [file join $folder extract]] \
            --to [relative [file join $folder extracted]] > [file join $folder extract.txt] 2>@1} message]} {
        error "gain study: signoff extract failed on $name: $message"
    }
    set extracted [file join $folder extracted envdet_core.spice]
    dict set figures det_ff [net_wiring [pigtrim::spec::read_text $extracted] det $extracted]
    dict set figures netlist $extracted
    return $figures
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# The V_B points of the ktran search over this study's narrower range
proc gain_study::points {vs_mv} {
    variable below_mv
    variable above_mv
    set saved [list $ktran_search::below_mv $ktran_search::above_mv]
    set ktran_search::below_mv $below_mv
    set ktran_search::above_mv $above_mv
    set points [ktran_search::points $vs_mv]
    lassign $saved ktran_search::below_mv ktran_search::above_mv
    return $points
}

# Detector current drawn from vdet at a V_B, without carrier. The well is
# driven from its own source, so its junction current is not counted here.
proc gain_study::current_deck {header netlist vb well} {
    return [join [list \
        "* gain study: detector current of envdet_core" \
        {*}[ktran::fixture $header $netlist $vb $well] \
        "vrf     rfin 0 0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let current_na = -i(vdet) * 1e9" \
        "print current_na" \
        ".endc" \
        ".end"] \n]
}

# Every corner of every variant: V_S, the ktran points from V_S - 6 mV to
# V_S + 1 mV, the largest passing k, and the current at its V_B
proc gain_study::search {builds spec corners folder jobs wells} {
    # V_S
    set folders {}
    foreach {name build} $builds {
        foreach corner $corners {
            set place [file join $folder $name $corner]
            set details [pigtrim::spec::corner $spec $corner]
            ktran_check::write [file join $place header.spice] [ktran_check::header $details]
            pigtrim::ngspice::prepare [file join $place vs] [ktran_search::vs_deck [file join $place header.spice] \
                [dict get $build netlist] [dict get $details params vdet] [pigtrim::well::voltage $wells $corner]]
            lappend folders [file join $place vs]
        }
    }
    pigtrim::ngspice::run_all $folders $jobs
    set vs {}
    foreach {name build} $builds {
        foreach corner $corners {
            set log [file join $folder $name $corner vs run.log]
            dict set vs $name $corner [dict get [gate_offset::figures $log vs_mv] vs_mv]
        }
    }

    # ktran points
    set folders {}
    set points {}
    foreach {name build} $builds {
        foreach corner $corners {
            set place [file join $folder $name $corner]
            foreach {offset vb_mv} [points [dict get $vs $name $corner]] {
                set run [file join $place vb_$offset]
                pigtrim::ngspice::prepare $run [ktran::deck [file join $place header.spice] [dict get $build netlist] \
                    [expr {1e-3 * $vb_mv}] {} {} [pigtrim::well::voltage $wells $corner]]
                dict set points $run [list $name $corner $offset $vb_mv]
                lappend folders $run
            }
        }
    }
    set ngspice [ktran_search::run $folders $jobs]

    # figures and the pick of each corner
    set picks {}
    foreach {name build} $builds {
        set scan [list "corner,offset_mv,vb_mv,k_signed,tone_phase_deg,drift_mv,tone_mv,gate_mean_mv,faults"]
        foreach corner $corners {
            set runs {}
            foreach run $folders {
                lassign [dict get $points $run] run_name run_corner offset vb_mv
                if {$run_name ne $name || $run_corner ne $corner} {
                    continue
                }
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
                set k [expr {[dict exists $figures k_signed] ? [dict get $figures k_signed] : "nan"}]
                lappend runs [dict create vb_mv $vb_mv k_signed $k faults $faults]
                set line [list $corner $offset $vb_mv]
                foreach key {k_signed tone_phase_deg drift_mv tone_mv gate_mean_mv} {
                    lappend line [expr {[dict exists $figures $key] ? [format %.5g [dict get $figures $key]] : ""}]
                }
                lappend line [string map {, ;} [join $faults {; }]]
                lappend scan [join $line ,]
            }
            if {[catch {ktran_search::pick $runs keep} best]} {
                error "gain study: no V_B of $name passes at $corner, see [file join $folder $name scan.csv]"
            }
            set range [points [dict get $vs $name $corner]]
            if {[dict get $best vb_mv] == [lindex $range 1] || [dict get $best vb_mv] == [lindex $range end]} {
                puts "gain study: the best V_B of $name at $corner lies on the edge of its range"
            }
            dict set picks $name $corner [dict merge $best [dict create vs_mv [dict get $vs $name $corner]]]
        }
        ktran_check::write [file join $folder $name scan.csv] "[join $scan \n]\n"
    }

    # detector current at each chosen V_B
    set folders {}
    foreach {name build} $builds {
        foreach corner $corners {
            set place [file join $folder $name $corner]
            pigtrim::ngspice::prepare [file join $place current] [current_deck [file join $place header.spice] \
                [dict get $build netlist] [expr {1e-3 * [dict get $picks $name $corner vb_mv]}] \
                [pigtrim::well::voltage $wells $corner]]
            lappend folders [file join $place current]
        }
    }
    pigtrim::ngspice::run_all $folders $jobs
    foreach {name build} $builds {
        foreach corner $corners {
            set log [file join $folder $name $corner current run.log]
            dict set picks $name $corner current_na [dict get [gate_offset::figures $log current_na] current_na]
        }
    }
    return $picks
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc gain_study::selected {text} {
    variable variants
    if {$text eq "all"} {
        return [dict keys $variants]
    }
    set names [split $text ,]
    foreach name $names {
        if {![dict exists $variants $name]} {
            error "gain study: unknown variant '$name' (variants are [join [dict keys $variants] {, }])"
        }
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "gain study: variant $name is named twice"
        }
    }
    return $names
}

proc gain_study::corner_list {text spec} {
    variable study_corners
    set known [pigtrim::spec::corner_names $spec]
    switch -- $text {
        study   { set names $study_corners }
        all     { set names $known }
        default { set names [split $text ,] }
    }
    foreach name $names {
        if {$name ni $known} {
            error "gain study: corner $name is not in the specification"
        }
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "gain study: corner $name is named twice"
        }
    }
    return $names
}

proc gain_study::run {arguments} {
    global project
    variable variants
    set options [pigtrim::spec::options "gain study" $arguments {
        -variants all
        -corners  study
        -jobs     4
        -base     sizing/hand.json
        -grid     sizing/grid.json
        -spec     build/spec.json
        -netlist  build/xschem/envdet_core.spice
        -folder   build/gain
        -table    study/gain_study.csv
        -well     sizing/well.csv
        -below    6
        -above    1
    }]
    set jobs [pigtrim::spec::count [dict get $options -jobs] "-jobs"]
    variable below_mv [pigtrim::spec::count [dict get $options -below] "-below" 0]
    variable above_mv [pigtrim::spec::count [dict get $options -above] "-above" 0]
    set spec [pigtrim::spec::load [dict get $options -spec]]
    set names [selected [dict get $options -variants]]
    set corners [corner_list [dict get $options -corners] $spec]
    set base [read_sizing [dict get $options -base]]
    set lengths [dict get [pigtrim::spec::grid [dict get $options -grid]] lengths]
    set schematic [file normalize [dict get $options -netlist]]
    if {![file readable $schematic]} {
        error "gain study: cannot read the schematic netlist $schematic (make netlists)"
    }
    set folder [file normalize [dict get $options -folder]]
    set commit [ktran_search::commit]
    set table [dict get $options -table]
    set header [expr {![file exists $table]}]
    if {!$header} {
        read_table $table $spec
    }

    # every variant is built before any simulation
    set sizings {}
    foreach name $names {
        dict set sizings $name [variant $base [dict get $variants $name] $lengths]
    }
    set builds {}
    foreach name $names {
        puts "gain study: building $name"
        dict set builds $name [build $name [dict get $sizings $name] $schematic [file join $folder $name]]
    }
    set wells [pigtrim::well::table [dict get $options -well] $spec]
    set picks [search $builds $spec $corners $folder $jobs $wells]

    set rows {}
    foreach name $names {
        foreach corner $corners {
            set row [dict merge [dict get $builds $name] [dict get $picks $name $corner]]
            dict set row variant $name
            dict set row corner $corner
            dict set row vnw_mv [expr {1e3 * [pigtrim::well::voltage $wells $corner]}]
            dict set row sizing [dict get $sizings $name]
            dict set row commit $commit
            lappend rows $row
            puts [row_text $row]
        }
    }
    set command "tclsh study/gain_study.tcl run -variants [dict get $options -variants] -corners [dict get $options -corners] -base [dict get $options -base] -well [dict get $options -well] -below $below_mv -above $above_mv"
    set channel [open $table a]
    puts -nonewline $channel [block $rows $command $commit $header]
    close $channel
    puts "gain study: added [llength $rows] rows to $table"
}

# Layouts and extraction only, with the figures of each variant
proc gain_study::build_only {arguments} {
    set options [pigtrim::spec::options "gain study" $arguments {
        -variants all
        -base     sizing/hand.json
        -grid     sizing/grid.json
        -netlist  build/xschem/envdet_core.spice
        -folder   build/gain
    }]
    variable variants
    set lengths [dict get [pigtrim::spec::grid [dict get $options -grid]] lengths]
    set base [read_sizing [dict get $options -base]]
    set schematic [file normalize [dict get $options -netlist]]
    foreach name [selected [dict get $options -variants]] {
        set sizing [variant $base [dict get $variants $name] $lengths]
        set figures [build $name $sizing $schematic [file join [file normalize [dict get $options -folder]] $name]]
        puts [format "%-12s area %.2f um2, wiring %.3f fF, det %.3f fF" $name [dict get $figures area_um2] \
            [dict get $figures wiring_ff] [dict get $figures det_ff]]
    }
}

proc gain_study::pick {arguments} {
    variable rank_corners
    set options [pigtrim::spec::options "gain study" $arguments {
        -spec  build/spec.json
        -table study/gain_study.csv
    }]
    set spec [pigtrim::spec::load [dict get $options -spec]]
    set groups [candidates [read_table [dict get $options -table] $spec]]
    lassign [best $groups [bounds $spec $rank_corners]] key score
    puts [format "gain study: %s, worst |k| over its bound %.3f" $key $score]
}

# The sizing file of a variant, for sizing/hand.json once it is chosen
proc gain_study::sizing {arguments} {
    variable variants
    set options [pigtrim::spec::options "gain study" $arguments {
        -variant base
        -base    sizing/hand.json
        -grid    sizing/grid.json
        -out     {}
    }]
    set name [lindex [selected [dict get $options -variant]] 0]
    set lengths [dict get [pigtrim::spec::grid [dict get $options -grid]] lengths]
    set text [sizing_text [variant [read_sizing [dict get $options -base]] [dict get $variants $name] $lengths]]
    if {[dict get $options -out] eq {}} {
        puts -nonewline $text
    } else {
        ktran_check::write [dict get $options -out] $text
    }
}

proc gain_study::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        run    { run $arguments }
        build  { build_only $arguments }
        pick   { pick $arguments }
        sizing { sizing $arguments }
        default {
            error "gain study: the command is run, build, pick or sizing, not '$command'"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gain_study::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
