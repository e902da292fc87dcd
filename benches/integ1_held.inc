* first integrator held in p2 with its small-signal scaffold
xdut vdd 0 vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb y yb 0 0 0 ib1 outp outn sump sumn cmc integ1
xbias vdd 0 ib1 ib2 bias
xmload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supplies through their source impedances, both able to carry an ac signal
vsupply supply 0 {vdd} ac {ac_vdd}
rsupply supply vdd 1
vreference reference 0 {vref} ac {ac_vref}
rreference reference vref 10

* switches held in p2, feedback at y = 1, inputs at mid-scale
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0
vy y 0 {vdd}
vyb yb 0 0
rinp vref inp 1k
rinn vref inn 1k

* differential scaffold: 30 Gohm and 0.45 V from each output to its own summing node
vscaffold_p outp scaffold_p 0.45 ac {ac_sum/2}
rscaffold_p scaffold_p sump 30G noisy=0
vscaffold_n outn scaffold_n 0.45 ac {-ac_sum/2}
rscaffold_n scaffold_n sumn 30G noisy=0

* gmin across each junction would pass picoamps through the 30 Gohm scaffold, so it is lowered
.options gmin=1e-15

* common-mode scaffold: a dc-only loop from the output common mode to cmc
ecommon common 0 value={cmc_rest + cmc_sign * 1000 * ((v(outp) + v(outn)) / 2 - vref)}
rcommon common cmc 30G noisy=0
