# Aparx receive front end: datasheet

Aparx receives the bipolar pulses of a supply-embedded bus and gives RXD to a 1.2 V
microcontroller. Each wire reaches the IP through a 50 pF off-chip capacitor and a 65 kOhm rppd
string to ground, which sets a 49 kHz high-pass corner and holds the pads at 0 V. A binary tree
of hv NMOS switches picks the tap for the ratio k = 4.9 + DIV, and an hv PMOS follower on each
tap lifts the signal by one |Vgs| into the latch input range. Two StrongArm latches evaluate on a
SAMPLE pulse that starts 0.4 to 1.0 ns after each edge of the 20 MHz clock and ends once both
latches have decided (0.5 to 1.1 ns later), so every pulse is looked at every 25 ns. Each latch sinks (HYS + 0.5) DAC units from its INN-side integration node, so its input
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

Pad protection is outside this IP. The decoder is SystemVerilog (rtl/decoder.sv). Besides the
set, clear and hold and the reset synchroniser it has an internal CONFLICT flag, high for one
strobe period after a sample in which both latches hit, which is not a pin.

## Results

### Receiver

All figures in this section come from the clean-clone `.ci/run` of commit dd17657 (schematic).
The 32-bit pattern runs at ratio 4.9 with HYSP 15 and HYSN 8, the 8-bit pattern at ratio 14.9
with code 8 on both latches.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| bit errors, 32-bit pattern | 0 | 0 | 0 | 0 |
| delay, worst of 16 pulses (ns) | 26.55 | 27.37 | 27.37 | 25.94 |
| power at 2 Mbps (mW) | 0.276 | 0.254 | 0.193 | 0.375 |
| bit errors with the 1 MHz tone, ratio 9.9 | 0 | 0 | 0 | 0 |
| bit errors at 5 Mbps | 0 | 0 | 0 | 0 |
| 8-bit pattern decoded without error, 50 mismatch samples | | 50 of 50 | | |

The bench bus measured 2.20 V and -2.20 V peaks with 35.0 ns and 129.9 ns decay at every
corner.

![32-bit pattern at tt](img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in
the CI run of commit dd17657.

### Thresholds

Thresholds are referred to the latch input with the follower gain measured in the same run
(`threshold` bench, slow ramps through the tap resistance at ratio 14.9, 2.25 mV a decision,
`--samples 0`, sim).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code 8, positive / negative latch (mV) | 41.5 / 41.5 | 58.2 / 58.2 | 40.5 / 40.5 | 39.9 / 39.9 |
| follower gain | 0.9987 | 0.9986 | 0.9983 | 0.9987 |

These come from `signoff sim signoff/aparx.toml threshold --corner tt,ss_cold,ss_hot,ff_cold
--samples 0` on the files of commit dd17657 (schematic, trapezoidal method). With gear and the
0.1 ns comb (commit f2ec38f) they were 40.0 / 42.3, 58.6, 40.5 and 39.0 mV. A threshold is
resolved to one ramp step of 2.25 mV, and the solver settings move single samples by about
one step (doc/failures.md, "CI ended by its two-hour limit").

Over the 50 fixed-seed mismatch samples at ss_cold of the CI run of commit dd17657, all of
which ran to the end, the sample standard deviation is 7.79 mV for the positive latch and
8.81 mV for the negative one, against 8 mV in the specification. The mean thresholds at code 8
over those samples are 57.3 and 59.9 mV (42.8 to 70.8 and 42.8 to 78.5 mV). With gear and the
0.1 ns comb (commit f2ec38f) the same samples gave 8.04 and 8.83 mV, so the positive latch sits
at the limit within the bench's resolution. The step per code was last measured with the
first clock generator (3.6 to 4.3 mV a code at tt over a systematic offset of about 9 mV), and
the code-0 thresholds have not been rerun since the DAC switches became transmission gates.

The lowest usable HYSP follows from the threshold windows of the plan (the baseline of dense
traffic plus three sigma below, and 0.47 of the pulse peak above). It is not given yet, because
the step per code and the baseline stress have not been rerun with the mended DAC switches. At
ss_cold the code-8 threshold now sits 46% above tt, near the top of the window at ratio 14.9.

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
| SAMPLE width at a 10 mV input, rising / falling CLK edge (ns) | 0.72 / 0.71 | 1.12 / 1.13 | 1.08 / 1.08 | 0.50 / 0.50 | clockgen_tb |
| CLK to SAMPLE (ns) | 0.61 | 0.98 | 0.96 | 0.40 | clockgen_tb |
| worst node below VSS / above VDD12 (mV) | 61 / 69 | 96 / 124 | 58 / 76 | 66 / 62 | clockgen_tb |
| clock generator power (uW) | 14.9 | 11.5 | 11.7 | 18.7 | clockgen_tb |

The block benches run through `signoff sim records/NAME.toml BENCH --corner CORNER` on the
committed cells, with the configuration's solver options for the clock generator rows (commit
ce38479) and each bench's own earlier options for the others. SAMPLE lasts as long as the
slower latch takes to decide, and the worst node of the clock generator stays within 0.1 V of
the rails except at ss_cold, where a node inside the kit delay cell reaches 124 mV. The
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
