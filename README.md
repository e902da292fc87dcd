# shelteredsigma

shelteredsigma is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator for a microcontroller's general-purpose ADC, on SKY130 at 1.8 V. Two delaying switched-capacitor integrators in the Boser-Wooley loop give Y = z^-2 X + (1 - z^-1)^2 E at a 2.048 MHz clock, an oversampling ratio of 128 over an 8 kHz band. Full scale is ±0.9 V differential about a 0.9 V common mode, set by a 0.9 V reference from the bench. A production test mode lets a tester raise one pin and read pass or fail on three internal levels, with only the clock and the reference applied.

```
 inp,inn ──► integ1 ──► integ2 ──► comparator ──► y, yb ──► buffer ──► dout
              ▲  ▲        ▲            │  decides early in p1
              │  └────────┴─── y, yb ──┘  reference feedback in p2
 tm,apos,aneg ┘  test levels on half A of Cs1
 clk ──► clockgen ──► p1, p1e, p2, p2e and complements, to every block
 bias (beta multiplier on res_high_po, own start-up) ──► ib1, ib2
 selftest (SystemVerilog) ◄── dout, por_n ; ──► tm, apos, aneg, test_done, test_pass, test_sdo
```

## Results

Both configurations simulate the first integrator from its drawn layout, extracted with capacitance only, and every other block from its schematic. The layout has zero DRC errors in KLayout and Magic and an LVS match. Its area is 111,360 um2, and the planted swapped-unit fault is caught by LVS. For simulation, the extracted netlist has each set of parallel fingers merged into one device (494 transistors into 181, all of Magic's 6.9 pF of wiring kept). Unless a row names another run, the figures come from `.ci/run` on a clean clone of commit fe2915f (2026-12-24), which ended SIGNOFF OPEN on signoff/integ1.toml and SIGNOFF OPEN on signoff/shelteredsigma.toml, with all 39 specification and project rows of the models configuration met. Mismatch rows use fixed seeds. The real-number model takes its parameters from its own block runs on the extracted first integrator at each corner. The datasheet (doc/datasheet.md) gives the same figures as a user guide. signoff/pending lists every open item.

The first integrator has since been redrawn with mirrored, shielded tracks, its PMOS cascodes lengthened, and the logic given a power-on reset, so the table below describes the design of commit fe2915f. The clean-clone `.ci/run` on commit a4d48ba (2026-12-24), on the current design, met all 41 specification and project rows of the models configuration and ended SIGNOFF FAIL, because the planted one-side well fault stopped the model bench in one of its 15 runs instead of failing the supply-spur row (listed in signoff/pending). Its main figures, worst over the corners and samples named:

| Row | Limit | Worst | Where |
|---|---|---|---|
| DC level error, -0.5, 0, +0.5 FS, every corner (% FS) | at most 1.5 | 0.048 | tt |
| DC level error, 3 mismatch samples at tt (% FS) | at most 1.5 | 0.481 | tt sample 1 |
| Supply current while converting (mA) | at most 0.55 | 0.394 | tt |
| First OTA DC gain (dB) | at least 60 | 67.78 | ff_hot |
| First OTA gain at 0.71 V and at 0.81 V output (dB) | at least 60 | 64.83, 62.40 | ff_hot |
| First integrator settling to 0.1% (ns) | at most 180 | 121.5 | ff_hot |
| First OTA PSRR, worst of 10 samples (dB) | at least 45 (stretch 55, met) | 58.50 | ss_cold sample 8 |
| psrr bench's vref gain against a1 (dB) | at most 0.1 | 0.092 | ff_hot sample 6 |
| Self-test level error through half A (% FS) | at most 0.5 | 0.045 | ff_hot |
| SNDR at -6 dBFS in 8 kHz, 5 kHz and 1 kHz tones (dB) | at least 78 (stretch 84, missed) | 79.45 | tt |
| In-band spur from a 20 mV, 5 kHz tone on vdd (dBFS) | at most -70 | -93.67 | ss_cold sample 5 |
| Model against transistors, decoded level (% FS) | at most 0.5 | 0.096 | tt |
| Stability overshoot, worst of the four steps (%) | at most 5 and 10 | 0.72 (int2 common mode) | tt |
| Self-test pass, 256 cycles a level, 5% window | pass | pass | tt |

The bench times of that run were not taken, so the time table further down is still that of commit fe2915f.

| Row | Limit | Source | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| DC level error at -0.5, 0, +0.5 FS (% FS) | at most 1.5 | extracted integ1 | 0.192 | 0.144 | 0.192 | CI |
| DC level error, 3 mismatch samples at tt (% FS) | at most 1.5 | extracted integ1 | 0.433 (worst) | | | CI |
| Supply current while converting (mA) | at most 0.55 at tt | extracted integ1 | 0.395 | 0.274 | 0.550 (not judged) | CI |
| Peak differential swing of the first and second integrator (V) | | extracted integ1 | 0.688, 0.467 | 0.667, 0.413 | 0.620, 0.380 | CI; 0.690 and 0.484 V in the tt samples |
| First integrator settling to 0.1% (ns) | at most 180 | extracted integ1 | 111.2 | 118.7 | 114.4 | CI, models configuration |
| First integrator p1 recovery (ns) and its error at the end of p1 (mV) | | extracted integ1 | 25.7, -0.82 | 41.7, -0.64 | 19.0, -0.90 | CI |
| Bias settling after 1 us and 1 ms ramps (us) | at most 20 | schematic bias, extracted integ1 as load | 1.17 | 2.87 | 0.75 | CI |
| First OTA DC gain (dB) | at least 60 | extracted integ1 | 68.53 | 69.06 | 67.36 | CI |
| First OTA gain at 0.71 V and at 0.81 V output (dB) | at least 60 | extracted integ1 | 67.06, 66.19 | 67.60, 66.49 | 64.50, 62.13 | CI |
| Second OTA gain at 0.49 V and at 0.59 V output (dB) | at least 60 | schematic integ2, extracted integ1 | 69.41, 68.87 | 70.06, 69.65 | 67.24, 65.76 | CI |
| First OTA PSRR, worst of 10 samples (dB) | at least 45 (stretch 55, missed) | extracted integ1 | 46.94 | 46.68 | 46.10 | CI |
| PSRR referred to the input, worst sample (dB) | | extracted integ1 | 43.72 | 43.69 | 42.62 | CI |
| Held output offset, 30 samples (mV) | within 10 | extracted integ1 | -2.75 to 1.42 over all corners | | | CI |
| Stability: overshoot of int1 dm, int1 cm, int2 dm, int2 cm steps, worse of p1 and p2 (%) | at most 5 each | extracted integ1 | 0.0016, 0.18, 0.0011, 0.70 | 0.0016, 0.44, 0.0004, 0.78 | 0.0017, 0.04, 0.0023, 0.71 | CI |
| Clock non-overlap (ns) | at least 3 | schematic | 5.71 | 8.68 | 4.26 | CI |
| Early phase lead (ns) | at least 2 | schematic | 5.43 | 8.64 | 4.15 | CI |
| Worst switch on-resistance (kohm) | at most 40 | schematic | 2.14 | 7.62 | 1.47 | CI |
| Comparator decision on 1 mV (ns) | at most 20 | schematic | 3.36 | 4.11 | 2.95 | CI |
| Comparator kickback (mV) | at most 10 | schematic | 2.77 | 1.54 | 3.27 | CI |
| Comparator offset, 8 samples at tt (mV) | at most 20 | schematic | -9.35 to 13.15 | | | CI |
| Self-test pass, 256 cycles a level, 5% window | pass | extracted integ1 | pass (counts 67, 128, 192) | | | CI |
| Self-test with inp and inn at vss, and at vdd | pass | extracted integ1 | pass, pass (counts 67, 127, 192 and 66, 128, 193) | | | `make selftest-inputs` halves on commit b742416 |
| SNDR at -6 dBFS in 8 kHz, worst of bins 157, 159, 161 of 2^16 and two starting states (dB) | at least 78 (stretch 84, missed) | model | 80.53 | 80.55 | 80.07 | CI |
| In-band spur from a 20 mV-peak, 5 kHz tone on vdd, worst of 5 samples (dBFS) | at most -70 | model | -76.93 | -78.39 | -75.80 | CI |
| Model against transistors, decoded level at -0.5, 0, +0.5 FS (% FS) | at most 0.5 | model and extracted integ1 | 0.240 | 0.192 | 0.240 | CI |
| Model parameters: first and second OTA gain (dB), PSRR at 5 kHz referred to the input (dB), white noise a cycle (uV rms), 1/f corner (kHz), comparator offset (mV) | | extracted integ1, schematic others | 68.53, 70.21, 44.04, 183.5, 124, 0.16 | 69.06, 70.66, 45.26, 157.0, 156, 0.03 | 67.36, 68.98, 42.74, 209.4, 113, 0.37 | CI |
| Model's held output offset, 15 samples (mV) | within 10 | extracted integ1 | -2.73 to 1.42 over all corners | | | CI |
| In-band noise change, scaffold at 30 and at 300 Gohm (%) | at most 1 | extracted integ1 | 0.004 | 0.003 | 0.021 | CI |
| res_high_po noise over sqrt(4kTR) | 0.9 to 1.1 | schematic | 1.000 | 1.000 | 1.000 | CI |
| Self-test logic bench around the model, failed checks; unknown outputs after reset | 0; 0 | RTL and model | 0; 0 | | | CI |
| Self-test logic after the OpenROAD flow: worst setup and hold slack at the slow and fast Liberty corners with a 5% derate (ns), routing and antenna violations | at least 0, at least 0, 0 | routed layout | 194.94, 0.256, 0 | | | CI |
| Planted faults caught: startup_cut (bias_startup), window_sign (logic_bench), swapped_unit (LVS of integ1); input_pair_well (model rows) not caught | all | | 3 of 4 | | | CI, and the faults alone on commit 5e3f89b |

The specification also asks for the first OTA's gain on the schematic. `signoff sim signoff/shelteredsigma.toml ota1_gain --corner tt,ss_cold,ff_hot --samples 0 --schematic` on commit bc3e6a1 gave 68.04, 68.43 and 67.10 dB at zero output, 66.43, 66.83 and 63.91 dB at 0.71 V, and 65.45, 65.63 and 61.15 dB at 0.81 V (tt, ss_cold, ff_hot). The crossing figures are in doc/crossings.md.

![The drawn first integrator: the ota1 rows and the CMFB at the top, the transmission gates below them, and the common-centroid capacitor array with its dummy ring](doc/integ1_layout.png)

## Simulation time

These are the wall times of one-thread runs in the clean-clone `.ci/run` on commit fe2915f, on an 8-core machine, taken by `tclsh scripts/bench_times.tcl` from its run folders. That run took 54 minutes of wall time and 210 CPU minutes in all, the tests and both sign-offs with their planted faults included. That is over the budget of 150 CPU minutes for the benches and 200 for the whole of CI, which stands in signoff/pending.

| Configuration | Bench | Netlist | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|---|
| shelteredsigma | dc, with the model at each corner | extracted integ1 | 6 | 940 | 5258 |
| shelteredsigma | selftest | extracted integ1 | 1 | 1747 | 1747 |
| shelteredsigma | stability | extracted integ1 | 3 | 625 | 1695 |
| integ1 | settling | extracted integ1 | 3 | 241 | 676 |
| shelteredsigma | settling | extracted integ1 | 3 | 209 | 610 |
| shelteredsigma | model, 3 corners and 15 samples | extracted integ1 | 18 | 104 | 490 |
| shelteredsigma | comparator | schematic | 11 | 38 | 364 |
| shelteredsigma | startup | extracted integ1 as load | 3 | 127 | 364 |
| shelteredsigma | clockgen | schematic | 3 | 62 | 179 |
| shelteredsigma | psrr | extracted integ1 | 30 | 15 | 150 |
| shelteredsigma | flow | routed logic | 1 | 127 | 127 |
| shelteredsigma | ota1_gain | extracted integ1 | 3 | 11 | 22 |
| shelteredsigma | ota2_gain | extracted integ1 | 3 | 11 | 19 |
| shelteredsigma | logic | RTL and model | 1 | 4 | 4 |
| shelteredsigma | switch | schematic, one gate | 3 | 1 | 1 |

The benches took 11,706 s (195 minutes) in all. The planted faults reran their rows in 293 s of wall time there (startup at three corners, the logic bench, and the model's SNDR at three corners after the patched block is drawn and extracted again). The input-pair well fault now reruns the supply-spur row instead, whose 15 samples run only the held small-signal block run, and took 110 s of wall time in `signoff run signoff/shelteredsigma.toml --only faults` on commit 5e3f89b.

## Running it

The main job converts the three DC levels (-0.5, 0 and +0.5 of full scale) on transistors at the typical corner and prints the decoded levels, the worst error, the peak swing of each integrator and the supply current. It then runs the real-number model at the same corner, from its own block runs, and prints the model's levels beside the transistors'. It simulates the extracted first integrator and the other blocks' schematics, and took 861 s of analysis on one core at tt (`signoff sim signoff/shelteredsigma.toml dc --corner tt` on commit b811f06), where it decoded the levels within 0.19% FS and the model agreed within 0.24% FS:

```
make convert
```

The project's tests (the DC estimator against bitstreams of known density, the spectral measurement against numpy-made spectra, the finger merge, and the self-test logic in Icarus, alone and around the model) run with:

```
make test
```

`make spectrum` runs the model bench at tt, with its parameters from that corner's block runs, and prints the worst SNDR of six -6 dBFS records and the largest in-band spur with a 20 mV, 5 kHz tone on vdd, in about two minutes. `make plots` draws the datasheet's plots from a model run at tt, the model's DC sweep and the last `make convert`, with matplotlib in a virtual environment under build/.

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
| tclsh 8.6 with tcllib | the DC estimator, the spectral measurement, the model and dc benches, the crossing table and the tests |
| OpenROAD-flow-scripts with OpenROAD and Yosys (read_slang), under $FLOW_HOME | the self-test logic from RTL to a routed layout at the slow and fast corners |
| the sky130A PDK under $PDK_ROOT | device models, sky130_fd_sc_hd cells and their Liberty |
| python3 with numpy, and matplotlib from PyPI | the test cases' generators, and the datasheet plots (`make plots` installs matplotlib in build/) |

`signoff run signoff/shelteredsigma.toml` and `signoff run signoff/integ1.toml` each end in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which .ci/run prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, ota1, ota2, cmfb, tgate, comparator, clockgen |
| spice | integ1, integ2 and the modulator, hand-written SPICE |
| layout | the first integrator's Magic script and its picture script |
| rtl | the self-test logic |
| model | the real-number SystemVerilog model of the modulator |
| flow | the self-test logic's OpenROAD configuration, constraints and flow script |
| benches | sign-off benches: dc, model, logic, ota1_gain, ota2_gain, settling, psrr, stability, startup, selftest, test_levels, switch, clockgen, comparator, and the model's record bench |
| scripts | the DC estimator, the spectral measurement, the model's block runs and record runs, the DC sweep, the merge of parallel fingers in the extracted netlist, the reference comparison and the bench time table |
| tests | the test command, its cases and their generators, the logic testbenches and the planted faults |
| crossings | the configuration of the crossings of the specification's ranges and its table script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet and its plots with their script, the design review tables, the design notes, the crossing table and the layout picture |
