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

The first integrator is drawn and extracted (capacitance only). Its layout has zero DRC errors in KLayout and Magic and an LVS match, with an area of 110,483 um2 and 6.8 pF of extracted wiring capacitance, and the planted swapped-unit fault is caught by LVS. These and the extracted settling figures come from `.ci/run` on a clean clone of commit 7e319c3 (2026-12-23), whose run of signoff/integ1.toml ended SIGNOFF OPEN. That configuration counts its settling row as met only on the schematic, because the clock generator, bias and second integrator in the same deck are not drawn.

The models configuration, signoff/shelteredsigma.toml, now simulates every block from its schematic. On the extracted first integrator each dc run took 35 to 40 CPU minutes, so the selftest deck would not fit its limit. The extracted dc figures below come from that same CI run on commit 7e319c3, which was stopped once the selftest deck had started. No whole run of the models configuration on the schematic has been made yet, so the schematic figures below come from the single-bench runs named in the last column. Mismatch rows use fixed seeds. Rows of the model, the logic bench and the flow are not built yet and are listed in signoff/pending with every other open item.

| Row | Limit | Source | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| DC level error at -0.5, 0, +0.5 FS (% FS) | at most 1.5 | extracted integ1 | 0.529 | 0.385 | 0.481 | CI on 7e319c3 |
| DC level error, 3 mismatch samples at tt (% FS) | at most 1.5 | extracted integ1 | 0.721 (worst) | | | CI on 7e319c3 |
| Supply current while converting (mA) | at most 0.55 | extracted integ1 | 0.395 | | | CI on 7e319c3 |
| Peak differential swing, first and second integrator (V) | | extracted integ1 | 0.677, 0.440 | 0.707, 0.477 | 0.675, 0.464 | CI on 7e319c3 |
| First integrator settling to 0.1% of a 0.45 V step (ns) | at most 180 | extracted integ1 | 111.1 | 116.9 | 114.3 | CI on 7e319c3 |
| First integrator p1 recovery (ns) | | extracted integ1 | 24.1 | 41.3 | 16.2 | CI on 7e319c3 |
| Bias settling after 1 us and 1 ms ramps (us) | at most 20 | schematic bias, extracted integ1 as load | 1.16 | 2.96 | 0.75 | CI on 7e319c3 |
| Clock non-overlap (ns) | at least 3 | schematic | 5.71 | 8.68 | 4.26 | CI on 7e319c3 |
| Worst switch on-resistance (kohm) | at most 40 | schematic | 2.14 | 7.62 | 1.47 | CI on 7e319c3 |
| First OTA DC gain (dB) | at least 60 | schematic | 69.25 | 69.58 | 68.13 | `signoff sim ... ota1_gain --schematic` on 7e319c3 |
| First OTA gain at 0.62 V and at 0.72 V output (dB) | at least 60 | schematic | 67.70, 66.67 | 68.37, 67.56 | 64.28, 60.48 | same run |
| First OTA PSRR, worst of 10 samples (dB) | at least 45 (stretch 55) | schematic | met (63.4 to 83.7 over all corners) | 63.36 (worst) | met | `signoff sim ... comparator psrr` on 7e319c3 |
| Scaffold offset and summing level, 10 samples | within 10 mV, 0.45 V within 20 mV | schematic | -3.55 to 1.68 mV, 0.4498 to 0.4500 V over all corners | | | same run |
| Comparator decision on 1 mV (ns) | at most 20 | schematic | 2.87 to 4.11 over the corners | | | same run |
| Comparator kickback (mV) | at most 10 | schematic | 1.54 to 3.29 over the corners | | | same run |
| Comparator offset, 8 samples (mV) | at most 20 | schematic | no figure, listed in signoff/pending | | | same run |
| Self-test pass, 256 cycles a level, 5% window | pass | schematic | pass (counts 64, 128, 192) | pass at ss_cold too | | `signoff sim ... selftest --schematic` on d083795 |
| SNDR at -6 dBFS, supply spur, model agreement | | | | | | model not built |
| Logic bench, reset test, flow slack and violations | | | | | | not built |

The stability rows, the second OTA's gain rows and the first OTA's gain on the extracted block have no figure from a recorded run of this commit. Their schematic figures from the runs made while the amplifiers were repaired are in the design notes, and every crossing figure is in doc/crossings.md.

![The drawn first integrator: the ota1 rows and the CMFB at the top, the transmission gates below them, and the common-centroid capacitor array with its dummy ring](doc/integ1_layout.png)

## Simulation time

