* First integrator

* Capacitors are 0.25 pF cap_mim_m3_1 units (W = L = 11.03 gives 0.250 pF in the kit model).
* c0 (capm, top plate) faces the summing node and c1 (met3, bottom plate) the driven side.
.subckt integ1 vdd vss vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb ch1 ch1b ch2 ch2b y yb tm apos aneg ib
+ outp outn sump sumn cmc

* amplifier, inn on sump in chopper state 1 so that Ci from sump to outp closes the p side
Xota vdd vss gatep gaten drainp drainn cmc ib ota1

* The CMFB senses the integrator's outputs beyond the output chopper, so its capacitors never swap.
Xcmfb vdd vss outp outn cmc vref p1 p1b p2 p2b ib cmfb

* input chopper, straight in state 1 (ch1 high) and crossed in state 2 (ch2 high)
* At the 0.45 V summing level the NMOS carries, so a small gate keeps its pole into the input
* pair's gate capacitance well above the crossover.
XMcin1n sumn ch1 gatep vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcin1p sumn ch1b gatep vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcip1n sump ch1 gaten vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcip1p sump ch1b gaten vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcin2n sumn ch2 gaten vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcin2p sumn ch2b gaten vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcip2n sump ch2 gatep vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcip2p sump ch2b gatep vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output chopper, straight in state 1 and crossed in state 2
* Sized for at most 50 mV of drop at the OTA's slew current across the output range at ss_cold,
* six times the plain gate.
XMcop1n drainp ch1 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcop1p drainp ch1b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcon1n drainn ch1 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcon1p drainn ch1b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcop2n drainp ch2 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcop2p drainp ch2b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcon2n drainn ch2 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcon2p drainn ch2b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* test-control decode (static signals, minimum devices)
XMtmbn tmb tm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtmbp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMposbn aposb apos vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMposbp aposb apos vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnegbn anegb aneg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnegbp anegb aneg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* anyhalfb = NOR(apos, aneg), anyhalf its complement
XMnor1n anyhalfb apos vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor2n anyhalfb aneg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor1p norstack apos vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnor2p anyhalfb aneg norstack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XManyhalfn anyhalf anyhalfb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XManyhalfp anyhalf anyhalfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference feedback levels, dacp = y ? vref : vss and dacn its mirror
* The vref selects are two gates in parallel: both halves (1 pF) settle through them in p2,
* at 0.9 V, where a gate is at its slowest.
Xdacp1 vref dacp y yb vdd vss tgate
Xdacp2 vref dacp y yb vdd vss tgate
Xdacp3 vss dacp yb y vdd vss tgate
Xdacn1 vref dacn yb y vdd vss tgate
Xdacn2 vref dacn yb y vdd vss tgate
Xdacn3 vss dacn y yb vdd vss tgate

* test levels for half A, levelap = aneg ? vss : vref and levelan = apos ? vss : vref
Xlevelp1 vref levelap anegb aneg vdd vss tgate
Xlevelp2 vss levelap aneg anegb vdd vss tgate
Xleveln1 vref levelan aposb apos vdd vss tgate
Xleveln2 vss levelan apos aposb vdd vss tgate

* half A top-plate level, vss at the +1/2 and -1/2 levels, which puts the summing nodes near 0.225 V
Xtopref1 vref toprefa anyhalfb anyhalf vdd vss tgate
Xtopref2 vss toprefa anyhalf anyhalfb vdd vss tgate

* sampled sources, input in normal mode, test levels when tm is high
Xsourceap1 inp sourceap tmb tm vdd vss tgate
Xsourceap2 levelap sourceap tm tmb vdd vss tgate
Xsourcean1 inn sourcean tmb tm vdd vss tgate
Xsourcean2 levelan sourcean tm tmb vdd vss tgate
Xsourcebp1 inp sourcebp tmb tm vdd vss tgate
Xsourcebp2 vref sourcebp tm tmb vdd vss tgate
Xsourcebn1 inn sourcebn tmb tm vdd vss tgate
Xsourcebn2 vref sourcebn tm tmb vdd vss tgate

* Cs1 half A, p side: bottom plate botap, top plate topap
Xbotap1 sourceap botap p1 p1b vdd vss tgate
Xbotap2 dacp botap p2 p2b vdd vss tgate
Xtopap1 toprefa topap p1e p1eb vdd vss tgate
Xtopap2 topap sump p2e p2eb vdd vss tgate
XCsap1 topap botap sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsap2 topap botap sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Cs1 half A, n side
Xbotan1 sourcean botan p1 p1b vdd vss tgate
Xbotan2 dacn botan p2 p2b vdd vss tgate
Xtopan1 toprefa topan p1e p1eb vdd vss tgate
Xtopan2 topan sumn p2e p2eb vdd vss tgate
XCsan1 topan botan sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsan2 topan botan sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Cs1 half B, p side
Xbotbp1 sourcebp botbp p1 p1b vdd vss tgate
Xbotbp2 dacp botbp p2 p2b vdd vss tgate
Xtopbp1 vref topbp p1e p1eb vdd vss tgate
Xtopbp2 topbp sump p2e p2eb vdd vss tgate
XCsbp1 topbp botbp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsbp2 topbp botbp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Cs1 half B, n side
Xbotbn1 sourcebn botbn p1 p1b vdd vss tgate
Xbotbn2 dacn botbn p2 p2b vdd vss tgate
Xtopbn1 vref topbn p1e p1eb vdd vss tgate
Xtopbn2 topbn sumn p2e p2eb vdd vss tgate
XCsbn1 topbn botbn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsbn2 topbn botbn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Ci1, 4.0 pF from sump to outp
XCip01 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip02 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip03 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip04 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip05 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip06 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip07 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip08 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip09 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip10 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip11 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip12 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip13 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip14 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip15 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip16 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Ci1, 4.0 pF from sumn to outn
XCin01 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin02 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin03 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin04 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin05 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin06 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin07 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin08 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin09 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin10 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin11 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin12 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin13 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin14 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin15 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin16 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

.ends
