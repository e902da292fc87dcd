# integ1 layout

# Device sizes: kit device, total width, length, fingers
array set size {
    tgate_n     {nfet_01v8_lvt 2    0.15 1}
    tgate_nd    {nfet_01v8_lvt 1    0.15 1}
    tgate_p     {pfet_01v8_lvt 4    0.35 1}
    tgate_pd    {pfet_01v8_lvt 2    0.35 1}
    decode_n    {nfet_01v8     0.42 0.15 1}
    decode_p    {pfet_01v8     0.84 0.15 1}
    ota_pb      {pfet_01v8_lvt 10   1    2}
    ota_pt      {pfet_01v8_lvt 98   1    14}
    ota_input   {pfet_01v8_lvt 100  1    20}
    ota_dummy   {pfet_01v8_lvt 10   1    2}
    ota_top     {pfet_01v8     720  1    48}
    ota_pcas    {pfet_01v8     1200 1    48}
    ota_ncas    {nfet_01v8     144  1    18}
    ota_sink    {nfet_01v8     60   2    8}
    ota_control {nfet_01v8     42   2    6}
    ota_pn      {pfet_01v8_lvt 4    1    1}
    ota_nb      {nfet_01v8     4    2    1}
    ota_np      {nfet_01v8     8    2    2}
    ota_pd      {pfet_01v8     94   1    12}
    ota_pnc     {pfet_01v8_lvt 4.5  1    1}
    ota_nbc     {nfet_01v8     0.7  2    1}
    ota_npc     {nfet_01v8     4    2    1}
    ota_pbc     {pfet_01v8_hvt 54   4    6}
    cmfb_rp     {pfet_01v8_lvt 4    1    1}
    cmfb_rn     {nfet_01v8     4    2    1}
    cmfb_n      {nfet_01v8_lvt 0.5  0.15 1}
    cmfb_p      {pfet_01v8_lvt 1    0.35 1}
    unit        11.03
    refresh     6.92
}

# Transmission gates: name, a, b, en, enb
# The summing-node switches come first, nearest the trunks, to keep those tracks short.
set tgates {
    topap2 topap sump p2e p2eb  topbp2 topbp sump p2e p2eb
    topan2 topan sumn p2e p2eb  topbn2 topbn sumn p2e p2eb
    topap1 toprefa topap p1e p1eb  topbp1 vref topbp p1e p1eb
    topan1 toprefa topan p1e p1eb  topbn1 vref topbn p1e p1eb
    botap1 sourceap botap p1 p1b   botap2 dacp botap p2 p2b
    botan1 sourcean botan p1 p1b   botan2 dacn botan p2 p2b
    botbp1 sourcebp botbp p1 p1b   botbp2 dacp botbp p2 p2b
    botbn1 sourcebn botbn p1 p1b   botbn2 dacn botbn p2 p2b
    dacp1 vref dacp y yb      dacp2 vref dacp y yb      dacp3 vss dacp yb y
    dacn1 vref dacn yb y      dacn2 vref dacn yb y      dacn3 vss dacn y yb
    sourceap1 inp sourceap tmb tm     sourceap2 levelap sourceap tm tmb
    sourcean1 inn sourcean tmb tm     sourcean2 levelan sourcean tm tmb
    sourcebp1 inp sourcebp tmb tm     sourcebp2 vref sourcebp tm tmb
    sourcebn1 inn sourcebn tmb tm     sourcebn2 vref sourcebn tm tmb
    levelp1 vref levelap anegb aneg   levelp2 vss levelap aneg anegb
    leveln1 vref levelan aposb apos   leveln2 vss levelan apos aposb
    topref1 vref toprefa anyhalfb anyhalf   topref2 vss toprefa anyhalf anyhalfb
}

# Capacitor array, top row first: P and N are Ci1 units of each side,
# A and B the halves of Cs1 with their side, D a dummy
set array_map {
    {D D  D  D  D  D  D  D  D  D}
    {D N  P  N  P  N  P  N  P  D}
    {D P  N  P  N  P  N  P  N  D}
    {D Ap Bn An Bp Bp An Bn Ap D}
    {D N  P  N  P  N  P  N  P  D}
    {D P  N  P  N  P  N  P  N  D}
    {D D  D  D  D  D  D  D  D  D}
}
array set unit_nets {
    D {vss vss}  P {sump outp}  N {sumn outn}
    Ap {topap botap}  An {topan botan}  Bp {topbp botbp}  Bn {topbn botbn}
}

