# ----------------------------------------------------------------------------
# tied_core.test : old tied-gate core on the redrawn ports
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tied_core]
source [file join $root study tied_core.tcl]

test ports {the old core gets the redrawn ports and its two aliases} -body {
    set text [tied_core [pigtrim::spec::read_text [file join $cases old.spice]] old.spice]
    split [string trim $text] \n
} -result {{* old core} {.subckt envdet_core vdd vdet vss rfin vb out pbias vnw} {X0 out gate vss vss sg13_lv_nmos w=0.3u l=2u} {valias_pgate pgate gate 0} {valias_det det out 0} {.ends envdet_core}}

test redrawn {a netlist of the redrawn core is refused} -body {
    tied_core [pigtrim::spec::read_text [file join $cases redrawn.spice]] redrawn.spice
} -returnCodes error -result {tied core: redrawn.spice holds 0 subcircuit lines 'envdet_core vdet vss rfin vb out', not one}

test twice {two old subcircuit lines are refused} -body {
    set text [pigtrim::spec::read_text [file join $cases old.spice]]
    tied_core "$text$text" twice.spice
} -returnCodes error -result {tied core: twice.spice holds 2 subcircuit lines 'envdet_core vdet vss rfin vb out', not one}

test other-cell {a subcircuit beside the core gets no aliases} -body {
    set text [tied_core [pigtrim::spec::read_text [file join $cases two_cells.spice]] two_cells.spice]
    lrange [split [string trim $text] \n] 1 end
} -result {{.subckt inner a b} {R1 a b 1k} {.ends inner} {.subckt envdet_core vdd vdet vss rfin vb out pbias vnw} {X0 out gate vss vss sg13_lv_nmos w=0.3u l=2u} {X1 out vss inner} {valias_pgate pgate gate 0} {valias_det det out 0} {.ends envdet_core}}

test cut {a netlist cut before the core's .ends is refused} -body {
    tied_core [pigtrim::spec::read_text [file join $cases cut.spice]] cut.spice
} -returnCodes error -result {tied core: cut.spice has no .ends after envdet_core, so it was cut short}

test folded {ports continued on a folded line are refused} -body {
    tied_core [pigtrim::spec::read_text [file join $cases folded.spice]] folded.spice
} -returnCodes error -result {tied core: folded.spice continues the ports of envdet_core on a folded line}

test no-output-on-error {a refused netlist writes no output} -body {
    set output [file join [temporaryDirectory] tied_out.spice]
    file delete $output
    list [catch {exec tclsh [file join $root study tied_core.tcl] [file join $cases redrawn.spice] $output 2>@1}] \
        [file exists $output]
} -result {1 0}

cleanupTests
