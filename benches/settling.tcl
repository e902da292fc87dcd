# First integrator settling bench

namespace eval settling {
    variable period 488.28e-9
    variable edge 1e-9

    # Peak differential output of the first integrator from the behavioural loop (0.62 V at
    # +-0.5 FS). The pattern visits -0.17, +0.17, +peak, +0.17, -0.17, -peak (for peak 0.62 V), so
    # the second integrator's input averages zero and it does not rail during the lead-in.
    variable peak 0.62
    variable level_pre [expr {0.9 - 4 * (0.62 - 0.45)}]
    variable level_small [expr {8 * (0.62 - 0.45) - 0.9}]

    # Measured p2 phases start after this time, where a time point is forced every 0.1 ns
    variable fine [expr {44.9 * 488.28e-9}]
    variable stop [expr {46.75 * 488.28e-9}]
}

# Half of the differential input in cycle INDEX, changed a quarter period before p1; cycle 0
# moves the state from zero to -0.17 V
proc settling::input {index} {
    variable level_pre
    variable level_small
    if {$index < 0} {
        return [expr {$level_pre / 2}]
    }
    return [lindex [list [expr {$level_small / 2}] 0.45 -0.45 [expr {-$level_small / 2}] -0.45 0.45] [expr {$index % 6}]]
}

# Decision in cycle INDEX, changed early in p1 as the comparator does
proc settling::decision {index} {
    if {$index < 1} {
        return 1
    }
    return [lindex {0 0 1 1 1 0} [expr {($index - 1) % 6}]]
}

# PWL points of a stepped waveform from START to STOP, shifted to start at zero. The value
# changes at first + index * period, with a 1 ns edge, to [VALUE index].
proc settling::steps {first value start stop} {
    variable period
    variable edge
    set index [expr {int(floor(($start - $first) / $period))}]
    set points [format "0 %s" [{*}$value $index]]
    while 1 {
        incr index
        set at [expr {$first + $index * $period}]
        if {$at >= $stop} break
        if {$at + $edge <= $start} continue
        set before [expr {$at - $start}]
        set after [expr {$at + $edge - $start}]
        if {$before <= 0} {
            set points [format "0 %s" [{*}$value $index]]
            continue
        }
        append points [format " %.12e %s %.12e %s" $before [{*}$value [expr {$index - 1}]] $after [{*}$value $index]]
    }
    return $points
}

# Inputs and decisions as levels
proc settling::inp {index} {return [format "{vref + %.6g}" [settling::input $index]]}
proc settling::inn {index} {return [format "{vref + %.6g}" [expr {-[settling::input $index]}]]}
proc settling::y {index} {return [expr {[settling::decision $index] ? "{vdd}" : "0"}]}
proc settling::yb {index} {return [expr {[settling::decision $index] ? "0" : "{vdd}"}]}

# The integrators, clock generator and bias with their sources, over the time from START to
# STOP, shifted to start at zero
proc settling::circuit {start stop} {
    variable period
    variable fine
    set t1 [expr {1.25 * $period}]
    set ty [expr {0.5 * $period + 15e-9}]
    set delay [expr {0.5 * $period - fmod($start, $period)}]
    if {$delay < 0} {
        set delay [expr {$delay + $period}]
    }
    set text "xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xbias vdd 0 ib1 ib2 bias
xchop vdd 0 p1 por_n vdd ch1 ch1b ch2 ch2b chopclock
xdut vdd 0 vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb ch1 ch1b ch2 ch2b y yb 0 0 0 ib1 out1p out1n sum1p sum1n cmc1 integ1
xload vdd 0 vref out1p out1n p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib2 out2p out2n sum2p sum2n cmc2 integ2

* chopper toggling from the first p1, its reset released before it
vpor por_n 0 [expr {$start > 0 ? "{vdd}" : "PWL(0 0 100n 0 101n {vdd})"}]

* supplies through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10

* clock through 50 ohm, rising at half periods
vclock clock_source 0 PULSE(0 {vdd} [format %.12e $delay] 1n 1n [format %.12e [expr {$period / 2 - 1e-9}]] [format %.12e $period])
rclock clock_source clk 50

* inputs through 1 kohm, decisions through 50 ohm
vinp inp_source 0 PWL([steps $t1 settling::inp $start $stop])
rinp inp_source inp 1k
vinn inn_source 0 PWL([steps $t1 settling::inn $start $stop])
rinn inn_source inn 1k
vy y_source 0 PWL([steps $ty settling::y $start $stop])
ry y_source y 50
vyb yb_source 0 PWL([steps $ty settling::yb $start $stop])
ryb yb_source yb 50
"
    # Force a time point every 0.1 ns through the measured phases with an idle pulse source
    if {$stop > $fine} {
        append text "vfine fine 0 PULSE(0 1 [format %.12e [expr {max(0.0, $fine - $start)}]] 0.05n 0.05n 0 0.1n)
rfine fine 0 1k
"
    }
    return $text
}

