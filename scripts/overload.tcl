# Overload figures

namespace eval overload {}

# Read a lead segment, "LEVEL CYCLES", or nothing when the text is empty
proc overload::lead {text} {
    if {[string trim $text] eq ""} {
        return {}
    }
    if {[llength $text] != 2} {
        error "overload: lead '$text' is not a level and a number of cycles"
    }
    lassign $text level cycles
    if {![string is double -strict $level]} {
        error "overload: lead level '$level' is not a number"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "overload: lead of '$cycles' cycles is not a positive whole number"
    }
    return [list $level $cycles]
}

# Peak differential swing and common-mode range of each integrator between two times
proc overload::window {rows from to} {
    set found 0
    foreach row $rows {
        lassign $row time out1p out1n out2p out2n
        if {$time < $from || $time > $to} continue
        set values [list [expr {abs($out1p - $out1n)}] [expr {abs($out2p - $out2n)}] \
            [expr {0.5 * ($out1p + $out1n)}] [expr {0.5 * ($out2p + $out2n)}]]
        if {!$found} {
            lassign $values peak1 peak2 cm1_low cm2_low
            lassign [lrange $values 2 3] cm1_high cm2_high
            set found 1
            continue
        }
        lassign $values swing1 swing2 cm1 cm2
        set peak1 [expr {max($peak1, $swing1)}]
        set peak2 [expr {max($peak2, $swing2)}]
        set cm1_low [expr {min($cm1_low, $cm1)}]
        set cm1_high [expr {max($cm1_high, $cm1)}]
        set cm2_low [expr {min($cm2_low, $cm2)}]
        set cm2_high [expr {max($cm2_high, $cm2)}]
    }
    if {!$found} {
        error "overload: no time point between $from and $to s"
    }
    return [dict create out1_peak_v $peak1 out2_peak_v $peak2 \
        out1_cm_low_v $cm1_low out1_cm_high_v $cm1_high out2_cm_low_v $cm2_low out2_cm_high_v $cm2_high]
}

# Differential outputs and common modes at given times, interpolated between time points
proc overload::sample {rows times} {
    set samples {}
    set index 0
    set last [expr {[llength $rows] - 1}]
    foreach time $times {
        while {$index < $last && [lindex $rows [expr {$index + 1}] 0] < $time} {
            incr index
        }
        if {$index >= $last || [lindex $rows $index 0] > $time} {
            error "overload: time $time s lies outside the waveform"
        }
        lassign [lindex $rows $index] t0 a0 b0 c0 d0
        lassign [lindex $rows [expr {$index + 1}]] t1 a1 b1 c1 d1
        set weight [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
        set values {}
        foreach before [list $a0 $b0 $c0 $d0] after [list $a1 $b1 $c1 $d1] {
            lappend values [expr {$before + $weight * ($after - $before)}]
        }
        lassign $values out1p out1n out2p out2n
        lappend samples [list [expr {$out1p - $out1n}] [expr {$out2p - $out2n}] \
            [expr {0.5 * ($out1p + $out1n)}] [expr {0.5 * ($out2p + $out2n)}]]
    }
    return $samples
}

# Each integrator's held state and common mode after every cycle, read in the middle of the next p1
proc overload::states {rows first_edge period cycles} {
    set times {}
    for {set cycle 0} {$cycle < $cycles - 1} {incr cycle} {
        lappend times [expr {$first_edge + ($cycle + 1.25) * $period}]
    }
    return [sample $rows $times]
}

# Read the model's states, two differential outputs (V) a line
proc overload::read_states {file} {
    if {![file readable $file]} {
        error "overload: cannot read '$file'"
    }
    set handle [open $file r]
    set states {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            close $handle
            error "overload: $file line $number holds '$line', not two voltages"
        }
        lappend states $fields
    }
    close $handle
    if {[llength $states] == 0} {
        error "overload: $file holds no states"
    }
    return $states
}

