# ----------------------------------------------------------------------------
# carrier.test : carrier-frequency k of the detector
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases carrier]
foreach part {model spec ngspice well extract core carrier} {
    source [file join $root pigtrim $part.tcl]
}

set vt [pigtrim::model::thermal_voltage 27]
set knots {}
for {set index 0} {$index <= 48} {incr index} {
    lappend knots [expr {0.02 + 0.01 * $index}]
}

proc linear {device} {
    global knots
    dict set device shift [pigtrim::core::spline $knots [lmap vds $knots {expr {[dict get $device lambda] * $vds}}]]
    return $device
}

set nmos [linear [dict create n 1.35 io 0.12e-6 vt0 0.26 lambda 0.021]]
set pmos [linear [dict create n 1.35 io 0.023e-6 vt0 0.36 lambda 0.0017]]

# ----------------------------------------------------------------------------
# Netlist and log
# ----------------------------------------------------------------------------

test det-port {det is added to the ports of envdet_core} -body {
    set text [pigtrim::carrier::netlist_with_det [pigtrim::spec::read_text [file join $cases core.spice]] core.spice]
    regexp -line {^\.subckt envdet_core vdd vdet vss rfin vb out pbias vnw det$} $text
} -result 1

foreach {name file count} {no-core no_core.spice 0 two-cores two_cores.spice 2} {
    test det-port-$name "$count subcircuit lines of envdet_core are refused" -body {
        pigtrim::carrier::netlist_with_det [pigtrim::spec::read_text [file join $cases $file]] $file
    } -returnCodes error -result "pigtrim: $file holds $count subcircuit lines of envdet_core, not one"
}

test det-port-present {a netlist whose core has a port det already is refused} -body {
    pigtrim::carrier::netlist_with_det [pigtrim::spec::read_text [file join $cases has_det.spice]] has_det.spice
} -returnCodes error -result {pigtrim: envdet_core in has_det.spice already has a port det}

test figures {the five figures are read from the log} -body {
    dict get [pigtrim::carrier::figures [file join $cases good.out]] z_im
} -result -4000000.0

