# Block runs for the model

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable fs 2.048e6
    variable band 8000.0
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

# Small-signal runs of the held integrators: gains, supply rejection, noise, capacitor and resistor checks
proc blocks::held {dir header netlist} {
    variable root
    set text "model block runs: held first integrator
.include $header
.include $netlist
.param ac_vdd=0 ac_vref=0 ac_sum=1 ac_sum2=1
.param cmc_rest=0.9 cmc_sign=1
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
let out2_diff_mv = 1000 * (v(out2p) - v(out2n))
let poly_ohm = v(poly) / 1u
echo \"out_diff_mv = \$&out_diff_mv\"
echo \"out2_diff_mv = \$&out2_diff_mv\"
echo \"sum_cm_v = \$&sum_cm\"
echo \"poly_ohm = \$&poly_ohm\"

* dc gain of both OTAs from their scaffold sources
ac lin 1 1 1
let gain1 = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
let gain2 = db((v(out2p) - v(out2n)) / (v(sum2p) - v(sum2n)))
echo \"gain1_db = \$&gain1\"
echo \"gain2_db = \$&gain2\"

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

* output noise with the scaffold, then with a scaffold ten times weaker
noise v(outp,outn) vreference dec 10 1 1g
echo \"onoise_total = \$&onoise_total\"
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
    lassign [need $values held {out_diff_mv out2_diff_mv sum_cm_v poly_ohm gain1_db gain2_db signal_gain supply_gain feedback unit_f onoise_total poly_density}] \
        out_diff_mv out2_diff_mv sum_cm_v poly_ohm gain1_db gain2_db signal_gain supply_gain feedback unit_f onoise_total poly_density
    dict set values noise_file [file join $dir noise_scaffold.txt]
    dict set values weak_noise_file [file join $dir noise_weak_scaffold.txt]
    return $values
}

# Few clocked cycles of both integrators: the error left at the end of each p2
# The error is bounded by the output's move over the last 40 ns of p2, against the step.
proc blocks::settling {dir header netlist} {
    set text "model block runs: clocked integrators
.include $header
.include $netlist
[deck_head settling.sp .options]

.options reltol=1e-4
.tran 1n {14.5*period} 0 2n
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

    # find each p2 and its early edge, then the steps and residues over the last 8 cycles
    set rows [read_columns [file join $dir settling_waves.txt]]
    set half [expr {0.5 * $::env(SIGNOFF_VDD)}]
    set starts {}
    set ends {}
    set previous {}
    foreach row $rows {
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
            set begin_value [sample $rows $start $column]
            set final_value [sample $rows $final $column]
            set earlier_value [sample $rows [expr {$final - 40e-9}] $column]
            set step [expr {abs($final_value - $begin_value)}]
            if {$step < 0.05} continue
            set error [expr {abs($final_value - $earlier_value) / $step}]
            lset errors $index [expr {max([lindex $errors $index], $error)}]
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
# Without the clocked runs, settling and the comparator are taken as ideal.
proc blocks::parameters {dir header netlist temp_c {clocked 1}} {
    variable boltzmann
    variable fs
    variable band
    set held [held $dir $header $netlist]
    if {$clocked} {
        set settling [settling $dir $header $netlist]
        set comparator [comparator $dir $header $netlist]
    } else {
        set settling [dict create settle1_error 0.0 settle2_error 0.0]
        set comparator [dict create comparator_offset_mv 0.0]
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

    # per-cycle white noise: the sampled p2 noise plus kT/C of the p1 sample on both sides
    set cs [expr {4.0 * [dict get $held unit_f]}]
    set kelvin [expr {$temp_c + 273.15}]
    set ktc [expr {2.0 * $boltzmann * $kelvin / $cs}]
    set sampled [expr {([dict get $held onoise_total] * $beta) ** 2}]
    set white_v [expr {sqrt($ktc + $sampled)}]

    # supply rejection referred to the input, as the psrr bench refers it
    set psrr_input [expr {20.0 * log10([dict get $held signal_gain] / [dict get $held supply_gain]) + 20.0 * log10($beta)}]

    # The model's in-band noise spreads the white part to fs/2 and takes the 1/f part from the
    # record's first bin.
    set poly_expected [expr {sqrt(4.0 * $boltzmann * $kelvin * [dict get $held poly_ohm])}]
    return [dict create \
        gain1_db [dict get $held gain1_db] \
        gain2_db [dict get $held gain2_db] \
        settle1_error [dict get $settling settle1_error] \
        settle2_error [dict get $settling settle2_error] \
        psrr_input_db $psrr_input \
        comparator_offset_mv [dict get $comparator comparator_offset_mv] \
        offset1_mv [dict get $held out_diff_mv] \
        out_diff_mv [dict get $held out_diff_mv] \
        out2_diff_mv [dict get $held out2_diff_mv] \
        noise_white_uv [expr {1e6 * $white_v}] \
        ktc_uv [expr {1e6 * sqrt($ktc)}] \
        flicker_v2 $flicker_v2 \
        flicker_corner_hz [expr {$flicker_v2 / $white}] \
        held_in_band_uv [expr {1e6 * sqrt($in_band)}] \
        model_in_band_uv [expr {1e6 * sqrt(($ktc + $sampled) * 2.0 * $band / $fs + $flicker_v2 * log($band / $lowest))}] \
        scaffold_noise_pct $scaffold_pct \
        poly_noise_ratio [expr {[dict get $held poly_density] / $poly_expected}] \
        cs_pf [expr {1e12 * $cs}]]
}
