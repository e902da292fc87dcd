# Block runs for the model

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable fs 2.048e6
    variable band 8000.0
}

# The settling bench's circuit and sources
if {[info commands settling::circuit] eq ""} {
    source [file join $blocks::root benches settling.tcl]
}

# Run one ngspice deck and return its "name = value" lines as a dict
proc blocks::simulate {dir name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    puts "blocks: running $name"
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "blocks: ngspice failed on $name: $message (see $log)"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {[regexp -line {^.*([Ee]rror|[Ss]imulation interrupted|doAnalyses|[Tt]imestep too small).*$} $output line]} {
        error "blocks: ngspice reported '$line' in $name (see $log)"
    }
    set values [dict create]
    foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "blocks: $name printed '$key = $value', which is not a number (see $log)"
        }
        dict set values $key $value
    }
    return $values
}

# Take the given keys from a run's values, failing on any that is missing
proc blocks::need {values name keys} {
    set result {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "blocks: $name printed no $key"
        }
        lappend result [dict get $values $key]
    }
    return $result
}

# Read a deck of the project up to the first line that starts with a pattern
proc blocks::deck_head {file stop} {
    variable root
    set handle [open [file join $root benches $file] r]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[string first $stop $line] == 0} {
            return [string map [list {$ROOT} $root] [join $kept \n]]
        }
        if {[string first {.include $ROOT/build/xschem/} $line] == 0} continue
        lappend kept $line
    }
    error "blocks: no line starting '$stop' in benches/$file"
}

# Read the gain bench's peak and beyond levels of the first integrator's output (V)
proc blocks::swing_levels {} {
    variable root
    set file [file join $root benches ota1_gain.sp]
    set handle [open $file r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param peak_out=(\S+) beyond_out=(\S+)$} $text -> peak beyond]
            || ![string is double -strict $peak] || ![string is double -strict $beyond]
            || !($peak > 0.0 && $beyond > $peak)} {
        error "blocks: no '.param peak_out=P beyond_out=B' line with 0 < P < B in benches/ota1_gain.sp"
    }
    return [list $peak $beyond]
}

# Read two columns of a wrdata file
proc blocks::read_columns {file} {
    set handle [open $file r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "blocks: unreadable line in $file: $line"
            }
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] < 2} {
        error "blocks: $file holds no data"
    }
    return $rows
}

# Integrate a density over a frequency range by trapezoids
proc blocks::integrate {points low high} {
    set total 0.0
    foreach {f0 s0} [lrange $points 0 end-2] {f1 s1} [lrange $points 2 end] {
        if {$f1 eq ""} break
        set a [expr {max($f0, $low)}]
        set b [expr {min($f1, $high)}]
        if {$b <= $a} continue
        set sa [expr {$s0 + ($s1 - $s0) * ($a - $f0) / ($f1 - $f0)}]
        set sb [expr {$s0 + ($s1 - $s0) * ($b - $f0) / ($f1 - $f0)}]
        set total [expr {$total + 0.5 * ($sa + $sb) * ($b - $a)}]
    }
    return $total
}

# Control lines for one source's transfer to the first integrator's output, at 5 kHz and over the band
proc blocks::transfer {dir name} {
    return "ac lin 1 5k 5k
let $name = mag(v(outp) - v(outn))
echo \"${name}_gain = \$&$name\"
ac dec 10 10 100k
let ${name}_sweep = mag(v(outp) - v(outn))
wrdata $dir/${name}_sweep.txt ${name}_sweep"
}

# Control lines that print one held level's output, summing-node difference and first OTA gain,
# after the op that holds it
proc blocks::held_level_lines {name} {
    return "let held_mv = 1000 * (v(outp) - v(outn))
let held_sum_mv = 1000 * (v(sump) - v(sumn))
echo \"held_${name}_mv = \$&held_mv\"
echo \"held_${name}_sum_mv = \$&held_sum_mv\"
ac lin 1 1 1
let gain1 = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
echo \"gain1_${name}_db = \$&gain1\""
}

