# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts dcest.tcl]

set passed 0
set failed 0

# Record one result and report it
proc result {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Decode a case file and compare with a known level
proc decodes_to {name file want tolerance} {
    global cases
    if {[catch {dcest::level [dcest::read_bits [file join $cases $file]]} got]} {
        result $name 0 $got
        return
    }
    result $name [expr {abs($got - $want) <= $tolerance}] "decoded $got, expected $want"
}

# Expect a call to fail with a message that contains a pattern
proc fails_with {name script pattern} {
    if {[catch {uplevel #0 $script} message]} {
        result $name [string match *$pattern* $message] "failed with '$message'"
    } else {
        result $name 0 "returned '$message' where a failure was expected"
    }
}

puts "dc estimator"

# known levels of a second-order loop
decodes_to "plus half" sd2_plus_half.txt 0.5 0.002
decodes_to "minus half" sd2_minus_half.txt -0.5 0.002
decodes_to "zero" sd2_zero.txt 0.0 0.002

# settling cycles are skipped
decodes_to "settling skipped" ones_then_minus_half.txt -0.5 0.002

# triangular weights, peak and first decoded cycle
decodes_to "peak weight" single_peak_one.txt [expr {2.0 * 64 / 4160 - 1}] 1e-9
decodes_to "first decoded cycle" single_edge_one.txt [expr {2.0 * 1 / 4160 - 1}] 1e-9

# worst error, the larger one in either place
set first [dcest::worst_error {0.48 0.0 -0.5} {0.5 0.0 -0.5}]
result "worst first" [expr {abs([lindex $first 0] - 2.0) < 1e-9 && [lindex $first 1] == 0.5}] $first
set last [dcest::worst_error {0.5 0.0 -0.51} {0.5 0.0 -0.5}]
result "worst last" [expr {abs([lindex $last 0] - 1.0) < 1e-9 && [lindex $last 1] == -0.5}] $last
set both [dcest::worst_error {0.49 -0.03} {0.5 0.0}]
result "worst of unequal" [expr {abs([lindex $both 0] - 3.0) < 1e-9}] $both

# missing and garbled inputs
fails_with "missing file" [list dcest::read_bits [file join $cases no_such_file.txt]] "cannot read"
fails_with "garbled file" [list dcest::read_bits [file join $cases garbled.txt]] "not a bit"
fails_with "short stream" [list dcest::level [dcest::read_bits [file join $cases short.txt]]] "160 needed"
fails_with "garbled list" {dcest::level [concat 1 x [lrepeat 200 0]]} "not a bit"
fails_with "unmatched levels" {dcest::worst_error {0.5 0.0} {0.5}} "expected"
fails_with "no levels" {dcest::worst_error {} {}} "expected"

# command line exits non-zero on bad input
foreach {name file} {"command on missing file" no_such_file.txt "command on garbled file" garbled.txt} {
    set status [catch {exec tclsh [file join $root scripts dcest.tcl] [file join $cases $file]} output]
    result $name [expr {$status != 0 && [string match *dcest:* $output]}] $output
}
set status [catch {exec tclsh [file join $root scripts dcest.tcl] [file join $cases sd2_plus_half.txt]} output]
result "command on a good file" [expr {$status == 0 && [string match "*level = 0.49*" $output]}] $output

# logic smoke test in Icarus
set logic [file join $root tests logic run.tcl]
if {[file exists $logic]} {
    puts "self-test logic"
    set status [catch {exec tclsh $logic 2>@1} output]
    foreach line [split [string trimright $output] \n] {
        puts "  $line"
    }
    if {[regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> good bad]} {
        incr passed $good
        incr failed $bad
        if {$status != 0 && $bad == 0} {
            result "logic test exit status" 0 "exited $status"
        }
    } else {
        result "logic test" 0 "no closing count line"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
