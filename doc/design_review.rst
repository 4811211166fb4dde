Design review
=============

The plan was reviewed against the specification before design work, and a second reading of
the plan followed. Each finding below was worked with numbers. The table gives the failing
case, its severity, the fix, and the test or recorded run that covers it. Recorded runs are make
targets outside CI (``make records``), and their results are listed under the table with the run
that made them. A run that has not been made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 32 9 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Baseline drift at ratio 4.9: a negative pulse carries 286 V ns and a positive one 77 V ns,
       so behind the 3.25 us coupling the bus baseline climbs by about 0.23 V during alternating
       traffic, which is above a code-8 threshold at the latch.
     - serious
     - Benches at ratio 4.9 use HYSP 15, at ratio 9.9 HYSP 10, at ratio 14.9 code 8.
     - rows bit_errors_ratio_4p9 and cm_tone_ratio_9p9 at every corner; recorded run
       ``make stress`` (21 alternating bits, then two zeros, ratio 4.9, every corner)
   * - R2
     - Sampling phases not covered: with 500 ns bits the pulses met only a few of the eight
       3.125 ns sampling phases.
     - serious
     - The k-th pulse of each polarity in the 32-bit pattern starts (k mod 8) x 3.125 ns after a
       CLK edge. The positive pulses of the 8-bit pattern cross the nominal code-8 threshold
       0.2 to 1 ns after a sampling instant.
     - rows yield_ratio_14p9 and delay; the unit test pattern-2 checks the eight phases of the
       32-bit pattern
   * - R3
     - Threshold temperature drift: with a fixed DAC current, code 8 doubles from -40 C to 125 C
       and the 35 ns pulse at ratio 14.9 is missed at hot.
     - serious
     - The DAC unit current is mirrored from a replica of the latch input device at the latch
       common mode.
     - recorded run ``make thresholds`` (code-8 thresholds at every corner); rows
       cm_tone_ratio_9p9 and yield_ratio_14p9
   * - R4
     - Gate overstress in the tap tree at ff_cold: switch Vgs up to 4.06 V with gates on VDD33.
     - serious
     - Switch gates swing between VSS and a rail one hv threshold below VDD33.
     - recorded run ``make divider-vgs`` (largest switch Vgs at ff_cold)
   * - R5
     - An lv cascode on the VDD33 stack sees 2.4 to 2.7 V with VDD33 up and VDD12 or IBIAS absent.
     - serious
     - Every device whose drain can reach VDD33 in any power state is hv.
     - recorded run ``make power-seq`` (largest voltage across an lv device)
   * - R6
     - A DAC on the losing side puts the threshold at about -36 mV and swaps HYSP and HYSN.
     - minor
     - The DAC sinks from the INN-side integration node.
     - threshold bench (vth_pos_mv and vth_neg_mv positive); planted fault
       ``tests/faults/dac_on_inp_side.patch`` must fail row function_typical; a listed miss so far,
       because the receiver still decodes with it (doc/failures.md)
   * - R7
     - The 1 MHz tone moves the latch common mode by 91 mV either way, and the code-8 threshold
       was planned at the nominal common mode only.
     - minor
     - The headroom rule includes the tone; the code-8 threshold is recorded at both ends of the
       common-mode span.
     - row cm_tone_ratio_9p9; the common-mode threshold run is not made yet
   * - S1
     - The 1 MHz tone is locked to the 2 Mbps bits. Started on a bit edge, it sits near a zero
       crossing whenever a pulse is decided, so the row would never see the tone's peaks.
     - serious
     - The cmtone bench starts the tone at its peak on the first bit edge, so every bit edge
       meets one of the two peaks, and pulses of both polarities meet both.
     - row cm_tone_ratio_9p9
   * - S2
     - The only configuration is of kind models, so a drawn rx_core would never be held to DRC,
       LVS or its extracted netlist.
     - serious
     - rx_core gets a configuration of kind analog with its own locked limits when it is drawn,
       and the rows marked extracted run on its extracted netlist there, with sigma also kept
       on the schematic.
     - not built yet; listed in signoff/pending (rx_core_layout)
   * - S3
     - A model with no common-mode path reports zero errors at any tone amplitude.
     - serious
     - Each threshold is characterised against common mode at every corner, including the ends
       of the latch input range, the model uses the instantaneous common mode, and one failing
       tone amplitude is checked against transistors.
     - not built yet; listed in signoff/pending (model)
   * - F1
     - Threshold sigma 8.96 mV (positive latch, 33 of 50 samples at ss_cold) against 8 mV. The
       4u/0.13u tail at full VDD12 lets the pair integrate with a gain of about 1.5, so the small
       regeneration NMOS add about 7 mV.
     - serious
     - A current-defined tail mirrored from the replica's reference, 4u/0.5u regeneration NMOS
       and a wider input pair. Not made yet.
     - rows threshold_sigma_pos and threshold_sigma_neg; sensitivity run (one device pair's offset
       at a time), not made yet
   * - F2
     - The step per code does not track over the corners (2.45 mV at ss_cold, 4.19 mV at tt),
       and HYSP 15 reaches only 48 mV at ss_cold against a 41 to 47 mV baseline at ratio 4.9.
     - serious
     - Current-defined integration and a wider code range. Not made yet.
     - recorded runs R1 and R3; rows bit_errors_ratio_4p9, cm_tone_ratio_9p9, yield_ratio_14p9
   * - F3
     - The two latches kick each other through the shared followers (8 mV on the neighbour's
       threshold at ss_cold).
     - serious
     - Kickback dummies or a follower pair per latch. Not made yet.
     - recorded run of each latch alone and beside its neighbour, not made yet; row
       model_threshold
   * - F4
     - Transient runs stop with "timestep too small" at every corner, and the starved delay
       stages of the clock generator overshoot both rails by 0.5 to 0.7 V.
     - serious
     - One solver option set in the configuration (``method=gear cshunt=1e-16``) and a 20 ns
       step limit in every deck. The circuit cause is narrowed to the clock generator, but no
       clock generator tried so far runs clean; see below and doc/failures.md.
     - every row at every corner; ``clockgen_tb`` at every corner; the batches below
   * - F5
     - CPU time: a 32-bit run took 767 s of one core and CI 77 minutes.
     - serious
     - A 20 ns step limit, a 2.3 us threshold bench (7.4 us before) and a CPU account from
       ``make cpu`` in the README.
     - the CPU account of the sign-off run in the README

