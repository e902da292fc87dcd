# Decimation of recorded bitstreams through the sinc3 RTL

namespace eval decimate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $decimate::root scripts dcest.tcl]

# Number of valid samples a record of a given length gives
# Sample k covers bits R (k + 1) - 1 to R (k + 4) - 4 of the record, so the bits before
# R - 1 only fill the three withheld samples.
proc decimate::sample_count {bits band} {
    set ratio [expr {$band ? 64 : 32}]
    return [expr {max(0, ($bits + 3) / $ratio - 3)}]
}

# Run a bitstream file through rtl/sinc3.sv at band_4k = band, and return the valid samples
# The samples are also written one a line to output when it is given. work holds the build.
proc decimate::run {path band {output ""} {work ""}} {
    variable root
    if {$band ne "0" && $band ne "1"} {
        error "decimate: band '$band' is not 0 (R = 32) or 1 (R = 64)"
    }
    if {[catch {dcest::read_bits $path} bits]} {
        error "decimate: $bits"
    }
    set expected [sample_count [llength $bits] $band]
    if {$expected == 0} {
        error "decimate: $path holds [llength $bits] bits, too few for one valid sample at band $band"
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "decimate: $tool is not on PATH"
        }
    }

    # Write the bits alone for the driver
    if {$work eq ""} {
        set work [file join $root build decimate]
    }
    file mkdir $work
    set stem [file rootname [file tail $path]]_band$band
    set clean [file join $work $stem.bits]
    set handle [open $clean w]
    puts $handle [join $bits \n]
    close $handle

    # Compile and run the driver
    set image [file join $work decimate.vvp]
    if {[catch {exec iverilog -g2012 -s decimate -o $image [file join $root rtl sinc3.sv] \
            [file join $root scripts decimate.sv] 2>@1} message]} {
        error "decimate: iverilog failed: $message"
    }
    set samples_file [file join $work $stem.samples]
    file delete $samples_file
    if {[catch {exec vvp -n $image +bits=$clean +count=[llength $bits] +band=$band +out=$samples_file 2>@1} \
            message]} {
        error "decimate: vvp failed on $path: $message"
    }
    if {![regexp {decimate: wrote (\d+) samples} $message -> written]} {
        error "decimate: the run on $path ended without its samples: $message"
    }

    # Read the samples back and check their number
    set handle [open $samples_file r]
    set samples [split [string trim [read $handle]] \n]
    close $handle
    if {$written != $expected || [llength $samples] != $expected} {
        error "decimate: $path gave $written samples where $expected were expected"
    }
    foreach sample $samples {
        if {![string is integer -strict $sample]} {
            error "decimate: the run on $path wrote '$sample', not a whole number"
        }
    }
    if {$output ne ""} {
        file copy -force $samples_file $output
    }
    return $samples
}

# Decimate one file from the command line: BITS BAND OUTPUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh decimate.tcl BITSTREAM BAND OUTPUT"
        exit 2
    }
    lassign $argv path band output
    puts "decimate: $path at band_4k = $band"
    if {[catch {decimate::run $path $band $output} samples]} {
        puts stderr $samples
        exit 1
    }
    puts "decimate: [llength $samples] samples written to $output"
}
