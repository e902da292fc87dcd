# Real-number model runs

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cycles 65536
    variable band_bins 256
}

# Model parameters from the block figures of one corner
proc model::parameters {figures vdd} {
    return [dict create \
        OTA1_GAIN_DB [dict get $figures gain1_db] \
        OTA2_GAIN_DB [dict get $figures gain2_db] \
        SETTLE1_ERROR [dict get $figures settle1_error] \
        SETTLE2_ERROR [dict get $figures settle2_error] \
        OFFSET1_V [expr {1e-3 * [dict get $figures offset1_mv]}] \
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
