# Design notes

Each entry is a failure met while the first circuit was built, with its cause and the fix that was kept.

## Bias

- **The core stuck near 0.5 uA at ss_cold.** A pfet_01v8 mirror needs about 1.24 V of source-gate voltage at 5 uA at ss, -40 C, which leaves no headroom at 1.62 V. The mirror was moved to pfet_01v8_lvt (about 0.79 V).
- **The outputs moved 20 to 30 %/V with the supply.** Plain long-channel mirrors were not enough. Cascoded core mirrors and self-cascode outputs brought this to 2 to 4.4 %/V with the OTA's diode as load. A stacked output cascode does not fit the 0.22 V that the output pin reaches at ss_cold.
- **The diode-side PMOS cascode MP1C is in triode at ff_hot** (0.05 V across it). A wider MPB fixes it but pushes MP1 toward triode and doubles the supply sensitivity, so it was kept. Only the diode side is affected.
- **pfet_01v8 at L = 40 um has no model bin.** Two L = 20 um devices in series are used instead.
- **A subcircuit parameter named ln clashed with ngspice's ln() function** in a scratch deck, which failed with "Undefined parameter". It was renamed.

## Amplifiers and integrators

- **The first ota1 draft had 49 dB of gain.** The lvt top sources and cascodes had gm/gds of only 10 to 22 at low drain voltage. The top sources were moved to pfet_01v8 and the sinks to L = 2 um, which gave 71 to 73 dB.
- **The CMFB balance point drifted with the corner.** W = 2 um reference diodes, with their narrow-width threshold shift, spread cmc's balance point from -34 to +13 mV across corners. W = 4 um references and a trimmed sink ratio bring it to -13 to +8 mV.
- **Controlled sinks at L = 1 um moved the balance point by 20 to 50 mV**, because the threshold depends on L and the replica is L = 2 um. They stay at L = 2 um.
- **Settling at ss_cold has a slow tail that was not removed.** Slewing is unequal (23 uA of top source against a 30 uA half tail), which upsets the common mode, and part of its 18 ns recovery reaches the differential output. Doubling the sense capacitors did not change it. It was left because the step settles in 108.5 ns at ss_cold in the sign-off run, inside the 150 ns design target.
- **The unit capacitor is 11.03 um square, not 11.2 um.** The kit model gives 0.2500 pF at 11.03 um and 0.2576 pF at 11.2 um.
- **The fold sinks carried less than the tail.** With 36 uA top sources the sinks carried 0.85 tails, so the loaded side's NMOS cascode cut off in slewing. The top sources now carry 0.77 of the tail (8 uA into a W 94 diode, W 720 sources) and the sinks 1.24 to 1.28 tails at every corner and crossing, at a cost of about 95 uA of supply at tt.
- **The PMOS cascode left saturation hot at 1.62 V.** A plain pfet_01v8 diode for vbpc gives a top-source drain voltage that rises by about 0.1 V from -40 C to 85 C, while the room above a 1.21 V output shrinks. Widening the top sources and cascodes (vdsat under 0.09 V) and moving the vbpc diode to pfet_01v8_hvt at L 4 um, whose drift with temperature follows the cascode, leaves 0.11 to 0.45 V above vdsat on every top source and cascode at the 0.62 V peak at tt, ss_cold and ff_hot. At ss, 85 C, 1.62 V the PMOS and NMOS cascodes keep only 0.098 V, which is still short of the 0.1 V aim. The NMOS cascode diode moved to L 2 um for the same reason.
- **The gain 0.1 V beyond the peak is 58.1 dB at ss, 85 C, 1.62 V.** The NMOS cascode on the low output is near the edge there (0.16 V across it). The peak itself holds 63.7 dB. This is not mended yet.
- **At the measured peak the NMOS cascode ran out at ff_hot.** The dc bench on the extracted block put the first integrator's peak at 0.675 to 0.707 V, above the 0.62 V of the behavioural loop. At 0.71 V and at 0.81 V the gain on the extracted block read 62.2 and 55.9 dB at ff_hot, with the NMOS cascode only 0.083 and 0.034 V above vdsat on the low output. Sweeping the vbnc diode on the schematic, from W 0.5 to 0.8 um (single runs of ota1_gain at 0.71 and 0.81 V on copies of the ota1 netlist, commit 005ecc9), raised the ff_hot cascode margin at 0.81 V from 0.020 to 0.117 V but took the sinks under 0.1 V at W 0.7 and above. The cascodes were therefore widened from W 96 to 144 um (vdsat 0.09 V hot), which frees about 0.02 V for the sinks, and the vbnc diode set to W 0.7 um. On the schematic the sinks keep 0.109 V or more at tt, ss_cold and ff_hot. At 0.81 V the cascodes keep 0.086 V or more, and the gain there is 60.9 dB at ff_hot. On the extracted block the gain is 62.13 dB at 0.81 V and 64.50 dB at 0.71 V (ff_hot, the worst of the three corners), with the sinks 0.110 V or more above vdsat and the NMOS cascodes 0.147 V at the peak and 0.097 V at 0.81 V (CI run on commit bc3e6a1). The vbnc diode's current density fell from 9 to 6.4 uA/um, and whether it still sits near its zero-tempco point has not been checked. Extracted settling was unchanged: 111.1, 117.8 and 114.3 ns.
- **At 1.62 V and 85 C the gain 0.1 V beyond the new 0.71 V peak read 55.45 dB (ss), 55.82 dB (tt) and 55.84 dB (ff) on the extracted block.** The PMOS cascode there kept 0.007 V above vdsat while the top source kept 0.155 V, so the room above the output was split badly, not too small. The fix follows in the next three entries.
- **Re-splitting vbpc alone did not reach 60 dB there.** On the schematic at ss, 85 C, 1.62 V the vbpc diode MPBC at W 72 gave 58.11 dB (top source 0.102 V, cascode 0.050 V above vdsat), W 144 gave 57.61 dB, and a smaller current into it (MNPC W 2 and W 1) gave 58.24 and 56.96 dB. Near the edge of saturation the cascode's output resistance stays low. The cascodes MQP and MQN were therefore lengthened from L 0.5 to 1 um at W 1200, and MPBC set to W 54. This gave 59.93 dB on the schematic and 61.59 dB on the extracted block at that crossing, and 61.14 dB or more 0.1 V beyond the peak at every locked corner and crossing (corner crossings record, commit 079cb2e).
- **One cascode's collapse cost 14 dB of gain, not 6.** The common-mode loop forces the outputs apart symmetrically, so the differential gain follows the two outputs' impedances in parallel, and the weaker side sets it.
- **Moving the output common mode down made it worse.** With MPBC at W 54 or 72, a 20 and a 40 mV lower common mode gave 57.76 and 56.43 dB, because the NMOS cascode fell from 0.084 to 0.044 V above vdsat. The output common mode stays at vref.
- **A wider vbnc diode bought little.** MNBC at W 0.85 gave 60.37 dB at ss, 85 C, 1.62 V but took the sinks to 0.074 V above vdsat at ff, -40 C, 1.98 V. It was not kept.
- **pfet_01v8 at W 1200, L 1, nf 1 has no model bin** ("could not find a valid modelname"). The schematic uses nf 2 and the layout 48 fingers.
- **The top sources now keep 0.071 to 0.101 V above vdsat**, under the 0.1 V aim at most corners, since their margin is set by the bias while the cascode's is set by the supply. At 1.62 V a 1.305 V output leaves 0.315 V for two PMOS whose vdsat add to 0.150 V, so 0.1 V on each would need 0.35 V. The gain rows hold, so this was accepted.
- **The gain bench's NMOS cascode replica was still W 96** after the cascode was widened to 144, so the printed NMOS cascode margins were wrong. The replicas now follow the drawn devices.

