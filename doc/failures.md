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

**"Timestep too small" at the end of SAMPLE pulses (first clock generator).** Runs stop where the
delayed clock switches the edge-detector XOR at the end of a SAMPLE pulse. ngspice names a quiet node
next to an ideal source (IBIAS, RST_N, CLK, BH), and a pin capacitance on IBIAS did not help. A
slow ramp into a gate made the stops frequent: the 5 ns RC read by an inverter, or four starved
inverters in a row. Copies of the DAC load with a floating inner node, or with drain and source
both on DP, stalled the solver too. Partial fix: each starved inverter is followed by a plain
one, the DAC load copies are plain off devices, and every receiver deck limits the time step to
0.2 ns. With these the 32-bit run at tt completes. The runs at ss_cold, ss_hot and ff_cold, and
17 of 50 threshold samples at ss_cold, still stop, at the same instants in every sign-off run.

The later investigation below used the 2.3 us threshold bench at ss_cold with its fixed seeds,
in batches of 8 or 16 samples, and counted the samples that stop. One stop was taken apart
node by node. Sample 40 stops at 54.2 ns with the starved stage output DLY4 kicked to 1.45 V,
0.37 V above VDD12, as SH3 rises. The clock generator bench shows the same kick on every
starved stage at every corner (DLY1 from -0.69 to 1.97 V at ff_cold), because the long-channel
devices couple their input edge through their gate-drain capacitance into a node of a few fF.
The kick is a fault of its own, but it is not the whole cause of the stops.

- The receiver core and bias with an ideal SAMPLE source (0.1 ns edges through 50 ohm) did not
  stop in 16 of 16 samples and took 21,800 Newton iterations a sample. The same source behind a
  kit buf_4 did not stop either (8 of 8). Adding the three STROBE inverters gave 1 stop in 8.
- Every clock generator tried stops. Four starved stages and the kit XOR (the committed cut): 3
  stops in 16, 46,300 iterations. Four rppd and cap_cmim RC stages sensed by inverters, with a
  pass-gate edge detector: 32 in 50, 45,600 iterations. The same stages with a feedback
  capacitor that snaps each ramp: 2 in 7, 75,700 iterations, the stops at a snap. A chain of 40
  kit inverters: 9 of the 12 samples that ran to an end. Six kit delay cells: the operating
  point ends in NaN in 15 of 16 samples, and a chain of inverters needs node sets to find one.
- In the clock generator bench at ff_cold one stop (88.15 ns) came back at the same instant with
  KLU, with the truncation-error test switched off (trtol=1e6) and with ideal R and C in place of
  rppd and cap_cmim. It is a Newton failure, and the step then falls to its minimum without
  recovering. ngspice's node damping (`nodedamping`) did not help (4 stops in 8).
- Only `reltol=1e-4` completed every sample (16 of 16), at 91,000 iterations a sample, twice the
  default. `trtol=1` alone left 2 stops in 8, tighter vntol and abstol alone 4 in 8, reltol=3e-4
  5 in 9, backward Euler 1 in 2 at 117,000 iterations. The first 2 us of the 32-bit run at tt had not
  finished after 10 minutes of one core with reltol=1e-4 (on a loaded machine), so that setting
  does not fit CI.

The sign-off run of 2026-12-20 (`.ci/run` in a clean clone of commit 2fa95d9) stopped in 46 of its 113 runs. Each
stop falls at one of two instants. 29 fall where SAMPLE ends, at the SAMPLE width after a CLK
edge (4.1 to 4.6 ns after a rising edge and 5.1 to 5.7 ns after a falling one at ss_cold, 2.5
and 3.2 ns at ff_cold, 7.3 ns at ss_hot), where the delayed clock switches the XOR, and 2 fall
1.1 to 1.4 ns after an edge (8-bit pattern samples 38 and 48). The other 15 fall exactly at
the start of a rising CLK edge, the bench source's breakpoint at a multiple of 50 ns less 0.1 ns, after a quiet stretch in which
the 20 ns step limit lets the step grow. Three of those (prbs5m at tt, cmtone at ss_hot,
threshold sample 28) ran through their stop with a 2 ns step limit instead of 20 ns, which cost
3% more iterations on the first 1.5 us of the 32-bit run. The threshold bench at ss_cold with a
2 ns limit (`signoff sim` on a copy with that deck edited) stopped in 3 of 50 samples instead of
7, all three where SAMPLE ends, at the same 43,300 iterations a sample, and gave a sigma of 8.58
and 8.14 mV over the 47 that completed. That change is not made yet, because it needs a whole
sign-off run to show which rows it moves.

