#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pigtrim.tcl : command line of Pigtrim
# ----------------------------------------------------------------------------

set pigtrim_home [file dirname [file normalize [info script]]]
foreach part {model spec ngspice well extract core carrier} {
    source [file join $pigtrim_home $part.tcl]
}

namespace eval pigtrim {
    variable defaults {
        extract {-spec build/spec.json -sizing build/sizing.json -grid sizing/grid.json
                 -out build/params -work build/extract -corners all -jobs cores
                 -well sizing/well.csv}
        tables  {-spec build/spec.json -sizing build/sizing.json -params build/params
                 -template doc/parameters.md.in -out doc/parameters.md}
        solve   {-spec build/spec.json -sizing build/sizing.json -params build/params
                 -corners all -offset_mv 0 -out build/solve -netlist none -vb none
                 -work build/carrier -jobs cores -well sizing/well.csv}
        paper   {-out build/solve}
    }
}

proc pigtrim::usage {} {
    variable defaults
    set lines [list "usage: pigtrim extract|tables|solve|paper ?-option value ...?" ""]
    dict for {command options} $defaults {
        set pairs [lmap {name value} $options {list $name $value}]
        lappend lines [format "  %-8s %s" $command [join [lrange $pairs 0 2] {  }]]
        for {set i 3} {$i < [llength $pairs]} {incr i 3} {
            lappend lines [format "  %-8s %s" {} [join [lrange $pairs $i [expr {$i + 2}]] {  }]]
        }
    }
    lappend lines "" \
        "-corners takes names separated by commas. -jobs N limits extract and solve to" \
        "N ngspice runs at once, and the default of cores runs one on every core. With" \
        "-netlist (the schematic of envdet_core) and -vb (a table of V_B at each corner)," \
        "solve also gives the carrier-frequency k. -well names the table of the n-well" \
        "voltage at each corner, or vdet for every well at vdet."
    return [join $lines \n]
}

proc pigtrim::options {command arguments} {
    variable defaults
    return [pigtrim::spec::options "pigtrim $command" $arguments [dict get $defaults $command]]
}

# The corners named by -corners, or none for all of them
proc pigtrim::chosen_corners {value} {
    if {$value eq "all"} {
        return {}
    }
    set names [split $value ,]
    if {![llength $names] || {} in $names} {
        error "pigtrim: -corners is '$value', not a list of corner names separated by commas"
    }
    foreach name [lsort -unique $names] {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "pigtrim: -corners names $name more than once"
        }
    }
    return $names
}

# Options that name a file or a folder must not be empty
proc pigtrim::check_paths {command value names} {
    foreach name $names {
        if {[string trim [dict get $value $name]] eq {}} {
            error "$command: $name is empty, not a path"
        }
    }
}

proc pigtrim::output_folder {command option path} {
    if {[catch {file mkdir $path} message]} {
        error "$command: cannot make the folder $path of $option ($message)"
    }
    return $path
}

# ----------------------------------------------------------------------------
# Subcommands
# ----------------------------------------------------------------------------

proc pigtrim::extract_command {arguments} {
    set value [options extract $arguments]
    check_paths "pigtrim extract" $value {-spec -sizing -grid -out -work -well}
    set jobs [dict get $value -jobs]
    if {$jobs eq "cores"} {
        set jobs [pigtrim::ngspice::cores]
    } else {
        set jobs [pigtrim::spec::count $jobs "-jobs of pigtrim extract"]
    }
    set corners [chosen_corners [dict get $value -corners]]
    pigtrim::extract::run [dict get $value -spec] [dict get $value -sizing] [dict get $value -grid] \
        [dict get $value -out] [dict get $value -work] $corners $jobs [dict get $value -well]
}

# The tables of all corners at one channel length, put into a template
proc pigtrim::tables_command {arguments} {
    set value [options tables $arguments]
    check_paths "pigtrim tables" $value {-spec -sizing -params -template -out}
    set spec [pigtrim::spec::load [dict get $value -spec]]
    set sizing [pigtrim::spec::sizing [dict get $value -sizing]]
    if {[dict get $sizing unit nmos_l] != [dict get $sizing unit pmos_l]} {
        error "pigtrim tables: the NMOS and PMOS channel lengths differ in [dict get $value -sizing]"
    }
    set text [pigtrim::extract::markdown $spec [dict get $value -params] [dict get $sizing unit]]
    set template [pigtrim::spec::read_text [dict get $value -template]]
    if {[string first @TABLES@ $template] < 0} {
        error "pigtrim tables: [dict get $value -template] has no @TABLES@ line"
    }
    pigtrim::extract::write_lines [dict get $value -out] \
        [list [string trimright [string map [list @TABLES@ $text] $template]]]
}

