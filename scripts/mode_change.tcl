# Decimated output across a chop_en change

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts decimate.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/mode_change.tcl FOLDER"
    exit 2
}
set dir [lindex $argv 0]
file mkdir $dir

# Plan: -0.5 FS, a 2 mV first-OTA offset and no noise, chop_en low from cycle 4096 on
# The offset stands for a mismatch sample's; with no noise each sample shows only the loop and
# the filter, so the step the change makes can be counted sample by sample.
set offset 2e-3
set change 4096
set cycles 8192
set parameters [dict create SEED 1 OFFSET1_V $offset]
set plan [list cycles=$cycles dc=-0.5 vdd=1.8 chop=1 chop_change=$change]
if {[catch {set file [model::record $dir chop_change $parameters $plan]} message]} {
    puts stderr "mode_change: $message"
    exit 1
}
puts "mode_change: model converted $cycles cycles at -0.5 FS with chop_en falling at cycle $change"

# Mean of a list of samples
proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Print each band's samples around the change against the means of the 32 before and after it
foreach band_4k {0 1} {
    set ratio [expr {$band_4k ? 64 : 32}]
    set full [expr {double($ratio) ** 3}]
    if {[catch {set samples [decimate::run $file $band_4k "" $dir]} message]} {
        puts stderr "mode_change: $message"
        exit 1
    }
    set invalid [expr {$cycles / $ratio - [llength $samples]}]
    set first [expr {$change / $ratio - $invalid}]
    set levels [lmap sample $samples {expr {$sample / $full}}]
    set before [mean [lrange $levels [expr {$first - 32}] [expr {$first - 1}]]]
    set after [mean [lrange $levels end-31 end]]
    puts [format "mode_change: R = %d, mean %.6f FS before and %.6f FS after, a step of %.6f FS" \
        $ratio $before $after [expr {$after - $before}]]
    for {set index [expr {$first - 2}]} {$index < $first + 6} {incr index} {
        set value [lindex $levels $index]
        set share [expr {($value - $before) / ($after - $before)}]
        puts [format "mode_change: R = %d, sample %+d from the change, %.6f FS, %.2f of the step" \
            $ratio [expr {$index - $first}] $value $share]
    }
}
