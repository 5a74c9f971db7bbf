# ----------------------------------------------------------------------------
# ktran.test : carrier-frequency k bench, V_B search and check
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ktran]
source [file join $root study ktran_search.tcl]

set scratch [file join $root build tests ktran]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

# The measured window of the bench with a chosen out, gate and carrier.
# Amplitudes are in volts, the drift is the change of out over the window.
proc synthetic {args} {
    set settings [dict merge {
        sine       -10e-3
        cosine     0.0
        second     0.0
        drift      0.0
        gate_mv    0.0
        coupling   0.9
        pgate      0.01
        scale      1.0
        index      1.0
        phase      0.0
        envelope   1.0
        spur       0.0
        vb         0.17
        rest       0.65
    } $args]
    dict with settings {}
    set pi [expr {acos(-1)}]
    set tone [expr {2.0 * $pi * 1e6}]
    set carrier [expr {2.0 * $pi * 100e6}]
    set times {}
    for {set sample 0} {$sample <= 40000} {incr sample} {
        lappend times [expr {4e-6 + $sample * 50e-12}]
    }
    set rfin [lmap t $times {expr {$scale * 5e-3 * (1.0 + $envelope * $index * sin($tone * $t))
        * sin($carrier * $t + $phase * $pi / 180.0) + $spur * sin(2.0 * $pi * 50e6 * $t)}}]
    set out [lmap t $times {expr {0.6 + $sine * sin($tone * $t) + $cosine * cos($tone * $t)
        + $second * cos(2.0 * $tone * $t) + $drift * ($t - 5e-6) / 2e-6}}]
    set gate [lmap value $rfin {expr {$vb + 1e-3 * $gate_mv + $coupling * $value}}]
    set pgate [lmap value $rfin {expr {$vb + $pgate * $coupling * $value}}]
    set vbs [lmap t $times {expr {$vb}}]
    return [dict create time $times v(out) $out v(xdut.gate) $gate v(xdut.pgate) $pgate v(vb) $vbs v(rfin) $rfin \
        rest $rest]
}

proc rounded {figures names {digits 4}} {
    set result {}
    foreach name $names {
        lappend result $name [format %.${digits}f [dict get $figures $name]]
    }
    return $result
}

# Waveforms written as wrdata writes them
proc wave_text {waves} {
    set columns [dict keys [dict remove $waves rest]]
    set lines [list [join [lmap name $columns {format %-15s $name}] { }]]
    set index 0
    foreach time [dict get $waves time] {
        set line {}
        foreach name $columns {
            lappend line [format %15.8e [lindex [dict get $waves $name] $index]]
        }
        lappend lines [join $line { }]
        incr index
    }
    return "[join $lines \n]\n"
}

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set good_waves [synthetic]
set good_text [wave_text $good_waves]
set good_lines [split [string trimright $good_text \n] \n]

# ----------------------------------------------------------------------------
# Fit of the 1 MHz tone
# ----------------------------------------------------------------------------

test tone-negative {out falling with the envelope gives a negative k of tone over v_m squared} -body {
    rounded [ktran::measure [synthetic sine -10e-3]] {k_abs k_signed tone_mv drift_mv}
} -result {k_abs 400.0000 k_signed -400.0000 tone_mv 10.0000 drift_mv 0.0000}

test tone-positive {out rising above its rest level gives a positive k} -body {
    rounded [ktran::measure [synthetic sine 10e-3 rest 0.55]] {k_abs k_signed shift_mv}
} -result {k_abs 400.0000 k_signed 400.0000 shift_mv 50.0000}

test tone-quadrature {k takes the whole amplitude, whatever the tone's phase} -body {
    rounded [ktran::measure [synthetic sine -6e-3 cosine 8e-3]] {k_abs k_signed tone_phase_deg}
} -result {k_abs 400.0000 k_signed -400.0000 tone_phase_deg 126.8699}

# The tone of a node whose pole lies below 1 MHz lags by about 90 degrees,
# so its in-phase part may be positive while out falls under the carrier.
test sign-from-shift {the sign follows the shift of out's mean, not the tone's phase} -body {
    list [rounded [ktran::measure [synthetic sine 1e-3 cosine -9.9e-3]] {k_signed shift_mv}] \
        [rounded [ktran::measure [synthetic sine -1e-3 cosine -9.9e-3 rest 0.55]] {k_signed shift_mv}]
} -result {{k_signed -398.0151 shift_mv -50.0000} {k_signed 398.0151 shift_mv 50.0000}}

test sign-just-below {a shift of one microvolt either way sets the sign} -body {
    list [rounded [ktran::measure [synthetic rest 0.600001]] {k_signed}] \
        [rounded [ktran::measure [synthetic rest 0.599999]] {k_signed}]
} -result {{k_signed -400.0000} {k_signed 400.0000}}

test no-rest {waveforms without a rest level are an error} -body {
    ktran::measure [dict remove [synthetic] rest]
} -returnCodes error -result {ktran: the waveforms carry no rest level of out}


test tone-small {a 25 uV tone gives k of 1} -body {
    rounded [ktran::measure [synthetic sine -25e-6]] {k_abs k_signed}
} -result {k_abs 1.0000 k_signed -1.0000}

test trend-rising {a rising trend is removed from k and reported as drift} -body {
    rounded [ktran::measure [synthetic sine -10e-3 drift 3e-3]] {k_abs drift_mv out_mean_mv}
} -result {k_abs 400.0000 drift_mv 3.0000 out_mean_mv 600.0000}

test trend-falling {a falling trend reports the same drift} -body {
    rounded [ktran::measure [synthetic sine -10e-3 drift -3e-3]] {k_abs drift_mv}
} -result {k_abs 400.0000 drift_mv 3.0000}

