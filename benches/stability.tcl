# Integrator stability bench

set root [pwd]
source [file join $root scripts blocks.tcl]

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "stability: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir

# Plan: supply ramp, clocked prelude, then the held steps
set period 488.28e-9
set ramp 1e-6
set prelude_cycles 56
set hold [expr {($prelude_cycles + 0.5) * $period}]
set options "reltol=1e-5 abstol=1e-13 vntol=1e-8"
set held_at 1.6e-6
set steps {dm1 1.7e-6 cm1 3.7e-6 dm2 5.7e-6 cm2 7.7e-6}
set window 1.9e-6
set stop 9.7e-6

# Name the tail of the first OTA as the netlist does: flattened when extracted
set handle [open $env(SIGNOFF_NETLIST) r]
set tail [expr {[string match *xota_tail* [read $handle]] ? "xota_tail" : "xota.tail"}]
close $handle

# One loop copy: clock generator, bias, second integrator and comparator around the first integrator.
# The first integrator stands at the top level, outside the copy, so that its flattened tail node
# can be probed by name.
set copy {
.subckt held_copy clk vdd vref dm_p dm_n cm_1 cm_2 p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib1 out1p out1n sum1p sum1n cmc1 mid
xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xbias vdd 0 ib1 ib2 bias
xinteg2 vdd 0 vref out1p out1n p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib2 out2p out2n sum2p sum2n cmc2 integ2
xquant vdd 0 out2p out2n p1 y yb comparator

* input at mid-scale through 1 kohm
rmid vref mid 1k

* differential charge steps into the summing nodes
xinject1p dm_p sum1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xinject1n dm_n sum1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xinject2p dm_p sum2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xinject2n dm_n sum2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1

* common-mode kicks into the outputs
xkick1p cm_1 out1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xkick1n cm_1 out1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xkick2p cm_2 out2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xkick2n cm_2 out2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
.ends held_copy

vreference reference 0 {vref}
rreference reference vref 10
}

# Instance lines of copy NAME, its chopper toggling or held in state 1 or 2
proc instance {name chopper} {
    set nets {}
    foreach net {p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib1 out1p out1n sum1p sum1n cmc1 mid} {
        lappend nets ${net}_$name
    }
    set x "x$name clk_$name vdd vref dm_p dm_n cm_1 cm_2 [join $nets] held_copy\n"
    switch $chopper {
        toggle {
            set lines "ch1_$name ch1b_$name ch2_$name ch2b_$name"
            append x "xchop_$name vdd 0 p1_$name por_n vdd $lines chopclock\n"
        }
        1 {set lines "vdd 0 0 vdd"}
        2 {set lines "0 vdd vdd 0"}
    }
    append x "xinteg1_$name vdd 0 vref mid_$name mid_$name [join [lrange $nets 0 7]] $lines [join [lrange $nets 8 9]] 0 0 0 ib1_$name"
    append x " [join [lrange $nets 11 15]] integ1\n"
    return $x
}

# Nodes of each copy that the held deck reads
proc saves {name} {
    set x ".save v(xinteg1_$name.$::tail) v(sum1p_$name) v(sum1n_$name) v(x$name.sum2p) v(x$name.sum2n)\n"
    append x ".save v(out1p_$name) v(out1n_$name) v(x$name.out2p) v(x$name.out2n)\n"
    return $x
}

# Common modes of copy NAME as vectors
proc modes {name} {
    set x "let sum1_cm_$name = (v(sum1p_$name) + v(sum1n_$name)) / 2\n"
    append x "let out1_cm_$name = (v(out1p_$name) + v(out1n_$name)) / 2\n"
    append x "let sum2_cm_$name = (v(x$name.sum2p) + v(x$name.sum2n)) / 2\n"
    append x "let out2_cm_$name = (v(x$name.out2p) + v(x$name.out2n)) / 2\n"
    return $x
}

# Write the prelude: one copy clocked from a supply ramp, so that the operating point is the
# trivial one at 0 V and no latch starts metastable
set nodes [file join $dir prelude_nodes.txt]
set prelude "stability prelude
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$copy
vsupply supply 0 PWL(0 0 [format %.9e $ramp] {vdd})
rsupply supply vdd 1
vpulse clock_a 0 PULSE(0 {vdd} [format %.9e [expr {$period / 2}]] 1n 1n [format %.9e [expr {$period / 2 - 1e-9}]] [format %.9e $period])
rclock_a clock_a clk_a 50
vdm_p dm_p 0 0
vdm_n dm_n 0 0
vcm_1 cm_1 0 0
vcm_2 cm_2 0 0
vpor por_n 0 PWL(0 0 2u 0 2.001u {vdd})
[instance a toggle]
.options $options
.tran 1n [format %.9e $hold] 0 2n
[saves a]
.control
set num_threads=1
run
wrnodev $nodes
[modes a]
foreach name sum1_cm_a out1_cm_a sum2_cm_a out2_cm_a
  meas tran prelude_\$name find \$name at=[format %.9e [expr {$hold - 2e-9}]]