# Peak state of each integrator over cycles first to last
proc overload::state_peaks {states first last} {
    if {$first < 0 || $last >= [llength $states] || $last < $first} {
        error "overload: cycles $first to $last lie outside [llength $states] states"
    }
    set peak1 0.0
    set peak2 0.0
    foreach state [lrange $states $first $last] {
        lassign $state first_v second_v
        set peak1 [expr {max($peak1, abs($first_v))}]
        set peak2 [expr {max($peak2, abs($second_v))}]
    }
    return [list $peak1 $peak2]
}

# Lowest and highest held common mode of each integrator over cycles first to last
proc overload::held_common_modes {states first last} {
    if {$first < 0 || $last >= [llength $states] || $last < $first} {
        error "overload: cycles $first to $last lie outside [llength $states] states"
    }
    lassign [lrange [lindex $states $first] 2 3] low1 low2
    lassign [list $low1 $low2] high1 high2
    foreach state [lrange $states $first $last] {
        lassign [lrange $state 2 3] cm1 cm2
        set low1 [expr {min($low1, $cm1)}]
        set high1 [expr {max($high1, $cm1)}]
        set low2 [expr {min($low2, $cm2)}]
        set high2 [expr {max($high2, $cm2)}]
    }
    return [list $low1 $high1 $low2 $high2]
}

# Cycles from the end of the overload until both states stay within the given swings
proc overload::recovery {states after limit1 limit2} {
    set last [expr {$after - 1}]
    for {set cycle $after} {$cycle < [llength $states]} {incr cycle} {
        lassign [lindex $states $cycle] first_v second_v
        if {abs($first_v) > $limit1 || abs($second_v) > $limit2} {
            set last $cycle
        }
    }
    return [expr {$last + 1 - $after}]
}

# The model's limits from the saturated states of an overload run, the same on either side
proc overload::clip_parameters {figures} {
    set parameters [dict create]
    foreach stage {1 2} {
        set key out${stage}_overload_state_v
        if {![dict exists $figures $key]} {
            error "overload: no $key to limit integrator $stage"
        }
        set limit [dict get $figures $key]
        if {![string is double -strict $limit] || $limit <= 0.0} {
            error "overload: $key is '$limit', not a positive swing"
        }
        dict set parameters CLIP${stage}_LOW_V [expr {-$limit}]
        dict set parameters CLIP${stage}_HIGH_V $limit
    }
    return $parameters
}

# Figures of an overload run: the window peaks and common modes, the held states and the recovery
# Cycles are counted from the start of the run, the overload from cycle lead_start to settle_start.
proc overload::figures {rows first_edge period cycles lead_start level_start settle} {
    set time_of [list apply {{first_edge period cycle} {expr {$first_edge + $cycle * $period}}} $first_edge $period]
    set result [dict create]
    foreach {name from to} [list overload $lead_start $level_start after $level_start $cycles \
            decoded [expr {$level_start + $settle}] $cycles] {
        dict for {key value} [window $rows [{*}$time_of $from] [{*}$time_of $to]] {
            dict set result [string map [list out1_ out1_${name}_ out2_ out2_${name}_] $key] $value
        }
    }
    set states [states $rows $first_edge $period $cycles]
    dict set result states $states
    set last [expr {[llength $states] - 1}]
    foreach {name from to} [list overload $lead_start [expr {$level_start - 1}] after $level_start $last \
            decoded [expr {$level_start + $settle}] $last] {
        foreach key {out1_held_cm_low_v out1_held_cm_high_v out2_held_cm_low_v out2_held_cm_high_v} \
                value [held_common_modes $states $from $to] {
            dict set result [string map [list held_ ${name}_held_] $key] $value
        }
    }
    dict merge $result [state_figures $states $lead_start $level_start $settle]
}

# Figures of one run's states, transistors' or model's
proc overload::state_figures {states lead_start level_start settle} {
    lassign [state_peaks $states $lead_start [expr {$level_start - 1}]] peak1 peak2
    lassign [state_peaks $states [expr {$level_start + $settle}] [expr {[llength $states] - 1}]] normal1 normal2
    return [dict create out1_overload_state_v $peak1 out2_overload_state_v $peak2 \
        out1_decoded_state_v $normal1 out2_decoded_state_v $normal2 \
        recovery_cycles [recovery $states $level_start $normal1 $normal2]]
}