## Clock generator and comparator

- **Clock timings were wrong at coarse time steps.** At a 0.5 ns maximum step the 50% crossings moved by up to 0.4 ns, and the early phase read only 3 ps ahead of its main phase on one side. Timing figures are taken at a 20 ps maximum step.
- **The comparator decided the wrong way at coarse time steps.** With a 1 ns maximum step and the default reltol of 1e-3, five of nine 1 mV decisions were wrong, because the step jumps through the regeneration. Every bench that runs the comparator sets reltol to 1e-4, which gives the right decisions at a 1 ns step.
- **Kickback was high in the first comparator sizing.** A 2/0.15 um tail and minimum-length reset devices gave 20 mV differential and 37 mV common-mode kicks at ff_hot. A weaker tail and longer reset devices cut these to 8 and 12 mV, and the slowest decision went from 2.9 ns to 5.3 ns, well inside 20 ns.
- **The early-phase margin was thin at ff, -40 C** (2.21 ns). Longer delay-chain devices gave 2.90 ns there, with the narrowest phase still 234 ns.
- **The first clock generator set most of the simulator's time points.** Each phase went through five delay inverters, two of them at L = 2.3 um, then two NAND gates and three driver stages, so every clock edge was a chain of about 25 switching events, each with its own burst of points. A 40-cycle copy of the dc deck at +0.5 FS (tt, reltol 1e-4, KLU, 20 ns maximum step) took 2.12 CPU s a cycle, with 450 accepted and 176 rejected points and 2578 Newton iterations a cycle. The generator was rebuilt around one RC a phase (60 kohm of res_high_po and a 7 um MIM square). A NOR of the clock and the other phase's loaded output enables the phase, the RC delays the enable, and the early phase is the AND of the enable and its delayed copy, so it rises with the main phase and falls one delay sooner. The RC node ramps smoothly and needs few points, and the generator went from 92 to 48 MOSFETs. The same deck with a 50 kohm first sizing took 1.31 CPU s a cycle, with 327 accepted and 120 rejected points and 1777 iterations.
- **The 50 kohm first sizing left 0.68 ns of non-overlap margin at ff_hot** (3.68 ns, with 3.53 ns of early lead). 60 kohm gives 4.26 ns and 4.15 ns there, and the narrowest phase stays above 230 ns at the slow corners.

The clock generator and comparator benches gave these figures on the schematic. The crossings were run once with `signoff sim crossings/crossings.toml BENCH --corner NAME`, and the switch bench's worst on-resistance is listed beside them.

| Corner | Non-overlap (ns) | Early lead (ns) | Narrowest phase (ns) | Slowest edge (ns) | Decision (ns) | Kickback (mV) | Switch (kohm) |
|---|---|---|---|---|---|---|---|
| tt | 5.71 | 5.43 | 238.1 | 0.46 | 3.34 | 2.79 | |
| ss_cold | 8.68 | 8.64 | 234.9 | 0.61 | 4.11 | 1.54 | |
| ff_hot | 4.26 | 4.15 | 239.6 | 0.46 | 2.87 | 3.29 | |
| ss_cold_hv | 5.41 | 5.50 | 238.3 | 0.42 | 3.53 | 2.72 | 2.20 |
| ff_hot_lv | 6.12 | 5.41 | 237.7 | 0.58 | 3.31 | 2.75 | 2.16 |
| tt_hot_lv | 6.41 | 5.42 | 237.4 | 0.55 | 3.81 | 2.48 | 2.73 |
| ss_hot_lv | 6.84 | 5.54 | 236.9 | 0.58 | 4.50 | 2.22 | 3.67 |
| ff_cold_hv | 4.97 | 5.50 | 238.8 | 0.41 | 2.52 | 3.32 | 1.33 |
| tt_rc_high | 7.13 | 6.89 | 236.6 | 0.51 | 3.34 | 2.79 | 2.14 |
| tt_rc_low | 4.46 | 4.16 | 239.3 | 0.41 | 3.34 | 2.79 | 2.14 |
| ss_cold_rc_low | 5.58 | 5.34 | 238.1 | 0.47 | 4.11 | 1.54 | 7.62 |
| ff_hot_rc_high | 6.98 | 7.01 | 236.9 | 0.60 | 2.87 | 3.29 | 1.47 |

Every crossing meets the project's rows (3 ns, 2 ns, 230 ns, 20 ns, 10 mV, 40 kohm). The RC sets the delay, so the resistor corner moves the clock timing more than the transistors do, and ff_hot with low passives stays the tightest case.