end
echo \"prelude_int1_sum_cm_v = \$&prelude_sum1_cm_a\"
echo \"prelude_int1_out_cm_v = \$&prelude_out1_cm_a\"
echo \"prelude_int2_sum_cm_v = \$&prelude_sum2_cm_a\"
echo \"prelude_int2_out_cm_v = \$&prelude_out2_cm_a\"
rusage totiter tranpoints
.endc
.end"

puts "stability: clocking one copy for $prelude_cycles cycles at $env(SIGNOFF_CORNER)"
if {[catch {blocks::simulate $dir prelude $prelude} message]} {
    puts stderr "stability: $message"
    exit 1
}
set prelude_values $message

# Start both held copies from the prelude's nodes, copy a as written and copy b renamed. The held
# deck runs with uic from these values, so it never searches an operating point of its own.
if {[catch {blocks::node_voltages $nodes 100} voltages]} {
    puts stderr "stability: $voltages"
    exit 1
}
set initial {}
foreach {node value} $voltages {
    if {[regexp {^(xchop_a\.|ch1_a$|ch1b_a$|ch2_a$|ch2b_a$|por_n$)} $node]} continue
    lappend initial ".ic v($node)=$value"
    foreach letter {b c d} {
        if {[regexp {^(xa|xinteg1_a)\.(.*)$} $node -> top rest]} {
            lappend initial ".ic v([string range $top 0 end-1]$letter.$rest)=$value"
        } elseif {[regexp {^(\w+)_a$} $node -> base]} {
            lappend initial ".ic v(${base}_$letter)=$value"
        }
    }
}
set initial [join $initial \n]

# Step sources, relative to the end of the prelude
proc step {at level} {
    return [format "0 0 %.9e 0 %.9e %s" $at [expr {$at + 1e-9}] $level]
}
lassign $steps - at_dm1 - at_cm1 - at_dm2 - at_cm2
set held "stability held copies
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$copy
vsupply supply 0 {vdd}
rsupply supply vdd 1

* clock stopped high in copies a and c (p1) and low in copies b and d (p2), the chopper held in
* state 1 in copies a and b and in state 2 in copies c and d
vclock_a clock_a 0 PWL(0 0 1n {vdd})
rclock_a clock_a clk_a 50
rclock_c clock_a clk_c 50
vclock_b clock_b 0 0
rclock_b clock_b clk_b 50
rclock_d clock_b clk_d 50