Options that are not used, and why. The trapezoidal method with cshunt=1e-16 stopped more often
(15 in 50 with the committed clock generator, against 7 in 50 with gear in the sign-off run) and moved thresholds of single samples by up to
14 mV against reltol=1e-4 (sample 2 at ss_cold: 15.5 mV against 29.3 mV), while gear at the
default tolerances stayed within one 2.25 mV ramp step of it. trap with xmu=0.4 moved the tt
threshold from 45.0 to 39.0 mV, cshunt=1e-15 to 41.5 and 39.5 mV, trtol=20 and reltol=3e-3 to
33.7 mV. The configuration therefore sets `method=gear cshunt=1e-16`, with a 20 ns maximum step
in every deck.

**Self-timed SAMPLE: no pulse reached the latch.** The first self-timed clock generator formed
its edge windows from three inv_1 each, about 50 ps at tt, and the XOR gates never pulled their
outputs below 0.2 V, so SAMPLE never rose. Fix: a dlygate4sd1_1 and an inv_1 per window (about
0.15 ns at tt, 0.2 ns at ss_cold).

**Operating point ended in NaN.** With the self-timed clock generator, 10 of 50 threshold
samples at ss_cold failed their operating point (gmin stepping, source stepping and the
transient start all failed). The bench clock sat at mid-rail at t = 0, and the SAMPLE latch
closes a loop through both latches' decisions whose only stable state is reset. Fix: the bench
clocks start low, and every deck with a clock generator sets `.nodeset` on the SAMPLE latch
(SQ at 0). All four samples retried with the nodeset found their operating point.

**DAC cascode gate pumped above VDD12.** An on bit passed VBNC to its cascode gate through an
NMOS alone. VBNC sits at 0.62 V at ss_cold, so that switch barely conducted, and the cascode gate
of bit 3 was pumped to 1.24 V by the evaluations through its coupling to DN. Runs at ss_cold
stopped where it floated. Fix: a transmission gate per bit. Of the 20 samples that had stopped
or failed at ss_cold, 18 then ran through.

**SAMPLE latch nodes kicked past the rails.** With a nand3_1 holding SQB, the rising SQ kicked
SQB 0.15 V above VDD12 at ss_cold, and a nand2_2 for SQ made it 0.18 V. Fix: RSTB and DONEB are
combined in an and2_1 ahead of a nand2_2 for SQB, with SQ on its bottom input. The clock
generator bench then shows at most 0.12 V past a rail at ss_cold, inside the kit delay cell, and
under 0.1 V at the other corners (listed in signoff/pending).

**Stops at the start of a CLK edge.** After the solver and DAC fixes, the remaining stops fell
at rising CLK edges, mid-edge, with the input inverter at its trip point and the rest of the
circuit quiet. One such sample (9 at ss_cold) stopped with a 2 ns step limit and
`abstol=1e-10`, and ran through with 0.5 ns bench clock edges instead of 0.2 ns, or with
`vntol=1e-7`, each at the same iterations. A tighter truncation test (`trtol=3`) ran through
at 28% more iterations. Partial fix: 0.5 ns clock edges on every bench (still
sub-nanosecond), and `abstol=1e-10 vntol=1e-7` with a 2 ns step limit in every deck. Stops
remain (open): threshold sample 12 at ss_cold, the 32-bit run at ff_cold, the tone runs at tt
and ff_cold, 8-bit sample 10 and the threshold bench at the crossing sf (signoff/pending).

**Stops in the solver: the cause.** Every remaining "timestep too small" was traced, with the
kit's PSP 103 Verilog-A compiled by OpenVAF into a copy that prints its terminal voltages when
its noise-node conductance goes out of range, and with `set ngdebug`, which names a NaN node:

