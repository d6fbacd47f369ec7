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
     - Held for the plan, covered by margin here. The strip has 40.6 to 42.6 dB, so 1 mV gives
       about 110 mV at the rectifier and 3 sigma of offset is about 11 mV. ppm with the worst of
       30 seeds (7.4 mV) at four IF phases read a lowest rise of 14.1 mV at tt, 8.9 mV at slow_cold
       and 11.0 mV at fast_hot (``make ppm-worst-offset`` on the wider stage1, 2026-12-20,
       extracted stage1). The replica
       low-pass added for E1 also tracks a slow offset. At the permitted 50 mV the case would
       hold.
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
     - the sequencer's testbench (run falling and rising at each of the 100 cycles of a slot, on
       the RTL and the gate netlist), logic_bench row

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
     - Fixed as E2 below. The startup bench compares with a strip held awake at 26, 50 and 74 MHz.
     - startup bench (startup_26_ns, startup_50_ns, startup_74_ns)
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
     - Recorded. A 5 ns release was tried as E3 below and not kept.
     - startup_fast stretch row
   * - D4
     - The 0.3 pF output load doubles the second filter time constant, so 93.6% settles in the
       window and the carry-over from the previous slot takes 13% of the rise.
     - wrong figure (margin)
     - The carry-over is gone, because the filters are now reset to their replicas while pre is
       high (E1). The partial settling stays, and the ppm bench measures the rise with the load.
     - ppm bench, overload bench
   * - D5
     - The upper counter is clocked by the low counter's most significant bit, a data net that the
       stock SDC does not declare, so its paths to en, pre and rel go untimed.
     - risk
     - The SDC declares digit_clk, divided by 10 from clk, on the inverter that synthesis places
       after low[3], and the clock gate's hold is timed at the fast corner. Routed, the sequencer
       has 0.41 ns of worst slack at the slow corner and 0.15 ns at the fast one with a 5%
       derate (flow bench).
     - flow bench, flow_slack_slow and flow_slack_fast rows

Review of the first cut
-----------------------

The landed first cut was read as netlists and waveforms, and changed copies of its own decks were
run at the locked corners and at two crossed ones. Each finding below names the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - E1
     - A saturating pulse (50 mV peak at the source) left the next empty slot 7 to 14 mV high, so a
       1 mV symbol whose empty slot follows it decoded wrongly at slow_cold, fast_hot and at ss,
       1.08 V, 85 C.
     - blocks detection
     - Two causes were found by runs (design notes). The filter nodes are now shorted to their
       replicas while pre is high, and each replica gate follows its own input through a 6.5 MHz
       low-pass, which cancels the offset that saturation leaves on the coupling capacitors.
     - overload bench and its project row at every corner, with both symbol orders
   * - E2
     - Start-up against the .ac gain counted the burst's own high-pass transient at 26 MHz.
     - wrong figure
     - startup_ns is the worst of 26, 50 and 74 MHz against a strip held awake and fed the same
       burst, with the common mode judged against the same reference.
     - startup bench and the known-answer tests of ``startup_time``
   * - E3
     - 19.7 ns at slow_cold by the old method left no room, and the stretch row needs a release
       before 10 ns.
     - risk
     - The fair figure at slow_cold is now 13.7 ns on the extracted stage1. A release at 5 ns was
       tried and read 100 (not settled) at slow_cold and 20.7 ns at tt, so the release stays at
       10 ns and the stretch row stays missed (design notes).
     - startup bench, startup_fast stretch row
   * - E4
     - The awake chain amplifies an input common-mode signal by about 20 dB and the supply by about
       13 dB at 50 MHz.
     - design note
     - The ac bench prints both gains, the README gives them, and the design notes say what a
       common-mode step while awake does to detection.
     - ac bench (cm_gain_db, supply_gain_db)
   * - E5
     - stage5 was stage2 verbatim.
     - style
     - The fifth stage uses the stage2 cell, whose pole with the rectifier load is higher than with
       its own Cc2 load.
     - ac bench (pole_stage5_mhz)
   * - E6
     - The ppm bench's hold times and pulse windows were fixed numbers tied to one sequencer
       latency.
     - risk
     - The hold times follow the measured enable edges, and the measurement fails when an edge lies
       more than 1 ns from where the pulse sources assume it.
     - ppm bench, tests of ``slot_holds``
   * - stage1_droop
     - The stage1 input droops by about 23 mV in sleep at fast_hot.
     - risk
     - Shown to cost nothing. The precharge restores it, and what is left at the release is about
       0.1 mV (stage1_residual_mv). The row was dropped from the pending list.
     - startup bench (stage1_droop_mv, stage1_residual_mv)

