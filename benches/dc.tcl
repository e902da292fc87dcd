# DC level bench

set root [pwd]
source [file join $root scripts dcest.tcl]
source [file join $root scripts blocks.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts rawfile.tcl]
source [file join $root scripts overload.tcl]

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "dc: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir

# Take an override from the environment, or the default
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Simulator settings, relaxed unless a reference run asks for tight ones
set options [setting DC_OPTIONS "reltol=1e-4 klu"]
set max_step [setting DC_MAX_STEP 20n]
set ramp [setting DC_RAMP 1e-6]
set chop [setting DC_CHOP 1]
if {$chop ni {0 1}} {
    puts stderr "dc: DC_CHOP is '$chop', not 0 or 1"
    exit 2
}

# Conversion plan
set period [expr {1.0 / 2.048e6}]
set ramp_cycles 0
if {$ramp > 1e-6} {
    set ramp_cycles [expr {int(ceil(($ramp - 1e-6) / $period))}]
}
set hold [expr {[setting DC_HOLD 41] + $ramp_cycles}]
set settle 32
set length 128
set levels [setting DC_LEVELS {-0.5 0.0 0.5}]
set segment [expr {$settle + $length}]

# A lead segment ("LEVEL CYCLES") between the hold and the first level is driven but not decoded.
if {[catch {overload::lead [setting DC_LEAD ""]} lead]} {
    puts stderr "dc: DC_LEAD: $lead"
    exit 2
}
lassign [concat $lead 0 0] lead_level lead_cycles
set first_level [expr {$hold + $lead_cycles}]
set cycles [expr {$first_level + $segment * [llength $levels]}]
set stop [expr {($cycles + 0.75) * $period}]
set first_edge [expr {0.5 * $period}]

# Build the input steps, one level a segment
set inp "0 [expr {0.9 + 0.45 * [lindex $levels 0]}]"
set inn "0 [expr {0.9 - 0.45 * [lindex $levels 0]}]"
if {$lead_cycles > 0} {
    set from [lindex $levels 0]
    foreach cycle [list $hold $first_level] to [list $lead_level [lindex $levels 0]] {
        set start [expr {$first_edge + ($cycle - 0.25) * $period}]
        append inp [format " %.9e %.6f %.9e %.6f" $start [expr {0.9 + 0.45 * $from}] [expr {$start + 10e-9}] [expr {0.9 + 0.45 * $to}]]
        append inn [format " %.9e %.6f %.9e %.6f" $start [expr {0.9 - 0.45 * $from}] [expr {$start + 10e-9}] [expr {0.9 - 0.45 * $to}]]
        set from $to
    }
}
for {set index 1} {$index < [llength $levels]} {incr index} {
    set level [lindex $levels $index]
    set start [expr {$first_edge + ($first_level + $segment * $index) * $period - 0.25 * $period}]
    set previous [lindex $levels [expr {$index - 1}]]
    append inp [format " %.9e %.6f %.9e %.6f" $start [expr {0.9 + 0.45 * $previous}] [expr {$start + 10e-9}] [expr {0.9 + 0.45 * $level}]]
    append inn [format " %.9e %.6f %.9e %.6f" $start [expr {0.9 - 0.45 * $previous}] [expr {$start + 10e-9}] [expr {0.9 - 0.45 * $level}]]
}

# Write the deck
set deck [file join $dir dc.sp]
set handle [open $deck w]
puts $handle "modulator dc levels
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/modulator.spice

xmod vdd 0 vref clk inp inn 0 0 0 por_n chop_en dout modulator
cdout dout 0 20f

* power-on reset released at the end of the hold, chopper [expr {$chop ? "toggling" : "resting"}]
vpor por_n 0 PWL(0 0 [format %.9e [expr {$first_edge + $hold * $period}]] 0 [format %.9e [expr {$first_edge + $hold * $period + 1e-9}]] {vdd})
vchop_en chop_en 0 [expr {$chop ? "{vdd}" : "0"}]

* supply ramp through 1 ohm, then the hold; a ramp longer than 1 us adds its own cycles
vsupply supply 0 PWL(0 0 [format %.9e $ramp] {vdd})
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10

* clock and inputs through their source impedances
vclock clock_source 0 PULSE(0 {vdd} [format %.9e $first_edge] 1n 1n [format %.9e [expr {$period / 2 - 1e-9}]] [format %.9e $period])
rclock clock_source clk 50
vinp inp_source 0 PWL($inp)
rinp inp_source inp 1k
vinn inn_source 0 PWL($inn)
rinn inn_source inn 1k

