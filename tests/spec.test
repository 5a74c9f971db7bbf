# ----------------------------------------------------------------------------
# spec.test : strict readers of numbers, options and JSON inputs
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases input]
source [file join $root pigtrim spec.tcl]

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

test number-plain {plain decimals are read, including signs and exponents} -body {
    lmap text {0.5 -20 +27 .5 5. 1.282e-08 " 2.0 "} {pigtrim::spec::number $text x}
} -result {0.5 -20.0 27.0 0.5 5.0 1.282e-8 2.0}

test number-leading-zero {a leading zero is read as decimal, never as octal} -body {
    pigtrim::spec::number 010 x
} -result 10.0

foreach {name text} {hex 0x100 inf inf minus-inf -inf nan NaN word half empty {} comma 1,5 two-numbers {1 2}
                     tcl-binary 0b11 tcl-octal 0o10 underscore 1_000} {
    test number-$name "'$text' is refused" -body {
        pigtrim::spec::number $text {vdet of corner tt_27 in spec.json}
    } -returnCodes error -result "pigtrim: vdet of corner tt_27 in spec.json is '$text', not a finite decimal number"
}

test number-largest {the largest finite double is read} -body {
    expr {[pigtrim::spec::number 1.7976931348623157e308 x] > 1e308}
} -result 1

test number-past-largest {a number just past the largest double is refused in both signs} -body {
    list [lindex [refusal {pigtrim::spec::number 1.8e308 x}] 0] [lindex [refusal {pigtrim::spec::number -1.8e308 x}] 0]
} -result {1 1}

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

test count-least {a count equal to its least value is read} -body {
    list [pigtrim::spec::count 1 jobs] [pigtrim::spec::count 0 jobs 0]
} -result {1 0}

test count-below-least {a count one below its least value is refused} -body {
    list [refusal {pigtrim::spec::count 0 jobs}] [lindex [refusal {pigtrim::spec::count 4 jobs 5}] 0]
} -result {{1 {pigtrim: jobs is '0', not a whole number of at least 1}} 1}

