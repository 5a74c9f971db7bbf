#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# transient_table.tcl : writes the transient study document
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project bench gate_offset.tcl]
source [file join $project study well_search.tcl]
source [file join $project study table.tcl]

namespace eval transient_table {
    variable figures {vb_mv k_signed tone_phase_deg shift_mv gate_mean_mv pgate_ratio coupling_ratio drift_mv}
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# The least |k| that the specification asks at a corner: every k_tran row
# that holds there, the largest of their bounds
proc transient_table::bound {spec corner} {
    set bound {}
    foreach row [dict get $spec spec] {
        if {[dict get $row figure] ne "ktran.k_abs" || ([dict exists $row stretch] && [dict get $row stretch])} {
            continue
        }
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            continue
        }
        if {![dict exists $row min]} {
            error "transient table: row [dict get $row name] of the specification has no min"
        }
        set value [pigtrim::spec::number [dict get $row min] "min of row [dict get $row name]"]
        if {$bound eq {} || $value > $bound} {
            set bound $value
        }
    }
    if {$bound eq {}} {
        error "transient table: no row of the specification holds ktran.k_abs at $corner"
    }
    return $bound
}

# Rows of a study table keyed by corner, each corner once
proc transient_table::read_keyed {path spec kinds {form exact}} {
    set table {}
    foreach {number row} [study_table::read "transient table" $path $spec $kinds $form] {
        set corner [dict get $row corner]
        if {[dict exists $table $corner]} {
            error "transient table: corner $corner is repeated in $path"
        }
        dict set table $corner $row
    }
    return $table
}

# The first attempt's search and the tied gates' search, as the ktran
# search writes them
proc transient_table::read_first {path spec} {
    return [read_keyed $path $spec {corner corner vb_mv vdet_mv k_signed negative vs_mv vdet_mv}]
}

proc transient_table::read_tied {path spec} {
    return [read_keyed $path $spec {corner corner vb_mv vdet_mv k_signed negative vs_mv vdet_mv settled flag}]
}

# Pigtrim's carrier model, of which other columns are kept as text
proc transient_table::read_carrier {path spec} {
    set kinds {
        corner         corner
        vb_mv          vdet_mv
        current_na     {least 0}
        conductance_ns positive
        capacitance_ff positive
        coupling       {between 0 1}
        follower_gain  {between 0 1}
        k              number
    }
    return [read_keyed $path $spec $kinds some]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc transient_table::attempt {runs spec corners {log_name command.log}} {
    variable figures
    set text "| Corner | V_B (mV) | k (1/V) | Bound (1/V) | Met | Tone phase (deg) | Shift of out (mV) | Gate mean (mV) | PMOS gate ratio | Coupling | Drift (mV) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set values [gate_offset::figures [file join $runs $corner $log_name] $figures decimal]
        set bound [bound $spec $corner]
        set k [dict get $values k_signed]
        append text [format "| `%s` | %.1f | %.1f | %g | %s | %.1f | %.1f | %.3f | %.3f | %.3f | %.2f |\n" $corner \
            [dict get $values vb_mv] $k $bound [expr {abs($k) >= $bound ? "yes" : "no"}] \
            [dict get $values tone_phase_deg] [dict get $values shift_mv] [dict get $values gate_mean_mv] \
            [dict get $values pgate_ratio] [dict get $values coupling_ratio] [dict get $values drift_mv]]
    }
    return [string trimright $text]
}

proc transient_table::first_attempt {first spec corners path} {
    set text "| Corner | V_S (mV) | V_B (mV) | k (1/V) | Bound (1/V) | Met |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach corner $corners {
        if {![dict exists $first $corner]} {
            error "transient table: $path has no corner $corner"
        }
        set row [dict get $first $corner]
        set bound [bound $spec $corner]
        append text [format "| `%s` | %.2f | %.1f | %.1f | %g | %s |\n" $corner [dict get $row vs_mv] \
            [dict get $row vb_mv] [dict get $row k_signed] $bound \
            [expr {abs([dict get $row k_signed]) >= $bound ? "yes" : "no"}]]
    }
    return [string trimright $text]
}

