# ----------------------------------------------------------------------------
# table.tcl : reader of the study tables and their ranges
# ----------------------------------------------------------------------------

foreach part {spec extract} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] pigtrim $part.tcl]
}

namespace eval study_table {}

# ----------------------------------------------------------------------------
# Lines and header
# ----------------------------------------------------------------------------

# Lines of a table as number and text, without comments and blank lines
proc study_table::lines {command path} {
    set text [pigtrim::spec::whole_text $path $command]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {} || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        lappend lines $number $line
    }
    return $lines
}

# With form exact the header must name exactly the columns of kinds, in
# order. With form some it must name each of them, and other columns are
# kept as text.
proc study_table::header {command path number line columns form} {
    set header [pigtrim::extract::column_names $line $path $command]
    if {$form eq "exact" && $header ne $columns} {
        error "$command: $path has the header '$line', not '[join $columns ,]'"
    }
    foreach name $columns {
        if {$name ni $header} {
            error "$command: $path has no column $name"
        }
    }
    return $header
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# The rows of a study table as line number and dict, each field held to the
# kind of its column (see value). Columns named in blank may be left empty.
proc study_table::read {command path spec kinds {form exact} {blank {}}} {
    set lines [lines $command $path]
    if {![llength $lines]} {
        error "$command: $path has no header"
    }
    set lines [lassign $lines number line]
    set header [header $command $path $number $line [dict keys $kinds] $form]
    set rows {}
    foreach {number line} $lines {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$command: line $number of $path has [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach name $header field $fields {
            dict set row $name [string trim $field]
        }

        # the corner first, because the ranges of the voltages depend on it
        set corner {}
        if {[dict exists $kinds corner]} {
            set corner [corner $command $spec [dict get $row corner] $number $path]
        }
        dict for {name kind} $kinds {
            if {[dict get $row $name] eq {} && $name in $blank} {
                continue
            }
            dict set row $name [value $command $kind [dict get $row $name] $corner "$name on line $number of $path"]
        }
        lappend rows $number $row
    }
    if {![llength $rows]} {
        error "$command: $path holds no rows"
    }
    return $rows
}

proc study_table::corner {command spec name number path} {
    if {$name ni [pigtrim::spec::corner_names $spec]} {
        error "$command: line $number of $path names the corner '$name', which is not in the specification"
    }
    return [pigtrim::spec::corner $spec $name]
}

# ----------------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------------

# One field read as its kind:
#   corner            a corner of the specification, checked by read
#   name              letters, digits, _ . and -
#   text              anything
#   flag              0 or 1
#   count             a whole number of at least 1
#   number            any finite decimal
#   negative          below 0
#   positive          above 0
#   {least L}         L or more
#   {between L H}     L to H
#   vdet_mv           0 mV (vss) to vdet, for V_B and V_S
#   vdd_mv            0 mV (vss) to vdd, for the well
proc study_table::value {command kind text corner what} {
    switch -- [lindex $kind 0] {
        corner - text {
            return $text
        }
        name {
            if {![regexp {^[A-Za-z0-9_.-]+$} $text]} {
                error "$command: $what is '$text'"
            }
            return $text
        }
        flag {
            if {$text ni {0 1}} {
                error "$command: $what is '$text', not 0 or 1"
            }
            return $text
        }
        count {
            return [pigtrim::spec::count $text $what]
        }
    }
    set value [pigtrim::spec::number $text $what]
    switch -- [lindex $kind 0] {
        number {
            set fault {}
        }
        negative {
            set fault [expr {$value < 0.0 ? {} : "not negative"}]
        }
        positive {
            set fault [expr {$value > 0.0 ? {} : "not positive"}]
        }
        least {
            set least [lindex $kind 1]
            set fault [expr {$value >= $least ? {} : "below $least"}]
        }
        between {
            lassign [lrange $kind 1 2] least most
            set fault [expr {$value >= $least && $value <= $most ? {} : "outside $least to $most"}]
        }
        vdet_mv {
            set most [expr {1e3 * [dict get $corner params vdet]}]
            set fault [expr {$value >= 0.0 && $value <= $most ? {} :
                [format "outside 0 mV (vss) to %g mV (vdet at %s)" $most [dict get $corner name]]}]
        }
        vdd_mv {
            set name [dict get $corner name]
            if {![dict exists $corner vdd]} {
                error "$command: corner $name has no vdd, so $what cannot be bounded"
            }
            set most [expr {1e3 * [pigtrim::spec::number [dict get $corner vdd] "vdd of corner $name"]}]
            set fault [expr {$value >= 0.0 && $value <= $most ? {} :
                [format "outside 0 mV (vss) to %g mV (vdd at %s)" $most $name]}]
        }
        default {
            error "$command: unknown kind '$kind' of $what"
        }
    }
    if {$fault ne {}} {
        error "$command: $what is $text, $fault"
    }
    return $value
}
