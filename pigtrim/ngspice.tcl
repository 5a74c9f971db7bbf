# ----------------------------------------------------------------------------
# ngspice.tcl : runs ngspice decks in parallel, one folder each
# ----------------------------------------------------------------------------

namespace eval pigtrim::ngspice {
    variable running 0
    variable failures {}
}

proc pigtrim::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# The kit's .spiceinit, which every run needs. The kit's .spiceinit finds
# its models through PDK, so a caller's PDK is kept, and one that names
# another kit is refused rather than overridden.
proc pigtrim::ngspice::kit_setup {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "pigtrim: PDK_ROOT is not set. Set it to the folder that holds ihp-sg13g2, as the Makefile does (/opt/pdk)."
    }
    if {[info exists ::env(PDK)] && $::env(PDK) ni {{} ihp-sg13g2}} {
        error "pigtrim: PDK is '$::env(PDK)', but the runs need ihp-sg13g2. Set PDK=ihp-sg13g2, as the Makefile does."
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} {
        error "pigtrim: no ngspice set-up of the kit at $kit"
    }
    return $kit
}

# Each folder holds deck.sp. ngspice reads .spiceinit from its working
# folder, so every run starts in its own folder with a copy of the kit's.
proc pigtrim::ngspice::prepare {folder deck} {
    set kit [kit_setup]
    file mkdir $folder
    file copy -force $kit [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
}

proc pigtrim::ngspice::run_all {folders {workers 0}} {
    variable running
    variable failures
    set workers [pigtrim::spec::count $workers "the number of parallel ngspice runs" 0]
    if {$workers == 0} {
        set workers [cores]
    }
    kit_setup
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set failures {}
    set waiting $folders
    set running 0
    while {[llength $waiting] || $running} {
        while {$running < $workers && [llength $waiting]} {
            set waiting [lassign $waiting folder]
            start $folder
        }
        vwait pigtrim::ngspice::running
    }
    if {[llength $failures]} {
        error "pigtrim: ngspice failed in [llength $failures] run(s): [join $failures {; }]"
    }
}

proc pigtrim::ngspice::start {folder} {
    variable running
    set command [list sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder]
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list pigtrim::ngspice::finish $pipe $folder]
    incr running
}

proc pigtrim::ngspice::finish {pipe folder} {
    variable running
    variable failures
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set log [file join $folder run.log]
    if {[catch {close $pipe} message]} {
        lappend failures "$log: $message"
    } elseif {[errors $log] ne {}} {
        lappend failures "$log: [errors $log]"
    }
    incr running -1
}

# ngspice -b exits 0 after many errors, so its log is read as well
proc pigtrim::ngspice::errors {log} {
    if {![file readable $log]} {
        return "no log"
    }
    set text [pigtrim::spec::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|could not find|no such file|simulation\(s\) aborted|doAnalyses: } $line]} {
            return [string trim $line]
        }
    }
    return {}
}