Recorded runs
-------------

All figures below come from schematic runs (no layout is drawn) of the circuits as committed,
unless a line says otherwise. Runs R3 to R5 were made before the solver options moved into the
configuration, with each bench's own options, and have not been rerun since.

R1, baseline stress (``make stress``)
   Not made yet. The 32-bit rows at ratio 4.9 use HYSP 15 as the fix asks.

R3, code-8 thresholds at every corner (``make thresholds``)
   These figures come from the earlier 7.4 us threshold bench (0.75 mV a decision, method=gear,
   0.2 ns step limit) and have not been rerun on the 2.3 us bench. The threshold bench at code 8,
   referred to the latch input with the follower gain measured in
   the same run, gave 44.3 mV at tt, 31.2 mV at ss_cold, 39.1 mV at ss_hot and 37.2 mV at
   ff_cold (positive latch; the negative latch agreed within 1 mV where both ran at code 8).
   The replica keeps the threshold from doubling with temperature, but ss_cold sits 25% under
   tt, outside the 20% aimed at. The same bench with the negative latch at code 0 (a variant that
   is not committed) gave 10.8 mV at tt, 9.6 mV at ss_hot and 10.7 mV at ff_cold for code 0, so
   about 9 mV of every threshold is a systematic offset of the latch rather than DAC current.
   On the 2.3 us bench with the configuration's options, tt gave 44.89 mV for both latches
   (``signoff sim signoff/aparx.toml threshold --corner tt --samples 0``); the other corners have
   not been rerun there.

R4, switch gate-source voltage (``make divider-vgs``)
   With a 2.2 V differential pulse at ratio 4.9 and with the pulse on the troughs of the 2 Vpp
   tone at ratio 9.9, the largest switch Vgs was 2.82 V at ff_cold (limit 3.3 V) and 2.31 V at
   ss_cold, with the taps 0.43 V below ground. The gate rail sat at 2.47 V and 1.97 V. The tap
   settles to 63% in 1.4 to 2.1 ns over the corners (divider bench), slower than the 1 ns aimed
   at, which the delay figures include.

R5, power sequencing (``make power-seq``)
   VDD33 first, then VDD12 and IBIAS, and the reverse, including the states with VDD33 alone and
   VDD33 with IBIAS: the largest voltage across any lv device was 1.20 V at tt and 1.32 V at
   ff_cold, which is VDD12 itself. The largest hv gate-source voltage was 1.18 V.

R7, code-8 threshold at both ends of the common-mode span
   Not made yet; listed in signoff/pending.

F4, clock generator bench (``signoff sim records/latch.toml clockgen_tb --corner CORNER``)
   With the committed clock generator and ``method=gear cshunt=1e-16``: SAMPLE 3.74 and 4.44 ns
   at tt (rising and falling CLK edge), 4.12 and 5.30 ns at ss_cold, 6.57 and 7.00 ns at ss_hot,
   2.43 and 3.09 ns at ff_cold, against 3 to 6 ns. The starved stage outputs reach 0.52 to
   0.69 V below VSS and 0.50 to 0.65 V above VDD12 (DLY1 the worst at every corner). The slowest
   inner edge is 0.78 to 1.61 ns. No run of this bench stopped.

F4, stops counted on the threshold bench at ss_cold (fixed seeds)
   The batches behind doc/failures.md ran outside the configuration, on the decks that signoff
   writes, with only the option line or the clock generator changed. The committed clock
   generator stopped in 3 of 16 samples, an ideal SAMPLE source in none of 16, and every other
   clock generator tried at a higher rate. ``reltol=1e-4`` completed all 16 at twice the iterations.
