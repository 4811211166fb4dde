# Aparx receive front end

Aparx is the receive front end of a supply-embedded communication node on IHP SG13G2. It turns
the bipolar pulses of a twisted pair, behind two off-chip coupling capacitors, into RXD for a
body-electronics microcontroller: a positive pulse sets RXD and a negative one clears it. The
bus is scaled down by an rppd divider, lifted into the 1.2 V domain by an hv PMOS follower pair,
and decided by two StrongArm latches with current-injection hysteresis DACs, clocked on both edges
of a 20 MHz clock. This is the first cut on transistors, simulated as schematics.

```
 BH --||-- PADH -- divider --TAPH--+                 +-- latch (HYSP) ------------ HITP --+
       50p                         +-- buffer --OUTP/OUTN                                 +-- decoder -- RXD
 BL --||-- PADL -- divider --TAPL--+                 +-- latch (HYSN, inputs crossed) -- HITN --+
 DIV[3:0] -- level shifters -- tap tree      CLK -- clockgen -- SAMPLE (latches), STROBE (decoder)
 IBIAS -- bias -- follower sources, DAC unit current from a replica of the latch input device
```

## Results

Figures from the sign-off run `signoff run signoff/aparx.toml` of 2026-12-20 on a clean clone
of the circuits as committed, read from its run folders, all from schematics with estimated wire
loads. That run had not reached its verdict when the table was written.
No layout is drawn yet, so no figure is extracted, although the specification asks for extracted
figures in several rows.

| row | limit | figure | status |
|---|---|---|---|
| function_typical: bit errors, 32-bit pattern, ratio 4.9, tt | 0 | 0 | met |
| power at tt, 2 Mbps | 0.8 mW | 0.265 mW | met |
| delay, worst pulse, every corner | 100 ns | 30.0 ns at tt; not measured at ss_cold, ss_hot, ff_cold | open |
| bit errors, ratio 4.9, every corner | 0 | 0 at tt; not measured at ss_cold, ss_hot, ff_cold | open |
| threshold sigma, positive latch, ss_cold, 50 samples | 8 mV | 8.96 mV over the 33 samples that ran | open |
| threshold sigma, negative latch, ss_cold, 50 samples | 8 mV | 7.48 mV over the 33 samples that ran | open |
| yield, ratio 14.9, code 8, ss_cold, 50 samples | 48 of 50 | not measured: some of the 50 runs stop in the solver; every completed run decoded the pattern | open |
| bit errors with the 1 MHz common-mode tone, ratio 9.9 | 0 | not measured at ff_cold (solver stop at 1.55 us, from `signoff sim` of cmtone at ff_cold); other corners not read | open |
| model threshold against the core | 6 mV | model not built | open |
| decoder bench, slack and routing | 0 failures, slack 0 | SystemVerilog decoder not built | open |

"Not measured" means that ngspice stopped with "timestep too small" before the end of the run,
always where a SAMPLE pulse ends (at 9.85 us at ss_cold, 5.60 us at ss_hot and 4.33 us at
ff_cold in the 32-bit runs). Such a run counts as a failure, and every open row is listed with
its reason in `signoff/pending`. doc/failures.md gives what is known of the cause.

A run of the prbs deck at tt took 767 s on one core (12.8 minutes, measured as wall-clock time with the
other seven cores busy with single-thread runs), against the 5 minutes aimed at. The receiver
holds about 300 PSP transistors, and each costs the same per solver iteration whether it
switches or not. A whole sign-off run takes more than an hour on 8 cores, against the 30 to 45 minutes aimed at;
the 50 pattern8 samples at ss_cold alone take about 40 minutes of it.

![32-bit pattern at tt](doc/img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck leaves at tt.

## Commands

    make          # the receiver on the 32-bit pattern at the typical corner, with its figures
    make test     # measurement tests, then signoff run on every configuration in signoff/

`make records` makes the recorded runs of the design review (doc/design_review.rst).

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
the IHP SG13G2 kit under `$PDK_ROOT` and Tcl 8.6. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`, which CI prints.

## Layout of the project

| path | contents |
|---|---|
| cells/ | one block a file: divider_side, level_shifter, divider, buffer, bias, latch, clockgen, decoder, rx_core, aparx_rx |
| benches/ | ngspice decks of the rows (prbs, prbs5m, cmtone, pattern8, threshold), block benches, the bench bus |
| benches/patterns/ | pulse patterns written by `scripts/gen_pattern.tcl` (`make patterns`) |
| scripts/ | pattern generator and the measurement scripts that the benches run after ngspice |
| signoff/ | the locked limits, the configuration and the open items |
| records/ | configurations of the block benches and recorded runs |
| tests/ | tests of the measurement scripts, with their cases, and the planted faults |
| doc/ | datasheet, design review, design failures |