# The tied gates as drawn against the first attempt, corner by corner
proc transient_table::tied {tied tied_path first corners first_path} {
    set text "| Corner | Tied gates, V_B (mV) | Tied gates, k (1/V) | Tied gates settled | Attempt 1, k (1/V) |\n"
    append text "|---|---|---|---|---|\n"
    foreach corner $corners {
        if {![dict exists $tied $corner]} {
            error "transient table: $tied_path has no corner $corner"
        }
        if {![dict exists $first $corner]} {
            error "transient table: $first_path has no corner $corner"
        }
        append text [format "| `%s` | %.1f | %.1f | %s | %.1f |\n" $corner [dict get $tied $corner vb_mv] \
            [dict get $tied $corner k_signed] [expr {[dict get $tied $corner settled] ? "yes" : "no"}] \
            [dict get $first $corner k_signed]]
    }
    return [string trimright $text]
}

# ----------------------------------------------------------------------------
# Attempt 2
# ----------------------------------------------------------------------------

# Variants of the gain study in the order of the table, each known by its
# name and commit
proc transient_table::gain_groups {rows} {
    set groups [dict create]
    foreach row $rows {
        set key "[dict get $row variant]@[dict get $row commit]"
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create variant [dict get $row variant] commit [dict get $row commit] \
                units [dict get $row units] length_um [dict get $row length_um] cc_um [dict get $row cc_um] \
                area_um2 [dict get $row area_um2] det_ff [dict get $row det_ff] corners {}]
        }
        dict set groups $key corners [dict get $row corner] $row
    }
    return $groups
}

proc transient_table::gain_variants {groups spec} {
    set text "| Variant | Commit | Units | L (um) | C_C side (um) | Area (um2) | Wiring on det (fF) | Current at ff_85 (nA) | Worst k over bound |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    dict for {key group} $groups {
        set corners [dict get $group corners]
        set current -
        if {[dict exists $corners ff_85]} {
            set current [format %.4g [dict get $corners ff_85 current_na]]
        }
        set worst {}
        dict for {corner row} $corners {
            set ratio [expr {abs([dict get $row k_signed]) / [bound $spec $corner]}]
            if {$worst eq {} || $ratio < $worst} {
                set worst $ratio
            }
        }
        append text [format "| %s | %s | %d | %g | %g | %.2f | %.3f | %s | %.3f |\n" [dict get $group variant] \
            [dict get $group commit] [expr {int([dict get $group units])}] [dict get $group length_um] \
            [dict get $group cc_um] [dict get $group area_um2] [dict get $group det_ff] $current $worst]
    }
    return [string trimright $text]
}

# k of every variant at every corner, one table for each commit, a dash
# where a variant was not run at a corner
proc transient_table::gain_k {groups spec corners} {
    set commits {}
    dict for {key group} $groups {
        dict lappend commits [dict get $group commit] $key
    }
    set blocks {}
    dict for {commit keys} $commits {
        set wells {}
        foreach key $keys {
            dict for {corner row} [dict get $groups $key corners] {
                lappend wells [dict get $row vnw_mv]
            }
        }
        set least [tcl::mathfunc::min {*}$wells]
        set most [tcl::mathfunc::max {*}$wells]
        if {$least == $most} {
            set text [format "The run at commit %s, with the well at %g mV at every corner:\n\n" $commit $least]
        } else {
            set text [format "The run at commit %s, with the well from %g mV to %g mV as set for each corner:\n\n" \
                $commit $least $most]
        }
        set names [lmap key $keys {dict get $groups $key variant}]
        append text "| Corner | Bound (1/V) | [join $names { | }] |\n"
        append text "|---|---|[string repeat ---| [llength $names]]\n"
        foreach corner $corners {
            set line [format "| `%s` | %g |" $corner [bound $spec $corner]]
            foreach key $keys {
                set group [dict get $groups $key]
                if {[dict exists $group corners $corner]} {
                    set row [dict get $group corners $corner]
                    append line [format " %.1f%s |" [dict get $row k_signed] \
                        [expr {[dict get $row settled] ? "" : " (not settled)"}]]
                } else {
                    append line " - |"
                }
            }
            append text "$line\n"
        }
        lappend blocks [string trimright $text]
    }
    return [join $blocks "\n\n"]
}