These times are the wall times of one-thread runs, taken by `tclsh scripts/bench_times.tcl` from the run folders of the CI run on commit 7e319c3 and of the single runs named above, on an 8-core machine shared with other runs. The final CI run of this commit has not been made yet, so its times are not recorded here, and the sign-off is not yet within its 150 CPU minutes (listed in signoff/pending).

| Bench | Netlist | Runs | Longest run (s) | All runs (s) | Run |
|---|---|---|---|---|---|
| dc | extracted integ1 | 6 | 2411 | 13714 | CI on 7e319c3 |
| startup | extracted integ1 as load | 3 | 577 | 1568 | CI on 7e319c3 |
| settling | extracted integ1 | 3 | 520 | 1490 | CI on 7e319c3, models configuration |
| settling | extracted integ1 | 3 | 365 | 1050 | CI on 7e319c3, analog configuration |
| comparator | schematic | 11 | 72 | 654 | CI on 7e319c3 |
| psrr | extracted integ1 | 30 | 33 | 317 | CI on 7e319c3 |
| clockgen | schematic | 3 | 124 | 313 | CI on 7e319c3 |
| ota1_gain, ota2_gain, switch | extracted integ1 (switch: one gate) | 9 | 18 | 75 | CI on 7e319c3 |
| stability | schematic | 3 | 887 | 2464 | single runs while the amplifiers were repaired |
| selftest | schematic | 1 | 1764 | 1764 | `signoff sim ... selftest --corner tt --schematic` on d083795 |

The stability and selftest runs of the CI run were stopped before they ended, so their times come from the single runs named. On the schematic, a dc run at ss_cold with a 1 ms ramp (2569 cycles) took 2187 s, so a three-level run (521 cycles) takes about 7 to 10 minutes there.

## Running it

The main job converts the three DC levels (-0.5, 0 and +0.5 of full scale) on transistors at the typical corner and prints the decoded levels, the worst error, the peak swing of each integrator and the supply current. It simulates the extracted first integrator and the other blocks' schematics, and took 1043 s on one core at tt (commit b742416, beside other runs), where it decoded the levels within 0.19% FS. Its model_agreement row has no figure until the model is built, so the target judges the run by its dc_error_typ and idd rows:

```
make convert
```

The project's tests (the DC estimator against bitstreams of known density, and the self-test logic in Icarus) run with:

```
make test
```

`make all` netlists the xschem leaf cells into build/xschem, draws the first integrator into build/layout/integ1.gds, extracts it into build/layout/integ1_merged.spice (signoff's extraction, matched against the schematic, with each set of parallel fingers merged into one device by scripts/merge_parallel.tcl), and compiles the self-test logic for ngspice's d_cosim. `.ci/run` installs what it uses, builds everything, runs the tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. Runs outside CI are make targets: `make crossings` (each block's short benches at the crossings of the ranges, written to doc/crossings.md), `make reference` (the relaxed simulator settings against reltol 1e-5 at a 1 ns step), `make selftest-ss-cold`, `make dc-slow-ramp`, `make selftest-inputs` and `make picture` (doc/integ1_layout.png, drawn by KLayout from the GDS).

## Tools

The project needs these tools, all of them on the chip machine image:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: every bench, corner and mismatch sample, judged against the specification's limits |
| ngspice 45 (with XSPICE d_cosim) | every simulation |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the self-test logic, alone and inside ngspice |
| Magic with the sky130A technology | the first integrator's layout script, and its extraction inside signoff |
| KLayout (through its Python module) | the layout picture, and DRC inside signoff |
| tclsh 8.6 with tcllib | the DC estimator, the dc bench, the crossing table and the tests |
| the sky130A PDK under $PDK_ROOT | device models and sky130_fd_sc_hd cells |

`signoff run signoff/shelteredsigma.toml` and `signoff run signoff/integ1.toml` each end in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which .ci/run prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, ota1, ota2, cmfb, tgate, comparator, clockgen |
| spice | integ1, integ2 and the modulator, hand-written SPICE |
| layout | the first integrator's Magic script and its picture script |
| rtl | the self-test logic |
| benches | sign-off benches: dc, ota1_gain, ota2_gain, settling, psrr, stability, startup, selftest, switch, clockgen, comparator |
| scripts | the DC estimator, the merge of parallel fingers in the extracted netlist, the reference comparison and the bench time table |
| tests | the test command, its cases, the logic smoke test and the planted faults |
| crossings | the configuration of the crossings of the specification's ranges and its table script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review tables, the design notes, the crossing table and the layout picture |
