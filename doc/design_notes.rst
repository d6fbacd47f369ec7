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

Open at the end of the first cut
--------------------------------

- The rectifier filter settles to 98% in 75 to 76 ns at slow_cold, just over the 75 ns window,
  and leaves about 20% peak-to-peak ripple at 26 MHz in a block run at tt.
- Stage3 and stage4 poles are about 250 MHz at tt (ac bench), below the 300 MHz aimed at for
  slow_cold.
- The mirror tails leak up to 16 nA each in sleep at fast_hot.
- The stage1 input droops by 23 mV in common mode over the 0.9 us of sleep at fast_hot (a
  scratch copy of the startup deck at fast_hot, slot 2 to slot 3), against the 5 mV aimed at.
  The 7.5 um precharge NMOS, with its gate at 0 V and 0.5 V across it, leaks below threshold. The
  precharge restores it every slot, and start-up at fast_hot still reads 14.4 ns, but a
  shorter or stacked off-state path is to be tried.
