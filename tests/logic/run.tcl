# Self-test logic smoke test in Icarus

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set build [file join $root build tests]
file mkdir $build
set image [file join $build selftest_tb.vvp]

# Compile and run the testbench
puts "compiling rtl/selftest.sv with tests/logic/selftest_tb.sv"
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl selftest.sv] [file join $root tests logic selftest_tb.sv] 2>@1} message]} {
    puts "iverilog failed: $message"
    puts "0 passed, 1 failed"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    puts "vvp failed"
    puts "0 passed, 1 failed"
    exit 1
}
puts $output
