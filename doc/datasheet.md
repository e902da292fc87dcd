# shelteredsigma datasheet

shelteredsigma is the modulator of a microcontroller's general-purpose ADC. It is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on SKY130 at 1.8 V, with its first amplifier chopped and a sinc3 decimator behind it. It samples at 2.048 MHz and shapes its quantization noise out of an 8 kHz band, an oversampling ratio of 128. The decimator turns the bitstream into 20-bit samples at 64 kS/s for the 8 kHz band, or at 32 kS/s for a 4 kHz band at an oversampling ratio of 256, and your microcontroller finishes the filtering. A production self-test checks three internal levels with only the clock and the reference applied.

```
 inp,inn ──► integ1 (ota1 chopped) ──► integ2 ──► comparator ──► y ──► buffer ──► dout ──► sinc3 ──► sample[19:0], sample_valid
              ▲  ▲  ▲                    ▲            │  decides early in p1                  ▲ band_4k
              │  │  └─ ch1, ch1b, ch2, ch2b (chopclock, toggled as p1 falls) ◄── chop_en, por_n
              │  └───────────────────────┴─── y, yb ──┘  reference feedback in p2
 tm,apos,aneg ┘  test levels on half A of Cs1
 clk ──► clockgen ──► p1, p1e, p2, p2e and complements
 bias (beta multiplier, own start-up) ──► ib1, ib2
 selftest logic ◄── dout, por_n ; ──► tm, apos, aneg, test_done, test_pass, test_sdo
```

Two delaying switched-capacitor integrators in the Boser-Wooley loop give Y = z^-2 X + (1 - z^-1)^2 E, with a1 = 1/4, a2 = 1/2 and a second-integrator feedback of 1/4. The first integrator samples the input and the reference on one capacitor, so the modulator's gain does not depend on capacitor matching. Full scale is ±0.9 V differential (±vref) about a 0.9 V common mode, and a decoded level of 2p - 1, where p is the density of ones, equals the differential input over vref.

Two chopper stages of transmission gates swap the first OTA's inputs and outputs together once a cycle, in the non-overlap after p1 falls, so the loop's polarity never changes and only the OTA's own offset and flicker noise alternate in sign. They move to fs/2, a null of the decimator at both ratios. The common-mode feedback senses the integrator's outputs beyond the output chopper, so its capacitors never swap.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vref | input | 0.9 V reference, which sets full scale and the common mode of the feedback |
| clk | input | 2.048 MHz clock, 50% duty cycle |
| inp, inn | input | differential analog input, 0.9 V common mode |
| dout | output | bitstream, 1 for +vref feedback, valid from 30 ns after clk rises until the next rising edge |
| por_n | input | power-on reset from the chip, active low, clears the self-test logic, the decimator and the chopper's toggle at once; hold it low for at least 20 us after vdd settles |
| test_en | input | high runs the self-test once por_n is high, low clears its logic |
| test_done | output | high once the three test levels have been counted |
| test_pass | output | self-test verdict, valid while test_done is high |
| test_sdo | output | self-test result frame, one bit a clock |
| chop_en | input | high (the default) toggles the first OTA's chopper every clock, low rests it in one state |
| band_4k | input | low selects the 8 kHz band (R = 32, 64 kS/s), high the 4 kHz band (R = 64, 32 kS/s) |
| sample[19:0] | output | decimated sample, two's complement, sign-extended |
| sample_valid | output | high for one clock when a new sample is on sample[19:0] |

Sample dout on the falling edge of clk. tm, apos and aneg join the self-test logic to the modulator inside the IP. The integrators' summing nodes and CMFB control nodes (sump, sumn, cmc) are labelled for test access and are left open.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | | 85 | C |
| Clock frequency | | 2.048 | | MHz |
| Reference vref, from a source of at most 10 ohm | | 0.9 | | V |
| Input common mode | | 0.9 | | V |
| Differential input, DC or in band | -0.9 | | 0.9 | V |
| Source impedance of each input | | 1 | | kohm |
| Delay from vdd settled to the first decoded sample | 20 | | | us |
| por_n low after vdd settled | 20 | | | us |

