clock generator timing under its switch loads
.include $ROOT/build/xschem/tgate.spice

.param period=488.28n

xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xchop vdd 0 p1 por_n chop_en ch1 ch1b ch2 ch2b chopclock

* supply through 1 ohm, clock through 50 ohm with 1 ns edges
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_source 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* signal level for the loads' channels
vreference reference 0 {vref}
rreference reference vref 10

* power-on reset released before the first p1 falls, chopper enabled
vpor por_n 0 PWL(0 0 100n 0 101n {vdd})
vchop_en chop_en 0 {vdd}

* integrator switches: four bottom-plate gates a phase in each integrator
xbottom1a vref vref p1 p1b vdd 0 tgate
xbottom1b vref vref p1 p1b vdd 0 tgate
xbottom1c vref vref p1 p1b vdd 0 tgate
xbottom1d vref vref p1 p1b vdd 0 tgate
xbottom1e vref vref p1 p1b vdd 0 tgate
xbottom1f vref vref p1 p1b vdd 0 tgate
xbottom1g vref vref p1 p1b vdd 0 tgate
xbottom1h vref vref p1 p1b vdd 0 tgate
xbottom2a vref vref p2 p2b vdd 0 tgate
xbottom2b vref vref p2 p2b vdd 0 tgate
xbottom2c vref vref p2 p2b vdd 0 tgate
xbottom2d vref vref p2 p2b vdd 0 tgate
xbottom2e vref vref p2 p2b vdd 0 tgate
xbottom2f vref vref p2 p2b vdd 0 tgate
xbottom2g vref vref p2 p2b vdd 0 tgate
xbottom2h vref vref p2 p2b vdd 0 tgate

* top-plate gates: four in the first integrator, two in the second
xtop1a vref vref p1e p1eb vdd 0 tgate
xtop1b vref vref p1e p1eb vdd 0 tgate
xtop1c vref vref p1e p1eb vdd 0 tgate
xtop1d vref vref p1e p1eb vdd 0 tgate
xtop1e vref vref p1e p1eb vdd 0 tgate
xtop1f vref vref p1e p1eb vdd 0 tgate
xtop2a vref vref p2e p2eb vdd 0 tgate
xtop2b vref vref p2e p2eb vdd 0 tgate
xtop2c vref vref p2e p2eb vdd 0 tgate
xtop2d vref vref p2e p2eb vdd 0 tgate
xtop2e vref vref p2e p2eb vdd 0 tgate
xtop2f vref vref p2e p2eb vdd 0 tgate

* common-mode feedback switches of both integrators, three a phase in each
xcmfb1n1 vref p1 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb1n2 vref p1 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb1n3 vref p1 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb1n4 vref p1 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb1n5 vref p1 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb1n6 vref p1 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb1p1 vref p1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb1p2 vref p1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb1p3 vref p1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb1p4 vref p1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb1p5 vref p1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb1p6 vref p1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb2n1 vref p2 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb2n2 vref p2 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb2n3 vref p2 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb2n4 vref p2 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb2n5 vref p2 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb2n6 vref p2 vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmfb2p1 vref p2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb2p2 vref p2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb2p3 vref p2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb2p4 vref p2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb2p5 vref p2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb2p6 vref p2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator clocked by p1, on its own supply so that only the gate load counts
vcomparator comparator_supply 0 {vdd}
xcomparator comparator_supply 0 vref vref p1 y yb comparator
.ic v(y)=0 v(yb)={vdd}

* chopper stages of the first integrator, input channels at the summing level and output channels at vref
vsumming summing 0 0.45
xchop_in1n summing ch1 summing 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_in1p summing ch1b summing vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_in2n summing ch1 summing 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_in2p summing ch1b summing vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_in3n summing ch2 summing 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_in3p summing ch2b summing vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_in4n summing ch2 summing 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_in4p summing ch2b summing vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_out1n vref ch1 vref 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xchop_out1p vref ch1b vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xchop_out2n vref ch1 vref 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xchop_out2p vref ch1b vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xchop_out3n vref ch2 vref 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xchop_out3p vref ch2b vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xchop_out4n vref ch2 vref 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xchop_out4p vref ch2b vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* estimated wire loads, as in the modulator
cwire_p1 p1 0 30f
cwire_p1b p1b 0 30f
cwire_p1e p1e 0 30f
cwire_p1eb p1eb 0 30f
cwire_p2 p2 0 30f
cwire_p2b p2b 0 30f
cwire_p2e p2e 0 30f
cwire_p2eb p2eb 0 30f
cwire_ch1 ch1 0 30f
cwire_ch1b ch1b 0 30f
cwire_ch2 ch2 0 30f
cwire_ch2b ch2b 0 30f

* Crossings move by up to 0.4 ns at a 0.5 ns step, so take the timing at a 20 ps step.
.tran 10p 1.3u 0 20p
.save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(ch1) v(ch1b) v(ch2) v(ch2b) i(vsupply)

.control
set num_threads=1
run
let half = 0.5 * vecmax(v(clk))
let low = 0.1 * vecmax(v(clk))
let high = 0.9 * vecmax(v(clk))

* find the second cycle's edges
meas tran p1_on when v(p1)=$&half rise=2
meas tran p1b_on when v(p1b)=$&half fall=2
meas tran p1_off when v(p1)=$&half fall=2
meas tran p1b_off when v(p1b)=$&half rise=2
meas tran p1e_off when v(p1e)=$&half fall=2
meas tran p1eb_off when v(p1eb)=$&half rise=2
meas tran p2_on when v(p2)=$&half rise=2
meas tran p2b_on when v(p2b)=$&half fall=2
meas tran p2_off when v(p2)=$&half fall=2
meas tran p2b_off when v(p2b)=$&half rise=2
meas tran p2e_off when v(p2e)=$&half fall=2
meas tran p2eb_off when v(p2eb)=$&half rise=2
meas tran p2_on_first when v(p2)=$&half rise=1
meas tran p2b_on_first when v(p2b)=$&half fall=1

