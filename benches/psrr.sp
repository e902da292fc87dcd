first OTA differential psrr in integrating-phase feedback
.param ac_vdd=0 ac_vref=0 ac_sum=0 ac_sum2=0
.param cmc_rest=0.9 cmc_sign=1 held_level=0 chop_state=1
.include $ROOT/benches/integ1_held.inc

* rshunt at 330 times the scaffold's 30 Gohm instead of 3000 times. With the redrawn first integrator one
* ss_cold mismatch sample failed every stepping method at 1e14 ohm, and its transient op left the
* summing nodes at 0.94 V.
.options rshunt=1e13

.control
set num_threads=1

* chopper state 1
op
let out_diff_1 = 1000 * (v(outp) - v(outn))
let sum_cm_1 = (v(sump) + v(sumn)) / 2
echo "out_diff_state1_mv = $&out_diff_1"
echo "sum_cm_state1_v = $&sum_cm_1"
set kept_out_diff_1 = $&out_diff_1
set kept_sum_cm_1 = $&sum_cm_1

* signal path from vref, then the supply
alter vreference acmag = 1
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
set noise_gain = $&noise_gain
alter iprobe acmag = 0
setplot $supply_plot

* worst ratio over the band, and the signal gain against a1 = 1/4
let ratio = db(signal / supply)
meas ac psrr_1 min ratio from=10 to=100k
let a1_error = abs(db(signal / 0.25))
meas ac a1_error_1 max a1_error from=10 to=100k

* input-referred figure, the row's ratio divided by the noise gain
let psrr_input_1 = psrr_1 - db($noise_gain)
echo "psrr_state1_db = $&psrr_1"
echo "a1_error_state1_db = $&a1_error_1"
echo "psrr_input_state1_db = $&psrr_input_1"
echo "noise_gain_state1 = $noise_gain"
set kept_psrr_1 = $&psrr_1
set kept_a1_error_1 = $&a1_error_1
set kept_psrr_input_1 = $&psrr_input_1

* cross the chopper and take the same figures
alter ech1 gain = 0
alter ech1b gain = 1
alter ech2 gain = 1
alter ech2b gain = 0
* chopper state 2
op
let out_diff_2 = 1000 * (v(outp) - v(outn))
let sum_cm_2 = (v(sump) + v(sumn)) / 2
echo "out_diff_state2_mv = $&out_diff_2"
echo "sum_cm_state2_v = $&sum_cm_2"
set kept_out_diff_2 = $&out_diff_2
set kept_sum_cm_2 = $&sum_cm_2

* signal path from vref, then the supply
alter vreference acmag = 1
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
set noise_gain = $&noise_gain
alter iprobe acmag = 0
setplot $supply_plot

* worst ratio over the band, and the signal gain against a1 = 1/4
let ratio = db(signal / supply)
meas ac psrr_2 min ratio from=10 to=100k
let a1_error = abs(db(signal / 0.25))
meas ac a1_error_2 max a1_error from=10 to=100k

* input-referred figure, the row's ratio divided by the noise gain
let psrr_input_2 = psrr_2 - db($noise_gain)
echo "psrr_state2_db = $&psrr_2"
echo "a1_error_state2_db = $&a1_error_2"
echo "psrr_input_state2_db = $&psrr_input_2"
echo "noise_gain_state2 = $noise_gain"
set kept_psrr_2 = $&psrr_2
set kept_a1_error_2 = $&a1_error_2
set kept_psrr_input_2 = $&psrr_input_2

* the rows take the worse state, from the values kept, since each analysis starts a new plot
let psrr_db = min($kept_psrr_1, $kept_psrr_2)
let a1_error_db = max($kept_a1_error_1, $kept_a1_error_2)
let psrr_input = min($kept_psrr_input_1, $kept_psrr_input_2)
let out_diff_mv = $kept_out_diff_1
if abs($kept_out_diff_2) > abs($kept_out_diff_1)
  let out_diff_mv = $kept_out_diff_2
end
let sum_cm_v = $kept_sum_cm_1
if abs($kept_sum_cm_2 - 0.45) > abs($kept_sum_cm_1 - 0.45)
  let sum_cm_v = $kept_sum_cm_2
end
echo "psrr_db = $&psrr_db"
echo "a1_error_db = $&a1_error_db"
echo "psrr_input_db = $&psrr_input"
echo "out_diff_mv = $&out_diff_mv"
echo "sum_cm_v = $&sum_cm_v"
.endc
.end
