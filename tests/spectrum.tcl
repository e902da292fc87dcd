# Spectral measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts spectrum.tcl]
source $script

source [file join $root tests harness.tcl]
set failure_prefix spectrum:

# Return the key=value pairs of one comment line of a case file
proc case_line {file label} {
    global cases
    set handle [open [file join $cases $file] r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#"} break
        if {[regexp "^# $label (.*)\$" $line -> pairs]} {
            set values [dict create]
            foreach pair $pairs {
                lassign [split $pair =] key value
                dict set values $key $value
            }
            return $values
        }
    }
    error "no '# $label' line in $file"
}

# Measure a case file at the bin and band of its expect line, once
proc reading {file} {
    global cases readings
    if {![info exists readings($file)]} {
        set expect [case_line $file expect]
        set samples [spectrum::read_samples [file join $cases $file]]
        set readings($file) [spectrum::measure $samples [dict get $expect bin] [dict get $expect band]]
    }
    return $readings($file)
}

# Compare values of a reading with one comment line of its case file
proc reads {name file label checks} {
    if {[catch {
        set got [reading $file]
        set want [case_line $file $label]
    } message]} {
        result $name 0 $message
        return
    }
    set ok 1
    set details {}
    foreach {key tolerance} $checks {
        if {![dict exists $want $key]} {
            result $name 0 "no $key in the $label line of $file"
            return
        }
        set value [dict get $got $key]
        set target [dict get $want $key]
        if {abs($value - $target) > $tolerance} {
            set ok 0
        }
        lappend details [format "%s %.4f against %.4f" $key $value $target]
    }
    result $name $ok [join $details ", "]
}

