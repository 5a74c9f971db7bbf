# ----------------------------------------------------------------------------
# carrier.tcl : carrier-frequency k of the detector
# ----------------------------------------------------------------------------

namespace eval pigtrim::carrier {
    variable carrier_hz  100e6
    variable tone_hz     1e6
    variable load_f      20e-15
    variable follower_a  20e-9
    variable source_w    0.3
    variable source_l    4.0
}

# ----------------------------------------------------------------------------
# Small-signal run
# ----------------------------------------------------------------------------

# The detector node is not a port of envdet_core, so the subcircuit line of
# the schematic netlist gets det as one more port, and a current is injected
# there. A netlist without exactly one such line is refused.
proc pigtrim::carrier::netlist_with_det {text path} {
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+envdet_core(\s|$)} $line]} {
            incr found
            if {[lsearch -exact [lrange $line 2 end] det] >= 0} {
                error "pigtrim: envdet_core in $path already has a port det"
            }
            set line "$line det"
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "pigtrim: $path holds $found subcircuit lines of envdet_core, not one"
    }
    return [join $lines \n]
}

# One operating point at V_B with the well at its voltage, then two AC
# points: a current into det at the tone for its impedance and the
# follower's gain, and the carrier on rfin for the coupling ratio of C_C.
proc pigtrim::carrier::deck {corner netlist vb well} {
    variable carrier_hz
    variable tone_hz
    variable load_f
    variable follower_a
    variable source_w
    variable source_l
    set capacitors typ
    if {[dict exists $corner cap]} {
        set capacitors [dict get $corner cap]
    }
    return [join [list \
        "* carrier-frequency figures of envdet_core at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerCAP.lib cap_$capacitors" \
        ".temp [dict get $corner temp]" \
        ".include $netlist" \
        "vdd  vdd  0 [dict get $corner vdd]" \
        "vdet vdet 0 [dict get $corner params vdet]" \
        [format "vnw  vnw  0 %.6g" $well] \
        "vb   vb   0 $vb" \
        "vrf  rfin 0 dc 0 ac 0" \
        "iinj 0 det dc 0 ac 1" \
        "xbias pbias pbias vdd vdd sg13_lv_pmos w=${source_w}u l=${source_l}u ng=1 m=1" \
        "ibias pbias 0 $follower_a" \
        "cload out 0 $load_f" \
        "xdut vdd vdet 0 rfin vb out pbias vnw det envdet_core" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let detector_a = -i(vdet)" \
        "print detector_a" \
        "ac lin 1 $tone_hz $tone_hz" \
        "let z_re = real(v(det))" \
        "let z_im = imag(v(det))" \
        "let follower = mag(v(out) / v(det))" \
        "print z_re z_im follower" \
        "alter iinj ac=0" \
        "alter vrf ac=1" \
        "ac lin 1 $carrier_hz $carrier_hz" \
        "let coupling = mag(v(xdut.gate))" \
        "print coupling" \
        ".endc" \
        ".end"] \n]
}

# The figures of the run log, each printed once by ngspice's print
proc pigtrim::carrier::figures {log} {
    set text [pigtrim::spec::read_text $log]
    set values {}
    foreach {name key} {detector_a supply z_re z_re z_im z_im follower follower coupling coupling} {
        set found [regexp -all -inline -line "^${name}\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "pigtrim: $log has [expr {[llength $found] / 2}] lines '$name = number', not one"
        }
        dict set values $key [pigtrim::spec::number [lindex $found 1] "$name in $log"]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# k at the tone from the second-order current of the NMOS, whose gates alone
# carry the carrier. For a carrier of amplitude a v_m, modulated fully, the
# tone's current is I_n (a v_m)^2 / (2 (n_n U_T)^2), and it reaches out
# through the node impedance and the follower. The node's conductance is the
# model's own, -I g'(V_OUT) per unit, and only its capacitance is taken from
# the small-signal run. k is negative, because the added current pulls det
# and out down as the envelope rises.
proc pigtrim::carrier::k {nmos pmos vdd vt vb offset units measured} {
    variable tone_hz
    set constants [pigtrim::core::shift_constants $nmos $pmos $vdd $vt]
    set vin [expr {$vb + $offset}]
    set vout [pigtrim::core::output $constants $vin [expr {$vdd / 2.0}]]
    lassign [pigtrim::core::shift_terms $constants $vout] g g1
    set shift_n [lindex [pigtrim::core::shift_at [dict get $nmos shift] $vout] 0]
    set unit_current [expr {[dict get $nmos io] * exp(($vin - [dict get $nmos vt0] + $shift_n) / ([dict get $nmos n] * $vt))
        * (1.0 - exp(-$vout / $vt))}]
    set current [expr {$units * $unit_current}]
    set conductance [expr {-$current * $g1}]

    set omega [expr {2.0 * acos(-1.0) * $tone_hz}]
    set z_re [dict get $measured z_re]
    set z_im [dict get $measured z_im]
    set capacitance [expr {-$z_im / ($z_re ** 2 + $z_im ** 2) / $omega}]
    set impedance [expr {1.0 / hypot($conductance, $omega * $capacitance)}]
    set scale [expr {[dict get $nmos n] * $vt}]
    set k [expr {-([dict get $measured coupling] ** 2) * $current * $impedance * [dict get $measured follower]
        / (2.0 * $scale ** 2)}]
    return [dict create k $k current $current conductance $conductance capacitance $capacitance \
        impedance $impedance vout $vout]
}

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------

# The rows of a V_B table by corner, with every column but corner read as a
# number. Comment lines ahead of the header name the run that made the
# table. Every corner must stand in the specification, once, and its V_B
# must lie between 0 V and its vdet, so that a bad row is refused before
# any run. The columns of required must be present.
proc pigtrim::carrier::read_vb_table {path spec {required {corner vb_mv}}} {
    set lines [split [string trim [pigtrim::spec::whole_text $path]] \n]
    set first 1
    while {[llength $lines] && [string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr first
    }
    if {![llength $lines]} {
        error "pigtrim: $path has no header"
    }
    set names [pigtrim::spec::corner_names $spec]
    set table {}
    set number $first
    foreach row [pigtrim::extract::rows_from_lines $lines $path [list corner vb_mv {*}$required] {} $first] {
        incr number
        set name [string trim [dict get $row corner]]
        if {$name ni $names} {
            error "pigtrim: line $number of $path names the corner '$name', which is not in the specification"
        }
        if {[dict exists $table $name]} {
            error "pigtrim: corner $name is repeated in $path"
        }
        set values {}
        dict for {column text} [dict remove $row corner] {
            dict set values $column [pigtrim::spec::number $text "$column of corner $name in $path"]
        }
        set vb [dict get $values vb_mv]
        set vdet [expr {1e3 * [dict get [pigtrim::spec::corner $spec $name] params vdet]}]
        if {$vb < 0.0 || $vb > $vdet} {
            error [format "pigtrim: V_B of corner %s in %s is %g mV, outside 0 mV to its vdet of %g mV" \
                $name $path $vb $vdet]
        }
        dict set table $name $values
    }
    return $table
}

# V_B of each corner in volts
proc pigtrim::carrier::read_vb {path spec} {
    return [dict map {name row} [read_vb_table $path $spec] {expr {1e-3 * [dict get $row vb_mv]}}]
}

# Every run is made before any figure is computed, so a failed run leaves
# nothing half done.
proc pigtrim::carrier::run {spec sizing solved netlist vb_path offset work jobs wells} {
    set vb_table [read_vb $vb_path $spec]
    if {![file readable $netlist]} {
        error "pigtrim: cannot read $netlist"
    }
    set text [netlist_with_det [pigtrim::spec::read_text $netlist] $netlist]
    file mkdir $work
    set copy [file normalize [file join $work envdet_core_det.spice]]
    pigtrim::extract::write_lines $copy [list $text]

    set units [pigtrim::spec::count [dict get $sizing detector_units] "detector_units of the sizing"]
    set folders {}
    foreach entry $solved {
        set name [lindex $entry 0]
        if {![dict exists $vb_table $name]} {
            error "pigtrim: $vb_path has no V_B at $name"
        }
        set folder [file join $work $name]
        file delete -force $folder
        pigtrim::ngspice::prepare $folder [deck [pigtrim::spec::corner $spec $name] $copy [dict get $vb_table $name] \
            [pigtrim::well::voltage $wells $name]]
        lappend folders $folder
    }
    pigtrim::ngspice::run_all $folders $jobs

    set results {}
    foreach entry $solved folder $folders {
        lassign $entry name nmos pmos vdd temp
        set measured [figures [file join $folder run.log]]
        set vb [dict get $vb_table $name]
        set model [k $nmos $pmos $vdd [pigtrim::model::thermal_voltage $temp] $vb $offset $units $measured]
        dict set results $name [dict merge $measured $model [dict create vb $vb]]
    }
    return $results
}

proc pigtrim::carrier::write {path results} {
    set lines [list "corner,vb_mv,current_na,supply_na,conductance_ns,capacitance_ff,coupling,follower_gain,k"]
    dict for {name result} $results {
        dict with result {
            lappend lines [join [list $name [format %.3f [expr {1e3 * $vb}]] [format %.5g [expr {1e9 * $current}]] \
                [format %.5g [expr {1e9 * $supply}]] \
                [format %.5g [expr {1e9 * $conductance}]] [format %.5g [expr {1e15 * $capacitance}]] \
                [format %.5g $coupling] [format %.5g $follower] [format %.5g $k]] ,]
        }
    }
    pigtrim::extract::write_lines $path $lines
}

proc pigtrim::carrier::summary_line {name result} {
    dict with result {
        return [format "%-14s V_B %7.2f mV  I %7.3g nA  G %7.3g nS  C %6.3g fF  a %5.3f  g_f %5.3f  k %7.1f 1/V" \
            $name [expr {1e3 * $vb}] [expr {1e9 * $current}] [expr {1e9 * $conductance}] \
            [expr {1e15 * $capacitance}] $coupling $follower $k]
    }
}
