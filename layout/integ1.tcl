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
    chop_in_n   {nfet_01v8_lvt 4    0.15 1}
    chop_in_p   {pfet_01v8_lvt 4    0.35 1}
    chop_out_n  {nfet_01v8_lvt 12   0.15 1}
    chop_out_p  {pfet_01v8_lvt 24   0.35 2}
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
set ports {vdd vss vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb ch1 ch1b ch2 ch2b y yb tm apos
    aneg ib outp outn sump sumn cmc}
set probes {gatep gaten drainp drainn xota_tail xota_foldp xota_foldn xota_topp xota_topn
    xota_vbpc xota_vbnc xota_vbp xota_vbn xcmfb_vbias}

# Trunks from the left. The nets that follow the supply or carry the input stand left of the plate
# nets, so that each of their tracks crosses every plate trunk once. The plate, summing-node and
# output trunks are mirrored about cmc, each between vss shields.
set trunk_order {
    vdd ib xota_vbp xota_vbpc xota_vbn xota_vbnc xota_tail xota_foldp xota_foldn
    p1 p1b p1e p1eb p2 p2b p2e p2eb ch1 ch1b ch2 ch2b y yb tm tmb apos aposb aneg anegb
    anyhalf anyhalfb
    xcmfb_vbias xcmfb_refreshtop xcmfb_refreshp xcmfb_refreshn
    inp inn levelap levelan sourceap sourcean sourcebp sourcebn dacp dacn toprefa vref
    vss drainp vss drainn vss outp vss sump vss topap vss botap vss topbp vss botbp vss cmc
    vss botbn vss topbn vss botan vss topan vss sumn vss outn vss
}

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

# Place one MOSFET with its lower left corner at x, y; return its right edge. A mirrored device
# takes its body tie, source and drain from the right, as if the cell were flipped.
proc mosfet {name key d g s b x y {placement normal}} {
    global size
    set mirrored [expr {$placement eq "mirrored"}]
    lassign $size($key) type width length fingers
    set w [expr {double($width) / $fingers}]
    box [internal [expr {$x + 0.265}]] [internal [expr {$y + 0.265}]] \
        [internal [expr {$x + 0.265}]] [internal [expr {$y + 0.265}]]
    set contacts [expr {$mirrored ? {viagl 0 viagr 100} : {viagl 100}}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $length nf $fingers \
        guard 1 {*}$contacts topc 1 botc 1
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 400.0}]
    set cy [expr {($y1 + $y2) / 400.0}]
    set ring [expr {($x2 - $x1) / 400.0 - 0.265}]
    set pitch [expr {$length + 0.29}]

    # Tie the guard ring to the body
    set side [expr {$mirrored ? 1 : -1}]
    via1 [expr {$cx + $side * $ring}] $cy
    terminal $b [expr {$cx + $side * $ring}] $cy sd

    # Source and drain strips alternate
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        via1 $sx $cy
        set strip [expr {$mirrored ? $fingers - $k : $k}]
        terminal [expr {$strip % 2 ? $d : $s}] $sx $cy sd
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
    terminal $g [expr {$mirrored ? $g1 : $g0}] $gy gate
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

