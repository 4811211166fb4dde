# Design failures

Each entry is a failure met while designing the receiver, with its cause and the fix.

## Bench bus

**Charge pulses at half height.** The bare three-switch transmitter leaves each flying
capacitor at half the bus voltage after a discharge, so the next charge pulse came out about
half as high as the discharge pulse (1.2 V against 2.2 V). Fix: the bench's node supply sets
both capacitors to a fixed level before every charge state, so both polarities peak at 2.2 V.

**Peaks 8% low.** The 4 ns conductance ramps of the switches cut the 35 ns pulse to 2.02 V.
Fix: the pattern generator scales the bus level by the share of the peak that the ramps leave,
measured on the bus alone (2.20 V on both polarities after the fix).

## Divider

**Comment after an instance.** A comment on the same line as a subcircuit instance was read as
a port ("divider_side has no .subckt gate"). Fix: comments stand on their own lines.

**String too slow at 2 um width.** The wide strips' capacitance gave a 63% tap time of 2.9 ns.
Fix: 0.5 um strips (1.65 ns at tt).

**Ratio off by 1.2% at the corners.** With one strip per leg the contacts took a different share
of each leg, and they follow neither the sheet-resistance corner nor its temperature coefficient.
Fix: every leg is built from strips of about 1.4 kOhm, in series or in parallel (0.32% worst).

**Gate rail collapsed to 0.5 V.** The first bleed (0.5u/20u with its gate on VDD33) drew 8 to
15 uA from the diode. Fix: a 0.5u/10u bleed with its gate on VDD12 (0.35 to 1.5 uA), which also
drops the rail furthest at the fast corner, where the switch Vgs limit bites.

**Code 10 ran as code 14 in the divider bench.** A DIV2 source never returned low. Fix: the
corrected PWL.

## Latch and clock generator

**Negative threshold at code 8.** The DAC switch junctions on DN made it fall slower than DP,
so INP won at zero input. Fix: DP carries a copy of the DAC's drain load.

**Threshold fell with the code** (75.7 mV at code 0, 62.2 mV at code 15). With the switches on
DN, the load on DN changed with the code and outweighed the DAC current. Fix: every bit's
cascode drain stays on DN and the bit is switched below it, later at the cascode gate.

**Off cascodes fed DN late in the evaluation.** An off bit had its cascode source lifted to
VDD12, and once DN fell below VBNC less a threshold the cascode conducted from VDD12 into DN. The
first copy load on DP, an off cascode with its source on VDD12, did the same on DP. Fix: an off
bit pulls its cascode gate to VSS, and the copy on DP is a device with gate and source on VSS.

**DAC current left DN low after reset.** The DAC current through the precharge device put DN
below DP before each evaluation, by an amount that follows the PMOS strength over corners.
Fix: a PMOS shorts DP and DN while SAMPLE is low.

**Code 8 at 87 mV.** The step was about 10 mV a code with 1.5u units on the replica's 2.6 uA.
Fix: 0.9u units, giving 44 mV at code 8 at tt.

**SAMPLE 6.5 ns wide at ss_cold** with the first RC delay. Fix: a shorter resistor, later the
starved-inverter delay.

**"Timestep too small" at the end of SAMPLE pulses (open).** Runs stop where the delayed
clock switches the edge-detector XOR at the end of a SAMPLE pulse. ngspice names a quiet node
next to an ideal source (IBIAS, RST_N, CLK, BH), and a pin capacitance on IBIAS did not help. A
slow ramp into a gate made the stops frequent: the 5 ns RC read by an inverter, or four starved
inverters in a row. Copies of the DAC load with a floating inner node, or with drain and source
both on DP, stalled the solver too. Partial fix: each starved inverter is followed by a plain
one, the DAC load copies are plain off devices, and every receiver deck limits the time step to
0.2 ns. With these the 32-bit run at tt completes. The runs at ss_cold, ss_hot and ff_cold, and
17 of 50 threshold samples at ss_cold, still stop, at the same instants in every sign-off run.
`reltol=1e-4` or `trtol=1` got the failing ff_cold run through, at 1.7 to 1.9 times the CPU
time, and the trapezoidal method also got through it and stopped in fewer threshold samples (2
of 12 against 4 of 12). The cause is not found yet.

**Bench DAC reference collapsed.** In the latch bench the ideal 2.5 uA diode reference had no
decoupling, and the DAC cascode gates pulled VBNC from 0.8 V to 0.33 V. Fix: the bias block
decouples VBN and VBNC, and bench references get the same decoupling.

## Decoder

**Receiver run stopped at 150 to 230 ns with "timestep too small".** The kit's tie-high cell
on the synchroniser input has an inner node held only by a diode-connected NMOS, and the solver
stalled on it (it named a pad node as the culprit). Fix: the flop input is tied straight to
VDD12.

## Bias and buffer

**VBNC did not fit under 1.08 V.** Stacked diodes put the cascode gate near 1.2 V at ss_cold.
Fix: the bottom device of the reference takes its gate from the cascode drain, and VBNC comes
from a cascode copy over a 1u/8u device in triode. An rppd resistor was rejected there because
its drop falls when hot, where the unit needs the most headroom.

**Follower offset from the current sources.** The 32u/1u source mirrors ran in weak inversion
and mismatched by about 1%, which is about 1.2 mV at the latch. Fix: 2u/4u units in strong
inversion (0.4% sigma).

**Turn-around cascode starved at ss_cold.** Longer mirror devices raised the PMOS stack and left
the hv cascode 0.09 V. Fix: the PMOS cascodes sit in their own wells with body tied to source
(0.58 V left).

**Follower pair sigma of 1.8 mV.** 24u/1u followers were too small for the 1.4 mV share of the
threshold sigma. Fix: 48u/1u (1.28 mV from 10 samples at tt), with the replica follower resized
to keep the same current density.

**Unit current fell to 2.07 uA.** The larger followers lowered the common mode and so the replica
current. Fix: the PMOS mirror ratio went from 11.5 to 9 per unit.

**Bias bench measured the wrong gm.** A single degenerated device gave a Gm/I of 2.35 instead of
the pair's differential gm, and a 1 mV step drowned in the pair's own offset under mismatch. Fix:
a pair sharing the full tail, stepped to +5 mV and then -5 mV.

**Bench measures failed on their second pass.** `.meas ... param=` lines ran twice and failed the
second time. Fix: the figures are computed in `.control` and a failed measure ends the run with
an error.
