* Second integrator

* Capacitors are 0.25 pF cap_mim_m3_1 units (W = L = 11.03 gives 0.250 pF in the kit model).
* c0 (capm, top plate) faces the summing node and c1 (met3, bottom plate) the driven side.
.subckt integ2 vdd vss vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib outp outn sump sumn cmc

* amplifier, inn on sump so that Ci from sump to outp closes the p side
Xota vdd vss sumn sump outp outn cmc ib ota2
Xcmfb vdd vss outp outn cmc vref p1 p1b p2 p2b ib cmfb

* reference feedback levels, dacp = y ? vref : vss and dacn its mirror
Xdacp1 vref dacp y yb vdd vss tgate
Xdacp2 vss dacp yb y vdd vss tgate
Xdacn1 vref dacn yb y vdd vss tgate
Xdacn2 vss dacn y yb vdd vss tgate

* Cs2 and Cd2 share one top plate per side, since both go to vref in p1 and to the summing node in p2
* p side top plate
Xtopp1 vref topp p1e p1eb vdd vss tgate
Xtopp2 topp sump p2e p2eb vdd vss tgate

* Cs2 p side, 0.5 pF: first integrator output in p1, vss in p2
Xbotsp1 inp botsp p1 p1b vdd vss tgate
Xbotsp2 vss botsp p2 p2b vdd vss tgate
XCsp1 topp botsp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsp2 topp botsp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Cd2 p side, 0.25 pF: vss in p1, reference level in p2
Xbotdp1 vss botdp p1 p1b vdd vss tgate
Xbotdp2 dacp botdp p2 p2b vdd vss tgate
XCdp1 topp botdp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* n side top plate
Xtopn1 vref topn p1e p1eb vdd vss tgate
Xtopn2 topn sumn p2e p2eb vdd vss tgate

* Cs2 n side
Xbotsn1 inn botsn p1 p1b vdd vss tgate
Xbotsn2 vss botsn p2 p2b vdd vss tgate
XCsn1 topn botsn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsn2 topn botsn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Cd2 n side
Xbotdn1 vss botdn p1 p1b vdd vss tgate
Xbotdn2 dacn botdn p2 p2b vdd vss tgate
XCdn1 topn botdn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Ci2, 1.0 pF per side
XCip1 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip2 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip3 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip4 sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin1 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin2 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin3 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCin4 sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* estimated wire loads, to be removed when a drawn layout's extraction replaces them
Cwire_sump sump vss 20f
Cwire_sumn sumn vss 20f
Cwire_outp outp vss 20f
Cwire_outn outn vss 20f
Cwire_dacp dacp vss 15f
Cwire_dacn dacn vss 15f
Cwire_topp topp vss 10f
Cwire_topn topn vss 10f
Cwire_botsp botsp vss 10f
Cwire_botsn botsn vss 10f
Cwire_botdp botdp vss 10f
Cwire_botdn botdn vss 10f
Cwire_cmc cmc vss 10f
.ends