# Track orders from the bottom of each channel up. Every net of a channel has its place, and vss
# may stand more than once, as a shield. Each plate, summing-node and output track lies between vss
# shields, beside its twin of the other side, and the next channel of the same kind swaps the twins.
# The fold and top-source tracks lie side by side between shields, because a bias or supply track
# beside one of them alone reaches the output as supply ripple.
array set order {
    cmfb_caps {vss outp vss xcmfb_refreshp vss cmc vss xcmfb_refreshtop vss xcmfb_refreshn vss outn vss}
    dummy_row {vss}
    ci_row_a  {vss outp vss outn vss sump vss sumn vss}
    ci_row_b  {vss outn vss outp vss sumn vss sump vss}
    cs_row    {vss botap vss botan vss botbp vss botbn vss topbp vss topbn vss topap vss topan vss}
    nrow      {vss sump vss sumn vss topap vss topan vss topbp vss topbn vss botap vss botan vss
               botbp vss botbn vss dacp dacn sourceap sourcean sourcebp sourcebn levelap levelan
               inp inn toprefa vref}
    prow      {vdd vss sumn vss sump vss topan vss topap vss topbn vss topbp vss botan vss botap vss
               botbn vss botbp vss dacn dacp sourcean sourceap sourcebn sourcebp levelan levelap
               inn inp toprefa vref}
    switch_gates {p2e p2eb p1e p1eb p1 p1b p2 p2b y yb tm tmb apos aposb aneg anegb anyhalf anyhalfb}
    logic     {vdd tmb aposb anegb norstack anyhalfb anyhalf vref xcmfb_vbias xcmfb_refreshtop
               xcmfb_refreshp xcmfb_refreshn vss outp vss cmc vss outn vss}
    logic_gates {tm apos aneg anyhalfb ib xcmfb_vbias p1 p1b p2 p2b}
    ota_n     {vss xota_vbn xota_vbnc xota_vbp xota_vbpc vss xota_foldp xota_foldn vss drainp vss
               drainn vss outp vss outn vss vdd vss}
    ota_n_gates {ch1 ch1b ch2 ch2b vss xota_vbn xota_vbnc cmc}
    ota_p     {vdd ib xota_vbp xota_vbpc xota_vbn xota_vbnc xota_tail vss xota_foldp xota_foldn vss
               sump vss sumn vss gatep vss gaten vss}
    ota_p_gates {xota_tail ib xota_vbp xota_vbpc vss ch1 ch1b ch2 ch2b}
    ota_top   {vdd vss xota_topp xota_topn vss drainp vss drainn vss}
    ota_top_gates {xota_vbp xota_vbpc}
}

# The input pair's gates join the chopper's gatep and gaten tracks among the source and drain
# tracks, so that each of the two nets stays one short track. Their 1 um gates leave 0.4 um of
# metal2 between each gate's via and the strips beside it.
set gate_on_sd {gatep gaten}

# Twins run equally far, so that both cross the same wires
set twins {sump sumn topap topan topbp topbn botap botan botbp botbn outp outn dacp dacn
    sourceap sourcean sourcebp sourcebn levelap levelan inp inn xota_foldp xota_foldn
    xota_topp xota_topn xcmfb_refreshp xcmfb_refreshn gatep gaten drainp drainn}

