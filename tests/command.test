# ----------------------------------------------------------------------------
# command.test : bad input to the pigtrim subcommands
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases input]
source [file join $root pigtrim pigtrim.tcl]

proc input {name} {
    global cases
    return [file join $cases $name]
}

set scratch [makeDirectory command]

# A fresh path in the scratch folder that does not exist yet
proc fresh {name} {
    global scratch
    set path [file join $scratch $name]
    file delete -force $path
    return $path
}

# Exit status and output of pigtrim run as a program, with an optional
# command in front (env -u PDK_ROOT)
proc program {prefix args} {
    global root
    set status [catch {exec {*}$prefix tclsh [file join $root pigtrim pigtrim.tcl] {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind pid code
    if {$kind ne "CHILDSTATUS"} {
        return [list $kind $output]
    }
    return [list $code [regsub {\nchild process exited abnormally$} $output {}]]
}

proc solve {params args} {
    pigtrim::main [list solve -spec [input spec.json] -sizing [input sizing.json] -params [input $params] {*}$args]
}

# ----------------------------------------------------------------------------
# solve
# ----------------------------------------------------------------------------

test solve-good {both corners of the good inputs are solved and written} -body {
    set out [fresh solve_good]
    solve params -out $out
    lsort [glob -tails -directory $out *]
} -output "tt_27 paper *\ntt_27 shift *\nff_85 paper *\nff_85 shift *\n" -match glob \
    -result {ff_85.csv ff_85.json ff_85.shift.csv ff_85.shift.json tt_27.csv tt_27.json tt_27.shift.csv tt_27.shift.json}

foreach {name folder field text} {
    inf params_inf n inf
    hex params_hex vt0_mv 0x100
    nan params_nan lambda_ds NaN
} {
    test solve-$name "$text in the second corner's table fails and writes nothing" -body {
        set out [fresh solve_$name]
        list [catch {solve $folder -out $out} message] $message [file exists $out]
    } -result [list 1 "pigtrim: $field on line [expr {$name eq "hex" ? 7 : 6}] of [input $folder/ff_85.csv] is '$text', not a finite decimal number" 0]
}

test solve-repeated {a repeated device row is refused, not the first one used} -body {
    set out [fresh solve_repeated]
    list [catch {solve params_repeated -out $out} message] $message [file exists $out]
} -result [list 1 "pigtrim: [input params_repeated/ff_85.csv] has more than one nmos row at L = 2 um" 0]

test solve-missing-table {a missing table of the second corner writes nothing} -body {
    set out [fresh solve_missing]
    list [catch {solve params_missing -out $out} message] $message [file exists $out]
} -result [list 1 "pigtrim: cannot read [input params_missing/ff_85.csv]" 0]

test solve-existing-folder {a failed solve adds nothing to an existing folder} -body {
    set out [fresh solve_existing]
    file mkdir $out
    catch {solve params_inf -out $out}
    glob -nocomplain -directory $out *
} -result {}

foreach {name file pattern} {
    text-vdet spec_text_vdet.json {params.vdet of corner ff_85 in * is 'half', not a finite decimal number}
    text-temp spec_text_temp.json {temp of corner ff_85 in * is 'warm', not a finite decimal number}
    nan-temp  spec_nan_temp.json  {temp of corner ff_85 in * is 'NaN', not a finite decimal number}
    trailing  spec_trailing.json  {*spec_trailing.json is not one JSON value}
} {
    test solve-spec-$name "a specification $file fails before any file is written" -body {
        set out [fresh solve_spec_$name]
        set failed [catch {pigtrim::main [list solve -spec [input $file] -sizing [input sizing.json] \
            -params [input params] -out $out]} message]
        list $failed [string match "pigtrim: $pattern" $message] [string match {*(L = *} $message] [file exists $out]
    } -result {1 1 0 0}
}

test solve-sizing-text {text in the sizing is an input error, not an ngspice one} -body {
    set out [fresh solve_sizing_text]
    list [catch {pigtrim::main [list solve -spec [input spec.json] -sizing [input sizing_text.json] \
        -params [input params] -out $out]} message] $message [file exists $out]
} -result [list 1 "pigtrim: unit.pmos_l in [input sizing_text.json] is 'two', not a finite decimal number" 0]

test solve-sizing-trailing {a sizing with trailing text is refused} -body {
    pigtrim::main [list solve -spec [input spec.json] -sizing [input sizing_trailing.json] \
        -params [input params] -out [fresh solve_sizing_trailing]]
} -returnCodes error -match glob -result {*sizing_trailing.json is not one JSON value}

test solve-stray-word {a stray word before the options is an error, not a reason to drop them} -body {
    set out [fresh solve_stray]
    list [catch {pigtrim::main [list solve stray -params [input params] -out $out]} message] $message [file exists $out]
} -result [list 1 "pigtrim solve: unexpected argument 'stray' (options are -spec, -sizing, -params, -corners, -offset_mv, -out, -netlist, -vb, -work, -jobs, -well)" 0]

foreach {name text} {nan NaN inf inf hex 0x10 empty {} unit 1mV} {
    test solve-offset-$name "an offset of '$text' fails with a clear message" -body {
        solve params -offset_mv $text -out [fresh solve_offset]
    } -returnCodes error -result "pigtrim: -offset_mv of pigtrim solve is '$text', not a finite decimal number"
}

test solve-offset-number {an offset of -0.5 mV is taken} -body {
    set out [fresh solve_offset_number]
    solve params -corners tt_27 -offset_mv -0.5 -out $out
    dict get [pigtrim::spec::read_json [file join $out tt_27.json]] offset_v
} -output "tt_27 *\n" -match glob -result -0.0005

foreach {name corners} {empty {} double-comma tt_27,,ff_85 last-comma tt_27,} {
    test solve-corners-$name "-corners '$corners' is refused" -body {
        solve params -corners $corners -out [fresh solve_corners]
    } -returnCodes error -match glob -result "pigtrim: -corners is '$corners', not a list of corner names*"
}

test solve-program {a bad table fails pigtrim solve with status 1 and no output} -body {
    set out [fresh solve_program]
    lassign [program {} solve -spec [input spec.json] -sizing [input sizing.json] -params [input params_inf] \
        -out $out] status message
    list $status [string match {*n on line 6 of *ff_85.csv is 'inf'*} $message] [file exists $out]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# solve: table rows of the sizing's own width and length
# ----------------------------------------------------------------------------

set solve_cases [file join $root tests cases solve]

proc solve_case {sizing params args} {
    global solve_cases
    pigtrim::main [list solve -spec [file join $solve_cases spec.json] -sizing [file join $solve_cases $sizing] \
        -params [file join $solve_cases $params] {*}$args]
}

foreach {name sizing pattern} {
    nmos-width  sizing_w1.json      {pigtrim: *solve/params/ss_m20.csv has no nmos row at W = 1 um and L = 2 um (only at W = 0.3 um)}
    pmos-width  sizing_pmos_w1.json {pigtrim: *solve/params/ss_m20.csv has no pmos row at W = 1 um and L = 2 um (only at W = 0.3 um)}
    length      sizing_l3.json      {pigtrim: *solve/params/ss_m20.csv has no nmos row at L = 3 um}
} {
    test solve-size-$name "a sizing of $sizing against tables at W 0.3 um fails and writes nothing" -body {
        set out [fresh solve_size_$name]
        list [catch {solve_case $sizing params -out $out} message] [string match $pattern $message] [file exists $out]
    } -result {1 1 0}
}

test solve-own-width {a W 1 um sizing against tables of its own width is solved} -body {
    set out [fresh solve_own_width]
    solve_case sizing_w1.json params_w1 -out $out
    dict get [pigtrim::spec::read_json [file join $out ss_m20.json]] nmos n
} -output "ss_m20 paper   V_S  182.82 mV *\nss_m20 shift   V_S  182.88 mV *\n" -match glob -result 1.20167

test solve-width-program {pigtrim solve of a W 1 um sizing on W 0.3 um tables stops with status 1} -body {
    set out [fresh solve_width_program]
    lassign [program {} solve -spec [file join $solve_cases spec.json] -sizing [file join $solve_cases sizing_w1.json] \
        -params [file join $solve_cases params] -out $out] status message
    list $status [string match {*ss_m20.csv has no nmos row at W = 1 um and L = 2 um*} $message] [file exists $out]
} -result {1 1 0}

test solve-width-carrier {the carrier-frequency k of a W 1 um sizing on W 0.3 um tables fails before any run} -body {
    set out [fresh solve_width_carrier]
    set work [fresh solve_width_carrier_work]
    set carrier [file join $root tests cases carrier]
    list [catch {solve_case sizing_w1.json params -out $out -work $work -netlist [file join $carrier core.spice] \
        -vb [file join $carrier vb.csv]} message] [string match {*has no nmos row at W = 1 um*} $message] \
        [file exists $out] [file exists $work]
} -result {1 1 0 0}

foreach {name text pattern} {
    above   "corner,vb_mv\nss_m20,5000\n"        {pigtrim: V_B of corner ss_m20 in *vb_above.csv is 5000 mV*}
    unknown "corner,vb_mv\nss_m20,180\nxx_99,180\n" {pigtrim: line 3 of *vb_unknown.csv names the corner 'xx_99'*}
    column  "corner,vb_mv,vb_mv\nss_m20,180,-9999\n" {pigtrim: the header of *vb_column.csv names the column vb_mv twice}
} {
    test solve-vb-$name "a V_B table with a $name row or column fails pigtrim solve before any run" -body {
        set out [fresh solve_vb_$name]
        set work [fresh solve_vb_${name}_work]
        set vb [makeFile [subst -nocommands -novariables $text] vb_$name.csv]
        list [catch {solve_case sizing.json params -out $out -work $work -well vdet \
            -netlist [file join $root tests cases carrier core.spice] -vb $vb} message] [string match $pattern $message] [file exists $out] [file exists $work]
    } -result {1 1 0 0}
}

# ----------------------------------------------------------------------------
# solve: tables and inputs that gave figures
# ----------------------------------------------------------------------------

foreach {name folder pattern} {
    repeated-column       params_repeated_column       {pigtrim: the header of *params_repeated_column/ff_85.csv names the column n twice}
    io-zero               params_io_zero               {pigtrim: io_ua on line 6 of *params_io_zero/ff_85.csv is 0, but must be > 0}
    lambda-huge           params_lambda_huge           {pigtrim: lambda_ds on line 3 of *params_lambda_huge/ff_85.csv is 5e+300, but must be <= 0.5}
    shift-repeated-column params_shift_repeated_column {pigtrim: *params_shift_repeated_column/ff_85.shift.csv does not begin with the header *}
} {
    test solve-$name "a table with a $name fails pigtrim solve and writes nothing" -body {
        set out [fresh solve_$name]
        list [catch {solve $folder -out $out} message] [string match $pattern $message] [file exists $out]
    } -result {1 1 0}

    test tables-$name "a table with a $name writes no document" -body {
        set out [fresh tables_$name.md]
        list [catch {pigtrim::main [list tables -spec [input spec.json] -sizing [input sizing.json] \
            -params [input $folder] -template [input template.md] -out $out]} message] \
            [string match $pattern $message] [file exists $out]
    } -result {1 1 0}
}

test solve-io-zero-program {a zero I_o stops pigtrim solve with status 1 and prints no figure} -body {
    set out [fresh solve_io_zero_program]
    lassign [program {} solve -spec [input spec.json] -sizing [input sizing.json] -params [input params_io_zero] \
        -out $out] status message
    list $status [string match {*V_S*} $message] [string match {*io_ua on line 6 of *params_io_zero/ff_85.csv*} $message]
} -result {1 0 1}

foreach {name option file pattern} {
    string-temp     -spec   spec_string_temp.json    {pigtrim: temp of corner tt_27 in *spec_string_temp.json is the string "27", not a JSON number}
    repeated-vdet   -spec   spec_repeated_key.json   {pigtrim: the key corner?1?.params.vdet is repeated in *spec_repeated_key.json}
    vdet-50         -spec   spec_vdet_50.json        {pigtrim: params.vdet of corner ff_85 in *spec_vdet_50.json is 50 V, *}
    vdet-negative   -spec   spec_vdet_negative.json  {pigtrim: params.vdet of corner ff_85 in *spec_vdet_negative.json is -0.5 V, *}
    temp-m300       -spec   spec_temp_m300.json      {pigtrim: temp of corner ff_85 in *spec_temp_m300.json is -300 C, *}
    string-length   -sizing sizing_string_length.json {pigtrim: unit.nmos_l in *sizing_string_length.json is the string "2.0", *}
    array-length    -sizing sizing_array_length.json {pigtrim: unit.nmos_l in *sizing_array_length.json is an array, *}
    repeated-length -sizing sizing_repeated_key.json {pigtrim: the key unit.nmos_l is repeated in *sizing_repeated_key.json}
    text-units      -sizing sizing_text_units.json   {pigtrim: detector_units in *sizing_text_units.json is the string "1", *}
    zero-width      -sizing sizing_zero_width.json   {pigtrim: unit.nmos_w in *sizing_zero_width.json is 0, not a positive size}
} {
    test solve-json-$name "pigtrim solve with $file stops with status 1 and prints no figure" -body {
        set out [fresh solve_json_$name]
        set arguments [dict create -spec [input spec.json] -sizing [input sizing.json]]
        dict set arguments $option [input $file]
        lassign [program {} solve {*}$arguments -params [input params] -out $out] status message
        list $status [string match $pattern $message] [string match {*V_S*} $message] [file exists $out]
    } -result {1 1 0 0}
}

test solve-corners-repeated {-corners tt_27,tt_27 is refused before any figure} -body {
    set out [fresh solve_corners_repeated]
    list [catch {solve params -corners tt_27,tt_27 -out $out} message] $message [file exists $out]
} -result {1 {pigtrim: -corners names tt_27 more than once} 0}

test solve-corners-repeated-apart {a corner named twice with another between is refused too} -body {
    solve params -corners tt_27,ff_85,tt_27 -out [fresh solve_corners_apart]
} -returnCodes error -result {pigtrim: -corners names tt_27 more than once}

test solve-out-empty {an empty -out is refused before any figure} -body {
    lassign [program {} solve -spec [input spec.json] -sizing [input sizing.json] -params [input params] -out {}] \
        status message
    list $status $message
} -result {1 {pigtrim solve: -out is empty, not a path}}

# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------

proc tables {params args} {
    pigtrim::main [list tables -spec [input spec.json] -sizing [input sizing.json] -params [input $params] \
        -template [input template.md] {*}$args]
}

test tables-good {the good tables fill the template} -body {
    set out [fresh tables_good.md]
    tables params -out $out
    regexp -all {### (tt_27|ff_85) \(mos_(tt|ff), (27|85) C\)} [pigtrim::spec::read_text $out]
} -result 2

foreach {name folder text} {inf params_inf inf hex params_hex 0x100 nan params_nan NaN repeated params_repeated 1.5} {
    test tables-$name "a table with $text writes no document" -body {
        set out [fresh tables_$name.md]
        list [catch {tables $folder -out $out} message] [string match "*[input $folder/ff_85.csv]*" $message] \
            [file exists $out]
    } -result {1 1 0}
}

foreach {name sizing params accepted} {
    other-width sizing_w1.json params    0
    own-width   sizing_w1.json params_w1 1
} {
    test tables-$name "the tables of a W 1 um sizing against $params are [expr {$accepted ? {written} : {refused}}]" -body {
        set out [fresh tables_$name.md]
        set failed [catch {pigtrim::main [list tables -spec [file join $solve_cases spec.json] \
            -sizing [file join $solve_cases $sizing] -params [file join $solve_cases $params] \
            -template [input template.md] -out $out]} message]
        list $failed [expr {$failed ? [string match {*ss_m20.csv has no nmos row at W = 1 um and L = 2 um*} $message]
            : [regexp {\| NMOS \| 1.202 \| [^|]+ \| [^|]+ \| [^|]+ \| 1/2 \|} [pigtrim::spec::read_text $out]]}] [file exists $out]
    } -result [list [expr {!$accepted}] 1 $accepted]
}

test tables-stray-word {a stray word before the options writes no document} -body {
    set out [fresh tables_stray.md]
    list [catch {pigtrim::main [list tables stray -out $out]} message] $message [file exists $out]
} -result [list 1 "pigtrim tables: unexpected argument 'stray' (options are -spec, -sizing, -params, -template, -out)" 0]

test tables-sizing-text {text in the sizing is refused} -body {
    tables params -sizing [input sizing_text.json] -out [fresh tables_sizing.md]
} -returnCodes error -match glob -result {*unit.pmos_l in *sizing_text.json is 'two'*}

test tables-unequal-lengths {unequal NMOS and PMOS lengths are refused} -body {
    tables params -sizing [input sizing_unequal.json] -out [fresh tables_unequal.md]
} -returnCodes error -match glob -result {pigtrim tables: the NMOS and PMOS channel lengths differ in *sizing_unequal.json}

test tables-program {a stray word fails pigtrim tables with status 1 and no document} -body {
    set out [fresh tables_program.md]
    lassign [program {} tables stray -spec [input spec.json] -out $out] status message
    list $status $message [file exists $out]
} -result [list 1 "pigtrim tables: unexpected argument 'stray' (options are -spec, -sizing, -params, -template, -out)" 0]

# ----------------------------------------------------------------------------
# paper
# ----------------------------------------------------------------------------

test paper-stray-word {a stray word before -out writes nothing} -body {
    set out [fresh paper_stray]
    list [catch {pigtrim::main [list paper stray -out $out]} message] $message [file exists $out]
} -result [list 1 "pigtrim paper: unexpected argument 'stray' (options are -out)" 0]

test paper-missing-figure {a published figure that is missing writes no curve} -setup {
    set saved $pigtrim_home
    set pigtrim_home [file join $root tests cases paper no_figure]
} -body {
    set out [fresh paper_missing]
    list [catch {pigtrim::main [list paper -out $out]} message] $message [file exists $out]
} -cleanup {
    set pigtrim_home $saved
} -result [list 1 "pigtrim paper: [file join $root tests cases paper no_figure paper_figures.csv] has no avp_max" 0]

test paper-out-empty {an empty -out is refused with the option named} -body {
    program {} paper -out {}
} -result {1 {pigtrim paper: -out is empty, not a path}}

test paper-out-file {an -out that names a file is refused with the option named} -body {
    set path [fresh paper_out_file]
    close [open $path w]
    lassign [program {} paper -out $path] status message
    list $status [string match "pigtrim paper: cannot make the folder $path of -out (*)" $message]
} -result {1 1}

test paper-program {a stray word fails pigtrim paper with status 1 and no output} -body {
    set out [fresh paper_program]
    lassign [program {} paper stray -out $out] status message
    list $status $message [file exists $out]
} -result [list 1 "pigtrim paper: unexpected argument 'stray' (options are -out)" 0]

# ----------------------------------------------------------------------------
# extract
# ----------------------------------------------------------------------------

proc extract {args} {
    pigtrim::main [list extract -spec [input spec.json] -sizing [input sizing.json] -grid [input grid.json] \
        -well [input well.csv] {*}$args]
}

foreach {name jobs} {word abc zero 0 negative -1 fraction 1.5 empty {}} {
    test extract-jobs-$name "-jobs '$jobs' fails before any run" -body {
        set out [fresh extract_jobs_out]
        set work [fresh extract_jobs_work]
        list [catch {extract -jobs $jobs -out $out -work $work} message] $message [file exists $out] [file exists $work]
    } -result [list 1 "pigtrim: -jobs of pigtrim extract is '$jobs', not a whole number of at least 1" 0 0]
}

foreach {name option file pattern} {
    spec-trailing   -spec   spec_trailing.json   {*spec_trailing.json is not one JSON value}
    spec-text-vdet  -spec   spec_text_vdet.json  {pigtrim: params.vdet of corner ff_85 in *spec_text_vdet.json is 'half'*}
    sizing-text     -sizing sizing_text.json     {pigtrim: unit.pmos_l in *sizing_text.json is 'two'*}
    sizing-trailing -sizing sizing_trailing.json {*sizing_trailing.json is not one JSON value}
    grid-trailing   -grid   grid_trailing.json   {*grid_trailing.json is not one JSON value}
    grid-repeated   -grid   grid_repeated.json   {*length 2.0 is repeated in *grid_repeated.json}
    grid-string     -grid   grid_string.json     {pigtrim: a length in *grid_string.json is the string "4", not a JSON number}
    grid-number     -grid   grid_number.json     {pigtrim: lengths in *grid_number.json is the number 2, not a JSON array}
    grid-top        -grid   grid_top_number.json {pigtrim: the top level of *grid_top_number.json is the number 2, not a JSON object}
    grid-key        -grid   grid_repeated_key.json {pigtrim: the key lengths is repeated in *grid_repeated_key.json}
    grid-zero       -grid   grid_zero.json       {pigtrim: a length in *grid_zero.json is 0, not a positive size}
    grid-negative   -grid   grid_negative.json   {pigtrim: a length in *grid_negative.json is -1, not a positive size}
    sizing-zero     -sizing sizing_zero_width.json {pigtrim: unit.nmos_w in *sizing_zero_width.json is 0, not a positive size}
    sizing-negative -sizing sizing_negative_length.json {pigtrim: unit.pmos_l in *sizing_negative_length.json is -2.0, not a positive size}
    sizing-key      -sizing sizing_repeated_key.json {pigtrim: the key unit.nmos_l is repeated in *sizing_repeated_key.json}
    spec-vdet       -spec   spec_vdet_50.json    {pigtrim: params.vdet of corner ff_85 in *spec_vdet_50.json is 50 V, *}
} {
    test extract-$name "$file fails before any run" -body {
        set out [fresh extract_input_out]
        set work [fresh extract_input_work]
        set failed [catch {extract $option [input $file] -out $out -work $work -jobs 1} result]
        list $failed [string match $pattern $result] [string match {*(L = *} $result] \
            [file exists $out] [file exists $work]
    } -result {1 1 0 0 0}
}

test extract-corners-repeated {-corners tt_27,tt_27 fails before any run} -body {
    set out [fresh extract_corners_out]
    set work [fresh extract_corners_work]
    list [catch {extract -corners tt_27,tt_27 -out $out -work $work -jobs 1} message] $message \
        [file exists $out] [file exists $work]
} -result {1 {pigtrim: -corners names tt_27 more than once} 0 0}

test extract-out-empty {an empty -out fails before any run} -body {
    set work [fresh extract_out_empty_work]
    list [catch {extract -out {} -work $work -jobs 1} message] $message [file exists $work]
} -result {1 {pigtrim extract: -out is empty, not a path} 0}

test extract-stray-word {a stray word before the options fails before any run} -body {
    set work [fresh extract_stray_work]
    list [catch {pigtrim::main [list extract stray -work $work -jobs 1]} message] [file exists $work]
} -result {1 0}

test extract-no-pdk-root {extract without PDK_ROOT says so before any run} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    set work [fresh extract_no_pdk_work]
    list [catch {extract -out [fresh extract_no_pdk_out] -work $work -jobs 1} message] $message [file exists $work]
} -cleanup {
    array set env $saved
} -result {1 {pigtrim: PDK_ROOT is not set. Set it to the folder that holds ihp-sg13g2, as the Makefile does (/opt/pdk).} 0}

test extract-no-pdk-root-old-runs {extract without PDK_ROOT leaves the runs of an earlier extraction alone} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    set work [fresh extract_no_pdk_old]
    file mkdir [file join $work tt_27 nmos_l2]
    close [open [file join $work tt_27 nmos_l2 run.log] w]
    catch {extract -out [fresh extract_no_pdk_out] -work $work -jobs 1}
    file exists [file join $work tt_27 nmos_l2 run.log]
} -cleanup {
    array set env $saved
} -result 1

test extract-program-jobs {-jobs abc fails pigtrim extract with status 1 and no folders} -body {
    set out [fresh extract_program_out]
    set work [fresh extract_program_work]
    lassign [program {} extract -spec [input spec.json] -sizing [input sizing.json] -grid [input grid.json] \
        -out $out -work $work -jobs abc] status message
    list $status $message [file exists $out] [file exists $work]
} -result {1 {pigtrim: -jobs of pigtrim extract is 'abc', not a whole number of at least 1} 0 0}

test extract-program-no-pdk-root {pigtrim extract without PDK_ROOT stops with status 1 and a plain message} -body {
    set out [fresh extract_program_out]
    set work [fresh extract_program_work]
    lassign [program {env -u PDK_ROOT} extract -spec [input spec.json] -sizing [input sizing.json] \
        -grid [input grid.json] -well [input well.csv] -out $out -work $work -jobs 1] status message
    list $status $message [file exists $out] [file exists $work]
} -result {1 {pigtrim: PDK_ROOT is not set. Set it to the folder that holds ihp-sg13g2, as the Makefile does (/opt/pdk).} 0 0}

test extract-program-wrong-pdk {pigtrim extract with PDK=nokit stops with status 1 before any run} -body {
    set out [fresh extract_program_out]
    set work [fresh extract_program_work]
    lassign [program {env PDK=nokit} extract -spec [input spec.json] -sizing [input sizing.json] \
        -grid [input grid.json] -well [input well.csv] -out $out -work $work -jobs 1] status message
    list $status $message [file exists $out] [file exists $work]
} -result {1 {pigtrim: PDK is 'nokit', but the runs need ihp-sg13g2. Set PDK=ihp-sg13g2, as the Makefile does.} 0 0}

# run_all checks the kit before it sets PDK, so nokit is never overridden
foreach {name value accepted} {kit ihp-sg13g2 1 empty {} 1 nokit nokit 0} {
    test ngspice-pdk-$name "PDK of '$value' is [expr {$accepted ? {taken} : {refused}}] by the runs" -setup {
        set saved [array get env PDK]
        set env(PDK) $value
    } -body {
        set failed [catch {pigtrim::ngspice::run_all {} 1} message]
        list $failed [expr {$failed ? $message : $env(PDK)}]
    } -cleanup {
        unset -nocomplain env(PDK)
        array set env $saved
    } -result [list [expr {!$accepted}] [expr {$accepted ? {ihp-sg13g2}
        : {pigtrim: PDK is 'nokit', but the runs need ihp-sg13g2. Set PDK=ihp-sg13g2, as the Makefile does.}}]]
}

# ----------------------------------------------------------------------------
# Usage
# ----------------------------------------------------------------------------

test usage-jobs {the usage says how to limit the ngspice runs} -body {
    lassign [program {} help] status message
    list $status [string match {*-jobs N limits extract and solve to*} $message]
} -result {1 1}

cleanupTests