Review of the third plan
------------------------

The plan was changed in six places (the fifth stage as a stage2 cell, the Rf switch at the output
end of stage1's resistor, the rectifier's filter reset and replica low-pass, the startup method,
the ppm hold times and the drawn stage1). A reviewer who had only the specification and the changed
plan worked cases through them by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - F1
     - With the stage2 cell as the fifth stage, the plan's current budget (stage5 at a third of
       stage1) is low by 12 uA.
     - wrong figure (plan)
     - The budget was only an estimate. The first cut already used the stage2 sizes for the fifth
       stage, and the current bench measures the whole strip with the sequencer.
     - current bench
   * - F2
     - The 20 mV mixer step and charge sharing at wake can leave the stage1 input off its trip point
       at the release, and the chain's common-mode gain carries it to the output.
     - risk
     - Measured. The stage1 input is within 0.2 mV of its awake value at the release at every corner
       on the extracted stage1, and the output common mode passes its 20 mV limit. The startup bench
       prints the residual.
     - startup bench (stage1_residual_mv)
   * - F3
     - The replica low-pass passes about a quarter of a 26 MHz signal, which lowers the rise by
       6 to 9%.
     - wrong figure
     - Confirmed. The 26 MHz rise fell by about 0.9 mV at tt, and every detection row keeps a large
       margin.
     - ppm bench
   * - F4
     - The replica low-pass capacitors collapse with the fifth stage's outputs in sleep, so det_ref
       starts each slot low and the empty slot reads a pedestal of det - det_ref.
     - risk
     - Fixed. An en-gated transmission gate in series with each 200 kohm resistor keeps the
       replica capacitors at their awake level in sleep. The empty slot read -0.22, -1.43 and
       0.16 mV at tt, slow_cold and fast_hot before the strip was drawn (design notes), and the
       ppm bench prints it as empty_mv on the extracted strip.
     - ppm bench (empty_mv), overload bench
   * - F5
     - The plan's CPU estimates for the startup and overload benches are far too low.
     - wrong figure (plan)
     - The measured times are given in the README. CI runs the corners in parallel.
     - CI run time

Review of the fourth plan
-------------------------

The plan was changed in four places: stage1's main inverters a third wider with a wider header,
rel formed from a falling-edge flop that resets low, the sequencer's testbench and its run through
the stock OpenROAD flow, and the Verilog-A model with its fit and planted fault. A reviewer who had
only the specification and the changed plan worked cases through them by hand and with a proxy
of stage1 in ngspice. No fault was shown in the stage1 sizes (the proxy gave 14.4 dB of stage1
gain, a 29 mV header drop and about 5.2 nV/rtHz at ss, 1.08 V, 85 C) or in the rel gating.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - G1
     - The model is fitted from the faulted chain's own .ac, so it could learn the planted 5 pF
       load. A proxy stage with 5 pF on one output, fitted with one pole over 26 to 74 MHz, left
       only 0.2 to 0.35 dB at 50 MHz, under the 1 dB that the fault must pass.
     - risk
     - Not changed, because the fit is not the one the proxy assumed. Each stage is fitted in place
       (loaded by its real next stage) with one pole from 1 MHz to 1 GHz, and a stage whose
       halves differ has two poles in its differential response. The model bench on the patched
       copy read 4.43 dB (transistors 31.4 dB, model 35.9 dB), and signoff's fault run repeats
       it in CI.
     - model bench, fault on model_gain
   * - G2
     - A testbench that samples the outputs only at clock edges, on a zero-delay gate netlist,
       cannot see the runt on rel that the new gating removes.
     - risk
     - Not changed. The testbench also counts every output edge between checks and requires each
       edge within 1 ns of a clock edge or with rst_n falling. With the old rel gating its
       gate-level run read two failures at a reset 98 ns into a slot, and none with the new one.
       The proposed fault (rel_allow resetting high) brings the same runt back at a reset between
       95 and 100 ns, but whether a zero-delay run shows it depends on the simulator's event
       order, so it was not planted. The planted logic fault stays rel taken on the wrong clock
       edge. A reset bench was added instead, which resets the kit-cell sequencer 97 ns into a
       slot at every corner. rel then peaks at 1.9 to 2.7 mV, and at 41 to 57 mV with the old
       gating.
     - seq bench, logic_bench row, reset bench and its reset_runt row

Review of the fifth plan
------------------------

