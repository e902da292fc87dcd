# Spectral measurement of a coherent record

# The periodic window is a sum of cosines at bins 0 to 3, so a coherent tone fills exactly bins
# M - 3 to M + 3 and nothing past them.
namespace eval spectrum {
    variable window {0.35875 0.48829 0.14128 0.01168}
    variable lobe 3
    variable dc_bins 3
}

# Read one sample a line, bits as -1 and +1, reals as written
proc spectrum::read_samples {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "spectrum: cannot read '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Blank lines inside the record are refused, because a writer that leaves a sample empty
    # would otherwise shift every later sample. Blank lines at the end of the file are allowed.
    set values {}
    set kind ""
    set number 0
    foreach line [split [string trimright $text] \n] {
        incr number
        set value [string trim $line]
        if {[string index $value 0] eq "#"} continue
        if {$value eq ""} {
            error "spectrum: $path line $number is blank"
        }
        if {$value eq "0" || $value eq "1"} {
            set this bits
        } elseif {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            set this reals
        } else {
            error "spectrum: $path line $number holds '$value', not a number"
        }
        if {$kind eq ""} {
            set kind $this
        } elseif {$kind ne $this} {
            error "spectrum: $path line $number holds '$value' in a file of $kind (a file holds bits 0 and 1 only, or reals only)"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "spectrum: $path holds no samples"
    }

    # Map bits to the feedback levels
    if {$kind eq "bits"} {
        return [lmap bit $values {expr {$bit eq "1" ? 1.0 : -1.0}}]
    }

    # Scan reals as decimal, because expr reads a leading zero as octal
    set samples {}
    foreach value $values {
        set sample [scan $value %g]
        if {!($sample == $sample) || abs($sample) > 1e300} {
            error "spectrum: $path holds '$value', which is not finite"
        }
        lappend samples $sample
    }
    return $samples
}

# Read a count that must be a whole number
proc spectrum::whole_number {value what} {
    if {![regexp {^[0-9]+$} $value]} {
        error "spectrum: $what '$value' is not a whole number"
    }
    return [scan $value %d]
}

# Transform interleaved complex data, returning only the end bins when keep is set
proc spectrum::transform {data roots keep} {
    set size [expr {[llength $data] / 2}]
    if {$size == 1} {
        return $data
    }

    # Split into even and odd samples
    set even {}
    set odd {}
    foreach {re0 im0 re1 im1} $data {
        lappend even $re0 $im0
        lappend odd $re1 $im1
    }
    set half {}
    foreach {re0 im0 re1 im1} $roots {
        lappend half $re0 $im0
    }

    # Combine only the end bins once both halves are large enough to return ends
    if {$keep > 0 && $size >= 4 * $keep} {
        set first [transform $even $half $keep]
        set second [transform $odd $half $keep]
        set twiddles [concat [lrange $roots 0 [expr {2 * $keep - 1}]] [lrange $roots end-[expr {2 * $keep - 1}] end]]
        set low {}
        set high {}
        set index 0
        foreach {re0 im0} $first {re1 im1} $second {wr wi} $twiddles {
            set tr [expr {$re1 * $wr - $im1 * $wi}]
            set ti [expr {$im1 * $wr + $re1 * $wi}]
            if {$index < $keep} {
                lappend low [expr {$re0 + $tr}] [expr {$im0 + $ti}]
            } else {
                lappend high [expr {$re0 - $tr}] [expr {$im0 - $ti}]
            }
            incr index
        }
        return [concat $low $high]
    }

    # Combine every bin
    set low {}
    set high {}
    foreach {re0 im0} [transform $even $half 0] {re1 im1} [transform $odd $half 0] {wr wi} $roots {
        set tr [expr {$re1 * $wr - $im1 * $wi}]
        set ti [expr {$im1 * $wr + $re1 * $wi}]
        lappend low [expr {$re0 + $tr}] [expr {$im0 + $ti}]
        lappend high [expr {$re0 - $tr}] [expr {$im0 - $ti}]
    }
    set all [concat $low $high]
    if {$keep > 0 && 2 * $keep <= $size} {
        return [concat [lrange $all 0 [expr {2 * $keep - 1}]] [lrange $all end-[expr {2 * $keep - 1}] end]]
    }
    return $all
}

# Return the windowed power of bins 0 to last, and the window's sum of squares
proc spectrum::power {samples last} {
    variable window
    lassign $window a0 a1 a2 a3
    set length [llength $samples]
    set step [expr {2.0 * acos(-1.0) / $length}]

    # Window with the periodic form and pack sample pairs as complex values
    set packed {}
    set squares 0.0
    set index 0
    foreach sample $samples {
        if {![string is double -strict $sample]} {
            error "spectrum: sample $index is '$sample', not a number"
        }
        set c [expr {cos($step * $index)}]
        set weight [expr {$a0 - $a1 * $c + $a2 * (2.0 * $c * $c - 1.0) - $a3 * $c * (4.0 * $c * $c - 3.0)}]
        lappend packed [expr {$sample * $weight}]
        set squares [expr {$squares + $weight * $weight}]
        incr index
    }

    # Transform the packed half-length record. Unpacking bin k needs packed bin N/2 - k as well,
    # so both ends of the packed spectrum are kept.
    set size [expr {$length / 2}]
    set roots {}
    for {set k 0} {$k < $size / 2} {incr k} {
        lappend roots [expr {cos($step * 2 * $k)}] [expr {-sin($step * 2 * $k)}]
    }
    set keep [expr {$last + 1}]
    set packed [transform $packed $roots $keep]
    if {2 * $keep > $size} {
        set packed [concat [lrange $packed 0 [expr {2 * $keep - 1}]] [lrange $packed end-[expr {2 * $keep - 1}] end]]
    }

    # Unpack the even and odd spectra into the real record's bins
    set bins {}
    for {set k 0} {$k <= $last} {incr k} {
        set partner [expr {$k == 0 ? 0 : 2 * $keep - $k}]
        set ar [lindex $packed [expr {2 * $k}]]
        set ai [lindex $packed [expr {2 * $k + 1}]]
        set br [lindex $packed [expr {2 * $partner}]]
        set bi [lindex $packed [expr {2 * $partner + 1}]]
        set even_re [expr {0.5 * ($ar + $br)}]
        set even_im [expr {0.5 * ($ai - $bi)}]
        set odd_re [expr {0.5 * ($ai + $bi)}]
        set odd_im [expr {-0.5 * ($ar - $br)}]
        set wr [expr {cos($step * $k)}]
        set wi [expr {-sin($step * $k)}]
        set xr [expr {$even_re + $wr * $odd_re - $wi * $odd_im}]
        set xi [expr {$even_im + $wr * $odd_im + $wi * $odd_re}]
        lappend bins [expr {$xr * $xr + $xi * $xi}]
    }
    return [list $bins $squares]
}

# Measure SNDR and the largest spur of a coherent record
proc spectrum::measure {samples signal_bin band_bins} {
    variable lobe
    variable dc_bins
    set signal [whole_number $signal_bin "signal bin"]
    set band [whole_number $band_bins "band"]
    set length [llength $samples]

    # Check the record
    if {$length == 0} {
        error "spectrum: no samples"
    }
    if {($length & ($length - 1)) != 0} {
        error "spectrum: $length samples, not a power of 2"
    }
    set a $signal
    set b $length
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    if {$signal <= 0 || 2 * $signal >= $length || $a != 1} {
        error "spectrum: not coherent, signal bin $signal must be below [expr {$length / 2}] and share no factor with $length samples"
    }
    set first [expr {$signal - $lobe}]
    set last [expr {$signal + $lobe}]
    if {$last > $band} {
        error "spectrum: signal lobe at bins $first to $last lies outside the band of $band bins"
    }
    if {$first <= $dc_bins} {
        error "spectrum: signal lobe at bins $first to $last reaches the DC bins 0 to $dc_bins"
    }
    set top [expr {$band + $lobe}]
    if {2 * $top >= $length} {
        error "spectrum: band of $band bins is too wide for $length samples"
    }

    lassign [power $samples $top] bins squares
    set scale [expr {4.0 / ($length * $squares)}]

    # Sum the signal lobe
    set signal_power 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set signal_power [expr {$signal_power + [lindex $bins $k]}]
    }
    if {$signal_power <= 0.0} {
        error "spectrum: no power at signal bin $signal"
    }

    # Sum the rest of the band
    set noise 0.0
    set candidates {}
    for {set k [expr {$dc_bins + 1}]} {$k <= $band} {incr k} {
        if {$k >= $first && $k <= $last} continue
        set noise [expr {$noise + [lindex $bins $k]}]
        lappend candidates $k
    }
    if {[llength $candidates] == 0} {
        error "spectrum: no band bins are left outside the signal lobe and the DC bins"
    }
    if {$noise <= 0.0} {
        error "spectrum: no power in the band outside the signal, so SNDR is unbounded"
    }

    # Find the highest peak in the band. A neighbour past the band edge still counts, so a tone
    # just outside the band is not read from the skirt of its lobe at the edge bin.
    set spur ""
    set highest 0.0
    foreach k $candidates {
        set value [lindex $bins $k]
        set peak 1
        foreach neighbour [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$neighbour <= $dc_bins || ($neighbour >= $first && $neighbour <= $last)} continue
            if {[lindex $bins $neighbour] > $value} {
                set peak 0
            }
        }
        if {$peak && $value > $highest} {
            set spur $k
            set highest $value
        }
    }

    # Fall back to the highest band bin when the band holds no peak
    if {$spur eq ""} {
        foreach k $candidates {
            if {[lindex $bins $k] > $highest} {
                set spur $k
                set highest [lindex $bins $k]
            }
        }
    }

    # Sum the spur lobe, leaving out signal and DC bins
    set spur_power 0.0
    set spur_lobe {}
    for {set k [expr {$spur - $lobe}]} {$k <= $spur + $lobe} {incr k} {
        if {$k <= $dc_bins || ($k >= $first && $k <= $last)} continue
        set spur_power [expr {$spur_power + [lindex $bins $k]}]
        lappend spur_lobe $k
    }

    return [dict create \
        sndr_db [expr {10.0 * log10($signal_power / $noise)}] \
        signal_dbfs [expr {10.0 * log10($scale * $signal_power)}] \
        spur_dbfs [expr {10.0 * log10($scale * $spur_power)}] \
        spur_bin $spur \
        length $length \
        band_bins $band \
        signal_lobe [list $first $last] \
        dc_bins [list 0 $dc_bins] \
        noise_bins [llength $candidates] \
        spur_lobe $spur_lobe]
}