test tone-harmonic {a 2 MHz harmonic stays out of k and of the drift} -body {
    rounded [ktran::measure [synthetic sine -10e-3 second 2e-3]] {k_abs drift_mv tone2_mv}
} -result {k_abs 400.0000 drift_mv 0.0000 tone2_mv 2.0000}

test gate-figures {gate mean, coupling and the PMOS gate ratio} -body {
    rounded [ktran::measure [synthetic gate_mv -0.5 coupling 0.8 pgate 0.05]] \
        {gate_mean_mv coupling_ratio pgate_ratio vb_mv}
} -result {gate_mean_mv -0.5000 coupling_ratio 0.8000 pgate_ratio 0.0500 vb_mv 170.0000}

test half-carrier {with half the carrier the same tone is four times k} -body {
    rounded [ktran::measure [synthetic scale 0.5] 2.5e-3] {k_abs carrier_error_pct}
} -result {k_abs 1600.0000 carrier_error_pct 0.0000}

test no-carrier-on-gate {a gate without carrier is an error} -body {
    ktran::measure [synthetic coupling 0.0]
} -returnCodes error -result {ktran: the NMOS gates carry no carrier}

test no-carrier {an rfin without carrier is an error} -body {
    ktran::measure [synthetic scale 0.0]
} -returnCodes error -result {ktran: rfin carries no carrier}

test singular {a fit on a constant time is singular} -body {
    ktran::fit [list [lrepeat 5 1.0] [lrepeat 5 2.0]] [lrepeat 5 1.0]
} -returnCodes error -result {ktran: the fit is singular}

test solve-pivot {a system that needs a row swap is solved} -body {
    lmap value [ktran::solve {{0.0 1.0} {2.0 0.0}} {3.0 4.0}] {format %.4f $value}
} -result {2.0000 3.0000}

# ----------------------------------------------------------------------------
# Carrier check figures
# ----------------------------------------------------------------------------

set carrier_names {carrier_peak_error_pct carrier_error_pct carrier_index_error_pct
    carrier_phase_deg envelope_phase_deg carrier_residual_pct}

test carrier-good {the bench's own carrier passes every carrier check with room} -body {
    set figures [ktran::measure $good_waves]
    list [ktran::judge $figures] [lmap name $carrier_names {expr {abs([dict get $figures $name]) < 0.05}}]
} -result {{} {1 1 1 1 1 1}}

test carrier-high {a carrier 2 percent high fails its peak and amplitude} -body {
    set figures [ktran::measure [synthetic scale 1.02]]
    list [rounded $figures {carrier_peak_error_pct carrier_error_pct} 1] [llength [ktran::judge $figures]]
} -result {{carrier_peak_error_pct 2.0 carrier_error_pct 2.0} 2}

test carrier-low {a carrier 2 percent low fails its peak and amplitude} -body {
    set figures [ktran::measure [synthetic scale 0.98]]
    list [rounded $figures {carrier_peak_error_pct carrier_error_pct} 1] [llength [ktran::judge $figures]]
} -result {{carrier_peak_error_pct 2.0 carrier_error_pct 2.0} 2}

test carrier-index {an index of 0.98 fails its index and, 1 percent low, its peak} -body {
    set figures [ktran::measure [synthetic index 0.98]]
    list [rounded $figures {carrier_index carrier_index_error_pct} 2] [ktran::judge $figures]
} -match glob -result {{carrier_index 0.98 carrier_index_error_pct 2.00} {{carrier check: carrier_peak_error_pct is 1.0*} {carrier check: carrier_index_error_pct is 2, beyond 1}}}

test carrier-unmodulated {a carrier without its envelope fails} -body {
    set figures [ktran::measure [synthetic index 0.0]]
    rounded $figures {carrier_index_error_pct} 1
} -result {carrier_index_error_pct 100.0}

test carrier-at-peak {a carrier that starts at its peak fails the phase} -body {
    set figures [ktran::measure [synthetic phase 90.0]]
    list [rounded $figures {carrier_phase_deg} 1] [lsearch -inline -glob [ktran::judge $figures] *carrier_phase_deg*]
} -result {{carrier_phase_deg 90.0} {carrier check: carrier_phase_deg is 90, beyond 1}}

test carrier-late {a carrier that starts 1.5 degrees late fails the phase} -body {
    rounded [ktran::measure [synthetic phase -1.5]] {carrier_phase_deg} 2
} -result {carrier_phase_deg -1.50}

test envelope-inverted {an inverted envelope fails the envelope phase} -body {
    set figures [ktran::measure [synthetic envelope -1.0]]
    list [rounded $figures {envelope_phase_deg carrier_index_error_pct} 1] [llength [ktran::judge $figures]]
} -result {{envelope_phase_deg 180.0 carrier_index_error_pct 0.0} 1}

test carrier-spur {a 50 MHz spur of 0.1 mV leaves 1.4 percent of residual} -body {
    rounded [ktran::measure [synthetic spur 0.1e-3]] {carrier_residual_pct} 2
} -result {carrier_residual_pct 1.41}

# ----------------------------------------------------------------------------
# Checks, each just inside and just past its bound
# ----------------------------------------------------------------------------

set passing [dict create k_abs 400.0 k_signed -400.0 tone_mv 10.0 drift_mv 1.0 gate_mean_mv 0.1 \
    carrier_peak_error_pct 0.0 carrier_error_pct 0.0 carrier_index_error_pct 0.0 \
    carrier_phase_deg 0.0 envelope_phase_deg 0.0 carrier_residual_pct 0.0]