# Small-signal runs of the held integrators: gains, supply rejection, noise, capacitor and resistor checks
proc blocks::held {dir header netlist} {
    variable root
    lassign [swing_levels] peak beyond
    set swing_lines {}
    foreach {name level} [list peak_pos $peak peak_neg -$peak beyond_pos $beyond beyond_neg -$beyond] {
        append swing_lines "alter vlevel dc = $level
op
[held_level_lines $name]
"
    }
    set text "model block runs: held first integrator
.include $header
.include $netlist
.param ac_vdd=0 ac_vref=0 ac_sum=1 ac_sum2=1
.param cmc_rest=0.9 cmc_sign=1 held_level=0 chop_state=1
.include $root/benches/integ1_held.inc

* one Cs1 unit, and one resistor of the bias's own res_high_po size, alone
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vunit unit_top 0 dc 0 ac 0
xpoly poly 0 0 sky130_fd_pr__res_high_po w=1.41 l=44.4
ipoly 0 poly dc 1u ac 0

.control
set num_threads=1
op
let out_diff_mv = 1000 * (v(outp) - v(outn))
let sum_cm = (v(sump) + v(sumn)) / 2
let sum_diff_mv = 1000 * (v(sump) - v(sumn))
let out2_diff_mv = 1000 * (v(out2p) - v(out2n))
let poly_ohm = v(poly) / 1u
echo \"out_diff_mv = \$&out_diff_mv\"
echo \"out2_diff_mv = \$&out2_diff_mv\"
echo \"sum_cm_v = \$&sum_cm\"
echo \"sum_diff_mv = \$&sum_diff_mv\"
echo \"poly_ohm = \$&poly_ohm\"

* dc gain of both OTAs from their scaffold sources
ac lin 1 1 1
let gain1 = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
let gain2 = db((v(out2p) - v(out2n)) / (v(sum2p) - v(sum2n)))
echo \"gain1_db = \$&gain1\"
echo \"gain2_db = \$&gain2\"

* first OTA gain with its output held at the gain bench's peak and beyond levels, both signs
$swing_lines
alter vlevel dc = 0

* signal and supply transfers at 5 kHz
alter vscaffold_p acmag = 0
alter vscaffold_n acmag = 0
alter vscaffold2_p acmag = 0
alter vscaffold2_n acmag = 0
alter vreference acmag = 1
[transfer $dir signal]
alter vreference acmag = 0
alter vsupply acmag = 1
[transfer $dir supply]

* feedback factor from a current into the outputs
alter vsupply acmag = 0
alter iprobe acmag = 1
ac lin 1 1k 1k
let feedback = mag(v(sump) - v(sumn)) / mag(v(outp) - v(outn))
echo \"feedback = \$&feedback\"

* unit capacitance at 1 MHz
alter iprobe acmag = 0
alter vunit acmag = 1
ac lin 1 1meg 1meg
let unit_f = mag(i(vunit)) / (2 * pi * 1e6)
echo \"unit_f = \$&unit_f\"
alter vunit acmag = 0

* output noise with the scaffold, each device's part written out, then with a scaffold ten times weaker
noise v(outp,outn) vreference dec 10 1 1g 1
echo \"onoise_total = \$&onoise_total\"
print all > $dir/noise_devices.txt
setplot previous
wrdata $dir/noise_scaffold.txt onoise_spectrum
alter rscaffold_p = 300e9
alter rscaffold_n = 300e9
noise v(outp,outn) vreference dec 10 1 1g
setplot previous
wrdata $dir/noise_weak_scaffold.txt onoise_spectrum

* thermal noise of the poly resistor against 4kTR
noise v(poly) ipoly lin 2 1k 2k
setplot previous
let poly_density = onoise_spectrum\[0\]
echo \"poly_density = \$&poly_density\"
.endc
.end"
    set values [simulate $dir held $text]
    need $values held {out_diff_mv out2_diff_mv sum_cm_v sum_diff_mv poly_ohm gain1_db gain2_db signal_gain
        supply_gain feedback unit_f onoise_total poly_density gain1_peak_pos_db gain1_peak_neg_db
        gain1_beyond_pos_db gain1_beyond_neg_db held_peak_pos_mv held_peak_neg_mv held_beyond_pos_mv
        held_beyond_neg_mv held_peak_pos_sum_mv held_peak_neg_sum_mv held_beyond_pos_sum_mv held_beyond_neg_sum_mv}

    # A level whose summing nodes left their state at rest was not held: its operating point failed
    # every stepping method and ngspice's transient fallback settled elsewhere. Such a level is held
    # again along a path from rest.
    set paths 0
    foreach {name level} [list peak_pos $peak peak_neg -$peak beyond_pos $beyond beyond_neg -$beyond] {
        if {[held_in_place $values $name $level]} continue
        puts [format "blocks: held at %s, the output stands at %.3f mV and the summing nodes %.3f mV apart against %.3f mV at rest; holding it again along a path" \
            $name [dict get $values held_${name}_mv] [dict get $values held_${name}_sum_mv] [dict get $values sum_diff_mv]]
        set again [held_by_path $dir $header $netlist $name $level]
        foreach key [list held_${name}_mv held_${name}_sum_mv gain1_${name}_db] {
            dict set values $key [dict get $again $key]
        }
        if {![held_in_place $values $name $level]} {
            error [format "blocks: held along a path, %s leaves the output at %.3f mV and the summing nodes %.3f mV apart against %.3f mV at rest" \
                $name [dict get $values held_${name}_mv] [dict get $values held_${name}_sum_mv] [dict get $values sum_diff_mv]]
        }
        incr paths
    }
    dict set values held_paths $paths
    dict set values noise_file [file join $dir noise_scaffold.txt]
    dict set values weak_noise_file [file join $dir noise_weak_scaffold.txt]
    dict set values device_noise_file [file join $dir noise_devices.txt]
    return $values
}

