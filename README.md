# shelteredsigma

shelteredsigma is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator for a microcontroller's general-purpose ADC, on SKY130 at 1.8 V, with its first amplifier chopped and a sinc3 decimator behind it. Two delaying switched-capacitor integrators in the Boser-Wooley loop give Y = z^-2 X + (1 - z^-1)^2 E at a 2.048 MHz clock, an oversampling ratio of 128 over an 8 kHz band. The decimator gives 20-bit samples at 64 kS/s for the 8 kHz band, or at 32 kS/s for a 4 kHz band (band_4k high). Full scale is ±0.9 V differential about a 0.9 V common mode, set by a 0.9 V reference from the bench. A production test mode lets a tester raise one pin and read pass or fail on three internal levels, with only the clock and the reference applied.

```
 inp,inn ──► integ1 (ota1 chopped) ──► integ2 ──► comparator ──► y, yb ──► buffer ──► dout ──► sinc3 ──► sample[19:0], sample_valid
              ▲  ▲  ▲                    ▲            │  decides early in p1                           ▲ band_4k
              │  │  └─ ch1, ch1b, ch2, ch2b ◄── chopclock (divide-by-two as p1 falls) ◄── chop_en, por_n
              │  └───────────────────────┴─── y, yb ──┘  reference feedback in p2
 tm,apos,aneg ┘  test levels on half A of Cs1
 clk ──► clockgen ──► p1, p1e, p2, p2e and complements, to every block
 bias (beta multiplier on res_high_po, own start-up) ──► ib1, ib2
 digital (SystemVerilog: selftest and sinc3) ◄── dout, por_n, test_en, band_4k ; ──► tm, apos, aneg, test_done, test_pass, test_sdo, sample, sample_valid
```

## Results

