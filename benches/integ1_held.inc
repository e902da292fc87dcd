* first integrator held in p2 with its small-signal scaffold
xdut vdd 0 vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb ch1 ch1b ch2 ch2b y yb 0 0 0 ib1 outp outn sump sumn cmc integ1
xbias vdd 0 ib1 ib2 bias

* supplies through their source impedances, both able to carry an ac signal
vsupply supply 0 {vdd} ac {ac_vdd}
rsupply supply vdd 1
vreference reference 0 {vref} ac {ac_vref}
rreference reference vref 10

* switches held in p2, feedback at y = 1, inputs at mid-scale
* The high gate levels come from the vdd node, as the chip's drivers do, so supply ripple reaches the gates.
vp1 p1 0 0
rp1b vdd p1b 50
vp1e p1e 0 0
rp1eb vdd p1eb 50
rp2 vdd p2 50
vp2b p2b 0 0
rp2e vdd p2e 50
vp2eb p2eb 0 0
ry vdd y 50
vyb yb 0 0
rinp vref inp 1k
rinn vref inn 1k

* chopper held in the deck's chop_state, 1 straight and 2 crossed
* Each line is a copy of vdd or of 0 behind 50 ohm, so a deck can alter the gains to take the other state.
ech1 ch1_drive 0 vdd 0 {chop_state == 1 ? 1 : 0}
rch1 ch1_drive ch1 50
ech1b ch1b_drive 0 vdd 0 {chop_state == 1 ? 0 : 1}
rch1b ch1b_drive ch1b 50
ech2 ch2_drive 0 vdd 0 {chop_state == 1 ? 0 : 1}
rch2 ch2_drive ch2 50
ech2b ch2b_drive 0 vdd 0 {chop_state == 1 ? 1 : 0}
rch2b ch2b_drive ch2b 50

* second integrator held beside it, loading ib2 and the first outputs as on the chip
xload vdd 0 vref outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib2 out2p out2n sum2p sum2n cmc2 integ2

* differential scaffold: 30 Gohm from a follower of each output, 0.45 V and half the held level below it
* The sum_cm term is a dc-only loop that holds the summing nodes at 0.45 V against junction leakage.
vlevel level 0 {held_level}
vlevel2 level2 0 0
escaffold_p follow_p 0 value={v(outp) - 0.45 - v(level)/2 - 1000 * ((v(sump) + v(sumn)) / 2 - 0.45)}
vscaffold_p follow_p scaffold_p 0 ac {ac_sum/2}
rscaffold_p scaffold_p sump 30G noisy=0
escaffold_n follow_n 0 value={v(outn) - 0.45 + v(level)/2 - 1000 * ((v(sump) + v(sumn)) / 2 - 0.45)}
vscaffold_n follow_n scaffold_n 0 ac {-ac_sum/2}
rscaffold_n scaffold_n sumn 30G noisy=0

* the same scaffold on the second integrator
escaffold2_p follow2_p 0 value={v(out2p) - 0.45 - v(level2)/2 - 1000 * ((v(sum2p) + v(sum2n)) / 2 - 0.45)}
vscaffold2_p follow2_p scaffold2_p 0 ac {ac_sum2/2}
rscaffold2_p scaffold2_p sum2p 30G noisy=0
escaffold2_n follow2_n 0 value={v(out2n) - 0.45 + v(level2)/2 - 1000 * ((v(sum2p) + v(sum2n)) / 2 - 0.45)}
vscaffold2_n follow2_n scaffold2_n 0 ac {-ac_sum2/2}
rscaffold2_n scaffold2_n sum2n 30G noisy=0

* differential current into the outputs, used to read the feedback factor
iprobe outp outn dc 0 ac 0

* gmin across each junction would pass picoamps through the 30 Gohm scaffold, so it is lowered
.options gmin=1e-15 rshunt=1e14
* rshunt puts 1e14 ohm from every node to ground, 3000 times the scaffold's 30 Gohm, so that nodes that
* only capacitors join (the extracted wiring) leave the op solvable: without it one ss_cold mismatch
* sample failed every stepping method and its transient op settled with the summing nodes at 0.96 V.

* common-mode scaffold: a dc-only loop from each output common mode to its cmc
ecommon common 0 value={cmc_rest + cmc_sign * 1000 * ((v(outp) + v(outn)) / 2 - vref)}
rcommon common cmc 30G noisy=0
ecommon2 common2 0 value={cmc_rest + cmc_sign * 1000 * ((v(out2p) + v(out2n)) / 2 - vref)}
rcommon2 common2 cmc2 30G noisy=0

* Starting guesses at the held operating point. Without them and rshunt the ss_cold op on the extracted
* block failed every stepping method and fell back to a transient op that settled with the summing
* nodes at 0.94 V, a state that the sum_cm_v and out_diff_mv rows catch.
* The outputs' guesses follow the level that the deck's parameter held_level sets (0 at rest).
.nodeset v(sump)=0.45 v(sumn)=0.45 v(outp)={0.9+held_level/2} v(outn)={0.9-held_level/2} v(cmc)=0.9
.nodeset v(sum2p)=0.45 v(sum2n)=0.45 v(out2p)=0.9 v(out2n)=0.9 v(cmc2)=0.9
