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
     - recorded run ``make power-seq`` of the bias and the buffer alone, with the follower
       inputs held at 0 V through 5 kOhm (largest voltage across an lv device)
   * - R6
     - A DAC on the losing side puts the threshold at about -36 mV and swaps HYSP and HYSN.
     - minor
     - The DAC sinks from the INN-side integration node.
     - threshold bench (vth_pos_mv and vth_neg_mv positive); planted fault
       ``tests/faults/dac_on_inp_side.patch``, which must fail row code8_threshold_pos (F9)
   * - R7
     - The 1 MHz tone moves the latch common mode by 91 mV either way, and the code-8 threshold
       was planned at the nominal common mode only.
     - minor
     - The headroom rule includes the tone; the code-8 threshold is recorded at both ends of the
       common-mode span.
     - row cm_tone_ratio_9p9; recorded run R7 below (``make cm-span``)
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
       regeneration NMOS add about 7 mV. The landed first cut read 9.13 mV for the positive latch
       and 7.71 mV for the negative one (CI run of commit d2675fe).
     - serious
     - A 16u/0.5u input pair, 4u/0.5u regeneration NMOS and kickback dummies, with the bare tail
       switch kept. A current-defined tail was built and dropped, because its slow integration
       stopped ngspice at ss_cold (doc/failures.md, "Current-defined tail stopped the solver at
       slow decisions"). Sigma was 3.26 and 3.79 mV in the CI run of commit
       1338969, and 4.17 and 3.55 mV with the new draw that the keeper reset brought (commit
       be3d4ee).
     - rows threshold_sigma_pos and threshold_sigma_neg; sensitivity run (``make sensitivity``)
   * - F2
     - The step per code does not track over the corners (2.45 mV at ss_cold, 4.19 mV at tt),
       and HYSP 15 reaches only 48 mV at ss_cold against a 41 to 47 mV baseline at ratio 4.9.
     - serious
     - The replica's current reaches the DAC at 3.3 to 1 per unit (2.9 times the first cut's unit
       current at tt), the DAC bits are fingers of the unit, and the wider pair and the dummies took
       most of the kick out of the decision. Code 8 now lies within -15 and +12% of tt at every
       corner, and HYSP 15 at 71 mV or more.
     - recorded runs R1 and R3 below; rows bit_errors_ratio_4p9, cm_tone_ratio_9p9,
       yield_ratio_14p9
   * - F3
     - The two latches kick each other through the shared followers (8 mV on the neighbour's
       threshold at ss_cold).
     - serious
     - Dummies of 20u/0.5u on each input with source and drain on the opposite integration node.
       A follower pair for each latch did not help, because the kick reaches the shared taps
       through the followers' own gates (doc/failures.md). The neighbour now moves the threshold
       by 0.1 and 0.5 mV at codes 0 and 8 and by 7.3 mV at code 15 (ss_cold).
     - recorded run F3 below (``make neighbour``); row model_threshold
   * - F4
     - Transient runs stop with "timestep too small" at every corner, and the starved delay
       stages of the clock generator overshoot both rails by 0.5 to 0.7 V.
     - serious
     - A clock generator without a delay line: SAMPLE is set in a short window after each CLK
       edge and ends when both latches report a decision (DEC), with a reset at the next edge as
       the limit. The DAC switches are transmission gates (an NMOS alone let a cascode gate float
       to 1.24 V at ss_cold). One option set in the configuration (now ``method=trap cshunt=1e-16
       abstol=1e-9 vntol=1e-6``), a step limit in every deck (now 10 ns), 0.5 ns
       bench clock edges and a nodeset on the SAMPLE latch. The stops that remained were traced
       to the simulator, not the circuit: a latch's Newton iterate diverges in a long step into a
       decision, PSP 103 has no limiting, and ngspice evaluates OSDI models at the failed iterate
       on every retry. A breakpoint comb then kept steps short after each CLK edge. It is gone
       since F6 and F7: the clock generator has no stack node left floating, and the bench
       clock forces time points where its first buffer switches.
     - every row at every corner; ``clockgen_tb`` at every corner; the batches below
   * - F5
     - CPU time: a 32-bit run took 767 s of one core and CI 77 minutes.
     - serious
     - A 2.3 us threshold bench (7.4 us before), a clock generator that switches a few fast gates
       per edge instead of a delay line, and a CPU account from ``make cpu`` in the README. The
       breakpoint comb that the stops asked for cost 1.4 to 1.6 times the iterations with gear.
       It is gone since F6 and F7, the decoder runs from its RTL (F8), the tone row runs a 5.4 us
       pattern instead of 16.1 us, and the planted fault reruns the short threshold bench
       instead of a 32-bit run.
     - the CPU account in the README; own rows cpu_budget and ci_time in signoff/pending while
       they are missed
   * - F8
     - Cost of the full chain: the decoder's 124 kit-cell transistors are evaluated in every
       Newton iteration of every receiver run, although they add almost no time points.
     - serious
     - The decoder is rtl/decoder.sv, run in every receiver deck through d_cosim with Icarus
       behind bridges that carry the kit flop's pin loads and the kit-cell decoder's STROBE to
       RXD delay, with ``set xtrtol=7`` in the configuration so that the XSPICE devices leave
       trtol at its default.
     - recorded run below (both decoders on the 32-bit pattern at tt);
       ``make decoder-delay``
   * - F6
     - Stops at SAMPLE ends: the kit XOR's stack node floats while the delayed clock still pulls
       on it, a Newton iterate throws it to -7 or +12 V and PSP returns NaN.
     - serious
     - A self-timed clock generator of inverters and transmission gates only. A state bit Q
       follows CLK through a transmission-gate latch while both latches report a decision, and
       SAMPLE is CLK XOR Q, a transmission-gate XOR, so every node is driven by an inverter or
       through an open gate at every edge. The next CLK edge ends SAMPLE for a latch that hangs.
     - 50 threshold samples at ss_cold without a stop; cost against an ideal SAMPLE source
       (``records/clockgen.toml``); ``clockgen_tb`` at every corner; every row at every corner
   * - F7
     - Stops at a rising CLK edge, where one step spans the whole source edge.
     - serious
     - The bench clock reaches CLK through two kit buffers (benches/clock.inc), and every receiver
       deck keeps a 2 ns maximum step. The 32-bit run at ff_cold still stopped at a CLK edge with
       a PULSE source, so the source ramp has corners at 40, 50 and 60% of its swing, which force
       time points where the first buffer switches.
     - every row at every corner in the sign-off run; the runs of doc/failures.md, "Stops at CLK
       edges at ff_cold"
   * - F9
     - The DAC-side fault aimed at function_typical, which it cannot fail, because the decoder
       holds RXD while both latches hit between pulses.
     - minor
     - Own rows code8_threshold_pos and code8_threshold_neg hold each latch's nominal code-8
       threshold inside the ratio-14.9 window (23 to 62 mV) at every corner, and the fault aims
       at the first. A latch that hits from the start of its ramp has its threshold measured on
       the other ramp, so the faulted latch gives a figure (-33.07 mV at tt).
     - the fault's entry in signoff/aparx.toml; the faults check of the sign-off run
   * - F10
     - The keepers do not start where the decks ask: the operating point leaves them at their
       balance point at ss_cold and holding a hit at tt and ff_cold, whatever the nodeset says,
       and once rx_core is extracted the nodeset names no longer exist, which ngspice only
       warns about.
     - serious
     - A 0.5u/0.13u PMOS from RST_N holds HITB high in each latch during reset, so the keepers
       start at no hit from the circuit itself. The receiver decks name only ports of rx_core
       and nets outside it, and every post script fails a run whose log shows a node that does
       not exist (scripts/check_log.tcl where a bench has no figures of its own).
     - own row keeper_start (prbs at every corner, HITP and HITN at 1 ns); the unit tests log-1
       to log-4 and figures-8; on the extracted core, not built yet (layout)
   * - F11
     - The threshold moves by about 2 mV per fF of difference between DN and DP, and DN wires
       to five DAC bit cells, so a layout with more wire on DN lowers every threshold.
     - serious
     - DP gets a dummy array interleaved with the DAC array and routed like DN, and the
       extraction gives C(DN) - C(DP) for each latch.
     - not built yet: the layout and its extraction (signoff/pending, rx_core_layout)
   * - F12
     - A clear of HIT settled through the 0.3u/0.5u keeper PMOS alone, 57 ps before STROBE at
       ff_cold, under the kit flop's setup.
     - serious
     - Keeper PMOS of 0.5u/0.13u act as the pull-ups of a clear, with 2u pull-downs. STROBE goes
       through two 0.5u-long inverters and a dlygate4sd3_1, because a near-metastable decision
       ends SAMPLE before the keeper has flipped (doc/failures.md).
     - own row hit_setup (prbs at every corner, at least 400 ps); recorded run F12 below; the
       decoder flow's input delays, not built yet
   * - F13
     - Each evaluation pulls OUTP and OUTN down by 0.35 to 0.48 V in common mode, so the latches
       decide near or under the 0.45 V end of their input range, and the taps need 9 to 16 ns
       to recover.
     - minor
     - Recorded at every corner. More follower current and smaller dummies were tried and not
       taken (recorded run F13 below).
     - recorded run F13 below (``make kick``)
   * - F14
     - A model fitted on one latch starts 7.3 mV off at code 15 beside its neighbour, and the
       latch bench runs at a fixed common mode and unit current with a ramp that ends under
       code 15.
     - serious
     - Each latch is characterised inside rx_core with the bias's own unit current, the
       follower's common mode and the neighbour at the benches' code pairs, up to 130 mV.
     - not built yet: the model bench (signoff/pending, model)
   * - F15
     - The step tracks within 13% at the four corners but not at the skewed corners (code 8 at
       35.2 mV at sf_typ), and R7 ran at 91 mV while the tone gives 101 mV.
     - minor
     - sf and fs at 1.08 V, 2.97 V and 125 C join the crossed corners with the R1 stress there,
       and R7 runs at 101 mV.
     - recorded runs F15 and R7 below (``make crossed``, ``make crossed-stress``, ``make
       cm-span``)
   * - G1
     - signoff renames the inner nets of an extracted cell only where the deck places that cell
       itself, so a receiver deck line on a net inside rx_core misses it.
     - serious
     - As F10: the keepers start in the circuit, and the receiver decks name only ports of
       rx_core and nets outside it.
     - own row keeper_start; prbs and pattern8 on the extracted core, not built yet
   * - G2
     - Magic extracts every finger as a device, which would make a receiver run about 1.5 times
       and a threshold run 1.7 times as costly, 281 CPU minutes against the 228 of the budget.
     - serious
     - One extracted receiver run is timed before the rest of the layout, and either the
       project netlist merges parallel fingers or the threshold search becomes a bisection.
     - not built yet: the CPU account on the extracted core (signoff/pending, rx_core_layout)
   * - G3
     - A model judged at all 16 codes with two neighbour codes costs about 260 CPU minutes a
       corner, and a fault that a refit can absorb cannot fail the model row.
     - serious
     - The model is fitted on a few codes and judged on the single-bit codes and code 15 with
       the neighbour at 8 and at 15, each threshold found by bisection, and the model fault
       breaks one bit's binary weight.
     - not built yet: the model bench and its fault (signoff/pending, model and fault_model)
   * - G4
     - 150 ps of HIT ahead of STROBE is under the slow corner's setup of the kit flop with the
       derate and an input buffer.
     - serious
     - HIT reaches 90% at least 400 ps before STROBE at every corner, set and clear.
     - own row hit_setup; the flow's SDC, not built yet
   * - G5
     - A layout fault that breaks the common centroid cannot fail the drawn checks, because the
       kit's mismatch has no gradient.
     - serious
     - The layout fault is a slip that LVS sees, and the balance of DN and DP is an own row of
       rx_core.toml.
     - not built yet: the layout fault (signoff/pending, fault_layout)