# Run the bench only when called as a command, not when sourced for its circuit
if {[info exists argv0] && [file tail $argv0] eq "settling.tcl"} {
    set root [pwd]
    source [file join $root scripts blocks.tcl]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            puts stderr "settling: $name is not set"
            exit 2
        }
    }
    set dir $env(SIGNOFF_DIR)
    file mkdir $dir
    set period $settling::period
    set split [expr {43.45 * $period}]

    # The lead-in at reltol 1e-4 and a 20 ns step gave the same figures as reltol 1e-5 at 2 ns,
    # as the design notes record; the measured phases keep the tight settings.
    set lead_options "reltol=1e-4"
    set lead_step 20n

    # Clock the lead-in so that every common mode settles, and keep its node voltages
    set nodes [file join $dir lead_nodes.txt]
    set lead "settling lead-in
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[settling::circuit 0 $split]
.options $lead_options
.tran 1n [format %.12e $split] 0 $lead_step
.save v(out1p) v(out1n)
.control
set num_threads=1
run
wrnodev $nodes
.endc
.end"
    puts "settling: clocking [expr {$split / $period}] periods at $env(SIGNOFF_CORNER) ($lead_options, $lead_step maximum step)"
    if {[catch {blocks::simulate $dir lead $lead} message]} {
        puts stderr "settling: $message"
        exit 1
    }
    if {[catch {blocks::node_voltages $nodes 50} voltages]} {
        puts stderr "settling: $voltages"
        exit 1
    }
    set initial [lmap {node value} $voltages {format ".ic v(%s)=%s" $node $value}]

    # Measure two p2 phases, a step up to the peak and a step back down, at reltol 1e-5
    set measured [expr {$settling::fine - $split}]
    set held "settling measured phases
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[settling::circuit $split $settling::stop]
[join $initial \n]
.options reltol=1e-5 abstol=1e-12 vntol=1e-7
.tran 1n [format %.12e [expr {$settling::stop - $split}]] 0 2n uic
.save v(out1p) v(out1n) v(sum1p) v(sum1n) v(p1) v(p1e) v(p2) v(p2e) v(vdd) v(ch1)
.save v(xdut.drainp) v(xdut.drainn)

.control
set num_threads=1
run
let out = v(out1p) - v(out1n)
let out_cm = (v(out1p) + v(out1n)) / 2
let sum_cm = (v(sum1p) + v(sum1n)) / 2
let half = 0.5 * vecmax(v(vdd))

* the two measured p2 phases
meas tran rise_a when v(p2)=\$&half rise=1 td=[format %.12e $measured]
meas tran early_a when v(p2e)=\$&half fall=1 td=\$&rise_a
meas tran rise_b when v(p2)=\$&half rise=2 td=[format %.12e $measured]
meas tran early_b when v(p2e)=\$&half fall=1 td=\$&rise_b

* final level 1 ns before p2e opens the top plates, since the switch edges kick the output after that
let fall_a = early_a - 1n
let fall_b = early_b - 1n

* Each step starts where the output stood as p1 fell, since the chopper's toggle after it kicks the
* output before p2 rises.
let before_a = rise_a - 40n
let before_b = rise_b - 40n
meas tran p1_off_a when v(p1)=\$&half fall=1 td=\$&before_a
meas tran p1_off_b when v(p1)=\$&half fall=1 td=\$&before_b
meas tran start_a find out at=\$&p1_off_a
meas tran final_a find out at=\$&fall_a
meas tran start_b find out at=\$&p1_off_b
meas tran final_b find out at=\$&fall_b
let band_a = 0.001 * abs(final_a - start_a)
let band_b = 0.001 * abs(final_b - start_b)
let error_a = abs(out - final_a)
let error_b = abs(out - final_b)
meas tran settled_a when error_a=\$&band_a cross=LAST from=\$&rise_a to=\$&fall_a
meas tran settled_b when error_b=\$&band_b cross=LAST from=\$&rise_b to=\$&fall_b

