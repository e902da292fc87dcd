first OTA dc gain in the first integrator
.param ac_vdd=0 ac_vref=0 ac_sum=1 ac_sum2=0
.param cmc_rest=0.9 cmc_sign=1 held_level=0 chop_state=1

* Peak differential output of the first integrator: the dc bench's out1_peak_v on the extracted block
* read 0.675 to 0.707 V over tt, ss_cold and ff_hot in the CI run on commit 7e319c3, and 0.620 to
* 0.690 V over the corners and tt samples in the CI run on commit bc3e6a1, so the gain is taken at
* 0.71 V and 0.1 V beyond it.
.param peak_out=0.71 beyond_out=0.81
.include $ROOT/benches/integ1_held.inc
.include $ROOT/benches/ota1_replica.inc
vpeak_value peak_value 0 {peak_out}
vbeyond_value beyond_value 0 {beyond_out}

.control
set num_threads=1

* operating point at zero differential output
op
let out_diff_mv = 1000 * (v(outp) - v(outn))
let sum_cm = (v(sump) + v(sumn)) / 2
echo "out_diff_mv = $&out_diff_mv"
echo "sum_cm_v = $&sum_cm"
let level_peak = v(peak_value)
set peak_level = $&level_peak
let level_beyond = v(beyond_value)
set beyond_level = $&level_beyond

* node headroom of the tail, top sources and cascodes
let tail_vsd = v(vdd) - v(xdut.xota.tail)
echo "tail_vsd_v = $&tail_vsd"

* margins above vdsat from the replicas
let tail_margin = abs(@m.xreplica_ota1_tail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_ota1_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_margin = abs(@m.xreplica_ota1_top.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota1_top.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = abs(@m.xreplica_ota1_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota1_cascode.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode_margin = abs(@m.xreplica_ota1_ncascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota1_ncascode.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin = abs(@m.xreplica_ota1_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota1_sink.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_margin_v = $&tail_margin"
echo "top_margin_v = $&top_margin"
echo "cascode_margin_v = $&cascode_margin"
echo "ncascode_margin_v = $&ncascode_margin"
echo "sink_margin_v = $&sink_margin"

ac dec 10 1 1k
let gain = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
meas ac gain_db find gain at=1

* gain with the output held at the peak and beyond it

* hold the output at the peak level
alter vlevel dc = $peak_level
op
let held_mv = 1000 * (v(outp) - v(outn))
let top_vsd = v(vdd) - v(xdut.xota.topp)
let cascode_vsd = v(xdut.xota.topp) - v(outp)
let cascode_n_vds = v(outn) - v(xdut.xota.foldn)
let sink_vds = v(xdut.xota.foldn)
echo "held_peak_mv = $&held_mv"
echo "top_vsd_peak_v = $&top_vsd"
echo "cascode_vsd_peak_v = $&cascode_vsd"
echo "cascode_n_vds_peak_v = $&cascode_n_vds"
echo "sink_vds_peak_v = $&sink_vds"
let tail_margin = abs(@m.xreplica_ota1_tail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_ota1_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_margin = abs(@m.xreplica_ota1_top.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota1_top.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = abs(@m.xreplica_ota1_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota1_cascode.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode_margin = abs(@m.xreplica_ota1_ncascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota1_ncascode.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin = abs(@m.xreplica_ota1_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota1_sink.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_margin_peak_v = $&tail_margin"
echo "top_margin_peak_v = $&top_margin"
echo "cascode_margin_peak_v = $&cascode_margin"
echo "ncascode_margin_peak_v = $&ncascode_margin"
echo "sink_margin_peak_v = $&sink_margin"
ac dec 10 1 1k
let gain = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
meas ac gain_peak_db find gain at=1

* hold the output at the beyond level
alter vlevel dc = $beyond_level
op
let held_mv = 1000 * (v(outp) - v(outn))
let top_vsd = v(vdd) - v(xdut.xota.topp)
let cascode_vsd = v(xdut.xota.topp) - v(outp)
let cascode_n_vds = v(outn) - v(xdut.xota.foldn)
let sink_vds = v(xdut.xota.foldn)
echo "held_beyond_mv = $&held_mv"
echo "top_vsd_beyond_v = $&top_vsd"
echo "cascode_vsd_beyond_v = $&cascode_vsd"
echo "cascode_n_vds_beyond_v = $&cascode_n_vds"
echo "sink_vds_beyond_v = $&sink_vds"
let tail_margin = abs(@m.xreplica_ota1_tail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_ota1_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_margin = abs(@m.xreplica_ota1_top.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota1_top.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = abs(@m.xreplica_ota1_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ota1_cascode.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode_margin = abs(@m.xreplica_ota1_ncascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota1_ncascode.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin = abs(@m.xreplica_ota1_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_ota1_sink.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_margin_beyond_v = $&tail_margin"
echo "top_margin_beyond_v = $&top_margin"
echo "cascode_margin_beyond_v = $&cascode_margin"
echo "ncascode_margin_beyond_v = $&ncascode_margin"
echo "sink_margin_beyond_v = $&sink_margin"
ac dec 10 1 1k
let gain = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
meas ac gain_beyond_db find gain at=1
.endc
.end