Both configurations simulate the first integrator from its drawn layout, extracted with capacitance only, and every other block from its schematic. The layout passes signoff's DRC check in KLayout and Magic with no violation (its density and antenna rules were not run on this block) and matches the schematic in LVS, and its area is 137,530 um2. For simulation, the extracted netlist has each set of parallel fingers merged into one device. Unless a row names another run, the figures come from `.ci/run` on a clean clone of commit 76da487 (2026-12-24), with an empty HOME. It ended SIGNOFF PASS on signoff/shelteredsigma.toml, with all 41 specification and project rows of the models configuration met and the three planted faults of that configuration caught, and SIGNOFF OPEN on signoff/integ1.toml, where the only open item is int1_settling_drawn (its deck's clock generator, bias and second integrator are not drawn) and the planted swapped-unit fault is caught by LVS. The later clean-clone runs on commits d5c5514 and 82515b3 printed the same figure in every row and ended the same way. Mismatch rows use fixed seeds. The real-number model takes its parameters from its own block runs on the extracted first integrator at each corner. The datasheet (doc/datasheet.md) gives the same figures as a user guide. signoff/pending lists every open item.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| DC level error at -0.5, 0, +0.5 FS (% FS) | at most 1.5 | extracted integ1 | 0.048 | 0.048 | 0.048 |
| DC level error, 3 mismatch samples at tt (% FS) | at most 1.5 | extracted integ1 | 0.481 (worst, sample 1) | | |
| Supply current while converting (mA) | at most 0.55 at tt | extracted integ1 | 0.394 | 0.273 | 0.548 (not judged) |
| Peak differential swing of the first and second integrator while converting (V) | | extracted integ1 | 0.614, 0.398 | 0.683, 0.474 | 0.602, 0.387 |
| First integrator settling to 0.1% (ns) | at most 180 | extracted integ1 | 119.07 | 108.26 | 121.50 |
| Bias settling after 1 us and 1 ms ramps (us) | at most 20 | schematic bias, extracted integ1 as load | 1.14 | 2.86 | 0.76 |
| First OTA DC gain (dB) | at least 60 | extracted integ1 | 69.24 | 69.99 | 67.78 |
| First OTA gain at 0.71 V and at 0.81 V output (dB) | at least 60 | extracted integ1 | 67.71, 66.79 | 68.78, 67.98 | 64.83, 62.40 |
| Second OTA gain at 0.49 V and at 0.59 V output (dB) | at least 60 | schematic integ2, extracted integ1 | 69.41, 68.87 | 70.06, 69.65 | 67.24, 65.76 |
| First OTA PSRR, worst of 10 samples (dB) | at least 45 (stretch 55, met) | extracted integ1 | 61.10 | 58.50 | 61.65 |
| psrr bench's vref gain against a1 = 1/4, worst of 10 samples (dB) | at most 0.1 | extracted integ1 | 0.071 | 0.057 | 0.092 |
| Held output offset in the psrr bench, 30 samples (mV) | within 10 | extracted integ1 | -1.92 to 2.82 over all corners | | |
| Self-test level error through half A against the same level at the input (% FS) | at most 0.5 | extracted integ1 | 0.037 | 0.025 | 0.045 |
| Stability: overshoot of int1 dm, int1 cm, int2 dm, int2 cm steps, worse of p1 and p2 (%) | at most 5, 10, 5, 10 | extracted integ1 | 0.0005, 0, 0.0009, 0.72 | 0.0015, 0.098, 0, 0.71 | 0, 0.0022, 0.0015, 0.69 |
| Clock non-overlap (ns) | at least 3 | schematic | 5.71 | 8.68 | 4.26 |
| Early phase lead (ns) | at least 2 | schematic | 5.43 | 8.64 | 4.15 |
| Narrowest phase (ns) | at least 230 | schematic | 238.1 | 234.9 | 239.6 |
| Worst switch on-resistance (kohm) | at most 40 | schematic | 2.14 | 7.62 | 1.47 |
| Comparator decision on 1 mV (ns) | at most 20 | schematic | 3.36 | 4.11 | 2.95 |
| Comparator kickback (mV) | at most 10 | schematic | 2.77 | 1.54 | 3.27 |
| Comparator offset, 8 samples at tt (mV) | at most 20 | schematic | 13.15 at worst (sample 4) | | |
| Self-test pass, 256 cycles a level, 5% window | pass | extracted integ1 | pass | | |
| Self-test, product build: 1024 cycles a level, 3% window | pass | extracted integ1 | pass (counts 256, 512, 768) | | |
| SNDR at -6 dBFS in 8 kHz, worst of 3 bins near 5 kHz and 3 near 1 kHz, 2 starting states each (dB) | at least 78 (stretch 84, missed and out of reach, see signoff/pending) | model | 79.45 | 80.38 | 79.61 |
| In-band spur from a 20 mV-peak, 5 kHz tone on vdd, worst of 5 samples (dBFS) | at most -70 | model | -94.65 | -93.67 | -95.30 |
| Model against transistors, decoded level at -0.5, 0, +0.5 FS (% FS) | at most 0.5 | model and extracted integ1 | 0.096 | 0.048 | 0.048 |
| Model's held output offset, 15 samples (mV) | within 10 | extracted integ1 | -1.79 to 1.89 over all corners | | |
| In-band noise change, scaffold at 30 and at 300 Gohm (%) | at most 1 | extracted integ1 | 0.005 | 0.003 | 0.020 |
| res_high_po noise over sqrt(4kTR) | 0.9 to 1.1 | schematic | 1.000 | 1.000 | 1.000 |
| Self-test logic bench around the model, failed checks; unknown outputs after reset | 0; 0 | RTL and model | 0; 0 | | |
| Self-test logic after the OpenROAD flow: worst setup and hold slack at the slow and fast Liberty corners with a 5% derate (ns), routing and antenna violations | at least 0, at least 0, 0 | routed layout | 194.75, 0.271, 0 | | |
| Planted faults caught: startup_cut (bias_startup), window_sign (logic_bench), input_well_one_side (supply_spur, 15 of 15 runs from -34.48 to -33.17 dBFS in the faults check of the clean-clone run on commit 82515b3), swapped_unit (LVS of integ1) | all | | 4 of 4 | | |

