v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1} -400 -460 0 0 0.5 0.5 {}
T {fully differential folded cascode with lvt input pair} -400 -410 0 0 0.2 0.2 {}
T {cmc steers the sinks MKP and MKN; its balance point is the vbn level of the cmfb replica} -400 -390 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=cmc}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {ib diode at 1 uA/um: the ib pin sits at 1.15 V, 0.83 V at ss_cold} 100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MPT L=1 W=98 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {tail 9.8 ib: 100 uA, 60 uA at ss_cold; 0.22 V above vdsat at 0.55 V in} 800 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MIP L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=foldn}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=tail}
T {input pair, well on its source; 100 um2 of gate for 1 mV offset} 1500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MIN L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=foldp}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=tail}
T {matched to MIP} 2200 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MTP L=1 W=720 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=topp}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {top source 0.77 of the tail, so each sink carries 1.25 tails; W/L 720 keeps vdsat under 0.09 V hot} 100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MTN L=1 W=720 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=topn}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vdd}
T {matched to MTP} 800 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MQP L=1 W=1200 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l25 lab=topp}
C {lab_pin.sym} 1380 200 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1420 200 0 1 {name=l28 lab=vdd}
T {PMOS cascode, L 1 for output resistance near saturation. At ss, 85 C, 1.62 V it keeps 0.116 V above vdsat at the peak and 0.066 V beyond it (extracted)} 1500 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MQN L=1 W=1200 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l29 lab=topn}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 2120 230 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 2120 200 0 1 {name=l32 lab=vdd}
T {matched to MQP} 2200 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MCP L=1 W=144 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=foldp}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {NMOS cascode, W 144: about 0.09 V of vdsat hot, which leaves the sink room under the 0.55 V low output of the 0.71 V peak} 100 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MCN L=1 W=144 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 680 400 0 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 720 430 0 1 {name=l39 lab=foldn}
C {lab_pin.sym} 720 400 0 1 {name=l40 lab=vss}
T {matched to MCP} 800 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MSP L=2 W=60 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l41 lab=foldp}
C {lab_pin.sym} 1380 400 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1420 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l44 lab=vss}
T {fixed sink, L 2 for output resistance; with MKP it sinks the top current and half the tail} 1500 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MSN L=2 W=60 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l45 lab=foldn}
C {lab_pin.sym} 2080 400 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 2120 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l48 lab=vss}
T {matched to MSP} 2200 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MKP L=2 W=42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=foldp}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=cmc}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {cmc sink, 40% of the fold current, balances with cmc within 15 mV of vbn} 100 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MKN L=2 W=42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l53 lab=foldn}
C {lab_pin.sym} 680 600 0 0 {name=l54 lab=cmc}
C {lab_pin.sym} 720 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l56 lab=vss}
T {matched to MKP} 800 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPN L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=vdd}
T {4 uA vbn reference, copied by the replica in cmfb} 100 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MNB L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l61 lab=vbn}
C {lab_pin.sym} 680 800 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 720 830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l64 lab=vss}
T {vbn diode, W 4 keeps narrow-width error out of the mirrors} 800 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MNP L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 1380 800 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1420 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l68 lab=vss}
T {8 uA into the vbp diode} 1500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MPD L=1 W=94 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 2120 830 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 2120 800 0 1 {name=l72 lab=vdd}
T {vbp diode, one 7.7th of the top source, L matched} 2200 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPNC L=1 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 20 1030 0 1 {name=l75 lab=vbnc}
C {lab_pin.sym} 20 1000 0 1 {name=l76 lab=vdd}
T {4.5 uA for the NMOS cascode bias} 100 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MNBC L=2 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l77 lab=vbnc}
C {lab_pin.sym} 680 1000 0 0 {name=l78 lab=vbnc}
C {lab_pin.sym} 720 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 1000 0 1 {name=l80 lab=vss}
T {vbnc diode, L 2 at 6.4 uA/um; W 0.7 keeps the sinks 0.11 V and the cascodes 0.15 V above vdsat at the 0.71 V peak (extracted, tt to ff_hot)} 800 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MNPC L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l81 lab=vbpc}
C {lab_pin.sym} 1380 1000 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1420 1030 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l84 lab=vss}
T {4 uA for the PMOS cascode bias} 1500 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1000 0 0 {name=MPBC L=4 W=54 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l86 lab=vbpc}
C {lab_pin.sym} 2120 1030 0 1 {name=l87 lab=vbpc}
C {lab_pin.sym} 2120 1000 0 1 {name=l88 lab=vdd}
T {vbpc diode, hvt at L 4 to track the cascode with temperature. W 54 moves the top sources' spare room to the cascode and leaves them 0.071 to 0.101 V above vdsat (extracted)} 2200 990 0 0 0.2 0.2 {}