Recorded runs
-------------

All figures below come from schematic runs (no layout is drawn) of the circuits as committed,
unless a line says otherwise. Runs R4 and R5 were made before the solver options moved into the
configuration, with each bench's own options, and have not been rerun since.

R1, baseline stress (``make stress``)
   Ratio 4.9, HYSP 15 and HYSN 8, 21 alternating bits and then two zeros, on the files of commit
   d10d1aa. Every corner decoded the pattern without a bit error, with a worst delay of 26.37,
   27.11, 27.16 and 25.92 ns at tt, ss_cold, ss_hot and ff_cold. The largest latch input in the
   last zero bit, once the last negative pulse has decayed, is the baseline that the positive
   latch must stay above: 44.0, 46.9, 45.4 and 43.3 mV. Against the HYSP 15 thresholds of R3
   that leaves 39.8, 47.2, 27.3 and 48.6 mV, seven to twelve times the measured sigma.

R3 and F2, thresholds and step at every corner (``make thresholds`` and ``make steps``)
   The threshold bench of the sign-off (2.25 mV a decision) gave code-8 thresholds of 42.37,
   42.78, 36.01 and 47.26 mV at tt, ss_cold, ss_hot and ff_cold for the positive latch, the
   negative latch within 0.05 mV of it. The neighbour decks of ``make steps`` ramp more slowly
   (0.42 mV a decision) around each code's expected threshold, with both latches at the same
   code. Their positive-latch figures, in mV, are below; the negative latch agrees within 0.3 mV.

   .. list-table::
      :header-rows: 1

      * - corner
        - code 0
        - code 8
        - code 10
        - code 15
        - step, codes 0 to 15
        - code 8 against tt
      * - tt
        - 0.42
        - 41.68
        - 52.03
        - 83.80
        - 5.56
        -
      * - ss_cold
        - 0.43
        - 41.11
        - 54.24
        - 94.09
        - 6.24
        - -1%
      * - ss_hot
        - -0.41
        - 36.12
        - 45.48
        - 72.70
        - 4.87
        - -13%
      * - ff_cold
        - 0.84
        - 45.48
        - 57.38
        - 91.87
        - 6.07
        - +9%

   The first cut, on the same decks (files of commit e94ad8e), gave code 0, 8 and 10 at 2.50,
   35.69 and 42.22 mV at tt, 3.34, 49.43 and (code 15) 83.23 mV at ss_cold, 2.09, 34.00 and
   39.88 mV at ss_hot and 2.92, 33.91 and 40.30 mV at ff_cold; code 15 lay under the decks'
   64.5 mV window at tt, ss_hot and ff_cold. Its step from code 0 to 8 ran from 3.9 mV (ff_cold)
   to 5.8 mV (ss_cold), and its code-8 threshold sat 38% above tt at ss_cold.

   The step now stays within 13% of tt and the code-8 threshold within 14%. Codes 0, 8, 10 and 15
   rise in order at every corner; the other codes were not run. With the measured sigma (3.8 mV
   at most, so 11.4 mV for three sigma), every bench code sits inside its window at every corner.
   At ratio 14.9, code 8 lies 21 to 30 mV above the 15 mV dense-traffic baseline and 25 to 34 mV
   under the 70 mV that a 35 ns pulse still holds at the worst phase. At ratio 9.9, HYSP 10 lies
   22 to 34 mV above the 23 mV baseline. At ratio 4.9, HYSP 15 lies 26 to 47 mV above the 47 mV
   baseline, 2.3 mV short at ss_hot of the 75 mV that the plan set for an 8 mV sigma. These
   figures come from the files of commit d10d1aa.