# Whether a held level kept the first OTA in its working state and the scaffold settled: the summing
# nodes within 20 mV of their difference at rest, and the output within 20 mV of the level plus that
# difference. Held at 0.81 V, an OTA of 40 dB moves its summing nodes 8.1 mV, and 20 mV across the
# 30 Gohm scaffold would take 0.7 pA. A state that ngspice's transient fallback left behind stood
# 82 mV and 927 mV away.
proc blocks::held_in_place {values name level} {
    set sum [dict get $values held_${name}_sum_mv]
    set drop [expr {[dict get $values held_${name}_mv] - 1000.0 * $level - $sum}]
    return [expr {abs($sum - [dict get $values sum_diff_mv]) <= 20.0 && abs($drop) <= 20.0}]
}

# Read a node file that wrnodev wrote, as node names and voltages in turn
proc blocks::node_voltages {file least} {
    if {[catch {open $file r} handle]} {
        error "blocks: cannot read the node file $file: $handle"
    }
    set nodes {}
    while {[gets $handle line] >= 0} {
        if {[string index $line 0] eq "*" || [string trim $line] eq ""} continue
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value] || ![string is double -strict $value]} {
            close $handle
            error "blocks: unreadable line in $file: $line"
        }
        lappend nodes $node $value
    }
    close $handle
    if {[llength $nodes] / 2 < $least} {
        error "blocks: only [expr {[llength $nodes] / 2}] nodes in $file, fewer than $least"
    }
    return $nodes
}

# The first integrator held at one swing level, reached along a path from rest: a dc sweep of the
# level in 20 steps, each starting from the one before, writes its nodes, and the held run takes
# them as starting guesses. It prints the same figures as the held run does for that level.
proc blocks::held_by_path {dir header netlist name level} {
    variable root
    set nodes [file join $dir held_${name}_path_nodes.txt]
    file delete $nodes
    set text "model block runs: path from rest to the held level $name
.include $header
.include $netlist
.param ac_vdd=0 ac_vref=0 ac_sum=1 ac_sum2=1
.param cmc_rest=0.9 cmc_sign=1 held_level=0 chop_state=1
.include $root/benches/integ1_held.inc
.control
set num_threads=1
dc vlevel 0 $level [expr {$level / 20.0}]
wrnodev $nodes
.endc
.end"
    simulate $dir held_${name}_path $text
    set guesses [lmap {node value} [node_voltages $nodes 50] {format ".nodeset v(%s)=%s" $node $value}]
    set text "model block runs: held first integrator at $name, from the path's nodes
.include $header
.include $netlist
.param ac_vdd=0 ac_vref=0 ac_sum=1 ac_sum2=1
.param cmc_rest=0.9 cmc_sign=1 held_level=$level chop_state=1
.include $root/benches/integ1_held.inc
[join $guesses \n]
.control
set num_threads=1
op
[held_level_lines $name]
.endc
.end"
    set values [simulate $dir held_$name $text]
    need $values held_$name [list held_${name}_mv held_${name}_sum_mv gain1_${name}_db]
    return $values
}

# Few clocked cycles of both integrators: the error left at the end of each p2
proc blocks::settling {dir header netlist} {
    set text "model block runs: clocked integrators
.include $header
.include $netlist
[settling::circuit 0 [expr {14.5 * $settling::period}]]

.options reltol=1e-4
.tran 1n [format %.9e [expr {14.5 * $settling::period}]] 0 2n
.save v(out1p) v(out1n) v(out2p) v(out2n) v(p2) v(p2e)

.control
set num_threads=1
run
let out1 = v(out1p) - v(out1n)
let out2 = v(out2p) - v(out2n)
wrdata $dir/settling_waves.txt out1 out2 v(p2) v(p2e)
.endc
.end"
    simulate $dir settling $text
    return [settling_errors [read_columns [file join $dir settling_waves.txt]] [expr {0.5 * $::env(SIGNOFF_VDD)}]]
}

# Error left at the end of a phase, from three samples spaced by a time apart at its end
# The tail is taken as one exponential: its ratio r over one spacing gives the rest as
# d r / (1 - r), with d the last move. A ratio outside 0 to ratio_max (ringing, a tail too
# slow to tell from a ramp, or the simulator's own noise) is taken as ratio_max, which bounds
# every tail up to spacing / ln(1 / ratio_max), 780 ns for 40 ns.
namespace eval blocks {
    variable ratio_max 0.95
}
proc blocks::tail_error {first middle last} {
    variable ratio_max
    foreach value [list $first $middle $last] {
        if {![string is double -strict $value]} {
            error "blocks: tail sample '$value' is not a number"
        }
    }
    set before [expr {$middle - $first}]
    set after [expr {$last - $middle}]
    if {$before != 0.0 && $after / $before > 0.0 && $after / $before < $ratio_max} {
        set ratio [expr {$after / $before}]
    } else {
        set ratio $ratio_max
    }
    return [expr {abs($after) * $ratio / (1.0 - $ratio)}]
}