* The relaxed settings decode the same levels as reltol 1e-5 at a 1 ns step, as the design notes record.
* The deck has no control block, so that ngspice writes its raw file as it goes.
.options $options acct
.ic v(xmod.y)=0 v(xmod.yb)={vdd}
.tran 1n [format %.9e $stop] 0 $max_step
.save v(clk) v(dout) i(vsupply) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
.end"
close $handle

# Run ngspice, reporting each level as the transient starts and ends it
puts "dc: simulating $cycles cycles at $env(SIGNOFF_CORNER) ($options, $max_step maximum step, chopper [expr {$chop ? "toggling" : "resting"}])"
set conversion [expr {$first_edge + $hold * $period}]
set marks [list $conversion "dc: the hold of $hold cycles has ended"]
if {$lead_cycles > 0} {
    lappend marks [expr {$first_edge + $first_level * $period}] "dc: the lead at $lead_level has ended"
}
set index 0
foreach level $levels {
    set start [expr {$first_edge + ($first_level + $segment * $index) * $period}]
    incr index
    lappend marks $start "dc: level $level has started ($index of [llength $levels])"
    lappend marks [expr {$start + $segment * $period}] "dc: level $level has ended"
}
set log [file join $dir dc.log]
set raw [file join $dir dc.raw]
file delete $raw
set started [clock milliseconds]
set output [open $log w]
set pipe [open |[list ngspice -b -r $raw $deck 2>@1] r]
fconfigure $pipe -blocking 0
while {1} {
    puts -nonewline $output [read $pipe]
    if {[eof $pipe]} break
    after 5000
    set reached [rawfile::last_time $raw]
    while {[llength $marks] > 0 && $reached >= [lindex $marks 0]} {
        puts [lindex $marks 1]
        flush stdout
        set marks [lrange $marks 2 end]
    }
}
close $output
fconfigure $pipe -blocking 1
if {[catch {close $pipe} message]} {
    puts stderr "dc: ngspice failed: $message (see $log)"
    exit 1
}
set wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
set handle [open $log r]
set text [read $handle]
close $handle
if {![regexp -line {^Total analysis time \(seconds\) = ([0-9.]+)} $text -> cpu_s]} {
    set cpu_s $wall_s
}
puts [format "dc: %d cycles took %.1f s of analysis, %.1f s of wall time" $cycles $cpu_s $wall_s]
if {[regexp -line {^.*(Error|[Ss]imulation interrupted|doAnalyses).*$} $text line]} {
    puts stderr "dc: ngspice reported '$line' (see $log)"
    exit 1
}
if {[regexp -line {^Transient timepoints = (\d+)} $text -> points]} {
    puts "tranpoints = $points"
}

# Read the saved waves
if {[catch {
    set waves [rawfile::columns $raw {time v(clk) v(dout) i(vsupply) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)}]
} message]} {
    puts stderr "dc: $message"
    exit 1
}
set times [dict get $waves time]

# Average the supply current and take the peak swings over the conversion only, since the
# outputs rail while the bias starts
set finish [expr {$first_edge + $cycles * $period}]
set charge 0.0
set out1_peak_v 0.0
set out2_peak_v 0.0
set previous_time ""
foreach time $times current [dict get $waves i(vsupply)] out1p [dict get $waves v(xmod.out1p)] \
        out1n [dict get $waves v(xmod.out1n)] out2p [dict get $waves v(xmod.out2p)] out2n [dict get $waves v(xmod.out2n)] {
    if {$time >= $conversion && $time <= $finish} {
        set out1_peak_v [expr {max($out1_peak_v, abs($out1p - $out1n))}]
        set out2_peak_v [expr {max($out2_peak_v, abs($out2p - $out2n))}]
        if {$previous_time ne "" && $previous_time >= $conversion} {
            set charge [expr {$charge + 0.5 * ($current + $previous_current) * ($time - $previous_time)}]
        }
    }
    set previous_time $time
    set previous_current $current
}
set idd_ma [expr {-1000.0 * $charge / ($finish - $conversion)}]
file delete $raw

# Sample dout on each falling clock edge
set bits {}
set previous_clock ""
set threshold [expr {0.5 * $env(SIGNOFF_VDD)}]
foreach time $times clock [dict get $waves v(clk)] data [dict get $waves v(dout)] {
    if {$previous_clock ne "" && $previous_clock >= $threshold && $clock < $threshold && $time > $first_edge} {
        lappend bits [expr {$data >= $threshold ? 1 : 0}]
    }
    set previous_clock $clock
}
if {[llength $bits] < $cycles} {
    puts stderr "dc: [llength $bits] clock edges found, $cycles expected"
    exit 1
}

# Keep the bits for comparisons between runs
set handle [open [file join $dir dc_bits.txt] w]
puts $handle [join $bits \n]
close $handle