- The failing step starts from a good solution. Within it, the Newton iterate of a
  regenerating latch diverges: at the stop of threshold sample 12 at ss_cold the cross-coupled
  NMOS of the negative latch sat at Vgs = -89.6 kV and Vds = -5.5 kV. PSP 103 has no `$limit`,
  so nothing pulls such an iterate back, and the model then returns NaN.
- After a failed Newton solve ngspice cuts the step by 8 and tries again, but it keeps the
  failed iterate as the previous solution. The built-in models predict their starting point
  from their accepted states; OSDI models are evaluated at that previous solution, so every
  retry starts from NaN and the step falls to its minimum. The node that the message names is
  only the first NaN node in node order (a bench node), never the cause.
- The divergence comes with a large step taken into a fast event: about 100 ps steps while a
  latch decides (sample 12: 94 and 107 ps before the stop), or a 2 ns step into a clock edge
  that has no breakpoint. A bench clock made of tanh edges, which sets no breakpoints, stopped
  6 of 6 decks within their first edges; the PULSE clock stops rarely because every edge is a
  breakpoint, after which ngspice restarts with a short step.
- Options only change which steps are taken: `itl4=3` and `itl4=100` stop at the identical
  time, Sparse 1.3 stops where KLU does, `method=trap` stopped 2 of the first 11 threshold
  samples at ss_cold, `rshunt` moved stops, and `reltol=1e-4` ran 14 of 14 samples through at
  2.4 times the iterations.

Fix: the benches include benches/step_comb.inc, seven dummy PULSE sources on unconnected
nodes that put a breakpoint every 0.1 ns from 0.05 to 2.75 ns after each CLK edge. ngspice
restarts with a short step at each breakpoint, so no step longer than about 0.1 ns enters the
clock inputs' switching or a decision, and the Newton iterates stay near the solution (3.6
iterations a time point against about 7 before). Batches on the decks that signoff writes, with
only the comb added: threshold sample 12 at ss_cold, 8-bit sample 10 at ss_cold and the 5 Mbps
run at ff_cold, which all stopped before, ran to the end, and so did the same threshold sample
with the comb at 0.2 ns spacing or with a 10 ns step limit. The comb costs iterations where the
circuit was quiet: 1.43 times at tt (3 us of the 32-bit deck) and 1.57 times on the threshold
sample, and 0.60 times at ff_cold, where the stops' rejected steps had cost more than the comb.
`method=trap` with the comb took 14% fewer iterations on the threshold sample and moved its
positive threshold by one ramp step (2.25 mV); the configuration keeps gear.

**Tone run at ss_cold timed out.** With the comb, a receiver run over 16.5 us takes about 46
minutes of one core, and the tone run at ss_cold, run by `signoff sim` beside twelve other
runs on the eight cores, was ended by its 75-minute time-out before the pattern ended. Fix: the
receiver benches of signoff/aparx.toml allow 150 minutes, three times a run on a free core.

**CI ended by its two-hour limit.** The clean-clone CI run of commit c60c60f did not end within
the 7,200 s that CI allows. Its sign-off run needed about 1,600 CPU minutes. The 50 samples of
the 8-bit pattern took 56% of that, and the planted fault reruns a whole 32-bit run on one
core after every other run has ended, because signoff checks faults last. With the tone runs
queued behind the 8-bit samples, the last 40 minutes of such a run keep only one to four cores
busy. Fix, in three steps, each checked in a clean-clone `.ci/run` (the first two were stopped
part-way, once the next step was ready):

- With the breakpoint comb in place, the trapezoidal method no longer stops. The run of commit
  fa99e4e (trap, comb every 0.2 ns from 0.05 to 3.05 ns, 10 ns step limit) ended the 98 runs
  that it reached before it was stopped for the next step, with no stop. The 32-bit run at tt
  took 291,645 iterations instead of 426,055, a threshold sample 41,800 instead of 60,900.
  Its sigma over the 50 threshold samples was 8.07 and 8.73 mV, against 8.04 and 8.83 mV with
  gear.
