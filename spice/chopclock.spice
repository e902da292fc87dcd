* Chopper clock

.subckt chopclock vdd vss p1 por_n chop_en ch1 ch1b ch2 ch2b

* toggle runs only with por_n and chop_en high, and rests in state 1 otherwise
xrun por_n chop_en vss vss vdd vdd run sky130_fd_sc_hd__and2_1

* divide by two on the falling edge of p1
xtoggle p1 next run vss vss vdd vdd state sky130_fd_sc_hd__dfrtn_1
xnext state vss vss vdd vdd next sky130_fd_sc_hd__inv_1

* break-before-make: a state turns on only once both lines of the other read off
xon1 ch2 ch2b next vss vss vdd vdd on1 sky130_fd_sc_hd__and3b_1
xon2 ch1 ch1b state vss vss vdd vdd on2 sky130_fd_sc_hd__and3b_1

* Open the p gates after the n gates. The input stage conducts through its n devices, which open
* as the n line falls, and the output stage's larger p devices then inject their channel charge
* (which follows the output level) only once the OTA's inputs are cut off from the summing nodes.
xlate1 on1 vss vss vdd vdd on1_late sky130_fd_sc_hd__dlygate4sd1_1
xlate2 on2 vss vss vdd vdd on2_late sky130_fd_sc_hd__dlygate4sd1_1
xoff1 on1 on1_late vss vss vdd vdd off1 sky130_fd_sc_hd__nor2_1
xoff2 on2 on2_late vss vss vdd vdd off2 sky130_fd_sc_hd__nor2_1

* line drivers
* The n lines carry about 60 fF of gates and 30 fF of wire, the p lines about 200 fF and 30 fF.
xch1 on1 vss vss vdd vdd ch1 sky130_fd_sc_hd__buf_4
xch1b off1 vss vss vdd vdd ch1b sky130_fd_sc_hd__buf_4
xch2 on2 vss vss vdd vdd ch2 sky130_fd_sc_hd__buf_4
xch2b off2 vss vss vdd vdd ch2b sky130_fd_sc_hd__buf_4

.ends chopclock
