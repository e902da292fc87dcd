# Overload check

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh overload_check.tcl RUN_FOLDER LIMIT_PCT CORNER ..."
    exit 2
}
lassign $argv folder limit
set corners [lrange $argv 2 end]
if {![string is double -strict $limit] || $limit <= 0.0} {
    puts stderr "overload: limit '$limit' is not a positive number"
    exit 2
}

# Read each corner's decoded level and error, then the swings and the model beside them
set failed 0
foreach corner $corners {
    set log [file join $folder spec dc_overload $corner command.log]
    if {![file readable $log]} {
        puts "overload $corner: no run log $log"
        set failed 1
        continue
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set figures $key $value
    }
    set missing {}
    foreach key {error_pct out1_overload_peak_v out2_overload_peak_v recovery_cycles model_agree_pct} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        puts "overload $corner: $log printed no [join $missing {, }]"
        set failed 1
        continue
    }
    set error_pct [dict get $figures error_pct]
    set verdict [expr {$error_pct <= $limit ? "met" : "missed"}]
    if {$verdict ne "met"} {set failed 1}
    puts [format "overload %s: error %.4f%% FS (at most %s), %s; swings %.3f V and %.3f V in the overload, back within the converting swing %d cycles after it; model within %.4f%% FS" \
        $corner $error_pct $limit $verdict [dict get $figures out1_overload_peak_v] [dict get $figures out2_overload_peak_v] \
        [expr {round([dict get $figures recovery_cycles])}] [dict get $figures model_agree_pct]]
}
exit $failed