# Worst relative settling error of both integrators over the last 8 integrating phases
# Each phase ends 1 ns before p2e falls. The tail is read at spacings of 20 and 40 ns, and the
# larger error is kept, so that a fast part still dying out at the coarser spacing cannot hide
# a slower one.
proc blocks::settling_errors {rows half} {
    set starts {}
    set ends {}
    set previous {}
    foreach row $rows {
        if {[llength $row] < 8} {
            error "blocks: settling waveform row '$row' has [llength $row] columns, 8 expected"
        }
        lassign $row time out1 - out2 - p2 - p2e
        if {$previous ne ""} {
            lassign $previous - - - - - p2_before - p2e_before
            if {$p2_before < $half && $p2 >= $half} {lappend starts $time}
            if {$p2e_before >= $half && $p2e < $half && [llength $starts] > [llength $ends]} {lappend ends $time}
        }
        set previous $row
    }
    if {[llength $ends] < 10} {
        error "blocks: settling run shows [llength $ends] integrating phases, 10 or more expected"
    }
    set errors {0.0 0.0}
    set count [llength $ends]
    foreach start [lrange $starts $count-8 $count-1] end [lrange $ends end-7 end] {
        set final [expr {$end - 1e-9}]
        foreach column {1 3} index {0 1} {
            set step [expr {abs([sample $rows $final $column] - [sample $rows $start $column])}]
            if {$step < 0.05} continue
            foreach spacing {20e-9 40e-9} {
                set error [tail_error [sample $rows [expr {$final - 2 * $spacing}] $column] \
                    [sample $rows [expr {$final - $spacing}] $column] [sample $rows $final $column]]
                lset errors $index [expr {max([lindex $errors $index], $error / $step)}]
            }
        }
    }
    return [dict create settle1_error [lindex $errors 0] settle2_error [lindex $errors 1]]
}

# Interpolate one column of a waveform at a time
proc blocks::sample {rows time column} {
    set before {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            if {$before eq ""} {return [lindex $row $column]}
            set t0 [lindex $before 0]
            set t1 [lindex $row 0]
            set v0 [lindex $before $column]
            set v1 [lindex $row $column]
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set before $row
    }
    error "blocks: time $time lies beyond the waveform"
}

# Offset of the comparator by bisection on its first decision, as its own bench finds it
proc blocks::comparator {dir header netlist} {
    set text "model block runs: comparator offset
.include $header
.include $netlist
[deck_head comparator.sp {* timed decisions}]
.endc
.end"
    set values [simulate $dir comparator $text]
    lassign [need $values comparator {offset_mv}] offset_mv
    return [dict create comparator_offset_mv $offset_mv]
}

