# Aparx receive front end: datasheet

Aparx receives the bipolar pulses of a supply-embedded bus and gives RXD to a 1.2 V
microcontroller. Each wire reaches the IP through a 50 pF off-chip capacitor and a 65 kOhm rppd
string to ground, which sets a 49 kHz high-pass corner and holds the pads at 0 V. A binary tree
of hv NMOS switches picks the tap for the ratio k = 4.9 + DIV, and an hv PMOS follower on each
tap lifts the signal by one |Vgs| into the latch input range. Two StrongArm latches evaluate on a
SAMPLE pulse of 2.4 to 7.0 ns made at both edges of the 20 MHz clock, so every pulse is looked at every
25 ns. Each latch sinks (HYS + 0.5) DAC units from its INN-side integration node, so its input
must exceed that threshold before it reports a hit. The DAC unit current is mirrored from a
replica of the latch input device biased at the latch common mode, which keeps I/gm, and so the
step per code, roughly constant over the corners. The decoder sets RXD on a hit of the positive
latch alone and clears it on a hit of the negative latch alone.

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 with
the kit's models, junction areas and estimated wire loads.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| PADH, PADL | in | DC 0 V, swings about 2.1 V either side | bus wires behind the off-chip coupling capacitors |
| VDD33 | supply | 2.97 to 3.63 V | divider switches, level shifters, follower sources |
| VDD12 | supply | 1.08 to 1.32 V | latches, clock generator, decoder, RXD driver |
| VSS | ground | | |
| IBIAS | in | sinks 5 uA | bias reference |
| CLK | in | 1.2 V CMOS | 20 MHz, 50% duty |
| RST_N | in | 1.2 V CMOS | asynchronous reset of the decoder, active low, released through a two-stage synchroniser |
| DIV[3:0] | in, static | 1.2 V CMOS | divider ratio k = 4.9 + DIV |
| HYSP[3:0], HYSN[3:0] | in, static | 1.2 V CMOS | threshold codes of the positive and negative latch |
| RXD | out | 1.2 V CMOS | received data, 1 after reset, drives 50 fF |

Pad protection is outside this IP. The first-cut decoder is made of kit standard cells in SPICE.
It has the set, clear and hold of the plan and its reset synchroniser, but not yet the internal
flag for a sample in which both latches hit, which comes with the SystemVerilog decoder.

## Results

### Receiver

From the sign-off run of `signoff/aparx.toml` made by `.ci/run` in a clean clone of commit
2fa95d9 (2026-12-20), schematic. The
32-bit pattern runs at ratio 4.9 with HYSP 15 and HYSN 8, the 8-bit pattern at ratio 14.9 with
code 8 on both latches.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| bit errors, 32-bit pattern | 0 | not measured | not measured | not measured |
| delay, worst of 16 pulses (ns) | 30.0 | not measured | not measured | not measured |
| power at 2 Mbps (mW) | 0.265 | | | |
| bit errors, 32-bit pattern at 5 Mbps | not measured | 0 | 0 | not measured |
| 8-bit pattern at ratio 14.9, 50 mismatch samples | | 20 of 20 completed runs error-free, 30 not measured | | |

A run marked "not measured" stopped with "timestep too small" in ngspice before the pattern
ended (see doc/failures.md). The runs with the common-mode tone stopped at every corner. The
bench bus measured 2.20 V and -2.20 V peaks with 35.0 ns and 129.9 ns decay at tt.