- `trtol=10` took about 7% fewer iterations, but it is not used. Against a reference run of
  threshold samples 1 to 3 at ss_cold (gear, `reltol=1e-4`, `trtol=1`, the 0.1 ns comb and a
  2 ns step limit, 178,000 iterations a sample), it moved single thresholds by up to 5.7 mV
  (sample 1, positive latch: 57.35 against 63.08 mV) and lowered the 50-sample means by
  1.9 mV, while gear and trap at the default trtol stayed within one 2.25 mV ramp step of the
  reference. Its 7.48 mV sigma for the positive latch (run of commit 96411be) came from that
  error, not from the circuit.
- The configuration of commit dd17657 keeps trap at the default trtol with `abstol=1e-9` and
  `vntol=1e-6`, which gave the reference's thresholds within one ramp step on the same three
  samples (positive latch 62.05, 62.98 and 67.38 mV against 63.08, 60.79 and 65.30 mV), at
  39,200 iterations a sample. The comb starts at 0.65 ns with one extra breakpoint at 0.25 ns,
  because the clock source's own breakpoints at 0 and 0.5 ns already restart the step there
  (3% fewer iterations), and every run ends 25 ns after its last RXD sample. In the CI run of
  that commit the 32-bit run at tt took 274,899 iterations, a threshold sample 38,900 and an
  8-bit sample 71,100, and no run stopped. The tone runs ended with 0 bit errors at every corner.

The CPU seconds of an iteration are not steady on this machine: the 8-bit samples took 4.6 to
4.75 ms an iteration in the run of commit fa99e4e, 5.9 to 7.3 ms in that of commit 96411be an
hour later and about 7.8 ms in that of commit dd17657, always eight runs side by side, while
vmstat showed 6 to 12% of the CPU time taken by the host. The CI time moves with that, and it
stays over the 45 minutes that it must not pass (signoff/pending, ci_time).


**Latch bench lost its code-8 hit.** Before the DAC transmission gates, latch_tb at tt found no
code-8 hit within 100 mV and gave a step of 0.17 mV a code at ss_cold, because the floating
cascode gates left the DAC current undefined. Fix: the transmission gates above; latch_tb runs
at every locked and crossed corner since.

**Fault patch no longer applied.** The transmission gates changed the lines around the DAC
cascodes, so tests/faults/dac_on_inp_side.patch failed to apply. Fix: the patch was rebuilt from
the new cell with the same six changes.

**RC delay stages with a resistor on the sensing inverter.** An rppd that hung on the output of
the inverter that senses the ramp moved its threshold at ss_cold, so the ramps ran 0.18 V past
the rails and SAMPLE reached 6.3 ns. Fix: each resistor is driven by a second inverter, so the
sensing inverter carries one gate only. The RC clock generator was not kept, because it stopped
more often than the committed one (above).

**Clock generator bench read the wrong supply.** A `.csparam` named `vdd` shadowed the node
`vdd`, so `0.5*vdd` took the whole node waveform and every measure failed. Fix: the parameter is
named `supply`.

**Bench DAC reference collapsed.** In the latch bench the ideal 2.5 uA diode reference had no
decoupling, and the DAC cascode gates pulled VBNC from 0.8 V to 0.33 V. Fix: the bias block
decouples VBN and VBNC, and bench references get the same decoupling.

**Transmission-gate clock generator: candidates that failed.** A nodeset on the state bit Q
failed the operating point (Q is reached only through pass gates); a nodeset on QB works. With
Q selecting between the clocks instead of the clock selecting between Q and its complement, the
pass-gate overlap shorted CLKT to CLKB at every change of Q and pulled CLKT below 90%. DECPB from
an inv_1 went 115 mV below VSS at ss_cold (inv_2: 95 mV). QB and QT as inv_1 let QT be bumped by
0.24 V at ff_cold. A two-stage SAMPLE driver with 118 ps edges failed 3 of 50 threshold samples
at ss_cold, two at the operating point and one in a slow decision. A single STROBE inverter
stopped a run at 1.226 us in a decision.

