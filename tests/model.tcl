# Model parameter tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts blocks.tcl]
source [file join $root scripts model.tcl]

source [file join $root tests harness.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Write a scratch file for a failure case
set scratch [file join $root build tests model]
file mkdir $scratch
proc scratch {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

puts "noise split"
set netlist [file join $cases noise_cells.spice]
set devices [file join $cases noise_devices.txt]

# flattening through a subcircuit, and the rule on nets alone
set mosfets [blocks::mosfets [blocks::read_cells $netlist] integ1 xdut]
result "every MOSFET found" [expr {[dict size $mosfets] == 9}] [dict keys $mosfets]
result "gate subcircuit's nets mapped" [expr {[dict get $mosfets xdut.xtop.xmn] eq "xdut.topp p2e sump vss"}] \
    [dict get $mosfets xdut.xtop.xmn]
set groups [blocks::classify $mosfets]
set switches [lsort [dict keys [dict filter $groups value switch]]]
result "switches by their logic gates" [expr {$switches eq [lsort {xdut.xinv xdut.xsource.xmn xdut.xsource.xmp xdut.xtop.xmn xdut.xtop.xmp}]}] $switches
result "decoded gate is a logic level" [expr {[dict get $groups xdut.xsource.xmn] eq "switch"}] $groups
result "switch on outp is the amplifier's" [expr {[dict get $groups xdut.x5] eq "amplifier"}] $groups
result "input device is the amplifier's" [expr {[dict get $groups xdut.x0] eq "amplifier"}] $groups

# parts in rms: amplifier 3.0, 2.4 and 1.2, switch 1.2 and 1.6, other 0.6 and 0.8 (1e-4 V)
set split [blocks::noise_split $devices $netlist]
result "amplifier part" [near [dict get $split ota_out_v] [expr {sqrt(3.0e-4 ** 2 + 2.4e-4 ** 2 + 1.2e-4 ** 2)}] 1e-9] $split
result "switch part" [near [dict get $split switch_out_v] 2.0e-4 1e-9] $split
result "other part" [near [dict get $split other_out_v] 1.0e-4 1e-9] $split

fails_with "missing device file" [list blocks::noise_split [file join $cases no_such_file.txt] $netlist] "cannot read"
fails_with "missing netlist" [list blocks::noise_split $devices [file join $cases no_such_netlist.spice]] "cannot read"
set text [read [open $devices r]]
fails_with "garbled line" [list blocks::noise_split [scratch garbled.txt [string map {"= 2.4e-04" "= 2.4e-O4"} $text]] $netlist] "unreadable"
fails_with "device not in the netlist" [list blocks::noise_split [scratch stranger.txt "$text\nonoise_total.m.xdut.x99.msky130_fd_pr__nfet_01v8 = 1e-6\n"] $netlist] "does not hold"
fails_with "device left out" [list blocks::noise_split [scratch short.txt [regsub -line {^onoise_total\.m\.xdut\.x6\..*$} $text ""]] $netlist] "8 of integ1's 9"
fails_with "parts short of the total" [list blocks::noise_split [scratch total.txt [string map {"onoise_total = 4.604346e-04" "onoise_total = 4.8e-04"} $text]] $netlist] "add up"
fails_with "no total" [list blocks::noise_split [scratch no_total.txt [regsub -line {^onoise_total = .*$} $text ""]] $netlist] "no onoise_total"
fails_with "no integ1 in the netlist" [list blocks::mosfets [blocks::read_cells $netlist] integ9 xdut] "no subcircuit"

# referral: amplifier by the feedback factor, switches by the vref gain, plus kT/C
set parts [blocks::white_noise {ota_out_v 200e-6 switch_out_v 30e-6 other_out_v 10e-6} 0.7 0.25 8e-9]
result "amplifier referred by the feedback factor" [near [dict get $parts ota_v] 140e-6 1e-12] $parts
result "switches referred as charge" [near [dict get $parts switch_v] 120e-6 1e-12] $parts
result "white noise a cycle" [near [dict get $parts white_v] [expr {sqrt(8e-9 + 140e-6 ** 2 + 120e-6 ** 2 + 7e-6 ** 2)}] 1e-12] $parts
fails_with "zero feedback factor" {blocks::white_noise {ota_out_v 1 switch_out_v 1 other_out_v 1} 0 0.25 8e-9} "feedback"
fails_with "garbled vref gain" {blocks::white_noise {ota_out_v 1 switch_out_v 1 other_out_v 1} 0.7 x 8e-9} "vref gain"

puts "supply rejection"
result "vref gain over supply gain" [near [blocks::supply_rejection 0.25 0.0025] 40.0 1e-9] [blocks::supply_rejection 0.25 0.0025]
result "larger supply gain reads lower" [near [blocks::supply_rejection 0.25 0.025] 20.0 1e-9] [blocks::supply_rejection 0.25 0.025]
fails_with "zero supply gain" {blocks::supply_rejection 0.25 0} "supply gain"
fails_with "garbled vref gain" {blocks::supply_rejection x 0.0025} "vref gain"

puts "settling tail"

# a tail halving every spacing leaves as much as its last move
result "tail from below" [near [blocks::tail_error 0.99 0.995 0.9975] 0.0025 1e-12] [blocks::tail_error 0.99 0.995 0.9975]
result "tail from above" [near [blocks::tail_error 1.04 1.01 1.0025] [expr {0.0075 * 0.25 / 0.75}] 1e-12] [blocks::tail_error 1.04 1.01 1.0025]
result "ringing takes the slowest tail" [near [blocks::tail_error 1.0 1.001 1.0] [expr {0.001 * 19}] 1e-12] [blocks::tail_error 1.0 1.001 1.0]
result "slow ramp takes the slowest tail" [near [blocks::tail_error 1.0 1.001 1.002] [expr {0.001 * 19}] 1e-12] [blocks::tail_error 1.0 1.001 1.002]
fails_with "garbled tail sample" {blocks::tail_error 1.0 nan x} "not a number"

# Waveform of 12 integrating phases, each a step of 0.4 that settles with its own time constant
proc waves {constants} {
    set rows {}
    set period 488e-9
    for {set cycle 0} {$cycle < 12} {incr cycle} {
        set start [expr {$cycle * $period + 10e-9}]
        set tau [lindex $constants [expr {$cycle % [llength $constants]}]]
        for {set step 0} {$step < 488} {incr step 2} {
            set time [expr {$cycle * $period + $step * 1e-9}]
            set inside [expr {$time >= $start && $time < $start + 240e-9}]
            set p2 [expr {$inside ? 1.8 : 0.0}]
            set p2e [expr {$time >= $start && $time < $start + 238e-9 ? 1.8 : 0.0}]
            set level [expr {($cycle % 2) ? 0.4 : 0.0}]
            set previous [expr {($cycle % 2) ? 0.0 : 0.4}]
            if {$time < $start} {
                set out $previous
            } else {
                set out [expr {$level + ($previous - $level) * exp(-($time - $start) / $tau)}]
            }
            lappend rows [list $time $out 0 $out 0 $p2 0 $p2e]
        }
    }
    return $rows
}
set fast [blocks::settling_errors [waves {20e-9}] 0.9]
set expected [expr {exp(-237e-9 / 20e-9)}]
result "one time constant read at the phase's end" [expr {abs([dict get $fast settle1_error] / $expected - 1) < 0.05}] \
    "$fast against $expected"
set first [blocks::settling_errors [waves {20e-9 30e-9}] 0.9]
set second [blocks::settling_errors [waves {30e-9 20e-9}] 0.9]
set slow [expr {exp(-237e-9 / 30e-9)}]
result "worst phase, slow one second" [expr {abs([dict get $first settle1_error] / $slow - 1) < 0.05}] "$first against $slow"
result "worst phase, slow one first" [expr {abs([dict get $second settle1_error] / $slow - 1) < 0.05}] "$second against $slow"
fails_with "too few phases" [list blocks::settling_errors [lrange [waves {20e-9}] 0 1000] 0.9] "integrating phases"
fails_with "short row" {blocks::settling_errors {{0 1 2}} 0.9} "8 expected"

puts "gain bench levels"
result "peak and beyond" [expr {[blocks::swing_levels] eq {0.71 0.81}}] [blocks::swing_levels]

puts "held levels and node files"
set held {sum_diff_mv 88.0 held_peak_pos_mv 798.3 held_peak_pos_sum_mv 87.6 held_peak_neg_mv -621.1 held_peak_neg_sum_mv 88.1}
result "held in place" [blocks::held_in_place $held peak_pos 0.71] $held
result "held in place, negative level" [blocks::held_in_place $held peak_neg -0.71] $held
result "level of the wrong sign is not in place" [expr {![blocks::held_in_place $held peak_pos -0.71]}] $held
set fallback [dict merge $held {held_peak_pos_mv -211.2 held_peak_pos_sum_mv 5.6}]
result "fallback state is not in place" [expr {![blocks::held_in_place $fallback peak_pos 0.71]}] $fallback
set moved [dict merge $held {held_peak_pos_mv 848.3 held_peak_pos_sum_mv 137.6}]
result "summing nodes 50 mV from rest are not in place" [expr {![blocks::held_in_place $moved peak_pos 0.71]}] $moved
set dropped [dict merge $held {held_peak_pos_mv 828.3}]
result "30 mV across the scaffold is not in place" [expr {![blocks::held_in_place $dropped peak_pos 0.71]}] $dropped
fails_with "held level not printed" [list blocks::held_in_place $held beyond_pos 0.81] "key"

set nodes [scratch nodes.txt "* Intermediate Transient Solution\n* Circuit: nodes\n.ic v(vdd) = 1.8\n.ic v(xdut.sump) = 0.45\n.ic v(outp) = -2.5e-03\n"]
set voltages [blocks::node_voltages $nodes 3]
result "node file read in order" [expr {$voltages eq {vdd 1.8 xdut.sump 0.45 outp -2.5e-03}}] $voltages
fails_with "too few nodes" [list blocks::node_voltages $nodes 4] "only 3 nodes"
fails_with "garbled voltage" [list blocks::node_voltages [scratch garbled_nodes.txt ".ic v(vdd) = 1.8\n.ic v(outp) = 0.9O\n"] 1] "unreadable"
fails_with "line of another kind" [list blocks::node_voltages [scratch other_nodes.txt ".ic v(vdd) = 1.8\n.nodeset v(outp) = 0.9\n"] 1] "unreadable"
fails_with "missing node file" [list blocks::node_voltages [file join $scratch no_such_nodes.txt] 1] "cannot read"

puts "the loop alone"
set ideal [file join $root scripts ideal_sndr.tcl]
set status [catch {exec tclsh $ideal [file join $scratch ideal] 9l.0e-6 2>@1} output]
result "garbled white noise stops the ideal run" [expr {$status != 0 && [string match "*not a number*" $output]}] $output
set status [catch {exec tclsh $ideal [file join $scratch ideal] -1e-6 2>@1} output]
result "negative white noise stops the ideal run" [expr {$status != 0 && [string match "*at least 0*" $output]}] $output
set status [catch {exec tclsh $ideal 2>@1} output]
result "no folder stops the ideal run" [expr {$status != 0 && [string match "usage:*" $output]}] $output

puts "chopper residual"

# Write a made-up chopper run: time and out1, then ch1 and ch2 with their own time columns, read at
# the plan's reading times. Each step is the reference step against the decision, plus the window's
# drift: 20 uV a cycle at rest 1, 60 uV chopping and 40 uV at rest 2, with a toggle kick between,
# and a leak of LEAK times the output while chopping.
proc chopper_rows {plan {flip ""} {leak 0.0}} {
    set period [dict get $plan period]
    lassign [dict get $plan rest1] first1 last1
    lassign [dict get $plan chopping] first2 last2
    lassign [dict get $plan rest2] first3 last3
    set out 0.0
    set lines {}
    for {set index 0} {$index <= $last3 + 1} {incr index} {
        set time [blocks::chopper_reading $period $index]
        set state [expr {$index <= $first2 ? 1 : ($index <= $last2 ? 2 - ($index - $first2) % 2 : 2)}]
        if {$index == $flip} {set state [expr {3 - $state}]}
        set ch1 [expr {$state == 1 ? 1.8 : 0.0}]
        lappend lines [format "%.12e %.9f %.12e %.3f %.12e %.3f" $time $out $time $ch1 $time [expr {1.8 - $ch1}]]
        set drift [expr {$index < $first2 ? 20e-6 : ($index < $last2 ? 60e-6 : ($index < $first3 ? 1e-3 : 40e-6))}]
        if {$index >= $first2 && $index < $last2} {set drift [expr {$drift + $leak * $out}]}
        set out [expr {$out + ([blocks::chopper_high $index] ? -0.225 : 0.225) + $drift}]
    }
    return "[join $lines \n]\n"
}
set plan [blocks::chopper_plan]
set figures [blocks::chopper_file [scratch chopper.txt [chopper_rows $plan]] $plan 0.9 0.9]
result "chopper residual, known drifts" [near [dict get $figures chopper_offset_uv] [expr {(60.0 - 30.0) * 0.9 / 0.225}] 1e-6] $figures
result "chopper resting offset" [near [dict get $figures chopper_rest_offset_uv] [expr {(20.0 - 40.0) / 2 * 0.9 / 0.225}] 1e-6] $figures
result "chopper reference step" [near [dict get $figures chopper_unit_v] 0.225 1e-9] $figures
set figures [blocks::chopper_file [scratch chopper_leak.txt [chopper_rows $plan "" 0.004]] $plan 0.9]
result "chopper leak read apart" [near [dict get $figures chopper_leak_ppm] 4000.0 40.0] $figures
result "chopper residual beside a leak" [near [dict get $figures chopper_offset_uv] 120.0 5.0] $figures
fails_with "chopper run missing" [list blocks::chopper_file [file join $scratch no_such_waves.txt] $plan 0.9] "cannot read"
fails_with "chopper run garbled" [list blocks::chopper_file [scratch chopper_garbled.txt [string map {"e-07 " "e-O7 "} [chopper_rows $plan]]] $plan 0.9] "unreadable"
fails_with "chopper run too short" [list blocks::chopper_file [scratch chopper_short.txt [join [lrange [split [chopper_rows $plan] \n] 0 5] \n]] $plan 0.9] "beyond the waveform"
fails_with "chopper run that did not integrate" [list blocks::chopper_file [scratch chopper_flat.txt [regsub -all -line {^(\S+) \S+} [chopper_rows $plan] {\1 0.1}]] $plan 0.9] "did not integrate"
fails_with "chopper run in the wrong state" [list blocks::chopper_file [scratch chopper_state.txt [chopper_rows $plan 15]] $plan 0.9 0.9] "left state 2"
fails_with "chopper run without a reference" [list blocks::chopper_residual {} $plan x] "not a positive"

puts "tones and the worst record"
result "bins near 5 kHz" [expr {[model::tone_bins 5000 3] eq {157 159 161}}] [model::tone_bins 5000 3]
result "bins near 1 kHz, tie to the lower" [expr {[model::tone_bins 1000 3] eq {29 31 33}}] [model::tone_bins 1000 3]
result "one bin" [expr {[model::tone_bins 1000 1] eq {31}}] [model::tone_bins 1000 1]
fails_with "tone above fs/2" {model::tone_bins 2e6 3} "not between"
fails_with "garbled count" {model::tone_bins 1000 three} "not a positive"
result "worst, lower second" [expr {[model::worst {a 80.5 b 79.25}] eq {79.25 b}}] [model::worst {a 80.5 b 79.25}]
result "worst, lower first" [expr {[model::worst {b 79.25 a 80.5}] eq {79.25 b}}] [model::worst {b 79.25 a 80.5}]
fails_with "worst of nothing" {model::worst {}} "no name"
fails_with "worst of a garbled reading" {model::worst {a 80 b x}} "not a number"

# first OTA gain against the output swing, and the comparator's offset sign, in the model
puts "model parts"
set image [file join $scratch parts_tb.vvp]
if {[catch {exec iverilog -g2012 -s parts_tb -o $image [file join $root model shelteredsigma.sv] \
        [file join $root tests parts_tb.sv] 2>@1} message]} {
    result "parts bench builds" 0 $message
} elseif {[catch {exec vvp -n $image 2>@1} output]} {
    result "parts bench runs" 0 $output
} else {
    foreach line [split $output \n] {
        if {[regexp {^(pass|FAIL) +(.*)$} $line -> verdict name]} {
            result $name [expr {$verdict eq "pass"}] $line
        }
    }
    result "parts bench closes" [regexp -line {^done$} $output] $output
}

# held outputs out of order must stop the model
set top [scratch unordered_tb.sv "`timescale 1ns / 1ps
module unordered_tb;
    real vdd = 1.8, vss = 0.0, vref = 0.9, inp = 0.9, inn = 0.9;
    logic clk = 1'b0, tm = 1'b0, apos = 1'b0, aneg = 1'b0, dout;
    shelteredsigma #(.OTA1_OUT_PEAK_POS_V(-0.75)) dut (.vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(clk), .por_n(1'b1), .chop_en(1'b1), .tm(tm), .apos(apos), .aneg(aneg), .dout(dout));
    initial #10 \$display(\"ran\");
endmodule
"]
set image [file join $scratch unordered_tb.vvp]
set status [catch {
    exec iverilog -g2012 -s unordered_tb -o $image [file join $root model shelteredsigma.sv] $top 2>@1
    exec vvp -n $image 2>@1
} output]
result "unordered held outputs stop the model" [expr {$status != 0 && [string match "*do not rise*" $output]}] $output

# limits out of order must stop the model
foreach {name overrides} {
    "first integrator's limits out of order" ".CLIP1_LOW_V(0.6), .CLIP1_HIGH_V(-0.6)"
    "second integrator's limits equal" ".CLIP2_LOW_V(0.5), .CLIP2_HIGH_V(0.5)"
} {
    set top [scratch limits_tb.sv "`timescale 1ns / 1ps
module limits_tb;
    real vdd = 1.8, vss = 0.0, vref = 0.9, inp = 0.9, inn = 0.9;
    logic clk = 1'b0, tm = 1'b0, apos = 1'b0, aneg = 1'b0, dout;
    shelteredsigma #($overrides) dut (.vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(clk), .por_n(1'b1), .chop_en(1'b1), .tm(tm), .apos(apos), .aneg(aneg), .dout(dout));
    initial #10 \$display(\"ran\");
endmodule
"]
    set image [file join $scratch limits_tb.vvp]
    set status [catch {
        exec iverilog -g2012 -s limits_tb -o $image [file join $root model shelteredsigma.sv] $top 2>@1
        exec vvp -n $image 2>@1
    } output]
    result "$name stop the model" [expr {$status != 0 && [string match "*do not rise*" $output]}] $output
}

puts "overload"
source [file join $root scripts overload.tcl]
result "no lead" [expr {[overload::lead ""] eq {}}] [overload::lead ""]
result "lead read" [expr {[overload::lead "2.0 64"] eq {2.0 64}}] [overload::lead "2.0 64"]
fails_with "lead without cycles" {overload::lead 2.0} "not a level and a number"
fails_with "lead of garbled level" {overload::lead "2.O 64"} "not a number"
fails_with "lead of no cycles" {overload::lead "2.0 0"} "positive whole"

# limits from the saturated states, the same on either side
set limits [overload::clip_parameters {out1_overload_state_v 1.25 out2_overload_state_v 1.1}]
result "limits from the saturated states" [expr {$limits eq {CLIP1_LOW_V -1.25 CLIP1_HIGH_V 1.25 CLIP2_LOW_V -1.1 CLIP2_HIGH_V 1.1}}] $limits
fails_with "missing limit" {overload::clip_parameters {out1_overload_state_v 1.25}} "no out2_overload_state_v"
fails_with "limit of no swing" {overload::clip_parameters {out1_overload_state_v 0.0 out2_overload_state_v 1.1}} "not a positive"

# Outputs that step through a run: 0.2 and 0.1 V at rest, 1.3 and 1.2 V saturated in cycles 2 to 4,
# back to rest from cycle 8, with common modes of 0.9 V and 0.95 V
proc outputs_rows {} {
    set rows {}
    set period 1e-6
    for {set step 0} {$step < 40} {incr step} {
        set time [expr {$step * 0.25 * $period}]
        set cycle [expr {$step / 4}]
        lassign [expr {$cycle >= 2 && $cycle < 5 ? {1.3 1.2} : ($cycle >= 5 && $cycle < 8 ? {-0.7 0.4} : {0.2 0.1})}] first second
        set cm1 [expr {$cycle >= 2 && $cycle < 5 ? 0.7 : 0.9}]
        lappend rows [list $time [expr {$cm1 + $first / 2}] [expr {$cm1 - $first / 2}] \
            [expr {0.95 + $second / 2}] [expr {0.95 - $second / 2}]]
    }
    return $rows
}
set rows [outputs_rows]
set figures [overload::figures $rows 0.0 1e-6 10 2 5 3]
result "saturated swings" [expr {[near [dict get $figures out1_overload_peak_v] 1.3 1e-9] && [near [dict get $figures out2_overload_peak_v] 1.2 1e-9]}] $figures
result "common mode through the overload" [expr {[near [dict get $figures out1_overload_cm_low_v] 0.7 1e-9] && [near [dict get $figures out2_overload_cm_high_v] 0.95 1e-9]}] $figures
result "held common mode through the overload" [expr {[near [dict get $figures out1_overload_held_cm_low_v] 0.7 1e-9] && [near [dict get $figures out1_overload_held_cm_high_v] 0.9 1e-9] && [near [dict get $figures out2_decoded_held_cm_high_v] 0.95 1e-9]}] $figures
result "saturated states" [expr {[near [dict get $figures out1_overload_state_v] 1.3 1e-9] && [near [dict get $figures out2_overload_state_v] 1.2 1e-9]}] $figures
result "swings once decoded" [expr {[near [dict get $figures out1_decoded_peak_v] 0.2 1e-9] && [near [dict get $figures out1_decoded_state_v] 0.2 1e-9]}] $figures
# The value held in cycle c is the state after cycle c - 1, so cycles 5 and 6 leave states of -0.7 V.
result "recovery counted from the overload's end" [expr {[dict get $figures recovery_cycles] == 2}] $figures
fails_with "window outside the run" [list overload::window $rows 1.0 2.0] "no time point"
fails_with "states outside the run" [list overload::state_figures [lrepeat 6 {0.1 0.1}] 2 5 3] "outside"
fails_with "model states garbled" [list overload::read_states [scratch states_garbled.txt "0.1 0.2\n0.1\n"]] "not two voltages"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
