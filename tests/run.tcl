# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts dcest.tcl]

source [file join $root tests harness.tcl]

# Decode a case file and compare with a known level
proc decodes_to {name file want tolerance} {
    global cases
    if {[catch {dcest::level [dcest::read_bits [file join $cases $file]]} got]} {
        result $name 0 $got
        return
    }
    result $name [expr {abs($got - $want) <= $tolerance}] "decoded $got, expected $want"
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

# merge of parallel fingers in the extracted netlist
puts "finger merge"
source [file join $root scripts merge_parallel.tcl]
set channel [open [file join $cases fingers.spice] r]
set merged [merge::lines [split [string trimright [read $channel] \n] \n]]
close $channel
set fets [lsearch -all -inline -regexp $merged {^X\d+ }]
result "three fingers become one device" [expr {[llength [lsearch -all -inline $fets "* g *"]] == 1}] $fets
set finger [lindex [lsearch -all -inline $fets "* g *"] 0]
# net top holds as of X0 and X2 and ad of X1, area (2 + 3 + 6) / 3 and perimeter (6 + 8 + 14) / 3;
# net vdd holds area (1 + 4 + 5) / 3 and perimeter (4 + 10 + 12) / 3
result "fingers counted" [string match "* mult=3 m=3" $finger] $finger
result "areas kept on their nets" [string match "X0 top g vdd vdd sky130_fd_pr__pfet_01v8 ad=3.66667 pd=9.33333 as=3.33333 ps=8.66667 w=15 l=1 mult=3 m=3" $finger] $finger
result "other gate kept apart" [expr {[llength [lsearch -all -inline $fets "* other *"]] == 1 && ![string match "*m=*" [lsearch -inline $fets "* other *"]]}] $fets
result "capacitors pass through" [expr {[lsearch $merged "X4 top out sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03"] >= 0 && [lsearch $merged "C0 top vdd 1.5f"] >= 0}] $merged
fails_with "finger merge on a garbled device" {merge::lines {"X0 a g b vdd sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 w=1 l=0.15"}} "no ps"
fails_with "finger merge on an unread word" {merge::lines {"X0 a g b vdd sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.15 junk"}} "cannot read"
set status [catch {exec tclsh [file join $root scripts merge_parallel.tcl] [file join $cases no_such_netlist.spice] [file join $root build merge_test.spice]} output]
result "finger merge on a missing file" [expr {$status != 0}] $output

# spectral measurement, the logic and the decimation tool, each in its own script
run_suite "spectral measurement" [file join $root tests spectrum.tcl]
run_suite "self-test logic and decimator" [file join $root tests logic run.tcl]
run_suite "decimation tool" [file join $root tests decimate.tcl]
run_suite "raw file reader" [file join $root tests rawfile.tcl]
run_suite "model parameters" [file join $root tests model.tcl]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