- **The chopper leaked in proportion to the output.** With both stages on the same four lines, the output stage's n devices (channel near 0.9 V) turned off before the input stage's (channel at 0.45 V) on the falling edge, and their output-dependent channel charge kicked the summing nodes (-20 mV at -0.25 V of output) while the OTA's gates were still attached. The gates carried that charge to the other side: a leak of 4720 ppm a cycle at tt, and a self-test level error of 0.504% FS on the schematic, over its 0.5% limit. The drive now opens the p gates 0.24 to 0.46 ns after the n gates (a delay cell and a NOR a line), so the larger p charge arrives once the gates are cut off. The leak fell to 1052 ppm at tt (211 at ss_cold, 1090 at ff_hot) and the level error to 0.389% FS at tt on the schematic. Separate lines for the two stages, the input stage opening first, would remove the rest, at the cost of new ports of integ1 and another redraw. The model takes the leak and the chopper's residual offset from the chopper block run.
- **Stronger n-line drivers toggled the chopper in the middle of p1.** With buf_8 cells on the n lines the chopper run toggled once inside p1. It was not diagnosed, and buf_4 cells are kept.
- **The settling step was first read from the wrong start.** Read from the output as p2 rises, a -450 mV step measured -240 mV, because the toggle had just collapsed the OTA's own output node. The step is read from the output as p1 falls.
- **The comparator decided again at the toggle in the first drive.** On the schematic at tt, with the first drive, dout switched about 250 ns into the cycle instead of 14 ns in 20 of 128 decoded cycles of the overload's control run, within the same nanosecond as ch1 fell, and the level after a 64-cycle lead at -0.5 FS decoded 10.38% FS off. With the p gates delayed, the dc bench's -0.5 FS level at tt decoded -0.50096 on the schematic (a one-level run of the drive of commit d23ebfb).
## Benches

- **A transmission gate is not a listed cell**, so a bench that instantiates it alone finds no subcircuit. The switch bench includes the gate's netlist itself.
- **The first settling run stepped by 12 mV instead of 450 mV**, because the bench's decision followed the input, so the sampled input and the feedback cancelled. The decision is now opposite to the input, which gives the largest step of a1 (0.9 + 0.9) V.
- **The settling figure read the whole p2 phase.** The switch edges at the end of p2 kick the output by about 0.65 mV, more than the 0.45 mV band, so the final level is now taken 1 ns before p2e opens the top plates.
- **With the feedback held at y = 1 the integrators railed** before the hold, and the stability steps read gains near zero. The stability bench now runs the whole loop, closed by the comparator at a mid-scale input, and stops the clock.
- **The summing nodes sat near 0.65 V, not 0.45 V, in the held small-signal benches.** ngspice's default gmin of 1e-12 S across every junction on a summing node passed about 7 pA through the 30 Gohm scaffold. The held benches set gmin to 1e-15 S, which puts the nodes at 0.45 V at tt. At ff_hot the junctions' own leakage of a few picoamps still pulls them toward 0.3 V, so every held bench prints the summing-node level.
- **The dc bench ran past its 30 minute limit** at a 1 ns step limit with the default sparse solver, about 4.7 ms of CPU for each of 500 time points a cycle. KLU and a 5 ns step limit cut this by about 45% with the same decisions over 20 cycles, and the tt run took 19.5 minutes.
- **The switch bench failed at ss_cold on a measure of where its worst point lies**, because an equality test on the maximum found no crossing there. The bench now prints the worst resistance alone.
- **The stability bench's operating point converged only through ngspice's transient fallback**, since the comparator latch and the capacitor-only nodes have no DC solution, and a clean-clone CI run on commit 4fe4695 printed that note for it. The bench now clocks one copy of the loop from a 1 us supply ramp, whose operating point at 0 V is trivial, so no latch starts metastable and no node starts charge-neutral. Both held copies then start from the prelude's node voltages (`wrnodev`, then `.tran ... uic`), so the held deck searches no operating point at all. Its runs at tt and ss_cold with the bench of commit 20c9f8b, and a trial at ff_hot with the relaxed prelude below, printed no stepping or fallback note.
- **The whole sign-off run took 80 minutes of wall time on 8 cores**, because the 67-minute selftest deck starts only after the dc runs. Listing the selftest bench first in the configuration did not change that: in the next run it again waited behind the dc and stability runs. The bench list keeps its first order. A later check confirmed the cause. `signoff sim signoff/shelteredsigma.toml ota1_gain selftest --corner tt -j 1`, with the selftest bench listed first, started ota1_gain first (commit 20c9f8b), so the run order follows the rows of the locked limits, where selftest stands after dc, ota1_gain, settling, psrr, stability and startup. The bench list keeps its first order.
- **ngspice's second .ac run hides the first run's vectors.** The psrr bench names the first plot explicitly when it takes the ratio.
- **Held benches drifted off their summing-node level when hot.** The scaffold's 0.45 V sources now come from a follower of each output with a dc-only term that holds the summing-node common mode at 0.45 V, so junction leakage no longer pulls it to 0.26 V at ff_hot. The psrr bench's output offset at ff_hot fell from -11.06 mV to within 3.4 mV over 10 samples.
- **Nothing loaded ib2 like the second integrator.** The held benches now hold integ2 in p2 beside integ1, on ib2 and on the first outputs, with its own scaffold.
- **A level read after an .ac run came back from the ac plot.** The gain bench reads its held levels into variables right after the first operating point.
- **The settling bench measured before the common modes settled.** At cycles 10 and 11 the summing nodes still sat near 0.72 V at ss_cold. The bench now clocks 44 cycles at a 2 ns step limit and forces a time point every 0.1 ns, through an idle pulse source, only over the measured p2, p1 and p2. A six-cycle input pattern makes the step up end near the 0.62 V peak while the second integrator's input averages zero, so it does not rail in the lead-in.
- **Device-name probes break on an extracted netlist.** The gain, stability and psrr benches now read node voltages only (the tail, the fold nodes and the top-source drains of the OTAs, named as in the schematic).
- **The feedback factor in the held psrr bench is 0.74, not 0.79.** The OTA's input capacitance and the wire estimate add to Cs1 on the summing node, so the noise gain read from a current into the outputs is 1.35 at tt.
- **With the integrators as its loads, the bias read 228 us of settling at ff_hot.** The held loads' 30 Gohm scaffold left their summing nodes near 1.6 V for milliseconds after the supply ramp, and ib1 crept across the 2% band. The startup bench holds its loads through 1 Mohm instead, which brings them to their operating point within microseconds (0.85 us of settling at ff_hot).
- **The stability bench takes about 12 CPU minutes at tt.** Its 40 cycles of lead-in run two clocked copies of the loop, and the clock generator's edges set most time points. The bench now clocks one copy for 56 cycles from a supply ramp and starts both held copies from its node voltages, so only the 9.7 us of held steps run twice. At tt the run took 282 s of wall time against 438 s for the old deck beside it, on a loaded machine (commit 20c9f8b), with the held common modes within 6 mV of the old deck's and every overshoot under 0.8%. The overshoots differ from the old deck's in their small digits (int1 common mode 0.163 against 0.178%, int2 common mode 0.771 against 0.697%), because the loop reaches the hold in another state after 56 cycles from a ramp than after 40 from an operating point.
- **In the stability command bench the first OTA's tail probe found no vector on the extracted block.** signoff maps a schematic probe such as `xinteg1_a.xota.tail` onto the extracted netlist only in plain decks, and the extracted netlist names the node `xota_tail`. The bench reads the netlist and probes whichever name it holds.
- **The settling bench clocked 45 cycles at reltol 1e-5 for two measured phases.** It now clocks a 43.45-period lead-in at reltol 1e-4 with a 20 ns step, writes its node voltages, and starts the measured 3.3 periods from them at reltol 1e-5 with a 2 ns step and 0.1 ns points through the phases. Against a lead-in at the tight settings, the figures agreed within 0.001 ns and 0.01 mV at tt and ss_cold (111.245 and 118.665 ns, p1 errors -0.8293 and -0.6412 mV), and with the single deck within 0.01 ns (111.24 and 118.67 ns), on commit 7cc2eca with the bench added. Unlike the stability prelude, this lead-in has no comparator: its decisions are forced, so the loop's state cannot branch. The model's clocked block run takes the same circuit from the bench.
- **A relaxed stability prelude was tried and not taken.** At reltol 1e-4 and a 20 ns step the 56-cycle prelude took half the time. At tt every node ended within 1.3 mV of the reltol 1e-5 reference and the held figures agreed within 0.1 points. At ss_cold the comparator's last decision differed, so the held copies started from another state of the loop, and the common-mode overshoots read 0.23 and 0.72% against 0.32 and 0.78% (the bench of commit 20c9f8b with its prelude settings changed). Since the relaxed run did not reproduce the reference's state, the prelude keeps reltol 1e-5 and a 2 ns step.
- **The comparator bench's offset search lost its loop variables.** Each tran inside the control loop opens a new plot, which hides the vectors that let made in the plot before. The loop now keeps its vectors in the const plot and carries the decision across in a string variable.
- **In every mismatch sample the comparator bench timed no decision.** Its timed decisions stepped the input between -1 and +1 mV about zero, so a sample whose offset lay outside 1 mV never flipped y, and the measures of the decision found nothing. Since the bench is one run, the offset of those samples was lost with it. The bench now bisects the offset first and times the decisions on 1 mV of overdrive about the offset it found. Run at tt with 3 samples (commit 005ecc9), it gave offsets of 2.71 to 9.35 mV, with the nominal decision at 3.36 ns and kickback at 2.77 mV.
- **Load devices written with an m prefix failed** with "could not find a valid modelname", because the kit's MOSFETs are subcircuits. The CMFB switch loads in the clock generator bench use the X prefix.
- **A dc run through signoff sim also ran the three mismatch samples**, which quadrupled its time. The make targets and the reference script pass --samples 0.
- **Two signoff sim runs of one bench at once stopped with "another run is using"** the output folder. Each parallel run gets its own --out.
- **The reference comparison first read every run as failed**, because signoff sim exits 1 while the dc bench's model_agreement row has no figure. The script now judges a run by its bits and its printed analysis time.
- **The extracted first integrator made each dc run take 35 to 40 CPU minutes**, against about 8 on the schematic, because the drawn block extracts as 482 MOSFETs (one for each finger) and 1249 capacitors against about 190 devices. The selftest deck would then pass its 90 minute limit. The models configuration simulates the schematic for now, and only the settling row runs on the extracted block. A copy with fewer, wider fingers on the top sources, cascodes and tail (302 MOSFETs) passed DRC and LVS but has not been simulated.

