integrator small-step stability held in p1 and in p2
* the whole loop clocked for 40 cycles, then held; copy a holds p1, copy b holds p2

* The common modes of capacitor-only nodes need about 35 cycles to settle from the operating point.
.param period=488.28n hold={40.5*period}
.param t_dm1=21.5u t_cm1=23.5u t_dm2=25.5u t_cm2=27.5u

* The first integrator of each copy stands at the top level, beside its copy, so that the probe of its
* tail (xinteg1_a.xota.tail) names the same node on the schematic and on the extracted netlist.
.subckt held_copy clk vdd vref dm_p dm_n cm_1 cm_2 p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib1 out1p out1n sum1p sum1n cmc1 mid
xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xbias vdd 0 ib1 ib2 bias
xinteg2 vdd 0 vref out1p out1n p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib2 out2p out2n sum2p sum2n cmc2 integ2
xquant vdd 0 out2p out2n p1 y yb comparator

* input at mid-scale through 1 kohm, the loop closed by the comparator until the clock stops
rmid vref mid 1k

* differential charge steps into the summing nodes
xinject1p dm_p sum1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xinject1n dm_n sum1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xinject2p dm_p sum2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xinject2n dm_n sum2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1

* common-mode kicks into the outputs
xkick1p cm_1 out1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xkick1n cm_1 out1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xkick2p cm_2 out2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xkick2n cm_2 out2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
.ends held_copy

* supplies through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10

* clock, stopped high in copy a and low in copy b
vpulse pulse 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
bclock_a clock_a 0 v = time < hold ? v(pulse) : {vdd}
bclock_b clock_b 0 v = time < hold ? v(pulse) : 0
rclock_a clock_a clk_a 50
rclock_b clock_b clk_b 50

* step sources shared by both copies
vdm_p dm_p 0 PWL(0 0 {t_dm1} 0 {t_dm1+1n} 0.25 {t_dm2} 0.25 {t_dm2+1n} 0.5)
vdm_n dm_n 0 PWL(0 0 {t_dm1} 0 {t_dm1+1n} -0.25 {t_dm2} -0.25 {t_dm2+1n} -0.5)
vcm_1 cm_1 0 PWL(0 0 {t_cm1} 0 {t_cm1+1n} 0.25)
vcm_2 cm_2 0 PWL(0 0 {t_cm2} 0 {t_cm2+1n} 0.25)

xa clk_a vdd vref dm_p dm_n cm_1 cm_2 p1_a p1b_a p1e_a p1eb_a p2_a p2b_a p2e_a p2eb_a y_a yb_a ib1_a out1p_a out1n_a sum1p_a sum1n_a cmc1_a mid_a held_copy
xinteg1_a vdd 0 vref mid_a mid_a p1_a p1b_a p1e_a p1eb_a p2_a p2b_a p2e_a p2eb_a y_a yb_a 0 0 0 ib1_a out1p_a out1n_a sum1p_a sum1n_a cmc1_a integ1
xb clk_b vdd vref dm_p dm_n cm_1 cm_2 p1_b p1b_b p1e_b p1eb_b p2_b p2b_b p2e_b p2eb_b y_b yb_b ib1_b out1p_b out1n_b sum1p_b sum1n_b cmc1_b mid_b held_copy
xinteg1_b vdd 0 vref mid_b mid_b p1_b p1b_b p1e_b p1eb_b p2_b p2b_b p2e_b p2eb_b y_b yb_b 0 0 0 ib1_b out1p_b out1n_b sum1p_b sum1n_b cmc1_b integ1
.ic v(y_a)=0 v(yb_a)={vdd} v(y_b)=0 v(yb_b)={vdd}

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.tran 1n 29.5u 0 2n
.save v(vdd) v(xinteg1_a.xota.tail) v(xinteg1_b.xota.tail) v(sum1p_a) v(sum1n_a) v(sum1p_b) v(sum1n_b)
.save v(xa.sum2p) v(xa.sum2n) v(xb.sum2p) v(xb.sum2n)
.save v(out1p_a) v(out1n_a) v(xa.out2p) v(xa.out2n) v(out1p_b) v(out1n_b) v(xb.out2p) v(xb.out2n)

.control
set num_threads=1
run

* differential and common-mode outputs of each copy
let dm1_a = v(out1p_a) - v(out1n_a)
let dm2_a = v(xa.out2p) - v(xa.out2n)
let cm1_a = (v(out1p_a) + v(out1n_a)) / 2
let cm2_a = (v(xa.out2p) + v(xa.out2n)) / 2
let dm1_b = v(out1p_b) - v(out1n_b)
let dm2_b = v(xb.out2p) - v(xb.out2n)
let cm1_b = (v(out1p_b) + v(out1n_b)) / 2
let cm2_b = (v(xb.out2p) + v(xb.out2n)) / 2

