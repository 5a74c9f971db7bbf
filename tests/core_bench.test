# ----------------------------------------------------------------------------
# core_bench.test : core DC bench with the well driven
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases core_bench]
source [file join $root bench core.tcl]

set bench [file join $root bench core.sp]

proc signoff_settings {settings} {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test deck-well {the tie of vnw to vdet becomes a source at the well voltage} -body {
    set text [core_bench::deck $bench HEADER NETLIST 0.3]
    list [regexp -line {^vnw  vnw  0 0.3$} $text] [regexp -line {^\s*vnw\s+vnw\s+vdet} $text] \
        [regexp -line {^\.include "HEADER"$} $text] [regexp -line {^\.include "NETLIST"$} $text] \
        [regexp -line {^xdut vdd vdet 0 rfin vb out pbias vnw envdet_core$} $text] \
        [regexp -line {^set wide_step = 4e-5$} $text] [regexp -line {^set fine_step = 2e-5$} $text] \
        [regexp -line {^print well_na well_forward_mv$} $text]
} -result {1 0 1 1 1 1 1 1}

test deck-title {the deck's first line is the bench's title, and core.sp's own is dropped} -body {
    set lines [split [core_bench::deck $bench HEADER NETLIST 0.3] \n]
    list [lindex $lines 0] [lsearch -exact $lines "* envdet_core DC characterisation"]
} -result {{* core: DC characterisation of the extracted envdet_core} -1}

test deck-vdet {without a well the tie to vdet stays} -body {
    set text [core_bench::deck $bench HEADER NETLIST]
    list [regexp -line {^vnw  vnw  vdet 0$} $text] [regexp -line {^vnw  vnw  0 } $text]
} -result {1 0}

test deck-param-vdet {a vdet default of the deck is dropped} -body {
    regexp -line {^\.param vdet} [core_bench::deck [file join $cases param_vdet.sp] HEADER NETLIST 0.3]
} -result 0

test deck-no-tie {a deck without its tie of vnw is refused} -body {
    core_bench::deck [file join $cases no_tie.sp] HEADER NETLIST 0.3
} -returnCodes error -match glob -result {core: *no_tie.sp holds 0 lines 'vnw vnw vdet 0', not one}

test deck-two-ties {a deck with the tie twice is refused} -body {
    core_bench::deck [file join $cases two_ties.sp] HEADER NETLIST 0.3
} -returnCodes error -match glob -result {core: *two_ties.sp holds 2 lines 'vnw vnw vdet 0', not one}

# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

test printed {figures and the deck's own messages are passed on, and nothing else} -body {
    core_bench::printed [file join $cases edge.out]
} -result {{vs_coarse = 2.327512e-01} {vs = 2.327500e-01} {ivs = 9.326340e-09} {vs_mv = 2.3275000000e+02} {ivs_na = 9.3263400000e+00} {gate_offset_mv = 2.4504390000e-03} {gate_offset_abs_mv = 2.4504390000e-03} {pgate_offset_mv = 2.6387720000e-03} {out_at_vs_mv = 6.4385740000e+02} {follower_na = 2.0058630000e+01} {well_na = -3.7313200000e-04} {well_forward_mv = 5.0000000000e+02} {core: an extreme lies on the edge of the fine sweep from 0.2127 V to 0.2527 V}}

test printed-absent {a missing log is an error} -body {
    core_bench::printed [file join $cases absent.out]
} -returnCodes error -match glob -result {pigtrim: cannot read *absent.out}

test printed-good {every figure of a whole run is passed on} -body {
    set lines [core_bench::printed [file join $cases good.out]]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {26 {vs_coarse = 1.803441e-01} {avp_max_change_pct = 1.754290e-01}}

test printed-last-figure {a figure on the last line of a log that ends in a newline is read} -body {
    lindex [core_bench::printed [file join $cases last_figure.out]] end
} -result {avp_max_change_pct = 1.754290e-01}

test printed-least-normal {the least normal double is read} -body {
    lsearch -inline [core_bench::printed [file join $cases least_normal.out]] well_na*
} -result {well_na = -2.2251e-308}

# One bad input each, refused with the log's name
foreach {name pattern} {
    nan              {pigtrim: vs_mv in *nan.out is 'nan', not a complete ngspice figure}
    inf              {pigtrim: avp_max in *inf.out is 'inf', not a complete ngspice figure}
    hex              {pigtrim: ivs_na in *hex.out is '0x100', not a complete ngspice figure}
    underflow        {pigtrim: well_na in *underflow.out is '-3.5542e-999', which underflows a double}
    denormal         {pigtrim: well_na in *denormal.out is '-1.0e-310', which underflows a double}
    repeated         {core: *repeated.out prints vs_mv a second time on line 47}
    cut              {core: *cut.out does not end in a newline, so the run was cut short}
    empty            {pigtrim: *empty.out is empty}
    no_figures       {core: *no_figures.out has no figure vs_mv}
    no_follower      {core: *no_follower.out has no figure follower_na}
    aborted          {pigtrim: *aborted.out holds a failed run on line 62: Error: simulation aborted}
    timestep         {pigtrim: *timestep.out holds a failed run on line 37: Timestep too small*}
    part_extremes    {core: *part_extremes.out holds avmin_vv, * but not every A'_V figure of the deck}
    edge_and_figures {core: *edge_and_figures.out holds A'_V figures beside the message of an extreme on the sweep edge}
} {
    test printed-$name "the log $name.out is refused" -body {
        core_bench::printed [file join $cases $name.out]
    } -returnCodes error -match glob -result $pattern
}

test printed-no-extremes {a log without the A'_V figures and without the edge message is refused} -setup {
    set path [makeFile {} no_extremes.out]
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^(avmin|avp_).*\n} [pigtrim::spec::read_text [file join $cases good.out]] {}]
    close $channel
} -body {
    core_bench::printed $path
} -returnCodes error -match glob -result {core: *no_extremes.out has neither the A'_V figures nor the message of an extreme on the sweep edge}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test stray-argument {an argument is refused} -body {
    core_bench::main {-corner tt_27}
} -returnCodes error -match glob -result {core: unexpected argument '-corner tt_27' (*}

test stray-argument-script {the script refuses an argument and exits non-zero} -body {
    exec tclsh [file join $root bench core.tcl] stray 2>@1
} -returnCodes error -match glob -result {core: unexpected argument 'stray' (*}

test outside-signoff {the bench refuses to run without signoff's settings} -setup {
    set saved [array get ::env SIGNOFF_*]
    signoff_settings {}
} -body {
    core_bench::main {}
} -cleanup {
    signoff_settings $saved
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}

test well-missing-corner {a well table without the corner stops the bench before ngspice} -setup {
    set saved [array get ::env SIGNOFF_*]
    set saved_wells $core_bench::wells
    set core_bench::wells [file join $cases well_no_tt27.csv]
    set folder [file join $root build tests core_bench_missing]
    file delete -force $folder
    signoff_settings [list SIGNOFF_CORNER tt_27 SIGNOFF_DIR $folder SIGNOFF_HEADER HEADER SIGNOFF_NETLIST NETLIST]
} -body {
    list [catch {core_bench::main {}} message] $message [file exists [file join $folder core]]
} -cleanup {
    set core_bench::wells $saved_wells
    signoff_settings $saved
} -match glob -result {1 {pigtrim: corner tt_27 is not in *well_no_tt27.csv} 0}

# The bench at tt_27 on the schematic outside signoff, once with the well
# at vdet and once 200 mV below it. It reads build/spec.json and
# build/xschem/envdet_core.spice, which 'make unit-tests' writes first.
proc core_run {name wells} {
    global root
    set folder [file join $root build tests core_bench_$name]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [join {{* tt_27} {.lib cornerMOSlv.lib mos_tt} {.lib cornerCAP.lib cap_typ} {.option seed=1}
        {.temp 27} {.param vdd=1.2} {.param vdet=0.5}} \n]
    close $channel
    set saved [array get ::env SIGNOFF_*]
    set saved_wells $core_bench::wells
    set core_bench::wells $wells
    signoff_settings [list SIGNOFF_CORNER tt_27 SIGNOFF_DIR $folder SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $root build xschem envdet_core.spice]]
    try {
        set lines [core_bench::main {}]
    } finally {
        set core_bench::wells $saved_wells
        signoff_settings $saved
    }
    set values {}
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

test main-forward {a well 200 mV below vdet raises V_S and is printed with its current} -body {
    set tied [core_run vdet [file join $cases well_vdet.csv]]
    set forward [core_run forward [file join $cases well_300.csv]]
    set missing {}
    foreach name {vs_mv ivs_na avp_min avp_max avp_min_change_pct well_na well_forward_mv} {
        foreach values [list $tied $forward] {
            if {![dict exists $values $name]} {
                lappend missing $name
            }
        }
    }
    list missing $missing \
        forward_mv [format %.1f [dict get $tied well_forward_mv]] [format %.1f [dict get $forward well_forward_mv]] \
        vs_rises [expr {[dict get $forward vs_mv] > [dict get $tied vs_mv] + 5.0}] \
        current_rises [expr {[dict get $forward ivs_na] > [dict get $tied ivs_na]}] \
        junction_off [expr {abs([dict get $forward well_na]) < 1.0}]
} -result {missing {} forward_mv 0.0 200.0 vs_rises 1 current_rises 1 junction_off 1}

cleanupTests
