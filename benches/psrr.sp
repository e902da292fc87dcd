first OTA differential psrr in integrating-phase feedback
.param ac_vdd=0 ac_vref=1 ac_sum=0 ac_sum2=0
.param cmc_rest=0.9 cmc_sign=1 held_level=0
.include $ROOT/benches/integ1_held.inc

* rshunt at 330 times the scaffold's 30 Gohm instead of 3000 times. With the redrawn first integrator one
* ss_cold mismatch sample failed every stepping method at 1e14 ohm, and its transient op left the
* summing nodes at 0.94 V.
.options rshunt=1e13

.control
set num_threads=1
op
let out_diff_mv = 1000 * (v(outp) - v(outn))
let sum_cm = (v(sump) + v(sumn)) / 2
echo "out_diff_mv = $&out_diff_mv"
echo "sum_cm_v = $&sum_cm"

* signal path from vref, then the supply
ac dec 20 10 100k
let signal = mag(v(outp) - v(outn))
set signal_plot = $curplot
alter vreference acmag = 0
alter vsupply acmag = 1
ac dec 20 10 100k
let supply = mag(v(outp) - v(outn))
let signal = {$signal_plot}.signal
set supply_plot = $curplot

* feedback factor from a current into the outputs, at 1 kHz where the scaffold is open
alter vsupply acmag = 0
alter iprobe acmag = 1
ac lin 1 1k 1k
let feedback = mag(v(sump) - v(sumn)) / mag(v(outp) - v(outn))
let noise_gain = 1 / feedback
echo "noise_gain = $&noise_gain"
set noise_gain = $&noise_gain
setplot $supply_plot

* worst ratio over the band, and the signal gain against a1 = 1/4
let ratio = db(signal / supply)
meas ac psrr_db min ratio from=10 to=100k
let a1_error = abs(db(signal / 0.25))
meas ac a1_error_db max a1_error from=10 to=100k

* input-referred figure, the row's ratio divided by the noise gain
let psrr_input = psrr_db - db($noise_gain)
echo "psrr_input_db = $&psrr_input"
.endc
.end
