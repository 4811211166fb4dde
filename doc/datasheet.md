# Aparx receive front end: datasheet

Aparx receives the bipolar pulses of a supply-embedded bus and gives RXD to a 1.2 V
microcontroller. Each wire reaches the IP through a 50 pF off-chip capacitor and a 65 kOhm rppd
string to ground, which sets a 49 kHz high-pass corner and holds the pads at 0 V. A binary tree
of hv NMOS switches picks the tap for the ratio k = 4.9 + DIV, and an hv PMOS follower on each
tap lifts the signal by one |Vgs| into the latch input range. Two StrongArm latches evaluate on a
SAMPLE pulse that starts 0.1 to 0.2 ns after each edge of the 20 MHz clock at the CLK pin and
ends once both latches have decided (0.5 to 1.3 ns later), so every pulse is looked at every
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

Pad protection is outside this IP. The decoder is SystemVerilog (rtl/decoder.sv). Besides the
set, clear and hold and the reset synchroniser it has an internal CONFLICT flag, high for one
strobe period after a sample in which both latches hit, which is not a pin.

## Results

### Receiver

All figures in this section come from the clean-clone `.ci/run` of commit d2675fe (schematic).
The 32-bit pattern runs at ratio 4.9 with HYSP 15 and HYSN 8, the tone pattern at ratio 9.9 with
HYSP 10 and HYSN 8, and the 8-bit pattern at ratio 14.9 with code 8 on both latches. The tone
and 8-bit patterns start with the coupling capacitors at the baseline of dense traffic.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| bit errors, 32-bit pattern | 0 | 0 | 0 | 0 |
| delay, worst of 16 pulses (ns) | 26.27 | 27.00 | 26.98 | 25.86 |
| power at 2 Mbps (mW) | 0.268 | 0.247 | 0.187 | 0.365 |
| bit errors with the 1 MHz tone, ratio 9.9 | 0 | 0 | 0 | 0 |
| bit errors at 5 Mbps | 0 | 0 | 0 | 0 |
| 8-bit pattern decoded without error, 50 mismatch samples | | 50 of 50 | | |

The bench bus measured 2.19 V and -2.20 V peaks with 35.0 ns and 129.9 to 130.0 ns decay at every
corner.

![32-bit pattern at tt](img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in
the CI run of commit d2675fe.

### Thresholds

Thresholds are referred to the latch input with the follower gain measured in the same run
(`threshold` bench, slow ramps through the tap resistance at ratio 14.9, 2.25 mV a decision).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code 8, positive / negative latch (mV) | 36.00 / 35.94 | 51.74 / 51.72 | 33.68 / 33.72 | 33.75 / 33.74 |
| code 8, reference solver settings (mV) | 35.99 | 51.76 | 35.99 | 33.74 |

The first line comes from the CI run of commit d2675fe, the second from the same bench with
gear, `reltol=1e-4` and a 0.05 ns step limit (a scratch configuration outside the project), so
the committed solver options stay within one ramp step. At ss_cold the code-8 threshold sits 44%
above tt, outside the 20% aimed at (review finding F2).

Over the 50 fixed-seed mismatch samples at ss_cold of the same CI run, the sample standard
deviation is 9.13 mV for the positive latch and 7.71 mV for the negative one, against 8 mV in
the specification, with means of 52.3 and 51.4 mV (27.0 to 69.7 and 36.0 to 67.4 mV). The mismatch
draws follow the order of the devices in the deck, so these samples are not the same draws as
those of earlier runs. The step per code was last measured with the first clock generator (3.6
to 4.3 mV a code at tt over a systematic offset of about 9 mV), and the code-0 thresholds have not
been rerun since.

The lowest usable HYSP follows from the threshold windows of the plan (the baseline of dense
traffic plus three sigma below, and 0.47 of the pulse peak above). It is not given yet, because
the step per code and the baseline stress have not been rerun.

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
| SAMPLE width at a 10 mV input, rising / falling CLK edge (ns) | 0.79 / 0.78 | 1.32 / 1.30 | 1.20 / 1.19 | 0.54 / 0.53 | clockgen_tb |
| CLK to SAMPLE (ns) | 0.13 | 0.21 | 0.21 | 0.09 | clockgen_tb |
| SAMPLE rise / fall time (ps) | 95 / 92 | 125 / 128 | 139 / 140 | 67 / 65 | clockgen_tb |
| worst node below VSS / above VDD12 (mV) | 42 / 60 | 92 / 82 | 53 / 62 | 56 / 47 | clockgen_tb |
| clock generator power (uW) | 9.3 | 7.3 | 7.3 | 11.8 | clockgen_tb |

The block benches run through `signoff sim records/NAME.toml BENCH --corner CORNER` on the
committed cells, with the configuration's solver options for the clock generator rows (files of
commit eb9ee1f) and each bench's own earlier options for the others. SAMPLE lasts as long as the
slower latch takes to decide, and every node of the clock generator stays within 0.1 V of the
rails at every corner. The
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
