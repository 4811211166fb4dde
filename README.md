# Aparx receive front end

Aparx is the receive front end of a supply-embedded communication node on IHP SG13G2. It turns
the bipolar pulses of a twisted pair, behind two off-chip coupling capacitors, into RXD for a
body-electronics microcontroller: a positive pulse sets RXD and a negative one clears it. The
bus is scaled down by an rppd divider, lifted into the 1.2 V domain by an hv PMOS follower pair,
and decided by two StrongArm latches with current-injection hysteresis DACs. A clock generator
of inverters and transmission gates starts SAMPLE at both edges of the 20 MHz clock and ends it
as soon as both latches have decided. The decoder behind the latches is SystemVerilog
(rtl/decoder.sv), which every receiver deck runs through ngspice's d_cosim with Icarus. Every
other block is transistors, simulated as schematics with estimated wire loads.

```
 BH --||-- PADH -- divider --TAPH--+                 +-- latch (HYSP) ------------ HITP --+
       50p                         +-- buffer --OUTP/OUTN                                 +-- decoder -- RXD
 BL --||-- PADL -- divider --TAPL--+                 +-- latch (HYSN, inputs crossed) -- HITN --+
 DIV[3:0] -- level shifters -- tap tree      CLK -- clockgen -- SAMPLE (latches), STROBE (decoder)
                                             DECP/DECN (both latches decided) -- clockgen
 IBIAS -- bias -- follower sources, DAC unit current from a replica of the latch input device
```

## Results

Every figure is from schematics with estimated wire loads. No layout is drawn yet, so no figure
is extracted, although the specification asks for extracted figures in several rows. The
figures come from the clean-clone `.ci/run` of commit dd17657 (CI).

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function_typical: bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | | | | met |
| bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | 0 | 0 | 0 | met |
| delay, worst of 16 pulses | 100 ns | 26.55 ns | 27.37 ns | 27.37 ns | 25.94 ns | met |
| power at 2 Mbps | 0.8 mW | 0.276 mW | | | | met |
| threshold sigma, positive latch, 50 samples | 8 mV | | 7.79 mV | | | met, at the bench's resolution |
| threshold sigma, negative latch, 50 samples | 8 mV | | 8.81 mV | | | open |
| yield, ratio 14.9, code 8, 50 samples | 48 of 50 | | 50 of 50 error-free | | | met |
| bit errors with the 1 MHz tone, ratio 9.9 | 0 | 0 | 0 | 0 | 0 | met |
| stretch: bit errors at 5 Mbps | 0 | 0 | 0 | 0 | 0 | met, printed |
| model threshold against the core | 6 mV | model not built | | | | open |
| decoder bench, slack and routing | 0 failures, slack 0 | decoder bench and flow not built | | | | open |

Every open row is listed with its reason in `signoff/pending`. The positive latch meets its
sigma row in this run, but only just: a threshold is resolved to one 2.25 mV ramp step, and the
same 50 samples gave 8.04 mV with gear (commit f2ec38f) and 8.07 mV with the trapezoidal method
and slightly different tolerances (commit fa99e4e). The current-defined latch of review finding
F1, which is not merged yet, is what gives that row its margin. The code-8 thresholds at
ss_cold over the 50 samples have means of 57.3 and 59.9 mV, and the nominal code-8 thresholds
are 41.5 mV at tt, 58.2 mV at ss_cold, 40.5 mV at ss_hot and 39.9 mV at ff_cold (sim, doc/datasheet.md). No run of
the sign-off stopped in the solver: doc/failures.md gives the cause of the earlier stops (a
diverged Newton iterate that ngspice kept for every retry) and the breakpoint comb that removed
them.

