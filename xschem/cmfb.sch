v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb} -400 -460 0 0 0.5 0.5 {}
T {switched-capacitor common-mode feedback} -400 -410 0 0 0.2 0.2 {}
T {p1 charges the refresh capacitors between vref and vbias; p2 puts them across the sense capacitors} -400 -390 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {opin.sym} -400 -220 0 0 {name=p5 lab=cmc}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vref}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=p1}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=p1b}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=p2}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=p2b}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MRP L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {copy of the amplifier vbn reference, 4 uA from ib} 100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MRN L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=vbias}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=vbias}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {copy of the amplifier vbn diode: the cmc level in balance} 800 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CSP model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=cmc}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=outp}
T {sense, one 0.25 pF unit, top plate on cmc} 100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CSN model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l11 lab=cmc}
C {lab_pin.sym} 700 230 0 1 {name=l12 lab=outn}
T {sense, matched to CSP} 800 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CRP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l13 lab=refreshtop}
C {lab_pin.sym} 0 430 0 1 {name=l14 lab=refreshp}
T {refresh 0.1 pF: a quarter of the sense pair keeps the kick small} 100 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CRN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l15 lab=refreshtop}
C {lab_pin.sym} 700 430 0 1 {name=l16 lab=refreshn}
T {refresh, matched to CRP} 800 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=vref}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=refreshp}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {lvt pair: under 60 kohm at ss_cold, tau under 7 ns on 0.1 pF} 100 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MP1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 680 600 0 0 {name=l22 lab=p1b}
C {lab_pin.sym} 720 630 0 1 {name=l23 lab=refreshp}
C {lab_pin.sym} 720 600 0 1 {name=l24 lab=vdd}
T {pfet half of the pair, small for little charge} 800 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 20 830 0 1 {name=l27 lab=refreshp}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {lvt pair: under 60 kohm at ss_cold, tau under 7 ns on 0.1 pF} 100 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MP2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 680 800 0 0 {name=l30 lab=p2b}
C {lab_pin.sym} 720 830 0 1 {name=l31 lab=refreshp}
C {lab_pin.sym} 720 800 0 1 {name=l32 lab=vdd}
T {pfet half of the pair, small for little charge} 800 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l33 lab=vref}
C {lab_pin.sym} -20 1000 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 20 1030 0 1 {name=l35 lab=refreshn}
C {lab_pin.sym} 20 1000 0 1 {name=l36 lab=vss}
T {lvt pair: under 60 kohm at ss_cold, tau under 7 ns on 0.1 pF} 100 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=MP3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 680 1000 0 0 {name=l38 lab=p1b}
C {lab_pin.sym} 720 1030 0 1 {name=l39 lab=refreshn}
C {lab_pin.sym} 720 1000 0 1 {name=l40 lab=vdd}
T {pfet half of the pair, small for little charge} 800 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=outn}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 20 1230 0 1 {name=l43 lab=refreshn}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=vss}
T {lvt pair: under 60 kohm at ss_cold, tau under 7 ns on 0.1 pF} 100 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MP4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 680 1200 0 0 {name=l46 lab=p2b}
C {lab_pin.sym} 720 1230 0 1 {name=l47 lab=refreshn}
C {lab_pin.sym} 720 1200 0 1 {name=l48 lab=vdd}
T {pfet half of the pair, small for little charge} 800 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l49 lab=vbias}
C {lab_pin.sym} -20 1400 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 20 1430 0 1 {name=l51 lab=refreshtop}
C {lab_pin.sym} 20 1400 0 1 {name=l52 lab=vss}
T {lvt pair: under 60 kohm at ss_cold, tau under 7 ns on 0.1 pF} 100 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=MP5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l53 lab=vbias}
C {lab_pin.sym} 680 1400 0 0 {name=l54 lab=p1b}
C {lab_pin.sym} 720 1430 0 1 {name=l55 lab=refreshtop}
C {lab_pin.sym} 720 1400 0 1 {name=l56 lab=vdd}
T {pfet half of the pair, small for little charge} 800 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l57 lab=cmc}
C {lab_pin.sym} -20 1600 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 20 1630 0 1 {name=l59 lab=refreshtop}
C {lab_pin.sym} 20 1600 0 1 {name=l60 lab=vss}
T {lvt pair: under 60 kohm at ss_cold, tau under 7 ns on 0.1 pF} 100 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=MP6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l61 lab=cmc}
C {lab_pin.sym} 680 1600 0 0 {name=l62 lab=p2b}
C {lab_pin.sym} 720 1630 0 1 {name=l63 lab=refreshtop}
C {lab_pin.sym} 720 1600 0 1 {name=l64 lab=vdd}
T {pfet half of the pair, small for little charge} 800 1590 0 0 0.2 0.2 {}