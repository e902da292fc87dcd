v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen} -300 -260 0 0 0.5 0.5 {}
T {Each phase is enabled by a NOR of the clock and the other phase's loaded output, so a heavier load cannot shorten the non-overlap} -300 -210 0 0 0.2 0.2 {}
T {One RC per phase sets both the non-overlap and the early lead. Its node ramps smoothly, so the simulator needs few points between the edges} -300 -190 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -60 0 0 {name=p4 lab=p1}
C {opin.sym} -300 -40 0 0 {name=p5 lab=p1b}
C {opin.sym} -300 -20 0 0 {name=p6 lab=p1e}
C {opin.sym} -300 0 0 0 {name=p7 lab=p1eb}
C {opin.sym} -300 20 0 0 {name=p8 lab=p2}
C {opin.sym} -300 40 0 0 {name=p9 lab=p2b}
C {opin.sym} -300 60 0 0 {name=p10 lab=p2e}
C {opin.sym} -300 80 0 0 {name=p11 lab=p2eb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCLKB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clk_b}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {twice MNCLKB for mobility} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNCLKB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l8 lab=clk}
T {small load on the 50 ohm clock source} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPCLKT L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l10 lab=clk_t}
C {lab_pin.sym} 20 320 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l12 lab=clk_b}
T {twice MNCLKT for mobility} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNCLKT L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=clk_t}
C {lab_pin.sym} 20 510 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l16 lab=clk_b}
T {restores clk polarity for phase 2} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPEN1A L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l18 lab=enable1_stack}
C {lab_pin.sym} 20 640 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l20 lab=clk_b}
T {series pair at twice MNEN for mobility and stacking} 40 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPEN1B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=enable1_stack}
C {lab_pin.sym} 20 830 0 0 {name=l22 lab=enable1}
C {lab_pin.sym} 20 800 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l24 lab=p2}
T {series pair at twice MNEN for mobility and stacking} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNEN1A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=enable1}
C {lab_pin.sym} 20 990 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l28 lab=clk_b}
T {drives the RC and both early-phase gates} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNEN1B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l29 lab=enable1}
C {lab_pin.sym} 20 1150 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -20 1120 0 0 {name=l32 lab=p2}
T {senses the loaded p2 output} 40 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1280 0 0 {name=RDELAY1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1250 0 0 {name=l33 lab=enable1}
C {lab_pin.sym} 0 1310 0 0 {name=l34 lab=ramp1}
C {lab_pin.sym} -20 1280 0 0 {name=l35 lab=vss}
T {about 60 kohm: with CDELAY the only delay of the phase, sized for 4 ns of non-overlap at ff_hot} 40 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=CDELAY1 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l36 lab=ramp1}
C {lab_pin.sym} 0 1470 0 0 {name=l37 lab=vss}
T {about 100 fF, large beside the gate it drives} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPRAMP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=ramp1_n}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l41 lab=ramp1}
T {small, since its slow input makes it conduct through both devices} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MNRAMP1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l42 lab=ramp1_n}
C {lab_pin.sym} 1020 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l45 lab=ramp1}
T {small, since its slow input makes it conduct through both devices} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MPDEL1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1020 350 0 0 {name=l47 lab=delayed1}
C {lab_pin.sym} 1020 320 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 980 320 0 0 {name=l49 lab=ramp1_n}
T {sharpens the ramp for the early gates and p1b} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MNDEL1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l50 lab=delayed1}
C {lab_pin.sym} 1020 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 980 480 0 0 {name=l53 lab=ramp1_n}
T {sharpens the ramp for the early gates and p1b} 1040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MPP1O L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 670 0 0 {name=l55 lab=p1}
C {lab_pin.sym} 1020 640 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 980 640 0 0 {name=l57 lab=ramp1_n}
T {three times MN for the slower pfet} 1040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNP1O L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 1020 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l61 lab=ramp1_n}
T {edges under 3 ns into 0.5 pF at ss_cold} 1040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MPP1BO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1020 990 0 0 {name=l63 lab=p1b}
C {lab_pin.sym} 1020 960 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 980 960 0 0 {name=l65 lab=delayed1}
T {three times MN for the slower pfet} 1040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1120 0 0 {name=MNP1BO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 0 {name=l66 lab=p1b}
C {lab_pin.sym} 1020 1150 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 1120 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 980 1120 0 0 {name=l69 lab=delayed1}
T {edges under 3 ns into 0.5 pF at ss_cold} 1040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1280 0 0 {name=MPE1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1020 1310 0 0 {name=l71 lab=early1_n}
C {lab_pin.sym} 1020 1280 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 980 1280 0 0 {name=l73 lab=enable1}
T {same as the other input} 1040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=MPE1B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1020 1470 0 0 {name=l75 lab=early1_n}
C {lab_pin.sym} 1020 1440 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 980 1440 0 0 {name=l77 lab=delayed1}
T {same as the other input} 1040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNE1A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l78 lab=early1_n}
C {lab_pin.sym} 2020 30 0 0 {name=l79 lab=early1_stack}
C {lab_pin.sym} 2020 0 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l81 lab=enable1}
T {series pair at twice the minimum width} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MNE1B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l82 lab=early1_stack}
C {lab_pin.sym} 2020 190 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 160 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1980 160 0 0 {name=l85 lab=delayed1}
T {series pair at twice the minimum width} 2040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MPP1EO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2020 350 0 0 {name=l87 lab=p1e}
C {lab_pin.sym} 2020 320 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l89 lab=early1_n}
T {three times MN for the slower pfet} 2040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MNP1EO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l90 lab=p1e}
C {lab_pin.sym} 2020 510 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1980 480 0 0 {name=l93 lab=early1_n}
T {edges under 3 ns into 0.5 pF at ss_cold} 2040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MPP1EBA L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2020 670 0 0 {name=l95 lab=p1eb}
C {lab_pin.sym} 2020 640 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1980 640 0 0 {name=l97 lab=enable1}
T {either pfet alone lifts p1eb as fast as the p1e driver} 2040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPP1EBB L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 2020 830 0 0 {name=l99 lab=p1eb}
C {lab_pin.sym} 2020 800 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l101 lab=delayed1}
T {either pfet alone lifts p1eb as fast as the p1e driver} 2040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MNP1EBA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l102 lab=p1eb}
C {lab_pin.sym} 2020 990 0 0 {name=l103 lab=p1eb_stack}
C {lab_pin.sym} 2020 960 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1980 960 0 0 {name=l105 lab=enable1}
T {series pair at twice the driver width} 2040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1120 0 0 {name=MNP1EBB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 0 {name=l106 lab=p1eb_stack}
C {lab_pin.sym} 2020 1150 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2020 1120 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1980 1120 0 0 {name=l109 lab=delayed1}
T {series pair at twice the driver width} 2040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1280 0 0 {name=MPEN2A L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2020 1310 0 0 {name=l111 lab=enable2_stack}
C {lab_pin.sym} 2020 1280 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1980 1280 0 0 {name=l113 lab=clk_t}
T {series pair at twice MNEN for mobility and stacking} 2040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1440 0 0 {name=MPEN2B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 0 {name=l114 lab=enable2_stack}
C {lab_pin.sym} 2020 1470 0 0 {name=l115 lab=enable2}
C {lab_pin.sym} 2020 1440 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1980 1440 0 0 {name=l117 lab=p1}
T {series pair at twice MNEN for mobility and stacking} 2040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MNEN2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l118 lab=enable2}
C {lab_pin.sym} 3020 30 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l121 lab=clk_t}
T {drives the RC and both early-phase gates} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MNEN2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l122 lab=enable2}
C {lab_pin.sym} 3020 190 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 3020 160 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 2980 160 0 0 {name=l125 lab=p1}
T {senses the loaded p1 output} 3040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 320 0 0 {name=RDELAY2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 290 0 0 {name=l126 lab=enable2}
C {lab_pin.sym} 3000 350 0 0 {name=l127 lab=ramp2}
C {lab_pin.sym} 2980 320 0 0 {name=l128 lab=vss}
T {about 60 kohm: with CDELAY the only delay of the phase, sized for 4 ns of non-overlap at ff_hot} 3040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 480 0 0 {name=CDELAY2 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3000 450 0 0 {name=l129 lab=ramp2}
C {lab_pin.sym} 3000 510 0 0 {name=l130 lab=vss}
T {about 100 fF, large beside the gate it drives} 3040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 640 0 0 {name=MPRAMP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 610 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3020 670 0 0 {name=l132 lab=ramp2_n}
C {lab_pin.sym} 3020 640 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2980 640 0 0 {name=l134 lab=ramp2}
T {small, since its slow input makes it conduct through both devices} 3040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MNRAMP2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l135 lab=ramp2_n}
C {lab_pin.sym} 3020 830 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 3020 800 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2980 800 0 0 {name=l138 lab=ramp2}
T {small, since its slow input makes it conduct through both devices} 3040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 960 0 0 {name=MPDEL2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3020 990 0 0 {name=l140 lab=delayed2}
C {lab_pin.sym} 3020 960 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2980 960 0 0 {name=l142 lab=ramp2_n}
T {sharpens the ramp for the early gates and p2b} 3040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=MNDEL2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1090 0 0 {name=l143 lab=delayed2}
C {lab_pin.sym} 3020 1150 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 3020 1120 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2980 1120 0 0 {name=l146 lab=ramp2_n}
T {sharpens the ramp for the early gates and p2b} 3040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1280 0 0 {name=MPP2O L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1250 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3020 1310 0 0 {name=l148 lab=p2}
C {lab_pin.sym} 3020 1280 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2980 1280 0 0 {name=l150 lab=ramp2_n}
T {three times MN for the slower pfet} 3040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1440 0 0 {name=MNP2O L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1410 0 0 {name=l151 lab=p2}
C {lab_pin.sym} 3020 1470 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 3020 1440 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2980 1440 0 0 {name=l154 lab=ramp2_n}
T {edges under 3 ns into 0.5 pF at ss_cold} 3040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MPP2BO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 4020 30 0 0 {name=l156 lab=p2b}
C {lab_pin.sym} 4020 0 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l158 lab=delayed2}
T {three times MN for the slower pfet} 4040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 160 0 0 {name=MNP2BO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 130 0 0 {name=l159 lab=p2b}
C {lab_pin.sym} 4020 190 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 4020 160 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 3980 160 0 0 {name=l162 lab=delayed2}
T {edges under 3 ns into 0.5 pF at ss_cold} 4040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 320 0 0 {name=MPE2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 290 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 4020 350 0 0 {name=l164 lab=early2_n}
C {lab_pin.sym} 4020 320 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 3980 320 0 0 {name=l166 lab=enable2}
T {same as the other input} 4040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 480 0 0 {name=MPE2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 450 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 4020 510 0 0 {name=l168 lab=early2_n}
C {lab_pin.sym} 4020 480 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3980 480 0 0 {name=l170 lab=delayed2}
T {same as the other input} 4040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 640 0 0 {name=MNE2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 610 0 0 {name=l171 lab=early2_n}
C {lab_pin.sym} 4020 670 0 0 {name=l172 lab=early2_stack}
C {lab_pin.sym} 4020 640 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 3980 640 0 0 {name=l174 lab=enable2}
T {series pair at twice the minimum width} 4040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=MNE2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 770 0 0 {name=l175 lab=early2_stack}
C {lab_pin.sym} 4020 830 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 4020 800 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 3980 800 0 0 {name=l178 lab=delayed2}
T {series pair at twice the minimum width} 4040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 960 0 0 {name=MPP2EO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 930 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 4020 990 0 0 {name=l180 lab=p2e}
C {lab_pin.sym} 4020 960 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 3980 960 0 0 {name=l182 lab=early2_n}
T {three times MN for the slower pfet} 4040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1120 0 0 {name=MNP2EO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1090 0 0 {name=l183 lab=p2e}
C {lab_pin.sym} 4020 1150 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 4020 1120 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 3980 1120 0 0 {name=l186 lab=early2_n}
T {edges under 3 ns into 0.5 pF at ss_cold} 4040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1280 0 0 {name=MPP2EBA L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1250 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 4020 1310 0 0 {name=l188 lab=p2eb}
C {lab_pin.sym} 4020 1280 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 3980 1280 0 0 {name=l190 lab=enable2}
T {either pfet alone lifts p2eb as fast as the p2e driver} 4040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1440 0 0 {name=MPP2EBB L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1410 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 4020 1470 0 0 {name=l192 lab=p2eb}
C {lab_pin.sym} 4020 1440 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 3980 1440 0 0 {name=l194 lab=delayed2}
T {either pfet alone lifts p2eb as fast as the p2e driver} 4040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=MNP2EBA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 0 {name=l195 lab=p2eb}
C {lab_pin.sym} 5020 30 0 0 {name=l196 lab=p2eb_stack}
C {lab_pin.sym} 5020 0 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 4980 0 0 0 {name=l198 lab=enable2}
T {series pair at twice the driver width} 5040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 160 0 0 {name=MNP2EBB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 130 0 0 {name=l199 lab=p2eb_stack}
C {lab_pin.sym} 5020 190 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 5020 160 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 4980 160 0 0 {name=l202 lab=delayed2}
T {series pair at twice the driver width} 5040 150 0 0 0.2 0.2 {}
