* Split case: a first integrator with one amplifier pair, a decode inverter, two switches through a
* gate subcircuit, a CMFB switch on outp and a dummy, in the forms that xschem and the extraction write
.subckt gate a b en enb vdd vss
XMN a en b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMP b enb a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
.ends

.subckt integ1 vdd vss vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb y yb tm apos aneg ib
+ outp outn sump sumn cmc
X0 fold sump tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=100 l=1
X1 vdd ib tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
Xinv tmb tm vss vss sky130_fd_pr__nfet_01v8 L = 0.15 W = 0.42
Xsource inp sourcep tmb tm vdd vss gate
Xtop topp sump p2e p2eb vdd vss gate
X5 outp p2 refresh vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
X6 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XC0 topp sourcep sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C1 sump vss 1f
.ends integ1
