# Crossing runs and their table

set benches {startup ota1_gain ota2_gain settling stability switch clockgen comparator}
set corners {ss_cold_hv ff_hot_lv tt_hot_lv ss_hot_lv ff_cold_hv tt_rc_high tt_rc_low ss_cold_rc_low ff_hot_rc_high}
set jobs 4
if {[info exists env(CROSSINGS_JOBS)]} {set jobs $env(CROSSINGS_JOBS)}
if {[info exists env(CROSSINGS_BENCHES)]} {set benches $env(CROSSINGS_BENCHES)}
set out build/crossings
set source "the netlists that signoff/shelteredsigma.toml names"
set extra {}
if {[info exists env(CROSSINGS_SCHEMATIC)] && $env(CROSSINGS_SCHEMATIC)} {
    set extra --schematic
    set source "every block's schematic"
}
set report doc/crossings.md

# Keep only the benches that the configuration lists
set listed {}
set handle [open signoff/shelteredsigma.toml r]
foreach {- name} [regexp -all -inline -line {^name = "([a-z0-9_]+)"} [read $handle]] {lappend listed $name}
close $handle
set run_benches {}
foreach bench $benches {
    if {$bench in $listed} {lappend run_benches $bench} else {puts "crossings: no bench $bench is configured, skipped in the table"}
}
if {[llength $run_benches] == 0} {
    puts stderr "crossings: no bench to run"
    exit 1
}

# Run every bench at every crossing
set command [list signoff sim crossings/crossings.toml {*}$run_benches --corner [join $corners ,] -j $jobs --out $out {*}$extra]
puts "crossings: [join $command]"
set log [file join build crossings.log]
file mkdir build
set status [catch {exec {*}$command >& $log} message]
set handle [open $log r]
set text [read $handle]
close $handle
puts $text

# Read the limits of each row from the configuration and its locked limits
set limits {}
foreach file {signoff/shelteredsigma.limits.toml signoff/shelteredsigma.toml} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set body [string range $text [lindex $block 1] end]
        set next [string first "\n\[" $body]
        if {$next > 0} {set body [string range $body 0 $next]}
        if {![regexp -line {^name = "([^"]+)"} $body -> name]} continue
        set bound {}
        if {[regexp -line {^min = ([-0-9.eE+]+)} $body -> low]} {lappend bound "at least $low"}
        if {[regexp -line {^max = ([-0-9.eE+]+)} $body -> high]} {lappend bound "at most $high"}
        if {[regexp -line {^stretch = true} $body]} {lappend bound "stretch"}
        dict set limits $name [join $bound ", "]
    }
}

# Read the figures
set values [glob -nocomplain [file join $out * spec values.csv] [file join $out spec values.csv]]
if {[llength $values] != 1} {
    puts stderr "crossings: no values.csv under $out"
    exit 1
}
set figures {}
set rows {}
set handle [open [lindex $values 0] r]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "crossings: unexpected header '$header' in [lindex $values 0]"
    exit 1
}
while {[gets $handle line] >= 0} {
    if {$line eq ""} continue
    lassign [split $line ,] row where value unit netlist
    if {![string is double -strict $value]} {
        puts stderr "crossings: unreadable value in '$line'"
        exit 1
    }
    if {$row ni $rows} {lappend rows $row}
    dict set figures $row $where $value
    dict set units $row $unit
}
close $handle
if {[llength $rows] == 0} {
    puts stderr "crossings: no figure in [lindex $values 0]"
    exit 1
}

# Judge one figure against a limit written as at most, at least or from-to
proc judge {value limit} {
    if {[string match *stretch* $limit]} {return met}
    if {[regexp {at most ([-0-9.eE+]+)} $limit -> high] && $value > $high} {return missed}
    if {[regexp {at least ([-0-9.eE+]+)} $limit -> low] && $value < $low} {return missed}
    return met
}

# Write the table
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set handle [open $report w]
puts $handle "# Corner crossings\n"
puts $handle "This page is written by crossings/run.tcl (`make crossings`). The records of the long runs below the table are kept in crossings/long_runs.md and copied in.\n"
puts $handle "Each block's shortest bench was run at the crossings of the specification's ranges that the locked corners do not cover, by `make crossings` on commit $commit$dirty ($date), on $source. The command was `[join $command]`. A figure marked missed is outside its limit, and each such case is listed in signoff/pending or mended.\n"
puts $handle "| Corner | Process | Supply | Temperature | Passives |"
puts $handle "|---|---|---|---|---|"
set handle_config [open crossings/crossings.toml r]
set config [read $handle_config]
close $handle_config
foreach block [lrange [split $config "\["] 1 end] {
    if {![regexp {name = "([^"]+)"} $block -> name]} continue
    regexp {process = "([^"]+)"} $block -> process
    regexp {vdd = ([0-9.]+)} $block -> vdd
    regexp {temp = (-?[0-9.]+)} $block -> temp
    set passives typical
    if {[regexp {res = "([^"]+)"} $block -> res]} {set passives $res}
    puts $handle "| $name | $process | $vdd V | $temp C | $passives |"
}
puts $handle ""
puts $handle "| Row | Limit | Unit | [join $corners { | }] |"
puts $handle "|---|---|---|[string repeat ---| [llength $corners]]"
set misses 0
foreach row $rows {
    if {![dict exists $limits $row]} {
        puts stderr "crossings: row $row has no limit in the configuration"
        exit 1
    }
    set limit [dict get $limits $row]
    set cells {}
    foreach corner $corners {
        if {[dict exists $figures $row $corner]} {
            set value [dict get $figures $row $corner]
            set verdict [judge $value $limit]
            if {$verdict eq "missed"} {
                incr misses
                lappend cells "[format %.4g $value] (missed)"
            } else {
                lappend cells [format %.4g $value]
            }
        } else {
            incr misses
            lappend cells "no figure"
        }
    }
    puts $handle "| $row | $limit | [dict get $units $row] | [join $cells { | }] |"
}

# Copy in the records of the long runs
if {[file exists crossings/long_runs.md]} {
    set records [open crossings/long_runs.md r]
    puts $handle "\n[string trim [read $records]]"
    close $records
}
close $handle
puts "crossings: wrote $report, $misses figures missed or absent"
if {$status} {
    puts stderr "crossings: signoff sim failed: $message"
    exit 1
}
