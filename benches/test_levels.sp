first integrator's self-test levels against inputs at the same levels
* Two first integrators are clocked side by side with the same decisions, one in test mode and one
* with the same levels at its input, and their output drifts over a measured pattern are compared.

.param period=488.28n

* cycles of the prelude and of the settling before the later levels, each a multiple of four
.param prelude=16 settle=8
.param first_zero={prelude + 4} first_pos={first_zero + settle + 4} last={first_pos + settle + 3}
.csparam period={period}
.csparam prelude={prelude}
.csparam first_zero={first_zero}
.csparam first_pos={first_pos}
.csparam settle={settle}

* supplies through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10

* clock, first rising edge at 244 ns, so that p1 of cycle k starts at (k + 0.5) periods
vclock clock_source 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* Both choppers toggle from the first p1 on, in step, and every measured pattern spans an even
* number of toggles.
vpor por_n 0 PWL(0 0 100n 0 101n {vdd})

* copy in test mode, the inputs held at mid-scale
xclock_test vdd 0 clk p1_t p1b_t p1e_t p1eb_t p2_t p2b_t p2e_t p2eb_t clockgen
xbias_test vdd 0 ib1_t ib2_t bias
xchop_test vdd 0 p1_t por_n vdd ch1_t ch1b_t ch2_t ch2b_t chopclock
xtest vdd 0 vref inp_t inn_t p1_t p1b_t p1e_t p1eb_t p2_t p2b_t p2e_t p2eb_t ch1_t ch1b_t ch2_t ch2b_t y yb tm apos aneg ib1_t
+ out1p_t out1n_t sum1p_t sum1n_t cmc1_t integ1
xload_test vdd 0 vref out1p_t out1n_t p1_t p1b_t p1e_t p1eb_t p2_t p2b_t p2e_t p2eb_t y yb ib2_t
+ out2p_t out2n_t sum2p_t sum2n_t cmc2_t integ2
rinp_t vref inp_t 1k
rinn_t vref inn_t 1k

* copy in normal mode, its test controls low
xclock_normal vdd 0 clk p1_n p1b_n p1e_n p1eb_n p2_n p2b_n p2e_n p2eb_n clockgen
xbias_normal vdd 0 ib1_n ib2_n bias
xchop_normal vdd 0 p1_n por_n vdd ch1_n ch1b_n ch2_n ch2b_n chopclock
xnormal vdd 0 vref inp_n inn_n p1_n p1b_n p1e_n p1eb_n p2_n p2b_n p2e_n p2eb_n ch1_n ch1b_n ch2_n ch2b_n y yb 0 0 0 ib1_n
+ out1p_n out1n_n sum1p_n sum1n_n cmc1_n integ1
xload_normal vdd 0 vref out1p_n out1n_n p1_n p1b_n p1e_n p1eb_n p2_n p2b_n p2e_n p2eb_n y yb ib2_n
+ out2p_n out2n_n sum2p_n sum2n_n cmc2_n integ2

* Levels -1/2, 0 and +1/2 in turn, changed a quarter period before the p1 that first samples them.
* The test copy gets tm, then aneg for -1/2 and apos for +1/2, through 200 ohm as from a gate.
.param t_zero={period/4 + first_zero*period} t_pos={period/4 + first_pos*period}
vtm tm_source 0 {vdd}
rtm tm_source tm 200
vaneg aneg_source 0 PWL(0 {vdd} {t_zero} {vdd} {t_zero+1n} 0)
raneg aneg_source aneg 200
vapos apos_source 0 PWL(0 0 {t_pos} 0 {t_pos+1n} {vdd})
rapos apos_source apos 200
vinp inp_source 0 PWL(0 {vref - vref/4} {t_zero} {vref - vref/4} {t_zero+1n} {vref}
+ {t_pos} {vref} {t_pos+1n} {vref + vref/4})
rinp inp_source inp_n 1k
vinn inn_source 0 PWL(0 {vref + vref/4} {t_zero} {vref + vref/4} {t_zero+1n} {vref}
+ {t_pos} {vref} {t_pos+1n} {vref - vref/4})
rinn inn_source inn_n 1k

