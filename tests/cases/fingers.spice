* Three fingers of one transistor drawn with alternating source and drain, one transistor
* beside them on another gate, and a capacitor. Written for the merge test in tests/run.tcl.
.subckt fingers vdd out top g other
X0 vdd g top vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=15 l=1
X1 top g vdd vdd sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=4 ps=10 w=15 l=1
X2 vdd g top vdd sky130_fd_pr__pfet_01v8 ad=5 pd=12 as=6 ps=14 w=15 l=1
X3 vdd other top vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=15 l=1
X4 top out sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C0 top vdd 1.5f
.ends
