# Digital part through the OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "digital flow: $message"
    exit 1
}

# Find the flow and the PDK
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "no flow Makefile in $env(FLOW_HOME)"
}

# Start from an empty work folder
# Make would otherwise keep an earlier run's steps, and read their reports as this run's.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set reports [file join $work reports sky130hd digital base]
set logs [file join $work logs sky130hd digital base]

# Keep a calling make's job server and flags out of the flow
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# Give the tools a home in the work folder
# KLayout and Yosys write settings and history there, and an empty HOME would put them in /.
set env(HOME) [file join $work home]
file mkdir $env(HOME)

# Run one stock target
proc run_flow {target} {
    global env root work log
    puts "running make $target, log in $log"
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work $target]
    if {[catch {exec {*}$command >>& $log}]} {
        set channel [open $log]
        set lines [lrange [split [string trimright [read $channel]] \n] end-19 end]
        close $channel
        puts stderr [join $lines \n]
        fail "make $target failed, see $log"
    }
}

# Read a whole report
proc report_text {file} {
    if {![file exists $file]} {
        fail "missing report $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Read one number from a report
proc figure {file pattern} {
    if {![regexp -line -- $pattern [report_text $file] -> value] || ![string is double -strict $value]} {
        fail "no number on a line matching '$pattern' in $file"
    }
    return $value
}

# Run synthesis to GDS, then the layout DRC
set start [clock milliseconds]
run_flow all
run_flow drc
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

# Sum the tools' CPU time
set cpu 0.0
foreach file [glob -nocomplain -directory $logs *.log] {
    set times [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [report_text $file]]
    foreach {-> user system} $times {
        set cpu [expr {$cpu + $user + $system}]
    }
}
puts [format "flow finished in %.0f s of wall time and %.0f s of CPU time" $wall $cpu]

# Count each block's flip-flops in the routed netlist
# A block whose outputs reach no port is swept away in synthesis, and its paths would go untimed.
set netlist [report_text [file join $work results sky130hd digital base 6_final.v]]
foreach block {self_test decimator} {
    set flops [regexp -all -line "^\\s*sky130_fd_sc_hd__df\\w+ \\\\$block\\." $netlist]
    if {$flops == 0} {
        fail "the routed netlist holds no flip-flop of $block"
    }
    puts "$block keeps $flops flip-flops in the routed netlist"
}

# Check that both corners were timed
set final_log [file join $logs 6_report.log]
foreach corner {slow fast} {
    if {![regexp -line "^read_liberty -corner $corner " [report_text $final_log]]} {
        fail "the final report read no $corner Liberty, see $final_log"
    }
}

# Read the timing at both corners
set metrics [file join $logs 6_report.json]
set setup [figure $metrics {"finish__timing__setup__ws": *([-+0-9.eE]+)}]
set hold [figure $metrics {"finish__timing__hold__ws": *([-+0-9.eE]+)}]
if {abs($setup) >= 1e29 || abs($hold) >= 1e29} {
    fail "no constrained path was timed, see $metrics"
}

# Count the violations of the routed layout
# The antenna report lists nets without a total, so the count comes from the router's metrics.
report_text [file join $reports drt_antennas.log]
set routing [regexp -all -line {^\s*violation type:} [report_text [file join $reports 5_route_drc.rpt]]]
set route_metrics [file join $logs 5_2_route.json]
if {$routing != [figure $route_metrics {"detailedroute__route__drc_errors": *([0-9]+)}]} {
    fail "5_route_drc.rpt lists $routing violations and the router's metrics disagree"
}
set antenna [figure $route_metrics {"detailedroute__antenna__violating__nets": *([0-9]+)}]
set finish [file join $reports 6_finish.rpt]
set slew [figure $finish {^max slew violation count ([0-9]+)$}]
set capacitance [figure $finish {^max cap violation count ([0-9]+)$}]
set fanout [figure $finish {^max fanout violation count ([0-9]+)$}]
set layout [figure [file join $reports 6_drc_count.rpt] {^([0-9]+)$}]
puts "violations counted: $routing routing DRC, $antenna antenna nets, $slew max slew,\
    $capacitance max capacitance, $fanout max fanout, $layout KLayout DRC"

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = [expr {$routing + $antenna + $slew + $capacitance + $fanout + $layout}]"
