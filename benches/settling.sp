first integrator settling to 0.1 percent of its largest step
* full-scale input against the opposing feedback, both swapped each cycle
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

* input +FS in even cycles and -FS in odd ones, changed a quarter period before p1
vinp inp_source 0 PULSE({vref-0.45} {vref+0.45} {period/4} 1n 1n {period-1n} {2*period})
rinp inp_source inp 1k
vinn inn_source 0 PULSE({vref+0.45} {vref-0.45} {period/4} 1n 1n {period-1n} {2*period})
rinn inn_source inn 1k

* decision against the input (y low while the input is +FS), changed early in p1 as the comparator does
vy y_source 0 PULSE({vdd} 0 {period/2+15n} 1n 1n {period-1n} {2*period})
ry y_source y 50
vyb yb_source 0 PULSE(0 {vdd} {period/2+15n} 1n 1n {period-1n} {2*period})
ryb yb_source yb 50

.options reltol=1e-5 abstol=1e-12 vntol=1e-7
.tran 0.1n {12.25*period} 0 0.1n
.save v(out1p) v(out1n) v(p2) v(p2e) v(vdd)

.control
set num_threads=1
run
let out = v(out1p) - v(out1n)
let half = 0.5 * vecmax(v(vdd))

* last two p2 phases, one step of each sign
meas tran rise_a when v(p2)=$&half rise=10
meas tran early_a when v(p2e)=$&half fall=1 td=$&rise_a
meas tran rise_b when v(p2)=$&half rise=11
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
echo "step_first_mv = $&step_a_mv"
echo "step_second_mv = $&step_b_mv"
echo "settle_first_ns = $&settle_a"
echo "settle_second_ns = $&settle_b"
echo "settle_ns = $&settle_ns"
.endc
.end