# Measure a file from the command line
proc spectrum::main {arguments} {
    set path ""
    set options [dict create -bin "" -fs 2.048e6 -band 8000]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {[llength $arguments] == 0} {
                error "spectrum: $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string index $word 0] ne "-" && $path eq ""} {
            set path $word
        } else {
            error "spectrum: unknown argument '$word'\nusage: tclsh spectrum.tcl FILE -bin M \[-fs 2.048e6\] \[-band 8000\]"
        }
    }
    if {$path eq "" || [dict get $options -bin] eq ""} {
        error "spectrum: usage: tclsh spectrum.tcl FILE -bin M \[-fs 2.048e6\] \[-band 8000\]"
    }
    foreach name {-fs -band} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "spectrum: $name '$value' is not a positive number"
        }
    }

    # Convert the band to bins, keeping a product within rounding of a whole number
    set samples [read_samples $path]
    set length [llength $samples]
    set exact [expr {$length * double([dict get $options -band]) / [dict get $options -fs]}]
    set band [expr {int(floor($exact + 1e-9))}]

    set result [measure $samples [dict get $options -bin] $band]
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "spur_dbfs = %.3f" [dict get $result spur_dbfs]]
    puts [format "spur_bin = %d" [dict get $result spur_bin]]
    puts [format "signal_dbfs = %.3f" [dict get $result signal_dbfs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
