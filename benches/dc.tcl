# DC level bench

set root [pwd]
source [file join $root scripts dcest.tcl]

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "dc: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir

# Conversion plan
set period [expr {1.0 / 2.048e6}]
set hold 41
set settle 32
set length 128
set levels {-0.5 0.0 0.5}
set segment [expr {$settle + $length}]
set cycles [expr {$hold + $segment * [llength $levels]}]
set stop [expr {($cycles + 0.75) * $period}]
set first_edge [expr {0.5 * $period}]

# Build the input steps, one level a segment
set inp "0 [expr {0.9 + 0.45 * [lindex $levels 0]}]"
set inn "0 [expr {0.9 - 0.45 * [lindex $levels 0]}]"
for {set index 1} {$index < [llength $levels]} {incr index} {
    set level [lindex $levels $index]
    set start [expr {$first_edge + ($hold + $segment * $index) * $period - 0.25 * $period}]
    set previous [lindex $levels [expr {$index - 1}]]
    append inp [format " %.9e %.6f %.9e %.6f" $start [expr {0.9 + 0.45 * $previous}] [expr {$start + 10e-9}] [expr {0.9 + 0.45 * $level}]]
    append inn [format " %.9e %.6f %.9e %.6f" $start [expr {0.9 - 0.45 * $previous}] [expr {$start + 10e-9}] [expr {0.9 - 0.45 * $level}]]
}

# Write the deck
set deck [file join $dir dc.sp]
set waves [file join $dir dc_waves.txt]
set handle [open $deck w]
puts $handle "modulator dc levels
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/modulator.spice

xmod vdd 0 vref clk inp inn 0 0 0 dout modulator
cdout dout 0 20f

* supply ramp through 1 ohm, then 41 cycles of hold
vsupply supply 0 PWL(0 0 1u {vdd})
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

* reltol 1e-4 keeps the comparator's millivolt decisions right; KLU and a 5 ns step limit save about half the time
.options reltol=1e-4 klu
.ic v(xmod.y)=0 v(xmod.yb)={vdd}
.tran 1n [format %.9e $stop] 0 5n
.save v(clk) v(dout) i(vsupply)

.control
set num_threads=1
run
wrdata $waves v(clk) v(dout)
meas tran supply_avg avg i(vsupply) from=[format %.9e [expr {$first_edge + $hold * $period}]] to=[format %.9e [expr {$first_edge + $cycles * $period}]]
let idd_ma = -supply_avg * 1000
echo \"idd_ma = \$&idd_ma\"
.endc
.end"
close $handle

# Run ngspice
puts "dc: simulating $cycles cycles at $env(SIGNOFF_CORNER)"
set log [file join $dir dc.log]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    puts stderr "dc: ngspice failed: $message (see $log)"
    exit 1
}
set handle [open $log r]
set text [read $handle]
close $handle
if {![regexp -line {^idd_ma = ([-0-9.eE+]+)} $text -> idd_ma]} {
    puts stderr "dc: no supply current in $log"
    exit 1
}
if {[regexp -line {^.*(Error|[Ss]imulation interrupted|doAnalyses).*$} $text line]} {
    puts stderr "dc: ngspice reported '$line' (see $log)"
    exit 1
}

# Sample dout on each falling clock edge
set handle [open $waves r]
set bits {}
set previous_clock ""
set threshold -1
while {[gets $handle line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4} continue
    lassign $fields time clock - data
    if {![string is double -strict $time] || ![string is double -strict $clock] || ![string is double -strict $data]} {
        puts stderr "dc: unreadable line in $waves: $line"
        exit 1
    }
    if {$threshold < 0} {set threshold [expr {0.5 * $env(SIGNOFF_VDD)}]}
    if {$previous_clock ne "" && $previous_clock >= $threshold && $clock < $threshold && $time > $first_edge} {
        lappend bits [expr {$data >= $threshold ? 1 : 0}]
    }
    set previous_clock $clock
}
close $handle
if {[llength $bits] < $cycles} {
    puts stderr "dc: [llength $bits] clock edges found, $cycles expected"
    exit 1
}

# Decode each level
set decoded {}
set names {}
set index 0
foreach level $levels {
    set start [expr {$hold + $segment * $index}]
    incr index
    set value [dcest::level [lrange $bits $start [expr {$start + $segment - 1}]] $settle $length]
    lappend decoded $value
    puts [format "level_%s = %.5f" [string map {- minus . p} $level] $value]
}
lassign [dcest::worst_error $decoded $levels] error_pct worst_level
puts [format "error_pct = %.4f" $error_pct]
puts [format "idd_ma = %.5f" $idd_ma]
