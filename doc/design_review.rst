Design review
=============

The plan was reviewed before design work by three reviewers who saw only the specification and the plan, and a second review of the plan added one case.
The folded-cascode TIA changed the architecture, so the revised plan (Architecture) was reviewed again by one reviewer who saw only the specification and that plan, by hand calculation.
Each finding is listed below with the run or test that covers it.
The cascoded post-amplifier and the current-fed bias lines changed the architecture once more, and that plan was read by one fresh reviewer in the same way.
Status is from ``signoff run signoff/wakerx.toml`` with the extracted core and the other blocks as schematics (2026-12-25) unless stated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - A pair with a plain PMOS mirror passes supply ripple to the TIA output with a gain near 1, giving -1 to -10 dB at the follower outputs against -20 dB.
     - high
     - Cascoded TIA (now the folded cascode of case 11) with PMOS gate lines bypassed to vdd.
     - psr rows at every corner: met, worst -28.6 dB at 1 MHz (fast) and -29.2 dB at 10 MHz (slow). See R1.
   * - 2
     - The systematic offset of a plain mirror, (vdd - Vsg - Vref) / A0, moves with supply and reaches 14 nA at fast.
     - high
     - High loop gain. The thresh bench prints the TIA's dark offset (in - vref_tia).
     - Threshold rows at every corner and at the seven crossings (``make crossings``): met.
   * - 3
     - The loop budget left out R_F loading the output and 150 to 200 fF of real load, so bandwidth fell to 1.8 to 2.0 MHz at slow.
     - high
     - 200 fF budgeted on tia_out, pair gm of 146 uS at tt, C_F of 58 fF, R_F of 0.9 MOhm.
     - bandwidth and phase_margin rows on the extracted core: met, 2.19 MHz at slow and 53.2 deg at fast. See R6.
   * - 4
     - Offsets in volts grow as R_F falls at fast, and the 2 nA dark current lowers both thresholds: falling 2 to 2.9 nA, rising 11.3 nA.
     - high
     - Recentred at 25 nA rising and 16.3 nA falling at tt.
     - Threshold and 30-sample mismatch rows at every corner: met, 34.6 nA and 8.3 nA at fast. See R3.
   * - 5
     - The trip point is dI (R_S + 1/gm) and 1/gm tracks neither rhigh nor R_F; source resistors also drop 0.1 to 0.2 V.
     - medium
     - Split tail with rhigh R_deg between the sources, R_deg gm of 9.6, 13.6 and 5.9 (tt, slow, fast, from a scratch block-level run that is not kept in the project).
     - Threshold rows at every corner and at the crossings, ss hot included: met.
   * - 6
     - A shared filtered Vref node lets the post-amplifier's gate couple tia_out into the TIA's reference input, an in-phase loop gain above 1.
     - high
     - Separate rhigh and MIM filters for vref_tia and vref_pa.
     - ac peak_db (0.21, 0.01 and 0.96 dB at tt, slow and fast) and link rows: met.
   * - 7
     - With R_F and both its ends inside core, the loop cannot be broken on the extracted netlist.
     - high
     - core brings out tia_out and fb, wakerx joins them, and the loop bench's Tian probe sits between them.
     - phase_margin row on the extracted core, through the ``chain`` subcircuit that wakerx joins (R5): met.
   * - 8
     - Between in_low and in_high an adc_bridge hands Icarus an x, so every flop clocks twice and wake never rises.
     - high
     - in_low equal to in_high (vdd/2) on clk, rst_n and din, and ``measure.py`` fails the link run if wake is ever unknown.
     - link rows at every corner: met. ``tests/test_measure.py`` checks that an unknown wake fails.
   * - 9
     - A Vref filter corner of 15 to 20 kHz settles in 58 to 73 us at slow against the 50 us start-up row.
     - medium
     - Filter corners of 42 and 43 kHz at tt and 29 and 30 kHz at slow, from a scratch block-level run that is not kept in the project.
     - startup row: met, 28.3 us at slow.
   * - 10
     - Diode loads at gm/ID 8 put the post-amplifier output at 0.45 V at slow and the follower sink in triode.
     - medium
     - PMOS bleed sources carry half of each post-amplifier branch, and the output sits at 0.61 V at slow.
     - Own headroom row at every corner: met, least margin 22.9 mV at slow.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 11
     - In the telescopic TIA the pair's and cascode's Vds add up to one pair Vgs, so the NMOS cascode gets 50 to 100 mV at fast and hot, enters triode, and lets supply ripple back in.
     - high
     - Folded cascode: NMOS pair, PMOS sources and cascodes, ground-referenced NMOS mirror. Headroom is budgeted at slow and at fast.
     - Fixed. Own headroom rows at every corner and at the supply and temperature ends. See R2 and case 23.