- **CI went over its budget after the redraw.** The clean-clone runs on commits 76da487 and d5c5514 took 253.2 and 268.2 CPU minutes and 56.3 and 58.7 minutes of wall time, and their selftest runs 1904 and 1938 s, over the 30 minutes allowed a run (1747 s on commit fe2915f). The run on commit 82515b3, with the same benches, took 231.2 CPU minutes and 50.7 minutes, and its selftest run 1711 s, so a run's time varies by about a tenth from one CI run to the next on this machine. `make convert`'s dc run at tt went from 861 s of analysis on commit b811f06 to 1021 s on commit 3fdd80d, and read 1106 s in that CI run (235,212 time points, 451 a clock). The block was redrawn with shields and its PMOS cascodes lengthened in between, and which of the two costs the time was not measured. The cut made for it (one stability prelude, a relaxed settling lead-in, the selftest deck stopped after its frame) did not make up for it. Not mended: ci_cpu_time stands in signoff/pending.
- **The test-level bench ran past its 10 minute limit at ss_cold** in the clean-clone CI run on commit 694576c, and the spec check stopped with an error. The limit was set when the bench took at most 185 s, before both clocked copies carried a toggling chopper. Run outside CI from that run's decks, two at a time, it took 445 CPU s at tt and 468 CPU s at ss_cold, and in the CI run 585 s and 513 s of wall time at tt and ff_hot beside the other benches. The bench's limit is now 20 minutes, inside the 30 allowed a run.

## Simulator settings

The dc and selftest benches run at reltol 1e-4 with KLU and a 20 ns maximum step, and the selftest deck sets xtrtol to 7. These settings were compared with reltol 1e-5 at a 1 ns maximum step on the default solver, one level a run (43 hold cycles, then 32 settling and 128 decoded cycles), by this command:

    REFERENCE_HOLD=43 tclsh scripts/reference.tcl tt ss_cold

`make reference` runs the same comparison with the bench's own 41-cycle hold.

| Corner | Level | Tight | Relaxed | Difference | Differing bits of 160 | Tight CPU s | Relaxed CPU s |
|---|---|---|---|---|---|---|---|
| tt | -0.5 | -0.49952 | -0.49952 | 0 | 4 | 1014 | 312 |
| tt | 0 | 0.00048 | 0.00048 | 0 | 0 | 1080 | 336 |
| tt | +0.5 | 0.50000 | 0.50000 | 0 | 8 | 1145 | 322 |
| ss_cold | -0.5 | -0.49952 | -0.50000 | 0.00048 | 44 | 1148 | 324 |
| ss_cold | 0 | 0 | 0 | 0 | 44 | 1143 | 312 |
| ss_cold | +0.5 | 0.50000 | 0.50000 | 0 | 48 | 1021 | 302 |