# The equation core on each corner's table at the detector's channel lengths.
# Every corner is solved before the first file is written, so that a bad
# input leaves no curve behind.
proc pigtrim::solve_command {arguments} {
    set value [options solve $arguments]
    check_paths "pigtrim solve" $value {-spec -sizing -params -out -netlist -vb -work -well}
    set offset [pigtrim::spec::number [dict get $value -offset_mv] "-offset_mv of pigtrim solve"]
    set spec [pigtrim::spec::load [dict get $value -spec]]
    set sizing [pigtrim::spec::sizing [dict get $value -sizing]]
    set names [chosen_corners [dict get $value -corners]]
    if {![llength $names]} {
        set names [pigtrim::spec::corner_names $spec]
    }
    set carrier [expr {[dict get $value -netlist] ne "none" || [dict get $value -vb] ne "none"}]
    if {$carrier && ([dict get $value -netlist] eq "none" || [dict get $value -vb] eq "none")} {
        error "pigtrim solve: the carrier-frequency k needs both -netlist and -vb"
    }
    set jobs [dict get $value -jobs]
    if {$jobs eq "cores"} {
        set jobs [pigtrim::ngspice::cores]
    } else {
        set jobs [pigtrim::spec::count $jobs "-jobs of pigtrim solve"]
    }

    set solved {}
    foreach name $names {
        set corner [pigtrim::spec::corner $spec $name]
        lassign [pigtrim::core::devices [dict get $value -params] $name $sizing] nmos pmos
        set vdd [dict get $corner params vdet]
        set temp [dict get $corner temp]
        set vt [pigtrim::model::thermal_voltage $temp]
        set paper [pigtrim::core::solve $nmos $pmos $vdd $vt [expr {1e-3 * $offset}]]
        set shift [pigtrim::core::solve $nmos $pmos $vdd $vt [expr {1e-3 * $offset}] 1e-4 shift]
        lappend solved [list $name $nmos $pmos $vdd $temp $paper $shift]
    }

    # carrier-frequency k, from small-signal runs of the schematic
    set carriers {}
    if {$carrier} {
        set wells [pigtrim::well::table [dict get $value -well] $spec]
        set carriers [pigtrim::carrier::run $spec $sizing $solved [dict get $value -netlist] \
            [dict get $value -vb] [expr {1e-3 * $offset}] [dict get $value -work] $jobs $wells]
    }

    set out [output_folder "pigtrim solve" -out [dict get $value -out]]
    foreach entry $solved {
        lassign $entry name nmos pmos vdd temp paper shift
        pigtrim::core::write_curve [file join $out $name.csv] $paper
        pigtrim::core::write_summary [file join $out $name.json] $name \
            [dict remove $nmos shift] [dict remove $pmos shift] $vdd $temp $paper
        pigtrim::core::write_curve [file join $out $name.shift.csv] $shift
        pigtrim::core::write_summary [file join $out $name.shift.json] $name $nmos $pmos $vdd $temp $shift
    }
    if {$carrier} {
        pigtrim::carrier::write [file join $out carrier.csv] $carriers
    }
    foreach entry $solved {
        lassign $entry name nmos pmos vdd temp paper shift
        puts [pigtrim::core::summary_line "$name paper" $paper]
        puts [pigtrim::core::summary_line "$name shift" $shift]
        if {[dict exists $carriers $name]} {
            puts [pigtrim::carrier::summary_line "$name carrier" [dict get $carriers $name]]
        }
    }
}

# Table I of the paper, solved as its Section IV did: one n, the mean of the
# two devices, at 0.5 V. The paper gives no temperature, so 25 C is taken.
proc pigtrim::paper_command {arguments} {
    global pigtrim_home
    set value [options paper $arguments]
    check_paths "pigtrim paper" $value -out
    set rows [pigtrim::extract::read_paper [file join $pigtrim_home paper.csv]]
    set nmos [pigtrim::core::device $rows nmos 0.18]
    set pmos [pigtrim::core::device $rows pmos 0.18]
    set mean [expr {0.5 * ([dict get $nmos n] + [dict get $pmos n])}]
    dict set nmos n $mean
    dict set pmos n $mean
    set vdd 0.5
    set temp 25.0
    set result [pigtrim::core::solve $nmos $pmos $vdd [pigtrim::model::thermal_voltage $temp]]

    set figures [file join $pigtrim_home paper_figures.csv]
    foreach row [pigtrim::extract::read_paper $figures] {
        set quoted([dict get $row figure]) [dict get $row value]
    }
    set own(vs) [expr {1e3 * [dict get $result vs]}]
    set own(avmin) [lindex [dict get $result avmin] 1]
    set own(avp_min) [lindex [dict get $result avp_min] 1]
    set own(avp_max) [lindex [dict get $result avp_max] 1]
    set lines [list [format "Table I of the paper, n = %.4f for both devices, V_DD 0.5 V, 25 C" $mean]]
    lappend lines [format "%-22s %12s %12s %10s" figure Pigtrim published difference]
    foreach {key label} {vs {V_S (mV)} avmin {min A_V (V/V)} avp_min {min A'_V (1/V)} avp_max {max A'_V (1/V)}} {
        if {![info exists quoted($key)]} {
            error "pigtrim paper: $figures has no $key"
        }
        lappend lines [format "%-22s %12.2f %12.2f %9.1f%%" $label $own($key) $quoted($key) \
            [expr {100.0 * ($own($key) - $quoted($key)) / abs($quoted($key))}]]
    }

    set out [output_folder "pigtrim paper" -out [dict get $value -out]]
    pigtrim::core::write_curve [file join $out paper.csv] $result
    pigtrim::core::write_summary [file join $out paper.json] paper $nmos $pmos $vdd $temp $result
    puts [join $lines \n]
}

# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

proc pigtrim::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        extract {
            extract_command $arguments
        }
        tables {
            tables_command $arguments
        }
        solve {
            solve_command $arguments
        }
        paper {
            paper_command $arguments
        }
        default {
            error [usage]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pigtrim::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
