v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen} -300 -260 0 0 0.5 0.5 {}
T {Each phase starts from the other phase's loaded output (off1, off2), so a heavier load on p1 or p2 cannot shorten the non-overlap} -300 -210 0 0 0.2 0.2 {}
T {The early phases are the NAND of the early and main taps, so they rise with the main phase and fall one delay pair sooner} -300 -190 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCLKI L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clk_inv}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {twice MNCLKI for mobility} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNCLKI L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=clk_inv}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {input inverter, small load on the 50 ohm clock source} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPCLKB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=clk_inv}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=clk_buf}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {twice MNCLKB for mobility} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNCLKB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=clk_buf}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=clk_inv}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {restores clk polarity for phase 1} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPEN1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=clk_buf}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=enable1_n}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {same width as the nfets, light load} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MPEN1B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l22 lab=off2}
C {lab_pin.sym} 1020 190 0 0 {name=l23 lab=enable1_n}
C {lab_pin.sym} 1020 160 0 0 {name=l24 lab=vdd}
T {same width as the nfets, light load} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MNEN1A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l25 lab=enable1_n}
C {lab_pin.sym} 980 320 0 0 {name=l26 lab=clk_buf}
C {lab_pin.sym} 1020 350 0 0 {name=l27 lab=enable1_n_stack}
C {lab_pin.sym} 1020 320 0 0 {name=l28 lab=vss}
T {series pair at twice the minimum width} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MNEN1B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l29 lab=enable1_n_stack}
C {lab_pin.sym} 980 480 0 0 {name=l30 lab=off2}
C {lab_pin.sym} 1020 510 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l32 lab=vss}
T {series pair at twice the minimum width} 1040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MPDA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 640 0 0 {name=l34 lab=enable1_n}
C {lab_pin.sym} 1020 670 0 0 {name=l35 lab=delay1_a}
C {lab_pin.sym} 1020 640 0 0 {name=l36 lab=vdd}
T {twice MN for mobility} 1040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNDA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l37 lab=delay1_a}
C {lab_pin.sym} 980 800 0 0 {name=l38 lab=enable1_n}
C {lab_pin.sym} 1020 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l40 lab=vss}
T {buffers the NAND from the long stages} 1040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MPDB1 L=1.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 960 0 0 {name=l42 lab=delay1_a}
C {lab_pin.sym} 1020 990 0 0 {name=l43 lab=delay1_b}
C {lab_pin.sym} 1020 960 0 0 {name=l44 lab=vdd}
T {twice MN for mobility} 1040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1120 0 0 {name=MNDB1 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 0 {name=l45 lab=delay1_b}
C {lab_pin.sym} 980 1120 0 0 {name=l46 lab=delay1_a}
C {lab_pin.sym} 1020 1150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 1120 0 0 {name=l48 lab=vss}
T {long L adds non-overlap ahead of the early tap} 1040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1280 0 0 {name=MPDC1 L=1.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 1280 0 0 {name=l50 lab=delay1_b}
C {lab_pin.sym} 1020 1310 0 0 {name=l51 lab=early1}
C {lab_pin.sym} 1020 1280 0 0 {name=l52 lab=vdd}
T {twice MN for mobility} 1040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1440 0 0 {name=MNDC1 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 0 {name=l53 lab=early1}
C {lab_pin.sym} 980 1440 0 0 {name=l54 lab=delay1_b}
C {lab_pin.sym} 1020 1470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 1440 0 0 {name=l56 lab=vss}
T {long L adds non-overlap ahead of the early tap} 1040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPDD1 L=2.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l58 lab=early1}
C {lab_pin.sym} 2020 30 0 0 {name=l59 lab=delay1_c}
C {lab_pin.sym} 2020 0 0 0 {name=l60 lab=vdd}
T {twice MN for mobility} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MNDD1 L=2.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l61 lab=delay1_c}
C {lab_pin.sym} 1980 160 0 0 {name=l62 lab=early1}
C {lab_pin.sym} 2020 190 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 160 0 0 {name=l64 lab=vss}
T {long L: this pair sets the early margin, 2.9 ns at its fastest (ff, -40 C)} 2040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MPDE1 L=2.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l66 lab=delay1_c}
C {lab_pin.sym} 2020 350 0 0 {name=l67 lab=main1}
C {lab_pin.sym} 2020 320 0 0 {name=l68 lab=vdd}
T {twice MN for mobility} 2040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MNDE1 L=2.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l69 lab=main1}
C {lab_pin.sym} 1980 480 0 0 {name=l70 lab=delay1_c}
C {lab_pin.sym} 2020 510 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l72 lab=vss}
T {long L: this pair sets the early margin, 2.9 ns at its fastest (ff, -40 C)} 2040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MPOFF1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1980 640 0 0 {name=l74 lab=p1}
C {lab_pin.sym} 2020 670 0 0 {name=l75 lab=off1}
C {lab_pin.sym} 2020 640 0 0 {name=l76 lab=vdd}
T {twice MN for mobility} 2040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNOFF1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l77 lab=off1}
C {lab_pin.sym} 1980 800 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 2020 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l80 lab=vss}
T {senses the loaded p1 output for the other phase} 2040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPE1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l82 lab=early1}
C {lab_pin.sym} 3020 30 0 0 {name=l83 lab=early1_n}
C {lab_pin.sym} 3020 0 0 0 {name=l84 lab=vdd}
T {same as the main gate} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=MPE1B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2980 160 0 0 {name=l86 lab=main1}
C {lab_pin.sym} 3020 190 0 0 {name=l87 lab=early1_n}
C {lab_pin.sym} 3020 160 0 0 {name=l88 lab=vdd}
T {same as the main gate} 3040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=MNE1A L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 290 0 0 {name=l89 lab=early1_n}
C {lab_pin.sym} 2980 320 0 0 {name=l90 lab=early1}
C {lab_pin.sym} 3020 350 0 0 {name=l91 lab=early1_n_stack}
C {lab_pin.sym} 3020 320 0 0 {name=l92 lab=vss}
T {wider than the main gate so the early phase never switches on later} 3040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=MNE1B L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 450 0 0 {name=l93 lab=early1_n_stack}
C {lab_pin.sym} 2980 480 0 0 {name=l94 lab=main1}
C {lab_pin.sym} 3020 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3020 480 0 0 {name=l96 lab=vss}
T {wider than the main gate so the early phase never switches on later} 3040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 640 0 0 {name=MPM1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 610 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2980 640 0 0 {name=l98 lab=main1}
C {lab_pin.sym} 3020 670 0 0 {name=l99 lab=main1_n}
C {lab_pin.sym} 3020 640 0 0 {name=l100 lab=vdd}
T {matches the early gate} 3040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MPM1B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2980 800 0 0 {name=l102 lab=main1}
C {lab_pin.sym} 3020 830 0 0 {name=l103 lab=main1_n}
C {lab_pin.sym} 3020 800 0 0 {name=l104 lab=vdd}
T {matches the early gate} 3040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MNM1A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l105 lab=main1_n}
C {lab_pin.sym} 2980 960 0 0 {name=l106 lab=main1}
C {lab_pin.sym} 3020 990 0 0 {name=l107 lab=main1_n_stack}
C {lab_pin.sym} 3020 960 0 0 {name=l108 lab=vss}
T {inputs tied, so its stack switches like the early gate} 3040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=MNM1B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1090 0 0 {name=l109 lab=main1_n_stack}
C {lab_pin.sym} 2980 1120 0 0 {name=l110 lab=main1}
C {lab_pin.sym} 3020 1150 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3020 1120 0 0 {name=l112 lab=vss}
T {inputs tied, so its stack switches like the early gate} 3040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MPP1EBM L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l114 lab=early1_n}
C {lab_pin.sym} 4020 30 0 0 {name=l115 lab=p1eb_drive}
C {lab_pin.sym} 4020 0 0 0 {name=l116 lab=vdd}
T {twice MN for mobility} 4040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 160 0 0 {name=MNP1EBM L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 130 0 0 {name=l117 lab=p1eb_drive}
C {lab_pin.sym} 3980 160 0 0 {name=l118 lab=early1_n}
C {lab_pin.sym} 4020 190 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 4020 160 0 0 {name=l120 lab=vss}
T {fan-out about 3 into the p1eb driver} 4040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 320 0 0 {name=MPP1EBO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 290 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 3980 320 0 0 {name=l122 lab=p1eb_drive}
C {lab_pin.sym} 4020 350 0 0 {name=l123 lab=p1eb}
C {lab_pin.sym} 4020 320 0 0 {name=l124 lab=vdd}
T {three times MN for the slower pfet} 4040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 480 0 0 {name=MNP1EBO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 450 0 0 {name=l125 lab=p1eb}
C {lab_pin.sym} 3980 480 0 0 {name=l126 lab=p1eb_drive}
C {lab_pin.sym} 4020 510 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 4020 480 0 0 {name=l128 lab=vss}
T {edges under 3 ns into 0.5 pF at ss_cold} 4040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 640 0 0 {name=MPP1ES L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 610 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 3980 640 0 0 {name=l130 lab=early1_n}
C {lab_pin.sym} 4020 670 0 0 {name=l131 lab=p1e_pre}
C {lab_pin.sym} 4020 640 0 0 {name=l132 lab=vdd}
T {twice MN for mobility} 4040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=MNP1ES L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 770 0 0 {name=l133 lab=p1e_pre}
C {lab_pin.sym} 3980 800 0 0 {name=l134 lab=early1_n}
C {lab_pin.sym} 4020 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 4020 800 0 0 {name=l136 lab=vss}
T {extra inversion for p1e, kept small to limit skew to p1eb} 4040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 960 0 0 {name=MPP1EM L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 930 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 3980 960 0 0 {name=l138 lab=p1e_pre}
C {lab_pin.sym} 4020 990 0 0 {name=l139 lab=p1e_drive}
C {lab_pin.sym} 4020 960 0 0 {name=l140 lab=vdd}
T {twice MN for mobility} 4040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1120 0 0 {name=MNP1EM L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1090 0 0 {name=l141 lab=p1e_drive}
C {lab_pin.sym} 3980 1120 0 0 {name=l142 lab=p1e_pre}
C {lab_pin.sym} 4020 1150 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 4020 1120 0 0 {name=l144 lab=vss}
T {fan-out about 3 into the p1e driver} 4040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1280 0 0 {name=MPP1EO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1250 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3980 1280 0 0 {name=l146 lab=p1e_drive}
C {lab_pin.sym} 4020 1310 0 0 {name=l147 lab=p1e}
C {lab_pin.sym} 4020 1280 0 0 {name=l148 lab=vdd}
T {three times MN for the slower pfet} 4040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1440 0 0 {name=MNP1EO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1410 0 0 {name=l149 lab=p1e}
C {lab_pin.sym} 3980 1440 0 0 {name=l150 lab=p1e_drive}
C {lab_pin.sym} 4020 1470 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 4020 1440 0 0 {name=l152 lab=vss}
T {edges under 3 ns into 0.5 pF at ss_cold} 4040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 0 0 0 {name=MPP1BM L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 4980 0 0 0 {name=l154 lab=main1_n}
C {lab_pin.sym} 5020 30 0 0 {name=l155 lab=p1b_drive}
C {lab_pin.sym} 5020 0 0 0 {name=l156 lab=vdd}
T {twice MN for mobility} 5040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 160 0 0 {name=MNP1BM L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 130 0 0 {name=l157 lab=p1b_drive}
C {lab_pin.sym} 4980 160 0 0 {name=l158 lab=main1_n}
C {lab_pin.sym} 5020 190 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 5020 160 0 0 {name=l160 lab=vss}
T {fan-out about 3 into the p1b driver} 5040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 320 0 0 {name=MPP1BO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 290 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 4980 320 0 0 {name=l162 lab=p1b_drive}
C {lab_pin.sym} 5020 350 0 0 {name=l163 lab=p1b}
C {lab_pin.sym} 5020 320 0 0 {name=l164 lab=vdd}
T {three times MN for the slower pfet} 5040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 480 0 0 {name=MNP1BO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 450 0 0 {name=l165 lab=p1b}
C {lab_pin.sym} 4980 480 0 0 {name=l166 lab=p1b_drive}
C {lab_pin.sym} 5020 510 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 5020 480 0 0 {name=l168 lab=vss}
T {edges under 3 ns into 0.5 pF at ss_cold} 5040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 640 0 0 {name=MPP1S L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 610 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 4980 640 0 0 {name=l170 lab=main1_n}
C {lab_pin.sym} 5020 670 0 0 {name=l171 lab=p1_pre}
C {lab_pin.sym} 5020 640 0 0 {name=l172 lab=vdd}
T {twice MN for mobility} 5040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 800 0 0 {name=MNP1S L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 770 0 0 {name=l173 lab=p1_pre}
C {lab_pin.sym} 4980 800 0 0 {name=l174 lab=main1_n}
C {lab_pin.sym} 5020 830 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 5020 800 0 0 {name=l176 lab=vss}
T {extra inversion for p1, kept small to limit skew to p1b} 5040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 960 0 0 {name=MPP1M L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 930 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 4980 960 0 0 {name=l178 lab=p1_pre}
C {lab_pin.sym} 5020 990 0 0 {name=l179 lab=p1_drive}
C {lab_pin.sym} 5020 960 0 0 {name=l180 lab=vdd}
T {twice MN for mobility} 5040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1120 0 0 {name=MNP1M L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1090 0 0 {name=l181 lab=p1_drive}
C {lab_pin.sym} 4980 1120 0 0 {name=l182 lab=p1_pre}
C {lab_pin.sym} 5020 1150 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 5020 1120 0 0 {name=l184 lab=vss}
T {fan-out about 3 into the p1 driver} 5040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1280 0 0 {name=MPP1O L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1250 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 4980 1280 0 0 {name=l186 lab=p1_drive}
C {lab_pin.sym} 5020 1310 0 0 {name=l187 lab=p1}
C {lab_pin.sym} 5020 1280 0 0 {name=l188 lab=vdd}
T {three times MN for the slower pfet} 5040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1440 0 0 {name=MNP1O L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1410 0 0 {name=l189 lab=p1}
C {lab_pin.sym} 4980 1440 0 0 {name=l190 lab=p1_drive}
C {lab_pin.sym} 5020 1470 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 5020 1440 0 0 {name=l192 lab=vss}
T {edges under 3 ns into 0.5 pF at ss_cold} 5040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=MPEN2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 5980 0 0 0 {name=l194 lab=clk_inv}
C {lab_pin.sym} 6020 30 0 0 {name=l195 lab=enable2_n}
C {lab_pin.sym} 6020 0 0 0 {name=l196 lab=vdd}
T {same width as the nfets, light load} 6040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 160 0 0 {name=MPEN2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 130 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 5980 160 0 0 {name=l198 lab=off1}
C {lab_pin.sym} 6020 190 0 0 {name=l199 lab=enable2_n}
C {lab_pin.sym} 6020 160 0 0 {name=l200 lab=vdd}
T {same width as the nfets, light load} 6040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 320 0 0 {name=MNEN2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 290 0 0 {name=l201 lab=enable2_n}
C {lab_pin.sym} 5980 320 0 0 {name=l202 lab=clk_inv}
C {lab_pin.sym} 6020 350 0 0 {name=l203 lab=enable2_n_stack}
C {lab_pin.sym} 6020 320 0 0 {name=l204 lab=vss}
T {series pair at twice the minimum width} 6040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 480 0 0 {name=MNEN2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 450 0 0 {name=l205 lab=enable2_n_stack}
C {lab_pin.sym} 5980 480 0 0 {name=l206 lab=off1}
C {lab_pin.sym} 6020 510 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 6020 480 0 0 {name=l208 lab=vss}
T {series pair at twice the minimum width} 6040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 640 0 0 {name=MPDA2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 610 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 5980 640 0 0 {name=l210 lab=enable2_n}
C {lab_pin.sym} 6020 670 0 0 {name=l211 lab=delay2_a}
C {lab_pin.sym} 6020 640 0 0 {name=l212 lab=vdd}
T {twice MN for mobility} 6040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 800 0 0 {name=MNDA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 770 0 0 {name=l213 lab=delay2_a}
C {lab_pin.sym} 5980 800 0 0 {name=l214 lab=enable2_n}
C {lab_pin.sym} 6020 830 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 6020 800 0 0 {name=l216 lab=vss}
T {buffers the NAND from the long stages} 6040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 960 0 0 {name=MPDB2 L=1.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 930 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 5980 960 0 0 {name=l218 lab=delay2_a}
C {lab_pin.sym} 6020 990 0 0 {name=l219 lab=delay2_b}
C {lab_pin.sym} 6020 960 0 0 {name=l220 lab=vdd}
T {twice MN for mobility} 6040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1120 0 0 {name=MNDB2 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1090 0 0 {name=l221 lab=delay2_b}
C {lab_pin.sym} 5980 1120 0 0 {name=l222 lab=delay2_a}
C {lab_pin.sym} 6020 1150 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 6020 1120 0 0 {name=l224 lab=vss}
T {long L adds non-overlap ahead of the early tap} 6040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 1280 0 0 {name=MPDC2 L=1.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1250 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 5980 1280 0 0 {name=l226 lab=delay2_b}
C {lab_pin.sym} 6020 1310 0 0 {name=l227 lab=early2}
C {lab_pin.sym} 6020 1280 0 0 {name=l228 lab=vdd}
T {twice MN for mobility} 6040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1440 0 0 {name=MNDC2 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1410 0 0 {name=l229 lab=early2}
C {lab_pin.sym} 5980 1440 0 0 {name=l230 lab=delay2_b}
C {lab_pin.sym} 6020 1470 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 6020 1440 0 0 {name=l232 lab=vss}
T {long L adds non-overlap ahead of the early tap} 6040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MPDD2 L=2.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 6980 0 0 0 {name=l234 lab=early2}
C {lab_pin.sym} 7020 30 0 0 {name=l235 lab=delay2_c}
C {lab_pin.sym} 7020 0 0 0 {name=l236 lab=vdd}
T {twice MN for mobility} 7040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 160 0 0 {name=MNDD2 L=2.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 130 0 0 {name=l237 lab=delay2_c}
C {lab_pin.sym} 6980 160 0 0 {name=l238 lab=early2}
C {lab_pin.sym} 7020 190 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 7020 160 0 0 {name=l240 lab=vss}
T {long L: this pair sets the early margin, 2.9 ns at its fastest (ff, -40 C)} 7040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 320 0 0 {name=MPDE2 L=2.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 290 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 6980 320 0 0 {name=l242 lab=delay2_c}
C {lab_pin.sym} 7020 350 0 0 {name=l243 lab=main2}
C {lab_pin.sym} 7020 320 0 0 {name=l244 lab=vdd}
T {twice MN for mobility} 7040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 480 0 0 {name=MNDE2 L=2.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 450 0 0 {name=l245 lab=main2}
C {lab_pin.sym} 6980 480 0 0 {name=l246 lab=delay2_c}
C {lab_pin.sym} 7020 510 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 7020 480 0 0 {name=l248 lab=vss}
T {long L: this pair sets the early margin, 2.9 ns at its fastest (ff, -40 C)} 7040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 640 0 0 {name=MPOFF2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 610 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 6980 640 0 0 {name=l250 lab=p2}
C {lab_pin.sym} 7020 670 0 0 {name=l251 lab=off2}
C {lab_pin.sym} 7020 640 0 0 {name=l252 lab=vdd}
T {twice MN for mobility} 7040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 800 0 0 {name=MNOFF2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 770 0 0 {name=l253 lab=off2}
C {lab_pin.sym} 6980 800 0 0 {name=l254 lab=p2}
C {lab_pin.sym} 7020 830 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 7020 800 0 0 {name=l256 lab=vss}
T {senses the loaded p2 output for the other phase} 7040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 0 0 0 {name=MPE2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 -30 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 7980 0 0 0 {name=l258 lab=early2}
C {lab_pin.sym} 8020 30 0 0 {name=l259 lab=early2_n}
C {lab_pin.sym} 8020 0 0 0 {name=l260 lab=vdd}
T {same as the main gate} 8040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 160 0 0 {name=MPE2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 130 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 7980 160 0 0 {name=l262 lab=main2}
C {lab_pin.sym} 8020 190 0 0 {name=l263 lab=early2_n}
C {lab_pin.sym} 8020 160 0 0 {name=l264 lab=vdd}
T {same as the main gate} 8040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 320 0 0 {name=MNE2A L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 290 0 0 {name=l265 lab=early2_n}
C {lab_pin.sym} 7980 320 0 0 {name=l266 lab=early2}
C {lab_pin.sym} 8020 350 0 0 {name=l267 lab=early2_n_stack}
C {lab_pin.sym} 8020 320 0 0 {name=l268 lab=vss}
T {wider than the main gate so the early phase never switches on later} 8040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 480 0 0 {name=MNE2B L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 450 0 0 {name=l269 lab=early2_n_stack}
C {lab_pin.sym} 7980 480 0 0 {name=l270 lab=main2}
C {lab_pin.sym} 8020 510 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 8020 480 0 0 {name=l272 lab=vss}
T {wider than the main gate so the early phase never switches on later} 8040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 640 0 0 {name=MPM2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 610 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 7980 640 0 0 {name=l274 lab=main2}
C {lab_pin.sym} 8020 670 0 0 {name=l275 lab=main2_n}
C {lab_pin.sym} 8020 640 0 0 {name=l276 lab=vdd}
T {matches the early gate} 8040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 800 0 0 {name=MPM2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 770 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 7980 800 0 0 {name=l278 lab=main2}
C {lab_pin.sym} 8020 830 0 0 {name=l279 lab=main2_n}
C {lab_pin.sym} 8020 800 0 0 {name=l280 lab=vdd}
T {matches the early gate} 8040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 960 0 0 {name=MNM2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 930 0 0 {name=l281 lab=main2_n}
C {lab_pin.sym} 7980 960 0 0 {name=l282 lab=main2}
C {lab_pin.sym} 8020 990 0 0 {name=l283 lab=main2_n_stack}
C {lab_pin.sym} 8020 960 0 0 {name=l284 lab=vss}
T {inputs tied, so its stack switches like the early gate} 8040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1120 0 0 {name=MNM2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1090 0 0 {name=l285 lab=main2_n_stack}
C {lab_pin.sym} 7980 1120 0 0 {name=l286 lab=main2}
C {lab_pin.sym} 8020 1150 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 8020 1120 0 0 {name=l288 lab=vss}
T {inputs tied, so its stack switches like the early gate} 8040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 0 0 0 {name=MPP2EBM L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 8980 0 0 0 {name=l290 lab=early2_n}
C {lab_pin.sym} 9020 30 0 0 {name=l291 lab=p2eb_drive}
C {lab_pin.sym} 9020 0 0 0 {name=l292 lab=vdd}
T {twice MN for mobility} 9040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 160 0 0 {name=MNP2EBM L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 130 0 0 {name=l293 lab=p2eb_drive}
C {lab_pin.sym} 8980 160 0 0 {name=l294 lab=early2_n}
C {lab_pin.sym} 9020 190 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 9020 160 0 0 {name=l296 lab=vss}
T {fan-out about 3 into the p2eb driver} 9040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 320 0 0 {name=MPP2EBO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 290 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 8980 320 0 0 {name=l298 lab=p2eb_drive}
C {lab_pin.sym} 9020 350 0 0 {name=l299 lab=p2eb}
C {lab_pin.sym} 9020 320 0 0 {name=l300 lab=vdd}
T {three times MN for the slower pfet} 9040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 480 0 0 {name=MNP2EBO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 450 0 0 {name=l301 lab=p2eb}
C {lab_pin.sym} 8980 480 0 0 {name=l302 lab=p2eb_drive}
C {lab_pin.sym} 9020 510 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 9020 480 0 0 {name=l304 lab=vss}
T {edges under 3 ns into 0.5 pF at ss_cold} 9040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 640 0 0 {name=MPP2ES L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 610 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 8980 640 0 0 {name=l306 lab=early2_n}
C {lab_pin.sym} 9020 670 0 0 {name=l307 lab=p2e_pre}
C {lab_pin.sym} 9020 640 0 0 {name=l308 lab=vdd}
T {twice MN for mobility} 9040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 800 0 0 {name=MNP2ES L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 770 0 0 {name=l309 lab=p2e_pre}
C {lab_pin.sym} 8980 800 0 0 {name=l310 lab=early2_n}
C {lab_pin.sym} 9020 830 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 9020 800 0 0 {name=l312 lab=vss}
T {extra inversion for p2e, kept small to limit skew to p2eb} 9040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 960 0 0 {name=MPP2EM L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 930 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 8980 960 0 0 {name=l314 lab=p2e_pre}
C {lab_pin.sym} 9020 990 0 0 {name=l315 lab=p2e_drive}
C {lab_pin.sym} 9020 960 0 0 {name=l316 lab=vdd}
T {twice MN for mobility} 9040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1120 0 0 {name=MNP2EM L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 1090 0 0 {name=l317 lab=p2e_drive}
C {lab_pin.sym} 8980 1120 0 0 {name=l318 lab=p2e_pre}
C {lab_pin.sym} 9020 1150 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 9020 1120 0 0 {name=l320 lab=vss}
T {fan-out about 3 into the p2e driver} 9040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 1280 0 0 {name=MPP2EO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 1250 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 8980 1280 0 0 {name=l322 lab=p2e_drive}
C {lab_pin.sym} 9020 1310 0 0 {name=l323 lab=p2e}
C {lab_pin.sym} 9020 1280 0 0 {name=l324 lab=vdd}
T {three times MN for the slower pfet} 9040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1440 0 0 {name=MNP2EO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 1410 0 0 {name=l325 lab=p2e}
C {lab_pin.sym} 8980 1440 0 0 {name=l326 lab=p2e_drive}
C {lab_pin.sym} 9020 1470 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 9020 1440 0 0 {name=l328 lab=vss}
T {edges under 3 ns into 0.5 pF at ss_cold} 9040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 0 0 0 {name=MPP2BM L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 -30 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 9980 0 0 0 {name=l330 lab=main2_n}
C {lab_pin.sym} 10020 30 0 0 {name=l331 lab=p2b_drive}
C {lab_pin.sym} 10020 0 0 0 {name=l332 lab=vdd}
T {twice MN for mobility} 10040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 160 0 0 {name=MNP2BM L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 130 0 0 {name=l333 lab=p2b_drive}
C {lab_pin.sym} 9980 160 0 0 {name=l334 lab=main2_n}
C {lab_pin.sym} 10020 190 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 10020 160 0 0 {name=l336 lab=vss}
T {fan-out about 3 into the p2b driver} 10040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 320 0 0 {name=MPP2BO L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 290 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 9980 320 0 0 {name=l338 lab=p2b_drive}
C {lab_pin.sym} 10020 350 0 0 {name=l339 lab=p2b}
C {lab_pin.sym} 10020 320 0 0 {name=l340 lab=vdd}
T {three times MN for the slower pfet} 10040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 480 0 0 {name=MNP2BO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 450 0 0 {name=l341 lab=p2b}
C {lab_pin.sym} 9980 480 0 0 {name=l342 lab=p2b_drive}
C {lab_pin.sym} 10020 510 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 10020 480 0 0 {name=l344 lab=vss}
T {edges under 3 ns into 0.5 pF at ss_cold} 10040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 640 0 0 {name=MPP2S L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 610 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 9980 640 0 0 {name=l346 lab=main2_n}
C {lab_pin.sym} 10020 670 0 0 {name=l347 lab=p2_pre}
C {lab_pin.sym} 10020 640 0 0 {name=l348 lab=vdd}
T {twice MN for mobility} 10040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 800 0 0 {name=MNP2S L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 770 0 0 {name=l349 lab=p2_pre}
C {lab_pin.sym} 9980 800 0 0 {name=l350 lab=main2_n}
C {lab_pin.sym} 10020 830 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 10020 800 0 0 {name=l352 lab=vss}
T {extra inversion for p2, kept small to limit skew to p2b} 10040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 960 0 0 {name=MPP2M L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 930 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 9980 960 0 0 {name=l354 lab=p2_pre}
C {lab_pin.sym} 10020 990 0 0 {name=l355 lab=p2_drive}
C {lab_pin.sym} 10020 960 0 0 {name=l356 lab=vdd}
T {twice MN for mobility} 10040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 1120 0 0 {name=MNP2M L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 1090 0 0 {name=l357 lab=p2_drive}
C {lab_pin.sym} 9980 1120 0 0 {name=l358 lab=p2_pre}
C {lab_pin.sym} 10020 1150 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 10020 1120 0 0 {name=l360 lab=vss}
T {fan-out about 3 into the p2 driver} 10040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 1280 0 0 {name=MPP2O L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 1250 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 9980 1280 0 0 {name=l362 lab=p2_drive}
C {lab_pin.sym} 10020 1310 0 0 {name=l363 lab=p2}
C {lab_pin.sym} 10020 1280 0 0 {name=l364 lab=vdd}
T {three times MN for the slower pfet} 10040 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 1440 0 0 {name=MNP2O L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 1410 0 0 {name=l365 lab=p2}
C {lab_pin.sym} 9980 1440 0 0 {name=l366 lab=p2_drive}
C {lab_pin.sym} 10020 1470 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 10020 1440 0 0 {name=l368 lab=vss}
T {edges under 3 ns into 0.5 pF at ss_cold} 10040 1430 0 0 0.2 0.2 {}
