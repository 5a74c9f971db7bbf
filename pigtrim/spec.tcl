# ----------------------------------------------------------------------------
# spec.tcl : specification, sizing and grid readers
# ----------------------------------------------------------------------------

package require json

namespace eval pigtrim::spec {
    variable kits       {ihp-sg13g2}
    variable temp_range {-60.0 200.0}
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

# Every table is written with a newline after its last line, so a file
# without one was cut short, possibly inside its last figure
proc pigtrim::spec::whole_text {path {command pigtrim}} {
    set text [read_text $path]
    if {$text ne {} && [string index $text end] ne "\n"} {
        error "$command: $path has no final newline, so it was cut short"
    }
    return $text
}

# json2dict stops after the first value, and json::validate passes a second
# value or a stray bracket after it. The text is therefore also parsed as a
# sequence of values, of which there must be exactly one. The typed tree of
# parse_json is left in the variable named by tree_name.
proc pigtrim::spec::read_json {path {tree_name {}}} {
    set text [read_text $path]
    if {![json::validate $text] || [catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        error "pigtrim: $path is not one JSON value"
    }
    set tree [parse_json $text $path]
    if {$tree_name ne {}} {
        upvar 1 $tree_name typed
        set typed $tree
    }
    return [lindex $values 0]
}

# ----------------------------------------------------------------------------
# Typed JSON
# ----------------------------------------------------------------------------

# json2dict keeps neither the type of a value nor a repeated key, of which
# the last one silently wins, so the text is parsed once more into nodes:
# {object {key node ...}}, {array {node ...}}, {string text}, {number text}
# and {literal word}. A repeated key is refused on the way.
proc pigtrim::spec::parse_json {text where} {
    set position 0
    set tree [json_value $text position $where {}]
    json_space $text position
    if {$position != [string length $text]} {
        error "pigtrim: $where is not one JSON value"
    }
    return $tree
}

proc pigtrim::spec::json_space {text position_name} {
    upvar 1 $position_name position
    regexp -start $position -indices {\A[ \t\r\n]*} $text span
    set position [expr {[lindex $span 1] + 1}]
}

# The next token if it matches a pattern, which then is passed over
proc pigtrim::spec::json_token {text position_name pattern} {
    upvar 1 $position_name position
    if {![regexp -start $position -indices "\\A(?:$pattern)" $text span]} {
        return {}
    }
    set position [expr {[lindex $span 1] + 1}]
    return [string range $text [lindex $span 0] [lindex $span 1]]
}

proc pigtrim::spec::json_value {text position_name where path} {
    upvar 1 $position_name position
    json_space $text position
    set string {"(?:[^"\\\x00-\x1f]|\\(?:["\\/bfnrt]|u[0-9a-fA-F]{4}))*"}
    switch -- [string index $text $position] {
        "\{" {
            incr position
            set members {}
            json_space $text position
            if {[json_token $text position "\\\}"] ne {}} {
                return [list object $members]
            }
            while 1 {
                json_space $text position
                set quoted [json_token $text position $string]
                json_space $text position
                if {$quoted eq {} || [json_token $text position :] eq {}} {
                    error "pigtrim: $where is not one JSON value"
                }
                set key [subst -nocommands -novariables [string range $quoted 1 end-1]]
                set inner [list {*}$path $key]
                if {[dict exists $members $key]} {
                    error "pigtrim: the key [json_label $inner] is repeated in $where"
                }
                dict set members $key [json_value $text position $where $inner]
                json_space $text position
                if {[json_token $text position "\\\}"] ne {}} {
                    return [list object $members]
                }
                if {[json_token $text position ,] eq {}} {
                    error "pigtrim: $where is not one JSON value"
                }
            }
        }
        "\[" {
            incr position
            set items {}
            json_space $text position
            if {[json_token $text position {\]}] ne {}} {
                return [list array $items]
            }
            while 1 {
                lappend items [json_value $text position $where [list {*}$path "\[[llength $items]\]"]]
                json_space $text position
                if {[json_token $text position {\]}] ne {}} {
                    return [list array $items]
                }
                if {[json_token $text position ,] eq {}} {
                    error "pigtrim: $where is not one JSON value"
                }
            }
        }
        "\"" {
            set quoted [json_token $text position $string]
            if {$quoted eq {}} {
                error "pigtrim: $where is not one JSON value"
            }
            return [list string [subst -nocommands -novariables [string range $quoted 1 end-1]]]
        }
    }
    set number [json_token $text position {-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?}]
    if {$number ne {}} {
        return [list number $number]
    }
    set word [json_token $text position {true|false|null}]
    if {$word ne {}} {
        return [list literal $word]
    }
    error "pigtrim: $where is not one JSON value"
}

# A path of keys and array indices as unit.nmos_l or corner[2].temp
proc pigtrim::spec::json_label {path} {
    set label {}
    foreach step $path {
        if {[string match {\[*} $step] || $label eq {}} {
            append label $step
        } else {
            append label .$step
        }
    }
    return $label
}

# The node under a path of keys, or nothing when the last key is absent
proc pigtrim::spec::json_node {tree keys where} {
    set node $tree
    set walked {}
    foreach key $keys {
        lassign $node kind value
        if {$kind ne "object"} {
            error "pigtrim: [expr {[llength $walked] ? [json_label $walked] : {the top level}}] of $where is [json_kind $node], not an object"
        }
        if {![dict exists $value $key]} {
            return {}
        }
        set node [dict get $value $key]
        lappend walked $key
    }
    return $node
}

proc pigtrim::spec::json_kind {node} {
    lassign $node kind value
    switch -- $kind {
        string  { return "the string \"$value\"" }
        number  { return "the number $value" }
        literal { return $value }
        object  { return "an object" }
        array   { return "an array" }
    }
    return "no value"
}

# A node that must be of one kind, named by what in the message
proc pigtrim::spec::json_is {node kind what} {
    if {[lindex $node 0] ne $kind} {
        error "pigtrim: $what is [json_kind $node], not a JSON $kind"
    }
}

# ----------------------------------------------------------------------------
# Numbers and options
# ----------------------------------------------------------------------------

# Only plain decimal numbers are taken. Tcl itself would also read hex,
# octal (010 is 8), Inf and NaN, none of which a table or a log may hold.
# Tcl also reads 3.5542e-999 as 0 and 1e-310 as a denormal, so a non-zero
# figure below the least normal double is refused.
proc pigtrim::spec::number {text what} {
    set text [string trim $text]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text -> mantissa]
        || [scan $text %g value] != 1 || !(abs($value) <= 1.7976931348623157e308)} {
        error "pigtrim: $what is '$text', not a finite decimal number"
    }
    if {[regexp {[1-9]} $mantissa] && abs($value) < 2.2250738585072014e-308} {
        error "pigtrim: $what is '$text', which underflows a double"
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
# its temperature, supply and detector supply are replaced by the numbers
# read. The temperature must lie in the range that the kit's models cover.
proc pigtrim::spec::load {path} {
    variable kits
    variable temp_range
    set spec [read_json $path tree]
    json_is $tree object "the top level of $path"
    if {![dict exists $spec kit] || ![dict exists $spec corner] || ![llength [dict get $spec corner]]} {
        error "pigtrim: $path has no kit or no corners"
    }
    if {[dict get $spec kit] ni $kits} {
        error "pigtrim: kit [dict get $spec kit] in $path is not supported (only [join $kits {, }])"
    }
    set nodes [json_node $tree corner $path]
    json_is $nodes array "corner in $path"
    set corners {}
    set names {}
    foreach corner [dict get $spec corner] node [lindex $nodes 1] {
        json_is $node object "a corner in $path"
        if {![dict exists $corner name]} {
            error "pigtrim: a corner in $path has no name"
        }
        set name [dict get $corner name]
        json_is [json_node $node name $path] string "the name of a corner in $path"
        if {$name in $names} {
            error "pigtrim: corner $name is repeated in $path"
        }
        lappend names $name
        foreach key {process vdd temp {params vdet}} {
            if {![dict exists $corner {*}$key]} {
                error "pigtrim: corner $name in $path has no [join $key .]"
            }
        }
        foreach key {vdd temp {params vdet}} {
            set what "[join $key .] of corner $name in $path"
            dict set corner {*}$key [number [dict get $corner {*}$key] $what]
            json_is [json_node $node $key $path] number $what
        }

        # ranges
        set temp [dict get $corner temp]
        set vdd [dict get $corner vdd]
        set vdet [dict get $corner params vdet]
        lassign $temp_range coldest hottest
        if {$temp < $coldest || $temp > $hottest} {
            error [format "pigtrim: temp of corner %s in %s is %g C, outside the %g C to %g C of the kit's models" \
                $name $path $temp $coldest $hottest]
        }
        if {$vdd <= 0.0} {
            error [format "pigtrim: vdd of corner %s in %s is %g V, not above 0 V" $name $path $vdd]
        }
        if {$vdet <= 0.0 || $vdet > $vdd} {
            error [format "pigtrim: params.vdet of corner %s in %s is %g V, not above 0 V and at most its vdd of %g V" \
                $name $path $vdet $vdd]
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

# Every size must be a positive JSON number, and a unit count, where the
# sizing has one, a whole JSON number of at least 1
proc pigtrim::spec::sizing {path} {
    set sizing [read_json $path tree]
    json_is $tree object "the top level of $path"
    foreach key {nmos_w nmos_l pmos_w pmos_l} {
        if {![dict exists $sizing unit $key]} {
            error "pigtrim: $path has no unit.$key"
        }
        set what "unit.$key in $path"
        set value [number [dict get $sizing unit $key] $what]
        json_is [json_node $tree [list unit $key] $path] number $what
        if {$value <= 0.0} {
            error "pigtrim: $what is [dict get $sizing unit $key], not a positive size"
        }
        dict set sizing unit $key $value
    }
    if {[dict exists $sizing detector_units]} {
        set what "detector_units in $path"
        dict set sizing detector_units [count [dict get $sizing detector_units] $what]
        json_is [json_node $tree detector_units $path] number $what
    }
    return $sizing
}

# Sizes and counts of a sizing file, each a JSON number. A size must be
# positive and a count a whole number of at least 1.
proc pigtrim::spec::json_sizes {path sizes counts {prefix pigtrim}} {
    set sizing [read_json $path tree]
    json_is $tree object "the top level of $path"
    foreach field [concat $sizes $counts] {
        set what "[join $field .] in $path"
        set node [json_node $tree $field $path]
        if {$node eq {}} {
            error "$prefix: $path has no [join $field .]"
        }
        set text [dict get $sizing {*}$field]
        if {$field in $counts} {
            set value [count $text $what]
        } else {
            set value [number $text $what]
            if {$value <= 0.0} {
                error "$prefix: $what is $text, not a positive size"
            }
        }
        json_is $node number $what
        dict set sizing {*}$field $value
    }
    return $sizing
}

# Channel lengths of the extraction, each once
proc pigtrim::spec::grid {path} {
    set grid [read_json $path tree]
    json_is $tree object "the top level of $path"
    if {![dict exists $grid lengths] || ![llength [dict get $grid lengths]]} {
        error "pigtrim: $path has no lengths"
    }
    set nodes [json_node $tree lengths $path]
    json_is $nodes array "lengths in $path"
    set lengths {}
    foreach text [dict get $grid lengths] node [lindex $nodes 1] {
        set length [number $text "a length in $path"]
        json_is $node number "a length in $path"
        if {$length <= 0.0} {
            error "pigtrim: a length in $path is $text, not a positive size"
        }
        if {$length in $lengths} {
            error "pigtrim: length $text is repeated in $path"
        }
        lappend lengths $length
    }
    dict set grid lengths $lengths
    return $grid
}
