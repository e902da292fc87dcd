# Logic bench

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Check the simulator
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# Compile one testbench, with its messages in a log
proc compile {top name sources} {
    global root dir
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} {
            fail "no file $source"
        }
        lappend paths $path
    }
    set image [file join $dir $top.vvp]
    set log [file join $dir $top.compile.log]
    file delete $image
    puts "logic: compiling the $name"
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths >& $log}] || ![file exists $image]} {
        puts stderr [read_file $log]
        fail "iverilog failed on the $name, see $log"
    }
}

# Run one image and return what it printed
# The closing count line is required, so a run that stops early is never read as clean.
proc simulate {top name {arguments {}}} {
    global dir
    set image [file join $dir $top.vvp]
    set log [file join $dir $top.log]
    puts "logic: simulating the $name"
    if {[catch {exec vvp -n $image {*}$arguments >& $log}]} {
        puts stderr [read_file $log]
        fail "vvp failed on the $name, see $log"
    }
    set text [read_file $log]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> passed failed]} {
        fail "the $name printed no closing count line, see $log"
    }
    puts "logic: the $name passed $passed checks and failed $failed"
    return $text
}

# Read one figure that a testbench printed
proc figure {name text key} {
    if {![regexp -line "^$key = (\\d+)\$" $text -> value]} {
        fail "the $name printed no $key"
    }
    return $value
}

# Echo the lines worth seeing in the bench's own output
# Only the two figures below may read as "name = number", so any = in an echoed line is dropped.
proc echo {text pattern} {
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            puts [string map {= ""} $line]
        }
    }
}

# Build the four testbenches
compile selftest_tb "window bench" {rtl/selftest.sv tests/logic/selftest_tb.sv}
compile model_tb "model bench" \
    {rtl/selftest.sv model/shelteredsigma.sv tests/logic/model_tb.sv}
compile sinc3_tb "decimator bench" {rtl/sinc3.sv tests/logic/sinc3_tb.sv}
compile reset_tb "reset test" \
    {rtl/selftest.sv rtl/sinc3.sv rtl/digital.sv tests/logic/selftest_tb.sv tests/logic/reset_tb.sv}

# Run each level one count beyond either edge of its window, on an exact density source
set window_text [simulate selftest_tb "window bench"]
echo $window_text {FAIL}
set window_failures [figure "window bench" $window_text failures]

# Run the self-tests against the model
set model_text [simulate model_tb "model bench"]
echo $model_text {FAIL}
set model_failures [figure "model bench" $model_text failures]

# Replay the decimator's reference cases, at both ratios
# A case file that is missing or garbled fails as a case, and a missing list leaves no count line.
set cases [file join $root tests cases]
set decimator_text [simulate sinc3_tb "decimator bench" \
    [list +list=[file join $cases sinc3_cases.list] +cases=$cases]]
echo $decimator_text {^  (ok|FAIL|cycle|band_4k) |^missed}
set decimator_failures [figure "decimator bench" $decimator_text failures]

# Run the reset test and show what a tester sees with test_en high from time zero
set reset_text [simulate reset_tb "reset test"]
echo $reset_text {^test_en high from time zero|^decimator with|^  (at time zero|after clock|1 ns after)|^unknown outputs counted|FAIL}
set reset_failures [figure "reset test" $reset_text failures]
set reset_unknowns [figure "reset test" $reset_text reset_unknowns]

puts "failures = [expr {$window_failures + $model_failures + $decimator_failures + $reset_failures}]"
puts "reset_unknowns = $reset_unknowns"