Keep sine inputs within 0.7 of full scale. At 0.9 of full scale the second integrator swings to about 1.04 V differential, beyond the 0.59 V at which its gain is checked. The bias can take up to 20 us to start, so discard the first 41 clocks (20 us) after power-up, as the DC bench does.

## Electrical characteristics

Every figure is untrimmed and taken with the chopper toggling. The corners are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (fast, 1.98 V, 85 C, low resistors and capacitors). A figure comes from the real-number model, from the schematic, or from the first integrator's extracted layout with every other block as its schematic. Unless a row says otherwise, the figures come from the clean-clone CI run on commit 8945c61 (2026-12-25).

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 8 kHz, worst of the 3 odd bins nearest 5 kHz and the 3 nearest 1 kHz, 2 starting states each (dB) | at least 78 | 81.61 | 82.29 | 81.55 | model, from each corner's block runs |
| SNDR at -6 dBFS in 4 kHz after the decimator at R = 64, worst of the 6 records near 1 kHz (dB) | at least 86 (project) | 87.94 | 88.25 | 87.31 | model and decimator RTL |
| In-band spur from a 20 mV-peak, 5 kHz tone on vdd, worst of 5 mismatch samples (dBFS) | at most -70 | -93.94 | -97.57 | -94.70 | model |
| DC level error at -0.5, 0 and +0.5 of full scale (% FS) | at most 1.5 | 0.144 | 0.144 | 0.192 | extracted |
| DC level error, worst of 3 mismatch samples at tt, chopped and with chop_en low (% FS) | at most 1.5 | 0.144, 0.481 | | | extracted, chop_en low from `make dc-chop-mismatch` on commit 8d0b9a4 |
| Supply current while converting (mA) | at most 0.55 at tt | 0.396 | | | extracted |
| Decoded DC level, model against transistors, worst of the three levels (% FS) | at most 0.5 | 0.096 | 0.192 | 0.192 | model and extracted |
| First OTA DC gain (dB) | at least 60 | 69.24 | 69.99 | 67.78 | extracted |
| First OTA gain with its output held at 0.71 V and at 0.81 V (dB) | at least 60 | 67.71, 66.79 | 68.78, 67.98 | 64.83, 62.40 | extracted |
| First integrator settling to 0.1% of its largest step, chopper toggling (ns) | at most 180 | 119.29 | 117.60 | 121.83 | extracted |
| Drop across the output chopper at the OTA's slew current (mV) | at most 50 (project) | 10.82 | 29.97 | 7.94 | extracted |
| First OTA PSRR in integrating-phase feedback, 10 Hz to 100 kHz, worse chopper state, worst of 10 samples (dB) | at least 45 | 58.71 | 55.39 | 60.14 | extracted |
| Self-test level error through half A against the same input level (% FS) | at most 0.5 | 0.031 | 0.019 | 0.031 | extracted |
| Bias start-up after 1 us and 1 ms supply ramps (us) | at most 20 | 1.16 | 2.84 | 0.75 | schematic bias, extracted load |
| Self-test at 256 cycles a level and a 5% window (28-bit frame, 9-bit counts), released by por_n | pass | pass, counts 63, 128, 192 | | | extracted |
| Self-test logic and decimator bench around the model, failed checks | 0 | 0 | | | RTL and model |
| Unknown outputs of the logic after its reset, test_en high from time zero | 0 | 0 | | | RTL |
| Digital part, worst setup and hold slack at the slow and fast Liberty corners with a 5% derate (ns) | at least 0 | 195.07, 0.196 | | | OpenROAD, routed |
| Routing and antenna violations of the digital part | 0 | 0 | | | OpenROAD, routed |