# Lay out one channel of tracks above base in the given orders and wire every terminal to it
proc channel {base sd_order {gate_order {}} {even {}}} {
    global terminals tracks track_pitch twins gate_on_sd

    # Check that the orders hold exactly the channel's nets
    set nets(sd) {}
    set nets(gate) {}
    foreach t $terminals {
        lassign $t net x y kind
        set k [expr {$kind eq "gate" && $net ni $gate_on_sd ? "gate" : "sd"}]
        if {$net ni $nets($k)} {lappend nets($k) $net}
    }
    foreach k {sd gate} wanted [list $sd_order $gate_order] {
        foreach net $nets($k) {
            if {$net ni $wanted && !($net eq "vss" && "vss" in [concat $sd_order $gate_order])} {
                error "channel at $base has no $k track for $net"
            }
        }
        foreach net $wanted {
            if {$net ne "vss" && $net ni $nets($k)} {error "channel at $base: $net has no $k terminal"}
            if {$net ne "vss" && [llength [lsearch -all $wanted $net]] > 1} {
                error "channel at $base: $net stands twice"
            }
        }
    }

    # Give each slot its level
    set slots {}
    set y [expr {$base + 0.8}]
    foreach k {sd gate} wanted [list $sd_order $gate_order] {
        foreach net $wanted {
            lappend slots [list $k $net $y]
            set y [expr {$y + $track_pitch}]
        }
    }

    # Give the twins listed in even one stub height, the higher of the pair's two slots. Each stub
    # runs beside its device's own gate stub, so a longer stub picks up more of that gate's line.
    array set reach {}
    foreach {p n} $twins {
        if {$p ni $even} continue
        set levels {}
        foreach slot $slots {
            lassign $slot sk sn sy
            if {$sk eq "sd" && $sn in [list $p $n]} {lappend levels $sy}
        }
        if {[llength $levels] != 2} {error "channel at $base: twins $p and $n need one slot each"}
        set reach($p) [tcl::mathfunc::max {*}$levels]
        set reach($n) $reach($p)
    }

    # Wire each terminal to its own slot, vss to the nearest vss slot
    array set span {}
    foreach t $terminals {
        lassign $t net x ty kind
        set k [expr {$kind eq "gate" && $net ni $gate_on_sd ? "gate" : "sd"}]
        set best -1
        set index 0
        foreach slot $slots {
            lassign $slot sk sn sy
            if {$sn eq $net && ($sk eq $k || $net eq "vss")} {
                if {$best < 0 || abs($sy - $ty) < abs([lindex $slots $best 2] - $ty)} {set best $index}
            }
            incr index
        }
        set ly [lindex $slots $best 2]
        set top [expr {[info exists reach($net)] ? $reach($net) : $ly}]
        switch $kind {
            sd {
                rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $top
                via2 $x $ly
            }
            gate {
                rect m1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $top
                via1 $x $ly
                via2 $x $ly
            }
            cap {
                rect m4 [expr {$x - 0.2}] $ly [expr {$x + 0.2}] $ty
                via3 $x $ly
            }
        }
        if {[info exists span($best)]} {
            lassign $span($best) lo hi
            set span($best) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            set span($best) [list $x $x]
        }
    }

    # Extend each twin to the other's span
    array set place {}
    set index 0
    foreach slot $slots {
        lassign $slot k net
        if {$net ne "vss"} {set place($k,$net) $index}
        incr index
    }
    foreach {p n} $twins {
        foreach k {sd gate} {
            if {![info exists place($k,$p)] || ![info exists place($k,$n)]} continue
            set i $place($k,$p)
            set j $place($k,$n)
            lassign $span($i) lo_p hi_p
            lassign $span($j) lo_n hi_n
            set span($i) [list [expr {min($lo_p, $lo_n)}] [expr {max($hi_p, $hi_n)}]]
            set span($j) $span($i)
        }
    }

    # Run each shield as far as the tracks beside it
    set count [llength $slots]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $slots $i 1] ne "vss"} continue
        foreach j [list $i [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= $count || ![info exists span($j)]} continue
            if {$j != $i && [lindex $slots $j 1] eq "vss"} continue
            lassign $span($j) lo hi
            if {[info exists shield]} {
                lassign $shield s_lo s_hi
                set shield [list [expr {min($s_lo, $lo)}] [expr {max($s_hi, $hi)}]]
            } else {
                set shield [list $lo $hi]
            }
        }
        if {![info exists shield]} {error "channel at $base: shield [expr {$i + 1}] has nothing beside it"}
        set span($i) $shield
        unset shield
    }

    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $slots $i] k net level
        lassign $span($i) lo hi
        lappend tracks [list $net $level $lo $hi]
    }
    set terminals {}
    return [expr {$y + 0.4}]
}