The fifth plan added the drawn strip, the fast and rate modes and the blocker and sensitivity
figures. Its review (by reading and by hand calculation, specification and plan only) found four
faults. H1, H2 and H4 concern the modes and the system figures, which later work builds. H3 belongs
to the drawn strip.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - H3
     - The startup bench runs 14 transients a corner. If extraction doubles each run, CI needs
       130 to 160 CPU minutes and 33 to 40 minutes of wall time.
     - risk to the 30-minute aim
     - Confirmed and worse than estimated: ngspice's default solver was nine times slower on the
       extracted strip. Every run uses KLU (the .noise analyses excepted), the offset bench's step
       may grow to 2 ns in sleep, and ``make test`` prints each bench's CPU and wall time from its
       run folders. The README gives the times of the final CI run.
     - CI log (bench times after the signoff runs)

Review of the drawn strip
-------------------------

The changes made while drawing (the F4 switches, unit devices in stage3 and the bias mirror, no
estimated wire loads, top plates on the stage inputs, the strip's floorplan and buses, the shielded
stage floorplan, KLU, the stability bench on the strip, the offset step and the planted faults on
the drawn strip) were reviewed by one fresh reviewer who had only the specification and a summary of
the changed plan. The reviewer worked cases by hand and with small ngspice and netgen runs of its
own. No fault was shown in the replica switches (3.4 to 52 kohm on, 31 mV of sleep loss at
fast_hot that recovers with 21 ns and is alike in every slot), the solver choice, the stage1 layout
fault, the control sequence or the plate orientation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - K1
     - The plan's own bench times add to about 45 CPU minutes a corner before the offset samples,
       about 8,150 CPU seconds for the three corners, and the startup bench alone is 16 minutes
       of serial work at each corner.
     - risk to the 30-minute aim
     - Measured in the final CI run (README). The offset step is relaxed in sleep. The startup
       bench is not split, because its one figure is the worst of the three tones, and a tone
       must be resolved through the whole run. The other proposals (dropping small parasitic
       capacitors, moving rows to make targets) would change what is signed off.
     - CI log
   * - K2
     - A layout-only Rf slip is caught by LVS, which compares the summed resistor length, so it is
       no circuit fault.
     - blocks the fault rows
     - Confirmed by signoff's LVS (1154 um against 23.14 um). The kept model fault types the
       p-side Rf of stage3 as 23.08 um in the netlist and the layout script together, so LVS
       matches. The model bench read 2.25 dB of model error at tt on the layout-only version and
       the CI fault run repeats it on the kept one.
     - faults check (model_gain)
   * - K3
     - If the self-loaded and cross-coupled inverters of stage2 were alike, the swap would change
       nothing.
     - risk
     - They are not alike (1.8/3.6 um against 0.5/1.0 um). On the patched copy the strip's LVS
       matched and the latch margin read -8.6 dB at tt (13.5 dB without).
     - faults check (stability)
   * - K4
     - Schematic runs have no estimated wire loads any more, and per-stage figures need the
       hierarchy.
     - risk
     - Every chain bench and the model's chain and start-up runs simulate the extracted strip.
       The model's rectifier runs and the per-stage noise shares (``make noise-shares``) use the
       schematic blocks without wire loads, and say so.
     - model bench, README
   * - K5
     - Capacitance-only extraction hides the resistance of the 1.2 um supply buses, about 33 ohm
       over the strip, tens of millivolts at the fifth stage.
     - risk
     - The buses are 6 um of Metal4 (about 8 ohm) with seven vias at each stage's tap. The drop
       is still not simulated.
     - design notes
   * - K6
     - The quoted tail current (14.6 uA at 0.3 V) is not the one at slow_cold, where the tail
       sits lower.
     - wrong figure
     - Design note. The detection and overload rows at slow_cold are met on the extracted strip
       with the tail as it is.
     - ppm and overload benches at slow_cold
   * - K7
     - The strip is 0.064 mm^2, 29% over the plan's 0.05 mm^2.
     - design note
     - Recorded in the README and the design notes with its cause.
     - strip area from signoff

Review of the later changes while drawing
-----------------------------------------

