# ----------------------------------------------------------------------
# pool.tcl  Runs ngspice decks side by side, one thread each
# ----------------------------------------------------------------------
#
# pool::run takes folders that each hold a deck.sp and runs ngspice in
# each, at most a given count at a time, with its log in run.log. It
# returns, for each folder, the seconds that its run took and a message
# that is empty where ngspice ended well.

namespace eval pool {
    variable running 0
    variable results {}
}

# folder: a fresh run folder holding the deck and a one-thread
# .spiceinit
proc pool::folder {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
}

proc pool::run {folders jobs} {
    variable running 0
    variable results [dict create]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set queue $folders
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::pool::event
    }
    return $results
}

proc pool::start {folder} {
    variable running
    # sh stays as the parent, so the pipe ends when ngspice does
    set command [list sh -c "cd '$folder' && env OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1"]
    set channel [open "|$command" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::pool::finish $channel $folder [clock milliseconds]]
    incr running
}

proc pool::finish {channel folder started} {
    variable running
    variable results
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set message ""
    if {[catch {close $channel} failure]} {
        set message "ngspice failed: $failure"
    }
    dict set results $folder [list [expr {([clock milliseconds] - $started) / 1000.0}] $message]
    incr running -1
    set ::pool::event 1
}
