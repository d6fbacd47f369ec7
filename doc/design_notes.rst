Design notes
============

These notes keep the figures that chose the first cut's sizes, and every design failure met on
the way with its cause and fix. Simulations are ngspice 45 on the kit's PSP models. A figure
names the run that made it: ``sweep`` runs are scratch decks of the threshold and switch sweeps
below, and the other runs are the benches under ``benches/`` as ``signoff sim`` runs them.

Thresholds and lengths (R8)
---------------------------

We took the threshold as the gate voltage at 100 nA x W/L with 50 mV of drain voltage, on a
10 um wide device (``sweep``, constant-current method).

======  ==========  ==========  ==========  ==========  ==========  ==========
L (um)  NMOS tt     PMOS tt     NMOS slow   PMOS slow   NMOS fast   PMOS fast
======  ==========  ==========  ==========  ==========  ==========  ==========
0.13    0.410       0.447       0.494       0.552       0.312       0.333
0.2     0.324       0.423       0.412       0.502       0.225       0.328
0.3     0.270       0.403       0.358       0.476       0.172       0.313
0.5     0.227       0.385       0.312       0.456       0.132       0.298
1       0.192       0.371       0.272       0.442       0.101       0.284
10      0.135       0.360       0.202       0.431       0.057       0.273
======  ==========  ==========  ==========  ==========  ==========  ==========

Slow is slow_cold (ss, 1.08 V, -20 C) and fast is fast_hot (ff, 1.32 V, 85 C). At minimum length
the two thresholds add to 1.05 V at slow_cold, which leaves an inverter at 1.08 V almost no
overdrive. At 0.3 um they add to 0.83 V, and we use 0.3 um for every inverter.

A transmission gate of 1 um NMOS and 2 um PMOS, held at mid-rail (0.5 V) with full gate drive,
has this on-resistance (``sweep``):

======  ============  ========  ==========
L (um)  slow_cold     tt        fast_hot
======  ============  ========  ==========
0.13    40.1 kohm     3.6 kohm  1.5 kohm
0.2     13.0 kohm     2.9 kohm  1.7 kohm
0.3     8.8 kohm      3.0 kohm  2.1 kohm
0.5     8.7 kohm      4.0 kohm  3.1 kohm
1       12.2 kohm     6.8 kohm  5.7 kohm
======  ============  ========  ==========

The switches use 0.3 um, the lowest resistance at slow_cold, where a minimum-length gate is
4.5 times worse.

Self-biased inverter
--------------------

An inverter of 1 um NMOS and 2 um PMOS at 0.3 um, with its input tied to its output, sits at
0.525 V and draws 92 uA per 4 um of NMOS at tt (``sweep``). Its gm/I is 14.7 /V at tt, 26 /V at
slow_cold and 9.6 /V at fast_hot, and its current spreads from 0.3 to 2.1 times the typical one
across the corners. Gain follows ratios of like devices and moves by less than 0.3 dB across
the corners, but gm, and with it noise and the poles, follows the current.

Design failures
---------------

Start-up bench read the tone sampled at release
    The first startup run at tt read 80.7 ns. The tone ran from enable, so the precharge stored
    its value at the release on Cin, which then decayed with the input corner (48 ns). No pulse
    meets this, because the pulse arrives 20 ns after enable. Fix: the bench switches the tone on
    at the precharge release. The common-mode step stays at enable.

Coupling corners too close to the band
    With Rf and Cc sized for corners just below 5 MHz, slot 3 at tt settled in 25.7 ns. A tone
    switched on excites the high-pass transient of each coupling node with about fc/f of its
    amplitude, and five of them kept the envelope 1 dB off for 15 ns after release. Fix: Rf and
    the coupling capacitors were doubled (corners near 1 MHz). The startup run at tt then read
    16.9 ns, and the band gain rose by 1.5 dB.

Precharge too weak at slow_cold
    The first full run read startup_ns = 100 at slow_cold. The stage2 input sat 39 mV below its
    output at the end of the precharge, because a 1 um / 2 um gate is 8.8 kohm at mid-rail there
    and the coupling capacitors had just been doubled. The stages left off their trip points
    shifted the output common mode by up to 19 mV and lowered the gain by about 1.5 dB for the
    whole window. Fix: precharge gates of 7.5 um / 15 um in stage1, 4 um / 8 um in stage2 and
    stage5, and 3 um / 6 um in stage3. The startup run at slow_cold then read 19.7 ns, with the
    common mode 9 mV off after the release.

Startup tone amplitude
    A 1 mV tone gives about 120 mV at the rectifier. To tell compression from start-up, the
    slow_cold run was repeated at 0.2 mV and gave the same envelope within 0.05 dB. The bench
    uses 0.2 mV, so that it measures the small-signal gain that the .ac run settles to.

Noise at slow_cold
    With stage1 main inverters of 11 um NMOS (gm 3.7 mS at tt) the noise bench read 5.0 nV/rtHz
    at tt and 5.9 at slow_cold, where gm falls to about half. Stage1 gave 70% of it, stage2 21%.
    Fix: stage1 grew to 15 um with its control inverters in proportion, and Cin to 3.2 pF. The
    noise run then read 4.4 at tt and 5.3 at slow_cold.

Current bench run time
    The current bench, with the sequencer as kit transistors and reltol of 1e-4, had not finished
    2.1 us in 20 minutes. The kit flops need many time steps at each clock edge. Fix: the bench
    sets reltol to 1e-3. Over 0.4 us the sequencer alone read 19.5 uA at 1e-3 against 20.1 uA
    at 1e-4 (``sweep``), 3% lower, which the current figure must be read with.