Review of the folded-cascode plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 12
     - The folding nodes follow vdd, so the input device's gate-drain capacitance injects ripple into ``in``; with 7.5 fF the 10 MHz figure was estimated near -20 dB.
     - high
     - The vref_tia filter uses 2 pF, equal to the photodiode, so the two couplings cancel in the pair. The largest remaining 10 MHz path is the post-amplifier pair's gate-drain capacitance into tia_out, which is not fixed yet.
     - Superseded by R1: the cascode line is now filtered to ground and the mirror is short, so the couplings into ``in`` and ``vref_tia`` are no longer relied on at 10 MHz.
   * - 13
     - R_F's spread moves the C_F zero by 1.9 to 1, so one C_F hardly gives both 45 deg at fast and 2 MHz at slow.
     - medium
     - Tail of 12 uA, R_F of 0.9 MOhm and C_F of 58 fF.
     - phase_margin and bandwidth rows on the extracted core: met, 53.2 deg at fast and 2.19 MHz at slow.
   * - 14
     - 2/gm grows at hot while R_F falls, so the rising threshold at fast plus 3 sigma reaches 38 to 40 nA.
     - medium
     - Recentred at 25 nA rising (as case 4).
     - threshold_rise_mismatch row: met, 34.6 nA at fast. See R3.
   * - 15
     - A noise model with only the pair and R_F leaves out the PMOS sources, the NMOS mirror and the Vref filter resistor, and reads 18 to 22 % low.
     - medium
     - The model must include those four load devices and the vref_tia filter resistor.
     - model_noise row: not built, listed in ``signoff/pending``.
   * - 16
     - A 50 nA bit cuts off one post-amplifier diode, so the gain at the trip point is not the small-signal gain.
     - low
     - The transistor thresholds already come from a large-signal ramp. The model must take the post-amplifier's gain at the trip point from a large-signal sweep.
     - Threshold rows: met. The model is not built.
   * - 17
     - If the history were not reset, wake would go unknown after reset; with a zero reset, a code with 15 or more zeros wakes in the dark.
     - low
     - The synchroniser and history reset to zero, and a code must hold between 2 and 14 ones (README).
     - The reset test is not built (``rtl_bench`` in ``signoff/pending``). The link rows run code 8769 (hex).
   * - 18
     - At slow, with the filter corner near 30 kHz, the follower outputs settle 29 to 38 us after the ramp.
     - low
     - None needed so far, because the row allows 50 us.
     - startup row: met, 28.3 us at slow.
   * - 19
     - The crossings left out ff, 70 C at 1.08 V, where the comparator's tail has least room.
     - low
     - Added to the crossings.
     - ``make crossings`` on the extracted core: see R2 and the Crossings document.

The last review also worked through, and found sound, the supply current, the transimpedance, the bandwidth at tt, the total noise, the TIA's headroom and start-up, the signal polarities, the Vref and later-stage supply paths, the correlator's bit alignment and the link's ripple margin.
The correlator's bit alignment, tap order and early wake, which the reviews found sound by hand, are now also held by the correlator's self-checking testbench (logic_bench, logic_bench_length and logic_reset rows: 0 mismatches in 41747 cycles, 0 unknowns).

Review of the first cut, measured
---------------------------------