foreach {name text} {word abc negative -1 fraction 1.5 hex 0x2 exponent 1e1 empty {}} {
    test count-$name "'$text' is not a count" -body {
        lindex [refusal [list pigtrim::spec::count $text jobs]] 0
    } -result 1
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set defaults {-spec a.json -out b}

test options-defaults {unset options keep their defaults} -body {
    pigtrim::spec::options cmd {-out c} $defaults
} -result {-spec a.json -out c}

test options-stray-first {a stray word before an option is an error} -body {
    pigtrim::spec::options cmd {stray -out c} $defaults
} -returnCodes error -result {cmd: unexpected argument 'stray' (options are -spec, -out)}

test options-stray-last {a stray word after the options is an error} -body {
    pigtrim::spec::options cmd {-out c stray} $defaults
} -returnCodes error -result {cmd: unexpected argument 'stray' (options are -spec, -out)}

test options-unknown {an unknown option is an error} -body {
    pigtrim::spec::options cmd {-outt c} $defaults
} -returnCodes error -match glob -result {cmd: unknown option -outt*}

test options-no-value {an option without its value is an error} -body {
    pigtrim::spec::options cmd {-spec x.json -out} $defaults
} -returnCodes error -result {cmd: option -out needs a value}

# ----------------------------------------------------------------------------
# JSON inputs
# ----------------------------------------------------------------------------

test spec-good {the corners of a good specification are read with numbers} -body {
    set spec [pigtrim::spec::load [file join $cases spec.json]]
    lmap corner [dict get $spec corner] {list [dict get $corner temp] [dict get $corner params vdet]}
} -result {{27.0 0.5} {85.0 0.5}}

foreach {name file field text} {
    text-vdet spec_text_vdet.json params.vdet half
    text-temp spec_text_temp.json temp warm
    nan-temp  spec_nan_temp.json  temp NaN
    hex-temp  spec_hex_temp.json  temp 0x55
} {
    test spec-$name "$field '$text' in the specification is refused with its file" -body {
        pigtrim::spec::load [file join $cases $file]
    } -returnCodes error -result "pigtrim: $field of corner ff_85 in [file join $cases $file] is '$text', not a finite decimal number"
}

test spec-no-temp {a corner without a temperature is refused with its file} -body {
    pigtrim::spec::load [file join $cases spec_no_temp.json]
} -returnCodes error -result "pigtrim: corner ff_85 in [file join $cases spec_no_temp.json] has no temp"

test spec-repeated-corner {a corner given twice is refused with its file} -body {
    pigtrim::spec::load [file join $cases spec_repeated_corner.json]
} -returnCodes error -result "pigtrim: corner tt_27 is repeated in [file join $cases spec_repeated_corner.json]"

test spec-unknown-corner {a corner that the specification lacks is refused with its file} -body {
    pigtrim::spec::corner [pigtrim::spec::load [file join $cases spec.json]] ff_27
} -returnCodes error -result "pigtrim: corner ff_27 is not in the specification [file join $cases spec.json]"

test spec-no-corners {a specification with an empty list of corners is refused} -body {
    pigtrim::spec::load [file join $cases spec_no_corners.json]
} -returnCodes error -match glob -result {*spec_no_corners.json has no kit or no corners}

test spec-trailing {a specification with trailing text is refused} -body {
    pigtrim::spec::load [file join $cases spec_trailing.json]
} -returnCodes error -result "pigtrim: [file join $cases spec_trailing.json] is not one JSON value"

test sizing-good {the sizes are read as numbers} -body {
    dict get [pigtrim::spec::sizing [file join $cases sizing.json]] unit
} -result {nmos_w 0.3 nmos_l 2.0 pmos_w 0.3 pmos_l 2.0}

test sizing-text {a length given as text is refused with its file and field} -body {
    pigtrim::spec::sizing [file join $cases sizing_text.json]
} -returnCodes error -result "pigtrim: unit.pmos_l in [file join $cases sizing_text.json] is 'two', not a finite decimal number"

test sizing-hex {a width given in hex is refused} -body {
    pigtrim::spec::sizing [file join $cases sizing_hex.json]
} -returnCodes error -match glob -result {*unit.nmos_w in * is '0x1'*}

test sizing-missing {a sizing without a length is refused} -body {
    pigtrim::spec::sizing [file join $cases sizing_no_length.json]
} -returnCodes error -match glob -result {*sizing_no_length.json has no unit.pmos_l}

test sizing-trailing {a sizing with trailing text is refused} -body {
    pigtrim::spec::sizing [file join $cases sizing_trailing.json]
} -returnCodes error -match glob -result {*sizing_trailing.json is not one JSON value}

test grid-good {the lengths of the grid are read as numbers} -body {
    dict get [pigtrim::spec::grid [file join $cases grid.json]] lengths
} -result 2.0

test grid-repeated {a length given twice, in any spelling, is refused} -body {
    pigtrim::spec::grid [file join $cases grid_repeated.json]
} -returnCodes error -match glob -result {*length 2.0 is repeated in *grid_repeated.json}

test grid-text {a length given as text is refused} -body {
    pigtrim::spec::grid [file join $cases grid_text.json]
} -returnCodes error -match glob -result {*a length in *grid_text.json is 'long'*}

test grid-empty {a grid without lengths is refused} -body {
    pigtrim::spec::grid [file join $cases grid_empty.json]
} -returnCodes error -match glob -result {*grid_empty.json has no lengths}

test grid-trailing {a grid followed by a second value is refused} -body {
    pigtrim::spec::grid [file join $cases grid_trailing.json]
} -returnCodes error -match glob -result {*grid_trailing.json is not one JSON value}

# json::validate passes all but json_word.json, and json2dict returns the
# first value of every one but the empty file
foreach name {second_object number bracket brace word empty} {
    test json-$name "the JSON file json_$name.json is refused" -body {
        pigtrim::spec::read_json [file join $cases json_$name.json]
    } -returnCodes error -match glob -result "*json_$name.json is not one JSON value"
}

test json-one {one value with surrounding space is read} -body {
    pigtrim::spec::read_json [file join $cases json_one.json]
} -result {lengths {2 4}}

# ----------------------------------------------------------------------------
# Typed JSON
# ----------------------------------------------------------------------------

test typed-tree {the typed tree keeps each value's kind and order} -body {
    pigtrim::spec::parse_json {{"a": [1, "1", true, null], "b": {"c": -2.5e-3}}} text
} -result {object {a {array {{number 1} {string 1} {literal true} {literal null}}} b {object {c {number -2.5e-3}}}}}

test typed-escapes {escapes in keys and strings are read as JSON means them} -body {
    pigtrim::spec::parse_json {{"a\u00e9\/b": "x\"y\\z"}} text
} -result [list object [list "a\u00e9/b" {string {x"y\z}}]]

test typed-repeated-nested {a key repeated inside an object in an array is named with its path} -body {
    pigtrim::spec::parse_json {{"corner": [{"temp": 1}, {"temp": 1, "temp": 2}]}} spec.json
} -returnCodes error -result {pigtrim: the key corner[1].temp is repeated in spec.json}

test typed-same-key-apart {one key in two objects is no repeat} -body {
    lindex [pigtrim::spec::parse_json {[{"a": 1}, {"a": 2}]} text] 0
} -result array

foreach {name file pattern} {
    sizing-string   sizing_string_length.json  {pigtrim: unit.nmos_l in *sizing_string_length.json is the string "2.0", not a JSON number}
    sizing-array    sizing_array_length.json   {pigtrim: unit.nmos_l in *sizing_array_length.json is an array, not a JSON number}
    sizing-repeated sizing_repeated_key.json   {pigtrim: the key unit.nmos_l is repeated in *sizing_repeated_key.json}
    sizing-units    sizing_text_units.json     {pigtrim: detector_units in *sizing_text_units.json is the string "1", not a JSON number}
    sizing-unit     sizing_unit_array.json     {pigtrim: unit of *sizing_unit_array.json is an array, not an object}
    sizing-zero     sizing_zero_width.json     {pigtrim: unit.nmos_w in *sizing_zero_width.json is 0, not a positive size}
    sizing-negative sizing_negative_length.json {pigtrim: unit.pmos_l in *sizing_negative_length.json is -2.0, not a positive size}
} {
    test $name "the sizing $file is refused, naming the file and the key" -body {
        pigtrim::spec::sizing [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test sizing-units-number {a whole number of units is read} -body {
    dict get [pigtrim::spec::sizing [file join $cases sizing_units.json]] detector_units
} -result 1

foreach {name file pattern} {
    grid-string    grid_string.json        {pigtrim: a length in *grid_string.json is the string "4", not a JSON number}
    grid-number    grid_number.json        {pigtrim: lengths in *grid_number.json is the number 2, not a JSON array}
    grid-top       grid_top_number.json    {pigtrim: the top level of *grid_top_number.json is the number 2, not a JSON object}
    grid-repeated  grid_repeated_key.json  {pigtrim: the key lengths is repeated in *grid_repeated_key.json}
    grid-zero      grid_zero.json          {pigtrim: a length in *grid_zero.json is 0, not a positive size}
    grid-negative  grid_negative.json      {pigtrim: a length in *grid_negative.json is -1, not a positive size}
} {
    test $name "the grid $file is refused, naming the file" -body {
        pigtrim::spec::grid [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

foreach {name file pattern} {
    spec-string-temp  spec_string_temp.json  {pigtrim: temp of corner tt_27 in *spec_string_temp.json is the string "27", not a JSON number}
    spec-repeated-key spec_repeated_key.json {pigtrim: the key corner\[1\].params.vdet is repeated in *spec_repeated_key.json}
} {
    test $name "the specification $file is refused, naming the file" -body {
        pigtrim::spec::load [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

# ----------------------------------------------------------------------------
# Limits of the JSON inputs
# ----------------------------------------------------------------------------

# The good input with one value replaced, written to the scratch folder
proc variant {source name from to} {
    global cases
    set text [pigtrim::spec::read_text [file join $cases $source]]
    if {[string first $from $text] < 0} {
        error "variant $name: '$from' is not in $source"
    }
    return [makeFile [string map [list $from $to] $text] $name]
}

set ff_85 {"vdd": 1.2, "temp": 85, "params": {"vdet": 0.5}}

foreach {name replacement accepted} {
    vdet-least      {"vdd": 1.2, "temp": 85, "params": {"vdet": 0.001}}   1
    vdet-zero       {"vdd": 1.2, "temp": 85, "params": {"vdet": 0}}       0
    vdet-at-vdd     {"vdd": 1.2, "temp": 85, "params": {"vdet": 1.2}}     1
    vdet-past-vdd   {"vdd": 1.2, "temp": 85, "params": {"vdet": 1.2001}}  0
    temp-coldest    {"vdd": 1.2, "temp": -60, "params": {"vdet": 0.5}}    1
    temp-too-cold   {"vdd": 1.2, "temp": -60.1, "params": {"vdet": 0.5}}  0
    temp-hottest    {"vdd": 1.2, "temp": 200, "params": {"vdet": 0.5}}    1
    temp-too-hot    {"vdd": 1.2, "temp": 200.1, "params": {"vdet": 0.5}}  0
} {
    test spec-limit-$name "a corner of $replacement is [expr {$accepted ? {read} : {refused}}]" -body {
        set path [variant spec.json spec_$name.json $ff_85 $replacement]
        list [catch {pigtrim::spec::load $path} message] [expr {$accepted || [string match "*corner ff_85 in $path*" $message]}]
    } -result [list [expr {!$accepted}] 1]
}

foreach {name file pattern} {
    vdet-50       spec_vdet_50.json       {pigtrim: params.vdet of corner ff_85 in *spec_vdet_50.json is 50 V, not above 0 V and at most its vdd of 1.2 V}
    vdet-negative spec_vdet_negative.json {pigtrim: params.vdet of corner ff_85 in *spec_vdet_negative.json is -0.5 V, not above 0 V and at most its vdd of 1.2 V}
    temp-m300     spec_temp_m300.json     {pigtrim: temp of corner ff_85 in *spec_temp_m300.json is -300 C, outside the -60 C to 200 C of the kit's models}
} {
    test spec-range-$name "the specification $file is refused, naming the file and the corner" -body {
        pigtrim::spec::load [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test spec-vdd-zero {a corner whose vdd is 0 V is refused} -body {
    pigtrim::spec::load [variant spec.json spec_vdd_zero.json $ff_85 {"vdd": 0, "temp": 85, "params": {"vdet": 0.5}}]
} -returnCodes error -match glob -result {pigtrim: vdd of corner ff_85 in *spec_vdd_zero.json is 0 V, not above 0 V}

foreach {name width accepted} {least 0.001 1 zero 0 0} {
    test sizing-limit-$name "a width of $width um is [expr {$accepted ? {read} : {refused}}]" -body {
        set path [variant sizing.json sizing_$name.json {"pmos_w": 0.3} "\"pmos_w\": $width"]
        list [catch {pigtrim::spec::sizing $path} message] [expr {$accepted || [string match "*unit.pmos_w in $path*" $message]}]
    } -result [list [expr {!$accepted}] 1]

    test grid-limit-$name "a length of $width um in the grid is [expr {$accepted ? {read} : {refused}}]" -body {
        set path [variant grid.json grid_$name.json {[2]} "\[2, $width\]"]
        list [catch {pigtrim::spec::grid $path} message] [expr {$accepted || [string match "*a length in $path*" $message]}]
    } -result [list [expr {!$accepted}] 1]
}

foreach {name units} {one 1 zero 0 fraction 1.5} {
    test sizing-units-$name "a unit count of $units is [expr {$name eq {one} ? {read} : {refused}}]" -body {
        set path [variant sizing_units.json units_$name.json {"detector_units": 1} "\"detector_units\": $units"]
        list [catch {pigtrim::spec::sizing $path} message] [expr {$name eq "one" || [string match "*detector_units in $path*" $message]}]
    } -result [list [expr {$name ne "one"}] 1]
}

test number-underflow {a non-zero number that underflows a double is refused} -body {
    pigtrim::spec::number 1.5e-308 {a figure}
} -returnCodes error -result {pigtrim: a figure is '1.5e-308', which underflows a double}

test number-least-normal {the least normal double and a written zero are read} -body {
    list [pigtrim::spec::number 2.2251e-308 {a figure}] [pigtrim::spec::number 0.000e-999 {a figure}]
} -result {2.2251e-308 0.0}

test whole-text-cut {a file without a final newline is refused, named by its reader} -body {
    set path [makeFile {} cut.csv]
    set channel [open $path w]
    puts -nonewline $channel "corner,vb_mv\ntt_27,178.3"
    close $channel
    pigtrim::spec::whole_text $path {some reader}
} -returnCodes error -match glob -result {some reader: *cut.csv has no final newline, so it was cut short}

test whole-text-empty {an empty file is passed on whole, for its reader to refuse} -body {
    set path [makeFile {} empty.csv]
    close [open $path w]
    pigtrim::spec::whole_text $path
} -result {}

cleanupTests
