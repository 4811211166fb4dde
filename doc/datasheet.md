# Aparx receive front end: datasheet

Aparx receives the bipolar pulses of a supply-embedded bus and gives RXD to a 1.2 V
microcontroller. Each wire reaches the IP through a 50 pF off-chip capacitor and a 65 kOhm rppd
string to ground, which sets a 49 kHz high-pass corner and holds the pads at 0 V. A binary tree
of hv NMOS switches picks the tap for the ratio k = 4.9 + DIV, and an hv PMOS follower on each
tap lifts the signal by one |Vgs| into the latch input range. Two StrongArm latches evaluate on a
SAMPLE pulse that starts 0.1 to 0.2 ns after each edge of the 20 MHz clock at the CLK pin and
ends once both latches have decided (0.6 to 1.6 ns later), so every pulse is looked at every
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
| RST_N | in | 1.2 V CMOS | asynchronous reset of the decoder, active low, released through a two-stage synchroniser; while low it also holds both latches at no hit |
| DIV[3:0] | in, static | 1.2 V CMOS | divider ratio k = 4.9 + DIV |
| HYSP[3:0], HYSN[3:0] | in, static | 1.2 V CMOS | threshold codes of the positive and negative latch |
| RXD | out | 1.2 V CMOS | received data, 1 after reset, drives 50 fF |

Pad protection is outside this IP. The decoder is SystemVerilog (rtl/decoder.sv). Besides the
set, clear and hold and the reset synchroniser it has an internal CONFLICT flag, high for one
strobe period after a sample in which both latches hit, which is not a pin.

## Results

### Receiver

All figures in this section come from the clean-clone `.ci/run` of commit be3d4ee (schematic).
The 32-bit pattern runs at ratio 4.9 with HYSP 15 and HYSN 8, the tone pattern at ratio 9.9 with
HYSP 10 and HYSN 8, and the 8-bit pattern at ratio 14.9 with code 8 on both latches. The tone
and 8-bit patterns start with the coupling capacitors at the baseline of dense traffic.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| bit errors, 32-bit pattern | 0 | 0 | 0 | 0 |
| delay, worst of 16 pulses (ns) | 27.02 | 27.81 | 28.15 | 26.35 |
| power at 2 Mbps (mW) | 0.418 | 0.369 | 0.259 | 0.611 |
| bit errors with the 1 MHz tone, ratio 9.9 | 0 | 0 | 0 | 0 |
| bit errors at 5 Mbps | 0 | 0 | 0 | 0 |
| HIT settled ahead of STROBE, least over the 32-bit pattern (ps) | 990 | 1365 | 1587 | 629 |
| the same over the tone / 5 Mbps patterns (ps) | 990 / 1013 | 1379 / 1431 | 1594 / 1627 | 642 / 686 |
| 8-bit pattern decoded without error, 50 mismatch samples | | 50 of 50 | | |

HIT is taken as settled at 90% of its swing for a set and at 10% for a clear, and the STROBE
is the one that follows the SAMPLE which made the decision. Over the 50 mismatch samples of the
8-bit pattern the least margin was 1307 ps. Both HIT outputs read 0 V 1 ns into every run,
because RST_N holds the keepers at no hit. The STROBE delay moved the worst RXD delay by about
0.7 ns.

The bench bus measured 2.19 V and -2.20 V peaks with 35.0 ns and 129.9 to 130.0 ns decay at every
corner. Power rose from 0.268 mW at tt with the first latch, because the DAC unit is now 2.9 times as
large (HYSP 15 and HYSN 8 take about 105 and 58 uA at tt, through the reset devices too).

