Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. Each finding below was fixed in the plan, and each is covered by the bench or run named in the last column. Where that cover is not complete yet, the column says so, and signoff/pending carries the open part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With pfet_01v8 inputs and the summing nodes at 0.45 V, the input pair's source must sit above a 1.62 V supply at ss, -40 C, so the tail has no headroom. The test levels +1/2 and -1/2 raise the summing nodes to 0.675 V, which starves the pair even at typical.
     - high
     - pfet_01v8_lvt input pairs with their wells tied to their sources. Half A's top plates return to vss at the +1/2 and -1/2 levels, which puts the summing nodes near 0.225 V. The pair must work from 0.2 V to 0.55 V at ss_cold.
     - The ota1_gain and stability benches print the tail's source-drain margin above saturation at every corner (tail_margin_v, 0.31 V at ss_cold on the extracted block in the CI run on commit bc3e6a1). The selftest deck at ss, -40 C, 1.62 V passed on the schematic with counts 64, 128 and 192 (`signoff sim signoff/shelteredsigma.toml selftest --corner ss_cold --schematic` on commit d083795); on the extracted block it passed there too, with counts 67, 128 and 192 (`make selftest-ss-cold` on commit 5e3f89b).
   * - DR2
     - A plain 1.8 V transmission gate is nearly off at 0.9 V at ss, -40 C, 1.62 V (about 450 kohm for W 2/4 um), so no switch can settle in a 230 ns phase.
     - high
     - Every switch is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt, sized for a time constant of 20 ns or less on its own capacitor at ss_cold.
     - The switch bench sweeps the gate's on-resistance from 0 V to vdd at every corner (switch_ron, at most 40 kohm for 20 ns on a 0.5 pF half of Cs1). The dc and settling benches run at ss_cold.
   * - DR3
     - 1 Gohm scaffold resistors put poles inside the PSRR band, fix no differential DC level, and add noise 57 times the budget.
     - high
     - On each side 30 Gohm in series with 0.45 V from the output to its own summing node, a DC-only loop on cmc, and every scaffold resistor written noisy=0.
     - The psrr and ota1_gain benches print the differential output at the operating point (out_diff_mv) and the summing-node level, and psrr prints the vref-to-output gain against a1 (a1_error_db). With the summing-node level held, the offset stays within -2.75 to 1.42 mV over 30 samples on the extracted block (project row psrr_out_offset, CI run on commit bc3e6a1). On the extracted block the gain lies 0.39 to 0.50 dB above a1, because the wiring across Cs1 and Ci1 differs, not because of the scaffold; this stands in signoff/pending. The model bench's held run prints its differential output too (project row model_out_offset, 5 samples at each corner), and compares the in-band noise with the scaffold at 30 Gohm and at 300 Gohm, since no operating point exists without it (project row scaffold_noise, at most 1%: 0.021% at worst in the CI run on commit fe2915f).
   * - DR4
     - Settling was planned at exactly 180 ns at typical; at ss_cold the capacitors are 13% larger, the bias gives 0.64 times its current and slewing carries 1.1 pC per side, which gave 194 to 217 ns.
     - high
     - ota1 is designed for 150 ns at ss_cold, with gm of at least 160 uS and 30 uA per side there.
     - The settling bench at every corner, with reltol of 1e-5 and a 0.1 ns maximum step.
   * - DR5
     - In p1 the second integrator's feedback factor rises from 0.54 to 0.91, so an OTA tuned for 5% overshoot in p2 rings with about 27% in p1, just as the comparator decides.
     - medium
     - The stability bench holds each integrator in p1 and in p2 and reports the worse phase.
     - The four stability rows, which print each phase as well as the worse one.
   * - DR6
     - The bias may take 20 us to start while the first level settles for only 15.6 us, and test_en high at power-up leaves the logic uncleared.
     - medium
     - The dc bench ramps the supply and holds 41 cycles. The first self-test level settles for 64 cycles, and test_en must stay low for two clocks after power-up and rise no sooner than 20 us after the supply.
     - The dc bench (1 us ramp, 41 cycles of hold) at every corner, and the selftest bench, which starts with test_en low. The logic bench's reset test (row logic_reset, no unknown output after two clocks with test_en low) has a case with test_en high from time zero and prints what the tester sees until test_en has been low for two clocks: every output unknown in RTL while test_en is high, and 0 from the first clock low. The dc bench at ss_cold with a 1 ms ramp decoded -0.5, 0.00048 and 0.5 with 0.048% FS of error (`signoff sim build/long/long.toml dc_slow_ramp --corner ss_cold --samples 0 --schematic`, the configuration that `make dc-slow-ramp` writes, on commit d083795), and on the extracted first integrator -0.50144, -0.00144 and 0.49952 with 0.144% FS of error (`make dc-slow-ramp` on commit 5e3f89b).
   * - DR7
     - An unwindowed coherent spectrum of this loop has a floor near 54 dB.
     - medium
     - Coherent records with a 4-term Blackman-Harris window, main-lobe bins summed, DC bins skipped.
     - The spectral measurement's tests in the test command: numpy-made second-order bitstreams with input noise at 8 values of M from random starting states, each read within 0.5 dB of numpy's own windowed reading (71.5 to 75.6 dB, where numpy reads 39 to 70 dB without the window), and copies with the window left out, a narrower lobe, shifted DC bins or a shifted band edge, each caught by at least one test. The model bench takes the worst of three coprime bins near 5 kHz and two starting states, fixed before any result.
   * - DR8
     - The locked rows imply about 160 CPU minutes, near the CI limit on two cores.
     - medium
     - .ac and .noise decks run no clocked cycles, and the budget is 100 CPU minutes.
     - Each bench's time from the clean-clone .ci/run on commit fe2915f is recorded in the README. The whole run took 210 CPU minutes and 54 minutes of wall time on 8 cores there, over the budget, which stands in signoff/pending. The model agreement is computed in the dc runs without mismatch only, and the supply-spur samples run only the held small-signal block run (about 15 s each).
   * - DR9
     - The plan gave a quantizer gain of 4 where the coefficients need 8.
     - low
     - Corrected in the plan. A 1-bit quantizer's gain has no effect on the loop.
     - No test is needed.

