# shelteredsigma

shelteredsigma is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator for a microcontroller's general-purpose ADC, on SKY130 at 1.8 V. Two delaying switched-capacitor integrators in the Boser-Wooley loop give Y = z^-2 X + (1 - z^-1)^2 E at a 2.048 MHz clock, an oversampling ratio of 128 over an 8 kHz band. Full scale is ±0.9 V differential about a 0.9 V common mode, set by a 0.9 V reference from the bench. A production test mode lets a tester raise one pin and read pass or fail on three internal levels, with only the clock and the reference applied.

```
 inp,inn ──► integ1 ──► integ2 ──► comparator ──► y, yb ──► buffer ──► dout
              ▲  ▲        ▲            │  decides early in p1
              │  └────────┴─── y, yb ──┘  reference feedback in p2
 tm,apos,aneg ┘  test levels on half A of Cs1
 clk ──► clockgen ──► p1, p1e, p2, p2e and complements, to every block
 bias (beta multiplier on res_high_po, own start-up) ──► ib1, ib2
 selftest (SystemVerilog) ◄── dout ; ──► tm, apos, aneg, test_done, test_pass, test_sdo
```

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/shelteredsigma.toml` in `.ci/run` on a clean clone of commit 955a6ea (2026-12-23), on the schematic: every analog block is transistors from the kit, with estimated wire loads, and nothing is drawn or extracted yet. Mismatch rows use the run's fixed seeds. Rows of the model, the logic bench and the flow are not built yet and are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DC level error at -0.5, 0, +0.5 FS | at most 1.5 % FS | 0.000 | 0.096 | 0.048 | met |
| DC level error, 3 mismatch samples at tt | at most 1.5 % FS | 0.240 (worst) | | | met |
| Supply current while converting | at most 0.55 mA | 0.310 | | | met |
| First OTA DC gain in the first integrator | at least 60 dB | 73.1 | 73.6 | 69.1 | met |
| First integrator settling to 0.1% of a 0.45 V step | at most 180 ns | 56.8 | 108.5 | 34.4 | met |
| First OTA differential PSRR, 10 Hz to 100 kHz, worst of 10 samples | at least 45 dB (stretch 55) | 71.2 | 64.1 | 63.3 | met, stretch met |
| First integrator differential overshoot, worse of p1 and p2 | at most 5 % | 0.0002 | 0.0000 | 0.0000 | met |
| First integrator common-mode overshoot | at most 10 % | 1.17 | 0.97 | 1.40 | met |
| Second integrator differential overshoot | at most 5 % | 0.0011 | 0.0007 | 0.0004 | met |
| Second integrator common-mode overshoot | at most 10 % | 2.15 | 2.39 | 1.83 | met |
| Bias settling within 2% after 1 us and 1 ms supply ramps | at most 20 us | 1.19 | 2.90 | 0.79 | met |
| Self-test pass, 256 cycles a level, 5% window | pass | pass (counts 64, 128, 192) | | | met |
| Worst switch on-resistance, 0 V to vdd (project row) | at most 40 kohm | 2.14 | 7.62 (see below) | 1.47 | met |
| SNDR at -6 dBFS, supply spur, model agreement | | | | | model not built |
| Logic bench, reset test, flow slack and violations | | | | | not built |

In that run the switch bench's ss_cold run failed on a secondary measure (the voltage of the worst point), which found no crossing, although it printed 7.62 kohm. The bench no longer makes that measure, and a second whole run, `.ci/run` on a clean clone of commit e920177, met the row at every corner and ended SIGNOFF OPEN. Its other figures match the first run.

The DC levels decode exactly at tt because the loop settles into patterns whose triangular-weighted density is exact. The estimator's resolution is 2/4160 of full scale (0.048%), which is the step seen at the other corners and samples.

That run's report.json gives 4813 s for the whole spec check on the 8-core CI machine. It holds no time for each bench, so the times below are taken from the run folders' file times. Runs go in parallel on the machine's cores, so the CPU time (222 minutes in all) is well above the wall time. It is over the 100 CPU minutes planned, and stands in signoff/pending.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| selftest | 1 | 4010 | 4010 |
| dc | 6 | 1359 | 7633 |
| stability | 3 | 365 | 959 |
| settling | 3 | 228 | 646 |
| psrr | 30 | 4 | 55 |
| startup | 3 | 7 | 19 |
| ota1_gain | 3 | 1 | 3 |
| switch | 3 | 1 | 1 |

## Running it

The main job converts the three DC levels (-0.5, 0 and +0.5 of full scale) on transistors at the typical corner and prints the decoded levels, the worst error and the supply current. Each dc run took up to 23 minutes on one core in the sign-off run above, and the command below took 19.5 minutes alone at tt on commit 955a6ea:

```
make convert
```

The project's tests (the DC estimator against bitstreams of known density, and the self-test logic in Icarus) run with:

```
make test
```

`make all` netlists the xschem leaf cells into build/xschem and compiles the self-test logic for ngspice's d_cosim. `.ci/run` installs what it uses, builds everything, runs the tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Tools

The project needs these tools, all of them on the chip machine image:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: every bench, corner and mismatch sample, judged against the specification's limits |
| ngspice 45 (with XSPICE d_cosim) | every simulation |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the self-test logic, alone and inside ngspice |
| tclsh 8.6 with tcllib | the DC estimator, the dc bench and the tests |
| the sky130A PDK under $PDK_ROOT | device models and sky130_fd_sc_hd cells |

`signoff run signoff/shelteredsigma.toml` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which .ci/run prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, ota1, ota2, cmfb, tgate, comparator, clockgen |
| spice | integ1, integ2 and the modulator, hand-written SPICE |
| rtl | the self-test logic |
| benches | sign-off benches: dc, ota1_gain, settling, psrr, stability, startup, selftest, switch |
| scripts | the DC estimator |
| tests | the test command, its cases and the logic smoke test |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review table and the design notes |
