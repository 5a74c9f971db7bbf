# ----------------------------------------------------------------------------
# extract.test : parameter extraction
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases extract]
foreach part {model spec ngspice well extract} {
    source [file join $root pigtrim $part.tcl]
}

# The runs refuse a PDK that names another kit, and the Makefile exports
# the right one. It is set here as well, so that this file also runs alone.
set env(PDK) ihp-sg13g2

# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------

# Subthreshold sweeps follow equation 6 exactly. The threshold sweep is an
# exponential that joins a straight line of slope g, whose intercept is
# V_t0 + V_DS/2, and then bends over, so its transconductance peaks on the line.
proc synthetic_threshold {table vt} {
    set vds $pigtrim::extract::threshold_vds
    set s [expr {[dict get $table n] * $vt}]
    set g 1e-5
    set intercept [expr {[dict get $table vt0] + $vds / 2.0}]
    set start [expr {$intercept + 0.5 * $s}]
    set stop [expr {$intercept + 0.3}]
    set points {}
    for {set i 0} {$i <= 1200} {incr i} {
        set v [expr {$i * 0.001}]
        if {$v < $start} {
            set current [expr {$g * 0.5 * $s * exp(($v - $start) / $s)}]
        } elseif {$v <= $stop} {
            set current [expr {$g * ($v - $intercept)}]
        } else {
            set current [expr {$g * ($stop - $intercept) + $g * 0.05 * log(1.0 + ($v - $stop) / 0.05)}]
        }
        lappend points [list $v $current]
    }
    return $points
}

proc synthetic_sweep {table vds vdd vt {ripple 0.0}} {
    set points {}
    set count [expr {int(round($vdd / 0.0005))}]
    for {set i 0} {$i <= $count} {incr i} {
        set v [expr {$i * 0.0005}]
        set current [pigtrim::model::current $table $v $vds $vt]
        set sign [expr {$i % 2 ? -1.0 : 1.0}]
        lappend points [list $v [expr {$current * exp($sign * $ripple)}]]
    }
    return $points
}

# Writes the four files of one device as ngspice's wrdata would, with the
# PMOS voltages and currents negative.
proc write_device {folder table vdd vt sign {ripple 0.0}} {
    file mkdir $folder
    set sweeps [dict create \
        threshold [synthetic_threshold $table $vt] \
        slope     [synthetic_sweep $table [expr {$vdd / 2.0}] $vdd $vt $ripple] \
        dibl_low  [synthetic_sweep $table 0.1 $vdd $vt] \
        dibl_high [synthetic_sweep $table 0.4 $vdd $vt]]
    dict for {name points} $sweeps {
        set channel [open [file join $folder $name.dat] w]
        foreach point $points {
            puts $channel [format " %.8e  %.8e " [expr {$sign * [lindex $point 0]}] [expr {$sign * [lindex $point 1]}]]
        }
        close $channel
    }
}

set corner [dict create name tt_27 process tt temp 27 params [dict create vdet 0.5]]
set vt [pigtrim::model::thermal_voltage 27]
set nmos [dict create n 1.33 io 1.2e-7 vt0 0.258 lambda 0.021]
set pmos [dict create n 1.47 io 2.3e-8 vt0 0.357 lambda 0.006]

proc synthetic_pair {name {ripple 0.0}} {
    global nmos pmos vt
    set folder [makeDirectory $name]
    write_device [file join $folder nmos] $nmos 0.5 $vt 1 $ripple
    write_device [file join $folder pmos] $pmos 0.5 $vt -1
    return [dict create nmos [file join $folder nmos] pmos [file join $folder pmos]]
}

proc relative {found known} {
    expr {abs($found - $known) / abs($known)}
}

# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

