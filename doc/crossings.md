# Corner crossings

This page is written by crossings/run.tcl (`make crossings`). The records of the long runs below the table are kept in crossings/long_runs.md and copied in.

Each block's shortest bench was run at the crossings of the specification's ranges that the locked corners do not cover, by `make crossings` on commit a9d96ff with uncommitted changes (2026-12-23), on every block's schematic. The command was `signoff sim crossings/crossings.toml startup ota1_gain ota2_gain settling stability switch clockgen comparator --corner ss_cold_hv,ff_hot_lv,tt_hot_lv,ss_hot_lv,ff_cold_hv,tt_rc_high,tt_rc_low,ss_cold_rc_low,ff_hot_rc_high -j 5 --out build/crossings --schematic`. A figure marked missed is outside its limit, and each such case is listed in signoff/pending or mended.

The rows of the ota1_gain and settling benches were run again by `make crossings` with CROSSINGS_BENCHES and CROSSINGS_MERGE set, on commit ac45c07 (2026-12-24), on the netlists that signoff/shelteredsigma.toml names. The command was `signoff sim crossings/crossings.toml ota1_gain settling --corner ss_cold_hv,ff_hot_lv,tt_hot_lv,ss_hot_lv,ff_cold_hv,tt_rc_high,tt_rc_low,ss_cold_rc_low,ff_hot_rc_high -j 1 --out build/crossings_lr3_gain_settling`. Those rows come from this run and the others from the run above.

The rows of the stability bench were run again by `make crossings` with CROSSINGS_BENCHES and CROSSINGS_MERGE set, on commit 172c042 (2026-12-24), on the netlists that signoff/shelteredsigma.toml names. The command was `signoff sim crossings/crossings.toml stability --corner ss_cold_hv,ff_hot_lv,tt_hot_lv,ss_hot_lv,ff_cold_hv,tt_rc_high,tt_rc_low,ss_cold_rc_low,ff_hot_rc_high -j 2 --out build/crossings_lr3_stability`. Those rows come from this run and the others from the run above.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | typical |
| ff_hot_lv | ff | 1.62 V | 85 C | typical |
| tt_hot_lv | tt | 1.62 V | 85 C | typical |
| ss_hot_lv | ss | 1.62 V | 85 C | typical |
| ff_cold_hv | ff | 1.98 V | -40 C | typical |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |

| Row | Limit | Unit | ss_cold_hv | ff_hot_lv | tt_hot_lv | ss_hot_lv | ff_cold_hv | tt_rc_high | tt_rc_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ota1_gain | at least 60 | dB | 70.65 | 67.14 | 68.41 | 69.45 | 68.55 | 68.99 | 69.5 | 70.6 | 67.41 |
| int1_settling | at most 180 | ns | 111.4 | 110.8 | 110.4 | 109.7 | 112.1 | 108.3 | 113.7 | 113 | 108.9 |
| int1_dm_stability | at most 5 | % | 0.001605 | 0.001285 | 0.001285 | 0.001284 | 0.001606 | 0.001563 | 0.001652 | 0.004957 | 0.001564 |
| int1_cm_stability | at most 10 | % | 0.1107 | 0.1132 | 0.05984 | 0.03842 | 0.3472 | 0.1919 | 0 | 0.332 | 0.2322 |
| int2_dm_stability | at most 5 | % | 0 | 0.001132 | 0.001282 | 0.001056 | 0.0003773 | 0.0007397 | 0.001925 | 0.00154 | 0 |
| int2_cm_stability | at most 10 | % | 0.8124 | 0.7401 | 0.4812 | 0.3381 | 1.744 | 0.7559 | 0.6511 | 0.5871 | 0.8891 |
| bias_startup | at most 20 | us | 1.195 | 1.102 | 1.149 | 1.272 | 1.097 | 1.356 | 1.031 | 999 (missed) | 0.9486 |
| switch_ron | at most 40 | kohm | 2.2 | 2.165 | 2.73 | 3.675 | 1.33 | 2.143 | 2.143 | 7.618 | 1.474 |
| ota1_gain_peak | at least 60 | dB | 69.74 | 64.01 | 64.92 | 65.46 | 67.76 | 67.64 | 67.64 | 69.1 | 65.54 |
| ota1_gain_beyond | at least 60 | dB | 69.25 | 61.14 | 61.64 | 61.59 | 67.36 | 66.88 | 66.42 | 68.07 | 64.32 |
| ota1_sum_cm | at least 0.43, at most 0.47 | V | 0.45 | 0.4495 | 0.4495 | 0.4495 | 0.45 | 0.45 | 0.45 | 0.45 | 0.4495 |
| ota2_gain_peak | at least 60 | dB | 67.57 | 67.03 | 67.58 | 67.75 | 69.11 | 69.4 | 69.37 | 70.4 | 68.04 |
| ota2_gain_beyond | at least 60 | dB | 66.24 | 65.88 | 66.17 | 65.82 | 68.91 | 68.98 | 68.7 | 69.92 | 67.35 |
| ota2_sum_cm | at least 0.43, at most 0.47 | V | 0.45 | 0.4499 | 0.4499 | 0.4499 | 0.45 | 0.45 | 0.45 | 0.45 | 0.4499 |
| clock_nonoverlap | at least 3 | ns | 5.413 | 6.121 | 6.405 | 6.842 | 4.975 | 7.132 | 4.461 | 5.577 | 6.982 |
| clock_early_lead | at least 2 | ns | 5.503 | 5.41 | 5.419 | 5.536 | 5.5 | 6.887 | 4.159 | 5.343 | 7.011 |
| clock_width | at least 230 | ns | 238.3 | 237.7 | 237.4 | 236.9 | 238.8 | 236.6 | 239.3 | 238 | 236.9 |
| comparator_decision | at most 20 | ns | 3.528 | 3.306 | 3.812 | 4.501 | 2.524 | 3.343 | 3.343 | 4.109 | 2.873 |
| comparator_kickback | at most 10 | mV | 2.723 | 2.754 | 2.481 | 2.224 | 3.324 | 2.788 | 2.788 | 1.535 | 3.287 |

## Long runs

The long clocked benches were run once at the slow and cold end of the ranges, outside CI, on every block's schematic, on commit d083795. The self-test at typical was run beside them as a check of the new clock generator.

| Run | Command | Result |
|---|---|---|
| selftest at ss, -40 C, 1.62 V | `signoff sim signoff/shelteredsigma.toml selftest --corner ss_cold --samples 0 --schematic` | pass, counts 64, 128 and 192, 0.310 mA |
| selftest at tt | `signoff sim signoff/shelteredsigma.toml selftest --corner tt --samples 0 --schematic` | pass, counts 64, 128 and 192, 0.435 mA |
| dc at ss, -40 C, 1.62 V with a 1 ms supply ramp | `signoff sim build/long/long.toml dc_slow_ramp --corner ss_cold --samples 0 --schematic` (the configuration that `make dc-slow-ramp` writes) | levels -0.5, 0.00048 and 0.5, error 0.048% FS, 0.308 mA, 2185 CPU s; the peak swings of 1.295 V and 1.366 V were taken over the whole run, start-up included, before the bench took them over the conversion only |
| selftest with inputs at vss and at vdd | `make selftest-inputs` | run later on the drawn block, in the table below |

### Runs on the drawn first integrator

These runs simulate the first integrator from its extracted layout, with its parallel fingers merged (`make extracted`), and every other block from its schematic. Except where the row names another commit, they ran on commit b742416 (2026-12-23), after the cascode and layout changes recorded in the design notes. Each is a single `signoff sim` run outside CI.

