v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate} -300 -260 0 0 0.5 0.5 {}
T {b is the capacitor side; the dummies there take back the channel charge of the main devices} -300 -210 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {lvt: 6 kohm with MP at 0.9 V, ss, -40 C} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=b}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
T {lvt at the kit's shortest pfet_01v8_lvt L; W twice MN for mobility} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
T {dummy, half of MN} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=MPD L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l13 lab=b}
C {lab_pin.sym} 280 120 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 150 0 0 {name=l15 lab=b}
C {lab_pin.sym} 320 120 0 0 {name=l16 lab=vdd}
T {dummy, half of MP} 340 110 0 0 0.2 0.2 {}