foreach {name file message} {
    infinite  infinite.out  {*coupling in *infinite.out is 'inf', not a finite decimal number}
    missing   missing.out   {*missing.out has 0 lines 'z_im = number', not one}
    repeated  repeated.out  {*repeated.out has 2 lines 'follower = number', not one}
    absent    absent.out    {*cannot read*absent.out}
} {
    test figures-$name "a $name figure is an error" -body {
        pigtrim::carrier::figures [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test deck {the deck biases the follower and loads out with 20 fF} -body {
    set corner [dict create name ss_m20 process ss temp -20.0 vdd 1.2 cap wcs params [dict create vdet 0.5]]
    set text [pigtrim::carrier::deck $corner NETLIST 0.18 0.3]
    list [regexp {\.lib cornerCAP\.lib cap_wcs} $text] [regexp {\.lib cornerMOSlv\.lib mos_ss} $text] \
        [regexp {ibias pbias 0 20e-9} $text] [regexp {cload out 0 20e-15} $text] \
        [regexp {xdut vdd vdet 0 rfin vb out pbias vnw det envdet_core} $text] [regexp {vb   vb   0 0.18} $text] \
        [regexp -line {^vnw  vnw  0 0.3$} $text] [regexp -line {vdet 0$} $text]
} -result {1 1 1 1 1 1 1 0}

# ----------------------------------------------------------------------------
# Model against a hand calculation
# ----------------------------------------------------------------------------

# With a straight shift table g' is -(lambda_n/n_n + lambda_p/n_p + r(V_DD -
# V_OUT) + r(V_OUT))/U_T, so the node conductance, the capacitance of the
# measured impedance and k follow by hand.
test model-hand {k, the conductance and the capacitance agree with a hand calculation} -body {
    set measured [pigtrim::carrier::figures [file join $cases good.out]]
    set result [pigtrim::carrier::k $nmos $pmos 0.5 $vt 0.2 0.0 4 $measured]
    set vout [dict get $result vout]
    set current [expr {4 * 0.12e-6 * exp((0.2 - 0.26 + 0.021 * $vout) / (1.35 * $vt)) * (1.0 - exp(-$vout / $vt))}]
    set upper [expr {exp(-(0.5 - $vout) / $vt) / (1.0 - exp(-(0.5 - $vout) / $vt))}]
    set lower [expr {exp(-$vout / $vt) / (1.0 - exp(-$vout / $vt))}]
    set conductance [expr {$current * (0.021 / 1.35 + 0.0017 / 1.35 + $upper + $lower) / $vt}]
    set capacitance [expr {2e-7 / (2.0 * acos(-1.0) * 1e6)}]
    set k [expr {-0.64 * 0.95 * $current / (2.0 * (1.35 * $vt) ** 2 * hypot($conductance, 2e-7))}]
    lmap {key value} [list current $current conductance $conductance capacitance $capacitance k $k] {
        expr {abs([dict get $result $key] - $value) <= 1e-9 * abs($value)}
    }
} -result {1 1 1 1}

test model-sign {k is negative, and quadruples with twice the coupling} -body {
    set measured [pigtrim::carrier::figures [file join $cases good.out]]
    set once [dict get [pigtrim::carrier::k $nmos $pmos 0.5 $vt 0.2 0.0 4 $measured] k]
    set twice [dict get [pigtrim::carrier::k $nmos $pmos 0.5 $vt 0.2 0.0 4 [dict replace $measured coupling 1.6]] k]
    list [expr {$once < 0.0}] [format %.6f [expr {$twice / $once}]]
} -result {1 4.000000}

# ----------------------------------------------------------------------------
# V_B table
# ----------------------------------------------------------------------------

set spec [pigtrim::spec::load [file join $cases spec.json]]

test vb {V_B of each corner is read in volts} -body {
    dict get [pigtrim::carrier::read_vb [file join $cases vb.csv] $spec] ss_m20
} -result 0.1809

test vb-comment {comment lines ahead of the header are passed over} -body {
    dict get [pigtrim::carrier::read_vb [file join $cases vb_comment.csv] $spec] ff_85
} -result 0.1551

foreach {name file message} {
    repeated         vb_repeated.csv         {*corner tt_27 is repeated in *vb_repeated.csv}
    hex              vb_hex.csv              {pigtrim: vb_mv of corner tt_27 in *vb_hex.csv is '0x10', not a finite decimal number}
    no-column        vb_no_column.csv        {*vb_no_column.csv has no column vb_mv}
    absent           vb_absent.csv           {*cannot read*vb_absent.csv}
    unknown-corner   vb_unknown_corner.csv   {pigtrim: line 3 of *vb_unknown_corner.csv names the corner 'xx_99', which is not in the specification}
    negative         vb_negative.csv         {pigtrim: V_B of corner tt_27 in *vb_negative.csv is -178.3 mV, outside 0 mV to its vdet of 500 mV}
    above            vb_above.csv            {pigtrim: V_B of corner ss_m20 in *vb_above.csv is 5000 mV, outside 0 mV to its vdet of 500 mV}
    repeated-column  vb_repeated_column.csv  {pigtrim: the header of *vb_repeated_column.csv names the column vb_mv twice}
} {
    test vb-$name "a $name V_B table is refused" -body {
        pigtrim::carrier::read_vb [file join $cases $file] $spec
    } -returnCodes error -match glob -result $message
}

foreach {name vb accepted} {zero 0 1 below -0.1 0 vdet 500 1 above 500.1 0} {
    test vb-limit-$name "V_B of $vb mV at vdet 500 mV is [expr {$accepted ? {read} : {refused}}]" -body {
        set path [makeFile "corner,vb_mv\ntt_27,$vb\n" vb_$name.csv]
        list [catch {pigtrim::carrier::read_vb $path $spec} message] \
            [expr {$accepted || [string match "pigtrim: V_B of corner tt_27 in $path is *" $message]}]
    } -result [list [expr {!$accepted}] 1]
}

test vb-other-columns {the columns beside vb_mv are read as numbers and kept} -body {
    pigtrim::carrier::read_vb_table [file join $cases vb.csv] $spec
} -result {tt_27 {vb_mv 169.9 k_signed -400.0 vs_mv 171.9} ss_m20 {vb_mv 180.9 k_signed -60.0 vs_mv 182.9}}

test vb-required {a column that the caller needs is required} -body {
    pigtrim::carrier::read_vb_table [file join $cases vb.csv] $spec {corner vb_mv settled}
} -returnCodes error -match glob -result {*vb.csv has no column settled}

test vb-cut {a V_B table cut inside its last figure is refused} -body {
    set text [string trimright [pigtrim::spec::read_text [file join $root bench ktran_vb.csv]]]
    set path [file join [makeDirectory vb_cut] ktran_vb.csv]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-1]
    close $channel
    pigtrim::carrier::read_vb $path [pigtrim::spec::load [file join $root build spec.json]]
} -returnCodes error -match glob -result {pigtrim: *ktran_vb.csv has no final newline, so it was cut short}

cleanupTests
