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

Every figure is from schematics with estimated wire loads, from the clean-clone `.ci/run` of
commit d2675fe (CI). No layout is drawn yet, so no figure is extracted, although the
specification asks for extracted figures in several rows.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function_typical: bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | | | | met |
| bit errors, 32-bit pattern, ratio 4.9 | 0 | 0 | 0 | 0 | 0 | met |
| delay, worst of 16 pulses | 100 ns | 26.27 ns | 27.00 ns | 26.98 ns | 25.86 ns | met |
| power at 2 Mbps | 0.8 mW | 0.268 mW | | | | met |
| threshold sigma, positive latch, 50 samples | 8 mV | | 9.13 mV | | | open |
| threshold sigma, negative latch, 50 samples | 8 mV | | 7.71 mV | | | met |
| yield, ratio 14.9, code 8, 50 samples | 48 of 50 | | 50 of 50 error-free | | | met |
| bit errors with the 1 MHz tone, ratio 9.9 | 0 | 0 | 0 | 0 | 0 | met |
| stretch: bit errors at 5 Mbps | 0 | 0 | 0 | 0 | 0 | met, printed |
| stretch: threshold sigma, 50 samples | 4 mV | | 9.13 / 7.71 mV | | | missed, printed |
| own row: code-8 threshold inside 23 to 62 mV, positive / negative | | 36.0 / 35.9 mV | 51.7 / 51.7 mV | 33.7 / 33.7 mV | 33.8 / 33.7 mV | met |
| model threshold against the core | 6 mV | model not built | | | | open |
| decoder bench, slack and routing | 0 failures, slack 0 | decoder bench and flow not built | | | | open |

Every open row is listed with its reason in `signoff/pending`, which CI prints. No run of the
sign-off stopped in the solver. The positive latch misses its sigma row: its bare tail switch
lets the SAMPLE edge and the small regeneration devices set most of the spread (review findings
F1 and F6), and the current-defined latch that answers it is not built yet. The planted DAC-side
fault fails the own code-8 row at every corner (review finding F9).

![32-bit pattern at tt](doc/img/prbs_tt.png)

The plot is written by `scripts/plot_prbs.py` from the table that the prbs deck left at tt in
the CI run of commit d2675fe.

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
table is that sum over the clean-clone `.ci/run` of commit d2675fe (CI), with eight or more
single-thread runs side by side on the eight cores (for its first half other simulations ran
beside it). The budget is the plan's, on an idle core: 12,000 iterations and 20 CPU s per
simulated microsecond for the whole receiver, half that for the threshold bench.

| bench | corner | runs | simulated us | iterations / us | CPU s / us | iterations / run | CPU s / run |
|---|---|---|---|---|---|---|---|
| prbs | tt | 1 | 16.12 | 14249 | 53.0 | 229759 | 855 |
| prbs | ss_cold | 1 | 16.12 | 14912 | 56.2 | 240450 | 906 |
| prbs | ss_hot | 1 | 16.12 | 14072 | 52.9 | 226903 | 852 |
| prbs | ff_cold | 1 | 16.12 | 14623 | 55.6 | 235802 | 896 |
| cmtone | tt | 1 | 5.38 | 14148 | 38.1 | 76047 | 205 |
| cmtone | ss_cold | 1 | 5.38 | 14897 | 38.8 | 80073 | 208 |
| cmtone | ss_hot | 1 | 5.38 | 14234 | 34.1 | 76508 | 183 |
| cmtone | ff_cold | 1 | 5.38 | 14469 | 36.0 | 77771 | 193 |
| pattern8 | ss_cold | 50 | 206.25 | 14939 | 43.9 | 61624 | 181 |
| prbs5m | tt | 1 | 6.64 | 14289 | 32.7 | 94950 | 218 |
| prbs5m | ss_cold | 1 | 6.64 | 15008 | 34.5 | 99730 | 229 |
| prbs5m | ss_hot | 1 | 6.64 | 14262 | 27.5 | 94773 | 183 |
| prbs5m | ff_cold | 1 | 6.64 | 14612 | 29.9 | 97097 | 199 |
| threshold | tt | 1 | 2.30 | 14062 | 14.7 | 32342 | 34 |
| threshold | ss_cold | 51 | 117.30 | 14902 | 29.1 | 34275 | 67 |
| threshold | ss_hot | 1 | 2.30 | 14006 | 13.4 | 32213 | 31 |
| threshold | ff_cold | 1 | 2.30 | 14558 | 15.3 | 33483 | 35 |

The runs of that sign-off add up to 295 CPU minutes of ngspice: the spec check took 2,309 s and
the faults check 42 s, and the whole `.ci/run` 39 minutes 17 s on eight cores. The clean-clone
`.ci/run` of commit 38cff95, which changed only documents and open items, ran alone on the
machine in 26 minutes 37 s (spec check 1,557 s, faults check 34 s) with the same verdicts. The receiver
holds 269 PSP transistors (divider 86, rx_core 124, clock generator 31, bias 28), and the
decoder runs from its RTL through d_cosim. Every bench misses the iteration budget by 17 to 25%
(the threshold bench by 2.5 times), and the CPU seconds per microsecond are 1.4 to 2.8 times the
budget under this load. A scratch run of the 32-bit pattern at tt on a quieter host, with an
earlier state of the same clock generator, the options without `chgtol` and the plain PULSE
bench clock, took 163,804 iterations and 307 s (10,170 iterations and 19.0 CPU s per
microsecond), so the bench clock's forced time points (F7) and the tighter charge tolerance
cost about 40% more iterations. That run would have met the budget, but the same setup stopped
in the solver at ff_cold. Both misses are listed in `signoff/pending` (cpu_budget).
The CPU seconds of one iteration move by 30 to 70% with the machine's load, so iterations per
simulated microsecond are the steadier figure.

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