test judge-passing {a run inside every bound has no fault} -body {
    ktran::judge $passing
} -result {}

test gate-inside {0.999 mV either side of vb passes} -body {
    list [ktran::judge [dict replace $passing gate_mean_mv 0.999]] [ktran::judge [dict replace $passing gate_mean_mv -0.999]]
} -result {{} {}}

test gate-past-above {1.001 mV above vb fails} -body {
    ktran::judge [dict replace $passing gate_mean_mv 1.001]
} -result {{gate mean is 1.001 mV from vb, beyond 1 mV}}

test gate-past-below {1.001 mV below vb fails} -body {
    ktran::judge [dict replace $passing gate_mean_mv -1.001]
} -result {{gate mean is -1.001 mV from vb, beyond 1 mV}}

test drift-inside {a drift just below the tone passes} -body {
    ktran::judge [dict replace $passing drift_mv 9.999]
} -result {}

test drift-past {a drift just above the tone fails} -body {
    ktran::judge [dict replace $passing drift_mv 10.001]
} -result {{out drifts 10 mV over the window, more than its 10 mV tone}}

test drift-past-small-tone {the drift is held against the tone, whatever its size} -body {
    list [ktran::judge [dict replace $passing tone_mv 0.025 drift_mv 0.0251]] \
        [ktran::judge [dict replace $passing tone_mv 0.025 drift_mv 0.0249]]
} -result {{{out drifts 0.0251 mV over the window, more than its 0.025 mV tone}} {}}

test sign-inside {a k just below zero passes} -body {
    ktran::judge [dict replace $passing k_signed -0.001]
} -result {}

test sign-past {a k just above zero fails} -body {
    ktran::judge [dict replace $passing k_signed 0.001]
} -result {{k is 0.001 1/V, positive, so out rises with the envelope}}

foreach name $carrier_names {
    test carrier-inside-$name "$name of 0.999 passes either way" -body {
        list [ktran::judge [dict replace $passing $name 0.999]] [ktran::judge [dict replace $passing $name -0.999]]
    } -result {{} {}}

    test carrier-past-$name "$name of 1.001 fails either way" -body {
        list [ktran::judge [dict replace $passing $name 1.001]] [ktran::judge [dict replace $passing $name -1.001]]
    } -result [list [list "carrier check: $name is 1.001, beyond 1"] [list "carrier check: $name is -1.001, beyond 1"]]
}

test all-faults {every fault is listed} -body {
    llength [ktran::judge [dict replace $passing k_signed 5.0 drift_mv 20.0 gate_mean_mv 2.0 carrier_error_pct 3.0]]
} -result 4

test report-prints-first {a failing run prints every figure before its fault} -body {
    ktran::report [dict replace $passing k_signed 5.0]
} -returnCodes error -output "k_abs = 400\nk_signed = 5\ntone_mv = 10\ndrift_mv = 1\ngate_mean_mv = 0.1\ncarrier_peak_error_pct = 0\ncarrier_error_pct = 0\ncarrier_index_error_pct = 0\ncarrier_phase_deg = 0\nenvelope_phase_deg = 0\ncarrier_residual_pct = 0\n" \
    -result {ktran: k is 5 1/V, positive, so out rises with the envelope}

test report-passing {a passing run prints its figures and returns them} -body {
    expr {[ktran::report $passing] eq $passing}
} -match glob -output "k_abs = 400\nk_signed = -400\n*" -result 1

# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

test waves-good {the waveform file reads back as written} -body {
    set figures [ktran::measure [dict replace [ktran::read_waves [write_case good.txt $good_text]] rest 0.65]]
    list {*}[rounded $figures {k_signed}] [expr {abs([dict get $figures gate_mean_mv]) < 1e-6}]
} -result {k_signed -400.0000 1}

test waves-missing {a missing waveform file is an error} -body {
    ktran::read_waves [file join $scratch absent.txt]
} -returnCodes error -match glob -result {pigtrim: cannot read *absent.txt}

test waves-empty {an empty waveform file is an error} -body {
    ktran::read_waves [write_case empty.txt {}]
} -returnCodes error -match glob -result {ktran: *empty.txt is empty}

test waves-blank {a waveform file of blank lines is an error} -body {
    ktran::read_waves [write_case blank.txt "\n\n"]
} -returnCodes error -match glob -result {ktran: *blank.txt is empty}

test waves-cut-short {a waveform file that stops half way is an error} -body {
    ktran::read_waves [write_case half.txt "[join [lrange $good_lines 0 20000] \n]\n"]
} -returnCodes error -match glob -result {ktran: *half.txt has 20000 rows, not 40001}

test waves-no-newline {a waveform file without its final newline is an error} -body {
    ktran::read_waves [write_case open_end.txt [string trimright $good_text \n]]
} -returnCodes error -match glob -result {ktran: *open_end.txt has no final newline, so it was cut short}

test waves-cut-in-row {a last row cut inside a number is an error} -body {
    set lines $good_lines
    lset lines end [string range [lindex $lines end] 0 40]
    ktran::read_waves [write_case cut_row.txt "[join $lines \n]\n"]
} -returnCodes error -match glob -result {ktran: line 40002 of *cut_row.txt has 3 fields, not 6}

test waves-garbled {a garbled number is an error} -body {
    set lines $good_lines
    lset lines 100 [string map {e-01 e-O1} [lindex $lines 100]]
    ktran::read_waves [write_case garbled.txt "[join $lines \n]\n"]
} -returnCodes error -match glob -result {pigtrim: v(out) on line 101 of *garbled.txt is '*e-O1', not a finite decimal number}