**Thresholds 21 mV low without the comb.** With the breakpoint comb removed and a 2 ns step
limit, the trapezoidal method put the code-8 threshold of the kit-cell self-timed clock
generator at 37.6 mV at ss_cold, where a reference run (gear, `reltol=1e-4`, 0.05 ns step limit)
gives 58.5 mV. The threshold is set within tens of picoseconds of the SAMPLE edge, and long
trapezoidal steps into that edge lost it. Fix: the transmission-gate clock generator, whose
sharp edges keep the steps short where it matters, and `chgtol=3e-15`. Checked at ss_cold alone,
that option looked right, but with the plain PULSE bench clock it left ss_hot at 37.0 mV and
ff_cold at 30.7 and 22.5 mV against a 40.5 mV reference, and `trtol=3` was the cheapest set
within one ramp step at all four corners on that clock (trtol 4 and 5 were 4.2 and 15.7 mV off at
tt, `reltol=5e-4` 4.3 mV). With the corner-drawn bench clock of commit d2675fe the committed
`chgtol=3e-15` gives 36.00, 51.74, 33.68 and 33.75 mV at tt, ss_cold, ss_hot and ff_cold, against
35.99, 51.76, 35.99 and 33.74 mV from the reference (gear, `reltol=1e-4`, 0.05 ns step limit, a
scratch configuration), so every corner is within one 2.25 mV ramp step. An option set is
therefore checked at all four corners, never at ss_cold alone.

**Stops at CLK edges at ff_cold.** With the bench clock as a PULSE source (0.5 ns ramps into two
kit buffers), the 32-bit run at ff_cold stopped with "timestep too small" at 4.95 us, at the
start of a CLK edge, while tt and ss_cold ran through. gear stopped at 0.35 us, a 1 ns step
limit at 8.43 us and `reltol=5e-4` at 9.60 us, always at a CLK edge. In the gear run the last
accepted steps were 0.05 and 0.1 ns long from the ramp's start, and the next one would have
carried the first kit buffer through its switching point in one step; its Newton iterate
diverged, as in review finding F7. A 20 ps source ramp stopped at 8.40 us, at the start of an
edge. Fix: the source ramp is a PWL with corners at 40, 50 and 60% of the swing, which forces
time points where the first buffer switches (benches/clock.inc). The same run at ff_cold then
ended (192,823 iterations); ten corners a ramp ended too but took 224,188 iterations.

**Stop while a latch resolved near its threshold.** In the first sign-off run with the
transmission-gate clock generator and the corner-drawn bench clock, threshold sample 12 at
ss_cold stopped at 0.776 us, 1.45 ns after a CLK edge, while the positive latch resolved an input
close to its threshold (OP 0.40 V, ON 0.61 V in the last accepted step). The same sample had
ended with the plain PULSE clock. Both latches' set-reset stack nodes (NB1) had reached 0.16 V
below VSS earlier in that run: in the NAND latch the device under OP or ON turns off as that node
falls, and when the latch already holds the same decision the device below it is off too, so the
node floats while the falling gate still pulls on it. Fix: the decision is held by a keeper
between two single pull-downs, driven by inverters on OP and ON, so no node of the latch hangs
between two series devices at those edges. Sample 12 then ran through. The lighter load on OP and
ON moved the nominal code-8 threshold from 56.2 to 51.7 mV at ss_cold and from 40.4 to 36.0 mV
at tt.

**Keeper flipped 39 ns into the run.** In the clean-clone CI run of commit eb9ee1f, 8-bit sample
35 at ss_cold stopped at 38.9 ns, before the first CLK edge. The operating point had left the
negative latch's keeper near its balance point (HITR 0.73 V, HITB 0.18 V), and it flipped in one
2 ns step. Fix: the receiver decks set both keepers to "no hit" by nodeset (benches/receiver.inc).
The threshold bench, whose 54 runs in that CI run all ended, keeps the search's own start.