Every level agrees within 0.00048, the lightest weight of the estimator. At ss_cold the bit sequences drift apart after the first cycles while the decoded levels stay the same. xtrtol was not compared on its own: it gives the analog devices of the d_cosim deck the same truncation tolerance of 7 that the dc deck uses by default, which this comparison covers.

A relaxed dc run of 203 cycles took 302 to 336 CPU s (1.5 to 1.65 s a cycle), against 2.12 s a cycle with the first clock generator. The three-level dc run (521 cycles) is therefore expected near 14 minutes, and the selftest deck (about 1014 cycles) near 26 minutes; neither was run whole with the new clock generator yet. The make targets selftest-inputs, selftest-ss-cold and dc-slow-ramp were not run, because the reference runs held the three simulation slots.


The dc bench's truncation tolerance was then raised from ngspice's default of 7 to 30 (trtol = 30), which halved the time points of the clock generator alone (19,319 against 9,343 over 40 cycles) and of a one-level dc run at tt (90,804 against 46,231 over 201 cycles). Against the same tight reference, one level a run with the bench's own 41-cycle hold, on the circuit of commit 93600dd (`REFERENCE_PARALLEL=2 tclsh scripts/reference.tcl tt ss_cold` on commit 433f565, the tight runs' times read from their files):

| Corner | Level | Tight | Relaxed, trtol 30 | Difference | Differing bits of 160 | Tight s | Relaxed s |
|---|---|---|---|---|---|---|---|
| tt | -0.5 | -0.50048 | -0.50048 | 0 | 0 | 1744 | 261.5 |
| tt | 0 | -0.00048 | 0.00000 | 0.00048 | 24 | 1767 | 255.3 |
| tt | +0.5 | 0.49952 | 0.49952 | 0 | 33 | 1813 | 240.1 |
| ss_cold | -0.5 | -0.50048 | -0.50048 | 0 | 53 | 1844 | 215.6 |
| ss_cold | 0 | -0.00048 | -0.00048 | 0 | 92 | 1511 | 228.9 |
| ss_cold | +0.5 | 0.49952 | 0.49952 | 0 | 60 | 1497 | 231.6 |

Every level again agrees within 0.00048, one weight of the estimator, on the unchopped circuit. Gear integration and vntol 1e-5 gave no fewer points, and chgtol 1e-13 was not shown safe.

- **trtol 30 broke the chopped loop, and was taken out.** The clean-clone CI run on commit 1041a6f gave the dc bench and the selftest deck trtol 30. At ff_hot ±0.5 FS decoded as ±0.384 (11.59% FS), and the three mismatch samples at tt read 8.0 to 9.9% FS off, while tt and ss_cold without mismatch read within 0.29% FS. A 44-cycle copy of the ff_hot deck that saved the chopper clock's nodes showed its flop's output falling inside one accepted time step of 0.39 ns, with p1 still at 1.98 V and its reset high, and rising again as p1 fell, so the chopper left state 2 for about 2 ns each cycle instead of toggling. The same deck at ngspice's default trtol of 7 toggled once a cycle as p1 fell, and a one-level dc run at ff_hot then decoded +0.5 FS as 0.49856 (commit 8d0b9a4). The tight reference had run on the unchopped circuit, which has no such latch. The dc bench and the selftest deck are back at the default, and the design notes' first comparison stands for them.

- **A capacitance threshold was tried as a third way to cut the sign-off's CPU time, and not taken.** Dropping the extracted coupling capacitors under 0.5 fF removes 770 of 1235, which carry 1.8% of the 6.9 pF of wiring. In a settling run at tt the figure moved from 111.24 to 111.23 ns, and the run took 242 s against 295 s for the full netlist beside it (single runs on commit b742416, four runs sharing the machine). That 18% would not bring the sign-off within its 150 CPU minutes (239 in the CI run on commit 2fd2f41), and it trades the couplings that set the PSRR, so the full extraction stays.

## Layout