![32-bit pattern at tt](doc/img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in
the CI run of commit dd17657.

## Commands

    make          # the receiver on the 32-bit pattern at the typical corner (about 25 minutes)
    make rtl      # the decoder's vvp for d_cosim (build/decoder.vvp), made first by make and make test
    make test     # measurement tests, then signoff run on every configuration in signoff/
    make cpu      # the CPU account of the last sign-off run

`make records` makes the recorded runs of the design review (doc/design_review.rst).

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
Icarus Verilog 13 built with libvvp (`iverilog` on PATH), the IHP SG13G2 kit under `$PDK_ROOT`
and Tcl 8.6. Debian's iverilog package has no libvvp, which d_cosim loads, so CI stops with a
message when `iverilog` is missing instead of installing it. The plot script also needs
matplotlib. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in `signoff/pending`, which CI
prints.

## CPU account

ngspice prints its Newton iterations and CPU seconds after every run (`rusage all`), and
`make cpu` sums them per bench and corner from the run folders of the last sign-off run. The
figures below are that sum over the clean-clone `.ci/run` of commit dd17657 (CI), with eight
single-thread runs side by side on the eight cores. The CPU seconds of one iteration moved by
30 to 70% between such runs on the same machine, so iterations per simulated microsecond
are the steadier figure.

| bench | corner | runs | simulated us | iterations / us | CPU s / us |
|---|---|---|---|---|---|
| prbs | tt | 1 | 16.12 | 17048 | 103.7 |
| prbs | ss_cold | 1 | 16.12 | 17404 | 118.8 |
| prbs | ss_hot | 1 | 16.12 | 16574 | 100.2 |
| prbs | ff_cold | 1 | 16.12 | 16363 | 102.0 |
| cmtone | tt | 1 | 16.12 | 16947 | 93.5 |
| cmtone | ss_cold | 1 | 16.12 | 17313 | 98.6 |
| cmtone | ss_hot | 1 | 16.12 | 16922 | 85.8 |
| cmtone | ff_cold | 1 | 16.12 | 16253 | 86.3 |
| pattern8 | ss_cold | 50 | 206.25 | 17206 | 136.7 |
| prbs5m | tt | 1 | 6.64 | 17115 | 100.7 |
| prbs5m | ss_cold | 1 | 6.64 | 17527 | 109.8 |
| prbs5m | ss_hot | 1 | 6.64 | 16744 | 95.0 |
| prbs5m | ff_cold | 1 | 6.64 | 16449 | 94.8 |
| threshold | ss_cold | 50 | 115.00 | 16932 | 38.7 |

The 32-bit run at tt took 274,899 Newton iterations and 1,673 s of one core, against 300 s
aimed at (291,645 iterations and 1,300 s with the options of commit fa99e4e on a less loaded
host an hour earlier; 426,055 iterations with gear and the 0.1 ns comb). A threshold sample
takes 38,900 iterations and an 8-bit sample 71,100. The receiver holds 426 PSP transistors,
124 of them in the decoder's and 72 in the clock generator's kit cells, and each costs 8 to
10 us of model evaluation per iteration whether it switches or not. Each clock edge takes about
107 time points of about 4 iterations each, most of them inside the breakpoint comb that keeps
the solver from the stops of doc/failures.md.

The decoder now runs from its RTL through d_cosim, which leaves 302 transistors in the
receiver. On the 32-bit run at tt, both with the breakpoint comb, that took 54.3 CPU s per
simulated microsecond against 78.9 for the kit-cell decoder, at 18,174 against 18,458
iterations per microsecond (doc/design_review.rst, F8). The XSPICE devices would set trtol to 1
for the whole circuit, so the configuration sets `xtrtol` back to 7.

In the CI run of commit dd17657 the 32-bit runs and the threshold samples had ended after 32
minutes, the 8-bit samples after 84, and the tone and 5 Mbps runs after 108 minutes. signoff
queues the tone runs behind the 8-bit samples and then reruns the 32-bit run at tt alone for
the planted fault, so the last part of a run keeps one to four cores busy. The same faulted
run, made separately beside that CI run, took 2,135 s of one core. The ended runs of that CI
run add up to 800 CPU minutes. On this host the CPU seconds of one iteration moved by 30 to
70% within two hours, so the whole `.ci/run` takes about 95 minutes on a quiet host, and it took 127 minutes
on the loaded one (spec check 6,447 s, faults check 1,182 s), against the 30 minutes aimed at and the 45 that it must not pass
(signoff/pending, ci_time).

## Layout of the project

| path | contents |
|---|---|
| cells/ | one block a file: divider_side, level_shifter, divider, buffer, bias, latch, clockgen, decoder, rx_core, aparx_rx |
| rtl/ | the decoder in SystemVerilog and its d_cosim top level |
| benches/ | ngspice decks of the rows (prbs, prbs5m, cmtone, pattern8, threshold), block benches, the bench bus |
| benches/patterns/ | pulse patterns written by `scripts/gen_pattern.tcl` (`make patterns`) |
| scripts/ | pattern generator and the measurement scripts that the benches run after ngspice |
| signoff/ | the locked limits, the configuration and the open items |
| records/ | configurations of the block benches and recorded runs |
| tests/ | tests of the measurement scripts, with their cases, and the planted faults |
| build/ | the decoder's vvp and signoff's run folders, never committed |
| doc/ | datasheet, design review, design failures |