The product self-test row is `make selftest-product` on commit a4d48ba, whose circuits, layout script, logic and selftest deck are those of commit 76da487 (doc/crossings.md). The specification also asks for the first OTA's gain on the schematic. `signoff sim signoff/shelteredsigma.toml ota1_gain --corner tt,ss_cold,ff_hot --samples 0 --schematic` on commit 3fdd80d gave 68.72, 69.42 and 67.47 dB at zero output, 67.03, 68.05 and 64.20 dB at 0.71 V, and 66.01, 67.14 and 61.38 dB at 0.81 V (tt, ss_cold, ff_hot). The crossing figures are in doc/crossings.md.

![The drawn first integrator: the ota1 rows and the CMFB at the top, the transmission gates below them, and the common-centroid capacitor array with its dummy ring](doc/integ1_layout.png)

## Simulation time

These are the times of the one-thread runs in the clean-clone `.ci/run` on commit 82515b3 (2026-12-24), the last, on an 8-core machine, taken by `tclsh scripts/bench_times.tcl build/signoff/shelteredsigma build/signoff/integ1` from its run folders. It printed the same figure in every row as the run on commit 76da487 that the results table names, and ended the same way: SIGNOFF PASS on signoff/shelteredsigma.toml and SIGNOFF OPEN on signoff/integ1.toml, with 604 tests passed. Each time is a run's wall time from its first file to its last. ngspice runs on one thread, and for most of the run no more runs than cores were active, so these stand for CPU time: they add up to 225.8 minutes, and bash's `time` gave 231.2 CPU minutes (229.9 user, 1.4 system) and 50.7 minutes of wall time for the whole of `.ci/run`, with the build, the tests, the flow and the planted faults. That is over the budget of 180 CPU minutes and 45 minutes of wall time, which stands in signoff/pending (ci_cpu_time). The same benches took 253.2 and 268.2 CPU minutes in the runs on commits 76da487 and d5c5514, and their selftest runs 1904 and 1938 s, over the 30 minutes allowed a run; this run's took 1711 s.

| Configuration | Bench | Netlist | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|---|
| shelteredsigma | dc, with the model at each corner | extracted integ1 | 6 | 1206 | 6672 |
| shelteredsigma | selftest | extracted integ1 | 1 | 1711 | 1711 |
| shelteredsigma | stability | extracted integ1 | 3 | 396 | 1131 |
| shelteredsigma | model, 3 corners and 15 samples | extracted integ1 | 18 | 169 | 940 |
| integ1 | settling | extracted integ1 | 3 | 205 | 606 |
| shelteredsigma | test_levels | extracted integ1 | 3 | 185 | 548 |
| shelteredsigma | settling | extracted integ1 | 3 | 197 | 502 |
| shelteredsigma | comparator | schematic | 11 | 47 | 411 |
| shelteredsigma | startup | extracted integ1 as load | 3 | 139 | 400 |
| shelteredsigma | clockgen | schematic | 3 | 74 | 211 |
| shelteredsigma | flow | routed logic | 1 | 185 | 185 |
| shelteredsigma | psrr | extracted integ1 | 30 | 17 | 169 |
| shelteredsigma | ota1_gain | extracted integ1 | 3 | 15 | 30 |
| shelteredsigma | ota2_gain | extracted integ1 | 3 | 18 | 27 |
| shelteredsigma | logic | RTL and model | 1 | 5 | 5 |
| shelteredsigma | switch | schematic, one gate | 3 | 1 | 1 |

The shelteredsigma spec check took 2742 s of wall time and its planted faults 278 s. The run order follows the locked rows, so the six dc runs take six of the eight slots for their first 20 minutes, the selftest run starts 17 minutes into the spec check, and it runs alone for most of its time. A dc run at tt takes 235,212 time points (451 a clock) at reltol 1e-4.

## Running it

The main job converts the three DC levels (-0.5, 0 and +0.5 of full scale) on transistors at the typical corner, with the chopper toggling, and prints the decoded levels, the worst error, the peak swing of each integrator and the supply current. It then runs the real-number model at the same corner, from its own block runs, and prints the model's levels beside the transistors'. It simulates the extracted first integrator and the other blocks' schematics, and reports each level as the transient starts and ends it:

```
make convert
```