# Decode each level
set decoded {}
set names {}
set index 0
foreach level $levels {
    set start [expr {$first_level + $segment * $index}]
    incr index
    set value [dcest::level [lrange $bits $start [expr {$start + $segment - 1}]] $settle $length]
    lappend decoded $value
    puts [format "level_%s = %.5f" [string map {- minus . p} $level] $value]
}
lassign [dcest::worst_error $decoded $levels] error_pct worst_level
puts [format "error_pct = %.4f" $error_pct]

# Print the integrators' swings and common modes through the lead and after it
if {$lead_cycles > 0} {
    if {[catch {
        set rows [lmap time $times out1p [dict get $waves v(xmod.out1p)] out1n [dict get $waves v(xmod.out1n)] \
            out2p [dict get $waves v(xmod.out2p)] out2n [dict get $waves v(xmod.out2n)] {list $time $out1p $out1n $out2p $out2n}]
        set overload [overload::figures $rows $first_edge $period $cycles $hold $first_level $settle]
    } message]} {
        puts stderr "dc: $message"
        exit 1
    }
    dict for {key value} $overload {
        if {$key ne "states"} {puts "$key = [format [expr {$key eq "recovery_cycles" ? "%d" : "%.4f"}] $value]"}
    }
}

# Convert the same plan with the model at this corner, from its own block runs
# Mismatch samples skip it, since the model takes no mismatch of its own at the levels.
set handle [open $env(SIGNOFF_HEADER) r]
set mismatch [regexp -line {^\.param MC_MM_SWITCH=1} [read $handle]]
close $handle
if {!$mismatch} {
    if {[llength $levels] > 3} {
        puts stderr "dc: the model converts up to three levels, [llength $levels] were asked for"
        exit 1
    }
    if {[catch {
        set figures [blocks::parameters $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_TEMP)]
        set parameters [dict merge [model::parameters $figures $env(SIGNOFF_VDD)] {SEED 1 START1 0.0 START2 0.0}]
        set plan [list cycles=$cycles hold=$hold segment=$segment vdd=$env(SIGNOFF_VDD)]
        for {set index 0} {$index < [llength $levels]} {incr index} {
            lappend plan level$index=[lindex $levels $index]
        }

        # Limit the model's integrators at the saturated states, and keep an unlimited record beside it
        if {$lead_cycles > 0} {
            lappend plan lead_level=$lead_level lead_cycles=$lead_cycles reset_cycles=$hold
            set unlimited_bits [dcest::read_bits [model::record $dir dc_model_unlimited $parameters \
                [concat $plan [list states=[file join $dir dc_model_unlimited_states.txt]]]]]
            set parameters [dict merge $parameters [overload::clip_parameters $overload]]
            lappend plan states=[file join $dir dc_model_states.txt]
        }
        set model_bits [dcest::read_bits [model::record $dir dc_model $parameters $plan]]
    } message]} {
        puts stderr "dc: $message"
        exit 1
    }
    set model_decoded {}
    set agree_pct 0.0
    set index 0
    foreach level $levels transistor_level $decoded {
        set start [expr {$first_level + $segment * $index}]
        incr index
        set value [dcest::level [lrange $model_bits $start [expr {$start + $segment - 1}]] $settle $length]
        lappend model_decoded $value
        puts [format "model_level_%s = %.5f" [string map {- minus . p} $level] $value]
        set agree_pct [expr {max($agree_pct, 100.0 * abs($value - $transistor_level))}]
    }
    puts [format "model_agree_pct = %.4f" $agree_pct]

    # Compare the model's states with the transistors', limited and not
    if {$lead_cycles > 0} {
        set unlimited [dcest::level [lrange $unlimited_bits $first_level [expr {$first_level + $segment - 1}]] $settle $length]
        puts [format "model_unlimited_level_%s = %.5f" [string map {- minus . p} [lindex $levels 0]] $unlimited]
        foreach {prefix name} {model dc_model_states model_unlimited dc_model_unlimited_states} {
            if {[catch {
                set states [overload::read_states [file join $dir $name.txt]]
                set model_overload [overload::state_figures $states $hold $first_level $settle]
            } message]} {
                puts stderr "dc: $message"
                exit 1
            }
            dict for {key value} $model_overload {
                puts "${prefix}_$key = [format [expr {$key eq "recovery_cycles" ? "%d" : "%.4f"}] $value]"
            }
        }
    }
}
puts [format "idd_ma = %.5f" $idd_ma]
puts [format "out1_peak_v = %.4f" $out1_peak_v]
puts [format "out2_peak_v = %.4f" $out2_peak_v]
puts [format "cpu_s = %.1f" $cpu_s]
