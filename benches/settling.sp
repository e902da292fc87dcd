first integrator settling to 0.1 percent of its largest step
* a six-cycle pattern of full-scale steps, ending each 0.45 V step up at the peak swing
xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xbias vdd 0 ib1 ib2 bias
xdut vdd 0 vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb y yb 0 0 0 ib1 out1p out1n sum1p sum1n cmc1 integ1
xload vdd 0 vref out1p out1n p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib2 out2p out2n sum2p sum2n cmc2 integ2

* supplies through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10

* clock, first rising edge at 244 ns, period 488.28 ns
.param period=488.28n
vclock clock_source 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* Peak differential output of the first integrator from the behavioural loop (0.62 V at +-0.5 FS).
* The pattern visits -0.17, +0.17, +peak, +0.17, -0.17, -peak (for peak 0.62 V), so the second
* integrator's input averages zero and it does not rail during the lead-in.
.param peak_out=0.62
.param level_pre={0.9 - 4*(peak_out - 0.45)} level_small={8*(peak_out - 0.45) - 0.9}

* input levels, changed a quarter period before p1; cycle 0 moves the state from zero to -0.17 V
.param t0={period/4} t1={period/4 + period}
vinp inp_source 0 PWL(0 {vref + level_pre/2}
+ {t1} {vref + level_pre/2} {t1+1n} {vref + level_small/2}
+ {t1+period} {vref + level_small/2} {t1+period+1n} {vref + 0.45}
+ {t1+2*period} {vref + 0.45} {t1+2*period+1n} {vref - 0.45}
+ {t1+3*period} {vref - 0.45} {t1+3*period+1n} {vref - level_small/2}
+ {t1+4*period} {vref - level_small/2} {t1+4*period+1n} {vref - 0.45}
+ {t1+5*period} {vref - 0.45} {t1+5*period+1n} {vref + 0.45}
+ {t1+6*period} {vref + 0.45} {t1+6*period+1n} {vref + level_small/2}) r={t1+1n}
rinp inp_source inp 1k
vinn inn_source 0 PWL(0 {vref - level_pre/2}
+ {t1} {vref - level_pre/2} {t1+1n} {vref - level_small/2}
+ {t1+period} {vref - level_small/2} {t1+period+1n} {vref - 0.45}
+ {t1+2*period} {vref - 0.45} {t1+2*period+1n} {vref + 0.45}
+ {t1+3*period} {vref + 0.45} {t1+3*period+1n} {vref + level_small/2}
+ {t1+4*period} {vref + level_small/2} {t1+4*period+1n} {vref + 0.45}
+ {t1+5*period} {vref + 0.45} {t1+5*period+1n} {vref - 0.45}
+ {t1+6*period} {vref - 0.45} {t1+6*period+1n} {vref - level_small/2}) r={t1+1n}
rinn inn_source inn 1k

* decisions, changed early in p1 as the comparator does: high, then low, low, high, high, high, low
.param ty={period/2 + 15n}
vy y_source 0 PWL(0 {vdd} {ty+period} {vdd} {ty+period+1n} 0
+ {ty+3*period} 0 {ty+3*period+1n} {vdd}
+ {ty+6*period} {vdd} {ty+6*period+1n} 0
+ {ty+7*period} 0 {ty+7*period+1n} 0) r={ty+period+1n}
ry y_source y 50
vyb yb_source 0 PWL(0 0 {ty+period} 0 {ty+period+1n} {vdd}
+ {ty+3*period} {vdd} {ty+3*period+1n} 0
+ {ty+6*period} 0 {ty+6*period+1n} {vdd}
+ {ty+7*period} {vdd} {ty+7*period+1n} {vdd}) r={ty+period+1n}
ryb yb_source yb 50

* Clock 44 cycles at a 2 ns step limit so that every common mode settles, then force a time
* point every 0.1 ns through the measured p2, p1 and p2 with an idle pulse source.
.param t_fine={44.9*period}
vfine fine 0 PULSE(0 1 {t_fine} 0.05n 0.05n 0 0.1n)
rfine fine 0 1k

.options reltol=1e-5 abstol=1e-12 vntol=1e-7
.tran 1n {46.75*period} 0 2n
.save v(out1p) v(out1n) v(sum1p) v(sum1n) v(p1) v(p1e) v(p2) v(p2e) v(vdd)

.control
set num_threads=1
run
let out = v(out1p) - v(out1n)
let out_cm = (v(out1p) + v(out1n)) / 2
let sum_cm = (v(sum1p) + v(sum1n)) / 2
let half = 0.5 * vecmax(v(vdd))

* two measured p2 phases: a step up to the peak, then a step back down
meas tran rise_a when v(p2)=$&half rise=45
meas tran early_a when v(p2e)=$&half fall=1 td=$&rise_a
meas tran rise_b when v(p2)=$&half rise=46
meas tran early_b when v(p2e)=$&half fall=1 td=$&rise_b

* final level 1 ns before p2e opens the top plates, since the switch edges kick the output after that
let fall_a = early_a - 1n
let fall_b = early_b - 1n

meas tran start_a find out at=$&rise_a
meas tran final_a find out at=$&fall_a
meas tran start_b find out at=$&rise_b
meas tran final_b find out at=$&fall_b
let band_a = 0.001 * abs(final_a - start_a)
let band_b = 0.001 * abs(final_b - start_b)
let error_a = abs(out - final_a)
let error_b = abs(out - final_b)
meas tran settled_a when error_a=$&band_a cross=LAST from=$&rise_a to=$&fall_a
meas tran settled_b when error_b=$&band_b cross=LAST from=$&rise_b to=$&fall_b

let settle_a = (settled_a - rise_a) * 1e9
let settle_b = (settled_b - rise_b) * 1e9
let settle_ns = settle_a
if settle_b > settle_a
  let settle_ns = settle_b
end
let step_a_mv = (final_a - start_a) * 1000
let step_b_mv = (final_b - start_b) * 1000
let peak_mv = final_a * 1000
echo "step_first_mv = $&step_a_mv"
echo "step_second_mv = $&step_b_mv"
echo "peak_out_mv = $&peak_mv"
echo "settle_first_ns = $&settle_a"
echo "settle_second_ns = $&settle_b"
echo "settle_ns = $&settle_ns"

* common modes at the end of the measured step
meas tran out_cm_v find out_cm at=$&fall_a
meas tran sum_cm_v find sum_cm at=$&fall_a

* p1 after the step to the peak, while the second integrator samples the output
meas tran p1_rise when v(p1)=$&half rise=1 td=$&early_a
meas tran p1_early when v(p1e)=$&half fall=1 td=$&p1_rise
meas tran p1_end find out at=$&p1_early
let p1_band = 0.001 * abs(p1_end)
let p1_error = abs(out - p1_end)
meas tran p1_settled when p1_error=$&p1_band cross=LAST from=$&p1_rise to=$&p1_early
let p1_recovery_ns = (p1_settled - p1_rise) * 1e9
let p1_error_mv = (p1_end - final_a) * 1000
meas tran p1_out_cm_min min out_cm from=$&p1_rise to=$&p1_early
echo "p1_recovery_ns = $&p1_recovery_ns"
echo "p1_error_mv = $&p1_error_mv"
.endc
.end