| Run | Command | Result |
|---|---|---|
| selftest with inp and inn at vss through 1 kohm, at tt | `signoff sim build/long/long.toml selftest_vss --corner tt --samples 0` (the first half of `make selftest-inputs`) | pass, counts 67, 127 and 192, 0.397 mA, 2087 s of wall time beside other runs |
| selftest with inp and inn at vdd through 1 kohm, at tt | `signoff sim build/long/long.toml selftest_vdd --corner tt --samples 0` (the second half of `make selftest-inputs`) | pass, counts 66, 128 and 193, 0.397 mA, 2086 s |
| startup at ss, -40 C, 1.62 V with low passives | `signoff sim crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0` | 2.89 us, ib1 10.58 uA; on every block's schematic (`--schematic`) 3.11 us. The 999 us of the crossing table, on an earlier schematic, did not recur. In a copy of the bench that printed ib1 over time (commit 005ecc9), the fast-ramp copy's ib1 stepped by 0.1% as the slow ramp ended at 1001 us, although the two copies share no node. A step over 2% there would read as exactly 999 us, which is the likely mechanism, but it was not traced further |
| selftest at ss, -40 C, 1.62 V | `make selftest-ss-cold` (`signoff sim signoff/shelteredsigma.toml selftest --corner ss_cold --samples 0`), on commit 5e3f89b | pass, counts 67, 128 and 192, 0.276 mA, about 40 minutes of wall time beside other runs |
| dc at ss, -40 C, 1.62 V with a 1 ms supply ramp | `make dc-slow-ramp` (`signoff sim build/long/long.toml dc_slow_ramp --corner ss_cold --samples 0`), on commit 5e3f89b | levels -0.50144, -0.00144 and 0.49952, error 0.144% FS, the model within 0.192% FS of them, 0.274 mA, 2711 CPU s |
| ota1_gain and ota2_gain at the nine crossings | `signoff sim crossings/crossings.toml ota1_gain ota2_gain --corner ss_cold_hv,ff_hot_lv,tt_hot_lv,ss_hot_lv,ff_cold_hv,tt_rc_high,tt_rc_low,ss_cold_rc_low,ff_hot_rc_high --samples 0` | ota1 at zero output 66.69 dB or more. At the 0.71 V peak 62.40 dB or more. At 0.81 V it is 55.45 dB at ss_hot_lv, 55.82 dB at tt_hot_lv and 55.84 dB at ff_hot_lv (under 60 dB, mended by the PMOS cascode change in the next row), and 61.95 dB or more at the other six. ota2 at its 0.48 V peak 67.03 dB or more, and at 0.58 V 65.83 dB or more |
| ota1_gain at tt, ss_cold and ff_hot after the PMOS cascode change (vbpc diode W 54, cascodes W 1200 at L 1) | `signoff sim signoff/shelteredsigma.toml ota1_gain --corner tt,ss_cold,ff_hot --samples 0`, on commit 079cb2e | 69.24, 69.99 and 67.78 dB at zero output, 67.71, 68.78 and 64.83 dB at 0.71 V, and 66.79, 67.98 and 62.40 dB at 0.81 V. At 0.81 V the top sources keep 0.083 to 0.087 V above vdsat, the PMOS cascodes 0.137 V or more, the NMOS cascodes 0.097 V or more and the sinks 0.108 V or more. The crossings are in the table above, where ss_hot_lv keeps 0.099 V on the top source and 0.066 V on the PMOS cascode at 0.81 V |
| selftest, product build of the logic (COUNT 1024, 30-count or 3% window), at tt | `make selftest-product` (`signoff sim build/long/long.toml selftest_product --corner tt --samples 0`), on commit a4d48ba (the circuits, layout script, logic and selftest deck are the same in the commit that adds this record) | pass, counts 256, 512 and 768 of 1024 (levels -0.5, 0 and +0.5), flag shifted 1, test_done at 1.568 ms, 0.396 mA; 113 minutes of wall time (10:33 to 12:26 on 2026-12-24) beside a CI run |

## Overload beyond full scale

`make overload` drives inp to 1.8 V and inn to 0 V (twice full scale) for 64 cycles with the chopper toggling, then returns them to -0.5 FS and decodes the next 160 cycles as the dc bench does (32 settling and 128 decoded). The run is the dc bench with `DC_LEAD='2.0 64' DC_LEVELS=-0.5`, in the configuration build/long/overload.toml that the Makefile writes, so CI never runs it. The decoded level must lie within 1.5% FS of -0.5, and scripts/overload_check.tcl fails the target when it does not. The same bench then runs the real-number model through the same plan, from its own block runs at the corner, with each integrator's state limited at the saturated state that the transistor run held during the overload (the same limit on either side), and once more with no limit.