The project's tests (the DC estimator against bitstreams of known density, the spectral measurement against numpy-made spectra, the raw file reader, the finger merge, the decimator bit-exact against its reference cases, the decimation tool, the model's parts and the self-test logic in Icarus, alone and around the model) run with:

```
make test
```

`make spectrum` runs the model bench at tt and prints each record's SNDR from its bits and after the decimator in both bands as it goes, and the largest in-band spur with a 20 mV, 5 kHz tone on vdd. `make plots` draws the datasheet's plots from a model run at tt, the model's DC sweep and the last `make convert`, with matplotlib in a virtual environment under build/.

`make all` netlists the xschem leaf cells into build/xschem, draws the first integrator into build/layout/integ1.gds, extracts it into build/layout/integ1_merged.spice (signoff's extraction, matched against the schematic, with each set of parallel fingers merged into one device by scripts/merge_parallel.tcl), and compiles the self-test logic for ngspice's d_cosim. `.ci/run` installs what it uses, builds everything, runs the tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. Runs outside CI are make targets: `make crossings` (each block's short benches at the crossings of the ranges, written to doc/crossings.md), `make reference` (the relaxed simulator settings against reltol 1e-5 at a 1 ns step), `make overload` and `make overload-control` (the inputs at the rails for 64 cycles, then -0.5 FS, at tt and ss_cold, and the same plan without the overload), `make mode-change` (the decimated output across a chop_en change, on the model), `make chopper-residual` (the chopper's residual offset and leak at each corner), `make dc-chop-mismatch` (the three mismatch samples of the dc bench with the chopper toggling and resting), `make selftest-ss-cold`, `make dc-slow-ramp`, `make selftest-inputs`, `make ideal-sndr` (the model's SNDR records with no device effects, and with the sampling kT/C alone), `make selftest-product` (the product build of the logic, 1024 cycles a level and a 3% window, on the extracted block at tt) and `make picture` (doc/integ1_layout.png, drawn by KLayout from the GDS).

## Tools

The project needs these tools, all of them on the chip machine image:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: every bench, corner and mismatch sample, judged against the specification's limits |
| ngspice 45 (with XSPICE d_cosim) | every simulation |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the self-test logic and the decimator, alone and inside ngspice, and the model |
| Magic with the sky130A technology | the first integrator's layout script, and its extraction inside signoff |
| KLayout (through its Python module) | the layout picture, and DRC inside signoff |
| tclsh 8.6 with tcllib | the DC estimator, the spectral measurement, the model and dc benches, the crossing table and the tests |
| OpenROAD-flow-scripts with OpenROAD and Yosys (read_slang), under $FLOW_HOME | the digital part (self-test logic and decimator) from RTL to a routed layout at the slow and fast corners |
| the sky130A PDK under $PDK_ROOT | device models, sky130_fd_sc_hd cells and their Liberty |
| python3 with numpy, and matplotlib from PyPI | the test cases' generators (CI runs none of them), and the datasheet plots (`make plots` installs matplotlib in build/) |

`signoff run signoff/shelteredsigma.toml` and `signoff run signoff/integ1.toml` each end in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which .ci/run prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, ota1, ota2, cmfb, tgate, comparator, clockgen |
| spice | integ1 with its chopper, integ2, the chopper's clock and the modulator, hand-written SPICE |
| layout | the first integrator's Magic script and its picture script |
| rtl | the self-test logic, the sinc3 decimator and the digital top that holds both |
| model | the real-number SystemVerilog model of the modulator |
| flow | the digital part's OpenROAD configuration, constraints and flow script |
| benches | sign-off benches: dc, model, logic, ota1_gain, ota2_gain, settling, psrr, stability, startup, selftest, test_levels, switch, clockgen, comparator, and the model's record bench |
| scripts | the DC estimator, the spectral measurement, the model's block runs and record runs, the DC sweep, the merge of parallel fingers in the extracted netlist, the reference comparison, the SNDR of the loop alone, the decimation tool, the raw file reader, the overload figures, the chop_en change and the bench time table |
| tests | the test command, its cases and their generators, the logic testbenches and the planted faults |
| crossings | the configuration of the crossings of the specification's ranges and its table script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet and its plots with their script, the design review tables, the design notes, the crossing table and the layout picture |
