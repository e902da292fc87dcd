## Long runs

The long clocked benches were run once at the slow and cold end of the ranges, outside CI, on every block's schematic, on commit d083795. The self-test at typical was run beside them as a check of the new clock generator.

| Run | Command | Result |
|---|---|---|
| selftest at ss, -40 C, 1.62 V | `signoff sim signoff/shelteredsigma.toml selftest --corner ss_cold --samples 0 --schematic` | pass, counts 64, 128 and 192, 0.310 mA |
| selftest at tt | `signoff sim signoff/shelteredsigma.toml selftest --corner tt --samples 0 --schematic` | pass, counts 64, 128 and 192, 0.435 mA |
| dc at ss, -40 C, 1.62 V with a 1 ms supply ramp | `signoff sim build/long/long.toml dc_slow_ramp --corner ss_cold --samples 0 --schematic` (the configuration that `make dc-slow-ramp` writes) | levels -0.5, 0.00048 and 0.5, error 0.048% FS, 0.308 mA, 2185 CPU s; the peak swings of 1.295 V and 1.366 V were taken over the whole run, start-up included, before the bench took them over the conversion only |
| selftest with inputs at vss and at vdd | `make selftest-inputs` | not run |
