#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# doc_check.tcl : committed document against its rebuilt copy
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] pigtrim spec.tcl]

# A figure agrees when it is within the larger of the two allowances, each
# taken on the committed figure.
namespace eval doc_check {
    variable percent           0.2
    variable last_place_units  1
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# A generated document always ends with a newline, so a last line without
# one is taken as a cut-off write rather than as a difference. A table cell
# of nan, inf or a hexadecimal number would pass as text when both copies
# hold it, so it is refused as no figure.
proc doc_check::read_document {path} {
    if {![file isfile $path]} {
        error "doc check: $path is missing or not a file"
    }
    set text [pigtrim::spec::read_text $path]
    if {[string trim $text] eq ""} {
        error "doc check: $path is empty"
    }
    if {[regexp {[\x00-\x08\x0b-\x1f\x7f]} $text]} {
        error "doc check: $path is not text (it holds control characters)"
    }
    if {[string index $text end] ne "\n"} {
        error "doc check: $path is truncated (its last line has no newline)"
    }
    set lines [split [string range $text 0 end-1] \n]
    set number 0
    foreach line $lines {
        incr number
        if {![string match |* [string trimleft $line]]} {
            continue
        }
        foreach cell [split $line |] {
            if {[regexp -nocase {^[+-]?(nan|inf|infinity|0x[0-9a-f]+)$} [string trim $cell]]} {
                error "doc check: line $number of $path holds '[string trim $cell]' in a table, not a finite figure"
            }
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Numbers in a line
# ----------------------------------------------------------------------------

# A number is a decimal with an optional sign, fraction and exponent of up to
# three digits. One joined to a letter, digit, underscore, backtick or
# apostrophe, or to a period that belongs to a word, is part of a name
# (tt_27, sg13_lv_nmos, `0.5`). It stays in the text and must match exactly.
proc doc_check::split_line {path number line} {
    set pieces {}
    set numbers {}
    set start 0
    set pattern {[+-]?(?:[0-9]+(?:\.[0-9]+)?|\.[0-9]+)(?:[eE][+-]?[0-9]{1,3})?}
    foreach span [regexp -all -inline -indices $pattern $line] {
        lassign $span first last
        set before [string index $line [expr {$first - 1}]]
        set after [string range $line [expr {$last + 1}] [expr {$last + 2}]]
        if {[regexp {[[:alnum:]_.`']} $before] || [regexp {^(?:[[:alnum:]_`']|\.[[:alnum:]_])} $after]} {
            continue
        }
        set token [string range $line $first $last]
        pigtrim::spec::number $token "figure '$token' on line $number of $path"
        lappend pieces [string range $line $start [expr {$first - 1}]]
        lappend numbers $token
        set start [expr {$last + 1}]
    }
    lappend pieces [string range $line $start end]
    return [list $pieces $numbers]
}

# ----------------------------------------------------------------------------
# Exact decimal arithmetic
# ----------------------------------------------------------------------------

# Figures are held as an integer mantissa and a power of ten, so that a
# difference of exactly one allowed unit is never lost to binary rounding.
proc doc_check::decimal {token} {
    regexp {^([+-]?)([0-9]*)(?:\.([0-9]+))?(?:[eE]([+-]?[0-9]+))?$} $token -> sign whole fraction exponent
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    set power [expr {-[string length $fraction]}]
    if {$exponent ne ""} {
        scan $exponent %d shift
        incr power $shift
    }
    set mantissa [expr {$sign eq "-" ? -$digits : $digits}]
    return [list $mantissa $power]
}

proc doc_check::at_power {value power} {
    lassign $value mantissa own
    return [expr {$mantissa * 10**($own - $power)}]
}

proc doc_check::text {mantissa power} {
    set digits [expr {abs($mantissa)}]
    if {$power >= 0} {
        set text $digits[string repeat 0 $power]
    } else {
        set digits [format %0*s [expr {1 - $power}] $digits]
        set point [expr {[string length $digits] + $power}]
        set text [string range $digits 0 [expr {$point - 1}]].[string range $digits $point end]
        set text [string trimright [string trimright $text 0] .]
    }
    if {$mantissa < 0} {
        return -$text
    }
    return $text
}

# Returns an empty string when the built figure agrees with the committed
# one, or else a sentence giving the difference and the allowance.
proc doc_check::judge {committed built} {
    variable percent
    variable last_place_units
    set old [decimal $committed]
    set new [decimal $built]
    set share [decimal $percent]
    set units [decimal $last_place_units]
    set place [lindex $old 1]

    # percent of the committed figure, and units of its last place
    set by_share [list [expr {abs([lindex $old 0]) * [lindex $share 0]}] [expr {$place + [lindex $share 1] - 2}]]
    set by_place [list [lindex $units 0] [expr {$place + [lindex $units 1]}]]

    set power [tcl::mathfunc::min [lindex $new 1] $place [lindex $by_share 1] [lindex $by_place 1]]
    set difference [expr {abs([at_power $new $power] - [at_power $old $power])}]
    set allowed [expr {max([at_power $by_share $power], [at_power $by_place $power])}]
    if {$difference > $allowed} {
        return "$committed against $built differs by [text $difference $power], more than the [text $allowed $power] allowed"
    }
    return ""
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Only table rows carry figures of a run. Prose must match exactly, because
# a tolerance of one unit would let "20 percent" pass for "21 percent".
proc doc_check::compare_line {committed_path built_path number committed built} {
    if {![string match |* [string trimleft $committed]] || ![string match |* [string trimleft $built]]} {
        if {$committed ne $built} {
            return [list "text differs outside a table"]
        }
        return {}
    }
    lassign [split_line $committed_path $number $committed] committed_pieces committed_numbers
    lassign [split_line $built_path $number $built] built_pieces built_numbers
    if {$committed_pieces ne $built_pieces} {
        return [list "text or placement of figures differs"]
    }
    set faults {}
    set index 0
    foreach old $committed_numbers new $built_numbers {
        incr index
        set fault [judge $old $new]
        if {$fault ne ""} {
            lappend faults "figure $index, $fault"
        }
    }
    return $faults
}

proc doc_check::tolerance {} {
    variable percent
    variable last_place_units
    return "every table figure within $percent percent or $last_place_units unit in its last place, other text exact"
}

proc doc_check::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: doc_check.tcl ?-remake COMMAND? COMMITTED BUILT"
    }
    set options [pigtrim::spec::options doc_check [lrange $arguments 0 end-2] {-remake {}}]
    lassign [lrange $arguments end-1 end] committed_path built_path
    foreach path [list $committed_path $built_path] {
        if {[string match -* $path]} {
            error "doc check: expected the committed and built paths last, found $path"
        }
    }

    set committed [read_document $committed_path]
    set built [read_document $built_path]
    set report {}

    # lines past the end of the shorter document
    set committed_count [llength $committed]
    set built_count [llength $built]
    if {$committed_count != $built_count} {
        lappend report "$committed_path has $committed_count lines, $built_path has $built_count"
        foreach {lines from} [list $committed committed $built built] {
            for {set index [expr {min($committed_count, $built_count)}]} {$index < [llength $lines]} {incr index} {
                lappend report "line [expr {$index + 1}] only in $from: [lindex $lines $index]"
            }
        }
    }

    for {set index 0} {$index < min($committed_count, $built_count)} {incr index} {
        set number [expr {$index + 1}]
        set old [lindex $committed $index]
        set new [lindex $built $index]
        set faults [compare_line $committed_path $built_path $number $old $new]
        if {[llength $faults]} {
            lappend report "line $number committed: $old" "line $number built:     $new"
            foreach fault $faults {
                lappend report "line $number $fault"
            }
        }
    }

    if {![llength $report]} {
        puts "$committed_path matches its run, [tolerance]"
        return 0
    }
    puts "$committed_path differs from its run, [tolerance]"
    puts [join $report \n]
    if {[dict get $options -remake] eq ""} {
        puts "$committed_path is stale, regenerate it from the run and commit it"
    } else {
        puts "$committed_path is stale, regenerate it with '[dict get $options -remake]' and commit it"
    }
    return 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {doc_check::main $::argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
