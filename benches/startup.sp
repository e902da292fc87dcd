bias start-up from fast and slow supply ramps

* Supplies through 1 ohm, ramps of 1 us and 1 ms
vsup_fast sup_fast 0 pwl(0 0 1u 0 2u {vdd})
rsup_fast sup_fast vdd 1
vsup_slow sup_slow 0 pwl(0 0 1u 0 1001u {vdd})
rsup_slow sup_slow vdd_slow 1

* Cells under test
xbias vdd 0 ib1 ib2 bias
xbias_slow vdd_slow 0 ib1_slow ib2_slow bias

* OTA bias loads, each a diode-connected pfet behind an ammeter
vib1 load1 ib1 0
XMload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib2 load2 ib2 0
XMload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib1_slow load1_slow ib1_slow 0
XMload1_slow load1_slow load1_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib2_slow load2_slow ib2_slow 0
XMload2_slow load2_slow load2_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save i(vib1) i(vib2) i(vib1_slow) i(vib2_slow) i(vsup_fast) v(vdd) v(vdd_slow)

.control
set num_threads=1
tran 20n 1101u 0 50n

* Settling after each ramp ends, from the last sample outside the 2% band
let ramp_end_fast = 2u
let ramp_end_slow = 1001u
let iend = length(time) - 1
let final_fast = i(vib1)[iend]
let final_slow = i(vib1_slow)[iend]
let outside_fast = abs(i(vib1) - final_fast) gt 0.02 * abs(final_fast)
let outside_slow = abs(i(vib1_slow) - final_slow) gt 0.02 * abs(final_slow)
let last_fast = vecmax(time * outside_fast)
let last_slow = vecmax(time * outside_slow)
let settle_fast = (last_fast - ramp_end_fast) * 1e6
let settle_slow = (last_slow - ramp_end_slow) * 1e6

* Treat a bias that never started as unsettled for the whole run
let tail_us = (time[iend] - ramp_end_slow) * 1e6
if final_fast lt 1u
  let settle_fast = tail_us
end
if final_slow lt 1u
  let settle_slow = tail_us
end

let settle_us = max(0, max(settle_fast, settle_slow))
let ib1_ua = final_fast * 1e6
let ib2_ua = i(vib2)[iend] * 1e6
let ib1_slow_ua = final_slow * 1e6
let idd_ua = -i(vsup_fast)[iend] * 1e6
echo "fast ramp settles after $&settle_fast us, slow ramp after $&settle_slow us"
echo "slow ramp ib1 $&ib1_slow_ua uA, supply current with loads $&idd_ua uA"
print settle_us
print ib1_ua
print ib2_ua
.endc
.end
