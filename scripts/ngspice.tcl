# ngspice runs that report their progress

namespace eval ngspice {}

# Run a deck and print each mark's label once the transient has passed its time
# ngspice reports the transient's time ("Reference value") only outside batch mode, so the deck
# runs interactively with no input, and its control block must end in quit. marks is a list of
# time and label pairs in rising time.
proc ngspice::run {deck log marks} {
    if {![file readable $deck]} {
        error "ngspice: cannot read deck '$deck'"
    }
    set previous -1.0
    foreach {time label} $marks {
        if {![string is double -strict $time] || $time < $previous} {
            error "ngspice: mark '$time' ($label) is not a time after the one before"
        }
        set previous $time
    }
    set output [open $log w]
    set pipe [open [list | ngspice $deck < /dev/null 2>@1] r]
    fconfigure $pipe -translation binary
    set recent ""
    while {![eof $pipe]} {
        set chunk [read $pipe 4096]
        puts -nonewline $output [string map [list \r \n] $chunk]

        # Take the last time reported, keeping a part line for the next chunk
        append recent $chunk
        set reached ""
        foreach {- value} [regexp -all -inline {Reference value :\s+([-+0-9.eE]+)\s} $recent] {
            set reached $value
        }
        set recent [string range $recent end-99 end]
        if {$reached eq "" || ![string is double -strict $reached]} continue
        while {[llength $marks] > 0 && $reached >= [lindex $marks 0]} {
            puts [lindex $marks 1]
            flush stdout
            set marks [lrange $marks 2 end]
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        error "ngspice: $deck failed: $message (see $log)"
    }
}
