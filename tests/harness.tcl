# Test harness shared by the test scripts

set passed 0
set failed 0

# A failure's message must start with this, where a script sets it
set failure_prefix ""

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

# Expect a call to fail with a message that contains a pattern
proc fails_with {name script pattern} {
    global failure_prefix
    if {[catch {uplevel #0 $script} message]} {
        result $name [expr {[string match $failure_prefix* $message] && [string match *$pattern* $message]}] \
            "failed with '$message'"
    } else {
        result $name 0 "returned '$message' where a failure was expected"
    }
}

# Run another test script and add up its closing count line; a missing script fails
proc run_suite {title file} {
    global passed failed
    if {![file exists $file]} {
        result $title 0 "no file $file"
        return
    }
    puts $title
    set status [catch {exec tclsh $file 2>@1} output]
    foreach line [split [string trimright $output] \n] {
        puts "  $line"
    }
    if {[regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> good bad]} {
        incr passed $good
        incr failed $bad
        if {$status != 0 && $bad == 0} {
            result "$title exit status" 0 "exited $status"
        }
    } else {
        result $title 0 "no closing count line"
    }
}
