# Model bench

set root [pwd]
source [file join $root scripts blocks.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts decimate.tcl]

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
# opposite signs. The supply tone sits at 5 kHz beside a -6 dBFS input at bin 131. The 4 kHz
# band takes the 1 kHz set. Each record runs model::lead cycles ahead of its 65536, so that the
# decimator's invalid samples and its filter's start fall before the measured span.
set tone_sets [list 5k [model::tone_bins 5000 3] 1k [model::tone_bins 1000 3]]
set band_sets {8k {5k 1k} 4k {1k}}
set lead $model::lead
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

# Measure one record: returns the spectrum's dict of its last cycles, and its bits
proc measure {name plan signal_bin seed start} {
    global dir parameters lead
    set record [dict merge $parameters [dict create SEED $seed START1 [lindex $start 0] START2 [lindex $start 1]]]
    set file [model::record $dir $name $record [concat $plan [list lead=$lead]]]
    set bits [spectrum::read_samples $file]
    set result [spectrum::measure [lrange $bits $lead end] $signal_bin $model::band_bins]
    puts [format "model: %s reads %.2f dB SNDR, largest spur %.2f dBFS at bin %d" $name \
        [dict get $result sndr_db] [dict get $result spur_dbfs] [dict get $result spur_bin]]
    return [dict create result $result file $file bits $bits]
}

# SNDR of one record in one band, from its bits and from the decimator's samples
# The decimated span is the last of the record's valid samples, as many as its cycles give.
proc decimated {name file bits signal_bin band} {
    global lead dir
    set band_4k [expr {$band eq "4k"}]
    set ratio [expr {$band_4k ? 64 : 32}]
    set band_bins [expr {$band_4k ? $model::band_bins / 2 : $model::band_bins}]
    set count [expr {$model::cycles / $ratio}]
    set direct [dict get [spectrum::measure [lrange $bits $lead end] $signal_bin $band_bins] sndr_db]
    set samples [decimate::run $file $band_4k [file join $dir $name.$band.samples] $dir]
    if {[llength $samples] < $count} {
        error "model: record $name gave [llength $samples] valid samples at R = $ratio, $count needed"
    }
    set full [expr {double($ratio) ** 3}]
    set span [lmap sample [lrange $samples end-[expr {$count - 1}] end] {expr {$sample / $full}}]
    set filtered [dict get [spectrum::measure $span $signal_bin $band_bins] sndr_db]
    puts [format "model: %s in the %s band reads %.2f dB from its bits, %.2f dB decimated" $name $band $direct $filtered]
    return [list $direct $filtered]
}

# Seed the noise from the mismatch sample, so that every sample draws its own
set sample [expr {[string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 0}]
set base_seed [expr {1000 * $sample}]
set vdd $env(SIGNOFF_VDD)
if {[catch {
    # SNDR, the worst record of each set and of both, with the chopper toggling
    # The bits and the decimated samples of each record are measured in its band, and the
    # unchopped mode's records follow at tt alone.
    if {!$mismatch} {
        set modes [expr {$env(SIGNOFF_CORNER) eq "tt" ? {chopped unchopped} : {chopped}}]
        foreach mode $modes {
            set chop [expr {$mode eq "chopped"}]
            set suffix [expr {$chop ? "" : "_unchopped"}]
            set index 0
            set every {}
            set records {}
            foreach {set bins} $tone_sets {
                set readings {}
                set spurs {}
                foreach bin $bins {
                    foreach start $starts {
                        incr index
                        set plan [list cycles=$model::cycles signal_bin=$bin amplitude=$amplitude vdd=$vdd chop=$chop]
                        set name sndr${suffix}_${bin}_$index
                        set measured [measure $name $plan $bin [expr {$base_seed + $index}] $start]
                        set result [dict get $measured result]
                        lappend readings $name [dict get $result sndr_db]
                        lappend spurs $name [expr {-[dict get $result spur_dbfs]}]
                        dict set records $name [list $set $bin [dict get $measured file] [dict get $measured bits]]
                    }
                }
                lassign [model::worst $readings] lowest which
                lassign [model::worst $spurs] highest spur_which
                puts "model: the $set set reads worst in $which, its largest spur in $spur_which"
                puts [format "sndr%s_%s_db = %.3f" $suffix $set $lowest]
                puts [format "sndr%s_spur_%s_dbfs = %.3f" $suffix $set [expr {-$highest}]]
                lappend every $set $lowest
            }
            puts [format "sndr%s_db = %.3f" $suffix [lindex [model::worst $every] 0]]
            if {!$chop} continue

            # Decimated bands
            foreach {band sets} $band_sets {
                set direct_readings {}
                set filtered_readings {}
                set differences {}
                dict for {name entry} $records {
                    lassign $entry set bin file bits
                    if {$set ni $sets} continue
                    lassign [decimated $name $file $bits $bin $band] direct filtered
                    lappend direct_readings $name $direct
                    lappend filtered_readings $name $filtered
                    lappend differences $name [expr {-abs($filtered - $direct)}]
                }
                lassign [model::worst $filtered_readings] lowest which
                lassign [model::worst $differences] largest difference_which
                puts "model: the $band band reads worst decimated in $which, its largest difference in $difference_which"
                puts [format "sndr_%s_bits_db = %.3f" $band [lindex [model::worst $direct_readings] 0]]
                puts [format "sndr_%s_decimated_db = %.3f" $band $lowest]
                puts [format "decimation_%s_db = %.3f" $band [expr {-$largest}]]
            }
        }
    }

    # Supply tone
    set plan [list cycles=$model::cycles signal_bin=$spur_signal_bin amplitude=$amplitude vdd=$vdd \
        supply_bin=$supply_bin supply_peak=$supply_peak]
    set result [dict get [measure supply $plan $spur_signal_bin [expr {$base_seed + 99}] {0.0 0.0}] result]
    puts [format "spur_dbfs = %.3f" [dict get $result spur_dbfs]]
    puts [format "spur_bin = %d" [dict get $result spur_bin]]
} message]} {
    fail $message
}