The specification gives the supply current's limit at typical and 1.8 V only. The SNDR stretch row is missed. SNDR reads 81.55 dB at worst against a stretch of 84 dB, and the model with no device effects (both OTA gains 100 dB, no noise, offset, settling error, chopper or supply tone) read through the same twelve records and measurement gives 84.35 dB at worst and 86.18 dB at best, and 83.30 dB at worst with the sampling phase's 2kT/Cs1 alone (`make ideal-sndr` on commit 1041a6f). 84 dB is therefore out of reach for a 1-bit second-order loop at this oversampling ratio, and the row stands in signoff/pending with that analysis. The PSRR stretch of 55 dB is met at every corner, at 55.39 dB at worst.

The model's noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the first integrator's noise comes from .noise with the integrator held in its integrating phase, split by device. The amplifier's devices (ota1 and the CMFB) act at the summing node, so their part of the output noise is referred to the input through the measured feedback factor. The switches of Cs1 leave their noise as charge on Cs1, which reaches the output as the input does, so their part is referred through the measured vref gain (Cs1/Ci1). This is the integrating phase's kT/C on both sides, and the sampling phase adds 2kT/Cs1 at the corner's temperature. The split tells a switch from its gate: a MOSFET gated from a clock phase, y, yb or the test decode is a switch, except the CMFB's on the outputs. The rule reads only nets, so it holds on the extracted block, whose devices are renumbered. The model then draws seeded white and 1/f samples of the same power, the 1/f part being the held spectrum's in-band excess over its white floor.

| Noise referred to the input, uV rms a cycle | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1 and CMFB, through the feedback factor | 136.8 | 116.8 | 154.7 |
| Cs1 switches in the integrating phase, as charge | 97.8 | 103.7 | 97.2 |
| Sampling phase, 2kT/Cs1 | 91.0 | 75.3 | 106.3 |
| Bias, second integrator and bench sources, through the feedback factor | 1.5 | 5.9 | 1.2 |
| White noise a cycle | 191.2 | 173.5 | 211.4 |
| 1/f corner of the held OTA, referred to the input (kHz) | 133 | 165 | 120 |
| The held noise's in-band part, white and 1/f, before chopping (uV rms) | 24.5 | 22.6 | 26.3 |

The figures come from the model bench's runs at each corner, without mismatch, in the same CI run. The held run keeps the chopper in one state, so its 1/f part is the OTA's own. The model turns the OTA's offset and 1/f noise with the chopper, which puts them at fs/2, and adds the chopper's residual offset and leak from a short clocked block run at each corner (-0.4, -9.6 and 63.6 uV and 565, 135 and 530 ppm a cycle at tt, ss_cold and ff_hot). That run takes the nominal devices only, so the residual's spread under mismatch (-214 to +79 uV over three samples at tt in a separate run on the schematic) is left out, as is any noise of the chopper's own edges beyond what the held state's switches show. The estimate leaves out the noise of the second integrator and the comparator, which the loop shapes, the reference's noise beyond its 10 ohm source, clock jitter, and any correlation of the held noise from one cycle to the next, since each cycle draws its own sample. The held noise is integrated to 1 GHz and taken as sampled once a cycle.

The first OTA's gain enters the model as a function of its differential output, piecewise linear in dB through the held run's gains at rest and at the gain bench's 0.71 V and 0.81 V of either sign (69.2, 67.7 and 66.8 dB at tt, 67.8, 64.8 and 62.4 dB at ff_hot, in the CI run on commit 76da487), so the first integrator's leakage follows its swing. A held level whose summing nodes leave their state at rest, which only ngspice's transient fallback has produced, is held again along a dc path from rest; no run of the CI run needed it. The SNDR records at 1 kHz put the second to eighth harmonics in band. The supply tone enters the model through the first OTA's supply rejection referred to the input as the psrr row refers it, the held transfer from vdd to the output over the vref gain (70.0, 70.8 and 69.0 dB at 5 kHz without mismatch at tt, ss_cold and ff_hot, in the same run).