R4, switch gate-source voltage (``make divider-vgs``)
   With a 2.2 V differential pulse at ratio 4.9 and with the pulse on the troughs of the 2 Vpp
   tone at ratio 9.9, the largest switch Vgs was 2.82 V at ff_cold (limit 3.3 V) and 2.31 V at
   ss_cold, with the taps 0.43 V below ground. The gate rail sat at 2.47 V and 1.97 V. The tap
   settles to 63% in 1.4 to 2.1 ns over the corners (divider bench), slower than the 1 ns aimed
   at, which the delay figures include.

R5, power sequencing (``make power-seq``)
   The run covers the bias and the buffer, with the follower inputs held at 0 V through 5 kOhm.
   VDD33 first, then VDD12 and IBIAS, and the reverse, including the states with VDD33 alone and
   VDD33 with IBIAS: the largest voltage across any lv device was 1.20 V at tt and 1.32 V at
   ff_cold, which is VDD12 itself. The largest hv gate-source voltage was 1.18 V. In the whole
   receiver the divider taps float until the switch gates are up, so during a VDD33 ramp the
   follower outputs, which are the lv latch input gates, rise well above VDD12 and fail the
   figure above.

F10 and F12, keeper start and HIT against STROBE (clean-clone CI run of commit be3d4ee)
   Both HIT outputs read 0 V 1 ns into the 32-bit run at every corner and into every 8-bit
   sample, and no run's log shows a node that does not exist. The least time from HIT settling
   (90% for a set, 10% for a clear) to the STROBE that takes it, in ps:

   .. list-table::
      :header-rows: 1

      * - bench
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - prbs (own row hit_setup)
        - 990
        - 1365
        - 1587
        - 629
      * - cmtone
        - 990
        - 1379
        - 1594
        - 642
      * - prbs5m
        - 1013
        - 1431
        - 1627
        - 686
      * - pattern8, least of 50 samples
        -
        - 1307
        -
        -

   Before the fix the least margin was a clear at every corner. With the stronger keeper alone it
   was 161, 582 and 193 ps at tt, ss_cold and ff_cold, and the worst cases were near-metastable
   decisions, in which OP and ON hang together at about 0.6 V and SAMPLE ends before the keeper
   has flipped (doc/failures.md).