The first transistor-level receiver was run as CI runs it, its netlists and waveforms were read, and scratch copies of its benches were run at seven crossings and with 30 mismatch samples on the psr bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The 10 MHz supply gain passed only because the post-amplifier's path (-18.7 dB alone at fast, through its pair's gate-drain capacitance into ``tia_out``) and the TIA's path cancelled. Mismatch at ff, 0 C, 1.08 V gave -20.8 dB.
     - high
     - NMOS cascodes on the post-amplifier pair with a ground-referenced line ``nc_pa``. The post-amplifier and comparator make their PMOS lines in local diodes fed by current sinks, so each block has its own path. The tuned split of the ``pc_tia`` bypass is gone: the line is filtered to ground, and the TIA mirror is short (L = 1.8 um) to cancel the common-mode current at 10 MHz. The layout keeps the folding nodes away from vdd and ``pb_tia``.
     - psr bench splits the rail by block: at fast the TIA gives -29.3 dB, the post-amplifier -42 dB, the comparator -56 dB and the followers -62 dB at 10 MHz. psr_10mhz on the extracted core -29.2 to -29.3 dB at every corner (9 dB inside the row), own rows at the supply and temperature ends (worst -28.8 dB) and at mean plus 3 sigma of mismatch (-26.8, -26.2 and -26.9 dB at tt, slow and fast against our -26 dB target, missed at ss with bcs passives with -25.4 dB and at ff, 0 C, 1.08 V with -25.8 dB, both listed in ``signoff/pending``). The -30 dB stretch rows are missed by 0.7 to 1.4 dB at tt, slow and fast, and by 3.1 dB at 1 MHz with ss transistors and bcs passives.
   * - R2
     - The comparator's input pair had -16.8 mV of headroom at ss, 70 C, 1.08 V.
     - high
     - Comparator load mirror at W = 6 um, L = 20 um (less overdrive). The headroom bench now reads every MOS device of the netlists it is handed, the extracted core's fingers too.
     - Own row headroom_crossings at 0 and 70 C, 1.08 and 1.32 V at every corner: the comparator keeps 51 mV or more. The row is missed at ss, 70 C, 1.08 V by the post-amplifier's cascode (-5.9 mV), which the cascodes of R1 brought in. Listed in ``signoff/pending`` with its analysis.
   * - R3
     - The rising threshold at plus 3 sigma reached 38.3 nA at ff, 70 C, 1.08 V, 1.7 nA from the limit.
     - medium
     - TIA pair at 40 um by 2 um a side. Comparator tails, threshold sources and bias diode on an 8 um by 8 um unit, followers at 12 um by 6 um.
     - threshold_rise_mismatch on the extracted core: 34.6 nA at fast (8.3 nA falling at minus 3 sigma), and 35.1 nA at ff, 70 C, 1.08 V, the worst crossing (``make crossings``).
   * - R4
     - The dark-toggle count opened 1 us after the last light edge, so a chatter on the final fall went uncounted.
     - medium
     - ``measure.py`` counts every edge after the last light edge, expects exactly the one fall when the output is still high there, and fails if that fall is missing.
     - link_dark_toggles and typical_dark_toggles rows: 0 at every corner. ``tests/test_measure.py`` has a chattering fall, a glitch before the fall, glitches in the dark and a missing fall.
   * - R5
     - The loop bench typed out the top level's blocks and wiring again.
     - medium
     - ``circuits/wakerx.sp`` holds the chain as the subcircuit ``chain`` with ``tia_out`` and ``fb`` as ports. wakerx joins them and the loop bench opens them.
     - phase_margin row on the extracted core: met, 53.2 deg at fast.
   * - R6
     - C_F was set for a load padded to 200 fF, and the bandwidth at slow was 2.31 MHz.
     - low
     - Sized again on the extracted core. Removing the 95 fF padding and cutting C_F to 47 fF would give 2.90 MHz at slow and 57 deg at fast, but 10 MHz supply gain of -19.3 dB at fast, because the padding filters the ripple current at ``tia_out``. We kept both.
     - bandwidth row on the extracted core: 2.19 MHz at slow, 2.88 MHz at tt.

Review of the cascoded post-amplifier plan
------------------------------------------

The revised plan (Architecture, with the cascoded post-amplifier, the current-fed bias lines and the filtered cascode line) was given to one reviewer with only the specification, by hand calculation. Each finding was then checked against simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 20
     - With GBW of 100 MHz and C_F of 58 fF the phase margin worked out at 36 to 40 deg at fast, with the folding-node and mirror poles.
     - high
     - None. The hand estimate took a 0.4 V threshold and a 100 MHz GBW; the loop bench measures 53.2 deg at fast and 59.7 deg at tt on the extracted core.
     - phase_margin row at every corner.
   * - 21
     - The tails and follower sinks were given no headroom budget, and with a 0.4 V threshold the TIA tail keeps 0.09 V at tt.
     - high
     - None needed. The long-channel NMOS threshold here is near 0.2 V, and the headroom bench reads every tail and sink.
     - headroom row: 23.3 mV at tt, 1.6 mV at slow, 35.8 mV at fast (post-amplifier pair and cascode are the tightest).
   * - 22
     - Under light the post-amplifier stack is short: at the rising threshold outn falls and the tail rises, about 33 mV short at slow.
     - medium
     - Not fixed. The headroom bench now also reads the linear chain at 25 nA (``vds_margin_lit_mv``), which confirms -28.6 mV at slow in the post-amplifier cascode. The thresholds are read on a ramp through this compression, so it is part of the threshold rows, which hold at every corner with mismatch.
     - threshold rows and their mismatch rows, at every corner and crossing. The lit figure is printed and gates nothing.
   * - 23
     - The -26 dB supply target at 10 MHz is not supported once the mirror's residual and mismatch are counted (about -23 dB worked out at fast).
     - medium
     - The mirror was shortened to L = 1.8 um and the folding nodes were shielded in the layout. Tying the PMOS cascodes' wells to their sources was tried in simulation and made the 1 MHz figure under mismatch worse by 2 dB, so it was not taken.
     - psr_10mhz_mismatch on the extracted core: -26.2 to -26.9 dB at tt, slow and fast, -25.4 dB at ss with bcs passives (pending).
   * - 24
     - The sign-off's CPU time was estimated at 150 to 240 core-minutes, near the 30-minute aim.
     - medium
     - The psr mismatch rows run at the three corners only, and the supply and temperature ends without mismatch.
     - ``signoff run signoff/wakerx.toml`` with four corners takes 3.7 minutes on 8 cores (28 core-minutes), and ``.ci/run`` on a fresh clone 4.8 minutes. With the model, the correlator's testbench and its flow it takes 6.9 minutes (37 core-minutes), and ``.ci/run`` 8.2 minutes.
   * - 25
     - The Vref filters settle in about 38 us at slow, not 30 us, and the shortened mirror adds about 0.4 mV to the TIA's offset.
     - low
     - The architecture's figures were corrected.
     - startup row: 26.3 us at slow.
