comparator decision, kickback and offset
.include $ROOT/build/xschem/tgate.spice

.param period=488.28n
.param first_in=-1m
.param centre=0
.param step_in=1m

xdut vdd 0 inp inn clock y yb comparator

* supply through 1 ohm, reference for the loads
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10

* p1 as the clock generator drives it, 0.5 ns edges through 100 ohm
vclock clock_source 0 PULSE(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclock clock_source clock 100

* The first decision sees first_in, which the offset search bisects. The timed decisions then see
* the measured offset (centre) plus and minus 1 mV, so that a mismatch sample is timed on 1 mV
* of overdrive as the nominal run is.
* Feed the inputs through the second integrator's output in p1. Its OTA in feedback looks like about
* 10 kohm beside 200 fF of wire, sense capacitors and Ci2 in series with the floating summing node.
vinp inp_source 0 PWL(0 {vref+first_in/2} 0.6u {vref+first_in/2} 0.61u {vref+(centre+step_in)/2} 1.09u {vref+(centre+step_in)/2} 1.1u {vref+(centre-step_in)/2} 1.58u {vref+(centre-step_in)/2} 1.59u {vref+(centre+step_in)/2})
vinn inn_source 0 PWL(0 {vref-first_in/2} 0.6u {vref-first_in/2} 0.61u {vref-(centre+step_in)/2} 1.09u {vref-(centre+step_in)/2} 1.1u {vref-(centre-step_in)/2} 1.58u {vref-(centre-step_in)/2} 1.59u {vref-(centre+step_in)/2})
rinp inp_source inp 10k
rinn inn_source inn 10k
cinp inp 0 200f
cinn inn 0 200f

* decision loads: the feedback gates of both integrators, the output buffer and wire
xdacy1 vref vref y yb vdd 0 tgate
xdacy2 vref vref y yb vdd 0 tgate
xdacy3 vref vref y yb vdd 0 tgate
xdacy4 vref vref y yb vdd 0 tgate
xdacy5 vref vref y yb vdd 0 tgate
xdacyb1 vref vref yb y vdd 0 tgate
xdacyb2 vref vref yb y vdd 0 tgate
xdacyb3 vref vref yb y vdd 0 tgate
xdacyb4 vref vref yb y vdd 0 tgate
xdacyb5 vref vref yb y vdd 0 tgate
xbuffer y 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2
cdout dout 0 20f
cwire_y y 0 15f
cwire_yb yb 0 15f

.ic v(y)=0 v(yb)={vdd}

* The latch regenerates within a few hundred picoseconds, so a coarse step can jump the wrong way.
.options reltol=1e-4
.tran 10p 1.7u 0 50p
.save v(clock) v(y) v(yb) v(inp) v(inn)

.control
set num_threads=1

* bisect the offset on the first decision, 14 steps over 64 mV
* Loop vectors live in the const plot, since every tran opens a new plot.
setplot const
let low = -0.032
let high = 0.032
let trial = 0
while trial < 14
  let middle = 0.5 * (low + high)
  alterparam first_in = $&middle
  reset
  tran 10p 0.3u 0 50p
  meas tran decided find v(y) at=0.29u
  let half_supply = 0.5 * vecmax(v(clock))
  set threshold = "$&half_supply"
  set decision = "$&decided"
  destroy
  setplot const
  if $decision > $threshold
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
let offset_v = 0.5 * (low + high)
let offset_mv = 1000 * offset_v
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"

* timed decisions about the measured offset
let first_value = offset_v - 0.001
alterparam centre = $&offset_v
alterparam first_in = $&first_value
reset
run
let half = 0.5 * vecmax(v(clock))


* time both signs, each decision flipping y (the first, at the offset less 1 mV, keeps y low)
meas tran clock_up2 when v(clock)=$&half rise=2
meas tran clock_up3 when v(clock)=$&half rise=3
meas tran y_up when v(y)=$&half rise=1 from=0.6u
meas tran y_down when v(y)=$&half fall=1 from=1.1u
let decide_positive = y_up - clock_up2
let decide_negative = y_down - clock_up3
let decision_ns = 1e9 * max(decide_positive, decide_negative)

* kick on the inputs during the positive decision
let diff = v(inp) - v(inn)
let common = 0.5 * (v(inp) + v(inn))
meas tran diff_before find diff at={clock_up2 - 1n}
meas tran common_before find common at={clock_up2 - 1n}
let window_end = clock_up2 + 30n
meas tran diff_high max diff from=$&clock_up2 to=$&window_end
meas tran diff_low min diff from=$&clock_up2 to=$&window_end
meas tran common_high max common from=$&clock_up2 to=$&window_end
meas tran common_low min common from=$&clock_up2 to=$&window_end
let kickback_mv = 1000 * max(abs(diff_high - diff_before), abs(diff_low - diff_before))
let kickback_cm_mv = 1000 * max(abs(common_high - common_before), abs(common_low - common_before))
echo "decision_ns = $&decision_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
.endc
.end
