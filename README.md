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

Both configurations simulate the first integrator, with its chopper, from its drawn layout, extracted with capacitance only, and every other block from its schematic. The layout passes signoff's DRC check in KLayout and Magic with no violation (its density and antenna rules were not run on this block) and matches the schematic in LVS, and its area is 149,360 um2. For simulation, the extracted netlist has each set of parallel fingers merged into one device. Every figure is taken with the chopper toggling, the product's default, unless a row says otherwise.

The figures come from `.ci/run` on a clean clone of commit 8945c61 (2026-12-25), with an empty HOME, unless a row names another run. In that run shelteredsigma signed off (SIGNOFF PASS), with every binding row met and the SNDR stretch, which gates nothing, printed as missed, and integ1 ended open (SIGNOFF OPEN) on its one row int1_settling_drawn, which counts as met only on the schematic until the rest of the core is drawn. integ1's DRC, LVS, extraction and planted swapped-unit fault passed. signoff/pending lists every open item. Mismatch rows use fixed seeds. The real-number model takes its parameters from its own block runs on the extracted first integrator at each corner. The datasheet (doc/datasheet.md) gives the same figures as a user guide.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| DC level error at -0.5, 0, +0.5 FS (% FS) | at most 1.5 | extracted integ1 | 0.144 | 0.144 | 0.192 |
| DC level error, 3 mismatch samples at tt, chopped; with chop_en low from `make dc-chop-mismatch` on commit 8d0b9a4 (% FS) | at most 1.5, chopped lower than unchopped | extracted integ1 | 0.144 chopped (every sample), 0.481 unchopped (worst) | | |
| Supply current while converting (mA) | at most 0.55 at tt | extracted integ1 | 0.396 | | |
| Decoded DC level, model against transistors, worst of the three levels (% FS) | at most 0.5 | model and extracted integ1 | 0.096 | 0.192 | 0.192 |
| First integrator settling to 0.1% (ns) | at most 180 | extracted integ1 | 119.29 | 117.60 | 121.83 |
| Drop across the output chopper at the slew current (mV) | at most 50 | extracted integ1 | 10.82 | 29.97 | 7.94 |
| Bias settling after 1 us and 1 ms ramps (us) | at most 20 | schematic bias, extracted integ1 as load | 1.16 | 2.84 | 0.75 |
| First OTA DC gain (dB) | at least 60 | extracted integ1 | 69.24 | 69.99 | 67.78 |
| First OTA gain at 0.71 V and at 0.81 V output (dB) | at least 60 | extracted integ1 | 67.71, 66.79 | 68.78, 67.98 | 64.83, 62.40 |
| Second OTA gain at 0.49 V and at 0.59 V output (dB) | at least 60 | schematic integ2, extracted integ1 | 69.41, 68.87 | 70.06, 69.65 | 67.24, 65.76 |
| First OTA PSRR, worse chopper state, worst of 10 samples (dB) | at least 45 (stretch 55, met) | extracted integ1 | 58.71 | 55.39 | 60.14 |
| psrr bench's vref gain against a1 = 1/4, worst of 10 samples (dB) | at most 0.1 | extracted integ1 | 0.071 | 0.056 | 0.091 |
| Self-test level error through half A against the same level at the input (% FS) | at most 0.5 | extracted integ1 | 0.031 | 0.019 | 0.031 |
| Stability: overshoot of int1 dm, int1 cm, int2 dm, int2 cm steps, worst of p1 and p2 in both chopper states (%) | at most 5, 10, 5, 10 | extracted integ1 | 0.0002, 0.0019, 0.0011, 0.75 | 0, 0.25, 0.0003, 0.75 | 0.0016, 0.0023, 0.0019, 0.71 |
| Clock non-overlap, early phase lead, narrowest phase (ns) | at least 3, 2, 230 | schematic | 5.71, 5.43, 238.1 | 8.68, 8.64, 234.9 | 4.26, 4.15, 239.6 |
| Chopper: break-before-make gap, p-gate lag, start after p1, lead before p2e (ns) | at least 0.1, 0.1, 0, 1 | schematic | 0.356, 0.284, 0.538, 4.61 | 0.632, 0.465, 0.898, 6.83 | 0.276, 0.236, 0.408, 3.42 |
| Worst switch on-resistance (kohm) | at most 40 | schematic | 2.14 | 7.62 | 1.47 |
| Comparator decision on 1 mV (ns), kickback (mV) | at most 20, 10 | schematic | 3.36, 2.77 | 4.11, 1.54 | 2.95, 3.27 |
| Comparator offset, 8 samples at tt (mV) | at most 20 | schematic | 13.15 at worst | | |
| Self-test pass, 256 cycles a level, 5% window (28-bit frame, 9-bit counts) | pass | extracted integ1 | pass (counts 63, 128, 192) | | |
| SNDR at -6 dBFS in 8 kHz, chopped, worst of 3 bins near 5 kHz and 3 near 1 kHz, 2 starting states each (dB) | at least 78, project row 81 (stretch 84, out of reach, see signoff/pending) | model | 81.61 | 82.29 | 81.55 |
| SNDR at -6 dBFS in 8 kHz, chop_en low, same records (dB) | at least 78 | model | 80.20 | | |
| SNDR at -6 dBFS in 4 kHz after the decimator at R = 64, worst of the 6 records near 1 kHz (dB) | at least 86 | model and decimator RTL | 87.94 | 88.25 | 87.31 |
| Decimated against own-bits SNDR, largest difference in 8 kHz and in 4 kHz (dB) | at most 0.5 | model and decimator RTL | 0.283, 0.270 | 0.443, 0.242 | 0.357, 0.273 |
| In-band spur from a 20 mV-peak, 5 kHz tone on vdd, worst of 5 samples (dBFS) | at most -70 | model | -93.94 | -97.57 | -94.70 |
| Model's held output offset, 15 samples (mV) | within 10 | extracted integ1 | -1.91 to 1.71 over all corners | | |
| In-band noise change, scaffold at 30 and at 300 Gohm (%) | at most 1 | extracted integ1 | 0.005 | 0.003 | 0.046 |
| res_high_po noise over sqrt(4kTR) | 0.9 to 1.1 | schematic | 1.000 | 1.000 | 1.000 |
| Logic bench around the model, with the decimator bit-exact on 11 cases, failed checks; unknown outputs after reset | 0; 0 | RTL and model | 0; 0 | | |
| Digital part (self-test logic and decimator) after the OpenROAD flow: worst setup and hold slack at the slow and fast Liberty corners with a 5% derate (ns), routing and antenna violations | at least 0, at least 0, 0 | routed layout | 195.07, 0.196, 0 | | |

