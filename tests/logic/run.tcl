# Self-test logic tests in Icarus

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set build [file join $root build tests]
file mkdir $build

set passed 0
set failed 0

# Compile and run one testbench, and add up its closing count line
# A testbench that does not build, run or close counts as one failure.
proc run_testbench {top sources} {
    global root build passed failed
    set image [file join $build $top.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    puts "compiling [join $sources {, }]"
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} message]} {
        puts "iverilog failed: $message"
        incr failed
        return
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        puts "vvp failed on $top"
        incr failed
        return
    }
    puts $output
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> good bad]} {
        incr passed $good
        incr failed $bad
    } else {
        puts "$top printed no closing count line"
        incr failed
    }
}

# Smoke test on an exact density source
run_testbench selftest_tb {rtl/selftest.sv tests/logic/selftest_tb.sv}

# Product self-tests against the modulator model
run_testbench model_tb {rtl/selftest.sv model/shelteredsigma.sv tests/logic/model_tb.sv}

# Clearing with test_en low
run_testbench reset_tb {rtl/selftest.sv tests/logic/selftest_tb.sv tests/logic/reset_tb.sv}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