First-circuit review
====================

The first circuit, with every block as transistors on the schematic, was reviewed in short simulations at the locked corners and at a few crossings of the specification's ranges. Each finding below has a fix, or a reason for none, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - At tt, 85 C, 1.62 V the first OTA's PMOS cascode has -0.135 V of margin at 0.62 V differential output, and the gain falls from 71.6 dB to 53.9 dB there (50.0 dB at 0.71 V). ota2 shares the design, and the gain row is taken at zero output only.
     - high
     - ota1's top sources (pfet_01v8 W 720 L 1) and PMOS cascodes (W 600 L 0.5) were widened for about 0.08 V of vdsat hot, and the PMOS cascode gate comes from a pfet_01v8_hvt diode whose drift with temperature follows the cascode's. ota2 was scaled to the same current densities and shares the bias scheme.
     - ota1_gain and ota2_gain print the gain with the output held at the peak swing and 0.1 V beyond it, as project rows of at least 60 dB. The dc bench prints the peak swing of each integrator over its conversion (out1_peak_v up to 0.690 V, out2_peak_v up to 0.484 V in the CI run on commit bc3e6a1). The first OTA's rows hold 0.71 and 0.81 V: 64.50 and 62.13 dB at ff_hot, the worst locked corner, on the extracted block, after its NMOS cascodes were widened to W 144 um and their bias diode set to W 0.7 um. The second OTA's rows were then set to 0.49 and 0.59 V, above its largest measured peak: 67.24 and 65.76 dB at ff_hot in a single run of that bench on commit bf10e89. At 1.62 V and 85 C the gain at 0.81 V is 55.45 dB at worst, listed in signoff/pending.
   * - CR2
     - ota1_gain and stability print the tail margin from device-name probes, which stop ngspice with 'no such device' once the block is simulated from its extracted layout.
     - high
     - Every margin is taken from node voltages. No bench uses a device-name probe.
     - Every bench reads node voltages, and bench-only replica devices on copies of those voltages give vdsat. The stability bench first probed its tail as xa.xinteg1.xota.tail inside a copy subcircuit, a name that the extracted netlist does not hold (xota_tail), and failed in the clean-clone CI run on commit 2fd2f41. Each copy's first integrator now stands at the top level. Every bench ran to its end on the extracted first integrator in the clean-clone CI run on commit bc3e6a1.
   * - CR3
     - At ff_hot junction leakage through the 30 Gohm scaffold pulls the summing nodes to 0.258 V instead of 0.45 V, so gain, PSRR and the tail margin are taken off the operating point.
     - medium
     - Each held bench holds the summing-node common mode at 0.45 V with a dc-only loop through the scaffold, beside the loop on cmc.
     - Project rows ota1_sum_cm, ota2_sum_cm and psrr_sum_cm (0.45 V within 20 mV, the last over 10 samples at each corner), and psrr_out_offset (within 10 mV over 10 samples at each corner), on the extracted block in the CI run on commit bc3e6a1. The psrr bench's a1 error stands in signoff/pending.
   * - CR4
     - The settling bench measured at cycles 10 and 11, where at ss_cold the summing nodes still sat at 0.717 V, outside the input pair's range. Stability held at cycle 16.
     - medium
     - The settling bench clocks 44 cycles at a coarse step before its measured cycles, and the stability bench 40 cycles before the hold.
     - Both benches print the summing-node and output common modes at the measured edge (settling at 0.46 V and 0.89 V at the crossings).
   * - CR5
     - ota1's fold sinks carried less than its tail (86.9 uA a side against 102.2 uA at tt), so in slewing the loaded side's NMOS cascode cut off.
     - medium
     - The top sources now carry 0.77 of the tail, so the fold sinks carry 1.24 to 1.28 tails at every corner and crossing.
     - The settling rows at every corner on the extracted block in the CI run on commit bc3e6a1: int1_settling (118.7 ns at worst) and int1_settling_drawn in the analog configuration.
   * - CR6
     - In p1 the second integrator draws about 0.43 pC a side from the first one's outputs. At ss_cold the output common mode dips to 0.358 V, and the differential output needs 37.6 ns to return within 0.1%. No bench measured it.
     - medium
     - No change to the switching, since vss on Cs2's bottom plates sets the second summing node at 0.45 V. The excursion is measured.
     - The settling bench prints p1_recovery_ns and p1_error_mv, on the extracted first integrator at every corner: 19.0 to 41.7 ns and -0.64 to -0.90 mV in the CI run on commit bc3e6a1.
   * - CR7
     - The clock generator's non-overlap and early-phase lead and the comparator's decision time were met but unguarded, and the model needs the comparator's offset.
     - medium
     - A clock-generator bench and a comparator bench, with project rows at every corner.
     - Project rows clock_nonoverlap, clock_early_lead, clock_width, comparator_decision, comparator_kickback and comparator_offset (8 mismatch samples, -9.35 to 13.15 mV in the CI run on commit bc3e6a1, timed about each sample's own offset), and the crossing runs in the corner crossings record. The model bench finds the comparator's offset at each corner with the comparator bench's own search, and the model's quantizer takes it.
   * - CR8
     - The psrr bench held its switch gates from ground-referred sources, so supply ripple never reached them. The held figure refers the output to the input by a1 although the supply error is integrated once a cycle (noise gain 1.26).
     - low
     - The held benches drive the switch gates' high levels from the vdd node through 50 ohm. The psrr bench prints psrr_input_db, the row's figure less the measured noise gain (1.35 to 1.39) in dB, beside psrr_db.
     - The psrr rows at every corner over 10 samples, on the extracted block: 46.10 dB at worst in the CI run on commit bc3e6a1, after the layout kept the supply-following ib and vdd wires off the summing nodes (32 to 34 dB before, in the design notes). psrr_input_db reads 42.62 dB at worst. The model bench takes the same input-referred figure at 5 kHz from its own held run and gives the supply_spur row, -75.80 dBFS at worst over 5 samples at each corner in the CI run on commit fe2915f. This referral is conservative. In the clocked integrator an error at the OTA's input is integrated as an input error of the same size, about 14 dB better than the row's figure, while charge that the switch gates couple from the supply is integrated like the row's figure, so the true input-referred figure lies between the row's and 14 dB above it.
   * - CR9
     - The startup and held benches loaded the bias with diode stand-ins, and only the summing nodes and outputs carried wire estimates.
     - low
     - The startup and held benches load the bias with both integrators held. integ2 carries wire estimates on its dac, top-plate, bottom-plate and cmc nets. integ1 is drawn and extracted, so it carries none.
     - bias_startup at every corner (2.87 us at worst in the CI run on commit bc3e6a1) and at every crossing. At ss, -40 C, 1.62 V with low passives the earlier crossing run printed 999 us; a rerun on commit b742416 gave 2.89 us, with 3.11 us on every block's schematic (corner crossings record).
   * - CR10
     - .ci/run copied the lock from the shared folder.
     - rule
     - The copies of the locked files are committed, and .ci/run names no folder outside the project. `signoff run` compares them with the lock.
     - .ci/run on a clean clone of commit bc3e6a1, with an empty HOME, which compared the committed copies with the lock (check lock passed in both configurations).
   * - CR11
     - A whole sign-off took 222 CPU minutes and 80 minutes of wall time on 8 cores, with the selftest deck alone 67 minutes on one core.
     - cost
     - The clock generator was rebuilt around one RC delay a phase (92 to 48 MOSFETs), which cut a 40-cycle dc copy from 2.12 to 1.31 CPU s a cycle. The selftest deck sets xtrtol to 7, and the dc and selftest decks run at reltol 1e-4 with KLU and a 20 ns maximum step, which decode the same levels as reltol 1e-5 at a 1 ns step at tt and ss_cold (the simulator-settings record in the design notes).
     - Each bench's time from the clean-clone .ci/run on commit fe2915f, in the README. The extracted block's parallel fingers are merged for simulation (494 transistors into 181 as now drawn), which took a dc run from 35 to 40 CPU minutes to 17.5 to 19.4. The whole run, with the model, the logic, the flow and the planted faults, took 210 CPU minutes and 54 minutes of wall time on 8 cores, over its budget, and the selftest run 29 minutes; this stands in signoff/pending.
   * - CR12
     - The selftest deck tied inp and inn to vref, so it did not show that the inputs play no part in test mode.
     - low
     - The selftest deck leaves both inputs open, with a 1 Gohm leak to each rail.
     - The selftest row in CI with the inputs open. With the inputs at vss and at vdd through 1 kohm (`make selftest-inputs`, on commit b742416) the self-test passed with counts 67, 127, 192 and 66, 128, 193 (corner crossings record).

Drawn-block and model review
============================

The modulator with its drawn first integrator, the model, the logic and the flow were reviewed in short simulations at single corners on the extracted block, and by reading the extracted netlist. Each finding's failing case was reproduced before it was mended, and each has a fix, or a reason for none, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - On the extracted block the self-test counted 67, 128 and 192 ones against 64, 128 and 192 on the schematic, so -1/2 decoded 2.3% FS high. Trunks outside the script's priority list fell back to alphabetical order (topap beside topbn, 10.09 fF), and each Cs1 half's top track ran beside the other half's bottom (22.6 and 23.6 fF). Reproduced with the test-level bench on the old layout: -1/2 at +2.07, +1.83 and +2.34% FS at tt, ss_cold and ff_hot.
     - high
     - Every trunk and track that touches the array has an explicit, mirrored order, with vss between the two halves of Cs1 and vss shields beside every plate, summing-node and output track, so each half's top sees only its own bottom or vss (couplings now 0.34 to 0.88 fF).
     - Project row test_level_error (each level injected through half A against an input at the same level, on the first integrator's charge over clocked cycles, at most 0.5% FS at every corner): 0.037, 0.025 and 0.045% FS at tt, ss_cold and ff_hot on commit 8af7400 and in the CI run on commit 76da487; the selftest row in CI; and the product build of the logic (1024 cycles a level, 3% window) on the extracted block at tt, which counted 256, 512 and 768 ones and passed in `make selftest-product` on commit a4d48ba.
   * - LR2
     - Each Cs1 unit carried 23.2 fF of wiring across its plates and each Ci1 unit 16.7 fF, which put a1 at 0.2644 (+0.44 dB at tt in the psrr bench) and grew the first integrator's step from 450 to 474 mV.
     - medium
     - Identical straps and track lengths for every unit, each twin pair's tracks started at the pair's outer trunk. Every unit now carries 11.6 to 12.0 fF.
     - Project row psrr_a1_gain (the psrr bench's vref gain within 0.1 dB of a1, 10 samples at every corner): 0.072, 0.057 and 0.092 dB at tt, ss_cold and ff_hot on commit 569203c. The remaining error sits at 10 Hz, where the scaffold's 30 Gohm across Ci1 lowers the gain; from 200 Hz to 100 kHz it is under 0.002 dB.
   * - LR3
     - At ss, 85 C, 1.62 V and 0.81 V of differential output the top PMOS kept 0.155 V above vdsat and the PMOS cascode 0.007 V, and the gain read 55.45 dB on the extracted block (reproduced on commit 4fe4695).
     - high
     - The vbpc diode MPBC widened from W 36 to 54, which moves about 60 mV from the top sources to the cascodes, and the cascodes lengthened from L 0.5 to 1 um at W 1200 for output resistance near the edge. The output common mode was left at vref, since a lower one starved the NMOS cascode (design notes).
     - Project rows ota1_gain_peak and ota1_gain_beyond at the locked corners in CI, and at the nine crossings in the corner crossings record (61.14 dB or more beyond the peak, commits 54530de and 079cb2e). The top sources keep 0.071 to 0.101 V above vdsat, under the 0.1 V aim, as the design notes record.
   * - LR4
     - PSRR read 47.24 dB at tt and 46.10 dB at worst at ff_hot, with more capacitance to vdd on the n side (sumn 6.35 against 4.27 fF, topan 4.66 against 3.64 fF).
     - high
     - vdd placed first among the trunks and away from the array, vss shields beside every summing-node and top-plate track. The vdd imbalance on the summing nodes is 0.04 fF.
     - psrr and psrr_stretch over 10 samples at every corner: 61.45, 59.07 and 62.12 dB at worst at tt, ss_cold and ff_hot on commit 569203c, so the 55 dB stretch row is met.
   * - LR5
     - The model multiplied the whole held output noise by the feedback factor. A per-device split of the tt .noise gave 228.04 uV rms from ota1 and the CMFB and 34.26 uV from the switches, 130.3 uV at the input as charge on Cs1 against the 23.7 uV the model took.
     - medium
     - The held run splits .noise by device, refers the amplifier's devices by the feedback factor and the switches through the vref gain, and adds 2kT/Cs1 for the sampling phase. Devices are classed by their nets, so the rule holds on the extracted netlist. Each part is printed.
     - The sndr row, and the noise table of the datasheet (white noise a cycle 223.8 uV at tt against 183.5 uV before, commit 6c0ba01).
   * - LR6
     - The model was linear and its tones near 5 kHz put every harmonic outside the band, so its SNDR was a signal-to-noise ratio.
     - medium
     - The first OTA's gain against its output, from held runs of the gain bench's kind at zero, at the peak swing and beyond it at both signs, made by the model bench at its corner. model.sndr_db is the worst of bins 157, 159 and 161 and of bins 29, 31 and 33 (near 1 kHz, where the second and third harmonics fall in band), each from two starting states.
     - The sndr row at every corner.
   * - LR7
     - The model's comparator offset had the opposite sign to the comparator bench's; its supply path was divided by the feedback factor once more than the row refers it (3 dB pessimistic); its settling estimate held only for a time constant under 58 ns; the logic bench failed -1/2 only over its high edge and 0 only over its low edge.
     - low
     - The offset's sign as the bench defines it; the supply referred by the measured vref gain; the settling error fitted over the last 60 and 80 ns of the phase, with a tail that does not decay bounded at 19 times its last move; every level failed one count beyond each window edge at COUNT 256 and 1024.
     - The model rows, the project's own tests of the model's parts, and logic_bench (the window_sign fault fails 21 checks).
   * - LR8
     - With test_en high from time zero every flop of the self-test logic stayed unknown, and the reset test did not count these outputs, so a tester could read a pass without a test.
     - high
     - por_n, from the chip's power-on reset, clears every flop. The reset test runs test_en high from time zero with por_n low for four clocks, pulls por_n low in mid-test, and counts every unknown output 1 ns after each clock edge.
     - logic_reset (0 unknown outputs), the flow rows, and the selftest deck, which now raises test_en from power-up and releases por_n 4 us into the run.
   * - LR9
     - fault_input_pair_well moved the model's gain by 0.37 dB and its spur by 0.8 dB, and no row failed.
     - medium
     - Replaced by fault_input_well_one_side: one side's input-pair n-well tied to vdd, in the schematic and the layout script, aimed at supply_spur.
     - The clean-clone CI runs on commits 76da487, d5c5514 and 82515b3: the faults check caught it each time, and in the run on 82515b3 supply_spur failed in all 15 runs (-34.48 to -33.17 dBFS). In the run on commit a4d48ba one of the 15 runs stopped instead (ss_cold sample 5, where ngspice's transient fallback left a held level out of place), so the model bench now holds such a level again along a dc path from rest (design notes).
   * - LR10
     - The stability bench clocked two identical copies of the loop for 40.5 cycles, 565 CPU s a corner, and its operating point converged only through ngspice's transient fallback. The selftest deck ran on after its frame, and started 14 minutes into the sign-off.
     - cost
     - stability clocks one copy from a supply ramp and starts both held copies from its node voltages with uic. settling clocks its lead-in at reltol 1e-4 and its measured phases at 1e-5 from the lead-in's nodes, shown to give the same figures. The selftest deck stops once the frame is read and raises test_en from power-up. Both sign-offs run side by side. The run order follows the locked rows, so listing the longest benches first does not start them first (design notes).
     - The clean-clone CI runs on commits a4d48ba, 76da487 and d5c5514, whose stability runs printed no operating-point fallback note. The runs on 76da487 and d5c5514 took 253.2 and 268.2 CPU minutes and 56.3 and 58.7 minutes of wall time, and their selftest runs 1904 and 1938 s, over the budget and over the 30 minutes allowed a run, because each clocked run grew heavier after the redraw and the cascode change (`make convert`'s dc run at tt from 861 s of analysis on commit b811f06 to 1021 s on commit 3fdd80d); the last run, on 82515b3, took 231.2 CPU minutes and 50.7 minutes (its selftest run 1711 s), still over the budget; the README gives each bench's time from that run, and ci_cpu_time stands in signoff/pending with its analysis.

Modes review
============

The plan's modes, the chopped first integrator and the sinc3 decimator, were reviewed by working their cases by hand and with an ideal-loop run before they were built. The review found right the chopper's toggle after p1 falls, the fs/2 place of the chopped offset and flicker, the symmetric estimator's cancelling of an alternating offset, and the decimator's register widths, wrap-around, droop and fs/2 null. It did not check the charge-injection residual, the chopper edges' simulation cost or the decimator's timing. Each finding's failing case was reproduced before it was mended.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR1
     - Each swap moves the first OTA's own output node (about 0.28 pF of drain and overlap) across the differential output, 0.17 pC a side at the -6 dBFS peak, and with the CMFB on the OTA's side of the chopper its capacitors would swap too. A 20 fF switch of 6 to 7.6 kohm at ss_cold would put the OTA's node 0.23 V beyond the output at the slew current, near where the cascode leaves saturation.
     - high
     - The CMFB senses the integrator's outputs beyond the output chopper. The output stage is N 12/0.15 and P 24/0.35 um per gate, sized for at most 50 mV of drop at the slew current, and each stage is driven by four lines, break-before-make, with the p gates opening after the n gates.
     - Settling is measured from the output as p1 falls with the chopper toggling: 119.29, 117.60 and 121.83 ns at tt, ss_cold and ff_hot on the extracted block (on the schematic at ss_cold 88.04 ns before the chopper and 88.90 ns with it). The project row chop_drop reads the drop across the output chopper at 10.82, 29.97 and 7.94 mV, under 50 mV. Stability clocks its prelude with the chopper toggling and holds four copies, each phase in each chopper state: every overshoot met at every corner. All in the clean-clone CI run on commit 1041a6f, which was stopped in its faults stage; these benches ran at their own simulator settings.
   * - MR2
     - The psrr row is a held .ac in one chopper state, and each summing node gains well junction on vdd and gate capacitance. By LR4's figures 0.75 fF more imbalance would cost about 1 dB. On the drawn block before the chopper, 0.75 fF added from sumn to vdd in a copy of the extracted netlist took the worst of 10 samples at ss_cold from 58.50 to 55.34 dB, 3.2 dB.
     - medium
     - The chopper is drawn mirrored about the block's axis, each right-hand device flipped, with equal stubs for each twin pair of tracks, which leaves -0.020 and -0.036 fF of imbalance to the nets held high in the psrr bench (state 1 and state 2). The psrr bench holds a copy of the integrator in each chopper state, and the row takes the worse.
     - The psrr rows at every corner over 10 samples, the worse of the two states: 58.71, 55.39 and 60.14 dB at tt, ss_cold and ff_hot (CI run on commit 1041a6f), down from 58.50 dB at worst before the chopper, and still above the 55 dB stretch. Each summing node gained about 57 fF of wiring, against 12 fF in the plan (design notes).
   * - MR3
     - Released when vdd settles, por_n lets the decimator's first valid sample at R = 32 take 31.8% of its weight from cycles before the loop has settled (33.9% on the decimator as built), and lets a self-test with test_en high from power-up count its first level from cycle 64.
     - medium
     - por_n is held low for at least 20 us (41 clocks) after vdd settles, stated with the pin, and the decimator withholds its first three samples after por_n rises or band_4k changes. With that hold the first valid sample takes none of its weight from before the loop settles (a margin of 1 clock at R = 32 and 33 at R = 64).
     - The decimator's bench replays a por_n in mid-run bit-exact against the reference (case sinc3_por_mid), and the reset test checks the first strobe on clock 259 after release at R = 64 and a known 0 on sample and sample_valid at time zero and 1 ns after por_n falls (logic_bench and logic_reset rows, CI run on commit 1041a6f). The datasheet gives the hold and the timing.
   * - MR4
     - The mode budgets took the typical white noise for the worst corner: kT alone at 85 C gives 80.9 dB in 8 kHz and 86.2 dB in 4 kHz, and the specification's 5 kHz tone lies outside the 4 kHz band.
     - medium
     - The rows are judged at every corner from each corner's own .noise split, through the model bench's twelve records (worst record), and the 4 kHz band takes the six records near 1 kHz.
     - The project rows sndr_chopped (at least 81 dB: 81.61, 82.29 and 81.55 dB), sndr_4k (at least 86 dB after the decimator: 87.94, 88.25 and 87.31 dB), decimation_8k and decimation_4k (at most 0.5 dB: 0.443 dB at worst) and sndr_unchopped (80.20 dB at tt), in the CI run on commit 1041a6f, from each corner's own noise split.
