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
     - The ota1_gain and stability benches print the tail's source-drain margin above saturation at every corner (tail_margin_v, 0.28 V at ss_cold in the stability bench of the sign-off run on commit 955a6ea). The selftest deck at ss, -40 C, 1.62 V has not been run yet.
   * - DR2
     - A plain 1.8 V transmission gate is nearly off at 0.9 V at ss, -40 C, 1.62 V (about 450 kohm for W 2/4 um), so no switch can settle in a 230 ns phase.
     - high
     - Every switch is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt, sized for a time constant of 20 ns or less on its own capacitor at ss_cold.
     - The switch bench sweeps the gate's on-resistance from 0 V to vdd at every corner (switch_ron, at most 40 kohm for 20 ns on a 0.5 pF half of Cs1). The dc and settling benches run at ss_cold.
   * - DR3
     - 1 Gohm scaffold resistors put poles inside the PSRR band, fix no differential DC level, and add noise 57 times the budget.
     - high
     - On each side 30 Gohm in series with 0.45 V from the output to its own summing node, a DC-only loop on cmc, and every scaffold resistor written noisy=0.
     - The psrr and ota1_gain benches print the differential output at the operating point (out_diff_mv) and the summing-node level, and psrr prints the vref-to-output gain against a1 (a1_error_db). Both hold at tt and ss_cold. At ff_hot one psrr sample reads -11.06 mV and the gain lies up to 0.119 dB from a1, so both stand in signoff/pending. The comparison of .noise with and without the scaffold waits for the model's noise run.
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
     - The dc bench (1 us ramp, 41 cycles of hold) at every corner, and the selftest bench, which starts with test_en low. The logic smoke test has a case with test_en high from time zero, which shows every output unknown until test_en has been low for two clocks. The dc run at ss_cold with a 1 ms ramp has not been run yet.
   * - DR7
     - An unwindowed coherent spectrum of this loop has a floor near 54 dB.
     - medium
     - Coherent records with a 4-term Blackman-Harris window, main-lobe bins summed, DC bins skipped.
     - Not built yet. The spectral measurement comes with the model.
   * - DR8
     - The locked rows imply about 160 CPU minutes, near the CI limit on two cores.
     - medium
     - .ac and .noise decks run no clocked cycles, and the budget is 100 CPU minutes.
     - Each bench's time from a whole sign-off run is recorded in the README. That run took 222 CPU minutes, over the 100 budgeted, and stands in signoff/pending.
   * - DR9
     - The plan gave a quantizer gain of 4 where the coefficients need 8.
     - low
     - Corrected in the plan. A 1-bit quantizer's gain has no effect on the loop.
     - No test is needed.