* non-overlap: each switch is open only once both of its gates are off
let p2_open = max(p2_off, p2b_off)
let p1_close = min(p1_on, p1b_on)
let p1_open = max(p1_off, p1b_off)
let p2_close = min(p2_on, p2b_on)
let nonoverlap_ns = 1e9 * min(p1_close - p2_open, p2_close - p1_open)

* early lead: both early gates off before either main gate turns off
let lead1 = min(p1_off, p1b_off) - max(p1e_off, p1eb_off)
let lead2 = min(p2_off, p2b_off) - max(p2e_off, p2eb_off)
let early_lead_ns = 1e9 * min(lead1, lead2)

* narrowest phase, both gates on
let width1 = min(p1_off, p1b_off) - max(p1_on, p1b_on)
let width2 = min(p2_off, p2b_off) - max(p2_on_first, p2b_on_first)
let width_ns = 1e9 * min(width1, width2)

* slowest output edge, 10 to 90 %
let edge_worst = 0
foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb
  meas tran edge_rise trig v($node) val=$&low rise=2 targ v($node) val=$&high rise=2
  meas tran edge_fall trig v($node) val=$&high fall=2 targ v($node) val=$&low fall=2
  let edge_worst = max(edge_worst, max(edge_rise, edge_fall))
end
let edge_ns = 1e9 * edge_worst

* chopper toggles after each p1 falls: state 1 to 2 in the first cycle, back in the second
meas tran p1_fall_a when v(p1)=$&half fall=1
meas tran p1_fall_b when v(p1)=$&half fall=2
meas tran p1b_rise_a when v(p1b)=$&half rise=1 td=$&p1_fall_a
meas tran p1b_rise_b when v(p1b)=$&half rise=1 td=$&p1_fall_b
meas tran p2e_rise_a when v(p2e)=$&half rise=1 td=$&p1_fall_a
meas tran p2eb_fall_a when v(p2eb)=$&half fall=1 td=$&p1_fall_a
meas tran p2e_rise_b when v(p2e)=$&half rise=1 td=$&p1_fall_b
meas tran p2eb_fall_b when v(p2eb)=$&half fall=1 td=$&p1_fall_b
meas tran ch1_off_a when v(ch1)=$&half fall=1 td=$&p1_fall_a
meas tran ch1b_off_a when v(ch1b)=$&half rise=1 td=$&p1_fall_a
meas tran ch2_on_a when v(ch2)=$&half rise=1 td=$&p1_fall_a
meas tran ch2b_on_a when v(ch2b)=$&half fall=1 td=$&p1_fall_a
meas tran ch2_off_b when v(ch2)=$&half fall=1 td=$&p1_fall_b
meas tran ch2b_off_b when v(ch2b)=$&half rise=1 td=$&p1_fall_b
meas tran ch1_on_b when v(ch1)=$&half rise=1 td=$&p1_fall_b
meas tran ch1b_on_b when v(ch1b)=$&half fall=1 td=$&p1_fall_b

* break-before-make: the entering state's first gate on after both gates of the leaving one are off
let gap_a = min(ch2_on_a, ch2b_on_a) - max(ch1_off_a, ch1b_off_a)
let gap_b = min(ch1_on_b, ch1b_on_b) - max(ch2_off_b, ch2b_off_b)
let chop_gap_ns = 1e9 * min(gap_a, gap_b)

* the leaving state's p gates open after its n gates
let chop_p_lag_ns = 1e9 * min(ch1b_off_a - ch1_off_a, ch2b_off_b - ch2_off_b)

* start after both p1 gates are off, and both gates of the entering state on before either p2e gate
let start_a = min(ch1_off_a, ch1b_off_a) - max(p1_fall_a, p1b_rise_a)
let start_b = min(ch2_off_b, ch2b_off_b) - max(p1_fall_b, p1b_rise_b)
let chop_start_ns = 1e9 * min(start_a, start_b)
let lead_a = min(p2e_rise_a, p2eb_fall_a) - max(ch2_on_a, ch2b_on_a)
let lead_b = min(p2e_rise_b, p2eb_fall_b) - max(ch1_on_b, ch1b_on_b)
let chop_lead_ns = 1e9 * min(lead_a, lead_b)

* slowest chopper line edge, 10 to 90 %
let chop_edge_worst = 0
foreach node ch1 ch1b ch2 ch2b
  meas tran edge_rise trig v($node) val=$&low rise=1 td=$&p1_fall_a targ v($node) val=$&high rise=1 td=$&p1_fall_a
  meas tran edge_fall trig v($node) val=$&high fall=1 td=$&p1_fall_a targ v($node) val=$&low fall=1 td=$&p1_fall_a
  let chop_edge_worst = max(chop_edge_worst, max(edge_rise, edge_fall))
end
let chop_edge_ns = 1e9 * chop_edge_worst

* supply current over one whole cycle
meas tran supply_avg avg i(vsupply) from=600n to={600n + 488.28n}
let idd_ua = -1e6 * supply_avg

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "width_ns = $&width_ns"
echo "edge_ns = $&edge_ns"
echo "idd_ua = $&idd_ua"
echo "chop_gap_ns = $&chop_gap_ns"
echo "chop_p_lag_ns = $&chop_p_lag_ns"
echo "chop_start_ns = $&chop_start_ns"
echo "chop_lead_ns = $&chop_lead_ns"
echo "chop_edge_ns = $&chop_edge_ns"
.endc
.end
