second OTA dc gain in the second integrator
.param ac_vdd=0 ac_vref=0 ac_sum=0 ac_sum2=1
.param cmc_rest=0.9 cmc_sign=1 held_level=0 chop_state=1

* Peak differential output of the second integrator: the dc bench's out2_peak_v on the extracted first
* integrator reads 0.380 to 0.467 V over tt, ss_cold and ff_hot and up to 0.484 V in the tt mismatch
* samples (CI run on commit bc3e6a1), so the gain is taken at 0.49 V and 0.1 V beyond it.
.param peak_out=0.49 beyond_out=0.59
.include $ROOT/benches/integ1_held.inc
.include $ROOT/benches/ota2_replica.inc
vpeak_value peak_value 0 {peak_out}
vbeyond_value beyond_value 0 {beyond_out}

.control
set num_threads=1

* operating point at zero differential output
op
let out_diff_mv = 1000 * (v(out2p) - v(out2n))
let sum_cm = (v(sum2p) + v(sum2n)) / 2
echo "out_diff_mv = $&out_diff_mv"
echo "sum_cm_v = $&sum_cm"
let level_peak = v(peak_value)
set peak_level = $&level_peak
let level_beyond = v(beyond_value)
set beyond_level = $&level_beyond

* node headroom of the tail, top sources and cascodes
let tail_vsd = v(vdd) - v(xload.xota.tail)
echo "tail_vsd_v = $&tail_vsd"

* margins above vdsat from the replicas
let tail_margin = abs(@m.xreplica_ota2_tail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_ota2_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_margin = abs(@m.xreplica_ota2_top.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota2_top.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = abs(@m.xreplica_ota2_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota2_cascode.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode_margin = abs(@m.xreplica_ota2_ncascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota2_ncascode.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin = abs(@m.xreplica_ota2_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota2_sink.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_margin_v = $&tail_margin"
echo "top_margin_v = $&top_margin"
echo "cascode_margin_v = $&cascode_margin"
echo "ncascode_margin_v = $&ncascode_margin"
echo "sink_margin_v = $&sink_margin"

ac dec 10 1 1k
let gain = db((v(out2p) - v(out2n)) / (v(sum2p) - v(sum2n)))
meas ac gain_db find gain at=1

* gain with the output held at the peak and beyond it

* hold the output at the peak level
alter vlevel2 dc = $peak_level
op
let held_mv = 1000 * (v(out2p) - v(out2n))
let top_vsd = v(vdd) - v(xload.xota.topp)
let cascode_vsd = v(xload.xota.topp) - v(out2p)
let cascode_n_vds = v(out2n) - v(xload.xota.foldn)
let sink_vds = v(xload.xota.foldn)
echo "held_peak_mv = $&held_mv"
echo "top_vsd_peak_v = $&top_vsd"
echo "cascode_vsd_peak_v = $&cascode_vsd"
echo "cascode_n_vds_peak_v = $&cascode_n_vds"
echo "sink_vds_peak_v = $&sink_vds"
let tail_margin = abs(@m.xreplica_ota2_tail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_ota2_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_margin = abs(@m.xreplica_ota2_top.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota2_top.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = abs(@m.xreplica_ota2_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota2_cascode.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode_margin = abs(@m.xreplica_ota2_ncascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota2_ncascode.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin = abs(@m.xreplica_ota2_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota2_sink.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_margin_peak_v = $&tail_margin"
echo "top_margin_peak_v = $&top_margin"
echo "cascode_margin_peak_v = $&cascode_margin"
echo "ncascode_margin_peak_v = $&ncascode_margin"
echo "sink_margin_peak_v = $&sink_margin"
ac dec 10 1 1k
let gain = db((v(out2p) - v(out2n)) / (v(sum2p) - v(sum2n)))
meas ac gain_peak_db find gain at=1

* hold the output at the beyond level
alter vlevel2 dc = $beyond_level
op
let held_mv = 1000 * (v(out2p) - v(out2n))
let top_vsd = v(vdd) - v(xload.xota.topp)
let cascode_vsd = v(xload.xota.topp) - v(out2p)
let cascode_n_vds = v(out2n) - v(xload.xota.foldn)
let sink_vds = v(xload.xota.foldn)
echo "held_beyond_mv = $&held_mv"
echo "top_vsd_beyond_v = $&top_vsd"
echo "cascode_vsd_beyond_v = $&cascode_vsd"
echo "cascode_n_vds_beyond_v = $&cascode_n_vds"
echo "sink_vds_beyond_v = $&sink_vds"
let tail_margin = abs(@m.xreplica_ota2_tail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_ota2_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_margin = abs(@m.xreplica_ota2_top.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota2_top.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = abs(@m.xreplica_ota2_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota2_cascode.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode_margin = abs(@m.xreplica_ota2_ncascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota2_ncascode.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin = abs(@m.xreplica_ota2_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota2_sink.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_margin_beyond_v = $&tail_margin"
echo "top_margin_beyond_v = $&top_margin"
echo "cascode_margin_beyond_v = $&cascode_margin"
echo "ncascode_margin_beyond_v = $&ncascode_margin"
echo "sink_margin_beyond_v = $&sink_margin"
ac dec 10 1 1k
let gain = db((v(out2p) - v(out2n)) / (v(sum2p) - v(sum2n)))
meas ac gain_beyond_db find gain at=1
.endc
.end
