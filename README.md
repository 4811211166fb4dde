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

`make` runs the receiver on the 32-bit pattern at the typical corner, and `make test` runs the
measurement tests and then the whole sign-off (21 minutes on eight cores in the last CI run).

## Results

Every figure is from schematics with estimated wire loads, from the clean-clone `.ci/run` of
commit 1338969 (CI). No layout is drawn yet, so no figure is extracted, although the
specification asks for extracted figures in several rows.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function_typical: bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | | | | met |
| bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | 0 | 0 | 0 | met |
| delay, worst of 16 pulses | 100 ns | 26.37 ns | 27.11 ns | 27.13 ns | 25.92 ns | met |
| power at 2 Mbps | 0.8 mW | 0.415 mW | (0.368 mW) | (0.258 mW) | (0.608 mW) | met |
| threshold sigma, positive latch, 50 samples | 8 mV | | 3.26 mV | | | met |
| threshold sigma, negative latch, 50 samples | 8 mV | | 3.79 mV | | | met |
| yield, ratio 14.9, code 8, 50 samples | 48 of 50 | | 50 of 50 error-free | | | met |
| bit errors with the 1 MHz tone, ratio 9.9 | 0 | 0 | 0 | 0 | 0 | met |
| stretch: bit errors at 5 Mbps | 0 | 0 | 0 | 0 | 0 | met, printed |
| stretch: threshold sigma, 50 samples | 4 mV | | 3.26 / 3.79 mV | | | met, printed |
| own row: code-8 threshold inside 23 to 62 mV, positive / negative | | 42.4 / 42.4 mV | 42.8 / 42.8 mV | 36.0 / 36.0 mV | 47.3 / 47.3 mV | met |
| model threshold against the core | 6 mV | model not built | | | | open |
| decoder bench, slack and routing | 0 failures, slack 0 | decoder bench and flow not built | | | | open |

Power is judged at tt only; the figures in brackets come from the same runs. Every open row is
listed with its reason in `signoff/pending`, which CI prints, together with the project's own
open items: the CPU budget, the latch tail that the plan asks for, and the neighbour's kick at
code 15. No run of the sign-off stopped in the solver. The planted DAC-side fault fails the own
code-8 row at every corner (review finding F9).

![32-bit pattern at tt](doc/img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in
the CI run of commit 1338969.

## Commands

    make          # the receiver on the 32-bit pattern at the typical corner (5 to 15 minutes)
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
table is that sum over the clean-clone `.ci/run` of commit 1338969 (CI), with eight
single-thread runs side by side on the eight cores and nothing else on the machine. The budget
is the plan's, on an idle core: 12,000 iterations and 20 CPU s per simulated microsecond for the
whole receiver, half that for the threshold bench.

| bench | corner | runs | simulated us | iterations / us | CPU s / us | iterations / run | CPU s / run |
|---|---|---|---|---|---|---|---|
| prbs | tt | 1 | 16.12 | 14586 | 21.9 | 235197 | 352 |
| prbs | ss_cold | 1 | 16.12 | 15652 | 24.2 | 252394 | 390 |
| prbs | ss_hot | 1 | 16.12 | 15078 | 22.6 | 243128 | 364 |
| prbs | ff_cold | 1 | 16.12 | 14887 | 23.5 | 240053 | 379 |
| cmtone | tt | 1 | 5.38 | 14479 | 19.7 | 77827 | 106 |
| cmtone | ss_cold | 1 | 5.38 | 15719 | 21.6 | 84487 | 116 |
| cmtone | ss_hot | 1 | 5.38 | 15011 | 20.1 | 80686 | 108 |
| cmtone | ff_cold | 1 | 5.38 | 14984 | 21.9 | 80537 | 118 |
| pattern8 | ss_cold | 50 | 206.25 | 15854 | 23.8 | 65396 | 98 |
| prbs5m | tt | 1 | 6.64 | 14656 | 19.3 | 97391 | 128 |
| prbs5m | ss_cold | 1 | 6.64 | 15747 | 22.0 | 104642 | 146 |
| prbs5m | ss_hot | 1 | 6.64 | 15099 | 23.3 | 100334 | 155 |
| prbs5m | ff_cold | 1 | 6.64 | 14900 | 23.6 | 99012 | 157 |
| threshold | tt | 1 | 2.30 | 14320 | 11.0 | 32935 | 25 |
| threshold | ss_cold | 51 | 117.30 | 15470 | 13.5 | 35580 | 31 |
| threshold | ss_hot | 1 | 2.30 | 14682 | 11.5 | 33769 | 26 |
| threshold | ff_cold | 1 | 2.30 | 14554 | 11.7 | 33474 | 27 |

The runs of that sign-off add up to 151 CPU minutes of ngspice: the spec check took 1,228 s and
the faults check 31 s, and the whole `.ci/run` 21 minutes 9 s on eight cores. The receiver holds
273 PSP transistors (divider 86, rx_core 128, clock generator 31, bias 28), and the decoder runs
from its RTL through d_cosim. The wider latch devices raised the iterations by 2 to 6% against
the CI run of commit d2675fe, which took 14,072 to 15,008 iterations per microsecond on the same
benches. Every receiver bench misses the iteration budget by 21 to 32% and the threshold bench
by 2.4 to 2.6 times. The CPU seconds per microsecond run from 0.96 to 1.21 times the budget for
the receiver benches and from 1.10 to 1.35 times for the threshold bench. A scratch run of the 32-bit pattern at
tt on a quieter host, with an earlier state of the same clock generator, the options without
`chgtol` and the plain PULSE bench clock, took 10,170 iterations per microsecond, so the bench
clock's forced time points (F7) and the tighter charge tolerance cost about 40% more
iterations. That setup stopped in the solver at ff_cold. The misses are listed in
`signoff/pending` (cpu_budget). The CPU seconds of one iteration move by 30 to 70% with the
machine's load (in the CI run of commit d2675fe, with other simulations beside it, a 32-bit run
took 3.7 ms an iteration, against 1.5 ms here), so iterations per simulated microsecond are the
steadier figure.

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
