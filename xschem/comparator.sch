v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -300 -260 0 0 0.5 0.5 {}
T {outn_latch falls when inp > inn, which sets y; both latch outputs sit at vdd in reset, so the SR latch holds y and yb through p2} -300 -210 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=clk}
C {opin.sym} -300 -20 0 0 {name=p6 lab=y}
C {opin.sym} -300 0 0 0 {name=p7 lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {weak tail slows the fall of midn and midp, which cuts kickback; 1 mV still resolves in about 5 ns at ss_cold} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MINP L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l5 lab=midn}
C {lab_pin.sym} -20 320 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 350 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l8 lab=vss}
T {1 um2 of gate for about 7 mV offset sigma, which the loop shapes; larger would add kickback} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MINN L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l9 lab=midp}
C {lab_pin.sym} -20 480 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 510 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 480 0 0 {name=l12 lab=vss}
T {matches MINP} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MLPN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=outp_latch}
C {lab_pin.sym} 1020 30 0 0 {name=l15 lab=outn_latch}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=vdd}
T {small, so the latch nodes stay light and regenerate fast} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MLPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l18 lab=outn_latch}
C {lab_pin.sym} 1020 190 0 0 {name=l19 lab=outp_latch}
C {lab_pin.sym} 1020 160 0 0 {name=l20 lab=vdd}
T {matches MLPN} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MLNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l21 lab=outn_latch}
C {lab_pin.sym} 980 320 0 0 {name=l22 lab=outp_latch}
C {lab_pin.sym} 1020 350 0 0 {name=l23 lab=midn}
C {lab_pin.sym} 1020 320 0 0 {name=l24 lab=vss}
T {small, so the latch nodes stay light and regenerate fast} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MLNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l25 lab=outp_latch}
C {lab_pin.sym} 980 480 0 0 {name=l26 lab=outn_latch}
C {lab_pin.sym} 1020 510 0 0 {name=l27 lab=midp}
C {lab_pin.sym} 1020 480 0 0 {name=l28 lab=vss}
T {matches MLNN} 1040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MRON L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2020 30 0 0 {name=l31 lab=outn_latch}
C {lab_pin.sym} 2020 0 0 0 {name=l32 lab=vdd}
T {L 1 um softens the reset edge; reset still ends in a few ns of p2} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 160 0 0 {name=MROP L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1980 160 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 2020 190 0 0 {name=l35 lab=outp_latch}
C {lab_pin.sym} 2020 160 0 0 {name=l36 lab=vdd}
T {matches MRON} 2040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MRMN L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 2020 350 0 0 {name=l39 lab=midn}
C {lab_pin.sym} 2020 320 0 0 {name=l40 lab=vdd}
T {clears midn so no charge carries over; L 2 um slows the edge that kicks the inputs} 2040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=MRMP L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 480 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 2020 510 0 0 {name=l43 lab=midp}
C {lab_pin.sym} 2020 480 0 0 {name=l44 lab=vdd}
T {matches MRMN} 2040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPYS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l46 lab=outn_latch}
C {lab_pin.sym} 3020 30 0 0 {name=l47 lab=y}
C {lab_pin.sym} 3020 0 0 0 {name=l48 lab=vdd}
T {W 1 um keeps the load on outn_latch light} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=MPYH L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2980 160 0 0 {name=l50 lab=yb}
C {lab_pin.sym} 3020 190 0 0 {name=l51 lab=y}
C {lab_pin.sym} 3020 160 0 0 {name=l52 lab=vdd}
T {same as MPYS} 3040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=MNYH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 290 0 0 {name=l53 lab=y}
C {lab_pin.sym} 2980 320 0 0 {name=l54 lab=yb}
C {lab_pin.sym} 3020 350 0 0 {name=l55 lab=y_stack}
C {lab_pin.sym} 3020 320 0 0 {name=l56 lab=vss}
T {series pair, flips y about 2 ns after the latch decides, into 100 fF} 3040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=MNYS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 450 0 0 {name=l57 lab=y_stack}
C {lab_pin.sym} 2980 480 0 0 {name=l58 lab=outn_latch}
C {lab_pin.sym} 3020 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3020 480 0 0 {name=l60 lab=vss}
T {same as MNYH; the latch output sits at the bottom of the stack on both sides} 3040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MPBS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l62 lab=outp_latch}
C {lab_pin.sym} 4020 30 0 0 {name=l63 lab=yb}
C {lab_pin.sym} 4020 0 0 0 {name=l64 lab=vdd}
T {matches MPYS} 4040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 160 0 0 {name=MPBH L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 130 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 3980 160 0 0 {name=l66 lab=y}
C {lab_pin.sym} 4020 190 0 0 {name=l67 lab=yb}
C {lab_pin.sym} 4020 160 0 0 {name=l68 lab=vdd}
T {matches MPYH} 4040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 320 0 0 {name=MNBH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 290 0 0 {name=l69 lab=yb}
C {lab_pin.sym} 3980 320 0 0 {name=l70 lab=y}
C {lab_pin.sym} 4020 350 0 0 {name=l71 lab=yb_stack}
C {lab_pin.sym} 4020 320 0 0 {name=l72 lab=vss}
T {matches MNYH} 4040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 480 0 0 {name=MNBS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 450 0 0 {name=l73 lab=yb_stack}
C {lab_pin.sym} 3980 480 0 0 {name=l74 lab=outp_latch}
C {lab_pin.sym} 4020 510 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 4020 480 0 0 {name=l76 lab=vss}
T {matches MNYS} 4040 470 0 0 0.2 0.2 {}
