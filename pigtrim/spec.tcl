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

proc pigtrim::spec::read_json {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} value]} {
        error "pigtrim: $path is not JSON: $value"
    }
    return $value
}

# The specification as JSON, converted from the locked limits file in the build
proc pigtrim::spec::load {path} {
    variable kits
    set spec [read_json $path]
    if {![dict exists $spec kit] || ![dict exists $spec corner]} {
        error "pigtrim: $path has no kit or no corners"
    }
    if {[dict get $spec kit] ni $kits} {
        error "pigtrim: kit [dict get $spec kit] is not supported (only [join $kits {, }])"
    }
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
    error "pigtrim: corner $name is not in the specification"
}

proc pigtrim::spec::corner_names {spec} {
    set names {}
    foreach corner [dict get $spec corner] {
        lappend names [dict get $corner name]
    }
    return $names
}
