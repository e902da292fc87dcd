# Decimation tool tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests decimate]
source [file join $root scripts decimate.tcl]
source [file join $root tests harness.tcl]
set failure_prefix "decimate:"

# Read a file of samples, '#' lines skipped
proc expected_samples {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set samples {}
    foreach line [split [read $handle] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend samples $line
        }
    }
    close $handle
    return $samples
}

puts "decimation tool"

# Known answers on the committed record at both ratios
foreach band {0 1} ratio {32 64} {
    set want [expected_samples sinc3_record_r$ratio.txt]
    if {[catch {decimate::run [file join $cases sinc3_record.txt] $band "" $work} got]} {
        result "record at R = $ratio" 0 $got
        continue
    }
    set differ 0
    foreach a $got b $want {
        if {$a ne $b} {incr differ}
    }
    result "record at R = $ratio" [expr {[llength $want] > 0 && $differ == 0}] \
        "[llength $got] samples against [llength $want], $differ differ"
}

# Full scale gives +R^3 and -R^3
foreach bit {1 0} sign {1 -1} {
    set path [file join $work full_scale_$bit.txt]
    file mkdir $work
    set handle [open $path w]
    puts $handle [join [lrepeat 700 $bit] \n]
    close $handle
    foreach band {0 1} ratio {32 64} {
        if {[catch {decimate::run $path $band "" $work} got]} {
            result "full scale $bit at R = $ratio" 0 $got
            continue
        }
        set full [expr {$sign * $ratio ** 3}]
        result "full scale $bit at R = $ratio" \
            [expr {[llength $got] == (703 / $ratio - 3) && [lsort -unique $got] eq $full}] $got
    }
}

# Output file holds the returned samples
set output [file join $work record_r32.txt]
file delete $output
if {[catch {decimate::run [file join $cases sinc3_record.txt] 0 $output $work} got]} {
    result "samples written to a file" 0 $got
} else {
    set handle [open $output r]
    set written [split [string trim [read $handle]] \n]
    close $handle
    result "samples written to a file" [expr {$written eq $got}] "[llength $written] lines"
}

# Missing and garbled inputs
fails_with "missing file" [list decimate::run [file join $cases no_such_file.txt] 0 "" $work] "cannot read"
fails_with "garbled file" [list decimate::run [file join $cases garbled.txt] 0 "" $work] "not a bit"
fails_with "too short" [list decimate::run [file join $cases short.txt] 0 "" $work] "too few"
fails_with "band out of range" [list decimate::run [file join $cases sinc3_record.txt] 2 "" $work] "is not 0"

# Command line exits non-zero on bad input
set status [catch {exec tclsh [file join $root scripts decimate.tcl] [file join $cases garbled.txt] 0 \
    [file join $work garbled_out.txt]} output]
result "command on a garbled file" [expr {$status != 0 && [string match "*not a bit*" $output]}] $output
set status [catch {exec tclsh [file join $root scripts decimate.tcl] [file join $cases sinc3_record.txt] 1 \
    [file join $work command_out.txt]} output]
result "command on a good file" [expr {$status == 0 && [string match "*125 samples written*" $output]}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