# Place a row of devices left to right from x0 at base; return its top
proc row {devices x0 base} {
    global device_gap
    set x $x0
    set top $base
    foreach device $devices {
        lassign [mosfet {*}[lrange $device 0 5] $x $base {*}[lrange $device 6 end]] right high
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

# Place a row of units above its channel of tracks
proc unit_row {units x0 y sd_order} {
    global unit_pitch track_pitch
    set y_units [expr {$y + 0.8 + ([llength $sd_order] - 1) * $track_pitch + 1.5}]
    set column 0
    set high $y_units
    foreach u $units {
        lassign $u name side top bottom
        set high [expr {max($high, [unit $name $side $top $bottom \
            [expr {$x0 + $column * $unit_pitch}] $y_units])}]
        incr column
    }
    channel $y $sd_order
    return [expr {$high + 0.8}]
}

# Start from an empty cell
load integ1 -quiet
snap internal
set terminals {}
set tracks {}
set x0 [expr {([llength $trunk_order] + 3) * $trunk_pitch}]

# Place the CMFB capacitors below the array
set y [unit_row [list \
    [list xcmfb_csp $size(unit) cmc outp] [list xcmfb_csn $size(unit) cmc outn] \
    [list xcmfb_crp $size(refresh) xcmfb_refreshtop xcmfb_refreshp] \
    [list xcmfb_crn $size(refresh) xcmfb_refreshtop xcmfb_refreshn]] $x0 0.0 $order(cmfb_caps)]

# Place the array bottom row first, the Ci rows taking their two orders in turn
set count 0
set ci_rows 0
foreach row [lreverse $array_map] {
    set units {}
    foreach code $row {
        lassign $unit_nets($code) top bottom
        lappend units [list cap[incr count] $size(unit) $top $bottom]
    }
    if {"Ap" in $row} {
        set row_order $order(cs_row)
    } elseif {"P" in $row} {
        set row_order [expr {[incr ci_rows] % 2 ? $order(ci_row_a) : $order(ci_row_b)}]
    } else {
        set row_order $order(dummy_row)
    }
    set y [unit_row $units $x0 $y $row_order]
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

# ota1 n devices, its outputs drainp and drainn, with the output chopper between the two cascodes,
# mirrored like the input chopper
set ota_n {
    {xota_mcp ota_ncas drainp xota_vbnc xota_foldp vss}
    {xmcop1n chop_out_n drainp ch1 outp vss}
    {xmcop1p chop_out_p drainp ch1b outp vdd}
    {xmcop2n chop_out_n drainp ch2 outn vss}
    {xmcop2p chop_out_p drainp ch2b outn vdd}
    {xmcon2p chop_out_p drainn ch2b outp vdd mirrored}
    {xmcon2n chop_out_n drainn ch2 outp vss mirrored}
    {xmcon1p chop_out_p drainn ch1b outn vdd mirrored}
    {xmcon1n chop_out_n drainn ch1 outn vss mirrored}
    {xota_mcn ota_ncas drainn xota_vbnc xota_foldn vss}
    {xota_msp ota_sink xota_foldp xota_vbn vss vss}
    {xota_msn ota_sink xota_foldn xota_vbn vss vss}
    {xota_mkp ota_control xota_foldp cmc vss vss}
    {xota_mkn ota_control xota_foldn cmc vss vss}
    {xota_mnb ota_nb xota_vbn xota_vbn vss vss}
    {xota_mnp ota_np xota_vbp xota_vbn vss vss}
    {xota_mnbc ota_nbc xota_vbnc xota_vbnc vss vss}
    {xota_mnpc ota_npc xota_vbpc xota_vbn vss vss}
}

# ota1 p devices, the input pair as ABBA halves between dummies, with the input chopper at the
# pair's centre, each switch mirrored opposite its twin of the other side. The inner dummies keep
# the chopper's lines as far from gaten's inner halves as from gatep's outer ones.
set ota_p {
    {xota_mpb ota_pb ib ib vdd vdd}
    {xota_mpt ota_pt xota_tail ib vdd vdd}
    {xota_dummy1 ota_dummy xota_tail xota_tail xota_tail xota_tail}
    {xota_mip1 ota_input xota_foldn gatep xota_tail xota_tail}
    {xota_min1 ota_input xota_foldp gaten xota_tail xota_tail}
    {xota_dummy3 ota_dummy xota_tail xota_tail xota_tail xota_tail}
    {xmcin1p chop_in_p gatep ch1b sumn vdd}
    {xmcin1n chop_in_n gatep ch1 sumn vss}
    {xmcin2p chop_in_p gaten ch2b sumn vdd}
    {xmcin2n chop_in_n gaten ch2 sumn vss}
    {xmcip2n chop_in_n gatep ch2 sump vss mirrored}
    {xmcip2p chop_in_p gatep ch2b sump vdd mirrored}
    {xmcip1n chop_in_n gaten ch1 sump vss mirrored}
    {xmcip1p chop_in_p gaten ch1b sump vdd mirrored}
    {xota_dummy4 ota_dummy xota_tail xota_tail xota_tail xota_tail}
    {xota_min2 ota_input xota_foldp gaten xota_tail xota_tail}
    {xota_mip2 ota_input xota_foldn gatep xota_tail xota_tail}
    {xota_dummy2 ota_dummy xota_tail xota_tail xota_tail xota_tail}
    {xota_mpn ota_pn xota_vbn ib vdd vdd}
    {xota_mpnc ota_pnc xota_vbnc ib vdd vdd}
    {xota_mpd ota_pd xota_vbp xota_vbp vdd vdd}
    {xota_mpbc ota_pbc xota_vbpc xota_vbpc vdd vdd}
}

# ota1 output p devices, each top source beside its cascode
set ota_top {
    {xota_mtp ota_top xota_topp xota_vbp vdd vdd}
    {xota_mqp ota_pcas drainp xota_vbpc xota_topp vdd}
    {xota_mqn ota_pcas drainn xota_vbpc xota_topn vdd}
    {xota_mtn ota_top xota_topn xota_vbp vdd vdd}
}

# Draw each input device as two halves of half the width
lassign $size(ota_input) type width length fingers
set size(ota_input) [list $type [expr {$width / 2.0}] $length [expr {$fingers / 2}]]

# Place the switch rows, each with its channel above
foreach devices [list $nrow $prow] kind {nrow prow} {
    set top [lindex [row $devices $x0 [expr {$y + 0.6}]] 0]
    set y [channel [expr {$top + 0.4}] $order($kind) $order(switch_gates) \
        {sump sumn topap topan topbp topbn}]
}

# Place the decode and CMFB row inside its guard ring
set base [expr {$y + 2.0}]
lassign [row $logic $x0 $base] top right
ring [expr {$x0 - 1.1}] [expr {$base - 1.1}] [expr {$right + 1.1}] [expr {$top + 0.9}]
set y [channel [expr {$top + 0.4}] $order(logic) $order(logic_gates)]

# Place the three ota1 rows inside one guard ring
set base [expr {$y + 2.0}]
lassign [row $ota_n $x0 $base] top right_n
set y [channel [expr {$top + 0.4}] $order(ota_n) $order(ota_n_gates) {drainp drainn outp outn}]
lassign [row $ota_p $x0 [expr {$y + 0.6}]] top right_p
set y [channel [expr {$top + 0.4}] $order(ota_p) $order(ota_p_gates) {sump sumn gatep gaten}]
lassign [row $ota_top $x0 [expr {$y + 0.6}]] top right_top
puts "ota1 rows end at $right_n, $right_p and $right_top um"
ring [expr {$x0 - 1.1}] [expr {$base - 1.1}] [expr {max($right_n, $right_p, $right_top) + 1.1}] \
    [expr {$top + 0.9}]
set y [channel [expr {$top + 0.4}] $order(ota_top) $order(ota_top_gates) {drainp drainn}]

# Join the tracks of each net on its metal4 trunk at the left, and every vss track on each vss trunk
array set levels {}
foreach t $tracks {
    lappend levels([lindex $t 0]) [lindex $t 1]
}
foreach net [array names levels] {
    if {[llength $levels($net)] > 1 && $net ni $trunk_order} {error "no trunk for $net"}
}
array set trunk {}
set vss_trunks {}
set index 0
foreach net $trunk_order {
    set x [expr {[incr index] * $trunk_pitch}]
    if {$net eq "vss"} {
        lappend vss_trunks $x
    } elseif {![info exists levels($net)] || [llength $levels($net)] < 2} {
        error "trunk $net joins fewer than two tracks"
    } else {
        set trunk($net) $x
    }
}
set trunk(vss) [lindex $vss_trunks 0]
puts "$index trunks"

# Start each twin's tracks at the outer trunk of the pair, so that both sides run equally far
array set start {}
foreach {p n} $twins {
    if {[info exists trunk($p)] && [info exists trunk($n)]} {
        set start($p) [expr {min($trunk($p), $trunk($n))}]
        set start($n) $start($p)
    }
}
foreach t $tracks {
    lassign $t net level lo hi
    if {[info exists start($net)]} {
        set lo [expr {min($lo, $start($net))}]
    }
    if {[info exists trunk($net)]} {
        set lo [expr {min($lo, $trunk($net))}]
        if {$net eq "vss"} {
            foreach x $vss_trunks {via3 $x $level}
        } else {
            via3 $trunk($net) $level
        }
    }
    rect m3 [expr {$lo - 0.2}] [expr {$level - 0.2}] [expr {$hi + 0.2}] [expr {$level + 0.2}]
}
foreach net [array names trunk] {
    set low [tcl::mathfunc::min {*}$levels($net)]
    set high [tcl::mathfunc::max {*}$levels($net)]
    foreach x [expr {$net eq "vss" ? $vss_trunks : $trunk($net)}] {
        rect m4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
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
