# Run times of each bench from a sign-off run folder

if {$argc < 1} {
    puts stderr "usage: tclsh scripts/bench_times.tcl build/signoff/NAME ..."
    exit 2
}

# Time each run folder from its first file to its last
set totals {}
set longest {}
set counts {}
foreach top $argv {
    set spec [file join $top spec]
    if {![file isdirectory $spec]} {
        puts stderr "bench_times: no spec folder in $top"
        exit 1
    }
    foreach bench_dir [lsort [glob -nocomplain -type d [file join $spec *]]] {
        set bench [file tail $bench_dir]
        foreach run_dir [glob -nocomplain -type d [file join $bench_dir *]] {
            set times {}
            # Skip links, whose times are their targets'
            foreach file [glob -nocomplain -type f [file join $run_dir *]] {
                if {[file type $file] eq "link"} continue
                file lstat $file info
                lappend times $info(mtime)
            }
            if {[llength $times] < 2} continue
            set seconds [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
            set key "[file tail $top] $bench"
            dict incr totals $key $seconds
            dict incr counts $key
            if {![dict exists $longest $key] || [dict get $longest $key] < $seconds} {
                dict set longest $key $seconds
            }
        }
    }
}
if {[dict size $totals] == 0} {
    puts stderr "bench_times: no run folders found"
    exit 1
}

# Print the table, longest total first
puts "| Configuration | Bench | Runs | Longest run (s) | All runs (s) |"
puts "|---|---|---|---|---|"
set sum 0
foreach key [lsort -stride 2 -index 1 -integer -decreasing $totals] {
    if {![dict exists $counts $key]} continue
    lassign $key config bench
    puts "| $config | $bench | [dict get $counts $key] | [dict get $longest $key] | [dict get $totals $key] |"
    incr sum [dict get $totals $key]
}
puts [format "all runs: %d s (%.1f minutes)" $sum [expr {$sum / 60.0}]]