R7, code-8 threshold at both ends of the common-mode span (``make cm-span``)
   The threshold bench with both taps moved by 101 mV, the tone's swing at ratio 9.9 at the
   measured follower gain, gives in mV (positive / negative latch):

   .. list-table::
      :header-rows: 1

      * - corner
        - common mode 101 mV low
        - common mode 101 mV high
        - span
      * - ss_cold
        - 47.27 / 47.27
        - 40.31 / 40.32
        - 7.0 / 7.0
      * - ff_cold
        - 58.59 / 56.33
        - 40.56 / 40.50
        - 18.0 / 15.8

   A lower common mode gives the pair less overdrive, so its gm falls against the DAC current.
   Every figure lies inside the 23 to 62 mV window of code 8, with 3.4 mV left at ff_cold and
   the common mode low. These runs used the latch with the RST_N keeper reset and a clock
   generator with one delay cell on STROBE but two plain inverters before it, which the bench
   loads with a capacitor only. The run at 91 mV on the files of commit d10d1aa gave 47.24 and
   40.33 mV at ss_cold and 56.30 and 40.57 mV at ff_cold.

F13, follower common mode at the decision and the taps' recovery (``make kick``)
   The whole receiver at ratio 4.9 stays idle to 1.3 us and then takes one negative and one
   positive pulse (benches/kick.spice, 2.4 us). The common mode at the decision is
   (OUTP + OUTN)/2 where each latch's DEC crosses half the supply, the lower of the two latches.
   The taps are judged on the 39 idle periods before 1.27 us: the dip is the lowest tap level
   after a SAMPLE rise against its level 0.25 ns before it, and the recovery is the last time the
   tap leaves a 1 mV band around its next rest level. Figures are worst / typical over the
   evaluations from 0.3 us, from the committed cells (schematic).

   .. list-table::
      :header-rows: 1

      * - corner
        - rest (V)
        - at the decision (V)
        - lowest while SAMPLE is high (V)
        - kick (mV)
        - TAPH / TAPL dip (mV)
        - TAPH / TAPL recovery (ns)
      * - tt
        - 0.759
        - 0.422 / 0.438
        - 0.401
        - 358 / 356
        - 199.7 / 198.9
        - 16.86 / 16.80
      * - ss_cold
        - 0.872
        - 0.517 / 0.522
        - 0.513
        - 359 / 357
        - 211.2 / 211.1
        - 17.40 / 17.40
      * - ss_hot
        - 0.706
        - 0.398 / 0.411
        - 0.392
        - 314 / 311
        - 178.3 / 179.1
        - 20.15 / 20.11
      * - ff_cold
        - 0.761
        - 0.406 / 0.429
        - 0.379
        - 383 / 382
        - 209.5 / 207.8
        - 11.33 / 11.32

   The latches decide under the 0.45 V end of their input range at tt, ss_hot and ff_cold, the
   lowest at ss_hot (0.398 V), which the review had not named. No row fails there, and every
   tap period recovers before the next SAMPLE. At ff_cold the tap overshoots by about 1 mV some
   13 ns after the rise, at the edge of the band, so that recovery figure is good to about 2 ns.

   Two cheaper kicks were tried on scratch copies and not taken (schematic, figures at tt
   unless named):

   .. list-table::
      :header-rows: 1

      * - figure
        - as built
        - 30 uA followers
        - 10u/0.5u dummies
      * - kick (mV)
        - 357
        - 380
        - 327
      * - common mode at the decision, tt / ff_cold (V)
        - 0.422 / 0.406
        - 0.457 / 0.442
        - 0.445 / 0.435
      * - code 8 at ss_cold (mV)
        - 42.80
        - 47.26
        - 53.76
      * - neighbour's shift at code 8, ss_cold (mV)
        - -0.3
        - +0.1
        - +7.8
      * - threshold sigma at ss_cold, 50 samples, positive / negative (mV)
        - 4.07 / 3.46
        - 4.92 / 4.02
        - not run

   More follower current raises the common mode only because the rest level rises with |Vgs|,
   and the kick itself grows. It costs sigma and about 0.1 mW (estimated from 2 x 15 uA at
   VDD33, not simulated). Smaller dummies bring back the neighbour's kick that F3 removed. The
   bare tail and the 20u dummies therefore stay.