**Current-defined tail stopped the solver at slow decisions.** The latch was first rebuilt with
a current-defined tail. A 60 uA source under the SAMPLE switch still let the switch pull TAIL
down by 0.4 V at every SAMPLE edge, which dragged both follower outputs down by 0.24 V through
the pair's gates and cut the input difference by a fifth during the decision. Its code-8
threshold ran from 49.5 mV (ss_cold) to 76.4 mV (ss_hot). A 30 uA tail that flowed through the
reset too, with a replica pair whose gates sat 42 mV apart setting the DAC unit, gave 40.4 to
42.8 mV at tt, ss_hot and ff_cold. It stopped the run at ss_cold: the pair takes about 1 ns to
pull DP and DN down to where the regeneration devices turn on, ngspice had grown its step to
0.35 to 0.62 ns by then, and the Newton iterate of the step that held the regeneration diverged
into the NaN chain of review finding F6. A 0.5 ns maximum step stopped earlier at all four
corners. A 1 ns maximum step, `trtol=3` or a 60 uA tail ran through at ss_cold, but gave 27.1 to
31.6 mV there depending on the setting. On the way, that replica's mirror gave the DAC cascode
gate half a unit's current, which left VBNC 33 mV above VBN, put the unit devices in triode and
made the DAC 53% strong; the cascode-gate diode takes a whole unit's current since. Fix: the bare 4u/0.13u tail switch stays, so every
decision ends within a few hundred picoseconds of the SAMPLE edge, and the sigma comes down with
a 16u/0.5u pair and 4u/0.5u regeneration devices instead (3.99 and 4.23 mV at ss_cold with 8u
kickback dummies, 3.26 and 3.79 mV as committed). None of the runs of the clean-clone CI run of
commit 1338969 stopped.

**DAC bits not binary.** The narrow-width effect of the PSP model gave a single 7.2u DAC device
1.47 times the current per micrometre of the 0.9u unit at ss_cold (35.6 uA against 24.2 uA for
bit 3), and 1.1 to 1.25 times for bits 1 and 2. Fix: each bit is drawn as fingers of the unit
width (ng = 2, 4, 8), and the load copy on DP has the same fingers.

