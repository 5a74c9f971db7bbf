#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gate_offset.tcl : hand check of the R_B gate offset
# ----------------------------------------------------------------------------

foreach part {spec ngspice} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] pigtrim $part.tcl]
}

namespace eval gate_offset {
    variable bound_mv  1.0
    variable tolerance 0.2
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# One figure printed as 'name = number' by ngspice. A name that is absent,
# repeated or not followed by a number is an error, never a zero.
proc gate_offset::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "gate offset: expected one line '$name = number', found [llength $found]"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "gate offset: '$name = $value' is not a number"
    }
    return [expr {double($value)}]
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# The input node is held at V_S. With vb also at V_S the R_B channel carries
# nothing, so the holding source takes exactly the gate current of every
# device on the node. Moving vb down by 1 mV then gives R_B.
proc gate_offset::deck {corner sizing netlist vs_v} {
    set rb [dict get $sizing rb]
    set step 1e-3
    set vdet [dict get $corner params vdet]
    set lines [list \
        "* gate current and R_B at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".include $netlist" \
        ".temp [dict get $corner temp]" \
        "vdet vdet 0 $vdet" \
        "vhold gate 0 $vs_v" \
        "vb vb 0 $vs_v"]
    for {set unit 1} {$unit <= [dict get $sizing detector_units]} {incr unit} {
        lappend lines "xunit$unit gate gate out vdet vdet 0 envdet_unit"
    }
    lappend lines \
        "xrb gate vdet vb 0 sg13_lv_nmos w=[dict get $rb w]u l=[dict get $rb l]u ng=1 m=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let leak = i(vhold)" \
        "alter vb dc=[expr {$vs_v - $step}]" \
        "op" \
        "let moved = i(vhold)" \
        "let leak_pa = op1.leak * 1e12" \
        "let rb_mohm = $step / (op1.leak - moved) * 1e-6" \
        "print leak_pa rb_mohm" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

proc gate_offset::simulate {corner sizing netlist vs_v folder} {
    file delete -force $folder
    pigtrim::ngspice::prepare $folder [deck $corner $sizing [file normalize $netlist] $vs_v]
    pigtrim::ngspice::run_all [list $folder] 1
    set text [pigtrim::spec::read_text [file join $folder run.log]]
    return [dict create leak_pa [figure $text leak_pa] rb_mohm [figure $text rb_mohm]]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Returns a list of faults, empty when the bench figure agrees with the hand
# figure in sign and within the tolerance, and both lie inside the bound.
proc gate_offset::judge {bench_mv hand_mv} {
    variable bound_mv
    variable tolerance
    set faults {}
    foreach {what value} [list bench $bench_mv hand $hand_mv] {
        if {abs($value) >= $bound_mv} {
            lappend faults [format "%s gate offset %.4g mV is not below the %g mV bound" $what $value $bound_mv]
        }
    }
    if {$hand_mv == 0.0 || $bench_mv * $hand_mv <= 0.0} {
        lappend faults [format "gate offset mismatch: bench %.4g mV and hand %.4g mV differ in sign" $bench_mv $hand_mv]
    } else {
        set ratio [expr {$bench_mv / $hand_mv}]
        if {$ratio < 1.0 - $tolerance || $ratio > 1.0 / (1.0 - $tolerance)} {
            lappend faults [format "gate offset mismatch: bench %.4g mV is %.3g times the hand %.4g mV" $bench_mv $ratio $hand_mv]
        }
    }
    return $faults
}

proc gate_offset::hand_mv {leak_pa rb_mohm} {
    return [expr {$leak_pa * 1e-12 * $rb_mohm * 1e6 * 1e3}]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc gate_offset::main {arguments} {
    set options [dict create -corner sf_m20 -spec build/spec.json \
        -sizing build/sizing.json -netlist build/xschem/envdet_core.spice \
        -folder build/checks/gate_offset -bench {} -hand {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "gate offset: unknown option $key"
        }
        dict set options $key $value
    }
    if {[dict get $options -bench] eq {}} {
        error "gate offset: -bench names the core bench log of the corner"
    }

    set log [pigtrim::spec::read_text [dict get $options -bench]]
    set bench_mv [figure $log gate_offset_mv]
    set vs_mv [figure $log vs_mv]

    # a hand file replaces the simulation in the tests
    if {[dict get $options -hand] ne {}} {
        set text [pigtrim::spec::read_text [dict get $options -hand]]
        set hand [dict create leak_pa [figure $text leak_pa] rb_mohm [figure $text rb_mohm]]
    } else {
        set spec [pigtrim::spec::load [dict get $options -spec]]
        set corner [pigtrim::spec::corner $spec [dict get $options -corner]]
        set sizing [pigtrim::spec::read_json [dict get $options -sizing]]
        set hand [simulate $corner $sizing [dict get $options -netlist] \
            [expr {$vs_mv * 1e-3}] [dict get $options -folder]]
    }
    set hand_mv [hand_mv [dict get $hand leak_pa] [dict get $hand rb_mohm]]

    puts [format "%-22s %s" corner [dict get $options -corner]]
    puts [format "%-22s %.4g" "V_S (mV)" $vs_mv]
    puts [format "%-22s %.4g" "gate current (pA)" [dict get $hand leak_pa]]
    puts [format "%-22s %.4g" "R_B (Mohm)" [dict get $hand rb_mohm]]
    puts [format "%-22s %.4g" "hand offset (mV)" $hand_mv]
    puts [format "%-22s %.4g" "bench offset (mV)" $bench_mv]
    set faults [judge $bench_mv $hand_mv]
    foreach fault $faults {
        puts $fault
    }
    if {[llength $faults]} {
        return 1
    }
    puts "gate offset agrees"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gate_offset::main $::argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