* step sources shared by every copy
vdm_p dm_p 0 PWL(0 0 [format %.9e $at_dm1] 0 [format %.9e [expr {$at_dm1 + 1e-9}]] 0.25 [format %.9e $at_dm2] 0.25 [format %.9e [expr {$at_dm2 + 1e-9}]] 0.5)
vdm_n dm_n 0 PWL(0 0 [format %.9e $at_dm1] 0 [format %.9e [expr {$at_dm1 + 1e-9}]] -0.25 [format %.9e $at_dm2] -0.25 [format %.9e [expr {$at_dm2 + 1e-9}]] -0.5)
vcm_1 cm_1 0 PWL([step $at_cm1 0.25])
vcm_2 cm_2 0 PWL([step $at_cm2 0.25])
[instance a 1]
[instance b 1]
[instance c 2]
[instance d 2]
$initial
.options $options
.tran 1n [format %.9e $stop] 0 2n uic
.save v(vdd)
[saves a]
[saves b]
[saves c]
[saves d]
.control
set num_threads=1
run
"
foreach letter {a b c d} {
    append held "let dm1_$letter = v(out1p_$letter) - v(out1n_$letter)
let dm2_$letter = v(x$letter.out2p) - v(x$letter.out2n)
let cm1_$letter = (v(out1p_$letter) + v(out1n_$letter)) / 2
let cm2_$letter = (v(x$letter.out2p) + v(x$letter.out2n)) / 2
let tail_$letter = v(vdd) - v(xinteg1_$letter.$tail)
[modes $letter]
foreach name tail_$letter sum1_cm_$letter out1_cm_$letter sum2_cm_$letter out2_cm_$letter
  meas tran held_\$name find \$name at=[format %.9e $held_at]
end
"
}
append held "echo \"tail_a = \$&held_tail_a\"
echo \"tail_b = \$&held_tail_b\"
echo \"tail_c = \$&held_tail_c\"
echo \"tail_d = \$&held_tail_d\"
echo \"int1_sum_cm_p1_v = \$&held_sum1_cm_a\"
echo \"int1_sum_cm_p2_v = \$&held_sum1_cm_b\"
echo \"int1_out_cm_p1_v = \$&held_out1_cm_a\"
echo \"int1_out_cm_p2_v = \$&held_out1_cm_b\"
echo \"int2_sum_cm_p1_v = \$&held_sum2_cm_a\"
echo \"int2_sum_cm_p2_v = \$&held_sum2_cm_b\"
echo \"int2_out_cm_p1_v = \$&held_out2_cm_a\"
echo \"int2_out_cm_p2_v = \$&held_out2_cm_b\"
"
# Measure each step: overshoot past the final level of a differential step, or the swing back past
# it of a common-mode kick, as a share of the step
foreach {kind at} $steps {
    foreach name [list ${kind}_a ${kind}_b ${kind}_c ${kind}_d] {
        set begin [format %.9e $at]
        set until [format %.9e [expr {$at + $window}]]
        set after_begin [format %.9e [expr {$at + 2e-9}]]
        append held "meas tran before_$name find $name at=$begin
meas tran after_$name find $name at=$until
"
        if {[string match dm* $kind]} {
            append held "meas tran high_$name max $name from=$begin to=$until
meas tran low_$name min $name from=$begin to=$until
let step_$name = after_$name - before_$name
if step_$name > 0
  let over_$name = 100 * (high_$name - after_$name) / step_$name
else
  let over_$name = 100 * (after_$name - low_$name) / (0 - step_$name)
end
echo \"${name}_step_v = \$&step_$name\"
"
        } else {
            append held "meas tran high_$name max $name from=$after_begin to=$until
meas tran low_$name min $name from=$after_begin to=$until
if high_$name - before_$name > before_$name - low_$name
  let over_$name = 100 * (after_$name - low_$name) / (high_$name - after_$name)
else
  let over_$name = 100 * (high_$name - after_$name) / (after_$name - low_$name)
end
"
        }
        append held "echo \"over_$name = \$&over_$name\"\n"
    }
}
append held "rusage totiter tranpoints
.endc
.end"

puts "stability: holding copies a and c in p1 and copies b and d in p2, chopper states 1 and 2, from [expr {[llength $voltages] / 2}] prelude nodes"
if {[catch {blocks::simulate $dir held $held} message]} {
    puts stderr "stability: $message"
    exit 1
}
set values $message

# Print the held and prelude common modes side by side
foreach {name key} {int1_sum_cm sum1 int1_out_cm out1 int2_sum_cm sum2 int2_out_cm out2} {
    puts [format "prelude_%s_v = %.4f" $name [dict get $prelude_values prelude_${name}_v]]
    foreach phase {p1 p2} {
        puts [format "%s_%s_v = %.4f" $name $phase [dict get $values ${name}_${phase}_v]]
    }
}
puts [format "tail_vsd_v = %.4f" [tcl::mathfunc::min {*}[lmap letter {a b c d} {dict get $values tail_$letter}]]]

# Report each phase in each chopper state, then the worst of the four
foreach {row kind} {int1_dm dm1 int1_cm cm1 int2_dm dm2 int2_cm cm2} {
    set p1 [dict get $values over_${kind}_a]
    set p2 [dict get $values over_${kind}_b]
    set p1_crossed [dict get $values over_${kind}_c]
    set p2_crossed [dict get $values over_${kind}_d]
    puts [format "%s_p1_pct = %.5g" $row $p1]
    puts [format "%s_p2_pct = %.5g" $row $p2]
    puts [format "%s_p1_crossed_pct = %.5g" $row $p1_crossed]
    puts [format "%s_p2_crossed_pct = %.5g" $row $p2_crossed]
    puts [format "%s_overshoot_pct = %.5g" $row [expr {max($p1, $p2, $p1_crossed, $p2_crossed)}]]
}
foreach {row kind} {int1_dm_step_mv dm1_b int2_dm_step_mv dm2_b} {
    puts [format "%s = %.2f" $row [expr {1000 * [dict get $values ${kind}_step_v]}]]
}