let settle_a = (settled_a - rise_a) * 1e9
let settle_b = (settled_b - rise_b) * 1e9
let settle_ns = settle_a
if settle_b > settle_a
  let settle_ns = settle_b
end
let step_a_mv = (final_a - start_a) * 1000
let step_b_mv = (final_b - start_b) * 1000
let peak_mv = final_a * 1000
echo \"step_first_mv = \$&step_a_mv\"
echo \"step_second_mv = \$&step_b_mv\"
echo \"peak_out_mv = \$&peak_mv\"
echo \"settle_first_ns = \$&settle_a\"
echo \"settle_second_ns = \$&settle_b\"
echo \"settle_ns = \$&settle_ns\"

* Drop across the output chopper, the OTA's own node beyond the output it drives, in state 1 while ch1
* is high. Its first 5 ns carry Cs1's charge arriving through Ci1 as p2e closes, and the OTA's slew
* current follows, so the two are read apart.
let straight = v(ch1) gt half
let drop_p = straight * abs(v(xdut.drainp) - v(out1p)) + (1 - straight) * abs(v(xdut.drainp) - v(out1n))
let drop_n = straight * abs(v(xdut.drainn) - v(out1n)) + (1 - straight) * abs(v(xdut.drainn) - v(out1p))
let drop = (drop_p + drop_n + abs(drop_p - drop_n)) / 2
let slew_a = rise_a + 5n
let slew_b = rise_b + 5n
meas tran kick_a max drop from=\$&rise_a to=\$&slew_a
meas tran kick_b max drop from=\$&rise_b to=\$&slew_b
meas tran drop_a max drop from=\$&slew_a to=\$&fall_a
meas tran drop_b max drop from=\$&slew_b to=\$&fall_b
let chop_drop_mv = 1000 * max(drop_a, drop_b)
let chop_kick_mv = 1000 * max(kick_a, kick_b)
echo \"chop_kick_mv = \$&chop_kick_mv\"
meas tran state_a find straight at=\$&rise_a
meas tran state_b find straight at=\$&rise_b
let chop_states = state_a + state_b
echo \"chop_drop_mv = \$&chop_drop_mv\"
echo \"chop_states = \$&chop_states\"

* common modes at the end of the measured step
meas tran out_cm_v find out_cm at=\$&fall_a
meas tran sum_cm_v find sum_cm at=\$&fall_a

* p1 after the step to the peak, while the second integrator samples the output
meas tran p1_rise when v(p1)=\$&half rise=1 td=\$&early_a
meas tran p1_early when v(p1e)=\$&half fall=1 td=\$&p1_rise
meas tran p1_end find out at=\$&p1_early
let p1_band = 0.001 * abs(p1_end)
let p1_error = abs(out - p1_end)
meas tran p1_settled when p1_error=\$&p1_band cross=LAST from=\$&p1_rise to=\$&p1_early
let p1_recovery_ns = (p1_settled - p1_rise) * 1e9
let p1_error_mv = (p1_end - final_a) * 1000
echo \"p1_recovery_ns = \$&p1_recovery_ns\"
echo \"p1_residue_mv = \$&p1_error_mv\"
echo \"out_cm_v = \$&out_cm_v\"
echo \"sum_cm_v = \$&sum_cm_v\"
.endc
.end"
    puts "settling: measuring two integrating phases from [llength $initial] lead-in nodes"
    if {[catch {blocks::simulate $dir measured $held} message]} {
        puts stderr "settling: $message"
        exit 1
    }
    # The residue prints as p1_error_mv, a name the run's log check would take for an error
    dict set message p1_error_mv [dict get $message p1_residue_mv]
    # The two measured phases must take the two chopper states, one each
    if {![dict exists $message chop_states] || [dict get $message chop_states] != 1} {
        puts stderr "settling: the measured phases did not take one chopper state each"
        exit 1
    }
    foreach name {settle_ns settle_first_ns settle_second_ns step_first_mv step_second_mv peak_out_mv p1_recovery_ns p1_error_mv out_cm_v sum_cm_v chop_drop_mv chop_kick_mv} {
        if {![dict exists $message $name]} {
            puts stderr "settling: the measured run printed no $name"
            exit 1
        }
        puts [format "%s = %.5g" $name [dict get $message $name]]
    }
}
