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
at each wake, so every slot starts from one level, even after a pulse that saturates the strip. A SystemVerilog sequencer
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

The figures below come from `make test` as `.ci/run` ran it on a clean clone of commit 4f75994 on
2026-12-21 (28.7 minutes on 8 cores, exit 0). `signoff/ifchain.toml`, `signoff/strip.toml` and
`signoff/stage1.toml` ended with SIGNOFF PASS. Every chain figure comes from the
whole strip simulated from its extraction (capacitance only). signoff's table labels the current,
reset and model rows "on the schematic", because those benches also simulate kit cells or
schematic blocks (the sequencer's kit-cell netlist, the rectifier block of the model fit) beside
the extracted strip. The datasheet's table is generated from the same run.

| row | limit | tt | slow_cold | fast_hot | source |
| --- | --- | --- | --- | --- | --- |
| gain, 26 to 74 MHz, from the source EMF to the rectifier input | at least 34 dB | 41.9 dB | 38.6 dB | 41.5 dB | whole strip extracted |
| start-up, slot 3, worst of 26, 50 and 74 MHz | at most 20 ns | 11.3 ns | 13.3 ns | 11.5 ns | whole strip extracted |
| input noise, 26 to 74 MHz (.noise estimate, awake) | at most 6 nV/rtHz | 3.82 | 4.52 | 3.92 | whole strip extracted |
| offset at the rectifier input, 3 sigma of 30 samples | within 50 mV | -9.6 to 9.3 mV | | | whole strip extracted |
| detection, 1 mV at 26 MHz | at least 3 mV | 25.0 mV | 23.6 mV | 17.3 mV | whole strip extracted |
| detection, 1 mV at 74 MHz | at least 3 mV | 15.6 mV | 8.6 mV | 12.4 mV | whole strip extracted |
| PPM symbols decoded wrongly | 0 | 0 | 0 | 0 | whole strip extracted |
| average supply current, sequencer included | at most 220 uA | 203 uA | | | whole strip extracted, kit-cell sequencer |
| latch margin, worst stage | at least 6 dB | 13.3 dB | 13.3 dB | 13.6 dB | whole strip extracted |
| model against transistors, gain at 50 MHz | at most 1 dB | 0.11 dB | | | model |
| sequencer testbench failures, unknowns after reset | 0, 0 | 0, 0 | | | RTL and gates, Icarus |
| sequencer routing and DRC violations | 0 | 0 | | | OpenROAD flow |
| sequencer worst slack, slow and fast corners, 5% derate | at least 0 ns | 0.41 ns (slow), 0.15 ns (fast) | | | OpenROAD flow |
| symbols decoded wrongly after a saturating pulse (project row) | 0 | 0 | 0 | 0 | whole strip extracted |
| rel after a reset 97 ns into a slot (project row) | at most 100 mV | 2.4 mV | 1.9 mV | 2.5 mV | kit-cell sequencer |
| strip gain, drawn strip alone | at least 34 dB | 41.9 dB | 38.6 dB | 41.5 dB | whole strip extracted |
| start-up at tt (stretch) | at most 10 ns | 11.3 ns, missed | | | whole strip extracted |
| model noise against .noise (stretch) | at most 1 dB | 0.01 dB | | | model |
| 64-slot packets at 300 uV, 26 and 74 MHz (stretch) | 0 errors | 0, 0 | | | model |

`signoff run signoff/strip.toml` in the same run gave zero DRC errors, an LVS match, a LEF abstract
that agrees with the layout and 68,378 um2. `signoff run signoff/stage1.toml` gave zero DRC errors,
an LVS match and 6,418 um2. The four planted faults were caught: stage2's control inverters swapped
in the netlist and the layout together (stability row), stage3's p-side Rf typed 23.08 um for
1154 um in the netlist and the layout together (model row), rel released on the rising clock edge
(testbench row) and stage1's cross-coupled gates drawn to their own drains (LVS). The first
clean-clone run of this work (commit 8f3da8f) failed the model row, because the rectifier sweep of
the model bench counted a singular-matrix warning at the new stage5 switches. That deck now starts
with gmin stepping, as the model's other decks do.

Further figures printed by the same run:

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| start-up at 26 / 50 / 74 MHz | 11.3 / 10.9 / 10.5 ns | 13.3 / 11.0 / 11.3 ns | 11.5 / 11.5 / 11.5 ns |
| cold start, slot 1 | 56.7 ns | 100 (not settled) | 11.0 ns |
| stage inputs 1 to 5, common-mode error at the release, mV | -0.09, -0.06, -0.24, -0.17, -0.03 | -0.30, -0.85, -1.12, -0.04, -0.55 | -0.09, -0.13, -0.16, -0.20, -0.06 |
| the same 10 ns after the release, mV | 0.72, -0.90, 2.20, -2.07, 4.00 | 0.10, -0.56, 0.35, 0.35, -0.54 | 1.07, -1.37, 3.30, -3.04, 5.51 |
| empty slot, det - det_ref | 1.19 mV | 0.44 mV | 1.30 mV |
| common-mode gain at 50 MHz (output over input common mode) | 21.8 dB | 22.2 dB | 20.5 dB |
| supply gain at 50 MHz (output common mode over vdd) | 14.2 dB | 15.0 dB | 13.1 dB |
| overload margin, empty slot first / pulse slot first | 17.0 / 14.5 mV | 9.9 / 4.3 mV | 12.7 / 12.5 mV |
| stage1 input droop in sleep / left at the release | 1.6 / -0.09 mV | 0.9 / -0.30 mV | 22.9 / -0.09 mV |

The cold start is why the first three slots after power-up are not valid. A common-mode step of
the mixer while the strip is awake is not tolerated (design notes). Per-stage noise shares need
the stage hierarchy, which the flat extracted strip does not keep, so `make noise-shares` takes
them on the schematic. The start-up row is met with pre driven, like every bench's sequencer
output, through 200 ohm with 100 ps edges. With pre from a kit inverter the 26 MHz start-up at
slow_cold reads 22.4 ns in a scratch run, so the drive of the pre input is listed in
`signoff/pending` (review finding N4).

With the worst of the 30 mismatch seeds (seed 29, -7.0 mV), ppm at four IF phases reads a lowest
rise of 13.2 mV at tt, 7.1 mV at slow_cold and 11.0 mV at fast_hot, with no symbol decoded wrongly
(`doc/runs/ppm_worst_offset.txt`, `make ppm-worst-offset` on the repaired strip). At the five
crossed corners of `doc/runs/crossed_corners.txt` every row holds: start-up reads 11.3 to 13.4 ns,
the noise 2.93 to 5.36 nV/rtHz (ff, 1.32 V, -20 C now finishes) and the thinnest overload margin is
1.9 mV at ss with fast passives. With the precharge released 5 ns after enable
(`doc/runs/release_5ns.txt`, `make release-5ns`), start-up reads 19.8 ns at tt and 9.6 ns at
fast_hot and does not settle at slow_cold, where the stage2 and stage4 inputs are left 13.3 and
8.5 mV off at the release. What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints.

### Run time

`make test` keeps each signoff run's output in `build/logs/` and prints again, after the bench
times, every check and item that did not pass and each run's verdict, so that the tail of a CI
log tells what failed.

`make test` prints each bench's run time after the signoff runs, from the run folders: the CPU
time is the sum of its ngspice runs (each on one thread), and the wall time runs from its first
start to its last end. In the CI run of 4f75994 (the corners and samples run side by side on 8 cores)
against the CI run of 74454dd, before this work:

| bench | runs | CPU s | wall s | CPU s in the CI run of 74454dd |
| --- | --- | --- | --- | --- |
| ac | 3 | 28 | 11 | 27 |
| noise | 3 | 26 | 16 | 82 |
| stability | 3 | 64 | 65 | 58 |
| startup | 3 | 1742 | 610 | 3341 |
| offset | 30 | 909 | 192 | 1074 |
| ppm | 3 | 1350 | 469 | 1137 |
| current | 1 | 747 | 747 | 644 |
| overload | 3 | 1226 | 440 | 780 |
| reset | 3 | 368 | 156 | 354 |
| model | 1 | 412 | 412 | 363 |
| seq | 1 | 31 | 31 | 26 |
| flow | 1 | 204 | 204 | 173 |
| all | | 7107 | | 8059 |

The startup bench's woken runs now step up to 2 ns through sleep and are paced over the measured
wakes, the offset bench steps up to 10 ns and the reset bench up to 200 ps (design notes, with the
old and new figures side by side). The startup bench's CPU fell from 3,341 to 1,742 s and the noise bench's from 82 to 26 s, but
the overload, ppm and current benches of the repaired strip took 1.2 to 1.6 times their old CPU,
so the chain benches took 7,107 CPU s against 8,059 before. The 5,500 CPU s aimed at for the modes
that follow is missed, and so is the 25 minutes of wall time (28.7 minutes). The spec check of
`signoff/ifchain.toml` took 1,036 s (1,126 s before), its critical path now the current bench.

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
