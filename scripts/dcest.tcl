# DC level estimator

namespace eval dcest {
    variable settle 32
    variable length 128
}

# Return the triangular weights over the decoded cycles
proc dcest::weights {length} {
    set weights {}
    for {set k 0} {$k < $length} {incr k} {
        lappend weights [expr {min($k + 1, $length - $k)}]
    }
    return $weights
}

# Check that a list holds only bits
proc dcest::check_bits {bits} {
    set index 0
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "dcest: cycle $index holds '$bit', not a bit"
        }
        incr index
    }
}

# Decode one level as 2p - 1 from the weighted ones density
proc dcest::level {bits {settle ""} {length ""}} {
    if {$settle eq ""} {set settle $::dcest::settle}
    if {$length eq ""} {set length $::dcest::length}
    check_bits $bits
    set needed [expr {$settle + $length}]
    if {[llength $bits] < $needed} {
        error "dcest: [llength $bits] cycles, $needed needed ($settle settling and $length decoded)"
    }

    set ones 0
    set total 0
    foreach weight [weights $length] bit [lrange $bits $settle [expr {$needed - 1}]] {
        incr ones [expr {$weight * $bit}]
        incr total $weight
    }
    return [expr {2.0 * $ones / $total - 1.0}]
}

# Return the worst error in percent of full scale, and the level it came from
proc dcest::worst_error {decoded expected} {
    if {[llength $decoded] != [llength $expected] || [llength $decoded] == 0} {
        error "dcest: [llength $decoded] decoded levels against [llength $expected] expected"
    }
    set worst -1.0
    set at ""
    foreach got $decoded want $expected {
        if {![string is double -strict $got] || ![string is double -strict $want]} {
            error "dcest: level '$got' or '$want' is not a number"
        }
        set error [expr {abs($got - $want) * 100.0}]
        if {$error > $worst} {
            set worst $error
            set at $want
        }
    }
    return [list $worst $at]
}

# Read a bitstream file, one bit a line, '#' lines skipped
proc dcest::read_bits {path} {
    if {![file readable $path]} {
        error "dcest: cannot read '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set bits {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$line ne "0" && $line ne "1"} {
            error "dcest: $path line $number holds '$line', not a bit"
        }
        lappend bits $line
    }
    if {[llength $bits] == 0} {
        error "dcest: $path holds no bits"
    }
    return $bits
}

# Decode each file named on the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh dcest.tcl BITSTREAM ..."
        exit 2
    }
    foreach path $argv {
        if {[catch {dcest::level [dcest::read_bits $path]} level]} {
            puts stderr $level
            exit 1
        }
        puts [format "%s level = %.6f" [file tail $path] $level]
    }
}