test recover {the four parameters of both devices come back within 1 percent} -body {
    set result [pigtrim::extract::inverter [synthetic_pair recover] $corner]
    set worst 0.0
    foreach device {nmos pmos} {
        foreach key {n io vt0 lambda} {
            set error [relative [dict get $result $device $key] [dict get [set $device] $key]]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 0.01}
} -result 1

test recover-vs {V_S of the tables is the balance of the known devices} -body {
    set result [pigtrim::extract::inverter [synthetic_pair recover_vs] $corner]
    set known [pigtrim::model::switching_voltage $nmos $pmos 0.5 $vt]
    expr {abs([dict get $result vs] - $known) < 1e-4}
} -result 1

test ripple-refused {a sweep with 0.1 of ripple in ln I_D is refused} -body {
    pigtrim::extract::inverter [synthetic_pair ripple 0.1] $corner
} -returnCodes error -match glob -result {*table refused at tt_27: nmos: RMS error in ln I_D*exceeds 0.05*}

# ----------------------------------------------------------------------------
# Refusal limits
# ----------------------------------------------------------------------------

set fitted [dict create residual 0.0 low 0.150 high 0.210]

test residual-inside {0.0499 of residual is accepted} -body {
    pigtrim::extract::refusals [dict replace $fitted residual 0.0499] 0.180
} -result {}

test residual-past {0.0501 of residual is refused} -body {
    pigtrim::extract::refusals [dict replace $fitted residual 0.0501] 0.180
} -match glob -result {{RMS error in ln I_D 0.0501 exceeds 0.05}}

test window-above {an operating point 0.1 mV above the window is refused} -body {
    pigtrim::extract::refusals $fitted 0.2101
} -match glob -result {{operating point 210.1 mV lies outside*}}

test window-below {an operating point 0.1 mV below the window is refused} -body {
    pigtrim::extract::refusals $fitted 0.1499
} -match glob -result {{operating point 149.9 mV lies outside*}}

test window-edges {operating points on either edge are accepted} -body {
    list [pigtrim::extract::refusals $fitted 0.150] [pigtrim::extract::refusals $fitted 0.210]
} -result {{} {}}

# ----------------------------------------------------------------------------
# Bad sweeps, corners and kits
# ----------------------------------------------------------------------------

proc damaged {name file text} {
    set folders [synthetic_pair $name]
    set channel [open [file join [dict get $folders nmos] $file] w]
    puts -nonewline $channel $text
    close $channel
    return $folders
}

test garbled {a garbled sweep line is an error} -body {
    pigtrim::extract::inverter [damaged garbled slope.dat " 0.0e+00 1.2e-1x\n"] $corner
} -returnCodes error -match glob -result {*I_D on line 1 of *slope.dat is '1.2e-1x', not a finite decimal number}

test three-words {a sweep line of three numbers is an error} -body {
    pigtrim::extract::inverter [damaged three_words slope.dat " 0.0e+00 1.2e-12 3\n"] $corner
} -returnCodes error -match glob -result {*slope.dat line 1 is not two numbers*}

test brace {a sweep line with a brace is an error, not a Tcl fault} -body {
    pigtrim::extract::inverter [damaged brace slope.dat " 0.0e+00 \{1.2e-12\n"] $corner
} -returnCodes error -match glob -result {*I_D on line 1 of *slope.dat is '\{1.2e-12'*}

foreach {name text} {nan nan inf inf hex 0x10} {
    test sweep-$name "a sweep current of $text is an error" -body {
        pigtrim::extract::inverter [damaged sweep_$name dibl_high.dat " 0.0e+00 $text\n"] $corner
    } -returnCodes error -match glob -result "*I_D on line 1 of *dibl_high.dat is '$text'*"
}

test truncated {a truncated sweep is an error} -body {
    pigtrim::extract::inverter [damaged truncated dibl_low.dat " 0.00000000e+00 1.00000000e-12\n 5.00000000e-04 1.10000000e-12\n"] $corner
} -returnCodes error -match glob -result {*dibl_low.dat holds 2 points, not the 1001*}

test missing-sweep {a missing sweep file is an error} -body {
    set folders [synthetic_pair missing]
    file delete [file join [dict get $folders pmos] threshold.dat]
    pigtrim::extract::inverter $folders $corner
} -returnCodes error -match glob -result {*threshold.dat is missing}

# ----------------------------------------------------------------------------
# Sweep lines
# ----------------------------------------------------------------------------

# A sweep of 1001 points from 0 V to 0.5 V as wrdata writes it, with lines
# replaced by number (1 is the first line)
proc sweep_file {name {changes {}}} {
    set lines {}
    for {set i 0} {$i <= 1000} {incr i} {
        set v [expr {$i * 0.0005}]
        lappend lines [format " %.8e  %.8e " $v [expr {1e-9 * exp($v / 0.04)}]]
    }
    dict for {number text} $changes {
        lset lines [expr {$number - 1}] $text
    }
    return [makeFile [join $lines \n] $name]
}

proc read_sweep_file {name {changes {}}} {
    llength [pigtrim::extract::read_sweep [sweep_file $name $changes] 0.5 0.0005]
}

test sweep-good {a sweep as wrdata writes it is read} -body {
    read_sweep_file sweep_good.dat
} -result 1001

foreach {name line text pattern} {
    exponent-cut  1001 { 5.00000000e-01  1.74e-0}         {pigtrim: I_D on line 1001 of *sweep_exponent-cut.dat is '1.74e-0', not a number as ngspice writes it*cut short}
    exponent-bare 1001 { 5.00000000e-01  1.74e}           {pigtrim: I_D on line 1001 of *sweep_exponent-bare.dat is '1.74e', not a finite decimal number}
    mantissa-cut  1001 { 5.00000000e-01  1.7377}          {pigtrim: I_D on line 1001 of *sweep_mantissa-cut.dat is '1.7377', not a number as ngspice writes it*}
    vgs-cut       400  { 1.99500000e-0  1.00000000e-09}   {pigtrim: V_GS on line 400 of *sweep_vgs-cut.dat is '1.99500000e-0', not a number as ngspice writes it*}
    half-line     1001 { 5.00000000e-01}                  {pigtrim: *sweep_half-line.dat line 1001 is not two numbers: 5.00000000e-01}
} {
    test sweep-$name "a sweep line cut inside a number is refused with the file and line" -body {
        read_sweep_file sweep_$name.dat [list $line $text]
    } -returnCodes error -match glob -result $pattern
}

test sweep-order {two rows out of order are refused with the file and line} -body {
    set changes [list 101 [format " %.8e  %.8e " 0.0505 1e-9] 102 [format " %.8e  %.8e " 0.05 1e-9]]
    read_sweep_file sweep_order.dat $changes
} -returnCodes error -match glob -result {pigtrim: line 101 of *sweep_order.dat holds |V_GS| = 0.0505 V, where its step of 0.0005 V puts 0.05 V, so a row is out of order or missing}

test sweep-missing-row {a missing row with one added at the end is refused at the gap} -body {
    set path [sweep_file sweep_gap.dat]
    set lines [split [pigtrim::spec::read_text $path] \n]
    set lines [lreplace $lines 499 499]
    lappend lines [format " %.8e  %.8e " 0.5005 1e-6]
    pigtrim::extract::read_sweep [makeFile [join $lines \n] sweep_gap.dat] 0.5 0.0005
} -returnCodes error -match glob -result {pigtrim: line 500 of *sweep_gap.dat holds |V_GS| = 0.25 V, where its step of 0.0005 V puts 0.2495 V*}

# The tolerance is a thousandth of the step, 0.5 uV here
foreach {name line voltage accepted} {
    first-inside  1    2.0e-7       1
    first-outside 1    1.0e-6       0
    last-inside   1001 0.5000002    1
    last-outside  1001 0.500001     0
    middle-inside 500  0.2495004    1
    middle-outside 500 0.2495006    0
} {
    test sweep-$name "|V_GS| of $voltage V on line $line is [expr {$accepted ? {read} : {refused}}]" -body {
        set text [format " %.8e  %.8e " $voltage 1e-9]
        list [catch {read_sweep_file sweep_$name.dat [list $line $text]} message] \
            [expr {$accepted || [string match "pigtrim: line $line of *sweep_$name.dat holds |V_GS| = *" $message]}]
    } -result [list [expr {!$accepted}] 1]
}

test sweep-first-message {a first row off 0 V says that the sweep starts there} -body {
    read_sweep_file sweep_first.dat [list 1 [format " %.8e  %.8e " 0.0005 1e-9]]
} -returnCodes error -match glob -result {pigtrim: line 1 of *sweep_first.dat holds |V_GS| = 0.0005 V, where the sweep starts at 0 V}

# The case of sweep-first-outside, read by a copy of the sources with the
# planted bug, must pass there and be refused here
test fault-sweep-start {the planted bug that skips the first row of a sweep is seen} -body {
    set copy [makeDirectory fault_sweep_start]
    file delete -force [file join $copy pigtrim]
    file copy [file join $root pigtrim] $copy
    exec patch -s -p1 -d $copy -i [file join $root tests faults sweep_start_unchecked.patch]
    set path [sweep_file fault_sweep_start.dat [list 1 [format " %.8e  %.8e " 1.0e-6 1e-9]]]
    set script [makeFile [join [list \
        "foreach part {spec extract} {source [list [file join $copy pigtrim]]/\$part.tcl}" \
        "puts \[catch {pigtrim::extract::read_sweep [list $path] 0.5 0.0005}\]"] \n] fault_sweep_start.tcl]
    list [catch {pigtrim::extract::read_sweep $path 0.5 0.0005}] [exec tclsh $script]
} -result {1 0}

test sweep-last-message {a last row off the stop says that the sweep ends there} -body {
    read_sweep_file sweep_last.dat [list 1001 [format " %.8e  %.8e " 0.4995 1e-9]]
} -returnCodes error -match glob -result {pigtrim: line 1001 of *sweep_last.dat holds |V_GS| = 0.4995 V, where the sweep ends at 0.5 V}

test tables-folder-file {an output folder that is a file is refused with its path} -body {
    set path [makeFile {} tables_folder_file]
    pigtrim::extract::write_tables [list $corner {}] {tt_27 {}} $path
} -returnCodes error -match glob -result {pigtrim: cannot make the folder *tables_folder_file of the tables (*)}

test no-table-on-error {a refused corner writes no table} -body {
    set work [makeDirectory no_table_runs]
    set out [file join [makeDirectory no_table] params]
    set good [synthetic_pair no_table_good]
    set bad [damaged no_table_bad slope.dat "garbage\n"]
    file mkdir [file join $work tt_27]
    file copy [dict get $bad nmos] [file join $work tt_27 nmos_l2]
    file copy [dict get $good pmos] [file join $work tt_27 pmos_l2]
    set spec [pigtrim::spec::load [file join $cases spec.json]]
    set failed [catch {
        pigtrim::extract::write_tables [pigtrim::extract::collect $spec tt_27 2 \
            [dict create nmos 0.3 pmos 0.3] $work] {} $out
    } message]
    list $failed [file exists [file join $out tt_27.csv]]
} -result {1 0}

# The synthetic pair, fitted from its own sweeps, before the NMOS slope sweep
# is raised a millionfold to a current that the kit's device never carries
# inside the window of the shift sweep
test unreached-knot {a knot never reached stops the run, naming corner, device, length and V_DS} -body {
    set work [makeDirectory unreached_runs]
    set pair [synthetic_pair unreached_pair]
    file mkdir [file join $work tt_27]
    file copy [dict get $pair nmos] [file join $work tt_27 nmos_l2]
    file copy [dict get $pair pmos] [file join $work tt_27 pmos_l2]
    set spec [pigtrim::spec::load [file join $cases spec.json]]
    set tables [pigtrim::extract::collect $spec tt_27 2 [dict create nmos 0.3 pmos 0.3] $work]
    set path [file join $work tt_27 nmos_l2 slope.dat]
    set raised {}
    foreach line [split [string trim [pigtrim::spec::read_text $path]] \n] {
        lassign $line vgs current
        lappend raised [format "%.8e %.8e" $vgs [expr {1e6 * $current}]]
    }
    set channel [open $path w]
    puts $channel [join $raised \n]
    close $channel
    pigtrim::extract::shift_tables $tables $work 2
} -returnCodes error -result {pigtrim: the nmos at L = 2 um at tt_27 never reaches its operating current at V_DS = 20 mV}

test missing-corner {a corner that the specification lacks is an error before any run} -body {
    pigtrim::extract::run [file join $cases spec.json] [file join $cases sizing.json] \
        [file join $cases grid.json] [makeDirectory missing_corner_out] \
        [makeDirectory missing_corner_runs] {tt_27 ff_27}
} -returnCodes error -match glob -result {*corner ff_27 is not in the specification *spec.json}

test well-missing-corner {a well table without a corner stops the extraction before any run} -body {
    set work [file join [makeDirectory well_missing] work]
    set out [file join [makeDirectory well_missing] out]
    list [catch {pigtrim::extract::run [file join $cases spec.json] [file join $cases sizing.json] \
        [file join $cases grid.json] $out $work {} 2 [file join $cases well_no_corner.csv]} message] $message \
        [file exists $work] [file exists $out]
} -match glob -result {1 {pigtrim: corner tt_27 is not in *well_no_corner.csv} 0 0}

# ----------------------------------------------------------------------------
# Well of the PMOS decks
# ----------------------------------------------------------------------------

set pmos_deck [pigtrim::extract::deck $corner pmos 0.3 2 -0.3]
set nmos_deck [pigtrim::extract::deck $corner nmos 0.3 2 -0.3]

test deck-pmos-well {the PMOS well sits at the bulk voltage, its source at 0 V} -body {
    list [regexp -line {^vw w 0 -0.3$} $pmos_deck] [regexp -line {^xm d g 0 w sg13_lv_pmos w=0.3u l=2u ng=1 m=1$} $pmos_deck]
} -result {1 1}

test deck-pmos-vdet {the PMOS well at vdet sits at its source} -body {
    set text [pigtrim::extract::deck $corner pmos 0.3 2]
    list [regexp -line {^vw w 0 0$} $text] [regexp -line {^xm d g 0 w sg13_lv_pmos } $text]
} -result {1 1}

test deck-nmos-bulk {the NMOS bulk stays on its source whatever the well} -body {
    list [regexp -line {^vw } $nmos_deck] [regexp -line {^xm d g 0 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1$} $nmos_deck]
} -result {0 1}

test shift-deck-well {the shift deck of the PMOS has the same well} -body {
    set text [pigtrim::extract::shift_deck $corner pmos 0.3 2 0.33 -18.0 {20 250 480} -0.3]
    set nmos [pigtrim::extract::shift_deck $corner nmos 0.3 2 0.17 -18.0 {20 250 480} -0.3]
    list [regexp -line {^vw w 0 -0.3$} $text] [regexp -line {^xm d g 0 w sg13_lv_pmos } $text] \
        [regexp -line {^vw } $nmos] [regexp -line {^xm d g 0 0 sg13_lv_nmos } $nmos]
} -result {1 1 0 1}

test bulks {the bulk of each corner is its well less vdet} -body {
    set corners [list $corner [dict replace $corner name ss_m20]]
    dict map {name value} [pigtrim::extract::bulks {tt_27 0.5 ss_m20 0.0} $corners] {format %.3f $value}
} -result {tt_27 0.000 ss_m20 -0.500}

test bulks-missing {a corner without a well is an error} -body {
    pigtrim::extract::bulks {tt_27 0.5} [list [dict replace $corner name ss_m20]]
} -returnCodes error -result {pigtrim: no well voltage for corner ss_m20}

test nokit {a kit other than ihp-sg13g2 is refused} -body {
    pigtrim::spec::load [file join $cases nokit.json]
} -returnCodes error -match glob -result {*kit nokit in *nokit.json is not supported*}

test failed-run {a failed ngspice run is an error and writes no table} -body {
    set out [file join [makeDirectory failed_run] params]
    set failed [catch {
        pigtrim::extract::run [file join $cases bad_process.json] [file join $cases sizing.json] \
            [file join $cases grid.json] $out [makeDirectory failed_run_work] {} 2
    } message]
    list $failed [string match {*ngspice failed in 2 run(s)*} $message] [file exists $out]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Interpolation at the ends of a sweep
# ----------------------------------------------------------------------------

set short {{0.0 1e-9} {0.1 1e-8} {0.2 1e-7}}

test log-current-first {ln I_D at the first point of the sweep is its own} -body {
    expr {abs([pigtrim::extract::log_current_at $short 0.0] - log(1e-9)) < 1e-12}
} -result 1

test log-current-last {ln I_D at the last point of the sweep is its own} -body {
    expr {abs([pigtrim::extract::log_current_at $short 0.2] - log(1e-7)) < 1e-12}
} -result 1

test log-current-inside {ln I_D between two points is interpolated} -body {
    expr {abs([pigtrim::extract::log_current_at $short 0.15] - log(sqrt(1e-8 * 1e-7))) < 1e-12}
} -result 1

test log-current-below {a voltage 1 mV below the sweep is an error} -body {
    pigtrim::extract::log_current_at $short -0.001
} -returnCodes error -result {pigtrim: -0.0010 V lies outside the sweep}

test log-current-above {a voltage 1 mV above the sweep is an error} -body {
    pigtrim::extract::log_current_at $short 0.201
} -returnCodes error -result {pigtrim: 0.2010 V lies outside the sweep}

test voltage-first-interval {a level between the first two points is found} -body {
    format %.6f [pigtrim::extract::voltage_at $short [expr {log(1e-9) + 0.25 * log(10.0)}]]
} -result 0.025000

test voltage-last-interval {a level between the last two points is found} -body {
    format %.6f [pigtrim::extract::voltage_at $short [expr {log(1e-8) + 0.75 * log(10.0)}]]
} -result 0.175000

test voltage-first-crossing {the first crossing is taken when the sweep rises twice} -body {
    set twice {{0.0 1e-9} {0.1 1e-7} {0.2 1e-9} {0.3 1e-7}}
    format %.6f [pigtrim::extract::voltage_at $twice [expr {log(1e-8)}]]
} -result 0.050000

test voltage-zero-current {a zero current ahead of the crossing is passed over} -body {
    set leading_zero {{0.0 0.0} {0.1 1e-8} {0.2 1e-7}}
    format %.6f [pigtrim::extract::voltage_at $leading_zero [expr {log(1e-8) + 0.5 * log(10.0)}]]
} -result 0.150000

test voltage-from-zero {a level reached only from a zero current is never reached} -body {
    set leading_zero {{0.0 0.0} {0.1 1e-8} {0.2 1e-7}}
    pigtrim::extract::voltage_at $leading_zero [expr {log(1e-9)}]
} -returnCodes error -match glob -result {pigtrim: the sweep never reaches ln I_D = *}

test voltage-above {a level above the sweep is an error} -body {
    pigtrim::extract::voltage_at $short [expr {log(1.01e-7)}]
} -returnCodes error -match glob -result {pigtrim: the sweep never reaches ln I_D = *}

test voltage-below {a level below the sweep is an error} -body {
    pigtrim::extract::voltage_at $short [expr {log(0.99e-9)}]
} -returnCodes error -match glob -result {pigtrim: the sweep never reaches ln I_D = *}

# ----------------------------------------------------------------------------
# Document tables
# ----------------------------------------------------------------------------

set tables [file join $root tests cases param_check]
set unit {nmos_w 0.3 nmos_l 2 pmos_w 0.3 pmos_l 2}

test markdown {the tables take V_S from the rows of their own length} -body {
    set text [pigtrim::extract::markdown [pigtrim::spec::load [file join $cases spec.json]] $tables $unit]
    list [regexp {V_S predicted from the table: 171.78 mV} $text] [regexp -all {\| NMOS \|} $text]
} -result {1 1}

test markdown-shift {each corner has its shift at seven knots, with the local lambda_DS over the neighbours} -body {
    set text [pigtrim::extract::markdown [pigtrim::spec::load [file join $cases spec.json]] $tables $unit]
    set rows [regexp -all -inline -line {^\| (20|250|500) \| .*$} $text]
    list [regexp -all -line {^\| [0-9]+ \| [0-9.]+ \| -?[0-9.]+ \| -?[0-9.]+ \| } $text] \
        [lindex $rows 0] [lindex $rows 2] [lindex $rows 4]
} -result {7 {| 20 | 202.00 | -3.752 | 0.2306 | 363.63 | -11.394 | 0.5818 |} {| 250 | 171.78 | 5.242 | 0.0225 | 328.22 | 0.430 | 0.0021 |} {| 500 | 166.93 | 10.092 | 0.0167 | 327.86 | 0.787 | 0.0010 |}}

test markdown-no-shift {a corner without its shift table is an error naming the file} -body {
    set input [file join $root tests cases input]
    pigtrim::extract::markdown [pigtrim::spec::load [file join $input spec.json]] [file join $input params_shift_missing] $unit
} -returnCodes error -match glob -result {pigtrim: cannot read *params_shift_missing/ff_85.shift.csv}

test markdown-length {a length without rows is an error naming the table} -body {
    pigtrim::extract::markdown [pigtrim::spec::load [file join $cases spec.json]] $tables {nmos_w 0.3 nmos_l 3 pmos_w 0.3 pmos_l 3}
} -returnCodes error -match glob -result {pigtrim: *param_check/tt_27.csv has no nmos row at L = 3 um}

foreach {device unit} {nmos {nmos_w 1 nmos_l 2 pmos_w 0.3 pmos_l 2} pmos {nmos_w 0.3 nmos_l 2 pmos_w 1 pmos_l 2}} {
    test markdown-width-$device "a $device width without rows is an error naming the table, the device and the size" -body {
        pigtrim::extract::markdown [pigtrim::spec::load [file join $cases spec.json]] $tables $unit
    } -returnCodes error -match glob -result "pigtrim: *param_check/tt_27.csv has no $device row at W = 1 um and L = 2 um (only at W = 0.3 um)"
}

test repeated-row {a table that gives a device twice at one length is refused} -body {
    pigtrim::extract::read_table [file join $cases repeated_row.csv]
} -returnCodes error -match glob -result {*repeated_row.csv has more than one pmos row at L = 2 um}

test repeated-spelling {2 and 2.0 are the same length} -body {
    pigtrim::extract::read_table [file join $cases repeated_spelling.csv]
} -returnCodes error -match glob -result {*repeated_spelling.csv has more than one nmos row at L = 2 um}

test same-device-two-lengths {one device at two lengths is two rows} -body {
    llength [pigtrim::extract::read_table [file join $tables tt_27.csv]]
} -result 8

# ----------------------------------------------------------------------------
# Table I readers
# ----------------------------------------------------------------------------

set table_one [pigtrim::spec::read_text [file join $root tests cases core tt_27.csv]]

# The Table I of the core case with one field of its NMOS row replaced
proc table_variant {name column value} {
    global table_one
    set lines [split [string trim $table_one] \n]
    set header [split [lindex $lines 0] ,]
    set fields [split [lindex $lines 1] ,]
    lset fields [lsearch -exact $header $column] $value
    lset lines 1 [join $fields ,]
    return [makeFile [join $lines \n] $name.csv]
}

foreach {column value accepted} {
    n          1.0       1
    n          0.999     0
    n          3.0       1
    n          3.001     0
    n          9.9       0
    io_ua      1e-6      1
    io_ua      0         0
    io_ua      -0.12     0
    io_ua      1e4       1
    io_ua      10001     0
    vt0_mv     0.01      1
    vt0_mv     0         0
    vt0_mv     1199.9    1
    vt0_mv     1200      0
    lambda_ds  -0.1      1
    lambda_ds  -0.1001   0
    lambda_ds  0.5       1
    lambda_ds  0.5001    0
    lambda_ds  5e300     0
    w_um       0.001     1
    w_um       0         0
    w_um       -0.3      0
    l_um       0.001     1
    l_um       0         0
} {
    test range-$column-$value "$column of $value in Table I is [expr {$accepted ? {read} : {refused}}]" -body {
        set path [table_variant range_${column}_$value $column $value]
        list [catch {pigtrim::extract::read_table $path} message] \
            [expr {$accepted || [string match "pigtrim: $column on line 2 of $path is *, but must be *" $message]}]
    } -result [list [expr {!$accepted}] 1]
}

test range-message {a value out of range is given with its bound} -body {
    pigtrim::extract::read_table [table_variant range_message io_ua 0]
} -returnCodes error -match glob -result {pigtrim: io_ua on line 2 of *range_message.csv is 0, but must be > 0}

test range-paper {the paper's Table I is held to the same ranges} -body {
    set text [pigtrim::spec::read_text [file join $root pigtrim paper.csv]]
    pigtrim::extract::read_paper [makeFile [string map {,29.9, ,0, } $text] paper_io_zero.csv]
} -returnCodes error -match glob -result {pigtrim: io_ua on line 2 of *paper_io_zero.csv is 0, but must be > 0}

test range-paper-good {the paper's own Table I is in range} -body {
    llength [pigtrim::extract::read_paper [file join $root pigtrim paper.csv]]
} -result 2

# ----------------------------------------------------------------------------
# CSV headers and rows
# ----------------------------------------------------------------------------

foreach {name header pattern} {
    repeated        device,w_um,l_um,n,io_ua,vt0_mv,lambda_ds,vs_mv,op_mv,window_low_mv,window_high_mv,rms_ln_id,n
        {pigtrim: the header of *header_repeated.csv names the column n twice}
    repeated-first  device,device,w_um,l_um,n,io_ua,vt0_mv,lambda_ds,vs_mv,op_mv,window_low_mv,window_high_mv,rms_ln_id
        {pigtrim: the header of *header_repeated-first.csv names the column device twice}
    empty           device,w_um,l_um,n,io_ua,vt0_mv,lambda_ds,vs_mv,op_mv,window_low_mv,window_high_mv,rms_ln_id,
        {pigtrim: the header of *header_empty.csv has an empty column name in column 13}
    empty-inside    device,w_um,,l_um,n,io_ua,vt0_mv,lambda_ds,vs_mv,op_mv,window_low_mv,window_high_mv,rms_ln_id
        {pigtrim: the header of *header_empty-inside.csv has an empty column name in column 3}
} {
    test header-$name "a Table I header with a $name column is refused, naming the file and the column" -body {
        set lines [split [string trim $table_one] \n]
        set extra [expr {[llength [split $header ,]] - 12}]
        set rows [lmap line [lrange $lines 1 end] {
            expr {$extra ? "$line[string repeat ,9.9 $extra]" : $line}
        }]
        pigtrim::extract::read_table [makeFile [join [list $header {*}$rows] \n] header_$name.csv]
    } -returnCodes error -match glob -result $pattern
}

test folded-row {a row broken over two lines is refused with the line and the field counts} -body {
    set lines [split [string trim $table_one] \n]
    set fields [split [lindex $lines 1] ,]
    set folded [list [lindex $lines 0] [join [lrange $fields 0 4] ,] [join [lrange $fields 5 end] ,] [lindex $lines 2]]
    pigtrim::extract::read_table [makeFile [join $folded \n] folded.csv]
} -returnCodes error -match glob -result {pigtrim: unparsed line 2 in *folded.csv, with 5 fields where the header has 12 (a row broken or cut short): nmos,0.3,2,1.3256,0.121016}

test rows-first-line {lines are numbered from the line of the header in its file} -body {
    pigtrim::extract::rows_from_lines {a,b 1,x} table.csv {a b} {a b} 3
} -returnCodes error -result {pigtrim: b on line 4 of table.csv is 'x', not a finite decimal number}

# ----------------------------------------------------------------------------
# Whole extraction against the kit
# ----------------------------------------------------------------------------

# One corner and one length with ngspice, through the command. The stored
# table and printout were written by the extraction of commit 4ecded4, and
# the shift table by the first extraction that wrote one.
source [file join $root pigtrim pigtrim.tcl]
set stored [file join $cases run]

test whole-run {pigtrim extract at tt_27 and 2 um writes its table and prints Table I} -body {
    set out [file join [makeDirectory whole_run] params]
    pigtrim::main [list extract -spec [file join $cases spec.json] -sizing [file join $cases sizing.json] \
        -grid [file join $cases grid.json] -well [file join $cases well.csv] -out $out \
        -work [makeDirectory whole_run_work] -jobs 2]
    lsort [glob -tails -directory $out *]
} -output [pigtrim::spec::read_text [file join $stored stdout.txt]] -result {tt_27.csv tt_27.shift.csv}

test whole-run-table {the table of the whole run meets the stored one within 0.1 percent} -body {
    set found [split [string trim [pigtrim::spec::read_text [file join [temporaryDirectory] whole_run params tt_27.csv]]] \n]
    set known [split [string trim [pigtrim::spec::read_text [file join $stored tt_27.csv]]] \n]
    set misses {}
    if {[llength $found] != [llength $known] || [lindex $found 0] ne [lindex $known 0]} {
        lappend misses "shape"
    }
    foreach line [lrange $found 1 end] reference [lrange $known 1 end] {
        set values [split $line ,]
        set references [split $reference ,]
        if {[lrange $values 0 2] ne [lrange $references 0 2]} {
            lappend misses "row [lrange $values 0 2]"
            continue
        }
        foreach value [lrange $values 3 end] expected [lrange $references 3 end] column {n io_ua vt0_mv lambda_ds vs_mv op_mv window_low_mv window_high_mv rms_ln_id} {
            if {abs($value - $expected) > 1e-3 * abs($expected) + 1e-5} {
                lappend misses "[lindex $values 0] $column $value"
            }
        }
    }
    set misses
} -result {}

# 1 uV is about ten times the rounding of meas, and a run on the same kit
# and ngspice gives the same figures
test whole-run-shift {the shift table of the whole run meets the stored one within 1 uV} -body {
    set path [file join [temporaryDirectory] whole_run params tt_27.shift.csv]
    set found [pigtrim::extract::read_shift $path]
    set known [pigtrim::extract::read_shift [file join $stored tt_27.shift.csv]]
    set misses {}
    if {[llength $found] != [llength $known] || [llength $found] != 98} {
        lappend misses "[llength $found] rows"
    }
    foreach row $found reference $known {
        foreach key {device w_um l_um vds_mv} {
            if {[dict get $row $key] ne [dict get $reference $key]} {
                lappend misses "$key [dict get $row $key]"
            }
        }
        foreach key {vgs_mv shift_mv} {
            if {abs([dict get $row $key] - [dict get $reference $key]) > 1e-3} {
                lappend misses "[dict get $row device] [dict get $row vds_mv] $key [dict get $row $key]"
            }
        }
    }
    list [lindex [split [pigtrim::spec::read_text $path] \n] 0] $misses
} -result {device,w_um,l_um,vds_mv,vgs_mv,shift_mv {}}

test whole-run-shift-reference {the shift of the whole run is lambda_DS V_DS at V_DD/2 and V_GS there is op_mv} -body {
    set params [file join [temporaryDirectory] whole_run params]
    set misses {}
    foreach row [pigtrim::extract::read_table [file join $params tt_27.csv]] {
        foreach shift [pigtrim::extract::read_shift [file join $params tt_27.shift.csv]] {
            if {[dict get $shift device] ne [dict get $row device] || [dict get $shift vds_mv] != 250} {
                continue
            }
            if {abs([dict get $shift shift_mv] - 250 * [dict get $row lambda_ds]) > 1e-5
                || abs([dict get $shift vgs_mv] - [dict get $row op_mv]) > 1e-3} {
                lappend misses $shift
            }
        }
    }
    set misses
} -result {}

# A failure also sets the exit status, so that this file can serve as the
# command of a fault entry in signoff/envdet.toml.
set failures $tcltest::numTests(Failed)
cleanupTests
if {$failures} {
    exit 1
}