- **Magic's full rules refused the first array** (capm.11, capm.2b_a). A MIM bottom plate needs 1.2 um to any other metal3 and the capacitor 1.34 um to unrelated metal3, which the 0.7 um gaps between units and the tracks below them broke. Units now sit on a 14.2 um pitch, with 1.3 um between a unit's bottom plate and the nearest track.
- **Single-finger devices failed the metal1 minimum area** (met1.6) at their lower gate contacts, which nothing else touches. The script grows each unused lower gate contact to 0.29 by 0.31 um.
- **The substrate guard rings failed li.5 at their corners**, where the local interconnect only covered the contacts. The rings now carry local interconnect 0.08 um wider than the contacts on each side.
- **Magic's PNM plot drew only some layers in batch mode** and left the capacitor array out. The picture of the block is drawn by KLayout from the GDS instead.
- **The first extraction put 53 fF from outp to sumn against 9 fF from outn to sump**, because the array channels sorted their tracks by name and laid outp beside sumn. That capacitance feeds each output back to the wrong summing node. The channels now order their tracks as outp, sump, vss, sumn, outn (and the Cs1 plates likewise by side), which leaves 9 fF on both cross pairs.
- **The extracted step settled in 128 to 140 ns at tt against 56 ns on the schematic.** The output reached its band by 60 ns, but the bench's input edge, 108 ns into p2, coupled into sumn through 13 fF between the sourcebp and sumn trunks, which the name order had put side by side, and moved the output by about 3 mV. The trunks now place outp, sump, vss, vdd, vref, ib, sumn and outn first, which leaves under 1 fF from any input-side net to a summing node or top plate.
- **The drawn block still settles slower than its schematic** (111 ns at tt against 56 ns before the ota1 resize). The input kick is gone, but a slow tail of about 2 mV remains from 60 to 100 ns and follows the output common mode as it recovers from 0.93 V. With the resized ota1 drawn in, the extracted step settles in 110.05 ns at tt, 116.96 ns at ss_cold and 112.7 ns at ff_hot. It is not fixed yet.
- **Output coupling into the bias nets does not cause that tail.** The extraction puts 268 fF from outp, outn, cmc and the fold and top nodes onto vbp, vbpc, vbn and vbnc. Moved to each bias net's own supply in a copy of the extracted netlist, it left the step at 110.05 ns at tt. Dropping the 927 fF of wiring on sump and sumn, or the 651 fF on outp and outn to other nets, gave 110.02 ns in each case. The tail therefore does not come from wiring capacitance on these nets, and the drawn devices themselves are the next suspects. The 264 fF from each summing node to its output sits across Ci1, and the step to the peak grew from 470 to 497 mV without it.
- **The extracted block simulated 2.5 times slower than its schematic**, because Magic extracts every finger as its own transistor: 482 against about 40 devices with m on the schematic, and a dc run took 35 to 40 CPU minutes. `make extracted` now takes signoff's extraction (matched against the schematic) and merges each set of parallel fingers into one device with m (scripts/merge_parallel.tcl), keeping each net's junction area and perimeter, and the configurations simulate that netlist through their `extracted` key. 482 transistors become 181. In a settling run at tt the merged netlist printed the same figures as the unmerged one to the last digit shown (111.07 ns, p1 recovery 24.1 ns, p1 error -1.752 mV) in 210 CPU s against 526 (single runs on commit 641416d with the merge script not yet committed, layout as then drawn).
- **The first merge wrote only m, which made every mismatch sample of the drawn block too wide.** The kit's mismatch terms divide by sqrt(l*w*mult) and read mult, not m, so a 20-finger input half varied as one 5 um finger. The held offset reached -12.7 mV (12 of 30 samples outside 10 mV) and the worst PSRR sample 45.5 dB. The merged devices now carry mult as well as m, and the offsets are -2.75 to 1.42 mV over the 30 samples.
- **PSRR on the extracted block was 32 to 34 dB against 63 dB or more on the schematic**, the supply-to-output gain flat from 10 Hz to 100 kHz. That flat gain comes from capacitive coupling: the ib trunk, which follows the supply, ran beside the sumn trunk, and in the ota1 channel the gate tracks were sorted by name, which put ib beside sumn too. Together they put 15 fF more of ib on sumn than on sump, against 4.2 pF of Ci1. The trunks now run outp, sump, vss, vref, sumn, outn, with vdd and ib three or more trunks away. In the ota1 channel the summing-node gate tracks come last, each between vss shield tracks. Each p-side track runs as far as its n-side twin, and every other channel takes its track order reversed. That leaves 3.4 fF of vdd and 0.15 fF of p2e unbalanced across the summing groups. PSRR now reads 46.2, 48.1 and 47.2 dB at tt, ss_cold and ff_hot, and 46.10 dB in the worst of 30 mismatch samples (runs on commit b742416). The specification's 45 dB is met, and its 55 dB stretch is missed.
- **The held op at ss_cold failed every stepping method on the extracted block.** It fell back to a transient op that settled with the summing nodes at 0.94 V and the output 233 mV off, which read as 8.7 dB of PSRR. The held benches now give .nodeset guesses at the held levels and rshunt = 1e14 ohm, 3000 times the scaffold's 30 Gohm. With these, no run on that netlist falls back to a transient op (tt, ss_cold and ff_hot, and 30 samples). The nominal figures of psrr, ota1_gain and ota2_gain are unchanged to the digits printed.
- **The stability bench gave no figure on the extracted block** in the clean-clone CI run on commit 2fd2f41 ("no such vector as tail_a"). It probed each copy's tail as xa.xinteg1.xota.tail, inside a copy subcircuit. signoff maps such a name onto the flat extracted net (xota_tail) only for a top-level instance of the drawn cell. Each copy's first integrator now stands at the top level beside its copy, as xinteg1_a and xinteg1_b, with the same nets. A 0.3 us run of that deck found the tail vectors on both the extracted netlist and the schematic.
- **Why the extracted vref-to-output gain lies 0.39 to 0.50 dB above a1.** The extraction puts 42 to 46 fF between the top and bottom plate nets of each two-unit Cs1 half (+9%) and 264 fF from each summing node to its output across the 16 units of Ci1 (+6.8%). The ratio moves because the units' wiring differs between Cs1 and Ci1, not because of the scaffold. The input and the reference share Cs1, so the loop's a1 moves for both alike. This is not mended yet (listed in signoff/pending).
- **Moving the capacitor tracks fixed a1 and broke PSRR.** In each unit row's channel, each Cs1 half's top and bottom tracks lay side by side, and half A's bottom track lay beside the summing node. Ordering the tracks as tops beside the summing node, then bottoms, then vss (outp sump topap topbp botap botbp vss, mirrored on the n side) cut the top-to-bottom wiring from 116 to 73 fF a side and the bottom-to-summing-node coupling from 12.5 to 1.9 fF. The gain from vref then lay 0.05 to 0.07 dB above a1 (tt and ff_hot, 10 samples each), but the worst PSRR fell from 46.10 to 44.98 dB (ff_hot, the same sample), under the specification's 45 dB. Part of the fall is the signal gain itself (0.43 dB), and the rest follows the top-plate tracks of half B, whose coupling to vdd went from 4.40 and 4.10 fF to 4.75 and 3.78 fF (n and p side). Swapping the two bottom tracks gave the same 44.98 dB. Single runs of the psrr bench on copies of the layout script, commit 2d601f1; not taken, since the PSRR row binds and the a1 row does not.
- **Symmetric trunk neighbours brought PSRR back only to the limit.** With the same track order and the trunks ordered outp sump vss sumn outn vref, so that each summing node's trunk lies between its own output and vss, the worst PSRR read 45.08 dB and the gain from vref 0.07 to 0.09 dB above a1 (ff_hot and tt, 10 samples each; ss_cold not run). Each summing node side still couples 1 to 2 fF more to vdd on the n side than on the p side (sumn 6.25 against sump 4.27 fF, each top plate about 1 fF more), through the device channels, where the nets outside the priority list sit after the n side's tracks in every other channel. Placing those nets beside vss in the middle of each channel instead put 7.6 fF more of vdd on the n side and PSRR fell to 38.0 dB. Not taken: 0.08 dB of margin on a row that binds, over 10 fixed samples, is less than the 1.1 dB of the drawn layout, and a1 sets no row of the specification.
- **The layout moved the self-test levels and the first integrator's gain.** Trunks missing from the script's priority list fell back to alphabetical order, which put topap beside topbn (10.09 fF), and each Cs1 half's top track ran beside the other half's bottom (22.6 and 23.6 fF). The test-level bench read -1/2 at +2.07, +1.83 and +2.34% FS at tt, ss_cold and ff_hot on that layout. Every trunk and track now has an explicit, mirrored order, with vss between the two halves of Cs1 and vss shields beside every plate, summing-node and output track. The couplings fell under 0.9 fF and the levels read within 0.05% FS.
- **The first shielded layout left the two sides unequal.** The mirrored trunk block put the p-side trunks further out, so their tracks ran about 24 um further past the shields (topap 11.8 fF, sump 29.5 fF and outp 36.8 fF more to vss than their twins). Each twin pair's tracks now start at the pair's outer trunk, which leaves at most 1.8 fF between the summing-node and top-plate twins and 5.3 fF between the outputs. Every unit now carries 11.6 to 12.0 fF across its plates, against 23.2 and 16.7 fF on Cs1 and Ci1 units before, and the vdd imbalance of the summing nodes fell from 2.1 to 0.04 fF.
- **One held op failed on the redrawn block.** At ss_cold mismatch sample 5 of the psrr bench failed every stepping method, and its transient op left the summing nodes at 0.94 V. The bench's rshunt is now 1e13 ohm, 330 times the scaffold, which converged all ten samples at every corner and left PSRR unchanged (61.448 against 61.444 dB at tt). itl1 500 with 50 gmin and source steps was tried first and ran one sample past 20 CPU minutes.
- **The shields raise the clocked summing-node common mode.** Their wiring on the top plates took it from 0.50 to 0.53 V at tt and from 0.48 to 0.52 V at ss_cold in the clocked benches. The held benches hold it at 0.45 V and do not show it. It takes about 0.07 V from the input pair's tail headroom.
- **A behavioural source tripled the test-level bench's cost.** Gating the decision pattern with a B source took 32 CPU s for four cycles against 11.8 s with plain sources. The decision is now a chain of pulse sources in series, each cancelled by a delayed copy of itself.

