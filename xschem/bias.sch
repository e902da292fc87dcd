v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -560 0 0 0.5 0.5 {}
T {Beta multiplier on res_high_po. Every mirror is cascoded or self-cascoded so the outputs barely follow vdd.} -400 -510 0 0 0.2 0.2 {}
T {The start-up pulls pgate into ngate while ngate is low, and MSN turns it off once the loop conducts.} -400 -485 0 0 0.2 0.2 {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -380 0 0 {name=p3 lab=ib1}
C {opin.sym} -400 -360 0 0 {name=p4 lab=ib2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=pmir1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {lvt for headroom at 1.62 V, ss, -40 C, and L 4 for matching} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MP2 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 720 -270 0 0 {name=l7 lab=pmir2}
C {lab_pin.sym} 720 -300 0 0 {name=l8 lab=vdd}
T {matches MP1} 740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MP4 L=4 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 1420 -270 0 0 {name=l11 lab=pmir4}
C {lab_pin.sym} 1420 -300 0 0 {name=l12 lab=vdd}
T {half of MP1, feeds the output reference} 1440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MP3 L=4 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 2120 -270 0 0 {name=l15 lab=ncasc}
C {lab_pin.sym} 2120 -300 0 0 {name=l16 lab=vdd}
T {quarter of MP1, feeds the ncasc diode} 2140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -300 0 0 {name=MPB L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2780 -300 0 0 {name=l18 lab=pcasc}
C {lab_pin.sym} 2820 -270 0 0 {name=l19 lab=pcasc}
C {lab_pin.sym} 2820 -300 0 0 {name=l20 lab=vdd}
T {weak diode leaves about 0.43 V across MP1 and MP2} 2840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP1C L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l21 lab=pmir1}
C {lab_pin.sym} -20 -150 0 0 {name=l22 lab=pcasc}
C {lab_pin.sym} 20 -120 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 20 -150 0 0 {name=l24 lab=vdd}
T {cascode, pgate is taken from its drain so MP1 and MP2 see equal Vsd} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -150 0 0 {name=MP2C L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l25 lab=pmir2}
C {lab_pin.sym} 680 -150 0 0 {name=l26 lab=pcasc}
C {lab_pin.sym} 720 -120 0 0 {name=l27 lab=ngate}
C {lab_pin.sym} 720 -150 0 0 {name=l28 lab=vdd}
T {cascode, matches MP1C} 740 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=MP4C L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l29 lab=pmir4}
C {lab_pin.sym} 1380 -150 0 0 {name=l30 lab=pcasc}
C {lab_pin.sym} 1420 -120 0 0 {name=l31 lab=oref}
C {lab_pin.sym} 1420 -150 0 0 {name=l32 lab=vdd}
T {cascode, half of MP1C} 1440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MN3 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l33 lab=pcasc}
C {lab_pin.sym} 2780 -100 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 2820 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2820 -100 0 0 {name=l36 lab=vss}
T {quarter of MN1, feeds the pcasc diode} 2840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1C L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l37 lab=ngate}
C {lab_pin.sym} -20 50 0 0 {name=l38 lab=ncasc}
C {lab_pin.sym} 20 80 0 0 {name=l39 lab=nmir1}
C {lab_pin.sym} 20 50 0 0 {name=l40 lab=vss}
T {cascode, ngate is taken from its drain so MN1 and MN2 see equal Vds} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MN2C L=1 W=80 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 20 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 680 50 0 0 {name=l42 lab=ncasc}
C {lab_pin.sym} 720 80 0 0 {name=l43 lab=nmir2}
C {lab_pin.sym} 720 50 0 0 {name=l44 lab=vss}
T {cascode, four times MN1C like MN2} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 50 0 0 {name=MNB L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 20 0 0 {name=l45 lab=ncasc}
C {lab_pin.sym} 2080 50 0 0 {name=l46 lab=ncasc}
C {lab_pin.sym} 2120 80 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2120 50 0 0 {name=l48 lab=vss}
T {weak diode leaves about 0.22 V across MN1 and MN2} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l49 lab=nmir1}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=ngate}
C {lab_pin.sym} 20 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=vss}
T {moderate inversion at 5 uA for the least spread over corners} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN21 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l53 lab=nmir2}
C {lab_pin.sym} 680 200 0 0 {name=l54 lab=ngate}
C {lab_pin.sym} 720 230 0 0 {name=l55 lab=rtop}
C {lab_pin.sym} 720 200 0 0 {name=l56 lab=vss}
T {unit of MN2, equal to MN1} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN22 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l57 lab=nmir2}
C {lab_pin.sym} 1080 200 0 0 {name=l58 lab=ngate}
C {lab_pin.sym} 1120 230 0 0 {name=l59 lab=rtop}
C {lab_pin.sym} 1120 200 0 0 {name=l60 lab=vss}
T {unit of MN2, equal to MN1} 1140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN23 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l61 lab=nmir2}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=ngate}
C {lab_pin.sym} 1520 230 0 0 {name=l63 lab=rtop}
C {lab_pin.sym} 1520 200 0 0 {name=l64 lab=vss}
T {unit of MN2, equal to MN1} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MN24 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l65 lab=nmir2}
C {lab_pin.sym} 1880 200 0 0 {name=l66 lab=ngate}
C {lab_pin.sym} 1920 230 0 0 {name=l67 lab=rtop}
C {lab_pin.sym} 1920 200 0 0 {name=l68 lab=vss}
T {unit of MN2, equal to MN1} 1940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 380 0 0 {name=R1 W=1.41 L=44.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 350 0 0 {name=l69 lab=rtop}
C {lab_pin.sym} 700 410 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 680 380 0 0 {name=l71 lab=vss}
T {sets 5 uA with 51 mV across it at tt, and 1.41 um is a kit width} 840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MRB L=2 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l72 lab=oref}
C {lab_pin.sym} -20 550 0 0 {name=l73 lab=oref}
C {lab_pin.sym} 20 580 0 0 {name=l74 lab=orefm}
C {lab_pin.sym} 20 550 0 0 {name=l75 lab=vss}
T {self-cascode top, 16 times the W/L of MRA} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=MO1B L=2 W=160 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 520 0 0 {name=l76 lab=ib1}
C {lab_pin.sym} 680 550 0 0 {name=l77 lab=oref}
C {lab_pin.sym} 720 580 0 0 {name=l78 lab=out1m}
C {lab_pin.sym} 720 550 0 0 {name=l79 lab=vss}
T {four times MRB} 740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=MO2B L=2 W=160 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 520 0 0 {name=l80 lab=ib2}
C {lab_pin.sym} 1380 550 0 0 {name=l81 lab=oref}
C {lab_pin.sym} 1420 580 0 0 {name=l82 lab=out2m}
C {lab_pin.sym} 1420 550 0 0 {name=l83 lab=vss}
T {four times MRB} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MRA L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l84 lab=orefm}
C {lab_pin.sym} -20 700 0 0 {name=l85 lab=oref}
C {lab_pin.sym} 20 730 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l87 lab=vss}
T {self-cascode bottom in triode, reference at 2.5 uA} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MO1A L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l88 lab=out1m}
C {lab_pin.sym} 680 700 0 0 {name=l89 lab=oref}
C {lab_pin.sym} 720 730 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l91 lab=vss}
T {four times MRA for 10 uA, works down to 0.2 V} 740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MO2A L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l92 lab=out2m}
C {lab_pin.sym} 1380 700 0 0 {name=l93 lab=oref}
C {lab_pin.sym} 1420 730 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l95 lab=vss}
T {four times MRA for 10 uA, works down to 0.2 V} 1440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MSP1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2120 430 0 0 {name=l98 lab=pull}
C {lab_pin.sym} 2120 400 0 0 {name=l99 lab=vdd}
T {two long pull-ups in series draw about 0.25 uA} 2140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 550 0 0 {name=MSP2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 520 0 0 {name=l100 lab=pull}
C {lab_pin.sym} 2080 550 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2120 580 0 0 {name=l102 lab=kick}
C {lab_pin.sym} 2120 550 0 0 {name=l103 lab=vdd}
T {second pull-up, same size as MSP1} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MSN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l104 lab=kick}
C {lab_pin.sym} 2080 700 0 0 {name=l105 lab=ngate}
C {lab_pin.sym} 2120 730 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l107 lab=vss}
T {holds kick low once ngate is up, at every corner} 2140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=MSI L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 520 0 0 {name=l108 lab=pgate}
C {lab_pin.sym} 2780 550 0 0 {name=l109 lab=kick}
C {lab_pin.sym} 2820 580 0 0 {name=l110 lab=ngate}
C {lab_pin.sym} 2820 550 0 0 {name=l111 lab=vss}
T {injects current from pgate into ngate while the loop is off} 2840 540 0 0 0.2 0.2 {}