The product build of the self-test logic (1024 cycles a level, 3% window, 34-bit frame with 11-bit counts) has not been run on the chopped design. Before the chopper, `make selftest-product` on commit a4d48ba, whose circuits, layout script, logic and selftest deck are those of commit 76da487, ran it on the extracted block at tt and it passed with counts 256, 512 and 768 (doc/crossings.md). The specification also asks for the first OTA's gain on the schematic. `signoff sim signoff/shelteredsigma.toml ota1_gain --corner tt,ss_cold,ff_hot --samples 0 --schematic` on commit 3fdd80d gave 68.72, 69.42 and 67.47 dB at zero output, 67.03, 68.05 and 64.20 dB at 0.71 V, and 66.01, 67.14 and 61.38 dB at 0.81 V (tt, ss_cold, ff_hot). The crossing figures are in doc/crossings.md.

![The drawn first integrator: the ota1 rows and the CMFB at the top, the transmission gates below them, and the common-centroid capacitor array with its dummy ring](doc/integ1_layout.png)

## Simulation time

The table gives the one-thread runs of the clean-clone `.ci/run` on commit 8945c61, taken by `tclsh scripts/bench_times.tcl build/signoff/shelteredsigma build/signoff/integ1` from its run folders, each from its first file to its last. bash's `time` gave 417.6 CPU minutes (415.7 user, 1.9 system) and 64.6 minutes of wall time for the whole of it on 8 cores, against a budget of 200 CPU minutes, and the selftest run took 3469 s, over the 30 minutes allowed a run. Both stand open in signoff/pending (ci_cpu_time).

| Configuration | Bench | Netlist | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|---|
| shelteredsigma | dc, with the model at each corner | extracted integ1 | 6 | 2298 | 12266 |
| shelteredsigma | selftest | extracted integ1 | 1 | 3469 | 3469 |
| shelteredsigma | stability | extracted integ1 | 3 | 832 | 2426 |
| shelteredsigma | test_levels | extracted integ1 | 3 | 491 | 1434 |
| shelteredsigma | model, 3 corners and 15 samples | extracted integ1 | 18 | 332 | 1266 |
| integ1 | settling | extracted integ1 | 3 | 416 | 1161 |
| shelteredsigma | settling | extracted integ1 | 3 | 400 | 938 |
| shelteredsigma | startup | extracted integ1 as load | 3 | 175 | 501 |
| shelteredsigma | comparator | schematic | 11 | 53 | 432 |
| shelteredsigma | flow | routed logic | 1 | 403 | 403 |
| shelteredsigma | clockgen | schematic | 3 | 145 | 391 |
| shelteredsigma | psrr | extracted integ1 | 30 | 18 | 258 |
| shelteredsigma | ota1_gain | extracted integ1 | 3 | 22 | 39 |
| shelteredsigma | ota2_gain | extracted integ1 | 3 | 12 | 23 |
| shelteredsigma | logic | RTL and model | 1 | 7 | 7 |
| shelteredsigma | switch | schematic, one gate | 3 | 1 | 1 |

The shelteredsigma spec check took 3477 s of wall time and its planted faults 370 s, and integ1's spec check 426 s. The selftest row is listed first among the locked rows, so its run starts first and sets the run's length. A dc run at tt took 2090.2 CPU s of analysis for its 521 cycles and 274,577 time points (527 a clock); the dc runs at ss_cold and ff_hot took 2027.2 and 1777.8 s.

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
