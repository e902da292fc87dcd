# Crossing runs and their table

set benches {startup ota1_gain ota2_gain settling stability switch clockgen comparator}
set corners {ss_cold_hv ff_hot_lv tt_hot_lv ss_hot_lv ff_cold_hv tt_rc_high tt_rc_low ss_cold_rc_low ff_hot_rc_high}
set jobs 4
if {[info exists env(CROSSINGS_JOBS)]} {set jobs $env(CROSSINGS_JOBS)}
if {[info exists env(CROSSINGS_BENCHES)]} {set benches $env(CROSSINGS_BENCHES)}
set out build/crossings
if {[info exists env(CROSSINGS_OUT)]} {set out $env(CROSSINGS_OUT)}
set merge [expr {[info exists env(CROSSINGS_MERGE)] && $env(CROSSINGS_MERGE)}]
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

# Read the page that a partial run updates
# With CROSSINGS_MERGE set, only the rows of this run are replaced, and the other rows keep the
# figures and the run named on the page.
set kept_intro {}
set kept_rows {}
if {$merge} {
    if {![file exists $report]} {
        puts stderr "crossings: no $report to merge into"
        exit 1
    }
    set handle [open $report r]
    set page [read $handle]
    close $handle
    set paragraphs [regexp -all -inline {(?:[^\n]+\n?)+} $page]
    set row_table {}
    foreach paragraph $paragraphs {
        set paragraph [string trim $paragraph]
        if {[string match "Each block's shortest bench*" $paragraph]} {
            lappend kept_intro $paragraph
        } elseif {[regexp {^The rows of the (.*) benches? (?:was|were) run again} $paragraph -> named]} {
            set others 0
            foreach bench [regexp -all -inline {[a-z0-9_]+} $named] {
                if {$bench ni $run_benches && $bench ne "and"} {set others 1}
            }
            if {$others} {lappend kept_intro $paragraph}
        } elseif {[string match "| Row | Limit | Unit |*" $paragraph]} {
            set row_table $paragraph
        }
    }
    if {$kept_intro eq {} || $row_table eq {}} {
        puts stderr "crossings: $report has no run paragraph or row table to merge into"
        exit 1
    }
    set old_corners [lrange [split [lindex [split $row_table \n] 0] |] 4 end-1]
    if {[lmap corner $old_corners {string trim $corner}] ne $corners} {
        puts stderr "crossings: the corners of $report differ from this run's"
        exit 1
    }
    foreach line [lrange [split $row_table \n] 2 end] {
        lappend kept_rows [string trim [lindex [split $line |] 1]] $line
    }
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
if {$merge} {
    foreach paragraph $kept_intro {puts $handle "$paragraph\n"}
    set names [join [lrange $run_benches 0 end-1] ", "]
    if {[llength $run_benches] > 1} {
        set names "$names and [lindex $run_benches end] benches were"
    } else {
        set names "[lindex $run_benches 0] bench were"
    }
    puts $handle "The rows of the $names run again by `make crossings` with CROSSINGS_BENCHES and CROSSINGS_MERGE set, on commit $commit$dirty ($date), on $source. The command was `[join $command]`. Those rows come from this run and the others from the run above.\n"
} else {
    puts $handle "Each block's shortest bench was run at the crossings of the specification's ranges that the locked corners do not cover, by `make crossings` on commit $commit$dirty ($date), on $source. The command was `[join $command]`. A figure marked missed is outside its limit, and each such case is listed in signoff/pending or mended.\n"
}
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
set lines {}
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
    dict set lines $row "| $row | $limit | [dict get $units $row] | [join $cells { | }] |"
}

# Keep the page's row order and its rows that this run did not make
foreach {row line} $kept_rows {
    if {[dict exists $lines $row]} {
        puts $handle [dict get $lines $row]
        dict unset lines $row
    } else {
        puts $handle $line
    }
}
dict for {row line} $lines {puts $handle $line}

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