F15, skewed corners hot at low supply (``make crossed``, ``make crossed-stress``)
   sf and fs at 1.08 V, 2.97 V and 125 C, with the slow corner's passives (res, cap and hbt wcs):

   .. list-table::
      :header-rows: 1

      * - corner
        - R1 stress, bit errors
        - R1 stress, worst delay (ns)
        - baseline after the traffic (mV)
        - code 8, positive / negative (mV)
      * - sf_hot_low
        - 0
        - 27.78
        - 43.04
        - 33.73 / 33.74
      * - fs_hot_low
        - 0
        - 27.87
        - 44.73
        - 43.17 / 43.15

   Code 8 at sf_hot_low is 10 mV above the 23 mV floor of its window. The block benches were not
   run at these two corners.

F3, each latch alone and beside its neighbour (``make neighbour``)
   The neighbour decks ramp at 0.42 mV a decision. The alone decks drop the other latch from
   rx_core and give the clock generator the remaining latch's DEC twice. At ss_cold, with both
   latches at the same code, for the first cut (the same decks on the files of commit e94ad8e)
   and now (commit d10d1aa), in mV:

   .. list-table::
      :header-rows: 1

      * - code
        - first cut alone
        - first cut beside
        - difference
        - now alone
        - now beside
        - difference
      * - 0
        - 2.53
        - 3.34
        - +0.81
        - 0.31
        - 0.43
        - +0.12
      * - 8
        - 37.20
        - 49.43
        - +12.23
        - 41.65
        - 41.11
        - -0.54
      * - 15
        - under 64.5
        - 83.23
        - over +18.7
        - 86.80
        - 94.09
        - +7.29

   Both latches gave the same figures within 0.1 mV. The first cut's alone run at code 15 hit
   from the start of the deck's ramp (64.5 to 104.5 mV), so only a bound is known. The dummies
   are sized for code 8. At code 15 the neighbour decides a 94 mV input, and its kick is no
   longer cancelled by dummies of that size; it stays in signoff/pending (neighbour_kickback).

