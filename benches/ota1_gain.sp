first OTA dc gain in the first integrator
.param ac_vdd=0 ac_vref=0 ac_sum=1
.param cmc_rest=0.9 cmc_sign=1
.include $ROOT/benches/integ1_held.inc

.ac dec 10 1 1k

.control
set num_threads=1
op
let out_diff_mv = 1000 * (v(outp) - v(outn))
let sum_cm = (v(sump) + v(sumn)) / 2
echo "out_diff_mv = $&out_diff_mv"
echo "sum_cm_v = $&sum_cm"

* input-pair tail margin above saturation
let tail_vsd = abs(@m.xdut.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds])
let tail_vdsat = abs(@m.xdut.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin = tail_vsd - tail_vdsat
echo "tail_margin_v = $&tail_margin"
run
let gain = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
meas ac gain_db find gain at=1
.endc
.end
