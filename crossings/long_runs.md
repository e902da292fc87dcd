## Long runs

The long clocked benches are run once at the slow and cold end of the ranges, outside CI.

| Run | Command | Result |
|---|---|---|
| selftest at ss, -40 C, 1.62 V | not run yet | |
| dc at ss, -40 C, 1.62 V with a 1 ms supply ramp | not run yet | |