test waves-nan {nan is an error, never a value} -body {
    set lines $good_lines
    lset lines 5 [lreplace [lindex $lines 5] 2 2 nan]
    ktran::read_waves [write_case nan.txt "[join $lines \n]\n"]
} -returnCodes error -match glob -result {pigtrim: v(xdut.gate) on line 6 of *nan.txt is 'nan', not a finite decimal number}

test waves-header {a waveform file without the gate probe is an error} -body {
    set lines $good_lines
    lset lines 0 [string map {v(xdut.gate) v(xdut.det)} [lindex $lines 0]]
    ktran::read_waves [write_case header.txt "[join $lines \n]\n"]
} -returnCodes error -match glob -result {ktran: *header.txt has the header 'time v(out) v(xdut.det) v(xdut.pgate) v(vb) v(rfin)', not *}

test waves-spacing {a row off the 50 ps grid is an error} -body {
    set lines $good_lines
    lset lines 1000 [lreplace [lindex $lines 1000] 0 0 4.04999e-06]
    ktran::read_waves [write_case spacing.txt "[join $lines \n]\n"]
} -returnCodes error -match glob -result {ktran: *spacing.txt is not spaced at 5e-11 s*}

test waves-window {a window that starts early is an error} -body {
    set lines [list [lindex $good_lines 0]]
    foreach line [lrange $good_lines 1 end] {
        lappend lines [lreplace $line 0 0 [format %.8e [expr {[lindex $line 0] - 1e-7}]]]
    }
    ktran::read_waves [write_case early.txt "[join $lines \n]\n"]
} -returnCodes error -match glob -result {ktran: *early.txt runs from 3.9e-06 s to 5.9e-06 s, not 4e-06 s to 6e-06 s}

# ----------------------------------------------------------------------------
# V_B table
# ----------------------------------------------------------------------------

set table_spec [pigtrim::spec::load [file join $cases spec.json]]

proc table {file corner} {
    global cases table_spec
    ktran::read_table [file join $cases $file] $corner $table_spec
}

test table-good {the corner's row is read} -body {
    table good.csv ss_m20
} -result {vb_mv 180.9 k_signed -60.5 vs_mv 182.9}

test table-missing-file {a missing table is an error} -body {
    table absent.csv tt_27
} -returnCodes error -match glob -result {pigtrim: cannot read *absent.csv}

test table-missing-corner {a corner not in the table is an error naming the file} -body {
    table missing_corner.csv tt_27
} -returnCodes error -match glob -result {ktran: corner tt_27 is not in *missing_corner.csv}

test table-repeated-corner {a repeated corner is an error, whichever corner is asked} -body {
    table repeated_corner.csv ss_m20
} -returnCodes error -match glob -result {pigtrim: corner tt_27 is repeated in *repeated_corner.csv}

test table-garbled {a garbled V_B is an error naming the file} -body {
    table garbled_value.csv tt_27
} -returnCodes error -match glob -result {pigtrim: vb_mv of corner tt_27 in *garbled_value.csv is '17O.0', not a finite decimal number}

test table-nan {nan is an error} -body {
    table nan_value.csv tt_27
} -returnCodes error -match glob -result {pigtrim: vb_mv of corner tt_27 in *nan_value.csv is 'nan', not a finite decimal number}

test table-infinite {inf is an error} -body {
    table infinite_value.csv tt_27
} -returnCodes error -match glob -result {pigtrim: k_signed of corner tt_27 in *infinite_value.csv is '-inf', not a finite decimal number}

test table-garbled-other-row {a garbled row of another corner is an error too} -body {
    table garbled_other_row.csv tt_27
} -returnCodes error -match glob -result {pigtrim: k_signed of corner ss_m20 in *garbled_other_row.csv is '-6O.5', not *}

test table-no-header {a table without its header is an error} -body {
    table no_header.csv tt_27
} -returnCodes error -match glob -result {pigtrim: *no_header.csv has no column corner}

test table-short-row {a row with a field missing is an error} -body {
    table short_row.csv tt_27
} -returnCodes error -match glob -result {pigtrim: unparsed line 3 in *short_row.csv, with 3 fields where the header has 4 *}

test table-empty {an empty table is an error} -body {
    table empty.csv tt_27
} -returnCodes error -match glob -result {pigtrim: *empty.csv has no header}

test table-comment-only {a table of a comment alone is an error} -body {
    table comment_only.csv tt_27
} -returnCodes error -match glob -result {pigtrim: *comment_only.csv has no header}

foreach {name file pattern} {
    unknown-corner   unknown_corner.csv   {pigtrim: line 4 of *unknown_corner.csv names the corner 'xx_99', which is not in the specification}
    negative         vb_negative.csv      {pigtrim: V_B of corner tt_27 in *vb_negative.csv is -178.3 mV, outside 0 mV to its vdet of 500 mV}
    above            vb_above.csv         {pigtrim: V_B of corner ss_m20 in *vb_above.csv is 5000 mV, outside 0 mV to its vdet of 500 mV}
    repeated-column  repeated_column.csv  {pigtrim: the header of *repeated_column.csv names the column k_signed twice}
    no-column        no_k.csv             {pigtrim: *no_k.csv has no column k_signed}
} {
    test table-$name "the table $file is refused before any run, whichever corner is asked" -body {
        table $file tt_27
    } -returnCodes error -match glob -result $pattern
}

test table-build-spec {without a specification the build's is taken} -body {
    ktran::read_table [file join $cases unknown_corner.csv] tt_27
} -returnCodes error -match glob -result {pigtrim: line 4 of *unknown_corner.csv names the corner 'xx_99', which is not in the specification}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set deck [ktran::deck HEADER NETLIST 0.1709]