Co-simulation path
    ngspice lowers the case of the d_cosim argument, so a project path with capitals did not
    open the compiled sequencer, and a missing file left the outputs at 0 without an error. Fix:
    the ppm bench links ``sequencer.vvp`` into its run folder and names it without a path. A
    sequencer that never starts reads as two errors in the ppm bench.

Sequencer current
    The first sequencer, with every fast flop on the 100 MHz clock, drew 26.8 uA at tt on
    transistors. Fix: a kit clock-gate cell gives the reset synchroniser and the output flops a
    clock only around the wake window, for 19.6 uA. Only 0.4 uA of margin is left.

Mirror output at 0.1 V
    A plain long NMOS mirror lost about 30% of its current at 0.1 V of drain voltage, because of
    the strong drain-induced barrier lowering of these devices. Fix: self-cascode branches, which
    hold 83 to 86% of the current at 0.1 V.

Falling-edge flop in synthesis
    The kit has no falling-edge flop, and dfflibmap left rel's falling-edge flop unmapped. Fix:
    the synthesis script legalises it to an inverted-clock flop first.

Saturated slot carried into the next
    A 50 mV, 74 MHz pulse followed by a 1 mV symbol with its empty slot first decoded wrongly at
    slow_cold (margin -11.3 mV) and almost so at tt (2.4 mV), in the overload bench on the first
    cut. Runs of changed copies of the deck found two causes. The hold filters carried 10 to 12 mV
    of the saturated slot into the next, which an ideal short of each filter node to its replica
    during the precharge removed at every corner but slow_cold. At slow_cold a 74 MHz pulse is
    still at full swing when the strip sleeps, so the coupling capacitors of stages 3 to 5 keep
    13 to 20 mV of differential offset, which the 10 ns precharge only brings down to 4 to 5 mV
    and the later stages turn into about 97 mV at the rectifier. Fix: NMOS switches short mid to
    mid_ref and det to det_ref while pre is high, and each replica gate follows its own input
    through its 200 kohm resistor and 0.1 pF, so a slow differential offset lifts tail_ref as much
    as tail. The switches alone still gave -1.6 mV at slow_cold. With both, the overload bench met
    its row at every corner and at ss, 1.08 V, 85 C, and the 26 MHz rise fell by about 0.9 mV at
    tt.

Extracted stage1 slow at slow_cold
    With stage1 drawn, start-up at slow_cold read 20.9 ns against 13.7 ns on the schematic. The
    output common mode stayed about 20 mV off after the release, and the 26 MHz envelope 1.1 dB
    low. A copy of the chain's startup deck that saved every coupling node showed the stage1
    output 1.4 mV high after the release, because the stage1 input was left below its trip
    point, and the later stages multiplied that. The drawn feedback resistor carries about 80 fF
    of wiring on each side. With its switch at the input end, the whole resistor sat on the
    collapsed output in sleep and drew charge from the stage1 input at every wake. Fix: the switch
    moved to the output end of Rf, so the resistor stays at the input voltage through sleep. The
    startup run at slow_cold then read 13.7 ns. Four other changes were tried first on the same
    extracted stage1 and were worse at slow_cold: stage1 precharge gates 1.5 times wider
    (21.8 ns), every precharge gate 1.5 times wider (22.0 ns), half-size injection dummies on the
    stage2 and stage3 inputs (23.0 ns) and pre raised 1 ns after en (25.2 ns). Moving the switch in
    the schematic stages 2 and 3 as well read 24.0 ns, for a reason we did not isolate, so those
    cells keep the switch at the input end.

Layout of stage1
    The first drawings failed DRC on pSD spacing between PMOS columns (one implant now covers the
    row), on vias where the header's drains met the PMOS sources (the header drains rise to their
    own vddi track) and on tie vias next to device vias. LVS refused the estimated wire
    capacitors, which the extracted netlist replaces. The first layout that passed put the pre
    and pre_b tracks beside one input each, and the chain then showed a 125 mV differential step
    at the fifth stage after the release. The tracks were reordered so that every input has its
    own output and the other input as neighbours, and the step fell to about 1.4 mV.

Release at 5 ns
    A startup run with the precharge released 5 ns after enable read 100 (not settled) at
    slow_cold, with the stage1 input 2.8 mV from its awake value at the release, and 20.7 ns at
    tt (``signoff sim ... startup --at release=5e-9``, with the Rf switch at the output end in
    every stage). On the wider stage1 the same run read 7.6 ns at tt and 62.4 ns at slow_cold,
    where the stage1 input was still 0.68 mV from its awake value at the release. Releases at
    7.5 ns and 6 ns read 9.4 ns and 8.0 ns at tt (``--at release=7.5e-9`` and ``6e-9``), but
    the sequencer's clock offers only 5 ns (its falling edge) and 10 ns. The release stays at
    10 ns and the 10 ns stretch row stays missed at 12.1 ns. A half-cycle precharge mode for
    the corners where it settles is the way to meet it.
    On the repaired strip ``make release-5ns`` read 19.8, 100 (not settled) and 9.6 ns at tt,
    slow_cold and fast_hot. At slow_cold the stage2 and stage4 inputs were left 13.3 and 8.5 mV
    off at the release (0.8 and 0.04 mV with the 10 ns release), so the fast-wake mode needs a
    shorter precharge time constant in the later stages as well as in stage1. With pre from the
    sequencer's kit buffer and the benches of 2626a87 it read 6.7, 100 and 6.6 ns, with the stage2
    and stage4 inputs 11.4 and 7.3 mV off at slow_cold (``doc/runs/release_5ns.txt``).

