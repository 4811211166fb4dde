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
measurement tests and then the whole sign-off (58 minutes on eight cores in the last CI run).

## Results

Every figure is from schematics with estimated wire loads, from the clean-clone `.ci/run` of
commit be3d4ee (CI). No layout is drawn yet, so no figure is extracted, although the
specification asks for extracted figures in several rows.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function_typical: bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | | | | met |
| bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | 0 | 0 | 0 | met |
| delay, worst of 16 pulses | 100 ns | 27.02 ns | 27.81 ns | 28.15 ns | 26.35 ns | met |
| power at 2 Mbps | 0.8 mW | 0.418 mW | (0.369 mW) | (0.259 mW) | (0.611 mW) | met |
| threshold sigma, positive latch, 50 samples | 8 mV | | 4.17 mV | | | met |
| threshold sigma, negative latch, 50 samples | 8 mV | | 3.55 mV | | | met |
| yield, ratio 14.9, code 8, 50 samples | 48 of 50 | | 50 of 50 error-free | | | met |
| bit errors with the 1 MHz tone, ratio 9.9 | 0 | 0 | 0 | 0 | 0 | met |
| stretch: bit errors at 5 Mbps | 0 | 0 | 0 | 0 | 0 | met, printed |
| stretch: threshold sigma, 50 samples | 4 mV | | 4.17 / 3.55 mV | | | positive latch missed, printed |
| own row: code-8 threshold inside 23 to 62 mV, positive / negative | | 43.96 / 42.43 mV | 42.79 / 42.72 mV | 38.19 / 38.18 mV | 47.21 / 47.22 mV | met |
| own row: HIT settled ahead of STROBE, 32-bit pattern | 400 ps | 990 ps | 1365 ps | 1587 ps | 629 ps | met |
| own row: latches holding a hit 1 ns into the run | 0 | 0 | 0 | 0 | 0 | met |
| model threshold against the core | 6 mV | model not built | | | | open |
| decoder bench, slack and routing | 0 failures, slack 0 | decoder bench and flow not built | | | | open |

Power is judged at tt only; the figures in brackets come from the same runs. Every open row is
listed with its reason in `signoff/pending`, which CI prints, together with the project's own
open items: the CPU budget and the neighbour's kick at code 15. No run of the sign-off stopped in
the solver. The planted DAC-side fault fails the own code-8 row at every corner (review finding
F9). RST_N now also holds both latch keepers at no hit, and a new draw of the mismatch samples
comes with the added reset device, which moved the sigma figures from 3.26 and 3.79 mV.

![32-bit pattern at tt](doc/img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in
the CI run of commit 1338969, before the keeper reset and the STROBE delay.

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
`make cpu` sums them per bench and corner from the run folders of the last sign-off run, then
adds up each bench's CPU minutes against its line in the sign-off budget. The table is that sum
over the clean-clone `.ci/run` of commit be3d4ee (CI), with eight single-thread runs side by
side on the eight cores and nothing else on the machine.

| bench | corner | runs | simulated us | iterations / us | CPU s / us | iterations / run | CPU s / run |
|---|---|---|---|---|---|---|---|
| prbs | tt | 1 | 16.12 | 15960 | 62.7 | 257347 | 1011 |
| prbs | ss_cold | 1 | 16.12 | 16794 | 70.8 | 270801 | 1141 |
| prbs | ss_hot | 1 | 16.12 | 15563 | 62.0 | 250953 | 999 |
| prbs | ff_cold | 1 | 16.12 | 15956 | 69.1 | 257293 | 1114 |
| cmtone | tt | 1 | 5.38 | 15846 | 56.6 | 85172 | 304 |
| cmtone | ss_cold | 1 | 5.38 | 16842 | 63.4 | 90526 | 341 |
| cmtone | ss_hot | 1 | 5.38 | 15713 | 66.2 | 84457 | 356 |
| cmtone | ff_cold | 1 | 5.38 | 15980 | 74.5 | 85893 | 400 |
| pattern8 | ss_cold | 50 | 206.25 | 16840 | 66.0 | 69466 | 272 |
| prbs5m | tt | 1 | 6.64 | 16034 | 59.8 | 106544 | 398 |
| prbs5m | ss_cold | 1 | 6.64 | 16876 | 64.2 | 112141 | 427 |
| prbs5m | ss_hot | 1 | 6.64 | 15619 | 54.5 | 103790 | 362 |
| prbs5m | ff_cold | 1 | 6.64 | 16008 | 57.3 | 106370 | 381 |
| threshold | tt | 1 | 2.30 | 15741 | 37.3 | 36204 | 86 |
| threshold | ss_cold | 51 | 117.30 | 16468 | 39.5 | 37875 | 91 |
| threshold | ss_hot | 1 | 2.30 | 15372 | 33.4 | 35355 | 77 |
| threshold | ff_cold | 1 | 2.30 | 15963 | 37.8 | 36714 | 87 |
| faults (threshold, patched) | four corners | 4 | 9.20 | 15786 | 23.5 | 36307 | 55 |

| bench | CPU minutes | line |
|---|---|---|
| prbs | 71.1 | 28 |
| cmtone | 23.3 | 14 |
| prbs5m | 26.1 | 12 |
| pattern8 | 226.8 | 84 |
| threshold (one configuration) | 81.3 | 60 |
| faults | 3.6 | 30 |
| total | 432.3 | 228 |

The whole `.ci/run` took 58 minutes on eight cores. Every bench but the faults is over its line,
which is listed in `signoff/pending` (cpu_budget). The iterations rose by 6 to 10% over the CI
run of commit 1338969 (235,197 to 257,347 for the 32-bit run at tt), from the keeper reset, the
keeper pull-ups and the STROBE delay. A second delay cell on STROBE would have cost 12% more
(doc/failures.md). Most of the excess is the host's: an iteration of the 32-bit run took 3.9 ms
here with eight runs side by side, against 1.5 ms in the CI run of commit 1338969 and 1.6 ms for
a threshold run alone on this host. The CPU seconds of one iteration move that much with the
machine and its load, so iterations per simulated microsecond are the steadier figure. The
receiver holds 283 PSP transistors (divider 86, rx_core 130, clock generator 39, bias 28), and
the decoder runs from its RTL through d_cosim.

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
