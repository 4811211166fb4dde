# Aparx receive front end: datasheet

Aparx receives the bipolar pulses of a supply-embedded bus and gives RXD to a 1.2 V
microcontroller. Each wire reaches the IP through a 50 pF off-chip capacitor and a 65 kOhm rppd
string to ground, which sets a 49 kHz high-pass corner and holds the pads at 0 V. A binary tree
of hv NMOS switches picks the tap for the ratio k = 4.9 + DIV, and an hv PMOS follower on each
tap lifts the signal by one |Vgs| into the latch input range. Two StrongArm latches evaluate on a
3 to 6 ns SAMPLE pulse made at both edges of the 20 MHz clock, so every pulse is looked at every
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

Pad protection is outside this IP.

## Results

DATASHEET_RESULTS

## Changes from the 180 nm SOI original

The receiver of "Transceiver Design for Supply-Embedded Communication in Differential
Automotive Networks" (Chapter 3) divides the bus with capacitors, buffers it with a resistively
degenerated differential stage and sets its hysteresis with MOS varactors, all in 5 V and 40 V
devices of an SOI process. Aparx has no 40 V devices: the bus reaches it through off-chip
coupling capacitors and an rppd string, and the only 3.3 V devices are the tap switches, the
level shifters and the followers. The latches run from a 1.2 V supply, and their hysteresis is
an on-chip current injected at the integration node instead of a varactor load.
