# leiwake-ifchain

leiwake-ifchain is the duty-cycled IF strip of a 2.4 GHz wake-up receiver on IHP SG13G2. It
amplifies the mixer's differential IF output (26 to 74 MHz) in five self-biased inverter stages
and detects the energy of 500 kb/s two-slot PPM in a square-law rectifier, awake for 100 ns in
every 1 us slot.

```
make test        # builds, runs the measurement tests, signoff run on every configuration in signoff/, prints the pending list
make datasheet   # the plots and row table of the datasheet, from the last signoff run
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the slot timing, the
operating range, every row of the specification with its worst figure and source, and the main
curves. The design notes (`doc/design_notes.rst`) keep the sizing figures and every design failure
met, and the design review (`doc/design_review.rst`) the faults found in the plan and its changes.

## Design

Each gain stage is a pseudo-differential pair of CMOS inverters with Nauta common-mode control
(two self-loaded and two cross-coupled inverters), an rppd feedback resistor with a switch that
opens in sleep, precharge transmission gates from input to output, and a PMOS header. In stages
2 to 5, whose inputs fall with the stage before in sleep, Rf opens at both ends, so the drawn
meander keeps its awake level. Each stage input also carries a small NMOS dummy on pre_b, which
takes back part of the precharge gate's channel charge at the release. The
cap_cmim coupling capacitors keep their charge through sleep and every coupling node is
precharged to its own bias point at wake-up, so no bias time constant is waited for. The
rectifier's hold filters are reset to their replicas during the precharge, and its replica
low-pass capacitors hold their level in sleep and are set to the precharged fifth-stage outputs
at each wake, so every slot starts from one level. A strongly saturating slot still leaves charge
in the later stages, so after a 100 mV slot at 50 MHz a 1 mV symbol at 26 MHz whose pulse slot
follows directly is decoded wrongly at slow_cold. A SystemVerilog sequencer
(`rtl/sequencer.sv`) drives en, pre and rel from the 100 MHz clock. The control block buffers them
for the drawn lines with the kit's inverters. pre_b comes from one sg13g2_inv_16 and pre_o from
two, so the pre input presents about 90 fF, and the sequencer drives it through an sg13g2_buf_16.

The whole strip is drawn as one macro. Each leaf cell has its own short KLayout script under
`layout/` (one script draws the three stage cells from one floorplan), and `layout/ifchain.py`
places them in one row with the coupling pairs, the control cells and the buses. The p and n
halves mirror about the row's axis, each coupling pair sits side by side across it, and the
control lines and supplies run along the axis between the halves. Every chain testbench simulates
the extracted strip. The Verilog-A model (`model/ifchain.va`) is fitted at each corner from runs
of the extracted strip and of the rectifier block.

![strip layout](doc/strip_layout.png)

| view | where | made by |
| --- | --- | --- |
| schematic | `design/*.spice`, `design/ifchain.spice` on top | written |
| symbol | `design/ifchain.sym` (xschem, pins in the subcircuit's order) | written |
| GDS | `build/layout/ifchain.gds` and one GDS per leaf cell | `make layout` |
| LEF abstract | `build/layout/ifchain.lef` | `make layout` (Magic, `lef write -hide`) |
| extracted netlist | `build/signoff/strip/netlists/ifchain.spice` | `signoff run signoff/strip.toml` (Magic, capacitance only) |
| model | `model/ifchain.va` and the card fitted at each corner | `make model` |

The strip measures 590 x 116 um (0.068 mm^2, DRC clean, LVS matched). The plan's budget was
0.05 mm^2. The row is set by the stages, each about 115 um tall because of its Rf meanders, and by
the coupling pairs between them, which leave the row half empty around each capacitor. The
plan's wiring budgets are missed as well: the extraction of the CI run of 74454dd gave each stage
output 48 to 107 fF, each coupling node 21 to 44 fF and each control line 143 to 262 fF in all
(cell wiring included), against 15, 10 and 60 fF of wiring in the plan, and the control lines read
150 to 262 fF in the extraction of the resized control block. Its drivers are sized for them. Magic extracts each injection dummy, whose drain and source are one net, with its whole
diffusion area on one side, so the extracted gain is about 0.7 dB pessimistic (design notes).

## Results

The figures below come from `make test` as `.ci/run` ran it on a clean clone of commit 2626a87 on
2026-12-21 (15.6 minutes on 8 cores, exit 0). `signoff/ifchain.toml`, `signoff/strip.toml` and
`signoff/stage1.toml` ended with SIGNOFF PASS. Every chain figure comes from the whole strip
simulated from its extraction (capacitance only). signoff's table labels most chain rows "on the
schematic", because those benches also simulate kit cells or schematic blocks beside the extracted
strip: the sequencer's output buffer on pre (sg13g2_buf_16), the sequencer's kit-cell netlist in
the current and reset benches, and the rectifier block of the model fit. The datasheet's table is
generated from the same run.

| row | limit | tt | slow_cold | fast_hot | source |
| --- | --- | --- | --- | --- | --- |
| gain, 26 to 74 MHz, from the source EMF to the rectifier input | at least 34 dB | 41.9 dB | 38.6 dB | 41.5 dB | whole strip extracted |
| start-up, slot 3, worst of 26, 50 and 74 MHz | at most 20 ns | 12.0 ns | 15.0 ns | 11.6 ns | whole strip extracted, pre from the kit buffer |
| input noise, 26 to 74 MHz (.noise estimate, awake) | at most 6 nV/rtHz | 3.82 | 4.52 | 3.92 | whole strip extracted |
| offset at the rectifier input, 3 sigma of 30 samples | within 50 mV | -7.7 to 5.7 mV | | | whole strip extracted |
| detection, 1 mV at 26 MHz | at least 3 mV | 25.0 mV | 23.6 mV | 17.3 mV | whole strip extracted |
| detection, 1 mV at 74 MHz | at least 3 mV | 15.8 mV | 8.7 mV | 12.5 mV | whole strip extracted |
| PPM symbols decoded wrongly | 0 | 0 | 0 | 0 | whole strip extracted |
| average supply current, sequencer included | at most 220 uA | 207 uA | | | whole strip extracted, kit-cell sequencer |
| latch margin, worst stage | at least 6 dB | 13.6 dB | 13.3 dB | 13.3 dB | whole strip extracted |
| model against transistors, gain at 50 MHz | at most 1 dB | 0.11 dB | | | model |
| sequencer testbench failures, unknowns after reset | 0, 0 | 0, 0 | | | RTL and gates, Icarus |
| sequencer routing and DRC violations | 0 | 0 | | | OpenROAD flow |
| sequencer worst slack, slow and fast corners, 5% derate | at least 0 ns | 0.32 ns (slow), 0.16 ns (fast) | | | OpenROAD flow |
| symbols decoded wrongly after a 50 mV, 74 MHz saturating slot (project row) | 0 | 0 | 0 | 0 | whole strip extracted |
| rel after a reset 97 ns into a slot (project row) | at most 100 mV | 2.4 mV | 1.9 mV | 2.7 mV | kit-cell sequencer |
| pre's fall at the strip's pin, 10 to 90 % (project row) | at most 100 ps | 51 ps | 69 ps | 43 ps | kit-cell sequencer |
| strip gain, drawn strip alone | at least 34 dB | 41.9 dB | 38.6 dB | 41.5 dB | whole strip extracted |
| start-up at tt (stretch) | at most 10 ns | 12.0 ns, missed | | | whole strip extracted |
| model noise against .noise (stretch) | at most 1 dB | 0.01 dB | | | model |
| 64-slot packets at 300 uV, 26 and 74 MHz (stretch) | 0 errors | 0, 0 | | | model |

`signoff run signoff/strip.toml` in the same run gave zero DRC errors, an LVS match, a LEF abstract
that agrees with the layout and 68,378 um2. `signoff run signoff/stage1.toml` gave zero DRC errors,
an LVS match and 6,418 um2. The four planted faults were caught: stage2's control inverters swapped
in the netlist and the layout together (stability row), stage3's p-side Rf typed 23.08 um for
1154 um in the netlist and the layout together (model row), rel released on the rising clock edge
(testbench row) and stage1's cross-coupled gates drawn to their own drains (LVS).

Further figures printed by the same run:

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| start-up at 26 / 50 / 74 MHz | 12.0 / 11.6 / 11.3 ns | 15.0 / 12.7 / 11.7 ns | 11.6 / 11.6 / 11.6 ns |
| cold start, slot 1 | 54.4 ns | 100 (not settled) | 11.4 ns |
| stage inputs 1 to 5, common-mode error at the release, mV | -0.07, -0.04, -0.25, -0.16, -0.03 | -0.24, -0.51, -1.04, 0.08, -0.51 | -0.09, -0.12, -0.16, -0.20, -0.06 |
| the same 10 ns after the release, mV | 0.79, -1.06, 2.41, -2.35, 4.42 | 0.29, -0.66, 0.65, 0.11, -0.08 | 1.13, -1.54, 3.53, -3.33, 5.94 |
| empty slot, det - det_ref | 1.31 mV | 0.64 mV | 1.44 mV |
| common-mode gain at 50 MHz (output over input common mode) | 21.8 dB | 22.2 dB | 20.5 dB |
| supply gain at 50 MHz (output common mode over vdd) | 14.2 dB | 15.0 dB | 13.1 dB |
| overload margin, empty slot first / pulse slot first | 17.0 / 14.5 mV | 10.0 / 4.4 mV | 12.7 / 12.4 mV |
| stage1 input droop in sleep / left at the release | 1.6 / -0.07 mV | 0.9 / -0.24 mV | 22.9 / -0.09 mV |

The cold start is why the first three slots after power-up are not valid. A common-mode step of
the mixer while the strip is awake is not tolerated (design notes). Per-stage noise shares need
the stage hierarchy, which the flat extracted strip does not keep, so `make noise-shares` takes
them on the schematic. The start-up row is met with pre from the sequencer's own output cell, an
sg13g2_buf_16 fed by a 100 ps edge, whose delay counts against the start-up. Through 200 ohm, as
before, the same strip read 11.3, 13.3 and 11.5 ns, and with pre from a kit inverter it read
22.4 ns at slow_cold, 26 MHz (design notes, review finding N4).

With the worst of the 30 mismatch seeds (seed 19, 6.2 mV), ppm at four IF phases reads a lowest
rise of 15.1 mV at tt, 8.6 mV at slow_cold and 12.3 mV at fast_hot, with no symbol decoded wrongly
(`doc/runs/ppm_worst_offset.txt`, `make ppm-worst-offset`). At the five crossed corners of
`doc/runs/crossed_corners.txt` every row holds: start-up reads 11.5 to 15.3 ns, the noise 2.93 to
5.36 nV/rtHz and the thinnest overload margin is 2.1 mV at ss with fast passives. With the
precharge released 5 ns after enable (`doc/runs/release_5ns.txt`, `make release-5ns`), start-up
reads 6.7 ns at tt and 6.6 ns at fast_hot and does not settle at slow_cold, where the stage2 and
stage4 inputs are left 11.4 and 7.3 mV off at the release. The records were made with the
benches of commit 2626a87 (the 5 ns release with those of da5b79c, whose startup bench is the
same). What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints.

### Run time

`make test` keeps each signoff run's output in `build/logs/` and prints again, after the bench
times, every check and item that did not pass and each run's verdict, so that the tail of a CI
log tells what failed.

`make test` prints each bench's run time after the signoff runs, from the run folders: the CPU
time is the sum of its ngspice runs (each on one thread), or the CPU that a command reports for
runs it starts side by side (the model bench), and the wall time runs from its first start to its
last end. In the CI run of 2626a87 (the corners and samples run side by side on 8 cores) against
the CI run of 4f75994, before this work:

| bench | runs | CPU s | wall s | CPU s in the CI run of 4f75994 |
| --- | --- | --- | --- | --- |
| ac | 3 | 33 | 12 | 28 |
| noise | 3 | 29 | 19 | 26 |
| stability | 3 | 76 | 76 | 64 |
| startup | 3 | 1720 | 578 | 1742 |
| offset | 30 | 644 | 136 | 909 |
| ppm | 3 | 895 | 303 | 1350 |
| current | 1 | 403 | 403 | 747 |
| overload | 3 | 542 | 189 | 1226 |
| reset | 3 | 248 | 107 | 368 |
| model | 1 | 385 | 141 | 412 |
| seq | 1 | 23 | 23 | 31 |
| flow | 1 | 154 | 154 | 204 |
| all | | 5152 | | 7107 |

The chain benches took 5,152 CPU s, within the 5,500 aimed at for the modes that follow, and the
whole of `.ci/run` 15.6 minutes (spec check 653 s, planted faults 124 s). The sleeps of the
overload, ppm and startup benches take long steps, and only the wakes that carry a tone are paced
finely. The ppm bench's clock keeps its breakpoints only around the sequencer's output edges. The
current bench averages the first slot only, the offset bench runs at reltol 1e-3, and the model
bench runs its independent transients side by side (design notes, with the old and new figures
side by side). An earlier clean-clone run of this work (da5b79c, before the offset, ppm and
overload changes) took 6,809 CPU s in all. Its offset bench, still as in 4f75994, took 1,298 s
against 909 s, so the machine's speed alone moves these figures by up to about 40 %.

## Other targets

```
make sim     # the ppm bench at tt: the whole strip with the sequencer, printing its figures
make model   # the model bench at tt, leaving the fitted model card in build/model/
make seq     # the sequencer's testbench and reset test in Icarus, on the RTL and the gate netlist
make flow    # the sequencer through the stock OpenROAD flow, with its slack at the slow and fast corners
make layout  # every leaf GDS, the strip's GDS and LEF in build/layout/, and the stage1 and strip pictures in doc/
make noise-shares       # each stage's share of the input noise at tt, on the schematic (the extracted strip is flat)
make ppm-worst-offset   # ppm at the three corners with the offset run's worst mismatch seed, recorded in doc/runs/
make crossed-corners    # the short benches at five crossed corners, recorded in doc/runs/
make release-5ns         # the startup bench with the precharge released 5 ns after enable, recorded in doc/runs/
```

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Only a run
whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 (XSPICE and d_cosim),
OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`), KLayout (with
its Python module in `PYTHON_EXE`), Magic, Netgen and the IHP SG13G2 kit under `PDK_ROOT`.
Measurements and the model fit are Python with numpy and scipy, tested with pytest, and the
datasheet plots use matplotlib. `.ci/run` installs the Python packages.

## Layout of the repository

| folder | contents |
| --- | --- |
| design/ | one SPICE subcircuit per block, and ifchain.spice above them |
| layout/ | one layout script per leaf cell (one for the three stage cells), the strip script, the LEF script and the picture script |
| rtl/, syn/ | the sequencer, its synthesis to kit cells and its co-simulation view |
| verif/ | the sequencer's testbench, reset test and their run script |
| flow/ | the sequencer's OpenROAD flow settings, constraints and run script |
| model/ | the Verilog-A model, its fit, its bench and the bench's decks |
| benches/ | ngspice testbenches, one per figure group |
| ifmeas/ | measurements that ngspice cannot make alone |
| signoff/ | the sign-off configurations (the chain on the extracted strip, the drawn strip alone, and stage1 alone), the locked limits and the pending list |
| scripts/ | the datasheet generator, the bench times, the worst-offset ppm record and the crossed-corner configuration |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | the datasheet and its plots, design notes, design review and run records |
