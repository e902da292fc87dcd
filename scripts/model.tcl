# Real-number model runs

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cycles 65536
    variable lead 256
    variable band_bins 256
    variable fs 2.048e6
}

# The odd bins nearest a frequency, count of them, ties to the lower bin
# Odd bins share no factor with the power-of-2 record, so each record is coherent.
proc model::tone_bins {frequency count} {
    variable cycles
    variable fs
    if {![string is double -strict $frequency] || $frequency <= 0.0 || $frequency >= $fs / 2} {
        error "model: tone frequency '$frequency' is not between 0 and fs/2"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "model: tone count '$count' is not a positive whole number"
    }
    set centre [expr {$frequency * $cycles / $fs}]
    set candidates {}
    for {set bin [expr {2 * int(($centre - $count) / 2) + 1}]} {$bin <= $centre + $count + 1} {incr bin 2} {
        if {$bin > 0} {
            lappend candidates [list $bin [expr {abs($bin - $centre)}]]
        }
    }
    set chosen [lrange [lsort -real -index 1 [lsort -integer -index 0 $candidates]] 0 $count-1]
    return [lsort -integer [lmap pair $chosen {lindex $pair 0}]]
}

# The lowest value of a list of name value pairs, and its name
proc model::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "model: no name and value pairs to take the worst of"
    }
    set lowest ""
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "model: $name reads '$value', not a number"
        }
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
            set which $name
        }
    }
    return [list $lowest $which]
}

# Model parameters from the block figures of one corner
proc model::parameters {figures vdd} {
    return [dict create \
        OTA1_GAIN_DB [dict get $figures gain1_db] \
        OTA1_OUT_BEYOND_NEG_V [expr {1e-3 * [dict get $figures out1_beyond_neg_mv]}] \
        OTA1_OUT_PEAK_NEG_V [expr {1e-3 * [dict get $figures out1_peak_neg_mv]}] \
        OTA1_OUT_REST_V [expr {1e-3 * [dict get $figures out_diff_mv]}] \
        OTA1_OUT_PEAK_POS_V [expr {1e-3 * [dict get $figures out1_peak_pos_mv]}] \
        OTA1_OUT_BEYOND_POS_V [expr {1e-3 * [dict get $figures out1_beyond_pos_mv]}] \
        OTA1_GAIN_BEYOND_NEG_DB [dict get $figures gain1_beyond_neg_db] \
        OTA1_GAIN_PEAK_NEG_DB [dict get $figures gain1_peak_neg_db] \
        OTA1_GAIN_PEAK_POS_DB [dict get $figures gain1_peak_pos_db] \
        OTA1_GAIN_BEYOND_POS_DB [dict get $figures gain1_beyond_pos_db] \
        OTA2_GAIN_DB [dict get $figures gain2_db] \
        SETTLE1_ERROR [dict get $figures settle1_error] \
        SETTLE2_ERROR [dict get $figures settle2_error] \
        OFFSET1_V [expr {1e-3 * [dict get $figures offset1_mv]}] \
        CHOP_RESIDUAL_V [expr {1e-6 * [dict get $figures chopper_offset_uv]}] \
        CHOP_LEAK [expr {1e-6 * [dict get $figures chopper_leak_ppm]}] \
        COMPARATOR_OFFSET_V [expr {1e-3 * [dict get $figures comparator_offset_mv]}] \
        PSRR_INPUT_DB [dict get $figures psrr_input_db] \
        VDD_NOMINAL $vdd \
        NOISE_WHITE_V [expr {1e-6 * [dict get $figures noise_white_uv]}] \
        NOISE_FLICKER_V2 [dict get $figures flicker_v2]]
}

# Compile the model with its parameters and run one record
# The plan is a list of the record bench's plusargs. Returns the file of bits, one a line.
proc model::record {dir name parameters plan} {
    variable root
    set defaults [file join $dir $name.parameters.sv]
    set handle [open $defaults w]
    puts $handle "// Parameters of record $name, written by the model bench\n"
    puts $handle "module record_parameters;"
    dict for {key value} $parameters {
        if {![string is double -strict $value]} {
            close $handle
            error "model: parameter $key is '$value', not a number"
        }
        if {[string is integer -strict $value] && $key in {SEED}} {
            puts $handle "    defparam model_record.dut.$key = $value;"
        } else {
            puts $handle [format "    defparam model_record.dut.%s = %.12g;" $key $value]
        }
    }
    puts $handle "endmodule"
    close $handle

    set image [file join $dir $name.vvp]
    set output [file join $dir $name.txt]
    if {[catch {exec iverilog -g2012 -o $image [file join $root model shelteredsigma.sv] \
            [file join $root benches model_record.sv] $defaults 2>@1} message]} {
        error "model: iverilog failed on record $name: $message"
    }
    set arguments [lmap item [concat $plan [list out=$output]] {string cat + $item}]
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} message]} {
        error "model: vvp failed on record $name: $message"
    }
    if {![string match "*model_record: wrote*" $message]} {
        error "model: record $name ended without writing its bits: $message"
    }
    return $output
}
