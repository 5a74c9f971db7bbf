# ----------------------------------------------------------------------------
# misses.tcl : listed misses that run but do not fail
# ----------------------------------------------------------------------------

# A listed miss is a case with its true expectation that the product does not
# yet meet. It is run every time and reported, and fails nothing, so that it
# is seen the day it starts to pass.
proc listed_miss {name description body expected} {
    set result [uplevel 1 [list catch $body value]]
    set value [uplevel 1 {set value}]
    if {$result == 0 && $value eq $expected} {
        puts "listed miss now met: $name ($description)"
    } else {
        puts "listed miss: $name ($description), got '$value', wanted '$expected'"
    }
}
