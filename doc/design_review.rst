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
       ``tests/faults/dac_on_inp_side.patch`` must fail row function_typical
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

Recorded runs
-------------

RECORDS
