# Self-test logic tests in Icarus

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set build [file join $root build tests]
file mkdir $build

set passed 0
set failed 0

# Compile and run one testbench, and add up its closing count line
# A testbench that does not build, run or close counts as one failure.
proc run_testbench {top sources {arguments {}}} {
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
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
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

# Clearing with test_en low, and the whole digital part from power-up
run_testbench reset_tb {rtl/selftest.sv rtl/sinc3.sv rtl/digital.sv tests/logic/selftest_tb.sv tests/logic/reset_tb.sv}

# Decimator against its reference cases
set cases [file join $root tests cases]
run_testbench sinc3_tb {rtl/sinc3.sv tests/logic/sinc3_tb.sv} \
    [list +list=[file join $cases sinc3_cases.list] +cases=$cases]

# Fail every garbled or missing case, each as one miss
# Five cases are listed, so the run must close on exactly five failures and no pass.
set image [file join $build sinc3_tb.vvp]
set list [file join $cases sinc3_garbled.list]
if {[catch {exec vvp -n $image +list=$list +cases=$cases 2>@1} output]} {
    set output "vvp failed: $output"
}
puts [string map {"  FAIL  " "  expected miss  "} $output]
if {[regexp -line {^0 passed, 5 failed$} $output]} {
    puts "pass  decimator bench fails each garbled or missing case"
    incr passed
} else {
    puts "FAIL  decimator bench on garbled and missing cases: expected 0 passed, 5 failed"
    incr failed
}

# Refuse to close on a missing case list
if {[catch {exec vvp -n $image +list=[file join $cases no_such.list] +cases=$cases 2>@1} output]} {
    set output "vvp failed: $output"
}
if {![regexp -line {^\d+ passed, \d+ failed$} $output] && [string match "*cannot read the case list*" $output]} {
    puts "pass  decimator bench prints no count line without its case list"
    incr passed
} else {
    puts "FAIL  decimator bench without its case list: $output"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