Two circuit changes came after that review: the Rf switch moved to the output end of Rf in stage2
and stage3, and the replica reset switches on pre. A second fresh reviewer, with the specification
and the updated summary only, worked them through with small ngspice runs of its own (the stage5
output as an ideal source, one slot and five slots with sleep leakage). No fault was shown in the
moved Rf switch (the resistor follows the input in sleep, 33 to 53 kohm of switch at slow_cold, its
charge cleared by the precharge), in the removal of a 100 mV replica imbalance by 95 ns, or in
the p/n matching of the reset switches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - L1
     - Start-up at slow_cold reads 23.4 ns with the moved switch and 38.1 ns with the replica
       reset, against 20 ns.
     - blocks the start-up row
     - The row is listed in signoff/pending with its attempts. An equalizing switch between the two
       replica gates, which leaves the stage5 outputs alone, read 23.4 ns at slow_cold with the
       overload row met there, and is recorded as the next change to take (design notes).
     - startup bench at slow_cold
   * - L2
     - The NMOS-only reset leaves its channel charge on the replica gates at the release, -6 to
       -7 mV at 20 ns and -2 to -3 mV at 40 ns in the reviewer's proxy.
     - risk
     - Not changed. It repeats in every slot, and the held empty slot reads -0.23 to -1.04 mV at
       the three corners on the extracted strip. A transmission gate (a PMOS on pre_b) would
       need a new rectifier port.
     - ppm bench (empty_mv)
   * - L3
     - The reset NMOS has no headroom if the stage5 output common mode sits high (316 kohm at
       0.65 V at slow_cold).
     - risk
     - Not changed. The stage5 output sits at 0.49 V at slow_cold on the extracted strip, where
       the proxy gives about 16 kohm.
     - overload bench at slow_cold
   * - L4
     - The equalizing variant keeps the replica common mode from the slot before, which sleep
       leakage drains (19 mV at fast_hot).
     - risk (variant)
     - Not taken yet. The variant was run at slow_cold only, and fast_hot must be run before it
       replaces the reset switches.
     - startup and overload benches at fast_hot
   * - L5
     - At fast_hot the replica capacitors still fall about 50 mV in sleep through the switches'
       leakage, so the F4 hold is partial there. The reset restores them within the precharge.
     - design note
     - Recorded. The empty slot reads -1.04 mV at fast_hot.
     - ppm bench (empty_mv)

Review of the drawn strip
-------------------------

The landed strip, with every leaf cell drawn and every chain bench on the extracted strip, was run
from a clean clone, read as netlists, layout and extracted netlist, and probed node by node in
slot 3 at slow_cold. Trial edits of a copy of the extracted netlist separated the causes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - M1
     - Start-up at slow_cold read 38.1 ns. In sleep the inputs of stages 2 to 5 fall with the
       output before them and each drawn Rf meander follows, and at the release slow, skewed pre
       and pre_b edges kick every input. Each later stage multiplies a common-mode step by -1.6
       to -1.8.
     - blocks start-up
     - Input-end Rf switches in stages 2 to 5, pre and pre_b drivers from the kit's largest
       inverter (off 70 and 120 ps after the pre input at slow_cold), en_o falling with en_b's
       rise, and a quarter-size injection dummy on every stage input for the 26 MHz edge (design
       notes). Start-up read 11.3, 13.3 and 11.5 ns at tt, slow_cold and fast_hot, and reads
       12.0, 15.0 and 11.6 ns with pre from the sequencer's kit buffer (N4).
     - startup bench, with each stage input's error at the release and 10 ns later
   * - M2
     - The start-up row, once met, stood in signoff/pending.
     - blocks the specification
     - Met at every locked corner, and the row left the pending list.
     - signoff run of signoff/ifchain.toml
   * - M3
     - CI took 27 to 29.5 minutes, with the startup bench as the critical path.
     - risk to the 30-minute aim
     - The startup bench's woken runs step up to 5 ns through sleep and are paced over the
       measured wakes, the overload and ppm benches step up to 2 ns and are paced over the wakes
       with a tone, the ppm clock keeps its breakpoints only around the sequencer's output edges,
       the current bench averages one slot, the offset bench runs at reltol 1e-3 and the model
       bench runs its transients side by side, each compared with the old deck (design notes).
       CI took 15.6 minutes and the benches 5,152 CPU s in the run of 2626a87.
     - bench times in the CI log
   * - M4
     - The crossed-corner noise run at ff, 1.32 V, -20 C never finished.
     - a check that did not run
     - The noise bench starts its operating point with gmin stepping (design notes), and the
       crossed-corner record has the figure.
     - make crossed-corners
   * - M5
     - The strip is 0.068 mm2 against the plan's 0.05 mm2, and the control lines carry 143 to
       262 fF against 60 fF.
     - design note
     - Recorded. The control drivers are sized for the drawn lines.
     - strip area from signoff
   * - M6
     - The README claimed recovery from any saturating slot. After a 100 mV, 50 MHz slot a 1 mV,
       26 MHz symbol decodes wrongly at slow_cold.
     - document
     - README states it, and names the overload row's slot.
     - none