![32-bit pattern at tt](img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in
the CI run of commit 1338969, before the keeper reset and the STROBE delay.

### Thresholds

Thresholds are referred to the latch input with the follower gain measured in the same run.
The code-8 row of the sign-off comes from the `threshold` bench (slow ramps through the tap
resistance at ratio 14.9, 2.25 mV a decision). The code rows come from the neighbour decks of
`make steps` (files of commit d10d1aa), which ramp at 0.42 mV a decision around each code with
both latches at the same code; the negative latch agrees with the positive one within 0.3 mV.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code 8, sign-off bench, positive / negative latch (mV) | 43.96 / 42.43 | 42.79 / 42.72 | 38.19 / 38.18 | 47.21 / 47.22 |
| code 0 (mV) | 0.42 | 0.43 | -0.41 | 0.84 |
| code 8 (mV) | 41.68 | 41.11 | 36.12 | 45.48 |
| code 10 (mV) | 52.03 | 54.24 | 45.48 | 57.38 |
| code 15 (mV) | 83.80 | 94.09 | 72.70 | 91.87 |
| step, codes 0 to 15 (mV) | 5.56 | 6.24 | 4.87 | 6.07 |

Each latch sinks (HYS + 0.5) units of about 6.8 uA at tt from its INN-side integration node, and
the unit follows a replica of the input device, so the step stays within 13% of tt over the
corners. Only codes 0, 8, 10 and 15 have been run; they rise in that order at every corner. At
the ends of the common-mode span that the 1 MHz tone sweeps at ratio 9.9 (91 mV either way),
code 8 reads 47.2 and 40.3 mV at ss_cold and 56.3 and 40.6 mV at ff_cold (`make cm-span`, files
of commit d10d1aa); at 101 mV, the tone's swing at the measured follower gain, 47.3 and 40.3 mV
at ss_cold and 58.6 and 40.6 mV at ff_cold (doc/design_review.rst, R7). A lower common mode
raises the threshold.

Over the 50 fixed-seed mismatch samples at ss_cold of the CI run of commit be3d4ee, the sample
standard deviation is 4.17 mV for the positive latch and 3.55 mV for the negative one, with
means of 42.6 and 42.9 mV (35.8 to 53.8 and 35.9 to 51.8 mV). The reset device added to each
latch moved the draw of every device behind it, so these samples differ from those of commit
1338969 (3.26 and 3.79 mV). The two latches' samples correlate with a coefficient of 0.37,
which points at the shared DAC reference. The sensitivity bench (`make sensitivity`, doc/design_review.rst) puts the input
pair's share at 2.1 mV, the regeneration devices' at 1.0 mV, the followers' at 0.9 mV and the
replica's tail copy at 1.1 mV.

The lowest usable HYSP per ratio is not given yet, because only four codes have been run. With
the baselines of the stress run (43 to 47 mV at ratio 4.9 after alternating traffic, and the
plan's 23 and 15 mV at ratios 9.9 and 14.9), the bench codes sit 21 mV or more above their
baselines at every corner, more than five times the measured sigma.

### Blocks

| figure | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| divider ratio at DIV 0 / 15 | 4.900 / 19.91 | 4.900 / 19.90 | 4.900 / 19.85 | 4.901 / 19.96 | divider_tb |
| string resistance (kOhm) | 65.1 | 70.7 | 71.7 | 59.1 | divider_tb |
| high-pass corner with 50 pF (kHz) | 48.9 | 45.0 | 44.4 | 53.8 | divider_tb |
| tap 63% settling, DIV 0 (ns) | 1.64 | 1.69 | 2.07 | 1.39 | divider_tb |
| follower source current (uA) | 15.03 | 14.98 | 15.01 | 15.06 | bias_tb |
| follower output common mode (V) | 0.759 | 0.873 | 0.705 | 0.761 | bias_tb |
| DAC reference unit current (uA) | 7.59 | 7.62 | 4.03 | 11.31 | bias_tb |
| bias power, follower currents apart (uW) | 85 | 77 | 46 | 132 | bias_tb |
| SAMPLE width at a 10 mV input, rising / falling CLK edge (ns) | 1.03 / 1.02 | 1.60 / 1.58 | 1.50 / 1.48 | 0.63 / 0.63 | clockgen_tb |
| CLK to SAMPLE (ns) | 0.14 | 0.22 | 0.22 | 0.09 | clockgen_tb |
| SAMPLE rise / fall time (ps) | 99 / 95 | 134 / 134 | 149 / 145 | 72 / 69 | clockgen_tb |
| worst node below VSS / above VDD12 (mV) | 42 / 60 | 83 / 82 | 53 / 62 | 56 / 46 | clockgen_tb |
| clock generator power (uW) | 10.1 | 7.9 | 7.9 | 12.8 | clockgen_tb |

The block benches run through `signoff sim records/NAME.toml BENCH --corner CORNER` on the
committed cells. The bias and clock generator rows come from the files of commit 1338969 with
the configuration's solver options, the divider rows from earlier runs with each bench's own
options (the divider has not changed since). SAMPLE lasts as long as the
slower latch takes to decide. In the block bench every node of the clock generator stays within
0.1 V of the rails at every corner, but in the tone run at ss_cold QF went 0.11 V past its rail.
The clock generator rows were not rerun after STROBE gained its delay (two 0.5u-long inverters
and a dlygate4sd3_1), which moves neither SAMPLE nor the nodes before it. Through the d_cosim
bridges the decoder takes 297 to 345 ps from STROBE to RXD in the receiver runs, against the
302 ps set in benches/decoder_rtl.inc from the kit-cell decoder at tt. The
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
