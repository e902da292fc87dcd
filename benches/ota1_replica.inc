* bench-only replicas of ota1's tail, top source, cascodes and sinks
* Each replica sits outside the cell on copies of the cell's node voltages, so its vdsat holds on an
* extracted netlist too. Keep each size equal to its device in the ota1 schematic.
ecopy_ota1_tail ota1_tail 0 value={v(xdut.xota.tail)}
ecopy_ota1_topp ota1_topp 0 value={v(xdut.xota.topp)}
ecopy_ota1_vbp ota1_vbp 0 value={v(xdut.xota.vbp)}
ecopy_ota1_vbpc ota1_vbpc 0 value={v(xdut.xota.vbpc)}
ecopy_ota1_outp ota1_outp 0 value={v(outp)}
ecopy_ota1_outn ota1_outn 0 value={v(outn)}
ecopy_ota1_vbnc ota1_vbnc 0 value={v(xdut.xota.vbnc)}
ecopy_ota1_foldn ota1_foldn 0 value={v(xdut.xota.foldn)}
ecopy_ota1_vbn ota1_vbn 0 value={v(xdut.xota.vbn)}
ecopy_ota1_cmc ota1_cmc 0 value={v(cmc)}
ecopy_ota1_ib ota1_ib 0 value={v(ib1)}
xreplica_ota1_tail ota1_tail ota1_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=98 nf=1 ad=28.42 as=28.42 pd=196.6 ps=196.6
xreplica_ota1_top ota1_topp ota1_vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=720 nf=1 ad=208.8 as=208.8 pd=1441 ps=1441
xreplica_ota1_cascode ota1_outp ota1_vbpc ota1_topp vdd sky130_fd_pr__pfet_01v8 L=1 W=1200 nf=2 ad=174 as=348 pd=1200.58 ps=2401.16
xreplica_ota1_ncascode ota1_outn ota1_vbnc ota1_foldn 0 sky130_fd_pr__nfet_01v8 L=1 W=144 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xreplica_ota1_sink ota1_foldn ota1_vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xreplica_ota1_ksink ota1_foldn ota1_cmc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=42 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