test deck-includes {the deck includes the header and the netlist} -body {
    list [regexp -line {^\.include "HEADER"$} $deck] [regexp -line {^\.include "NETLIST"$} $deck]
} -result {1 1}

test deck-core {the core is placed with its well on vdet and 20 fF on out} -body {
    list [regexp -line {^xdut\s+vdd vdet 0 rfin vb out pbias vdet envdet_core$} $deck] \
        [regexp -line {^cload\s+out\s+0 2e-14$} $deck] \
        [regexp -line {^vb\s+vb\s+0 0.1709$} $deck] \
        [regexp -line {^vdd\s+vdd\s+0 \{vdd\}$} $deck] \
        [regexp -line {^vdet\s+vdet 0 \{vdet\}$} $deck]
} -result {1 1 1 1 1}

test deck-well {with a well the core's vnw is driven at it, and nothing else moves} -body {
    set driven [ktran::deck HEADER NETLIST 0.1709 {} {} 0.3]
    list [regexp -line {^xdut\s+vdd vdet 0 rfin vb out pbias vnw envdet_core$} $driven] \
        [regexp -line {^vnw\s+vnw\s+0 0.3$} $driven] \
        [string equal [regsub -all -line {^(xdut|vnw) .*\n} $driven {}] [regsub -all -line {^xdut .*\n} $deck {}]]
} -result {1 1 1}

test fixture-well {the fixture drives vnw with a well and ties it to vdet without one} -body {
    list [lsearch -inline -glob [ktran::fixture HEADER NETLIST 0.17 0] vnw*] \
        [lsearch -inline -glob [ktran::fixture HEADER NETLIST 0.17] vnw*] \
        [lsearch -inline -glob [ktran::fixture HEADER NETLIST 0.17] xdut*]
} -result {{vnw     vnw  0 0} {} {xdut    vdd vdet 0 rfin vb out pbias vdet envdet_core}}

test deck-mirror {pbias comes from a 0.3 um by 4 um diode at 20 nA} -body {
    list [regexp -line {^xmirror pbias pbias vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=1$} $deck] \
        [regexp -line {^ibias\s+pbias 0 2e-08$} $deck]
} -result {1 1}

test deck-carrier {the carrier is 5 mV, fully modulated at 1 MHz, from zero phase} -body {
    regexp -line {^brf\s+rfin 0 v = 0.005 \* \(1 \+ 1 \* sin\(6283185.30717958\d* \* time\)\) \* sin\(628318530.717958\d* \* time\)$} $deck
} -result 1

