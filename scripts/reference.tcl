# Relaxed against tight simulator settings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts dcest.tcl]

set corners [expr {[llength $argv] > 0 ? $argv : {tt ss_cold}}]
set levels {-0.5 0.0 0.5}
set settle 32
set length 128
set parallel [expr {[info exists env(REFERENCE_PARALLEL)] ? $env(REFERENCE_PARALLEL) : 3}]
set settings {
    tight   {reltol=1e-5} 1n
    relaxed {reltol=1e-4 klu} 20n
}

# List one run for each corner, level and setting, the long tight runs first
set jobs {}
foreach {mode options step} $settings {
    foreach corner $corners {
        foreach level $levels {
            set name [string map {- minus . p} $level]
            lappend jobs [list $corner $level $mode $options $step \
                [file join build reference $corner $mode $name]]
        }
    }
}

# Start one run in the background
proc start {job} {
    lassign $job corner level mode options step out
    file delete -force $out
    file mkdir $out
    set env "DC_LEVELS=$level DC_OPTIONS='$options' DC_MAX_STEP=$step"
    if {[info exists ::env(REFERENCE_HOLD)]} {
        append env " DC_HOLD=$::env(REFERENCE_HOLD)"
    }
    set command "env $env signoff sim signoff/shelteredsigma.toml dc --corner $corner --samples 0 --out $out/run > $out/sim.log 2>&1; echo \$? > $out/rc"
    exec sh -c $command &
    puts "reference: started $corner $mode level $level"
}

# Count this worktree's simulations, so that other runs share the limit
proc busy {} {
    set count 0
    catch {set count [exec pgrep -fc "ngspice -b [pwd]/build"]}
    return [string trim $count]
}

# Run at most three simulations at a time; a run already started is only awaited
set waiting {}
foreach job $jobs {
    if {![file exists [lindex $job 5]/sim.log] || [info exists env(REFERENCE_FRESH)]} {
        lappend waiting $job
    }
}
if {[info exists env(REFERENCE_COMPARE_ONLY)]} {
    set waiting {}
}
while 1 {
    set unfinished 0
    foreach job $jobs {
        if {![file exists [lindex $job 5]/rc] && [lsearch -exact $waiting $job] < 0} {
            incr unfinished
        }
    }
    if {$unfinished == 0 && [llength $waiting] == 0} break
    if {[llength $waiting] > 0 && [busy] < $parallel} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        after 20000
        continue
    }
    after 10000
}

# Read one run's bits and analysis time
proc result {job} {
    set out [lindex $job 5]
    set handle [open $out/rc]
    set rc [string trim [read $handle]]
    close $handle
    set files [split [string trim [exec find $out/run -name dc_bits.txt]] \n]
    # signoff sim exits 1 while a row of the bench stays unmeasured, so judge the run by its bits and time
    set log ""
    if {[llength $files] == 1 && [file exists [file dirname [lindex $files 0]]/command.log]} {
        set handle [open [file dirname [lindex $files 0]]/command.log]
        set log [read $handle]
        close $handle
    }
    if {$rc eq "" || [llength $files] != 1 || [lindex $files 0] eq "" || ![regexp -line {^level_} $log]} {
        error "reference: run [lrange $job 0 2] failed (see $out/sim.log)"
    }
    set bits [dcest::read_bits [lindex $files 0]]

    # Take the analysis time the bench printed, or else the wall time from its deck to its bits
    set seconds ""
    if {![regexp {took ([0-9.]+) s of analysis} $log -> seconds]} {
        set folder [file dirname [lindex $files 0]]
        set seconds [expr {[file mtime [lindex $files 0]] - [file mtime [file join $folder dc.sp]]}]
    }
    set count [expr {$::settle + $::length}]
    return [list [lrange $bits end-[expr {$count - 1}] end] $seconds]
}

# Compare each level, one estimator step being one bit at the heaviest weight
set weights [dcest::weights $length]
set total 0
foreach weight $weights {incr total $weight}
set step [expr {2.0 * $length / 2 / $total}]
set failures 0
puts [format "%-8s %6s %10s %10s %9s %6s %9s %9s" corner level tight relaxed difference bits tight_s relaxed_s]
foreach corner $corners {
    foreach level $levels {
        set found {}
        foreach job $jobs {
            lassign $job job_corner job_level mode
            if {$job_corner eq $corner && $job_level eq $level} {
                if {[catch {result $job} value]} {
                    puts stderr $value
                    incr failures
                    continue
                }
                dict set found $mode $value
            }
        }
        if {[dict size $found] != 2} continue
        lassign [dict get $found tight] tight_bits tight_s
        lassign [dict get $found relaxed] relaxed_bits relaxed_s
        set tight_level [dcest::level $tight_bits $settle $length]
        set relaxed_level [dcest::level $relaxed_bits $settle $length]
        set differing 0
        foreach a $tight_bits b $relaxed_bits {
            if {$a != $b} {incr differing}
        }
        set difference [expr {abs($tight_level - $relaxed_level)}]
        if {$difference > $step} {incr failures}
        puts [format "%-8s %6s %10.5f %10.5f %9.5f %6d %9s %9s" $corner $level $tight_level $relaxed_level $difference $differing $tight_s $relaxed_s]
    }
}
puts [format "reference: one estimator step is %.5f" $step]
if {$failures > 0} {
    puts "reference: FAIL, $failures levels differ by more than one step or did not run"
    exit 1
}
puts "reference: relaxed settings within one step of the tight reference"