# Ports in subcircuit order, then the ota1 and cmfb nets that benches probe
set ports {vdd vss vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb y yb tm apos aneg ib
    outp outn sump sumn cmc}
set probes {xota_tail xota_foldp xota_foldn xota_topp xota_topn xota_vbpc xota_vbnc
    xota_vbp xota_vbn xcmfb_vbias}

# Geometry in um
set trunk_pitch 1.0
set track_pitch 0.9
set device_gap 1.4
set unit_pitch 14.2

# Convert um to internal units (5 nm)
proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Record a terminal: net, x, y, kind (sd on metal2, gate on metal1, cap on metal4)
proc terminal {net x y kind} {
    global terminals
    lappend terminals [list $net $x $y $kind]
}

# Place one MOSFET with its lower left corner at x, y; return its right edge
proc mosfet {name key d g s b x y} {
    global size
    lassign $size($key) type width length fingers
    set w [expr {double($width) / $fingers}]
    box [internal [expr {$x + 0.265}]] [internal [expr {$y + 0.265}]] \
        [internal [expr {$x + 0.265}]] [internal [expr {$y + 0.265}]]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $length nf $fingers \
        guard 1 viagl 100 topc 1 botc 1
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 400.0}]
    set cy [expr {($y1 + $y2) / 400.0}]
    set ring [expr {($x2 - $x1) / 400.0 - 0.265}]
    set pitch [expr {$length + 0.29}]

    # Tie the guard ring to the body
    via1 [expr {$cx - $ring}] $cy
    terminal $b [expr {$cx - $ring}] $cy sd

    # Source and drain strips alternate
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        via1 $sx $cy
        terminal [expr {$k % 2 ? $d : $s}] $sx $cy sd
    }

    # Join the upper gate contacts and lead them up on metal1
    set g0 [expr {$cx + (0.5 - $fingers / 2.0) * $pitch}]
    set g1 [expr {$cx + ($fingers - 0.5 - $fingers / 2.0) * $pitch}]
    set gy [expr {$cy + $w / 2.0 + 0.21}]
    rect m1 [expr {$g0 - 0.1}] $gy [expr {$g1 + 0.1}] [expr {$gy + 0.175}]

    # Grow the unused lower gate contacts to the minimum metal1 area
    set by [expr {$cy - $w / 2.0 - 0.21}]
    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$g0 + $k * $pitch}]
        rect m1 [expr {$gx - 0.145}] [expr {$by - 0.31}] [expr {$gx + 0.145}] $by
    }
    terminal $g $g0 $gy gate
    return [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# Place one MIM unit with its lower left corner at x, y
proc unit {name side top bottom x y} {
    box [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny 1
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 400.0}]
    set bottom_edge [expr {$y1 / 200.0}]
    set half [expr {($x2 - $x1) / 400.0}]
    terminal $top [expr {$cx - 2.0}] [expr {$bottom_edge + 0.6}] cap
    terminal $bottom [expr {$cx + $half - 0.26}] [expr {$bottom_edge + 0.3}] cap
    return [expr {$y2 / 200.0}]
}

# Order tracks so that each summing node and top plate lies beside its own side only
set track_priority {outp sump botap topap botbp topbp vss topbn botbn topan botan sumn outn}
proc track_order {a b} {
    global track_priority
    set i [lsearch $track_priority $a]
    set j [lsearch $track_priority $b]
    if {$i < 0 && $j < 0} {return [string compare $a $b]}
    if {$i < 0} {return 1}
    if {$j < 0} {return -1}
    return [expr {$i - $j}]
}

