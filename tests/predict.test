# ----------------------------------------------------------------------------
# predict.test : predictions against the extracted core
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases predict]
source [file join $root bench predict.tcl]

set simulated [dict create vs_mv 171.87 avmin_vv -78.789 avp_min -51409.0 avp_max 53903.0]

proc rounded {values} {
    dict map {key value} $values {format %.4f $value}
}

# ----------------------------------------------------------------------------
# Errors, in both orders
# ----------------------------------------------------------------------------

test above {predictions above the simulated figures} -body {
    rounded [predict::errors [dict create vs_mv 172.87 avmin_vv -94.5468 avp_min -61690.8 avp_max 64683.6] $simulated]
} -result {vs_error_mv 1.0000 avmin_error_pct 20.0000 avp_min_error_pct 20.0000 avp_max_error_pct 20.0000 lobe_asymmetry_pct 2.3682}

test below {predictions below the simulated figures} -body {
    rounded [predict::errors [dict create vs_mv 170.87 avmin_vv -63.0312 avp_min -41127.2 avp_max 43122.4] $simulated]
} -result {vs_error_mv 1.0000 avmin_error_pct 20.0000 avp_min_error_pct 20.0000 avp_max_error_pct 20.0000 lobe_asymmetry_pct 2.3682}

test asymmetry-either-lobe {the lobe asymmetry is the same whichever lobe is larger} -body {
    set swapped [dict replace $simulated avp_min -53903.0 avp_max 51409.0]
    list [format %.4f [dict get [predict::errors $simulated $simulated] lobe_asymmetry_pct]] \
        [format %.4f [dict get [predict::errors $swapped $swapped] lobe_asymmetry_pct]]
} -result {2.3682 2.3682}

test swapped-lobes {a prediction with the lobes swapped in sign is far off} -body {
    set swapped [dict replace $simulated avp_min 51409.0 avp_max -53903.0]
    dict get [rounded [predict::errors $swapped $simulated]] avp_max_error_pct
} -result 200.0000

test zero-simulated {a zero simulated figure is an error} -body {
    predict::errors $simulated [dict replace $simulated avmin_vv 0.0]
} -returnCodes error -match glob -result {*simulated avmin_vv is zero}

test zero-min-lobe {a zero simulated min lobe is an error} -body {
    predict::errors $simulated [dict replace $simulated avp_min 0.0]
} -returnCodes error -match glob -result {*simulated avp_min is zero}

test zero-max-lobe {a zero simulated max lobe is an error} -body {
    predict::errors $simulated [dict replace $simulated avp_max 0.0]
} -returnCodes error -match glob -result {*simulated avp_max is zero}

test zero-predicted-lobes {zero predicted lobes are 100 percent off} -body {
    set errors [rounded [predict::errors [dict replace $simulated avp_min 0.0 avp_max 0.0] $simulated]]
    list [dict get $errors avp_min_error_pct] [dict get $errors avp_max_error_pct]
} -result {100.0000 100.0000}

# ----------------------------------------------------------------------------
# Deck and bench output
# ----------------------------------------------------------------------------

test deck {the deck is the core bench less its vdet default} -body {
    set text [predict::deck [file join $root bench core.sp] HEADER NETLIST]
    list [regexp {\.include "HEADER"} $text] [regexp {\.include "NETLIST"} $text] \
        [regexp -line {^\.param vdet} $text] [regexp {envdet_core} $text] [regexp {print vs_mv} $text]
} -result {1 1 0 1 1}

test deck-instance {the deck instantiates the core with its eight ports and biases the follower} -body {
    set text [predict::deck [file join $root bench core.sp] HEADER NETLIST]
    list [regexp -line {^xdut vdd vdet 0 rfin vb out pbias vnw envdet_core$} $text] \
        [regexp -line {^vnw\s+vnw\s+vdet\s+0$} $text] [regexp -line {^ibias\s+pbias\s+0\s+20n$} $text] \
        [regexp {v\(xdut\.det\)=v\(vb\)} $text] [regexp {v\(out\)=v\(vb\)} $text]
} -result {1 1 1 1 0}

test deck-well {the deck drives vnw at the well voltage, as the core bench does} -body {
    set text [predict::deck [file join $root bench core.sp] HEADER NETLIST 0.2]
    list [regexp -line {^vnw  vnw  0 0.2$} $text] [regexp -line {^vnw\s+vnw\s+vdet} $text] \
        [lindex [split $text \n] 0]
} -result {1 0 {* predict: core bench on the extracted envdet_core}}

