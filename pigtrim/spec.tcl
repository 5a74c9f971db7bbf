# ----------------------------------------------------------------------------
# spec.tcl : specification, sizing and grid readers
# ----------------------------------------------------------------------------

package require json

namespace eval pigtrim::spec {
    variable kits {ihp-sg13g2}
}

proc pigtrim::spec::read_text {path} {
    if {![file readable $path]} {
        error "pigtrim: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# json2dict stops after the first value, and json::validate passes a second
# value or a stray bracket after it. The text is therefore also parsed as a
# sequence of values, of which there must be exactly one.
proc pigtrim::spec::read_json {path} {
    set text [read_text $path]
    if {![json::validate $text] || [catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        error "pigtrim: $path is not one JSON value"
    }
    return [lindex $values 0]
}

# ----------------------------------------------------------------------------
# Numbers and options
# ----------------------------------------------------------------------------

# Only plain decimal numbers are taken. Tcl itself would also read hex,
# octal (010 is 8), Inf and NaN, none of which a table or a log may hold.
proc pigtrim::spec::number {text what} {
    set text [string trim $text]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
        || [scan $text %g value] != 1 || !(abs($value) <= 1.7976931348623157e308)} {
        error "pigtrim: $what is '$text', not a finite decimal number"
    }
    return $value
}

proc pigtrim::spec::count {text what {least 1}} {
    set text [string trim $text]
    if {![regexp {^[0-9]+$} $text] || [scan $text %d value] != 1 || $value < $least} {
        error "pigtrim: $what is '$text', not a whole number of at least $least"
    }
    return $value
}

# Options come as -name value pairs and nothing else. An unknown name, a
# missing value or a stray word is an error rather than a silent default.
proc pigtrim::spec::options {command arguments defaults} {
    set values $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {![string match -* $name]} {
            error "$command: unexpected argument '$name' (options are [join [dict keys $defaults] {, }])"
        }
        if {![dict exists $defaults $name]} {
            error "$command: unknown option $name (options are [join [dict keys $defaults] {, }])"
        }
        if {![llength $arguments]} {
            error "$command: option $name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set values $name $value
    }
    return $values
}

# The specification as JSON, converted from the locked limits file in the
# build. Every corner is checked here, so that a fault names this file, and
# its temperature and detector supply are replaced by the numbers read.
proc pigtrim::spec::load {path} {
    variable kits
    set spec [read_json $path]
    if {![dict exists $spec kit] || ![dict exists $spec corner] || ![llength [dict get $spec corner]]} {
        error "pigtrim: $path has no kit or no corners"
    }
    if {[dict get $spec kit] ni $kits} {
        error "pigtrim: kit [dict get $spec kit] in $path is not supported (only [join $kits {, }])"
    }
    set corners {}
    set names {}
    foreach corner [dict get $spec corner] {
        if {![dict exists $corner name]} {
            error "pigtrim: a corner in $path has no name"
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "pigtrim: corner $name is repeated in $path"
        }
        lappend names $name
        foreach key {process temp {params vdet}} {
            if {![dict exists $corner {*}$key]} {
                error "pigtrim: corner $name in $path has no [join $key .]"
            }
        }
        foreach key {temp {params vdet}} {
            dict set corner {*}$key [number [dict get $corner {*}$key] "[join $key .] of corner $name in $path"]
        }
        lappend corners $corner
    }
    dict set spec corner $corners
    dict set spec path $path
    return $spec
}

proc pigtrim::spec::corner {spec name} {
    foreach corner [dict get $spec corner] {
        if {[dict get $corner name] eq $name} {
            foreach key {process temp params} {
                if {![dict exists $corner $key]} {
                    error "pigtrim: corner $name has no $key"
                }
            }
            if {![dict exists $corner params vdet]} {
                error "pigtrim: corner $name has no vdet parameter"
            }
            return $corner
        }
    }
    set where [expr {[dict exists $spec path] ? " [dict get $spec path]" : ""}]
    error "pigtrim: corner $name is not in the specification$where"
}

proc pigtrim::spec::corner_names {spec} {
    set names {}
    foreach corner [dict get $spec corner] {
        lappend names [dict get $corner name]
    }
    return $names
}

# ----------------------------------------------------------------------------
# Sizing and grid
# ----------------------------------------------------------------------------

proc pigtrim::spec::sizing {path} {
    set sizing [read_json $path]
    foreach key {nmos_w nmos_l pmos_w pmos_l} {
        if {![dict exists $sizing unit $key]} {
            error "pigtrim: $path has no unit.$key"
        }
        dict set sizing unit $key [number [dict get $sizing unit $key] "unit.$key in $path"]
    }
    return $sizing
}

# Channel lengths of the extraction, each once
proc pigtrim::spec::grid {path} {
    set grid [read_json $path]
    if {![dict exists $grid lengths] || ![llength [dict get $grid lengths]]} {
        error "pigtrim: $path has no lengths"
    }
    set lengths {}
    foreach text [dict get $grid lengths] {
        set length [number $text "a length in $path"]
        if {$length in $lengths} {
            error "pigtrim: length $text is repeated in $path"
        }
        lappend lengths $length
    }
    dict set grid lengths $lengths
    return $grid
}
