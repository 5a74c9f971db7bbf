#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# transient_table.tcl : writes the transient study document
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project bench gate_offset.tcl]
source [file join $project pigtrim extract.tcl]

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

# Rows of a small CSV with comment lines ahead of its header, keyed by corner
proc transient_table::read_keyed {path required numeric} {
    set lines [split [string trim [pigtrim::spec::read_text $path]] \n]
    while {[llength $lines] && [string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set table {}
    foreach row [pigtrim::extract::rows_from_lines $lines $path $required $numeric] {
        set corner [dict get $row corner]
        if {[dict exists $table $corner]} {
            error "transient table: corner $corner is repeated in $path"
        }
        dict set table $corner $row
    }
    return $table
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

# The tied gates as drawn against the first attempt, corner by corner
proc transient_table::tied {tied_path runs corners {log_name command.log}} {
    set tied [read_keyed $tied_path {corner vb_mv k_signed settled} {vb_mv k_signed settled}]
    set text "| Corner | Tied gates, V_B (mV) | Tied gates, k (1/V) | Tied gates settled | Attempt 1, k (1/V) |\n"
    append text "|---|---|---|---|---|\n"
    foreach corner $corners {
        if {![dict exists $tied $corner]} {
            error "transient table: $tied_path has no corner $corner"
        }
        set k [dict get [gate_offset::figures [file join $runs $corner $log_name] k_signed decimal] k_signed]
        set settled [dict get $tied $corner settled]
        if {$settled ni {0.0 1.0}} {
            error "transient table: settled at $corner in $tied_path is '$settled', not 0 or 1"
        }
        append text [format "| `%s` | %.1f | %.1f | %s | %.1f |\n" $corner [dict get $tied $corner vb_mv] \
            [dict get $tied $corner k_signed] [expr {$settled == 1.0 ? "yes" : "no"}] $k]
    }
    return [string trimright $text]
}

# Pigtrim's carrier-frequency k against the bench where both exist
proc transient_table::model {carrier_path runs {log_name command.log}} {
    set numeric {vb_mv current_na conductance_ns capacitance_ff coupling follower_gain k}
    set model [read_keyed $carrier_path [list corner {*}$numeric] $numeric]
    if {![dict size $model]} {
        error "transient table: $carrier_path holds no corners"
    }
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

proc transient_table::main {arguments} {
    if {[llength $arguments] != 6} {
        error "usage: transient_table.tcl RUNS_DIR SPEC_JSON TIED_CSV CARRIER_CSV TEMPLATE OUTPUT"
    }
    lassign $arguments runs spec_path tied_path carrier_path template_path output_path
    set spec [pigtrim::spec::load $spec_path]
    set corners [pigtrim::spec::corner_names $spec]
    set marks [dict create \
        @ATTEMPT@ [attempt $runs $spec $corners] \
        @TIED@    [tied $tied_path $runs $corners] \
        @MODEL@   [model $carrier_path $runs]]
    set template [pigtrim::spec::read_text $template_path]
    foreach mark [dict keys $marks] {
        if {[string first $mark $template] < 0} {
            error "transient table: $template_path has no $mark line"
        }
    }
    set channel [open $output_path w]
    puts -nonewline $channel [string map $marks $template]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {transient_table::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
