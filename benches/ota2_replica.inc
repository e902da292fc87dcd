* bench-only replicas of ota2's tail, top source, cascodes and sinks
* Each replica sits outside the cell on copies of the cell's node voltages, so its vdsat holds on an
* extracted netlist too. Keep each size equal to its device in the ota2 schematic.
ecopy_ota2_tail ota2_tail 0 value={v(xload.xota.tail)}
ecopy_ota2_topp ota2_topp 0 value={v(xload.xota.topp)}
ecopy_ota2_vbp ota2_vbp 0 value={v(xload.xota.vbp)}
ecopy_ota2_vbpc ota2_vbpc 0 value={v(xload.xota.vbpc)}
ecopy_ota2_outp ota2_outp 0 value={v(out2p)}
ecopy_ota2_outn ota2_outn 0 value={v(out2n)}
ecopy_ota2_vbnc ota2_vbnc 0 value={v(xload.xota.vbnc)}
ecopy_ota2_foldn ota2_foldn 0 value={v(xload.xota.foldn)}
ecopy_ota2_vbn ota2_vbn 0 value={v(xload.xota.vbn)}
ecopy_ota2_cmc ota2_cmc 0 value={v(cmc2)}
ecopy_ota2_ib ota2_ib 0 value={v(ib2)}
xreplica_ota2_tail ota2_tail ota2_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xreplica_ota2_top ota2_topp ota2_vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=236 nf=1 ad=68.44 as=68.44 pd=472.6 ps=472.6
xreplica_ota2_cascode ota2_outp ota2_vbpc ota2_topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=196 nf=1 ad=56.84 as=56.84 pd=392.6 ps=392.6
xreplica_ota2_ncascode ota2_outn ota2_vbnc ota2_foldn 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xreplica_ota2_sink ota2_foldn ota2_vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica_ota2_ksink ota2_foldn ota2_cmc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