# ----------------------------------------------------------------------------
# Attempt 3 and the drawn core's wells
# ----------------------------------------------------------------------------

# The scan's row at every corner's well of a well table, which must be one
# that passed
proc transient_table::applied {rows wells corners paths well_path} {
    set chosen {}
    foreach corner $corners {
        set well_mv [expr {1e3 * [pigtrim::well::voltage $wells $corner]}]
        foreach row $rows {
            if {[dict get $row corner] eq $corner && [dict get $row vnw_mv] == $well_mv} {
                dict set chosen $corner $row
            }
        }
        if {![dict exists $chosen $corner]} {
            error [format "transient table: %s give no row at %s with the well of %s at %g mV" \
                [join $paths {, }] $corner $well_path $well_mv]
        }
        if {[dict get $chosen $corner faults] ne {}} {
            error [format "transient table: the well of %s at %s (%g mV) passed no V_B in %s" \
                $well_path $corner $well_mv [join $paths {, }]]
        }
    }
    return $chosen
}

# The chosen well at every corner beside the same core with its well at vdet
proc transient_table::wells {rows chosen spec corners paths} {
    set text "| Corner | k, well at vdet (1/V) | Current, well at vdet (nA) | Well (mV) | Forward (mV) | k (1/V) | Bound (1/V) | Current (nA) | Well current (nA) |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set vdet_mv [expr {1e3 * [dict get [pigtrim::spec::corner $spec $corner] params vdet]}]
        set plain {}
        foreach row $rows {
            if {[dict get $row corner] eq $corner && [dict get $row vnw_mv] == $vdet_mv && [dict get $row faults] eq {}} {
                set plain $row
            }
        }
        if {$plain eq {}} {
            error "transient table: [join $paths {, }] give no passing row at $corner with the well at vdet"
        }
        set row [dict get $chosen $corner]
        append text [format "| `%s` | %.1f | %.4g | %g | %g | %.1f | %g | %.4g | %.2g |\n" $corner \
            [dict get $plain k_signed] [dict get $plain detector_na] [dict get $row vnw_mv] \
            [dict get $row forward_mv] [dict get $row k_signed] [bound $spec $corner] \
            [dict get $row detector_na] [dict get $row well_na]]
    }
    return [string trimright $text]
}

# What the bias cell's loop must hold. Where the best well lies inside the
# range the detector current there is the target, so its least and greatest
# values are the floor and the ceiling. Where the best well sits on vss or
# vdd the loop is at its limit, and k there asks for more range than the
# supplies give.
proc transient_table::loop {chosen spec corners} {
    set inside {}
    set limited {}
    set wells {}
    foreach corner $corners {
        set row [dict get $chosen $corner]
        set vdd_mv [expr {1e3 * [dict get [pigtrim::spec::corner $spec $corner] vdd]}]
        lappend wells [dict get $row vnw_mv]
        if {[dict get $row vnw_mv] <= 0.0 || [dict get $row vnw_mv] >= $vdd_mv} {
            lappend limited $corner [dict get $row detector_na]
        } else {
            lappend inside $corner [dict get $row detector_na]
        }
    }
    if {![llength $inside]} {
        error "transient table: the best well lies on vss or vdd at every corner, so the scans set no current target"
    }
    set currents [dict values $inside]
    set least [tcl::mathfunc::min {*}$currents]
    set most [tcl::mathfunc::max {*}$currents]
    set at_least {}
    set at_most {}
    dict for {corner value} $inside {
        if {$value == $least} {
            lappend at_least `$corner`
        }
        if {$value == $most} {
            lappend at_most `$corner`
        }
    }
    set names [lmap corner [dict keys $limited] {format `%s` $corner}]
    set text "| Quantity | Value | Corners |\n|---|---|---|\n"
    append text [format "| Current floor (nA) | %.4g | %s |\n" $least [join $at_least {, }]]
    append text [format "| Current ceiling (nA) | %.4g | %s |\n" $most [join $at_most {, }]]
    append text [format "| Well range (mV) | %g to %g | every corner |\n" [tcl::mathfunc::min {*}$wells] \
        [tcl::mathfunc::max {*}$wells]]
    append text [format "| Best well on vss or vdd | %d of %d | %s |\n" [dict size $limited] [llength $corners] \
        [expr {[llength $names] ? [join $names {, }] : "none"}]]
    return [string trimright $text]
}