# Read the subcircuits of a netlist: name to ports and instance lines, in lower case
proc blocks::read_cells {file} {
    if {[catch {open $file r} handle]} {
        error "blocks: cannot read netlist $file"
    }
    set text [string tolower [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set name ""
    foreach line $lines {
        regsub -all {'[^']*'|\{[^\}]*\}} $line x line
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            dict set cells $name [dict create ports $ports body {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string index $first 0] eq "x"} {
            dict with cells $name {
                lappend body [lsearch -all -inline -not $words *=*]
            }
        }
    }
    return $cells
}

# Flatten one cell into its MOSFETs: instance path to drain, gate, source and body nets
# Nets of the cell's ports keep the port's name, and inner nets take the instance path.
proc blocks::mosfets {cells cell path {nets {}}} {
    if {![dict exists $cells $cell]} {
        error "blocks: no subcircuit $cell in the netlist"
    }
    if {[dict size $nets] == 0} {
        foreach port [dict get $cells $cell ports] {
            dict set nets $port $port
        }
    }
    set devices [dict create]
    foreach words [dict get $cells $cell body] {
        set instance [lindex $words 0]
        set child [lindex $words end]
        set terminals {}
        foreach net [lrange $words 1 end-1] {
            lappend terminals [expr {[dict exists $nets $net] ? [dict get $nets $net] : "$path.$net"}]
        }
        if {[dict exists $cells $child]} {
            set ports [dict get $cells $child ports]
            if {[llength $ports] != [llength $terminals]} {
                error "blocks: $path.$instance joins [llength $terminals] nets to the [llength $ports] ports of $child"
            }
            set map [dict create]
            foreach port $ports net $terminals {
                dict set map $port $net
            }
            set devices [dict merge $devices [mosfets $cells $child $path.$instance $map]]
        } elseif {[regexp {^sky130_fd_pr__[np]fet} $child]} {
            if {[llength $terminals] != 4} {
                error "blocks: MOSFET $path.$instance has [llength $terminals] terminals, 4 expected"
            }
            dict set devices $path.$instance $terminals
        }
    }
    return $devices
}

# Sort the first integrator's MOSFETs into the amplifier and the switches of the Cs1 network
# A net is a logic level when it is a control port (clock phases, y, yb, tm, apos, aneg) or when a
# MOSFET gated from a logic level joins it to vdd or vss. A MOSFET gated from a logic level is a
# switch, unless its channel touches outp, outn or cmc: those are the CMFB's, which act on the
# output as the amplifier does. Every other MOSFET is the amplifier's (ota1 and the CMFB's bias).
# The rule reads only nets, so it holds on the extracted block, whose devices are renumbered.
proc blocks::classify {devices} {
    set logic {p1 p1b p1e p1eb p2 p2b p2e p2eb y yb tm apos aneg}
    set grown 1
    while {$grown} {
        set grown 0
        dict for {path terminals} $devices {
            lassign $terminals drain gate source
            if {$gate ni $logic} continue
            foreach {rail other} [list $drain $source $source $drain] {
                if {$rail in {vdd vss} && $other ni $logic && $other ni {vdd vss}} {
                    lappend logic $other
                    set grown 1
                }
            }
        }
    }
    set groups [dict create]
    dict for {path terminals} $devices {
        lassign $terminals drain gate source
        if {$gate in $logic && $drain ni {outp outn cmc} && $source ni {outp outn cmc}} {
            dict set groups $path switch
        } else {
            dict set groups $path amplifier
        }
    }
    return $groups
}

# Split the held run's integrated output noise by device: amplifier, switch and other (V rms)
# The first integrator is instance xdut. Devices elsewhere (bias, second integrator, bench
# resistors) are other. The parts must add up to the total in power.
proc blocks::noise_split {file netlist} {
    set groups [classify [mosfets [read_cells $netlist] integ1 xdut]]
    if {[catch {open $file r} handle]} {
        error "blocks: cannot read device noise file $file"
    }
    set lines [split [read $handle] \n]
    close $handle
    set power [dict create amplifier 0.0 switch 0.0 other 0.0]
    set total ""
    set seen 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || ![string match onoise_total* $line]} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "blocks: unreadable line in $file: $line"
        }
        if {$name eq "onoise_total"} {
            set total $value
            continue
        }

        # Each device's total, not its generators (.id, .1overf, _thermal and the like)
        if {[regexp {^onoise_total\.m\.(\S+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> path]} {
            if {[string match xdut.* $path]} {
                if {![dict exists $groups $path]} {
                    error "blocks: $file names MOSFET $path, which the netlist's integ1 does not hold"
                }
                set group [dict get $groups $path]
                incr seen
            } else {
                set group other
            }
        } elseif {[regexp {^onoise_total_r\S+$} $name] && ![regexp {_(1overf|thermal)$} $name]} {
            set group other
        } else {
            continue
        }
        dict set power $group [expr {[dict get $power $group] + $value ** 2}]
    }
    if {$total eq ""} {
        error "blocks: $file holds no onoise_total"
    }
    if {$seen != [dict size $groups]} {
        error "blocks: $file gives the noise of $seen of integ1's [dict size $groups] MOSFETs"
    }
    set sum [expr {[dict get $power amplifier] + [dict get $power switch] + [dict get $power other]}]
    if {abs($sum - $total ** 2) > 0.01 * $total ** 2} {
        error [format "blocks: the device parts of %s add up to %.4g V rms against a total of %.4g V" \
            $file [expr {sqrt($sum)}] $total]
    }
    return [dict create ota_out_v [expr {sqrt([dict get $power amplifier])}] \
        switch_out_v [expr {sqrt([dict get $power switch])}] \
        other_out_v [expr {sqrt([dict get $power other])}] \
        total_out_v $total]
}

# Read an output noise spectrum as the input-referred density, frequency and V^2/Hz in turn
proc blocks::input_density {file beta} {
    set density {}
    foreach row [read_columns $file] {
        lassign $row frequency onoise
        lappend density $frequency [expr {($onoise * $beta) ** 2}]
    }
    return $density
}

# All block runs, turned into the model's parameters
# Without the clocked runs, the chopper, settling and the comparator are taken as ideal.
proc blocks::parameters {dir header netlist temp_c {clocked 1}} {
    variable boltzmann
    variable fs
    variable band
    set held [held $dir $header $netlist]
    if {$clocked} {
        set chopper [chopper $dir $header $netlist]
        set settling [settling $dir $header $netlist]
        set comparator [comparator $dir $header $netlist]
    } else {
        set chopper [dict create chopper_offset_uv 0.0 chopper_rest_offset_uv 0.0 chopper_leak_ppm 0.0]
        set settling [dict create settle1_error 0.0 settle2_error 0.0]
        set comparator [dict create comparator_offset_mv 0.0]
    }

    # The swing levels add to the output at rest, so the gain is taken at the held outputs. They
    # must rise in order, or the scaffold lost the output.
    set outputs [lmap name {beyond_neg peak_neg rest peak_pos beyond_pos} {
        dict get $held [expr {$name eq "rest" ? "out_diff_mv" : "held_${name}_mv"}]
    }]
    foreach lower [lrange $outputs 0 end-1] upper [lrange $outputs 1 end] {
        if {!($upper > $lower)} {
            error "blocks: the held run's outputs at the swing levels, $outputs mV, do not rise"
        }
    }

    # input-referred noise density: the output's, times the feedback factor
    set beta [dict get $held feedback]
    set density [input_density [dict get $held noise_file] $beta]
    set weak_density [input_density [dict get $held weak_noise_file] $beta]

    # white floor, the lowest density up to 10 MHz, and the flicker part's in-band power
    set white {}
    foreach {frequency value} $density {
        if {$frequency <= 1e7 && ($white eq "" || $value < $white)} {set white $value}
    }
    set lowest [expr {$fs / 65536}]
    set in_band [integrate $density $lowest $band]
    set flicker_power [expr {max(0.0, $in_band - $white * ($band - $lowest))}]
    set flicker_v2 [expr {$flicker_power / log($band / $lowest)}]
    set scaffold_pct [expr {100.0 * abs($in_band / [integrate $weak_density $lowest $band] - 1.0)}]

    # per-cycle white noise from the held run's device split, and kT/C of the p1 sample
    set split [noise_split [dict get $held device_noise_file] $netlist]
    set cs [expr {4.0 * [dict get $held unit_f]}]
    set ktc [expr {2.0 * $boltzmann * ($temp_c + 273.15) / $cs}]
    set white_parts [white_noise $split $beta [dict get $held signal_gain] $ktc]

    set psrr_input [supply_rejection [dict get $held signal_gain] [dict get $held supply_gain]]

    # The model's in-band noise spreads the white part to fs/2 and takes the 1/f part from the
    # record's first bin.
    set white_v [dict get $white_parts white_v]
    set poly_expected [expr {sqrt(4.0 * $boltzmann * ($temp_c + 273.15) * [dict get $held poly_ohm])}]
    return [dict create \
        gain1_db [dict get $held gain1_db] \
        gain1_peak_pos_db [dict get $held gain1_peak_pos_db] \
        gain1_peak_neg_db [dict get $held gain1_peak_neg_db] \
        gain1_beyond_pos_db [dict get $held gain1_beyond_pos_db] \
        gain1_beyond_neg_db [dict get $held gain1_beyond_neg_db] \
        out1_peak_pos_mv [dict get $held held_peak_pos_mv] \
        out1_peak_neg_mv [dict get $held held_peak_neg_mv] \
        out1_beyond_pos_mv [dict get $held held_beyond_pos_mv] \
        out1_beyond_neg_mv [dict get $held held_beyond_neg_mv] \
        gain2_db [dict get $held gain2_db] \
        settle1_error [dict get $settling settle1_error] \
        settle2_error [dict get $settling settle2_error] \
        vref_gain [dict get $held signal_gain] \
        feedback [dict get $held feedback] \
        psrr_input_db $psrr_input \
        comparator_offset_mv [dict get $comparator comparator_offset_mv] \
        chopper_offset_uv [dict get $chopper chopper_offset_uv] \
        chopper_rest_offset_uv [dict get $chopper chopper_rest_offset_uv] \
        chopper_leak_ppm [dict get $chopper chopper_leak_ppm] \
        offset1_mv [dict get $held out_diff_mv] \
        out_diff_mv [dict get $held out_diff_mv] \
        out2_diff_mv [dict get $held out2_diff_mv] \
        noise_ota_out_uv [expr {1e6 * [dict get $split ota_out_v]}] \
        noise_switch_out_uv [expr {1e6 * [dict get $split switch_out_v]}] \
        noise_other_out_uv [expr {1e6 * [dict get $split other_out_v]}] \
        noise_ota_uv [expr {1e6 * [dict get $white_parts ota_v]}] \
        noise_switch_uv [expr {1e6 * [dict get $white_parts switch_v]}] \
        noise_other_uv [expr {1e6 * [dict get $white_parts other_v]}] \
        ktc_uv [expr {1e6 * sqrt($ktc)}] \
        noise_white_uv [expr {1e6 * $white_v}] \
        flicker_v2 $flicker_v2 \
        flicker_corner_hz [expr {$flicker_v2 / $white}] \
        held_in_band_uv [expr {1e6 * sqrt($in_band)}] \
        model_in_band_uv [expr {1e6 * sqrt($white_v ** 2 * 2.0 * $band / $fs + $flicker_v2 * log($band / $lowest))}] \
        scaffold_noise_pct $scaffold_pct \
        held_paths [dict get $held held_paths] \
        poly_noise_ratio [expr {[dict get $held poly_density] / $poly_expected}] \
        cs_pf [expr {1e12 * $cs}]]
}

# White noise of one cycle referred to the input (V rms), and its parts
# The amplifier's devices act at the summing node, so their output noise is referred by the
# feedback factor. The switches of the Cs1 network leave their noise as charge on Cs1, which
# reaches the output as the input does, so it is referred by the vref gain (Cs1/Ci1). This part
# is the integrating phase's kT/C on both sides; the p1 sample adds ktc (V^2).
proc blocks::white_noise {split beta vref_gain ktc} {
    foreach {name value} [list feedback $beta "vref gain" $vref_gain kT/C $ktc] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "blocks: the $name '$value' is not a positive number"
        }
    }
    set ota [expr {[dict get $split ota_out_v] * $beta}]
    set switch [expr {[dict get $split switch_out_v] / $vref_gain}]
    set other [expr {[dict get $split other_out_v] * $beta}]
    return [dict create ota_v $ota switch_v $switch other_v $other \
        white_v [expr {sqrt($ktc + $ota ** 2 + $switch ** 2 + $other ** 2)}]]
}