Stage1 input droop in sleep
    The startup bench prints the droop of the stage1 input common mode over the sleep before
    slot 3 (stage1_droop_mv) and what is left of it at the release (stage1_residual_mv). At
    fast_hot the droop is 23 mV, from subthreshold leakage of the precharge NMOS with 0.5 V across
    it, and the precharge restores it to about 0.1 mV, so it costs nothing in start-up or
    detection. No change was made.

Common mode while awake
    The awake chain amplifies an input common-mode signal by 20.6 to 23.7 dB and the supply by
    13.1 to 16.3 dB at 50 MHz over the three corners (ac bench, CI run of commit 908eab2). det and
    det_ref follow a slow common-mode change together, but a fast one does not. A scratch copy of
    the ppm deck with a 20 mV common-mode step 40 ns into each empty slot, run with the earlier
    stage1 of 6 fingers, moved the rises at tt from 16.7 to 6.1 mV (26 MHz) and from 12.1 to
    1.2 mV (74 MHz), and at slow_cold from 18.8 to 27.9 mV and from 7.7 to 12.4 mV. No symbol was
    decoded wrongly, but the 74 MHz rise at tt fell below the 3 mV that detection needs. The
    mixer's common mode must therefore stay settled while the strip is awake, as the datasheet's
    ports table says, and a step at enable is the only one the strip tolerates.

Runt pulse on rel at reset
    The sequencer's gate-level run in its testbench read two failures where the RTL read none:
    rel rose for about 3 ns after a reset asserted between 95 and 100 ns of a slot. rel was
    rel_set and not rel_cut, and the reset cleared both flops at once. If rel_cut cleared first,
    rel pulsed, and in the kit netlist the nor2b that formed it made that order likely. Fix: the
    falling-edge flop became rel_allow, which resets low and is low from 95 to 105 ns, and rel is
    rel_set and rel_allow. In reset both inputs can only fall, and the slot timing is the same.
    On transistors the old gating gave rel a bump of 41 to 57 mV at the three corners and the new
    one 1.9 to 2.7 mV (reset bench, kit-cell sequencer reset 97 ns into a slot), so the zero-delay
    run overstated the old runt, which stayed far below any threshold.

Kit cell models in Icarus
    Icarus 13 refuses the kit's Verilog cell models at their 68 edge-sensitive ifnone specify
    paths. Every one of them has zero delay and Icarus ignores specify paths without -gspecify, so
    the sequencer testbench compiles a run-time copy without them. Its gate-level runs check
    function, not timing.

Clock tree of the upper digit
    Three things stopped the stock flow on the sequencer. A set_max_fanout of 8 in the SDC crashed
    the clock tree step, so the SDC leaves the fanout to the Liberty limit, which is also 8. The
    tree builder cloned the inverter that clocks the upper digit and deleted the original, which
    left digit_clk on a deleted pin and crashed the same step, so a pre-tree hook moves the clock
    to low[3] while the tree is built and a post-tree hook reads the SDC again, which puts
    digit_clk on the clones. Global routing then put a buffer on low[3], so the SDC's search for
    the inverter walks through buffers. The closing notes' track and layer settings made detailed
    routing slower here (56 s against 24 s, one run each, both clean), so the platform defaults
    stay.

Hold repair for the divided clock
    With both corners loaded, the flow gives digit_clk the slow corner's latency at the fast one
    as well, and repairs hold misses that do not exist with the fast corner alone (high[1]/D read
    -0.48 ns with both corners and +0.16 ns with the fast corner alone). It inserted about 21
    delay cells. They cost area only, because the paths they sit on have more than 95 ns of setup
    slack. The flow's own report is kept for information, and the slack figures come from one
    corner at a time.

Model detector rise
    The model's detector rise first read 18% low (11.1 against 13.5 mV at 1 mV). The held value
    depends on the phase of the 100 MHz ripple when rel opens, and the model's rectifier saw the
    burst at another phase than the transistor sweep. Fix: the law is fitted at the measured
    phase, and the model burst reaches the model's rectifier at that phase.

Model runs
    OpenVAF refuses a parameter named edge, a keyword of the language (renamed control_width). The
    Icarus co-simulation inside ngspice cannot be restarted after a reset, so each packet tone has
    its own ngspice run. ngspice exits 0 after ignoring a malformed line, so the model bench fails
    on any warning. With the wider stage1 the direct Newton step of the chain's operating point met
    a singular matrix on the nodes between the drawn Rf segments, from which ngspice recovered by
    gmin stepping. The model's transistor decks now go to gmin stepping at once.

Model fault
    The planted fault for the model had to be a slip that the model's structure cannot follow.
    Candidates were fitted by a scratch copy of the fit: 5 pF on both stage3 outputs (0.4 to
    0.55 dB of model error), 0.5 pF on one side (under 0.6 dB), one side of Cc2 at 0.1 pF (0.7 to
    0.9 dB), a 6 kohm stage3 feedback resistor (0.4 to 1.8 dB, depending on the fit band) and
    swapped stage3 precharge gates (17 dB, but only because the fit collapses). The one kept is a
    5 pF wire load on one stage3 output (5p typed for 5f), which breaks the model's assumption that
    both halves of a stage are alike and reads 4.4 dB.

