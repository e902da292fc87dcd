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