The figures below come from `make overload` (`signoff sim build/long/overload.toml dc_overload --corner tt,ss_cold -j 2 --samples 0 --out build/long/overload`) on commit 8d0b9a4 (2026-12-24), on the extracted first integrator with its chopper and every other block from its schematic, at ngspice's default truncation tolerance. Swings are differential. A held figure is read in the middle of p1, when both integrators hold their result, and a peak or common-mode range over a window includes the switching transients within each cycle.

| Figure | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model |
|---|---|---|---|---|
| Decoded level after the overload (FS) | -0.50144 | -0.50048 | -0.50144 | -0.50000 |
| Error against -0.5 (% FS) | 0.144 (met) | 0.048 | 0.144 (met) | 0 |
| Model without a limit (FS) | | -0.45769 | | -0.38702 |
| Held state in the overload, first and second integrator (V) | 1.683, 1.715 | 1.683, 1.715 (the limit) | 1.566, 1.563 | 1.566, 1.563 (the limit) |
| Peak swing in the overload, first and second integrator (V) | 1.726, 1.728 | | 1.594, 1.571 | |
| Peak swing over the 160 cycles after it (V) | 1.648, 1.726 | | 1.585, 1.571 | |
| Peak swing over the decoded cycles (V) | 0.562, 0.358 | | 0.616, 0.462 | |
| Largest held state over the decoded cycles (V) | 0.540, 0.339 | 0.467, 0.399 | 0.599, 0.448 | 0.569, 0.718 |
| Cycles after the overload until both states stay within their decoded range | 26 | 32 | 25 | 32 |
| Held output common mode in the overload, first and second integrator (V) | 0.836 to 0.892, 0.883 to 0.917 | | 0.811 to 0.871, 0.838 to 0.876 | |
| Held output common mode after it, first and second integrator (V) | 0.701 to 0.943, 0.861 to 0.915 | | 0.738 to 0.926, 0.839 to 0.883 | |
| Output common mode with transients in the overload, first and second integrator (V) | 0.678 to 0.980, 0.850 to 0.953 | | 0.748 to 1.024, 0.822 to 0.920 | |
| Output common mode with transients after it, first and second integrator (V) | 0.610 to 0.983, 0.819 to 0.948 | | 0.636 to 1.086, 0.784 to 0.915 | |
| Supply current over the run (mA) | 0.393 | | 0.267 | |
| Analysis time of the transistor run, 265 cycles (CPU s) | 902.3 | | 924.1 | |

During the overload both integrators saturate and hold, the first at 1.68 V (tt) or 1.57 V (ss_cold) and the second at 1.72 V or 1.56 V, while their held common modes stay within 90 mV of vref, so the CMFB keeps its hold while both OTAs are saturated. With the chopper toggling, the first integrator's held common mode sags by up to 0.2 V in the cycles right after the overload (0.70 V at tt, 0.74 V at ss_cold) and returns to 0.88 to 0.90 V in the decoded cycles. Both integrators return to their converting range 26 (tt) and 25 (ss_cold) cycles after the overload, inside the 32 settling cycles, and the decoded level lies one estimator weight from -0.5. The model limited at the saturated states decodes within 0.1% FS of the transistors and recovers in 32 cycles, 6 to 7 more, since it rings longer. Without a limit, its states reach 7.7 V and 156 V and its level is 4.2 (tt) and 11.3% FS (ss_cold) off, which is why the limits are there.

An earlier run of the same plan on the schematic (commit 24813dc) missed at tt by 7.93% FS, and the plan without an overload missed there by 10.38% FS. It ran at the truncation tolerance of 30 that the dc bench then used, which lets the chopper clock's flop flip inside one long time step (design notes), and the chopper's first drive, whose p gates opened with its n gates. Neither is in the run above.