Review of the changed plan (start-up on the drawn strip)
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - Q1
     - Drivers with 150 ps edges on 262 fF draw about 1.9 mA at the release, which neither the
       capacitance-only extraction nor the ideal bench supply shows.
     - risk
     - See the design notes (supply of the precharge drivers).
     - design notes
   * - Q2
     - With both ends of each Rf open in sleep, the input-end NMOS leaks at fast_hot and the
       meanders droop.
     - risk
     - The meanders fall 47 to 81 mV over a sleep at fast_hot, 12 to 24 mV of it leakage, and are
       within 15.5 mV at the release. A stacked gate left the release error within 0.6 mV, so the
       single gate was kept. The release errors are printed at every corner.
     - startup bench at fast_hot
   * - Q4
     - The chain benches took about 8,060 CPU s, so splitting a bench cannot bring CI under 25
       minutes once the mode benches come.
     - blocks the CI aim
     - CPU was cut in the startup, offset and reset benches. The chain benches' CPU in the CI run
       is in the README.
     - bench times in the CI log

Q3 concerns the fast-wake mode, which is not built yet.

Review of the changes to the drawn strip
----------------------------------------

The plan's new section as built (input-end Rf switches, the faster control drivers and the
injection dummies) was reviewed by one fresh reviewer with the specification and the changed plan
only, by hand calculation and small ngspice runs of its own on the kit's models and cells, with
sizes that it had to assume. It found seven faults and no fault in the en edges, in closing the Rf
gates at wake, or in the latch margin, range and headroom.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - what was done
     - covered by
   * - N1
     - The plan named the second Rf gate for stage2 and stage3 only, and stage5's input falls in
       sleep too.
     - risk
     - No change. The fifth stage is an instance of stage2 (design/ifchain.spice), so it has the
       gate, and its input error at the release is printed (input5_release_mv).
     - startup bench
   * - N2
     - The input-end NMOS leaks 2 to 6.7 nA at fast_hot with the input near 0 V in sleep, which
       in the reviewer's RC-line model leaves the meander 39 to 73 mV low at the release, and 70
       to 137 mV in the 250 kb/s mode.
     - risk
     - On the extracted strip the meanders are within 15.5 mV at the release at fast_hot, and
       start-up there reads 11.5 ns. The 250 kb/s mode is not built; its bench must print the
       same errors, and a stacked gate is the fix if they fail there.
     - startup bench at fast_hot; the 250 kb/s bench, not yet built
   * - N3
     - The dummies' gates sit on pre_b, which is high through sleep, so gate tunnelling puts 1.1
       to 1.4 nA into each input of stages 2 to 5 at fast_hot.
     - risk
     - Not changed. The input errors at the release read 0.06 to 0.20 mV at fast_hot. A gate
       signal that is low in sleep (en and not pre) is the fix if the 250 kb/s mode shows it.
     - startup bench at fast_hot
   * - N4
     - The pre input presents about 90 fF, on which the sequencer's kit flop falls in about
       0.75 ns at slow_cold, so the gates turn off later than with the benches' 200 ohm source.
     - wrong figure
     - Confirmed. Scratch runs at slow_cold, 26 MHz, read 22.4 ns with pre from an inv_1, and
       21.3 ns with a lighter control input as well. The sequencer now drives pre through an
       sg13g2_buf_16, which falls in 43 to 69 ps on the control block's input, and the benches
       drive pre through the same kit buffer.
     - reset bench (pre_fall, at most 100 ps), startup bench
   * - N5
     - The drivers draw a peak of 1 to 10 mA at the release, and the plan's via arrays meet
       neither of Q1's options.
     - risk
     - The bounce was estimated with the buses' resistance (design notes): 11 to 25 mV at stage1's
       taps for about 150 ps, which moves the output common mode by at most 1 mV after 5 ns. With
       8 ohm in series with both supply pins of the whole strip, start-up at 26 MHz at slow_cold
       read 14.1 ns against 13.3 ns.
     - design notes
   * - N6
     - The input-end gate measures 33 kohm at mid-rail at slow_cold in the reviewer's run, not
       27 kohm.
     - design note
     - Recorded as 27 to 33 kohm, small against 400 to 600 kohm of Rf.
     - none
   * - N7
     - The plan's start-up figures came from edited copies of the extracted netlist at 26 MHz
       only, and the dummy size is sensitive.
     - risk
     - The drawn dummies were run at every tone and locked corner and at the five crossings, and
       the 5 ns release is recorded (README, doc/runs/).
     - startup bench; make crossed-corners; make release-5ns