test deck-transient {4 us settle, 2 us measured at 50 ps, one thread, no uic} -body {
    list [regexp -line {^tran 5e-11 6e-06 4e-06$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -nocase {uic|reltol|abstol|vntol} $deck] \
        [regexp -line {^wrdata waves.txt v\(out\) v\(xdut.gate\) v\(xdut.pgate\) v\(vb\) v\(rfin\)$} $deck]
} -result {1 1 0 1}

test deck-half {the second-simulation deck halves the carrier} -body {
    regexp -line {^brf\s+rfin 0 v = 0.0025 \* } [ktran::deck HEADER NETLIST 0.17 2.5e-3]
} -result 1

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc signoff_settings {settings} {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
}

test stray-argument {an argument is refused} -body {
    ktran::main {-corner tt_27}
} -returnCodes error -match glob -result {ktran: unexpected argument '-corner tt_27' (*}

test stray-argument-script {the script refuses an argument and exits non-zero} -body {
    exec tclsh [file join $root bench ktran.tcl] stray 2>@1
} -returnCodes error -match glob -result {ktran: unexpected argument 'stray' (*}

test outside-signoff {the bench refuses to run without signoff's settings} -setup {
    set saved [array get ::env SIGNOFF_*]
    signoff_settings {}
} -body {
    ktran::main {}
} -cleanup {
    signoff_settings $saved
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}

test corner-not-in-table {a corner missing from the table stops the bench before ngspice} -setup {
    set saved [array get ::env SIGNOFF_*]
    set saved_table $ktran::table
    set ktran::table [file join $cases missing_corner.csv]
    signoff_settings [list SIGNOFF_CORNER tt_27 SIGNOFF_DIR [file join $scratch no_corner] \
        SIGNOFF_HEADER HEADER SIGNOFF_NETLIST NETLIST]
} -body {
    ktran::main {}
} -cleanup {
    set ktran::table $saved_table
    signoff_settings $saved
} -returnCodes error -match glob -result {ktran: corner tt_27 is not in *missing_corner.csv}

test well-missing-corner {a well table without the corner stops the bench before ngspice} -setup {
    set saved [array get ::env SIGNOFF_*]
    set saved_table $ktran::table
    set saved_wells $ktran::wells
    set ktran::table [file join $cases good.csv]
    set ktran::wells [file join $root tests cases core_bench well_no_tt27.csv]
    set folder [file join $scratch well_missing]
    file delete -force $folder
    signoff_settings [list SIGNOFF_CORNER tt_27 SIGNOFF_DIR $folder SIGNOFF_HEADER HEADER SIGNOFF_NETLIST NETLIST]
} -body {
    list [catch {ktran::main {}} message] $message [file exists [file join $folder ktran]]
} -cleanup {
    set ktran::table $saved_table
    set ktran::wells $saved_wells
    signoff_settings $saved
} -match glob -result {1 {pigtrim: corner tt_27 is not in *well_no_tt27.csv} 0}

# The whole bench at tt_27 on the schematic netlist of the core, with
# a header of the search's own, at the V_B of the test table.
test main-tt27 {the bench measures a negative k near 490 1/V on the one-unit schematic at tt_27 with the well at vdet} -setup {
    set saved [array get ::env SIGNOFF_*]
    set saved_table $ktran::table
    set saved_wells $ktran::wells
    set ktran::table [file join $cases good.csv]
    set ktran::wells [file join $cases well_vdet.csv]
    set folder [file join $scratch main_tt_27]
    file delete -force $folder
    set spec [pigtrim::spec::load [file join $root build spec.json]]
    set header [file join $folder header.spice]
    ktran_check::write $header [ktran_check::header [pigtrim::spec::corner $spec tt_27]]
    signoff_settings [list SIGNOFF_CORNER tt_27 SIGNOFF_DIR $folder SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $root build xschem envdet_core.spice]]
} -body {
    set values [ktran::main {}]
    list [dict keys $values] [expr {[dict get $values k_signed] > -540.0 && [dict get $values k_signed] < -440.0}] \
        [expr {abs([dict get $values gate_mean_mv]) < 1.0}] [expr {[dict get $values pgate_ratio] < 0.1}] \
        [file exists [file join $folder ktran .spiceinit]]
} -cleanup {
    set ktran::table $saved_table
    set ktran::wells $saved_wells
    signoff_settings $saved
} -match regexp -output {^k_abs = [0-9.]+\nk_signed = -[0-9.]+\n(\w+ = [-0-9.e+]+\n){19}$} \
    -result {^\{k_abs k_signed tone_mv tone_phase_deg tone2_mv drift_mv out_mean_mv shift_mv gate_mean_mv vb_mv coupling_ratio pgate_ratio carrier_peak_mv carrier_peak_error_pct carrier_mv carrier_error_pct carrier_index carrier_index_error_pct carrier_phase_deg envelope_phase_deg carrier_residual_pct\} 1 1 1 1$}

# ----------------------------------------------------------------------------
# V_B search
# ----------------------------------------------------------------------------

proc run {vb k {faults {}}} {
    dict create vb_mv $vb k_signed $k faults $faults
}

test pick-larger-second {the larger |k| is taken when it comes second} -body {
    dict get [ktran_search::pick [list [run 170 -300] [run 171 -400]]] vb_mv
} -result 171

test pick-larger-first {the larger |k| is taken when it comes first} -body {
    dict get [ktran_search::pick [list [run 171 -400] [run 170 -300]]] vb_mv
} -result 171

test pick-positive {a larger positive k is passed over} -body {
    dict get [ktran_search::pick [list [run 172 500] [run 170 -300]]] vb_mv
} -result 170

test pick-zero {a zero k is passed over} -body {
    dict get [ktran_search::pick [list [run 172 0.0] [run 170 -3]]] vb_mv
} -result 170

test pick-failing {a larger k with a fault is passed over} -body {
    dict get [ktran_search::pick [list [run 171 -400 {{gate mean}}] [run 170 -300]]] vb_mv
} -result 170

test pick-tie {on a tie the lower V_B is taken, in either order} -body {
    list [dict get [ktran_search::pick [list [run 171 -300] [run 170 -300]]] vb_mv] \
        [dict get [ktran_search::pick [list [run 170 -300] [run 171 -300]]] vb_mv]
} -result {170 170}

test pick-none {no passing negative k is an error} -body {
    ktran_search::pick [list [run 171 400] [run 170 -300 {{drift}}]]
} -returnCodes error -result {ktran: no V_B passes the bench with a negative k}

test pick-unsettled-kept {with unsettled kept, a corner of drifting runs takes its largest |k|, marked} -body {
    set best [ktran_search::pick [list [run 170 -0.6 {{out drifts 0.3 mV}}] [run 171 -0.8 {{out drifts 0.6 mV}}] \
        [run 172 -2.0 {{out drifts 1 mV} {gate mean is 2 mV from vb}}]] keep]
    list [dict get $best vb_mv] [dict get $best settled]
} -result {171 0}

test pick-unsettled-clean-first {a passing run still wins over a larger drifting one} -body {
    set best [ktran_search::pick [list [run 171 -0.8 {{out drifts 0.6 mV}}] [run 170 -0.6]] keep]
    list [dict get $best vb_mv] [dict get $best settled]
} -result {170 1}

test pick-unsettled-refused {by default a corner of drifting runs is an error} -body {
    ktran_search::pick [list [run 171 -0.8 {{out drifts 0.6 mV}}]]
} -returnCodes error -result {ktran: no V_B passes the bench with a negative k}

test pick-unsettled-other-fault {with unsettled kept, a run with another fault is still passed over} -body {
    ktran_search::pick [list [run 171 -0.8 {{gate mean is 2 mV from vb}}]] keep
} -returnCodes error -result {ktran: no V_B passes the bench with a negative k}

test table-settled {a study table says of each corner whether it settled} -body {
    set text [ktran_search::table [list \
        [dict create corner tt_27 vb_mv 169.9 k_signed -40.2 vs_mv 171.87 settled 1] \
        [dict create corner ss_m20 vb_mv 179.9 k_signed -0.8 vs_mv 182.88 settled 0]] \
        "tclsh bench/ktran_search.tcl search -unsettled keep" abc123 keep]
    lrange [split [string trim $text] \n] 1 end
} -result {corner,vb_mv,k_signed,vs_mv,settled tt_27,169.9,-40.2,171.87,1 ss_m20,179.9,-0.8,182.88,0}

test points {eleven points from 8 mV below V_S to 2 mV above} -body {
    ktran_search::points 171.87
} -result {-8 163.9 -7 164.9 -6 165.9 -5 166.9 -4 167.9 -3 168.9 -2 169.9 -1 170.9 0 171.9 1 172.9 2 173.9}

test table-round-trip {the written table reads back at every corner} -body {
    set text [ktran_search::table [list \
        [dict create corner tt_27 vb_mv 169.9 k_signed -402.88 vs_mv 171.87] \
        [dict create corner ss_m20 vb_mv 180.9 k_signed -60.512 vs_mv 182.88]] \
        "tclsh bench/ktran_search.tcl search" abc123]
    set path [write_case table.csv $text]
    list [lindex [split $text \n] 0] [ktran::read_table $path tt_27] [ktran::read_table $path ss_m20]
} -result {{# made by 'tclsh bench/ktran_search.tcl search' at commit abc123} {vb_mv 169.9 k_signed -402.88 vs_mv 171.87} {vb_mv 180.9 k_signed -60.512 vs_mv 182.88}}

test header-ss {the corner header is signoff's, with worst-case passives} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /kit
} -body {
    ktran_check::header [dict create name ss_m20 process ss temp -20.0 vdd 1.2 res wcs cap wcs params {vdet 0.5}]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {* ss_m20
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp -20
.param vdd=1.2
.param vdet=0.5
}

test header-sf {a skewed corner takes typical passives and diodes} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /kit
} -body {
    set text [ktran_check::header [dict create name sf_85 process sf temp 85.0 vdd 1.2 params {vdet 0.5}]]
    lmap line [split [string trimright $text \n] \n] {lindex [regexp -all -inline {\S+} $line] end}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {sf_85 mos_sf mos_sf res_typ cap_typ hbt_typ dio_tt /kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib seed=1 85 vdd=1.2 vdet=0.5}

test vs-deck {the V_S sweep holds rfin at 0 V and finds det equal to vb} -body {
    set text [ktran_search::vs_deck HEADER NETLIST 0.5]
    list [regexp -line {^vrf\s+rfin 0 0$} $text] [regexp -line {^dc vb 0 0.5 0.0001$} $text] \
        [regexp -line {^meas dc vs when v\(xdut.det\)=v\(vb\)$} $text] [regexp -line {^set num_threads=1$} $text]
} -result {1 1 1 1}

test vs-deck-well {the V_S sweep drives vnw at the well} -body {
    set text [ktran_search::vs_deck HEADER NETLIST 0.5 0.1]
    list [regexp -line {^vnw\s+vnw\s+0 0.1$} $text] [regexp -line {^xdut .* vnw envdet_core$} $text]
} -result {1 1}

test search-well-missing-corner {a well table without a corner stops the search before any run} -body {
    set folder [file join $scratch search_well]
    file delete -force $folder
    list [catch {ktran_search::main [list search -spec [file join $root build spec.json] \
        -well [file join $root tests cases core_bench well_no_tt27.csv] -folder $folder]} message] $message \
        [file exists $folder]
} -match glob -result {1 {pigtrim: corner tt_27 is not in *well_no_tt27.csv} 0}

test check-well-missing-corner {a well table without the corner stops the check before any run} -body {
    set folder [file join $scratch check_well]
    file delete -force $folder
    list [catch {ktran_check::check [list -spec [file join $root build spec.json] \
        -well [file join $root tests cases core_bench well_no_tt27.csv] -folder $folder]} message] $message \
        [file exists $folder]
} -match glob -result {1 {pigtrim: corner tt_27 is not in *well_no_tt27.csv} 0}

test search-run {a failed point is reported and the others are kept} -body {
    set good [file join $scratch run_good]
    set bad [file join $scratch run_bad]
    file delete -force $good $bad
    pigtrim::ngspice::prepare $good "* good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end"
    pigtrim::ngspice::prepare $bad "* bad\nx1 a 0 nosuch\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end"
    set faults [ktran_search::run [list $good $bad] 2]
    list [dict get $faults $good] [expr {[dict get $faults $bad] ne {}}]
} -result {{} 1}

test search-command {an unknown command is an error} -body {
    ktran_search::main {find}
} -returnCodes error -result {ktran: the command is search, not 'find' (the check is bench/ktran_check.tcl)}

test search-option {an unknown option is an error} -body {
    ktran_search::main {search -step 2}
} -returnCodes error -match glob -result {ktran search: unknown option -step *}

# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

test fourier-good {the fundamentals of out, the envelope and both gates are read} -body {
    set log [file join $cases fourier_good.out]
    list [ktran_check::fourier $log v(out) 1e6] [ktran_check::fourier $log envelope 1e6] \
        [ktran_check::fourier $log v(xdut.gate) 1e8] [ktran_check::fourier $log v(xdut.pgate) 1e8]
} -result {{0.00997447 131.662} {1.0 2.69727e-11} {0.00455835 0.138369} {2.57952e-5 55.8693}}

test fourier-frequency {a fundamental at another frequency is an error} -body {
    ktran_check::fourier [file join $cases fourier_good.out] v(out) 2e6
} -returnCodes error -match glob -result {ktran: the fundamental of v(out) in *fourier_good.out lies at 1000000.0 Hz, not 2e6 Hz}

test ngspice-figures {k, the gate mean and the gate ratio from ngspice's own output} -body {
    set figures [ktran_check::ngspice_figures [file join $cases fourier_good.out] 5e-3]
    dict map {name value} $figures {format %.6g $value}
} -result {k -398.979 pgate_ratio 0.00565889 gate_mean_mv 0.0802665}

test ngspice-figures-positive {out in phase with the envelope gives a positive k} -body {
    format %.2f [dict get [ktran_check::ngspice_figures [file join $cases fourier_positive.out] 5e-3] k]
} -result 398.98

test ngspice-figures-half {the same tone over half the carrier is four times k} -body {
    format %.2f [dict get [ktran_check::ngspice_figures [file join $cases fourier_good.out] 2.5e-3] k]
} -result -1595.92

test fourier-missing-log {a missing log is an error} -body {
    ktran_check::ngspice_figures [file join $cases absent.out] 5e-3
} -returnCodes error -match glob -result {pigtrim: cannot read *absent.out}

test fourier-no-envelope {a log without the envelope's fourier is an error} -body {
    ktran_check::ngspice_figures [file join $cases fourier_no_envelope.out] 5e-3
} -returnCodes error -match glob -result {ktran: *fourier_no_envelope.out has no fourier analysis for envelope}

test fourier-garbled {a garbled magnitude is an error} -body {
    ktran_check::ngspice_figures [file join $cases fourier_garbled.out] 5e-3
} -returnCodes error -match glob -result {pigtrim: fourier magnitude of v(out) in *fourier_garbled.out is '0.O0997447', not *}

test fourier-no-fundamental {a fourier block without its fundamental is an error} -body {
    ktran_check::ngspice_figures [file join $cases fourier_no_fundamental.out] 5e-3
} -returnCodes error -match glob -result {ktran: *fourier_no_fundamental.out has no fundamental in the fourier analysis of v(out)}

test fourier-no-gate-mean {a log without the measured gate mean is an error} -body {
    ktran_check::ngspice_figures [file join $cases fourier_no_gate_mean.out] 5e-3
} -returnCodes error -match glob -result {pigtrim: expected one line 'gate_mean_mv = number' in *fourier_no_gate_mean.out, found 0}

test fourier-garbled-gate-mean {a garbled gate mean is an error} -body {
    ktran_check::ngspice_figures [file join $cases fourier_garbled_gate_mean.out] 5e-3
} -returnCodes error -match glob -result {pigtrim: gate_mean_mv in *fourier_garbled_gate_mean.out is '8.02O645e-02', not a complete ngspice figure}

test fourier-cut-short {a log cut short is an error} -body {
    ktran_check::ngspice_figures [file join $cases fourier_cut_short.out] 5e-3
} -returnCodes error -match glob -result {pigtrim: expected one line 'gate_mean_mv = number' in *fourier_cut_short.out, found 0}

set full [dict replace $passing k_signed -400.0 k_abs 400.0 tone_mv 10.0 gate_mean_mv 0.08 pgate_ratio 0.0056]
set half [dict replace $full tone_mv 2.5]
set second [dict create k -400.0 gate_mean_mv 0.08 pgate_ratio 0.0056]

test check-agree {the same figures both ways have no fault} -body {
    ktran_check::judge $full $half $second
} -result {}

test check-inside {9.9 percent either way passes} -body {
    list [ktran_check::judge $full [dict replace $half k_signed -360.4] \
            [dict create k -439.6 gate_mean_mv 0.08792 pgate_ratio 0.0050456]] \
        [ktran_check::judge $full [dict replace $half k_signed -439.6] \
            [dict create k -360.4 gate_mean_mv 0.07208 pgate_ratio 0.0061544]]
} -result {{} {}}

test check-past-above {10.1 percent above fails, figure by figure} -body {
    ktran_check::judge $full [dict replace $half k_signed -440.4] \
        [dict create k -440.4 gate_mean_mv 0.08808 pgate_ratio 0.0061656]
} -result {{k by fourier against the fit: -440.4 is 1.101 times -400} {k at half the carrier against the full: -440.4 is 1.101 times -400} {gate mean by meas against the bench: 0.08808 is 1.101 times 0.08} {pgate ratio by fourier against the fit: 0.006166 is 1.101 times 0.0056}}

test check-past-below {10.1 percent below fails, figure by figure} -body {
    ktran_check::judge $full [dict replace $half k_signed -359.6] \
        [dict create k -359.6 gate_mean_mv 0.07192 pgate_ratio 0.0050344]
} -result {{k by fourier against the fit: -359.6 is 0.899 times -400} {k at half the carrier against the full: -359.6 is 0.899 times -400} {gate mean by meas against the bench: 0.07192 is 0.899 times 0.08} {pgate ratio by fourier against the fit: 0.005034 is 0.899 times 0.0056}}

test check-double {a factor of two either way fails} -body {
    list [llength [ktran_check::judge $full $half [dict replace $second k -800.0]]] \
        [llength [ktran_check::judge $full $half [dict replace $second k -200.0]]] \
        [llength [ktran_check::judge $full [dict replace $half k_signed -800.0] $second]] \
        [llength [ktran_check::judge $full [dict replace $half k_signed -200.0] $second]]
} -result {1 1 1 1}

test check-sign {a k or gate mean of the other sign fails} -body {
    ktran_check::judge $full $half [dict replace $second k 400.0 gate_mean_mv -0.08]
} -result {{k by fourier against the fit: -400 and 400 differ in sign} {gate mean by meas against the bench: 0.08 and -0.08 differ in sign}}

test check-zero {a zero reference fails} -body {
    ktran_check::agree test 0.0 0.0
} -result {{test: 0 and 0 differ in sign}}

test check-bench-fault {a fault of the bench in the half run fails the check} -body {
    ktran_check::judge $full [dict replace $half gate_mean_mv 1.5] [dict replace $second gate_mean_mv 0.08]
} -result {{half carrier: gate mean is 1.5 mV from vb, beyond 1 mV}}

# the waveform cases are some megabytes each
foreach path [glob -nocomplain -directory $scratch *.txt] {
    file delete $path
}

cleanupTests
