# Self-test

The modulator has a production self-test that needs only the supply, the reference and the clock. While you hold test_en high, the self-test logic applies three test levels to the modulator in place of its input, in the order -1/2, 0 and +1/2 of full scale. At each level it waits for the loop to settle, counts the ones of dout over 1024 clocks and checks the count against a window. It then raises test_done, holds the verdict on test_pass and shifts the verdict and the three counts out on test_sdo.

The logic has no reset. It is cleared while test_en is low, and it starts a new test every time test_en rises.

## Pins

| Pin | Direction | Function | Timing |
|---|---|---|---|
| clk | input | Clock of the modulator and the logic | 2.048 MHz, a period of 488.28125 ns |
| test_en | input | High runs the self-test, low clears the logic | May change at any point of the clock cycle. Two flip-flops synchronise its rising edge |
| test_done | output | High once the three levels have been counted, held until test_en falls | Changes after a rising edge of clk |
| test_pass | output | High if all three counts lie inside the window, valid while test_done is high | Changes with test_done |
| test_sdo | output | Result frame, one bit a clock, MSB first | Changes after a rising edge of clk. Sample it on the falling edge |

The logic and the modulator are joined by four signals:

| Signal | From | To | Function |
|---|---|---|---|
| y | modulator (dout) | logic | Bitstream, valid from 30 ns after clk rises and sampled by the logic on the falling edge |
| tm | logic | modulator | Test mode, which applies a test level in place of inp and inn |
| aneg | logic | modulator | Selects the -1/2 level with tm |
| apos | logic | modulator | Selects the +1/2 level with tm. tm alone gives the 0 level |

While test_en is high, dout carries the test levels and not the input, so your decimation filter should ignore it until test_en is low again.

## Running the test

1. Power up vdd, vref and clk with test_en low, and keep test_en low for at least two clocks after vdd and clk are up.
2. Raise test_en no sooner than 20 us after vdd has settled, because the bias can take up to 20 us to start.
3. Keep test_en high. test_done rises on the 3203rd rising edge of clk after test_en rises, about 1564 us later. test_pass is valid from the same edge.
4. Read test_pass, or read the frame on test_sdo on the 34 falling edges of clk that follow, starting with the falling edge just after test_done rises.
5. Take test_en low to end the test. Every output is 0 after at most two rising edges of clk. Keep test_en low for at least two clocks before you start another test.

Taking test_en low before test_done rises aborts the test in the same way.

The test runs through these steps, counted in rising edges of clk after test_en rises. The times are the edge number times the clock period, so the actual delay from test_en can be up to one period shorter.

| Edge | Time (us) | Event |
|---|---|---|
| 3 | 1.5 | tm and aneg rise, and the -1/2 level settles for 64 clocks |
| 67 | 32.7 | The ones of dout are counted over 1024 clocks |
| 1091 | 532.7 | aneg falls, and the 0 level settles for 32 clocks |
| 1123 | 548.3 | The 0 level is counted over 1024 clocks |
| 2147 | 1048.3 | apos rises, and the +1/2 level settles for 32 clocks |
| 2179 | 1064.0 | The +1/2 level is counted over 1024 clocks |
| 3203 | 1564.0 | tm and apos fall, test_done rises, test_pass is valid and test_sdo carries the pass flag |
| 3236 | 1580.1 | test_sdo carries the last bit of the frame |
| 3237 | 1580.6 | test_sdo stays 0 from here while test_en is high |

## Result frame

The frame is 34 bits long and is shifted out MSB first, one bit after each rising edge of clk from the edge that raises test_done. Sample each bit on the falling edge that follows. Each count is an unsigned 11-bit number of ones, from 0 to 1024.

| Bits | Width | Field | On test_sdo after edge |
|---|---|---|---|
| 33 | 1 | Pass flag, equal to test_pass | 3203 |
| 32:22 | 11 | Ones counted at the -1/2 level | 3204 to 3214 |
| 21:11 | 11 | Ones counted at the 0 level | 3215 to 3225 |
| 10:0 | 11 | Ones counted at the +1/2 level | 3226 to 3236 |

## Window and counts

At a level L, a count of ones over 1024 clocks decodes to 2 × ones / 1024 - 1, so the expected count is 512 × (1 + L). A level passes when |2 × ones - 1024 × (1 + L)| is at most 30, which is a decoded error of at most 30/1024 (2.93%) of full scale. Each count must therefore lie within 15 of its expected value. test_pass is high only if all three levels pass.

| Level | tm, apos, aneg | Expected ones | Passing counts |
|---|---|---|---|
| -1/2 | 1, 0, 1 | 256 | 241 to 271 |
| 0 | 1, 0, 0 | 512 | 497 to 527 |
| +1/2 | 1, 1, 0 | 768 | 753 to 783 |

A modulator without level error can still read one count away from the expected value, because the ones are counted over a rectangular window of the loop's output.

## test_en high at power-up

If test_en is already high when vdd and clk come up, the logic starts from an unknown state. In simulation every output stays unknown, and on silicon tm, apos and aneg may apply a test level while test_done and test_pass may read high with a meaningless result. This lasts until test_en has been low for two clocks, after which every output is 0. Hold test_en low at power-up as described above to avoid it.