![Model output spectrum at tt with the 8 kHz band shaded](model_spectrum.png)

The spectrum is the model's output at tt for a -6 dBFS input at 5031 Hz (bin 161 of 2^16, first starting state), with a 4-term Blackman-Harris window, from `make plots` on commit 3fdd80d. Beyond the band the quantization noise rises at 40 dB a decade.

![Decoded DC level against the input, and the model's integral nonlinearity](dc_transfer.png)

The three circles are the transistors' decoded levels at tt from `make convert` on commit 3fdd80d, before the chopper. The line is the model at tt from the same `make plots` run, averaged over 8192 cycles a level from -0.9 to +0.9 of full scale. Its INL of 0.030% FS at most is near the granularity of the 8192-cycle average (0.024% FS), so it bounds the model's nonlinearity in this sweep rather than measures it. A full transistor-level linearity sweep is too long a record for CI.

![First OTA PSRR against frequency](psrr.png)

The PSRR curve is the held first integrator on the extracted layout at tt without mismatch, from the model bench's small-signal run in `make plots` on commit 3fdd80d. Mismatch lowers it, and the worst of 10 samples at each corner is the figure in the table.

![The drawn first integrator](integ1_layout.png)

The first integrator (ota1, its CMFB, the switches and a common-centroid array of 40 MIM units with a ring of dummies) is 137,530 um2, with zero DRC errors and an LVS match. Every track that touches the array has its place in a mirrored order, with vss shields beside each plate, summing-node and output track.

## Modes

The chopped mode (chop_en high) is the product's default, and every figure of the electrical characteristics is taken in it. With chop_en low the chopper rests in its straight state and the modulator works as an unchopped one, with the first OTA's offset and flicker noise in band.

| Mode | chop_en | band_4k | Output | SNDR at -6 dBFS (dB) | Source |
|---|---|---|---|---|---|
| Chopped, 8 kHz | 1 | 0 | sample at 64 kS/s | 81.54 after the decimator, 81.55 from the bits (ff_hot) | model, worst corner and record, CI run on commit 1041a6f |
| Chopped, 4 kHz | 1 | 1 | sample at 32 kS/s | 87.31 after the decimator, 87.11 from the bits | model, worst corner and record near 1 kHz, CI run on commit 1041a6f |
| Unchopped, 8 kHz | 0 | 0 | sample at 64 kS/s | 80.20 from the bits at tt | model, CI run on commit 1041a6f |

You can change chop_en and band_4k while the modulator converts. A band_4k change clears the decimator, which withholds its next three samples (see the decimator's timing below). A chop_en change leaves the decimator running, and the level moves by the first OTA's own input offset, since the chopper no longer cancels it: discard three samples after the change, which is the sinc3 filter's whole response to a step. `make mode-change` shows it on the model with a 2 mV offset and no noise at -0.5 FS: the step settles within the third sample after the change at both ratios, and the third sample lies within 5% of the step's size of its final value.

## Decimator

The sinc3 decimator turns dout into two's complement samples. It is a third-order cascaded integrator-comb filter: three integrators at the clock rate and three combs at the output rate, with wrap-around arithmetic in one 20-bit path. dout counts as +1 for a one and -1 for a zero, so a full-scale DC input gives ±R³. The combs and the final filtering, with droop compensation, are left to your microcontroller, as is usual for a sinc3 front end.

| band_4k | Ratio R | Output rate | Band | Full scale (±R³) | Bits used | Droop at the band edge |
|---|---|---|---|---|---|---|
| 0 | 32 | 64 kS/s | 8 kHz | ±32768 | 17 | -0.67 dB |
| 1 | 64 | 32 kS/s | 4 kHz, OSR 256 | ±262144 | 20 | -0.67 dB |

sample[19:0] is sign-extended to 20 bits at both ratios, and equals what a 17-bit register would give at R = 32. A sample of s stands for a level of s / R³ of full scale. The filter's nulls lie at multiples of the output rate, so fs/2, where the chopper puts the first OTA's offset and flicker, falls in a null at both ratios.

| Event | Timing |
|---|---|
| dout sampled | on the falling edge of clk in the cycle it was launched |
| Integration | the first integrator takes the bit on the next rising edge |
| sample and sample_valid | change together on a decimating rising edge; sample_valid is high for exactly one clock, and sample holds until the next valid sample |
| Latency | a bit launched by rising edge n first enters the sample loaded on the first decimating edge m ≥ n + 4, and each bit enters three consecutive samples (3R - 2 taps) |
| Group delay | 4 + 1.5 (R - 1) clocks: 50.5 clocks (24.7 us) at R = 32, 98.5 clocks (48.1 us) at R = 64 |
| After por_n rises | a three-stage synchronizer; the filter is cleared through clock 3 and integrates from clock 4; the first sample_valid comes on clock 4R + 3 (131 at R = 32, 259 at R = 64) |
| After band_4k changes | a two-stage synchronizer; the filter is cleared on clock 3; the first sample_valid at the new ratio comes on clock 4R + 3 after the change |

The first three samples after por_n rises or band_4k changes are never strobed, which covers the filter's own start. Hold por_n low for at least 20 us after vdd settles: the bias can take up to 20 us to start and the loop needs 32 more clocks, and with that hold the first strobed sample at R = 32 takes none of its weight from the cycles before the loop has settled.

![Decimated spectrum in the 8 kHz band](decimated_8k.png)

![Decimated spectrum in the 4 kHz band](decimated_4k.png)

The two spectra are the decimator's output for the model at tt in the CI run on commit 1041a6f: record sndr_161_5 (-6 dBFS at 5031 Hz) at R = 32 over 2048 samples, and record sndr_31_9 (-6 dBFS at 969 Hz) at R = 64 over 1024 samples, each with a 4-term Blackman-Harris window, drawn by doc/plots.py from that run's samples. Beyond each band the sinc3 filter leaves the shaped quantization noise for your filter to remove.

A decimation that falls on the first or second clock after band_4k changes still completes at the old ratio and is strobed. Change band_4k just after a strobe, or ignore one strobe within two clocks of the change. A band change costs about four output periods with no samples. The decimator keeps running while test_en is high, so its samples then carry the self-test levels and not your input.

## Self-test

While you hold test_en high, the self-test logic applies three test levels to the modulator in place of its input, in the order -1/2, 0 and +1/2 of full scale. Half A of the first sampling capacitor samples the reference, and half B samples zero. At each level the logic waits for the loop to settle, counts the ones of dout over COUNT clocks (1024 in the product's build, 256 in a shorter build) and checks the count against a window. It then raises test_done, holds the verdict on test_pass and shifts the verdict and the three counts out on test_sdo.

por_n clears the logic at once while it is low, whatever test_en does, so no output is unknown or a stale pass after power-up. The logic is also cleared while test_en is low, and it starts a new test every time test_en rises with por_n high. While a test runs, dout carries the test levels and not the input, so your decimation filter should ignore it until test_en is low again.

### Running the test

1. Power up vdd, vref and clk. The chip's power-on reset holds por_n low for at least 20 us after vdd has settled, because the bias can take up to 20 us to start and the loop needs 32 more clocks.
2. Raise test_en, before or after por_n rises. The test starts from the later of the two.
3. Keep test_en high. test_done rises on rising edge 131 + 3 × COUNT of clk after test_en rises, which is edge 3203 (about 1564 us) at COUNT = 1024 and edge 899 (about 439 us) at COUNT = 256. test_pass is valid from the same edge.
4. Read test_pass, or read the frame on test_sdo on the falling edges of clk that follow, one for each bit of the frame given under Result frame, starting with the falling edge just after test_done rises.
5. Take test_en low to end the test. Every output is 0 after at most two rising edges of clk. Keep test_en low for at least two clocks before you start another test.

Taking test_en low before test_done rises aborts the test in the same way.

| Edge at COUNT = 1024 | Time (us) | Edge at COUNT = 256 | Event |
|---|---|---|---|
| 3 | 1.5 | 3 | tm and aneg rise, and the -1/2 level settles for 64 clocks |
| 67 | 32.7 | 67 | the ones of dout are counted over COUNT clocks |
| 1091 | 532.7 | 323 | aneg falls, and the 0 level settles for 32 clocks |
| 1123 | 548.3 | 355 | the 0 level is counted over COUNT clocks |
| 2147 | 1048.3 | 611 | apos rises, and the +1/2 level settles for 32 clocks |
| 2179 | 1064.0 | 643 | the +1/2 level is counted over COUNT clocks |
| 3203 | 1564.0 | 899 | tm and apos fall, test_done rises, test_pass is valid and test_sdo carries the pass flag |
| 3236 | 1580.1 | 926 | test_sdo carries the last bit of the frame |
| 3237 | 1580.6 | 927 | test_sdo stays 0 from here while test_en is high |

Edges are counted from the rising edge of test_en, or of por_n if test_en is already high. The times are for COUNT = 1024. They are the edge number times the clock period, so the actual delay from test_en or por_n can be up to one period shorter.

### Result frame

Each count is an unsigned number of ones from 0 to COUNT, ceil(log2(COUNT + 1)) bits wide, and the frame is 1 + 3 times that long. It is shifted out MSB first, one bit after each rising edge of clk from the edge that raises test_done. Sample each bit on the falling edge that follows. The table is for COUNT = 1024, with 11-bit counts in a 34-bit frame.

| Bits | Width | Field | On test_sdo after edge |
|---|---|---|---|
| 33 | 1 | pass flag, equal to test_pass | 3203 |
| 32:22 | 11 | ones counted at the -1/2 level | 3204 to 3214 |
| 21:11 | 11 | ones counted at the 0 level | 3215 to 3225 |
| 10:0 | 11 | ones counted at the +1/2 level | 3226 to 3236 |

At COUNT = 256 the frame is 28 bits long, with 9-bit counts in bits 26:18, 17:9 and 8:0, shifted out after edges 899 (the pass flag), 900 to 908, 909 to 917 and 918 to 926.

### Window and counts

At a level L, a count of ones over COUNT clocks decodes to 2 × ones / COUNT - 1, so the expected count is COUNT × (1 + L) / 2. A level passes when |2 × ones - COUNT × (1 + L)| is at most WINDOW, and test_pass is high only if all three levels pass. The product's build (COUNT = 1024, WINDOW = 30) allows a decoded error of at most 2.93% of full scale, so each count must lie within 15 of its expected value. The 256-cycle build (COUNT = 256, WINDOW = 12) allows 4.69% of full scale, or 6 counts, and is the build that the transistor-level bench runs.

| Level | tm, apos, aneg | Expected ones at COUNT = 1024 | Passing counts at COUNT = 1024 | Expected ones at COUNT = 256 | Passing counts at COUNT = 256 |
|---|---|---|---|---|---|
| -1/2 | 1, 0, 1 | 256 | 241 to 271 | 64 | 58 to 70 |
| 0 | 1, 0, 0 | 512 | 497 to 527 | 128 | 122 to 134 |
| +1/2 | 1, 1, 0 | 768 | 753 to 783 | 192 | 186 to 198 |

A modulator without level error can still read one count away from the expected value, because the ones are counted over a rectangular window of the loop's output.

### test_en high at power-up

If test_en is already high when vdd and clk come up, every output stays 0 while por_n is low, and the test starts by itself when por_n rises, on the timing of the table above. The reset test holds test_en high from time zero with por_n low for four clocks and finds no unknown output (the table's reset row).
