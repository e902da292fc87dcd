# Binary ngspice raw files

namespace eval rawfile {}

# Read the header: the variables in order, and the byte where the data starts
# Returns an empty dict while ngspice has not yet written the whole header.
proc rawfile::header {path} {
    if {![file readable $path]} {
        return {}
    }
    set handle [open $path rb]
    set text [read $handle 65536]
    close $handle
    set end [string first "Binary:\n" $text]
    if {$end < 0} {
        if {[string first "Values:" $text] >= 0} {
            error "rawfile: $path holds ASCII values, not binary ones"
        }
        return {}
    }
    if {![regexp {No\. Variables:\s+(\d+)} $text -> count] || $count < 2} {
        error "rawfile: $path names no variables"
    }
    if {![regexp {Flags:\s+real} $text]} {
        error "rawfile: $path does not hold real values"
    }
    set names {}
    set start [string first "Variables:\n" $text]
    foreach line [lrange [split [string range $text $start $end] \n] 1 $count] {
        lassign [regexp -all -inline {\S+} $line] index name
        if {$index ne [llength $names]} {
            error "rawfile: $path lists variable '$line' out of order"
        }
        lappend names [string tolower $name]
    }
    return [dict create names $names offset [expr {$end + 8}]]
}

# Time of the last whole point written so far, or -1 before the first
proc rawfile::last_time {path} {
    set header [header $path]
    if {$header eq ""} {
        return -1
    }
    set width [expr {8 * [llength [dict get $header names]]}]
    set points [expr {([file size $path] - [dict get $header offset]) / $width}]
    if {$points < 1} {
        return -1
    }
    set handle [open $path rb]
    seek $handle [expr {[dict get $header offset] + ($points - 1) * $width}]
    binary scan [read $handle 8] q time
    close $handle
    return $time
}

# Read whole columns by name: returns a dict of name and list of values
proc rawfile::columns {path wanted} {
    set header [header $path]
    if {$header eq ""} {
        error "rawfile: $path holds no data"
    }
    set names [dict get $header names]
    set indices {}
    foreach name $wanted {
        set index [lsearch -exact $names [string tolower $name]]
        if {$index < 0} {
            error "rawfile: $path holds no variable '$name' (it holds [join $names {, }])"
        }
        lappend indices $index
    }
    set width [llength $names]
    set handle [open $path rb]
    seek $handle [dict get $header offset]
    set data [read $handle]
    close $handle
    if {[string length $data] % (8 * $width) != 0} {
        error "rawfile: $path ends inside a point"
    }
    set columns [dict create]
    foreach name $wanted {
        dict set columns $name {}
    }

    # Scan a few thousand points at a time, one variable a point for each column
    set variables {}
    for {set index 0} {$index < $width} {incr index} {
        lappend variables value$index
    }
    set block [expr {8 * $width * 4096}]
    for {set at 0} {$at < [string length $data]} {incr at $block} {
        binary scan [string range $data $at [expr {$at + $block - 1}]] q* values
        foreach name $wanted index $indices {
            dict lappend columns $name {*}[lmap $variables $values [list set value$index]]
        }
    }
    return $columns
}
