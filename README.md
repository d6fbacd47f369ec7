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
opens in sleep, precharge transmission gates from input to output, and a PMOS header. The
cap_cmim coupling capacitors keep their charge through sleep and every coupling node is
precharged to its own bias point at wake-up, so no bias time constant is waited for. The
rectifier's hold filters are reset to their replicas during the precharge, so every slot starts
from one level, even after a pulse that saturates the strip. A SystemVerilog sequencer
(`rtl/sequencer.sv`) drives en, pre and rel from the 100 MHz clock.

stage1 is drawn (`layout/stage1.py`, kit PCells) with its main inverters interleaved in a
common-centroid row, and every chain testbench simulates its extracted netlist. The Verilog-A
model (`model/ifchain.va`) is fitted at each corner from block runs of the transistor circuit.

![stage1 layout](doc/stage1_layout.png)

## Results

RESULTS

## Other targets

```
make sim     # the ppm bench at tt: the whole strip with the sequencer, printing its figures
make model   # the model bench at tt, leaving the fitted model card in build/model/
make seq     # the sequencer's testbench and reset test in Icarus, on the RTL and the gate netlist
make flow    # the sequencer through the stock OpenROAD flow, with its slack at the slow and fast corners
make layout  # stage1's GDS in build/layout/ and its picture in doc/
make ppm-worst-offset   # ppm at the three corners with the offset run's worst mismatch seed, recorded in doc/runs/
make crossed-corners    # the short benches at five crossed corners, recorded in doc/runs/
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
| layout/ | the stage1 layout script and its picture script |
| rtl/, syn/ | the sequencer, its synthesis to kit cells and its co-simulation view |
| verif/ | the sequencer's testbench, reset test and their run script |
| flow/ | the sequencer's OpenROAD flow settings, constraints and run script |
| model/ | the Verilog-A model, its fit, its bench and the bench's decks |
| benches/ | ngspice testbenches, one per figure group |
| ifmeas/ | measurements that ngspice cannot make alone |
| signoff/ | the sign-off configurations (the strip, and stage1 alone), the locked limits and the pending list |
| scripts/ | the datasheet generator, the worst-offset ppm record and the crossed-corner configuration |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | the datasheet and its plots, design notes, design review and run records |