# Pigtrim's carrier-frequency k against the bench where both exist
proc transient_table::model {model runs {log_name command.log}} {
    set text "| Corner | V_B (mV) | I (nA) | G (nS) | C (fF) | Coupling | Follower gain | k Pigtrim (1/V) | k bench (1/V) | Pigtrim / bench |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {corner row} $model {
        set bench [gate_offset::figures [file join $runs $corner $log_name] {k_signed vb_mv} decimal]
        if {abs([dict get $bench vb_mv] - [dict get $row vb_mv]) > 0.05} {
            error [format "transient table: Pigtrim solved %s at V_B %.2f mV, the bench ran at %.2f mV" \
                $corner [dict get $row vb_mv] [dict get $bench vb_mv]]
        }
        set ratio [expr {[dict get $row k] / [dict get $bench k_signed]}]
        append text [format "| `%s` | %.1f | %.3g | %.3g | %.3g | %.3f | %.3f | %.1f | %.1f | %.2f |\n" $corner \
            [dict get $row vb_mv] [dict get $row current_na] [dict get $row conductance_ns] \
            [dict get $row capacitance_ff] [dict get $row coupling] [dict get $row follower_gain] \
            [dict get $row k] [dict get $bench k_signed] $ratio]
    }
    return [string trimright $text]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# The gain study's reader, loaded here because gain_study.tcl itself
# sources this file for its bounds
proc transient_table::load_readers {} {
    if {[info procs ::gain_study::read_table] eq {}} {
        uplevel #0 [list source [file join $::project study gain_study.tcl]]
    }
}

proc transient_table::main {arguments} {
    load_readers
    set options [pigtrim::spec::options "transient table" $arguments {
        -runs       {}
        -spec       {}
        -tied       {}
        -carrier    {}
        -first      {}
        -gain       {}
        -base-scans {}
        -scans      {}
        -well       {}
        -template   {}
        -output     {}
    }]
    dict for {name value} $options {
        if {$value eq {}} {
            error "transient table: $name is not given"
        }
    }
    set runs [dict get $options -runs]
    set spec [pigtrim::spec::load [dict get $options -spec]]
    set corners [pigtrim::spec::corner_names $spec]
    set first_path [dict get $options -first]
    set first [read_first $first_path $spec]
    set tied_path [dict get $options -tied]
    set tied [read_tied $tied_path $spec]
    set model [read_carrier [dict get $options -carrier] $spec]
    set groups [gain_groups [gain_study::read_table [dict get $options -gain] $spec]]
    set base_paths [split [dict get $options -base-scans] ,]
    set base_rows [well_search::read_scans $base_paths $spec]
    set paths [split [dict get $options -scans] ,]
    set rows [well_search::read_scans $paths $spec]
    set well_path [dict get $options -well]
    set chosen [applied $rows [pigtrim::well::read $well_path $spec] $corners $paths $well_path]
    set marks [dict create \
        @ATTEMPT@    [attempt $runs $spec $corners] \
        @FIRST@      [first_attempt $first $spec $corners $first_path] \
        @TIED@       [tied $tied $tied_path $first $corners $first_path] \
        @GAIN@       [gain_variants $groups $spec] \
        @GAIN_K@     [gain_k $groups $spec $corners] \
        @BASE_WELLS@ [wells $base_rows [well_search::choose $base_rows $spec] $spec $corners $base_paths] \
        @WELLS@      [wells $rows $chosen $spec $corners $paths] \
        @LOOP@       [loop $chosen $spec $corners] \
        @MODEL@      [model $model $runs]]
    set template_path [dict get $options -template]
    set template [pigtrim::spec::read_text $template_path]
    foreach mark [dict keys $marks] {
        if {[string first $mark $template] < 0} {
            error "transient table: $template_path has no $mark line"
        }
    }
    set channel [open [dict get $options -output] w]
    puts -nonewline $channel [string map $marks $template]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {transient_table::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