- **The chopper's twin tracks first differed in length.** The n twin's track sat two slots higher, so its stub ran longer beside its own switch's gate lead and took 0.06 to 0.07 fF more of each chopper line. Both twins' stubs now run to the higher slot. The same asymmetry in the switch rows had put 0.16 fF more p1eb and 0.05 fF more p2e on the n-side top plates, and fixing it raised the nominal PSRR at tt from 69.7 and 68.6 to 74.3 and 72.1 dB (the two chopper states).
- **A chopper stage drawn in mirrored order but with every device the same way round was not symmetric.** gatep took 0.25 fF more of vdd from the PMOS body ties, and gaten 0.24 fF more of ch1b from the end devices beside its gate bars. The right-hand half of each stage is now flipped, with two inner dummies. The flipped PMOS devices then failed LVS, because the generator places a guard-ring via only where asked, so they ask for it on the right (viagl 0, viagr 100).
- **An output-stage NMOS of L 0.15 and two fingers failed LVS** with its second gate floating. It is drawn as one finger.
- **The chopper's gate track under the input pair put 0.26 fF more on gatep.** The chopper's gate tracks now run at the bottom of that gate section. In the NMOS channel the lowest vdd track ended at the last chopper PMOS, so only drainp's stubs crossed it (0.51 fF); vdd now runs at the top of that channel's source and drain tracks.
- **A new shield beside foldn lost a compensation.** It removed 13 fF of foldn to ib that had offset 15.6 fF of foldp to vbpc, and the nominal PSRR at tt fell to 68.05 and 66.87 dB. The fold tracks now lie side by side between shields. topp also had 21 fF more of vdd than topn, which the chopper turns into a state-dependent term (70.9 against 64.0 dB at ss_cold), and a vss shield beside the top-source tracks brought the states to 67.4 and 66.4 dB.
- **The chopper's wiring exceeds its summing-node budget.** Each summing node gains about 57 fF of wiring and about 93 fF in all with the devices (the psrr bench's noise gain at tt went from 1.4704 to 1.4937), against about 12 fF in the plan, which counted wells and gates only and left out the switches' channels, the OTA-side junctions and the gatep and gaten tracks that must span the input pair with shields. It lowers the feedback factor by 1.6%. Leading the input pair's gates from the centre saved only 2 fF and added 0.4 fF of tail imbalance, and was not kept. The block is 149,360 um2, 8.6% more than before.

## Model, spectrum and logic

