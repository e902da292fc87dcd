# Raw file reader tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts rawfile.tcl]
source [file join $root tests harness.tcl]
set failure_prefix "rawfile:"

set scratch [file join $root build tests rawfile]
file mkdir $scratch

# Write the case's raw file from its committed deck, since raw files are simulator output
set steps [file join $scratch rawfile_steps.raw]
file delete $steps
if {[catch {exec ngspice -b -r $steps [file join $cases rawfile_steps.sp] 2>@1} message] || ![file exists $steps]} {
    puts "FAIL  ngspice writes the case's raw file: $message"
    puts "0 passed, 1 failed"
    exit 1
}

# Value of a column at the first point at or after a time
proc at {columns name time} {
    foreach t [dict get $columns time] value [dict get $columns $name] {
        if {$t >= $time} {
            return $value
        }
    }
    return ""
}

puts "raw file reader"

# header and last point
set header [rawfile::header $steps]
result "variables in order" [expr {[dict get $header names] eq {time v(in) v(out) i(vstep)}}] $header
result "last point at the stop time" [expr {abs([rawfile::last_time $steps] - 5e-6) < 1e-12}] [rawfile::last_time $steps]

# An RC of 1 us charged to 1 V from 1 us on: 1 - exp(-1) at 2 us and 1 - exp(-2) at 3 us,
# with the source delivering (1 - v(out)) / 1 kohm, which ngspice counts as negative
set columns [rawfile::columns $steps {time v(out) v(in) i(vstep)}]
set points [llength [dict get $columns time]]
result "every column as long as time" [expr {$points > 50 && [llength [dict get $columns v(out)]] == $points && [llength [dict get $columns i(vstep)]] == $points}] $points
result "input level after the first step" [expr {abs([at $columns v(in) 2e-6] - 1.0) < 1e-9}] [at $columns v(in) 2e-6]
set out2 [at $columns v(out) 2e-6]
result "output one time constant into the step" [expr {abs($out2 - (1.0 - exp(-1.0))) < 0.01}] $out2
set out3 [at $columns v(out) 3e-6]
result "output two time constants into the step" [expr {abs($out3 - (1.0 - exp(-2.0))) < 0.01}] $out3
set current [at $columns i(vstep) 2e-6]
result "source current and its sign" [expr {abs($current + (1.0 - $out2) / 1e3) < 1e-6}] $current
result "input falls to -0.5 V" [expr {abs([at $columns v(in) 4e-6] + 0.5) < 1e-9}] [at $columns v(in) 4e-6]

# missing, cut short, ASCII and unknown names
fails_with "missing file" [list rawfile::columns [file join $cases no_such.raw] {time}] "holds no data"
set handle [open $steps rb]
set data [read $handle]
close $handle
set cut [file join $scratch cut.raw]
set handle [open $cut wb]
puts -nonewline $handle [string range $data 0 end-5]
close $handle
fails_with "file ending inside a point" [list rawfile::columns $cut {time}] "ends inside a point"
set ascii [file join $scratch ascii.raw]
set handle [open $ascii w]
puts $handle "Title: ascii\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t1"
close $handle
fails_with "ASCII values" [list rawfile::columns $ascii {time}] "ASCII"
fails_with "unknown variable" [list rawfile::columns $steps {time v(nowhere)}] "no variable"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