**Neighbour's kick through the shared followers.** With the 16u pair, the code-8 threshold of
either latch at ss_cold was 36.8 mV alone on the followers and 44.7 mV beside its neighbour, and
at code 15 75.4 against 99.0 mV; without kickback dummies the code-8 figure beside the
neighbour was 62.2 mV. The neighbour decides a large input at the same SAMPLE edge, and the
charge its gates take pulls OUTP and OUTN apart in proportion to that input. Fix: dummies of
20u/0.5u (1.25 times the pair's width) with source and drain on the opposite node. Dummies of
8u, 12u, 16u, 20u, 24u and 32u moved the code-8 difference from +7.8 to +4.8, +1.2, -0.8 and
-3.1 mV and past the ramp, and the code-15 difference from +23.6 to +15.3, +9.2, +4.1 and
-0.9 mV (scratch runs of the neighbour decks at ss_cold).

**A follower pair for each latch did not stop the neighbour's kick.** Each latch was given its
own follower pair at half the width and current, so that the tap load and the power stayed the
same. With the 20u dummies of the shared design, the code-8 threshold at ss_cold came out at
47.0 mV alone and 52.0 mV beside the neighbour, and the code-15 threshold beside the neighbour
passed the top of the ramp (104.5 mV, against 97.5 mV alone). The neighbour's kick reaches the
shared taps through the large gate-source capacitance of its own followers, and the taps sit
behind the divider's 4.1 kOhm at ratio 14.9. Fix: none; the shared followers with the 20u
dummies stay, which put the two figures within 0.5 mV at code 8.

**Gate offsets by `alter` had no effect.** The first sensitivity bench changed `delvto` of one
PSP instance with `alter` before each run. `show` printed the new value, but no threshold
moved. Fix: the sensitivity bench runs on copies of the latch, buffer and bias with a voltage
source in series with the gate of each studied device (scripts/offset_cells.tcl, `make
sensitivity`), set by `alterparam` and `reset`. A string comparison in its control loop
(`if $label ne nominal`) was read as a vector name and voided the run; the loop compares the
index instead.

**The keeper nodeset did not hold, and would not survive extraction.** The nodeset of commit
d2675fe on both keepers held only while the direct operating point converged. At ss_cold gmin
stepping ended with both keepers at their balance point (0.472 V), and at tt and ff_cold with
a hit held, whatever the nodeset asked. Once rx_core is extracted its inner nets are renamed,
and ngspice only warns about a nodeset on a node that does not exist. Fix: a 0.5u/0.13u PMOS
from RST_N holds HITB high in each latch while the decoder is in reset, so the operating point
has one solution, and the receiver decks name no net inside rx_core. Every post script now
fails a run whose log shows a "non-existent node" warning (scripts/check_log.tcl for the
benches that have no figures of their own).

**A clear of HIT raced STROBE.** HITB rose only through the 0.3u/0.5u keeper PMOS, so a clear
settled 0.31 to 0.65 ns after the decision against 0.03 to 0.14 ns for a set. Fix: keeper PMOS
of 0.5u/0.13u, which act as the pull-ups of a clear, with 2u pull-downs to keep the ratio.

**STROBE still came too early after a slow decision.** With the stronger keeper and the three
inverters of STROBE, HIT settled only 161 ps (tt), 193 ps (ff_cold) and 582 ps (ss_cold) before
STROBE (prbs at each corner on the files of this fix, no mismatch). The worst cases are
near-metastable decisions: OP and ON hung together at about 0.6 V for 0.2 ns at ff_cold, DEC and
so the end of SAMPLE followed the NAND's early switching point, and the keeper flipped only once
the latch resolved. Taking DEC from the sense inverters instead of OP and ON gained only 37 to
49 ps at ff_cold, so it was not kept. Fix: STROBE goes through two 0.5u-long inverters and a
dlygate4sd3_1 (629 ps at ff_cold and 995 ps at tt in the same scratch runs).

**A second delay cell cost 12% of the iterations.** Two dlygate4sd3_1 gave 714 ps at ff_cold,
but the 32-bit run at tt took 271,049 Newton iterations against 241,694 with one cell and
235,197 in the CI run of commit 1338969, and the threshold bench 38,239 against 34,651 (33,381
with none). The second cell switches after the step has grown again behind the SAMPLE edge, so
each of its edges costs a new run of short steps. Fix: the long first stages, whose delay falls
inside the burst of the SAMPLE edge (35,887 iterations on the threshold bench and 255,661 in the
32-bit run at tt).

## Decoder

**Receiver run stopped at 150 to 230 ns with "timestep too small".** The kit's tie-high cell
on the synchroniser input has an inner node held only by a diode-connected NMOS, and the solver
stalled on it (it named a pad node as the culprit). Fix: the flop input is tied straight to
VDD12.

**The vvp path in the decoder cell stayed literal.** With `sim_args=["$ROOT/build/decoder.vvp"]`
in cells/decoder.spice, signoff copied the line as it was, ngspice read it as
`$root/build/decoder.vvp`, Icarus printed "Unable to open input file" and d_cosim warned of
mismatched input counts (4/0). signoff resolves `$ROOT` only in deck lines, where it also links
the vvp into the run folder. Fix: the d_cosim model lives in benches/decoder_rtl.inc, which
benches/receiver.inc includes, and the cell refers to it by name.

**Time reversal at every strobe with a 1 ps d_cosim delay.** To keep the decoder's timing in the
cell, a d_buffer there carried the delay and the d_cosim model had `delay=1p`. At every STROBE
edge ngspice then rejected a step and went back about 8 ps behind the time that Icarus had
already reached ("XSPICE time is behind vtime", "time reversal in Icarus Shim VPI"). Fix: the
d_cosim model carries the delay itself (237 ps), which keeps its output events ahead of any
step that ngspice takes back near an edge.

**The kit-cell delay depended on the step limit.** The STROBE to RXD delay of the kit-cell
decoder read 323 ps (rising) and 335 ps (falling) with a 0.5 ns step limit, 304 and 313 ps with
50 ps, and 296 and 308 ps with 10 ps or 2 ps. The d_cosim delay is set from the converged
figures, and benches/decoder_delay.spice keeps the 10 ps limit.

**The receiver decks stop at 149.9 ns at tt without the kit-cell decoder.** On the files of
commit 34addc7 (2 ns step limit, no breakpoint comb) the 32-bit run at tt stops with "timestep
too small" at 2.90 us with the kit-cell decoder, and at 149.9 ns, 0.15 ns into a rising CLK
edge, with the d_cosim decoder. The same deck with the decoder replaced by its four pin
capacitors and a resistor on RXD, without any XSPICE device, stops at the same instant, so the
stop comes from the circuit's step sequence and not from d_cosim, as in the clock-edge stops of
review finding F7. With trtol at 1 (no `xtrtol`) the d_cosim deck passed 155 ns, and with the
breakpoint comb of commit 4af81a9 it ran the whole pattern. The comparison of the two decoders
in doc/design_review.rst (F8) was made with that comb in both decks.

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

## Planted faults

**The DAC-side fault was not caught.** With the DAC moved to the INP-side node of both latches
(the first tests/faults/dac_on_inp_side.patch), the 32-bit run at tt completed in the sign-off
run of 2026-12-20 with 0 bit errors and a 30.0 ns delay, the same figures as the receiver
itself, so row function_typical did not fail. Both thresholds had changed sign, so both latches
hit between pulses, the decoder held RXD, and each pulse still made exactly one latch hit. With
the self-timed clock generator that faulted run stopped with "timestep too small" at 8.35 us; a
local `signoff sim` counted the stopped row as failed, but the clean-clone CI run did not count
the fault as caught ("no item of spec:function_typical went from pass to fail"), and a stop is
not a figure anyway. Fix: the patch now moves the DAC of the positive latch alone, as the plan
has it. It appends to cells/rx_core.spice a copy of the latch with the DAC on DP (signoff takes
only the listed subcircuit from cells/latch.spice, so a copy there was dropped) and points XLP
at it. The negative latch keeps its threshold, so after a negative pulse RXD returns high as
soon as the tail of the pulse is above the faulted latch's negative threshold: in the faulted
32-bit run at tt, before the comb, RXD went low at 2.827 us and back high at 3.152 us, where the
pattern holds it low until 4.3 us. That run still stopped in the solver at 11.65 us. With the
breakpoint comb the faulted run at tt ends with 7 bit errors, so row function_typical fails on a
figure (`signoff sim signoff/aparx.toml prbs --corner tt --samples 0` on a patched copy of the
files of commit f2ec38f), while the receiver itself decodes the same pattern without error.

**The DAC-side fault gave no figure.** Aimed at the code-8 window rows, the faulted threshold
bench ended without a figure, because the faulted positive latch hits at zero input and the
threshold script failed with "the latch output was already high at the start of the ramp".
signoff takes a run without a figure as no catch. Fix: a latch that hits from the
start of its ramp has its threshold found on the other ramp, where its output falls again, so
the faulted run at tt reads -33.07 mV and row code8_threshold_pos fails on a figure
(`signoff sim signoff/aparx.toml threshold --corner tt --samples 0` on a patched copy).

**Latch bench could not find code 0.** At the crossed corners the latch bench of commit
d10d1aa failed at every crossing with "the measure vt0 found nothing": code 0 now sits within a
millivolt of zero, and the bench's ramps started at zero, where the code-0 latch had already
hit. Fix: the ramps start at -5 mV (benches/latch_tb.spice).

**Stale fault patch.** The patch carries a whole copy of the latch, and commit 1338969 landed it
as generated before the kickback dummies were widened from 8u to 20u, so the faulted latch was
not the committed one apart from its DAC. Its CI run caught the fault all the same. Fix: the
patch is regenerated, and the unit test fault-1 writes it afresh from the committed cells and
fails when it differs from the committed one.

## Records

**Every tap period read as unrecovered.** The first tap measurement of the kick record ended
each period at the next SAMPLE crossing of half the supply, so every period read 25 ns, because
the SAMPLE edge couples about 6 mV into the taps before it gets there. Fix: each period ends
0.25 ns before the next SAMPLE rise, the point the next rest level is taken from.

**Bus pulse inside the idle window.** The first idle window of the kick record ran to 1.29 us and
took in the period where the first bus pulse starts at 1.3 us, which gave one unrecovered period
at ss_cold (24.7 ns). Fix: the window ends at 1.27 us.