![32-bit pattern at tt](img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in the
sign-off run above.

### Thresholds

Thresholds are referred to the latch input with the follower gain measured in the same run
(`threshold` bench, slow ramps through the tap resistance at ratio 14.9, `--samples 0`). The table
comes from the earlier 7.4 us form of the bench (0.75 mV a decision), before the solver options
moved into the configuration, and has not been rerun.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code 8 (mV) | 44.3 | 31.2 | 39.1 | 37.2 |
| code 0 (mV) | 10.8 | | 9.6 | 10.7 |
| follower gain | 0.9986 | 0.9988 | 0.9983 | 0.9987 |

The code-0 figures come from the same bench with HYSN set to 0 on its XCORE line, a variant
that is not committed; the negative latch ran at code 0 there. In that run the positive latch
gave 39.9 mV at code 8 at tt, 4.4 mV under the committed bench, so the two latches move each
other's threshold by a few mV through the shared followers. At tt the step is therefore 3.6 to
4.3 mV a code over a systematic offset of about 9 mV. Over the 50 fixed-seed mismatch samples
at ss_cold of the sign-off run above (2.3 us bench, 2.25 mV a decision), the sigma is 8.19 mV
for the positive latch and 8.28 mV for the negative one, taken over the 43 samples whose runs
completed, against 8 mV in the specification. The mean thresholds at code 8 over those samples
are 33.2 and 34.5 mV.

The lowest usable HYSP follows from the threshold windows of the plan (the baseline of dense
traffic plus three sigma below, and 0.47 of the pulse peak above). With the tt step and offset,
and the sigma measured above, HYSP 15 at ratio 4.9, HYSP 10 at ratio 9.9 and code 8 at ratio
14.9 sit inside their windows at tt. At ss_cold the step is about 30% smaller, and HYSP 15 at
ratio 4.9 gives about 49 mV, under the 58 mV floor that the plan worked out for the worst
baseline; the baseline stress run that would settle this is not made yet.

### Blocks

| figure | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| divider ratio at DIV 0 / 15 | 4.900 / 19.91 | 4.900 / 19.90 | 4.900 / 19.85 | 4.901 / 19.96 | divider_tb |
| string resistance (kOhm) | 65.1 | 70.7 | 71.7 | 59.1 | divider_tb |
| high-pass corner with 50 pF (kHz) | 48.9 | 45.0 | 44.4 | 53.8 | divider_tb |
| tap 63% settling, DIV 0 (ns) | 1.64 | 1.69 | 2.07 | 1.39 | divider_tb |
| follower source current (uA) | 15.03 | 14.98 | 15.01 | 15.06 | bias_tb |
| follower output common mode (V) | 0.759 | 0.873 | 0.705 | 0.761 | bias_tb |
| DAC reference unit current (uA) | 2.63 | 2.64 | 1.40 | 3.91 | bias_tb |
| bias power, follower currents apart (uW) | 55 | 50 | 32 | 84 | bias_tb |
| SAMPLE width, rising / falling CLK edge (ns) | 3.74 / 4.44 | 4.12 / 5.30 | 6.57 / 7.00 | 2.43 / 3.09 | clockgen_tb |
| delay stage outputs below VSS / above VDD12 (mV) | 627 / 582 | 522 / 496 | 548 / 523 | 692 / 649 | clockgen_tb |
| clock generator power (uW) | 12.4 | 9.3 | 9.7 | 16.1 | clockgen_tb |

The block benches run through `signoff sim records/NAME.toml BENCH --corner CORNER` on the
committed cells, with the configuration's solver options (`method=gear cshunt=1e-16`) for the
clock generator rows and each bench's own earlier options for the others. The SAMPLE width
leaves the 3 to 6 ns of the plan at ss_hot and ff_cold, and the starved delay stages overshoot
both rails by 0.5 to 0.7 V, which the clock generator must lose. The
follower gain is 0.998 rather than the 0.9 to 0.99 of the plan, because each follower sits in its
own well tied to its source.

## Changes from the 180 nm SOI original

The receiver of "Transceiver Design for Supply-Embedded Communication in Differential
Automotive Networks" (Chapter 3) divides the bus with capacitors, buffers it with a resistively
degenerated differential stage and sets its hysteresis with MOS varactors, all in 5 V and 40 V
devices of an SOI process. Aparx has no 40 V devices: the bus reaches it through off-chip
coupling capacitors and an rppd string, and the only 3.3 V devices are the tap switches, the
level shifters and the followers. The latches run from a 1.2 V supply, and their hysteresis is
an on-chip current injected at the integration node instead of a varactor load.
