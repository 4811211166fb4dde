# Aparx receive front end

Aparx is the receive front end of a supply-embedded communication node on IHP SG13G2. It turns
the bipolar pulses of a twisted pair, behind two off-chip coupling capacitors, into RXD for a
body-electronics microcontroller: a positive pulse sets RXD and a negative one clears it. The
bus is scaled down by an rppd divider, lifted into the 1.2 V domain by an hv PMOS follower pair,
and decided by two StrongArm latches with current-injection hysteresis DACs, clocked on both edges
of a 20 MHz clock. This is the first cut on transistors, simulated as schematics. The solver
options of every deck (`method=gear cshunt=1e-16`) are set once, in signoff/aparx.toml.

```
 BH --||-- PADH -- divider --TAPH--+                 +-- latch (HYSP) ------------ HITP --+
       50p                         +-- buffer --OUTP/OUTN                                 +-- decoder -- RXD
 BL --||-- PADL -- divider --TAPL--+                 +-- latch (HYSN, inputs crossed) -- HITN --+
 DIV[3:0] -- level shifters -- tap tree      CLK -- clockgen -- SAMPLE (latches), STROBE (decoder)
 IBIAS -- bias -- follower sources, DAC unit current from a replica of the latch input device
```

## Results

Figures from the sign-off run `signoff run signoff/aparx.toml` of 2026-12-20, made by `.ci/run`
in a clean clone of commit 2fa95d9 and read from its run folders. Every figure is from
schematics with estimated wire loads. No layout is drawn yet, so no figure is extracted,
although the specification asks for extracted figures in several rows.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function_typical: bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | | | | met |
| bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | stop at 5.50 us | stop at 13.08 us | stop at 9.05 us | open |
| delay, worst of 16 pulses | 100 ns | 30.0 ns | stop | stop | stop | open |
| power at 2 Mbps | 0.8 mW | 0.265 mW | | | | met |
| threshold sigma, positive latch, 50 samples | 8 mV | | 8.19 mV over the 43 samples that ran | | | open |
| threshold sigma, negative latch, 50 samples | 8 mV | | 8.28 mV over the 43 samples that ran | | | open |
| yield, ratio 14.9, code 8, 50 samples | 48 of 50 | | 30 of 50 stop; the 20 that completed decoded the pattern | | | open |
| bit errors with the 1 MHz tone, ratio 9.9 | 0 | stop at 9.28 us | stop at 5.95 us | stop at 1.55 us | stop at 0.98 us | open |
| stretch: bit errors at 5 Mbps | 0 | stop at 1.50 us | 0 | 0 | stop at 5.28 us | printed |
| model threshold against the core | 6 mV | model not built | | | | open |
| decoder bench, slack and routing | 0 failures, slack 0 | SystemVerilog decoder not built | | | | open |

"Stop" means that ngspice ended the run with "timestep too small" before the pattern ended,
at the time given. Such a run counts as a failure, and every open row is listed with its reason
in `signoff/pending`. doc/failures.md gives what is known of the cause: the stops come with the
clock generator, and none of the clock generators tried so far runs clean.

![32-bit pattern at tt](doc/img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in
that run.

## CPU account

ngspice prints its Newton iterations and CPU seconds after every run (`rusage all`), and
`make cpu` sums them per bench and corner from the run folders of the last sign-off run. The
figures below come from the run named under Results, with eight single-thread runs sharing the
eight cores, so one iteration of the whole receiver cost 2.4 to 4.4 ms. A run that stopped
counts up to its stop.

| bench | corner | runs | simulated us | iterations / us | CPU s / us |
|---|---|---|---|---|---|
| cmtone | ff_cold | 1 | 0.98 | 42254 | 100.65 |
| cmtone | ss_cold | 1 | 5.95 | 39850 | 87.73 |
| cmtone | ss_hot | 1 | 1.55 | 36934 | 77.64 |
| cmtone | tt | 1 | 9.28 | 38536 | 74.79 |
| pattern8 | ss_cold | 50 | 142.64 | 27514 | 93.03 |
| prbs | ff_cold | 1 | 9.05 | 41050 | 99.14 |
| prbs | ss_cold | 1 | 5.50 | 40392 | 109.40 |
| prbs | ss_hot | 1 | 13.08 | 35444 | 83.26 |
| prbs | tt | 1 | 16.50 | 19600 | 86.04 |
| prbs5m | ff_cold | 1 | 5.28 | 41778 | 83.41 |
| prbs5m | ss_cold | 1 | 6.90 | 20194 | 79.96 |
| prbs5m | ss_hot | 1 | 6.90 | 18046 | 67.41 |
| prbs5m | tt | 1 | 1.50 | 40047 | 80.03 |
| threshold | ss_cold | 50 | 107.61 | 20309 | 30.22 |

The 32-bit run at tt took 323,000 iterations and 1,420 s of one core, against the 300 s aimed
at. A run that stops spends many iterations just before its stop, which is why the runs that
stopped show about 40,000 iterations a microsecond against 18,000 to 20,000 for those that
completed. The whole sign-off run took 411 CPU minutes (392 in the benches of the table and 19
in the rerun of the planted fault, which the table leaves out) and 72 minutes on 8 cores,
against the 30 minutes aimed at. Its last 19 minutes are the fault's rerun alone. On a machine
with two cores it would take more than three hours, longer than CI allows. The receiver holds
374 PSP transistors, and each costs the same per iteration whether it switches or not. The
clock generator doubles the iterations of the threshold bench (43,000 a sample against 21,800
with an ideal SAMPLE source).

## Commands

    make          # the receiver on the 32-bit pattern at the typical corner (about 25 minutes)
    make test     # measurement tests, then signoff run on every configuration in signoff/
    make cpu      # the CPU account of the last sign-off run

`make records` makes the recorded runs of the design review (doc/design_review.rst).

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
the IHP SG13G2 kit under `$PDK_ROOT` and Tcl 8.6. The plot script also needs matplotlib. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items in `signoff/pending`, which CI prints.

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
