Design review
=============

The plan was reviewed before any circuit existed, by reading and by hand calculation, and fixed.
This table keeps each finding with the test or run that now covers it. Severity is one of:
blocks a requirement, wrong figure, risk.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the headers open in sleep, Rf drains the inner plate of Cin in 0.2 to 0.4 us, and each
       wake must restore 0.3 to 0.5 V through the 500 ohm source. The output common mode is then
       60 to 300 mV off at 20 ns.
     - blocks start-up
     - Rf in series with a switch that opens while en is low. Transient benches judge slot 3 after
       two lead-in slots and print the cold start (slot 1) beside it.
     - startup bench (startup_ns, startup_cold_ns), offset bench
   * - R2
     - The noise budget left out the control inverters and the later stages, so the plan's sizes
       gave 5.7 to 6.2 nV/rtHz at tt.
     - blocks noise
     - Noise per stage with the control inverters. Stage1 carries the noise, stage2 is at about a
       third of its size.
     - noise bench, with each stage's share printed (share_stage1_pct and the others)
   * - R3
     - The gain budget did not close (band edges 30 to 34 dB at tt), because gds, 1/Rf, the
       coupling division and the rectifier load were left out.
     - blocks gain
     - Stage gain with gds, 1/Rf and load, coupling at 20 times the next input or more, stage5 as
       its own cell.
     - ac bench, with every stage's gain and pole printed
   * - R4
     - The start-up figure took "settled" from the end of the same transient, and a Hilbert
       envelope has up to 1.6 dB of edge error.
     - wrong figure
     - Settled gain from .ac and common mode from the awake .op in the same deck, envelope from
       sine and cosine runs each less a run without the tone, 100 printed when missed.
     - startup bench, and the known-answer tests of ``startup_time`` (13 ns switch-on at several
       phases, 2 ns settling from 10 ns reading 14.4 ns)
   * - R5
     - At 34 dB and 50 mV of offset the detector rise is 2.6 to 2.85 mV.
     - blocks detection
     - Target of 37 dB at every corner and a two-section filter. A make target runs ppm at tt with
       the offset run's worst seed.
     - ppm bench, ``make ppm-worst-offset``
   * - R6
     - det follows the stage5 output common mode, so a common-mode difference between slots
       outweighs the rise.
     - blocks detection
     - Replica pair for det_ref, decode of det - det_ref, a 20 mV mixer common-mode step at enable.
     - ppm bench (det - det_ref), startup bench (common-mode step)
   * - R7
     - The current budget left out the sequencer, which clocks all the time.
     - wrong figure
     - Current bench with the synthesised sequencer as kit transistors on the same supply, upper
       counter ripple-clocked, output flops behind a clock gate.
     - current bench
   * - R8
     - Minimum-length transmission gates are kilohms at mid-rail at slow_cold.
     - blocks start-up
     - Switch and inverter length from a threshold sweep at slow_cold (0.3 um).
     - threshold and switch sweeps in the design notes, startup bench at slow_cold
   * - R9
     - A precharge release at 5 ns cannot recharge the input through the source.
     - risk
     - Release at 10 ns.
     - startup bench, startup_fast stretch row

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification again.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - S1
     - A differential offset Vos at the rectifier gates mixes with the IF amplitude A into a term
       2 Vos A at the IF itself, 1.4 times the rise for 24 mV and 70 mV. The filter passes about a
       third of it at 26 MHz, so the held value moves with IF phase. A block run of the rectifier
       at tt (26 MHz, 24 mV, 70 mV) gave a held rise of 2.83 to 6.50 mV over four IF phases
       against 5.36 mV without offset. The case holds.
     - blocks detection
     - Held for the plan, covered by margin here. The first cut has 41 dB at tt, so 1 mV gives
       about 120 mV at the rectifier and 3 sigma of offset is 10 mV. ppm at tt with the worst of
       30 seeds (8.5 mV) at four IF phases read a 26 MHz rise of 10.9 to 16.4 mV against 18.2 mV
       nominal, and a lowest rise of 9.8 mV over both tones. At the permitted 50 mV the case would
       hold, so AC coupling of the rectifier gates stays the fix to try if the offset grows.
     - ``make ppm-worst-offset``, recorded in doc/runs/ppm_worst_offset.txt
   * - S2
     - The load on det and det_ref was not defined. A 5 pF load slows the filter from 18 to 90 ns
       and leaves about half of the rise.
     - blocks detection
     - The outputs are specified for at most 0.3 pF and 1 nA each (matched), from block runs
       of the rectifier (0.3 pF costs 9% of the rise at 26 MHz, 1 nA droops 0.5 mV in 0.9 us). The
       ppm bench loads each output with 0.3 pF and 250 Mohm.
     - ppm bench
   * - S3
     - The run input had no timing, so the user and the sequencer could disagree on where the
       slots lie.
     - risk
     - run is a synchronous level. en rises on the first rising clock edge that samples run high,
       a started slot always completes, and the first three slots after power-up or a long idle
       are not valid, because the coupling charge must be restored.
     - the sequencer RTL and its description in the README. Its testbench is pending
       (sequencer_testbench).

Review of the first cut's changes
---------------------------------

The first cut changed the plan in seven places: coupling corners near 1 MHz (Rf and Cc doubled),
the startup tone switched on at the precharge release, the latch margin taken from the
differential and common-mode output conductances (the loop closes inside the cell, so no Tian
probe can be inserted), the stage sizes, a 0.3 pF and 1 nA limit on det and det_ref, and the
sequencer's run timing and clocking. A reviewer who had only the specification and the changed
plan worked cases through them by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - D1
     - Switching a tone on excites the coupling transient even in a strip long awake, and the
       startup figure compares with the .ac gain. With 1 MHz corners a 26 MHz tone is estimated to
       stay more than 1 dB off until 12.8 ns after it starts (22.8 ns after enable), while the
       bench drives only 50 MHz.
     - wrong figure
     - Open. The bench keeps the plan's method (50 MHz, against .ac). A reference run with the
       strip held awake, and runs at 26 and 74 MHz, are the fix to try.
     - pending row startup_band_edges
   * - D2
     - With 1 MHz corners, an error left at the stage1 input at release decays in about 200 ns, and
       the stages have a common-mode gain above one. If the stage1 precharge switch is 3 to 7 kohm
       at slow_cold, the residual of the 20 mV step reaches the output as 38 to 85 mV.
     - blocks start-up at slow_cold
     - The startup bench at slow_cold answers it; its figure is in the README.
     - startup bench at slow_cold
   * - D3
     - With the release at 10 ns no gain exists before 10 ns, so the 10 ns stretch row cannot be met
       with this timing.
     - wrong figure (stretch)
     - Recorded. The 5 ns release would need a switch twice as strong.
     - startup_fast stretch row
   * - D4
     - The 0.3 pF output load doubles the second filter time constant, so 93.6% settles in the
       window and the carry-over from the previous slot takes 13% of the rise.
     - wrong figure (margin)
     - Open. The ppm bench applies the load, and the first cut's rise is large (see the README).
       A smaller R2 (about 17 kohm) is the fix to try.
     - ppm bench
   * - D5
     - The upper counter is clocked by the low counter's most significant bit, a data net that the
       stock SDC does not declare, so its paths to en, pre and rel go untimed.
     - risk
     - Open until the flow exists. Its SDC must declare a generated clock on that bit.
     - pending row sequencer_flow
