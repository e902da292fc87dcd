# SNDR of the loop alone: the model with its own defaults (both OTA gains 100 dB, no noise, offset,
# settling error or supply tone), through the model bench's records and spectral measurement.
# It bounds what the SNDR row can read with this loop, order and oversampling ratio. An optional
# second argument adds white noise a cycle at the input (V rms), such as the sampling kT/C alone.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts spectrum.tcl]

if {$argc < 1 || $argc > 2} {
    puts stderr "usage: tclsh scripts/ideal_sndr.tcl FOLDER ?WHITE_NOISE_V?"
    exit 2
}
set dir [lindex $argv 0]
set white [expr {$argc == 2 ? [lindex $argv 1] : 0.0}]
if {![string is double -strict $white] || $white < 0.0} {
    puts stderr "ideal_sndr: the white noise '$white' is not a number of volts at least 0"
    exit 2
}
file mkdir $dir

# The model bench's records: the three odd bins nearest 5 kHz and nearest 1 kHz, -6 dBFS, from rest
# and from half a reference on each integrator with opposite signs
set readings {}
set index 0
foreach bin [concat [model::tone_bins 5000 3] [model::tone_bins 1000 3]] {
    foreach start {{0.0 0.0} {0.5 -0.5}} {
        incr index
        set name ideal_${bin}_$index
        set parameters [dict create SEED $index START1 [lindex $start 0] START2 [lindex $start 1] \
            NOISE_WHITE_V $white]
        set plan [list cycles=$model::cycles signal_bin=$bin amplitude=0.5 vdd=1.8 lead=$model::lead]
        if {[catch {
            set file [model::record $dir $name $parameters $plan]
            set bits [lrange [spectrum::read_samples $file] $model::lead end]
            set result [spectrum::measure $bits $bin $model::band_bins]
        } message]} {
            puts stderr "ideal_sndr: $message"
            exit 1
        }
        puts [format "ideal_sndr: %s, bin %d, start %s, reads %.2f dB" $name $bin $start [dict get $result sndr_db]]
        lappend readings $name [dict get $result sndr_db]
    }
}
lassign [model::worst $readings] lowest which
set highest [tcl::mathfunc::max {*}[dict values $readings]]
puts [format "ideal_sndr_db = %.3f (worst, %s); best %.3f; white noise %.4g V a cycle" $lowest $which $highest $white]