Noise at ss, 1.08 V, 85 C
    The input noise at this crossed corner read 6.40 nV/rtHz, with 69% from stage1. Main
    inverters a third wider (20 and 40 um, 8 fingers) read 5.84 nV/rtHz on the schematic with the
    control inverters scaled too, and 5.25 with them kept, because stage1's gain then rises from
    12 to 14.5 dB and hides more of stage2 (``signoff sim scripts/crossed_corners.toml noise
    --corner ss_low_hot --schematic``). With the header kept at 14 fingers, the extracted strip
    started in 20.5 ns at slow_cold: the 26 MHz envelope stayed 0.95 dB low from 14 to 21 ns,
    because the header dropped more under the larger current. A header of 18 fingers brought the
    drop back to 29 mV at tt and start-up to 13.7 ns at slow_cold. Seven fingers with the old header
    also started in 13.8 ns, but read 5.82 nV/rtHz, too close to the limit. The extracted strip then read
    5.35 nV/rtHz at this corner, and the average current at tt rose from 182 to 198 uA.

Replica pedestal in sleep (review finding F4)
    The replica low-pass capacitors discharged with the fifth stage's outputs in sleep, so det_ref
    started each slot low and an empty slot read 20.6 mV of det - det_ref at tt, 19.3 mV at
    slow_cold and 14.2 mV at fast_hot (CI run of ae2cc8d). Fix: a transmission gate on en and
    en_b (0.5/0.3 um each) in series with each 200 kohm resistor, at the stage5 end, so the
    resistor's own capacitance also holds the awake level. The ppm bench now prints the empty-slot
    level as empty_mv. Before the strip was drawn it read -0.22, -1.43 and 0.16 mV at the three
    corners, with the rises unchanged (``signoff sim signoff/ifchain.toml ppm`` at commit b1f4d4f).
    After a saturating pulse the overload bench's next empty slot read 2.0, 5.0 and 0.67 mV, and
    its lowest margin fell from 9.8 to 6.0 mV at slow_cold with no symbol decoded wrongly.

Stage3 wider than the strip
    The first cut of stage3 drew each Rf as 36 segments of 32 um, which made the cell 137 um wide
    against stage1's 112 um. Turned in the strip, that width sets the strip's height. Fix: 26
    segments of 44.4 um. stage3's single-finger main inverters could not be interleaved either,
    so they became two fingers each with the same total width.

Input and output tracks side by side
    The first extraction of the whole strip read 39.2 dB at tt and 35.3 dB at slow_cold, against
    42.95 dB on the schematic at tt (``signoff sim`` ac, commit 04a7d5a). The stage poles fell to
    166 to 456 MHz. The stage floorplan ran each input's Metal2 tracks and Metal3 riser beside its
    own output and the other input, which gave 16 to 24 fF from input to output (multiplied by
    the stage gain) and 9 to 15 fF between the inputs in each stage. Fix: a vss or vdd shield
    track between each such pair and tracks cut to where their stubs need them. Input to output
    fell to 1.2 to 2.8 fF, and the strip read 42.4 dB at tt and 39.6 dB at slow_cold.

Sparse solver on the extracted strip
    One 100 ns awake transient of the extracted strip took 119 s with ngspice's default sparse
    solver, 99 s of it in factoring, and 13 s with KLU (same time points). The startup bench ran
    946 s at tt with KLU. Fix: KLU in every configuration's options, and ``option sparse`` before
    each .noise analysis, because KLU breaks .noise.

Offset bench time step
    The offset transient is 90% sleep with no tone, yet it kept a 200 ps step limit. With a 2 ns
    limit it ran in 35 s instead of 163 s at tt and the nominal figure moved from -0.584 to
    -0.592 mV. The slot edges are breakpoints of their sources. The benches with a tone keep
    their limits, since their small tone must be resolved.

Strip not built by make build
    The first Makefile named the leaf and strip GDS in the build rule through variables defined
    further down, which make expands to nothing in a prerequisite list, so a clean build had no
    strip. Fix: the variables stand above the rule.

Replica switches in the model bench
    The rectifier .ac deck of the model bench stopped on a 'singular matrix' warning at the new
    replica switches, whose two sides sit at one voltage in the operating point. ngspice recovered
    by gmin stepping, but the bench counts every warning as a failure. Fix: the deck starts with
    gmin stepping, as the chain decks already did.

Fault builds started together
    The CI run of the submission at 91746f6 ended in SIGNOFF FAIL for ifchain: the build of the
    stage3 Rf fault stopped in stage1's layout script with a missing ``via_stack_code.py`` of the
    kit, and the same happened in a clean-clone run of that commit here. The two layout faults
    run ``make layout`` in their copies at the same time, and the kit's PCell library writes each
    preprocessed module to the temporary folder under a fixed name and deletes it once loaded,
    so one script deleted the other's file (8 scripts started together: 10 of 24 failed). Fix:
    layout/draw.py gives the library a temporary folder of its own in each script (24 of 24
    finished, the same GDS on every layer and label), tests/test_layout_scripts.py starts eight
    together three times, and ``make signoff`` repeats the lines that did not pass and each
    verdict at the end of its output, where the tail of a CI log shows them.

Drawn slip that LVS catches
    The first model fault drew stage3's p-side Rf segments at a fiftieth of their length in the
    layout only. The model bench read 2.25 dB of model error at tt on it (0.05 dB without), but
    signoff's LVS compares the summed resistor length (1154 um against 23.14 um) and refused the
    strip, so it was a layout fault, not a circuit one. The kept fault types the same length in
    the netlist and in the layout script, so LVS matches and only the simulation sees it.

