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

RESULTS_TABLE

## Running it

The main job converts the three DC levels (-0.5, 0 and +0.5 of full scale) on transistors at the typical corner and prints the decoded levels, the worst error and the supply current:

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