# Supply rejection referred to the input (dB), as the psrr bench refers it: the held transfer
# from vdd to the output over the vref gain, which already is the worst of the coupling paths
proc blocks::supply_rejection {vref_gain supply_gain} {
    foreach {name value} [list "vref gain" $vref_gain "supply gain" $supply_gain] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "blocks: the $name '$value' is not a positive number"
        }
    }
    return [expr {20.0 * log10($vref_gain / $supply_gain)}]
}

# Chopper's residual offset from a short clocked run of the first integrator, inputs at mid-scale
# One integrator is clocked through three windows of four cycles: resting in state 1, chopping,
# then resting in state 2. A window's drift per cycle less the mean of the two resting windows'
# is what chopping adds, since the resting states carry the OTA's offset with opposite signs and
# every other error alike. Decisions run low, high, high, low, so that the reference steps cancel
# in each window, owe nothing to the chopper's fs/2 pattern, and leave the output at 0, +s, 0, -s in
# turn. Each toggle also moves the output by a share of itself (the OTA's own output node swaps
# sides). That share is read apart as the leak, and its part of the chopping drift, at the window's
# mean output, is taken out of the offset.
namespace eval blocks {
    variable chopper_prelude 4
}
proc blocks::chopper_plan {} {
    variable chopper_prelude
    set period $settling::period
    set first $chopper_prelude
    return [dict create period $period \
        rest1 [list $first [expr {$first + 4}]] \
        chopping [list [expr {$first + 4}] [expr {$first + 8}]] \
        rest2 [list [expr {$first + 9}] [expr {$first + 13}]] \
        enable_at [expr {($first + 4.25) * $period}] \
        freeze_at [expr {($first + 9.25) * $period}] \
        stop [expr {($first + 13.5) * $period}]]
}

