#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gate_offset.tcl : hand check of the R_B gate offset
# ----------------------------------------------------------------------------

foreach part {spec ngspice well} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] pigtrim $part.tcl]
}

namespace eval gate_offset {
    variable bound_mv  1.0
    variable tolerance 0.2

    # lines that ngspice prints when a run fails or stops early
    variable failures  {^\s*(error|fatal)\M|simulation\(s\) aborted|simulation aborted|interrupted due to error|timestep too small|doAnalyses: |could not find|no such file}
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# The lines of a log, refused when it is empty or holds a failure line,
# because figures printed before a failure are no measurements. The last
# element is empty when the log ends in a newline.
proc gate_offset::log_lines {path} {
    variable failures
    set text [pigtrim::spec::read_text $path]
    if {[string trim $text] eq {}} {
        error "pigtrim: $path is empty"
    }
    set lines [split $text \n]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase $failures $line]} {
            error "pigtrim: $path holds a failed run on line $number: [string trim $line]"
        }
    }
    return $lines
}

# ngspice prints every figure as a mantissa and an exponent of at least two
# digits (4.6944e-03), so anything shorter in its logs is refused. Logs that
# Tcl writes take the decimal form, any finite decimal number.
proc gate_offset::value {name text path {form ngspice}} {
    if {$form eq "ngspice" && ![regexp {^-?[0-9]\.[0-9]+e[+-][0-9]{2,3}$} $text]} {
        error "pigtrim: $name in $path is '$text', not a complete ngspice figure"
    }
    return [pigtrim::spec::number $text "$name in $path"]
}

# Figures printed as 'name = number', one line each. A log that does not end
# in a newline was cut short, so no figure is read from it.
proc gate_offset::figures {path names {form ngspice}} {
    if {$form ni {ngspice decimal}} {
        error "pigtrim: figures are read in the ngspice or the decimal form, not '$form'"
    }
    set lines [log_lines $path]
    set whole [expr {[lindex $lines end] eq {}}]
    set values {}
    foreach name $names {
        set found {}
        foreach line $lines {
            if {[regexp "^\\s*${name}\\s*=(.*)\$" $line -> value]} {
                lappend found [string trim $value]
            }
        }
        if {[llength $found] != 1} {
            error "pigtrim: expected one line '$name = number' in $path, found [llength $found]"
        }
        if {!$whole} {
            error "pigtrim: $name in $path is read from a log without a final newline, so the log was cut short"
        }
        dict set values $name [value $name [lindex $found 0] $path $form]
    }
    return $values
}

# Text in a unit count would make the unit loop of the deck endless, and
# text in a size would reach ngspice, so every field must be a JSON number.
proc gate_offset::read_sizing {path} {
    return [pigtrim::spec::json_sizes $path {{rb w} {rb l} {unit nmos_l} {unit pmos_l}} detector_units]
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# The NMOS gates (gate) and the PMOS gates (pgate) are held at V_S by
# sources of their own, as the two R_B of the cell hold them. With vb also
# at V_S the R_B channel carries nothing, so the source on gate takes exactly
# the gate current of every device on that node. Moving vb down by 1 mV then
# gives R_B. The PMOS wells sit at the well voltage, or on vdet without one.
proc gate_offset::deck {corner sizing netlist vs_v {well {}}} {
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
        "vholdp pgate 0 $vs_v" \
        "vb vb 0 $vs_v"]
    set well_node vdet
    if {$well ne {}} {
        set well_node vnw
        lappend lines [format "vnw vnw 0 %.6g" $well]
    }
    for {set unit 1} {$unit <= [dict get $sizing detector_units]} {incr unit} {
        lappend lines "xunit$unit gate pgate det vdet $well_node 0 envdet_unit"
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

proc gate_offset::simulate {corner sizing netlist vs_v folder {well {}}} {
    file delete -force $folder
    pigtrim::ngspice::prepare $folder [deck $corner $sizing [file normalize $netlist] $vs_v $well]
    pigtrim::ngspice::run_all [list $folder] 1
    return [figures [file join $folder run.log] {leak_pa rb_mohm}]
}

proc gate_offset::hand_mv {leak_pa rb_mohm} {
    return [expr {$leak_pa * 1e-12 * $rb_mohm * 1e6 * 1e3}]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Returns the faults found, none when both figures lie inside the bound and
# agree in sign and within the tolerance.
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
            lappend faults [format "gate offset mismatch: bench %.4g mV is %.4g times the hand %.4g mV" $bench_mv $ratio $hand_mv]
        }
    }
    return $faults
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc gate_offset::main {arguments} {
    set options [pigtrim::spec::options "gate offset" $arguments {
        -corner  sf_m20
        -spec    build/spec.json
        -sizing  build/sizing.json
        -netlist build/xschem/envdet_core.spice
        -folder  build/checks/gate_offset
        -well    sizing/well.csv
        -bench   {}
        -hand    {}
    }]
    if {[dict get $options -bench] eq {}} {
        error "gate offset: -bench names the core bench log of the corner"
    }

    # specification and corner, read even when a hand file stands in
    set spec_path [dict get $options -spec]
    set spec [pigtrim::spec::load $spec_path]
    set name [dict get $options -corner]
    if {$name ni [pigtrim::spec::corner_names $spec]} {
        error "gate offset: corner $name is not in $spec_path"
    }
    set corner [pigtrim::spec::corner $spec $name]

    set bench_path [dict get $options -bench]
    if {![file isfile $bench_path]} {
        error "gate offset: cannot read the core bench log of corner $name, $bench_path"
    }
    set bench [figures $bench_path {gate_offset_mv vs_mv}]
    set bench_mv [dict get $bench gate_offset_mv]
    set vs_mv [dict get $bench vs_mv]

    # a hand file replaces the simulation in the tests
    if {[dict get $options -hand] ne {}} {
        set hand [figures [dict get $options -hand] {leak_pa rb_mohm}]
    } else {
        set sizing [read_sizing [dict get $options -sizing]]
        set well [pigtrim::well::voltage [pigtrim::well::table [dict get $options -well] $spec] $name]
        set hand [simulate $corner $sizing [dict get $options -netlist] \
            [expr {$vs_mv * 1e-3}] [dict get $options -folder] $well]
    }
    set hand_mv [hand_mv [dict get $hand leak_pa] [dict get $hand rb_mohm]]

    puts [format "%-22s %s"   corner              $name]
    puts [format "%-22s %.4g" "V_S (mV)"          $vs_mv]
    puts [format "%-22s %.4g" "gate current (pA)" [dict get $hand leak_pa]]
    puts [format "%-22s %.4g" "R_B (Mohm)"        [dict get $hand rb_mohm]]
    puts [format "%-22s %.4g" "hand offset (mV)"  $hand_mv]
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
