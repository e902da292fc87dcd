# DC transfer of the model over the input range

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/sweep.tcl MODEL_RUN_FOLDER OUTPUT_FILE"
    exit 2
}
lassign $argv run output

# Read the block figures that the model bench printed at this corner
set log [file join $run command.log]
if {![file readable $log]} {
    puts stderr "sweep: cannot read $log"
    exit 1
}
set handle [open $log r]
set figures [dict create]
foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)$} [read $handle]] {
    dict set figures $key $value
}
close $handle
if {[catch {model::parameters $figures 1.8} parameters]} {
    puts stderr "sweep: $log lacks a block figure: $parameters"
    exit 1
}

# Convert each level for 256 settling and 8192 averaged cycles
set settle 256
set length 8192
set dir [file join [file dirname $output] sweep]
file mkdir $dir
set out [open $output w]
puts $out "# input_fs decoded_fs, model at the corner of $run, $settle settling and $length averaged cycles each"
for {set step -45} {$step <= 45} {incr step} {
    set level [expr {$step / 50.0}]
    set record [dict merge $parameters [dict create SEED [expr {$step + 100}] START1 0.0 START2 0.0]]
    set file [model::record $dir level $record [list cycles=[expr {$settle + $length}] dc=$level]]
    set handle [open $file r]
    set bits [split [string trim [read $handle]] \n]
    close $handle
    set ones 0
    foreach bit [lrange $bits $settle end] {
        incr ones $bit
    }
    set decoded [expr {2.0 * $ones / $length - 1.0}]
    puts $out [format "%.4f %.6f" $level $decoded]
    puts [format "sweep: %+.2f FS decodes to %+.5f" $level $decoded]
}
close $out