Saturated slot held by the replica
    With the F4 switches the replica capacitors also held what a saturating slot left on them,
    about 100 mV between cmp and cmn at slow_cold, into the next slot. The empty slot after the
    saturating pulse read 12 mV and one symbol decoded wrongly (overload bench at slow_cold on the
    extracted strip, commit 4c05b83). Fix: an NMOS switch on pre from each stage5 output straight
    to its replica capacitor, so both start every slot at the precharged output. The same bench
    then read no errors, margins of 8.0 and 4.7 mV and an empty slot of -1.0 mV.

Start-up at slow_cold on the extracted strip
    The whole strip extracted started in 44.1 ns at slow_cold (14.4 ns at tt, 14.6 ns at
    fast_hot, whole signoff run of commit 4c05b83). The output common mode stayed about 20 mV above
    the awake strip's from 25 to 45 ns. A run with every stage node saved showed the inputs of
    stage3 and stage5 still 4 to 5 mV of common mode off their awake level when the precharge
    released, and the chain's common-mode gain carried that to the output. Attempts, each the
    startup bench at slow_cold on the extracted strip:

    - Rf switch at the output end of Rf in stage2 and stage3, as stage1 has it, so the drawn Rf
      wiring no longer discharges to the collapsed output in sleep: 23.4 ns, with the output
      common mode within 15 mV, and the 26 MHz envelope the last to settle. Kept.
    - Precharge gates of stage2 and stage3 twice as wide on top of that: 57.6 ns at slow_cold and
      18.2 ns at tt. The input error at the release did not shrink, because the inputs follow
      their precharged outputs within 1.3 mV and the outputs themselves sit 4 mV off. Dropped.

    The replica reset of the overload fix above, which switches each stage5 output to its replica
    capacitor while pre is high, then moved slow_cold to 38.1 ns (worst at 50 MHz) in the CI run
    of 74454dd, with tt at 16.1 ns and fast_hot at 15.2 ns. A trial that replaced the two reset
    switches by one NMOS on pre between the two replica gates, which removes the imbalance and
    leaves the stage5 outputs alone, read 23.4 ns at slow_cold with no overload error there
    (margins 5.8 and 12.9 mV, an empty slot of 5.2 mV after the saturating pulse), in
    ``signoff sim`` runs of a trial copy. It was not taken into this commit, because the other
    corners and the recorded runs could not be repeated on it in the time left, and the second
    review (L4) expects its replica common mode to drain in sleep at fast_hot. The row stayed
    missed at slow_cold and was listed in signoff/pending. The review of the drawn strip (M1)
    then found the two causes that the next three entries repair, and the row is met since.

Input-end Rf switches
    On the extracted strip each Rf meander followed its falling input through sleep and was still
    144 mV low at the release in stages 3 and 4 at fast_hot (a scratch copy of the offset deck
    saving the meander midpoints). stage2 and stage3 now open Rf at its input end as well, with a
    0.5/0.3 um gate like the output-end one, 27 to 33 kohm at mid-rail at slow_cold against 400 to
    600 kohm of Rf. With the old enable drivers the meander midpoints still fell 47 to 81 mV over a
    sleep at fast_hot, most of it in the first 0.4 ns of sleep, because en_b rose 0.35 ns before
    en_o fell and each input collapsed while its input-end NMOS still conducted. Leakage adds 12 to
    24 mV (review finding Q2). A stacked gate cut the leakage part to 9 to 16 mV but left the error
    at the release within 0.6 mV of the single gate, and a 0.6 um gate leaked more (the kit's reverse
    short-channel effect), so the single 0.3 um gate was kept. The error left at the release was at
    most 15.5 mV at every corner. Start-up at slow_cold moved from 38.1 to 23.4 ns, with the 26 MHz
    tone now the slowest, and the gain fell by 0.1 to 0.16 dB.

Precharge and enable drivers for the drawn lines
    The control lines carry 143 to 262 fF on the drawn strip, and the sg13g2_inv_2 drivers gave
    0.76 and 0.91 ns edges on pre_o and pre_b at slow_cold, whose 50% points came 0.76 and 0.91 ns
    after the pre input's (scratch deck on the extracted strip). pre_b now comes from one
    sg13g2_inv_16 and pre_o from two, so at slow_cold pre_b passes 20% 70 ps and pre_o passes 80%
    120 ps after the pre input's 50% point. en_o comes from an inv_2 and an inv_8, and falls within
    10 ps of en_b's rise at the start of sleep.