# Time at which the integrating phase of cycle INDEX - 1 is read, 20 ns before p1 of cycle INDEX
proc blocks::chopper_reading {period index} {
    return [expr {($index + 0.5) * $period - 20e-9}]
}

proc blocks::chopper {dir header netlist} {
    set plan [chopper_plan]
    set period [dict get $plan period]
    set stop [dict get $plan stop]
    set text "model block runs: chopper residual
.include $header
.include $netlist
xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xbias vdd 0 ib1 ib2 bias
xchop vdd 0 p1_chop vdd chop_en ch1 ch1b ch2 ch2b chopclock
xdut vdd 0 vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb ch1 ch1b ch2 ch2b y yb 0 0 0 ib1 out1p out1n sum1p sum1n cmc1 integ1
xload vdd 0 vref out1p out1n p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib2 out2p out2n sum2p sum2n cmc2 integ2

* supplies through their source impedances, inputs at mid-scale through 1 kohm
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10
rinp vref inp 1k
rinn vref inn 1k

* clock through 50 ohm, p1 of cycle k from (k + 0.5) periods
vclock clock_source 0 PULSE(0 {vdd} [format %.9e [expr {$period / 2}]] 1n 1n [format %.9e [expr {$period / 2 - 1e-9}]] [format %.9e $period])
rclock clock_source clk 50

* decisions high in cycles 1 and 2 of every four, changed early in p1
vy y_source 0 PULSE(0 {vdd} [format %.9e [expr {1.5 * $period + 15e-9}]] 1n 1n [format %.9e [expr {2 * $period - 1e-9}]] [format %.9e [expr {4 * $period}]])
ry y_source y 50
vyb yb_source 0 PULSE({vdd} 0 [format %.9e [expr {1.5 * $period + 15e-9}]] 1n 1n [format %.9e [expr {2 * $period - 1e-9}]] [format %.9e [expr {4 * $period}]])
ryb yb_source yb 50

* Chopping starts when chop_en rises, and the toggle's clock is cut after the p1 that enters state 2,
* so the clock generator itself never sees the gate.
vchop_en chop_en 0 PWL(0 0 [format %.9e [dict get $plan enable_at]] 0 [format %.9e [expr {[dict get $plan enable_at] + 1e-9}]] {vdd})
vgate gate 0 PWL(0 1 [format %.9e [dict get $plan freeze_at]] 1 [format %.9e [expr {[dict get $plan freeze_at] + 1e-9}]] 0)
bclock_chop p1_chop 0 v = v(p1) * v(gate)

.options reltol=1e-4
.tran 1n [format %.9e $stop] 0 2n
.save v(out1p) v(out1n) v(ch1) v(ch2)

.control
set num_threads=1
run
let out1 = v(out1p) - v(out1n)
wrdata $dir/chopper_waves.txt out1 v(ch1) v(ch2)
.endc
.end"
    simulate $dir chopper $text
    return [chopper_file [file join $dir chopper_waves.txt] $plan [corner_parameter vref] [expr {0.5 * $::env(SIGNOFF_VDD)}]]
}