# Lay out one channel of tracks above base and wire every terminal to it
# Every other channel takes the order reversed, so that what one channel adds to one side's nets
# the next adds to the other's
set channel_count 0
proc channel {base} {
    global terminals tracks track_pitch track_priority channel_count
    incr channel_count
    set saved $track_priority
    if {$channel_count % 2 == 1} {set track_priority [lreverse $track_priority]}
    set sd {}
    set gates {}
    foreach t $terminals {
        lassign $t net x y kind
        if {$kind eq "gate"} {
            if {$net ni $gates} {lappend gates $net}
        } elseif {$net ni $sd} {
            lappend sd $net
        }
    }
    set y [expr {$base + 0.8}]
    array set level {}
    foreach net [lsort -command track_order $sd] {
        set level(sd,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    # Gate tracks in name order, except that the summing nodes come last, each between vss shields,
    # since the gates beside them (ib, vbp, vbpc) follow the supply
    set inputs [expr {"sump" in $gates && "sumn" in $gates}]
    set shields {}
    foreach net [lsort $gates] {
        if {$inputs && $net in {sump sumn}} continue
        set level(gate,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    if {$inputs} {
        foreach net {shield sump shield sumn shield} {
            if {$net eq "shield"} {
                lappend shields $y
            } else {
                set level(gate,$net) $y
            }
            set y [expr {$y + $track_pitch}]
        }
    }
    array set span {}
    foreach t $terminals {
        lassign $t net x ty kind
        set k [expr {$kind eq "gate" ? "gate" : "sd"}]
        set ly $level($k,$net)
        switch $kind {
            sd {
                rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $ly
                via2 $x $ly
            }
            gate {
                rect m1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $ly
                via1 $x $ly
                via2 $x $ly
            }
            cap {
                rect m4 [expr {$x - 0.2}] $ly [expr {$x + 0.2}] $ty
                via3 $x $ly
            }
        }
        if {[info exists span($k,$net)]} {
            lassign $span($k,$net) lo hi
            set span($k,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            set span($k,$net) [list $x $x]
        }
    }
    # Each net's track runs as far as its twin's on the other side, so both cross the same wires
    foreach k {sd gate} {
        foreach {p n} {sump sumn topap topan topbp topbn botap botan botbp botbn outp outn dacp dacn} {
            if {[info exists span($k,$p)] && [info exists span($k,$n)]} {
                lassign $span($k,$p) lo_p hi_p
                lassign $span($k,$n) lo_n hi_n
                set both [list [expr {min($lo_p, $lo_n)}] [expr {max($hi_p, $hi_n)}]]
                set span($k,$p) $both
                set span($k,$n) $both
            }
        }
    }
    foreach key [array names level] {
        lassign [split $key ,] k net
        lassign $span($key) lo hi
        lappend tracks [list $net $level($key) $lo $hi]
    }
    foreach shield $shields {
        lassign $span(gate,sump) lo hi
        lappend tracks [list vss $shield $lo $hi]
    }
    set terminals {}
    set track_priority $saved
    return [expr {$y + 0.4}]
}

# Place a row of devices left to right from x0 at base; return its top
proc row {devices x0 base} {
    global device_gap
    set x $x0
    set top $base
    foreach device $devices {
        lassign [mosfet {*}$device $x $base] right high
        set x [expr {$right + $device_gap}]
        set top [expr {max($top, $high)}]
    }
    return [list $top [expr {$x - $device_gap}]]
}

# Draw a substrate guard ring and tie it to vss at the middle of its left side
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psd [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psd [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
    }
    set y [expr {($y1 + $y2) / 2.0}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x1 + 0.085}] [expr {$y + 0.085}]
    via1 $x1 $y
    terminal vss $x1 $y sd
}

# Count the tracks that a row of units needs below it
proc unit_row {units x0 y} {
    global unit_pitch track_pitch
    set nets {}
    foreach u $units {
        foreach net [lrange $u 2 3] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set y_units [expr {$y + 0.8 + ([llength $nets] - 1) * $track_pitch + 1.5}]
    set column 0
    set high $y_units
    foreach u $units {
        lassign $u name side top bottom
        set high [expr {max($high, [unit $name $side $top $bottom \
            [expr {$x0 + $column * $unit_pitch}] $y_units])}]
        incr column
    }
    channel $y
    return [expr {$high + 0.8}]
}

# Start from an empty cell
load integ1 -quiet
snap internal
set terminals {}
set tracks {}
set x0 [expr {60 * $trunk_pitch}]

# Place the CMFB capacitors below the array
set y [unit_row [list \
    [list xcmfb_csp $size(unit) cmc outp] [list xcmfb_csn $size(unit) cmc outn] \
    [list xcmfb_crp $size(refresh) xcmfb_refreshtop xcmfb_refreshp] \
    [list xcmfb_crn $size(refresh) xcmfb_refreshtop xcmfb_refreshn]] $x0 0.0]

# Place the array bottom row first
set count 0
foreach row [lreverse $array_map] {
    set units {}
    set column 0
    foreach code $row {
        lassign $unit_nets($code) top bottom
        lappend units [list cap[incr count] $size(unit) $top $bottom]
    }
    set y [unit_row $units $x0 $y]
}

# Split the transmission gates into n and p rows
set nrow {}
set prow {}
foreach {name a b en enb} $tgates {
    lappend nrow [list x${name}_n tgate_n $a $en $b vss]
    lappend nrow [list x${name}_nd tgate_nd $b $enb $b vss]
    lappend prow [list x${name}_p tgate_p $b $enb $a vdd]
    lappend prow [list x${name}_pd tgate_pd $b $en $b vdd]
}

# Test-control decode and CMFB devices: name, size, drain, gate, source, body
set logic {
    {mtmbn decode_n tmb tm vss vss}        {mtmbp decode_p tmb tm vdd vdd}
    {mposbn decode_n aposb apos vss vss}   {mposbp decode_p aposb apos vdd vdd}
    {mnegbn decode_n anegb aneg vss vss}   {mnegbp decode_p anegb aneg vdd vdd}
    {mnor1n decode_n anyhalfb apos vss vss}
    {mnor2n decode_n anyhalfb aneg vss vss}
    {mnor1p decode_p norstack apos vdd vdd}
    {mnor2p decode_p anyhalfb aneg norstack vdd}
    {manyhalfn decode_n anyhalf anyhalfb vss vss}
    {manyhalfp decode_p anyhalf anyhalfb vdd vdd}
    {xcmfb_mrp cmfb_rp xcmfb_vbias ib vdd vdd}
    {xcmfb_mrn cmfb_rn xcmfb_vbias xcmfb_vbias vss vss}
    {xcmfb_mn1 cmfb_n vref p1 xcmfb_refreshp vss}
    {xcmfb_mp1 cmfb_p xcmfb_refreshp p1b vref vdd}
    {xcmfb_mn2 cmfb_n outp p2 xcmfb_refreshp vss}
    {xcmfb_mp2 cmfb_p xcmfb_refreshp p2b outp vdd}
    {xcmfb_mn3 cmfb_n vref p1 xcmfb_refreshn vss}
    {xcmfb_mp3 cmfb_p xcmfb_refreshn p1b vref vdd}
    {xcmfb_mn4 cmfb_n outn p2 xcmfb_refreshn vss}
    {xcmfb_mp4 cmfb_p xcmfb_refreshn p2b outn vdd}
    {xcmfb_mn5 cmfb_n xcmfb_vbias p1 xcmfb_refreshtop vss}
    {xcmfb_mp5 cmfb_p xcmfb_refreshtop p1b xcmfb_vbias vdd}
    {xcmfb_mn6 cmfb_n cmc p2 xcmfb_refreshtop vss}
    {xcmfb_mp6 cmfb_p xcmfb_refreshtop p2b cmc vdd}
}

# ota1 n devices; its inputs are sumn (inp) and sump (inn)
set ota_n {
    {xota_mcp ota_ncas outp xota_vbnc xota_foldp vss}
    {xota_mcn ota_ncas outn xota_vbnc xota_foldn vss}
    {xota_msp ota_sink xota_foldp xota_vbn vss vss}
    {xota_msn ota_sink xota_foldn xota_vbn vss vss}
    {xota_mkp ota_control xota_foldp cmc vss vss}
    {xota_mkn ota_control xota_foldn cmc vss vss}
    {xota_mnb ota_nb xota_vbn xota_vbn vss vss}
    {xota_mnp ota_np xota_vbp xota_vbn vss vss}
    {xota_mnbc ota_nbc xota_vbnc xota_vbnc vss vss}
    {xota_mnpc ota_npc xota_vbpc xota_vbn vss vss}
}

# ota1 p devices, the input pair as ABBA halves between dummies
set ota_p {
    {xota_mpb ota_pb ib ib vdd vdd}
    {xota_mpt ota_pt xota_tail ib vdd vdd}
    {xota_dummy1 ota_dummy xota_tail xota_tail xota_tail xota_tail}
    {xota_mip1 ota_input xota_foldn sumn xota_tail xota_tail}
    {xota_min1 ota_input xota_foldp sump xota_tail xota_tail}
    {xota_min2 ota_input xota_foldp sump xota_tail xota_tail}
    {xota_mip2 ota_input xota_foldn sumn xota_tail xota_tail}
    {xota_dummy2 ota_dummy xota_tail xota_tail xota_tail xota_tail}
    {xota_mpn ota_pn xota_vbn ib vdd vdd}
    {xota_mpnc ota_pnc xota_vbnc ib vdd vdd}
    {xota_mpd ota_pd xota_vbp xota_vbp vdd vdd}
    {xota_mpbc ota_pbc xota_vbpc xota_vbpc vdd vdd}
}

# ota1 output p devices, each top source beside its cascode
set ota_top {
    {xota_mtp ota_top xota_topp xota_vbp vdd vdd}
    {xota_mqp ota_pcas outp xota_vbpc xota_topp vdd}
    {xota_mqn ota_pcas outn xota_vbpc xota_topn vdd}
    {xota_mtn ota_top xota_topn xota_vbp vdd vdd}
}

# Draw each input device as two halves of half the width
lassign $size(ota_input) type width length fingers
set size(ota_input) [list $type [expr {$width / 2.0}] $length [expr {$fingers / 2}]]

# Place the switch rows, each with its channel above
foreach devices [list $nrow $prow] {
    set top [lindex [row $devices $x0 [expr {$y + 0.6}]] 0]
    set y [channel [expr {$top + 0.4}]]
}

# Place the decode and CMFB row inside its guard ring
set base [expr {$y + 2.0}]
lassign [row $logic $x0 $base] top right
ring [expr {$x0 - 1.1}] [expr {$base - 1.1}] [expr {$right + 1.1}] [expr {$top + 0.9}]
set y [channel [expr {$top + 0.4}]]

# Place the three ota1 rows inside one guard ring
set base [expr {$y + 2.0}]
lassign [row $ota_n $x0 $base] top right_n
set y [channel [expr {$top + 0.4}]]
lassign [row $ota_p $x0 [expr {$y + 0.6}]] top right_p
set y [channel [expr {$top + 0.4}]]
lassign [row $ota_top $x0 [expr {$y + 0.6}]] top right_top
puts "ota1 rows end at $right_n, $right_p and $right_top um"
ring [expr {$x0 - 1.1}] [expr {$base - 1.1}] [expr {max($right_n, $right_p, $right_top) + 1.1}] \
    [expr {$top + 0.9}]
set y [channel [expr {$top + 0.4}]]

# Join the tracks of each net on a metal4 trunk at the left, the summing nodes between quiet nets,
# since the input follows the source in p2 and would kick the summing nodes through a long trunk.
# vdd and ib follow the supply, so they stay three trunks or more from either summing node: ib beside
# sumn here and in the ota1 gate tracks put 15 fF more of it on sumn than on sump, and PSRR read 32 to 34 dB.
array set levels {}
foreach t $tracks {
    lappend levels([lindex $t 0]) [lindex $t 1]
}
set index 0
array set trunk {}
set track_priority {outp sump vss vref sumn outn}
foreach net [lsort -command track_order [array names levels]] {
    if {[llength $levels($net)] > 1} {
        set trunk($net) [expr {(1 + $index) * $trunk_pitch}]
        incr index
    }
}
if {($index + 2) * $trunk_pitch > $x0} {error "trunks overflow their region"}
puts "$index trunks"
foreach t $tracks {
    lassign $t net level lo hi
    if {[info exists trunk($net)]} {
        set lo [expr {min($lo, $trunk($net))}]
        via3 $trunk($net) $level
    }
    rect m3 [expr {$lo - 0.2}] [expr {$level - 0.2}] [expr {$hi + 0.2}] [expr {$level + 0.2}]
}
foreach net [array names trunk] {
    set low [tcl::mathfunc::min {*}$levels($net)]
    set high [tcl::mathfunc::max {*}$levels($net)]
    rect m4 [expr {$trunk($net) - 0.2}] [expr {$low - 0.2}] \
        [expr {$trunk($net) + 0.2}] [expr {$high + 0.2}]
}

# Label the ports in order, then the probed inner nets
proc place_label {net} {
    global trunk tracks
    if {[info exists trunk($net)]} {
        set x $trunk($net)
        foreach t $tracks {
            if {[lindex $t 0] eq $net} {set y [lindex $t 1]}
        }
        box [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.2}]] \
            [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.2}]]
        label $net c metal4
        return
    }
    foreach t $tracks {
        lassign $t name level lo hi
        if {$name eq $net} {
            box [internal [expr {$lo - 0.2}]] [internal [expr {$level - 0.2}]] \
                [internal [expr {$lo + 0.2}]] [internal [expr {$level + 0.2}]]
            label $net c metal3
            return
        }
    }
    error "no wire for net $net"
}
set index 0
foreach net $ports {
    place_label $net
    port make [incr index]
}
foreach net $probes {
    place_label $net
}

# Write the layout
select top cell
puts "integ1 bounding box (internal units): [box values]"
writeall force
gds write integ1.gds
quit -noprompt