test mirror-size {the bias diode of the bench has the size of the current source} -body {
    set sizing [pigtrim::spec::read_json [file join $root sizing hand.json]]
    set text [pigtrim::spec::read_text [file join $root bench core.sp]]
    set found [regexp -line {^xmirror\s+pbias\s+pbias\s+mirror\s+mirror\s+sg13_lv_pmos\s+w=(\S+)u\s+l=(\S+)u\s} \
        $text -> width length]
    list $found [expr {$found && $width == [dict get $sizing follower_source w]}] \
        [expr {$found && $length == [dict get $sizing follower_source l]}]
} -result {1 1 1}

test good-output {the four simulated figures are read} -body {
    dict get [predict::simulated [file join $cases good.out]] avp_max
} -result 53903.0

test truncated-output {a missing figure is an error} -body {
    predict::simulated [file join $cases truncated.out]
} -returnCodes error -match glob -result {*'avp_max = number' in *truncated.out, found 0}

test garbled-output {a garbled figure is an error} -body {
    predict::simulated [file join $cases garbled.out]
} -returnCodes error -match glob -result {*avp_min in *garbled.out is '-5.14O9e+04', not a complete ngspice figure}

test infinite-output {inf is an error, never a value} -body {
    predict::simulated [file join $cases infinite.out]
} -returnCodes error -match glob -result {*avp_max in *infinite.out is 'inf', not a complete ngspice figure}

test cut-short-output {a log cut inside a figure is an error} -body {
    predict::simulated [file join $cases cut_short.out]
} -returnCodes error -match glob -result {*vs_mv in *cut_short.out is read from a log without a final newline*}

# ----------------------------------------------------------------------------
# Hand run of R_B
# ----------------------------------------------------------------------------

# The hand run at tt_27 on the schematic, at the V_S of a stored predict run
# of the extracted core (tt_27.out). It reads build/spec.json,
# build/sizing.json and build/xschem/envdet_core.spice, and runs once.
proc hand_run {} {
    global root cases hand_result
    if {![info exists hand_result]} {
        set spec [pigtrim::spec::load [file join $root build spec.json]]
        set simulated [predict::simulated [file join $cases tt_27.out]]
        set well [pigtrim::well::voltage [pigtrim::well::read $core_bench::wells $spec] tt_27]
        set folder [file join [makeDirectory predict_hand] tt_27]
        set hand [predict::hand [pigtrim::spec::corner $spec tt_27] \
            [gate_offset::read_sizing [file join $root build sizing.json]] \
            [file join $root build xschem envdet_core.spice] $simulated $folder $well]
        set hand_result [list $simulated $hand [pigtrim::spec::read_text [file join $folder deck.sp]]]
    }
    return $hand_result
}

test hand-vb-at-vs {the hand R_B run holds both gates and vb at the simulated V_S} -body {
    lassign [hand_run] simulated hand deck
    set vs [expr {1e-3 * [dict get $simulated vs_mv]}]
    set held {}
    foreach source {vhold vholdp vb} {
        if {![regexp -line "^$source \\S+ 0 (\\S+)\$" $deck -> value]} {
            lappend held "$source missing"
        } elseif {abs($value - $vs) > 1e-9} {
            lappend held "$source at $value V, not at V_S $vs V"
        }
    }
    set held
} -result {}

# The offset is the gate current times R_B, and it must agree with the gate
# offset that the bench itself measured at V_S, within the 0.8 to 1.25 of
# the gate offset check.
test hand-offset {the hand offset is leak times R_B and agrees with the bench's gate offset at tt_27} -body {
    lassign [hand_run] simulated hand deck
    set product [expr {[dict get $hand leak_pa] * 1e-12 * [dict get $hand rb_mohm] * 1e6 * 1e3}]
    set bench_mv [dict get [gate_offset::figures [file join $cases tt_27.out] gate_offset_mv] gate_offset_mv]
    list product [expr {abs([dict get $hand offset_mv] - $product) <= 1e-12 * abs($product)}] \
        faults [gate_offset::judge $bench_mv [dict get $hand offset_mv]]
} -result {product 1 faults {}}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Replaces every SIGNOFF_ variable with the name and value pairs given
proc signoff_settings {settings} {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
}