# Run the command line and return its exit status and output
proc command {arguments} {
    global script
    if {[catch {exec tclsh $script {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

puts "tone in white noise"
reads "tone in noise, sndr" spectrum_tone_noise.txt expect {sndr_db 0.5}
reads "tone in noise, signal" spectrum_tone_noise.txt expect {signal_dbfs 0.1}

puts "signal level"
reads "half-scale sine at -6.02 dBFS" spectrum_half_scale.txt known {signal_dbfs 0.1}

puts "DC offset"
reads "dc offset left out" spectrum_dc_offset.txt known {sndr_db 0.5 spur_dbfs 0.5 spur_bin 0}

puts "largest spur"
reads "larger spur below the signal" spectrum_spur_below.txt known {spur_dbfs 0.5 spur_bin 0}
reads "larger spur above the signal" spectrum_spur_above.txt known {spur_dbfs 0.5 spur_bin 0}
reads "sndr with the larger spur below" spectrum_spur_below.txt known {sndr_db 0.5}
reads "sndr with the larger spur above" spectrum_spur_above.txt known {sndr_db 0.5}

puts "band edge"
reads "spur just outside the band not read" spectrum_spur_outside.txt known {spur_dbfs 0.5 spur_bin 0}
reads "spur on the band edge read" spectrum_spur_edge.txt known {spur_dbfs 0.5 spur_bin 0}
reads "sndr with a spur just outside the band" spectrum_spur_outside.txt expect {sndr_db 0.5}
reads "sndr with a spur on the band edge" spectrum_spur_edge.txt expect {sndr_db 0.5}

puts "second-order loop bitstreams"
foreach bin {7 9 13 15 19 23 27 29} {
    reads "loop at bin $bin, sndr and signal" spectrum_sd2_bin$bin.txt expect {sndr_db 0.5 signal_dbfs 0.1}
    reads "loop at bin $bin, spur" spectrum_sd2_bin$bin.txt expect {spur_dbfs 0.5 spur_bin 0}
}

puts "reading records"
set path [file join $cases spectrum_sd2_bin7.txt]
set handle [open $path r]
set raw [lsearch -all -inline -not [split [read $handle] \n] #*]
close $handle
set samples [spectrum::read_samples $path]
set mapped [lmap bit [lrange $raw 0 15] {expr {$bit eq "1" ? 1.0 : -1.0}}]
result "bits read as -1 and +1" [expr {[lrange $samples 0 15] eq $mapped && [llength $samples] == 8192}] \
    "[llength $samples] samples, first [lrange $samples 0 3]"
set path [file join $cases spectrum_half_scale.txt]
set handle [open $path r]
set raw [lsearch -all -inline -not [split [read $handle] \n] #*]
close $handle
set samples [spectrum::read_samples $path]
result "reals read as written" [expr {[lindex $samples 0] == [scan [lindex $raw 0] %g] && [llength $samples] == 4096}] \
    "[llength $samples] samples, first [lindex $samples 0]"

puts "refused records"
fails_with "missing file" [list spectrum::read_samples [file join $cases spectrum_no_such_file.txt]] "cannot read"
fails_with "garbled file" [list spectrum::read_samples [file join $cases spectrum_garbled.txt]] "line 102 holds '1x', not a number"
fails_with "bits mixed with reals" [list spectrum::read_samples [file join $cases spectrum_mixed.txt]] "line 202 holds '0.5' in a file of bits"
fails_with "blank line" [list spectrum::read_samples [file join $cases spectrum_blank_line.txt]] "line 302 is blank"
fails_with "empty record" [list spectrum::read_samples [file join $cases spectrum_empty.txt]] "holds no samples"
fails_with "length not a power of 2" \
    [list spectrum::measure [spectrum::read_samples [file join $cases spectrum_length_6000.txt]] 13 23] "6000 samples, not a power of 2"
fails_with "bin sharing a factor with the length" \
    [list spectrum::measure [spectrum::read_samples [file join $cases spectrum_tone_bin12.txt]] 12 16] "not coherent"
fails_with "bin past half the length" {spectrum::measure [lrepeat 64 0.5] 33 40} "not coherent"
fails_with "signal lobe past the band edge" \
    [list spectrum::measure [spectrum::read_samples [file join $cases spectrum_half_scale.txt]] 15 16] "outside the band"
fails_with "signal lobe in the DC bins" \
    [list spectrum::measure [spectrum::read_samples [file join $cases spectrum_half_scale.txt]] 5 16] "reaches the DC bins"
fails_with "sample not a number" {spectrum::measure [lreplace [lrepeat 64 0.5] 5 5 x] 9 16} "sample 5"
fails_with "silent record" {spectrum::measure [lrepeat 4096 0.0] 11 16} "no power at signal bin 11"

puts "command line"
set path [file join $cases spectrum_sd2_bin13.txt]
lassign [command [list $path -bin 13 -fs 2.048e6 -band 8000]] status output
set expect [case_line spectrum_sd2_bin13.txt expect]
set ok [expr {$status == 0 && [llength [split $output \n]] == 4}]
foreach key {sndr_db spur_dbfs spur_bin signal_dbfs} tolerance {0.01 0.01 0 0.01} {
    if {![regexp -line "^$key = (\\S+)\$" $output -> value] || abs($value - [dict get $expect $key]) > $tolerance} {
        set ok 0
    }
}
result "command on a bitstream" $ok "exit $status, output '$output'"
foreach {name arguments} [list \
    "command on a missing file" [list [file join $cases spectrum_no_such_file.txt] -bin 13] \
    "command on a garbled file" [list [file join $cases spectrum_garbled.txt] -bin 13] \
    "command on a bin sharing a factor" [list [file join $cases spectrum_tone_bin12.txt] -bin 12] \
    "command on 6000 samples" [list [file join $cases spectrum_length_6000.txt] -bin 13] \
    "command with the signal outside the band" [list [file join $cases spectrum_half_scale.txt] -bin 15] \
    "command without a bin" [list [file join $cases spectrum_half_scale.txt]] \
    "command with an unknown option" [list [file join $cases spectrum_half_scale.txt] -bin 11 -window hann]] {
    lassign [command $arguments] status output
    result $name [expr {$status > 0 && [string match spectrum:* $output]}] "exit $status, output '$output'"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