Start-up at the low band edge
    With the input-end switches and the new drivers the strip still started in 21.7 ns at
    slow_cold, all of it at 26 MHz (12.8 ns at 50 MHz, 10.9 ns at 74 MHz). Per-stage probes of the
    26 MHz burst (scratch copies of the startup deck saving every stage node, envelopes of each
    node against the awake strip) showed why. A 26 MHz burst that starts in cosine phase is a step,
    and its low-frequency transient at the fifth-stage output is as large as the tone itself and
    decays over tens of ns, in the awake strip as in the woken one (review finding E2). The woken
    strip reproduced that transient a few per cent off, which put the envelope ratio 1.1 dB low 5 to
    10 ns after the release. The same runs with the tone started 1 ns after the release read
    14.3 ns, so the cause sits in the first ns after the release, while the precharge gates turn
    off and their channel charge kicks every stage input. Trials on edited copies of the extracted
    netlist, 26 MHz at slow_cold:

    - pre_b from one inv_16 and pre_o from an inv_4 and an inv_16 (pre_b off 70 ps and pre_o off
      180 ps after the pre input's 50% point): 22.0 ns.
    - the same with an inv_16 first stage for pre_o (off after 120 ps): 21.6 ns. Kept.
    - self-loaded and cross-coupled inverters of stages 2 to 5 widened 1.22 and 1.76 times, for a
      common-mode gain of about -1.2 at the same differential gain: the fifth-stage output common
      mode fell from 7 to 1.4 mV, but start-up read 22.6 ns. Dropped.
    - precharge gates of stages 2 to 5 at half width: 23.4 ns. Dropped.
    - a dummy NMOS on every stage input, gate on pre_b, drain and source on the input, half the
      width of the stage's precharge NMOS: 12.7 ns, but 18.6 ns at tt and 26.4 ns at fast_hot, where
      it over-compensated and the output common mode ended 20 to 24 mV off.
    - the same dummy at a quarter of the precharge NMOS width: 13.0 ns at slow_cold, 11.3 ns at tt
      and 11.7 ns at fast_hot, output common mode within 9 to 12 mV 5 ns after the release. Kept.

    At slow_cold the precharge PMOS has almost no overdrive at mid-rail, so the NMOS channel charge
    dominates what each gate leaves on its input. The dummy takes back part of it as pre_b rises.

    On the drawn dummies the startup bench read 11.3, 13.3 and 11.5 ns at tt, slow_cold and
    fast_hot (``signoff sim`` of commit f79f559, worst of the three tones), against 16.1, 38.1 and
    15.2 ns before this work. Magic extracts a dummy whose drain and source are one net with the
    whole diffusion area on one side (as = 30.5 pm^2 in stage1 against 0.64 pm^2 drawn), so each
    input carries more junction capacitance in the extraction than on silicon. The gain at
    slow_cold read 38.56 dB, and 39.28 dB with those ten areas set as drawn in a scratch copy of the
    ac deck, so the extracted figures are about 0.7 dB pessimistic.

Supply of the precharge drivers (review finding Q1)
    The faster drivers draw 1.7, 2.9 and 4.6 mA more from vdd at the release at slow_cold, tt and
    fast_hot than the old ones. The strip's supply pins sit at the far end of the buses from the
    control block, so that current crosses every stage tap. A scratch deck with the buses' Metal4
    resistance between the taps (about 8 ohm end to end) and the supply pins at the right end, run
    on the drivers of the control task (an inv_2 before each inv_16, which the faster pre path
    replaced), read 11 to 25 mV of bounce at stage1's taps for about 150 ps and moved the output
    common mode by at most 1 mV from 5 ns after the release on. An own tap for the drivers, as 20
    ohm lines from the pins, did not help. On the final strip, 8 ohm in series with both supply
    pins of the whole strip, so that every stage sees the full bounce, moved start-up at 26 MHz
    at slow_cold from 13.3 to 14.1 ns (scratch copies of the startup deck). The drivers share the
    buses, and their supply risers are via arrays, since single vias put about 27 ohm there.

Drive of the pre input (review finding N4)
    The two inv_16 inputs present about 90 fF at pre. The benches drove pre, like en and rel,
    through 200 ohm with 100 ps edges, but the sequencer took pre straight from a kit flop. In
    scratch copies of the reset deck, where the sequencer is kit-cell transistors loaded by the
    control cells, pre fell from 90 to 10 % in 447, 637 and 379 ps at tt, slow_cold and fast_hot.
    Scratch copies of the startup deck at slow_cold, 26 MHz, read 22.4 ns with pre from an
    sg13g2_inv_1 and 36.7 ns with pre falling over 0.9 ns. The control task's drivers, with an
    inv_2 first stage on each chain, read 21.3 ns with the inv_1. The start-up at the low band edge
    depends on the few hundred ps between the release and the gates' turn-off.

    Fix: the sequencer drives pre through an sg13g2_buf_16, and the SDC loads the port with
    0.09 pF. In the same scratch decks pre now falls in 50, 69 and 43 ps, and the reset bench prints
    this fall as a project row (pre_fall, at most 100 ps). Every bench with the slot sources, and
    the ppm bench behind its co-simulated sequencer, now drives pre through the same kit buffer from
    its 100 ps source edge, so the buffer's delay counts against the start-up. Scratch runs of the
    startup deck at 26 MHz read 12.1, 15.5 and 11.6 ns at tt, slow_cold and fast_hot, against 11.3,
    13.3 and 11.5 ns through 200 ohm. In the first flow run the floorplan's timing repair removed
    the buffer and global placement put an sg13g2_buf_1 on the port, so the flow now marks the
    buffer dont_touch before the floorplan and buffers no ports. The worst slack at the slow corner
    went from 0.42 to 0.32 ns.

Noise operating point at ff, 1.32 V, -20 C
    The noise run at this crossed corner had not finished within 30 minutes, twice. The plain
    Newton start of the operating point fails at every corner, and here it diverged to a singular
    matrix on a node between two drawn Rf segments. The gmin stepping that followed on the default
    solver drove nodes past the rppd model's 9.9e9 V limit and did not converge. Fix: the noise
    bench goes straight to gmin stepping (``.option noopiter``), as the model bench's decks already
    did. The operating point then matches a KLU one within 1.2e-9 V, the noise at the three locked
    corners and the four other crossings is unchanged to the fourth digit, and the bench runs
    about three times faster.

Startup bench time step
    The startup bench was the critical path of CI (1,100 to 1,300 s a corner) and half of its CPU.
    Twelve of its fourteen transients ran 2.2 us with a 200 ps step limit, and 1.8 us of that is
    sleep. Trials on the woken 50 MHz run at slow_cold (scratch copies of the deck, one run
    each): a 2 ns limit alone took 56 s against 166 s but left the tone under-resolved in slot 3
    (2.6 mV rms error against 16.5 mV of signal). Breakpoints every 200 ps over slot 3 took 46 s
    and read the envelope 1 dB low, because ngspice cuts each step after a breakpoint to a tenth
    and restarts at first order. An ngspice snapshot of the lead-in slots, shared by every tone,
    crashed on resuming under KLU. Fix: the woken runs take a 2 ns limit, and a 250 MHz sine on a
    1 nF capacitor of its own, gated on over the wakes of slots 1 and 3, makes the truncation-error
    control take steps of 100 to 330 ps there (0.02 mV rms from the 200 ps run at 50 and at 74 MHz,
    74 s a run). The awake runs keep their 200 ps limit.

    Old deck (CI run of 74454dd) against the new one (``signoff sim`` of the same strip):

    ==========  =======================  =======================  ===========================
    corner      26 / 50 / 74 MHz, old    26 / 50 / 74 MHz, new    cold start, old / new
    ==========  =======================  =======================  ===========================
    tt          16.1 / 13.6 / 13.0 ns    16.14 / 13.58 / 12.98    58.9 / 58.99 ns
    slow_cold   23.6 / 38.1 / 13.7 ns    23.62 / 18.26 / 13.40    100 / 100
    fast_hot    15.2 / 13.6 / 13.1 ns    15.14 / 13.59 / 13.08    32.3 / 32.42 ns
    ==========  =======================  =======================  ===========================

    Every figure agrees within 0.3 ns but slow_cold at 50 MHz. There the envelope ratio dips to
    -1.01 dB at 38 ns in the old run and to -0.99 dB in the new one, 0.02 dB apart, so the old run
    crossed the 1 dB bound there and the new one does not. The traces differ by 0.02 mV rms. The
    startup bench took 1,902 CPU s and 639 s of wall time at the three corners, with other runs
    sharing the machine. The reset bench's step limit went from ngspice's default of 50 ps to
    200 ps (120 s against 175 s at tt, rel's peak 2.48 against 2.41 mV). The same pacing in the
    overload bench, over every wake, saved nothing (756 CPU s against 780), because its eight wakes
    then take finer steps than its old 500 ps limit, so it stays as it was. A 2 ns limit in the
    current bench had not finished after 13 minutes with other runs sharing the machine (644 s in
    CI before), since its sequencer's clock edges set the steps, and the ppm bench with the same
    pacing took 393 s against 407 s at tt, for the same reason. The offset bench went from a 2 ns
    to a 10 ns limit (34.5 s against 45.7 s for the nominal run at tt, figure -0.664 against
    -0.657 mV).

CPU of the benches
    The clean-clone CI run of 4f75994 took 7,107 CPU s in its benches against a budget of 5,500,
    with the startup (1,742), ppm (1,350), overload (1,226), offset (909) and current (747) benches
    the largest. Loading the PSP devices takes five sixths of a run (32 of 38 s in one offset sample
    at tt), so the CPU follows the Newton iterations, and we cut steps in the sleeps, where nothing
    is measured. Scratch
    copies of each deck at tt, one run each on a shared machine:

    - Overload: a 100 MHz pacing sine over every wake and 2 ns steps elsewhere took 225 s against
      387 s. The 250 MHz sine tried before had made the wakes finer than their old 500 ps limit.
    - ppm: the clock's pulse source puts four breakpoints in every period, after each of which
      ngspice restarts at a tenth of the step, so the sleeps took 3.8 steps per ns. A clock with no
      breakpoints at all took 405 s against 559 s, but the co-simulated sequencer then switches on
      the first step after each clock edge, and the rises moved by 0.3 mV. The clock now keeps its
      breakpoints only from 62.5 to 172.5 ns of each slot, where en, pre and rel switch, and is a
      smooth clock of the same phase elsewhere, with the overload bench's pacing: 345 s. A clock
      generated inside the Icarus model, or by a digital source, stopped on time-reversal errors
      in the Icarus shim, because ngspice went back past an edge that Icarus had already taken.
    - Current: the second of two slots read 203.5 uA and the first 206.7 uA in one run, so the
      bench now ends after the first slot, the higher one, at half the run.
    - Startup: 5 ns steps in the sleeps, and a 100 MHz pacing sine over slot 1, which gives only
      the cold start, cut the woken runs from about 3,100 to 2,150 steps.
    - Overload and ppm again: pacing only the wakes that carry a tone (slots 3, 5, 6 and 7, and
      slots 3 and 6) took 209 s against 234 s and 286 s against 313 s, with the margins and rises
      within 0.05 mV.
    - Offset: a sample took 1,415 steps and has no sleep left to cut. Its figure is a settled
      level, and with reltol at 1e-3 three samples moved by 21 to 55 uV and the first took 773
      steps and 22.8 s against 32.6 s.
    - The model's startup deck with 2 ns steps in its 400 ns sleep fitted a start-up constant of
      2.26 ns against 2.06 ns, with either a 250 or a 500 MHz pacing sine, so it keeps its 200 ps
      limit. Its six transients and its two packet runs now run side by side, which took the
      command from 447 to 126 s of wall time at the same CPU.
    - The reset bench with reltol at 1e-3 read a runt of 0.6 mV against 2.7 mV at fast_hot, so it
      keeps 1e-4.

    Old decks (CI run of 4f75994) against the new ones on the same strip, with pre still driven
    through 200 ohm (overload margins empty first and pulse first, ppm rises at 26 and 74 MHz,
    start-up at 26, 50 and 74 MHz):

    .. list-table::
       :header-rows: 1

       * - corner
         - overload, mV
         - ppm, mV
         - start-up, ns
         - cold start, ns
       * - tt
         - 16.99, 14.45 / 17.08, 14.55
         - 24.99, 15.62 / 25.00, 15.82
         - 11.33, 10.93, 10.45 / 11.33, 10.92, 10.43
         - 56.7 / 55.3
       * - slow_cold
         - 9.86, 4.27 / 9.96, 4.37
         - 23.58, 8.55 / 23.60, 8.74
         - 13.34, 11.03, 11.25 / 13.04, 11.01, 11.16
         - 100 / 100
       * - fast_hot
         - 12.71, 12.51 / 12.76, 12.56
         - 17.25, 12.40 / 17.26, 12.52
         - 11.45, 11.45, 11.46 / 11.45, 11.46, 11.45
         - 11.0 / 11.0

    Every start-up is within 0.3 ns. The margins and rises moved by 0.2 mV or less,
    the 74 MHz rise most, from the coarser steps over the wakes. The cold start at tt moved by
    1.4 ns because the output common mode, which is still 2.7 mV apart between the two runs in slot
    1, enters its 20 mV band on a slow tail there.

    In the clean-clone CI run of 2626a87 the benches took 5,152 CPU s and ``.ci/run`` 15.6 minutes.
    The clean-clone run of da5b79c, before the offset, ppm and overload changes above, took
    6,809 CPU s, with its offset bench, still as in 4f75994, at 1,298 s against 909 s, so the
    machine's speed alone moved the figures by up to about 40 %.

Supply resistance of the buses
    The extraction is capacitance only, so the drop along the supply buses is not simulated. The
    first buses were 1.2 um of Metal4 over 450 um, about 33 ohm at about 88 mohm/sq, so
    tens of millivolts at the fifth stage while awake (review finding K5). Fix: 6 um buses,
    about 8 ohm, and seven vias at each stage's supply tap.

Crossed corners
---------------

``make crossed-corners`` ran the ac, noise, stability, startup, ppm and overload benches once at
five crossings of the specification's ranges on the extracted strip, with pre from the
sequencer's kit buffer and the benches of commit 2626a87, with ``SIM_FLAGS="-j 5"`` beside another
run, and recorded them in ``doc/runs/crossed_corners.txt``. The locked corners are unchanged.

=================  ========  ========  ==========  ==========  ==========  ========  ============
corner             gain dB   startup   noise       rise 26     rise 74     latch dB  overload
                             ns        nV/rtHz     mV          mV                    margin mV
=================  ========  ========  ==========  ==========  ==========  ========  ============
ss 1.08 V 85 C     38.5      14.8      5.36        17.0        6.4         13.4      5.0
ff 1.08 V 85 C     40.6      12.2      4.42        17.0        10.3        13.5      9.8
ff 1.32 V -20 C    43.1      11.7      2.93        26.9        21.5        13.4      21.2
ss, fast passives  37.8      15.3      4.63        21.7        7.9         13.4      2.1
ff, slow passives  42.3      11.5      3.81        20.2        14.2        13.5      14.3
=================  ========  ========  ==========  ==========  ==========  ========  ============

Every row holds at every crossing, and no symbol is decoded wrongly. Start-up is at most 15.3 ns
(26 MHz at ss with fast passives). It read 22.9 and 22.2 ns at the two ss crossings before the
start-up repair, and 13.2 and 13.4 ns after it with pre through 200 ohm. The noise run at ff,
1.32 V, -20 C finishes (2.93 nV/rtHz). The overload bench's pulse-first margin at ss with fast
passives is 2.1 mV (7.6 mV before the start-up repair), where the empty slot after the saturating
pulse reads -5.0 mV. No error follows from it, but it is the thinnest margin of the strip.

Open items
----------

- The rectifier filter settles to 98% in 75 to 76 ns at slow_cold, just over the 75 ns window,
  and leaves about 20% peak-to-peak ripple at 26 MHz in a block run at tt (first cut).
- On the extracted strip the stage3 and stage4 poles are 267 and 234 MHz at tt and 145 and
  130 MHz at slow_cold (ac bench, CI run of 74454dd), below the 300 MHz aimed at for slow_cold.
- The mirror tails leak up to 16 nA each in sleep at fast_hot (first cut).
- Start-up depends on how fast the precharge gates turn off after pre falls. The reset bench
  holds the sequencer's pre edge to 100 ps (drive of the pre input, above).
- The extracted dummies carry their whole diffusion area on one side, so the extracted gain is
  about 0.7 dB pessimistic.
- The input-end Rf gates and the dummies leak into the stage inputs in sleep at fast_hot (review
  findings N2 and N3). The 250 kb/s mode doubles the sleep, and its bench must print the input
  errors at the release.
- The drop along the supply buses is not simulated, because the extraction is capacitance only.
- The rectifier tail current is quoted at 0.3 to 0.4 V of drain voltage, and its tail sits lower
  at slow_cold (review finding K6).
- The extracted capacitance is 48 to 107 fF on each stage output, 21 to 44 fF on each coupling
  node and 143 to 262 fF on each control line (cell wiring included, CI run of 74454dd), against
  the plan's 15, 10 and 60 fF of wiring. The gain still meets the plan's 38 dB at slow_cold.
- The strip is 0.068 mm^2 against the plan's 0.05 mm^2. Each coupling pair stands in the row
  between two stages, and the Rf meanders make every stage about 112 um tall, so the row is long
  and half empty around the capacitors.
