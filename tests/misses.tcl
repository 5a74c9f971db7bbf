# ----------------------------------------------------------------------------
# misses.tcl : listed misses that run but do not fail
# ----------------------------------------------------------------------------

# A listed miss is a case with its true expectation that the product does not
# yet meet. It runs every time and fails nothing, so that it is seen the day
# it starts to pass. all.tcl collects the outcomes through the file named by
# PIGTRIM_MISSES, because tcltest runs each test file in its own process.
proc listed_miss {name description body expected} {
    set code [uplevel 1 [list catch $body listed_miss_value]]
    set value [uplevel 1 {set listed_miss_value}]
    if {$code != 0} {
        set outcome broken
        puts "listed miss broken: $name ($description), the case itself failed: $value"
    } elseif {$value eq $expected} {
        set outcome met
        puts "listed miss now met: $name ($description)"
    } else {
        set outcome missed
        puts "listed miss: $name ($description), got '$value', wanted '$expected'"
    }
    if {[info exists ::env(PIGTRIM_MISSES)]} {
        set channel [open $::env(PIGTRIM_MISSES) a]
        puts $channel [list $name $outcome]
        close $channel
    }
}

# Every outcome must be an ordinary miss that stands in the pending list as
# pigtrim:miss:NAME. Returns the faults, empty when all is in order.
proc listed_miss_faults {record pending} {
    set rows {}
    foreach line [split $pending \n] {
        if {[regexp {^pigtrim:miss:(\S+)} $line -> name]} {
            lappend rows $name
        }
    }
    set faults {}
    foreach line [split [string trim $record] \n] {
        if {[llength $line] != 2} {
            lappend faults "unparsed miss record '$line'"
            continue
        }
        lassign $line name outcome
        switch -- $outcome {
            missed {
                if {$name ni $rows} {
                    lappend faults "listed miss $name has no pigtrim:miss:$name row in signoff/pending"
                }
            }
            met {
                lappend faults "listed miss $name is now met: make it a test and remove its pending row"
            }
            default {
                lappend faults "listed miss $name is $outcome"
            }
        }
    }
    return $faults
}