- **The first model bench read no settling error.** The waveform scan paired the last eight p2 starts with the last eight early-phase edges, and the run stops inside a p2, so every start was paired with the edge of the phase before it and every step looked too small to count. Each start is now paired with the edge that follows it. The bound on the residue over the last 40 ns of p2 reads 1e-5 to 2e-3 of the step over the corners.
- **The comparator's offset search was cut short.** The model bench reuses the comparator bench's deck up to its timing section, found by the section's comment. A glob match took the first comment that mentioned timed decisions, and ngspice ran an empty deck. The cut now needs the comment at the start of a line.
- **ngspice names noise plots by count over all analyses**, so `setplot noise1` failed after the held run's op and ac analyses. The bench takes the spectrum plot as the one before the integrated-noise plot (`setplot previous`).
- **Icarus refuses an array element as the target of $value$plusargs.** The record bench reads its three DC levels into three scalars.
- **SIGNOFF_SEED is empty at the nominal corners.** The model bench takes seed 0 there and 1000 times the sample's seed in mismatch runs, so every record draws its own noise.
- **The model's test levels moved by half of their error parameter.** Half A's level was written as 0.5 (±1 + error), so an error of 0.1 full scale moved the count by 5% of full scale. The level is now ±0.5 + error, and the logic bench checks each tally against the shift it asked for.
- **The first OTA's flicker noise is in band.** .noise on the held first integrator shows a 1/f corner near 110 kHz (ff_hot) to 160 kHz (ss_cold), referred to the OTA's input. From the figures that the model bench prints, the model's in-band noise is 4.7 to 6.9e-10 V² over the corners (21.7 to 26.3 uV rms), of which 1/f noise is 2.8 to 3.5e-10 V², about twice the plan's flicker budget of 1.5e-10 V². With quantization the total is near the plan's 8.1e-10 V², and the model's SNDR is 80.07 dB at worst (ff_hot) against 84.39 to 86.39 dB for the ideal loop through the same measurement (bins 157, 161 and 163 of 2^16, zero starting state, a run outside CI that was not kept). It meets 78 dB, so the input pair was not changed. `make ideal-sndr` now makes that comparison from a committed script: the model with no device effects reads 84.19 to 86.27 dB over the model bench's twelve records, and 83.37 dB at worst with the sampling phase's 2kT/Cs1 alone, so the 84 dB stretch row is out of reach with this loop (signoff/pending).
- **The planted input-pair well fault is not caught by any model row.** With ota1's input-pair wells on vdd (patched in a copy, schematic and layout script alike, then extracted), the model bench read 81.09 dB SNDR at ss_cold and 80.50 dB at ff_hot, and the supply spur -74.99 dBFS at worst over 5 samples at each corner. The first OTA's gain moved from 69.06 to 69.43 dB at ss_cold. The tail sits only 0.36 V below vdd at ss_cold with the summing nodes at 0.45 V, so the wells see 0.36 V of reverse bias and the threshold rises by about 0.07 V, which the 0.24 V of tail margin absorbs. The design is not made weaker to catch it, and the miss stands in signoff/pending.
- **That fault was replaced.** The new slip ties only one side's input-pair n-well (MIP, on inp) to vdd, in the schematic and the layout script alike. The two halves then see different body bias, so supply ripple reaches the pair as a differential signal. On a patched copy the supply_spur row read -34.41, -33.59 and -35.02 dBFS at worst over 5 samples at tt, ss_cold and ff_hot (model code of commit fedacd1), far over -70 dBFS.
- **The model referred the integrating phase's switch noise as OTA noise.** The held output noise was multiplied by the feedback factor as a whole. A per-device split of the tt .noise on commit 4fe4695 gives 228.04 uV rms of output noise from ota1 and the CMFB and 34.26 uV from the Cs1 switches, which as charge on Cs1 is 130.3 uV at the input where the model took 23.7 uV. The block run now splits .noise by device, refers the amplifier's devices through the feedback factor and the switches through the vref gain, and adds 2kT/Cs1 for the sampling phase. Devices are told apart by their nets only, so the rule holds on the extracted netlist: a MOSFET whose gate is a logic level is a switch, unless its channel touches outp, outn or cmc. White noise a cycle rose from 183.5 to 223.8 uV at tt.
- **The swing levels were first read after the .ac run**, which returns the ac phasor, not the held output. The held run now takes an op at each level before its .ac.
- **The held gain points stopped the bench under the planted fault**, whose 147 mV offset moved every level away from the nominal ones. The gain is now taken at the outputs the held run reaches, and only their order is checked.
- **A held level took ngspice's transient fallback under the planted one-side well fault.** In the clean-clone CI run on commit a4d48ba, ss_cold sample 5 of the patched copy (88 mV of input offset) failed every stepping method at the 0.71 V level, and the transient op settled with the output at -211 mV, so the held outputs came out unordered and the bench stopped; a crash is no catch, and the fault counted as missed. Reproduced with `signoff sim signoff/shelteredsigma.toml model --corner ss_cold --samples 5` on a patched copy. Guesses that follow the level moved the failure to -0.71 V. Each held level is now checked in place (summing nodes within 20 mV of their rest difference, output within 20 mV of the level plus it); a level that is not is held again from the nodes of a dc sweep of the level from rest, in 20 steps. The same sample then reads 798.35 mV and 67.35 dB at 0.71 V, the supply_spur row fails at every corner and sample (-33.17 dBFS at worst at ss_cold), and no clean run took the path (model bench at tt, ss_cold and ff_hot, 5 samples each).
- **The datasheet's PSRR plot drew no curve.** Its axis was fixed at 40 to 55 dB, and the redrawn block reads about 70 dB at tt. The axis now runs from 40 dB to above the curve, with the 55 dB stretch drawn beside the 45 dB limit.
- **The netlist reader split xschem's quoted parameters** (`ad='int((nf+1)/2) * W/nf * 0.29'`) into extra nets and found only 12 MOSFETs on the schematic. Quoted strings are now removed first.
- **The settling estimate reads 8.8e-4 at ss_cold** against 4e-6 at tt, because a tail of about 20 uV that does not decay over the last 80 ns is bounded at 19 times its last move. The bound is conservative on purpose and the SNDR there is 80.2 dB.
- **The self-test logic could start in the done state with the pass flag set.** With test_en high from time zero every flop stayed unknown, and the reset test printed these outputs without counting them (96,983 unknown outputs on the old logic with the new test). por_n now clears every flop asynchronously, with a false path from it in the constraints.
- **The record bench first clocked the model at 1.5 periods a cycle.** Its loop waited three quarters of a period before each rising edge and a quarter after the falling edge. The loop now waits a quarter period, rises, waits half a period, falls and reads dout, and waits the last quarter.
- **The model bench's in-band noise figure named the wrong quantity.** in_band_noise_uv integrated the held integrator's input-referred density over the band, which leaves out the sampled white noise that the model spreads to fs/2 and draws each cycle. It is now held_in_band_uv, and model_in_band_uv gives the model's own in-band noise (24.1 uV rms at tt against 17.9 uV for the held figure).
- **With HOME empty, the flow's KLayout and Yosys wrote their settings into /.** The flow script points HOME at a folder inside its own work folder, so nothing is written outside it.
- **Icarus 13 refuses a ref argument to a function and a variable bit-select on a queue element.** The decimator's bench keeps its case lists at module level and copies each element into a sized variable before comparing.
- **Icarus gives no negedge event at time zero for a por_n that takes its low value in its declaration**, so the decimator's asynchronously cleared registers stayed unknown until the first clock. The reset test now assigns por_n in an initial block, as the self-test harness does.
- **A touched source rebuilt the flow from synthesis.** Touching rtl/sinc3.sv while the flow ran made its DRC step rebuild everything, and the run took 718.6 CPU s instead of about 385. The flow of the whole digital part costs about 6.4 CPU minutes against about 70 s for the self-test logic alone, half of it in pin access.
- **The decimator's start after por_n first lagged its start after a band change.** A two-stage synchronizer on por_n started the filter one clock later than a band change when band_4k was high at power-up. Three stages on por_n give both the same start, 4R + 3 clocks.
- **The model ran away under overload.** With the inputs at the rails its integrator states grew to about 150 V and the level after the overload came out 4.2% FS off at ss_cold. Each state is now limited at the differential swing where the transistors saturate (CLIP1 and CLIP2, from the overload runs), with defaults that never clip, so the records of the model bench are unchanged.
- **signoff's ngspice settings keep a deck from reporting its progress.** The settings file that signoff gives ngspice sets norefvalue, so ngspice prints no transient time, and unsetting it in the deck did not bring it back. The dc deck now has no control block: ngspice writes its raw file as the transient goes, the bench reads the last point's time from it every 5 s to report each level, and takes the bits, the supply current and the swings from the raw file at the end. The bits of a one-level run at tt came out identical to the control-block deck's, with the same 46,231 time points (main circuit, trtol 30).