proc printed {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

test outside-signoff {the bench refuses to run without signoff's settings} -setup {
    set saved [array get ::env SIGNOFF_*]
    signoff_settings {}
} -body {
    predict::main {}
} -cleanup {
    signoff_settings $saved
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}

test stray-argument {an argument is refused} -setup {
    set saved [array get ::env SIGNOFF_*]
    signoff_settings [list SIGNOFF_CORNER tt_27 SIGNOFF_DIR [file join $root build tests predict_stray] \
        SIGNOFF_HEADER HEADER SIGNOFF_NETLIST NETLIST]
} -body {
    predict::main {-corner tt_27}
} -cleanup {
    signoff_settings $saved
} -returnCodes error -match glob -result {predict: unexpected argument '-corner tt_27' (*}

test stray-argument-script {the script refuses an argument} -body {
    exec tclsh [file join $root bench predict.tcl] stray 2>@1
} -returnCodes error -match glob -result {predict: unexpected argument 'stray' (*}

test well-missing-corner {a well table without the corner stops the bench before ngspice} -setup {
    set saved [array get ::env SIGNOFF_*]
    set saved_wells $core_bench::wells
    set core_bench::wells [file join $root tests cases core_bench well_no_tt27.csv]
    set folder [file join $root build tests predict_well_missing]
    file delete -force $folder
    signoff_settings [list SIGNOFF_CORNER tt_27 SIGNOFF_DIR $folder SIGNOFF_HEADER HEADER SIGNOFF_NETLIST NETLIST]
} -body {
    list [catch {predict::main {}} message] $message [file exists [file join $folder predict]]
} -cleanup {
    set core_bench::wells $saved_wells
    signoff_settings $saved
} -match glob -result {1 {pigtrim: corner tt_27 is not in *well_no_tt27.csv} 0}

# The whole bench at tt_27 on the schematic netlist, outside signoff, with a
# header of its own. It reads build/spec.json, build/sizing.json,
# build/params/tt_27.csv and build/xschem/envdet_core.spice, which
# 'make params netlists' writes, and fails when any of them is missing.
test main-tt27 {predicted and simulated V_S agree at tt_27 and every error is printed} -setup {
    set saved [array get ::env SIGNOFF_*]
    set folder [file join $root build tests predict_tt_27]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [join {
        {* tt_27}
        {.lib cornerMOSlv.lib mos_tt}
        {.lib cornerCAP.lib cap_typ}
        {.option seed=1}
        {.temp 27}
        {.param vdd=1.2}
        {.param vdet=0.5}
    } \n]
    close $channel
    signoff_settings [list SIGNOFF_CORNER tt_27 SIGNOFF_DIR $folder SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $root build xschem envdet_core.spice]]
} -body {
    set values [printed [exec tclsh [file join $root bench predict.tcl] 2>@1]]
    set missing {}
    foreach name {vs_error_mv avmin_error_pct avp_min_error_pct avp_max_error_pct lobe_asymmetry_pct offset_mv} {
        if {![dict exists $values $name] || [catch {pigtrim::spec::number [dict get $values $name] $name}]} {
            lappend missing $name
        }
    }
    set vs_predicted [dict get $values predicted_vs_mv]
    set vs_simulated [dict get $values simulated_vs_mv]
    set bench_offset [dict get [gate_offset::figures [file join $folder predict run.log] gate_offset_mv] gate_offset_mv]
    list missing $missing \
        vs [expr {abs($vs_predicted - $vs_simulated) < 3.0 ? "agrees" : "$vs_predicted mV against $vs_simulated mV"}] \
        simulated_vs_in_range [expr {$vs_simulated > 150.0 && $vs_simulated < 200.0}] \
        offset [gate_offset::judge $bench_offset [dict get $values offset_mv]] \
        spiceinit [file exists [file join $folder predict .spiceinit]]
} -cleanup {
    signoff_settings $saved
} -result {missing {} vs agrees simulated_vs_in_range 1 offset {} spiceinit 1}

# A failure also sets the exit status, so that this file alone can serve as
# the command of a fault entry in signoff/envdet.toml.
set failures $tcltest::numTests(Failed)
cleanupTests
if {$failures} {
    exit 1
}