F1, threshold shift for a 10 mV gate offset (``make sensitivity``)
   The sensitivity bench puts a source in series with the gate of one device at a time (one
   device of each matched pair), sets it to 10 mV, and finds the positive latch's
   code-8 threshold on a 20 to 80 mV ramp at ss_cold (0.625 mV a decision, so shifts under about
   0.6 mV are at the bench's resolution). A device's share of sigma is the shift per millivolt
   times its threshold sigma from the kit's mismatch model, times the square root of two for a
   pair. The first columns are the first cut (commit e94ad8e, with the same bench and a device
   list without the dummies), the last ones the latch of commit d10d1aa. Devices not listed
   (DAC cascodes, the reset of DP and DN, the NAND of DEC) moved the threshold by one decision or
   less.

   .. list-table::
      :header-rows: 1

      * - device
        - first cut
        - shift (mV)
        - share (mV)
        - now
        - shift (mV)
        - share (mV)
      * - input pair (XM1, XM2)
        - 8u/0.5u
        - -13.13
        - 3.62
        - 16u/0.5u
        - -10.81
        - 2.11
      * - regeneration NMOS (XM3, XM4)
        - 2u/0.13u
        - -5.64
        - 6.10
        - 4u/0.5u
        - -2.50
        - 0.97
      * - regeneration PMOS (XM5, XM6)
        - 1u/0.13u
        - -0.64
        - 0.55
        - 1u/0.13u
        - 0.00
        - 0.00
      * - output precharge (XP1, XP2)
        - 0.5u/0.13u
        - 0.61
        - 0.74
        - 0.5u/0.13u
        - 0.00
        - 0.00
      * - sense inverters (XSNP, XSNN)
        - 0.5u/0.13u
        - 0.61
        - 1.32
        - 0.5u/0.13u
        - 0.00
        - 0.00
      * - kickback dummies (XMD1, XMD2)
        - none
        - 
        - 
        - 20u/0.5u
        - -0.84
        - 0.15
      * - equaliser (XPE)
        - 1u/0.13u
        - 0.62
        - 0.38
        - 4u/0.13u
        - -0.02
        - 0.01
      * - tail switch (XMT)
        - 4u/0.13u
        - -0.65
        - 0.35
        - 4u/0.13u
        - -0.85
        - 0.46
      * - DAC bit 3 (XU3)
        - 7.2u/2u
        - 3.21
        - 0.33
        - 7.2u/2u ng=8
        - 3.62
        - 0.37
      * - DAC half unit (XUH)
        - 0.45u/2u
        - 0.61
        - 0.25
        - 0.45u/2u
        - 0.40
        - 0.16
      * - followers (XMP1, XMP2)
        - 48u/1u
        - -9.38
        - 0.86
        - 48u/1u
        - -9.99
        - 0.92
      * - replica input (XMRI)
        - 0.5u/0.5u
        - 0.61
        - 0.48
        - 0.5u/0.5u
        - 1.25
        - 0.97
      * - replica tail (XMRT)
        - 0.15u/0.13u
        - 0.61
        - 1.70
        - 0.15u/0.13u
        - 0.40
        - 1.12
      * - replica diode (XMPD)
        - 36u/1u
        - 6.85
        - 0.25
        - 12u/1u
        - 5.37
        - 0.34
      * - replica mirror (XMPU1)
        - 16u/1u
        - -5.64
        - 0.31
        - 16u/1u
        - -5.00
        - 0.28
      * - reference unit (XMUM1)
        - 1u/2u
        - -0.64
        - 0.18
        - 1u/2u
        - -0.84
        - 0.23

   The shares add up, in quadrature, to 7.6 mV for the first cut and 3.0 mV now, against the
   sample sigma of 9.13 and 3.26 mV (positive latch, 50 samples). The bench moves thresholds
   only, so the kit's mobility and size mismatch and the devices left out are not in that sum.
   The wider pair and the longer regeneration devices took the
   two largest shares from 3.6 and 6.1 mV to 2.1 and 1.0 mV. The replica's tail copy at the
   minimum size is now the third largest share (1.1 mV). It moves both latches together.

F6, clock generator against an ideal SAMPLE source (``signoff sim records/clockgen.toml threshold_ideal`` and ``signoff sim signoff/aparx.toml threshold``, ``--corner ss_cold``, 50 samples)
   These batches ran on the files of commit 95f1e28 with the plain PULSE bench clock of commit
   34addc7 and the NAND-held latch decision of that time, so only the clock generator differs
   between them. The ideal source (a 4 ns SAMPLE 0.2 ns after each clock edge, through 50 ohm)
   took 25,488 Newton iterations a sample on average, and the transmission-gate generator
   30,436, which is 1.19 times as many, against the 1.15 aimed at. None of the 50 samples
   stopped with either. The kit-cell self-timed generator of commit 4af81a9, run the same way
   without its breakpoint comb, took 40,338 iterations a sample and did not stop either, while
   the trapezoidal method had put its nominal threshold 21 mV low before ``chgtol=3e-15`` was
   set (doc/failures.md). Threshold sigma was 9.46 and 9.31 mV with the generator, and 7.94 and 8.77 mV on
   the ideal source, whose fixed 4 ns pulse with 0.1 ns edges drives the bare tail switch
   differently (F1).

   In the clean-clone CI runs of commits eb9ee1f and d2675fe (corner-drawn bench clock of F7, keeper-held
   latch decision of doc/failures.md) a threshold sample took 34,285 iterations and none of the
   50 stopped. The sigma there is 9.13 mV for the positive latch and 7.71 mV for the negative
   one.

F6, clock generator bench (``signoff sim records/latch.toml clockgen_tb --corner tt,ss_cold,ss_hot,ff_cold``)
   On the files of commit eb9ee1f, both latches at a 10 mV input: SAMPLE lasts 0.79, 1.32, 1.20
   and 0.54 ns at tt, ss_cold, ss_hot and ff_cold (rising CLK edge; the falling edge within
   0.03 ns), with 65 to 140 ps edges, and rises 0.09 to 0.21 ns after CLK. STROBE rises 0.09 to
   0.20 ns after SAMPLE falls. The worst excursion past a rail over every node of the block is
   92 mV (ss_cold, below VSS), against the 0.1 V aimed at, and 60, 62 and 56 mV at the other
   corners. The slowest inner edge is 0.16 to 0.32 ns (SAMPLEB). The block draws 7.3 to 11.8 uW.

F7, bench clock edges
   See doc/failures.md, "Stops at CLK edges at ff_cold". In the clean-clone CI run of commit
   d2675fe, with the corner-drawn source ramp and both latch keepers set by nodeset, none of the
   116 runs of the sign-off stopped (4 32-bit runs, 4 tone runs, 4 5 Mbps runs, 50 8-bit
   samples, 50 threshold samples and the nominal threshold at every corner), nor the runs of
   the faults check. In the run of commit eb9ee1f, before the keeper nodeset, 8-bit sample 35
   stopped at 38.9 ns (doc/failures.md, "Keeper flipped 39 ns into the run").
   The clean-clone CI run of commit 1338969, with the latch of F1 to F3, ran the same 116 runs
   and the faults check without a stop.

F9, DAC-side fault (``signoff sim signoff/aparx.toml threshold --corner tt --samples 0`` on a patched copy)
   With tests/faults/dac_on_inp_side.patch applied, the positive latch's code-8 threshold reads
   -33.07 mV at tt, so row code8_threshold_pos (23 to 62 mV) fails on a figure, while the
   negative latch reads 36.68 mV (the NAND-held latch of commit 95f1e28). The faults check of the
   clean-clone CI run of commit d2675fe applied the regenerated patch at every corner and caught
   it (42 s).
   Regenerated for the latch of F1 to F3 (files of commit 1338969 with the patch of the
   following commit), the faulted positive latch reads -49.83 mV at tt and the negative latch
   51.81 mV, 9.4 mV above its own figure: the faulted latch decides a large input at every edge,
   and the dummies are sized for code 8 (F3).

F8, decoder through d_cosim (``signoff sim signoff/aparx.toml prbs --corner tt --samples 0``)
   The kit-cell run used the files of commit 34addc7 and the d_cosim run those of the commit
   that brought the d_cosim decoder. Both had the breakpoint comb of commit 4af81a9 added to the
   prbs deck in a scratch copy,
   because without it the kit-cell run stops at 2.90 us and the d_cosim run at 149.9 ns
   (doc/failures.md, "Decoder"). Both decode the pattern without error. RXD crosses VDD12/2
   16 times after reset in each run, and every d_cosim edge comes earlier, by 6.8 to 24.2 ps
   (12.6 ps on average for falling edges and 15.4 ps for rising ones). About 8 ps of that is
   STROBE itself, which reaches mid-supply 7.6 ps sooner with one flop's clock pin as its load
   than with the three kit flops (decoder bench on both decoders). The rest comes from the step
   limit, to which the kit cells are more sensitive: from a 10 ps to a 0.5 ns limit the
   kit-cell delay reads 27 ps more and the d_cosim one 16 ps more, and the receiver's steps near
   a strobe lie between those limits.

   .. list-table::
      :header-rows: 1

      * - decoder
        - delay (ns)
        - power (mW)
        - iterations / us
        - CPU s / us
      * - kit cells, 426 transistors in the receiver
        - 26.63
        - 0.2763
        - 18458
        - 78.9
      * - d_cosim, 302 transistors
        - 26.62
        - 0.2732
        - 18174
        - 54.3

   The CPU figures are from ``make cpu`` on the two run folders, one thread each, on a host that
   was running other simulations at the same time. The d_cosim run takes 0.69 of the CPU time at
   98.5% of the iterations, so the saving is the decoder's share of every iteration. The decoder
   bench gives a STROBE to RXD delay of 302 ps on both edges for the d_cosim decoder, against 296
   ps (rising) and 308 ps (falling) for the kit-cell one.

F4, clock generator bench (``signoff sim records/latch.toml clockgen_tb --corner CORNER``)
   With the self-timed clock generator, both latches at a 10 mV input and the options above:
   SAMPLE lasts 0.72 and 0.71 ns at tt (rising and falling CLK edge), 1.12 and 1.13 ns at
   ss_cold, 1.08 and 1.08 ns at ss_hot and 0.50 and 0.50 ns at ff_cold, which is the decision
   time of the slower latch and the loop back to SAMPLE. SAMPLE rises 0.61, 0.98, 0.96 and 0.40
   ns after the CLK crossing. The worst excursion past a rail over all nodes of the block is 69
   mV at tt, 76 mV at ss_hot, 66 mV at ff_cold and 124 mV at ss_cold, the last inside the kit
   delay cell of the edge windows, against 100 mV aimed at. The slowest inner edge is 0.10 to
   0.26 ns. The first cut (starved delay line and XOR) had SAMPLE at 2.43 to 7.00 ns and 0.50 to
   0.69 V past the rails.

F4, cause of the stops (batches on the decks that signoff writes)
   The kit's PSP 103 Verilog-A, compiled with OpenVAF into a copy that prints its terminal
   voltages when its noise-node conductance leaves its range, showed at the stop of threshold
   sample 12 at ss_cold the cross-coupled NMOS of the negative latch at Vgs = -89.6 kV: the
   Newton iterate of a deciding latch had diverged. ``set ngdebug`` shows NaN nodes from then
   on. ngspice keeps the failed iterate as the previous solution when it cuts the step, and
   OSDI models are evaluated there, so no retry recovers. The steps before that stop were 94
   and 107 ps long. A clock with tanh edges, which sets no breakpoints, stopped 6 of 6 decks in
   their first edges. ``itl4`` at 3 or 100 gave identical stops, Sparse 1.3 stopped where KLU
   does, ``method=trap`` stopped 2 of the first 11 threshold samples at ss_cold, and
   ``reltol=1e-4`` ran 14 of 14 at 2.4 times the iterations. With the breakpoint comb, the
   threshold sample 12 and the 8-bit sample 10 at ss_cold and the 5 Mbps run at ff_cold, which
   had stopped, ran to the end. In the clean-clone CI run of commit f2ec38f, stopped once its
   8-bit samples and its 5 Mbps runs had ended, none of the 50 threshold samples, the four
   32-bit runs, the 50 8-bit samples and the four 5 Mbps runs stopped, and neither did the tone
   runs at the four corners (0 bit errors each) nor the faulted 32-bit run at tt (7 bit
   errors), run alone on the same files. With the trapezoidal method and the 0.2 ns comb (CI
   run of commit dd17657), none of the 50 threshold samples, the four 32-bit runs and the 50
   8-bit samples stopped, the faults check of that run caught the planted fault (1,182 s), and
   the same faulted 32-bit run at tt, made alone on the same files, ended with 7 bit errors. The tone and 5 Mbps runs at the four corners ended too, with 0 bit errors
   each.

F4, stops counted on the threshold bench at ss_cold (fixed seeds)
   The batches behind doc/failures.md ran outside the configuration, on the decks that signoff
   writes, with only the option line or one cell changed. The first-cut clock generator stopped
   in 3 of 16 samples, an ideal SAMPLE source in none of 16, and every other delay-line clock
   generator tried at a higher rate. ``reltol=1e-4`` completed all 16 at twice the iterations.

   Self-timed clock generator, in the order the fixes were made (``signoff sim ... threshold
   --corner ss_cold``, 50 samples unless a count is given): with the old options 10 operating
   point failures and 2 stops in 50; with the bench clock low at the start, 12 operating point
   failures and 8 stops in the 44 that ended before the run was cut short. With the SAMPLE
   latch nodeset and the DAC transmission gates, 18 of the 20 samples that had failed ran
   through (33,500 iterations a sample). With ``abstol=1e-10`` and a 2 ns step limit, 1 stop in
   the first 20 samples (38,500 iterations a sample); adding ``vntol=1e-7`` and 0.5 ns clock
   edges, 1 stop in the first 12; adding ``trtol=3``, 1 stop in the first 10 at 54,800
   iterations a sample, so that option was dropped. Each of these runs was cut short once it had
   stopped, to free the machine. Every stop left falls either mid-way through a rising CLK edge,
   with the rest of the circuit quiet, or while a latch resolves, and any small change (a 5 fF
   load on CLK, inv_2 at the input, ``cshunt=1e-15``) moves a given stop elsewhere. The
   clean-clone CI run of the committed files, stopped before its end, counted 1 stop in the 50
   threshold samples (sample 12 at 0.78 us) and a stop at 2.25 us in the 32-bit run at ff_cold;
   a batch of its own 8-bit decks stopped in sample 10 of the 14 samples run. No whole sign-off
   run of these files exists yet.
