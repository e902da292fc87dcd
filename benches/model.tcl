# Model bench

set root [pwd]
source [file join $root scripts blocks.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts spectrum.tcl]

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
set handle [open $env(SIGNOFF_HEADER) r]
set mismatch [regexp -line {^\.param MC_MM_SWITCH=1} [read $handle]]
close $handle

# Records, fixed before any result is seen
# SNDR takes the three odd bins nearest 5 kHz and nearest 1 kHz, where the second to eighth
# harmonics fall in band, each from rest and from half a reference on each integrator with
# opposite signs. The supply tone sits at 5 kHz beside a -6 dBFS input at bin 131.
set tone_sets [list 5k [model::tone_bins 5000 3] 1k [model::tone_bins 1000 3]]
set starts {{0.0 0.0} {0.5 -0.5}}
set supply_bin 160
set spur_signal_bin 131
set amplitude 0.5
set supply_peak 0.02

proc fail {message} {
    puts stderr $message
    exit 1
}

# Run the block runs
# A mismatch sample serves the supply-spur row alone, so it runs the small-signal runs only and
# takes settling and the comparator as ideal.
if {[catch {
    set figures [blocks::parameters $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_TEMP) [expr {!$mismatch}]]
} message]} {
    fail $message
}
dict for {key value} $figures {
    puts [format "%s = %.6g" $key $value]
}
set parameters [model::parameters $figures $env(SIGNOFF_VDD)]

# Measure one record: returns the spectrum's dict
proc measure {name plan signal_bin seed start} {
    global dir parameters
    set record [dict merge $parameters [dict create SEED $seed START1 [lindex $start 0] START2 [lindex $start 1]]]
    set file [model::record $dir $name $record $plan]
    set result [spectrum::measure [spectrum::read_samples $file] $signal_bin $model::band_bins]
    puts [format "model: %s reads %.2f dB SNDR, largest spur %.2f dBFS at bin %d" $name \
        [dict get $result sndr_db] [dict get $result spur_dbfs] [dict get $result spur_bin]]
    return $result
}

# Seed the noise from the mismatch sample, so that every sample draws its own
set sample [expr {[string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 0}]
set base_seed [expr {1000 * $sample}]
set vdd $env(SIGNOFF_VDD)
if {[catch {
    # SNDR, the worst record of each set and of both
    if {!$mismatch} {
        set index 0
        set every {}
        foreach {set bins} $tone_sets {
            set readings {}
            set spurs {}
            foreach bin $bins {
                foreach start $starts {
                    incr index
                    set plan [list cycles=$model::cycles signal_bin=$bin amplitude=$amplitude vdd=$vdd]
                    set name sndr_${bin}_$index
                    set result [measure $name $plan $bin [expr {$base_seed + $index}] $start]
                    lappend readings $name [dict get $result sndr_db]
                    lappend spurs $name [expr {-[dict get $result spur_dbfs]}]
                }
            }
            lassign [model::worst $readings] lowest which
            lassign [model::worst $spurs] highest spur_which
            puts "model: the $set set reads worst in $which, its largest spur in $spur_which"
            puts [format "sndr_%s_db = %.3f" $set $lowest]
            puts [format "sndr_spur_%s_dbfs = %.3f" $set [expr {-$highest}]]
            lappend every $set $lowest
        }
        puts [format "sndr_db = %.3f" [lindex [model::worst $every] 0]]
    }

    # Supply tone
    set plan [list cycles=$model::cycles signal_bin=$spur_signal_bin amplitude=$amplitude vdd=$vdd \
        supply_bin=$supply_bin supply_peak=$supply_peak]
    set result [measure supply $plan $spur_signal_bin [expr {$base_seed + 99}] {0.0 0.0}]
    puts [format "spur_dbfs = %.3f" [dict get $result spur_dbfs]]
    puts [format "spur_bin = %d" [dict get $result spur_bin]]
} message]} {
    fail $message
}