# A parameter of the corner, as signoff sets it in the environment
proc blocks::corner_parameter {name} {
    foreach key [list SIGNOFF_[string toupper $name] SIGNOFF_$name] {
        if {[info exists ::env($key)] && [string is double -strict $::env($key)]} {
            return $::env($key)
        }
    }
    error "blocks: the corner's $name is not set in the environment"
}

# The residual from a waveform file that the chopper run wrote
proc blocks::chopper_file {file plan vref {half ""}} {
    if {![file readable $file]} {
        error "blocks: cannot read the chopper waveform $file"
    }
    return [chopper_residual [read_columns $file] $plan $vref $half]
}

# Decision of cycle INDEX in the chopper run
proc blocks::chopper_high {index} {
    return [expr {$index % 4 == 1 || $index % 4 == 2}]
}

# Input-referred residual offset (V) from the run's waveform rows: time, out1, then optionally
# ch1 and ch2 with their own time columns as wrdata writes them
# The reference step a1 vref is read from the resting windows, as half the difference of the
# mean steps under high and under low decisions. The leak is the chopping window's extra step per
# volt of the output it starts from, against the resting steps of the same decision.
proc blocks::chopper_residual {rows plan vref {half ""}} {
    set period [dict get $plan period]
    if {![string is double -strict $vref] || $vref <= 0.0} {
        error "blocks: the reference '$vref' is not a positive number"
    }
    set drifts [dict create]
    set high {}
    set low {}
    set chopped {}
    foreach window {rest1 chopping rest2} {
        lassign [dict get $plan $window] first last
        set readings {}
        for {set index $first} {$index <= $last} {incr index} {
            lappend readings [sample $rows [chopper_reading $period $index] 1]
        }
        dict set drifts $window [expr {([lindex $readings end] - [lindex $readings 0]) / ($last - $first)}]
        for {set index $first} {$index < $last} {incr index} {
            set start [lindex $readings [expr {$index - $first}]]
            set step [expr {[lindex $readings [expr {$index - $first + 1}]] - $start}]
            if {$window eq "chopping"} {
                lappend chopped [list [chopper_high $index] $start $step]
            } elseif {[chopper_high $index]} {
                lappend high $step
            } else {
                lappend low $step
            }
        }
    }
    set high_mean [expr {[tcl::mathop::+ {*}$high] / [llength $high]}]
    set low_mean [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]
    set unit [expr {abs(($high_mean - $low_mean) / 2.0)}]
    if {$unit < 0.01} {
        error [format "blocks: the chopper run's reference step is %.3g V, so the integrator did not integrate" $unit]
    }
    set level [expr {[tcl::mathop::+ {*}[lmap item $chopped {lindex $item 1}]] / [llength $chopped]}]
    set moment 0.0
    set spread 0.0
    foreach item $chopped {
        lassign $item is_high start step
        set moment [expr {$moment + ($start - $level) * ($step - ($is_high ? $high_mean : $low_mean))}]
        set spread [expr {$spread + ($start - $level) ** 2}]
    }
    set leak [expr {$spread > 0.0 ? $moment / $spread : 0.0}]
    dict set drifts chopping [expr {[dict get $drifts chopping] - $leak * $level}]

    # The state in each window, where the run wrote the chopper lines: ch1 high at rest 1, ch2 at rest 2
    if {$half ne "" && [llength [lindex $rows 0]] >= 6} {
        foreach {window column} {rest1 3 rest2 5} {
            lassign [dict get $plan $window] first last
            for {set index $first} {$index < $last} {incr index} {
                if {[sample $rows [chopper_reading $period [expr {$index + 1}]] $column] < $half} {
                    error "blocks: the chopper run left state [string index $window end] in cycle $index"
                }
            }
        }
    }

    set rest [expr {([dict get $drifts rest1] + [dict get $drifts rest2]) / 2.0}]
    set scale [expr {$vref / $unit}]
    return [dict create \
        chopper_offset_uv [expr {1e6 * ([dict get $drifts chopping] - $rest) * $scale}] \
        chopper_rest_offset_uv [expr {1e6 * ([dict get $drifts rest1] - [dict get $drifts rest2]) / 2.0 * $scale}] \
        chopper_common_uv [expr {1e6 * $rest * $scale}] \
        chopper_leak_ppm [expr {1e6 * $leak}] \
        chopper_unit_v $unit]
}

# Run the chopper's block run alone when called as a command with the argument chopper
if {[info exists argv0] && [file tail $argv0] eq "blocks.tcl" && [lindex $argv 0] eq "chopper"} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "blocks: $name is not set"
            exit 2
        }
    }
    file mkdir $env(SIGNOFF_DIR)
    if {[catch {blocks::chopper $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