* Decisions, changed early in p1 as the comparator does, with the level's mean so that the output
* returns every pattern: y high in one cycle of four at -1/2, every other cycle at 0, three of four
* at +1/2. Each pattern is a pulse train less a copy of it from the next level on, all in series,
* since a behavioural source that gated them tripled the Newton iterations.
.param ty={period/2 + 15n} width={period - 1n}
vneg y_source a1 PULSE(0 {vdd} {ty + 3*period} 1n 1n {width} {4*period})
vneg_end a1 a2 PULSE(0 {-vdd} {ty + (first_zero + 3)*period} 1n 1n {width} {4*period})
vzero a2 a3 PULSE(0 {vdd} {ty + first_zero*period} 1n 1n {width} {2*period})
vzero_end a3 a4 PULSE(0 {-vdd} {ty + first_pos*period} 1n 1n {width} {2*period})
vpos a4 a5 PWL(0 0 {ty + first_pos*period} 0 {ty + first_pos*period + 1n} {vdd})
vpos_low a5 0 PULSE(0 {-vdd} {ty + (first_pos + 3)*period} 1n 1n {width} {4*period})
ry y_source y 50
vnegb yb_source b1 PULSE(0 {-vdd} {ty + 3*period} 1n 1n {width} {4*period})
vneg_endb b1 b2 PULSE(0 {vdd} {ty + (first_zero + 3)*period} 1n 1n {width} {4*period})
vzerob b2 b3 PULSE(0 {-vdd} {ty + first_zero*period} 1n 1n {width} {2*period})
vzero_endb b3 b4 PULSE(0 {vdd} {ty + first_pos*period} 1n 1n {width} {2*period})
vposb b4 b5 PWL(0 {vdd} {ty + first_pos*period} {vdd} {ty + first_pos*period + 1n} 0)
vpos_lowb b5 0 PULSE(0 {vdd} {ty + (first_pos + 3)*period} 1n 1n {width} {4*period})
ryb yb_source yb 50

.options reltol=1e-4 klu
.tran 1n {(last + 1.6)*period} 0 20n
.save v(out1p_t) v(out1n_t) v(out1p_n) v(out1n_n) v(sum1p_t) v(sum1n_t) v(sum1p_n) v(sum1n_n)

.control
set num_threads=1
run
let out_t = v(out1p_t) - v(out1n_t)
let out_n = v(out1p_n) - v(out1n_n)

* Read both outputs 20 ns before the end of each p2, after the step has settled and before p2e
* opens the top plates. Cycle k ends its p2 at (k + 1.5) periods.
let cycles = first_pos + settle + 4
let end_t = vector(cycles + 1)
let end_n = vector(cycles + 1)
let k = 0
while k <= cycles
  let at = (k + 0.5) * period - 20e-9
  meas tran out_test_v find out_t at=$&at
  meas tran out_normal_v find out_n at=$&at
  let end_t[k] = out_test_v
  let end_n[k] = out_normal_v
  let k = k + 1
end

* Each level: drift of each copy over its measured pattern of four cycles, the normal copy's step
* per unit of decision, and the test copy's extra drift in percent of full scale.
* end_t[k] is read at the end of cycle k - 1, so a pattern from cycle c reads end[c] to end[c + 4].
let starts = vector(3)
let starts[0] = prelude
let starts[1] = first_zero + settle
let starts[2] = first_pos + settle
let errors = vector(3)
let level = 0
while level < 3
  let c = starts[level]
  let drift_t = end_t[c + 4] - end_t[c]
  let drift_n = end_n[c + 4] - end_n[c]
  let step_0 = end_n[c + 1] - end_n[c]
  let step_1 = end_n[c + 2] - end_n[c + 1]
  let step_2 = end_n[c + 3] - end_n[c + 2]
  let step_3 = end_n[c + 4] - end_n[c + 3]
  * decisions low in the first three cycles at -1/2, high at +1/2, alternating from high at 0
  if level = 0
    let unit = (step_0 - step_3) / 2
  end
  if level = 1
    let unit = (step_1 - step_0 + step_3 - step_2) / 4
  end
  if level = 2
    let unit = (step_3 - step_0) / 2
  end
  let errors[level] = 100 * (drift_t - drift_n) / (4 * unit)
  let level = level + 1
end

let error_neg = errors[0]
let error_zero = errors[1]
let error_pos = errors[2]
let error_pct = vecmax(abs(errors))
let unit_mv = 1000 * unit
echo "error_neg_pct = $&error_neg"
echo "error_zero_pct = $&error_zero"
echo "error_pos_pct = $&error_pos"
echo "error_pct = $&error_pct"
echo "unit_step_mv = $&unit_mv"

* summing-node common modes at the end, near 0.225 V in test mode and 0.45 V in normal mode
let cm_t = (v(sum1p_t) + v(sum1n_t)) / 2
let cm_n = (v(sum1p_n) + v(sum1n_n)) / 2
meas tran sum_cm_test_v find cm_t at=$&at
meas tran sum_cm_normal_v find cm_n at=$&at
.endc
.end