* input-pair tail and common modes while held, before the steps
let tail_a = v(vdd) - v(xinteg1_a.xota.tail)
let sum1_cm_a = (v(sum1p_a) + v(sum1n_a)) / 2
let out1_cm_a = (v(out1p_a) + v(out1n_a)) / 2
let sum2_cm_a = (v(xa.sum2p) + v(xa.sum2n)) / 2
let out2_cm_a = (v(xa.out2p) + v(xa.out2n)) / 2
let tail_b = v(vdd) - v(xinteg1_b.xota.tail)
let sum1_cm_b = (v(sum1p_b) + v(sum1n_b)) / 2
let out1_cm_b = (v(out1p_b) + v(out1n_b)) / 2
let sum2_cm_b = (v(xb.sum2p) + v(xb.sum2n)) / 2
let out2_cm_b = (v(xb.out2p) + v(xb.out2n)) / 2
foreach name tail_a tail_b sum1_cm_a sum1_cm_b out1_cm_a out1_cm_b sum2_cm_a sum2_cm_b out2_cm_a out2_cm_b
  meas tran held_$name find $name at=21.4u
end
let tail_vsd_v = held_tail_a
if held_tail_b < held_tail_a
  let tail_vsd_v = held_tail_b
end
echo "tail_vsd_v = $&tail_vsd_v"
echo "int1_sum_cm_p1_v = $&held_sum1_cm_a"
echo "int1_sum_cm_p2_v = $&held_sum1_cm_b"
echo "int1_out_cm_p1_v = $&held_out1_cm_a"
echo "int1_out_cm_p2_v = $&held_out1_cm_b"
echo "int2_sum_cm_p1_v = $&held_sum2_cm_a"
echo "int2_sum_cm_p2_v = $&held_sum2_cm_b"
echo "int2_out_cm_p1_v = $&held_out2_cm_a"
echo "int2_out_cm_p2_v = $&held_out2_cm_b"

* step times of each case
let at_dm1_a = 21.5u
let at_dm1_b = 21.5u
let at_cm1_a = 23.5u
let at_cm1_b = 23.5u
let at_dm2_a = 25.5u
let at_dm2_b = 25.5u
let at_cm2_a = 27.5u
let at_cm2_b = 27.5u

* differential steps: overshoot past the final level, as a share of the step
foreach name dm1_a dm1_b dm2_a dm2_b
  let at = at_$name
  let until = at + 1.9u
  meas tran before find $name at=$&at
  meas tran after find $name at=$&until
  meas tran high max $name from=$&at to=$&until
  meas tran low min $name from=$&at to=$&until
  let step = after - before
  if step > 0
    let over_$name = 100 * (high - after) / step
  else
    let over_$name = 100 * (after - low) / (0 - step)
  end
  let step_$name = 1000 * step
end

* common-mode kicks: swing back past the final level, as a share of the kick
foreach name cm1_a cm1_b cm2_a cm2_b
  let at = at_$name
  let begin = at + 2n
  let until = at + 1.9u
  meas tran before find $name at=$&at
  meas tran after find $name at=$&until
  meas tran high max $name from=$&begin to=$&until
  meas tran low min $name from=$&begin to=$&until
  if high - before > before - low
    let over_$name = 100 * (after - low) / (high - after)
  else
    let over_$name = 100 * (high - after) / (after - low)
  end
  let step_$name = 1000 * (high - low)
end

* worse of the two held phases
let worse_dm1 = over_dm1_a
if over_dm1_b > over_dm1_a
  let worse_dm1 = over_dm1_b
end
let worse_cm1 = over_cm1_a
if over_cm1_b > over_cm1_a
  let worse_cm1 = over_cm1_b
end
let worse_dm2 = over_dm2_a
if over_dm2_b > over_dm2_a
  let worse_dm2 = over_dm2_b
end
let worse_cm2 = over_cm2_a
if over_cm2_b > over_cm2_a
  let worse_cm2 = over_cm2_b
end
echo "int1_dm_p1_pct = $&over_dm1_a"
echo "int1_dm_p2_pct = $&over_dm1_b"
echo "int1_cm_p1_pct = $&over_cm1_a"
echo "int1_cm_p2_pct = $&over_cm1_b"
echo "int2_dm_p1_pct = $&over_dm2_a"
echo "int2_dm_p2_pct = $&over_dm2_b"
echo "int2_cm_p1_pct = $&over_cm2_a"
echo "int2_cm_p2_pct = $&over_cm2_b"
echo "int1_dm_step_mv = $&step_dm1_b"
echo "int2_dm_step_mv = $&step_dm2_b"
echo "int1_dm_overshoot_pct = $&worse_dm1"
echo "int1_cm_overshoot_pct = $&worse_cm1"
echo "int2_dm_overshoot_pct = $&worse_dm2"
echo "int2_cm_overshoot_pct = $&worse_cm2"
.endc
.end
