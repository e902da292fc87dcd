bias start-up from fast and slow supply ramps

* Supplies through 1 ohm, ramps of 1 us and 1 ms
vsup_fast sup_fast 0 pwl(0 0 1u 0 2u {vdd})
rsup_fast sup_fast vdd 1
vsup_slow sup_slow 0 pwl(0 0 1u 0 1001u {vdd})
rsup_slow sup_slow vdd_slow 1

* Cells under test
xbias vdd 0 ib1 ib2 bias
xbias_slow vdd_slow 0 ib1_slow ib2_slow bias

* reference for the loads
vreference vref 0 {vref}

* Integrators held in p2 as the bias loads, the chopper in state 1, each output behind an ammeter
.subckt held_loads vdd vref ib1 ib2
xinteg1 vdd 0 vref inp inp p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 0 vdd y yb 0 0 0 ib1 out1p out1n sum1p sum1n cmc1 integ1
xinteg2 vdd 0 vref out1p out1n p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib2 out2p out2n sum2p sum2n cmc2 integ2
rinp vref inp 1k

* switches held in p2 from the local supply, feedback at y = 1
vp1 p1 0 0
rp1b vdd p1b 50
vp1e p1e 0 0
rp1eb vdd p1eb 50
rp2 vdd p2 50
vp2b p2b 0 0
rp2e vdd p2e 50
vp2eb p2eb 0 0
ry vdd y 50
vyb yb 0 0

* Hold the loads near their operating point through 1 Mohm, so that their summing nodes and cmc
* follow the supply ramp in microseconds; a 30 Gohm scaffold leaves them off for milliseconds.
bscaffold1_p follow1_p 0 v = v(out1p) - 0.45
rscaffold1_p follow1_p sum1p 1Meg noisy=0
bscaffold1_n follow1_n 0 v = v(out1n) - 0.45
rscaffold1_n follow1_n sum1n 1Meg noisy=0
bscaffold2_p follow2_p 0 v = v(out2p) - 0.45
rscaffold2_p follow2_p sum2p 1Meg noisy=0
bscaffold2_n follow2_n 0 v = v(out2n) - 0.45
rscaffold2_n follow2_n sum2n 1Meg noisy=0
bcommon1 common1 0 v = max(0, min(v(vdd), 0.9 + 10 * ((v(out1p) + v(out1n)) / 2 - v(vref))))
rcommon1 common1 cmc1 1Meg noisy=0
bcommon2 common2 0 v = max(0, min(v(vdd), 0.9 + 10 * ((v(out2p) + v(out2n)) / 2 - v(vref))))
rcommon2 common2 cmc2 1Meg noisy=0
.ends held_loads

vib1 load1 ib1 0
vib2 load2 ib2 0
xloads vdd vref load1 load2 held_loads
vib1_slow load1_slow ib1_slow 0
vib2_slow load2_slow ib2_slow 0
xloads_slow vdd_slow vref load1_slow load2_slow held_loads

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
