# ----------------------------------------------------------------------------
# model.tcl : subthreshold device model and the switching voltage
# ----------------------------------------------------------------------------

namespace eval pigtrim::model {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
}

proc pigtrim::model::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# Drain current of equation 6 with the threshold of equation 8 at V_BS = 0.
# Magnitudes throughout, so the same form serves the PMOS.
proc pigtrim::model::current {table vgs vds vt} {
    dict with table {
        set threshold [expr {$vt0 - $lambda * $vds}]
        return [expr {$io * exp(($vgs - $threshold) / ($n * $vt)) * (1.0 - exp(-$vds / $vt))}]
    }
}

# V_S of an inverter is the input at which the output equals it, where the
# NMOS and PMOS currents of equation 6 balance. The difference of their
# logarithms falls monotonically from 0 to V_DD, so bisection is safe.
proc pigtrim::model::switching_voltage {nmos pmos vdd vt} {
    set low  [expr {1e-6}]
    set high [expr {$vdd - 1e-6}]
    if {[balance $nmos $pmos $vdd $vt $low] <= 0 || [balance $nmos $pmos $vdd $vt $high] >= 0} {
        error "pigtrim: no switching voltage between 0 V and $vdd V for these tables"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[balance $nmos $pmos $vdd $vt $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high - $low < 1e-9} {
            return [expr {0.5 * ($low + $high)}]
        }
    }
    error "pigtrim: switching voltage did not converge"
}

proc pigtrim::model::balance {nmos pmos vdd vt vin} {
    set pull_down [current $nmos $vin $vin $vt]
    set pull_up   [current $pmos [expr {$vdd - $vin}] [expr {$vdd - $vin}] $vt]
    return [expr {log($pull_up) - log($pull_down)}]
}
