# ----------------------------------------------------------------------------
# well.tcl : n-well voltage of the detector PMOS at each corner
# ----------------------------------------------------------------------------

namespace eval pigtrim::well {
    variable header corner,vnw_mv
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# The first line is a comment that names the run and commit that made the
# table, and the header follows it. Every corner of the specification must
# stand exactly once, and no other corner. The well must lie between vss
# and vdd, because the bias cell can drive it nowhere else. A file without
# its final newline is refused, because a table cut short ends that way.
proc pigtrim::well::read {path spec} {
    variable header
    set text [pigtrim::spec::whole_text $path]
    set lines [split [string trimright $text \n] \n]
    if {![string match #* [lindex $lines 0]]} {
        error "pigtrim: $path does not begin with a comment naming the run that made it"
    }
    if {[string trim [lindex $lines 1]] ne $header} {
        error "pigtrim: line 2 of $path is '[lindex $lines 1]', not the header $header"
    }
    set names [pigtrim::spec::corner_names $spec]
    set wells {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 2} {
            error "pigtrim: line $number of $path is '$line', not a corner and a well voltage"
        }
        set name [string trim [lindex $fields 0]]
        if {$name ni $names} {
            error "pigtrim: line $number of $path names the corner '$name', which is not in the specification"
        }
        if {[dict exists $wells $name]} {
            error "pigtrim: corner $name is repeated in $path"
        }
        set well_mv [pigtrim::spec::number [lindex $fields 1] "vnw_mv of corner $name in $path"]
        set corner [pigtrim::spec::corner $spec $name]
        if {![dict exists $corner vdd]} {
            error "pigtrim: corner $name has no vdd, so the well of $path cannot be bounded"
        }
        set vdd_mv [expr {1e3 * [pigtrim::spec::number [dict get $corner vdd] "vdd of corner $name"]}]
        if {$well_mv < 0.0} {
            error [format "pigtrim: the well of corner %s in %s is %g mV, below vss" $name $path $well_mv]
        }
        if {$well_mv > $vdd_mv} {
            error [format "pigtrim: the well of corner %s in %s is %g mV, above vdd (%g mV)" \
                $name $path $well_mv $vdd_mv]
        }
        dict set wells $name [expr {$well_mv / 1e3}]
    }
    foreach name $names {
        if {![dict exists $wells $name]} {
            error "pigtrim: corner $name is not in $path"
        }
    }
    return $wells
}

# Every well at vdet, for the runs that stand for no corner's bias
proc pigtrim::well::at_vdet {spec} {
    set wells {}
    foreach name [pigtrim::spec::corner_names $spec] {
        dict set wells $name [dict get [pigtrim::spec::corner $spec $name] params vdet]
    }
    return $wells
}

# The table of a file, or of the word vdet
proc pigtrim::well::table {source spec} {
    if {$source eq "vdet"} {
        return [at_vdet $spec]
    }
    return [read $source $spec]
}

proc pigtrim::well::voltage {wells name} {
    if {![dict exists $wells $name]} {
        error "pigtrim: no well voltage for corner $name"
    }
    return [dict get $wells $name]
}
